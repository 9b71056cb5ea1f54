use super::die;
use super::extract::{Definition, Failure, S_TH_CHOICES, Settings};
use super::thresholds::{self, Record};
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::path::Path;

pub const BOUND: f64 = 1e-3; // V, the specification's bound for every threshold
pub const GM_BOUND: f64 = 1e-3; // relative, gm_max
pub const EXPECTED: &str = "thresholds.csv";
const HEADER: &str = "case,w_um,l_um,vd_v,definition,value,failure";

/// One analytic figure of a synthetic case.
#[derive(Debug, Clone, PartialEq)]
pub struct Expected {
    pub case: String,
    pub w: f64,
    pub l: f64,
    pub vd: f64,
    pub definition: Definition,
    pub result: Result<f64, Failure>,
}

pub fn read_expected(path: &Path) -> Result<Vec<Expected>> {
    crate::files::read_parsed(path, parse_expected)
}

pub fn parse_expected(text: &str) -> Result<Vec<Expected>> {
    let mut rows = Vec::new();
    for (line, fields) in crate::files::csv_rows(text, HEADER)? {
        let number = |field: &str, what: &str| field.parse::<f64>().map_err(|_| anyhow!("line {line}: {what} '{field}' is not a number"));
        let result = match (fields[5], fields[6]) {
            (value, "") if !value.is_empty() => Ok(number(value, "value")?),
            ("", failure) if !failure.is_empty() => Err(Failure::parse(failure).with_context(|| format!("line {line}"))?),
            _ => bail!("line {line} must hold a value or a failure, and not both"),
        };
        rows.push(Expected {
            case: fields[0].to_string(),
            w: number(fields[1], "W")?,
            l: number(fields[2], "L")?,
            vd: number(fields[3], "Vd")?,
            definition: Definition::parse(fields[4]).with_context(|| format!("line {line}"))?,
            result,
        });
    }
    Ok(rows)
}

// JUDGEMENT

/// An extracted figure held against its analytic value.
#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub case: String,
    pub vd: f64,
    pub definition: Definition,
    pub expected: Result<f64, Failure>,
    pub extracted: Result<f64, Failure>,
}

impl Outcome {
    /// Extracted less analytic, in V, or relative for gm_max. None where either is a failure.
    pub fn error(&self) -> Option<f64> {
        match (self.expected, self.extracted) {
            (Ok(expected), Ok(extracted)) if self.definition == Definition::Gm => Some((extracted - expected) / expected),
            (Ok(expected), Ok(extracted)) => Some(extracted - expected),
            _ => None,
        }
    }

    pub fn passes(&self) -> bool {
        match (self.expected, self.extracted) {
            (Err(expected), Err(extracted)) => expected == extracted,
            _ => self.error().is_some_and(|error| error.abs() <= self.bound()),
        }
    }

    pub fn bound(&self) -> f64 {
        if self.definition == Definition::Gm { GM_BOUND } else { BOUND }
    }

    fn show(&self, result: Result<f64, Failure>) -> String {
        match result {
            Ok(value) if self.definition == Definition::Gm => format!("{value:.6e} A/V"),
            Ok(value) => format!("{value:.6} V"),
            Err(failure) => failure.to_string(),
        }
    }

    pub fn line(&self) -> String {
        let error = match self.error() {
            Some(error) if self.definition == Definition::Gm => format!(", error {:+.4}% (bound {}%)", 100.0 * error, 100.0 * GM_BOUND),
            Some(error) => format!(", error {:+.4} mV (bound {} mV)", 1e3 * error, 1e3 * BOUND),
            None => String::new(),
        };
        let head = if self.passes() { "synthetic" } else { "synthetic miss:" };
        format!(
            "{head} {} on {} at Vd {} V: extracted {}, analytic {}{error}",
            self.definition,
            self.case,
            self.vd,
            self.show(self.extracted),
            self.show(self.expected)
        )
    }
}

/// Extracts every case that the expected file names at each S_th with a fit over `window`
/// points and holds each figure against its analytic value. Every expected row needs an
/// extracted figure and the reverse.
pub fn compare(folder: &Path, window: usize) -> Result<Vec<Outcome>> {
    let expected = read_expected(&folder.join(EXPECTED))?;
    let mut cases: Vec<&str> = Vec::new();
    for row in &expected {
        if !cases.contains(&row.case.as_str()) {
            cases.push(&row.case);
        }
    }
    let mut extracted: Vec<(String, Record)> = Vec::new();
    for case in &cases {
        let path = folder.join(format!("{case}.csv"));
        let table = die::read_csv(&path)?;
        ensure!(table.rows.iter().all(|row| row.device == *case), "{}: a row names a device other than {case}", path.display());
        for (k, s_th) in S_TH_CHOICES.iter().enumerate() {
            let settings = Settings { s_th: *s_th, window };
            let records = thresholds::extract_table(&table, 0, settings).with_context(|| format!("extracting {}", path.display()))?;
            // the definitions other than Vth_sl are the same at every S_th
            let kept = records.into_iter().filter(|record| k == 0 || matches!(record.definition, Definition::Slope(_)));
            extracted.extend(kept.map(|record| (case.to_string(), record)));
        }
    }

    let mut outcomes = Vec::new();
    for row in &expected {
        let found = extracted
            .iter()
            .find(|(case, record)| *case == row.case && (record.vd - row.vd).abs() < 1e-9 && record.definition == row.definition);
        let Some((_, record)) = found else {
            bail!("{} at Vd {} V: {} has no extracted figure", row.case, row.vd, row.definition);
        };
        ensure!(
            record.w == row.w && record.l == row.l,
            "{}: W/L {}/{} in the curve file and {}/{} expected",
            row.case,
            record.w,
            record.l,
            row.w,
            row.l
        );
        outcomes.push(Outcome {
            case: row.case.clone(),
            vd: row.vd,
            definition: row.definition,
            expected: row.result,
            extracted: record.result,
        });
    }
    for (case, record) in &extracted {
        let listed =
            expected.iter().any(|row| row.case == *case && (record.vd - row.vd).abs() < 1e-9 && record.definition == row.definition);
        ensure!(listed, "{case} at Vd {} V: {} was extracted and has no analytic row", record.vd, record.definition);
    }
    Ok(outcomes)
}

