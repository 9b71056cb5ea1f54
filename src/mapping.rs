use crate::kit::project_root;
use crate::liberty::reader::parse_liberty;
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

pub const DESIGN: &str = "synth/small.v";
pub const MAP_SCRIPT: &str = "synth/map.tcl";
pub const STA_SCRIPT: &str = "sta/mapped.tcl";
const NETLIST: &str = "mapped.v";

/// A library that Yosys mapped the small design onto and OpenSTA timed.
#[derive(Debug, Clone, PartialEq)]
pub struct Mapping {
    pub library: PathBuf,
    pub cells: BTreeMap<String, usize>, // instances per cell type
    pub arrival: f64,                   // worst path, ns
}

impl Mapping {
    pub fn count(&self) -> usize {
        self.cells.values().sum()
    }

    pub fn line(&self) -> String {
        let types: Vec<String> = self.cells.iter().map(|(name, count)| format!("{name} {count}")).collect();
        format!("yosys {}: {} cells ({}), worst arrival {:.3} ns", self.library.display(), self.count(), types.join(", "), self.arrival)
    }
}

/// Maps the design onto every library in turn, prints a line for each, and fails when any
/// library fails, with one line per failed library.
pub fn check_libraries(libraries: &[PathBuf], build: &Path) -> Result<()> {
    ensure!(!libraries.is_empty(), "no Liberty file to map onto");
    distinct_stems(libraries)?;
    let mut failures = Vec::new();
    for library in libraries {
        match check(library, build) {
            Ok(mapping) => println!("{}", mapping.line()),
            Err(error) => failures.push(format!("yosys {}: {}", library.display(), one_line(&format!("{error:#}")))),
        }
    }
    if failures.is_empty() {
        return Ok(());
    }
    bail!("{} of {} libraries failed the mapping check:\n{}", failures.len(), libraries.len(), failures.join("\n"))
}

/// Two libraries of one stem would share a run folder.
fn distinct_stems(libraries: &[PathBuf]) -> Result<()> {
    let mut seen: BTreeMap<String, &Path> = BTreeMap::new();
    for library in libraries {
        let stem = stem(library)?;
        if let Some(earlier) = seen.insert(stem.clone(), library) {
            bail!("{} and {} share the stem {stem}, and so the run folder, so map them in two calls", earlier.display(), library.display());
        }
    }
    Ok(())
}

fn stem(library: &Path) -> Result<String> {
    library.file_stem().map(|stem| stem.to_string_lossy().into_owned()).ok_or_else(|| anyhow!("{} names no file", library.display()))
}

pub fn run_folder(build: &Path, library: &Path) -> Result<PathBuf> {
    Ok(build.join("yosys").join(stem(library)?))
}

/// One library: read it, map the design with Yosys, check the netlist, time it with OpenSTA.
pub fn check(library: &Path, build: &Path) -> Result<Mapping> {
    let cells = library_cells(library)?;
    let root = project_root();
    let project_file = |name: &str| root.join(name).canonicalize().with_context(|| format!("project file {name} is missing"));
    let design = project_file(DESIGN)?;
    let map_script = project_file(MAP_SCRIPT)?;
    let sta_script = project_file(STA_SCRIPT)?;
    let liberty = library.canonicalize().with_context(|| format!("reading {}", library.display()))?;

    // a fresh run folder, so a netlist of an earlier run never passes for this one
    let folder = std::path::absolute(run_folder(build, library)?)?;
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("removing {}", folder.display()))?;
    }
    let temporary = folder.join("tmp");
    std::fs::create_dir_all(&temporary).with_context(|| format!("creating {}", temporary.display()))?;

    // Yosys keeps a cache of converted libraries under TMPDIR, /tmp by default, which other
    // runs on the machine share, so every run gets its own.
    let mut yosys = Command::new("yosys");
    yosys
        .arg("-c")
        .arg(&map_script)
        .current_dir(&folder)
        .env("TMPDIR", &temporary)
        .env("CESLOPE_DESIGN", &design)
        .env("CESLOPE_LIBERTY", &liberty)
        .env("CESLOPE_NETLIST", NETLIST);
    run(yosys, "yosys", &folder.join("yosys.log"))?;

    let netlist_path = folder.join(NETLIST);
    let netlist = std::fs::read_to_string(&netlist_path).with_context(|| format!("Yosys wrote no netlist {}", netlist_path.display()))?;
    let mapped = netlist_cells(&netlist, &cells).with_context(|| format!("mapped netlist {}", netlist_path.display()))?;

    let mut sta = Command::new("sta");
    sta.args(["-no_init", "-no_splash", "-exit"])
        .arg(&sta_script)
        .current_dir(&folder)
        .env("TMPDIR", &temporary)
        .env("CESLOPE_LIBERTY", &liberty)
        .env("CESLOPE_NETLIST", NETLIST);
    let sta_log = folder.join("sta.log");
    let report = run(sta, "sta", &sta_log)?;
    let arrival = worst_arrival(&report).with_context(|| format!("OpenSTA report {}", sta_log.display()))?;

    Ok(Mapping { library: library.to_path_buf(), cells: mapped, arrival })
}

