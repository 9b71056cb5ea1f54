use ceslope::device::extract::{Definition, Failure};
use ceslope::device::statistics::{self, Statistics};
use ceslope::device::thresholds::{self, Record};
use ceslope::kit::Kit;
use ceslope::scratch::Scratch;
use std::path::Path;
use std::process::{Command, Output};

const SL: Definition = Definition::Slope(0.4);
const CORNER: &str = "tt_025C_1v80";
const CELL_COPIES: u32 = 3;

// TEST DATA

/// Uniform in -1 to 1, the same on every run.
fn noise(seed: u64) -> f64 {
    let mut x = seed.wrapping_add(1).wrapping_mul(0x9E37_79B9_7F4A_7C15);
    x ^= x >> 30;
    x = x.wrapping_mul(0xBF58_476D_1CE4_E5B9);
    x ^= x >> 27;
    x = x.wrapping_mul(0x94D0_49BB_1331_11EB);
    x ^= x >> 31;
    (x >> 11) as f64 / (1u64 << 53) as f64 * 2.0 - 1.0
}

struct Place {
    kind: &'static str,
    w: f64,
    l: f64,
    copy: u32,
}

fn places() -> Vec<Place> {
    let mut places = vec![Place { kind: "grid", w: 2.0, l: 0.5, copy: 0 }];
    places.extend((0..CELL_COPIES).map(|copy| Place { kind: "cell", w: 0.65, l: 0.15, copy }));
    places
}

/// Figures of dies 0 to `dies` in the order that extraction writes them. Vth_beta follows
/// Vth_sl with a slope of 0.4 and Vth_gmmax with 0.2, each with a spread of its own.
fn records(dies: u32) -> Vec<Record> {
    let mut records = Vec::new();
    for die in 0..=dies {
        for (index, place) in places().iter().enumerate() {
            let seed = 1000 * die as u64 + 10 * index as u64;
            let shift = if die == 0 { 0.0 } else { 0.01 * noise(seed) };
            let sl = 0.5 + shift;
            let gm = 1e-4 * (1.0 + if die == 0 { 0.0 } else { 0.02 * noise(seed + 1) });
            let figure = |vd: f64, definition: Definition, value: f64| Record {
                kind: place.kind.into(),
                device: "nfet".into(),
                w: place.w,
                l: place.l,
                fingers: 1,
                copy: place.copy,
                die,
                vd,
                definition,
                result: Ok(value),
            };
            records.push(figure(0.05, SL, sl - 0.1));
            records.push(figure(0.05, Definition::ConstantWidth, sl - 0.12 + 1e-4 * noise(seed + 2)));
            records.push(figure(0.05, Definition::ConstantLengthWidth, sl - 0.11 + 1e-4 * noise(seed + 3)));
            records.push(figure(0.05, Definition::GmMax, 0.25 + 0.2 * shift + 1e-4 * noise(seed + 4)));
            records.push(figure(0.05, Definition::Gm, gm));
            records.push(figure(1.8, SL, sl));
            records.push(figure(1.8, Definition::ConstantWidth, sl - 0.2 + 1e-4 * noise(seed + 5)));
            records.push(figure(1.8, Definition::ConstantLengthWidth, sl - 0.19 + 1e-4 * noise(seed + 6)));
            records.push(figure(1.8, Definition::BetaMax, 0.2 + 0.4 * shift + 1e-4 * noise(seed + 7)));
        }
    }
    records
}

fn label(record: &Record) -> String {
    format!(
        "die {} has no row of {} {} W/L {}/{} um nf {} copy {} at Vd {} V for {}",
        record.die, record.kind, record.device, record.w, record.l, record.fingers, record.copy, record.vd, record.definition
    )
}

/// Statistics of a device folder that holds these figures as its thresholds.csv.
fn statistics_of(records: &[Record], scratch: &Scratch, name: &str) -> anyhow::Result<Statistics> {
    let folder = scratch.join(name);
    std::fs::create_dir_all(&folder).unwrap();
    thresholds::write_csv(records, &folder.join(thresholds::FILE)).unwrap();
    statistics_of_folder(&folder)
}

fn statistics_of_folder(folder: &Path) -> anyhow::Result<Statistics> {
    let kit = Kit::load("sky130").unwrap();
    let corner = kit.corner(Some(CORNER)).unwrap().clone();
    ceslope::device::statistics_of_folder(&kit, &corner, folder)
}

