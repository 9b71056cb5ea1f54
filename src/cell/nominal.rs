use super::Cell;
use super::arcs::{Arc, SideState, slowest};
use super::bench::{BenchRun, Probe, Ramp, bench_deck};
use crate::liberty::table::Table2;
use crate::spice::deck::Deck;
use crate::spice::measure::Measures;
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

fn output_rises(state: &SideState, input_rises: bool) -> bool {
    input_rises != state.inverting
}

/// Runs of one arc and side state, one for each point and input edge, in that order.
pub fn arc_runs(cell: &Cell, arc: &Arc, state: usize, points: &[(f64, f64)], th: &Thresholds) -> Vec<BenchRun> {
    let side = &arc.states[state];
    let mut runs = Vec::new();
    for (slew, load) in points {
        for input_rises in [true, false] {
            let loads = cell.outputs.iter().map(|o| (o.clone(), if *o == arc.output { *load } else { 0.0 })).collect();
            runs.push(BenchRun {
                ramp: Ramp { pin: arc.input.clone(), rising: input_rises, time: th.ramp(*slew, input_rises) },
                levels: side.levels.clone(),
                loads,
                shifts: vec![],
                end: None,
                probe: Probe::Arc { output: arc.output.clone(), output_rises: output_rises(side, input_rises) },
            });
        }
    }
    runs
}