/// Runs a tool, writes what it printed to the log, and returns that text. A tool that is not
/// on PATH or exits with other than 0 is an error that names the log and its last error line.
fn run(mut command: Command, tool: &str, log: &Path) -> Result<String> {
    let output = match command.output() {
        Ok(output) => output,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => bail!("{tool} is not on PATH"),
        Err(error) => return Err(error).with_context(|| format!("starting {tool}")),
    };
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(log, &text).with_context(|| format!("writing {}", log.display()))?;
    if !output.status.success() {
        let last = text
            .lines()
            .rev()
            .find(|line| line.to_ascii_lowercase().contains("error"))
            .or_else(|| text.lines().rev().find(|line| !line.trim().is_empty()))
            .unwrap_or("no output")
            .trim();
        bail!("{tool} exited with {} ({last}), log {}", output.status, log.display());
    }
    Ok(text)
}

fn one_line(text: &str) -> String {
    text.lines().map(str::trim).filter(|line| !line.is_empty()).collect::<Vec<_>>().join(" ")
}

// LIBRARY

/// The cell names of a Liberty file, read with the project's own reader.
pub fn library_cells(path: &Path) -> Result<BTreeSet<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let library = parse_liberty(&text).context("the file does not parse as Liberty")?;
    let cells: BTreeSet<String> = library.groups_of("cell").filter_map(|cell| cell.name()).map(str::to_string).collect();
    ensure!(!cells.is_empty(), "the library holds no cell");
    Ok(cells)
}

// NETLIST

enum Place {
    Outside,
    Module,
    Cell,
}

/// Instances per cell type of a netlist that `write_verilog -noattr -noexpr` wrote. Every line
/// must be understood, the netlist must hold one module, and every cell must be a cell of the
/// library. A Yosys internal cell ($...), a foreign cell, no cell at all, or an assign of
/// anything but a plain net (a constant would need a tie cell) is an error.
pub fn netlist_cells(text: &str, library: &BTreeSet<String>) -> Result<BTreeMap<String, usize>> {
    let mut place = Place::Outside;
    let mut modules = 0;
    let mut cells: BTreeMap<String, usize> = BTreeMap::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        let unknown = || anyhow!("line {number} is not understood: `{line}`");
        if line.is_empty() {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match place {
            Place::Outside if line.starts_with("/*") && line.ends_with("*/") => {}
            Place::Outside if words[0] == "module" && line.ends_with(");") => {
                modules += 1;
                ensure!(modules == 1, "line {number} opens a second module");
                place = Place::Module;
            }
            Place::Module if line == "endmodule" => place = Place::Outside,
            Place::Module if ["input", "output", "wire"].contains(&words[0]) && line.ends_with(';') => {}
            Place::Module if words[0] == "assign" => {
                let (_, source) = line.strip_suffix(';').and_then(|body| body.split_once('=')).ok_or_else(unknown)?;
                ensure!(plain_net(source.trim()), "line {number} assigns something other than a plain net: `{line}`");
            }
            Place::Module if words.len() == 3 && words[2] == "(" && identifier(words[0]) && identifier(words[1]) => {
                let kind = words[0].strip_prefix('\\').unwrap_or(words[0]);
                *cells.entry(kind.to_string()).or_default() += 1;
                place = Place::Cell;
            }
            Place::Cell if line == ");" => place = Place::Module,
            Place::Cell if line.starts_with('.') && (line.ends_with("),") || line.ends_with(')')) => {}
            _ => return Err(unknown()),
        }
    }
    ensure!(matches!(place, Place::Outside), "the netlist ends inside a module");
    ensure!(modules == 1, "the netlist holds no module");
    ensure!(!cells.is_empty(), "the mapped netlist holds no cell");

    let internal: Vec<String> =
        cells.iter().filter(|(kind, _)| kind.starts_with('$')).map(|(kind, count)| format!("{kind} {count}")).collect();
    ensure!(internal.is_empty(), "the mapped netlist holds Yosys internal cells ({})", internal.join(", "));
    let foreign: Vec<String> =
        cells.iter().filter(|(kind, _)| !library.contains(*kind)).map(|(kind, count)| format!("{kind} {count}")).collect();
    ensure!(foreign.is_empty(), "the mapped netlist holds cells that are not in the library ({})", foreign.join(", "));
    Ok(cells)
}

