use anyhow::{Context, Result, anyhow, bail};
use ceslope::device::extract::{S_TH, S_TH_CHOICES, Settings, check_s_th};
use ceslope::device::{LEAST_DIES, MOST_DIES};
use ceslope::files::write_file;
use ceslope::flow::{self, Sample, SampleKit, Scope, StageReport};
use ceslope::kit::{Kit, known_kits, project_root};
use ceslope::pending::Code;
use ceslope::spice::runner::Runner;
use clap::{Args, CommandFactory, Parser, Subcommand};
use std::io::Write;
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(
    name = "ceslope",
    version,
    about = "Id-Vg die sweeps of the sky130 and sg13g2 devices with their five threshold definitions and mismatch \
             statistics, and nominal NLDM Liberty of their cells, run with ngspice. LVF sigma tables in the written libraries are not built yet (cells --sigma builds the sensitivity tables on request)."
)]
struct Cli {
    /// Folder for run folders, the cache, device curves and fresh Liberty
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// Pending list that must hold the row of every cell left out of a library and of every step 3 size whose failed curves exceed the share, and no such row of the run's kits, corners and cells that the run finds met
    #[arg(long, default_value = "signoff/pending", global = true)]
    pending: PathBuf,
    #[command(subcommand)]
    command: Command,
}

/// Parallel ngspice runs of a command that simulates.
#[derive(Args)]
struct Jobs {
    #[arg(long, help = jobs_help())]
    jobs: Option<usize>,
}

impl Jobs {
    fn count(&self) -> usize {
        self.jobs.unwrap_or_else(cores)
    }
}

