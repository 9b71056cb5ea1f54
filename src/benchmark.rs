use crate::cell::logic;
use crate::cell::nominal::arc_runs;
use crate::cell::{Cell, bench};
use crate::flow;
use crate::kit::{Kit, Load};
use crate::spice::runner::{Cost, Runner};
use anyhow::{Context, Result, anyhow};
use std::path::Path;

/// Cost of one deck that repeats a single arc point `runs` times.
#[derive(Debug, Clone, Copy)]
pub struct Repeat {
    pub runs: usize,
    pub cost: Cost,
}

/// Growth of the cost of a run with the length of its deck: the marginal CPU time of a run in
/// the longest deck over that in the middle one. Kept plots would make it grow well past 1.
pub fn growth(repeats: &[Repeat]) -> Result<f64> {
    let [one, middle, long] = repeats else { return Err(anyhow!("growth needs three decks, not {}", repeats.len())) };
    if !(one.runs < middle.runs && middle.runs < long.runs) {
        return Err(anyhow!("deck lengths {}, {} and {} do not increase", one.runs, middle.runs, long.runs));
    }
    let marginal = |a: &Repeat, b: &Repeat| (b.cost.cpu_seconds - a.cost.cpu_seconds) / (b.runs - a.runs) as f64;
    let early = marginal(one, middle);
    if early <= 0.0 {
        return Err(anyhow!("the middle deck cost no more than the one-run deck"));
    }
    Ok(marginal(middle, long) / early)
}

/// Repeats the first arc of a cell at one point of its kit grid in decks of the given lengths,
/// each run afresh in a folder of its own.
pub fn repeat(kit: &Kit, cell_name: &str, lengths: &[usize], build: &Path) -> Result<Vec<Repeat>> {
    let corner = kit.corner(None)?.clone();
    let header = flow::kit_header(&corner, cell_name)?;
    let th = flow::thresholds(&header);
    let unit = flow::scales(&header)?;
    let slews = header.template.slew_axis();
    let loads = header.template.load_axis();
    let point = (slews[slews.len() / 2] * unit.time, loads[loads.len() / 2] * unit.capacitance);

    let folder = build.join("benchmark");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("removing {}", folder.display()))?;
    }
    let runner = Runner::new(&folder, 1)?;
    let cell = Cell::prepare(kit, &corner, cell_name, Load::Nominal)?;
    let arcs = logic::truth_table(&cell, &runner)?.arcs();
    let arc = arcs.first().ok_or_else(|| anyhow!("{cell_name} has no arc"))?;
    let one = arc_runs(&cell, arc, 0, &[point], &th);
    let mut repeats = Vec::new();
    for &length in lengths {
        let runs: Vec<_> = one.iter().take(1).cycle().take(length).cloned().collect();
        let title = format!("benchmark {cell_name} {} to {}, {length} runs of one point", arc.input, arc.output);
        let deck = bench::bench_deck(&cell, &format!("benchmark-{length}"), &title, &runs, &th)?;
        let before = runner.costs().len();
        runner.run(&deck)?;
        let cost = *runner.costs().get(before).ok_or_else(|| anyhow!("the {length}-run deck was not simulated"))?;
        repeats.push(Repeat { runs: length, cost });
    }
    Ok(repeats)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn deck(runs: usize, cpu_seconds: f64) -> Repeat {
        Repeat { runs, cost: Cost { transients: runs, cpu_seconds, floor_seconds: 0.0, peak_megabytes: 0.0 } }
    }

    #[test]
    fn growth_of_a_steady_and_a_growing_deck() {
        // 0.3 s to load, 0.05 s a run
        assert!((growth(&[deck(1, 0.35), deck(10, 0.8), deck(100, 5.3)]).unwrap() - 1.0).abs() < 1e-9);
        // each run dearer than the last by 1 ms
        let growing = growth(&[deck(1, 0.35), deck(10, 0.845), deck(100, 10.25)]).unwrap();
        assert!(growing > 1.5, "{growing}");
        assert!(growth(&[deck(1, 0.35), deck(10, 0.8)]).is_err());
        assert!(growth(&[deck(10, 0.35), deck(1, 0.8), deck(100, 5.3)]).is_err());
        assert!(growth(&[deck(1, 0.8), deck(10, 0.8), deck(100, 5.3)]).is_err());
    }
}
