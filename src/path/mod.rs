pub mod pocv;
pub mod spef;
pub mod sta;

use crate::cell::Cell;
use crate::cell::arcs::{Arc, SideState};
use crate::cell::bench::{self, Ramp, ramp_points};
use crate::cell::logic;
use crate::cell::montecarlo::{self, Spread};
use crate::cell::nominal::Thresholds;
use crate::kit::{Corner, Kit, Load, PathTiming};
use crate::spice::control::{self, LEVEL_AGREEMENT, Level, Run, Setting, Tran};
use crate::spice::deck::{self, Deck, num};
use crate::spice::runner::Runner;
use anyhow::{Context, Result, anyhow, ensure};
use std::collections::BTreeMap;

/// Largest error of a whole path's delay against the path deck, as a share of the deck's delay.
pub const PATH_BOUND: f64 = 0.10;

/// Largest error of ceslope's own stage sum against OpenSTA's path delay.
pub const SUM_BOUND: f64 = 0.01;

const WINDOW: f64 = 60e-9; // last resort stop after the ramp

// The sg13g2 inverter chain misses the direct operating point within itl1, and ngspice then
// reports the stale iteration limit as a convergence failure when a stop condition pauses the
// run. Path decks therefore go straight to gmin stepping.
const OPTIONS: &str = "method=gear itl1=500 itl4=100 noopiter";

/// One cell of a path, entered at `input`. Its side inputs can take any side state of any arc
/// from `input` to `output`, and each state inverts or follows on its own.
#[derive(Debug, Clone)]
pub struct Stage {
    pub cell: String,
    pub instance: String,
    pub input: String,
    pub output: String,
    pub states: Vec<SideState>,
    pub input_net: String,
    pub output_net: String,
}

impl Stage {
    fn side_net(&self, pin: &str) -> String {
        format!("side_{}_{}", self.instance, pin.to_ascii_lowercase())
    }
}

/// Side state of every stage of one path, by index into each stage's states.
pub type Combination = Vec<usize>;

/// Combinations of one path that invert at the same stages, in the order of
/// `TimedPath::combinations`. OpenSTA takes the sense of a stage from its tied side inputs, so
/// each class is timed from a netlist of its own, tied to its first combination.
pub type Tie = Vec<Combination>;

/// The side states that each path takes on a rising and on a falling input.
#[derive(Debug, Clone, PartialEq)]
pub struct Choice {
    pub rise: Vec<Combination>, // one per path, in set order
    pub fall: Vec<Combination>,
}

#[derive(Debug, Clone)]
pub struct TimedPath {
    pub name: String,
    pub stages: Vec<Stage>,
}

impl TimedPath {
    pub fn input_port(&self) -> String {
        input_port(&self.name)
    }

    pub fn output_port(&self) -> String {
        output_port(&self.name)
    }

    /// Whether the output of stage `k` rises when the path input rises or falls, under the
    /// side states of `combination`.
    pub fn rises_after(&self, combination: &[usize], k: usize, input_rises: bool) -> bool {
        self.inversions(combination)[..=k].iter().fold(input_rises, |rises, inverting| rises != *inverting)
    }

    /// Whether each stage inverts under the side states of `combination`.
    pub fn inversions(&self, combination: &[usize]) -> Vec<bool> {
        self.stages.iter().zip(combination).map(|(stage, s)| stage.states[*s].inverting).collect()
    }

    /// The tie classes of the path, in the order of their first combination.
    pub fn ties(&self) -> Vec<Tie> {
        let mut ties: Vec<(Vec<bool>, Tie)> = Vec::new();
        for combination in self.combinations() {
            let pattern = self.inversions(&combination);
            match ties.iter_mut().find(|(known, _)| *known == pattern) {
                Some((_, tie)) => tie.push(combination),
                None => ties.push((pattern, vec![combination])),
            }
        }
        ties.into_iter().map(|(_, tie)| tie).collect()
    }

    /// The tie class that OpenSTA run `j` times, and the combination its netlist is tied to.
    /// A path with fewer classes than runs holds its last.
    pub fn tied(&self, j: usize) -> (usize, Combination) {
        let ties = self.ties();
        let tie = held(j, ties.len());
        (tie, ties[tie][0].clone())
    }

    /// Every combination of side states, the first stage's state changing slowest.
    pub fn combinations(&self) -> Vec<Combination> {
        let mut all: Vec<Combination> = vec![vec![]];
        for stage in &self.stages {
            all = all.into_iter().flat_map(|head| (0..stage.states.len()).map(move |s| [head.clone(), vec![s]].concat())).collect();
        }
        all
    }

    /// The side levels of a combination, as `CELL PIN at LEVELS` for each stage with side inputs.
    pub fn label(&self, combination: &[usize]) -> String {
        let parts: Vec<String> = self
            .stages
            .iter()
            .zip(combination)
            .filter(|(stage, _)| stage.states.len() > 1)
            .map(|(stage, s)| format!("{} at {}", stage.instance, stage.states[*s].label()))
            .collect();
        if parts.is_empty() { "its only side levels".into() } else { parts.join(", ") }
    }
}

