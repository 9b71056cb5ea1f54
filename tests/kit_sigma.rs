use ceslope::cell::draws::{Arithmetic, KitDraws};
use ceslope::device::extract::S_TH;
use ceslope::device::plan::cell_sizes;
use ceslope::device::slopes::{SizeSlopes, threshold_slopes};
use ceslope::device::statistics::parse_cell_sigma;
use ceslope::kit::{Kit, project_root};
use ceslope::scratch::Scratch;
use ceslope::spice::runner::Runner;

const CONSISTENCY: f64 = 0.05; // predicted against measured sigma of Vth_sl, the bound of step 4
const DECKS: usize = 2; // the nominal die with its read-backs and the die of shifted copies

/// The threshold sigma that a size's slopes predict with each draw's sigma taken from `sigma`.
fn predicted_with(slopes: &SizeSlopes, terms: &[Arithmetic], sigma: impl Fn(&Arithmetic) -> f64) -> f64 {
    assert_eq!(slopes.draws.len(), terms.len(), "{}", slopes.label());
    let parts = slopes.draws.iter().zip(terms).map(|(draw, term)| {
        assert_eq!(draw.param, term.param, "{}", slopes.label());
        (draw.slope * sigma(term)).powi(2)
    });
    parts.sum::<f64>().sqrt()
}

fn share(predicted: f64, measured: f64) -> f64 {
    predicted / measured - 1.0
}

/// At every cell size of a kit, the threshold sigma that the kit's draws predict through the
/// slopes of Vth_sl at high Vd, against the sigma that step 3 measured over 2,000 copies. A sigma
/// read without its square root, and on sky130 one read without the geometry factors of delvto,
/// must miss the bound at one size or more.
fn kit_sigma(name: &str) {
    let kit = Kit::load(name).unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let sizes = cell_sizes(&kit).unwrap();
    let scratch = Scratch::new(&format!("kit-sigma-{name}")).unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let slopes = threshold_slopes(&kit, &corner, &sizes, S_TH, &runner).unwrap();
    let draws = KitDraws::load(&kit, &corner).unwrap();

    let report = project_root().join(format!("reports/cell-sigma-{name}.csv"));
    let text = std::fs::read_to_string(&report).unwrap_or_else(|e| panic!("{}: {e}", report.display()));
    let measured = parse_cell_sigma(&text).unwrap_or_else(|e| panic!("{}: {e:#}", report.display()));
    assert_eq!(measured.s_th, S_TH, "{} is taken at another S_th", report.display());

    let mut misses = Vec::new();
    let (mut rootless, mut flat, mut with_geometry) = (Vec::new(), Vec::new(), 0);
    println!("{name} {}: sigma of Vth_sl({S_TH}) at high Vd over {} mismatch dies against the kit's draws", corner.name, measured.dies);
    for size in &sizes {
        let found = SizeSlopes::find(&slopes, &size.device, size.w, size.l, size.fingers).unwrap();
        let cell = measured
            .cells
            .iter()
            .find(|cell| cell.device == size.device && cell.w == size.w && cell.l == size.l && cell.fingers == size.fingers)
            .unwrap_or_else(|| panic!("{} has no row for {}", report.display(), size.label()));
        let error = cell.vth_sl / (2.0 * (cell.samples as f64 - 1.0)).sqrt();
        let terms = draws.arithmetic(&size.device, size.w, size.l, size.fingers).unwrap();

        let predicted = found.predicted();
        let without_root = predicted_with(found, &terms, |term| term.coefficient * term.scale * term.geometry / term.area.unwrap_or(1.0));
        let without_geometry = predicted_with(found, &terms, |term| term.sigma() / term.geometry);
        let scaled = terms.iter().any(|term| term.geometry != 1.0);
        let geometry_note = if scaled {
            format!(", without the geometry factor {:+.1}%", 100.0 * share(without_geometry, cell.vth_sl))
        } else {
            String::new()
        };
        let parts: Vec<String> = found
            .draws
            .iter()
            .map(|draw| format!("{} sigma {:.4e} x slope {:+.4e} = {:.3} mV", draw.param, draw.sigma, draw.slope, 1e3 * draw.part()))
            .collect();
        println!(
            "  {} (Vth_sl {:.4} V): {}; predicted {:.3} mV, measured {:.3} +- {:.3} mV over {} samples, {:+.2}%; \
             without the square root {:+.1}%{geometry_note}",
            found.label(),
            found.nominal,
            parts.join(", "),
            1e3 * predicted,
            1e3 * cell.vth_sl,
            1e3 * error,
            cell.samples,
            100.0 * share(predicted, cell.vth_sl),
            100.0 * share(without_root, cell.vth_sl),
        );

        if share(predicted, cell.vth_sl).abs() > CONSISTENCY {
            misses.push(format!("{} {:+.1}%", found.label(), 100.0 * share(predicted, cell.vth_sl)));
        }
        if share(without_root, cell.vth_sl).abs() > CONSISTENCY {
            rootless.push(found.label());
        }
        if scaled {
            with_geometry += 1;
            if share(without_geometry, cell.vth_sl).abs() > CONSISTENCY {
                flat.push(found.label());
            }
        }
    }
    let stats = runner.stats();
    let seconds: f64 = runner.costs().iter().map(|cost| cost.cpu_seconds).sum();
    println!("{name}: {} decks simulated in {seconds:.2} CPU s, {} from the cache", stats.runs, stats.cached);
    println!("{name}: without the square root outside {:.0}% at {}", 100.0 * CONSISTENCY, rootless.join(", "));
    if with_geometry > 0 {
        println!("{name}: without the geometry factor outside {:.0}% at {}", 100.0 * CONSISTENCY, flat.join(", "));
    }

    let mut failures = Vec::new();
    if stats.runs + stats.cached != DECKS {
        failures.push(format!("{} decks run where {DECKS} were planned", stats.runs + stats.cached));
    }
    if rootless.is_empty() {
        failures.push("a sigma without its square root passes at every size".to_string());
    }
    if name == "sky130" && (with_geometry == 0 || flat.is_empty()) {
        failures.push(format!("a sigma without its geometry factor passes at all {with_geometry} sizes that have one"));
    }
    if !misses.is_empty() {
        failures.push(format!("predicted sigma outside {:.0}% of the measured: {}", 100.0 * CONSISTENCY, misses.join(", ")));
    }
    assert!(failures.is_empty(), "{name}: {}", failures.join("; "));
}

#[test]
fn sky130_threshold_sigma_follows_the_kit_draws() {
    kit_sigma("sky130");
}

#[test]
fn sg13g2_threshold_sigma_follows_the_kit_draws() {
    kit_sigma("sg13g2");
}