/// A simple or escaped Verilog identifier.
fn identifier(word: &str) -> bool {
    if let Some(escaped) = word.strip_prefix('\\') {
        return !escaped.is_empty();
    }
    let mut characters = word.chars();
    characters.next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && characters.all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$')
}

/// A net or one bit of a bus, as `_012_` or `sum[3]`.
fn plain_net(text: &str) -> bool {
    match text.split_once('[') {
        Some((name, bit)) => {
            identifier(name) && bit.strip_suffix(']').is_some_and(|bit| !bit.is_empty() && bit.chars().all(|c| c.is_ascii_digit()))
        }
        None => identifier(text),
    }
}

// REPORT

/// Arrival time of the worst path in an OpenSTA report_checks output, in the report's unit: the
/// greatest of its "data arrival time" lines, where the negative ones are the subtraction in the
/// slack section. Any line with a warning or an error, no such line, or one that does not parse
/// or holds zero is an error.
pub fn worst_arrival(report: &str) -> Result<f64> {
    for (index, line) in report.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("warning") || lower.contains("error") {
            bail!("OpenSTA printed `{}` on line {}", line.trim(), index + 1);
        }
    }
    let mut worst: Option<f64> = None;
    for (index, line) in report.lines().enumerate() {
        let Some(figure) = line.trim_end().strip_suffix("data arrival time") else { continue };
        let arrival: f64 = figure.trim().parse().map_err(|_| anyhow!("line {} does not parse: `{}`", index + 1, line.trim()))?;
        ensure!(arrival.is_finite() && arrival != 0.0, "line {} holds no arrival: `{}`", index + 1, line.trim());
        if arrival > 0.0 {
            worst = Some(worst.map_or(arrival, |worst: f64| worst.max(arrival)));
        }
    }
    worst.ok_or_else(|| anyhow!("the report has no positive data arrival time line"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library() -> BTreeSet<String> {
        ["cell_inv", "cell_nand2"].iter().map(|name| name.to_string()).collect()
    }

    fn netlist(body: &str) -> String {
        format!(
            "/* Generated by Yosys 0.69 */\n\nmodule \\small (a, b, y);\n  input a;\n  wire a;\n  input b;\n  wire b;\n  output y;\n  wire y;\n  wire _0_;\n{body}endmodule\n"
        )
    }

    const NAND: &str = "  cell_nand2 _1_ (\n    .A(a),\n    .B(b),\n    .Y(_0_)\n  );\n";
    const INV: &str = "  cell_inv _2_ (\n    .A(_0_),\n    .Y(y)\n  );\n";

    // NETLIST
    #[test]
    fn counts_the_cells_of_a_mapped_netlist() {
        let cells = netlist_cells(&netlist(&format!("{NAND}{INV}{INV}  assign y = _0_;\n  assign y = b[3];\n")), &library()).unwrap();
        assert_eq!(cells, BTreeMap::from([("cell_inv".to_string(), 2), ("cell_nand2".to_string(), 1)]));
    }

    #[test]
    fn a_foreign_cell_fails() {
        let foreign = "  cell_nor2 _3_ (\n    .A(a),\n    .B(b),\n    .Y(_0_)\n  );\n";
        let error = netlist_cells(&netlist(&format!("{NAND}{foreign}{INV}")), &library()).unwrap_err().to_string();
        assert!(error.contains("not in the library (cell_nor2 1)"), "{error}");
    }

    #[test]
    fn an_internal_cell_fails() {
        let internal = "  \\$_NAND_  _3_ (\n    .A(a),\n    .B(b),\n    .Y(_0_)\n  );\n";
        let error = netlist_cells(&netlist(&format!("{internal}{INV}")), &library()).unwrap_err().to_string();
        assert!(error.contains("Yosys internal cells ($_NAND_ 1)"), "{error}");
    }

    #[test]
    fn no_cell_fails() {
        let error = netlist_cells(&netlist("  assign y = a;\n"), &library()).unwrap_err().to_string();
        assert!(error.contains("holds no cell"), "{error}");
    }

    #[test]
    fn a_constant_or_expression_fails() {
        for assign in ["  assign y = 1'h0;\n", "  assign y = a & b;\n", "  assign y = b[];\n"] {
            let error = netlist_cells(&netlist(&format!("{NAND}{INV}{assign}")), &library()).unwrap_err().to_string();
            assert!(error.contains("other than a plain net"), "{assign}: {error}");
        }
    }

    #[test]
    fn a_garbled_or_cut_netlist_fails() {
        let whole = netlist(&format!("{NAND}{INV}"));
        let cut = &whole[..whole.find("endmodule").unwrap()];
        let error = netlist_cells(cut, &library()).unwrap_err().to_string();
        assert!(error.contains("ends inside a module"), "{error}");

        let garbled = whole.replace("    .A(_0_),\n", "    A _0_\n");
        let error = netlist_cells(&garbled, &library()).unwrap_err().to_string();
        assert!(error.contains("is not understood: `A _0_`"), "{error}");

        let twice = format!("{whole}{whole}");
        assert!(netlist_cells(&twice, &library()).unwrap_err().to_string().contains("second module"));
        assert!(netlist_cells("", &library()).unwrap_err().to_string().contains("no module"));
    }

    // REPORT
    const REPORT: &str = "Startpoint: b[0] (input port clocked by virtual)
Endpoint: carry_out (output port clocked by virtual)
Path Group: virtual
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000 v b[0] (in)
   0.048    0.048 ^ _063_/Y (sky130_fd_sc_hd__inv_1)
   0.000    0.570 ^ carry_out (out)
            0.570   data arrival time

  10.000   10.000   clock virtual (rise edge)
           10.000   data required time
-----------------------------------------------------------
           10.000   data required time
           -0.570   data arrival time
-----------------------------------------------------------
            9.430   slack (MET)
";

    #[test]
    fn reads_the_worst_arrival() {
        assert_eq!(worst_arrival(REPORT).unwrap(), 0.570);
    }

    // two path groups, the longer first and then second
    #[test]
    fn the_greatest_of_two_arrivals_in_both_orders() {
        let shorter = REPORT.replace("0.570", "0.410");
        assert_eq!(worst_arrival(&format!("{REPORT}\n{shorter}")).unwrap(), 0.570);
        assert_eq!(worst_arrival(&format!("{shorter}\n{REPORT}")).unwrap(), 0.570);
    }

    #[test]
    fn a_warning_or_error_line_fails() {
        let warning = format!("Warning 198: mapped.v line 235, module foo_cell not found. Creating black box for _090_.\n{REPORT}");
        let error = worst_arrival(&warning).unwrap_err().to_string();
        assert!(error.contains("Warning 198") && error.contains("line 1"), "{error}");
        let failed = format!("{REPORT}Error: cannot read file mapped.v.\n");
        let error = worst_arrival(&failed).unwrap_err().to_string();
        assert!(error.contains("Error: cannot read file"), "{error}");
    }

    #[test]
    fn a_missing_or_garbled_arrival_fails() {
        let missing: String = REPORT.lines().filter(|line| !line.contains("arrival")).map(|line| format!("{line}\n")).collect();
        assert!(worst_arrival(&missing).unwrap_err().to_string().contains("no positive data arrival time line"));
        assert!(worst_arrival("").is_err());
        for figure in ["0.5x70", "", "0.570 ^", "nan", "inf", "0.000", "-0.570"] {
            let garbled = REPORT.replacen("            0.570   data arrival time", &format!("            {figure}   data arrival time"), 1);
            assert!(worst_arrival(&garbled).is_err(), "{figure}");
        }
    }

    // STEMS
    #[test]
    fn two_libraries_of_one_stem_are_refused() {
        let libraries = [PathBuf::from("build/lib/a.lib"), PathBuf::from("liberty/b.lib"), PathBuf::from("liberty/a.lib")];
        let error = distinct_stems(&libraries).unwrap_err().to_string();
        assert!(error.contains("build/lib/a.lib and liberty/a.lib share the stem a"), "{error}");
        assert!(distinct_stems(&libraries[..2]).is_ok());
    }
}
