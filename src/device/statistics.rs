use super::die::VD_LOW;
use super::extract::{Definition, Failure};
use super::plan::CELL_COPIES;
use super::thresholds::Record;
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::io::Write as _;
use std::path::Path;

pub const FILE: &str = "statistics.csv";
pub const PAIRS_FILE: &str = "pairs.csv";
pub const CELL_FILE: &str = "cell-sigma.csv";
pub const MISS_SHARE: f64 = 0.05; // failed curves over all curves of a size, above which it is a miss
pub const LN_GM: &str = "ln(gm_max)";
const S_TH_KEY: &str = "s_th";
const DIES_KEY: &str = "mismatch_dies";
const DIGEST_KEY: &str = "thresholds_sha256";

const HEADER: &str =
    "kind,device,w_um,l_um,fingers,vd_v,definition,samples,failures,nominal,mean,sigma,sigma_error,root_area_um,sigma_root_area";
const PAIRS_HEADER: &str = "kind,device,w_um,l_um,fingers,vd_v,other,samples,offset_mean,offset_sigma,correlation,slope";
const CELL_HEADER: &str =
    "device,w_um,l_um,fingers,samples,failures,vth_sl_sigma_v,vth_sl_sigma_error_v,ln_gm_max_sigma,ln_gm_max_sigma_error,correlation";

// SAMPLE FIGURES

/// Mean and sample standard deviation (N - 1) of a set of values.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub samples: usize,
    pub mean: f64,
    pub sigma: Option<f64>, // none below two samples
}

impl Spread {
    pub fn of(values: &[f64]) -> Result<Spread> {
        ensure!(!values.is_empty(), "no values to take a spread of");
        ensure!(values.iter().all(|v| v.is_finite()), "a value that is not finite");
        let samples = values.len();
        let mean = values.iter().sum::<f64>() / samples as f64;
        let sigma = (samples > 1).then(|| (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (samples - 1) as f64).sqrt());
        Ok(Spread { samples, mean, sigma })
    }

    /// Standard error of the sigma of a normal sample, sigma / sqrt(2 (N - 1)).
    pub fn sigma_error(&self) -> Option<f64> {
        self.sigma.map(|sigma| sigma / (2.0 * (self.samples - 1) as f64).sqrt())
    }
}

/// Pearson correlation coefficient of paired values.
pub fn correlation(x: &[f64], y: &[f64]) -> Result<f64> {
    ensure!(x.len() == y.len(), "{} values paired with {}", x.len(), y.len());
    ensure!(x.len() >= 2, "a correlation needs two pairs at least, there are {}", x.len());
    let first = Spread::of(x)?;
    let second = Spread::of(y)?;
    let (mut xy, mut xx, mut yy) = (0.0, 0.0, 0.0);
    for (a, b) in x.iter().zip(y) {
        let (da, db) = (a - first.mean, b - second.mean);
        xy += da * db;
        xx += da * da;
        yy += db * db;
    }
    ensure!(xx > 0.0 && yy > 0.0, "a correlation with a set whose values are all equal");
    Ok((xy / (xx * yy).sqrt()).clamp(-1.0, 1.0))
}

/// Least-squares slope of y on x.
pub fn slope(x: &[f64], y: &[f64]) -> Result<f64> {
    ensure!(x.len() == y.len(), "{} values paired with {}", x.len(), y.len());
    ensure!(x.len() >= 2, "a slope needs two pairs at least, there are {}", x.len());
    let first = Spread::of(x)?;
    let second = Spread::of(y)?;
    let (mut xy, mut xx) = (0.0, 0.0);
    for (a, b) in x.iter().zip(y) {
        xy += (a - first.mean) * (b - second.mean);
        xx += (a - first.mean).powi(2);
    }
    ensure!(xx > 0.0, "a slope on a set whose values are all equal");
    Ok(xy / xx)
}

// SIZES AND SERIES

/// One transistor size of the die, with its finger count.
#[derive(Debug, Clone, PartialEq)]
pub struct SizeKey {
    pub kind: String,
    pub device: String,
    pub w: f64, // um, all fingers
    pub l: f64, // um
    pub fingers: u32,
}

impl SizeKey {
    fn of(record: &Record) -> SizeKey {
        SizeKey { kind: record.kind.clone(), device: record.device.clone(), w: record.w, l: record.l, fingers: record.fingers }
    }

    pub fn root_area(&self) -> f64 {
        (self.w * self.l).sqrt()
    }

    pub fn label(&self) -> String {
        format!("{} W/L {}/{} um nf {}", self.device, self.w, self.l, self.fingers)
    }

    fn csv(&self) -> String {
        format!("{},{},{},{},{}", self.kind, self.device, self.w, self.l, self.fingers)
    }
}

/// The figure of a statistics row: a threshold definition, or ln(gm_max).
fn quantity(definition: Definition) -> String {
    match definition {
        Definition::Gm => LN_GM.to_string(),
        _ => definition.to_string(),
    }
}

type Sample = (u32, u32); // die and copy
type Series = BTreeMap<Sample, Result<f64, Failure>>;

/// Every mismatch figure of one size, Vd and definition, in the order the records hold them.
struct Gathered {
    sizes: Vec<SizeKey>,
    series: Vec<((usize, bool, Definition), Series)>,
    nominal: HashMap<(usize, bool, String), f64>,
    slope: Definition,
    high_vd: f64,
    dies: usize,
}