pub fn input_port(path: &str) -> String {
    format!("in_{path}")
}

pub fn output_port(path: &str) -> String {
    format!("out_{path}")
}

/// The paths of a kit at one corner, with the cells they use.
pub struct PathSet {
    pub kit: Kit,
    pub corner: Corner,
    pub timing: PathTiming,
    pub cells: BTreeMap<String, Cell>,
    pub paths: Vec<TimedPath>,
}

/// The output that an edge of `pin` reaches, and the side states of the cell's truth table
/// that let it through, over every arc of the pin in arc order.
fn stage_states(arcs: &[Arc], cell: &str, pin: &str) -> Result<(String, Vec<SideState>)> {
    let found: Vec<&Arc> = arcs.iter().filter(|arc| arc.input == pin).collect();
    let first = found.first().ok_or_else(|| anyhow!("no edge of {cell} {pin} reaches an output"))?;
    ensure!(found.iter().all(|arc| arc.output == first.output), "{cell} {pin} reaches more than one output, and a path stage takes one");
    let states: Vec<SideState> = found.iter().flat_map(|arc| arc.states.iter().cloned()).collect();
    ensure!(!states.is_empty(), "{cell} {pin} to {} has no side state", first.output);
    Ok((first.output.clone(), states))
}

/// Entry `j` of a list of `count`, or the last one past its end.
fn held(j: usize, count: usize) -> usize {
    j.min(count - 1)
}

impl PathSet {
    /// Reads the kit's paths, and the truth table of each cell, which decides the side levels.
    pub fn prepare(kit: &Kit, corner: &Corner, runner: &Runner) -> Result<PathSet> {
        ensure!(!kit.paths.is_empty(), "kit {} has no path", kit.name);
        let timing = kit.timing.ok_or_else(|| anyhow!("kit {} has no [timing] table", kit.name))?;
        let mut cells = BTreeMap::new();
        let mut arcs = BTreeMap::new();
        let mut paths = Vec::new();
        for entry in &kit.paths {
            let mut stages: Vec<Stage> = Vec::new();
            for (k, text) in entry.stages.iter().enumerate() {
                let (name, pin) = text.split_once('/').ok_or_else(|| anyhow!("stage '{text}' is not CELL/PIN"))?;
                if !cells.contains_key(name) {
                    let cell = Cell::prepare(kit, corner, name, Load::Nominal)?;
                    arcs.insert(name.to_string(), logic::truth_table(&cell, runner)?.arcs());
                    cells.insert(name.to_string(), cell);
                }
                let (output, states) = stage_states(&arcs[name], name, pin)?;
                let input_net = match stages.last() {
                    Some(previous) => previous.output_net.clone(),
                    None => input_port(&entry.name),
                };
                let last = k + 1 == entry.stages.len();
                stages.push(Stage {
                    cell: name.to_string(),
                    instance: format!("{}_{}", entry.name, k + 1),
                    input: pin.to_string(),
                    output,
                    states,
                    input_net,
                    output_net: if last { output_port(&entry.name) } else { format!("{}_n{}", entry.name, k + 1) },
                });
            }
            paths.push(TimedPath { name: entry.name.clone(), stages });
        }
        Ok(PathSet { kit: kit.clone(), corner: corner.clone(), timing, cells, paths })
    }

    pub fn vdd(&self) -> f64 {
        self.corner.vdd
    }

    /// Nets that a stage drives, each with its wire capacitance, in path order.
    pub fn wires(&self) -> Vec<(String, f64)> {
        self.paths.iter().flat_map(|path| path.stages.iter().map(|stage| (stage.output_net.clone(), self.timing.wire))).collect()
    }

    /// Netlist lines of every stage, wire and load.
    fn stage_lines(&self) -> Result<String> {
        let mut text = String::new();
        for path in &self.paths {
            for stage in &path.stages {
                let cell = &self.cells[&stage.cell];
                let mut nets: BTreeMap<&str, String> = BTreeMap::new();
                nets.insert(stage.input.as_str(), stage.input_net.clone());
                nets.insert(stage.output.as_str(), stage.output_net.clone());
                for (pin, _) in &stage.states[0].levels {
                    nets.insert(pin.as_str(), stage.side_net(pin));
                }
                text.push_str(&cell.instance(&stage.instance, &nets)?);
            }
            for stage in &path.stages {
                text.push_str(&format!("c_wire_{0} {0} 0 {1}\n", stage.output_net, num(self.timing.wire)));
            }
            text.push_str(&format!("c_load_{0} {1} 0 {2}\n", path.name, path.output_port(), num(self.timing.load)));
        }
        Ok(text)
    }

    /// Rail sources of every cell, once each.
    fn rail_lines(&self) -> String {
        let mut lines: Vec<String> = Vec::new();
        for cell in self.cells.values() {
            for line in cell.rails().lines() {
                if !lines.iter().any(|l| l == line) {
                    lines.push(line.to_string());
                }
            }
        }
        lines.join("\n") + "\n"
    }

