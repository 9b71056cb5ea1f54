use super::{PathSet, TimedPath, edge_name};
use crate::liberty::header::{self, Header};
use crate::liberty::reader::{Group, parse_liberty};
use crate::liberty::table::Table2;
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;
use std::process::Command;

const MARK: &str = "ceslope-path";
const MARK_END: &str = "ceslope-path-end";
const NS: f64 = 1e-9;
const PF: f64 = 1e-12;

/// Structural Verilog of every path for OpenSTA run `j`, with each side input tied to a
/// constant of the combination that the path's tie class of that run is tied to.
pub fn verilog(set: &PathSet, j: usize) -> String {
    let mut ports = Vec::new();
    for path in &set.paths {
        ports.push(path.input_port());
        ports.push(path.output_port());
    }
    let mut text = format!("module paths ({});\n", ports.join(", "));
    for path in &set.paths {
        let _ = writeln!(text, "  input {};\n  output {};", path.input_port(), path.output_port());
    }
    for path in &set.paths {
        for stage in &path.stages[..path.stages.len() - 1] {
            let _ = writeln!(text, "  wire {};", stage.output_net);
        }
    }
    for path in &set.paths {
        let (_, combination) = path.tied(j);
        for (stage, s) in path.stages.iter().zip(&combination) {
            let mut pins = vec![format!(".{}({})", stage.input, stage.input_net)];
            for (pin, high) in &stage.states[*s].levels {
                pins.push(format!(".{pin}(1'b{})", u8::from(*high)));
            }
            pins.push(format!(".{}({})", stage.output, stage.output_net));
            let _ = writeln!(text, "  {} {} ({});", stage.cell, stage.instance, pins.join(", "));
        }
    }
    text.push_str("endmodule\n");
    text
}

/// Tcl lines that set the variables of sta/paths.tcl and then source it.
pub fn prelude(set: &PathSet, liberty: &Path, verilog: &Path, spef: &Path, script: &Path) -> String {
    let names: Vec<&str> = set.paths.iter().map(|p| p.name.as_str()).collect();
    format!(
        "set liberty {{{}}}\nset verilog {{{}}}\nset spef {{{}}}\nset top paths\nset slew {}\nset load {}\nset paths {{{}}}\nsource {{{}}}\n",
        liberty.display(),
        verilog.display(),
        spef.display(),
        set.timing.slew / NS,
        set.timing.load / PF,
        names.join(" "),
        script.display()
    )
}

/// One stage of an OpenSTA path report: the output pin's edge, load, slew and delay, in
/// seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct ReportStage {
    pub pin: String,
    pub rises: bool,
    pub cap: f64,
    pub slew: f64,
    pub delay: f64,
}

/// OpenSTA's timing of one path, tie class and input edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub path: String,
    pub input_rises: bool,
    pub tie: usize, // index into the path's tie classes
    pub arrival: f64,
    pub stages: Vec<ReportStage>,
}

/// Runs OpenSTA on the prelude in `folder` and returns its output. A non-zero exit, a missing
/// sta and any line that holds "Warning" or "Error" fail.
pub fn run(folder: &Path, prelude: &str) -> Result<String> {
    run_script(folder, "paths-run.tcl", prelude)
}

/// Runs OpenSTA on a prelude written to `name` in `folder`, as `run` does.
pub fn run_script(folder: &Path, name: &str, prelude: &str) -> Result<String> {
    let script = folder.join(name);
    std::fs::write(&script, prelude).with_context(|| format!("writing {}", script.display()))?;
    // the prelude names every file by its absolute path, and sta runs in the folder
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", name])
        .current_dir(folder)
        .output()
        .map_err(|e| anyhow!("OpenSTA (sta) could not be started: {e}"))?;
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    let log = folder.join("sta.txt");
    std::fs::write(&log, &text).with_context(|| format!("writing {}", log.display()))?;
    ensure!(output.status.success(), "OpenSTA exited with {} on {}, see {}", output.status, script.display(), log.display());
    if let Some(line) = text.lines().find(|line| line.contains("Warning") || line.contains("Error")) {
        bail!("OpenSTA printed '{}', see {}", line.trim(), log.display());
    }
    Ok(text)
}

