use ceslope::cell::arcs::Arc;
use ceslope::cell::bench::{BenchRun, START, bench_deck, instance_values, max_step, transistor_path};
use ceslope::cell::logic::truth_table;
use ceslope::cell::nominal::{Thresholds, arc_deck, arc_runs};
use ceslope::cell::{Cell, OPTIONS};
use ceslope::flow::{kit_header, thresholds};
use ceslope::kit::{Kit, Load};
use ceslope::scratch::Scratch;
use ceslope::spice::deck::{self, Deck, num};
use ceslope::spice::runner::Runner;
use serde::Deserialize;
use std::collections::BTreeMap;

const SINGLE: &str = include_str!("cases/engine/single.sp");
const GRID_POINTS: &str = include_str!("cases/engine/grid_points.toml");

// SETUP

fn prepare(kit: &str, name: &str) -> (Cell, Thresholds) {
    let kit = Kit::load(kit).unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let cell = Cell::prepare(&kit, &corner, name, Load::Nominal).unwrap();
    let th = thresholds(&kit_header(&corner, name).unwrap());
    (cell, th)
}

fn scratch(test: &str) -> (Runner, Scratch) {
    let scratch = Scratch::new(&format!("engine-{test}")).unwrap();
    (Runner::new(scratch.path(), 1).unwrap(), scratch)
}

fn find_arc(cell: &Cell, runner: &Runner, input: &str) -> Arc {
    truth_table(cell, runner).unwrap().arcs().into_iter().find(|a| a.input == input).unwrap()
}

fn find_state(arc: &Arc, label: &str) -> usize {
    arc.states.iter().position(|s| s.label() == label).unwrap()
}

/// The run of an arc at one point with its input rising.
fn rising(cell: &Cell, arc: &Arc, state: usize, slew: f64, load: f64, th: &Thresholds) -> BenchRun {
    arc_runs(cell, arc, state, &[(slew, load)], th).remove(0)
}

fn relative(value: f64, reference: f64) -> f64 {
    (value - reference).abs() / reference.abs()
}

/// Standard output and error that ngspice left in the run folder of a deck.
fn log(runner: &Runner, deck: &Deck) -> String {
    let key = deck.key();
    let folder = std::fs::read_dir(&runner.runs)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .find(|path| path.file_name().unwrap().to_string_lossy().ends_with(&key[..12]))
        .unwrap();
    let read = |name: &str| std::fs::read_to_string(folder.join(name)).unwrap();
    read("stdout.txt") + &read("stderr.txt")
}

/// Deck text with one run's block edited.
fn edit_run(text: &str, run: usize, edit: impl Fn(&str) -> String) -> String {
    let start = text.find(&format!("* RUN {run}\n")).unwrap();
    let end = text.find(&format!("* RUN {}\n", run + 1)).unwrap();
    format!("{}{}{}", &text[..start], edit(&text[start..end]), &text[end..])
}

// MOVING RAMP

// A ramp left running on A in run 0 moved the B results of run 1 by 19% to 31%.
#[test]
fn ramp_moves_from_a_to_b() {
    let (cell, th) = prepare("sky130", "sky130_fd_sc_hd__nand3_4");
    let (runner, _scratch) = scratch("ramp");
    let (slew, load) = (53.1329e-12, 4.8968e-15);
    let on_a = rising(&cell, &find_arc(&cell, &runner, "A"), 0, slew, load, &th);
    let on_b = rising(&cell, &find_arc(&cell, &runner, "B"), 0, slew, load, &th);

    let both = bench_deck(&cell, "ramp-a-then-b", "A then B rising", &[on_a, on_b.clone()], &th).unwrap();
    let alone = bench_deck(&cell, "ramp-b", "B rising", &[on_b], &th).unwrap();
    let both = runner.run(&both).unwrap();
    let alone = runner.run(&alone).unwrap();

    for name in ["delay", "slew"] {
        let (a, after_a, b) = (both.runs[0][name], both.runs[1][name], alone.runs[0][name]);
        println!(
            "{name}: A {:.4} ps, B after A {:.4} ps, B alone {:.4} ps, B apart by {:.2e}",
            a * 1e12,
            after_a * 1e12,
            b * 1e12,
            relative(after_a, b)
        );
        assert!(relative(after_a, b) < 1e-4, "{name} of B after A {after_a:e} s against B alone {b:e} s");
        assert!(relative(a, b) > 1e-3, "{name} of A {a:e} s cannot be told from B {b:e} s");
    }
}

