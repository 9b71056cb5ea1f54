use super::Cell;
use super::arcs::Arc;
use super::bench::{BenchRun, START, bench_deck, instance_values, shift_setting, transistor_path};
use super::netlist::Subckt;
use super::nominal::{Bound, Key, Point, Points, Thresholds, arc_runs};
use crate::spice::control::own_name;
use crate::spice::measure::Measures;
use crate::spice::runner::Runner;
use anyhow::{Result, anyhow, bail, ensure};
use std::collections::BTreeMap;

/// Sigma tables split an interval where bilinear interpolation misses the sensitivity sigma at
/// its centre by more than a fifth of the held-out bound (10% or 0.5 ps), and an arc whose
/// centre still misses after the last round loses its sigma tables.
pub const SIGMA: Bound = Bound { pct: 2.0, seconds: 0.1e-12, split_share: 1.0 };

/// A shifted run ends this far past the last threshold crossing of its nominal run, as a share
/// of the time from the start of the ramp, plus a fixed time.
pub const END_SHARE: f64 = 0.1;
pub const END_TIME: f64 = 5e-12;

/// Points of one shift deck at most, so that a round spreads over the cores.
pub const DECK_POINTS: usize = 48;

/// A shift read back against the instance's own value may differ from the asked shift by the
/// rounding of the written literal (seven significant digits of the whole value, so 5e-7 of
/// factuo near 1 against a shift of 3e-3) and by this share of the shift.
const SHIFT_AGREEMENT: f64 = 1e-4;

// GROUPS

/// Parallel transistors with the same gate, bulk, device, size and pair of source and drain
/// nodes, in either order. Each member draws its own mismatch, and the group is shifted as one.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub members: Vec<usize>, // indices into the subcircuit's devices
    pub model: String,
    pub w: f64, // um, as the kit netlist gives it
    pub l: f64,
    pub fingers: u32,
}

impl Group {
    pub fn size(&self) -> usize {
        self.members.len()
    }

    pub fn label(&self, subckt: &Subckt) -> String {
        let names: Vec<&str> = self.members.iter().map(|m| subckt.devices[*m].name.as_str()).collect();
        let first = &subckt.devices[self.members[0]];
        format!(
            "{} ({} x {}) gate {} {} W/L {}/{} nf {}",
            names.join("+"),
            self.size(),
            first.model,
            first.gate,
            if first.drain <= first.source {
                format!("{}-{}", first.drain, first.source)
            } else {
                format!("{}-{}", first.source, first.drain)
            },
            self.w,
            self.l,
            self.fingers
        )
    }
}

/// Groups of a subcircuit, in the order of their first member.
pub fn groups(subckt: &Subckt) -> Vec<Group> {
    let mut groups: Vec<Group> = Vec::new();
    let key = |k: usize| {
        let d = &subckt.devices[k];
        let (low, high) = if d.drain <= d.source { (&d.drain, &d.source) } else { (&d.source, &d.drain) };
        (d.gate.clone(), d.bulk.clone(), d.model.clone(), d.w_um.to_bits(), d.l_um.to_bits(), d.fingers, low.clone(), high.clone())
    };
    for k in 0..subckt.devices.len() {
        match groups.iter_mut().find(|group| key(group.members[0]) == key(k)) {
            Some(group) => group.members.push(k),
            None => {
                let d = &subckt.devices[k];
                groups.push(Group { members: vec![k], model: d.model.clone(), w: d.w_um, l: d.l_um, fingers: d.fingers });
            }
        }
    }
    groups
}

// MODEL OF ONE GROUP

/// One mismatch draw of a group: the instance parameter, one sigma of the draw on each member,
/// and dVth_sl/dp at high Vd from device runs at the group's size.
#[derive(Debug, Clone, PartialEq)]
pub struct DrawModel {
    pub param: String,
    pub sigma: f64,
    pub slope: f64,
}

