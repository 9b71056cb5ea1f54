use ceslope::kit::project_root;
use ceslope::scratch::Scratch;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const PNG_SIGNATURE: &[u8] = b"\x89PNG\r\n\x1a\n";

fn cases() -> PathBuf {
    project_root().join("tests/cases/plots")
}

fn plots(folder: &Path, out: &Path, python_path: Option<&Path>) -> Output {
    let mut command = Command::new("python3");
    command.arg(project_root().join("scripts/plots.py")).arg("devices").arg(folder).arg(out);
    if let Some(path) = python_path {
        command.env("PYTHONPATH", path);
    }
    command.output().unwrap_or_else(|error| panic!("python3 cannot be started: {error}"))
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// Width and height of a PNG file, which must start with the signature and an IHDR chunk.
fn png_size(path: &Path) -> (u32, u32) {
    let bytes = std::fs::read(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    assert!(bytes.len() > 33 && bytes.starts_with(PNG_SIGNATURE) && &bytes[12..16] == b"IHDR", "{} is not a PNG", path.display());
    let word = |at: usize| u32::from_be_bytes(bytes[at..at + 4].try_into().unwrap());
    (word(16), word(20))
}

// GOOD CASE
/// Two devices with grid and cell sizes, five mismatch dies besides die 0, and failed rows. The
/// counts below are those of the case by hand, so a plot that takes in die 0 or a failure moves
/// them. demo_pfet lists its largest grid size in the middle and its smallest last.
#[test]
fn the_good_case_draws_three_plots() {
    let scratch = Scratch::new("plots-good").unwrap();
    let out = scratch.join("plots/made");
    let output = plots(&cases().join("demo/tt_025C_1v80"), &out, None);
    let text = stdout(&output);
    assert!(output.status.success(), "{}{text}", stderr(&output));

    for name in ["demo-sigma.png", "demo-offsets.png", "demo-cumulative.png"] {
        let (width, height) = png_size(&out.join(name));
        assert!(width >= 600 && height >= 600, "{name} is {width} x {height}");
    }
    let names: Vec<_> = std::fs::read_dir(&out).unwrap().map(|entry| entry.unwrap().file_name()).collect();
    assert_eq!(names.len(), 3, "{names:?}");

    let expected = [
        format!("{}: 473 samples used, 6 failures skipped", out.join("demo-sigma.png").display()),
        format!("{}: 59 samples used, 1 failures skipped", out.join("demo-offsets.png").display()),
        format!("{}: 95 samples used, 5 failures skipped", out.join("demo-cumulative.png").display()),
        "cumulative demo_nfet smallest W/L = 0.42/0.15".to_string(),
        "cumulative demo_nfet largest W/L = 10/8".to_string(),
        "cumulative demo_pfet smallest W/L = 0.5/0.15".to_string(),
        "cumulative demo_pfet largest W/L = 3/9".to_string(),
    ];
    let lines: Vec<&str> = text.lines().collect();
    for line in &expected {
        assert!(lines.contains(&line.as_str()), "no line '{line}' in\n{text}");
    }
    let notes: Vec<&&str> = lines.iter().filter(|line| line.starts_with("note: ")).collect();
    assert_eq!(notes.len(), 1, "{text}");
    assert!(notes[0].contains("statistics.csv:71: demo_pfet grid W/L = 0.5/0.15 vth_clw has 1 samples, left out"), "{text}");
}

#[test]
fn the_minimal_case_draws_three_plots() {
    let scratch = Scratch::new("plots-minimal").unwrap();
    let output = plots(&cases().join("minimal/tt"), scratch.path(), None);
    assert!(output.status.success(), "{}", stderr(&output));
    for name in ["minimal-sigma.png", "minimal-offsets.png", "minimal-cumulative.png"] {
        png_size(&scratch.join(name));
    }
}

// GARBLED CASES
/// Each case is the minimal case with one fault: the file and line that must be named, and the
/// fault as stderr states it.
const GARBLED: &[(&str, &str, Option<u32>, &str)] = &[
    ("missing-statistics", "statistics.csv", None, "file is missing"),
    ("missing-thresholds", "thresholds.csv", None, "file is missing"),
    ("bad-header", "thresholds.csv", Some(2), "header is not kind,device,w_um,l_um,fingers,copy,die,vd_v,definition,value,failure"),
    ("bad-header-statistics", "statistics.csv", Some(2), "header is not kind,device,"),
    ("short-row", "thresholds.csv", Some(14), "10 fields where the header has 11"),
    ("long-row-statistics", "statistics.csv", Some(10), "16 fields where the header has 15"),
    ("non-numeric-value", "thresholds.csv", Some(15), "value '0.462108x' is not a number"),
    ("infinite-value", "thresholds.csv", Some(17), "value '1e999' is not finite"),
    ("nan-value", "thresholds.csv", Some(18), "value 'nan' is not a number"),
    ("non-numeric-sigma", "statistics.csv", Some(4), "sigma 'n/a' is not a number"),
    ("both-value-failure", "thresholds.csv", Some(13), "both value and failure are set"),
    ("neither-value-failure", "thresholds.csv", Some(19), "neither value nor failure is set"),
    ("unknown-definition", "thresholds.csv", Some(22), "unknown definition 'vth_gm'"),
    ("statistics-only-definition", "thresholds.csv", Some(16), "unknown definition 'ln(gm_max)'"),
    ("unknown-failure", "thresholds.csv", Some(20), "unknown failure 'no-peak'"),
    ("unknown-kind", "thresholds.csv", Some(23), "kind 'array' is not grid or cell"),
    ("third-vd", "thresholds.csv", Some(26), "vd_v 1.2 is a third drain voltage besides 0.05 and 1.8"),
    ("beta-at-low-vd", "thresholds.csv", Some(29), "vth_beta is not allowed at low Vd 0.05 V"),
    ("gmmax-at-high-vd", "thresholds.csv", Some(24), "vth_gmmax is not allowed at high Vd 1.8 V"),
    ("log-gm-max-at-high-vd", "statistics.csv", Some(8), "ln(gm_max) is not allowed at high Vd 1.8 V"),
    ("two-slopes", "thresholds.csv", Some(26), "vth_sl(0.2) where line 3 has vth_sl(0.4), a file holds one S_th"),
    ("other-slope-statistics", "statistics.csv", Some(3), "vth_sl(0.2) is not the vth_sl(0.4) of"),
    ("repeated-row", "thresholds.csv", Some(21), "repeats the row of line 13"),
    ("repeated-row-statistics", "statistics.csv", Some(13), "repeats the row of line 5"),
    ("fractional-die", "thresholds.csv", Some(12), "die '1.5' is not a whole number"),
    ("zero-width", "thresholds.csv", Some(3), "w_um 0 is not positive"),
    ("sigma-missing", "statistics.csv", Some(9), "sigma is empty with 2 or more samples"),
    ("spread-with-one-sample", "statistics.csv", Some(10), "is set with 1 samples"),
    ("negative-sigma", "statistics.csv", Some(11), "sigma -9.9e-03 is negative"),
    ("mean-without-samples", "statistics.csv", Some(12), "mean is set with no samples"),
    ("other-vd-statistics", "statistics.csv", Some(9), "high Vd 1.2 V is not the 1.8 V of"),
    ("unknown-device-statistics", "statistics.csv", Some(7), "device demo_pfet is not in"),
    ("nominal-die-only", "thresholds.csv", None, "no mismatch die (die 1 or above), the plots would be empty"),
    ("header-only", "thresholds.csv", None, "no rows below the header"),
    ("no-high-vd", "thresholds.csv", None, "no row at high Vd, the plots would be empty"),
    ("no-slope-rows", "thresholds.csv", None, "no vth_sl row, the plots would be empty"),
    ("no-sigma-at-high-vd", "statistics.csv", None, "no sigma of demo_nfet at Vd 1.8 V, the sigma plot would be empty"),
    ("failed-pairs", "thresholds.csv", None, "pair of a mismatch die for demo_nfet grid sizes, the offsets plot would be empty"),
    ("failed-smallest-size", "thresholds.csv", None, "demo_nfet W/L = 0.5/0.5, the cumulative plot would be empty"),
    ("no-grid-size", "thresholds.csv", None, "no grid size, the offsets and cumulative plots would be empty"),
    ("not-utf8", "thresholds.csv", None, "cannot be read"),
];

/// A failed run must leave one line on stderr that names the file, and no output folder.
fn refusal(output: &Output, out: &Path, file: &Path, line: Option<u32>, fault: &str) -> Option<String> {
    let message = stderr(output);
    let place = match line {
        Some(line) => format!("{}:{line}: ", file.display()),
        None => format!("{}: ", file.display()),
    };
    let named = message.contains(&place) && message.contains(fault);
    if output.status.code() == Some(1) && message.lines().count() == 1 && named && !out.exists() {
        return None;
    }
    Some(format!("exit {:?}, output folder {}, stderr:\n{message}", output.status.code(), out.exists()))
}

#[test]
fn every_garbled_case_fails_and_names_its_fault() {
    let scratch = Scratch::new("plots-garbled").unwrap();
    let mut misses = Vec::new();
    for (case, file, line, fault) in GARBLED {
        let folder = cases().join("garbled").join(case);
        let out = scratch.join(case);
        let output = plots(&folder, &out, None);
        if let Some(miss) = refusal(&output, &out, &folder.join(file), *line, fault) {
            misses.push(format!("plots miss: {case}: {miss}"));
        }
    }
    assert!(misses.is_empty(), "{} garbled cases passed or gave the wrong message:\n{}", misses.len(), misses.join("\n"));

    // every folder has a row, so a case cannot drop out of the list
    let mut folders: Vec<String> = std::fs::read_dir(cases().join("garbled"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    folders.sort();
    let mut listed: Vec<String> = GARBLED.iter().map(|(case, ..)| case.to_string()).collect();
    listed.sort();
    assert_eq!(folders, listed);
}

#[test]
fn a_missing_folder_fails() {
    let scratch = Scratch::new("plots-no-folder").unwrap();
    let folder = cases().join("garbled/no-such-folder");
    let out = scratch.join("out");
    let output = plots(&folder, &out, None);
    let miss = refusal(&output, &out, &folder, None, "folder is missing");
    assert!(miss.is_none(), "{}", miss.unwrap());
}

// MATPLOTLIB
/// A matplotlib that cannot be imported stops a good case with its own message, and a garbled
/// case still with the message of its file, because every input check runs before the import.
#[test]
fn a_missing_matplotlib_is_not_read_as_a_bad_file() {
    let scratch = Scratch::new("plots-matplotlib").unwrap();
    let shadow = scratch.join("shadow");
    std::fs::create_dir_all(shadow.join("matplotlib")).unwrap();
    std::fs::write(shadow.join("matplotlib/__init__.py"), "raise ImportError('matplotlib removed for a test')\n").unwrap();

    let out = scratch.join("good");
    let output = plots(&cases().join("minimal/tt"), &out, Some(&shadow));
    let message = stderr(&output);
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert_eq!(message.lines().count(), 1, "{message}");
    assert!(message.contains("matplotlib cannot be imported (matplotlib removed for a test)"), "{message}");
    assert!(!out.exists());

    let folder = cases().join("garbled/short-row");
    let out = scratch.join("garbled");
    let output = plots(&folder, &out, Some(&shadow));
    let miss = refusal(&output, &out, &folder.join("thresholds.csv"), Some(14), "10 fields where the header has 11");
    assert!(miss.is_none(), "{}", miss.unwrap());
}