    fn run(&self, input_rises: bool, combinations: &[Combination], th: &Thresholds) -> Run {
        let vdd = self.vdd();
        let ramp = Ramp { pin: String::new(), rising: input_rises, time: th.ramp(self.timing.slew, input_rises) };
        let mut settings = Vec::new();
        let mut levels = Vec::new();
        let mut measures = Vec::new();
        let mut stop_when = Vec::new();
        for (path, combination) in self.paths.iter().zip(combinations) {
            settings.push(Setting::Pwl { source: format!("v_{}", path.input_port()), points: ramp_points(vdd, &ramp) });
            levels.push(Level { node: path.input_port(), least: 0.0, greatest: vdd, slack: LEVEL_AGREEMENT });
            for (stage, s) in path.stages.iter().zip(combination) {
                for (pin, high) in &stage.states[*s].levels {
                    let volts = if *high { vdd } else { 0.0 };
                    settings.push(Setting::Pwl { source: format!("v_{}", stage.side_net(pin)), points: vec![(0.0, volts)] });
                    levels.push(Level { node: stage.side_net(pin), least: volts, greatest: volts, slack: LEVEL_AGREEMENT });
                }
            }
            stop_when.push(if input_rises {
                format!("v({}) > {}", path.input_port(), num(vdd * (1.0 - 1e-6)))
            } else {
                format!("v({}) < {}", path.input_port(), num(vdd * 1e-6))
            });

            let last = path.stages.len() - 1;
            measures.push((
                format!("{}_delay", path.name),
                delay_measure(
                    &path.input_port(),
                    input_rises,
                    &path.output_port(),
                    path.rises_after(combination, last, input_rises),
                    vdd,
                    th,
                ),
            ));
            for (k, stage) in path.stages.iter().enumerate() {
                let into = if k == 0 { input_rises } else { path.rises_after(combination, k - 1, input_rises) };
                let out = path.rises_after(combination, k, input_rises);
                measures
                    .push((format!("{}_d{}", path.name, k + 1), delay_measure(&stage.input_net, into, &stage.output_net, out, vdd, th)));
                measures.push((format!("{}_t{}", path.name, k + 1), slew_measure(&stage.output_net, out, vdd, th)));
            }
            let out = path.rises_after(combination, last, input_rises);
            stop_when.push(if out {
                format!("v({}) > {}", path.output_port(), num(vdd * 0.5 * (1.0 + th.slew_upper_rise)))
            } else {
                format!("v({}) < {}", path.output_port(), num(vdd * 0.5 * th.slew_lower_fall))
            });
        }
        let step = bench::max_step(ramp.time);
        Run { settings, stop_when, tran: Tran { step, stop: bench::START + ramp.time + WINDOW, max_step: step }, measures, levels }
    }

    /// One deck that runs every path on a rising and then a falling input, each with the side
    /// states of the choice, with the nominal models or with the mismatch models and a seed.
    pub fn deck(&self, th: &Thresholds, choice: &Choice, seed: Option<u64>) -> Result<Deck> {
        let load = if seed.is_some() { Load::Mismatch } else { Load::Nominal };
        let (models, spiceinit) = deck::model_block(&self.kit, &self.corner, load)?;
        for combinations in [&choice.rise, &choice.fall] {
            ensure!(
                combinations.len() == self.paths.len(),
                "a choice of side states for {} paths, the set has {}",
                combinations.len(),
                self.paths.len()
            );
            for (path, combination) in self.paths.iter().zip(combinations.iter()) {
                ensure!(
                    combination.len() == path.stages.len()
                        && combination.iter().zip(&path.stages).all(|(s, stage)| *s < stage.states.len()),
                    "side states {combination:?} do not fit path {}",
                    path.name
                );
            }
        }
        let runs = vec![self.run(true, &choice.rise, th), self.run(false, &choice.fall, th)];
        let names: Vec<&str> = self.paths.iter().map(|p| p.name.as_str()).collect();
        let (label, title) = match seed {
            None => (
                format!("paths-{}-{}", self.kit.name, self.corner.name),
                format!(
                    "timed paths {} of {} {}, side states {:?} {:?}",
                    names.join(" "),
                    self.kit.name,
                    self.corner.name,
                    choice.rise,
                    choice.fall
                ),
            ),
            Some(seed) => (
                format!("paths-{}-{}-s{seed}", self.kit.name, self.corner.name),
                format!("timed paths {} of {} {} with mismatch, seed {seed}", names.join(" "), self.kit.name, self.corner.name),
            ),
        };
        let mut values = BTreeMap::new();
        values.insert("title", title);
        values.insert("models", models);
        values.insert("temp", format!("{}", self.corner.temp));
        values.insert("options", OPTIONS.to_string());
        values.insert("seed", seed.unwrap_or(self.kit.seed_base).to_string());
        values.insert("subckts", self.cells.values().map(|cell| cell.subckt.deck_text()).collect::<String>());
        values.insert("rails", self.rail_lines());
        let mut sources = String::new();
        for path in &self.paths {
            sources.push_str(&format!("v_{0} {0} 0 pwl(0 0)\n", path.input_port()));
            for stage in &path.stages {
                for (pin, _) in &stage.states[0].levels {
                    sources.push_str(&format!("v_{0} {0} 0 pwl(0 0)\n", stage.side_net(pin)));
                }
            }
        }
        values.insert("sources", sources);
        values.insert("stages", self.stage_lines()?);
        values.insert("runs", control::block(&runs)?);
        let mut deck = Deck::plain(label, deck::fill(deck::PATH, &values)?, spiceinit, runs.len());
        deck.runs = runs;
        deck.usage = true;
        deck.allowed = self.kit.allowed_model_issues.clone();
        Ok(deck)
    }
}

