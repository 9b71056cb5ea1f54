mod common;

use ceslope::cell::montecarlo;
use ceslope::cell::nominal::Grid;
use ceslope::cell::{Cell, logic};
use ceslope::flow::{CellPlan, characterize_cell, kit_header, library_rails};
use ceslope::kit::{Kit, Load};
use ceslope::liberty::writer::Library;
use ceslope::path::pocv;
use ceslope::path::{self, PathSet, spef, sta};
use ceslope::scratch::Scratch;
use ceslope::spice::runner::Runner;
use std::path::PathBuf;

fn library(kit: &str) -> PathBuf {
    let name = if kit == "sky130" { "sky130hd_tt_025C_1v80_sensitivity.lib" } else { "sg13g2_typ_1p20V_25C_sensitivity.lib" };
    ceslope::kit::project_root().join("liberty").join(name)
}

fn prepare(kit: &str, scratch: &Scratch) -> (PathSet, Runner) {
    let kit = Kit::load(kit).unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let set = PathSet::prepare(&kit, &kit.corners[0], &runner).unwrap();
    (set, runner)
}

/// The kit's paths timed in OpenSTA from the committed library, and the folder of the runs.
fn timed(kit: &str, scratch: &Scratch) -> (PathSet, PathBuf, Vec<sta::Report>) {
    let (set, _) = prepare(kit, scratch);
    let (_, th) = path::read_library(&set, &library(kit)).unwrap();
    let folder = scratch.join("sta");
    let reports = path::opensta_reports(&set, &library(kit), &th, &folder).unwrap();
    (set, folder, reports)
}

// HAND CALCULATION
// The six-inverter chain summed from ceslope's own reading of the written tables, at each
// stage's slew and load, must give OpenSTA's path delay, so a slew or load that OpenSTA takes
// differently from the deck shows up as a stage.
#[test]
fn six_inverters_sum_to_the_opensta_delay() {
    for kit in ["sky130", "sg13g2"] {
        let scratch = Scratch::new(&format!("paths-sum-{kit}")).unwrap();
        let (set, _) = prepare(kit, &scratch);
        let (text, th) = path::read_library(&set, &library(kit)).unwrap();
        let reports = path::opensta_reports(&set, &library(kit), &th, &scratch.join("sta")).unwrap();
        let chain = set.paths.iter().find(|p| p.name == "inv6").unwrap();
        for report in reports.iter().filter(|r| r.path == "inv6") {
            let (sum, stages) = sta::stage_sum(&text, &set, chain, &chain.tied(report.tie).1, report.input_rises).unwrap();
            for ((slew, load, delay), stage) in stages.iter().zip(&report.stages) {
                println!(
                    "{kit} inv6 {} {}: own {:.3} ps at slew {:.3} ps and {:.4} fF, OpenSTA {:.3} ps at {:.4} fF",
                    path::edge_name(report.input_rises),
                    stage.pin,
                    delay * 1e12,
                    slew * 1e12,
                    load * 1e15,
                    stage.delay * 1e12,
                    stage.cap * 1e15
                );
            }
            let share = sum / report.arrival - 1.0;
            println!(
                "{kit} inv6 {}: own sum {:.3} ps, OpenSTA {:.3} ps, {:+.4}%",
                path::edge_name(report.input_rises),
                sum * 1e12,
                report.arrival * 1e12,
                100.0 * share
            );
            assert!(share.abs() <= path::SUM_BOUND, "{kit}: {share}");
        }
    }
}

