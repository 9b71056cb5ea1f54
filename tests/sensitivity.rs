use ceslope::cell::Cell;
use ceslope::cell::arcs::Arc;
use ceslope::cell::bench::{BenchRun, bench_deck, instance_values, shift_setting, transistor_path};
use ceslope::cell::logic::truth_table;
use ceslope::cell::nominal::Grid;
use ceslope::cell::nominal::{Key, Points, Sweep, Thresholds, arc_runs};
use ceslope::cell::sensitivity::{DrawModel, GroupModel, SigmaSweep, check_shift, groups};
use ceslope::device::statistics::parse_cell_sigma;
use ceslope::flow::{CellPlan, characterize_cell, group_models, kit_header, thresholds};
use ceslope::kit::{Kit, Load};
use ceslope::liberty::sigma::read_sigma;
use ceslope::liberty::writer::Library;
use ceslope::scratch::Scratch;
use ceslope::spice::control::own_name;
use ceslope::spice::runner::Runner;

mod common;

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

// HAND CALCULATION OF TABLE ENTRIES

/// Sigma worked out from the printed derivatives and draws, with three planted errors.
#[derive(Debug, Clone, Copy)]
struct Worked {
    right: f64,
    variance: f64,      // the variance written as a sigma
    cross_flipped: f64, // each cross term of the wrong sign
    undivided: f64,     // no division by the group size
}

fn worked(models: &[GroupModel], derivatives: &[f64]) -> Worked {
    let (mut right, mut flipped, mut undivided) = (0.0, 0.0, 0.0);
    for (model, per_draw) in models.iter().zip(derivatives.chunks(4)) {
        let h = model.draws[0].slope;
        let a = per_draw[0] / h;
        let mut sum = a * a * model.vth_sigma * model.vth_sigma;
        let mut wrong = sum;
        for (p, draw) in model.draws.iter().enumerate().skip(1) {
            let r = per_draw[p] - a * draw.slope;
            sum += (r * r + 2.0 * a * r * draw.slope) * draw.sigma * draw.sigma;
            wrong += (r * r - 2.0 * a * r * draw.slope) * draw.sigma * draw.sigma;
        }
        let k = model.group.size() as f64;
        right += sum / k;
        flipped += wrong / k;
        undivided += sum;
    }
    Worked { right: right.sqrt(), variance: right, cross_flipped: flipped.sqrt(), undivided: undivided.sqrt() }
}

