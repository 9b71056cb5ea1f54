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

/// Structural Verilog of every path, with each side input tied to a constant.
pub fn verilog(set: &PathSet) -> String {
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
        for stage in &path.stages {
            let mut pins = vec![format!(".{}({})", stage.input, stage.input_net)];
            for (pin, high) in &stage.states[0].levels {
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

/// OpenSTA's timing of one path and input edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub path: String,
    pub input_rises: bool,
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

/// Reads the report of every path and input edge, in the order of the set, from OpenSTA's
/// output (`report_checks -fields {slew cap input_pins}` in nanoseconds and picofarads).
pub fn parse(text: &str, set: &PathSet) -> Result<Vec<Report>> {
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
    for path in &set.paths {
        for rises in [true, false] {
            let block = blocks
                .remove(&(path.name.clone(), rises))
                .ok_or_else(|| anyhow!("OpenSTA gave no report of path {} {}", path.name, edge_name(rises)))?;
            reports.push(
                parse_block(&block, path, rises).with_context(|| format!("OpenSTA report of path {} {}", path.name, edge_name(rises)))?,
            );
        }
    }
    if let Some((path, _)) = blocks.keys().next() {
        bail!("OpenSTA reported path {path}, which is not a path of the set");
    }
    Ok(reports)
}

fn parse_block(block: &[&str], path: &TimedPath, input_rises: bool) -> Result<Report> {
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
            rises == path.rises_after(k, input_rises),
            "OpenSTA has {pin} {} where the path makes it {}",
            edge_name(rises),
            edge_name(!rises)
        );
        stages.push(ReportStage { pin, rises, cap: number(cap)? * PF, slew: number(slew)? * NS, delay: number(delay)? * NS });
    }
    ensure!(arrival.is_finite() && arrival > 0.0, "arrival time {arrival} ns");
    Ok(Report { path: path.name.clone(), input_rises, arrival: arrival * NS, stages })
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

/// The tables of every stage of a path on one input edge.
pub fn stage_tables(library: &str, set: &PathSet, path: &TimedPath, input_rises: bool) -> Result<Vec<StageTables>> {
    let parsed = parse_liberty(library)?;
    let header = header::read_header(library, &path.stages[0].cell)?;
    let (time, cap) = units(&header)?;
    let mut stages = Vec::new();
    for (k, stage) in path.stages.iter().enumerate() {
        let rises = path.rises_after(k, input_rises);
        let load = match path.stages.get(k + 1) {
            Some(next) => pin_cap(&parsed, &next.cell, &next.input, rises)? * cap,
            None => set.timing.load,
        } + set.timing.wire;
        let (delay_kind, slew_kind) = if rises { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
        stages.push(StageTables {
            delay: table(&parsed, &stage.cell, &stage.output, &stage.input, delay_kind)?,
            transition: table(&parsed, &stage.cell, &stage.output, &stage.input, slew_kind)?,
            load,
            time,
            cap,
        });
    }
    Ok(stages)
}

/// Delay of a path from the written library alone, in seconds: each stage's delay and output
/// slew interpolated at its input slew and its load, which is the next pin's capacitance for the
/// edge that reaches it (or the path's load) plus the wire.
pub fn stage_sum(library: &str, set: &PathSet, path: &TimedPath, input_rises: bool) -> Result<(f64, Vec<StageLookup>)> {
    let mut slew = set.timing.slew;
    let mut total = 0.0;
    let mut stages = Vec::new();
    for tables in stage_tables(library, set, path, input_rises)? {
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

pub fn table(library: &Group, cell: &str, output: &str, related: &str, kind: &str) -> Result<Table2> {
    let arc = format!("{cell} {output} from {related}");
    let pin = library
        .group("cell", cell)
        .and_then(|group| group.group("pin", output))
        .ok_or_else(|| anyhow!("the library has no pin {output} of {cell}"))?;
    let timings: Vec<&Group> = pin.groups_of("timing").filter(|timing| timing.simple("related_pin") == Some(related)).collect();
    let [timing] = timings[..] else { bail!("{arc} has {} timing groups where one is due", timings.len()) };
    let mut groups = timing.groups_of(kind);
    let group = groups.next().ok_or_else(|| anyhow!("{arc} has no {kind}"))?;
    ensure!(groups.next().is_none(), "{arc} has {kind} twice");
    Table2::from_group(group).with_context(|| format!("{kind} of {arc}"))
}