// DECK AGAINST ITSELF
// Every stage measure of the deck is held between the same thresholds as the path measure,
// so the stage delays must add up to the path delay. A stage measured on the wrong edge finds
// a later crossing and breaks the sum.
#[test]
fn stage_delays_of_the_deck_add_up_to_the_path() {
    let scratch = Scratch::new("paths-deck").unwrap();
    let (set, runner) = prepare("sg13g2", &scratch);
    let (_, th) = path::read_library(&set, &library("sg13g2")).unwrap();
    let nominal = path::nominal_times(&set, &th, &runner).unwrap();
    for (_, times) in &nominal.times {
        let sum: f64 = times.stages.iter().map(|(delay, _)| delay).sum();
        println!(
            "sg13g2 {} {}: stages {:.3} ps, path {:.3} ps",
            times.path,
            path::edge_name(times.input_rises),
            sum * 1e12,
            times.delay * 1e12
        );
        assert!((sum - times.delay).abs() < 0.05e-12, "{times:?}");
    }
}

// SPEF AND DECK
#[test]
fn spef_and_deck_carry_the_same_wires() {
    let scratch = Scratch::new("paths-spef").unwrap();
    let (set, folder, _) = timed("sky130", &scratch);

    let written = spef::read_caps(&std::fs::read_to_string(folder.join("paths.spef")).unwrap()).unwrap();
    let deck = spef::deck_caps(&std::fs::read_to_string(folder.join("paths.sp")).unwrap()).unwrap();
    assert_eq!(written.len(), 13, "{written:?}");
    spef::check(&written, &deck).unwrap();
    for cap in written.values() {
        assert!((cap - set.timing.wire).abs() < 1e-21);
    }
}

// TIE CLASSES
// The select path of sky130 runs OpenSTA once per side state of mux2i_2 S, each netlist tied to
// its own levels, and its stage rows must carry the edges of that tie. The report of the first
// tie read as the second fails on the edge of select_2/Y.
#[test]
fn each_tie_is_timed_from_its_own_netlist() {
    let scratch = Scratch::new("paths-ties").unwrap();
    let (set, folder, reports) = timed("sky130", &scratch);
    let select = set.paths.iter().find(|p| p.name == "select").unwrap();
    assert_eq!(select.ties().len(), 2);
    assert_eq!(reports.len(), 2 * 4);

    let mut labels = Vec::new();
    for j in 0..2 {
        let (tie, combination) = select.tied(j);
        let state = &select.stages[1].states[combination[1]];
        let pins: Vec<String> = state.levels.iter().map(|(pin, high)| format!(".{pin}(1'b{})", u8::from(*high))).collect();
        let verilog = std::fs::read_to_string(folder.join(format!("tie-{}/paths.v", j + 1))).unwrap();
        let line = verilog.lines().find(|line| line.contains(" select_2 ")).unwrap();
        assert_eq!(tie, j);
        assert!(line.contains(&pins.join(", ")), "{line}");
        labels.push(state.label());
    }
    labels.sort();
    assert_eq!(labels, ["A0=0 A1=1", "A0=1 A1=0"]);
    for rises in [true, false] {
        let edges: Vec<bool> = reports.iter().filter(|r| r.path == "select" && r.input_rises == rises).map(|r| r.stages[1].rises).collect();
        println!(
            "select {}: select_2/Y {:?} in the two ties",
            path::edge_name(rises),
            edges.iter().map(|r| path::edge_name(*r)).collect::<Vec<_>>()
        );
        assert_eq!(edges, [0, 1].map(|j| select.rises_after(&select.tied(j).1, 1, rises)));
        assert_ne!(edges[0], edges[1]);
    }

    let text = std::fs::read_to_string(folder.join("tie-1/sta.txt")).unwrap();
    assert!(sta::parse(&text, &set.paths, 0).unwrap().iter().all(|report| report.tie == 0));
    let error = format!("{:#}", sta::parse(&text, &set.paths, 1).unwrap_err());
    assert!(error.contains("select_2/Y"), "{error}");
}

