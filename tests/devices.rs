use ceslope::device::die::{self, Die};
use ceslope::device::extract::{self, Definition};
use ceslope::device::plan::{Kind, Size, size_plan};
use ceslope::device::run_dies;
use ceslope::kit::{Corner, Kit, Load};
use ceslope::scratch::Scratch;
use ceslope::spice::deck::{self, Deck, num};
use ceslope::spice::runner::Runner;

// SETUP

fn setup(name: &str) -> (Kit, Corner, Vec<Size>) {
    let kit = Kit::load(name).unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let plan = size_plan(&kit).unwrap();
    (kit, corner, plan)
}

fn runner(test: &str) -> (Runner, Scratch) {
    let scratch = Scratch::new(&format!("devices-{test}")).unwrap();
    (Runner::new(scratch.path(), 2).unwrap(), scratch)
}

fn nominal_deck(kit: &Kit, corner: &Corner, plan: &[Size]) -> Deck {
    let models = deck::model_block(kit, corner, Load::Nominal).unwrap();
    die::die_deck(kit, corner, plan, 0, &models).unwrap()
}

/// Runs a deck that must fail, and returns its message once it is known that nothing was cached.
fn failure(runner: &Runner, deck: &Deck) -> String {
    let message = format!("{:#}", runner.run(deck).unwrap_err());
    assert!(message.contains("deck.sp"), "the failure does not name the deck: {message}");
    assert!(runner.cache.get(&deck.key()).unwrap().is_none(), "a failed die was cached");
    message
}

fn on_current(die: &Die, k: usize) -> f64 {
    *die.curves[k].current[1].last().unwrap()
}

// FAILED DIES

#[test]
fn a_truncated_die_rawfile_fails() {
    let (kit, corner, plan) = setup("sky130");
    let (runner, _scratch) = runner("truncated");
    let mut deck = nominal_deck(&kit, &corner, &plan);
    deck.text = deck.text.replace("\nquit\n", "\nshell truncate -s 200000 die.raw\nquit\n");
    let message = failure(&runner, &deck);
    assert!(message.contains("truncated"), "{message}");
}

#[test]
fn a_die_without_one_ammeter_vector_fails() {
    let (kit, corner, plan) = setup("sky130");
    let (runner, _scratch) = runner("ammeter");
    let mut deck = nominal_deck(&kit, &corner, &plan);
    assert!(deck.text.contains(" i(vam3) "));
    deck.text = deck.text.replace(" i(vam3) ", " ");
    let message = failure(&runner, &deck);
    assert!(message.contains("no vector i(vam3)"), "{message}");
}

#[test]
fn a_die_with_a_warning_outside_the_kit_list_fails() {
    let (kit, corner, plan) = setup("sg13g2");
    let (runner, _scratch) = runner("warning");
    let good = nominal_deck(&kit, &corner, &plan);
    assert_eq!(good.allowed, kit.allowed_model_issues);
    runner.run(&good).unwrap();

    // an index past the end of a vector is a warning, and ngspice still exits with status 0
    let mut warned = good.clone();
    warned.text = good.text.replace("\nrusage space\n", "\nlet probe = v(g)[100000000]\nrusage space\n");
    assert_ne!(warned.text, good.text);
    let message = failure(&runner, &warned);
    assert!(message.contains("Warning: upper limit 100000000"), "{message}");
}

#[test]
fn a_die_that_ngspice_aborts_fails() {
    let (kit, corner, mut plan) = setup("sky130");
    let (runner, _scratch) = runner("abort");
    // L = 0.1 um lies in no bin, so ngspice finds no model for it and stops
    plan[1].l = 0.1;
    assert!(kit.check_size(&plan[1].device, plan[1].w, plan[1].l, 1).is_err());
    let deck = nominal_deck(&kit, &corner, &plan);
    let message = failure(&runner, &deck);
    assert!(message.contains("die.raw") || message.contains("exit status"), "{message}");
}

// SECOND SIMULATION

