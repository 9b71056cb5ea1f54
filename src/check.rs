use crate::cell::Cell;
use crate::cell::arcs::Arc;
use crate::cell::logic;
use crate::cell::nominal::{max_step, ramp_source, side_sources};
use crate::flow;
use crate::kit::{Kit, Load};
use crate::liberty::reader::parse_liberty;
use crate::spice::deck::{self, Deck, num};
use crate::spice::runner::Runner;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::Path;

/// Written pin capacitance against a second simulation: 0.5%, tight enough to catch
/// a factor of 2, and a swapped edge on a pin whose rise and fall differ by 1% or more.
pub const PINCAP_AGREEMENT: f64 = 0.005;

/// rise_capacitance and fall_capacitance of a pin, read back from a written Liberty file.
pub fn liberty_pin_caps(text: &str, cell: &str, pin: &str) -> Result<(f64, f64)> {
    let library = parse_liberty(text)?;
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("the library has no cell {cell}"))?;
    let pin_group = group.group("pin", pin).ok_or_else(|| anyhow!("{cell} has no pin {pin}"))?;
    let value = |key: &str| -> Result<f64> {
        let text = pin_group.simple(key).ok_or_else(|| anyhow!("{cell} pin {pin} has no {key}"))?;
        text.parse::<f64>().map_err(|_| anyhow!("{cell} pin {pin} {key} '{text}' is not a number"))
    };
    Ok((value("rise_capacitance")?, value("fall_capacitance")?))
}

/// Trapezoidal integral of a sampled waveform.
pub fn integrate(time: &[f64], value: &[f64]) -> Result<f64> {
    if time.len() != value.len() || time.len() < 2 {
        bail!("a waveform of {} times and {} values cannot be integrated", time.len(), value.len());
    }
    let mut total = 0.0;
    for k in 1..time.len() {
        let step = time[k] - time[k - 1];
        if step < 0.0 {
            bail!("time runs backwards at sample {k}");
        }
        total += 0.5 * step * (value[k] + value[k - 1]);
    }
    Ok(total)
}

pub fn agrees(written: f64, simulated: f64) -> bool {
    ((written - simulated) / simulated).abs() <= PINCAP_AGREEMENT
}

/// One edge into the pin through an ammeter; the charge is read from the rawfile, not by .measure.
pub fn charge_deck(cell: &Cell, arc: &Arc, rising: bool, slew: f64, load: f64, th: &crate::cell::nominal::Thresholds) -> Result<Deck> {
    let state = arc.states.first().ok_or_else(|| anyhow!("{} has no side state", arc.input))?;
    let (mut sources, side_nets) = side_sources(cell, state);
    let ramp = th.ramp(slew, rising);
    sources.push_str(&ramp_source("vramp", "in_ramp", cell.vdd(), ramp, rising));
    let mut nets: BTreeMap<&str, String> = side_nets.iter().map(|(p, n)| (p.as_str(), n.clone())).collect();
    nets.insert(arc.input.as_str(), "in_pin".into());
    let mut instances = String::new();
    for output in &cell.outputs {
        let net = format!("out_{}", output.to_ascii_lowercase());
        instances.push_str(&format!("cload_{0} {net} 0 {1}\n", output.to_ascii_lowercase(), num(load)));
        nets.insert(output.as_str(), net);
    }
    instances.push_str(&cell.instance("dut", &nets)?);
    let step = max_step(ramp);
    let mut values = cell.common();
    values.insert("input", arc.input.clone());
    values.insert("edge", if rising { "rise".into() } else { "fall".into() });
    values.insert("state", state.label());
    values.insert("options", crate::cell::OPTIONS.to_string());
    values.insert("sources", sources);
    values.insert("instances", instances);
    values.insert("step", num(step));
    values.insert("stop", num(50e-12 + ramp + 4e-9));
    values.insert("max_step", num(step));
    Ok(Deck {
        label: format!("charge-{}-{}-{}", cell.name(), arc.input, if rising { "rise" } else { "fall" }),
        text: deck::fill(deck::CHARGE, &values)?,
        spiceinit: cell.spiceinit.clone(),
        measures: vec![],
        raw: Some("charge.raw".into()),
    })
}