/// The outcome of greatest absolute error for every definition, in the order of first appearance.
pub fn worst(outcomes: &[Outcome]) -> Vec<&Outcome> {
    let mut worst: Vec<&Outcome> = Vec::new();
    for outcome in outcomes {
        let Some(error) = outcome.error() else { continue };
        match worst.iter_mut().find(|kept| kept.definition == outcome.definition) {
            Some(kept) => {
                if error.abs() > kept.error().unwrap().abs() {
                    *kept = outcome;
                }
            }
            None => worst.push(outcome),
        }
    }
    worst
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::extract::WINDOW;
    use crate::scratch::Scratch;

    fn outcome(definition: Definition, expected: Result<f64, Failure>, extracted: Result<f64, Failure>) -> Outcome {
        Outcome { case: "nmos".into(), vd: 0.05, definition, expected, extracted }
    }

    #[test]
    fn an_error_just_past_the_bound_misses() {
        let sl = Definition::Slope(0.4);
        assert!(outcome(sl, Ok(0.5), Ok(0.5 + 0.999e-3)).passes());
        assert!(outcome(sl, Ok(0.5), Ok(0.5 - 0.999e-3)).passes());
        assert!(!outcome(sl, Ok(0.5), Ok(0.5 + 1.001e-3)).passes());
        assert!(!outcome(sl, Ok(0.5), Ok(0.5 - 1.001e-3)).passes());
        assert!(outcome(Definition::Gm, Ok(2e-4), Ok(2e-4 * 1.000999)).passes());
        assert!(!outcome(Definition::Gm, Ok(2e-4), Ok(2e-4 * 1.001001)).passes());
        let line = outcome(sl, Ok(0.5), Ok(0.5 + 1.25e-3)).line();
        assert!(line.starts_with("synthetic miss: vth_sl(0.4) on nmos") && line.contains("error +1.2500 mV"), "{line}");
    }

    #[test]
    fn a_failure_must_be_the_expected_one() {
        let beta = Definition::BetaMax;
        assert!(outcome(beta, Err(Failure::PeakAtEdge), Err(Failure::PeakAtEdge)).passes());
        assert!(!outcome(beta, Err(Failure::PeakAtEdge), Err(Failure::NoCrossing)).passes());
        assert!(!outcome(beta, Err(Failure::PeakAtEdge), Ok(0.4)).passes());
        assert!(!outcome(beta, Ok(0.4), Err(Failure::PeakAtEdge)).passes());
    }

    #[test]
    fn the_worst_error_in_both_orders() {
        let sl = Definition::Slope(0.4);
        let small = outcome(sl, Ok(0.5), Ok(0.5001));
        let large = outcome(sl, Ok(0.5), Ok(0.4997));
        let failed = outcome(sl, Ok(0.5), Err(Failure::NeverReachesSth));
        for list in [vec![small.clone(), large.clone(), failed.clone()], vec![failed, large.clone(), small]] {
            let worst = worst(&list);
            assert_eq!(worst.len(), 1);
            assert_eq!(worst[0], &large);
        }
    }

    #[test]
    fn a_garbled_or_missing_expected_file_fails() {
        let good = "# generated\ncase,w_um,l_um,vd_v,definition,value,failure\nnmos,1,0.15,0.05,vth_cw,0.4,\n";
        assert_eq!(parse_expected(good).unwrap().len(), 1);
        for bad in [
            good.trim_end(),
            "case,w_um,l_um,vd_v,definition,value\nnmos,1,0.15,0.05,vth_cw,0.4\n",
            "case,w_um,l_um,vd_v,definition,value,failure\nnmos,1,0.15,0.05,vth_cw,0.4,no-crossing\n",
            "case,w_um,l_um,vd_v,definition,value,failure\nnmos,1,0.15,0.05,vth_cw,,\n",
            "case,w_um,l_um,vd_v,definition,value,failure\nnmos,1,0.15,0.05,vth_cw,0.4x,\n",
            "case,w_um,l_um,vd_v,definition,value,failure\nnmos,1,0.15,0.05,vth_cw,,far-away\n",
            "case,w_um,l_um,vd_v,definition,value,failure\n",
        ] {
            assert!(parse_expected(bad).is_err(), "{bad}");
        }
        let scratch = Scratch::new("synthetic-missing").unwrap();
        assert!(compare(scratch.path(), WINDOW).is_err());
        std::fs::write(scratch.join(EXPECTED), good).unwrap();
        let message = format!("{:#}", compare(scratch.path(), WINDOW).unwrap_err());
        assert!(message.contains("nmos.csv"), "{message}");
    }
}
