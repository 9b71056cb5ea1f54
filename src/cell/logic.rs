use super::Cell;
use super::arcs::TruthTable;
use crate::spice::control;
use crate::spice::deck::{self, Deck};
use crate::spice::runner::Runner;
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

/// Output node of the copy at a vector.
fn output_net(vector: usize, output: &str) -> String {
    format!("o{vector}_{}", output.to_ascii_lowercase())
}

pub fn truth_deck(cell: &Cell) -> Result<Deck> {
    let vdd = cell.vdd();
    let mut sources = String::from("vlevel_1 level_1 0 ");
    sources.push_str(&deck::num(vdd));
    sources.push_str("\nvlevel_0 level_0 0 0\n");
    let mut instances = sources;
    let mut vectors = Vec::new();
    for vector in 0..1usize << cell.inputs.len() {
        let mut nets: BTreeMap<&str, String> = BTreeMap::new();
        for (i, input) in cell.inputs.iter().enumerate() {
            nets.insert(input, format!("level_{}", (vector >> i) & 1));
        }
        for output in &cell.outputs {
            let net = output_net(vector, output);
            vectors.push(format!("v({net})"));
            nets.insert(output, net);
        }
        instances.push_str(&cell.instance(&format!("v{vector}"), &nets)?);
    }
    let mut values = cell.common();
    values.insert("corner", cell.corner.name.clone());
    values.insert("options", super::OPTIONS.to_string());
    values.insert("instances", instances);
    values.insert("vectors", vectors.join(" "));
    values.insert("cpu_start", control::CPU_START.to_string());
    values.insert("cpu_end", control::CPU_END.to_string());
    let mut deck = Deck::plain(format!("truth-{}", cell.name()), deck::fill(deck::TRUTH, &values)?, cell.spiceinit.clone(), 0);
    deck.raw = Some("truth.raw".into());
    deck.usage = true;
    deck.allowed = cell.kit.allowed_model_issues.clone();
    Ok(deck)
}

/// Logic level of a settled output; anything between 10% and 90% of the supply is an error.
pub fn level(volts: f64, vdd: f64, what: &str) -> Result<bool> {
    if volts >= 0.9 * vdd {
        Ok(true)
    } else if volts <= 0.1 * vdd {
        Ok(false)
    } else {
        bail!("{what} settles at {volts:.4} V, between the logic levels")
    }
}

pub fn truth_table(cell: &Cell, runner: &Runner) -> Result<TruthTable> {
    let output = runner.run(&truth_deck(cell)?)?;
    let plot = output.plots.first().ok_or_else(|| anyhow!("the truth table run of {} wrote no plot", cell.name()))?;
    let mut rows = Vec::new();
    for vector in 0..1usize << cell.inputs.len() {
        let mut row = Vec::new();
        for name in &cell.outputs {
            let net = output_net(vector, name);
            let values = plot.vector(&format!("v({net})"))?;
            let volts = *values.first().ok_or_else(|| anyhow!("v({net}) is empty"))?;
            row.push(level(volts, cell.vdd(), &format!("{} {name} at vector {vector}", cell.name()))?);
        }
        rows.push(row);
    }
    TruthTable::new(cell.inputs.clone(), cell.outputs.clone(), rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn levels_just_past_each_limit() {
        assert!(level(1.6201, 1.8, "y").unwrap());
        assert!(level(1.6199, 1.8, "y").is_err());
        assert!(!level(0.1799, 1.8, "y").unwrap());
        assert!(level(0.1801, 1.8, "y").is_err());
    }
}
