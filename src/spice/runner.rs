use crate::spice::cache::{Cache, Output};
use crate::spice::control;
use crate::spice::deck::Deck;
use crate::spice::filter;
use crate::spice::measure;
use crate::spice::raw;
use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;
use std::fs::File;
use std::os::unix::process::{CommandExt, ExitStatusExt};
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::sync::Mutex;

#[derive(Debug, Clone, Copy, Default)]
pub struct Stats {
    pub runs: usize,
    pub cached: usize,
    pub failed: usize,
}

/// Cost of one finished ngspice process.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Cost {
    pub transients: usize,
    pub cpu_seconds: f64,    // user and system time of the process
    pub floor_seconds: f64,  // CPU time after the netlist was read, 0 where the deck does not report it
    pub peak_megabytes: f64, // largest program size that the deck reported, 0 where none did
}

/// Output of one deck and whether the cache held it.
#[derive(Debug, Clone)]
pub struct Ran {
    pub output: Output,
    pub cached: bool,
}

pub struct Runner {
    pub runs: PathBuf,
    pub cache: Cache,
    pool: rayon::ThreadPool,
    stats: Mutex<Stats>,
    costs: Mutex<Vec<Cost>>,
}

impl Runner {
    pub fn new(build: &Path, jobs: usize) -> Result<Runner> {
        let runs = build.join("runs");
        std::fs::create_dir_all(&runs).with_context(|| format!("creating {}", runs.display()))?;
        let cache = Cache::new(Cache::default_dir(build))?;
        let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build()?;
        Ok(Runner { runs, cache, pool, stats: Mutex::new(Stats::default()), costs: Mutex::new(Vec::new()) })
    }

    pub fn stats(&self) -> Stats {
        *self.stats.lock().unwrap()
    }

    /// Costs of the runs simulated so far, in the order they ended.
    pub fn costs(&self) -> Vec<Cost> {
        self.costs.lock().unwrap().clone()
    }

    /// Runs every deck and fails with every failed run listed.
    pub fn run_all_ok(&self, decks: &[Deck]) -> Result<Vec<Output>> {
        Ok(self.run_all_fetched(decks, &|| ())?.into_iter().map(|ran| ran.output).collect())
    }

    /// Runs every deck, calls `done` as each one ends, and fails with every failed run listed.
    pub fn run_all_fetched(&self, decks: &[Deck], done: &(dyn Fn() + Sync)) -> Result<Vec<Ran>> {
        let results: Vec<Result<Ran>> = self.pool.install(|| {
            decks
                .par_iter()
                .map(|deck| {
                    let result = self.fetch(deck);
                    done();
                    result
                })
                .collect()
        });
        let failures: Vec<String> = results.iter().filter_map(|r| r.as_ref().err()).map(|e| format!("{e:#}")).collect();
        if !failures.is_empty() {
            bail!("{} of {} runs failed:\n{}", failures.len(), decks.len(), failures.join("\n"));
        }
        Ok(results.into_iter().map(|r| r.unwrap()).collect())
    }

    pub fn run(&self, deck: &Deck) -> Result<Output> {
        self.fetch(deck).map(|ran| ran.output)
    }

    /// Output of a deck from the cache, or from a fresh run that is then cached.
    pub fn fetch(&self, deck: &Deck) -> Result<Ran> {
        let key = deck.key();
        if let Some(output) = self.cache.get(&key)? {
            self.stats.lock().unwrap().cached += 1;
            return Ok(Ran { output, cached: true });
        }
        let result = self.simulate(deck, &key);
        let mut stats = self.stats.lock().unwrap();
        match &result {
            Ok(_) => stats.runs += 1,
            Err(_) => stats.failed += 1,
        }
        drop(stats);
        let (output, cost) = result?;
        self.costs.lock().unwrap().push(cost);
        self.cache.put(&key, &output)?;
        Ok(Ran { output, cached: false })
    }

