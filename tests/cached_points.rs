use ceslope::cell::Cell;
use ceslope::cell::logic::truth_table;
use ceslope::cell::nominal::{Grid, NOMINAL, Sweep, refine};
use ceslope::flow::{kit_header, thresholds};
use ceslope::kit::{Kit, Load};
use ceslope::scratch::Scratch;
use ceslope::spice::runner::Runner;

#[test]
fn a_cached_cell_counts_no_simulated_points() {
    let kit = Kit::load("sg13g2").unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let cell = Cell::prepare(&kit, &corner, "sg13g2_inv_1", Load::Nominal).unwrap();
    let th = thresholds(&kit_header(&corner, "sg13g2_inv_1").unwrap());
    let scratch = Scratch::new("cached-points").unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let arcs = truth_table(&cell, &runner).unwrap().arcs();

    // two slews and two loads with no round of splitting: four corners and a centre, both edges
    let grid = Grid { slews: vec![20e-12, 200e-12], loads: vec![2e-15, 20e-15] };
    let first = refine(&mut Sweep::new(&cell, &arcs, &th, &runner), &grid, 0, &NOMINAL).unwrap();
    assert_eq!((first.simulated, first.cached), (10, 0));
    let again = refine(&mut Sweep::new(&cell, &arcs, &th, &runner), &grid, 0, &NOMINAL).unwrap();
    assert_eq!((again.simulated, again.cached), (0, 10));
    assert_eq!(again.tables[0].cell_rise, first.tables[0].cell_rise);
}
