use ceslope::cell::Cell;
use ceslope::cell::arcs::{Arc, Sense, SideState};
use ceslope::cell::nominal::arc_deck;
use ceslope::flow::{kit_header, thresholds};
use ceslope::kit::{Kit, Load};
use ceslope::scratch::Scratch;
use ceslope::spice::runner::Runner;

// The FET part of the tt section must time a cell as the whole section does.
#[test]
fn a21oi_delay_whole_section_against_fet_part() {
    let kit = Kit::load("sky130").unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let name = "sky130_fd_sc_hd__a21oi_1";
    let th = thresholds(&kit_header(&corner, name).unwrap());
    let arc = Arc {
        input: "B1".into(),
        output: "Y".into(),
        sense: Sense::Negative,
        states: vec![SideState { levels: vec![("A1".into(), false), ("A2".into(), false)], inverting: true }],
        split: false,
    };
    let scratch = Scratch::new("fet-part").unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();

    let mut delays = Vec::new();
    for load in [Load::Nominal, Load::WholeNominal] {
        let cell = Cell::prepare(&kit, &corner, name, load).unwrap();
        let deck = arc_deck(&cell, &arc, 0, &[(53.1329e-12, 6.08965e-15)], &th).unwrap();
        let output = runner.run(&deck).unwrap();
        delays.push((output.runs[0]["delay"], output.runs[1]["delay"]));
    }
    let (fet, whole) = (delays[0], delays[1]);
    println!("B1 rise to Y fall: FET part {:.4} ps, whole section {:.4} ps", fet.0 * 1e12, whole.0 * 1e12);
    println!("B1 fall to Y rise: FET part {:.4} ps, whole section {:.4} ps", fet.1 * 1e12, whole.1 * 1e12);
    for (part, all) in [(fet.0, whole.0), (fet.1, whole.1)] {
        assert!(part > 10e-12, "delay {part:e} s is not a gate delay");
        assert!(((part - all) / all).abs() < 1e-3, "FET part {part:e} s against whole section {all:e} s");
    }
}
