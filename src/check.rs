use crate::cell::Cell;
use crate::cell::arcs::{SideState, TruthTable};
use crate::cell::bench::max_step;
use crate::cell::logic;
use crate::cell::nominal::Thresholds;
use crate::flow;
use crate::kit::{Kit, Load};
use crate::liberty::reader::parse_liberty;
use crate::spice::control;
use crate::spice::deck::{self, Deck, num};
use crate::spice::runner::Runner;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::Path;

/// Written pin capacitance against a second simulation: 0.5%, tight enough to catch a factor
/// of 2 and a value taken from a side state other than the largest where states differ by 1%.
pub const PINCAP_AGREEMENT: f64 = 0.005;

// The second simulation reads its charge at the end of a fixed window, long past the time any
// of the cells settles, and takes the leakage of each state from the same run's first and last
// points.
const CHECK_WINDOW: f64 = 50e-3;
const CHECK_MAX_STEP: f64 = 1e-4;
const INTEGRATOR: f64 = 1e-12;

/// rise_capacitance, fall_capacitance and capacitance of a pin, read back from a written Liberty file.
pub fn liberty_pin_caps(text: &str, cell: &str, pin: &str) -> Result<(f64, f64, f64)> {
    let library = parse_liberty(text)?;
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("the library has no cell {cell}"))?;
    let pin_group = group.group("pin", pin).ok_or_else(|| anyhow!("{cell} has no pin {pin}"))?;
    let value = |key: &str| -> Result<f64> {
        let text = pin_group.simple(key).ok_or_else(|| anyhow!("{cell} pin {pin} has no {key}"))?;
        text.parse::<f64>().map_err(|_| anyhow!("{cell} pin {pin} {key} '{text}' is not a number"))
    };
    Ok((value("rise_capacitance")?, value("fall_capacitance")?, value("capacitance")?))
}

pub fn agrees(written: f64, simulated: f64) -> bool {
    ((written - simulated) / simulated).abs() <= PINCAP_AGREEMENT
}

/// One edge into the pin through an ammeter; the charge is read from the rawfile, not by .measure.
pub fn charge_deck(cell: &Cell, pin: &str, state: &SideState, rising: bool, slew: f64, load: f64, th: &Thresholds) -> Result<Deck> {
    let vdd = cell.vdd();
    let mut sources = String::new();
    let mut nets: BTreeMap<&str, String> = BTreeMap::new();
    for (side, level) in &state.levels {
        let net = format!("side_{}", side.to_ascii_lowercase());
        sources.push_str(&format!("vside_{} {net} 0 {}\n", side.to_ascii_lowercase(), num(if *level { vdd } else { 0.0 })));
        nets.insert(side.as_str(), net);
    }
    let ramp = th.ramp(slew, rising);
    let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let start = 50e-12;
    sources.push_str(&format!("vramp in_ramp 0 pwl(0 {} {} {} {} {})\n", num(from), num(start), num(from), num(start + ramp), num(to)));
    nets.insert(pin, "in_pin".into());
    let mut instances = String::new();
    for output in &cell.outputs {
        let net = format!("out_{}", output.to_ascii_lowercase());
        instances.push_str(&format!("cload_{0} {net} 0 {1}\n", output.to_ascii_lowercase(), num(load)));
        nets.insert(output.as_str(), net);
    }
    instances.push_str(&cell.instance("dut", &nets)?);
    let step = max_step(ramp);
    let mut values = cell.common();
    values.insert("input", pin.to_string());
    values.insert("edge", if rising { "rise".into() } else { "fall".into() });
    values.insert("state", state.label());
    values.insert("options", crate::cell::OPTIONS.to_string());
    values.insert("sources", sources);
    values.insert("instances", instances);
    values.insert("step", num(step));
    values.insert("stop", num(CHECK_WINDOW));
    values.insert("max_step", num(CHECK_MAX_STEP));
    values.insert("cpu_start", control::CPU_START.to_string());
    values.insert("cpu_end", control::CPU_END.to_string());
    let label = format!("charge-{}-{pin}-{}-{}", cell.name(), state.label(), if rising { "rise" } else { "fall" });
    let mut deck = Deck::plain(label, deck::fill(deck::CHARGE, &values)?, cell.spiceinit.clone(), 1);
    deck.raw = Some("charge.raw".into());
    deck.usage = true;
    deck.allowed = cell.kit.allowed_model_issues.clone();
    Ok(deck)
}