// A net left out of the SPEF fails ceslope's own check, and a garbled value fails OpenSTA.
#[test]
fn a_bad_spef_fails() {
    let scratch = Scratch::new("paths-bad-spef").unwrap();
    let (set, folder, _) = timed("sg13g2", &scratch);
    let text = std::fs::read_to_string(folder.join("paths.spef")).unwrap();
    let deck = spef::deck_caps(&std::fs::read_to_string(folder.join("paths.sp")).unwrap()).unwrap();

    let start = text.find("*D_NET inv6_n3").unwrap();
    let end = start + text[start..].find("*END").unwrap() + "*END\n".len();
    let missing = format!("{}{}", &text[..start], &text[end..]);
    let error = spef::check(&spef::read_caps(&missing).unwrap(), &deck).unwrap_err();
    assert!(error.to_string().contains("no net inv6_n3"), "{error}");

    let garbled = text.replacen("*CAP\n1 inv6_1:Y 1", "*CAP\n1 inv6_1:Y one", 1);
    assert_ne!(garbled, text);
    assert!(spef::read_caps(&garbled).is_err());
    std::fs::write(folder.join("paths.spef"), &garbled).unwrap();
    let script = ceslope::kit::project_root().join("sta/paths.tcl");
    let run = folder.join("tie-1");
    let prelude = sta::prelude(&set, &library("sg13g2"), &run.join("paths.v"), &folder.join("paths.spef"), &script);
    let error = sta::run(&run, &prelude).unwrap_err();
    println!("garbled SPEF: {error}");
}

// OPENSTA REPORT
#[test]
fn a_missing_or_garbled_report_line_fails() {
    let scratch = Scratch::new("paths-report").unwrap();
    let (set, folder, _) = timed("sg13g2", &scratch);
    let text = std::fs::read_to_string(folder.join("tie-1/sta.txt")).unwrap();
    sta::parse(&text, &set.paths, 0).unwrap();

    let arrival = text.lines().find(|line| line.contains("data arrival time")).unwrap();
    let stage = text.lines().find(|line| line.contains(" inv6_3/Y (")).unwrap();
    let cases = [
        ("no arrival line", text.replacen(arrival, "", 1)),
        ("garbled arrival", text.replacen(arrival, &arrival.replace("0.", "O."), 1)),
        ("no stage row", text.replacen(stage, "", 1)),
        ("swapped edge", text.replacen(stage, &stage.replace(" v inv6_3/Y", " ^ inv6_3/Y"), 1)),
        ("no end marker", text.replacen("ceslope-path-end inv6 rise", "", 1)),
        (
            "a path missing",
            text.replace("ceslope-path sample fall", "ceslope-path other fall")
                .replace("ceslope-path-end sample fall", "ceslope-path-end other fall"),
        ),
    ];
    for (what, case) in cases {
        assert_ne!(case, text, "{what}");
        assert!(sta::parse(&case, &set.paths, 0).is_err(), "{what}");
    }
}

// The command with a build folder relative to where it runs, as CI calls it.
#[test]
fn check_paths_runs_from_a_relative_build_folder() {
    let scratch = Scratch::new("paths-cli").unwrap();
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_ceslope"))
        .args(["check-paths", "--kit", "sg13g2", "--build", "build", "--jobs", "2", "--liberty"])
        .arg(std::fs::canonicalize(library("sg13g2")).unwrap())
        .current_dir(scratch.path())
        .env_remove("CESLOPE_CACHE")
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(stdout.lines().filter(|line| line.contains(": OpenSTA ") && line.contains("(bound 10%)")).count(), 4, "{stdout}");
    assert!(scratch.join("build/paths/sg13g2/typ_1p20V_25C/tie-1/sta.txt").is_file());
    assert!(!scratch.join("build/paths/sg13g2/typ_1p20V_25C/tie-2").exists());
}

// A library of the other kit is refused before OpenSTA runs.
#[test]
fn a_library_of_another_supply_fails() {
    let scratch = Scratch::new("paths-supply").unwrap();
    let (set, _) = prepare("sky130", &scratch);
    let text = std::fs::read_to_string(library("sky130")).unwrap();
    let other = scratch.join("other.lib");
    std::fs::write(&other, text.replacen("nom_voltage : 1.8;", "nom_voltage : 1.2;", 1)).unwrap();
    let error = path::read_library(&set, &other).unwrap_err();
    assert!(error.to_string().contains("library at 1.2 V") && error.to_string().contains("runs at 1.8 V"), "{error}");
    assert!(path::read_library(&set, &library("sg13g2")).is_err());
    assert!(path::read_library(&set, &scratch.join("missing.lib")).is_err());
}