fn delay_measure(from: &str, from_rises: bool, to: &str, to_rises: bool, vdd: f64, th: &Thresholds) -> String {
    let (level, edge) = if from_rises { (th.input_rise, "rise") } else { (th.input_fall, "fall") };
    let (target, target_edge) = if to_rises { (th.output_rise, "rise") } else { (th.output_fall, "fall") };
    format!("trig v({from}) val={} {edge}=1 targ v({to}) val={} {target_edge}=1", num(vdd * level), num(vdd * target))
}

fn slew_measure(net: &str, rises: bool, vdd: f64, th: &Thresholds) -> String {
    let (edge, first, second) =
        if rises { ("rise", th.slew_lower_rise, th.slew_upper_rise) } else { ("fall", th.slew_upper_fall, th.slew_lower_fall) };
    format!("trig v({net}) val={} {edge}=1 targ v({net}) val={} {edge}=1", num(vdd * first), num(vdd * second))
}

// DECK RESULTS

/// Delay of a whole path on one input edge, and the delay and output slew of each stage, in
/// seconds. Slews are derated as the Liberty measures them.
#[derive(Debug, Clone, PartialEq)]
pub struct PathTimes {
    pub path: String,
    pub input_rises: bool,
    pub delay: f64,
    pub stages: Vec<(f64, f64)>,
}

/// Reads the times of every path and edge from the runs of one path deck.
pub fn deck_times(set: &PathSet, runs: &[BTreeMap<String, f64>], th: &Thresholds) -> Result<Vec<PathTimes>> {
    ensure!(runs.len() == 2, "a path deck gave {} runs where 2 were due", runs.len());
    let mut times = Vec::new();
    for (run, input_rises) in runs.iter().zip([true, false]) {
        let value = |name: &str| -> Result<f64> {
            let value = run.get(name).copied().ok_or_else(|| anyhow!("the path deck has no {name}"))?;
            ensure!(value.is_finite() && value > 0.0, "the path deck measured {name} as {value}");
            Ok(value)
        };
        for path in &set.paths {
            let mut stages = Vec::new();
            for k in 1..=path.stages.len() {
                stages.push((value(&format!("{}_d{k}", path.name))?, value(&format!("{}_t{k}", path.name))? / th.slew_derate));
            }
            times.push(PathTimes { path: path.name.clone(), input_rises, delay: value(&format!("{}_delay", path.name))?, stages });
        }
    }
    Ok(times)
}

/// Delay of each path on each input edge under every combination of side states, and the
/// slowest combination, which is the one that the written unconditional arcs model.
#[derive(Debug, Clone)]
pub struct Nominal {
    pub times: Vec<(Combination, PathTimes)>, // every path, edge and combination
    pub choice: Choice,                       // the slowest combination of each path and edge
}

impl Nominal {
    pub fn slowest(&self, path: &str, input_rises: bool) -> Result<&(Combination, PathTimes)> {
        slowest(self.times.iter().filter(|(_, t)| t.path == path && t.input_rises == input_rises))
            .ok_or_else(|| anyhow!("no times of path {path} {}", edge_name(input_rises)))
    }

    /// The times of a path and edge under the combinations of one tie class.
    pub fn within<'a>(&'a self, path: &'a str, input_rises: bool, tie: &'a Tie) -> impl Iterator<Item = &'a (Combination, PathTimes)> {
        self.times.iter().filter(move |(combination, t)| t.path == path && t.input_rises == input_rises && tie.contains(combination))
    }
}

/// The entry of the largest delay, the first one where two are equal.
pub fn slowest<'a>(entries: impl Iterator<Item = &'a (Combination, PathTimes)>) -> Option<&'a (Combination, PathTimes)> {
    entries.fold(None, |best: Option<&(Combination, PathTimes)>, entry| match best {
        Some(best) if best.1.delay >= entry.1.delay => Some(best),
        _ => Some(entry),
    })
}

