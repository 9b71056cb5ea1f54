use ceslope::liberty::reader::parse_liberty;
use ceslope::liberty::table::Table2;
use ceslope::scratch::Scratch;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const SKY130: &str = "liberty/sky130hd_tt_025C_1v80_sensitivity.lib";
const SG13G2: &str = "liberty/sg13g2_typ_1p20V_25C_sensitivity.lib";

fn check_yosys(build: &Path, libraries: &[&Path], path: Option<&Path>) -> Output {
    check_yosys_in(Path::new("."), build, libraries, path)
}

fn check_yosys_in(folder: &Path, build: &Path, libraries: &[&Path], path: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_ceslope"));
    command.current_dir(folder);
    command.arg("check-yosys").arg("--build").arg(build);
    for library in libraries {
        command.arg("--liberty").arg(library);
    }
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().unwrap()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// The failure line that the command prints for a library.
fn failure(output: &Output, library: &Path) -> Option<String> {
    let prefix = format!("yosys {}: ", library.display());
    stderr(output).lines().find(|line| line.starts_with(&prefix)).map(str::to_string)
}

/// A folder on PATH that holds the named tools alone, each a link to the one on the machine's PATH.
fn tools_only(scratch: &Scratch, tools: &[&str]) -> PathBuf {
    let folder = scratch.join("bin");
    std::fs::create_dir_all(&folder).unwrap();
    for tool in tools {
        let found = std::env::var_os("PATH")
            .iter()
            .flat_map(std::env::split_paths)
            .map(|dir| dir.join(tool))
            .find(|path| path.is_file())
            .unwrap_or_else(|| panic!("{tool} is not on PATH"));
        std::os::unix::fs::symlink(found, folder.join(tool)).unwrap();
    }
    folder
}

// COMMITTED LIBRARIES
#[test]
fn both_committed_libraries_map_and_time() {
    let scratch = Scratch::new("yosys-committed").unwrap();
    let output = check_yosys(scratch.path(), &[Path::new(SKY130), Path::new(SG13G2)], None);
    assert!(output.status.success(), "{}{}", stdout(&output), stderr(&output));
    let printed = stdout(&output);
    for library in [SKY130, SG13G2] {
        let line = printed.lines().find(|line| line.starts_with(&format!("yosys {library}: "))).unwrap_or_else(|| panic!("{printed}"));
        println!("{line}");

        // every printed cell type is a cell of the library, and the counts add up
        let text = std::fs::read_to_string(library).unwrap();
        let cells: Vec<String> = parse_liberty(&text).unwrap().groups_of("cell").map(|cell| cell.name().unwrap().to_string()).collect();
        let (count, rest) = line.split_once(": ").unwrap().1.split_once(" cells (").unwrap();
        let (types, arrival) = rest.split_once("), worst arrival ").unwrap();
        let mut sum = 0;
        for entry in types.split(", ") {
            let (name, number) = entry.rsplit_once(' ').unwrap();
            assert!(cells.iter().any(|cell| cell == name), "{name}: {line}");
            sum += number.parse::<usize>().unwrap();
        }
        assert_eq!(sum, count.parse::<usize>().unwrap(), "{line}");
        let arrival: f64 = arrival.strip_suffix(" ns").unwrap().parse().unwrap();
        assert!(arrival > 0.0, "{line}");

        let folder = scratch.join("yosys").join(Path::new(library).file_stem().unwrap());
        for file in ["mapped.v", "yosys.log", "sta.log"] {
            assert!(folder.join(file).is_file(), "{}", folder.join(file).display());
        }
    }
}

// The tools run in the run folder, so a build folder given relative to the caller must still
// hold their files.
#[test]
fn a_relative_build_folder() {
    let scratch = Scratch::new("yosys-relative").unwrap();
    let library = Path::new(SG13G2).canonicalize().unwrap();
    let output = check_yosys_in(scratch.path(), Path::new("build"), &[&library], None);
    assert!(output.status.success(), "{}{}", stdout(&output), stderr(&output));
    let folder = scratch.join("build/yosys/sg13g2_typ_1p20V_25C_sensitivity");
    assert!(folder.join("mapped.v").is_file() && folder.join("tmp").is_dir());
}

// HAND CHECK
// The first cell of OpenSTA's worst path is driven by an input port at the script's 0.05 ns
// transition. Its delay is looked up by hand in the library's own table, at the edge that the
// report gives and the load of the pins that its output net drives. The two must agree within
// one count of the report's last digit (0.0001 ns), because the report rounds (a table value
// of 0.068150 ns was printed as 0.0681).
const INPUT_TRANSITION: f64 = 0.05;
const OUTPUT_LOAD: f64 = 0.002;

/// Name, cell type and pin connections of an instance.
type Instance = (String, String, Vec<(String, String)>);

fn instances(netlist: &str) -> Vec<Instance> {
    let mut found = Vec::new();
    let mut lines = netlist.lines().map(str::trim);
    while let Some(line) = lines.next() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 3 || words[2] != "(" || words[0] == "module" {
            continue;
        }
        let mut pins = Vec::new();
        for pin in lines.by_ref().take_while(|line| *line != ");") {
            let (name, net) = pin.trim_start_matches('.').trim_end_matches(',').trim_end_matches(')').split_once('(').unwrap();
            pins.push((name.to_string(), net.to_string()));
        }
        found.push((words[1].to_string(), words[0].to_string(), pins));
    }
    found
}