/// Reads the report of every path and input edge, in the order of the set, from the output of
/// OpenSTA run `j` (`report_checks -fields {slew cap input_pins}` in nanoseconds and picofarads).
/// Each stage row must carry the edge that the path's tied combination makes.
pub fn parse(text: &str, paths: &[TimedPath], j: usize) -> Result<Vec<Report>> {
    let mut blocks: BTreeMap<(String, bool), Vec<&str>> = BTreeMap::new();
    let mut lines = text.lines();
    while let Some(line) = lines.next() {
        let Some(rest) = line.trim().strip_prefix(MARK).and_then(|r| r.strip_prefix(' ')) else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let [path, edge] = words[..] else { bail!("OpenSTA marker '{line}' is not '{MARK} PATH EDGE'") };
        let rises = match edge {
            "rise" => true,
            "fall" => false,
            _ => bail!("OpenSTA marker '{line}' has edge {edge}"),
        };
        let mut block = Vec::new();
        let end = format!("{MARK_END} {path} {edge}");
        loop {
            let line = lines.next().ok_or_else(|| anyhow!("the OpenSTA report of {path} {edge} has no end marker"))?;
            if line.trim() == end {
                break;
            }
            block.push(line);
        }
        ensure!(blocks.insert((path.to_string(), rises), block).is_none(), "OpenSTA reported {path} {edge} twice");
    }

    let mut reports = Vec::new();
    for path in paths {
        let (tie, combination) = path.tied(j);
        for rises in [true, false] {
            let block = blocks
                .remove(&(path.name.clone(), rises))
                .ok_or_else(|| anyhow!("OpenSTA gave no report of path {} {}", path.name, edge_name(rises)))?;
            let report = parse_block(&block, path, &combination, rises)
                .with_context(|| format!("OpenSTA report of path {} {} with {}", path.name, edge_name(rises), path.label(&combination)))?;
            reports.push(Report { tie, ..report });
        }
    }
    if let Some((path, _)) = blocks.keys().next() {
        bail!("OpenSTA reported path {path}, which is not a path of the set");
    }
    Ok(reports)
}

fn parse_block(block: &[&str], path: &TimedPath, combination: &[usize], input_rises: bool) -> Result<Report> {
    let arrivals: Vec<&str> = block.iter().filter(|line| line.trim_end().ends_with("data arrival time")).copied().collect();
    let [arrival] = arrivals[..] else { bail!("{} 'data arrival time' lines where one is due", arrivals.len()) };
    let word = arrival.split_whitespace().next().unwrap_or_default();
    let arrival: f64 = word.parse().map_err(|_| anyhow!("'{}' holds no arrival time", arrival.trim()))?;

    let mut stages = Vec::new();
    for (k, stage) in path.stages.iter().enumerate() {
        let pin = format!("{}/{}", stage.instance, stage.output);
        let rows: Vec<&str> = block.iter().filter(|line| line.contains(&format!(" {pin} ("))).copied().collect();
        let [row] = rows[..] else { bail!("{} rows of {pin} where one is due", rows.len()) };
        let words: Vec<&str> = row.split_whitespace().collect();
        let [cap, slew, delay, _time, edge, _, _] = words[..] else {
            bail!("row '{}' is not cap, slew, delay, time, edge and pin", row.trim())
        };
        let number =
            |word: &str| -> Result<f64> { word.parse::<f64>().map_err(|_| anyhow!("'{word}' in row '{}' is not a number", row.trim())) };
        let rises = match edge {
            "^" => true,
            "v" => false,
            _ => bail!("row '{}' has edge {edge}", row.trim()),
        };
        ensure!(
            rises == path.rises_after(combination, k, input_rises),
            "OpenSTA has {pin} {} where the path makes it {}",
            edge_name(rises),
            edge_name(!rises)
        );
        stages.push(ReportStage { pin, rises, cap: number(cap)? * PF, slew: number(slew)? * NS, delay: number(delay)? * NS });
    }
    ensure!(arrival.is_finite() && arrival > 0.0, "arrival time {arrival} ns");
    Ok(Report { path: path.name.clone(), input_rises, tie: 0, arrival: arrival * NS, stages })
}

// OWN STAGE SUM

/// Input slew, load and delay of one stage, in seconds and farads.
pub type StageLookup = (f64, f64, f64);

/// The tables of one stage for the edge that leaves it, and its load, from a written library.
#[derive(Debug, Clone)]
pub struct StageTables {
    pub delay: Table2,      // in the library's units
    pub transition: Table2, // in the library's units
    pub load: f64,          // farads, the next pin's capacitance for the edge that reaches it (or the path's load) plus the wire
    pub time: f64,          // seconds per library time unit
    pub cap: f64,           // farads per library capacitance unit
}