#[derive(Subcommand)]
enum Command {
    /// Nominal Liberty for cells of one kit and corner, with sensitivity sigma tables on request
    Cells {
        #[arg(long, help = kit_help())]
        kit: String,
        /// Corner of the kit file (default: its first corner)
        #[arg(long)]
        corner: Option<String>,
        /// Cells to build, comma separated (default: every cell of the kit). A library of some cells goes to BUILD/lib/subset/
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// Liberty method. Only sensitivity is built, and its file holds the nominal tables
        #[arg(long, default_value = "sensitivity")]
        method: String,
        /// Also build the sensitivity sigma tables (ocv_sigma_*) of every arc, from step 3's cell-size statistics in BUILD/devices. Their full run over every cell does not fit a CI run yet, so the committed libraries hold the nominal tables alone
        #[arg(long)]
        sigma: bool,
        #[command(flatten)]
        jobs: Jobs,
    },
    /// Id-Vg sweeps of every device and size of a kit, one deck per die
    Devices {
        #[arg(long, help = kit_help())]
        kit: String,
        /// Corner of the kit file (default: its first corner)
        #[arg(long)]
        corner: Option<String>,
        #[arg(long, default_value_t = MOST_DIES, help = format!("Mismatch dies beside the nominal die, {LEAST_DIES} to {MOST_DIES}"))]
        dies: u32,
        /// The nominal die alone
        #[arg(long, conflicts_with = "dies")]
        nominal: bool,
        /// Print the size plan as a markdown table and run nothing
        #[arg(long, conflicts_with_all = ["dies", "nominal"])]
        plan: bool,
        #[arg(long, default_value_t = S_TH, value_parser = s_th, help = s_th_help())]
        s_th: f64,
        #[command(flatten)]
        jobs: Jobs,
    },
    /// Thresholds of the die files that `devices` wrote, extracted afresh into thresholds.csv
    Extract {
        #[arg(long, help = kit_help())]
        kit: String,
        /// Corner of the kit file (default: its first corner)
        #[arg(long)]
        corner: Option<String>,
        #[arg(long, default_value_t = S_TH, value_parser = s_th, help = s_th_help())]
        s_th: f64,
    },
    /// Mismatch statistics of the thresholds that `devices` or `extract` wrote, beside them
    Statistics {
        #[arg(long, help = format!("{}. Every kit at its first corner when left out", kit_help()))]
        kit: Option<String>,
        /// Corner of the kit file (default: its first corner)
        #[arg(long, requires = "kit")]
        corner: Option<String>,
        /// Markdown summary of the kits to write, as reports/devices.md
        #[arg(long)]
        summary: Option<PathBuf>,
    },
    /// Every kit at its typical corner, or the kits and cells of a sample file
    All {
        /// Sample file of kits, corners, die counts and cells, as .ci/sample.toml (default: every cell of both kits at the typical corner and 200 dies)
        #[arg(long)]
        sample: Option<PathBuf>,
        /// Liberty method. Only sensitivity is built, and its file holds the nominal tables
        #[arg(long, default_value = "sensitivity")]
        method: String,
        /// Also build the sensitivity sigma tables (ocv_sigma_*) of every arc, from step 3's cell-size statistics in BUILD/devices. Their full run over every cell does not fit a CI run yet, so the committed libraries hold the nominal tables alone
        #[arg(long)]
        sigma: bool,
        #[command(flatten)]
        jobs: Jobs,
    },
    /// Written pin capacitance of one pin against a second simulation of its charge
    CheckPincap {
        #[arg(long, help = kit_help())]
        kit: String,
        /// Corner of the kit file (default: its first corner)
        #[arg(long)]
        corner: Option<String>,
        /// Cell of the kit
        #[arg(long)]
        cell: String,
        /// Input pin of the cell
        #[arg(long)]
        pin: String,
        /// Liberty file to read the written capacitance from
        #[arg(long)]
        liberty: PathBuf,
        /// Parallel ngspice runs, one thread each
        #[arg(long, default_value_t = 2)]
        jobs: usize,
    },
    /// Timed paths of a kit in OpenSTA from a written library against a transistor path deck, and their delay spread over mismatch samples
    CheckPaths {
        #[arg(long, help = kit_help())]
        kit: String,
        /// Corner of the kit file (default: its first corner)
        #[arg(long)]
        corner: Option<String>,
        /// Liberty file of the kit and corner to time the paths with
        #[arg(long)]
        liberty: PathBuf,
        /// Mismatch samples of the path deck, one deck and seed each (0 runs none)
        #[arg(long, default_value_t = 0)]
        samples: u32,
        #[command(flatten)]
        jobs: Jobs,
    },
    /// Maps synth/small.v onto each Liberty file with Yosys and times the mapped netlist with OpenSTA, in BUILD/yosys/STEM
    CheckYosys {
        /// Liberty file to map onto, repeatable or comma separated
        #[arg(long, required = true, value_delimiter = ',')]
        liberty: Vec<PathBuf>,
    },
    /// CPU time of decks that repeat one arc point, to show that a run costs no more late in a long deck
    Benchmark {
        #[arg(long, default_value = "sky130", help = kit_help())]
        kit: String,
        /// Cell whose first arc point is repeated
        #[arg(long, default_value = "sky130_fd_sc_hd__nand3_4")]
        cell: String,
        /// Runs per deck, comma separated
        #[arg(long, value_delimiter = ',', default_value = "1,50,250")]
        runs: Vec<usize>,
    },
    /// Prints the open items and fails on a refused row, an accuracy check or an unlisted part
    Pending {
        /// Pending list to judge
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
    },
}

fn cores() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

fn kit_help() -> String {
    format!("Kit, one of: {} (the files in kits/)", known_kits().join(", "))
}

fn s_th(text: &str) -> Result<f64> {
    let value = text.parse::<f64>().map_err(|_| anyhow!("'{text}' is not a number"))?;
    check_s_th(value)?;
    Ok(value)
}

fn s_th_help() -> String {
    format!("Slope S_th of Vth_sl in V/decade, one of {S_TH_CHOICES:?}")
}

fn jobs_help() -> String {
    format!("Parallel ngspice runs, one thread each [default: {}, the core count]", cores())
}

fn command_line() -> String {
    let args: Vec<String> = std::env::args().collect();
    let mut words = vec!["ceslope".to_string()];
    words.extend(args.into_iter().skip(1));
    words.join(" ")
}

fn print_reports(reports: &[StageReport]) {
    let mut total = StageReport { stage: "total".into(), ..Default::default() };
    for report in reports {
        println!("{}", report.line());
        total.add(report);
    }
    println!("{}", total.line());
}

