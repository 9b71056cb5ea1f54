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
    // each case stands in place of the committed row of its key, so that no case fails for a
    // key twice alone
    for row in rows {
        let key = row.split_whitespace().next().unwrap();
        let kept: String = committed
            .lines()
            .filter(|line| !line.split_whitespace().next().is_some_and(|other| other.eq_ignore_ascii_case(key)))
            .map(|line| format!("{line}\n"))
            .collect();
        let output = pending(&format!("{kept}{row}\n"), &scratch);
        assert!(!output.status.success(), "passed with {row}");
    }
}

#[test]
fn a_key_twice_fails_naming_both_lines() {
    let scratch = Scratch::new("pending-twice").unwrap();
    let committed = std::fs::read_to_string("signoff/pending").unwrap();
    let count = committed.lines().count();
    let (number, line) = committed.lines().enumerate().find(|(_, line)| line.starts_with("ceslope:pocv ")).unwrap();
    let output = pending(&format!("{committed}{}\n", line.replace("ceslope:pocv", "ceslope:POCV")), &scratch);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(!output.status.success(), "{printed}");
    let expected = format!("refused: line {} ceslope:POCV: the key of line {} (ceslope:pocv) again, case aside", count + 1, number + 1);
    assert!(printed.contains(&expected), "{printed}");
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