impl StageTables {
    /// Delay and output slew at an input slew, in seconds.
    pub fn at(&self, slew: f64) -> (f64, f64) {
        let (x, y) = (slew / self.time, self.load / self.cap);
        (self.delay.interpolate(x, y) * self.time, self.transition.interpolate(x, y) * self.time)
    }
}

/// The tables of every stage of a path on one input edge under the side states of
/// `combination`, each from the timing group whose sense fits the stage's inversion there.
pub fn stage_tables(library: &str, set: &PathSet, path: &TimedPath, combination: &[usize], input_rises: bool) -> Result<Vec<StageTables>> {
    let parsed = parse_liberty(library)?;
    let header = header::read_header(library, &path.stages[0].cell)?;
    let (time, cap) = units(&header)?;
    let inversions = path.inversions(combination);
    let mut stages = Vec::new();
    for (k, stage) in path.stages.iter().enumerate() {
        let rises = path.rises_after(combination, k, input_rises);
        let load = match path.stages.get(k + 1) {
            Some(next) => pin_cap(&parsed, &next.cell, &next.input, rises)? * cap,
            None => set.timing.load,
        } + set.timing.wire;
        let (delay_kind, slew_kind) = if rises { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
        let timing = sense_timing(&parsed, &stage.cell, &stage.output, &stage.input, inversions[k])?;
        let arc = format!("{} {} from {}", stage.cell, stage.output, stage.input);
        stages.push(StageTables {
            delay: timing_table(timing, &arc, delay_kind)?,
            transition: timing_table(timing, &arc, slew_kind)?,
            load,
            time,
            cap,
        });
    }
    Ok(stages)
}

/// Delay of a path under the side states of `combination` from the written library alone, in
/// seconds: each stage's delay and output slew interpolated at its input slew and its load,
/// which is the next pin's capacitance for the edge that reaches it (or the path's load) plus
/// the wire.
pub fn stage_sum(
    library: &str,
    set: &PathSet,
    path: &TimedPath,
    combination: &[usize],
    input_rises: bool,
) -> Result<(f64, Vec<StageLookup>)> {
    let mut slew = set.timing.slew;
    let mut total = 0.0;
    let mut stages = Vec::new();
    for tables in stage_tables(library, set, path, combination, input_rises)? {
        let (delay, next_slew) = tables.at(slew);
        stages.push((slew, tables.load, delay));
        total += delay;
        slew = next_slew;
    }
    Ok((total, stages))
}

pub fn units(header: &Header) -> Result<(f64, f64)> {
    Ok((header::try_scale(&header.time_unit)?, header.capacitive_load_unit.scale()))
}

fn pin_cap(library: &Group, cell: &str, pin: &str, rises: bool) -> Result<f64> {
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("the library has no cell {cell}"))?;
    let pin_group = group.group("pin", pin).ok_or_else(|| anyhow!("{cell} has no pin {pin}"))?;
    let key = if rises { "rise_capacitance" } else { "fall_capacitance" };
    let text = pin_group.simple(key).ok_or_else(|| anyhow!("{cell} {pin} has no {key}"))?;
    let value: f64 = text.trim().parse().map_err(|_| anyhow!("{cell} {pin} {key} '{text}' is not a number"))?;
    ensure!(value.is_finite() && value > 0.0, "{cell} {pin} {key} is {value}");
    Ok(value)
}

/// A table of the one timing group of `cell` `output` from `related`.
pub fn table(library: &Group, cell: &str, output: &str, related: &str, kind: &str) -> Result<Table2> {
    let arc = format!("{cell} {output} from {related}");
    let timings = timings(library, cell, output, related)?;
    let [timing] = timings[..] else { bail!("{arc} has {} timing groups where one is due", timings.len()) };
    timing_table(timing, &arc, kind)
}

/// The timing group of `cell` `output` from `related` whose timing_sense fits an inverting or a
/// following stage: negative_unate or positive_unate by the inversion, and non_unate for both.
/// Exactly one group must fit.
pub fn sense_timing<'a>(library: &'a Group, cell: &str, output: &str, related: &str, inverting: bool) -> Result<&'a Group> {
    let wanted = if inverting { "negative_unate" } else { "positive_unate" };
    let timings = timings(library, cell, output, related)?;
    let fitting: Vec<&Group> = timings
        .into_iter()
        .filter(|timing| matches!(timing.simple("timing_sense"), Some(sense) if sense == wanted || sense == "non_unate"))
        .collect();
    let [timing] = fitting[..] else {
        bail!("{cell} {output} from {related} has {} timing groups of sense {wanted} or non_unate where one is due", fitting.len())
    };
    Ok(timing)
}

