use super::Cell;
use super::arcs::Arc;
use super::nominal::{Thresholds, ramp_source, side_sources};
use crate::spice::deck::{self, Deck, num};
use crate::spice::runner::Runner;
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

const SETTLE: f64 = 2e-9; // after the ramp, at the least load
const MAX_STEP: f64 = 2e-12;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinCap {
    pub rise: f64, // farads
    pub fall: f64,
}

/// Charge deck for one input: a rising and a falling copy at the arc's first side state.
pub fn pincap_deck(cell: &Cell, arc: &Arc, slew: f64, load: f64, th: &Thresholds) -> Result<Deck> {
    let state = arc.states.first().ok_or_else(|| anyhow!("{} has no side state", arc.input))?;
    let vdd = cell.vdd();
    let (mut sources, side_nets) = side_sources(cell, state);
    let mut instances = String::new();
    let mut measures = String::new();
    let mut stop: f64 = 0.0;
    for rising in [true, false] {
        let tag = if rising { "r" } else { "f" };
        let ramp = th.ramp(slew, rising);
        let end = 50e-12 + ramp + SETTLE;
        stop = stop.max(end);
        let net = format!("in_{tag}");
        sources.push_str(&ramp_source(&format!("vin_{tag}"), &net, vdd, ramp, rising));
        let mut nets: BTreeMap<&str, String> = side_nets.iter().map(|(p, n)| (p.as_str(), n.clone())).collect();
        nets.insert(arc.input.as_str(), net);
        for output in &cell.outputs {
            nets.insert(output.as_str(), format!("y{tag}_{}", output.to_ascii_lowercase()));
            instances.push_str(&format!("c{tag}_{0} y{tag}_{0} 0 {1}\n", output.to_ascii_lowercase(), num(load)));
        }
        instances.push_str(&cell.instance(tag, &nets)?);
        measures.push_str(&format!(".measure tran q{tag} integ i(vin_{tag}) from=0 to={}\n", num(end)));
    }
    let mut values = cell.common();
    values.insert("input", arc.input.clone());
    values.insert("state", state.label());
    values.insert("options", super::OPTIONS.to_string());
    values.insert("sources", sources);
    values.insert("instances", instances);
    values.insert("step", num(MAX_STEP));
    values.insert("stop", num(stop + 10e-12));
    values.insert("max_step", num(MAX_STEP));
    values.insert("measures", measures);
    Ok(Deck {
        label: format!("pincap-{}-{}", cell.name(), arc.input),
        text: deck::fill(deck::PINCAP, &values)?,
        spiceinit: cell.spiceinit.clone(),
        measures: vec!["qr".into(), "qf".into()],
        raw: None,
    })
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

pub fn measure(cell: &Cell, arcs: &[Arc], slew: f64, load: f64, th: &Thresholds, runner: &Runner) -> Result<BTreeMap<String, PinCap>> {
    let mut chosen: Vec<&Arc> = Vec::new();
    for input in &cell.inputs {
        let arc = arcs.iter().find(|a| a.input == *input).ok_or_else(|| anyhow!("{} input {input} has no arc", cell.name()))?;
        chosen.push(arc);
    }
    let decks: Vec<Deck> = chosen.iter().map(|arc| pincap_deck(cell, arc, slew, load, th)).collect::<Result<_>>()?;
    let outputs = runner.run_all_ok(&decks)?;
    let mut caps = BTreeMap::new();
    for (arc, output) in chosen.iter().zip(outputs) {
        caps.insert(arc.input.clone(), from_charge(output.measures["qr"], output.measures["qf"], cell.vdd())?);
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
}