/// Device sweeps when asked, then the Liberty of every kit. The entries must have been checked.
fn build_kits(cli: &Cli, kits: &[SampleKit], method: &str, jobs: &Jobs, devices: bool, sigma: bool) -> Result<()> {
    if method != "sensitivity" {
        bail!("method '{method}' is not built yet (only sensitivity)");
    }
    let runner = Runner::new(&cli.build, jobs.count())?;
    let mut reports = Vec::new();
    let mut needed = Vec::new();
    let mut scope = Scope::default();
    if devices {
        for entry in kits {
            let kit = Kit::load(&entry.name)?;
            let corner = kit.corner(Some(&entry.corner))?;
            let statistics = ceslope::device::sweep(&kit, corner, entry.dies, Settings::default(), &runner, &cli.build, &mut reports)
                .with_context(|| format!("device sweep of kit {} at {}", kit.name, corner.name))?;
            if let Some(statistics) = statistics {
                needed.extend(statistics.needed(&kit.name, &corner.name));
                scope.statistics(&kit.name, &corner.name);
            }
        }
    }
    for entry in kits {
        let kit = Kit::load(&entry.name)?;
        let corner = kit.corner(Some(&entry.corner))?.clone();
        let cells = if entry.cells.is_empty() { kit.cells.iter().map(|c| c.name.clone()).collect() } else { entry.cells.clone() };
        let inputs = if sigma {
            let inputs = flow::sigma_inputs(&kit, &corner, &cli.build, &runner, &mut reports)
                .with_context(|| format!("sensitivity inputs of kit {} at {}", kit.name, corner.name))?;
            Some(inputs)
        } else {
            None
        };
        let (library, terms) =
            flow::library(&kit, &corner, &cells, method, &command_line(), inputs.as_ref(), &runner, &mut reports, &mut needed)
                .with_context(|| format!("kit {} at {}", kit.name, corner.name))?;
        scope.cells(&kit.signoff, &corner.name, &cells);

        // a library of some cells never takes the name of the whole kit's library
        let whole = entry.whole_kit(&kit);
        let subset = |folder: PathBuf| if whole { folder } else { folder.join("subset") };
        let out = subset(library_folder(&cli.build));
        std::fs::create_dir_all(&out).with_context(|| format!("creating {}", out.display()))?;
        let path = flow::library_path(&out, &kit, &corner, method);
        library.check_sigma()?;
        let text = library.write();
        write_file(&path, |file| file.write_all(text.as_bytes()))?;
        let sigma = subset(cli.build.join("sigma"));
        std::fs::create_dir_all(&sigma).with_context(|| format!("creating {}", sigma.display()))?;
        let stem = format!("{}_{}", kit.signoff, corner.name);
        let csv = flow::terms_csv(&terms, &command_line());
        write_file(&sigma.join(format!("{stem}.csv")), |file| file.write_all(csv.as_bytes()))?;
        let summary = flow::terms_summary(&library.name, &terms, &command_line());
        write_file(&sigma.join(format!("{stem}.md")), |file| file.write_all(summary.as_bytes()))?;
        println!(
            "wrote the sigma of every arc, side state, edge and point with its Vth_sl term to {}",
            sigma.join(format!("{stem}.csv")).display()
        );
        if whole {
            println!("wrote {}", path.display());
        } else {
            println!(
                "wrote {} with {} of the {} cells of kit {} (a subset, which make liberty does not copy)",
                path.display(),
                cells.len(),
                kit.cells.len(),
                kit.name
            );
        }
    }
    print_reports(&reports);
    check_needed(&cli.pending, &needed, &scope)
}

fn library_folder(build: &Path) -> PathBuf {
    build.join("lib")
}

/// Fails when a part left out of a library or a step 3 miss has no row on the pending list, a
/// stale one, or when a row of the run's scope has no miss.
fn check_needed(file: &Path, needed: &[flow::Needed], scope: &Scope) -> Result<()> {
    if needed.is_empty() && scope.is_empty() {
        return Ok(());
    }
    let text = std::fs::read_to_string(file).with_context(|| format!("reading {}", file.display()))?;
    let rows = ceslope::pending::parse(&text).with_context(|| format!("parsing {}", file.display()))?;
    flow::check_listed(file, needed, scope, &rows)?;
    println!("{} miss(es) of this run listed in {}, and no row of its scope met", needed.len(), file.display());
    Ok(())
}