/// A group with its draws, delvto first, and step 3's sigma of Vth_sl at its size.
#[derive(Debug, Clone, PartialEq)]
pub struct GroupModel {
    pub group: Group,
    pub draws: Vec<DrawModel>,
    pub vth_sigma: f64,
}

/// Variances of one figure, whole and from the Vth_sl term alone.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Variance {
    pub total: f64,
    pub threshold: f64,
}

/// Variance of one group from the derivatives g of the figure with respect to each draw, in
/// the order of the group's draws (delvto first). The figure moves a = g_delvto / h_delvto per
/// volt of threshold, which step 3's measured sigma gives as a^2 s_v^2. Each further draw adds
/// the part that does not act through the threshold, r_p = g_p - a h_p, with its correlation
/// to the threshold term. Each member draws apart, so the sum is divided by the group size.
pub fn group_variance(model: &GroupModel, g: &[f64]) -> Result<Variance> {
    ensure!(g.len() == model.draws.len(), "{} derivatives for {} draws", g.len(), model.draws.len());
    ensure!(model.draws.first().is_some_and(|d| d.param == "delvto"), "the first draw of a group must be delvto");
    let h = model.draws[0].slope;
    ensure!(h.is_finite() && h.abs() > 0.1, "Vth_sl moves {h} V per V of delvto");
    let a = g[0] / h;
    let threshold = a * a * model.vth_sigma * model.vth_sigma;
    let mut total = threshold;
    for (draw, g_p) in model.draws.iter().zip(g).skip(1) {
        let r = g_p - a * draw.slope;
        total += (r * r + 2.0 * a * r * draw.slope) * draw.sigma * draw.sigma;
    }
    let k = model.group.size() as f64;
    Ok(Variance { total: total / k, threshold: threshold / k })
}

/// Sigma of a figure and of its Vth_sl term alone, over every group.
pub fn sigma_of(parts: &[Variance]) -> Result<(f64, f64)> {
    let total: f64 = parts.iter().map(|v| v.total).sum();
    let threshold: f64 = parts.iter().map(|v| v.threshold).sum();
    ensure!(total.is_finite() && total > 0.0, "the variance over the groups is {total:e}");
    Ok((total.sqrt(), threshold.sqrt()))
}

// SHIFTED RUNS

/// Stop of a shifted run: the last threshold crossing of the nominal run plus a margin. The
/// output threshold lies between the slew thresholds, so the last output crossing comes no
/// later than the output threshold crossing plus the whole slew. A slow ramp can cross its own
/// threshold after the output has switched (a negative delay), and then it crosses last.
pub fn run_end(nominal: &Point, ramp: f64, input_rises: bool, th: &Thresholds) -> f64 {
    let input = START + ramp * if input_rises { th.input_rise } else { 1.0 - th.input_fall };
    let last = input.max(input + nominal.delay + nominal.transition * th.slew_derate);
    last + END_SHARE * (last - START) + END_TIME
}

/// Holds a shift read back in the deck against the instance's own value read there before
/// the first run. A shift written as an absolute value fails here.
pub fn check_shift(target: &str, own: f64, read: f64, shift: f64) -> Result<()> {
    let moved = read - own;
    let asked = own + shift;
    let rounding = (crate::spice::deck::num(asked).parse::<f64>().unwrap_or(f64::NAN) - asked).abs();
    ensure!(
        (moved - shift).abs() <= SHIFT_AGREEMENT * shift.abs() + rounding,
        "{target} moved {moved:e} from its own value {own:e}, where a shift of {shift:e} was asked"
    );
    Ok(())
}

/// Derivatives of delay and transition per unit of one draw of one group.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Derivative {
    pub delay: f64,
    pub transition: f64,
}

/// Sensitivity sigma of one side state, input edge and point, with its Vth_sl term alone.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sigma {
    pub delay: f64,
    pub transition: f64,
    pub delay_threshold: f64,
    pub transition_threshold: f64,
}

type DerivativeKey = (Key, usize, usize); // point key, group, draw

