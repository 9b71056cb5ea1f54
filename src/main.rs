use anyhow::{Context, Result, bail};
use ceslope::flow::{self, Sample, SampleKit, StageReport};
use ceslope::kit::{Kit, project_root};
use ceslope::pending::Code;
use ceslope::spice::runner::Runner;
use clap::{CommandFactory, Parser, Subcommand};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "ceslope", about = "Constant-slope threshold, mismatch and LVF characterisation with ngspice")]
struct Cli {
    /// Folder for runs, cache and fresh Liberty
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// Parallel ngspice runs (one thread each)
    #[arg(long, global = true)]
    jobs: Option<usize>,
    /// Pending list that must hold a row for every part left out of a library
    #[arg(long, default_value = "signoff/pending", global = true)]
    pending: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Nominal Liberty for cells of one kit and corner
    Cells {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: Option<String>,
        /// Cells to build (default: every cell of the kit)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[arg(long, default_value = "sensitivity")]
        method: String,
    },
    /// Id-Vg sweeps of every device and size of a kit, one deck per die
    Devices {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: Option<String>,
        /// Mismatch dies beside the nominal die
        #[arg(long, default_value_t = ceslope::device::MOST_DIES)]
        dies: u32,
        /// The nominal die alone
        #[arg(long, conflicts_with = "dies")]
        nominal: bool,
        /// Print the size plan as a markdown table and run nothing
        #[arg(long, conflicts_with_all = ["dies", "nominal"])]
        plan: bool,
    },
    /// Every kit at its typical corner, or the kits and cells of a sample file
    All {
        #[arg(long)]
        sample: Option<PathBuf>,
        #[arg(long, default_value = "sensitivity")]
        method: String,
    },
    /// Written pin capacitance of one pin against a second simulation of its charge
    CheckPincap {
        #[arg(long)]
        kit: String,
        #[arg(long)]
        corner: Option<String>,
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        #[arg(long)]
        liberty: PathBuf,
    },
    /// CPU time of decks that repeat one arc point, to show that a run costs no more late in a long deck
    Benchmark {
        #[arg(long, default_value = "sky130")]
        kit: String,
        #[arg(long, default_value = "sky130_fd_sc_hd__nand3_4")]
        cell: String,
        #[arg(long, value_delimiter = ',', default_value = "1,50,250")]
        runs: Vec<usize>,
    },
    /// Prints the open items and fails on a refused row, an accuracy check or an unlisted part
    Pending {
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
    },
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

fn runner(cli: &Cli) -> Result<Runner> {
    let jobs = cli.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    Runner::new(&cli.build, jobs)
}

/// Device sweeps when asked, then the Liberty of every kit.
fn build_kits(cli: &Cli, kits: &[SampleKit], method: &str, devices: bool) -> Result<()> {
    if method != "sensitivity" {
        bail!("method '{method}' is not built yet (only sensitivity, whose file holds the nominal tables)");
    }
    let runner = runner(cli)?;
    let out = cli.build.join("lib");
    std::fs::create_dir_all(&out).with_context(|| format!("creating {}", out.display()))?;
    let mut reports = Vec::new();
    let mut needed = Vec::new();
    if devices {
        for entry in kits {
            let kit = Kit::load(&entry.name)?;
            let corner = kit.corner(Some(&entry.corner))?;
            ceslope::device::check_dies(entry.dies)?;
            ceslope::device::sweep(&kit, corner, entry.dies, &runner, &cli.build, &mut reports)
                .with_context(|| format!("device sweep of kit {} at {}", kit.name, corner.name))?;
        }
    }
    for entry in kits {
        let kit = Kit::load(&entry.name)?;
        let corner = kit.corner(Some(&entry.corner))?.clone();
        let cells = if entry.cells.is_empty() { kit.cells.iter().map(|c| c.name.clone()).collect() } else { entry.cells.clone() };
        let library = flow::library(&kit, &corner, &cells, method, &command_line(), &runner, &mut reports, &mut needed)
            .with_context(|| format!("kit {} at {}", kit.name, corner.name))?;
        let path = flow::library_path(&out, &kit, &corner, method);
        std::fs::write(&path, library.write()).with_context(|| format!("writing {}", path.display()))?;
        println!("wrote {}", path.display());
    }
    print_reports(&reports);
    check_needed(&cli.pending, &needed)
}

/// Fails when a part left out of a library has no row on the pending list, or a stale one.
fn check_needed(file: &Path, needed: &[flow::Needed]) -> Result<()> {
    if needed.is_empty() {
        return Ok(());
    }
    let text = std::fs::read_to_string(file).with_context(|| format!("reading {}", file.display()))?;
    let rows = ceslope::pending::parse(&text).with_context(|| format!("parsing {}", file.display()))?;
    flow::check_listed(file, needed, &rows)?;
    println!("{} left-out part(s), each listed in {}", needed.len(), file.display());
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
        Command::CheckPincap { kit, corner, cell, pin, liberty } => {
            let kit = Kit::load(kit)?;
            let runner = Runner::new(&cli.build, cli.jobs.unwrap_or(2))?;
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
        Command::Devices { kit, corner, dies, nominal, plan } => {
            let kit = Kit::load(kit)?;
            if *plan {
                print!("{}", ceslope::device::plan::plan_table(&kit, &ceslope::device::plan::size_plan(&kit)?, &command_line()));
                return Ok(());
            }
            let corner = kit.corner(corner.as_deref())?;
            let count = if *nominal { 0 } else { *dies };
            if !*nominal {
                ceslope::device::check_dies(count)?;
            }
            let mut reports = Vec::new();
            ceslope::device::sweep(&kit, corner, count, &runner(&cli)?, &cli.build, &mut reports)?;
            print_reports(&reports);
            Ok(())
        }
        Command::Cells { kit, corner, cells, method } => {
            let loaded = Kit::load(kit)?;
            let corner = loaded.corner(corner.as_deref())?.name.clone();
            let entry = SampleKit { name: kit.clone(), corner, dies: 0, cells: cells.clone() };
            build_kits(&cli, &[entry], method, false)
        }
        Command::All { sample, method } => {
            let kits = match sample {
                Some(path) => Sample::read(path)?.kits,
                None => ["sky130", "sg13g2"]
                    .iter()
                    .map(|name| {
                        let kit = Kit::load(name)?;
                        let corner = kit.corners[0].name.clone();
                        Ok(SampleKit { name: name.to_string(), corner, dies: ceslope::device::MOST_DIES, cells: vec![] })
                    })
                    .collect::<Result<_>>()?,
            };
            build_kits(&cli, &kits, method, true)
        }
    }
}