fn pending(file: &Path) -> Result<()> {
    let commands = Cli::command().get_subcommands().map(|command| command.get_name().to_string()).collect();
    let methods = flow::SIGMA_METHODS.iter().map(|method| method.to_string()).collect();
    let code = Code::gather(&project_root(), commands, methods)?;
    let (rows, verdict) = ceslope::pending::judge_file(file, &code)?;
    for row in &rows {
        println!("{:<48} {}", row.key, row.reason);
    }
    for (what, lines) in [("refused", &verdict.refused), ("accuracy", &verdict.accuracy), ("missing", &verdict.missing)] {
        for line in lines {
            println!("{what}: {line}");
        }
    }
    if !verdict.passes() {
        bail!(
            "{}: {} refused, {} accuracy, {} missing",
            file.display(),
            verdict.refused.len(),
            verdict.accuracy.len(),
            verdict.missing.len()
        );
    }
    println!("{} open items, none of them an accuracy check, and every part the code lacks has its row", rows.len());
    Ok(())
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match &cli.command {
        Command::Pending { file } => pending(file),
        Command::Benchmark { kit, cell, runs } => {
            let repeats = ceslope::benchmark::repeat(&Kit::load(kit)?, cell, runs, &cli.build)?;
            for repeat in &repeats {
                let cost = &repeat.cost;
                println!(
                    "benchmark {cell}: deck of {:>4} runs {:>8.3} CPU s {:>8.3} CPU s after reading {:>7.1} MB peak",
                    repeat.runs, cost.cpu_seconds, cost.floor_seconds, cost.peak_megabytes
                );
            }
            let growth = ceslope::benchmark::growth(&repeats)?;
            println!(
                "benchmark {cell}: CPU of a run late in the longest deck over one early in the middle deck {growth:.3} (over 1.10 if runs grow dearer)"
            );
            Ok(())
        }
        Command::CheckPincap { kit, corner, cell, pin, liberty, jobs } => {
            let kit = Kit::load(kit)?;
            let runner = Runner::new(&cli.build, *jobs)?;
            let result = ceslope::check::pincap(&kit, corner.as_deref(), cell, pin, liberty, &runner)?;
            let pct = |w: f64, s: f64| 100.0 * (w - s) / s;
            for (state, rise, fall) in &result.states {
                println!("{cell} {pin} at {state}: rise {:.4} fF, fall {:.4} fF simulated", rise * 1e15, fall * 1e15);
            }
            for (name, written, simulated) in [
                ("rise_capacitance", result.written.0, result.simulated.0),
                ("fall_capacitance", result.written.1, result.simulated.1),
                ("capacitance", result.written.2, result.simulated.2),
            ] {
                println!(
                    "{cell} {pin} {name}: {:.4} fF written, {:.4} fF largest over the states ({:+.3}%), bound {:.1}%",
                    written * 1e15,
                    simulated * 1e15,
                    pct(written, simulated),
                    100.0 * ceslope::check::PINCAP_AGREEMENT
                );
            }
            if !result.passes() {
                bail!("the written capacitance of {cell} {pin} misses the second simulation");
            }
            Ok(())
        }
        Command::CheckPaths { kit, corner, liberty, samples, jobs } => {
            let kit = Kit::load(kit)?;
            let corner = kit.corner(corner.as_deref())?;
            let runner = Runner::new(&cli.build, jobs.count())?;
            let mut reports = Vec::new();
            let meter = flow::Meter::start(&runner)?;
            let set = ceslope::path::PathSet::prepare(&kit, corner, &runner)?;
            let folder = cli.build.join("paths").join(&kit.name).join(&corner.name);
            let found = ceslope::path::check(&set, liberty, &folder, &runner)?;
            reports.push(meter.stop(&format!("paths {}", kit.name))?);
            for line in &found.lines {
                println!("{line}");
            }
            if *samples > 0 {
                let meter = flow::Meter::start(&runner)?;
                let (_, th) = ceslope::path::read_library(&set, liberty)?;
                let choice = found.choice.as_ref().ok_or_else(|| anyhow!("the path check chose no side states"))?;
                let times = ceslope::path::sample_times(&set, &th, choice, *samples, &runner)?;
                reports.push(meter.stop(&format!("path samples {}", kit.name))?);
                for (path, rises, spread) in ceslope::path::delay_spreads(&times)? {
                    println!(
                        "path sigma {} {path} {}: {} samples, mean {:.2} ps, sigma {:.3} +- {:.3} ps",
                        kit.name,
                        ceslope::path::edge_name(rises),
                        spread.count,
                        spread.mean * 1e12,
                        spread.sigma * 1e12,
                        spread.sigma_error * 1e12
                    );
                }
            }
            print_reports(&reports);
            if !found.misses.is_empty() {
                bail!("{} path comparisons miss their bound:\n{}", found.misses.len(), found.misses.join("\n"));
            }
            Ok(())
        }
        Command::CheckYosys { liberty } => ceslope::mapping::check_libraries(liberty, &cli.build),
        Command::Extract { kit, corner, s_th } => {
            let kit = Kit::load(kit)?;
            let corner = kit.corner(corner.as_deref())?;
            let settings = Settings { s_th: *s_th, ..Settings::default() };
            let statistics = ceslope::device::extract(&kit, corner, &ceslope::device::folder(&cli.build, &kit, corner), settings)?;
            let mut scope = Scope::default();
            if statistics.is_some() {
                scope.statistics(&kit.name, &corner.name);
            }
            check_needed(&cli.pending, &statistics.map(|s| s.needed(&kit.name, &corner.name)).unwrap_or_default(), &scope)
        }
        Command::Statistics { kit, corner, summary } => {
            let kits = match kit {
                Some(kit) => vec![kit.clone()],
                None => known_kits(),
            };
            let mut sections = Vec::new();
            let mut needed = Vec::new();
            let mut scope = Scope::default();
            for name in kits {
                let kit = Kit::load(&name)?;
                let corner = kit.corner(corner.as_deref())?;
                let folder = ceslope::device::folder(&cli.build, &kit, corner);
                let figures = ceslope::device::statistics_of_folder(&kit, corner, &folder)?;
                needed.extend(figures.needed(&kit.name, &corner.name));
                scope.statistics(&kit.name, &corner.name);
                sections.push((kit.name.clone(), corner.name.clone(), figures));
            }
            if let Some(path) = summary {
                let text = ceslope::device::summary::markdown(&sections);
                write_file(path, |file| file.write_all(text.as_bytes()))?;
                println!("wrote {}", path.display());
            }
            check_needed(&cli.pending, &needed, &scope)
        }
        Command::Devices { kit, corner, dies, nominal, plan, s_th, jobs } => {
            let kit = Kit::load(kit)?;
            if *plan {
                print!("{}", ceslope::device::plan::plan_table(&kit, &ceslope::device::plan::size_plan(&kit)?, &command_line()));
                return Ok(());
            }
            let corner = kit.corner(corner.as_deref())?;
            let count = if *nominal { 0 } else { *dies };
            if !*nominal {
                ceslope::device::check_dies(count).map_err(|error| anyhow!("kit {}: {error:#}", kit.name))?;
            }
            let mut reports = Vec::new();
            let settings = Settings { s_th: *s_th, ..Settings::default() };
            let runner = Runner::new(&cli.build, jobs.count())?;
            let statistics = ceslope::device::sweep(&kit, corner, count, settings, &runner, &cli.build, &mut reports)?;
            print_reports(&reports);
            let mut scope = Scope::default();
            let mut needed = Vec::new();
            if let Some(statistics) = statistics {
                needed = statistics.needed(&kit.name, &corner.name);
                scope.statistics(&kit.name, &corner.name);
            }
            check_needed(&cli.pending, &needed, &scope)
        }
        Command::Cells { kit, corner, cells, method, sigma, jobs } => {
            let loaded = Kit::load(kit)?;
            let corner = loaded.corner(corner.as_deref())?.name.clone();
            let entry = SampleKit { name: kit.clone(), corner, dies: 0, cells: cells.clone() };
            entry.check(&loaded)?;
            build_kits(&cli, &[entry], method, jobs, false, *sigma)
        }
        Command::All { sample, method, sigma, jobs } => {
            let kits = match sample {
                Some(path) => Sample::read(path)?.kits,
                None => {
                    let kits = ["sky130", "sg13g2"]
                        .iter()
                        .map(|name| {
                            let kit = Kit::load(name)?;
                            let corner = kit.corners[0].name.clone();
                            Ok(SampleKit { name: name.to_string(), corner, dies: MOST_DIES, cells: vec![] })
                        })
                        .collect::<Result<_>>()?;
                    let sample = Sample { kits };
                    sample.check()?;
                    sample.kits
                }
            };
            build_kits(&cli, &kits, method, jobs, true, *sigma)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_option_has_help() {
        let mut bare = Vec::new();
        let top = Cli::command();
        for command in std::iter::once(&top).chain(top.get_subcommands()) {
            for arg in command.get_arguments() {
                if arg.get_help().is_none() {
                    bare.push(format!("{} {}", command.get_name(), arg.get_id()));
                }
            }
        }
        assert!(bare.is_empty(), "no help text: {}", bare.join(", "));
    }
}
