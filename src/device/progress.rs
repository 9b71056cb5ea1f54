use indicatif::{ProgressBar, ProgressDrawTarget, ProgressStyle};
use std::io::IsTerminal;
use std::sync::Mutex;

/// Progress of the dies of one sweep. A terminal gets a bar. Any other stdout, such as a CI
/// log, gets a plain line about every tenth of the dies, so the log stays short.
pub struct Progress {
    label: String,
    total: usize,
    done: Mutex<usize>,
    bar: Option<ProgressBar>,
}

impl Progress {
    pub fn new(label: String, total: usize) -> Progress {
        let bar = std::io::stdout().is_terminal().then(|| {
            let bar = ProgressBar::with_draw_target(Some(total as u64), ProgressDrawTarget::stdout());
            if let Ok(style) = ProgressStyle::with_template("{prefix} [{bar:30}] {pos}/{len} {elapsed}") {
                bar.set_style(style.progress_chars("=> "));
            }
            bar.set_prefix(label.clone());
            bar
        });
        Progress { label, total, done: Mutex::new(0), bar }
    }

    /// Counts one finished die.
    pub fn tick(&self) {
        // the lock keeps the plain lines in order when dies end together
        let mut done = self.done.lock().unwrap();
        *done += 1;
        match &self.bar {
            Some(bar) => bar.inc(1),
            None => {
                if let Some(line) = plain_line(&self.label, *done, self.total) {
                    println!("{line}");
                }
            }
        }
    }

    pub fn finish(&self) {
        if let Some(bar) = &self.bar {
            bar.finish_and_clear();
        }
    }
}

/// The plain line after `done` of `total` dies: at every tenth of them, rounded up, and at the last.
/// It starts with the count, so it never matches the `devices` or `stage` lines that CI collects.
pub fn plain_line(label: &str, done: usize, total: usize) -> Option<String> {
    let step = total.div_ceil(10).max(1);
    (done.is_multiple_of(step) || done == total).then(|| format!("{done} of {total} {label}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lines(total: usize) -> Vec<String> {
        (1..=total).filter_map(|done| plain_line("dies of sky130 tt_025C_1v80", done, total)).collect()
    }

    #[test]
    fn plain_lines_about_every_tenth_and_at_the_end() {
        assert_eq!(lines(1), ["1 of 1 dies of sky130 tt_025C_1v80"]);
        let counts: Vec<usize> = lines(51).iter().map(|line| line.split(' ').next().unwrap().parse().unwrap()).collect();
        assert_eq!(counts, [6, 12, 18, 24, 30, 36, 42, 48, 51]);
        for total in 1..=201 {
            let printed = lines(total);
            assert!(printed.len() <= 11, "{total} dies print {} lines", printed.len());
            assert!(printed.len() >= total.min(5), "{total} dies print {} lines", printed.len());
            assert!(printed.last().unwrap().starts_with(&format!("{total} of {total} ")));
            assert!(printed.iter().all(|line| !line.starts_with("devices ") && !line.starts_with("stage ")));
        }
    }
}
