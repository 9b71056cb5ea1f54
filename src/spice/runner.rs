use crate::spice::cache::{Cache, Output};
use crate::spice::deck::Deck;
use crate::spice::measure;
use crate::spice::raw;
use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::time::Instant;

#[derive(Debug, Clone, Copy, Default)]
pub struct Stats {
    pub runs: usize,
    pub cached: usize,
    pub failed: usize,
    pub wall_seconds: f64,
}

pub struct Runner {
    pub runs: PathBuf,
    pub cache: Cache,
    pool: rayon::ThreadPool,
    stats: Mutex<Stats>,
}

impl Runner {
    pub fn new(build: &Path, jobs: usize) -> Result<Runner> {
        let runs = build.join("runs");
        std::fs::create_dir_all(&runs).with_context(|| format!("creating {}", runs.display()))?;
        let cache = Cache::new(Cache::default_dir(build))?;
        let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build()?;
        Ok(Runner { runs, cache, pool, stats: Mutex::new(Stats::default()) })
    }

    pub fn stats(&self) -> Stats {
        *self.stats.lock().unwrap()
    }

    pub fn run_all(&self, decks: &[Deck]) -> Vec<Result<Output>> {
        self.pool.install(|| decks.par_iter().map(|deck| self.run(deck)).collect())
    }

    /// Runs every deck and fails with every failed run listed.
    pub fn run_all_ok(&self, decks: &[Deck]) -> Result<Vec<Output>> {
        let results = self.run_all(decks);
        let failures: Vec<String> = results.iter().filter_map(|r| r.as_ref().err()).map(|e| format!("{e:#}")).collect();
        if !failures.is_empty() {
            bail!("{} of {} runs failed:\n{}", failures.len(), decks.len(), failures.join("\n"));
        }
        Ok(results.into_iter().map(|r| r.unwrap()).collect())
    }

    pub fn run(&self, deck: &Deck) -> Result<Output> {
        let key = deck.key();
        if let Some(output) = self.cache.get(&key)? {
            self.stats.lock().unwrap().cached += 1;
            return Ok(output);
        }
        let result = self.simulate(deck, &key);
        let mut stats = self.stats.lock().unwrap();
        match &result {
            Ok((_, seconds)) => {
                stats.runs += 1;
                stats.wall_seconds += seconds;
            }
            Err(_) => stats.failed += 1,
        }
        drop(stats);
        let (output, _) = result?;
        self.cache.put(&key, &output)?;
        Ok(output)
    }

    fn simulate(&self, deck: &Deck, key: &str) -> Result<(Output, f64)> {
        let folder = self.runs.join(format!("{}-{}", sanitize(&deck.label), &key[..12]));
        if folder.exists() {
            std::fs::remove_dir_all(&folder)?;
        }
        std::fs::create_dir_all(&folder)?;
        let deck_path = folder.join("deck.sp");
        std::fs::write(&deck_path, &deck.text)?;
        std::fs::write(folder.join(".spiceinit"), &deck.spiceinit)?;

        let start = Instant::now();
        let child = Command::new("ngspice")
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&folder)
            .env("OMP_NUM_THREADS", "1")
            .env("HOME", &folder)
            .output()
            .map_err(|e| anyhow!("cannot start ngspice for {}: {e}", deck_path.display()))?;
        let seconds = start.elapsed().as_secs_f64();
        let mut log = String::from_utf8_lossy(&child.stdout).into_owned();
        log.push_str(&String::from_utf8_lossy(&child.stderr));
        std::fs::write(folder.join("run.log"), &log)?;