fn hand_check(kit_name: &str, cell_name: &str, input: &str, wanted_groups: usize) {
    let (cell, th, slews, loads) = prepare(kit_name, cell_name);
    let kit = Kit::load(kit_name).unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let scratch = Scratch::new(&format!("sensitivity-hand-{cell_name}")).unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let inputs = common::sigma_inputs(&kit, &corner, &runner);
    let (arcs, at) = find_arc(&cell, &runner, input);
    assert_eq!(arcs[at].states.len(), 1, "{cell_name} {input} has more than one side state");
    let point = (slews[3], loads[2]);

    let models = group_models(&cell, &inputs).unwrap();
    assert_eq!(models.len(), wanted_groups);
    let mut nominal = Sweep::new(&cell, &arcs, &th, &runner);
    let mut sweep = SigmaSweep::new(&cell, &arcs, &th, &runner, &mut nominal, models.clone()).unwrap();
    sweep.ensure_points(&[point]).unwrap();

    // the cell through the flow on a small grid at the point, written and read back by name
    let grid = Grid { slews: vec![point.0, 1.02 * point.0], loads: vec![point.1, 1.02 * point.1] };
    let plan = CellPlan { sigma: Some(&inputs), grid: Some(grid), rounds: Some(0) };
    let result = characterize_cell(&kit, &corner, cell_name, &plan, &runner, &mut Vec::new()).unwrap();
    assert!(result.sigma_misses.is_empty(), "{:?}", result.sigma_misses);
    let header = kit_header(&corner, cell_name).unwrap();
    let library =
        Library { name: "hand".into(), command: "hand check".into(), header: header.clone(), rails: vec![], cells: vec![result.model] };
    let written = read_sigma(&library.write(), cell_name, &arcs[at].output, input).unwrap();
    let unit = ceslope::flow::scales(&header).unwrap();
    let (slew, load) = (point.0 / unit.time, point.1 / unit.capacitance);

    let mut misses = Vec::new();
    for input_rises in [true, false] {
        let output_rises = input_rises != arcs[at].states[0].inverting;
        let per_group = sweep.derivatives(&Key::new(at, 0, input_rises, point.0, point.1)).unwrap();
        for (what, delay) in [("cell", true), ("transition", false)] {
            let mut g = Vec::new();
            for (model, per_draw) in models.iter().zip(&per_group) {
                let shown: Vec<String> = model
                    .draws
                    .iter()
                    .zip(per_draw)
                    .map(|(draw, d)| {
                        let value = if delay { d.delay } else { d.transition };
                        format!("{} g {:+.5e} s h {:+.5e} V sigma {:.5e}", draw.param, value, draw.slope, draw.sigma)
                    })
                    .collect();
                println!(
                    "  {} k {} s_v {:.4} mV: {}",
                    model.group.label(&cell.subckt),
                    model.group.size(),
                    1e3 * model.vth_sigma,
                    shown.join(", ")
                );
                let mut padded: Vec<f64> = per_draw.iter().map(|d| if delay { d.delay } else { d.transition }).collect();
                padded.resize(4, 0.0);
                g.extend(padded);
            }
            let mut padded_models = models.clone();
            for model in &mut padded_models {
                while model.draws.len() < 4 {
                    model.draws.push(DrawModel { param: "none".into(), sigma: 0.0, slope: 0.0 });
                }
            }
            let hand = worked(&padded_models, &g);
            let table = match (delay, output_rises) {
                (true, true) => &written.cell_rise,
                (true, false) => &written.cell_fall,
                (false, true) => &written.rise_transition,
                (false, false) => &written.fall_transition,
            };
            let entry = table.interpolate(slew, load) * unit.time;
            let error = |value: f64| value / entry - 1.0;
            let name = format!("{cell_name} {input} {what} output {}", if output_rises { "rise" } else { "fall" });
            println!(
                "{name}: written {:.5} ps, by hand {:.5} ps ({:+.4}%); variance as sigma {:+.1}%, cross terms flipped {:+.3}%, no division by k {:+.2}%",
                entry * 1e12,
                hand.right * 1e12,
                100.0 * error(hand.right),
                100.0 * error(hand.variance),
                100.0 * error(hand.cross_flipped),
                100.0 * error(hand.undivided)
            );
            if error(hand.right).abs() > 1e-3 {
                misses.push(format!("{name}: {:+.4}% from the written entry", 100.0 * error(hand.right)));
            }
            for (planted, value) in
                [("variance as sigma", hand.variance), ("cross terms flipped", hand.cross_flipped), ("no division by k", hand.undivided)]
            {
                let relevant = match planted {
                    "cross terms flipped" => models.iter().any(|m| m.draws.len() > 1),
                    "no division by k" => models.iter().any(|m| m.group.size() > 1),
                    _ => true,
                };
                if relevant && error(value).abs() <= 1e-3 {
                    misses.push(format!("{name}: {planted} lands within 0.1% of the written entry"));
                }
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

// Four draws a group with their cross terms.
#[test]
fn hand_calculation_of_sg13g2_nor2_2_a() {
    hand_check("sg13g2", "sg13g2_nor2_2", "A", 4);
}

// Groups of four fingers.
#[test]
fn hand_calculation_of_sky130_nand3_4_a() {
    hand_check("sky130", "sky130_fd_sc_hd__nand3_4", "A", 6);
}

// STATISTICS OF THE GROUPS

#[test]
fn a_size_missing_from_the_statistics_or_a_garbled_file_fails() {
    let (cell, ..) = prepare("sky130", "sky130_fd_sc_hd__a21oi_1");
    let kit = Kit::load("sky130").unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let scratch = Scratch::new("sensitivity-statistics").unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let mut inputs = common::sigma_inputs(&kit, &corner, &runner);
    assert_eq!(group_models(&cell, &inputs).unwrap().len(), 6);

    inputs.cell_sigma.cells.retain(|row| row.device != "sky130_fd_pr__pfet_01v8_hvt");
    let message = group_models(&cell, &inputs).unwrap_err().to_string();
    assert!(message.contains("pfet_01v8_hvt") && message.contains("hold no row"), "{message}");

    let text = std::fs::read_to_string("reports/cell-sigma-sky130.csv").unwrap();
    let garbled = text.replacen(",2000,0,", ",2000,x,", 1);
    assert_ne!(garbled, text);
    assert!(parse_cell_sigma(&garbled).is_err());
}

// GROUPS OF THE KIT CELLS

// mux2i_2 lists X2 and X6 with source and drain swapped, so its 18 transistors make 10 groups.
#[test]
fn groups_of_every_cell() {
    let mut counts = Vec::new();
    for (kit_name, cell_name, transistors, wanted) in [
        ("sky130", "sky130_fd_sc_hd__mux2i_2", 18, 10),
        ("sky130", "sky130_fd_sc_hd__nand3_4", 24, 6),
        ("sky130", "sky130_fd_sc_hd__a21oi_1", 6, 6),
        ("sg13g2", "sg13g2_nor2_2", 4, 4),
    ] {
        let kit = Kit::load(kit_name).unwrap();
        let corner = kit.corner(None).unwrap().clone();
        let cell = Cell::prepare(&kit, &corner, cell_name, Load::Nominal).unwrap();
        let found = groups(&cell.subckt);
        for group in &found {
            println!("{cell_name}: {}", group.label(&cell.subckt));
        }
        counts.push((cell_name, cell.subckt.devices.len(), found.len(), transistors, wanted));
        if cell_name.ends_with("mux2i_2") {
            let names = |group: &ceslope::cell::sensitivity::Group| -> Vec<String> {
                group.members.iter().map(|m| cell.subckt.devices[*m].name.clone()).collect()
            };
            assert!(found.iter().any(|g| names(g) == ["X2", "X6"]), "X2 and X6 are not one group");
        }
    }
    for (cell, devices, groups, transistors, wanted) in counts {
        assert_eq!((devices, groups), (transistors, wanted), "{cell}");
    }
}

// CUT RUNS

// A cut run ends at its stop alone: with the stop conditions as well, a run that met them on its
// last point left the pause pending, and the next run of the same edge (nand2_1 A, the other
// shift) stopped at its first point.
#[test]
fn a_cut_run_has_no_stop_condition() {
    let (cell, th, slews, loads) = prepare("sky130", "sky130_fd_sc_hd__nand2_1");
    let scratch = Scratch::new("sensitivity-cut").unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let (arcs, a) = find_arc(&cell, &runner, "A");
    let run = arc_runs(&cell, &arcs[a], 0, &[(slews[3], loads[1])], &th).remove(0);
    let end = 3.2e-10;
    let cut = BenchRun { end: Some(end), ..run.clone() };
    let text = |runs: &[BenchRun]| bench_deck(&cell, "cut", "nand2_1 A cut", runs, &th).unwrap().text;
    let both = text(&[cut.clone(), cut.clone()]);
    assert_eq!(both.matches("stop when").count(), 0, "{both}");
    assert_eq!(both.matches(" 3.200000e-10 0 ").count(), 2, "{both}");
    let whole = text(&[run.clone(), run]);
    assert_eq!(whole.matches("stop when").count(), 2, "{whole}");
}