/// Drain current of one device from an operating point deck that biases it directly.
fn operating_point(kit: &Kit, corner: &Corner, size: &Size, gate: f64, drain: f64, runner: &Runner) -> f64 {
    let (models, spiceinit) = deck::model_block(kit, corner, Load::Nominal).unwrap();
    let vdd = corner.vdd;
    let length = |um: f64| num(um * 1e-6 / kit.netlist_scale);
    let params = format!("w={} l={} {}={}", length(size.w), length(size.l), kit.finger_parameter, size.fingers);
    let device = if size.pmos {
        format!("vg g 0 {}\nvd dn 0 {}\nvam d dn 0\nx1 d g vdd vdd {} {params}\n", num(vdd - gate), num(vdd - drain), size.device)
    } else {
        format!("vg g 0 {}\nvd dn 0 {}\nvam dn d 0\nx1 d g 0 0 {} {params}\n", num(gate), num(drain), size.device)
    };
    let text = format!(
        "* operating point of {}\n{models}.temp {}\nvsupply vdd 0 {}\n{device}.control\nset filetype=ascii\nop\nwrite op.raw i(vam)\nquit\n.endc\n.end\n",
        size.label(),
        corner.temp,
        num(vdd)
    );
    let mut deck = Deck::plain("op".into(), text, spiceinit, 0);
    deck.raw = Some("op.raw".into());
    deck.allowed = kit.allowed_model_issues.clone();
    let output = runner.run(&deck).unwrap();
    output.plots[0].vector("i(vam)").unwrap()[0]
}

// One PMOS among the two, so a VCVS of the wrong sign fails. A PMOS gate taken from ground
// instead of VDD gives the same |Vgs| at VDD/2, so 3 VDD/4 is run as well.
#[test]
fn die_currents_equal_single_device_operating_points() {
    for (name, device, w, l, kind) in
        [("sky130", "sky130_fd_pr__nfet_01v8", 1.0, 0.15, Kind::Grid), ("sg13g2", "sg13_lv_pmos", 1.12, 0.13, Kind::Cell)]
    {
        let (kit, corner, plan) = setup(name);
        let (runner, _scratch) = runner(&format!("second-{name}"));
        let at = plan.iter().position(|size| size.device == device && size.w == w && size.l == l && size.kind == kind).unwrap();
        let die = run_dies(&kit, &corner, &plan, &[0], &runner).unwrap().remove(0);
        let curve = die.curves.iter().find(|curve| curve.place.size == at).unwrap();
        for share in [0.5, 0.75] {
            let gate = share * corner.vdd;
            let point = die.vg.iter().position(|vg| (vg - gate).abs() < 1e-9).unwrap();
            for (which, vd) in die.vd.iter().enumerate() {
                let swept = curve.current[which][point];
                let single = operating_point(&kit, &corner, &plan[at], gate, *vd, &runner);
                println!("{name} {} at |Vg| {gate} V, |Vd| {vd} V: die {swept:.8e} A, single {single:.8e} A", plan[at].label());
                assert!(swept > 1e-7, "{swept:e} A is not an on-current");
                // at the default reltol the sweep left a PSP current 2.5e-4 from its operating point
                assert!(((swept - single) / single).abs() < 1e-5, "die {swept:e} A against single device {single:e} A");
            }
        }
    }
}

// DETERMINISM AND MISMATCH

