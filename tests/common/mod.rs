use ceslope::cell::draws::KitDraws;
use ceslope::device::extract::S_TH;
use ceslope::device::plan::cell_sizes;
use ceslope::device::slopes::threshold_slopes;
use ceslope::device::statistics::parse_cell_sigma;
use ceslope::flow::SigmaInputs;
use ceslope::kit::{Corner, Kit, project_root};
use ceslope::spice::runner::Runner;

/// The sensitivity inputs of a kit as the flow builds them, with step 3's cell-size sigma taken
/// from the committed report, which CI holds equal to a fresh 200-die run.
#[allow(dead_code)]
pub fn sigma_inputs(kit: &Kit, corner: &Corner, runner: &Runner) -> SigmaInputs {
    let report = project_root().join(format!("reports/cell-sigma-{}.csv", kit.name));
    let cell_sigma = parse_cell_sigma(&std::fs::read_to_string(&report).unwrap()).unwrap();
    let slopes = threshold_slopes(kit, corner, &cell_sizes(kit).unwrap(), cell_sigma.s_th, runner).unwrap();
    assert_eq!(cell_sigma.s_th, S_TH);
    SigmaInputs { draws: KitDraws::load(kit, corner).unwrap(), slopes, cell_sigma }
}