    fn simulate(&self, deck: &Deck, key: &str) -> Result<(Output, Cost)> {
        let folder = self.runs.join(format!("{}-{}", sanitize(&deck.label), &key[..12]));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).with_context(|| format!("removing {}", folder.display()))?;
        }
        std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
        let deck_path = folder.join("deck.sp");
        write(&deck_path, &deck.text)?;
        write(&folder.join(".spiceinit"), &deck.spiceinit)?;

        let (status, cpu_seconds) = ngspice(&folder).map_err(|e| anyhow!("ngspice on {}: {e:#}", deck_path.display()))?;
        let stdout = read(&folder.join("stdout.txt"))?;
        let stderr = read(&folder.join("stderr.txt"))?;
        let log = format!("{stdout}{stderr}");
        let mut cost = Cost { transients: deck.transients, cpu_seconds, floor_seconds: 0.0, peak_megabytes: 0.0 };

        // Every deck fails on an error line, a warning or a model issue outside the kit's list.
        let unexpected = filter::unexpected_lines(&log, &deck.allowed);
        let fail = |why: String| -> anyhow::Error {
            let shown = if unexpected.is_empty() { tail(&log, 8) } else { head(&unexpected, 12) };
            anyhow!("ngspice run {} failed: {why}\n    {shown}", deck_path.display())
        };
        if !status.success() {
            return Err(fail(format!("exit status {status}")));
        }
        if !unexpected.is_empty() {
            return Err(fail(format!("{} lines outside the allowed list", unexpected.len())));
        }
        if deck.usage {
            cost.floor_seconds = control::floor_seconds(&stdout).map_err(|e| fail(format!("{e:#}")))?;
            check_floor(cost.floor_seconds, cpu_seconds).map_err(|e| fail(format!("{e:#}")))?;
            cost.peak_megabytes = control::peak_megabytes(&stdout).map_err(|e| fail(format!("{e:#}")))?;
        }
        let mut runs = Vec::new();
        if !deck.runs.is_empty() {
            runs = control::parse_runs(&stdout, &deck.runs).map_err(|e| fail(format!("{e:#}")))?;
        } else if deck.reads > 0 {
            let values = control::parse_reads(&stdout, deck.reads).map_err(|e| fail(format!("{e:#}")))?;
            runs.push(values.into_iter().enumerate().map(|(k, v)| (format!("setting_{k}"), v)).collect());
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
                let plots = raw::parse_raw(&text).map_err(|e| fail(format!("rawfile {name}: {e:#}")))?;
                if let Some(expect) = &deck.expect {
                    raw::check(&plots, expect).map_err(|e| fail(format!("rawfile {name}: {e:#}")))?;
                }
                // The cache keeps the parsed copy. A failed run keeps its rawfile.
                std::fs::remove_file(&path).with_context(|| format!("removing {}", path.display()))?;
                plots
            }
        };
        Ok((Output { measures, plots, runs }, cost))
    }
}

fn write(path: &Path, text: &str) -> Result<()> {
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

fn read(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
    Ok(String::from_utf8_lossy(&bytes).into_owned())
}

/// An ngspice command that the kernel kills when ceslope ends, so a ceslope stopped by a signal
/// takes its running simulations with it.
pub fn ngspice_command() -> Command {
    let mut command = Command::new("ngspice");
    let parent = std::process::id() as libc::pid_t;
    // SAFETY: prctl, getppid and _exit are async-signal-safe
    unsafe {
        command.pre_exec(move || {
            // PDEATHSIG fires when the forking thread exits, which is fine while the rayon pool lives.
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL) != 0 {
                return Err(std::io::Error::last_os_error());
            }
            // the parent may have died before the prctl
            if libc::getppid() != parent {
                libc::_exit(1);
            }
            Ok(())
        });
    }
    command
}