/// Sensitivity sigma of every arc, side state and input edge of a cell at the points asked for,
/// each from central differences of shifted runs. It serves the refinement as a `Points`
/// whose delay and transition are sigmas.
pub struct SigmaSweep<'a> {
    cell: &'a Cell,
    arcs: &'a [Arc],
    th: &'a Thresholds,
    runner: &'a Runner,
    nominal: &'a mut dyn Points,
    models: Vec<GroupModel>,
    own: Vec<Vec<Vec<f64>>>,        // [group][draw][member]
    targets: Vec<Vec<Vec<String>>>, // [group][draw][member], `path[param]`
    derivatives: BTreeMap<DerivativeKey, Derivative>,
    sigmas: BTreeMap<Key, Sigma>,
    simulated: usize,
    cached: usize,
}

impl<'a> SigmaSweep<'a> {
    /// Reads the own value of every drawn parameter of every member from one deck.
    pub fn new(
        cell: &'a Cell,
        arcs: &'a [Arc],
        th: &'a Thresholds,
        runner: &'a Runner,
        nominal: &'a mut dyn Points,
        models: Vec<GroupModel>,
    ) -> Result<SigmaSweep<'a>> {
        let mut targets = Vec::new();
        let mut flat = Vec::new();
        for model in &models {
            let mut per_draw = Vec::new();
            for draw in &model.draws {
                let mut per_member = Vec::new();
                for member in &model.group.members {
                    let target = format!("{}[{}]", transistor_path(cell, &cell.subckt.devices[*member].name)?, draw.param);
                    flat.push(target.clone());
                    per_member.push(target);
                }
                per_draw.push(per_member);
            }
            targets.push(per_draw);
        }
        let values = instance_values(cell, &flat, runner)?;
        let mut read = values.into_iter();
        let own = targets
            .iter()
            .map(|per_draw| per_draw.iter().map(|per_member| per_member.iter().map(|_| read.next().unwrap()).collect()).collect())
            .collect();
        Ok(SigmaSweep {
            cell,
            arcs,
            th,
            runner,
            nominal,
            models,
            own,
            targets,
            derivatives: BTreeMap::new(),
            sigmas: BTreeMap::new(),
            simulated: 0,
            cached: 0,
        })
    }

    pub fn models(&self) -> &[GroupModel] {
        &self.models
    }

    /// Derivatives of every group and draw at a point, [group][draw].
    pub fn derivatives(&self, key: &Key) -> Option<Vec<Vec<Derivative>>> {
        (0..self.models.len())
            .map(|g| (0..self.models[g].draws.len()).map(|p| self.derivatives.get(&(*key, g, p)).copied()).collect())
            .collect()
    }

    pub fn sigma(&self, key: &Key) -> Option<Sigma> {
        self.sigmas.get(key).copied()
    }

    /// Own value of every member of a group for one draw.
    pub fn own(&self, group: usize, draw: usize) -> &[f64] {
        &self.own[group][draw]
    }

    /// Runs of one group and draw: each point and input edge, shifted down and then up.
    fn shifted_runs(&self, arc: usize, state: usize, group: usize, draw: usize, points: &[(f64, f64)]) -> Result<Vec<BenchRun>> {
        let sigma = self.models[group].draws[draw].sigma;
        let mut runs = Vec::new();
        for (slew, load) in points {
            for run in arc_runs(self.cell, &self.arcs[arc], state, &[(*slew, *load)], self.th) {
                let input_rises = run.ramp.rising;
                let nominal = self
                    .nominal
                    .point(&Key::new(arc, state, input_rises, *slew, *load))
                    .ok_or_else(|| anyhow!("no nominal run at slew {slew:e} s, load {load:e} F"))?;
                let end = run_end(&nominal, run.ramp.time, input_rises, self.th);
                for sign in [-1.0, 1.0] {
                    let shifts = self.targets[group][draw]
                        .iter()
                        .zip(&self.own[group][draw])
                        .map(|(target, own)| (target.clone(), own + sign * sigma))
                        .collect();
                    runs.push(BenchRun { shifts, end: Some(end), ..run.clone() });
                }
            }
        }
        Ok(runs)
    }

    /// Central difference of one pair of runs, after holding each shift against its own value.
    fn difference(&self, group: usize, draw: usize, down: &Measures, up: &Measures) -> Result<Derivative> {
        let sigma = self.models[group].draws[draw].sigma;
        let mut moved = Vec::new();
        for (run, sign) in [(down, -1.0), (up, 1.0)] {
            let mut read_first = None;
            for (k, target) in self.targets[group][draw].iter().enumerate() {
                let value = |name: &str| run.get(name).copied().ok_or_else(|| anyhow!("run printed no {name}"));
                let setting = shift_setting(self.cell, k);
                let own = value(&own_name(setting))?;
                let read = value(&format!("setting_{setting}"))?;
                check_shift(target, own, read, sign * sigma)?;
                read_first.get_or_insert(read - own);
            }
            moved.push(read_first.ok_or_else(|| anyhow!("a group without members"))?);
        }
        let span = moved[1] - moved[0];
        let figure = |run: &Measures, name: &str| run.get(name).copied().ok_or_else(|| anyhow!("measure {name} is missing"));
        Ok(Derivative {
            delay: (figure(up, "delay")? - figure(down, "delay")?) / span,
            transition: (figure(up, "slew")? - figure(down, "slew")?) / (span * self.th.slew_derate),
        })
    }

    fn combine(&mut self, key: Key) -> Result<()> {
        let derivatives = self.derivatives(&key).ok_or_else(|| anyhow!("a derivative is missing"))?;
        let mut delay = Vec::new();
        let mut transition = Vec::new();
        for (model, per_draw) in self.models.iter().zip(&derivatives) {
            delay.push(group_variance(model, &per_draw.iter().map(|d| d.delay).collect::<Vec<_>>())?);
            transition.push(group_variance(model, &per_draw.iter().map(|d| d.transition).collect::<Vec<_>>())?);
        }
        let (delay, delay_threshold) = sigma_of(&delay)?;
        let (transition, transition_threshold) = sigma_of(&transition)?;
        self.sigmas.insert(key, Sigma { delay, transition, delay_threshold, transition_threshold });
        Ok(())
    }
}

