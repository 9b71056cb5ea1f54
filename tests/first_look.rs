use ceslope::cell::Cell;
use ceslope::cell::arcs::Arc;
use ceslope::cell::logic::truth_table;
use ceslope::cell::montecarlo::{Samples, direct_samples, spread};
use ceslope::cell::nominal::Thresholds;
use ceslope::cell::nominal::{Key, Points, Sweep};
use ceslope::cell::sensitivity::SigmaSweep;
use ceslope::flow::group_models;
use ceslope::flow::{kit_header, scales, thresholds};
use ceslope::kit::{Kit, Load};
use ceslope::scratch::Scratch;
use ceslope::spice::runner::Runner;

mod common;

struct Bench {
    nominal: Cell,
    mismatch: Cell,
    th: Thresholds,
    point: (f64, f64),
}

/// The cell at its kit's typical corner, with a point halfway between the 3rd and 4th index of
/// both kit axes, so it lies on neither.
fn bench(kit: &str, cell: &str) -> Bench {
    let kit = Kit::load(kit).unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let header = kit_header(&corner, cell).unwrap();
    let unit = scales(&header).unwrap();
    let slews = header.template.slew_axis();
    let loads = header.template.load_axis();
    let point = (0.5 * (slews[2] + slews[3]) * unit.time, 0.5 * (loads[2] + loads[3]) * unit.capacitance);
    Bench {
        nominal: Cell::prepare(&kit, &corner, cell, Load::Nominal).unwrap(),
        mismatch: Cell::prepare(&kit, &corner, cell, Load::Mismatch).unwrap(),
        th: thresholds(&header),
        point,
    }
}

fn arc(bench: &Bench, input: &str, runner: &Runner) -> Arc {
    let table = truth_table(&bench.nominal, runner).unwrap();
    table.arcs().into_iter().find(|a| a.input == input).unwrap_or_else(|| panic!("{} has no arc from {input}", bench.nominal.name()))
}

// STATISTICS

#[test]
fn spread_of_a_known_set() {
    // squares about the mean 2.5 add up to 5, over N - 1 = 3
    let four = spread(&[4.0, 1.0, 3.0, 2.0]).unwrap();
    assert_eq!((four.count, four.mean), (4, 2.5));
    assert!((four.sigma - (5.0f64 / 3.0).sqrt()).abs() < 1e-15, "{}", four.sigma);
    assert!((four.sigma_error - four.sigma / 6.0f64.sqrt()).abs() < 1e-15);

    let two = spread(&[3.0, 5.0]).unwrap();
    assert!((two.sigma - 2.0f64.sqrt()).abs() < 1e-15 && (two.sigma_error - 1.0).abs() < 1e-15, "{two:?}");
    assert_eq!(spread(&[7.0, 7.0]).unwrap().sigma, 0.0);
}

#[test]
fn spread_of_one_sample_fails() {
    assert!(spread(&[1e-11]).unwrap_err().to_string().contains("at least 2 samples"));
    assert!(spread(&[]).is_err());
    assert!(spread(&[1e-11, f64::NAN, 2e-11]).is_err());
    assert!(spread(&[1e-11, f64::INFINITY]).is_err());
}

// REFUSED BEFORE ANY RUN

#[test]
fn one_sample_or_nominal_models_are_refused() {
    let bench = bench("sg13g2", "sg13g2_inv_1");
    let scratch = Scratch::new("mc-refused").unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let arc = arc(&bench, "A", &runner);
    let before = runner.stats().runs;

    let single = direct_samples(&bench.mismatch, &arc, bench.point, &bench.th, 1, &runner).unwrap_err();
    assert!(single.to_string().contains("at least 2 samples"), "{single:#}");
    let nominal = direct_samples(&bench.nominal, &arc, bench.point, &bench.th, 2, &runner).unwrap_err();
    assert!(nominal.to_string().contains("mismatch models"), "{nominal:#}");
    assert_eq!(runner.stats().runs, before);
}

// SEEDS

fn two_samples(bench: &Bench, arc: &Arc, name: &str) -> Samples {
    let scratch = Scratch::new(name).unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let samples = direct_samples(&bench.mismatch, arc, bench.point, &bench.th, 2, &runner).unwrap();
    assert_eq!((samples.simulated, samples.cached), (2, 0));
    samples
}

