use super::Cell;
use super::arcs::{Arc, SideState, slowest};
use crate::liberty::table::Table2;
use crate::spice::cache::Output;
use crate::spice::deck::{self, Deck, num};
use crate::spice::runner::Runner;
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

/// Measurement thresholds as fractions of the supply, from the Liberty header.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    /// Full-swing time of a straight ramp whose time between the slew thresholds, derated, is `slew`.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let span = if rising { self.slew_upper_rise - self.slew_lower_rise } else { self.slew_upper_fall - self.slew_lower_fall };
        slew * self.slew_derate / span
    }
}

/// Index points in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// Delay and transition of one side state and input edge, in seconds, [slew][load].
#[derive(Debug, Clone)]
pub struct EdgeTables {
    pub state: usize,
    pub input_rises: bool,
    pub output_rises: bool,
    pub delay: Vec<Vec<f64>>,
    pub transition: Vec<Vec<f64>>,
}

/// The unconditional tables of an arc, with the side state chosen at each point.
#[derive(Debug, Clone)]
pub struct ArcTables {
    pub arc: Arc,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    pub rise_state: Vec<Vec<usize>>, // index into arc.states
    pub fall_state: Vec<Vec<usize>>,
    pub edges: Vec<EdgeTables>,
}

const START: f64 = 50e-12; // flat input before the edge
// Time step bounds. A 2 ps step moved an 11 ps delay by under 0.02 ps against 0.1 ps, and at a
// 1.5 ns slew a 10 ps step moved no delay or transition by more than 0.2 ps against 2 ps.
const MIN_STEP: f64 = 2e-12;
const MAX_STEP: f64 = 10e-12;

/// Largest time step for a ramp: a 250th of it, within the bounds above.
pub fn max_step(ramp: f64) -> f64 {
    (ramp / 250.0).clamp(MIN_STEP, MAX_STEP)
}
const WINDOW: f64 = 60e-9; // autostop ends the run once every measure is found

fn output_rises(state: &SideState, input_rises: bool) -> bool {
    input_rises != state.inverting
}

fn edge_tag(input_rises: bool) -> &'static str {
    if input_rises { "r" } else { "f" }
}

/// Ramp source text for an input edge.
pub fn ramp_source(name: &str, net: &str, vdd: f64, ramp: f64, rising: bool) -> String {
    let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    format!("{name} {net} 0 pwl(0 {} {} {} {} {})\n", num(from), num(START), num(from), num(START + ramp), num(to))
}

/// Side-input sources and the nets of the arc input for a side state.
pub fn side_sources(cell: &Cell, state: &SideState) -> (String, BTreeMap<String, String>) {
    let mut text = String::new();
    let mut nets = BTreeMap::new();
    for (pin, level) in &state.levels {
        let net = format!("side_{}", pin.to_ascii_lowercase());
        text.push_str(&format!("vside_{} {net} 0 {}\n", pin.to_ascii_lowercase(), num(if *level { cell.vdd() } else { 0.0 })));
        nets.insert(pin.clone(), net);
    }
    (text, nets)
}

/// Measure lines for one copy: delay and output transition.
fn measures(name: &str, input: &str, output: &str, vdd: f64, input_rises: bool, rises: bool, th: &Thresholds) -> String {
    let (input_level, input_edge) = if input_rises { (th.input_rise, "rise") } else { (th.input_fall, "fall") };
    let (output_level, edge) = if rises { (th.output_rise, "rise") } else { (th.output_fall, "fall") };
    let (first, second) = if rises { (th.slew_lower_rise, th.slew_upper_rise) } else { (th.slew_upper_fall, th.slew_lower_fall) };
    format!(
        ".measure tran d{name} trig v({input}) val={} {input_edge}=1 targ v({output}) val={} {edge}=1\n\
         .measure tran s{name} trig v({output}) val={} {edge}=1 targ v({output}) val={} {edge}=1\n",
        num(vdd * input_level),
        num(vdd * output_level),
        num(vdd * first),
        num(vdd * second)
    )
}