fn gather(records: &[Record]) -> Result<Gathered> {
    ensure!(!records.is_empty(), "no extracted figures");
    let mut slopes: Vec<Definition> = Vec::new();
    let mut high = Vec::new();
    let mut sizes: Vec<SizeKey> = Vec::new();
    let mut size_index: HashMap<String, usize> = HashMap::new();
    let mut series: Vec<((usize, bool, Definition), Series)> = Vec::new();
    let mut series_index: HashMap<(usize, bool, String), usize> = HashMap::new();
    let mut nominal = HashMap::new();
    let mut dies = std::collections::BTreeSet::new();
    for record in records {
        if let Definition::Slope(_) = record.definition
            && !slopes.contains(&record.definition)
        {
            slopes.push(record.definition);
        }
        if !record.low_vd() && !high.contains(&record.vd) {
            high.push(record.vd);
        }
        let key = SizeKey::of(record);
        let size = *size_index.entry(key.csv()).or_insert_with(|| {
            sizes.push(key);
            sizes.len() - 1
        });
        let name = (size, record.low_vd(), quantity(record.definition));
        let value = match (record.definition, record.result) {
            (Definition::Gm, Ok(gm)) if gm > 0.0 => Ok(gm.ln()),
            (Definition::Gm, Ok(gm)) => {
                bail!("{} die {} copy {}: gm_max {gm} is not positive", sizes[size].label(), record.die, record.copy)
            }
            (_, result) => result,
        };
        if record.die == 0 {
            if let Ok(value) = value {
                nominal.entry(name).or_insert(value);
            }
            continue;
        }
        dies.insert(record.die);
        let at = *series_index.entry(name).or_insert_with(|| {
            series.push(((size, record.low_vd(), record.definition), Series::new()));
            series.len() - 1
        });
        let sample = (record.die, record.copy);
        ensure!(
            series[at].1.insert(sample, value).is_none(),
            "{} at Vd {} V: die {} copy {} holds {} twice",
            sizes[size].label(),
            record.vd,
            record.die,
            record.copy,
            record.definition
        );
    }
    ensure!(slopes.len() == 1, "the figures hold {} forms of vth_sl where one is needed", slopes.len());
    ensure!(high.len() == 1, "the figures hold {} high drain voltages where one is needed", high.len());
    ensure!(!dies.is_empty(), "the figures hold the nominal die alone and no mismatch die");
    Ok(Gathered { sizes, series, nominal, slope: slopes[0], high_vd: high[0], dies: dies.len() })
}

fn values(series: &Series) -> Vec<f64> {
    series.values().filter_map(|value| value.ok()).collect()
}

/// Values of two series on the samples where both have one.
fn paired(first: &Series, second: &Series) -> (Vec<f64>, Vec<f64>) {
    first.iter().filter_map(|(sample, a)| Some((a.ok()?, second.get(sample)?.ok()?))).unzip()
}

// STATISTICS

/// Spread of one size, Vd and definition over the mismatch samples.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub size: SizeKey,
    pub vd: f64,
    pub definition: Definition,
    pub curves: usize,
    pub failures: BTreeMap<Failure, usize>,
    pub nominal: Option<f64>,
    pub spread: Option<Spread>, // none when every curve failed
}

impl Row {
    pub fn quantity(&self) -> String {
        quantity(self.definition)
    }

    pub fn failed(&self) -> usize {
        self.failures.values().sum()
    }

    pub fn low_vd(&self) -> bool {
        (self.vd - VD_LOW).abs() < 1e-9
    }

    pub fn sigma(&self) -> Option<f64> {
        self.spread.and_then(|spread| spread.sigma)
    }

    /// sigma x sqrt(LW) in V um.
    pub fn sigma_root_area(&self) -> Option<f64> {
        self.sigma().map(|sigma| sigma * self.size.root_area())
    }

    /// A size whose failures exceed the step's share of its curves.
    pub fn is_miss(&self) -> bool {
        self.failed() as f64 > MISS_SHARE * self.curves as f64 || self.sigma().is_none()
    }
}

/// Offset Vth_sl - X and the correlation of Vth_sl with X, at one size and Vd.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub size: SizeKey,
    pub vd: f64,
    pub other: Definition,
    pub offset: Spread,
    pub correlation: Option<f64>, // none below two pairs
    pub slope: Option<f64>,       // of the other definition on Vth_sl, V/V
}

/// Sigma of Vth_sl at high Vd and of ln(gm_max) at low Vd for a size that the cells use, with
/// their correlation, taken over the samples where both were extracted.
#[derive(Debug, Clone, PartialEq)]
pub struct CellSigma {
    pub device: String,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
    pub samples: usize,
    pub failures: usize, // samples where either figure failed
    pub vth_sl: f64,     // V
    pub ln_gm: f64,
    pub correlation: f64,
}

impl CellSigma {
    fn error(&self, sigma: f64) -> f64 {
        sigma / (2.0 * (self.samples - 1) as f64).sqrt()
    }
}

#[derive(Debug, Clone)]
pub struct Statistics {
    pub slope: Definition,
    pub high_vd: f64,
    pub dies: usize, // mismatch dies
    pub rows: Vec<Row>,
    pub pairs: Vec<Pair>,
    pub cells: Vec<CellSigma>,
}