/// Runs `ngspice -b deck.sp` in a run folder and waits for it with wait4, which gives the
/// process's own CPU time where the children totals of the parent would mix the parallel runs.
/// Its peak resident set is not used, because it counts the pages of the parent at the fork.
fn ngspice(folder: &Path) -> Result<(ExitStatus, f64)> {
    let create = |name: &str| {
        let path = folder.join(name);
        File::create(&path).with_context(|| format!("creating {}", path.display()))
    };
    let child = ngspice_command()
        .process_group(0)
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("HOME", folder)
        .stdin(Stdio::null())
        .stdout(create("stdout.txt")?)
        .stderr(create("stderr.txt")?)
        .spawn()
        .map_err(|e| anyhow!("cannot start ngspice: {e}"))?;
    let pid = child.id() as libc::pid_t;
    let mut status: libc::c_int = 0;
    // SAFETY: rusage is plain data, and the pid is our own unwaited child
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        let done = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
        if done == pid {
            break;
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            bail!("waiting for ngspice: {error}");
        }
    }
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    let cpu = seconds(usage.ru_utime) + seconds(usage.ru_stime);
    Ok((ExitStatus::from_raw(status), cpu))
}

fn sanitize(label: &str) -> String {
    label.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '.' { c } else { '-' }).collect()
}

/// Part of a process's CPU time can never exceed the whole. wait4 gives microseconds and adds the
/// CPU of the short commands that print the floor, so 1 ms is allowed.
const FLOOR_SLACK: f64 = 1e-3;

fn check_floor(floor: f64, cpu: f64) -> Result<()> {
    if floor > cpu + FLOOR_SLACK {
        bail!("the deck reports {floor:.6} CPU s after reading the netlist, more than the {cpu:.6} s of the whole process");
    }
    Ok(())
}

fn head(lines: &[String], count: usize) -> String {
    let more = if lines.len() > count { format!("\n    and {} more lines", lines.len() - count) } else { String::new() };
    lines[..count.min(lines.len())].join("\n    ") + &more
}

fn tail(log: &str, count: usize) -> String {
    let lines: Vec<&str> = log.lines().filter(|l| !l.trim().is_empty()).collect();
    lines[lines.len().saturating_sub(count)..].join("\n    ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::Scratch;

    fn runner(name: &str) -> (Runner, Scratch) {
        let scratch = Scratch::new(&format!("runner-{name}")).unwrap();
        (Runner::new(scratch.path(), 2).unwrap(), scratch)
    }

    fn rc_deck(value: &str) -> Deck {
        let text = format!(
            "* rc\nv1 in 0 pwl(0 0 1n 0 1.1n 1)\nr1 in out 1k\nc1 out 0 {value}\n.tran 10p 10n\n.measure tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n.end\n"
        );
        let mut deck = Deck::plain("rc".into(), text, "set num_threads=1\n".into(), 1);
        deck.measures = vec!["tdel".into()];
        deck
    }

    #[test]
    fn floor_just_past_the_process_cpu_fails() {
        check_floor(1.0, 1.0).unwrap();
        check_floor(1.0009, 1.0).unwrap();
        assert!(check_floor(1.0011, 1.0).is_err());
        assert!(check_floor(2.0, 1.0).unwrap_err().to_string().contains("more than"));
    }

    #[test]
    fn runs_and_caches() {
        let (runner, _scratch) = runner("ok");
        let deck = rc_deck("1p");
        let first = runner.run(&deck).unwrap();
        let delay = first.measures["tdel"];
        // RC of 1 ns gives about 0.69 ns plus half the ramp offset
        assert!(delay > 0.6e-9 && delay < 0.8e-9, "{delay}");
        let again = runner.run_all_fetched(std::slice::from_ref(&deck), &|| ()).unwrap();
        assert!(again[0].cached);
        let stats = runner.stats();
        assert_eq!((stats.runs, stats.cached), (1, 1));
    }

    #[test]
    fn a_run_folder_that_cannot_be_made_is_named() {
        let (runner, _scratch) = runner("blocked");
        std::fs::remove_dir(&runner.runs).unwrap();
        std::fs::write(&runner.runs, "").unwrap();
        let message = format!("{:#}", runner.run(&rc_deck("1p")).unwrap_err());
        assert!(message.contains(&runner.runs.join("rc-").display().to_string()) && message.contains("Not a directory"), "{message}");
    }

    #[test]
    fn failed_run_is_not_cached() {
        let (runner, _scratch) = runner("fail");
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
