use ceslope::scratch::Scratch;
use std::path::Path;
use std::process::{Command, Output};

fn ceslope(build: &Path, args: &[&str]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_ceslope"));
    command.args(args).arg("--build").arg(build).env_remove("CESLOPE_CACHE");
    if ["cells", "devices", "all", "check-pincap"].contains(&args[0]) {
        command.args(["--jobs", "2"]);
    }
    command.output().unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn cells_of(path: &Path) -> Vec<String> {
    let text = std::fs::read_to_string(path).unwrap();
    text.lines().filter_map(|line| line.trim().strip_prefix("cell (")?.strip_suffix(") {")).map(str::to_string).collect()
}

// BAD SAMPLES
#[test]
fn a_bad_sample_fails_before_any_run() {
    let cases = [
        ("tests/cases/sample/wrong_cell.toml", "sg13g2_nor2_9"),
        ("tests/cases/sample/wrong_corner.toml", "typ_1p50V_25C"),
        ("tests/cases/sample/unknown_kit.toml", "nokit"),
        ("tests/cases/sample/ten_dies.toml", "10 mismatch dies"),
    ];
    let scratch = Scratch::new("cli-sample").unwrap();
    let mut misses = Vec::new();
    for (file, item) in cases {
        let build = scratch.join(Path::new(file).file_stem().unwrap());
        let output = ceslope(&build, &["all", "--sample", file]);
        let message = stderr(&output);
        let kit = if item == "nokit" { "nokit" } else { "sg13g2" };
        if output.status.success()
            || build.join("runs").exists()
            || !message.contains(file)
            || !message.contains(item)
            || !message.contains(kit)
        {
            misses.push(format!("{file}: exit {:?}, runs folder {}, stderr {message}", output.status.code(), build.join("runs").exists()));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn a_cell_outside_the_kit_fails_before_any_run() {
    let scratch = Scratch::new("cli-cells").unwrap();
    let output = ceslope(scratch.path(), &["cells", "--kit", "sg13g2", "--cells", "sg13g2_inv_1,sg13g2_nor2_9"]);
    assert!(!output.status.success());
    assert!(!scratch.join("runs").exists(), "{}", stdout(&output));
    let message = stderr(&output);
    assert!(message.contains("kit sg13g2 has no cell 'sg13g2_nor2_9'"), "{message}");
}

#[test]
fn sigma_without_statistics_names_the_device_run() {
    let scratch = Scratch::new("cli-no-statistics").unwrap();
    let output = ceslope(scratch.path(), &["cells", "--kit", "sg13g2", "--cells", "sg13g2_inv_1", "--sigma"]);
    assert!(!output.status.success(), "{}", stdout(&output));
    let decks = std::fs::read_dir(scratch.join("runs")).map_or(0, |folder| folder.count());
    assert_eq!(decks, 0, "{}", stdout(&output));
    let message = stderr(&output);
    assert!(
        message.contains("cell-sigma.csv is missing") && message.contains("`ceslope devices --kit sg13g2 --corner typ_1p20V_25C`"),
        "{message}"
    );
}

#[test]
fn a_die_count_out_of_range_names_the_kit() {
    let scratch = Scratch::new("cli-dies").unwrap();
    for count in ["49", "201"] {
        let output = ceslope(scratch.path(), &["devices", "--kit", "sg13g2", "--dies", count]);
        assert!(!output.status.success());
        assert!(!scratch.join("runs").exists());
        let message = stderr(&output);
        assert!(message.contains(&format!("kit sg13g2: {count} mismatch dies asked for, the range is 50 to 200")), "{message}");
    }
}

// SUBSET LIBRARY
#[test]
fn a_run_of_some_cells_leaves_the_whole_kit_library() {
    let scratch = Scratch::new("cli-subset").unwrap();
    let whole = "sg13g2_typ_1p20V_25C_sensitivity.lib";
    std::fs::create_dir_all(scratch.join("lib")).unwrap();
    std::fs::copy(Path::new("liberty").join(whole), scratch.join("lib").join(whole)).unwrap();
    let before = std::fs::read(scratch.join("lib").join(whole)).unwrap();

    let output = ceslope(scratch.path(), &["cells", "--kit", "sg13g2", "--cells", "sg13g2_inv_1"]);
    assert!(output.status.success(), "{}", stderr(&output));
    let subset = scratch.join("lib").join("subset").join(whole);
    assert!(stdout(&output).contains(&format!("wrote {} with 1 of the 3 cells of kit sg13g2", subset.display())), "{}", stdout(&output));
    assert_eq!(cells_of(&subset), ["sg13g2_inv_1"]);
    assert_eq!(std::fs::read(scratch.join("lib").join(whole)).unwrap(), before);
    let names: Vec<_> = std::fs::read_dir(scratch.join("lib")).unwrap().map(|entry| entry.unwrap().file_name()).collect();
    assert_eq!(names.len(), 2, "{names:?}");
}

// MAKE LIBERTY
fn make_liberty(scratch: &Scratch) -> Output {
    Command::new("make")
        .args(["-s", "liberty"])
        .arg(format!("BUILD={}", scratch.join("build").display()))
        .arg(format!("LIBERTY={}", scratch.join("liberty").display()))
        .output()
        .unwrap()
}

fn committed() -> Vec<(String, String)> {
    ["sky130hd_tt_025C_1v80_sensitivity.lib", "sg13g2_typ_1p20V_25C_sensitivity.lib"]
        .iter()
        .map(|name| (name.to_string(), std::fs::read_to_string(Path::new("liberty").join(name)).unwrap()))
        .collect()
}

fn lay_out(scratch: &Scratch, built: &[(String, String)]) {
    for folder in ["build/lib/subset", "liberty"] {
        std::fs::create_dir_all(scratch.join(folder)).unwrap();
    }
    for (name, _) in committed() {
        std::fs::write(scratch.join("liberty").join(&name), "previous\n").unwrap();
    }
    for (name, text) in built {
        std::fs::write(scratch.join("build/lib").join(name), text).unwrap();
    }
}

fn liberty_folder(scratch: &Scratch) -> Vec<(String, String)> {
    let mut files: Vec<(String, String)> = std::fs::read_dir(scratch.join("liberty"))
        .unwrap()
        .map(|entry| {
            let path = entry.unwrap().path();
            (path.file_name().unwrap().to_string_lossy().into_owned(), std::fs::read_to_string(&path).unwrap())
        })
        .collect();
    files.sort();
    files
}

#[test]
fn make_liberty_copies_whole_kit_libraries_only() {
    let scratch = Scratch::new("cli-make-liberty").unwrap();
    let mut built = committed();
    lay_out(&scratch, &built);
    std::fs::write(scratch.join("build/lib/subset").join(&built[1].0), "subset\n").unwrap();
    let output = make_liberty(&scratch);
    assert!(output.status.success(), "{}{}", stdout(&output), stderr(&output));
    built.sort();
    assert_eq!(liberty_folder(&scratch), built);
}

// A cell that misses its bound is left out of the written library and stands on the pending
// list, and the committed copy must still follow the fresh one.
#[test]
fn make_liberty_copies_a_library_with_a_cell_left_out() {
    let scratch = Scratch::new("cli-make-left-out").unwrap();
    let mut built = committed();
    let start = built[1].1.find("  cell (sg13g2_buf_8) {").unwrap();
    let end = start + built[1].1[start..].find("\n  cell (").unwrap() + 1;
    built[1].1.replace_range(start..end, "");
    assert!(!built[1].1.contains("sg13g2_buf_8"));
    lay_out(&scratch, &built);
    let output = make_liberty(&scratch);
    assert!(output.status.success(), "{}{}", stdout(&output), stderr(&output));
    built.sort();
    assert_eq!(liberty_folder(&scratch), built);
}

// HELP
fn help(args: &[&str]) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_ceslope")).args(args).output().unwrap();
    assert!(output.status.success(), "{args:?}: {}", stderr(&output));
    stdout(&output)
}

#[test]
fn help_lists_kits_die_range_and_version() {
    let top = help(&["--help"]);
    assert!(top.contains("--version"), "{top}");
    assert!(top.contains("not built yet"), "{top}");
    let devices = help(&["devices", "--help"]);
    let cores = std::thread::available_parallelism().unwrap().get();
    assert!(devices.contains(&format!("[default: {cores}, the core count")), "{devices}");
    assert!(devices.contains("sg13g2, sky130"), "{devices}");
    assert!(devices.contains("50 to 200"), "{devices}");
    assert_eq!(help(&["--version"]).trim(), format!("ceslope {}", env!("CARGO_PKG_VERSION")));
}

// The sentence that says what is not built yet names the LVF tables alone, and the mismatch
// statistics stand among the built parts.
#[test]
fn top_help_says_what_is_built() {
    let top = help(&["--help"]);
    let about = top.lines().next().unwrap();
    let sentences: Vec<&str> = about.split(". ").collect();
    let unbuilt: Vec<&&str> = sentences.iter().filter(|sentence| sentence.contains("not built")).collect();
    assert_eq!(unbuilt.len(), 1, "{about}");
    assert!(unbuilt[0].contains("LVF sigma") && !unbuilt[0].contains("statistics"), "{about}");
    let built = sentences.iter().find(|sentence| !sentence.contains("not built")).unwrap();
    for part in ["Id-Vg", "five threshold definitions", "mismatch statistics", "nominal NLDM Liberty"] {
        assert!(built.contains(part), "{part}: {about}");
    }
}

#[test]
fn every_kit_option_lists_the_kits() {
    for command in ["cells", "devices", "extract", "statistics", "check-pincap", "benchmark"] {
        let text = help(&[command, "--help"]);
        assert!(text.contains("--kit") && text.contains("sg13g2, sky130"), "{command}: {text}");
    }
}

#[test]
fn pending_option_names_both_kinds_of_row() {
    let text = help(&["devices", "--help"]);
    let line = text.lines().find(|line| line.trim_start().starts_with("--pending")).unwrap();
    assert!(line.contains("left out of a library") && line.contains("step 3"), "{line}");
}

// Each refused call would fail anyway on its kit or file, so the old parser shows up as
// another error.
#[test]
fn jobs_only_for_commands_that_run_ngspice() {
    let scratch = Scratch::new("cli-jobs").unwrap();
    let calls: [&[&str]; 5] = [
        &["extract", "--kit", "nokit"],
        &["statistics", "--kit", "nokit"],
        &["benchmark", "--kit", "nokit"],
        &["pending", "nokit/pending"],
        &["check-yosys", "--liberty", "nokit/missing.lib"],
    ];
    for call in calls {
        let output = Command::new(env!("CARGO_BIN_EXE_ceslope"))
            .args(call)
            .arg("--build")
            .arg(scratch.path())
            .args(["--jobs", "2"])
            .env_remove("CESLOPE_CACHE")
            .output()
            .unwrap();
        let message = stderr(&output);
        assert!(!output.status.success() && message.contains("unexpected argument '--jobs'"), "{call:?}: {message}");
        assert!(!help(&[call[0], "--help"]).contains("--jobs"), "{call:?}");
    }
    for command in ["cells", "devices", "all", "check-pincap"] {
        assert!(help(&[command, "--help"]).contains("--jobs <JOBS>"), "{command}");
    }
    assert!(help(&["check-pincap", "--help"]).contains("[default: 2]"));
    assert!(!help(&["--help"]).contains("--jobs"));
}

// EXTRACTION
#[test]
fn devices_write_thresholds_and_extract_redoes_them() {
    let scratch = Scratch::new("cli-extract").unwrap();
    let build = scratch.path();
    let folder = build.join("devices/sky130/tt_025C_1v80");

    let refused = ceslope(build, &["devices", "--kit", "sky130", "--nominal", "--s-th", "0.3"]);
    assert!(!refused.status.success() && stderr(&refused).contains("S_th 0.3"), "{}", stderr(&refused));
    assert!(!build.join("runs").exists());
    let empty = ceslope(build, &["extract", "--kit", "sky130"]);
    assert!(!empty.status.success() && stderr(&empty).contains(&folder.display().to_string()), "{}", stderr(&empty));
    let nokit = ceslope(build, &["extract", "--kit", "nokit"]);
    assert!(!nokit.status.success() && stderr(&nokit).contains("nokit"), "{}", stderr(&nokit));
    let unextracted = ceslope(build, &["statistics", "--kit", "sky130"]);
    assert!(!unextracted.status.success() && stderr(&unextracted).contains("thresholds.csv"), "{}", stderr(&unextracted));
    let cornered = ceslope(build, &["statistics", "--corner", "tt_025C_1v80"]);
    assert!(!cornered.status.success() && stderr(&cornered).contains("--kit"), "{}", stderr(&cornered));

    let swept = ceslope(build, &["devices", "--kit", "sky130", "--nominal"]);
    assert!(swept.status.success(), "{}", stderr(&swept));
    let printed = stdout(&swept);
    assert!(printed.contains("extract sky130 tt_025C_1v80: 450 figures at S_th 0.4 V/decade"), "{printed}");
    assert_eq!(printed.lines().filter(|line| line.starts_with("failures sky130_fd_pr__")).count(), 10, "{printed}");
    let text = std::fs::read_to_string(folder.join("thresholds.csv")).unwrap();
    assert_eq!(text.lines().count(), 451);
    assert_eq!(text.matches(",vth_sl(0.4),").count(), 100);
    assert!(!folder.join("statistics.csv").exists(), "statistics of the nominal die alone");
    let nominal = ceslope(build, &["statistics", "--kit", "sky130"]);
    assert!(!nominal.status.success() && stderr(&nominal).contains("no mismatch die"), "{}", stderr(&nominal));

    let again = ceslope(build, &["extract", "--kit", "sky130", "--s-th", "0.2"]);
    assert!(again.status.success(), "{}", stderr(&again));
    let text = std::fs::read_to_string(folder.join("thresholds.csv")).unwrap();
    assert_eq!((text.matches(",vth_sl(0.2),").count(), text.matches(",vth_sl(0.4),").count()), (100, 0));
}

// MET PENDING ROWS
// A run fails on a row of its own scope under which it finds no miss, and leaves the rows of
// other kits, corners and cells alone.
fn with_pending(build: &Path, pending: &Path, args: &[&str]) -> Output {
    let mut all: Vec<&str> = args.to_vec();
    all.extend(["--pending", pending.to_str().unwrap()]);
    ceslope(build, &all)
}

const STEP3_MISS: &str = "ceslope:step3:sky130/tt_025C_1v80/grid/demo_nfet/1x1/nf1/1.8V/vth_cw";
const STEP3_MET: &str = "ceslope:step3:sky130/tt_025C_1v80/grid/demo_nfet/1x1/nf1/1.8V/vth_clw";
const STEP3_OTHER_KIT: &str = "ceslope:step3:sg13g2/typ_1p20V_25C/grid/demo_nfet/1x1/nf1/1.2V/vth_clw";
const STEP3_OTHER_CORNER: &str = "ceslope:step3:sky130/ss_100C_1v60/grid/demo_nfet/1x1/nf1/1.8V/vth_clw";

/// The nominal die and 50 mismatch dies of one size, made from the minimal plot case with a
/// spread of their own, and three vth_cw curves at high Vd failed when asked.
fn thresholds_of_fifty_dies(build: &Path, failed: bool) {
    let text = std::fs::read_to_string("tests/cases/plots/minimal/tt/thresholds.csv").unwrap();
    let mut lines: Vec<String> = text.lines().take(2).map(str::to_string).collect();
    let nominal: Vec<&str> = text.lines().skip(2).filter(|line| line.split(',').nth(6) == Some("0")).collect();
    for die in 0..=50u32 {
        for (at, line) in nominal.iter().enumerate() {
            let mut fields: Vec<String> = line.split(',').map(str::to_string).collect();
            fields[6] = die.to_string();
            let value: f64 = fields[9].parse().unwrap();
            let shift = 1e-3 * ((die * 7 + at as u32 * 3) % 11) as f64;
            fields[9] = if fields[8] == "gm_max" { format!("{:e}", value * (1.0 + shift)) } else { format!("{:.6}", value + shift) };
            if failed && (1..=3).contains(&die) && fields[7] == "1.8" && fields[8] == "vth_cw" {
                fields[9] = String::new();
                fields[10] = "no-crossing".into();
            }
            lines.push(fields.join(","));
        }
    }
    let folder = build.join("devices/sky130/tt_025C_1v80");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("thresholds.csv"), lines.join("\n") + "\n").unwrap();
}

#[test]
fn statistics_fail_on_a_met_step3_row_of_their_kit() {
    let scratch = Scratch::new("cli-met-step3").unwrap();
    let build = scratch.join("build");
    let pending = scratch.join("pending");
    let run = |rows: &[String]| {
        std::fs::write(&pending, rows.iter().map(|row| format!("{row}\n")).collect::<String>()).unwrap();
        with_pending(&build, &pending, &["statistics", "--kit", "sky130"])
    };
    let reason = "3 of 50 curves failed (6.0%), over the 5% that step 3 allows";
    let miss = format!("{STEP3_MISS}  {reason}");
    let row = |key: &str| format!("{key}  {reason}");

    // a miss and its row, with the rows of another kit and corner
    thresholds_of_fifty_dies(&build, true);
    let listed = run(&[miss.clone(), row(STEP3_OTHER_KIT), row(STEP3_OTHER_CORNER)]);
    assert!(listed.status.success(), "{}{}", stdout(&listed), stderr(&listed));

    // a row of the kit and corner that the statistics find met
    let met = run(&[miss.clone(), row(STEP3_MET), row(STEP3_OTHER_KIT)]);
    let message = stderr(&met);
    assert!(!met.status.success(), "{}", stdout(&met));
    assert!(message.contains(&format!("1 met, remove:\n{STEP3_MET}")) && !message.contains(STEP3_OTHER_KIT), "{message}");

    // a met row with no miss at all still fails
    thresholds_of_fifty_dies(&build, false);
    let none = run(&[miss.clone(), row(STEP3_OTHER_KIT)]);
    let message = stderr(&none);
    assert!(!none.status.success(), "{}", stdout(&none));
    assert!(message.contains(&format!("1 met, remove:\n{STEP3_MISS}")) && !message.contains(STEP3_OTHER_KIT), "{message}");
    assert!(run(&[row(STEP3_OTHER_KIT), row(STEP3_OTHER_CORNER)]).status.success());
}

#[test]
fn a_cells_run_fails_on_a_met_row_of_its_own_cells() {
    let scratch = Scratch::new("cli-met-cells").unwrap();
    let build = scratch.join("build");
    let pending = scratch.join("pending");
    let inverter = "sg13g2:liberty:sg13g2_inv_1/typ_1p20V_25C/present  left out";
    let others = [
        "sg13g2:liberty:sg13g2_buf_8/typ_1p20V_25C/present  left out",
        "sg13g2:liberty:sg13g2_inv_1/slow_1p08V_125C/present  left out",
        "sky130hd:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  left out",
        "ceslope:step3:sg13g2/typ_1p20V_25C/grid/sg13_lv_nmos/1x1/nf1/1.2V/vth_cw  1 of 2 curves failed",
    ];
    let run = |rows: &[&str]| {
        std::fs::write(&pending, rows.iter().map(|row| format!("{row}\n")).collect::<String>()).unwrap();
        with_pending(&build, &pending, &["cells", "--kit", "sg13g2", "--cells", "sg13g2_inv_1"])
    };

    let met = run(&[&[inverter][..], &others[..]].concat());
    let message = stderr(&met);
    assert!(!met.status.success(), "{}", stdout(&met));
    assert!(message.contains("1 met, remove:\nsg13g2:liberty:sg13g2_inv_1/typ_1p20V_25C/present"), "{message}");
    for other in others {
        assert!(!message.contains(other.split_whitespace().next().unwrap()), "{message}");
    }

    // the rows of other cells, corners and kits stand, and the cache makes this run cheap
    let alone = run(&others);
    assert!(alone.status.success(), "{}{}", stdout(&alone), stderr(&alone));
}
