use super::sta;
use crate::liberty::header;
use crate::liberty::reader::parse_liberty;
use crate::liberty::sigma::sigma_tables;
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::path::Path;

/// Sigma factor of the single-stage path, and the agreement of OpenSTA's arrival there with the
/// nominal delay plus that many sigmas from ceslope's own reading of the table.
pub const QUANTILE: f64 = 3.0;
pub const BOUND: f64 = 0.01;

/// One input edge of the single stage, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct PocvEdge {
    pub input_rises: bool,
    pub output_rises: bool,
    pub nominal: f64, // delay interpolated from the written cell_rise or cell_fall
    pub sigma: f64,   // sigma interpolated from the written ocv_sigma table of the same edge
    pub arrival: f64, // OpenSTA's arrival at the quantile
}

impl PocvEdge {
    pub fn expected(&self) -> f64 {
        self.nominal + QUANTILE * self.sigma
    }

    pub fn error(&self) -> f64 {
        self.arrival / self.expected() - 1.0
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= BOUND
    }
}

/// Times one stage of a single-input cell in OpenSTA's POCV mode at a slew and load, and reads
/// its delay and sigma tables back at the same point.
pub fn single_stage(liberty: &Path, cell: &str, slew: f64, load: f64, folder: &Path) -> Result<Vec<PocvEdge>> {
    let text = std::fs::read_to_string(liberty).with_context(|| format!("reading {}", liberty.display()))?;
    let library = parse_liberty(&text)?;
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("{} has no cell {cell}", liberty.display()))?;
    let direction = |wanted: &str| -> Vec<String> {
        group
            .groups_of("pin")
            .filter(|pin| pin.simple("direction") == Some(wanted))
            .filter_map(|pin| pin.name().map(str::to_string))
            .collect()
    };
    let (inputs, outputs) = (direction("input"), direction("output"));
    let ([input], [output]) = (&inputs[..], &outputs[..]) else {
        bail!("{cell} has inputs {inputs:?} and outputs {outputs:?}, and a single stage takes one of each");
    };
    let timing = group
        .group("pin", output)
        .and_then(|pin| pin.groups_of("timing").find(|timing| timing.simple("related_pin") == Some(input.as_str())))
        .ok_or_else(|| anyhow!("{cell} {output} has no timing from {input}"))?;
    let inverting = match timing.simple("timing_sense") {
        Some("negative_unate") => true,
        Some("positive_unate") => false,
        other => bail!("{cell} {output} from {input} has timing_sense {other:?}, and a single stage needs a unate arc"),
    };
    let header = header::read_header(&text, cell)?;
    let (time, cap) = sta::units(&header)?;
    let sigma = sigma_tables(&library, cell, output, input)?;

    // OPENSTA
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    let verilog = folder.join("stage.v");
    std::fs::write(
        &verilog,
        format!("module stage (a, y);\n  input a;\n  output y;\n  {cell} u1 (.{input}(a), .{output}(y));\nendmodule\n"),
    )
    .with_context(|| format!("writing {}", verilog.display()))?;
    let absolute = |path: &Path| std::fs::canonicalize(path).with_context(|| format!("resolving {}", path.display()));
    let script = crate::kit::project_root().join("sta").join("pocv.tcl");
    ensure!(script.is_file(), "{} is missing", script.display());
    let prelude = format!(
        "set liberty {{{}}}\nset verilog {{{}}}\nset top stage\nset slew {}\nset load {}\nset quantile {QUANTILE}\nsource {{{}}}\n",
        absolute(liberty)?.display(),
        absolute(&verilog)?.display(),
        slew / 1e-9,
        load / 1e-12,
        absolute(&script)?.display()
    );
    let report = sta::run_script(folder, "pocv-run.tcl", &prelude)?;

    let mut edges = Vec::new();
    for input_rises in [true, false] {
        let output_rises = input_rises != inverting;
        let (nominal, spread) = if output_rises { ("cell_rise", &sigma.cell_rise) } else { ("cell_fall", &sigma.cell_fall) };
        let nominal = sta::table(&library, cell, output, input, nominal)?.interpolate(slew / time, load / cap) * time;
        let edge = super::edge_name(input_rises);
        edges.push(PocvEdge {
            input_rises,
            output_rises,
            nominal,
            sigma: spread.interpolate(slew / time, load / cap) * time,
            arrival: arrival(&report, edge).with_context(|| format!("OpenSTA's single-stage report of {cell} {edge}"))?,
        });
    }
    Ok(edges)
}

/// The data arrival time between the markers of one edge, in seconds.
pub fn arrival(report: &str, edge: &str) -> Result<f64> {
    let start = format!("ceslope-pocv {edge}");
    let end = format!("ceslope-pocv-end {edge}");
    let mut lines = report.lines().skip_while(|line| line.trim() != start);
    ensure!(lines.next().is_some(), "no report of the {edge} edge");
    let block: Vec<&str> = lines.by_ref().take_while(|line| line.trim() != end).collect();
    let arrivals: Vec<&str> = block.iter().filter(|line| line.trim_end().ends_with("data arrival time")).copied().collect();
    let [line] = arrivals[..] else { bail!("{} 'data arrival time' lines where one is due", arrivals.len()) };
    let value: f64 =
        line.split_whitespace().next().unwrap_or_default().parse().map_err(|_| anyhow!("'{}' holds no arrival time", line.trim()))?;
    ensure!(value.is_finite() && value > 0.0, "arrival time {value} ns");
    ensure!(report.lines().any(|line| line.trim() == end), "the report of the {edge} edge has no end marker");
    Ok(value * 1e-9)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn edge(arrival: f64) -> PocvEdge {
        PocvEdge { input_rises: true, output_rises: false, nominal: 50e-12, sigma: 2e-12, arrival }
    }

    #[test]
    fn bound_just_past_each_limit() {
        assert!(edge(56e-12 * 1.0099).passes());
        assert!(!edge(56e-12 * 1.0101).passes());
        assert!(edge(56e-12 * 0.9901).passes());
        assert!(!edge(56e-12 * 0.9899).passes());
    }

    #[test]
    fn arrival_needs_its_line() {
        let report = "ceslope-pocv rise\n   0.063751   data arrival time\nceslope-pocv-end rise\n";
        assert!((arrival(report, "rise").unwrap() - 63.751e-12).abs() < 1e-18);
        assert!(arrival(report, "fall").is_err());
        assert!(arrival(&report.replace("0.063751", "0.06x"), "rise").is_err());
        assert!(arrival(&report.replace("   0.063751   data arrival time\n", ""), "rise").is_err());
        assert!(arrival(&report.replace("ceslope-pocv-end rise\n", ""), "rise").is_err());
    }
}
