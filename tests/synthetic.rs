use ceslope::device::die;
use ceslope::device::extract::{Definition, Failure};
use ceslope::device::synthetic::{self, EXPECTED, Outcome};
use ceslope::kit::project_root;
use std::path::PathBuf;

fn folder() -> PathBuf {
    project_root().join("tests/cases/synthetic")
}

fn find<'a>(outcomes: &'a [Outcome], case: &str, high: bool, definition: Definition) -> &'a Outcome {
    let found = outcomes.iter().filter(|o| o.case == case && o.definition == definition).collect::<Vec<_>>();
    let at = if high { found.iter().max_by(|a, b| a.vd.total_cmp(&b.vd)) } else { found.iter().min_by(|a, b| a.vd.total_cmp(&b.vd)) };
    at.unwrap_or_else(|| panic!("{case} has no {definition} row"))
}

/// Every definition of every synthetic case at both slopes within 1 mV of its analytic value,
/// and every analytic failure reported as that failure. The natural log in S moves Vth_sl far
/// from its analytic value, and the line that shows it starts with "synthetic miss:".
#[test]
fn every_definition_lands_on_its_analytic_threshold() {
    let outcomes = synthetic::compare(&folder()).unwrap();
    for outcome in &outcomes {
        println!("{}", outcome.line());
    }
    println!("worst error per definition over {} figures:", outcomes.len());
    for outcome in synthetic::worst(&outcomes) {
        println!("worst {}", outcome.line());
    }
    let misses: Vec<String> = outcomes.iter().filter(|o| !o.passes()).map(Outcome::line).collect();
    assert!(misses.is_empty(), "{} synthetic misses:\n{}", misses.len(), misses.join("\n"));
}

/// The cases that the extraction must get right besides the plain curves.
#[test]
fn the_cases_hold_each_kind_of_curve() {
    let outcomes = synthetic::compare(&folder()).unwrap();
    let sl = Definition::Slope(0.4);
    for case in ["nmos", "pmos", "leakage_floor"] {
        for high in [false, true] {
            assert!(find(&outcomes, case, high, sl).expected.is_ok(), "{case}");
        }
        assert!(find(&outcomes, case, false, Definition::GmMax).expected.is_ok(), "{case}");
        assert!(find(&outcomes, case, true, Definition::BetaMax).expected.is_ok(), "{case}");
    }
    assert_eq!(find(&outcomes, "square_law", false, Definition::GmMax).expected, Err(Failure::PeakAtEdge));
    assert_eq!(find(&outcomes, "square_law", false, Definition::Gm).expected, Err(Failure::PeakAtEdge));
    assert_eq!(find(&outcomes, "square_law", true, Definition::BetaMax).expected, Err(Failure::PeakAtEdge));
    for high in [false, true] {
        assert_eq!(find(&outcomes, "never_s_th", high, sl).expected, Err(Failure::NeverReachesSth));
    }

    // Vth_sl of the last case lies inside the last step of its sweep
    let last = find(&outcomes, "last_step", true, sl);
    let table = die::read_csv(&folder().join("last_step.csv")).unwrap();
    let end = *table.vg.last().unwrap();
    let value = last.expected.unwrap();
    assert!(value > end - 0.005 && value < end, "{value} V is not inside the last step below {end} V");
}

#[test]
fn a_truncated_case_file_fails() {
    let message = format!("{:#}", die::read_csv(&folder().join("truncated.csv")).unwrap_err());
    assert!(message.contains("truncated.csv") && message.contains("truncated"), "{message}");
    let expected = std::fs::read_to_string(folder().join(EXPECTED)).unwrap();
    assert!(!expected.contains("\ntruncated,"), "truncated.csv must have no analytic rows");
}