// SECOND SIMULATION OF THE PATH SIGMA
// The path deck's sigma on the sg13g2 sample path is held to a first-order sum over direct
// samples of each stage alone at its own input slew and load. Each stage adds its own delay
// spread and its own output slew spread, carried into the later stages through the slopes of the
// written tables. The stage samples take seeds apart from the path deck's, so the two estimates
// share no draw. At 100 samples each sigma has a standard error near 7%, and the bound of 30%
// still fails a sigma off by a factor of the square root of 2.
#[test]
fn path_sigma_agrees_with_single_stage_samples() {
    const SAMPLES: u32 = 100;
    const BOUND: f64 = 0.30;
    let scratch = Scratch::new("paths-sigma").unwrap();
    let (set, runner) = prepare("sg13g2", &scratch);
    let (text, th) = path::read_library(&set, &library("sg13g2")).unwrap();
    let nominal = path::nominal_times(&set, &th, &runner).unwrap();
    let chain = set.paths.iter().find(|p| p.name == "sample").unwrap();
    let p = set.paths.iter().position(|p| p.name == "sample").unwrap();

    for rises in [true, false] {
        let (combination, times) = nominal.slowest("sample", rises).unwrap();
        let tables = sta::stage_tables(&text, &set, chain, combination, rises).unwrap();
        let mut slews = vec![set.timing.slew];
        slews.extend(times.stages.iter().map(|(_, slew)| *slew));

        // slopes of delay and output slew on the input slew
        let (a, b): (Vec<f64>, Vec<f64>) = tables
            .iter()
            .zip(&slews)
            .map(|(table, slew)| {
                let step = 0.05 * slew;
                let (d1, s1) = table.at(slew + step);
                let (d0, s0) = table.at(slew - step);
                ((d1 - d0) / (2.0 * step), (s1 - s0) / (2.0 * step))
            })
            .unzip();

        let mut variance = 0.0;
        for (k, stage) in chain.stages.iter().enumerate() {
            let mut coupling = 0.0;
            let mut carried = 1.0;
            for j in k + 1..chain.stages.len() {
                coupling += a[j] * carried;
                carried *= b[j];
            }
            let mut cell = Cell::prepare(&set.kit, &set.corner, &stage.cell, Load::Mismatch).unwrap();
            cell.kit.seed_base += 500_000;
            let arcs = logic::truth_table(&set.cells[&stage.cell], &runner).unwrap().arcs();
            let arc = arcs.iter().find(|arc| arc.input == stage.input).unwrap();
            let into = if k == 0 { rises } else { chain.rises_after(combination, k - 1, rises) };
            let got = montecarlo::direct_samples(&cell, arc, (slews[k], tables[k].load), &th, SAMPLES, &runner).unwrap();
            let edge = got.edges.iter().find(|e| e.state == combination[k] && e.input_rises == into).unwrap();
            let (var_d, var_s, cov) = moments(&edge.delay, &edge.transition);
            println!(
                "sg13g2 sample {} stage {} {}: sigma {:.3} ps, slew sigma {:.3} ps, correlation {:+.3}, carried {:+.3}",
                path::edge_name(rises),
                k + 1,
                stage.cell,
                var_d.sqrt() * 1e12,
                var_s.sqrt() * 1e12,
                cov / (var_d * var_s).sqrt(),
                coupling
            );
            variance += var_d + coupling * coupling * var_s + 2.0 * coupling * cov;
        }

        let samples = path::sample_times(&set, &th, &nominal.choice, SAMPLES, &runner).unwrap();
        let (_, _, deck) = path::delay_spreads(&samples).unwrap().into_iter().find(|(name, r, _)| name == "sample" && *r == rises).unwrap();
        let predicted = variance.sqrt();
        let error = predicted / deck.sigma - 1.0;
        println!(
            "sg13g2 sample {}: path deck sigma {:.3} +- {:.3} ps, first order from single stages {:.3} ps, {:+.1}% (bound {:.0}%)",
            path::edge_name(rises),
            deck.sigma * 1e12,
            deck.sigma_error * 1e12,
            predicted * 1e12,
            100.0 * error,
            100.0 * BOUND
        );
        assert_eq!(nominal.choice.rise[p].len(), chain.stages.len());
        assert!(error.abs() <= BOUND, "{error}");
    }
}

