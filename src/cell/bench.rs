use super::Cell;
use super::nominal::Thresholds;
use crate::spice::control::{self, LEVEL_AGREEMENT, Level, Run, Setting, Tran};
use crate::spice::deck::{self, Deck, num};
use crate::spice::runner::Runner;
use anyhow::{Result, anyhow, bail, ensure};
use std::collections::BTreeMap;

pub const START: f64 = 50e-12; // flat input before the edge
const WINDOW: f64 = 60e-9; // last resort stop after the ramp; a run normally ends at its stop condition
const CUT_RAMP_SLACK: f64 = 1e-4; // volts
const RAMP_DONE: f64 = 1e-6; // share of the supply short of the rail at which a ramp counts as over

// Pin charge runs last CHARGE_STOP, because an internal node left floating by the edge can take
// milliseconds to reach its DC level through subthreshold current, and the pin charge with it.
// The charge is integrated in the circuit onto INTEGRATOR, by the same formula as the device
// charges, so it does not depend on the step and a large step is allowed once the edge is over.
pub const CHARGE_STOP: f64 = 20e-3;
const CHARGE_MAX_STEP: f64 = 1e-4;
pub const INTEGRATOR: f64 = 1e-15; // farads, so the integrator node reads in volts per femtocoulomb

// Time step bounds. A 2 ps step moved an 11 ps delay by under 0.02 ps against 0.1 ps, and at a
// 1.5 ns slew a 10 ps step moved no delay or transition by more than 0.2 ps against 2 ps.
const MIN_STEP: f64 = 2e-12;
const MAX_STEP: f64 = 10e-12;

/// Largest time step for a ramp: a 250th of it, within the bounds above.
pub fn max_step(ramp: f64) -> f64 {
    (ramp / 250.0).clamp(MIN_STEP, MAX_STEP)
}

/// The input that switches in a run, with its full-swing time in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Ramp {
    pub pin: String,
    pub rising: bool,
    pub time: f64,
}

/// What a run measures.
#[derive(Debug, Clone, PartialEq)]
pub enum Probe {
    /// delay from the ramp to the output and the output transition, as `delay` and `slew`
    Arc { output: String, output_rises: bool },
    /// charge that the ramp source has delivered at each of the `charge_times`, as `q0`, `q1`,
    /// ..., the output at those times, as `y0`, `y1`, ..., and the source current at time 0 as
    /// `start_current`
    Charge { output: String },
}

/// One transient of a cell testbench. Every input is either the ramp or held at a level,
/// every output has its load, and every run of a deck shifts the same instance parameters.
/// A shift is written as the value it asks for, and the deck reports the instance's own value
/// beside it as `own_K`, so the caller can hold the move against the instance's own value.
#[derive(Debug, Clone, PartialEq)]
pub struct BenchRun {
    pub ramp: Ramp,
    pub levels: Vec<(String, bool)>,
    pub loads: Vec<(String, f64)>,  // farads on each output
    pub shifts: Vec<(String, f64)>, // instance parameter as `device[param]`, value asked for
    pub end: Option<f64>,           // seconds, a stop earlier than the arc window
    pub probe: Probe,
}

/// Setting number of a run's shift in its deck: loads, then inputs, then shifts.
pub fn shift_setting(cell: &Cell, shift: usize) -> usize {
    cell.outputs.len() + cell.inputs.len() + shift
}

fn source(pin: &str) -> String {
    format!("v_{}", pin.to_ascii_lowercase())
}

fn input_net(pin: &str) -> String {
    format!("in_{}", pin.to_ascii_lowercase())
}

pub fn output_net(pin: &str) -> String {
    format!("out_{}", pin.to_ascii_lowercase())
}

fn load_device(pin: &str) -> String {
    format!("c_{}", pin.to_ascii_lowercase())
}