// READ-BACK AND WARNINGS

/// Three rising runs of the inverter at 2, 5 and 9 fF, so that no run has the load of the run before.
fn three_loads(runner: &Runner) -> Deck {
    let (cell, th) = prepare("sky130", "sky130_fd_sc_hd__inv_1");
    let arc = find_arc(&cell, runner, "A");
    let runs: Vec<BenchRun> = [2e-15, 5e-15, 9e-15].iter().map(|load| rising(&cell, &arc, 0, 53.1329e-12, *load, &th)).collect();
    bench_deck(&cell, "three-loads", "inverter at three loads", &runs, &th).unwrap()
}

#[test]
fn load_that_is_not_read_back_fails() {
    let (runner, _scratch) = scratch("read-back");
    let good = three_loads(&runner);
    runner.run(&good).unwrap();

    let load_line = |block: &str, new: &str| {
        block.lines().map(|line| if line.starts_with("alter @c_y[capacitance]") { new.to_string() } else { format!("{line}\n") }).collect()
    };
    let mut changed = good.clone();
    changed.text = edit_run(&good.text, 1, |block| load_line(block, "alter @c_y[capacitance] = 7.000000e-15\n"));
    let mut dropped = good.clone();
    dropped.text = edit_run(&good.text, 1, |block| load_line(block, ""));

    for (what, deck) in [("changed", changed), ("dropped", dropped)] {
        assert_ne!(deck.text, good.text);
        let error = format!("{:#}", runner.run(&deck).unwrap_err());
        println!("load of run 1 {what}: {error}");
        assert!(error.contains("read back"), "{error}");
        assert!(runner.cache.get(&deck.key()).unwrap().is_none());
    }
}

#[test]
fn warning_outside_the_list_fails() {
    let (runner, _scratch) = scratch("warning");
    let good = three_loads(&runner);
    runner.run(&good).unwrap();

    // an index past the end of a vector is a warning, and ngspice still exits with status 0
    let mut warned = good.clone();
    let at = good.text.find("\ntran ").unwrap() + 1;
    let end = at + good.text[at..].find('\n').unwrap() + 1;
    warned.text = format!("{}let probe = time[100000000]\n{}", &good.text[..end], &good.text[end..]);
    let error = format!("{:#}", runner.run(&warned).unwrap_err());
    println!("{error}");
    assert!(error.contains("Warning: upper limit 100000000"), "{error}");
}

#[test]
fn allowed_sg13g2_warnings_pass() {
    let (cell, th) = prepare("sg13g2", "sg13g2_inv_1");
    let (runner, _scratch) = scratch("allowed");
    let run = rising(&cell, &find_arc(&cell, &runner, "A"), 0, 38.1e-12, 3.8e-15, &th);
    let deck = bench_deck(&cell, "inv-1-one-run", "sg13g2_inv_1 A rising", &[run], &th).unwrap();
    let output = runner.run(&deck).unwrap();

    let log = log(&runner, &deck);
    let issues = log.lines().filter(|line| line.contains("Model issue on line")).count();
    println!("sg13g2_inv_1: delay {:.4} ps with {issues} model issue warnings", output.runs[0]["delay"] * 1e12);
    assert!(issues > 0);
}

// LOOP DECK TEXT AND MEASURES