fn timings<'a>(library: &'a Group, cell: &str, output: &str, related: &str) -> Result<Vec<&'a Group>> {
    let pin = library
        .group("cell", cell)
        .and_then(|group| group.group("pin", output))
        .ok_or_else(|| anyhow!("the library has no pin {output} of {cell}"))?;
    Ok(pin.groups_of("timing").filter(|timing| timing.simple("related_pin") == Some(related)).collect())
}

fn timing_table(timing: &Group, arc: &str, kind: &str) -> Result<Table2> {
    let mut groups = timing.groups_of(kind);
    let group = groups.next().ok_or_else(|| anyhow!("{arc} has no {kind}"))?;
    ensure!(groups.next().is_none(), "{arc} has {kind} twice");
    Table2::from_group(group).with_context(|| format!("{kind} of {arc}"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::path::tests::select_path;

    fn timing(sense: &str, delay: f64) -> String {
        let table = |kind: &str| {
            format!(
                "{kind} (t) {{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); values (\"{delay}, {delay}\", \"{delay}, {delay}\"); }}"
            )
        };
        format!("timing () {{ related_pin : \"S\"; timing_sense : {sense}; {} {} }}", table("cell_rise"), table("rise_transition"))
    }

    fn library(timings: &[String]) -> Group {
        let text = format!("library (l) {{ cell (m) {{ pin (Y) {{ direction : output; {} }} }} }}", timings.concat());
        parse_liberty(&text).unwrap()
    }

    fn picked(library: &Group, inverting: bool) -> Result<f64> {
        let timing = sense_timing(library, "m", "Y", "S", inverting)?;
        Ok(timing_table(timing, "m Y from S", "cell_rise")?.interpolate(0.01, 0.001))
    }

    #[test]
    fn own_sum_takes_the_group_of_the_stage_sense() {
        let split = library(&[timing("positive_unate", 0.1), timing("negative_unate", 0.2)]);
        assert_eq!(picked(&split, false).unwrap(), 0.1);
        assert_eq!(picked(&split, true).unwrap(), 0.2);
        let swapped = library(&[timing("negative_unate", 0.2), timing("positive_unate", 0.1)]);
        assert_eq!(picked(&swapped, false).unwrap(), 0.1);
        assert_eq!(picked(&swapped, true).unwrap(), 0.2);

        let non = library(&[timing("non_unate", 0.3)]);
        assert_eq!(picked(&non, false).unwrap(), 0.3);
        assert_eq!(picked(&non, true).unwrap(), 0.3);

        let twice = library(&[timing("positive_unate", 0.1), timing("non_unate", 0.3)]);
        assert!(picked(&twice, false).is_err());
        assert_eq!(picked(&twice, true).unwrap(), 0.3);
        assert!(picked(&library(&[timing("negative_unate", 0.2)]), false).is_err());
        assert!(picked(&library(&[]), true).is_err());
        assert!(picked(&library(&[timing("negative_unate", 0.2).replace("timing_sense : negative_unate;", "")]), true).is_err());
    }

    fn report(first: &str, second: &str, edge: &str) -> String {
        format!(
            "{MARK} select {edge}\n\
             \x20  0.008061    0.047543    0.067379    0.067379 {first} select_1/Y (c)\n\
             \x20  0.007000    0.114542    0.154420    0.221800 {second} select_2/Y (c)\n\
             \x20                                      0.221800   data arrival time\n\
             {MARK_END} select {edge}\n"
        )
    }

    #[test]
    fn stage_rows_must_carry_the_edges_of_the_tie() {
        let paths = [select_path()];
        let inverting = report("v", "^", "rise") + &report("^", "v", "fall");
        let parsed = parse(&inverting, &paths, 1).unwrap();
        assert_eq!(parsed.iter().map(|r| (r.tie, r.stages[1].rises)).collect::<Vec<_>>(), [(1, true), (1, false)]);
        assert!(parse(&inverting, &paths, 0).is_err());

        let following = report("v", "v", "rise") + &report("^", "^", "fall");
        assert_eq!(parse(&following, &paths, 0).unwrap()[0].tie, 0);
        assert!(parse(&following, &paths, 1).is_err());
        assert!(parse(&report("v", "v", "rise"), &paths, 0).is_err());
    }
}