/// Path of a transistor's inner model card inside the copy under test, for `@path[param]`.
pub fn transistor_path(cell: &Cell, transistor: &str) -> Result<String> {
    let device = cell
        .subckt
        .devices
        .iter()
        .find(|d| d.name.eq_ignore_ascii_case(transistor))
        .ok_or_else(|| anyhow!("{} has no transistor {transistor}", cell.name()))?;
    let element = &cell.kit.device_element;
    Ok(format!("{element}.xdut.{}.{element}{}", device.name, device.model).to_ascii_lowercase())
}

/// Times at which a pin charge run reads its charge: twice the end of the ramp, doubling up to
/// CHARGE_STOP.
pub fn charge_times(ramp: f64) -> Vec<f64> {
    let mut times = Vec::new();
    let mut time = 2.0 * (START + ramp);
    while time < CHARGE_STOP {
        times.push(time);
        time *= 2.0;
    }
    times.push(CHARGE_STOP);
    times
}

fn integrator_net(pin: &str) -> String {
    format!("q_{}", pin.to_ascii_lowercase())
}

/// PWL points of a straight ramp from one rail to the other.
pub fn ramp_points(vdd: f64, ramp: &Ramp) -> Vec<(f64, f64)> {
    let (from, to) = if ramp.rising { (0.0, vdd) } else { (vdd, 0.0) };
    vec![(0.0, from), (START, from), (START + ramp.time, to)]
}

fn arc_measures(ramp: &Ramp, output: &str, rises: bool, vdd: f64, th: &Thresholds) -> Vec<(String, String)> {
    let input = input_net(&ramp.pin);
    let out = output_net(output);
    let (input_level, input_edge) = if ramp.rising { (th.input_rise, "rise") } else { (th.input_fall, "fall") };
    let (output_level, edge) = if rises { (th.output_rise, "rise") } else { (th.output_fall, "fall") };
    let (first, second) = if rises { (th.slew_lower_rise, th.slew_upper_rise) } else { (th.slew_upper_fall, th.slew_lower_fall) };
    vec![
        (
            "delay".into(),
            format!("trig v({input}) val={} {input_edge}=1 targ v({out}) val={} {edge}=1", num(vdd * input_level), num(vdd * output_level)),
        ),
        ("slew".into(), format!("trig v({out}) val={} {edge}=1 targ v({out}) val={} {edge}=1", num(vdd * first), num(vdd * second))),
    ]
}

/// Stop level of an output: halfway from its last slew threshold to the rail it is heading for.
fn stop_condition(output: &str, rises: bool, vdd: f64, th: &Thresholds) -> String {
    if rises {
        format!("v({}) > {}", output_net(output), num(vdd * 0.5 * (1.0 + th.slew_upper_rise)))
    } else {
        format!("v({}) < {}", output_net(output), num(vdd * 0.5 * th.slew_lower_fall))
    }
}