impl Points for SigmaSweep<'_> {
    fn arcs(&self) -> &[Arc] {
        self.arcs
    }

    fn point(&self, key: &Key) -> Option<Point> {
        self.sigmas.get(key).map(|sigma| Point { delay: sigma.delay, transition: sigma.transition })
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

/// One arc of a sweep, seen as a cell of that arc alone, so that each arc refines a sigma grid
/// of its own.
pub struct ArcView<'s, 'a> {
    pub sweep: &'s mut SigmaSweep<'a>,
    pub arc: usize,
}

impl Points for ArcView<'_, '_> {
    fn arcs(&self) -> &[Arc] {
        &self.sweep.arcs[self.arc..self.arc + 1]
    }

    fn point(&self, key: &Key) -> Option<Point> {
        if key.arc() != 0 {
            return None;
        }
        self.sweep.point(&key.with_arc(self.arc))
    }

    fn simulated(&self) -> usize {
        self.sweep.simulated
    }

    fn cached(&self) -> usize {
        self.sweep.cached
    }

    fn ensure_points(&mut self, points: &[(f64, f64)]) -> Result<()> {
        self.sweep.simulate(Some(self.arc), points)
    }
}

impl SigmaSweep<'_> {
    /// One deck per arc, side state, group and draw, holding its missing points, both input
    /// edges and both shifts.
    fn simulate(&mut self, only: Option<usize>, points: &[(f64, f64)]) -> Result<()> {
        let mut unique: Vec<(f64, f64)> = Vec::new();
        for point in points {
            if !unique.iter().any(|p| p.0.to_bits() == point.0.to_bits() && p.1.to_bits() == point.1.to_bits()) {
                unique.push(*point);
            }
        }
        unique.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
        self.nominal.ensure_arc_points(only, &unique)?;

        let mut decks = Vec::new();
        let mut plans = Vec::new();
        for (a, arc) in self.arcs.iter().enumerate().filter(|(a, _)| only.is_none_or(|only| only == *a)) {
            for state in 0..arc.states.len() {
                for group in 0..self.models.len() {
                    for draw in 0..self.models[group].draws.len() {
                        let missing: Vec<(f64, f64)> = unique
                            .iter()
                            .copied()
                            .filter(|(slew, load)| !self.derivatives.contains_key(&(Key::new(a, state, true, *slew, *load), group, draw)))
                            .collect();
                        for part in missing.chunks(DECK_POINTS) {
                            let runs = self.shifted_runs(a, state, group, draw, part)?;
                            let label = format!(
                                "shift-{}-{}-s{state}-g{group}-{}",
                                self.cell.name(),
                                arc.name(),
                                self.models[group].draws[draw].param
                            );
                            let title = format!(
                                "arc {} {} to {} when {}, group {} shifted in {}, {} points",
                                self.cell.name(),
                                arc.input,
                                arc.output,
                                arc.states[state].label(),
                                self.models[group].group.label(&self.cell.subckt),
                                self.models[group].draws[draw].param,
                                part.len()
                            );
                            decks.push(bench_deck(self.cell, &label, &title, &runs, self.th)?);
                            plans.push((a, state, group, draw, part.to_vec()));
                        }
                    }
                }
            }
        }

        let outputs = self.runner.run_all_fetched(&decks, &|| ())?;
        let mut touched = Vec::new();
        for ((a, state, group, draw, points), ran) in plans.into_iter().zip(outputs) {
            let runs = &ran.output.runs;
            ensure!(runs.len() == 4 * points.len(), "a shift deck gave {} runs where {} were due", runs.len(), 4 * points.len());
            let mut pairs = runs.chunks(2);
            for (slew, load) in &points {
                for input_rises in [true, false] {
                    let pair = pairs.next().ok_or_else(|| anyhow!("a shift deck ended early"))?;
                    let derivative = self.difference(group, draw, &pair[0], &pair[1])?;
                    let key = Key::new(a, state, input_rises, *slew, *load);
                    if self.derivatives.insert((key, group, draw), derivative).is_some() {
                        bail!("derivative at slew {slew:e} s, load {load:e} F taken twice");
                    }
                    touched.push(key);
                    if ran.cached {
                        self.cached += 2;
                    } else {
                        self.simulated += 2;
                    }
                }
            }
        }
        touched.sort();
        touched.dedup();
        for key in touched {
            if self.derivatives(&key).is_some() {
                self.combine(key)?;
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::netlist::read_subckt;

    fn model(k: usize, draws: &[(&str, f64, f64)], vth_sigma: f64) -> GroupModel {
        GroupModel {
            group: Group { members: (0..k).collect(), model: "n".into(), w: 1.0, l: 0.15, fingers: 1 },
            draws: draws.iter().map(|(param, sigma, slope)| DrawModel { param: param.to_string(), sigma: *sigma, slope: *slope }).collect(),
            vth_sigma,
        }
    }

    #[test]
    fn groups_join_parallel_fingers_in_either_order() {
        let text = "\
.subckt cell A B Y VPWR VGND
X0 Y A VPWR VPWR p w=1 l=0.15
X1 VPWR A Y VPWR p w=1 l=0.15
X2 Y A VPWR VPWR p w=1 l=0.5
X3 Y B VPWR VPWR p w=1 l=0.15
X4 Y A m VGND n w=0.65 l=0.15
X5 m A Y VGND n w=0.65 l=0.15
X6 m A VGND VGND n w=0.65 l=0.15
.ends
";
        let subckt = read_subckt(text, "cell", 1.0, &["n", "p"]).unwrap();
        let found: Vec<Vec<usize>> = groups(&subckt).into_iter().map(|g| g.members).collect();
        assert_eq!(found, [vec![0, 1], vec![2], vec![3], vec![4, 5], vec![6]]);
    }

    #[test]
    fn threshold_term_alone_where_delvto_is_the_only_draw() {
        // a = 2e-9 s/V over h = 1.0, s_v = 10 mV: sigma 20 ps, over two members 20 / sqrt 2
        let single = model(1, &[("delvto", 0.008, 1.0)], 0.010);
        let v = group_variance(&single, &[2e-9]).unwrap();
        assert!((v.total.sqrt() - 20e-12).abs() < 1e-18 && v.total == v.threshold);
        let pair = model(2, &[("delvto", 0.008, 1.0)], 0.010);
        let v = group_variance(&pair, &[2e-9]).unwrap();
        assert!((v.total.sqrt() - 20e-12 / 2f64.sqrt()).abs() < 1e-18);
    }

    #[test]
    fn further_draws_add_their_own_part_and_its_correlation() {
        // g = (2e-9, 3e-12), h = (0.9, 0.5), sigma_l = 2e-3: a = 2.2222e-9, r = 3e-12 - 1.1111e-9
        let m = model(1, &[("delvto", 0.005, 0.9), ("l", 2e-3, 0.5)], 0.006);
        let v = group_variance(&m, &[2e-9, 3e-12]).unwrap();
        let a = 2e-9 / 0.9;
        let r = 3e-12 - a * 0.5;
        let expected = a * a * 0.006 * 0.006 + (r * r + 2.0 * a * r * 0.5) * 2e-3 * 2e-3;
        assert!((v.total / expected - 1.0).abs() < 1e-12, "{} {expected}", v.total);
        assert!((v.threshold / (a * a * 0.006 * 0.006) - 1.0).abs() < 1e-12);
        assert!(group_variance(&m, &[2e-9]).is_err());
        assert!(group_variance(&model(1, &[("l", 2e-3, 0.5), ("delvto", 0.005, 0.9)], 0.006), &[3e-12, 2e-9]).is_err());
    }

    #[test]
    fn a_variance_that_is_not_positive_fails() {
        assert!(sigma_of(&[Variance { total: 0.0, threshold: 0.0 }]).is_err());
        assert!(sigma_of(&[Variance { total: f64::NAN, threshold: 0.0 }]).is_err());
        let (sigma, threshold) = sigma_of(&[Variance { total: 9.0, threshold: 4.0 }, Variance { total: 16.0, threshold: 0.0 }]).unwrap();
        assert_eq!((sigma, threshold), (5.0, 2.0));
    }

    #[test]
    fn a_shift_is_held_against_the_own_value() {
        // sky130 pfet_01v8_hvt at 1/0.15 carries -14 mV of its own
        check_shift("d[delvto]", -0.014, -0.014 + 0.0081, 0.0081).unwrap();
        check_shift("d[delvto]", -0.014, -0.014 - 0.0081, -0.0081).unwrap();
        assert!(check_shift("d[delvto]", -0.014, 0.0081, 0.0081).is_err());
        assert!(check_shift("d[delvto]", -0.014, -0.014 + 0.0081 * (1.0 + 1.1e-4), 0.0081).is_err());
        check_shift("d[delvto]", -0.014, -0.014 + 0.0081 * (1.0 + 0.9e-4), 0.0081).unwrap();

        // factuo near 1 is written to seven digits, 1.003058 for a shift of 3.0576534e-3
        check_shift("d[factuo]", 1.0, 1.003058, 3.0576534e-3).unwrap();
        assert!(check_shift("d[factuo]", 1.0, 1.003058 + 1e-6, 3.0576534e-3).is_err());
        assert!(check_shift("d[factuo]", 1.0, 3.0576534e-3, 3.0576534e-3).is_err());
    }

    /// Sigmas of every side state at fixed points, as the refinement sees them.
    struct Fixed {
        arcs: Vec<Arc>,
        points: BTreeMap<Key, Point>,
    }

    impl Points for Fixed {
        fn arcs(&self) -> &[Arc] {
            &self.arcs
        }

        fn ensure_points(&mut self, _points: &[(f64, f64)]) -> Result<()> {
            Ok(())
        }

        fn point(&self, key: &Key) -> Option<Point> {
            self.points.get(key).copied()
        }

        fn simulated(&self) -> usize {
            0
        }

        fn cached(&self) -> usize {
            0
        }
    }

    /// Three side states of one inverting arc at one point, each with its own sigmas.
    fn three_states(sigmas: [(f64, f64); 3]) -> Fixed {
        let mut arc = crate::cell::nominal::formula::arc(3);
        for state in &mut arc.states {
            state.inverting = true;
        }
        let mut points = BTreeMap::new();
        for (state, (delay, transition)) in sigmas.into_iter().enumerate() {
            for input_rises in [true, false] {
                points.insert(Key::new(0, state, input_rises, 1e-10, 1e-15), Point { delay, transition });
            }
        }
        Fixed { arcs: vec![arc], points }
    }

    #[test]
    fn the_table_takes_the_largest_sigma_over_side_states_in_both_orders() {
        let grid = crate::cell::nominal::Grid { slews: vec![1e-10], loads: vec![1e-15] };
        for sigmas in [[(2e-12, 5e-12), (3e-12, 1e-12), (1e-12, 2e-12)], [(1e-12, 2e-12), (3e-12, 1e-12), (2e-12, 5e-12)]] {
            let tables = crate::cell::nominal::tables(&three_states(sigmas), &grid).unwrap();
            assert_eq!((tables[0].cell_rise[0][0], tables[0].cell_fall[0][0]), (3e-12, 3e-12));
            assert_eq!((tables[0].rise_transition[0][0], tables[0].fall_transition[0][0]), (5e-12, 5e-12));
        }
        // a side state without its sigma fails
        let mut missing = three_states([(2e-12, 5e-12), (3e-12, 1e-12), (1e-12, 2e-12)]);
        missing.points.remove(&Key::new(0, 1, true, 1e-10, 1e-15));
        assert!(crate::cell::nominal::tables(&missing, &grid).is_err());
    }

    #[test]
    fn a_shifted_run_ends_past_its_last_crossing() {
        let th = Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
        };
        let nominal = Point { delay: 40e-12, transition: 30e-12 };
        // input threshold at 50 ps into a 100 ps ramp, output at 140 ps, last crossing by 170 ps
        let last = START + 50e-12 + 40e-12 + 30e-12;
        let end = run_end(&nominal, 100e-12, true, &th);
        assert!((end - (last + END_SHARE * (last - START) + END_TIME)).abs() < 1e-18);
        let derated = Thresholds { slew_derate: 0.5, input_fall: 0.3, ..th };
        let falling = run_end(&nominal, 100e-12, false, &derated);
        let last = START + 70e-12 + 40e-12 + 15e-12;
        assert!((falling - (last + END_SHARE * (last - START) + END_TIME)).abs() < 1e-18);

        // an output that switches 40 ps before the ramp crosses its threshold, with a 30 ps slew,
        // ends after the input crossing, and one that ends 1 ps after it too
        let early = Point { delay: -40e-12, transition: 30e-12 };
        let input = START + 50e-12;
        assert!((run_end(&early, 100e-12, true, &th) - (input + END_SHARE * (input - START) + END_TIME)).abs() < 1e-18);
        let just = Point { delay: -29e-12, transition: 30e-12 };
        let last = input + 1e-12;
        assert!((run_end(&just, 100e-12, true, &th) - (last + END_SHARE * (last - START) + END_TIME)).abs() < 1e-18);
    }
}