/// Spread of every size, Vd and definition, the offsets and correlations against Vth_sl, and
/// the cell-size sigma file, from the extracted figures of the mismatch dies. Die 0 is the
/// nominal die and gives only the nominal column.
pub fn summarise(records: &[Record]) -> Result<Statistics> {
    let gathered = gather(records)?;
    let Gathered { sizes, series, nominal, slope, high_vd, dies } = &gathered;
    let vd_of = |low: bool| if low { VD_LOW } else { *high_vd };

    let mut rows = Vec::new();
    for ((size, low, definition), figures) in series {
        let mut failures = BTreeMap::new();
        for failure in figures.values().filter_map(|value| value.err()) {
            *failures.entry(failure).or_insert(0) += 1;
        }
        let found = values(figures);
        rows.push(Row {
            size: sizes[*size].clone(),
            vd: vd_of(*low),
            definition: *definition,
            curves: figures.len(),
            failures,
            nominal: nominal.get(&(*size, *low, quantity(*definition))).copied(),
            spread: if found.is_empty() { None } else { Some(Spread::of(&found)?) },
        });
    }

    let find = |size: usize, low: bool, definition: Definition| {
        series.iter().find(|((s, l, d), _)| *s == size && *l == low && *d == definition).map(|(_, figures)| figures)
    };
    let mut pairs = Vec::new();
    for ((size, low, definition), figures) in series {
        if matches!(definition, Definition::Slope(_) | Definition::Gm) {
            continue;
        }
        let Some(sl) = find(*size, *low, *slope) else { continue };
        let (first, second) = paired(sl, figures);
        if first.is_empty() {
            continue;
        }
        let offsets: Vec<f64> = first.iter().zip(&second).map(|(a, b)| a - b).collect();
        let (correlation, regression) = if first.len() >= 2 {
            let context = || format!("{} {definition} against {slope}", sizes[*size].label());
            (Some(correlation(&first, &second).with_context(context)?), Some(self::slope(&first, &second).with_context(context)?))
        } else {
            (None, None)
        };
        pairs.push(Pair {
            size: sizes[*size].clone(),
            vd: vd_of(*low),
            other: *definition,
            offset: Spread::of(&offsets)?,
            correlation,
            slope: regression,
        });
    }

    let mut cells = Vec::new();
    for (index, size) in sizes.iter().enumerate().filter(|(_, size)| size.kind == "cell") {
        let sl = find(index, false, *slope).ok_or_else(|| anyhow!("{}: no {slope} at high Vd", size.label()))?;
        let gm = find(index, true, Definition::Gm).ok_or_else(|| anyhow!("{}: no gm_max at low Vd", size.label()))?;
        let (threshold, ln_gm) = paired(sl, gm);
        let everything: std::collections::BTreeSet<&Sample> = sl.keys().chain(gm.keys()).collect();

        // A size with fewer than two paired samples is left out, and its Vth_sl or gm_max row must be a miss.
        if threshold.len() < 2 {
            let listed = rows.iter().any(|row| {
                row.size == *size
                    && row.is_miss()
                    && ((row.definition == *slope && !row.low_vd()) || (row.definition == Definition::Gm && row.low_vd()))
            });
            ensure!(listed, "{}: {} samples hold both {slope} and gm_max, two are needed", size.label(), threshold.len());
            continue;
        }
        cells.push(CellSigma {
            device: size.device.clone(),
            w: size.w,
            l: size.l,
            fingers: size.fingers,
            samples: threshold.len(),
            failures: everything.len() - threshold.len(),
            vth_sl: Spread::of(&threshold)?.sigma.unwrap(),
            ln_gm: Spread::of(&ln_gm)?.sigma.unwrap(),
            correlation: correlation(&threshold, &ln_gm).with_context(|| format!("{} {slope} against ln(gm_max)", size.label()))?,
        });
    }
    Ok(Statistics { slope: *slope, high_vd: *high_vd, dies: *dies, rows, pairs, cells })
}

impl Statistics {
    /// One line per size, Vd and definition whose failures exceed the share, or that has no sigma.
    pub fn misses(&self) -> Vec<String> {
        self.rows
            .iter()
            .filter(|row| row.is_miss())
            .map(|row| {
                let left_out = row.size.kind == "cell"
                    && !self.cells.iter().any(|cell| {
                        cell.device == row.size.device && cell.w == row.size.w && cell.l == row.size.l && cell.fingers == row.size.fingers
                    });
                format!(
                    "miss: {} at Vd {} V, {}: {}{}",
                    row.size.label(),
                    row.vd,
                    row.quantity(),
                    miss_reason(row),
                    if left_out { ", so cell-sigma.csv leaves the size out" } else { "" }
                )
            })
            .collect()
    }

    /// The pending row of every miss, keyed by kit, corner, size, Vd and definition.
    pub fn needed(&self, kit: &str, corner: &str) -> Vec<crate::flow::Needed> {
        self.rows
            .iter()
            .filter(|row| row.is_miss())
            .map(|row| crate::flow::Needed {
                key: format!(
                    "ceslope:step3:{kit}/{corner}/{}/{}/{}x{}/nf{}/{}V/{}",
                    row.size.kind,
                    row.size.device,
                    row.size.w,
                    row.size.l,
                    row.size.fingers,
                    row.vd,
                    row.quantity()
                ),
                reason: miss_reason(row),
            })
            .collect()
    }

    pub fn row(&self, kind: &str, device: &str, w: f64, l: f64, low_vd: bool, definition: Definition) -> Option<&Row> {
        self.rows.iter().find(|row| {
            row.size.kind == kind
                && row.size.device == device
                && row.size.w == w
                && row.size.l == l
                && row.low_vd() == low_vd
                && row.definition == definition
        })
    }
}

fn miss_reason(row: &Row) -> String {
    let mut reason =
        format!("{} of {} curves failed ({:.1}%)", row.failed(), row.curves, 100.0 * row.failed() as f64 / row.curves.max(1) as f64);
    if row.failed() as f64 > MISS_SHARE * row.curves as f64 {
        reason += &format!(", over the {:.0}% that step 3 allows", 100.0 * MISS_SHARE);
    }
    if row.sigma().is_none() {
        reason += ", and no sigma is left";
    }
    reason
}

// OUTPUT

fn optional(value: Option<f64>, format: fn(f64) -> String) -> String {
    value.map(format).unwrap_or_default()
}

fn volts(value: f64) -> String {
    format!("{value:.6}")
}

fn small(value: f64) -> String {
    format!("{value:.6e}")
}