#[derive(Debug, Clone)]
pub struct PinCapCheck {
    pub written: (f64, f64),   // farads, rise and fall
    pub simulated: (f64, f64), // farads
}

impl PinCapCheck {
    pub fn passes(&self) -> bool {
        agrees(self.written.0, self.simulated.0) && agrees(self.written.1, self.simulated.1)
    }
}

pub fn pincap(kit: &Kit, corner_name: Option<&str>, cell_name: &str, pin: &str, liberty: &Path, runner: &Runner) -> Result<PinCapCheck> {
    let corner = kit.corner(corner_name)?;
    let text = std::fs::read_to_string(liberty).with_context(|| format!("reading {}", liberty.display()))?;
    let header = flow::kit_header(corner, cell_name)?;
    let unit = flow::scales(&header)?;
    let (rise, fall) = liberty_pin_caps(&text, cell_name, pin)?;
    let written = (rise * unit.capacitance, fall * unit.capacitance);

    let cell = Cell::prepare(kit, corner, cell_name, Load::Nominal)?;
    let arcs = logic::truth_table(&cell, runner)?.arcs();
    let arc = arcs.iter().find(|a| a.input == pin).ok_or_else(|| anyhow!("{cell_name} pin {pin} has no arc"))?;
    let (slew, load) = flow::pincap_point(&header, &unit);
    let th = flow::thresholds(&header);
    let mut charges = Vec::new();
    for rising in [true, false] {
        let output = runner.run(&charge_deck(&cell, arc, rising, slew, load, &th)?)?;
        let plot = output.plots.first().ok_or_else(|| anyhow!("the charge run wrote no plot"))?;
        charges.push(integrate(&plot.vector("time")?, &plot.vector("i(vmeter)")?)?);
    }
    // the ammeter current flows into the pin while it charges
    let simulated = (charges[0] / cell.vdd(), -charges[1] / cell.vdd());
    if !(simulated.0 > 0.0 && simulated.1 > 0.0) {
        bail!("pin charge has the wrong sign: {charges:?} C");
    }
    Ok(PinCapCheck { written, simulated })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn agreement_just_past_the_limit() {
        assert!(agrees(1.0049, 1.0));
        assert!(!agrees(1.0051, 1.0));
        assert!(agrees(0.9951, 1.0));
        assert!(!agrees(0.9949, 1.0));
        assert!(!agrees(2.0, 1.0));
    }

    #[test]
    fn trapezoid_matches_hand_sum() {
        // a triangle of height 2 over 4 s, then flat
        let time = [0.0, 1.0, 2.0, 4.0, 5.0];
        let value = [0.0, 1.0, 2.0, 0.0, 0.0];
        assert!((integrate(&time, &value).unwrap() - 4.0).abs() < 1e-12);
        assert!(integrate(&[0.0], &[1.0]).is_err());
        assert!(integrate(&[0.0, 1.0], &[1.0]).is_err());
        assert!(integrate(&[1.0, 0.0], &[1.0, 1.0]).is_err());
    }

    #[test]
    fn pin_caps_read_back() {
        let text = "library (l) {\n  cell (c) {\n    pin (A) {\n      direction : input;\n      rise_capacitance : 0.0021;\n      fall_capacitance : 0.0019;\n    }\n  }\n}\n";
        assert_eq!(liberty_pin_caps(text, "c", "A").unwrap(), (0.0021, 0.0019));
        assert!(liberty_pin_caps(text, "c", "B").is_err());
        assert!(liberty_pin_caps(text, "d", "A").is_err());
        assert!(liberty_pin_caps(&text.replace("0.0019", "x19"), "c", "A").is_err());
        assert!(liberty_pin_caps(&text.replace("      fall_capacitance : 0.0019;\n", ""), "c", "A").is_err());
        assert!(liberty_pin_caps(&text[..40], "c", "A").is_err());
    }
}
