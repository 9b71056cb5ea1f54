use crate::cell::Cell;
use crate::cell::nominal::{self, Grid, Thresholds};
use crate::cell::{logic, pincap};
use crate::kit::{Corner, Kit, Load};
use crate::liberty::header::{self, Header};
use crate::liberty::writer::{CellModel, InputPin, Library, OutputPin, Rail, Timing};
use crate::spice::runner::{Runner, children_cpu_seconds};
use anyhow::{Context, Result, anyhow};
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// Run count and CPU time of one stage.
#[derive(Debug, Clone)]
pub struct StageReport {
    pub stage: String,
    pub runs: usize,
    pub cached: usize,
    pub cpu_seconds: f64,
}

/// Counts the runs and child CPU time of a stage.
pub struct Meter<'a> {
    runner: &'a Runner,
    runs: usize,
    cached: usize,
    cpu: f64,
}

impl<'a> Meter<'a> {
    pub fn start(runner: &'a Runner) -> Result<Meter<'a>> {
        let stats = runner.stats();
        Ok(Meter { runner, runs: stats.runs, cached: stats.cached, cpu: children_cpu_seconds()? })
    }

    pub fn stop(self, stage: &str) -> Result<StageReport> {
        let stats = self.runner.stats();
        Ok(StageReport {
            stage: stage.to_string(),
            runs: stats.runs - self.runs,
            cached: stats.cached - self.cached,
            cpu_seconds: children_cpu_seconds()? - self.cpu,
        })
    }
}

pub fn thresholds(header: &Header) -> Thresholds {
    Thresholds {
        input_rise: header.input_threshold_pct_rise / 100.0,
        input_fall: header.input_threshold_pct_fall / 100.0,
        output_rise: header.output_threshold_pct_rise / 100.0,
        output_fall: header.output_threshold_pct_fall / 100.0,
        slew_lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
        slew_upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
        slew_lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
        slew_upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
        slew_derate: header.slew_derate_from_library,
    }
}

pub struct Scales {
    pub time: f64,
    pub capacitance: f64,
}

pub fn scales(header: &Header) -> Result<Scales> {
    Ok(Scales { time: header::try_scale(&header.time_unit)?, capacitance: header.capacitive_load_unit.scale() })
}

/// Slew and load of the pin charge runs in seconds and farads: the second slew point and the least load of the kit grid.
pub fn pincap_point(header: &Header, unit: &Scales) -> (f64, f64) {
    let slews = header.template.slew_axis();
    (slews[1.min(slews.len() - 1)] * unit.time, header.template.load_axis()[0] * unit.capacitance)
}

/// The kit header of a corner, read with the delay template of the first cell given.
pub fn kit_header(corner: &Corner, cell: &str) -> Result<Header> {
    let path = crate::kit::expand_path(&corner.liberty)?;
    header::read_header_file(&path, cell).with_context(|| format!("reading the header of {}", path.display()))
}

/// Nominal NLDM model of one cell on the kit grid.
pub fn nominal_cell(
    kit: &Kit,
    corner: &Corner,
    name: &str,
    runner: &Runner,
    reports: &mut Vec<StageReport>,
) -> Result<(CellModel, Header)> {
    let header = kit_header(corner, name)?;
    let th = thresholds(&header);
    let unit = scales(&header)?;
    let grid = Grid {
        slews: header.template.slew_axis().iter().map(|s| s * unit.time).collect(),
        loads: header.template.load_axis().iter().map(|c| c * unit.capacitance).collect(),
    };
    let cell = Cell::prepare(kit, corner, name, Load::Nominal)?;

    let meter = Meter::start(runner)?;
    let table = logic::truth_table(&cell, runner)?;
    reports.push(meter.stop(&format!("truth {name}"))?);
    let arcs = table.arcs();

    let meter = Meter::start(runner)?;
    let done = nominal::characterize(&cell, &arcs, &grid, &th, runner)?;
    reports.push(meter.stop(&format!("nominal {name}"))?);
    let tables = &done.tables;
    let worst = done.between.iter().max_by(|a, b| a.share.total_cmp(&b.share));
    if let Some(w) = worst {
        println!(
            "{name}: grid {}x{} after {} rounds, worst between points {} {} {:.1}% of the bound at slew {:.4} ns, load {:.5} pF",
            done.grid.slews.len(),
            done.grid.loads.len(),
            done.rounds,
            w.arc,
            w.table,
            100.0 * w.share,
            w.slew / unit.time,
            w.load / unit.capacitance
        );
    }

    let meter = Meter::start(runner)?;
    let (slew, load) = pincap_point(&header, &unit);
    let caps = pincap::measure(&cell, &arcs, slew, load, &th, runner)?;
    reports.push(meter.stop(&format!("pincap {name}"))?);

    let to_time = |rows: &Vec<Vec<f64>>| rows.iter().map(|r| r.iter().map(|v| v / unit.time).collect()).collect();
    let mut outputs = Vec::new();
    for (o, output) in cell.outputs.iter().enumerate() {
        let timing = tables
            .iter()
            .filter(|t| t.arc.output == *output)
            .map(|t| Timing {
                related_pin: t.arc.input.clone(),
                sense: t.arc.sense.liberty().to_string(),
                cell_rise: to_time(&t.cell_rise),
                cell_fall: to_time(&t.cell_fall),
                rise_transition: to_time(&t.rise_transition),
                fall_transition: to_time(&t.fall_transition),
            })
            .collect();
        outputs.push(OutputPin { name: output.clone(), function: table.function(o), timing });
    }
    let inputs = cell
        .inputs
        .iter()
        .map(|pin| {
            let cap = caps.get(pin).ok_or_else(|| anyhow!("no capacitance for {pin}"))?;
            Ok(InputPin { name: pin.clone(), rise_capacitance: cap.rise / unit.capacitance, fall_capacitance: cap.fall / unit.capacitance })
        })
        .collect::<Result<Vec<_>>>()?;
    let rails = cell.subckt.pins.iter().filter(|p| kit.rail_level(p, corner.vdd).is_some()).cloned().collect();
    let model = CellModel {
        name: name.to_string(),
        area: cell.layout.area(),
        slews: done.grid.slews.iter().map(|s| s / unit.time).collect(),
        loads: done.grid.loads.iter().map(|c| c / unit.capacitance).collect(),
        rails,
        inputs,
        outputs,
    };
    Ok((model, header))
}

/// The written library of a kit and corner. Each cell keeps the index axes of its own kit tables.
pub fn library(
    kit: &Kit,
    corner: &Corner,
    cells: &[String],
    method: &str,
    command: &str,
    runner: &Runner,
    reports: &mut Vec<StageReport>,
) -> Result<Library> {
    let first = cells.first().ok_or_else(|| anyhow!("no cell to characterise for kit {}", kit.name))?;
    let header = kit_header(corner, first)?;
    let mut models = Vec::new();
    for name in cells {
        let (model, _) = nominal_cell(kit, corner, name, runner, reports)?;
        models.push(model);
    }
    let rails = kit
        .rails
        .iter()
        .map(|r| Rail { pin: r.pin.clone(), voltage: if r.level == "vdd" { corner.vdd } else { 0.0 }, pg_type: r.pg_type.clone() })
        .collect();
    Ok(Library {
        name: format!("ceslope_{}_{}_{method}", kit.signoff, corner.name),
        command: command.to_string(),
        header,
        rails,
        cells: models,
    })
}

pub fn library_path(dir: &Path, kit: &Kit, corner: &Corner, method: &str) -> PathBuf {
    dir.join(format!("{}_{}_{method}.lib", kit.signoff, corner.name))
}

/// A fixed sample of kits, corners and cells.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    #[serde(rename = "kit")]
    pub kits: Vec<SampleKit>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SampleKit {
    pub name: String,
    pub corner: String,
    pub cells: Vec<String>,
}

impl Sample {
    pub fn read(path: &Path) -> Result<Sample> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
    }
}