pub fn csv_text(statistics: &Statistics, note: &str) -> String {
    let mut text = format!("# {note}\n{HEADER}\n");
    for row in &statistics.rows {
        let spread = row.spread;
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{},{},{:.6},{}",
            row.size.csv(),
            row.vd,
            row.quantity(),
            spread.map_or(0, |s| s.samples),
            row.failed(),
            optional(row.nominal, volts),
            optional(spread.map(|s| s.mean), volts),
            optional(row.sigma(), small),
            optional(spread.and_then(|s| s.sigma_error()), small),
            row.size.root_area(),
            optional(row.sigma_root_area(), small),
        );
    }
    text
}

pub fn pairs_text(statistics: &Statistics, note: &str) -> String {
    let mut text = format!("# {note}\n{PAIRS_HEADER}\n");
    for pair in &statistics.pairs {
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{}",
            pair.size.csv(),
            pair.vd,
            pair.other,
            pair.offset.samples,
            volts(pair.offset.mean),
            optional(pair.offset.sigma, small),
            optional(pair.correlation, |r| format!("{r:.6}")),
            optional(pair.slope, |slope| format!("{slope:.6}")),
        );
    }
    text
}

/// The cell-size file. Its stated S_th, die count and digest of the thresholds.csv that it was
/// taken from let the sensitivity step refuse a file that is stale.
pub fn cell_text(statistics: &Statistics, note: &str, digest: &str) -> String {
    let mut text = format!("# {note}\n");
    let _ = writeln!(text, "# {S_TH_KEY} = {}", slope_value(statistics.slope));
    let _ = writeln!(text, "# {DIES_KEY} = {}", statistics.dies);
    let _ = writeln!(text, "# {DIGEST_KEY} = {digest}");
    let _ = writeln!(text, "{CELL_HEADER}");
    for cell in &statistics.cells {
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{},{},{},{:.6}",
            cell.device,
            cell.w,
            cell.l,
            cell.fingers,
            cell.samples,
            cell.failures,
            small(cell.vth_sl),
            small(cell.error(cell.vth_sl)),
            small(cell.ln_gm),
            small(cell.error(cell.ln_gm)),
            cell.correlation,
        );
    }
    text
}

/// The command that writes these files afresh, for their first line.
pub fn command(kit: &str, corner: &str, statistics: &Statistics) -> String {
    let s_th = match statistics.slope {
        Definition::Slope(s_th) if s_th != super::extract::S_TH => format!(" --s-th {s_th}"),
        _ => String::new(),
    };
    format!("ceslope devices --kit {kit} --corner {corner} --dies {}{s_th}", statistics.dies)
}

/// Writes statistics.csv, pairs.csv and cell-sigma.csv into a device folder. `digest` is the
/// SHA-256 of the thresholds.csv whose figures they summarise.
pub fn write(statistics: &Statistics, kit: &str, corner: &str, folder: &Path, digest: &str) -> Result<()> {
    let command = command(kit, corner, statistics);
    let source = format!(
        "{} mismatch dies of {kit} {corner} at S_th {} V/decade, high Vd {} V, written by `{command}`",
        statistics.dies,
        slope_value(statistics.slope),
        statistics.high_vd
    );
    let files = [
        (FILE, csv_text(statistics, &format!("Spread of every definition over {source}. Values in V, ln(gm_max) of gm_max in S."))),
        (PAIRS_FILE, pairs_text(statistics, &format!("Vth_sl minus each other definition over {source}."))),
        (
            CELL_FILE,
            cell_text(
                statistics,
                &format!("Cell sizes, {CELL_COPIES} copies a die, over {source}. Vth_sl at high Vd, gm_max at {VD_LOW} V."),
                digest,
            ),
        ),
    ];
    for (name, text) in files {
        crate::files::write_file(&folder.join(name), |file| file.write_all(text.as_bytes()))?;
    }
    Ok(())
}

/// Removes the statistics files of a device folder, so a failed or skipped run leaves none
/// that belong to earlier thresholds.
pub fn remove(folder: &Path) -> Result<()> {
    for name in [FILE, PAIRS_FILE, CELL_FILE] {
        let path = folder.join(name);
        match std::fs::remove_file(&path) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
                return Err(error).with_context(|| format!("removing {}", path.display()));
            }
            _ => {}
        }
    }
    Ok(())
}

fn slope_value(slope: Definition) -> f64 {
    match slope {
        Definition::Slope(s_th) => s_th,
        _ => f64::NAN,
    }
}

// CELL SIGMA INPUT

/// A cell-size file with what it states of its source.
#[derive(Debug, Clone, PartialEq)]
pub struct CellSigmaFile {
    pub s_th: f64,          // V/decade
    pub dies: u32,          // mismatch dies
    pub thresholds: String, // SHA-256 of the thresholds.csv
    pub cells: Vec<CellSigma>,
}

/// Reads a cell-sigma file back for the sensitivity step. The file must state `s_th` and the
/// digest of the thresholds.csv at `thresholds` (the file or its folder). A garbled row, a sigma that is
/// not positive, a correlation outside -1 to 1, fewer than two samples, a size given twice, a
/// file without rows, or a missing or garbled S_th, die count or digest line fails with its line.
pub fn read_cell_sigma(path: &Path, s_th: f64, thresholds: &Path) -> Result<CellSigmaFile> {
    let file = crate::files::read_parsed(path, parse_cell_sigma)?;
    ensure!(file.s_th == s_th, "{} is taken at S_th {} V/decade, where {s_th} is asked for", path.display(), file.s_th);
    let source = if thresholds.is_dir() { thresholds.join(super::thresholds::FILE) } else { thresholds.to_path_buf() };
    let bytes = std::fs::read(&source).with_context(|| format!("reading {}", source.display()))?;
    let digest = super::thresholds::digest(&bytes);
    ensure!(
        file.thresholds == digest,
        "{} states thresholds SHA-256 {}, but {} has {digest}, so it was taken from other thresholds",
        path.display(),
        file.thresholds,
        source.display()
    );
    Ok(file)
}

