use std::collections::BTreeMap;

use anyhow::{Result, anyhow, bail, ensure};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{tag, take_till1},
    character::complete::{char, space0, space1},
    combinator::{all_consuming, map, rest, verify},
    multi::many0,
    number::complete::double,
    sequence::{preceded, terminated},
};

pub type Measures = BTreeMap<String, f64>;

/// Reads every "Measurements for ..." block of an ngspice batch log. Any
/// failed measure in the log is an error, wherever its lines landed. ngspice
/// 45 reports most failures on stderr only, so pass stderr along with stdout.
pub fn parse_measures(log: &str) -> Result<Measures> {
    let failures = failed_measures(log);
    if !failures.is_empty() {
        let mut names: Vec<&str> = Vec::new();
        for (name, _) in &failures {
            if !names.contains(&name.as_str()) {
                names.push(name);
            }
        }
        let lines: Vec<&str> = failures.iter().map(|(_, line)| line.as_str()).collect();
        bail!("failed measures: {}\n{}", names.join(", "), lines.join("\n"));
    }

    let lines: Vec<&str> = log.lines().collect();
    let mut measures = Measures::new();
    let mut blocks = 0;
    let mut index = 0;
    while index < lines.len() {
        if heading(lines[index]).is_err() {
            index += 1;
            continue;
        }
        blocks += 1;

        // Heading, one blank line, results, one blank line
        index += 1;
        ensure!(
            lines.get(index).is_some_and(|line| line.trim().is_empty()),
            "line {}: expected a blank line after the measurement heading",
            index + 1
        );
        index += 1;
        loop {
            let Some(line) = lines.get(index) else {
                bail!("log ends inside a measurement block");
            };
            if line.trim().is_empty() {
                break;
            }
            let (_, (name, reading)) =
                result_line(line).map_err(|_| anyhow!("line {}: unrecognised line in measurement block: {line:?}", index + 1))?;
            let name = name.to_lowercase();
            let Some(value) = reading else {
                bail!("measure {name} failed");
            };
            ensure!(value.is_finite(), "measure {name} is {value}");

            // ngspice -b runs the analysis again after a .control block
            // without quit, so a measure can be printed twice.
            if let Some(earlier) = measures.insert(name.clone(), value) {
                ensure!(earlier == value, "measure {name} printed twice with different values ({earlier:e}, {value:e})");
            }
            index += 1;
        }
    }
    ensure!(blocks > 0, "no measurement block in the ngspice log, the analysis may have aborted");
    Ok(measures)
}

pub fn require(measures: &Measures, names: &[&str]) -> Result<()> {
    let missing: Vec<&str> = names.iter().copied().filter(|name| !measures.contains_key(&name.to_lowercase())).collect();
    if !missing.is_empty() {
        let present: Vec<&str> = measures.keys().map(String::as_str).collect();
        bail!("missing measures: {} (found {})", missing.join(", "), present.join(", "));
    }
    Ok(())
}

// LINE PARSERS

fn heading(line: &str) -> IResult<&str, &str> {
    let analysis = verify(rest, |name: &str| !name.trim().is_empty());
    all_consuming(preceded((space0, tag("Measurements for ")), analysis)).parse(line)
}

fn name(input: &str) -> IResult<&str, &str> {
    take_till1(|c: char| c.is_whitespace() || c == '=').parse(input)
}

/// `name = value` with optional `targ= trig= at= from= to= with=` fields.
/// A `.measure param` that cannot be evaluated prints `failed` as its value.
fn result_line(line: &str) -> IResult<&str, (&str, Option<f64>)> {
    let value = alt((map(tag("failed"), |_| None), map(double, Some)));
    let field = (alt((tag("targ"), tag("trig"), tag("at"), tag("from"), tag("to"), tag("with"))), char('='), space0, double);
    let line_parser = (terminated(name, (space0, char('='), space0)), terminated(value, many0(preceded(space1, field))));
    all_consuming(terminated(line_parser, space0)).parse(line)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    let (input, _) = char('\'').parse(input)?;
    let (input, text) = take_till1(|c| c == '\'').parse(input)?;
    let (input, _) = char('\'').parse(input)?;
    Ok((input, text))
}

fn measure_error(line: &str) -> IResult<&str, &str> {
    preceded((tag("Error: measure"), space1), name).parse(line)
}

fn unknown_function(line: &str) -> IResult<&str, &str> {
    all_consuming(terminated(preceded(tag("measure "), quoted), (space1, tag("failed")))).parse(line)
}

// FAILURES

/// Name of the measure a failure line reports. ngspice 45 words it four ways:
/// - ` .measure tran d2 trig v(a) ... failed!` (stderr)
/// - `Error: measure  d2  trig(TRIG) : out of interval` (stderr)
/// - `\tmeasure 'x1'  failed` (stdout, unknown function)
/// - `p2                  =   failed` (stdout, param measure)
fn failed_name(line: &str) -> Option<String> {
    let trimmed = line.trim();

    if trimmed.ends_with("failed!") && (trimmed.starts_with(".meas") || trimmed.starts_with("meas ")) {
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let analysis = ["tran", "dc", "ac", "sp", "op"];
        let name = if words.get(1).is_some_and(|word| analysis.contains(word)) { words.get(2) } else { words.get(1) };
        return name.map(|name| name.to_lowercase());
    }

    if let Ok((_, name)) = measure_error(trimmed) {
        return Some(name.trim_end_matches(':').to_lowercase());
    }
    if let Ok((_, name)) = unknown_function(trimmed) {
        return Some(name.to_lowercase());
    }

    match result_line(line) {
        Ok((_, (name, None))) => Some(name.to_lowercase()),
        _ => None,
    }
}