#[test]
fn first_stage_of_the_worst_path_by_hand() {
    let scratch = Scratch::new("yosys-hand").unwrap();
    let output = check_yosys(scratch.path(), &[Path::new(SG13G2)], None);
    assert!(output.status.success(), "{}{}", stdout(&output), stderr(&output));
    let folder = scratch.join("yosys/sg13g2_typ_1p20V_25C_sensitivity");
    let report = std::fs::read_to_string(folder.join("sta.log")).unwrap();
    let netlist = std::fs::read_to_string(folder.join("mapped.v")).unwrap();
    let library = parse_liberty(&std::fs::read_to_string(SG13G2).unwrap()).unwrap();

    // the first stage: delay, edge, instance and pin
    let stage = report.lines().find(|line| line.trim_end().ends_with(')') && line.contains("/")).unwrap();
    let words: Vec<&str> = stage.split_whitespace().collect();
    let delay: f64 = words[0].parse().unwrap();
    let rising = words[2] == "^";
    let (instance, output_pin) = words[3].split_once('/').unwrap();
    let instances = instances(&netlist);
    let (_, kind, pins) = instances.iter().find(|(name, _, _)| name == instance).unwrap();
    let (_, net) = pins.iter().find(|(pin, _)| pin == output_pin).unwrap();
    let related: Vec<&String> = pins.iter().filter(|(pin, _)| pin != output_pin).map(|(pin, _)| pin).collect();
    assert_eq!(related.len(), 1, "{stage}: a one-input cell is needed for a lookup without a side state");

    // load: the pin capacitance of every input on the net, and the port load if it is an output
    let capacitance = if rising { "rise_capacitance" } else { "fall_capacitance" };
    let mut load = 0.0;
    for (name, other, other_pins) in &instances {
        for (pin, other_net) in other_pins {
            if other_net == net && !(name == instance && pin == output_pin) {
                let cell = library.group("cell", other).unwrap();
                load += cell.group("pin", pin).unwrap().simple(capacitance).unwrap().parse::<f64>().unwrap();
            }
        }
    }
    if netlist.lines().any(|line| line.trim().starts_with("output") && line.trim().trim_end_matches(';').ends_with(&format!(" {net}"))) {
        load += OUTPUT_LOAD;
    }

    let cell = library.group("cell", kind).unwrap();
    let timing = cell
        .group("pin", output_pin)
        .unwrap()
        .groups_of("timing")
        .find(|timing| timing.simple("related_pin") == Some(related[0].as_str()))
        .unwrap();
    let table = Table2::from_group(timing.groups_of(if rising { "cell_rise" } else { "cell_fall" }).next().unwrap()).unwrap();
    let hand = table.interpolate(INPUT_TRANSITION, load);
    println!(
        "hand check {instance} ({kind}) {} at {INPUT_TRANSITION} ns and {load:.6} pF: OpenSTA {delay:.4} ns, by hand {hand:.6} ns",
        if rising { "cell_rise" } else { "cell_fall" }
    );
    assert!((delay - hand).abs() <= 1e-4, "{stage}: by hand {hand}");
}

