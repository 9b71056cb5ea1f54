pub mod die;
pub mod extract;
pub mod plan;
pub mod progress;
pub mod slopes;
pub mod statistics;
pub mod summary;
pub mod synthetic;
pub mod thresholds;

use crate::flow::{Meter, StageReport};
use crate::kit::{Corner, Kit, Load};
use crate::spice::deck;
use crate::spice::runner::Runner;
use anyhow::{Context, Result, ensure};
use die::Die;
use extract::Settings;
use plan::Size;
use progress::Progress;
use std::path::{Path, PathBuf};

pub const LEAST_DIES: u32 = 50;
pub const MOST_DIES: u32 = 200;

/// Mismatch dies that a statistics run may ask for.
pub fn check_dies(count: u32) -> Result<()> {
    ensure!((LEAST_DIES..=MOST_DIES).contains(&count), "{count} mismatch dies asked for, the range is {LEAST_DIES} to {MOST_DIES}");
    Ok(())
}

/// Simulates the given dies of one kit and corner. Die 0 loads the nominal section and
/// every other die the mismatch section with a seed of its own.
pub fn run_dies(kit: &Kit, corner: &Corner, plan: &[Size], dies: &[u32], runner: &Runner) -> Result<Vec<Die>> {
    let nominal = deck::model_block(kit, corner, Load::Nominal)?;
    let mismatch = if dies.iter().any(|&die| die > 0) { Some(deck::model_block(kit, corner, Load::Mismatch)?) } else { None };
    let decks = dies
        .iter()
        .map(|&die| {
            let models = if die == 0 { &nominal } else { mismatch.as_ref().unwrap() };
            die::die_deck(kit, corner, plan, die, models)
        })
        .collect::<Result<Vec<_>>>()?;
    let progress = Progress::new(format!("dies of {} {}", kit.name, corner.name), decks.len());
    let ran = runner.run_all_fetched(&decks, &|| progress.tick());
    progress.finish();
    let outputs: Vec<_> = ran?.into_iter().map(|ran| ran.output).collect();
    dies.iter().zip(&outputs).map(|(&die, output)| Die::from_output(output, plan, die, die::seed(kit, die), corner.vdd)).collect()
}

pub fn folder(build: &Path, kit: &Kit, corner: &Corner) -> PathBuf {
    build.join("devices").join(&kit.name).join(&corner.name)
}

/// The nominal die and mismatch dies 1 to `count` (none with `count` 0), written as CSV, the
/// thresholds extracted from every curve, and their statistics when there are mismatch dies.
/// The statistics are read back from thresholds.csv, so they equal those of `statistics`.
pub fn sweep(
    kit: &Kit,
    corner: &Corner,
    count: u32,
    settings: Settings,
    runner: &Runner,
    build: &Path,
    reports: &mut Vec<StageReport>,
) -> Result<Option<statistics::Statistics>> {
    extract::check_s_th(settings.s_th)?;
    let plan = plan::size_plan(kit)?;
    let dies: Vec<u32> = (0..=count).collect();
    let meter = Meter::start(runner)?;
    let swept = run_dies(kit, corner, &plan, &dies, runner)?;
    let report = meter.stop(&format!("devices {} {}", kit.name, corner.name))?;

    let out = folder(build, kit, corner);
    write_dies(&swept, &plan, &out)?;
    let per_die = if report.decks > 0 { format!("{:.3}", report.cpu_seconds / report.decks as f64) } else { "-".into() };
    println!(
        "devices {} {}: {} devices per die, {} dies ({} simulated, {} cached), {per_die} CPU s per simulated die, curves in {}",
        kit.name,
        corner.name,
        die::placements(&plan).len(),
        swept.len(),
        report.decks,
        report.cached,
        out.display()
    );
    reports.push(report);
    extract(kit, corner, &out, settings)
}

/// Extracts every die file of a device folder afresh and takes the statistics of its mismatch
/// dies. A folder that holds the nominal die alone gets no statistics, and loses any that an
/// earlier run left there.
pub fn extract(kit: &Kit, corner: &Corner, folder: &Path, settings: Settings) -> Result<Option<statistics::Statistics>> {
    let records = extract_dies(kit, corner, folder, settings)?;
    if records.iter().all(|record| record.die == 0) {
        statistics::remove(folder)?;
        println!("statistics {} {}: the nominal die alone, no statistics", kit.name, corner.name);
        return Ok(None);
    }
    statistics_of_folder(kit, corner, folder).map(Some)
}

/// Extracts every die file of a device folder and prints the failure counts.
pub fn extract_dies(kit: &Kit, corner: &Corner, folder: &Path, settings: Settings) -> Result<Vec<thresholds::Record>> {
    let records = thresholds::extract_folder(folder, settings).with_context(|| format!("extracting {}", folder.display()))?;
    let failed = records.iter().filter(|record| record.result.is_err()).count();
    println!(
        "extract {} {}: {} figures at S_th {} V/decade, {failed} failures, in {}",
        kit.name,
        corner.name,
        records.len(),
        settings.s_th,
        folder.join(thresholds::FILE).display()
    );
    for line in thresholds::count_lines(&records) {
        println!("{line}");
    }
    Ok(records)
}