/// The value of each `# KEY = VALUE` comment line of the given keys, each exactly once.
fn stated<'a>(text: &'a str, keys: &[&str]) -> Result<Vec<(&'a str, usize)>> {
    let mut found: Vec<Option<(&str, usize)>> = vec![None; keys.len()];
    for (line, comment) in text.lines().enumerate().map(|(k, line)| (k + 1, line)).take_while(|(_, line)| line.starts_with('#')) {
        let Some((key, value)) = comment.trim_start_matches('#').trim().split_once(" = ") else { continue };
        if let Some(at) = keys.iter().position(|known| *known == key) {
            ensure!(found[at].is_none(), "line {line} states {key} a second time");
            found[at] = Some((value.trim(), line));
        }
    }
    keys.iter().zip(found).map(|(key, value)| value.ok_or_else(|| anyhow!("no '# {key} = ' line before the header"))).collect()
}

pub fn parse_cell_sigma(text: &str) -> Result<CellSigmaFile> {
    let stated = stated(text, &[S_TH_KEY, DIES_KEY, DIGEST_KEY])?;
    let (s_th, line) = stated[0];
    let s_th: f64 = s_th.parse().map_err(|_| anyhow!("line {line}: S_th '{s_th}' is not a number"))?;
    super::extract::check_s_th(s_th).with_context(|| format!("line {line}"))?;
    let (dies, line) = stated[1];
    let dies: u32 = dies.parse().map_err(|_| anyhow!("line {line}: die count '{dies}' is not a whole number"))?;
    super::check_dies(dies).with_context(|| format!("line {line}"))?;
    let (digest, line) = stated[2];
    ensure!(
        digest.len() == 64 && digest.chars().all(|c| c.is_ascii_digit() || ('a'..='f').contains(&c)),
        "line {line}: '{digest}' is not a SHA-256 in hex"
    );

    let mut cells: Vec<CellSigma> = Vec::new();
    for (line, fields) in crate::files::csv_rows(text, CELL_HEADER)? {
        let number = |at: usize| -> Result<f64> {
            let value: f64 = fields[at].parse().map_err(|_| anyhow!("line {line}: '{}' is not a number", fields[at]))?;
            ensure!(value.is_finite(), "line {line}: '{}' is not finite", fields[at]);
            Ok(value)
        };
        let whole =
            |at: usize| -> Result<usize> { fields[at].parse().map_err(|_| anyhow!("line {line}: '{}' is not a whole number", fields[at])) };
        let cell = CellSigma {
            device: fields[0].to_string(),
            w: number(1)?,
            l: number(2)?,
            fingers: whole(3)? as u32,
            samples: whole(4)?,
            failures: whole(5)?,
            vth_sl: number(6)?,
            ln_gm: number(8)?,
            correlation: number(10)?,
        };
        ensure!(
            !cell.device.is_empty() && cell.w > 0.0 && cell.l > 0.0 && cell.fingers > 0,
            "line {line} has no device or a size that is not positive"
        );
        ensure!(cell.samples >= 2, "line {line}: {} samples, a sigma needs two at least", cell.samples);
        ensure!(cell.vth_sl > 0.0 && cell.ln_gm > 0.0, "line {line}: a sigma that is not positive");
        ensure!((-1.0..=1.0).contains(&cell.correlation), "line {line}: correlation {} lies outside -1 to 1", cell.correlation);
        ensure!(
            !cells.iter().any(|c| c.device == cell.device && c.w == cell.w && c.l == cell.l && c.fingers == cell.fingers),
            "line {line}: {} W/L {}/{} nf {} is given twice",
            cell.device,
            cell.w,
            cell.l,
            cell.fingers
        );
        cells.push(cell);
    }
    Ok(CellSigmaFile { s_th, dies, thresholds: digest.to_string(), cells })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::Scratch;

    const SL: Definition = Definition::Slope(0.4);

    fn record(kind: &str, die: u32, copy: u32, vd: f64, definition: Definition, result: Result<f64, Failure>) -> Record {
        Record { kind: kind.into(), device: "nfet".into(), w: 2.0, l: 0.5, fingers: 1, copy, die, vd, definition, result }
    }

    /// Die 0 and dies 1 to `dies` of one grid size, with Vth_sl at high Vd of 0.5 + die mV and
    /// Vth_beta 0.3 V below it plus a spread of its own.
    fn grid(dies: u32) -> Vec<Record> {
        let mut records = Vec::new();
        for die in 0..=dies {
            let sl = 0.5 + 1e-3 * die as f64;
            records.push(record("grid", die, 0, 1.8, SL, Ok(sl)));
            records.push(record("grid", die, 0, 1.8, Definition::BetaMax, Ok(sl - 0.3 + 1e-4 * (die % 3) as f64)));
        }
        records
    }

    #[test]
    fn spread_of_known_values() {
        let spread = Spread::of(&[1.0, 2.0, 3.0, 4.0]).unwrap();
        assert_eq!(spread.mean, 2.5);
        assert!((spread.sigma.unwrap() - (5.0f64 / 3.0).sqrt()).abs() < 1e-15);
        assert!((spread.sigma_error().unwrap() - spread.sigma.unwrap() / 6f64.sqrt()).abs() < 1e-15);
    }

    #[test]
    fn two_samples_give_a_sigma_and_one_gives_none() {
        let two = Spread::of(&[1.0, 3.0]).unwrap();
        assert!((two.sigma.unwrap() - 2f64.sqrt()).abs() < 1e-15);
        assert!((two.sigma_error().unwrap() - 1.0).abs() < 1e-15);
        assert_eq!(Spread::of(&[1.0]).unwrap().sigma, None);
        let row = &summarise(&grid(2)).unwrap().rows[0];
        assert_eq!(row.spread.unwrap().samples, 2);
        assert!((row.sigma().unwrap() - 1e-3 / 2f64.sqrt()).abs() < 1e-12);
        assert!(Spread::of(&[]).is_err());
        assert!(Spread::of(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn correlation_of_exactly_one_and_minus_one() {
        let x = [1.0, 2.0, 4.0, 7.0];
        let up: Vec<f64> = x.iter().map(|v| 2.0 * v + 1.0).collect();
        let down: Vec<f64> = x.iter().map(|v| -3.0 * v + 0.5).collect();
        assert_eq!(correlation(&x, &up).unwrap(), 1.0);
        assert_eq!(correlation(&x, &down).unwrap(), -1.0);
        assert_eq!(correlation(&up, &x).unwrap(), 1.0);
        let r = correlation(&[1.0, 2.0, 3.0], &[1.0, 3.0, 2.0]).unwrap();
        assert!((r - 0.5).abs() < 1e-12, "{r}");
        assert!(correlation(&x, &up[..3]).is_err());
        assert!(correlation(&[1.0], &[2.0]).is_err());
        assert!(correlation(&x, &[2.0; 4]).is_err());
    }

    #[test]
    fn slope_of_y_on_x_and_not_x_on_y() {
        let x = [1.0, 2.0, 4.0, 7.0];
        let y: Vec<f64> = x.iter().map(|v| 0.4 * v + 1.0).collect();
        assert!((slope(&x, &y).unwrap() - 0.4).abs() < 1e-15);
        assert!((slope(&y, &x).unwrap() - 2.5).abs() < 1e-12);
        let scattered = [0.0, 1.0, 1.0, 3.0];
        let r = correlation(&x, &scattered).unwrap();
        let fitted = slope(&x, &scattered).unwrap();
        let back = slope(&scattered, &x).unwrap();
        assert!((fitted * back - r * r).abs() < 1e-12, "{fitted} x {back} against r squared {}", r * r);
        assert_eq!(slope(&x, &[2.0; 4]).unwrap(), 0.0);
        assert!(slope(&[2.0; 4], &x).unwrap_err().to_string().contains("all equal"));
        assert!(slope(&[1.0], &[2.0]).is_err());
        assert!(slope(&x, &y[..3]).is_err());
    }

    #[test]
    fn the_nominal_die_is_left_out_of_the_spread() {
        let statistics = summarise(&grid(4)).unwrap();
        assert_eq!(statistics.dies, 4);
        let row = &statistics.rows[0];
        assert_eq!(row.definition, SL);
        assert_eq!(row.nominal, Some(0.5));
        let spread = row.spread.unwrap();
        assert_eq!(spread.samples, 4);
        assert!((spread.mean - 0.5025).abs() < 1e-12);
        let sigma = Spread::of(&[0.501, 0.502, 0.503, 0.504]).unwrap().sigma.unwrap();
        assert!((row.sigma().unwrap() - sigma).abs() < 1e-15);
        assert!((row.sigma_root_area().unwrap() - sigma).abs() < 1e-15, "sqrt(2 x 0.5) is 1");

        let pair = &statistics.pairs[0];
        assert_eq!(pair.other, Definition::BetaMax);
        let offsets = [0.3 - 1e-4, 0.3 - 2e-4, 0.3, 0.3 - 1e-4];
        assert!((pair.offset.mean - offsets.iter().sum::<f64>() / 4.0).abs() < 1e-12);
        assert!(statistics.cells.is_empty());
    }

    #[test]
    fn failures_just_past_the_share_are_a_miss() {
        for (failed, miss) in [(10, false), (11, true)] {
            let mut records = grid(200);
            let mut left = failed;
            for record in records.iter_mut().filter(|r| r.die > 0 && r.definition == SL) {
                if left == 0 {
                    break;
                }
                record.result = Err(Failure::NoCrossing);
                left -= 1;
            }
            let statistics = summarise(&records).unwrap();
            let row = statistics.row("grid", "nfet", 2.0, 0.5, false, SL).unwrap();
            assert_eq!((row.curves, row.failed(), row.spread.unwrap().samples), (200, failed, 200 - failed));
            assert_eq!(row.is_miss(), miss, "{failed} of 200");
            assert_eq!(statistics.misses().len(), miss as usize);
            let needed = statistics.needed("sky130", "tt");
            assert_eq!(needed.len(), miss as usize);
            if miss {
                assert!(statistics.misses()[0].contains("11 of 200 curves failed (5.5%"), "{}", statistics.misses()[0]);
                assert_eq!(needed[0].key, "ceslope:step3:sky130/tt/grid/nfet/2x0.5/nf1/1.8V/vth_sl(0.4)");
                assert!(needed[0].reason.starts_with("11 of 200 curves failed (5.5%)"), "{}", needed[0].reason);
            }
        }
    }

    #[test]
    fn a_size_whose_every_curve_failed_is_a_miss_without_a_sigma() {
        let mut records = grid(3);
        records.iter_mut().filter(|r| r.die > 0 && r.definition == SL).for_each(|r| r.result = Err(Failure::NeverReachesSth));
        let statistics = summarise(&records).unwrap();
        assert_eq!(statistics.rows[0].spread, None);
        assert!(statistics.misses()[0].contains("no sigma is left"));
        assert!(csv_text(&statistics, "note").contains("grid,nfet,2,0.5,1,1.8,vth_sl(0.4),0,3,0.500000,,,,1.000000,\n"));
    }

    #[test]
    fn cell_sizes_pair_high_vd_threshold_with_low_vd_gm() {
        let mut records = Vec::new();
        let gm = [2e-4, 1e-4, 4e-4, 3e-4];
        for die in 1..=2u32 {
            for copy in 0..2u32 {
                let k = (2 * (die - 1) + copy) as usize;
                records.push(record("cell", die, copy, 1.8, SL, Ok(0.4 + 0.01 * k as f64)));
                records.push(record("cell", die, copy, 0.05, Definition::Gm, Ok(gm[k])));
            }
        }
        records.push(record("cell", 2, 2, 1.8, SL, Err(Failure::NoCrossing)));
        records.push(record("cell", 2, 2, 0.05, Definition::Gm, Ok(1e-4)));
        let statistics = summarise(&records).unwrap();
        let cell = &statistics.cells[0];
        assert_eq!((cell.samples, cell.failures), (4, 1));
        let ln: Vec<f64> = gm.iter().map(|g| g.ln()).collect();
        assert!((cell.vth_sl - Spread::of(&[0.4, 0.41, 0.42, 0.43]).unwrap().sigma.unwrap()).abs() < 1e-15);
        assert!((cell.ln_gm - Spread::of(&ln).unwrap().sigma.unwrap()).abs() < 1e-15);
        assert!((cell.correlation - correlation(&[0.4, 0.41, 0.42, 0.43], &ln).unwrap()).abs() < 1e-15);

        let mut whole = statistics.clone();
        whole.dies = 50;
        let back = parse_cell_sigma(&cell_text(&whole, "note", &DIGEST)).unwrap();
        assert_eq!((back.s_th, back.dies, back.thresholds.as_str(), back.cells.len()), (0.4, 50, DIGEST.as_str(), 1));
        assert!((back.cells[0].vth_sl / cell.vth_sl - 1.0).abs() < 1e-6);
        assert!((back.cells[0].correlation - cell.correlation).abs() < 1e-6);
    }

    #[test]
    fn records_that_cannot_be_summarised_fail() {
        assert!(summarise(&[]).is_err());
        let nominal: Vec<Record> = grid(2).into_iter().filter(|r| r.die == 0).collect();
        assert!(summarise(&nominal).unwrap_err().to_string().contains("no mismatch die"));
        let mut twice = grid(2);
        twice.push(twice[2].clone());
        assert!(summarise(&twice).unwrap_err().to_string().contains("twice"));
        let mut slopes = grid(2);
        slopes[3].definition = Definition::Slope(0.2);
        assert!(summarise(&slopes).unwrap_err().to_string().contains("2 forms of vth_sl"));
        let mut highs = grid(2);
        highs[3].vd = 1.2;
        assert!(summarise(&highs).unwrap_err().to_string().contains("2 high drain voltages"));
        let mut negative = grid(2);
        negative.push(record("grid", 1, 0, 0.05, Definition::Gm, Ok(-1e-5)));
        assert!(summarise(&negative).unwrap_err().to_string().contains("not positive"));
    }

    #[test]
    fn a_miss_says_over_the_share_only_when_the_failures_exceed_it() {
        let one = summarise(&grid(1)).unwrap();
        let needed = one.needed("sky130", "tt");
        assert_eq!(needed.len(), 2);
        assert_eq!(needed[0].reason, "0 of 1 curves failed (0.0%), and no sigma is left");
        assert!(!one.misses()[0].contains("5%"), "{}", one.misses()[0]);
        assert!(one.misses()[0].ends_with("0 of 1 curves failed (0.0%), and no sigma is left"), "{}", one.misses()[0]);

        let mut records = grid(60);
        records.iter_mut().filter(|r| r.die > 0 && r.definition == SL).take(4).for_each(|r| r.result = Err(Failure::NoCrossing));
        let over = summarise(&records).unwrap();
        let needed = over.needed("sky130", "tt");
        assert_eq!(needed.len(), 1);
        assert_eq!(needed[0].reason, "4 of 60 curves failed (6.7%), over the 5% that step 3 allows");
        assert!(over.misses()[0].ends_with("4 of 60 curves failed (6.7%), over the 5% that step 3 allows"), "{}", over.misses()[0]);
    }

    #[test]
    fn pairs_carry_the_slope_of_each_definition_on_vth_sl() {
        let mut records = grid(60);
        for record in records.iter_mut().filter(|r| r.definition == Definition::BetaMax) {
            let shift = 1e-3 * record.die as f64;
            record.result = Ok(0.2 + 0.4 * shift + 1e-5 * ((record.die * 7) % 5) as f64);
        }
        let statistics = summarise(&records).unwrap();
        let text = pairs_text(&statistics, "note");
        assert_eq!(text.lines().nth(1).unwrap(), PAIRS_HEADER);
        assert!(PAIRS_HEADER.ends_with(",correlation,slope"), "{PAIRS_HEADER}");
        let row: Vec<&str> = text.lines().nth(2).unwrap().split(',').collect();
        let (first, second): (Vec<f64>, Vec<f64>) = records
            .iter()
            .filter(|r| r.die > 0 && r.definition == SL)
            .map(|r| {
                (r.result.unwrap(), records.iter().find(|b| b.die == r.die && b.definition == Definition::BetaMax).unwrap().result.unwrap())
            })
            .unzip();
        let mean = |v: &[f64]| v.iter().sum::<f64>() / v.len() as f64;
        let (a, b) = (mean(&first), mean(&second));
        let expected =
            first.iter().zip(&second).map(|(x, y)| (x - a) * (y - b)).sum::<f64>() / first.iter().map(|x| (x - a).powi(2)).sum::<f64>();
        let written: f64 = row[11].parse().unwrap();
        assert!((written - expected).abs() < 1e-6 && (expected - 0.4).abs() < 0.01, "{written} against {expected}");
        let correlation: f64 = row[10].parse().unwrap();
        assert!(correlation > 0.999, "{correlation}");
    }

    static DIGEST: std::sync::LazyLock<String> = std::sync::LazyLock::new(|| "0123456789abcdef".repeat(4));

    fn stated_lines(s_th: &str, dies: &str, digest: &str) -> String {
        format!("# note\n# s_th = {s_th}\n# mismatch_dies = {dies}\n# thresholds_sha256 = {digest}\n")
    }

    #[test]
    fn a_garbled_or_missing_cell_sigma_file_fails() {
        let row = "nfet,0.65,0.15,1,2000,0,3.1e-02,4.9e-04,2.0e-02,3.2e-04,-0.25\n";
        let good = format!("{}{CELL_HEADER}\n{row}", stated_lines("0.4", "200", &DIGEST));
        assert_eq!(parse_cell_sigma(&good).unwrap().cells[0].samples, 2000);
        let cases = [
            (good.replace(",-0.25", ",-1.25"), "outside -1 to 1"),
            (good.replace(",3.1e-02,", ",-3.1e-02,"), "not positive"),
            (good.replace(",2000,", ",1,"), "two at least"),
            (good.replace(",-0.25", ""), "10 fields"),
            (good.replace("0.65", "0.6x5"), "'0.6x5' is not a number"),
            (good.replace(",2000,", ",inf,"), "not a whole number"),
            (good.replace("3.1e-02", "NaN"), "not finite"),
            (good.replace("device,", "name,"), "the header is not"),
            (format!("{good}nfet,0.65,0.15,1,2000,0,3.0e-02,4.9e-04,2.0e-02,3.2e-04,0.1\n"), "given twice"),
            (good.trim_end().to_string(), "truncated"),
            (format!("{}{CELL_HEADER}\n", stated_lines("0.4", "200", &DIGEST)), "no rows"),
            (format!("# note\n{CELL_HEADER}\n{row}"), "no '# s_th = ' line"),
            (good.replace("# mismatch_dies = 200\n", ""), "no '# mismatch_dies = ' line"),
            (good.replace("# thresholds_sha256", "# thresholds_md5"), "no '# thresholds_sha256 = ' line"),
            (good.replace("# s_th = 0.4\n", "# s_th = 0.4\n# s_th = 0.2\n"), "line 3 states s_th a second time"),
            (good.replace("s_th = 0.4", "s_th = 0.3"), "line 2"),
            (good.replace("s_th = 0.4", "s_th = x"), "S_th 'x' is not a number"),
            (good.replace("dies = 200", "dies = 49"), "49 mismatch dies"),
            (good.replace("dies = 200", "dies = 201"), "201 mismatch dies"),
            (good.replace("dies = 200", "dies = 2.5"), "'2.5' is not a whole number"),
            (good.replace(&*DIGEST, &DIGEST[1..]), "is not a SHA-256 in hex"),
            (good.replace(&*DIGEST, &DIGEST.to_uppercase()), "is not a SHA-256 in hex"),
        ];
        for (text, expected) in cases {
            let message = format!("{:#}", parse_cell_sigma(&text).unwrap_err());
            assert!(message.contains(expected), "{expected}: {message}");
        }
        for dies in ["50", "200"] {
            assert_eq!(parse_cell_sigma(&good.replace("dies = 200", &format!("dies = {dies}"))).unwrap().dies.to_string(), dies);
        }
        let scratch = Scratch::new("cell-sigma-read").unwrap();
        let message = format!("{:#}", read_cell_sigma(&scratch.join(CELL_FILE), 0.4, scratch.path()).unwrap_err());
        assert!(message.contains(CELL_FILE), "{message}");
    }

    #[test]
    fn a_cell_sigma_file_of_another_slope_or_other_thresholds_is_refused() {
        let scratch = Scratch::new("cell-sigma-source").unwrap();
        let thresholds = scratch.join(super::super::thresholds::FILE);
        std::fs::write(&thresholds, "thresholds of the run\n").unwrap();
        let digest = super::super::thresholds::digest(b"thresholds of the run\n");
        let path = scratch.join(CELL_FILE);
        let row = "nfet,0.65,0.15,1,2000,0,3.1e-02,4.9e-04,2.0e-02,3.2e-04,-0.25\n";
        std::fs::write(&path, format!("{}{CELL_HEADER}\n{row}", stated_lines("0.2", "60", &digest))).unwrap();

        // the thresholds file or its folder
        assert_eq!(read_cell_sigma(&path, 0.2, &thresholds).unwrap().dies, 60);
        assert_eq!(read_cell_sigma(&path, 0.2, scratch.path()).unwrap().cells.len(), 1);

        let message = format!("{:#}", read_cell_sigma(&path, 0.4, &thresholds).unwrap_err());
        assert!(message.contains(CELL_FILE) && message.contains("S_th 0.2 V/decade, where 0.4 is asked for"), "{message}");

        std::fs::write(&thresholds, "thresholds of a later run\n").unwrap();
        let later = super::super::thresholds::digest(b"thresholds of a later run\n");
        let message = format!("{:#}", read_cell_sigma(&path, 0.2, &thresholds).unwrap_err());
        assert!(message.contains(CELL_FILE) && message.contains(&digest) && message.contains(&later), "{message}");

        std::fs::remove_file(&thresholds).unwrap();
        let message = format!("{:#}", read_cell_sigma(&path, 0.2, scratch.path()).unwrap_err());
        assert!(message.contains(&thresholds.display().to_string()), "{message}");
    }
}