/// One deck for an arc at one side state, holding every listed point and both input edges.
pub fn arc_deck(cell: &Cell, arc: &Arc, state: usize, points: &[(f64, f64)], th: &Thresholds) -> Result<Deck> {
    let side = &arc.states[state];
    let label = format!("arc-{}-{}-s{state}", cell.name(), arc.name());
    let title = format!("arc {} {} to {} when {}, {} points", cell.name(), arc.input, arc.output, side.label(), points.len());
    bench_deck(cell, &label, &title, &arc_runs(cell, arc, state, points, th), th)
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

fn measured(run: &Measures, name: &str) -> Result<f64> {
    run.get(name).copied().ok_or_else(|| anyhow!("measure {name} is missing"))
}

/// Delay and output transition of one point, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub delay: f64,
    pub transition: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Key {
    arc: usize,
    state: usize,
    input_rises: bool,
    slew: u64, // f64 bits
    load: u64,
}

impl Key {
    pub fn new(arc: usize, state: usize, input_rises: bool, slew: f64, load: f64) -> Key {
        Key { arc, state, input_rises, slew: slew.to_bits(), load: load.to_bits() }
    }

    pub fn arc(&self) -> usize {
        self.arc
    }

    /// The same point of another arc.
    pub fn with_arc(self, arc: usize) -> Key {
        Key { arc, ..self }
    }
}

/// Simulated points of every arc, side state and input edge of a cell.
pub trait Points {
    fn arcs(&self) -> &[Arc];

    /// Simulates the listed (slew, load) points that are not simulated yet.
    fn ensure_points(&mut self, points: &[(f64, f64)]) -> Result<()>;

    /// The same for one arc alone, where the points can tell arcs apart.
    fn ensure_arc_points(&mut self, _only: Option<usize>, points: &[(f64, f64)]) -> Result<()> {
        self.ensure_points(points)
    }

    fn point(&self, key: &Key) -> Option<Point>;

    /// Points simulated so far, each counted once per arc, side state and edge.
    fn simulated(&self) -> usize;

    /// Points taken from the cache so far, counted as `simulated` is.
    fn cached(&self) -> usize;
}

fn point_at(points: &dyn Points, arc: usize, state: usize, input_rises: bool, slew: f64, load: f64) -> Result<Point> {
    points
        .point(&Key::new(arc, state, input_rises, slew, load))
        .ok_or_else(|| anyhow!("no simulated point at slew {slew:e} s, load {load:e} F"))
}

/// Pooled values of every arc at single points, as tables of one row each.
pub fn pooled(points: &dyn Points, at: &[(f64, f64)]) -> Result<Vec<ArcTables>> {
    pooled_rows(points, &[at.to_vec()])
}

/// Per-state tables of every arc on a grid, pooled into the unconditional tables.
pub fn tables(points: &dyn Points, grid: &Grid) -> Result<Vec<ArcTables>> {
    let rows: Vec<Vec<(f64, f64)>> = grid.slews.iter().map(|s| grid.loads.iter().map(|l| (*s, *l)).collect()).collect();
    pooled_rows(points, &rows)
}

fn pooled_rows(points: &dyn Points, rows: &[Vec<(f64, f64)>]) -> Result<Vec<ArcTables>> {
    let columns = rows.first().map_or(0, |row| row.len());
    let mut result = Vec::new();
    for (a, arc) in points.arcs().iter().enumerate() {
        let mut edges = Vec::new();
        for state in 0..arc.states.len() {
            for input_rises in [true, false] {
                let mut delay = vec![vec![0.0; columns]; rows.len()];
                let mut transition = delay.clone();
                for (i, row) in rows.iter().enumerate() {
                    for (j, (slew, load)) in row.iter().enumerate() {
                        let point = point_at(points, a, state, input_rises, *slew, *load)?;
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

/// Every simulated point of a cell, kept so that a refined grid reuses what is done.
pub struct Sweep<'a> {
    cell: &'a Cell,
    arcs: &'a [Arc],
    th: &'a Thresholds,
    runner: &'a Runner,
    points: BTreeMap<Key, Point>,
    simulated: usize,
    cached: usize,
}

impl<'a> Sweep<'a> {
    pub fn new(cell: &'a Cell, arcs: &'a [Arc], th: &'a Thresholds, runner: &'a Runner) -> Sweep<'a> {
        Sweep { cell, arcs, th, runner, points: BTreeMap::new(), simulated: 0, cached: 0 }
    }
}

impl Points for Sweep<'_> {
    fn arcs(&self) -> &[Arc] {
        self.arcs
    }

    fn point(&self, key: &Key) -> Option<Point> {
        self.points.get(key).copied()
    }

    fn simulated(&self) -> usize {
        self.simulated
    }

    fn cached(&self) -> usize {
        self.cached
    }

    fn ensure_points(&mut self, points: &[(f64, f64)]) -> Result<()> {
        self.simulate(None, points)
    }

    fn ensure_arc_points(&mut self, only: Option<usize>, points: &[(f64, f64)]) -> Result<()> {
        self.simulate(only, points)
    }
}

impl Sweep<'_> {
    /// Simulates the listed (slew, load) points not simulated yet, one deck per arc and side
    /// state, of one arc or of all.
    fn simulate(&mut self, only: Option<usize>, points: &[(f64, f64)]) -> Result<()> {
        let mut unique: Vec<(f64, f64)> = Vec::new();
        for point in points {
            if !unique.iter().any(|p| p.0.to_bits() == point.0.to_bits() && p.1.to_bits() == point.1.to_bits()) {
                unique.push(*point);
            }
        }
        unique.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
        let mut decks = Vec::new();
        let mut plans = Vec::new();
        for (a, arc) in self.arcs.iter().enumerate().filter(|(a, _)| only.is_none_or(|only| only == *a)) {
            for state in 0..arc.states.len() {
                let missing: Vec<(f64, f64)> = unique
                    .iter()
                    .copied()
                    .filter(|(slew, load)| !self.points.contains_key(&Key::new(a, state, true, *slew, *load)))
                    .collect();
                if missing.is_empty() {
                    continue;
                }
                decks.push(arc_deck(self.cell, arc, state, &missing, self.th)?);
                plans.push((a, state, missing));
            }
        }
        let outputs = self.runner.run_all_fetched(&decks, &|| ())?;
        for ((a, state, points), ran) in plans.into_iter().zip(outputs) {
            let output = ran.output;
            let expected = 2 * points.len();
            if output.runs.len() != expected {
                bail!("arc deck gave {} runs where {expected} were due", output.runs.len());
            }
            let mut results = output.runs.iter();
            for (slew, load) in &points {
                for input_rises in [true, false] {
                    let run = results.next().ok_or_else(|| anyhow!("arc deck ended early"))?;
                    let point = Point { delay: measured(run, "delay")?, transition: measured(run, "slew")? / self.th.slew_derate };
                    let key = Key::new(a, state, input_rises, *slew, *load);
                    if self.points.insert(key, point).is_some() {
                        bail!("point at slew {slew:e} s, load {load:e} F simulated twice");
                    }
                    if ran.cached {
                        self.cached += 1;
                    } else {
                        self.simulated += 1;
                    }
                }
            }
        }
        Ok(())
    }
}

/// Bound on a table against its simulated value between points, the larger of a share and a
/// time, and the share of it past which an interval is split.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bound {
    pub pct: f64,
    pub seconds: f64,
    pub split_share: f64,
}

impl Bound {
    /// Error at a point as a share of the bound.
    pub fn share(&self, table: f64, simulated: f64) -> f64 {
        let allowed = (self.pct / 100.0 * simulated.abs()).max(self.seconds);
        (table - simulated).abs() / allowed
    }

    pub fn needs_split(&self, share: f64) -> bool {
        share > self.split_share
    }
}

/// Nominal tables: 5% or 2 ps between points, refined past 80% of it to leave room for the
/// sign-off's own solver settings.
pub const NOMINAL: Bound = Bound { pct: 5.0, seconds: 2e-12, split_share: 0.8 };
pub const ROUNDS: usize = 3;

/// Error at a point as a share of the nominal bound.
pub fn bound_share(table: f64, simulated: f64) -> f64 {
    NOMINAL.share(table, simulated)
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
pub fn shares(
    tables: &[ArcTables],
    simulated: &[ArcTables],
    grid: &Grid,
    points: &[(f64, f64)],
    bound: &Bound,
) -> Result<Vec<Vec<Vec<f64>>>> {
    let mut result = Vec::new();
    for (table, truth) in tables.iter().zip(simulated) {
        let mut per_table = Vec::new();
        for ((_, values), (_, measured)) in table_kinds(table).into_iter().zip(table_kinds(truth)) {
            let lookup = Table2::new(grid.slews.clone(), grid.loads.clone(), values.clone())?;
            per_table.push(points.iter().enumerate().map(|(k, (s, l))| bound.share(lookup.interpolate(*s, *l), measured[0][k])).collect());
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
    pub misses: Vec<Between>,  // worst centres over the bound after the last round
    pub rounds: usize,
    pub simulated: usize, // points simulated, each once
    pub cached: usize,    // points taken from the cache, each once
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
    NOMINAL.needs_split(share)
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
    refine(&mut Sweep::new(cell, arcs, th, runner), grid, ROUNDS, &NOMINAL)
}

/// Worst centre of each table of each arc.
fn worst_centres(
    tables: &[ArcTables],
    truth: &[ArcTables],
    shares_found: &[Vec<Vec<f64>>],
    grid: &Grid,
    points: &[(f64, f64)],
) -> Result<Vec<Between>> {
    let mut between = Vec::new();
    for ((table, measured), per_table) in tables.iter().zip(truth).zip(shares_found) {
        for (((name, values), (_, simulated)), row) in table_kinds(table).into_iter().zip(table_kinds(measured)).zip(per_table) {
            let Some(k) = (0..row.len()).max_by(|a, b| row[*a].total_cmp(&row[*b])) else { continue };
            let lookup = Table2::new(grid.slews.clone(), grid.loads.clone(), values.clone())?;
            let (slew, load) = points[k];
            between.push(Between {
                arc: table.arc.name(),
                table: name,
                slew,
                load,
                table_value: lookup.interpolate(slew, load),
                simulated: simulated[0][k],
                share: row[k],
            });
        }
    }
    Ok(between)
}

/// Grid refinement with at most `rounds` rounds of splitting. A table whose centre still misses
/// the bound at the last round is returned among the misses, never as a pass.
pub fn refine(sweep: &mut dyn Points, grid: &Grid, rounds: usize, bound: &Bound) -> Result<Characterized> {
    let mut grid = grid.clone();
    let mut round = 0;
    loop {
        // GRID AND THE CENTRE OF EVERY INTERVAL
        let centre = centres(&grid);
        let points: Vec<(f64, f64)> = centre.iter().map(|c| (c.2, c.3)).collect();
        let mut wanted: Vec<(f64, f64)> = grid.slews.iter().flat_map(|s| grid.loads.iter().map(move |l| (*s, *l))).collect();
        wanted.extend(&points);
        sweep.ensure_points(&wanted)?;
        let tables = tables(sweep, &grid)?;
        let truth = pooled(sweep, &points)?;
        let centre_shares = shares(&tables, &truth, &grid, &points, bound)?;
        let worst = worst_per_point(&centre_shares, points.len());
        let failing: Vec<usize> = (0..points.len()).filter(|k| bound.needs_split(worst[*k])).collect();
        if failing.is_empty() || round == rounds {
            let between = worst_centres(&tables, &truth, &centre_shares, &grid, &points)?;
            let misses = between.iter().filter(|b| b.share > 1.0).cloned().collect();
            return Ok(Characterized {
                grid,
                tables,
                between,
                misses,
                rounds: round,
                simulated: sweep.simulated(),
                cached: sweep.cached(),
            });
        }

        // EDGE MIDPOINTS PICK THE AXIS TO SPLIT
        let mut edges = Vec::new();
        for &k in &failing {
            let (i, j, slew, load) = centre[k];
            edges.extend([(slew, grid.loads[j]), (slew, grid.loads[j + 1]), (grid.slews[i], load), (grid.slews[i + 1], load)]);
        }
        sweep.ensure_points(&edges)?;
        let edge_worst = worst_per_point(&shares(&tables, &pooled(sweep, &edges)?, &grid, &edges, bound)?, edges.len());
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
        round += 1;
    }
}

/// A cell whose every arc follows a formula, for tests of the refinement without ngspice.
#[cfg(test)]
pub mod formula {
    use super::*;
    use crate::cell::arcs::Sense;

    pub fn arc(states: usize) -> Arc {
        let state = SideState { levels: vec![], inverting: true };
        Arc { input: "B1".into(), output: "Y".into(), sense: Sense::Negative, states: vec![state; states], split: false }
    }

    /// Points from a formula, refusing any point asked for twice.
    pub struct Formula {
        pub arcs: Vec<Arc>,
        pub delay: fn(f64, f64) -> f64,
        pub points: BTreeMap<Key, Point>,
        pub asked: usize,
    }

    impl Formula {
        pub fn new(delay: fn(f64, f64) -> f64) -> Formula {
            Formula { arcs: vec![arc(1)], delay, points: BTreeMap::new(), asked: 0 }
        }
    }

    impl Points for Formula {
        fn arcs(&self) -> &[Arc] {
            &self.arcs
        }

        fn ensure_points(&mut self, points: &[(f64, f64)]) -> Result<()> {
            let mut fresh: Vec<(f64, f64)> = Vec::new();
            for point in points {
                if !self.points.contains_key(&Key::new(0, 0, true, point.0, point.1)) && !fresh.contains(point) {
                    fresh.push(*point);
                }
            }
            for (slew, load) in fresh {
                for input_rises in [true, false] {
                    let value = (self.delay)(slew, load);
                    let point = Point { delay: value, transition: value };
                    if self.points.insert(Key::new(0, 0, input_rises, slew, load), point).is_some() {
                        bail!("point simulated twice");
                    }
                    self.asked += 1;
                }
            }
            Ok(())
        }

        fn point(&self, key: &Key) -> Option<Point> {
            self.points.get(key).copied()
        }

        fn simulated(&self) -> usize {
            self.asked
        }

        fn cached(&self) -> usize {
            0
        }
    }
}

#[cfg(test)]
mod tests {
    use super::formula::{Formula, arc};
    use super::*;

    fn edge(state: usize, rises: bool, delay: f64, transition: f64) -> EdgeTables {
        EdgeTables { state, input_rises: !rises, output_rises: rises, delay: vec![vec![delay]], transition: vec![vec![transition]] }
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

    #[test]
    fn thresholds_from_a_header_keep_each_edge() {
        let case = include_str!("../../tests/cases/liberty/placeholder_header.lib");
        let header = crate::liberty::header::read_header(case, "case_inv_1").unwrap();
        let th = crate::flow::thresholds(&header);
        let expected = Thresholds {
            input_rise: 0.45,
            input_fall: 0.55,
            output_rise: 0.48,
            output_fall: 0.52,
            slew_lower_rise: 0.1,
            slew_upper_rise: 0.9,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 0.5,
        };
        assert_eq!(th, expected);

        // 80% of the swing on a rising edge and 60% on a falling one
        assert!((th.ramp(80e-12, true) - 50e-12).abs() < 1e-18);
        assert!((th.ramp(60e-12, false) - 50e-12).abs() < 1e-18);
    }

    fn kit_grid() -> Grid {
        Grid { slews: vec![10e-12, 100e-12, 1000e-12], loads: vec![1e-15, 10e-15, 100e-15] }
    }

    #[test]
    fn plane_needs_no_round() {
        let mut plane = Formula::new(|slew, load| 20e-12 + 0.3 * slew + 2e3 * load);
        let done = refine(&mut plane, &kit_grid(), ROUNDS, &NOMINAL).unwrap();
        assert_eq!((done.rounds, done.grid, done.misses.len()), (0, kit_grid(), 0));
        // 9 grid points and 4 centres, both edges
        assert_eq!(done.simulated, 26);
    }

    #[test]
    fn split_centre_becomes_a_grid_point_and_is_not_simulated_again() {
        // curved along both axes, so the first round splits both axes of the missing intervals
        let mut bowl = Formula::new(|slew, load| 20e-12 + 1e8 * slew * slew + 1e18 * load * load);
        let done = refine(&mut bowl, &kit_grid(), ROUNDS, &NOMINAL).unwrap();
        assert!(done.rounds >= 1, "{}", done.rounds);
        let centre = (0.5 * (100e-12 + 1000e-12), 0.5 * (10e-15 + 100e-15));
        assert!(done.grid.slews.contains(&centre.0) && done.grid.loads.contains(&centre.1), "{:?}", done.grid);
        // every key once, so the count equals the points held
        assert_eq!(done.simulated, bowl.points.len());
    }

    #[test]
    fn a_step_that_cannot_converge_is_a_miss_at_the_round_cap() {
        // a 40 ps step in delay between two slew points never falls on a grid line
        let mut step = Formula::new(|slew, _| if slew > 333.3e-12 { 140e-12 } else { 100e-12 });
        let done = refine(&mut step, &kit_grid(), ROUNDS, &NOMINAL).unwrap();
        assert_eq!(done.rounds, ROUNDS);
        assert!(!done.misses.is_empty());
        assert!(done.misses.iter().all(|m| m.share > 1.0 && m.arc == "B1-Y"));

        // the same table with no round left is a miss too
        let mut again = Formula::new(|slew, _| if slew > 333.3e-12 { 140e-12 } else { 100e-12 });
        assert!(!refine(&mut again, &kit_grid(), 0, &NOMINAL).unwrap().misses.is_empty());
    }

    #[test]
    fn a_centre_just_past_the_bound_is_a_miss() {
        // 100 ps and 110.2 ps at the two slew points: 105.1 ps at the centre against 100 ps,
        // in each of the four tables
        let mut kink = Formula::new(|slew, _| if slew > 600e-12 { 110.2e-12 } else { 100e-12 });
        let grid = Grid { slews: vec![100e-12, 1000e-12], loads: vec![1e-15, 2e-15] };
        let done = refine(&mut kink, &grid, 0, &NOMINAL).unwrap();
        assert_eq!(done.misses.len(), 4, "{:?}", done.between);
        let mut inside = Formula::new(|slew, _| if slew > 600e-12 { 109.8e-12 } else { 100e-12 });
        assert!(refine(&mut inside, &grid, 0, &NOMINAL).unwrap().misses.is_empty());
    }
}