#[test]
fn arc_decks_loop_without_autostop_compose_or_while() {
    let (runner, _scratch) = scratch("text");
    let mut decks = 0;
    for kit in ["sky130", "sg13g2"] {
        for entry in Kit::load(kit).unwrap().cells {
            let (cell, th) = prepare(kit, &entry.name);
            for arc in truth_table(&cell, &runner).unwrap().arcs() {
                for state in 0..arc.states.len() {
                    let deck = arc_deck(&cell, &arc, state, &[(50e-12, 2e-15), (500e-12, 20e-15)], &th).unwrap();
                    let text = deck.text.to_lowercase();
                    for word in ["autostop", "compose", "while"] {
                        assert!(!text.contains(word), "{} holds {word}", deck.label);
                    }
                    decks += 1;
                }
            }
        }
    }
    println!("{decks} arc decks checked");

    let (cell, th) = prepare("sky130", "sky130_fd_sc_hd__inv_1");
    let deck = arc_deck(&cell, &find_arc(&cell, &runner, "A"), 0, &[(53.1329e-12, 6.08965e-15)], &th).unwrap();
    let output = runner.run(&deck).unwrap();
    let log = log(&runner, &deck);
    let first = &log[log.find("ceslope-run 0").unwrap()..log.find("ceslope-end 0").unwrap()];
    println!("{first}");
    for name in ["delay", "slew"] {
        assert!(first.lines().any(|line| line.trim_start().starts_with(&format!("{name} = "))), "run 0 printed no {name}");
    }
    let names: Vec<&str> = output.runs[0].keys().map(String::as_str).collect();
    assert_eq!(names, ["delay", "slew"]);
}

// INSTANCE SHIFT

#[test]
fn delvto_shift_moves_only_its_own_run() {
    let (cell, th) = prepare("sky130", "sky130_fd_sc_hd__a21oi_1");
    let (runner, _scratch) = scratch("shift");
    let arc = find_arc(&cell, &runner, "B1");
    let state = find_state(&arc, "A1=0 A2=0");
    let (slew, load) = (53.1329e-12, 6.08965e-15);

    let device = cell.subckt.devices.iter().find(|d| d.gate == "B1" && d.model == "sky130_fd_pr__nfet_01v8").unwrap();
    let target = format!("{}[delvto]", transistor_path(&cell, &device.name).unwrap());
    let present = instance_values(&cell, std::slice::from_ref(&target), &runner).unwrap()[0];

    let plain = rising(&cell, &arc, state, slew, load, &th);
    let shifted = |value: f64| BenchRun { shifts: vec![(target.clone(), value)], ..plain.clone() };
    let runs = [shifted(present), shifted(present + 0.020), shifted(present)];
    let deck = bench_deck(&cell, "shift-b1", "a21oi_1 B1 rising with a delvto shift", &runs, &th).unwrap();
    let delays: Vec<f64> = runner.run(&deck).unwrap().runs.iter().map(|run| run["delay"]).collect();
    let unshifted = runner.run(&arc_deck(&cell, &arc, state, &[(slew, load)], &th).unwrap()).unwrap().runs[0]["delay"];

    println!("{} {target} at {present} V", device.name);
    println!(
        "delay: present {:.4} ps, +20 mV {:.4} ps, present again {:.4} ps, without shift {:.4} ps",
        delays[0] * 1e12,
        delays[1] * 1e12,
        delays[2] * 1e12,
        unshifted * 1e12
    );
    assert!(delays[1] > delays[0] * 1.005, "+20 mV moved the delay by {:.3}%", 100.0 * (delays[1] / delays[0] - 1.0));
    assert!(relative(delays[2], delays[0]) < 1e-6, "run 2 {:e} s against run 0 {:e} s", delays[2], delays[0]);
    assert!(relative(delays[0], unshifted) < 1e-6, "run 0 {:e} s against no shift {unshifted:e} s", delays[0]);
}

// TABLES AGAINST ONE TRANSIENT

#[derive(Deserialize)]
struct GridPoints {
    point: Vec<GridPoint>,
}

#[derive(Deserialize)]
struct GridPoint {
    kit: String,
    cell: String,
    input: String,
    output: String,
    side: BTreeMap<String, bool>,
    slew: f64, // seconds
    load: f64, // farads
}

