use super::Cell;
use super::arcs::{Arc, SideState};
use super::bench::{BenchRun, INTEGRATOR, Probe, Ramp, START, bench_deck, charge_times};
use super::nominal::Thresholds;
use crate::spice::measure::Measures;
use crate::spice::runner::Runner;
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

// The charge counts as settled at the first reading that moved less than SETTLED_MOVE of itself
// since the reading before and moves less than that again by the next, with the output within
// RAIL_SHARE of the supply from its rail. Both steady states are then reached, so the rising and
// the falling charge of a state agree.
const SETTLED_MOVE: f64 = 1e-5;
const RAIL_SHARE: f64 = 1e-3;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinCap {
    pub rise: f64, // farads
    pub fall: f64,
}

impl PinCap {
    pub fn mean(&self) -> f64 {
        0.5 * (self.rise + self.fall)
    }
}

/// Capacitance of one input at each side state, and what the library gets.
#[derive(Debug, Clone, PartialEq)]
pub struct PinCaps {
    pub states: Vec<(String, PinCap)>, // side state label and its capacitance
    pub rise: f64,                     // largest over the states
    pub fall: f64,
    pub capacitance: f64, // largest mean of rise and fall over the states
}

/// Largest rise, fall and mean capacitance over the side states.
pub fn largest(states: Vec<(String, PinCap)>) -> Result<PinCaps> {
    if states.is_empty() {
        bail!("no side state to take the capacitance from");
    }
    let most = |value: &dyn Fn(&PinCap) -> f64| states.iter().map(|(_, c)| value(c)).fold(f64::NEG_INFINITY, f64::max);
    let (rise, fall, capacitance) = (most(&|c| c.rise), most(&|c| c.fall), most(&|c| c.mean()));
    Ok(PinCaps { states, rise, fall, capacitance })
}

/// Side states under which an output follows the pin, with that output, each state once.
pub fn pin_states(arcs: &[Arc], pin: &str) -> Vec<(String, SideState)> {
    let mut found: Vec<(String, SideState)> = Vec::new();
    for arc in arcs.iter().filter(|a| a.input == pin) {
        for state in &arc.states {
            if !found.iter().any(|(_, s)| s.levels == state.levels) {
                found.push((arc.output.clone(), state.clone()));
            }
        }
    }
    found
}

/// Rising and falling charge runs of one pin at each of its side states.
pub fn charge_runs(cell: &Cell, pin: &str, states: &[(String, SideState)], slew: f64, load: f64, th: &Thresholds) -> Vec<BenchRun> {
    let mut runs = Vec::new();
    for (output, state) in states {
        for rising in [true, false] {
            runs.push(BenchRun {
                ramp: Ramp { pin: pin.to_string(), rising, time: th.ramp(slew, rising) },
                levels: state.levels.clone(),
                loads: cell.outputs.iter().map(|o| (o.clone(), load)).collect(),
                shifts: vec![],
                end: None,
                probe: Probe::Charge { output: output.clone() },
            });
        }
    }
    runs
}

/// Readings of one pin charge run at the `charge_times`.
#[derive(Debug, Clone, PartialEq)]
pub struct Readings {
    pub times: Vec<f64>,
    pub charge: Vec<f64>, // coulombs on the integrator, leakage included
    pub output: Vec<f64>, // volts
    pub start_current: f64,
}

impl Readings {
    pub fn from_run(run: &Measures, ramp: f64) -> Result<Readings> {
        let value = |name: &str| run.get(name).copied().ok_or_else(|| anyhow!("pin charge run has no {name}"));
        let times = charge_times(ramp);
        let mut charge = Vec::new();
        let mut output = Vec::new();
        for k in 0..times.len() {
            charge.push(value(&format!("q{k}"))? * INTEGRATOR);
            output.push(value(&format!("y{k}"))?);
        }
        Ok(Readings { times, charge, output, start_current: value("start_current")? })
    }
}