fn refused(result: anyhow::Result<Statistics>, expected: &str) -> String {
    let message = format!("{:#}", result.err().unwrap_or_else(|| panic!("accepted where '{expected}' was due")));
    assert!(message.contains(thresholds::FILE), "the file is not named: {message}");
    assert!(message.contains(expected), "'{expected}' is not in: {message}");
    message
}

// DIE SET OF THE READER

#[test]
fn die_counts_just_past_each_limit_are_refused() {
    let scratch = Scratch::new("statistics-counts").unwrap();
    for dies in [2, 49, 50, 200, 201] {
        let result = statistics_of(&records(dies), &scratch, &format!("dies-{dies}"));
        if (50..=200).contains(&dies) {
            let statistics = result.unwrap_or_else(|error| panic!("{dies} dies: {error:#}"));
            assert_eq!(statistics.dies, dies as usize);
            assert_eq!(statistics.cells[0].samples, CELL_COPIES as usize * dies as usize);
        } else {
            refused(result, &format!("{dies} mismatch dies, statistics take 50 to 200"));
        }
    }
}

#[test]
fn a_gap_in_the_die_numbers_is_refused() {
    let scratch = Scratch::new("statistics-gap").unwrap();
    let gap: Vec<Record> = records(60).into_iter().filter(|record| record.die != 17).collect();
    refused(statistics_of(&gap, &scratch, "gap"), "die 17 is missing");
    let last: Vec<Record> = records(51).into_iter().filter(|record| record.die != 51).collect();
    statistics_of(&last, &scratch, "last").unwrap();
    let nominal: Vec<Record> = records(50).into_iter().filter(|record| record.die != 0).collect();
    refused(statistics_of(&nominal, &scratch, "nominal"), "die 0 is missing");
    let mut stray = records(50);
    stray[100].die = 4_000_000_000;
    refused(statistics_of(&stray, &scratch, "stray"), "4000000000 mismatch dies");
}

#[test]
fn a_row_missing_on_one_die_is_refused_and_the_first_is_named() {
    let scratch = Scratch::new("statistics-rows").unwrap();
    let all = records(50);
    let at = |die: u32, k: usize| all.iter().position(|record| record.die == die).unwrap() + k;

    // a failure code is a row, so the same row as a failure passes
    let mut failed = all.clone();
    failed[at(31, 20)].result = Err(Failure::PeakAtEdge);
    statistics_of(&failed, &scratch, "failed").unwrap();
    let mut missing = failed.clone();
    let gone = missing.remove(at(31, 20));
    refused(statistics_of(&missing, &scratch, "missing"), &label(&gone));

    // the lower die is named, whichever row comes first in the file
    for (first, second) in [(at(10, 30), at(20, 3)), (at(10, 3), at(20, 30))] {
        let kept: Vec<Record> = all.iter().enumerate().filter(|(k, _)| *k != first && *k != second).map(|(_, r)| r.clone()).collect();
        refused(statistics_of(&kept, &scratch, "two"), &label(&all[first]));
    }
    let kept: Vec<Record> = all.iter().enumerate().filter(|(k, _)| *k != at(12, 9) && *k != at(12, 2)).map(|(_, r)| r.clone()).collect();
    refused(statistics_of(&kept, &scratch, "same-die"), &label(&all[at(12, 2)]));

    // a row that die 0 lacks is missing there too
    let mut extra = all.clone();
    let mut odd = extra[at(33, 0)].clone();
    odd.copy = 7;
    extra.insert(at(33, 1), odd.clone());
    odd.die = 0;
    refused(statistics_of(&extra, &scratch, "extra"), &label(&odd));

    let mut twice = all.clone();
    twice.insert(at(0, 5), all[at(0, 5)].clone());
    refused(statistics_of(&twice, &scratch, "twice"), "twice");
}

#[test]
fn a_file_cut_partway_through_a_die_is_refused() {
    let scratch = Scratch::new("statistics-cut").unwrap();
    let all = records(50);
    let folder = scratch.join("cut");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(thresholds::FILE);
    thresholds::write_csv(&all, &path).unwrap();
    let text = std::fs::read_to_string(&path).unwrap();

    // cut at a line boundary after 20 rows of die 24
    let first = all.iter().position(|record| record.die == 24).unwrap();
    let kept: usize = text.lines().take(1 + first + 20).map(|line| line.len() + 1).sum();
    std::fs::write(&path, &text[..kept]).unwrap();
    refused(statistics_of_folder(&folder), &label(&all[first + 20]));
    for name in ["statistics.csv", "pairs.csv", "cell-sigma.csv"] {
        assert!(!folder.join(name).exists(), "{name} written from a cut file");
    }

    // cut at the end of die 23
    let kept: usize = text.lines().take(1 + first).map(|line| line.len() + 1).sum();
    std::fs::write(&path, &text[..kept]).unwrap();
    refused(statistics_of_folder(&folder), "23 mismatch dies");

    // cut inside a line, and no file at all
    std::fs::write(&path, &text[..kept - 3]).unwrap();
    refused(statistics_of_folder(&folder), "truncated");
    std::fs::remove_file(&path).unwrap();
    refused(statistics_of_folder(&folder), "reading");
}

