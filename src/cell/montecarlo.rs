use super::Cell;
use super::arcs::Arc;
use super::bench::{BenchRun, Probe, bench_deck};
use super::nominal::{Thresholds, arc_runs};
use crate::kit::{Kit, Load};
use crate::spice::deck::num;
use crate::spice::runner::Runner;
use anyhow::{Result, anyhow, bail, ensure};

/// Sample k takes the seed base plus SEED_OFFSET plus k. Device dies take the seed base plus their
/// die number, so the two sets share no seed.
pub const SEED_OFFSET: u64 = 1000;
const _: () = assert!(SEED_OFFSET > crate::device::MOST_DIES as u64);

/// Largest seed that ngspice 45 reads. It skips `.option seed=2147483648` with a warning, and
/// reads 4294967297 as 1 without one, so a larger seed would repeat an earlier sample.
pub const SEED_LIMIT: u64 = i32::MAX as u64;

pub fn sample_seed(kit: &Kit, sample: u32) -> Result<u64> {
    kit.seed_base
        .checked_add(SEED_OFFSET + sample as u64)
        .filter(|seed| *seed <= SEED_LIMIT)
        .ok_or_else(|| anyhow!("sample {sample} of kit {} needs a seed past {SEED_LIMIT}, which ngspice does not read", kit.name))
}

/// Delay and output transition of every sample at one side state and input edge, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeSamples {
    pub state: usize,
    pub input_rises: bool,
    pub output_rises: bool,
    pub delay: Vec<f64>, // in sample order
    pub transition: Vec<f64>,
}

impl EdgeSamples {
    pub fn delay_spread(&self) -> Result<Spread> {
        spread(&self.delay)
    }

    pub fn transition_spread(&self) -> Result<Spread> {
        spread(&self.transition)
    }
}

/// Direct Monte Carlo samples of one arc at one point.
#[derive(Debug, Clone, PartialEq)]
pub struct Samples {
    pub slew: f64, // seconds
    pub load: f64, // farads
    pub seeds: Vec<u64>,
    pub edges: Vec<EdgeSamples>, // side states in arc order, rising input first
    pub simulated: usize,        // decks run by ngspice
    pub cached: usize,           // decks taken from the cache
}

impl Samples {
    pub fn edge(&self, state: usize, input_rises: bool) -> Option<&EdgeSamples> {
        self.edges.iter().find(|e| e.state == state && e.input_rises == input_rises)
    }
}

/// Sample mean and standard deviation (N - 1), with the standard error of the deviation.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub count: usize,
    pub mean: f64,
    pub sigma: f64,
    pub sigma_error: f64, // sigma / sqrt(2 (N - 1))
}

pub fn spread(values: &[f64]) -> Result<Spread> {
    let count = values.len();
    ensure!(count >= 2, "a spread needs at least 2 samples, not {count}");
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        bail!("sample value {bad} is not a number");
    }
    let mean = values.iter().sum::<f64>() / count as f64;
    let squares: f64 = values.iter().map(|v| (v - mean) * (v - mean)).sum();
    let degrees = (count - 1) as f64;
    let sigma = (squares / degrees).sqrt();
    Ok(Spread { count, mean, sigma, sigma_error: sigma / (2.0 * degrees).sqrt() })
}

/// Delay and transition of every side state and input edge of an arc at one (slew, load) point,
/// from `samples` decks of a cell prepared with the mismatch models, one deck and seed per sample.
/// A failed run fails the whole call.
pub fn direct_samples(cell: &Cell, arc: &Arc, point: (f64, f64), th: &Thresholds, samples: u32, runner: &Runner) -> Result<Samples> {
    let (slew, load) = point;
    ensure!(samples >= 2, "direct Monte Carlo of {} needs at least 2 samples, not {samples}", cell.name());
    ensure!(slew.is_finite() && slew > 0.0 && load.is_finite() && load >= 0.0, "point ({slew:e} s, {load:e} F) is not a slew and load");
    ensure!(!arc.states.is_empty(), "{} to {} of {} has no side state", arc.input, arc.output, cell.name());
    let mismatch = cell.kit.model_lines(&cell.corner, Load::Mismatch)?.join("\n");
    ensure!(cell.models.contains(&mismatch), "{} was not prepared with the mismatch models of {}", cell.name(), cell.kit.name);

    // EVERY SIDE STATE AND EDGE IN ONE DECK
    let mut runs: Vec<BenchRun> = Vec::new();
    let mut edges = Vec::new();
    for state in 0..arc.states.len() {
        for run in arc_runs(cell, arc, state, &[point], th) {
            let Probe::Arc { output_rises, .. } = run.probe else { bail!("arc run of {} measures no arc", cell.name()) };
            let capacity = samples as usize;
            edges.push(EdgeSamples {
                state,
                input_rises: run.ramp.rising,
                output_rises,
                delay: Vec::with_capacity(capacity),
                transition: Vec::with_capacity(capacity),
            });
            runs.push(run);
        }
    }

    // ONE DECK PER SAMPLE
    let mut seeded = cell.clone();
    let mut seeds = Vec::new();
    let mut decks = Vec::new();
    for sample in 0..samples {
        let seed = sample_seed(&cell.kit, sample)?;
        seeded.kit.seed_base = seed;
        let label = format!("mc-{}-{}-n{sample}", cell.name(), arc.name());
        let title = format!(
            "monte carlo {} {} to {}, {} side states at slew {} s load {} F, sample {sample} seed {seed}",
            cell.name(),
            arc.input,
            arc.output,
            arc.states.len(),
            num(slew),
            num(load)
        );
        decks.push(bench_deck(&seeded, &label, &title, &runs, th)?);
        seeds.push(seed);
    }
    let outputs = runner.run_all_fetched(&decks, &|| ())?;

    // DELAY AND TRANSITION OF EACH RUN
    let mut simulated = 0;
    let mut cached = 0;
    for (sample, ran) in outputs.iter().enumerate() {
        let got = &ran.output.runs;
        ensure!(got.len() == runs.len(), "sample {sample} of {} gave {} runs where {} were due", cell.name(), got.len(), runs.len());
        for (edge, measures) in edges.iter_mut().zip(got) {
            let value = |name: &str| {
                let value = measures.get(name).copied().ok_or_else(|| anyhow!("sample {sample} of {} has no {name}", cell.name()))?;
                ensure!(value.is_finite(), "sample {sample} of {} measured {name} as {value}", cell.name());
                Ok(value)
            };
            edge.delay.push(value("delay")?);
            edge.transition.push(value("slew")? / th.slew_derate);
        }
        if ran.cached {
            cached += 1;
        } else {
            simulated += 1;
        }
    }
    Ok(Samples { slew, load, seeds, edges, simulated, cached })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_with_base(seed_base: u64) -> Kit {
        let mut kit = Kit::load("sg13g2").unwrap();
        kit.seed_base = seed_base;
        kit
    }

    #[test]
    fn seeds_stay_clear_of_the_dies() {
        let kit = kit_with_base(1_300_000);
        assert_eq!(sample_seed(&kit, 0).unwrap(), 1_301_000);
        assert_eq!(sample_seed(&kit, 999).unwrap(), 1_301_999);
    }

    #[test]
    fn seed_just_past_the_limit_fails() {
        let kit = kit_with_base(SEED_LIMIT - SEED_OFFSET - 5);
        assert_eq!(sample_seed(&kit, 5).unwrap(), SEED_LIMIT);
        assert!(sample_seed(&kit, 6).unwrap_err().to_string().contains("past 2147483647"));
        assert!(sample_seed(&kit_with_base(u64::MAX - 10), 0).is_err());
    }
}