        let fail = |why: String| -> anyhow::Error {
            let lines = measure::error_lines(&log);
            let shown = if lines.is_empty() { tail(&log, 8) } else { lines.join("\n    ") };
            anyhow!("ngspice run {} failed: {why}\n    {shown}", deck_path.display())
        };
        if !child.status.success() {
            return Err(fail(format!("exit status {}", child.status)));
        }
        if !measure::error_lines(&log).is_empty() {
            return Err(fail("error lines in the log".into()));
        }
        let measures = if deck.measures.is_empty() {
            Default::default()
        } else {
            let found = measure::parse_measures(&log).map_err(|e| fail(format!("{e:#}")))?;
            let names: Vec<&str> = deck.measures.iter().map(|s| s.as_str()).collect();
            measure::require(&found, &names).map_err(|e| fail(format!("{e:#}")))?;
            found
        };
        let plots = match &deck.raw {
            None => vec![],
            Some(name) => {
                let path = folder.join(name);
                let text = std::fs::read_to_string(&path).map_err(|e| fail(format!("no rawfile {name}: {e}")))?;
                raw::parse_raw(&text).map_err(|e| fail(format!("rawfile {name}: {e:#}")))?
            }
        };
        Ok((Output { measures, plots }, seconds))
    }
}

fn sanitize(label: &str) -> String {
    label.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '.' { c } else { '-' }).collect()
}

fn tail(log: &str, count: usize) -> String {
    let lines: Vec<&str> = log.lines().filter(|l| !l.trim().is_empty()).collect();
    lines[lines.len().saturating_sub(count)..].join("\n    ")
}

/// CPU seconds of every child process waited for so far (Linux /proc).
pub fn children_cpu_seconds() -> Result<f64> {
    let stat = std::fs::read_to_string("/proc/self/stat")?;
    let after = stat.rfind(')').ok_or_else(|| anyhow!("unreadable /proc/self/stat"))?;
    let fields: Vec<&str> = stat[after + 2..].split_whitespace().collect();
    // cutime and cstime are fields 16 and 17 of the whole line
    let cutime: f64 = fields.get(13).ok_or_else(|| anyhow!("short /proc/self/stat"))?.parse()?;
    let cstime: f64 = fields.get(14).ok_or_else(|| anyhow!("short /proc/self/stat"))?.parse()?;
    Ok((cutime + cstime) / 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn runner(name: &str) -> (Runner, PathBuf) {
        let build = std::env::temp_dir().join(format!("ceslope-runner-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        (Runner::new(&build, 2).unwrap(), build)
    }

    fn rc_deck(value: &str) -> Deck {
        let text = format!(
            "* rc\nv1 in 0 pwl(0 0 1n 0 1.1n 1)\nr1 in out 1k\nc1 out 0 {value}\n.tran 10p 10n\n.measure tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n.end\n"
        );
        Deck { label: "rc".into(), text, spiceinit: "set num_threads=1\n".into(), measures: vec!["tdel".into()], raw: None }
    }

    #[test]
    fn runs_and_caches() {
        let (runner, _) = runner("ok");
        let deck = rc_deck("1p");
        let first = runner.run(&deck).unwrap();
        let delay = first.measures["tdel"];
        // RC of 1 ns gives about 0.69 ns plus half the ramp offset
        assert!(delay > 0.6e-9 && delay < 0.8e-9, "{delay}");
        runner.run(&deck).unwrap();
        let stats = runner.stats();
        assert_eq!((stats.runs, stats.cached), (1, 1));
    }

    #[test]
    fn failed_run_is_not_cached() {
        let (runner, _) = runner("fail");
        // the load is so large that the measure never finds its crossing
        let deck = rc_deck("1u");
        let error = runner.run(&deck).unwrap_err().to_string();
        assert!(error.contains("deck.sp"), "{error}");
        assert!(runner.cache.get(&deck.key()).unwrap().is_none());
        let mut broken = rc_deck("1p");
        broken.text = broken.text.replace("r1 in out 1k", "r1 in out");
        assert!(runner.run(&broken).is_err());
        assert!(runner.cache.get(&broken.key()).unwrap().is_none());
        assert_eq!(runner.stats().failed, 2);
    }
}