/// Spread of the figures in the thresholds.csv of a device folder, written beside it, with a
/// line for each size whose failures exceed the share that step 3 allows. The earlier
/// statistics files are removed first, so a refused thresholds.csv leaves none.
pub fn statistics_of_folder(kit: &Kit, corner: &Corner, folder: &Path) -> Result<statistics::Statistics> {
    statistics::remove(folder)?;
    let source = thresholds::read_dies(&folder.join(thresholds::FILE))?;
    let figures = statistics::summarise(&source.records).with_context(|| format!("statistics of {}", folder.display()))?;
    statistics::write(&figures, &kit.name, &corner.name, folder, &source.digest)?;
    println!(
        "statistics {} {}: {} mismatch dies, {} rows, {} cell sizes, in {}",
        kit.name,
        corner.name,
        figures.dies,
        figures.rows.len(),
        figures.cells.len(),
        folder.join(statistics::FILE).display()
    );
    for line in summary::offset_lines(&figures) {
        println!("{line}");
    }
    for miss in figures.misses() {
        println!("{miss}");
    }
    Ok(figures)
}

/// Writes the CSV file of every die into a fresh folder beside `out` and renames it over `out`,
/// so the folder holds exactly these dies. An interrupted write leaves the earlier folder whole,
/// or, between the two renames, no folder at all, never a mix of two runs.
pub fn write_dies(dies: &[Die], plan: &[Size], out: &Path) -> Result<()> {
    let name = out.file_name().and_then(|name| name.to_str()).with_context(|| format!("{} has no folder name", out.display()))?;
    let parent = out.parent().with_context(|| format!("{} has no parent folder", out.display()))?;
    let fresh = parent.join(format!(".{name}.part"));
    let old = parent.join(format!(".{name}.old"));

    // LEFTOVERS OF AN INTERRUPTED WRITE
    for path in [&fresh, &old] {
        if path.exists() {
            std::fs::remove_dir_all(path).with_context(|| format!("removing {}", path.display()))?;
        }
    }

    // FRESH FOLDER
    std::fs::create_dir_all(&fresh).with_context(|| format!("creating {}", fresh.display()))?;
    for die in dies {
        die.write_csv(plan, &fresh.join(format!("die-{:04}.csv", die.index)))?;
    }

    // SWAP
    if out.exists() {
        std::fs::rename(out, &old).with_context(|| format!("renaming {} to {}", out.display(), old.display()))?;
    }
    std::fs::rename(&fresh, out).with_context(|| format!("renaming {} to {}", fresh.display(), out.display()))?;
    if old.exists() {
        std::fs::remove_dir_all(&old).with_context(|| format!("removing {}", old.display()))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::die::{Curve, Placed};
    use crate::device::plan::Kind;
    use crate::scratch::Scratch;

    fn fake_dies(count: u32) -> Vec<Die> {
        let curve = Curve { place: Placed { size: 0, copy: 0 }, current: [vec![1e-9, 2e-6], vec![3e-9, 4e-6]] };
        (0..=count)
            .map(|index| Die { index, seed: 7 + index as u64, vg: vec![0.0, 0.005], vd: [0.05, 1.8], curves: vec![curve.clone()] })
            .collect()
    }

    fn names(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> =
            std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        names.sort();
        names
    }

    #[test]
    fn a_shorter_sweep_leaves_exactly_its_own_dies() {
        let plan = [Size { device: "nfet".into(), pmos: false, w: 1.0, l: 0.15, fingers: 1, copies: 1, kind: Kind::Grid, cells: vec![] }];
        let scratch = Scratch::new("write-dies").unwrap();
        let out = scratch.join("devices/sky130/tt");
        write_dies(&fake_dies(5), &plan, &out).unwrap();
        assert_eq!(names(&out).len(), 6);

        write_dies(&fake_dies(2), &plan, &out).unwrap();
        assert_eq!(names(&out), ["die-0000.csv", "die-0001.csv", "die-0002.csv"]);
        assert_eq!(names(&scratch.join("devices/sky130")), ["tt"]);

        // leftovers of an interrupted write are cleared, and a file in the way fails with its path
        std::fs::create_dir_all(scratch.join("devices/sky130/.tt.part/stale")).unwrap();
        std::fs::create_dir_all(scratch.join("devices/sky130/.tt.old")).unwrap();
        write_dies(&fake_dies(1), &plan, &out).unwrap();
        assert_eq!(names(&scratch.join("devices/sky130")), ["tt"]);
        assert_eq!(names(&out).len(), 2);
        let blocked = scratch.join("file");
        std::fs::write(&blocked, "").unwrap();
        let message = format!("{:#}", write_dies(&fake_dies(1), &plan, &blocked.join("tt")).unwrap_err());
        assert!(message.contains(&blocked.join(".tt.part").display().to_string()), "{message}");
    }

    #[test]
    fn die_count_just_past_each_limit() {
        assert!(check_dies(49).is_err());
        check_dies(50).unwrap();
        check_dies(200).unwrap();
        assert!(check_dies(201).unwrap_err().to_string().contains("range is 50 to 200"));
    }
}
