use ceslope::scratch::Scratch;
use std::process::{Command, Output};

fn pending(text: &str, scratch: &Scratch) -> Output {
    let file = scratch.join("pending");
    std::fs::write(&file, text).unwrap();
    Command::new(env!("CARGO_BIN_EXE_ceslope")).arg("pending").arg(&file).output().unwrap()
}

#[test]
fn committed_list_passes() {
    let scratch = Scratch::new("pending-committed").unwrap();
    let output = pending(&std::fs::read_to_string("signoff/pending").unwrap(), &scratch);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
}

#[test]
fn each_listed_row_fails() {
    let scratch = Scratch::new("pending-rows").unwrap();
    let committed = std::fs::read_to_string("signoff/pending").unwrap();
    let cases = std::fs::read_to_string("tests/cases/pending/rows_that_fail.txt").unwrap();
    let rows: Vec<&str> = cases.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty()).collect();
    assert_eq!(rows.len(), 17);
    for row in rows {
        let output = pending(&format!("{committed}{row}\n"), &scratch);
        assert!(!output.status.success(), "passed with {row}");
    }
}

#[test]
fn an_empty_list_fails_while_parts_are_missing() {
    let scratch = Scratch::new("pending-empty").unwrap();
    for text in ["", "# nothing open\n"] {
        let output = pending(text, &scratch);
        assert!(!output.status.success());
        assert!(String::from_utf8_lossy(&output.stdout).contains("missing: ceslope:histograms is not built and has no row"));
    }
    let missing = Command::new(env!("CARGO_BIN_EXE_ceslope")).arg("pending").arg(scratch.join("none")).output().unwrap();
    assert!(!missing.status.success());
}