fn control_run(cell: &Cell, run: &BenchRun, th: &Thresholds) -> Result<Run> {
    let vdd = cell.vdd();

    // EVERY INPUT, EVERY OUTPUT
    let mut levels = BTreeMap::new();
    for (pin, level) in &run.levels {
        ensure!(levels.insert(pin.as_str(), *level).is_none(), "{} is held twice", pin);
    }
    ensure!(!levels.contains_key(run.ramp.pin.as_str()), "{} both ramps and is held", run.ramp.pin);
    let mut settings = Vec::new();
    for output in &cell.outputs {
        let load = run.loads.iter().find(|(pin, _)| pin == output).map(|(_, c)| *c);
        let load = load.ok_or_else(|| anyhow!("run leaves output {output} of {} without a load", cell.name()))?;
        settings.push(Setting::Param { device: load_device(output), param: "capacitance".into(), value: load });
    }
    ensure!(run.loads.len() == cell.outputs.len(), "run loads {:?}, the cell has outputs {:?}", run.loads, cell.outputs);
    let mut watched = Vec::new();
    for pin in &cell.inputs {
        let (points, least, greatest) = if *pin == run.ramp.pin {
            (ramp_points(vdd, &run.ramp), 0.0, vdd)
        } else {
            let level = *levels.get(pin.as_str()).ok_or_else(|| anyhow!("run leaves input {pin} of {} undriven", cell.name()))?;
            let volts = if level { vdd } else { 0.0 };
            (vec![(0.0, volts)], volts, volts)
        };
        settings.push(Setting::Pwl { source: source(pin), points });
        watched.push(Level { node: input_net(pin), least, greatest, slack: LEVEL_AGREEMENT });
    }
    ensure!(levels.len() + 1 == cell.inputs.len(), "run holds {:?}, the cell has inputs {:?}", run.levels, cell.inputs);
    for (target, value) in &run.shifts {
        let (device, param) =
            target.strip_suffix(']').and_then(|t| t.split_once('[')).ok_or_else(|| anyhow!("shift '{target}' is not device[param]"))?;
        settings.push(Setting::Shift { device: device.into(), param: param.into(), value: *value });
    }

    // MEASURES AND STOP
    let step = max_step(run.ramp.time);
    match &run.probe {
        Probe::Arc { output, output_rises } => {
            ensure!(cell.outputs.contains(output), "{} has no output {output}", cell.name());
            // A `time >` condition is refused as a breakpoint in the past once an earlier run has
            // ended later than it, so the end of the ramp is found on the input itself.
            let ramp_done = if run.ramp.rising {
                format!("v({}) > {}", input_net(&run.ramp.pin), num(vdd * (1.0 - RAMP_DONE)))
            } else {
                format!("v({}) < {}", input_net(&run.ramp.pin), num(vdd * RAMP_DONE))
            };
            // a run cut short of the end of its ramp sees the ramp only up to its stop
            let mut stop = START + run.ramp.time + WINDOW;
            if let Some(end) = run.end {
                ensure!(end > START && end < stop, "run end {end:e} s lies outside its window");
                stop = end;
                // ngspice may end a run a few femtoseconds short of its stop, so the levels
                // of a ramp cut short are held to a tenth of a millivolt
                if end < START + run.ramp.time {
                    let reached = vdd * (end - START) / run.ramp.time;
                    let level = watched.iter_mut().find(|level| level.node == input_net(&run.ramp.pin)).expect("the ramp pin is watched");
                    if run.ramp.rising {
                        level.greatest = reached;
                    } else {
                        level.least = vdd - reached;
                    }
                    level.slack = CUT_RAMP_SLACK;
                }
            }
            // A cut run ends at its stop alone. With its stop conditions as well, a run that
            // met them on its very last point left the pause pending, and the next run of the
            // same edge stopped at its first point with its measures failed.
            let stop_when = if run.end.is_some() { vec![] } else { vec![ramp_done, stop_condition(output, *output_rises, vdd, th)] };
            Ok(Run {
                settings,
                stop_when,
                tran: Tran { step, stop, max_step: step },
                measures: arc_measures(&run.ramp, output, *output_rises, vdd, th),
                levels: watched,
            })
        }
        Probe::Charge { output } => {
            ensure!(cell.outputs.contains(output), "{} has no output {output}", cell.name());
            ensure!(run.end.is_none(), "a pin charge run takes no early end");
            let mut measures = vec![("start_current".to_string(), format!("find i({}) at=0", source(&run.ramp.pin)))];
            for (k, time) in charge_times(run.ramp.time).iter().enumerate() {
                measures.push((format!("q{k}"), format!("find v({}) at={}", integrator_net(&run.ramp.pin), num(*time))));
                measures.push((format!("y{k}"), format!("find v({}) at={}", output_net(output), num(*time))));
            }
            Ok(Run {
                settings,
                stop_when: vec![],
                tran: Tran { step, stop: CHARGE_STOP, max_step: CHARGE_MAX_STEP },
                measures,
                levels: watched,
            })
        }
    }
}

