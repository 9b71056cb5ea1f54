use crate::cell::Cell;
use crate::cell::draws::KitDraws;
use crate::cell::nominal::{self, Between, Grid, NOMINAL, Points, Sweep, Thresholds};
use crate::cell::sensitivity::{self, ArcView, DrawModel, GroupModel, SIGMA, SigmaSweep};
use crate::cell::{logic, pincap};
use crate::device::plan;
use crate::device::slopes::{SizeSlopes, threshold_slopes};
use crate::device::statistics::{self, CellSigmaFile};
use crate::kit::{Corner, Kit, Load};
use crate::liberty::header::{self, Header};
use crate::liberty::writer::{CellModel, InputPin, Library, OutputPin, Rail, Sigma, Timing};
use crate::spice::runner::{Runner, Stats};
use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// Decks, transients and cost of one stage. Cached decks cost nothing and count apart.
#[derive(Debug, Clone, Default)]
pub struct StageReport {
    pub stage: String,
    pub decks: usize,
    pub cached: usize,
    pub transients: usize,
    pub cpu_seconds: f64,
    pub floor_seconds: f64,
    pub peak_megabytes: f64,
}

impl StageReport {
    pub fn add(&mut self, other: &StageReport) {
        self.decks += other.decks;
        self.cached += other.cached;
        self.transients += other.transients;
        self.cpu_seconds += other.cpu_seconds;
        self.floor_seconds += other.floor_seconds;
        self.peak_megabytes = self.peak_megabytes.max(other.peak_megabytes);
    }

    /// CPU time over the CPU time after the netlist was read, the floor that no deck layout can beat.
    pub fn floor_ratio(&self) -> Option<f64> {
        (self.floor_seconds > 0.0).then(|| self.cpu_seconds / self.floor_seconds)
    }

    pub fn line(&self) -> String {
        let per = if self.transients > 0 { format!("{:.4}", self.cpu_seconds / self.transients as f64) } else { "-".into() };
        let ratio = self.floor_ratio().map_or("-".into(), |r| format!("{r:.2}"));
        let peak = if self.peak_megabytes > 0.0 { format!("{:.1}", self.peak_megabytes) } else { "-".into() };
        format!(
            "stage {:<40} {:>5} decks {:>5} cached {:>6} transients {:>8.2} CPU minutes {:>8} CPU s/transient {:>6} x floor {:>7} MB peak",
            self.stage,
            self.decks,
            self.cached,
            self.transients,
            self.cpu_seconds / 60.0,
            per,
            ratio,
            peak
        )
    }
}

/// Counts what a runner simulates between start and stop.
pub struct Meter<'a> {
    runner: &'a Runner,
    stats: Stats,
    costs: usize,
}