/// Runs the nominal path decks, one for each combination of side states of the path that has
/// the most; a path with fewer holds its last combination in the remaining decks.
pub fn nominal_times(set: &PathSet, th: &Thresholds, runner: &Runner) -> Result<Nominal> {
    let combinations: Vec<Vec<Combination>> = set.paths.iter().map(TimedPath::combinations).collect();
    let count = combinations.iter().map(Vec::len).max().unwrap_or(0);
    let mut decks = Vec::new();
    for j in 0..count {
        let pick: Vec<Combination> = combinations.iter().map(|all| all[held(j, all.len())].clone()).collect();
        decks.push(set.deck(th, &Choice { rise: pick.clone(), fall: pick }, None)?);
    }
    let outputs = runner.run_all_fetched(&decks, &|| ())?;
    let mut times = Vec::new();
    for (j, ran) in outputs.iter().enumerate() {
        for path_times in deck_times(set, &ran.output.runs, th)? {
            let p = set.paths.iter().position(|p| p.name == path_times.path).expect("a path of the set");
            if j < combinations[p].len() {
                times.push((combinations[p][j].clone(), path_times));
            }
        }
    }
    let mut nominal = Nominal { times, choice: Choice { rise: vec![], fall: vec![] } };
    for path in &set.paths {
        nominal.choice.rise.push(nominal.slowest(&path.name, true)?.0.clone());
        nominal.choice.fall.push(nominal.slowest(&path.name, false)?.0.clone());
    }
    Ok(nominal)
}

/// Path delays over mismatch samples at the chosen side states, one deck and seed per sample,
/// in sample order. A failed sample fails the whole call.
pub fn sample_times(set: &PathSet, th: &Thresholds, choice: &Choice, samples: u32, runner: &Runner) -> Result<Vec<Vec<PathTimes>>> {
    ensure!(samples >= 2, "path sigma needs at least 2 samples, not {samples}");
    let decks = (0..samples).map(|k| set.deck(th, choice, Some(montecarlo::sample_seed(&set.kit, k)?))).collect::<Result<Vec<_>>>()?;
    let outputs = runner.run_all_fetched(&decks, &|| ())?;
    outputs.iter().enumerate().map(|(k, ran)| deck_times(set, &ran.output.runs, th).with_context(|| format!("path sample {k}"))).collect()
}

/// Spread of each path and edge's delay over the samples, in the order of the first sample.
pub fn delay_spreads(samples: &[Vec<PathTimes>]) -> Result<Vec<(String, bool, Spread)>> {
    let first = samples.first().ok_or_else(|| anyhow!("no path sample"))?;
    let mut spreads = Vec::new();
    for (k, times) in first.iter().enumerate() {
        let mut delays = Vec::new();
        for (s, sample) in samples.iter().enumerate() {
            let other =
                sample.get(k).ok_or_else(|| anyhow!("path sample {s} holds {} paths, sample 0 holds {}", sample.len(), first.len()))?;
            ensure!(other.path == times.path && other.input_rises == times.input_rises, "path sample {s} holds its paths in another order");
            delays.push(other.delay);
        }
        spreads.push((times.path.clone(), times.input_rises, montecarlo::spread(&delays)?));
    }
    Ok(spreads)
}

// THE CHECK

/// What a path check found: each comparison line, and those that miss their bound.
#[derive(Debug, Default)]
pub struct PathCheck {
    pub lines: Vec<String>,
    pub misses: Vec<String>,
    pub choice: Option<Choice>, // the slowest side states of each path and edge
}

/// The written library's text and its measurement thresholds, for a kit's paths. A library
/// of another supply fails.
pub fn read_library(set: &PathSet, liberty: &std::path::Path) -> Result<(String, Thresholds)> {
    let library = std::fs::read_to_string(liberty).with_context(|| format!("reading {}", liberty.display()))?;
    let header = crate::liberty::header::read_header(&library, &set.paths[0].stages[0].cell)
        .with_context(|| format!("reading {}", liberty.display()))?;
    ensure!(
        (header.nom_voltage - set.vdd()).abs() <= 1e-9,
        "{} is a library at {} V, and corner {} of {} runs at {} V",
        liberty.display(),
        header.nom_voltage,
        set.corner.name,
        set.kit.name,
        set.vdd()
    );
    Ok((library, crate::flow::thresholds(&header)))
}