// LIBRARIES THAT FAIL
// ABC refuses a library of one cell class, as the design review found for a one-cell a21oi_1 file.
#[test]
fn a_library_of_a21oi_1_alone_fails() {
    let scratch = Scratch::new("yosys-a21oi").unwrap();
    let text = std::fs::read_to_string(SKY130).unwrap();
    let starts: Vec<usize> = text.match_indices("\n  cell (").map(|(at, _)| at + 1).collect();
    let end = text.trim_end().rfind('}').unwrap();
    let mut kept = text[..starts[0]].to_string();
    for (k, &start) in starts.iter().enumerate() {
        let stop = starts.get(k + 1).copied().unwrap_or(end);
        if text[start..].starts_with("  cell (sky130_fd_sc_hd__a21oi_1) {") {
            kept.push_str(&text[start..stop]);
        }
    }
    kept.push_str(&text[end..]);
    let cells: Vec<String> = parse_liberty(&kept).unwrap().groups_of("cell").map(|cell| cell.name().unwrap().to_string()).collect();
    assert_eq!(cells, ["sky130_fd_sc_hd__a21oi_1"]);
    let library = scratch.join("a21oi_1_alone.lib");
    std::fs::write(&library, kept).unwrap();

    let output = check_yosys(&scratch.join("build"), &[&library], None);
    assert!(!output.status.success(), "{}", stdout(&output));
    let line = failure(&output, &library).unwrap_or_else(|| panic!("{}", stderr(&output)));
    assert!(line.contains("yosys exited with") && line.contains("ABC"), "{line}");
    let log = std::fs::read_to_string(scratch.join("build/yosys/a21oi_1_alone/yosys.log")).unwrap();
    assert!(log.contains("Library with only 1 cell classes cannot be used"), "{log}");
}

#[test]
fn a_missing_garbled_or_empty_library_fails() {
    let scratch = Scratch::new("yosys-bad-files").unwrap();
    let cases = [
        (Path::new("tests/cases/yosys/missing.lib"), "No such file"),
        (Path::new("tests/cases/yosys/garbled.lib"), "does not parse as Liberty: Liberty line 3: group is never closed"),
        (Path::new("tests/cases/yosys/no_cell.lib"), "the library holds no cell"),
    ];
    let libraries: Vec<&Path> = cases.iter().map(|(library, _)| *library).collect();
    let output = check_yosys(scratch.path(), &libraries, None);
    assert!(!output.status.success(), "{}", stdout(&output));
    assert!(stderr(&output).contains("3 of 3 libraries failed the mapping check"), "{}", stderr(&output));
    for (library, cause) in cases {
        let line = failure(&output, library).unwrap_or_else(|| panic!("{}", stderr(&output)));
        assert!(line.contains(cause), "{line}");
    }
    assert!(!scratch.join("yosys").exists(), "a run folder for a library that does not read");
}

// One good library beside a bad one still fails the command, and the good one is printed.
#[test]
fn one_bad_library_fails_the_command() {
    let scratch = Scratch::new("yosys-one-bad").unwrap();
    let garbled = Path::new("tests/cases/yosys/garbled.lib");
    let output = check_yosys(scratch.path(), &[garbled, Path::new(SG13G2)], None);
    assert!(!output.status.success());
    assert!(stdout(&output).contains(&format!("yosys {SG13G2}: ")), "{}", stdout(&output));
    assert!(stderr(&output).contains("1 of 2 libraries failed"), "{}", stderr(&output));
    assert!(failure(&output, garbled).is_some(), "{}", stderr(&output));
}

#[test]
fn two_libraries_of_one_stem_fail_before_any_run() {
    let scratch = Scratch::new("yosys-stems").unwrap();
    let copy = scratch.join("sg13g2_typ_1p20V_25C_sensitivity.lib");
    std::fs::copy(SG13G2, &copy).unwrap();
    let output = check_yosys(&scratch.join("build"), &[Path::new(SG13G2), &copy], None);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("share the stem sg13g2_typ_1p20V_25C_sensitivity"), "{}", stderr(&output));
    assert!(!scratch.join("build/yosys").exists());
}

// TOOLS
#[test]
fn a_missing_tool_fails_naming_it() {
    let scratch = Scratch::new("yosys-tools").unwrap();
    let library = Path::new(SG13G2);
    let without_yosys = tools_only(&scratch, &["sta"]);
    let output = check_yosys(&scratch.join("build"), &[library], Some(&without_yosys));
    assert!(!output.status.success());
    let line = failure(&output, library).unwrap_or_else(|| panic!("{}", stderr(&output)));
    assert!(line.ends_with("yosys is not on PATH"), "{line}");

    std::fs::remove_file(without_yosys.join("sta")).unwrap();
    let yosys_alone = tools_only(&scratch, &["yosys"]);
    let output = check_yosys(&scratch.join("build"), &[library], Some(&yosys_alone));
    assert!(!output.status.success());
    let line = failure(&output, library).unwrap_or_else(|| panic!("{}", stderr(&output)));
    assert!(line.ends_with("sta is not on PATH"), "{line}");
}