/// One deck: an arc at one side state and slew, one copy per load and input edge.
pub fn arc_deck(cell: &Cell, arc: &Arc, state: usize, slew: f64, loads: &[f64], th: &Thresholds) -> Result<Deck> {
    let side = &arc.states[state];
    let vdd = cell.vdd();
    let (mut sources, side_nets) = side_sources(cell, side);
    let mut instances = String::new();
    let mut text_measures = String::new();
    let mut names = Vec::new();
    let mut longest_ramp: f64 = 0.0;
    for input_rises in [true, false] {
        let tag = edge_tag(input_rises);
        let ramp = th.ramp(slew, input_rises);
        longest_ramp = longest_ramp.max(ramp);
        let input_net = format!("in_{tag}");
        sources.push_str(&ramp_source(&format!("vin_{tag}"), &input_net, vdd, ramp, input_rises));
        for (k, load) in loads.iter().enumerate() {
            let output_net = format!("y{tag}{k}");
            let mut nets: BTreeMap<&str, String> = side_nets.iter().map(|(p, n)| (p.as_str(), n.clone())).collect();
            nets.insert(arc.input.as_str(), input_net.clone());
            for output in &cell.outputs {
                let net = if *output == arc.output { output_net.clone() } else { format!("{output_net}_{}", output.to_ascii_lowercase()) };
                nets.insert(output.as_str(), net);
            }
            instances.push_str(&cell.instance(&format!("{tag}{k}"), &nets)?);
            instances.push_str(&format!("c{tag}{k} {output_net} 0 {}\n", num(*load)));
            let name = format!("{tag}{k}");
            text_measures.push_str(&measures(&name, &input_net, &output_net, vdd, input_rises, output_rises(side, input_rises), th));
            names.push(format!("d{name}"));
            names.push(format!("s{name}"));
        }
    }
    let mut values = cell.common();
    values.insert("input", arc.input.clone());
    values.insert("output", arc.output.clone());
    values.insert("state", side.label());
    values.insert("slew", num(slew));
    values.insert("options", format!("{} autostop", super::OPTIONS));
    values.insert("sources", sources);
    values.insert("instances", instances);
    let step = max_step(th.ramp(slew, true).min(th.ramp(slew, false)));
    values.insert("step", num(step));
    values.insert("stop", num(START + longest_ramp + WINDOW));
    values.insert("max_step", num(step));
    values.insert("measures", text_measures);
    Ok(Deck {
        label: format!("arc-{}-{}-{}-s{state}-{}", cell.name(), arc.input, arc.output, num(slew)),
        text: deck::fill(deck::ARC, &values)?,
        spiceinit: cell.spiceinit.clone(),
        measures: names,
        raw: None,
    })
}

/// Unconditional tables from the per-state tables. Delay is the slowest state's at each point, and the
/// transition is the largest over the states on its own, because a transition taken from the slowest
/// state jumps where two states cross and no added index point can follow that step.
pub fn pool(arc: &Arc, edges: Vec<EdgeTables>, slews: usize, loads: usize) -> Result<ArcTables> {
    let mut tables = ArcTables {
        arc: arc.clone(),
        cell_rise: vec![vec![f64::NAN; loads]; slews],
        cell_fall: vec![vec![f64::NAN; loads]; slews],
        rise_transition: vec![vec![f64::NAN; loads]; slews],
        fall_transition: vec![vec![f64::NAN; loads]; slews],
        rise_state: vec![vec![0; loads]; slews],
        fall_state: vec![vec![0; loads]; slews],
        edges: Vec::new(),
    };
    for rises in [true, false] {
        let candidates: Vec<&EdgeTables> = edges.iter().filter(|e| e.output_rises == rises).collect();
        if candidates.is_empty() {
            bail!("{} to {} has no {} output edge", arc.input, arc.output, if rises { "rising" } else { "falling" });
        }
        for i in 0..slews {
            for j in 0..loads {
                let delays: Vec<f64> = candidates.iter().map(|e| e.delay[i][j]).collect();
                let pick = candidates[slowest(&delays).ok_or_else(|| anyhow!("no delay at point {i},{j}"))?];
                let (delay, transition, state) = if rises {
                    (&mut tables.cell_rise, &mut tables.rise_transition, &mut tables.rise_state)
                } else {
                    (&mut tables.cell_fall, &mut tables.fall_transition, &mut tables.fall_state)
                };
                delay[i][j] = pick.delay[i][j];
                transition[i][j] = candidates.iter().map(|e| e.transition[i][j]).fold(f64::NEG_INFINITY, f64::max);
                state[i][j] = pick.state;
            }
        }
    }
    tables.edges = edges;
    Ok(tables)
}

fn measured(output: &Output, name: &str) -> Result<f64> {
    output.measures.get(name).copied().ok_or_else(|| anyhow!("measure {name} is missing"))
}

/// Delay and output transition of one copy, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub delay: f64,
    pub transition: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