// CELL SIZE WITHOUT SAMPLES

#[test]
fn a_cell_size_whose_every_high_vd_vth_sl_failed_is_a_listed_miss() {
    let scratch = Scratch::new("statistics-cell-miss").unwrap();
    let mut all = records(50);
    for record in all.iter_mut().filter(|r| r.kind == "cell" && r.die > 0 && r.vd == 1.8 && r.definition == SL) {
        record.result = Err(Failure::NoCrossing);
    }
    let statistics = statistics_of(&all, &scratch, "cell").unwrap_or_else(|error| panic!("{error:#}"));
    assert!(statistics.cells.is_empty());
    let needed = statistics.needed("sky130", CORNER);
    let keys: Vec<&str> = needed.iter().map(|needed| needed.key.as_str()).collect();
    assert_eq!(keys, ["ceslope:step3:sky130/tt_025C_1v80/cell/nfet/0.65x0.15/nf1/1.8V/vth_sl(0.4)"]);
    assert_eq!(needed[0].reason, "150 of 150 curves failed (100.0%), over the 5% that step 3 allows, and no sigma is left");
}

// EXTRACT COMMAND

fn ceslope(build: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_ceslope")).args(args).arg("--build").arg(build).env_remove("CESLOPE_CACHE").output().unwrap()
}

/// Current of a long-channel curve with mobility reduction, the form of the synthetic cases.
fn current(vg: f64, vd: f64, vt: f64, spec: f64) -> f64 {
    let (n, thermal, theta) = (1.42, 0.025852, 0.8);
    let f = |x: f64| (x / 2.0).exp().ln_1p().powi(2);
    let forward = (vg - vt) / (n * thermal);
    let reverse = (vg - vt - n * vd) / (n * thermal);
    let charge = 2.0 * n * thermal * (forward / 2.0).exp().ln_1p();
    spec * (f(forward) - f(reverse)) / (1.0 + theta * charge)
}

/// Die files of dies 0 to `dies` with the sizes of `places`, each sample with its own Vt and
/// current factor.
fn write_dies(folder: &Path, dies: u32) {
    std::fs::create_dir_all(folder).unwrap();
    let vg: Vec<f64> = (0..=360).map(|k| k as f64 * 0.005).collect();
    let header: Vec<String> = vg.iter().map(|v| format!("{v:.3}")).collect();
    for die in 0..=dies {
        let mut text = format!("kind,device,w_um,l_um,fingers,copy,vd_v,{}\n", header.join(","));
        for (index, place) in places().iter().enumerate() {
            let seed = 1000 * die as u64 + 10 * index as u64;
            let (vt, spec) = if die == 0 { (0.5, 2.6e-6) } else { (0.5 + 0.01 * noise(seed), 2.6e-6 * (1.0 + 0.02 * noise(seed + 1))) };
            for vd in [0.05, 1.8] {
                let values: Vec<String> = vg.iter().map(|&v| format!("{:e}", current(v, vd, vt, spec))).collect();
                text.push_str(&format!("{},nfet,{},{},1,{},{vd},{}\n", place.kind, place.w, place.l, place.copy, values.join(",")));
            }
        }
        std::fs::write(folder.join(format!("die-{die:04}.csv")), text).unwrap();
    }
}