/// Variance of each and covariance of the two (N - 1).
fn moments(x: &[f64], y: &[f64]) -> (f64, f64, f64) {
    let n = x.len() as f64;
    let (mx, my) = (x.iter().sum::<f64>() / n, y.iter().sum::<f64>() / n);
    let sum = |f: &dyn Fn(usize) -> f64| (0..x.len()).map(f).sum::<f64>() / (n - 1.0);
    (sum(&|i| (x[i] - mx).powi(2)), sum(&|i| (y[i] - my).powi(2)), sum(&|i| (x[i] - mx) * (y[i] - my)))
}

// SINGLE-STAGE POCV PATH
// sg13g2_inv_1 is written with sensitivity sigma on a small grid around the path's drive and
// load, and timed in OpenSTA's POCV mode at three sigma at a point off that grid in both axes.
// OpenSTA's arrival must equal the nominal delay plus three sigmas that ceslope reads from its
// own table there. The same arrival against the sigma of the other output edge must miss.
#[test]
fn opensta_applies_the_written_sigma_at_three_sigma() {
    let kit = Kit::load("sg13g2").unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let scratch = Scratch::new("paths-pocv").unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let inputs = common::sigma_inputs(&kit, &corner, &runner);
    let cell = "sg13g2_inv_1";
    let (slew, load) = (80e-12, 5e-15);
    let grid = Grid { slews: vec![slew, 1.02 * slew], loads: vec![load, 1.02 * load] };
    let plan = CellPlan { sigma: Some(&inputs), grid: Some(grid), rounds: Some(0) };
    let result = characterize_cell(&kit, &corner, cell, &plan, &runner, &mut Vec::new()).unwrap();
    assert!(result.sigma_misses.is_empty(), "{:?}", result.sigma_misses);
    let rails = library_rails(&kit, &corner);
    let header = kit_header(&corner, cell).unwrap();
    let library = Library { name: "pocv".into(), command: "single-stage POCV test".into(), header, rails, cells: vec![result.model] };
    let path = scratch.join("pocv.lib");
    std::fs::write(&path, library.write()).unwrap();

    let (slew, load) = (1.01 * slew, 1.01 * load);
    let edges = pocv::single_stage(&path, cell, slew, load, &scratch.join("sta")).unwrap();
    for edge in &edges {
        println!(
            "{cell} {}: OpenSTA {:.3} ps at three sigma, nominal {:.3} ps plus three times {:.4} ps, {:+.3}% (bound {:.0}%)",
            path::edge_name(edge.input_rises),
            edge.arrival * 1e12,
            edge.nominal * 1e12,
            edge.sigma * 1e12,
            100.0 * edge.error(),
            100.0 * pocv::BOUND
        );
        assert!(edge.passes(), "{edge:?}");
    }

    // the rise table's sigma on the fall arrival, and the other way round
    let [rising, falling] = &edges[..] else { panic!("{edges:?}") };
    for (edge, other) in [(rising, falling), (falling, rising)] {
        let wrong = pocv::PocvEdge { sigma: other.sigma, ..edge.clone() };
        println!("{cell} {} with the other edge's sigma: {:+.3}%", path::edge_name(edge.input_rises), 100.0 * wrong.error());
        assert!(!wrong.passes(), "{wrong:?}");
    }
}