struct Key {
    arc: usize,
    state: usize,
    input_rises: bool,
    slew: u64, // f64 bits
    load: u64,
}

/// Every simulated point of a cell, kept so that a refined grid reuses what is done.
pub struct Sweep<'a> {
    cell: &'a Cell,
    arcs: &'a [Arc],
    th: &'a Thresholds,
    runner: &'a Runner,
    points: BTreeMap<Key, Point>,
}

impl<'a> Sweep<'a> {
    pub fn new(cell: &'a Cell, arcs: &'a [Arc], th: &'a Thresholds, runner: &'a Runner) -> Sweep<'a> {
        Sweep { cell, arcs, th, runner, points: BTreeMap::new() }
    }

    /// Simulates every point of slews x loads not simulated yet.
    pub fn ensure(&mut self, slews: &[f64], loads: &[f64]) -> Result<()> {
        let points: Vec<(f64, f64)> = slews.iter().flat_map(|s| loads.iter().map(move |l| (*s, *l))).collect();
        self.ensure_points(&points)
    }

    /// Simulates the listed (slew, load) points not simulated yet, one deck per arc, state and slew.
    pub fn ensure_points(&mut self, points: &[(f64, f64)]) -> Result<()> {
        let mut by_slew: BTreeMap<u64, Vec<f64>> = BTreeMap::new();
        for (slew, load) in points {
            let loads = by_slew.entry(slew.to_bits()).or_default();
            if !loads.contains(load) {
                loads.push(*load);
            }
        }
        let mut decks = Vec::new();
        let mut plans = Vec::new();
        for (a, arc) in self.arcs.iter().enumerate() {
            for state in 0..arc.states.len() {
                for (bits, loads) in &by_slew {
                    let slew = f64::from_bits(*bits);
                    let mut missing: Vec<f64> = loads
                        .iter()
                        .copied()
                        .filter(|load| {
                            let key = Key { arc: a, state, input_rises: true, slew: *bits, load: load.to_bits() };
                            !self.points.contains_key(&key)
                        })
                        .collect();
                    if missing.is_empty() {
                        continue;
                    }
                    missing.sort_by(f64::total_cmp);
                    decks.push(arc_deck(self.cell, arc, state, slew, &missing, self.th)?);
                    plans.push((a, state, slew, missing));
                }
            }
        }
        let outputs = self.runner.run_all_ok(&decks)?;
        for ((a, state, slew, loads), output) in plans.into_iter().zip(outputs) {
            for input_rises in [true, false] {
                let tag = edge_tag(input_rises);
                for (k, load) in loads.iter().enumerate() {
                    let point = Point {
                        delay: measured(&output, &format!("d{tag}{k}"))?,
                        transition: measured(&output, &format!("s{tag}{k}"))? / self.th.slew_derate,
                    };
                    self.points.insert(Key { arc: a, state, input_rises, slew: slew.to_bits(), load: load.to_bits() }, point);
                }
            }
        }
        Ok(())
    }

    /// Pooled values of every arc at single points, as tables of one row each.
    pub fn pooled(&self, points: &[(f64, f64)]) -> Result<Vec<ArcTables>> {
        self.pooled_rows(&[points.to_vec()])
    }

    /// Per-state tables of every arc on a grid, pooled into the unconditional tables.
    pub fn tables(&self, grid: &Grid) -> Result<Vec<ArcTables>> {
        let rows: Vec<Vec<(f64, f64)>> = grid.slews.iter().map(|s| grid.loads.iter().map(|l| (*s, *l)).collect()).collect();
        self.pooled_rows(&rows)
    }

    fn pooled_rows(&self, rows: &[Vec<(f64, f64)>]) -> Result<Vec<ArcTables>> {
        let columns = rows.first().map_or(0, |row| row.len());
        let mut result = Vec::new();
        for (a, arc) in self.arcs.iter().enumerate() {
            let mut edges = Vec::new();
            for state in 0..arc.states.len() {
                for input_rises in [true, false] {
                    let mut delay = vec![vec![0.0; columns]; rows.len()];
                    let mut transition = delay.clone();
                    for (i, row) in rows.iter().enumerate() {
                        for (j, (slew, load)) in row.iter().enumerate() {
                            let point = self.point(a, state, input_rises, *slew, *load)?;
                            delay[i][j] = point.delay;
                            transition[i][j] = point.transition;
                        }
                    }
                    let output_rises = output_rises(&arc.states[state], input_rises);
                    edges.push(EdgeTables { state, input_rises, output_rises, delay, transition });
                }
            }
            result.push(pool(arc, edges, rows.len(), columns)?);
        }
        Ok(result)
    }

    fn point(&self, arc: usize, state: usize, input_rises: bool, slew: f64, load: f64) -> Result<Point> {
        self.points
            .get(&Key { arc, state, input_rises, slew: slew.to_bits(), load: load.to_bits() })
            .copied()
            .ok_or_else(|| anyhow!("no simulated point at slew {slew:e} s, load {load:e} F"))
    }
}

