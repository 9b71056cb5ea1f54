use anyhow::{Context, Result, bail};
use ceslope::flow::{self, Sample, SampleKit, StageReport};
use ceslope::kit::Kit;
use ceslope::spice::runner::Runner;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "ceslope", about = "Constant-slope threshold, mismatch and LVF characterisation with ngspice")]
struct Cli {
    /// Folder for runs, cache and fresh Liberty
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// Parallel ngspice runs (one thread each)
    #[arg(long, global = true)]
    jobs: Option<usize>,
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
    /// Prints the open items and fails when an accuracy check stands among them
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
    let mut runs = 0;
    let mut cpu = 0.0;
    for report in reports {
        println!(
            "stage {:<40} {:>6} runs {:>6} cached {:>8.2} CPU minutes",
            report.stage,
            report.runs,
            report.cached,
            report.cpu_seconds / 60.0
        );
        runs += report.runs;
        cpu += report.cpu_seconds;
    }
    println!("stage {:<40} {:>6} runs {:>6} {:>8.2} CPU minutes", "total", runs, "", cpu / 60.0);
}

fn build_kits(cli: &Cli, kits: &[SampleKit], method: &str) -> Result<()> {
    if method != "sensitivity" {
        bail!("method '{method}' is not built yet (only sensitivity, whose file holds the nominal tables)");
    }
    let jobs = cli.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    let runner = Runner::new(&cli.build, jobs)?;
    let out = cli.build.join("lib");
    std::fs::create_dir_all(&out)?;
    let mut reports = Vec::new();
    for entry in kits {
        let kit = Kit::load(&entry.name)?;
        let corner = kit.corner(Some(&entry.corner))?.clone();
        let cells = if entry.cells.is_empty() { kit.cells.iter().map(|c| c.name.clone()).collect() } else { entry.cells.clone() };
        let library = flow::library(&kit, &corner, &cells, method, &command_line(), &runner, &mut reports)
            .with_context(|| format!("kit {} at {}", kit.name, corner.name))?;
        let path = flow::library_path(&out, &kit, &corner, method);
        std::fs::write(&path, library.write()).with_context(|| format!("writing {}", path.display()))?;
        println!("wrote {}", path.display());
    }
    print_reports(&reports);
    Ok(())
}

fn pending(file: &PathBuf) -> Result<()> {
    let text = std::fs::read_to_string(file).with_context(|| format!("reading {}", file.display()))?;
    let rows = ceslope::pending::parse(&text)?;
    for row in &rows {
        println!("{:<48} {}", row.key, row.reason);
    }
    let accuracy: Vec<&str> = rows.iter().filter(|r| r.is_accuracy()).map(|r| r.key.as_str()).collect();
    if !accuracy.is_empty() {
        bail!("an accuracy check stands on the pending list: {}", accuracy.join(", "));
    }
    println!("{} open items, none of them an accuracy check", rows.len());
    Ok(())
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match &cli.command {
        Command::Pending { file } => pending(file),
        Command::CheckPincap { kit, corner, cell, pin, liberty } => {
            let kit = Kit::load(kit)?;
            let runner = Runner::new(&cli.build, cli.jobs.unwrap_or(2))?;
            let result = ceslope::check::pincap(&kit, corner.as_deref(), cell, pin, liberty, &runner)?;
            let pct = |w: f64, s: f64| 100.0 * (w - s) / s;
            println!(
                "{cell} {pin}: rise {:.4} fF written, {:.4} fF simulated ({:+.2}%); fall {:.4} fF written, {:.4} fF simulated ({:+.2}%); bound {:.1}%",
                result.written.0 * 1e15,
                result.simulated.0 * 1e15,
                pct(result.written.0, result.simulated.0),
                result.written.1 * 1e15,
                result.simulated.1 * 1e15,
                pct(result.written.1, result.simulated.1),
                100.0 * ceslope::check::PINCAP_AGREEMENT
            );
            if !result.passes() {
                bail!("the written capacitance of {cell} {pin} misses the second simulation");
            }
            Ok(())
        }
        Command::Cells { kit, corner, cells, method } => {
            let loaded = Kit::load(kit)?;
            let corner = loaded.corner(corner.as_deref())?.name.clone();
            let entry = SampleKit { name: kit.clone(), corner, cells: cells.clone() };
            build_kits(&cli, &[entry], method)
        }
        Command::All { sample, method } => {
            let kits = match sample {
                Some(path) => Sample::read(path)?.kits,
                None => ["sky130", "sg13g2"]
                    .iter()
                    .map(|name| {
                        let kit = Kit::load(name)?;
                        Ok(SampleKit { name: name.to_string(), corner: kit.corners[0].name.clone(), cells: vec![] })
                    })
                    .collect::<Result<_>>()?,
            };
            build_kits(&cli, &kits, method)
        }
    }
}