/// Writes the SPEF and deck of the paths into `folder`, holds the SPEF's wire capacitance to
/// the deck's, and times every path, tie class and input edge with OpenSTA. Each run of the tie
/// classes has its Verilog, script and log in `tie-N` of the folder.
pub fn opensta_reports(set: &PathSet, liberty: &std::path::Path, th: &Thresholds, folder: &std::path::Path) -> Result<Vec<sta::Report>> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    let first: Vec<Combination> = set.paths.iter().map(|path| vec![0; path.stages.len()]).collect();
    let deck = set.deck(th, &Choice { rise: first.clone(), fall: first }, None)?;
    let spef_path = folder.join("paths.spef");
    let write =
        |path: &std::path::Path, text: &str| crate::files::write_file(path, |file| std::io::Write::write_all(file, text.as_bytes()));
    write(&spef_path, &spef::write(set)?)?;
    write(&folder.join("paths.sp"), &deck.text)?;
    spef::check(&spef::read_caps(&std::fs::read_to_string(&spef_path)?)?, &spef::deck_caps(&deck.text)?)
        .with_context(|| format!("{} against the path deck", spef_path.display()))?;
    let absolute = |path: &std::path::Path| std::fs::canonicalize(path).with_context(|| format!("resolving {}", path.display()));
    let script = crate::kit::project_root().join("sta").join("paths.tcl");
    ensure!(script.is_file(), "{} is missing", script.display());

    let runs = set.paths.iter().map(|path| path.ties().len()).max().unwrap_or(0);
    let mut reports = Vec::new();
    for j in 0..runs {
        let run_folder = folder.join(format!("tie-{}", j + 1));
        std::fs::create_dir_all(&run_folder).with_context(|| format!("creating {}", run_folder.display()))?;
        let verilog_path = run_folder.join("paths.v");
        write(&verilog_path, &sta::verilog(set, j))?;
        let prelude = sta::prelude(set, &absolute(liberty)?, &absolute(&verilog_path)?, &absolute(&spef_path)?, &absolute(&script)?);
        let text = sta::run(&run_folder, &prelude)?;
        let parsed = sta::parse(&text, &set.paths, j).with_context(|| format!("OpenSTA run {}", run_folder.display()))?;
        reports.extend(parsed.into_iter().filter(|report| report.tie == j));
    }
    let due: usize = set.paths.iter().map(|path| 2 * path.ties().len()).sum();
    ensure!(reports.len() == due, "OpenSTA timed {} path, tie and edge cases where {due} are due", reports.len());
    let order = |report: &sta::Report| (set.paths.iter().position(|path| path.name == report.path), report.tie, !report.input_rises);
    reports.sort_by_key(order);
    Ok(reports)
}

/// Times every path of the set with OpenSTA from `liberty` and holds each path, tie class and
/// input edge to the slowest side states of the class in the nominal path decks, and OpenSTA's
/// delay to ceslope's own stage sum from the same library. The Verilog, SPEF and OpenSTA output
/// go to `folder`.
pub fn check(set: &PathSet, liberty: &std::path::Path, folder: &std::path::Path, runner: &Runner) -> Result<PathCheck> {
    let (library, th) = read_library(set, liberty)?;
    let reports = opensta_reports(set, liberty, &th, folder)?;
    let nominal = nominal_times(set, &th, runner)?;

    let mut found = PathCheck { choice: Some(nominal.choice.clone()), ..Default::default() };
    let ps = 1e12;
    for report in &reports {
        let path = set.paths.iter().find(|p| p.name == report.path).expect("a path of the set");
        let ties = path.ties();
        let tie = &ties[report.tie];
        let (combination, times) = slowest(nominal.within(&report.path, report.input_rises, tie))
            .ok_or_else(|| anyhow!("no times of path {} {} with {}", path.name, edge_name(report.input_rises), path.label(&tie[0])))?;
        let name = match ties.len() {
            1 => format!("path {} {} {}", set.kit.name, path.name, edge_name(report.input_rises)),
            _ => format!("path {} {} {} with {}", set.kit.name, path.name, edge_name(report.input_rises), path.label(&tie[0])),
        };
        let error = path_error(report.arrival, times.delay)?;
        let line = format!(
            "{name}: OpenSTA {:.2} ps, deck {:.2} ps, error {:+.2}% (bound {:.0}%)",
            report.arrival * ps,
            times.delay * ps,
            100.0 * error,
            100.0 * PATH_BOUND
        );
        if !within_bound(error) {
            found.misses.push(line.clone());
        }
        found.lines.push(line);
        for (other, times) in nominal.within(&report.path, report.input_rises, tie) {
            let mark = if other == combination { "slowest" } else { "       " };
            found.lines.push(format!("    {mark} deck {:.2} ps with {}", times.delay * ps, path.label(other)));
        }
        for (k, (stage, (delay, slew))) in report.stages.iter().zip(&times.stages).enumerate() {
            found.lines.push(format!(
                "    stage {} {} {}: OpenSTA {:.2} ps, slew {:.2} ps at {:.3} fF; deck {:.2} ps, slew {:.2} ps",
                k + 1,
                path.stages[k].cell,
                edge_name(stage.rises),
                stage.delay * ps,
                stage.slew * ps,
                stage.cap * 1e15,
                delay * ps,
                slew * ps
            ));
        }
        let (sum, _) = sta::stage_sum(&library, set, path, &tie[0], report.input_rises)?;
        let share = path_error(sum, report.arrival)?;
        let line = format!(
            "{name}: own stage sum {:.2} ps against OpenSTA {:.2} ps, {:+.3}% (bound {:.0}%)",
            sum * ps,
            report.arrival * ps,
            100.0 * share,
            100.0 * SUM_BOUND
        );
        if !within_sum_bound(share) {
            found.misses.push(line.clone());
        }
        found.lines.push(line);
    }
    Ok(found)
}

// COMPARISON

/// Error of OpenSTA's path delay against the deck's, as a share of the deck's.
pub fn path_error(sta: f64, deck: f64) -> Result<f64> {
    ensure!(sta.is_finite() && sta > 0.0, "OpenSTA's path delay is {sta}");
    ensure!(deck.is_finite() && deck > 0.0, "the path deck's delay is {deck}");
    Ok(sta / deck - 1.0)
}