/// One copy of the cell and one `.tran`, with the side inputs as DC sources.
fn single_deck(cell: &Cell, point: &GridPoint, input_rises: bool, output_rises: bool, th: &Thresholds) -> Deck {
    let vdd = cell.vdd();
    let ramp = th.ramp(point.slew, input_rises);
    let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };

    let mut sources = String::new();
    let mut nets = BTreeMap::new();
    for pin in &cell.inputs {
        if *pin == point.input {
            let corners = [(0.0, from), (START, from), (START + ramp, to)];
            let pwl: Vec<String> = corners.iter().map(|(time, volts)| format!("{} {}", num(*time), num(*volts))).collect();
            sources.push_str(&format!("v_ramp in_ramp 0 pwl({})\n", pwl.join(" ")));
            nets.insert(pin.as_str(), "in_ramp".to_string());
        } else {
            let volts = if point.side[pin] { vdd } else { 0.0 };
            sources.push_str(&format!("v_{0} in_{0} 0 {1}\n", pin.to_lowercase(), num(volts)));
            nets.insert(pin.as_str(), format!("in_{}", pin.to_lowercase()));
        }
    }
    nets.insert(point.output.as_str(), "out".to_string());

    let edge = |rises: bool| if rises { "rise" } else { "fall" };
    let input_level = if input_rises { th.input_rise } else { th.input_fall };
    let output_level = if output_rises { th.output_rise } else { th.output_fall };
    let (first, second) = if output_rises { (th.slew_lower_rise, th.slew_upper_rise) } else { (th.slew_upper_fall, th.slew_lower_fall) };

    let mut values = cell.common();
    values.insert("input", point.input.clone());
    values.insert("output", point.output.clone());
    values.insert("options", OPTIONS.to_string());
    values.insert("sources", sources);
    values.insert("instance", cell.instance("dut", &nets).unwrap());
    values.insert("load", num(point.load));
    values.insert("step", num(max_step(ramp)));
    values.insert("stop", num(START + ramp + 20e-9));
    values.insert("input_level", num(vdd * input_level));
    values.insert("input_edge", edge(input_rises).to_string());
    values.insert("output_level", num(vdd * output_level));
    values.insert("output_edge", edge(output_rises).to_string());
    values.insert("slew_first", num(vdd * first));
    values.insert("slew_second", num(vdd * second));
    let label = format!("single-{}-{}", cell.name(), edge(input_rises));
    let mut deck = Deck::plain(label, deck::fill(SINGLE, &values).unwrap(), cell.spiceinit.clone(), 1);
    deck.allowed = cell.kit.allowed_model_issues.clone();
    deck.measures = vec!["delay".into(), "slew".into()];
    deck
}

// Each edge has its own reference deck, so the two copies never share a time step.
#[test]
fn arc_decks_match_one_transient_per_edge() {
    let points: GridPoints = toml::from_str(GRID_POINTS).unwrap();
    let (runner, _scratch) = scratch("grid");
    let mut misses = Vec::new();
    for point in &points.point {
        let (cell, th) = prepare(&point.kit, &point.cell);
        let arc =
            truth_table(&cell, &runner).unwrap().arcs().into_iter().find(|a| a.input == point.input && a.output == point.output).unwrap();
        let state = arc
            .states
            .iter()
            .position(|s| s.levels.len() == point.side.len() && s.levels.iter().all(|(pin, level)| point.side.get(pin) == Some(level)))
            .unwrap();
        let engine = runner.run(&arc_deck(&cell, &arc, state, &[(point.slew, point.load)], &th).unwrap()).unwrap();

        for (run, input_rises) in [(0, true), (1, false)] {
            let output_rises = input_rises != arc.states[state].inverting;
            let reference = runner.run(&single_deck(&cell, point, input_rises, output_rises, &th)).unwrap();
            let edge = if input_rises { "rise" } else { "fall" };
            let place = format!("{} {} {edge} to {} at {}", cell.name(), point.input, point.output, arc.states[state].label());
            for name in ["delay", "slew"] {
                let (looped, single) = (engine.runs[run][name], reference.measures[name]);
                let apart = relative(looped, single);
                println!(
                    "{place}, {:e} s, {:e} F: {name} {:.4} ps in the loop deck, {:.4} ps in one transient, {apart:.2e} apart",
                    point.slew,
                    point.load,
                    looped * 1e12,
                    single * 1e12
                );
                if apart > 1e-3 {
                    misses.push(format!("{place} {name}: {looped:e} s against {single:e} s"));
                }
            }
        }
    }
    assert!(misses.is_empty(), "{misses:#?}");
}
