use ceslope::cell::draws::KitDraws;
use ceslope::device::extract::{Definition, S_TH, Settings};
use ceslope::device::plan::{Kind, Size, size_plan};
use ceslope::device::statistics::{self, Statistics, summarise};
use ceslope::device::{run_dies, thresholds, write_dies};
use ceslope::kit::Kit;
use ceslope::scratch::Scratch;
use ceslope::spice::runner::Runner;
use std::path::Path;
use std::process::Command;

const DIES: u32 = 20; // mismatch dies 1 to 20
const COPIES: u32 = 10; // of each size on a die, so 200 samples a flavour
const AGREEMENT: f64 = 0.20; // measured sigma x sqrt(LW) against the kit's own coefficient

// SIZES

/// The grid size of a device with the greatest L, and of those the greatest W.
fn longest_and_widest(plan: &[Size], device: &str) -> Size {
    plan.iter()
        .filter(|size| size.kind == Kind::Grid && size.device == device)
        .max_by(|a, b| a.l.total_cmp(&b.l).then(a.w.total_cmp(&b.w)))
        .unwrap_or_else(|| panic!("{device} has no grid size"))
        .clone()
}

#[test]
fn the_longest_and_widest_size_in_either_order() {
    let size = |w: f64, l: f64| Size { device: "d".into(), pmos: false, w, l, fingers: 1, copies: 1, kind: Kind::Grid, cells: vec![] };
    let mut cell = size(20.0, 20.0);
    cell.kind = Kind::Cell;
    for plan in
        [vec![size(10.0, 1.0), size(5.0, 1.0), size(20.0, 0.5), cell.clone()], vec![cell, size(20.0, 0.5), size(5.0, 1.0), size(10.0, 1.0)]]
    {
        let found = longest_and_widest(&plan, "d");
        assert_eq!((found.w, found.l), (10.0, 1.0));
    }
}

// KIT MISMATCH PARAMETERS

/// The kit's sigma x sqrt(LW) of the delvto draw at one size, in V um, with its arithmetic. The
/// kit loader reads the coefficient from the mismatch section and checks the draw's expression.
/// On sky130 the draw is sw_mm_vth0 x mismatch_factor / sqrt(l w mult) with l and w in um, and
/// where it sits inside swx_vth the delvto expression scales it by its geometry factors. On
/// sg13g2 it is delvto_mm / sqrt(m l w 1e12) with l and w in metres.
fn kit_coefficient(draws: &KitDraws, size: &Size) -> (f64, String) {
    let terms = draws.arithmetic(&size.device, size.w, size.l, size.fingers).unwrap();
    let term = terms.iter().find(|term| term.param == "delvto").unwrap_or_else(|| panic!("{} draws no delvto", size.device));
    let value = term.coefficient * term.scale * term.geometry;
    (
        value,
        format!(
            "coefficient {:.3} mV um x mismatch scale {} x geometry factors {:.5} = {:.4} mV um",
            1e3 * term.coefficient,
            term.scale,
            term.geometry,
            1e3 * value
        ),
    )
}

// MEASUREMENT

struct Check {
    label: String,
    arithmetic: String,
    kit: f64,      // V um
    measured: f64, // sigma x sqrt(LW), V um
    sigma: f64,    // V
    root_area: f64,
    samples: usize,
}

impl Check {
    fn error(&self, measured: f64) -> f64 {
        measured / self.kit - 1.0
    }

    fn within(&self, measured: f64) -> bool {
        self.error(measured).abs() <= AGREEMENT
    }
}

/// Figures of one size that a short numpy script takes afresh from thresholds.csv: sigma of
/// Vth_sl at high Vd, mean and sigma of Vth_sl - Vth_beta and their correlation, sigma of
/// ln(gm_max) at low Vd and its correlation with Vth_sl at high Vd.
const NUMPY: &str = r##"
import csv, sys
import numpy as np
rows = [r for r in csv.DictReader(l for l in open(sys.argv[1]) if not l.startswith("#")) if r["die"] != "0"]
high = max(float(r["vd_v"]) for r in rows)
for device in sorted({r["device"] for r in rows}):
    def series(definition, vd):
        return {(r["die"], r["copy"]): float(r["value"]) for r in rows
                if r["device"] == device and r["definition"] == definition and abs(float(r["vd_v"]) - vd) < 1e-9}
    sl, beta, gm = series(sys.argv[2], high), series("vth_beta", high), series("gm_max", 0.05)
    keys = sorted(sl)
    a, b, g = (np.array([s[k] for k in keys]) for s in (sl, beta, gm))
    offset = a - b
    print(device, np.std(a, ddof=1), offset.mean(), np.std(offset, ddof=1), np.corrcoef(a, b)[0, 1],
          np.std(np.log(g), ddof=1), np.corrcoef(a, np.log(g))[0, 1], np.polyfit(a, b, 1)[0])
"##;

