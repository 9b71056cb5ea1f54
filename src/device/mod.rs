pub mod die;
pub mod plan;

use crate::flow::{Meter, StageReport};
use crate::kit::{Corner, Kit, Load};
use crate::spice::deck;
use crate::spice::runner::Runner;
use anyhow::{Result, ensure};
use die::Die;
use plan::Size;
use std::path::{Path, PathBuf};

pub const LEAST_DIES: u32 = 50;
pub const MOST_DIES: u32 = 200;

/// Mismatch dies that a statistics run may ask for.
pub fn check_dies(count: u32) -> Result<()> {
    ensure!((LEAST_DIES..=MOST_DIES).contains(&count), "{count} mismatch dies asked for, the range is {LEAST_DIES} to {MOST_DIES}");
    Ok(())
}

/// Simulates the given dies of one kit and corner. Die 0 loads the nominal section and
/// every other die the mismatch section with a seed of its own.
pub fn run_dies(kit: &Kit, corner: &Corner, plan: &[Size], dies: &[u32], runner: &Runner) -> Result<Vec<Die>> {
    let nominal = deck::model_block(kit, corner, Load::Nominal)?;
    let mismatch = if dies.iter().any(|&die| die > 0) { Some(deck::model_block(kit, corner, Load::Mismatch)?) } else { None };
    let decks = dies
        .iter()
        .map(|&die| {
            let models = if die == 0 { &nominal } else { mismatch.as_ref().unwrap() };
            die::die_deck(kit, corner, plan, die, models)
        })
        .collect::<Result<Vec<_>>>()?;
    let outputs = runner.run_all_ok(&decks)?;
    dies.iter().zip(&outputs).map(|(&die, output)| Die::from_output(output, plan, die, die::seed(kit, die), corner.vdd)).collect()
}

pub fn folder(build: &Path, kit: &Kit, corner: &Corner) -> PathBuf {
    build.join("devices").join(&kit.name).join(&corner.name)
}

/// The nominal die and mismatch dies 1 to `count` (none with `count` 0), written as CSV.
pub fn sweep(kit: &Kit, corner: &Corner, count: u32, runner: &Runner, build: &Path, reports: &mut Vec<StageReport>) -> Result<Vec<Die>> {
    let plan = plan::size_plan(kit)?;
    let dies: Vec<u32> = (0..=count).collect();
    let meter = Meter::start(runner)?;
    let swept = run_dies(kit, corner, &plan, &dies, runner)?;
    let report = meter.stop(&format!("devices {} {}", kit.name, corner.name))?;

    let out = folder(build, kit, corner);
    std::fs::create_dir_all(&out)?;
    for die in &swept {
        die.write_csv(&plan, &out.join(format!("die-{:04}.csv", die.index)))?;
    }
    let per_die = if report.decks > 0 { format!("{:.3}", report.cpu_seconds / report.decks as f64) } else { "-".into() };
    println!(
        "devices {} {}: {} devices per die, {} dies ({} simulated, {} cached), {per_die} CPU s per simulated die, curves in {}",
        kit.name,
        corner.name,
        die::placements(&plan).len(),
        swept.len(),
        report.decks,
        report.cached,
        out.display()
    );
    reports.push(report);
    Ok(swept)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn die_count_just_past_each_limit() {
        assert!(check_dies(49).is_err());
        check_dies(50).unwrap();
        check_dies(200).unwrap();
        assert!(check_dies(201).unwrap_err().to_string().contains("range is 50 to 200"));
    }
}
