use ceslope::device::die;
use ceslope::device::extract::{self, Definition, Failure, LEAST_WINDOW, MOST_WINDOW, WINDOW};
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
/// from its analytic value, and the line that shows it starts with "synthetic miss:". A search
/// for Vth_sl from Vg = 0 misses on the hump case by 820 to 866 mV.
#[test]
fn every_definition_lands_on_its_analytic_threshold() {
    let outcomes = synthetic::compare(&folder(), WINDOW).unwrap();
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

/// The whole suite at every window that the fit accepts, so a wider limit cannot pass untested.
#[test]
fn every_window_width_lands_on_the_analytic_thresholds() {
    let mut misses = Vec::new();
    for window in (LEAST_WINDOW..=MOST_WINDOW).step_by(2) {
        let outcomes = synthetic::compare(&folder(), window).unwrap();
        println!("window of {window} points, worst error per definition over {} figures:", outcomes.len());
        for outcome in synthetic::worst(&outcomes) {
            println!("worst {}", outcome.line());
        }
        misses.extend(outcomes.iter().filter(|o| !o.passes()).map(|o| format!("window {window}: {}", o.line())));
    }
    assert!(misses.is_empty(), "{} synthetic misses:\n{}", misses.len(), misses.join("\n"));
}

/// The cases that the extraction must get right besides the plain curves.
#[test]
fn the_cases_hold_each_kind_of_curve() {
    let outcomes = synthetic::compare(&folder(), WINDOW).unwrap();
    let sl = Definition::Slope(0.4);
    for case in ["nmos", "pmos", "leakage_floor", "curved_peak", "hump"] {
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

    // peaks on each end point, one to two and a half steps inside it, and a fraction of a step past it
    let peaks = [(false, Definition::GmMax), (false, Definition::Gm), (true, Definition::BetaMax)];
    for end in ["zero", "vdd"] {
        for steps in ["0", "1", "1_5", "2", "2_5"] {
            let case = format!("end_{end}_{steps}");
            for (high, definition) in peaks {
                let expected = find(&outcomes, &case, high, definition).expected;
                assert_eq!(expected.is_ok(), steps != "0", "{case} {definition}: {expected:?}");
            }
        }
        for steps in ["0_2", "0_3", "0_45"] {
            let case = format!("end_{end}_past_{steps}");
            for (high, definition) in peaks {
                assert_eq!(find(&outcomes, &case, high, definition).expected, Err(Failure::PeakAtEdge), "{case} {definition}");
            }
        }
    }
    for (high, definition) in peaks {
        assert_eq!(find(&outcomes, "end_vdd_past_0_2_flat", high, definition).expected, Err(Failure::PeakAtEdge), "{definition}");
    }
}

/// A search for Vth_sl that starts at Vg = 0 stops where the hump's S rises through S_th, at
/// least 0.3 V below the analytic Vth_sl.
#[test]
fn the_hump_case_has_an_early_crossing() {
    let outcomes = synthetic::compare(&folder(), WINDOW).unwrap();
    let table = die::read_csv(&folder().join("hump.csv")).unwrap();
    let step = table.vg[1] - table.vg[0];
    for row in &table.rows {
        let decades: Vec<f64> = row.current.iter().map(|i| i.log10()).collect();
        let rate = extract::derivative(&decades, step, WINDOW).unwrap();
        for s_th in [0.4, 0.2] {
            let target = 1.0 / s_th;
            let early = (0..rate.len() - 1).find(|&k| rate[k] >= target && rate[k + 1] < target).map(|k| table.vg[k]);
            let early = early.unwrap_or_else(|| panic!("Vd {} V: S never rises through {s_th} V/decade", row.vd));
            let value = outcomes
                .iter()
                .find(|o| o.case == "hump" && (o.vd - row.vd).abs() < 1e-9 && o.definition == Definition::Slope(s_th))
                .and_then(|o| o.expected.ok())
                .unwrap_or_else(|| panic!("hump at Vd {} V has no analytic vth_sl({s_th})", row.vd));
            assert!(value - early > 0.3, "Vd {} V, S_th {s_th}: the crossing from Vg = 0 at {early} V is near {value} V", row.vd);
        }
    }
}

#[test]
fn a_truncated_case_file_fails() {
    let message = format!("{:#}", die::read_csv(&folder().join("truncated.csv")).unwrap_err());
    assert!(message.contains("truncated.csv") && message.contains("truncated"), "{message}");
    let expected = std::fs::read_to_string(folder().join(EXPECTED)).unwrap();
    assert!(!expected.contains("\ntruncated,"), "truncated.csv must have no analytic rows");
}