/// Charge between the steady states of a run, from the integrator at the end of the window less
/// the DC current of the start state until the middle of the ramp and of the end state after it.
pub fn window_charge(time: &[f64], integrated: &[f64], current: &[f64], middle: f64) -> Result<f64> {
    let count = time.len();
    if count < 2 || integrated.len() != count || current.len() != count {
        bail!("a charge run of {count} times, {} charges and {} currents", integrated.len(), current.len());
    }
    let end = time[count - 1];
    if !(end > middle && time.windows(2).all(|pair| pair[1] >= pair[0])) {
        bail!("charge run times are out of order or end before the ramp");
    }
    Ok(integrated[count - 1] - current[0] * middle - current[count - 1] * (end - middle))
}

/// Rise and fall capacitance of one side state from its two ammeter runs.
fn state_capacitance(
    runner: &Runner,
    cell: &Cell,
    pin: &str,
    state: &SideState,
    slew: f64,
    load: f64,
    th: &Thresholds,
) -> Result<(f64, f64)> {
    let mut charges = Vec::new();
    for rising in [true, false] {
        let output = runner.run(&charge_deck(cell, pin, state, rising, slew, load, th)?)?;
        let plot = output.plots.first().ok_or_else(|| anyhow!("the charge run wrote no plot"))?;
        let integrated: Vec<f64> = plot.vector("v(charge)")?.iter().map(|v| v * INTEGRATOR).collect();
        let middle = 50e-12 + 0.5 * th.ramp(slew, rising);
        charges.push(window_charge(&plot.vector("time")?, &integrated, &plot.vector("i(vmeter)")?, middle)?);
    }
    // the ammeter current flows into the pin while it charges
    let (rise, fall) = (charges[0] / cell.vdd(), -charges[1] / cell.vdd());
    if !(rise > 0.0 && fall > 0.0) {
        bail!("pin charge has the wrong sign: {charges:?} C");
    }
    Ok((rise, fall))
}

/// Levels of the other inputs under which some output changes when the pin toggles, in row
/// order, found from the truth table apart from the arcs.
pub fn following_states(table: &TruthTable, pin: &str) -> Result<Vec<SideState>> {
    let count = table.inputs.len();
    if u32::try_from(count).ok().and_then(|count| 1usize.checked_shl(count)) != Some(table.rows.len()) {
        bail!("the truth table has {} rows for {count} inputs", table.rows.len());
    }
    if let Some(row) = table.rows.iter().position(|row| row.len() != table.outputs.len()) {
        bail!("truth table row {row} has {} levels for {} outputs", table.rows[row].len(), table.outputs.len());
    }
    let mut names = table.inputs.clone();
    names.sort();
    names.dedup();
    if names.len() != count {
        bail!("the truth table names an input twice: {}", table.inputs.join(" "));
    }
    let bit = table.inputs.iter().position(|input| input == pin).ok_or_else(|| anyhow!("{pin} is not an input of the truth table"))?;

    let mut states = Vec::new();
    for vector in (0..table.rows.len()).filter(|vector| vector & (1 << bit) == 0) {
        let (low, high) = (&table.rows[vector], &table.rows[vector | (1 << bit)]);
        let Some(output) = (0..low.len()).find(|&output| low[output] != high[output]) else {
            continue;
        };
        let levels = table
            .inputs
            .iter()
            .enumerate()
            .filter(|&(position, _)| position != bit)
            .map(|(position, input)| (input.clone(), vector & (1 << position) != 0))
            .collect();
        states.push(SideState { levels, inverting: low[output] });
    }
    if states.is_empty() {
        bail!("no output follows {pin} at any level of the other inputs");
    }
    Ok(states)
}

/// Largest rise, largest fall and largest mean over the states, found apart from the product's own pick.
pub fn greatest(states: &[(f64, f64)]) -> Result<(f64, f64, f64)> {
    if states.is_empty() {
        bail!("no side state was simulated");
    }
    let mut result = (f64::NEG_INFINITY, f64::NEG_INFINITY, f64::NEG_INFINITY);
    for (rise, fall) in states {
        result.0 = result.0.max(*rise);
        result.1 = result.1.max(*fall);
        result.2 = result.2.max(0.5 * (rise + fall));
    }
    Ok(result)
}