/// A deck of one cell copy whose `.control` block runs every given transient in turn.
pub fn bench_deck(cell: &Cell, label: &str, title: &str, runs: &[BenchRun], th: &Thresholds) -> Result<Deck> {
    if runs.is_empty() {
        bail!("{label} has no run");
    }
    let control_runs: Vec<Run> = runs.iter().map(|run| control_run(cell, run, th)).collect::<Result<_>>()?;

    let mut sources = String::new();
    let mut nets: BTreeMap<&str, String> = BTreeMap::new();
    for pin in &cell.inputs {
        sources.push_str(&format!("{} {} 0 pwl(0 0)\n", source(pin), input_net(pin)));
        nets.insert(pin.as_str(), input_net(pin));
    }
    let mut loads = String::new();
    for pin in &cell.outputs {
        nets.insert(pin.as_str(), output_net(pin));
        loads.push_str(&format!("{} {} 0 0\n", load_device(pin), output_net(pin)));
    }
    let mut instance = cell.instance("dut", &nets)? + &loads;
    if runs.iter().any(|run| matches!(run.probe, Probe::Charge { .. })) {
        let mut initial = Vec::new();
        for pin in &cell.inputs {
            let net = integrator_net(pin);
            instance.push_str(&format!("b_{net} 0 {net} i=i({})\nc_{net} {net} 0 {}\n", source(pin), num(INTEGRATOR)));
            initial.push(format!("v({net})=0"));
        }
        instance.push_str(&format!(".ic {}\n", initial.join(" ")));
    }

    let mut values = cell.common();
    values.remove("cell");
    values.insert("title", title.to_string());
    values.insert("options", super::OPTIONS.to_string());
    values.insert("sources", sources);
    values.insert("instance", instance);
    values.insert("runs", control::block(&control_runs)?);
    let mut deck = Deck::plain(label.to_string(), deck::fill(deck::CELL, &values)?, cell.spiceinit.clone(), control_runs.len());
    deck.runs = control_runs;
    deck.usage = true;
    deck.allowed = cell.kit.allowed_model_issues.clone();
    Ok(deck)
}

/// Present values of instance parameters (`device[param]` targets) in one copy of the cell,
/// with every input low.
pub fn instance_values(cell: &Cell, targets: &[String], runner: &Runner) -> Result<Vec<f64>> {
    let mut sources = String::new();
    let mut nets: BTreeMap<&str, String> = BTreeMap::new();
    for pin in &cell.inputs {
        sources.push_str(&format!("{} {} 0 0\n", source(pin), input_net(pin)));
        nets.insert(pin.as_str(), input_net(pin));
    }
    for pin in &cell.outputs {
        nets.insert(pin.as_str(), output_net(pin));
    }
    let reads: Vec<String> = targets.iter().map(|t| format!("@{t}")).collect();
    let mut values = cell.common();
    values.remove("cell");
    values.insert("title", format!("instance parameters of {}", cell.name()));
    values.insert("options", super::OPTIONS.to_string());
    values.insert("sources", sources);
    values.insert("instance", cell.instance("dut", &nets)?);
    values.insert("runs", control::read_block(&reads)?);
    let mut deck = Deck::plain(format!("instances-{}", cell.name()), deck::fill(deck::CELL, &values)?, cell.spiceinit.clone(), 0);
    deck.reads = targets.len();
    deck.usage = true;
    deck.allowed = cell.kit.allowed_model_issues.clone();
    let output = runner.run(&deck)?;
    let read = output.runs.first().ok_or_else(|| anyhow!("the read deck of {} returned nothing", cell.name()))?;
    (0..targets.len()).map(|k| read.get(&format!("setting_{k}")).copied().ok_or_else(|| anyhow!("no value for {}", targets[k]))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn step_bounds() {
        assert_eq!(max_step(100e-12), MIN_STEP);
        assert_eq!(max_step(10e-9), MAX_STEP);
        assert!((max_step(1.5e-9) - 6e-12).abs() < 1e-20);
    }

    #[test]
    fn ramp_runs_rail_to_rail() {
        let up = Ramp { pin: "A".into(), rising: true, time: 1e-10 };
        assert_eq!(ramp_points(1.8, &up), [(0.0, 0.0), (START, 0.0), (START + 1e-10, 1.8)]);
        let down = Ramp { rising: false, ..up };
        assert_eq!(ramp_points(1.2, &down), [(0.0, 1.2), (START, 1.2), (START + 1e-10, 0.0)]);
    }
}