impl<'a> Meter<'a> {
    pub fn start(runner: &'a Runner) -> Result<Meter<'a>> {
        Ok(Meter { runner, stats: runner.stats(), costs: runner.costs().len() })
    }

    pub fn stop(self, stage: &str) -> Result<StageReport> {
        let stats = self.runner.stats();
        let costs = self.runner.costs();
        let mut report = StageReport {
            stage: stage.to_string(),
            decks: stats.runs - self.stats.runs,
            cached: stats.cached - self.stats.cached,
            ..Default::default()
        };
        for cost in &costs[self.costs..] {
            report.transients += cost.transients;
            report.cpu_seconds += cost.cpu_seconds;
            report.floor_seconds += cost.floor_seconds;
            report.peak_megabytes = report.peak_megabytes.max(cost.peak_megabytes);
        }
        Ok(report)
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

// SENSITIVITY INPUTS

/// Rounds of splitting of a sigma table, as for the nominal tables.
pub const SIGMA_ROUNDS: usize = nominal::ROUNDS;

/// What the sensitivity sigma of a kit's cells rests on: the kit's mismatch draws, the move of
/// Vth_sl per unit of each draw at every cell size, and step 3's sigma of Vth_sl there.
pub struct SigmaInputs {
    pub draws: KitDraws,
    pub slopes: Vec<SizeSlopes>,
    pub cell_sigma: CellSigmaFile,
}

fn same_size(a: (f64, f64), b: (f64, f64)) -> bool {
    (a.0 - b.0).abs() <= 1e-9 * a.0.abs().max(1.0) && (a.1 - b.1).abs() <= 1e-9 * a.1.abs().max(1.0)
}

/// Reads step 3's cell-size statistics of the last device run and runs the threshold slopes,
/// printing the threshold sigma that the draws predict at each size against the measured one.
pub fn sigma_inputs(kit: &Kit, corner: &Corner, build: &Path, runner: &Runner, reports: &mut Vec<StageReport>) -> Result<SigmaInputs> {
    let folder = crate::device::folder(build, kit, corner);
    let path = folder.join(statistics::CELL_FILE);
    if !path.is_file() {
        bail!(
            "{} is missing: the sensitivity sigma needs step 3's statistics at the cell sizes, from `ceslope devices --kit {} --corner {}`",
            path.display(),
            kit.name,
            corner.name
        );
    }
    let cell_sigma = statistics::read_cell_sigma(&path, crate::device::extract::S_TH, &folder)?;
    let draws = KitDraws::load(kit, corner)?;
    let meter = Meter::start(runner)?;
    let slopes = threshold_slopes(kit, corner, &plan::cell_sizes(kit)?, cell_sigma.s_th, runner)?;
    reports.push(meter.stop(&format!("slopes {} {}", kit.name, corner.name))?);
    for size in &slopes {
        let Some(measured) = cell_sigma
            .cells
            .iter()
            .find(|c| c.device == size.device && c.fingers == size.fingers && same_size((c.w, c.l), (size.w, size.l)))
        else {
            bail!("{} holds no row for {} W/L {}/{} um nf {}", path.display(), size.device, size.w, size.l, size.fingers);
        };
        let parts: Vec<String> = size.draws.iter().map(|d| format!("{} {:.3} mV", d.param, 1e3 * (d.slope * d.sigma).abs())).collect();
        println!(
            "{} {} W/L {}/{} um nf {}: Vth_sl sigma {:.3} mV from the draws ({}) against {:.3} +- {:.3} mV measured, {:+.1}%",
            kit.name,
            size.device,
            size.w,
            size.l,
            size.fingers,
            1e3 * size.predicted(),
            parts.join(", "),
            1e3 * measured.vth_sl,
            1e3 * measured.vth_sl / (2.0 * (measured.samples as f64 - 1.0)).sqrt(),
            100.0 * (size.predicted() / measured.vth_sl - 1.0)
        );
    }
    Ok(SigmaInputs { draws, slopes, cell_sigma })
}

/// The groups of a cell with their draws, slopes and measured threshold sigma.
pub fn group_models(cell: &Cell, inputs: &SigmaInputs) -> Result<Vec<GroupModel>> {
    let mut models = Vec::new();
    for group in sensitivity::groups(&cell.subckt) {
        let label = group.label(&cell.subckt);
        let draws = inputs.draws.of(&group.model, group.w, group.l, group.fingers).with_context(|| format!("{} {label}", cell.name()))?;
        let size = inputs
            .slopes
            .iter()
            .find(|s| s.device == group.model && s.fingers == group.fingers && same_size((s.w, s.l), (group.w, group.l)))
            .ok_or_else(|| anyhow!("{} {label}: no threshold slopes at its size", cell.name()))?;
        let measured = inputs
            .cell_sigma
            .cells
            .iter()
            .find(|c| c.device == group.model && c.fingers == group.fingers && same_size((c.w, c.l), (group.w, group.l)))
            .ok_or_else(|| anyhow!("{} {label}: the cell-size statistics hold no row at its size", cell.name()))?;
        let mut models_of_draws = Vec::new();
        for draw in draws {
            let slope = size
                .draws
                .iter()
                .find(|d| d.param == draw.param)
                .ok_or_else(|| anyhow!("{} {label}: no slope of Vth_sl on {}", cell.name(), draw.param))?;
            models_of_draws.push(DrawModel { param: draw.param.clone(), sigma: draw.sigma, slope: slope.slope });
        }
        models.push(GroupModel { group, draws: models_of_draws, vth_sigma: measured.vth_sl });
    }
    Ok(models)
}

// ONE CELL

/// Sigma and its Vth_sl term of one arc, side state, input edge and point, in seconds.
#[derive(Debug, Clone)]
pub struct TermRow {
    pub cell: String,
    pub arc: String,
    pub state: String,
    pub input_rises: bool,
    pub output_rises: bool,
    pub slew: f64,
    pub load: f64,
    pub sigma: sensitivity::Sigma,
}

/// What one cell gives the library.
pub struct CellResult {
    pub model: CellModel,
    pub misses: Vec<Between>,       // nominal tables over the bound after the last round
    pub sigma_misses: Vec<Between>, // sigma tables over the split bound after the last round
    pub terms: Vec<TermRow>,
}

/// Nominal NLDM tables of one cell on the kit grid with points added where needed, and its
/// sensitivity sigma tables on the kit axes with points added where the sigma needs them.
/// How a cell is characterised: the sensitivity inputs when its sigma tables are built, and the
/// grid and rounds of splitting, by default the kit's axes and the rounds of the plan.
#[derive(Default)]
pub struct CellPlan<'a> {
    pub sigma: Option<&'a SigmaInputs>,
    pub grid: Option<Grid>,
    pub rounds: Option<usize>,
}

pub fn characterize_cell(
    kit: &Kit,
    corner: &Corner,
    name: &str,
    plan: &CellPlan,
    runner: &Runner,
    reports: &mut Vec<StageReport>,
) -> Result<CellResult> {
    let header = kit_header(corner, name)?;
    let th = thresholds(&header);
    let unit = scales(&header)?;
    let grid = plan.grid.clone().unwrap_or_else(|| Grid {
        slews: header.template.slew_axis().iter().map(|s| s * unit.time).collect(),
        loads: header.template.load_axis().iter().map(|c| c * unit.capacitance).collect(),
    });
    let rounds = plan.rounds.unwrap_or(nominal::ROUNDS);
    let sigma_rounds = plan.rounds.unwrap_or(SIGMA_ROUNDS);
    let cell = Cell::prepare(kit, corner, name, Load::Nominal)?;

    let meter = Meter::start(runner)?;
    let table = logic::truth_table(&cell, runner)?;
    reports.push(meter.stop(&format!("truth {name}"))?);
    let arcs = table.arcs();

    // NOMINAL TABLES
    let meter = Meter::start(runner)?;
    let mut sweep = Sweep::new(&cell, &arcs, &th, runner);
    let done = nominal::refine(&mut sweep, &grid, rounds, &NOMINAL)?;
    reports.push(meter.stop(&format!("nominal {name}"))?);
    let tables = &done.tables;
    let worst = done.between.iter().max_by(|a, b| a.share.total_cmp(&b.share));
    if let Some(w) = worst {
        println!(
            "{name}: grid {}x{} after {} rounds, {} points simulated, {} cached, worst between points {} {} {:.1}% of the bound at slew {:.4} ns, load {:.5} pF",
            done.grid.slews.len(),
            done.grid.loads.len(),
            done.rounds,
            done.simulated,
            done.cached,
            w.arc,
            w.table,
            100.0 * w.share,
            w.slew / unit.time,
            w.load / unit.capacitance
        );
    }

    // SENSITIVITY SIGMA
    let mut sigma_done = Vec::new();
    let mut terms = Vec::new();
    if let Some(inputs) = plan.sigma {
        let models = group_models(&cell, inputs)?;
        println!("{name}: {} transistors in {} groups", cell.subckt.devices.len(), models.len());
        for model in &models {
            let draws: Vec<String> =
                model.draws.iter().map(|d| format!("{} sigma {:.4e} dVth_sl/dp {:+.4e}", d.param, d.sigma, d.slope)).collect();
            println!("    {}, Vth_sl sigma {:.3} mV, {}", model.group.label(&cell.subckt), 1e3 * model.vth_sigma, draws.join(", "));
        }
        let meter = Meter::start(runner)?;
        let mut sigma_sweep = SigmaSweep::new(&cell, &arcs, &th, runner, &mut sweep, models)?;
        for a in 0..arcs.len() {
            let done = nominal::refine(&mut ArcView { sweep: &mut sigma_sweep, arc: a }, &grid, sigma_rounds, &SIGMA)?;
            if let Some(w) = done.between.iter().max_by(|x, y| x.share.total_cmp(&y.share)) {
                println!(
                    "{name} {}: sigma grid {}x{} after {} rounds, worst sigma between points {} {:.1}% of the split bound (2% or 0.1 ps) at slew {:.4} ns, load {:.5} pF",
                    w.arc,
                    done.grid.slews.len(),
                    done.grid.loads.len(),
                    done.rounds,
                    w.table,
                    100.0 * w.share,
                    w.slew / unit.time,
                    w.load / unit.capacitance
                );
            }
            sigma_done.push(done);
        }
        println!("{name}: {} shifted runs simulated, {} cached", sigma_sweep.simulated(), sigma_sweep.cached());
        reports.push(meter.stop(&format!("sensitivity {name}"))?);
        for (a, arc) in arcs.iter().enumerate() {
            for (state, side) in arc.states.iter().enumerate() {
                for input_rises in [true, false] {
                    for slew in &sigma_done[a].grid.slews {
                        for load in &sigma_done[a].grid.loads {
                            let key = nominal::Key::new(a, state, input_rises, *slew, *load);
                            let sigma = sigma_sweep.sigma(&key).ok_or_else(|| anyhow!("no sigma at a grid point"))?;
                            terms.push(TermRow {
                                cell: name.to_string(),
                                arc: arc.name(),
                                state: side.label(),
                                input_rises,
                                output_rises: input_rises != side.inverting,
                                slew: *slew,
                                load: *load,
                                sigma,
                            });
                        }
                    }
                }
            }
        }
    }

    let meter = Meter::start(runner)?;
    let (slew, load) = pincap_point(&header, &unit);
    let caps = pincap::measure(&cell, &arcs, slew, load, &th, runner)?;
    reports.push(meter.stop(&format!("pincap {name}"))?);

    let to_time = |rows: &Vec<Vec<f64>>| rows.iter().map(|r| r.iter().map(|v| v / unit.time).collect()).collect();
    let mut outputs = Vec::new();
    for (o, output) in cell.outputs.iter().enumerate() {
        let mut timing = Vec::new();
        for (a, t) in tables.iter().enumerate().filter(|(_, t)| t.arc.output == *output) {
            timing.push(Timing {
                related_pin: t.arc.input.clone(),
                sense: t.arc.sense.liberty().to_string(),
                cell_rise: to_time(&t.cell_rise),
                cell_fall: to_time(&t.cell_fall),
                rise_transition: to_time(&t.rise_transition),
                fall_transition: to_time(&t.fall_transition),
                sigma: sigma_done.get(a).filter(|done| done.misses.is_empty()).map(|done| sigma_tables(done, &unit)),
            });
        }
        outputs.push(OutputPin { name: output.clone(), function: table.function(o), timing });
    }
    let inputs = cell
        .inputs
        .iter()
        .map(|pin| {
            let cap = caps.get(pin).ok_or_else(|| anyhow!("no capacitance for {pin}"))?;
            Ok(InputPin {
                name: pin.clone(),
                capacitance: cap.capacitance / unit.capacitance,
                rise_capacitance: cap.rise / unit.capacitance,
                fall_capacitance: cap.fall / unit.capacitance,
            })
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
    let sigma_misses = sigma_done.into_iter().flat_map(|done| done.misses).collect();
    Ok(CellResult { model, misses: done.misses, sigma_misses, terms })
}

/// The voltage map of a kit's library at a corner.
pub fn library_rails(kit: &Kit, corner: &Corner) -> Vec<Rail> {
    kit.rails
        .iter()
        .map(|r| Rail { pin: r.pin.clone(), voltage: if r.level == "vdd" { corner.vdd } else { 0.0 }, pg_type: r.pg_type.clone() })
        .collect()
}

/// A row that the pending list must hold for a part left out of the written library.
#[derive(Debug, Clone, PartialEq)]
pub struct Needed {
    pub key: String,
    pub reason: String,
}

/// The row for a cell whose tables miss the bound between points after the last round.
pub fn miss_row(signoff: &str, corner: &str, cell: &str, misses: &[Between], rounds: usize) -> Option<Needed> {
    let worst = misses.iter().max_by(|a, b| a.share.total_cmp(&b.share))?;
    let others = if misses.len() > 1 { format!(" and {} more tables", misses.len() - 1) } else { String::new() };
    let reason = format!(
        "left out: {} {} misses an interval centre by {:.0}% of the bound (5% or 2 ps) after {rounds} rounds, {:.2} ps written against {:.2} ps at slew {:.4} ns and load {:.5} pF{others}",
        worst.arc,
        worst.table,
        100.0 * worst.share,
        worst.table_value * 1e12,
        worst.simulated * 1e12,
        worst.slew * 1e9,
        worst.load * 1e12
    );
    Some(Needed { key: present_key(signoff, corner, cell), reason })
}

/// Key of the row of a cell left out of the library of a corner.
pub fn present_key(signoff: &str, corner: &str, cell: &str) -> String {
    format!("{signoff}:liberty:{cell}/{corner}/present")
}

/// Pending rows that a run judges, case aside: the row of every cell that it characterised,
/// and every step 3 row of a kit and corner whose statistics it took.
#[derive(Debug, Clone, Default)]
pub struct Scope {
    pub keys: Vec<String>,
    pub prefixes: Vec<String>,
}

impl Scope {
    pub fn cells(&mut self, signoff: &str, corner: &str, cells: &[String]) {
        self.keys.extend(cells.iter().map(|cell| present_key(signoff, corner, cell)));
        self.prefixes.extend(cells.iter().map(|cell| sigma_key(corner, cell, "")));
    }

    // The step 3 keys are written by the statistics code, and the statistics tests of the
    // command line hold them against this prefix.
    pub fn statistics(&mut self, kit: &str, corner: &str) {
        self.prefixes.push(format!("ceslope:step3:{kit}/{corner}/"));
    }

    pub fn is_empty(&self) -> bool {
        self.keys.is_empty() && self.prefixes.is_empty()
    }

    pub fn holds(&self, key: &str) -> bool {
        let key = key.to_ascii_lowercase();
        self.keys.iter().any(|whole| whole.to_ascii_lowercase() == key)
            || self.prefixes.iter().any(|prefix| key.starts_with(&prefix.to_ascii_lowercase()))
    }
}

/// Liberty methods whose files carry ocv_sigma tables. The sensitivity tables are built on
/// request (`--sigma`) and stay out of the written libraries until their full run fits.
pub const SIGMA_METHODS: [&str; 0] = [];

/// Needed rows that the pending list lacks, or holds with another reason, and rows of the
/// run's scope that no needed row has.
#[derive(Debug, Default)]
pub struct Unlisted<'a> {
    pub missing: Vec<&'a Needed>,          // no row has the key
    pub stale: Vec<&'a Needed>,            // a row has the key and another reason
    pub met: Vec<&'a crate::pending::Row>, // the run found no miss under the row
}

impl Unlisted<'_> {
    pub fn is_empty(&self) -> bool {
        self.missing.is_empty() && self.stale.is_empty() && self.met.is_empty()
    }
}

/// Holds the needed rows against the pending list. A listed row must carry the fresh reason
/// word for word, whitespace aside. The reason prints every figure at its written precision
/// and also names the arc, table and point, so a stale figure or a row for another point
/// fails, and the printed fresh row can be pasted as it stands. A row in the run's scope
/// that no needed row has is met, and must be removed.
pub fn unlisted<'a>(needed: &'a [Needed], scope: &Scope, rows: &'a [crate::pending::Row]) -> Unlisted<'a> {
    let words = |text: &str| text.split_whitespace().collect::<Vec<_>>().join(" ");
    let mut unlisted = Unlisted::default();
    for fresh in needed {
        let listed: Vec<_> = rows.iter().filter(|row| row.key.eq_ignore_ascii_case(&fresh.key)).collect();
        if listed.is_empty() {
            unlisted.missing.push(fresh);
        } else if listed.iter().any(|row| words(&row.reason) != words(&fresh.reason)) {
            unlisted.stale.push(fresh);
        }
    }
    unlisted.met =
        rows.iter().filter(|row| scope.holds(&row.key) && !needed.iter().any(|fresh| fresh.key.eq_ignore_ascii_case(&row.key))).collect();
    unlisted
}

/// Fails when a part left out of a library or a step 3 miss has no row, or a row whose
/// reason is not the fresh one, and prints the fresh row of each. Fails also on a row of the
/// run's scope under which the run found no miss, and prints it with its line.
pub fn check_listed(file: &Path, needed: &[Needed], scope: &Scope, rows: &[crate::pending::Row]) -> Result<()> {
    let unlisted = unlisted(needed, scope, rows);
    if unlisted.is_empty() {
        return Ok(());
    }
    let mut message = format!("{} does not hold exactly the measured rows of this run", file.display());
    for (what, list) in [("missing, add", &unlisted.missing), ("stale, replace with", &unlisted.stale)] {
        if !list.is_empty() {
            message.push_str(&format!("\n{} {what}:", list.len()));
            for fresh in list {
                message.push_str(&format!("\n{:<56} {}", fresh.key, fresh.reason));
            }
        }
    }
    if !unlisted.met.is_empty() {
        message.push_str(&format!("\n{} met, remove:", unlisted.met.len()));
        for row in &unlisted.met {
            message.push_str(&format!("\n{:<56} {} (line {})", row.key, row.reason, row.line));
        }
    }
    bail!(message)
}

/// The row for an arc whose sigma misses an interval centre by more than the split bound after
/// the last round. The arc keeps its NLDM tables and loses its four sigma tables.
pub fn sigma_miss_row(corner: &str, cell: &str, miss: &Between, others: usize, rounds: usize) -> Needed {
    let more = if others > 0 { format!(" and {others} more sigma tables") } else { String::new() };
    let reason = format!(
        "left out: {} ocv_sigma_{} misses an interval centre by {:.0}% of the split bound (2% or 0.1 ps) after {rounds} rounds, {:.4} ps written against {:.4} ps at slew {:.4} ns and load {:.5} pF{more}",
        miss.arc,
        miss.table,
        100.0 * miss.share,
        miss.table_value * 1e12,
        miss.simulated * 1e12,
        miss.slew * 1e9,
        miss.load * 1e12
    );
    Needed { key: sigma_key(corner, cell, &miss.arc), reason }
}

/// Key of the row of an arc whose sigma tables are left out of the sensitivity file.
pub fn sigma_key(corner: &str, cell: &str, arc: &str) -> String {
    format!("ceslope:lvf:sensitivity/{cell}/{corner}/{arc}")
}

/// The written library of a kit and corner, with the sigma and Vth_sl term of every arc, side
/// state, edge and sigma grid point. Each cell keeps the index axes of its own kit tables.
#[allow(clippy::too_many_arguments)]
pub fn library(
    kit: &Kit,
    corner: &Corner,
    cells: &[String],
    method: &str,
    command: &str,
    sigma: Option<&SigmaInputs>,
    runner: &Runner,
    reports: &mut Vec<StageReport>,
    needed: &mut Vec<Needed>,
) -> Result<(Library, Vec<TermRow>)> {
    let first = cells.first().ok_or_else(|| anyhow!("no cell to characterise for kit {}", kit.name))?;
    let header = kit_header(corner, first)?;
    let mut models = Vec::new();
    let mut terms = Vec::new();
    for name in cells {
        let result = characterize_cell(kit, corner, name, &CellPlan { sigma, ..Default::default() }, runner, reports)?;
        terms.extend(result.terms);
        let mut arcs: Vec<&str> = result.sigma_misses.iter().map(|m| m.arc.as_str()).collect();
        arcs.dedup();
        for arc in arcs {
            let of_arc: Vec<&Between> = result.sigma_misses.iter().filter(|m| m.arc == arc).collect();
            let worst = of_arc.iter().max_by(|a, b| a.share.total_cmp(&b.share)).expect("an arc with a miss");
            let row = sigma_miss_row(&corner.name, name, worst, of_arc.len() - 1, SIGMA_ROUNDS);
            println!("{name} {arc}: sigma tables left out of the library, pending row needed:\n    {:<56} {}", row.key, row.reason);
            needed.push(row);
        }
        match miss_row(&kit.signoff, &corner.name, name, &result.misses, nominal::ROUNDS) {
            Some(row) => {
                println!("{name}: left out of the library, pending row needed:\n    {:<56} {}", row.key, row.reason);
                needed.push(row);
            }
            None => models.push(result.model),
        }
    }
    let rails = library_rails(kit, corner);
    let library = Library {
        name: format!("ceslope_{}_{}_{method}", kit.signoff, corner.name),
        command: command.to_string(),
        header,
        rails,
        cells: models,
    };
    Ok((library, terms))
}

/// The pooled sigma tables of one arc, refined on its own grid, in the header's units.
pub fn sigma_tables(done: &nominal::Characterized, unit: &Scales) -> Sigma {
    let pooled = &done.tables[0];
    let to_time = |rows: &Vec<Vec<f64>>| rows.iter().map(|r| r.iter().map(|v| v / unit.time).collect()).collect();
    Sigma {
        slews: done.grid.slews.iter().map(|s| s / unit.time).collect(),
        loads: done.grid.loads.iter().map(|c| c / unit.capacitance).collect(),
        cell_rise: to_time(&pooled.cell_rise),
        cell_fall: to_time(&pooled.cell_fall),
        rise_transition: to_time(&pooled.rise_transition),
        fall_transition: to_time(&pooled.fall_transition),
    }
}

// SIGMA TERMS

const TERMS_HEADER: &str =
    "cell,arc,side_state,input,output,slew_ns,load_pf,delay_sigma_ps,delay_vth_sl_term_ps,transition_sigma_ps,transition_vth_sl_term_ps";

fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

/// Every sigma of a library with its Vth_sl term alone, one row per arc, side state, edge and point.
pub fn terms_csv(terms: &[TermRow], command: &str) -> String {
    let mut text = format!("# Sensitivity sigma and its Vth_sl term alone, written by `{command}`.\n{TERMS_HEADER}\n");
    for row in terms {
        text.push_str(&format!(
            "{},{},{},{},{},{:.6},{:.7},{:.5},{:.5},{:.5},{:.5}\n",
            row.cell,
            row.arc,
            row.state,
            edge(row.input_rises),
            edge(row.output_rises),
            row.slew * 1e9,
            row.load * 1e12,
            row.sigma.delay * 1e12,
            row.sigma.delay_threshold * 1e12,
            row.sigma.transition * 1e12,
            row.sigma.transition_threshold * 1e12
        ));
    }
    text
}

/// Short summary of the sigma terms: for every arc, side state and output edge, the range of
/// each sigma over the sigma grid and the range of the share that the Vth_sl term alone gives.
pub fn terms_summary(library: &str, terms: &[TermRow], command: &str) -> String {
    let mut text = format!(
        "# Sensitivity sigma of {library}\n\nWritten by `{command}`. Each row gives, over the points of the sigma grid, the least and largest sigma of delay and output transition, and the least and largest share of it that the Vth_sl term alone gives (its sigma over the total).\n\n\
         | cell | arc | side state | output | delay sigma (ps) | Vth_sl term share | transition sigma (ps) | Vth_sl term share |\n|---|---|---|---|---|---|---|---|\n"
    );
    let mut keys: Vec<(&str, &str, &str, bool)> = Vec::new();
    for row in terms {
        let key = (row.cell.as_str(), row.arc.as_str(), row.state.as_str(), row.output_rises);
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    let range = |values: Vec<f64>, scale: f64, digits: usize| {
        let least = values.iter().copied().fold(f64::INFINITY, f64::min);
        let most = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        format!("{:.digits$} to {:.digits$}", least * scale, most * scale)
    };
    for (cell, arc, state, rises) in keys {
        let rows: Vec<&TermRow> =
            terms.iter().filter(|r| r.cell == cell && r.arc == arc && r.state == state && r.output_rises == rises).collect();
        let short = cell.rsplit("__").next().unwrap_or(cell);
        let state = if state.is_empty() { "-" } else { state };
        text.push_str(&format!(
            "| {short} | {arc} | {state} | {} | {} | {} | {} | {} |\n",
            edge(rises),
            range(rows.iter().map(|r| r.sigma.delay).collect(), 1e12, 3),
            range(rows.iter().map(|r| r.sigma.delay_threshold / r.sigma.delay).collect(), 1.0, 3),
            range(rows.iter().map(|r| r.sigma.transition).collect(), 1e12, 3),
            range(rows.iter().map(|r| r.sigma.transition_threshold / r.sigma.transition).collect(), 1.0, 3),
        ));
    }
    text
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
    pub dies: u32, // mismatch dies of the device sweep
    pub cells: Vec<String>,
}

impl Sample {
    /// Reads a sample and checks every name and die count in it, so that a bad entry stops the run before any deck.
    pub fn read(path: &Path) -> Result<Sample> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let sample: Sample = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        sample.check().map_err(|error| anyhow!("{}: {error:#}", path.display()))?;
        Ok(sample)
    }

    pub fn check(&self) -> Result<()> {
        if self.kits.is_empty() {
            bail!("no kit");
        }
        let known = crate::kit::known_kits();
        for entry in &self.kits {
            if !known.contains(&entry.name) {
                bail!("unknown kit '{}' (known kits: {})", entry.name, known.join(", "));
            }
            let kit = Kit::load(&entry.name)?;
            entry.check(&kit)?;
            crate::device::check_dies(entry.dies).map_err(|error| anyhow!("kit {}: {error:#}", kit.name))?;
        }
        Ok(())
    }
}

impl SampleKit {
    /// Corner and cells against the kit file. No cells means every cell of the kit.
    pub fn check(&self, kit: &Kit) -> Result<()> {
        kit.corner(Some(&self.corner))?;
        let mut seen = Vec::new();
        for cell in &self.cells {
            if !kit.has_cell(cell) {
                let names: Vec<&str> = kit.cells.iter().map(|entry| entry.name.as_str()).collect();
                bail!("kit {} has no cell '{cell}' (cells: {})", kit.name, names.join(", "));
            }
            if seen.contains(&cell) {
                bail!("kit {} lists cell '{cell}' twice", kit.name);
            }
            seen.push(cell);
        }
        Ok(())
    }

    /// Whether the cells cover the kit, so the library may stand for the whole kit.
    pub fn whole_kit(&self, kit: &Kit) -> bool {
        self.cells.is_empty() || kit.cells.iter().all(|entry| self.cells.contains(&entry.name))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::nominal::{ROUNDS, formula::Formula, refine};
    use crate::pending;

    #[test]
    fn a_cell_that_misses_at_the_round_cap_is_left_out_and_needs_its_row() {
        let grid = Grid { slews: vec![10e-12, 100e-12, 1000e-12], loads: vec![1e-15, 10e-15, 100e-15] };
        let mut step = Formula::new(|slew, _| if slew > 333.3e-12 { 140e-12 } else { 100e-12 });
        let done = refine(&mut step, &grid, ROUNDS, &nominal::NOMINAL).unwrap();
        let row = miss_row("sg13g2", "typ_1p20V_25C", "sg13g2_inv_1", &done.misses, done.rounds).unwrap();
        assert_eq!(row.key, "sg13g2:liberty:sg13g2_inv_1/typ_1p20V_25C/present");
        assert!(row.reason.starts_with("left out: B1-Y ") && row.reason.contains("after 3 rounds"), "{}", row.reason);

        let needed = vec![row];
        let mut scope = Scope::default();
        scope.cells("sg13g2", "typ_1p20V_25C", &["sg13g2_inv_1".to_string()]);
        let without = pending::parse("ceslope:paths  not built yet: path deck\n").unwrap();
        assert_eq!(unlisted(&needed, &scope, &without).missing.len(), 1);
        let listed = pending::parse(&format!("{}  {}\n", needed[0].key, needed[0].reason)).unwrap();
        assert!(unlisted(&needed, &scope, &listed).is_empty());

        // a cell that converges needs no row
        let mut plane = Formula::new(|slew, load| 20e-12 + 0.3 * slew + 2e3 * load);
        let done = refine(&mut plane, &grid, ROUNDS, &nominal::NOMINAL).unwrap();
        assert!(miss_row("sg13g2", "typ_1p20V_25C", "sg13g2_inv_1", &done.misses, done.rounds).is_none());
    }

    fn miss(table: &'static str, share: f64) -> Between {
        Between { arc: "A-Y".into(), table, slew: 1e-10, load: 1e-15, table_value: 3e-11, simulated: 2e-11, share }
    }

    #[test]
    fn a_listed_row_stands_with_the_fresh_figure() {
        let fresh = miss_row("sky130hd", "tt_025C_1v80", "sky130_fd_sc_hd__inv_1", &[miss("cell_rise", 2.82)], 3).unwrap();
        assert!(fresh.reason.contains("by 282% of the bound"), "{}", fresh.reason);
        let needed = vec![fresh.clone()];
        let mut scope = Scope::default();
        scope.cells("sky130hd", "tt_025C_1v80", &["sky130_fd_sc_hd__inv_1".to_string(), "sky130_fd_sc_hd__inv_2".to_string()]);
        let judge = |reason: &str| {
            let rows = pending::parse(&format!("ceslope:paths  not built yet: path deck\n{}  {reason}\n", fresh.key)).unwrap();
            let verdict = unlisted(&needed, &scope, &rows);
            (verdict.missing.len(), verdict.stale.len(), verdict.met.len())
        };

        // the fresh row, also in other case and spacing
        assert_eq!(judge(&fresh.reason), (0, 0, 0));
        let upper = pending::parse(&format!("{}\t{}\n", fresh.key.to_uppercase(), fresh.reason.replace(' ', "  "))).unwrap();
        assert!(unlisted(&needed, &scope, &upper).is_empty());

        // the right key with a reason of its own, or a stale figure
        for reason in ["left out", &fresh.reason.replace("282%", "104%"), &fresh.reason.replace("282%", "283%")] {
            assert_eq!(judge(reason), (0, 1, 0), "{reason}");
        }

        // a stale row beside the fresh one
        let both = pending::parse(&format!("{0}  {1}\n{0}  left out\n", fresh.key, fresh.reason)).unwrap();
        assert_eq!(unlisted(&needed, &scope, &both).stale.len(), 1);

        // the row of another cell of the run, which has no miss
        let other = pending::parse(&format!("{}  {}\n", fresh.key.replace("inv_1", "inv_2"), fresh.reason)).unwrap();
        let verdict = unlisted(&needed, &scope, &other);
        assert_eq!((verdict.missing.len(), verdict.met.len()), (1, 1));

        // the message names each kind, prints the fresh row and the line of the met one
        let rows = pending::parse(&format!("{}  left out\n", fresh.key)).unwrap();
        let two = vec![fresh.clone(), Needed { key: fresh.key.replace("inv_1", "inv_2"), reason: fresh.reason.clone() }];
        let message = check_listed(Path::new("signoff/pending"), &two, &scope, &rows).unwrap_err().to_string();
        let fresh_line = format!("{:<56} {}", fresh.key, fresh.reason);
        assert!(message.contains(&format!("1 stale, replace with:\n{fresh_line}")), "{message}");
        assert!(message.contains("1 missing, add:\nsky130hd:liberty:sky130_fd_sc_hd__inv_2/"), "{message}");
        let message = check_listed(Path::new("signoff/pending"), &[], &scope, &rows).unwrap_err().to_string();
        assert!(message.ends_with(&format!("1 met, remove:\n{:<56} left out (line 1)", fresh.key)), "{message}");
        assert!(check_listed(Path::new("signoff/pending"), &needed, &scope, &pending::parse(&format!("{fresh_line}\n")).unwrap()).is_ok());
    }

    #[test]
    fn a_row_of_the_scope_without_a_miss_is_met() {
        let mut scope = Scope::default();
        scope.cells("sky130hd", "tt_025C_1v80", &["sky130_fd_sc_hd__inv_1".to_string()]);
        scope.statistics("sky130", "tt_025C_1v80");
        let text = "\
sky130hd:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  left out
ceslope:step3:sky130/tt_025C_1v80/grid/nfet/2x0.5/nf1/1.8V/vth_sl(0.4)  11 of 200 curves failed
CESLOPE:STEP3:SKY130/TT_025C_1V80/grid/nfet/2x0.5/nf1/0.05V/vth_cw  11 of 200 curves failed
sky130hd:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present  left out
sky130hd:liberty:sky130_fd_sc_hd__inv_1/ss_100C_1v60/present  left out
sg13g2:liberty:sg13g2_inv_1/typ_1p20V_25C/present  left out
ceslope:step3:sg13g2/typ_1p20V_25C/grid/sg13_lv_nmos/1x0.13/nf1/1.2V/vth_cw  11 of 200 curves failed
ceslope:step3:sky130/ss_100C_1v60/grid/nfet/2x0.5/nf1/1.8V/vth_cw  11 of 200 curves failed
ceslope:step3  not built yet: plan
sky130hd:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/presently  left out
";
        let rows = pending::parse(text).unwrap();
        let met: Vec<usize> = unlisted(&[], &scope, &rows).met.iter().map(|row| row.line).collect();
        assert_eq!(met, [1, 2, 3]);

        // a miss under the row keeps it, whatever the case of either key
        let needed = [Needed {
            key: "ceslope:step3:sky130/tt_025C_1v80/grid/nfet/2x0.5/nf1/0.05V/vth_cw".into(),
            reason: "11 of 200 curves failed".into(),
        }];
        let verdict = unlisted(&needed, &scope, &rows);
        assert_eq!(verdict.met.iter().map(|row| row.line).collect::<Vec<_>>(), [1, 2]);
        assert!(verdict.missing.is_empty() && verdict.stale.is_empty());

        // a run that judged nothing leaves every row
        assert!(unlisted(&[], &Scope::default(), &rows).is_empty());
    }

    fn entry(cells: &[&str]) -> SampleKit {
        SampleKit { name: "sg13g2".into(), corner: "typ_1p20V_25C".into(), dies: 50, cells: cells.iter().map(|c| c.to_string()).collect() }
    }

    #[test]
    fn sample_cells_against_the_kit() {
        let kit = Kit::load("sg13g2").unwrap();
        entry(&["sg13g2_inv_1"]).check(&kit).unwrap();
        let twice = entry(&["sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_inv_1"]).check(&kit).unwrap_err();
        assert_eq!(twice.to_string(), "kit sg13g2 lists cell 'sg13g2_inv_1' twice");
        let foreign = entry(&["sky130_fd_sc_hd__inv_1"]).check(&kit).unwrap_err();
        assert!(foreign.to_string().starts_with("kit sg13g2 has no cell 'sky130_fd_sc_hd__inv_1'"), "{foreign}");
    }

    #[test]
    fn a_library_stands_for_the_whole_kit_only_with_every_cell() {
        let kit = Kit::load("sg13g2").unwrap();
        assert!(entry(&[]).whole_kit(&kit));
        assert!(entry(&["sg13g2_nor2_2", "sg13g2_buf_8", "sg13g2_inv_1"]).whole_kit(&kit));
        assert!(entry(&["sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nor2_2"]).whole_kit(&kit));
        assert!(!entry(&["sg13g2_nor2_2", "sg13g2_buf_8"]).whole_kit(&kit));
        assert!(!entry(&["sg13g2_buf_8", "sg13g2_inv_1"]).whole_kit(&kit));
    }

    #[test]
    fn worst_miss_names_the_row_in_both_orders() {
        let forward = [miss("cell_rise", 1.2), miss("cell_fall", 2.8)];
        let row = miss_row("sky130hd", "tt_025C_1v80", "x", &forward, 3).unwrap();
        assert!(row.reason.contains("cell_fall misses an interval centre by 280%") && row.reason.contains("and 1 more"), "{}", row.reason);
        let backward = [miss("cell_fall", 2.8), miss("cell_rise", 1.2)];
        assert_eq!(miss_row("sky130hd", "tt_025C_1v80", "x", &backward, 3).unwrap().reason, row.reason);
    }
}