#[derive(Debug, Clone)]
pub struct PinCapCheck {
    pub written: (f64, f64, f64),   // farads: rise, fall and capacitance
    pub simulated: (f64, f64, f64), // largest over the side states
    pub states: Vec<(String, f64, f64)>,
}

impl PinCapCheck {
    pub fn passes(&self) -> bool {
        agrees(self.written.0, self.simulated.0) && agrees(self.written.1, self.simulated.1) && agrees(self.written.2, self.simulated.2)
    }
}

pub fn pincap(kit: &Kit, corner_name: Option<&str>, cell_name: &str, pin: &str, liberty: &Path, runner: &Runner) -> Result<PinCapCheck> {
    let corner = kit.corner(corner_name)?;
    let text = std::fs::read_to_string(liberty).with_context(|| format!("reading {}", liberty.display()))?;
    let header = flow::kit_header(corner, cell_name)?;
    let unit = flow::scales(&header)?;
    let (rise, fall, capacitance) = liberty_pin_caps(&text, cell_name, pin)?;
    let written = (rise * unit.capacitance, fall * unit.capacitance, capacitance * unit.capacitance);

    let cell = Cell::prepare(kit, corner, cell_name, Load::Nominal)?;
    let table = logic::truth_table(&cell, runner)?;
    let states = following_states(&table, pin).with_context(|| format!("{cell_name} pin {pin}"))?;
    let (slew, load) = flow::pincap_point(&header, &unit);
    let th = flow::thresholds(&header);
    let mut measured = Vec::new();
    for state in &states {
        measured.push(state_capacitance(runner, &cell, pin, state, slew, load, &th)?);
    }
    let simulated = greatest(&measured)?;
    let states = states.iter().zip(&measured).map(|(s, (r, f))| (s.label(), *r, *f)).collect();
    Ok(PinCapCheck { written, simulated, states })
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
    fn window_charge_takes_off_both_leakages() {
        // 2 fC of gate charge, 10 pA before the middle of a 100 ps ramp at 100 ps, 30 pA after it
        let time = [0.0, 1e-10, 1e-3];
        let integrated = [0.0, 2e-15 + 1e-21, 2e-15 + 1e-21 + 30e-12 * (1e-3 - 1e-10)];
        let current = [10e-12, 5e-6, 30e-12];
        let charge = window_charge(&time, &integrated, &current, 1e-10).unwrap();
        assert!((charge - 2e-15).abs() < 1e-24, "{charge:e}");
        assert!(window_charge(&time[..1], &integrated[..1], &current[..1], 1e-10).is_err());
        assert!(window_charge(&time, &integrated[..2], &current, 1e-10).is_err());
        assert!(window_charge(&[0.0, 2e-10, 1e-10], &integrated, &current, 1e-10).is_err());
        assert!(window_charge(&[0.0, 1e-11, 5e-11], &integrated, &current, 1e-10).is_err());
    }

    // Input i is bit i of the row number, and each row holds one level per output.
    fn table(inputs: &[&str], outputs: &[&str], rows: &[&str]) -> TruthTable {
        TruthTable {
            inputs: inputs.iter().map(|name| name.to_string()).collect(),
            outputs: outputs.iter().map(|name| name.to_string()).collect(),
            rows: rows.iter().map(|row| row.chars().map(|level| level == '1').collect()).collect(),
        }
    }

    fn states(table: &TruthTable, pin: &str) -> Vec<(String, bool)> {
        following_states(table, pin).unwrap().iter().map(|state| (state.label(), state.inverting)).collect()
    }

    #[test]
    fn nand2_has_one_state_per_pin() {
        let nand2 = table(&["A", "B"], &["Y"], &["1", "1", "1", "0"]);
        assert_eq!(states(&nand2, "A"), [("B=1".to_string(), true)]);
        assert_eq!(states(&nand2, "B"), [("A=1".to_string(), true)]);
    }

    #[test]
    fn mux2_select_follows_where_the_data_differ() {
        let mux2 = table(&["A0", "A1", "S"], &["X"], &["0", "1", "0", "1", "0", "0", "1", "1"]);
        assert_eq!(states(&mux2, "S"), [("A0=1 A1=0".to_string(), true), ("A0=0 A1=1".to_string(), false)]);
        assert_eq!(states(&mux2, "A0"), [("A1=0 S=0".to_string(), false), ("A1=1 S=0".to_string(), false)]);
        assert_eq!(states(&mux2, "A1"), [("A0=0 S=1".to_string(), false), ("A0=1 S=1".to_string(), false)]);
    }

    #[test]
    fn xor2_follows_both_ways() {
        let xor2 = table(&["A", "B"], &["X"], &["0", "1", "1", "0"]);
        assert_eq!(states(&xor2, "A"), [("B=0".to_string(), false), ("B=1".to_string(), true)]);
        assert_eq!(states(&xor2, "B"), [("A=0".to_string(), false), ("A=1".to_string(), true)]);
    }

    #[test]
    fn any_output_may_follow() {
        // X = A&B follows A only at B=1 and Z = A|B only at B=0
        let two = table(&["A", "B"], &["X", "Z"], &["00", "01", "01", "11"]);
        assert_eq!(states(&two, "A"), [("B=0".to_string(), false), ("B=1".to_string(), false)]);
    }

    #[test]
    fn pin_no_output_follows_is_an_error() {
        let buffer = table(&["A", "B"], &["X"], &["0", "1", "0", "1"]);
        assert_eq!(states(&buffer, "A"), [("B=0".to_string(), false), ("B=1".to_string(), false)]);
        let message = following_states(&buffer, "B").unwrap_err().to_string();
        assert!(message.contains("no output follows B"), "{message}");
        let constant = table(&["A"], &["X"], &["1", "1"]);
        assert!(following_states(&constant, "A").is_err());
    }

    #[test]
    fn garbled_or_empty_table_is_an_error() {
        let nand2 = table(&["A", "B"], &["Y"], &["1", "1", "1", "0"]);
        assert!(following_states(&nand2, "C").is_err());
        assert!(following_states(&table(&["A", "B"], &["Y"], &["1", "1", "1"]), "A").is_err());
        assert!(following_states(&table(&["A", "B"], &["Y"], &["1", "1", "1", "0", "1"]), "A").is_err());
        assert!(following_states(&table(&["A", "B"], &["Y"], &["1", "1", "10", "0"]), "A").is_err());
        assert!(following_states(&table(&["A", "B"], &["Y"], &["1", "", "1", "0"]), "A").is_err());
        assert!(following_states(&table(&["A", "A"], &["Y"], &["1", "1", "1", "0"]), "A").is_err());
        assert!(following_states(&table(&["A", "B"], &[], &["", "", "", ""]), "A").is_err());
        assert!(following_states(&table(&["A", "B"], &["Y"], &[]), "A").is_err());
        assert!(following_states(&table(&[], &["Y"], &["1"]), "A").is_err());
        assert!(following_states(&table(&[], &[], &[]), "A").is_err());
        let many: Vec<String> = (0..64).map(|k| format!("A{k}")).collect();
        let names: Vec<&str> = many.iter().map(|name| name.as_str()).collect();
        assert!(following_states(&table(&names, &["Y"], &["0"]), "A0").is_err());
    }

    #[test]
    fn greatest_in_both_orders() {
        let states = [(5.5, 5.75), (6.0, 6.0), (5.75, 6.5)];
        assert_eq!(greatest(&states).unwrap(), (6.0, 6.5, 6.125));
        let reversed = [(5.75, 6.5), (6.0, 6.0), (5.5, 5.75)];
        assert_eq!(greatest(&reversed).unwrap(), (6.0, 6.5, 6.125));
        assert!(greatest(&[]).is_err());
    }

    #[test]
    fn pin_caps_read_back() {
        let text = "library (l) {\n  cell (c) {\n    pin (A) {\n      direction : input;\n      capacitance : 0.002;\n      rise_capacitance : 0.0021;\n      fall_capacitance : 0.0019;\n    }\n  }\n}\n";
        assert_eq!(liberty_pin_caps(text, "c", "A").unwrap(), (0.0021, 0.0019, 0.002));
        assert!(liberty_pin_caps(text, "c", "B").is_err());
        assert!(liberty_pin_caps(text, "d", "A").is_err());
        assert!(liberty_pin_caps(&text.replace("0.0019", "x19"), "c", "A").is_err());
        assert!(liberty_pin_caps(&text.replace("      fall_capacitance : 0.0019;\n", ""), "c", "A").is_err());
        assert!(liberty_pin_caps(&text[..40], "c", "A").is_err());
    }
}