#[test]
fn extract_takes_the_statistics_afresh() {
    let scratch = Scratch::new("statistics-extract").unwrap();
    let build = scratch.path();
    let folder = build.join("devices/sky130").join(CORNER);
    write_dies(&folder, 50);

    for s_th in ["0.4", "0.2"] {
        let output = ceslope(build, &["extract", "--kit", "sky130", "--s-th", s_th]);
        let printed = String::from_utf8_lossy(&output.stdout);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        assert!(printed.contains("statistics sky130 tt_025C_1v80: 50 mismatch dies"), "{printed}");
        let other = if s_th == "0.4" { "0.2" } else { "0.4" };
        for name in ["statistics.csv", "pairs.csv", "cell-sigma.csv"] {
            let text = std::fs::read_to_string(folder.join(name)).unwrap_or_else(|error| panic!("{name} after extract: {error}"));
            let first = text.lines().next().unwrap();
            assert!(first.contains(&format!("at S_th {s_th} V/decade")), "{name}: {first}");
            assert!(!text.contains(&format!("{other} V/decade")), "{name} still holds S_th {other}");
        }
        let statistics = std::fs::read_to_string(folder.join("statistics.csv")).unwrap();
        assert!(statistics.contains(&format!(",vth_sl({s_th}),")) && !statistics.contains(&format!(",vth_sl({other}),")), "{statistics}");

        // the sensitivity step reads the file at its own S_th and refuses the other
        let cells = folder.join("cell-sigma.csv");
        let read = statistics::read_cell_sigma(&cells, s_th.parse().unwrap(), &folder).unwrap_or_else(|error| panic!("{error:#}"));
        assert_eq!((read.dies, read.cells.len()), (50, 1));
        let message = format!("{:#}", statistics::read_cell_sigma(&cells, other.parse().unwrap(), &folder).unwrap_err());
        assert!(message.contains(&format!("S_th {s_th} V/decade, where {other} is asked for")), "{message}");
        if s_th == "0.4" {
            std::fs::copy(&cells, scratch.join("earlier-cell-sigma.csv")).unwrap();
        }
    }

    // a cell-size file of the earlier thresholds no longer matches
    let message = format!("{:#}", statistics::read_cell_sigma(&scratch.join("earlier-cell-sigma.csv"), 0.4, &folder).unwrap_err());
    assert!(message.contains("earlier-cell-sigma.csv") && message.contains("so it was taken from other thresholds"), "{message}");

    // statistics of a cut thresholds.csv fail and leave no statistics files
    let path = folder.join(thresholds::FILE);
    let text = std::fs::read_to_string(&path).unwrap();
    let half: usize = text.lines().take(text.lines().count() / 2).map(|line| line.len() + 1).sum();
    std::fs::write(&path, &text[..half]).unwrap();
    let output = ceslope(build, &["statistics", "--kit", "sky130"]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && message.contains(&path.display().to_string()) && message.contains("has no row of"), "{message}");
    for name in ["statistics.csv", "pairs.csv", "cell-sigma.csv"] {
        assert!(!folder.join(name).exists(), "{name} left beside a refused thresholds.csv");
    }
}

#[test]
fn extract_of_the_nominal_die_alone_leaves_no_statistics() {
    let scratch = Scratch::new("statistics-nominal").unwrap();
    let build = scratch.path();
    let folder = build.join("devices/sky130").join(CORNER);
    write_dies(&folder, 0);
    for name in ["statistics.csv", "pairs.csv", "cell-sigma.csv"] {
        std::fs::write(folder.join(name), "# stale\n").unwrap();
    }
    let output = ceslope(build, &["extract", "--kit", "sky130"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(folder.join(thresholds::FILE).is_file());
    for name in ["statistics.csv", "pairs.csv", "cell-sigma.csv"] {
        assert!(!folder.join(name).exists(), "{name} left beside the thresholds of the nominal die");
    }
}

#[test]
fn extract_fails_on_a_met_step3_row_of_its_kit() {
    let scratch = Scratch::new("statistics-extract-met").unwrap();
    let build = scratch.join("build");
    write_dies(&build.join("devices/sky130").join(CORNER), 50);
    let pending = scratch.join("pending");
    let run = |key: &str| {
        std::fs::write(&pending, format!("{key}  3 of 50 curves failed (6.0%), over the 5% that step 3 allows\n")).unwrap();
        let pending = pending.display().to_string();
        ceslope(&build, &["extract", "--kit", "sky130", "--pending", &pending])
    };

    let own = run("ceslope:step3:sky130/tt_025C_1v80/grid/nfet/1x1/nf1/1.8V/vth_cw");
    let message = String::from_utf8_lossy(&own.stderr);
    assert!(!own.status.success() && message.contains("1 met, remove:"), "{message}");
    let other = run("ceslope:step3:sg13g2/typ_1p20V_25C/grid/nfet/1x1/nf1/1.2V/vth_cw");
    assert!(other.status.success(), "{}", String::from_utf8_lossy(&other.stderr));
}