fn failed_measures(log: &str) -> Vec<(String, String)> {
    let mut failures: Vec<(String, String)> = Vec::new();
    for line in log.lines() {
        if let Some(name) = failed_name(line) {
            failures.push((name, line.trim().to_string()));
        }
    }
    failures
}

// ERROR LINES

// Searched for in lowercase. "Warning: singular matrix" is kept even when
// gmin stepping rescues the operating point, because it means a floating
// node in the deck.
const ERROR_TEXT: &[&str] = &[
    "timestep too small",
    "singular matrix",
    "could not find",
    "can't find model",
    "unknown subckt",
    "unknown parameter",
    "undefined parameter",
    "cannot compute substitute",
    "expression err",
    "insertnumber: fails",
    "solution failed",
    "simulation(s) aborted",
    "no simulations run",
    "simulation interrupted due to error",
    "fatal error",
    "is not available or has zero length",
];

// Benign lines left out:
// - "Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping
//   failed" and "Warning: source stepping failed", after which ngspice tries
//   the next method. A final failure is reported in its own words.
// - "Note: ..." lines, and "Warning: can't parse 'vm': ignored" from AC
//   measures on vm(), vdb() or vp(), which still evaluate.
// - "Circuit: <title>", the echo of the deck title.
// - listing lines of a node or device whose name starts with "error",
//   where a number follows the name.
pub fn error_lines(log: &str) -> Vec<String> {
    log.lines().map(str::trim).filter(|line| reports_error(line)).map(str::to_string).collect()
}

fn reports_error(line: &str) -> bool {
    let lower = line.to_lowercase();
    if lower.starts_with("circuit:") {
        return false;
    }

    if let Some(after) = lower.strip_prefix("error") {
        let words = after.trim_start();
        let worded = after.starts_with(':')
            || after.starts_with(',')
            || (after.starts_with(char::is_whitespace) && words.starts_with(|c: char| c.is_ascii_alphabetic()));
        if worded {
            return true;
        }
    }

    lower.starts_with("doanalyses:") || failed_name(line).is_some() || ERROR_TEXT.iter().any(|text| lower.contains(text))
}

#[cfg(test)]
mod tests {
    use super::*;

    const TRAN: &str = include_str!("../../tests/cases/spice/tran_measures.out");
    const DC: &str = include_str!("../../tests/cases/spice/dc_measures.out");
    const FAILED: &str = include_str!("../../tests/cases/spice/failed_measure.out");
    const TIMESTEP: &str = include_str!("../../tests/cases/spice/timestep.out");

    #[test]
    fn reads_good_logs() {
        let tran = parse_measures(TRAN).unwrap();
        assert_eq!(tran.len(), 10);
        assert_eq!(tran["tphl"], 2.456384e-11);
        assert_eq!(tran["yavg"], 3.566896e-02);
        assert_eq!(tran["tcross"], 1.03456e-09);
        assert_eq!(tran["qdd"], -2.66120e-18);
        assert_eq!(tran["tmax"], 3.127669e-09);
        assert_eq!(tran["tsum"], 5.39520e-11);

        let dc = parse_measures(DC).unwrap();
        assert_eq!(dc["vswitch"], 8.59857e-01);
        assert_eq!(dc["ymin"], -3.817538e-09);
    }

    #[test]
    fn failed_measure_is_error() {
        let error = parse_measures(FAILED).unwrap_err().to_string();
        assert!(["d2", "d3", "t9", "bad"].iter().all(|name| error.contains(name)), "{error}");

        let param = TRAN.replace("tsum                =  5.39520e-11", "tsum                =   failed");
        assert!(parse_measures(&param).unwrap_err().to_string().contains("tsum"));
    }

    #[test]
    fn garbled_line_in_block_is_error() {
        let garbled = TRAN.replace("ymax                =  1.801142e+00", "ymax                =  1.80x142e+00");
        assert!(parse_measures(&garbled).unwrap_err().to_string().contains("ymax"));

        let stray = TRAN.replace("tsum  ", "Warning: stray line\ntsum  ");
        assert!(parse_measures(&stray).unwrap_err().to_string().contains("stray"));
    }

    #[test]
    fn missing_measure_is_error() {
        let measures = parse_measures(TRAN).unwrap();
        require(&measures, &["tphl", "tplh"]).unwrap();
        let error = require(&measures, &["tphl", "tpzz"]).unwrap_err().to_string();
        assert!(error.starts_with("missing measures: tpzz ("), "{error}");
    }

    #[test]
    fn finds_error_lines() {
        assert_eq!(
            error_lines(TIMESTEP),
            [
                "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-24: trouble with node \"b\"",
                "run simulation(s) aborted",
            ]
        );
        assert_eq!(error_lines(FAILED).len(), 8);
        assert!(error_lines(TRAN).is_empty() && error_lines(DC).is_empty());
    }
}