#[test]
fn dies_repeat_and_each_copy_draws_its_own_mismatch() {
    for name in ["sky130", "sg13g2"] {
        let (kit, corner, plan) = setup(name);
        let (first, _a) = runner(&format!("repeat-a-{name}"));
        let (second, _b) = runner(&format!("repeat-b-{name}"));
        let dies = run_dies(&kit, &corner, &plan, &[0, 1, 2], &first).unwrap();
        let again = run_dies(&kit, &corner, &plan, &[1], &second).unwrap().remove(0);
        assert_eq!(second.stats().runs, 1);
        assert_eq!(dies[1], again, "{name}: die 1 differs between two runs");

        let (nominal, one, two) = (&dies[0], &dies[1], &dies[2]);
        let changed = (0..one.curves.len()).filter(|&k| on_current(one, k) != on_current(two, k)).count();
        assert_eq!(changed, one.curves.len(), "{name}: seeds {} and {} share on-currents", one.seed, two.seed);

        for (at, size) in plan.iter().enumerate().filter(|(_, size)| size.kind == Kind::Cell) {
            let copies: Vec<usize> = (0..one.curves.len()).filter(|&k| one.curves[k].place.size == at).collect();
            assert_eq!(copies.len(), 10);
            let currents: Vec<f64> = copies.iter().map(|&k| on_current(one, k)).collect();
            let mean = currents.iter().sum::<f64>() / 10.0;
            let sigma = (currents.iter().map(|c| (c - mean).powi(2)).sum::<f64>() / 9.0).sqrt();
            println!("{name} {}: on-current of the ten copies on die 1 {mean:.4e} A, sigma {:.3}%", size.label(), 100.0 * sigma / mean);
            // Copies of the nominal die differ by solver noise near 1e-15, so a draw of its own
            // must move a copy by far more.
            for (i, a) in currents.iter().enumerate() {
                assert!(currents[i + 1..].iter().all(|b| (b - a).abs() > 1e-6 * mean), "{name} {}: two copies share a draw", size.label());
            }
            assert!(sigma > 1e-3 * mean, "{name} {}: the copies do not spread", size.label());
            let nominal_currents: Vec<f64> = copies.iter().map(|&k| on_current(nominal, k)).collect();
            let first = nominal_currents[0];
            assert!(nominal_currents.iter().all(|c| (c - first).abs() < 1e-9 * first), "{name}: nominal copies differ");
        }
    }
}

// EXTRACTION AGAINST A PLAIN READING

/// Vth_cW read by linear interpolation of the raw current, and S at Vth_sl from a two-point
/// difference of the raw log10 current, on a nominal curve of each kit. A factor of two in the
/// current target or the natural log in S lands far outside these bounds.
#[test]
fn extracted_thresholds_agree_with_a_plain_reading_of_the_raw_current() {
    for (name, device, w, l) in [("sky130", "sky130_fd_pr__nfet_01v8", 1.0, 0.15), ("sg13g2", "sg13_lv_pmos", 1.0, 0.5)] {
        let (kit, corner, plan) = setup(name);
        let (runner, _scratch) = runner(&format!("plain-{name}"));
        let at = plan.iter().position(|size| size.device == device && size.w == w && size.l == l && size.kind == Kind::Grid).unwrap();
        let die = run_dies(&kit, &corner, &plan, &[0], &runner).unwrap().remove(0);
        let curve = die.curves.iter().find(|curve| curve.place.size == at).unwrap();
        let step = die.vg[1] - die.vg[0];
        for (which, vd) in die.vd.iter().enumerate() {
            let current = &curve.current[which];
            let figures =
                extract::extract(&extract::Curve { vg: &die.vg, current, w, l, low_vd: which == 0 }, extract::Settings::default()).unwrap();
            let value = |definition| figures.iter().find(|(d, _)| *d == definition).unwrap().1.unwrap();

            // Vth_cW
            let target = extract::CURRENT_PER_WIDTH * w;
            let k = (0..current.len() - 1).find(|&k| current[k] < target && current[k + 1] >= target).unwrap();
            let plain = die.vg[k] + step * (target - current[k]) / (current[k + 1] - current[k]);
            let extracted = value(Definition::ConstantWidth);
            println!("{name} {device} {w}/{l} Vd {vd} V: Vth_cW {extracted:.6} V extracted, {plain:.6} V by linear interpolation");
            assert!((extracted - plain).abs() < 1e-3, "{name} Vd {vd}: Vth_cW {extracted} V against {plain} V");

            // S at Vth_sl
            let threshold = value(Definition::Slope(extract::S_TH));
            let k = die.vg.iter().rposition(|&v| v <= threshold).unwrap();
            let slope = step / (current[k + 1].log10() - current[k].log10());
            println!("{name} {device} {w}/{l} Vd {vd} V: Vth_sl {threshold:.6} V, two-point S there {slope:.4} V/decade");
            assert!((slope / extract::S_TH - 1.0).abs() < 0.05, "{name} Vd {vd}: S {slope} V/decade at Vth_sl");
        }
    }
}