/// Bound on a table against ngspice between points: 5% or 2 ps, whichever is larger.
pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_SECONDS: f64 = 2e-12;

/// Refine where the error between points passes half the bound, to leave room for the
/// sign-off's own solver settings.
pub const REFINE_SHARE: f64 = 0.8;
pub const ROUNDS: usize = 3;

/// Error at a point as a share of the bound.
pub fn bound_share(table: f64, simulated: f64) -> f64 {
    let allowed = (BOUND_PCT / 100.0 * simulated.abs()).max(BOUND_SECONDS);
    (table - simulated).abs() / allowed
}

/// Worst error between points of one table of an arc.
#[derive(Debug, Clone, PartialEq)]
pub struct Between {
    pub arc: String,
    pub table: &'static str,
    pub slew: f64,
    pub load: f64,
    pub table_value: f64,
    pub simulated: f64,
    pub share: f64,
}

fn table_kinds(tables: &ArcTables) -> [(&'static str, &Vec<Vec<f64>>); 4] {
    [
        ("cell_rise", &tables.cell_rise),
        ("cell_fall", &tables.cell_fall),
        ("rise_transition", &tables.rise_transition),
        ("fall_transition", &tables.fall_transition),
    ]
}

/// Share of the bound that each table of each arc misses by at each point, interpolated on the grid
/// against the simulated value. Result is [arc][table][point].
pub fn shares(tables: &[ArcTables], simulated: &[ArcTables], grid: &Grid, points: &[(f64, f64)]) -> Result<Vec<Vec<Vec<f64>>>> {
    let mut result = Vec::new();
    for (table, truth) in tables.iter().zip(simulated) {
        let mut per_table = Vec::new();
        for ((_, values), (_, measured)) in table_kinds(table).into_iter().zip(table_kinds(truth)) {
            let lookup = Table2::new(grid.slews.clone(), grid.loads.clone(), values.clone())?;
            per_table.push(points.iter().enumerate().map(|(k, (s, l))| bound_share(lookup.interpolate(*s, *l), measured[0][k])).collect());
        }
        result.push(per_table);
    }
    Ok(result)
}

/// Adds the midpoint of each listed interval to an axis.
pub fn split(axis: &[f64], intervals: &[usize]) -> Vec<f64> {
    let mut out = Vec::new();
    for (i, value) in axis.iter().enumerate() {
        out.push(*value);
        if intervals.contains(&i) && i + 1 < axis.len() {
            out.push(0.5 * (value + axis[i + 1]));
        }
    }
    out
}

/// Nominal tables of every arc, on the kit grid with points added where the error between points needs them.
pub struct Characterized {
    pub grid: Grid,
    pub tables: Vec<ArcTables>,
    pub between: Vec<Between>, // worst centre of each table on the final grid
    pub rounds: usize,
}

/// Centres of every grid interval, as (slew interval, load interval, slew, load).
fn centres(grid: &Grid) -> Vec<(usize, usize, f64, f64)> {
    let mut out = Vec::new();
    for i in 0..grid.slews.len() - 1 {
        for j in 0..grid.loads.len() - 1 {
            out.push((i, j, 0.5 * (grid.slews[i] + grid.slews[i + 1]), 0.5 * (grid.loads[j] + grid.loads[j + 1])));
        }
    }
    out
}

pub fn needs_split(share: f64) -> bool {
    share > REFINE_SHARE
}

/// Axes to split for a centre that misses: each axis whose edge midpoints (slew edge at both
/// loads, then load edge at both slews) miss by half the centre's share or more, and both
/// axes when neither does.
pub fn split_axes(centre: f64, edges: &[f64]) -> (bool, bool) {
    let along_slew = edges[0].max(edges[1]);
    let along_load = edges[2].max(edges[3]);
    let slew = along_slew >= 0.5 * centre;
    let load = along_load >= 0.5 * centre;
    if slew || load { (slew, load) } else { (true, true) }
}

/// Largest share over arcs and tables at each point.
fn worst_per_point(shares: &[Vec<Vec<f64>>], count: usize) -> Vec<f64> {
    (0..count).map(|k| shares.iter().flatten().map(|row| row[k]).fold(0.0, f64::max)).collect()
}

pub fn characterize(cell: &Cell, arcs: &[Arc], grid: &Grid, th: &Thresholds, runner: &Runner) -> Result<Characterized> {
    let mut sweep = Sweep::new(cell, arcs, th, runner);
    let mut grid = grid.clone();
    let mut rounds = 0;
    loop {
        // CENTRES OF EVERY INTERVAL
        let centre = centres(&grid);
        let points: Vec<(f64, f64)> = centre.iter().map(|c| (c.2, c.3)).collect();
        sweep.ensure(&grid.slews, &grid.loads)?;
        sweep.ensure_points(&points)?;
        let tables = sweep.tables(&grid)?;
        let truth = sweep.pooled(&points)?;
        let centre_shares = shares(&tables, &truth, &grid, &points)?;
        let worst = worst_per_point(&centre_shares, points.len());
        let failing: Vec<usize> = (0..points.len()).filter(|k| needs_split(worst[*k])).collect();
        if failing.is_empty() || rounds == ROUNDS {
            let mut between = Vec::new();
            for ((table, measured), per_table) in tables.iter().zip(&truth).zip(&centre_shares) {
                for (((name, values), (_, simulated)), row) in table_kinds(table).into_iter().zip(table_kinds(measured)).zip(per_table) {
                    let Some(k) = (0..row.len()).max_by(|a, b| row[*a].total_cmp(&row[*b])) else { continue };
                    let lookup = Table2::new(grid.slews.clone(), grid.loads.clone(), values.clone())?;
                    let (slew, load) = points[k];
                    let value = lookup.interpolate(slew, load);
                    between.push(Between {
                        arc: format!("{}-{}", table.arc.input, table.arc.output),
                        table: name,
                        slew,
                        load,
                        table_value: value,
                        simulated: simulated[0][k],
                        share: row[k],
                    });
                }
            }
            return Ok(Characterized { grid, tables, between, rounds });
        }

        // EDGE MIDPOINTS PICK THE AXIS TO SPLIT
        let mut edges = Vec::new();
        for &k in &failing {
            let (i, j, slew, load) = centre[k];
            edges.extend([(slew, grid.loads[j]), (slew, grid.loads[j + 1]), (grid.slews[i], load), (grid.slews[i + 1], load)]);
        }
        sweep.ensure_points(&edges)?;
        let edge_worst = worst_per_point(&shares(&tables, &sweep.pooled(&edges)?, &grid, &edges)?, edges.len());
        let mut split_slews = Vec::new();
        let mut split_loads = Vec::new();
        for (n, &k) in failing.iter().enumerate() {
            let (i, j, _, _) = centre[k];
            let (slew_axis, load_axis) = split_axes(worst[k], &edge_worst[4 * n..4 * n + 4]);
            if slew_axis && !split_slews.contains(&i) {
                split_slews.push(i);
            }
            if load_axis && !split_loads.contains(&j) {
                split_loads.push(j);
            }
        }
        grid = Grid { slews: split(&grid.slews, &split_slews), loads: split(&grid.loads, &split_loads) };
        rounds += 1;
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::arcs::Sense;

    fn edge(state: usize, rises: bool, delay: f64, transition: f64) -> EdgeTables {
        EdgeTables { state, input_rises: !rises, output_rises: rises, delay: vec![vec![delay]], transition: vec![vec![transition]] }
    }

    fn arc(states: usize) -> Arc {
        let state = SideState { levels: vec![], inverting: true };
        Arc { input: "B1".into(), output: "Y".into(), sense: Sense::Negative, states: vec![state; states] }
    }

    #[test]
    fn pool_takes_slowest_state_in_both_orders() {
        let forward = vec![edge(0, true, 1.0, 10.0), edge(1, true, 3.0, 30.0), edge(2, true, 2.0, 20.0), edge(0, false, 5.0, 1.0)];
        let tables = pool(&arc(3), forward, 1, 1).unwrap();
        assert_eq!((tables.cell_rise[0][0], tables.rise_transition[0][0], tables.rise_state[0][0]), (3.0, 30.0, 1));
        let backward = vec![edge(2, true, 3.0, 31.0), edge(1, true, 2.0, 21.0), edge(0, true, 1.0, 11.0), edge(0, false, 5.0, 1.0)];
        let tables = pool(&arc(3), backward, 1, 1).unwrap();
        assert_eq!((tables.cell_rise[0][0], tables.rise_transition[0][0], tables.rise_state[0][0]), (3.0, 31.0, 2));

        // the largest transition need not come with the largest delay
        let crossed = vec![edge(0, true, 2.0, 40.0), edge(1, true, 3.0, 30.0), edge(0, false, 5.0, 1.0)];
        let tables = pool(&arc(2), crossed, 1, 1).unwrap();
        assert_eq!((tables.cell_rise[0][0], tables.rise_transition[0][0], tables.rise_state[0][0]), (3.0, 40.0, 1));
        let reversed = vec![edge(0, true, 3.0, 30.0), edge(1, true, 2.0, 40.0), edge(0, false, 5.0, 1.0)];
        let tables = pool(&arc(2), reversed, 1, 1).unwrap();
        assert_eq!((tables.cell_rise[0][0], tables.rise_transition[0][0], tables.rise_state[0][0]), (3.0, 40.0, 0));
        assert_eq!(tables.cell_fall[0][0], 5.0);
    }

    #[test]
    fn bound_just_past_each_limit() {
        // 5% governs above 40 ps, 2 ps below
        assert!(bound_share(105.01e-12, 100e-12) > 1.0);
        assert!(bound_share(104.99e-12, 100e-12) < 1.0);
        assert!(bound_share(94.99e-12, 100e-12) > 1.0);
        assert!(bound_share(12.01e-12, 10e-12) > 1.0);
        assert!(bound_share(11.99e-12, 10e-12) < 1.0);
        assert!(bound_share(-2.01e-12, 0.0) > 1.0);
        assert!(needs_split(0.81) && !needs_split(0.79));
    }

    #[test]
    fn split_axes_follow_the_edges() {
        assert_eq!(split_axes(1.0, &[0.6, 0.1, 0.2, 0.1]), (true, false));
        assert_eq!(split_axes(1.0, &[0.1, 0.6, 0.1, 0.2]), (true, false));
        assert_eq!(split_axes(1.0, &[0.1, 0.2, 0.6, 0.1]), (false, true));
        assert_eq!(split_axes(1.0, &[0.2, 0.1, 0.1, 0.6]), (false, true));
        assert_eq!(split_axes(1.0, &[0.7, 0.1, 0.1, 0.6]), (true, true));
        assert_eq!(split_axes(1.0, &[0.1, 0.1, 0.1, 0.1]), (true, true));
        assert_eq!(split_axes(1.0, &[0.49, 0.1, 0.51, 0.1]), (false, true));
    }

    #[test]
    fn split_adds_midpoints() {
        assert_eq!(split(&[1.0, 2.0, 4.0, 8.0], &[0, 2]), [1.0, 1.5, 2.0, 4.0, 6.0, 8.0]);
        assert_eq!(split(&[1.0, 2.0], &[1]), [1.0, 2.0]);
    }

    #[test]
    fn worst_point_in_both_orders() {
        let shares = vec![vec![vec![0.2, 0.9], vec![0.4, 0.1]], vec![vec![0.3, 0.5]]];
        assert_eq!(worst_per_point(&shares, 2), [0.4, 0.9]);
        let reversed = vec![vec![vec![0.3, 0.5]], vec![vec![0.4, 0.1], vec![0.2, 0.9]]];
        assert_eq!(worst_per_point(&reversed, 2), [0.4, 0.9]);
    }

    #[test]
    fn step_bounds() {
        assert_eq!(max_step(100e-12), MIN_STEP);
        assert_eq!(max_step(10e-9), MAX_STEP);
        assert!((max_step(1.5e-9) - 6e-12).abs() < 1e-20);
    }

    #[test]
    fn pool_needs_both_output_edges() {
        assert!(pool(&arc(1), vec![edge(0, true, 1.0, 1.0)], 1, 1).is_err());
    }

    #[test]
    fn ramp_spans_the_slew_thresholds() {
        let th = Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.3,
            slew_upper_fall: 0.7,
            slew_derate: 1.0,
        };
        assert!((th.ramp(60e-12, true) - 100e-12).abs() < 1e-18);
        assert!((th.ramp(40e-12, false) - 100e-12).abs() < 1e-18);
        let derated = Thresholds { slew_derate: 0.5, ..th };
        assert!((derated.ramp(120e-12, true) - 100e-12).abs() < 1e-18);
    }
}