/// The figures of every size against the numpy script, within 1e-9 relative, so that a sigma
/// off by a factor, an offset of the wrong sense, a correlation of the wrong sign or a slope
/// taken the other way round (Vth_sl on Vth_beta) fails.
fn second_computation(folder: &Path, statistics: &Statistics) {
    let output = Command::new("python3")
        .args(["-c", NUMPY])
        .arg(folder.join(thresholds::FILE))
        .arg(statistics.slope.to_string())
        .output()
        .expect("python3 does not start");
    assert!(output.status.success(), "the numpy script failed: {}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8(output.stdout).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), statistics.cells.len(), "{text}");
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let numbers: Vec<f64> = words[1..].iter().map(|w| w.parse().unwrap()).collect();
        let cell = statistics.cells.iter().find(|cell| cell.device == words[0]).unwrap();
        let sl = statistics.row("cell", &cell.device, cell.w, cell.l, false, statistics.slope).unwrap();
        let pair = statistics.pairs.iter().find(|p| p.size == sl.size && p.vd == sl.vd && p.other == Definition::BetaMax).unwrap();
        let ours = [
            sl.sigma().unwrap(),
            pair.offset.mean,
            pair.offset.sigma.unwrap(),
            pair.correlation.unwrap(),
            cell.ln_gm,
            cell.correlation,
            pair.slope.unwrap(),
        ];
        let names = [
            "sigma Vth_sl",
            "mean Vth_sl - Vth_beta",
            "sigma Vth_sl - Vth_beta",
            "r Vth_sl Vth_beta",
            "sigma ln(gm_max)",
            "r Vth_sl ln(gm_max)",
            "slope of Vth_beta on Vth_sl",
        ];
        assert_eq!((ours.len(), numbers.len()), (names.len(), names.len()), "{line}");
        for ((name, a), b) in names.iter().zip(ours).zip(&numbers) {
            println!("second computation {}: {name} {a:.9e} against numpy {b:.9e}", words[0]);
            assert!((a - b).abs() <= 1e-9 * b.abs().max(1e-6), "{}: {name} {a} against numpy {b}", words[0]);
        }
    }
}

/// sigma(Vth_sl) x sqrt(LW) at high Vd of the longest and widest size of every device, from
/// dies that hold those sizes alone, ten copies each like a cell size, through the product's
/// die, extraction, thresholds reader and statistics code.
fn measure(kit_name: &str) -> Vec<Check> {
    let kit = Kit::load(kit_name).unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let full = size_plan(&kit).unwrap();
    let plan: Vec<Size> =
        kit.devices.iter().map(|device| Size { copies: COPIES, kind: Kind::Cell, ..longest_and_widest(&full, &device.name) }).collect();

    let scratch = Scratch::new(&format!("mismatch-{kit_name}")).unwrap();
    let runner = Runner::new(&scratch.join("runs"), 2).unwrap();
    let dies: Vec<u32> = (1..=DIES).collect();
    let swept = run_dies(&kit, &corner, &plan, &dies, &runner).unwrap();
    let folder = scratch.join("devices");
    write_dies(&swept, &plan, &folder).unwrap();
    thresholds::extract_folder(&folder, Settings::default()).unwrap();
    let records = thresholds::read_csv(&folder.join(thresholds::FILE)).unwrap();
    let statistics = summarise(&records).unwrap();
    let digest = thresholds::digest(&std::fs::read(folder.join(thresholds::FILE)).unwrap());
    statistics::write(&statistics, kit_name, &corner.name, &folder, &digest).unwrap();
    second_computation(&folder, &statistics);

    let draws = KitDraws::load(&kit, &corner).unwrap();
    plan.iter()
        .map(|size| {
            let row = statistics.row("cell", &size.device, size.w, size.l, false, Definition::Slope(S_TH)).unwrap();
            assert_eq!(row.failed(), 0, "{}: failed curves", size.label());
            let (kit_value, arithmetic) = kit_coefficient(&draws, size);
            Check {
                label: format!("{kit_name} {} W/L {}/{} um", size.device, size.w, size.l),
                arithmetic,
                kit: kit_value,
                measured: row.sigma_root_area().unwrap(),
                sigma: row.sigma().unwrap(),
                root_area: size.root_area(),
                samples: row.spread.unwrap().samples,
            }
        })
        .collect()
}

/// Design review finding 10: on the longest and widest size of each flavour, the measured
/// sigma(Vth_sl) x sqrt(LW) at high Vd lies within 20% of the coefficient that the kit's own
/// mismatch parameters give. A variance written as a sigma, or sigma x LW in place of
/// sigma x sqrt(LW), lands a factor of two or more away at these sizes, so the same bound
/// rejects both.
#[test]
fn sigma_of_the_largest_sizes_agrees_with_the_kit_mismatch_coefficients() {
    let mut misses = Vec::new();
    for kit in ["sky130", "sg13g2"] {
        for check in measure(kit) {
            let error = check.error(check.measured);
            println!(
                "hand check {}: kit {}; measured sigma(Vth_sl) {:.4} mV x sqrt(LW) {:.3} um = {:.4} mV um over {} samples \
                 (standard error {:.1}%), {:+.1}% against the kit, bound {:.0}%",
                check.label,
                check.arithmetic,
                1e3 * check.sigma,
                check.root_area,
                1e3 * check.measured,
                check.samples,
                100.0 / (2.0 * (check.samples as f64 - 1.0)).sqrt(),
                100.0 * error,
                100.0 * AGREEMENT
            );
            let variance = check.sigma * check.sigma * check.root_area;
            let unrooted = check.sigma * check.root_area * check.root_area;
            assert!(!check.within(variance), "{}: a variance written as a sigma would pass", check.label);
            assert!(!check.within(unrooted), "{}: sigma x LW would pass", check.label);
            if !check.within(check.measured) {
                misses.push(format!("{} {:+.1}%", check.label, 100.0 * error));
            }
        }
    }
    assert!(misses.is_empty(), "outside {:.0}% of the kit: {}", 100.0 * AGREEMENT, misses.join(", "));
}
