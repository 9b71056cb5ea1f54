use ceslope::cell::Cell;
use ceslope::cell::arcs::Arc;
use ceslope::cell::bench::{BenchRun, bench_deck, instance_values, shift_setting, transistor_path};
use ceslope::cell::logic::truth_table;
use ceslope::cell::nominal::{Key, Points, Sweep, Thresholds, arc_runs};
use ceslope::cell::sensitivity::{DrawModel, GroupModel, SigmaSweep, check_shift, groups};
use ceslope::flow::{kit_header, thresholds};
use ceslope::kit::{Kit, Load};
use ceslope::scratch::Scratch;
use ceslope::spice::control::own_name;
use ceslope::spice::runner::Runner;

// SETUP

fn prepare(kit: &str, name: &str) -> (Cell, Thresholds, Vec<f64>, Vec<f64>) {
    let kit = Kit::load(kit).unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let cell = Cell::prepare(&kit, &corner, name, Load::Nominal).unwrap();
    let header = kit_header(&corner, name).unwrap();
    let th = thresholds(&header);
    let unit = ceslope::flow::scales(&header).unwrap();
    let slews = header.template.slew_axis().iter().map(|s| s * unit.time).collect();
    let loads = header.template.load_axis().iter().map(|c| c * unit.capacitance).collect();
    (cell, th, slews, loads)
}

fn find_arc(cell: &Cell, runner: &Runner, input: &str) -> (Vec<Arc>, usize) {
    let arcs = truth_table(cell, runner).unwrap().arcs();
    let at = arcs.iter().position(|a| a.input == input).unwrap();
    (arcs, at)
}

// SECOND SIMULATION OF A DERIVATIVE

// The engine's central difference for one group, from a loop deck of truncated runs, against
// two decks of one full run each with the group's delvto set to its own value and one shift
// either way.
#[test]
fn a_derivative_equals_two_separate_decks() {
    let (cell, th, slews, loads) = prepare("sky130", "sky130_fd_sc_hd__a21oi_1");
    let scratch = Scratch::new("sensitivity-derivative").unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let (arcs, b1) = find_arc(&cell, &runner, "B1");
    let state = arcs[b1].states.iter().position(|s| s.label() == "A1=0 A2=0").unwrap();
    let point = (slews[4], loads[4]);
    let shift = 0.01;

    let models: Vec<GroupModel> = groups(&cell.subckt)
        .into_iter()
        .map(|group| GroupModel { group, draws: vec![DrawModel { param: "delvto".into(), sigma: shift, slope: 1.0 }], vth_sigma: 0.01 })
        .collect();
    let at = models.iter().position(|m| cell.subckt.devices[m.group.members[0]].gate == "B1" && m.group.model.contains("nfet")).unwrap();
    let mut nominal = Sweep::new(&cell, &arcs, &th, &runner);
    let mut sweep = SigmaSweep::new(&cell, &arcs, &th, &runner, &mut nominal, models).unwrap();
    sweep.ensure_points(&[point]).unwrap();
    let own = sweep.own(at, 0)[0];
    let member = &cell.subckt.devices[sweep.models()[at].group.members[0]];
    let target = format!("{}[delvto]", transistor_path(&cell, &member.name).unwrap());

    let mut misses = Vec::new();
    for (input_rises, run) in [true, false].into_iter().zip(arc_runs(&cell, &arcs[b1], state, &[point], &th)) {
        let engine = sweep.derivatives(&Key::new(b1, state, input_rises, point.0, point.1)).unwrap()[at][0];
        let single = |value: f64| {
            let shifted = BenchRun { shifts: vec![(target.clone(), value)], ..run.clone() };
            let deck = bench_deck(&cell, &format!("single-{value}"), "a21oi_1 B1 with delvto set", &[shifted], &th).unwrap();
            let measured = runner.run(&deck).unwrap().runs.remove(0);
            (measured["delay"], measured["slew"] / th.slew_derate)
        };
        let (down, up) = (single(own - shift), single(own + shift));
        let delay = (up.0 - down.0) / (2.0 * shift);
        let transition = (up.1 - down.1) / (2.0 * shift);
        println!(
            "{} {} input {}: own delvto {own:.6} V, delay {:.4} ps/V from the engine against {:.4} ps/V from two decks, transition {:.4} against {:.4} ps/V",
            member.name,
            arcs[b1].states[state].label(),
            if input_rises { "rising" } else { "falling" },
            engine.delay * 1e12,
            delay * 1e12,
            engine.transition * 1e12,
            transition * 1e12
        );
        for (what, ours, theirs) in [("delay", engine.delay, delay), ("transition", engine.transition, transition)] {
            if (ours / theirs - 1.0).abs() > 0.01 {
                misses.push(format!("{what} input rising {input_rises}: {ours:e} against {theirs:e}"));
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

// RELATIVE SHIFTS

// sky130 pfet_01v8_hvt at W/L 1/0.15 carries -14 mV of delvto at tt from its expression, so a
// shift written as an absolute value moves it 14 mV before the run starts. The deck reads the
// own value before its first run, and the engine holds every read-back shift against it.
#[test]
fn a_shift_is_relative_to_the_own_value() {
    let (cell, th, slews, loads) = prepare("sky130", "sky130_fd_sc_hd__a21oi_1");
    let scratch = Scratch::new("sensitivity-relative").unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let (arcs, b1) = find_arc(&cell, &runner, "B1");
    let device = cell
        .subckt
        .devices
        .iter()
        .find(|d| d.gate == "B1" && d.model == "sky130_fd_pr__pfet_01v8_hvt" && d.w_um == 1.0 && d.l_um == 0.15)
        .unwrap();
    let target = format!("{}[delvto]", transistor_path(&cell, &device.name).unwrap());
    let shift = 0.008;
    let run = arc_runs(&cell, &arcs[b1], 0, &[(slews[2], loads[2])], &th).remove(0);
    let index = shift_setting(&cell, 0);

    let read = |value: f64, label: &str| {
        let shifted = BenchRun { shifts: vec![(target.clone(), value)], ..run.clone() };
        let deck = bench_deck(&cell, label, "a21oi_1 B1 with one delvto shift", &[shifted], &th).unwrap();
        let measured = runner.run(&deck).unwrap().runs.remove(0);
        (measured[&own_name(index)], measured[&format!("setting_{index}")])
    };
    let present = instance_values(&cell, std::slice::from_ref(&target), &runner).unwrap()[0];
    let (own, relative) = read(present + shift, "relative");
    println!("{} {target}: own delvto {:.4} mV read in the deck before its run", device.name, 1e3 * own);
    assert!((own + 0.014).abs() < 1e-9, "own delvto {own} V");
    check_shift(&target, own, relative, shift).unwrap();

    let (own, absolute) = read(shift, "absolute");
    let message = check_shift(&target, own, absolute, shift).unwrap_err().to_string();
    println!("an absolute shift of {:.1} mV: {message}", 1e3 * shift);
    assert!(message.contains(&target), "{message}");
}