/// Charge delivered between the two steady states of a run and the time it settled at. The DC
/// current of the start state flows until the middle of the ramp and that of the end state
/// after it, and both are taken off. `end_current` is the start current of the opposite edge.
pub fn settled_charge(readings: &Readings, end_current: f64, ramp: f64, output_high: bool, vdd: f64) -> Result<(f64, f64)> {
    let middle = START + 0.5 * ramp;
    let count = readings.times.len();
    if readings.charge.len() != count || readings.output.len() != count || count < 3 {
        bail!("pin charge readings of unequal or short length");
    }
    let charge: Vec<f64> =
        (0..count).map(|k| readings.charge[k] - readings.start_current * middle - end_current * (readings.times[k] - middle)).collect();
    for k in 1..count - 1 {
        let rail = if output_high { vdd } else { 0.0 };
        let moved = (charge[k] - charge[k - 1]).abs().max((charge[k + 1] - charge[k]).abs());
        if moved <= SETTLED_MOVE * charge[k].abs() && (readings.output[k] - rail).abs() <= RAIL_SHARE * vdd {
            return Ok((charge[k], readings.times[k]));
        }
    }
    bail!(
        "pin charge has not settled by {:e} s (last readings {:e} and {:e} C)",
        readings.times[count - 1],
        charge[count - 2],
        charge[count - 1]
    )
}

/// Capacitance from the charge a ramp source delivers over the swing.
pub fn from_charge(charge_rise: f64, charge_fall: f64, vdd: f64) -> Result<PinCap> {
    // the source current flows out of its positive node while the pin charges
    let rise = -charge_rise / vdd;
    let fall = charge_fall / vdd;
    if !(rise > 0.0 && fall > 0.0) {
        bail!("pin charge has the wrong sign (rise {charge_rise:e} C, fall {charge_fall:e} C)");
    }
    Ok(PinCap { rise, fall })
}