// Each pass runs in a folder of its own with its own cache, so the repeat is a fresh simulation.
#[test]
fn seeds_differ_and_repeat() {
    for (kit, cell, input) in [("sky130", "sky130_fd_sc_hd__a21oi_1", "B1"), ("sg13g2", "sg13g2_inv_1", "A")] {
        let bench = bench(kit, cell);
        let scratch = Scratch::new(&format!("mc-arc-{cell}")).unwrap();
        let arc = arc(&bench, input, &Runner::new(scratch.path(), 2).unwrap());
        let first = two_samples(&bench, &arc, &format!("mc-first-{cell}"));
        let again = two_samples(&bench, &arc, &format!("mc-again-{cell}"));
        assert_eq!(first, again, "{cell}: the same seeds gave other values");
        assert_ne!(first.seeds[0], first.seeds[1]);
        for edge in &first.edges {
            assert_ne!(
                edge.delay[0], edge.delay[1],
                "{cell} state {} input rise {}: two seeds gave one delay",
                edge.state, edge.input_rises
            );
        }
    }
}

// FIRST LOOK

fn first_look(kit: &str, cell: &str, input: &str) {
    let bench = bench(kit, cell);
    let scratch = Scratch::new(&format!("first-look-{cell}")).unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let arc = arc(&bench, input, &runner);
    let before = runner.costs().len();
    let samples = direct_samples(&bench.mismatch, &arc, bench.point, &bench.th, 200, &runner).unwrap();
    assert_eq!(samples.simulated + samples.cached, 200);

    // SENSITIVITY SIGMA AT THE SAME POINT
    let kit_file = Kit::load(kit).unwrap();
    let inputs = common::sigma_inputs(&kit_file, &bench.nominal.corner, &runner);
    let arcs = vec![arc.clone()];
    let mut nominal = Sweep::new(&bench.nominal, &arcs, &bench.th, &runner);
    let models = group_models(&bench.nominal, &inputs).unwrap();
    let mut sweep = SigmaSweep::new(&bench.nominal, &arcs, &bench.th, &runner, &mut nominal, models).unwrap();
    sweep.ensure_points(&[bench.point]).unwrap();

    let ps = 1e12;
    println!("{cell} {}-{} at slew {:.2} ps, load {:.3} fF, 200 samples", arc.input, arc.output, bench.point.0 * ps, bench.point.1 * 1e15);
    for edge in &samples.edges {
        let delay = edge.delay_spread().unwrap();
        let transition = edge.transition_spread().unwrap();
        println!(
            "  {} input {}: delay mean {:.2} ps, sigma {:.3} +- {:.3} ps ({:.2}%), transition mean {:.2} ps, sigma {:.3} +- {:.3} ps ({:.2}%)",
            arc.states[edge.state].label(),
            if edge.input_rises { "rise" } else { "fall" },
            delay.mean * ps,
            delay.sigma * ps,
            delay.sigma_error * ps,
            100.0 * delay.sigma / delay.mean,
            transition.mean * ps,
            transition.sigma * ps,
            transition.sigma_error * ps,
            100.0 * transition.sigma / transition.mean,
        );
        let model = sweep.sigma(&Key::new(0, edge.state, edge.input_rises, bench.point.0, bench.point.1)).unwrap();
        let against = |ours: f64, direct: f64, error: f64| {
            format!("{:+.1}% ({:+.1} standard errors)", 100.0 * (ours / direct - 1.0), (ours - direct) / error)
        };
        println!(
            "    sensitivity: delay sigma {:.3} ps {}, Vth_sl term alone {:.3} ps; transition sigma {:.3} ps {}, Vth_sl term alone {:.3} ps",
            model.delay * ps,
            against(model.delay, delay.sigma, delay.sigma_error),
            model.delay_threshold * ps,
            model.transition * ps,
            against(model.transition, transition.sigma, transition.sigma_error),
            model.transition_threshold * ps
        );
        assert!(delay.sigma > 0.0 && transition.sigma > 0.0, "{cell} state {} has a zero sigma", edge.state);
    }

    let costs = &runner.costs()[before..];
    let cpu: f64 = costs.iter().map(|c| c.cpu_seconds).sum();
    let transients: usize = costs.iter().map(|c| c.transients).sum();
    println!(
        "  cost: {} decks, {transients} transients, {cpu:.1} CPU s, {:.3} CPU s per deck, {:.4} CPU s per transient",
        costs.len(),
        cpu / costs.len() as f64,
        cpu / transients as f64
    );
}

#[test]
fn first_look_a21oi_1_b1() {
    first_look("sky130", "sky130_fd_sc_hd__a21oi_1", "B1");
}

#[test]
fn first_look_inv_1_a() {
    first_look("sg13g2", "sg13g2_inv_1", "A");
}