pub fn within_bound(error: f64) -> bool {
    error.abs() <= PATH_BOUND
}

/// Whether ceslope's own stage sum, as a share off OpenSTA's delay, lies within its bound.
pub fn within_sum_bound(share: f64) -> bool {
    share.abs() <= SUM_BOUND
}

pub fn edge_name(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::arcs::Sense;

    #[test]
    fn bound_just_past_each_limit_on_both_edges() {
        for deck in [100e-12, 250e-12] {
            assert!(within_bound(path_error(deck * 1.0999, deck).unwrap()));
            assert!(!within_bound(path_error(deck * 1.1001, deck).unwrap()));
            assert!(within_bound(path_error(deck * 0.9001, deck).unwrap()));
            assert!(!within_bound(path_error(deck * 0.8999, deck).unwrap()));
        }
    }

    #[test]
    fn own_sum_just_past_each_limit() {
        let sta = 300e-12;
        assert!(within_sum_bound(path_error(sta * 1.0099, sta).unwrap()));
        assert!(!within_sum_bound(path_error(sta * 1.0101, sta).unwrap()));
        assert!(within_sum_bound(path_error(sta * 0.9901, sta).unwrap()));
        assert!(!within_sum_bound(path_error(sta * 0.9899, sta).unwrap()));
    }

    #[test]
    fn error_takes_the_deck_as_reference() {
        assert!((path_error(110e-12, 100e-12).unwrap() - 0.10).abs() < 1e-12);
        assert!((path_error(100e-12, 110e-12).unwrap() + 1.0 / 11.0).abs() < 1e-12);
        assert!(path_error(0.0, 100e-12).is_err());
        assert!(path_error(100e-12, f64::NAN).is_err());
    }

    fn stage(inverting: bool) -> Stage {
        Stage {
            cell: "c".into(),
            instance: "p_1".into(),
            input: "A".into(),
            output: "Y".into(),
            states: vec![SideState { levels: vec![], inverting }],
            input_net: "a".into(),
            output_net: "y".into(),
        }
    }

    /// An inverter and then the select input of a mux2i, whose Y follows S at A0=1 A1=0 and
    /// inverts at A0=0 A1=1.
    pub(crate) fn select_path() -> TimedPath {
        let state = |a0: bool, inverting: bool| SideState { levels: vec![("A0".into(), a0), ("A1".into(), !a0)], inverting };
        let first = Stage { instance: "select_1".into(), ..stage(true) };
        let second =
            Stage { instance: "select_2".into(), input: "S".into(), states: vec![state(true, false), state(false, true)], ..stage(false) };
        TimedPath { name: "select".into(), stages: vec![first, second] }
    }

    #[test]
    fn edges_follow_each_inversion() {
        let path = TimedPath { name: "p".into(), stages: vec![stage(true), stage(false), stage(true)] };
        assert_eq!([0, 1, 2].map(|k| path.rises_after(&[0, 0, 0], k, true)), [false, false, true]);
        assert_eq!([0, 1, 2].map(|k| path.rises_after(&[0, 0, 0], k, false)), [true, true, false]);
    }

    #[test]
    fn edges_follow_the_side_state_of_a_select_input() {
        let path = select_path();
        assert_eq!([0, 1].map(|k| path.rises_after(&[0, 0], k, true)), [false, false]);
        assert_eq!([0, 1].map(|k| path.rises_after(&[0, 1], k, true)), [false, true]);
        assert_eq!([0, 1].map(|k| path.rises_after(&[0, 0], k, false)), [true, true]);
        assert_eq!([0, 1].map(|k| path.rises_after(&[0, 1], k, false)), [true, false]);
    }

    // The truth table gives S two unate arcs, and a stage takes them in either order.
    #[test]
    fn stage_states_gather_every_arc_of_the_pin() {
        let inputs: Vec<String> = ["A0", "A1", "S"].map(String::from).to_vec();
        let rows = (0..8usize).map(|v| vec![!(if v & 4 != 0 { v & 2 != 0 } else { v & 1 != 0 })]).collect();
        let table = crate::cell::arcs::TruthTable::new(inputs, vec!["Y".into()], rows).unwrap();
        let (output, mut states) = stage_states(&table.arcs(), "mux2i", "S").unwrap();
        states.sort_by_key(SideState::label);
        assert_eq!(output, "Y");
        assert_eq!(states, [select_path().stages[1].states[1].clone(), select_path().stages[1].states[0].clone()]);

        let split: Vec<Arc> = [(Sense::Positive, 0), (Sense::Negative, 1)]
            .into_iter()
            .map(|(sense, s)| Arc {
                input: "S".into(),
                output: "Y".into(),
                sense,
                states: vec![select_path().stages[1].states[s].clone()],
                split: true,
            })
            .collect();
        assert_eq!(stage_states(&split, "mux2i", "S").unwrap(), ("Y".to_string(), select_path().stages[1].states.clone()));

        let mut two_outputs = split.clone();
        two_outputs[1].output = "Z".into();
        assert!(stage_states(&two_outputs, "mux2i", "S").is_err());
        assert!(stage_states(&split, "mux2i", "A0").is_err());
        let mut empty = split;
        empty.iter_mut().for_each(|arc| arc.states.clear());
        assert!(stage_states(&empty, "mux2i", "S").is_err());
    }

    #[test]
    fn a_select_input_splits_the_ties() {
        let path = select_path();
        let ties = path.ties();
        assert_eq!(ties, [vec![vec![0, 0]], vec![vec![0, 1]]]);
        assert_eq!(path.tied(0), (0, vec![0, 0]));
        assert_eq!(path.tied(1), (1, vec![0, 1]));
        assert_eq!(path.label(&ties[1][0]), "select_2 at A0=0 A1=1");

        // three states that all invert ahead of the select input
        let mut three = stage(true);
        three.states = vec![three.states[0].clone(); 3];
        let path = TimedPath { name: "select".into(), stages: vec![three, path.stages[1].clone()] };
        assert_eq!(path.ties(), [vec![vec![0, 0], vec![1, 0], vec![2, 0]], vec![vec![0, 1], vec![1, 1], vec![2, 1]]]);
    }

    #[test]
    fn unate_stages_make_one_tie() {
        let mut two = stage(true);
        two.states = vec![two.states[0].clone(); 2];
        let path = TimedPath { name: "p".into(), stages: vec![two, stage(false), stage(true)] };
        assert_eq!(path.ties(), [path.combinations()]);
        assert_eq!(path.tied(0), (0, vec![0, 0, 0]));
        assert_eq!(path.tied(3), (0, vec![0, 0, 0]));
    }

    #[test]
    fn slowest_within_a_tie_in_both_orders() {
        let times =
            |combination: Combination, delay: f64| (combination, PathTimes { path: "p".into(), input_rises: true, delay, stages: vec![] });
        let tie: Tie = vec![vec![0, 0], vec![1, 0]];
        for (first, second) in [(100e-12, 120e-12), (120e-12, 100e-12)] {
            let nominal = Nominal {
                times: vec![times(vec![0, 0], first), times(vec![0, 1], 200e-12), times(vec![1, 0], second), times(vec![1, 1], 90e-12)],
                choice: Choice { rise: vec![], fall: vec![] },
            };
            let (combination, got) = slowest(nominal.within("p", true, &tie)).unwrap();
            assert_eq!(got.delay, 120e-12);
            assert_eq!(*combination, if first > second { vec![0, 0] } else { vec![1, 0] });
            assert_eq!(nominal.within("p", true, &tie).count(), 2);
            assert_eq!(nominal.slowest("p", true).unwrap().0, vec![0, 1]);
            assert!(slowest(nominal.within("p", false, &tie)).is_none());
        }
    }

    fn timed(delay: f64) -> (Combination, PathTimes) {
        (vec![0], PathTimes { path: "p".into(), input_rises: true, delay, stages: vec![] })
    }

    #[test]
    fn slowest_in_both_orders() {
        let (fast, slow) = (timed(100e-12), timed(150e-12));
        assert_eq!(slowest([fast.clone(), slow.clone()].iter()).unwrap().1.delay, 150e-12);
        assert_eq!(slowest([slow.clone(), fast.clone()].iter()).unwrap().1.delay, 150e-12);
        let mut first = timed(150e-12);
        first.0 = vec![1];
        assert_eq!(slowest([first, slow].iter()).unwrap().0, vec![1]);
        assert!(slowest(std::iter::empty()).is_none());
    }

    #[test]
    fn combinations_cover_every_side_state() {
        let mut two = stage(true);
        two.states = vec![two.states[0].clone(); 2];
        let mut three = stage(true);
        three.states = vec![three.states[0].clone(); 3];
        let path = TimedPath { name: "p".into(), stages: vec![two, stage(false), three] };
        let all = path.combinations();
        assert_eq!(all.len(), 6);
        assert_eq!(all[0], [0, 0, 0]);
        assert_eq!(all[1], [0, 0, 1]);
        assert_eq!(all[5], [1, 0, 2]);
    }

    #[test]
    fn spreads_need_the_same_paths_in_every_sample() {
        let times = |path: &str, delay: f64| PathTimes { path: path.into(), input_rises: true, delay, stages: vec![] };
        let samples = vec![vec![times("a", 1e-10)], vec![times("a", 1.2e-10)], vec![times("a", 0.8e-10)]];
        let spreads = delay_spreads(&samples).unwrap();
        assert!((spreads[0].2.sigma - 0.2e-10).abs() < 1e-20);
        let swapped = vec![vec![times("a", 1e-10)], vec![times("b", 1.2e-10)]];
        assert!(delay_spreads(&swapped).is_err());
        let short = vec![vec![times("a", 1e-10)], vec![]];
        assert!(delay_spreads(&short).is_err());
        assert!(delay_spreads(&[]).is_err());
    }
}