/// Capacitance of every input, one deck per input holding every side state and both edges.
pub fn measure(cell: &Cell, arcs: &[Arc], slew: f64, load: f64, th: &Thresholds, runner: &Runner) -> Result<BTreeMap<String, PinCaps>> {
    let mut decks = Vec::new();
    let mut plans = Vec::new();
    for pin in &cell.inputs {
        let states = pin_states(arcs, pin);
        if states.is_empty() {
            bail!("{} input {pin} has no arc", cell.name());
        }
        let runs = charge_runs(cell, pin, &states, slew, load, th);
        let title = format!("pin charge {} {pin}, {} side states", cell.name(), states.len());
        decks.push(bench_deck(cell, &format!("pincap-{}-{pin}", cell.name()), &title, &runs, th)?);
        plans.push((pin.clone(), states));
    }
    let outputs = runner.run_all_ok(&decks)?;
    let vdd = cell.vdd();
    let mut caps = BTreeMap::new();
    for ((pin, states), output) in plans.into_iter().zip(outputs) {
        let mut per_state = Vec::new();
        for (k, (_, state)) in states.iter().enumerate() {
            let reading = |edge: usize, rising: bool| -> Result<Readings> {
                let run = output.runs.get(2 * k + edge).ok_or_else(|| anyhow!("pin charge deck of {pin} ended early"))?;
                Readings::from_run(run, th.ramp(slew, rising))
            };
            let (rise, fall) = (reading(0, true)?, reading(1, false)?);
            let high_after_rise = !state.inverting;
            let context = |edge: &str| format!("{} {pin} {edge} at {}", cell.name(), state.label());
            let (charge_rise, _) = settled_charge(&rise, fall.start_current, th.ramp(slew, true), high_after_rise, vdd)
                .map_err(|e| e.context(context("rise")))?;
            let (charge_fall, _) = settled_charge(&fall, rise.start_current, th.ramp(slew, false), !high_after_rise, vdd)
                .map_err(|e| e.context(context("fall")))?;
            per_state.push((state.label(), from_charge(charge_rise, charge_fall, vdd)?));
        }
        caps.insert(pin, largest(per_state)?);
    }
    Ok(caps)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn charge_over_swing() {
        let cap = from_charge(-3.6e-15, 3.24e-15, 1.8).unwrap();
        assert!((cap.rise - 2.0e-15).abs() < 1e-21 && (cap.fall - 1.8e-15).abs() < 1e-21);
        assert!(from_charge(3.6e-15, 3.24e-15, 1.8).is_err());
        assert!(from_charge(-3.6e-15, -3.24e-15, 1.8).is_err());
    }

    fn state(rise: f64, fall: f64) -> PinCap {
        PinCap { rise, fall }
    }

    fn readings(charge: &[f64], output: &[f64]) -> Readings {
        let times: Vec<f64> = (0..charge.len()).map(|k| 1e-9 * 2f64.powi(k as i32)).collect();
        Readings { times, charge: charge.to_vec(), output: output.to_vec(), start_current: 0.0 }
    }

    #[test]
    fn settles_at_the_first_steady_reading() {
        let charge = [-6.40e-15, -6.50e-15, -6.60e-15, -6.600_01e-15, -6.600_02e-15, -6.600_02e-15];
        let low = [0.0; 6];
        let (value, time) = settled_charge(&readings(&charge, &low), 0.0, 1e-10, false, 1.2).unwrap();
        assert_eq!((value, time), (-6.600_01e-15, 8e-9));

        // one move just past the limit holds it off by a reading
        let late = [-6.40e-15, -6.50e-15, -6.60e-15, -6.600_07e-15, -6.600_08e-15, -6.600_08e-15];
        assert_eq!(settled_charge(&readings(&late, &low), 0.0, 1e-10, false, 1.2).unwrap().1, 1.6e-8);

        // an output away from its rail is not settled, and a charge still moving is an error
        let high_again = [0.0, 0.0, 0.0, 0.0013, 0.0, 0.0];
        assert_eq!(settled_charge(&readings(&charge, &high_again), 0.0, 1e-10, false, 1.2).unwrap().1, 1.6e-8);
        assert!(settled_charge(&readings(&charge, &low), 0.0, 1e-10, true, 1.2).is_err());
        let creeping = [-6.0e-15, -6.1e-15, -6.2e-15, -6.3e-15, -6.4e-15, -6.5e-15];
        assert!(settled_charge(&readings(&creeping, &low), 0.0, 1e-10, false, 1.2).is_err());
        assert!(settled_charge(&readings(&charge[..2], &low[..2]), 0.0, 1e-10, false, 1.2).is_err());
    }

    #[test]
    fn leakage_of_both_states_is_taken_off() {
        // 40 pA before the middle of the ramp, -50 pA after it, on top of -6.6 fC
        let mut with = readings(&[0.0; 5], &[0.0; 5]);
        with.start_current = 40e-12;
        let middle = START + 0.5 * 1e-10;
        with.charge = with.times.iter().map(|t| -6.6e-15 + 40e-12 * middle - 50e-12 * (t - middle)).collect();
        let (value, _) = settled_charge(&with, -50e-12, 1e-10, false, 1.2).unwrap();
        assert!((value + 6.6e-15).abs() < 1e-24, "{value:e}");
        // leakage left in moves the charge at every reading, so it never settles
        assert!(settled_charge(&with, 0.0, 1e-10, false, 1.2).is_err());
    }

    #[test]
    fn largest_over_states_in_both_orders() {
        // mux2i_2 S: the second state charges more on both edges
        let forward = vec![("A0=0 A1=1".to_string(), state(5.5, 5.75)), ("A0=1 A1=0".to_string(), state(6.0, 6.5))];
        let caps = largest(forward.clone()).unwrap();
        assert_eq!((caps.rise, caps.fall, caps.capacitance), (6.0, 6.5, 6.25));
        let backward: Vec<_> = forward.into_iter().rev().collect();
        let caps = largest(backward).unwrap();
        assert_eq!((caps.rise, caps.fall, caps.capacitance), (6.0, 6.5, 6.25));

        // rise and fall may peak at different states
        let crossed = vec![("x".to_string(), state(3.0, 1.0)), ("y".to_string(), state(1.0, 2.0))];
        let caps = largest(crossed.clone()).unwrap();
        assert_eq!((caps.rise, caps.fall, caps.capacitance), (3.0, 2.0, 2.0));
        let caps = largest(crossed.into_iter().rev().collect()).unwrap();
        assert_eq!((caps.rise, caps.fall, caps.capacitance), (3.0, 2.0, 2.0));
        assert!(largest(vec![]).is_err());
    }
}
