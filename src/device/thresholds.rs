use super::die::{self, Table, VD_LOW};
use super::extract::{self, Curve, Definition, Failure, Settings};
use super::{LEAST_DIES, MOST_DIES};
use anyhow::{Context, Result, anyhow, bail, ensure};
use rayon::prelude::*;
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::io::Write as _;
use std::path::{Path, PathBuf};

pub const FILE: &str = "thresholds.csv";
const HEADER: &str = "kind,device,w_um,l_um,fingers,copy,die,vd_v,definition,value,failure";

/// One extracted figure of one curve.
#[derive(Debug, Clone, PartialEq)]
pub struct Record {
    pub kind: String,
    pub device: String,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
    pub copy: u32,
    pub die: u32,
    pub vd: f64,
    pub definition: Definition,
    pub result: Result<f64, Failure>,
}

impl Record {
    pub fn low_vd(&self) -> bool {
        is_low(self.vd)
    }
}

fn is_low(vd: f64) -> bool {
    (vd - VD_LOW).abs() < 1e-9
}

/// Every definition of every curve of a die file. Vd must be the low Vd of the sweep or the
/// one high Vd of the file.
pub fn extract_table(table: &Table, die: u32, settings: Settings) -> Result<Vec<Record>> {
    let high = table.rows.iter().map(|row| row.vd).filter(|&vd| !is_low(vd)).fold(f64::NAN, f64::max);
    let mut records = Vec::new();
    for row in &table.rows {
        let low_vd = is_low(row.vd);
        ensure!(
            low_vd || row.vd == high,
            "{} W/L {}/{} copy {}: Vd {} V is neither {VD_LOW} V nor the file's high Vd {high} V",
            row.device,
            row.w,
            row.l,
            row.copy,
            row.vd
        );
        let curve = Curve { vg: &table.vg, current: &row.current, w: row.w, l: row.l, low_vd };
        let figures = extract::extract(&curve, settings)
            .with_context(|| format!("{} W/L {}/{} copy {} at Vd {} V of die {die}", row.device, row.w, row.l, row.copy, row.vd))?;
        for (definition, result) in figures {
            records.push(Record {
                kind: row.kind.clone(),
                device: row.device.clone(),
                w: row.w,
                l: row.l,
                fingers: row.fingers,
                copy: row.copy,
                die,
                vd: row.vd,
                definition,
                result,
            });
        }
    }
    Ok(records)
}

/// Die files of a device folder in die order, with each die's index.
pub fn die_files(folder: &Path) -> Result<Vec<(u32, PathBuf)>> {
    let mut files = Vec::new();
    for entry in std::fs::read_dir(folder).with_context(|| format!("reading {}", folder.display()))? {
        let path = entry?.path();
        let name = path.file_name().unwrap_or_default().to_string_lossy().into_owned();
        if let Some(index) = name.strip_prefix("die-").and_then(|rest| rest.strip_suffix(".csv")) {
            let die = index.parse::<u32>().map_err(|_| anyhow!("{}: '{index}' is not a die number", path.display()))?;
            files.push((die, path));
        }
    }
    files.sort();
    ensure!(!files.is_empty(), "{} holds no die-NNNN.csv file", folder.display());
    Ok(files)
}

/// Extracts every die file of a folder and writes its thresholds.csv.
pub fn extract_folder(folder: &Path, settings: Settings) -> Result<Vec<Record>> {
    extract::check_s_th(settings.s_th)?;
    let files = die_files(folder)?;
    let dies: Vec<Vec<Record>> = files
        .par_iter()
        .map(|(die, path)| {
            let table = die::read_csv(path)?;
            extract_table(&table, *die, settings).with_context(|| format!("extracting {}", path.display()))
        })
        .collect::<Result<_>>()?;
    let records: Vec<Record> = dies.into_iter().flatten().collect();
    write_csv(&records, &folder.join(FILE))?;
    Ok(records)
}

// OUTPUT

fn value_text(definition: Definition, value: f64) -> String {
    match definition {
        Definition::Gm => format!("{value:.6e}"),
        _ => format!("{value:.6}"),
    }
}

pub fn csv_text(records: &[Record]) -> String {
    let mut text = format!("{HEADER}\n");
    for record in records {
        let (value, failure) = match record.result {
            Ok(value) => (value_text(record.definition, value), ""),
            Err(failure) => (String::new(), failure.code()),
        };
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{},{},{value},{failure}",
            record.kind, record.device, record.w, record.l, record.fingers, record.copy, record.die, record.vd, record.definition
        );
    }
    text
}

pub fn write_csv(records: &[Record], path: &Path) -> Result<()> {
    let text = csv_text(records);
    crate::files::write_file(path, |file| file.write_all(text.as_bytes()))
}

// INPUT

/// Reads a thresholds.csv file back. Comment lines may come before the header. A field short
/// or over, a number that does not parse, an unknown definition or failure code, a row with
/// both or neither of value and failure, or a missing final line break is an error that names
/// the line.
pub fn read_csv(path: &Path) -> Result<Vec<Record>> {
    crate::files::read_parsed(path, parse_csv)
}

pub fn parse_csv(text: &str) -> Result<Vec<Record>> {
    let mut records = Vec::new();
    for (line, fields) in crate::files::csv_rows(text, HEADER)? {
        let number = |at: usize, what: &str| -> Result<f64> {
            let value: f64 = fields[at].parse().map_err(|_| anyhow!("line {line}: {what} '{}' is not a number", fields[at]))?;
            ensure!(value.is_finite(), "line {line}: {what} '{}' is not finite", fields[at]);
            Ok(value)
        };
        let whole = |at: usize, what: &str| -> Result<u32> {
            fields[at].parse().map_err(|_| anyhow!("line {line}: {what} '{}' is not a whole number", fields[at]))
        };
        let definition = Definition::parse(fields[8]).with_context(|| format!("line {line}"))?;
        let result = match (fields[9].is_empty(), fields[10].is_empty()) {
            (false, true) => Ok(number(9, "value")?),
            (true, false) => Err(Failure::parse(fields[10]).with_context(|| format!("line {line}"))?),
            _ => bail!("line {line} must hold exactly one of a value and a failure"),
        };
        let record = Record {
            kind: fields[0].to_string(),
            device: fields[1].to_string(),
            w: number(2, "W")?,
            l: number(3, "L")?,
            fingers: whole(4, "fingers")?,
            copy: whole(5, "copy")?,
            die: whole(6, "die")?,
            vd: number(7, "Vd")?,
            definition,
            result,
        };
        ensure!(
            !record.kind.is_empty() && !record.device.is_empty() && record.w > 0.0 && record.l > 0.0,
            "line {line} has no kind or device, or a size that is not positive"
        );
        records.push(record);
    }
    Ok(records)
}

// DIE SET FOR STATISTICS

/// The figures of a thresholds.csv that statistics are taken from, with the SHA-256 of its bytes.
#[derive(Debug, Clone)]
pub struct Source {
    pub records: Vec<Record>,
    pub digest: String,
}

pub fn digest(bytes: &[u8]) -> String {
    hex::encode(Sha256::digest(bytes))
}

/// Reads a thresholds.csv for statistics. Beyond the checks of `read_csv`, the file must hold
/// dies 0 to N with N mismatch dies in the range that `devices` takes, and every die must hold
/// each curve and definition that any die holds, exactly once. A failure code counts as a row.
pub fn read_dies(path: &Path) -> Result<Source> {
    let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
    let records = std::str::from_utf8(&bytes)
        .map_err(|error| anyhow!("the file is not UTF-8 text ({error})"))
        .and_then(parse_csv)
        .and_then(|records| check_die_set(&records).map(|_| records))
        .with_context(|| format!("reading {}", path.display()))?;
    Ok(Source { records, digest: digest(&bytes) })
}

fn row_label(record: &Record) -> String {
    format!(
        "{} {} W/L {}/{} um nf {} copy {} at Vd {} V for {}",
        record.kind, record.device, record.w, record.l, record.fingers, record.copy, record.vd, record.definition
    )
}

/// Mismatch dies of a complete set of figures, or an error that names the first gap.
pub fn check_die_set(records: &[Record]) -> Result<u32> {
    ensure!(!records.is_empty(), "no figures");
    let last = records.iter().map(|record| record.die).max().unwrap_or(0);
    let count = || format!("{last} mismatch dies, statistics take {LEAST_DIES} to {MOST_DIES} as `devices` does");
    ensure!(last > 0, "the file holds the nominal die alone and no mismatch die, statistics take {LEAST_DIES} to {MOST_DIES}");
    ensure!(last <= MOST_DIES, "{}", count()); // before the die table, which a garbled die number would make huge

    // DIE NUMBERS
    let mut present = vec![false; last as usize + 1];
    for record in records {
        present[record.die as usize] = true;
    }
    if let Some(gap) = present.iter().position(|&found| !found) {
        bail!("die {gap} is missing, the file holds dies up to {last}");
    }

    // ROWS OF EVERY DIE
    let mut labels: Vec<&Record> = Vec::new();
    let mut index: HashMap<String, usize> = HashMap::new();
    let mut held: Vec<Vec<bool>> = vec![Vec::new(); last as usize + 1];
    for record in records {
        let at = *index.entry(row_label(record)).or_insert_with(|| {
            labels.push(record);
            labels.len() - 1
        });
        let die = &mut held[record.die as usize];
        if die.len() <= at {
            die.resize(at + 1, false);
        }
        ensure!(!die[at], "die {} holds the row of {} twice", record.die, row_label(record));
        die[at] = true;
    }
    for (die, rows) in held.iter().enumerate() {
        if let Some(missing) = (0..labels.len()).find(|&at| !rows.get(at).copied().unwrap_or(false)) {
            bail!("die {die} has no row of {}", row_label(labels[missing]));
        }
    }

    // COUNT
    ensure!(last >= LEAST_DIES, "{}", count());
    Ok(last)
}

// FAILURE COUNTS

/// Curves and failures of one device, definition and Vd.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Count {
    pub curves: usize,
    pub failures: BTreeMap<Failure, usize>,
}

impl Count {
    pub fn failed(&self) -> usize {
        self.failures.values().sum()
    }
}

/// Counts keyed by device, low or high Vd, and definition, in the order they first appear.
pub fn counts(records: &[Record]) -> Vec<((String, bool, String), Count)> {
    let mut counts: Vec<((String, bool, String), Count)> = Vec::new();
    for record in records {
        let key = (record.device.clone(), record.low_vd(), record.definition.to_string());
        let at = match counts.iter().position(|(k, _)| *k == key) {
            Some(at) => at,
            None => {
                counts.push((key, Count::default()));
                counts.len() - 1
            }
        };
        let count = &mut counts[at].1;
        count.curves += 1;
        if let Err(failure) = record.result {
            *count.failures.entry(failure).or_default() += 1;
        }
    }
    counts
}

/// One line per device and Vd with the failures of each definition.
pub fn count_lines(records: &[Record]) -> Vec<String> {
    let mut lines: Vec<(String, bool, usize, String)> = Vec::new();
    for ((device, low, definition), count) in counts(records) {
        let mut part = format!("{definition} {}", count.failed());
        if count.failed() > 0 {
            let reasons: Vec<String> = count.failures.iter().map(|(failure, n)| format!("{failure} {n}")).collect();
            let _ = write!(part, " ({})", reasons.join(", "));
        }
        match lines.iter_mut().find(|(d, l, _, _)| *d == device && *l == low) {
            Some(line) => {
                line.3.push_str(", ");
                line.3.push_str(&part);
            }
            None => lines.push((device, low, count.curves, part)),
        }
    }
    lines
        .into_iter()
        .map(|(device, low, curves, text)| format!("failures {device} {} Vd, {curves} curves: {text}", if low { "low" } else { "high" }))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::die::parse_csv;
    use crate::scratch::Scratch;

    fn table(high_vd: &str) -> Table {
        let vg: Vec<String> = (0..=40).map(|k| format!("{:.3}", k as f64 * 0.005)).collect();
        let current = |scale: f64| -> String {
            (0..=40).map(|k| format!("{:e}", scale * 1e-9 * ((k as f64 * 0.005 - 0.1) / 0.03).exp().ln_1p())).collect::<Vec<_>>().join(",")
        };
        let text = format!(
            "kind,device,w_um,l_um,fingers,copy,vd_v,{}\ngrid,nfet,1,0.15,1,0,0.05,{}\ngrid,nfet,1,0.15,1,0,{high_vd},{}\n",
            vg.join(","),
            current(1.0),
            current(5.0)
        );
        parse_csv(&text).unwrap()
    }

    #[test]
    fn every_curve_gives_its_definitions_and_the_file_holds_one_row_each() {
        let records = extract_table(&table("0.2"), 3, Settings::default()).unwrap();
        let names: Vec<String> = records.iter().map(|r| format!("{} {}", r.vd, r.definition)).collect();
        assert_eq!(
            names,
            [
                "0.05 vth_sl(0.4)",
                "0.05 vth_cw",
                "0.05 vth_clw",
                "0.05 vth_gmmax",
                "0.05 gm_max",
                "0.2 vth_sl(0.4)",
                "0.2 vth_cw",
                "0.2 vth_clw",
                "0.2 vth_beta"
            ]
        );
        let text = csv_text(&records);
        assert_eq!(text.lines().next().unwrap(), HEADER);
        assert_eq!(text.lines().count(), 1 + records.len());
        assert!(text.lines().all(|line| line.split(',').count() == 11), "{text}");
        assert!(text.contains(",3,0.05,vth_sl(0.4),,never-reaches-s-th\n"), "{text}");
    }

    #[test]
    fn a_vd_that_is_neither_low_nor_the_high_vd_fails() {
        let mut odd = table("0.2");
        odd.rows[0].vd = 0.06;
        assert!(extract_table(&odd, 0, Settings::default()).unwrap_err().to_string().contains("Vd 0.06 V"));
    }

    #[test]
    fn counts_add_failures_by_reason() {
        let mut records = extract_table(&table("0.2"), 0, Settings::default()).unwrap();
        records.extend(extract_table(&table("0.2"), 1, Settings::default()).unwrap());
        records[0].result = Err(Failure::CurrentNotPositive);
        let lines = count_lines(&records);
        assert_eq!(lines.len(), 2);
        assert!(
            lines[0].starts_with("failures nfet low Vd, 2 curves: vth_sl(0.4) 2 (never-reaches-s-th 1, current-not-positive 1), vth_cw"),
            "{}",
            lines[0]
        );
    }

    #[test]
    fn the_file_reads_back_as_written() {
        let mut records = extract_table(&table("0.2"), 4, Settings::default()).unwrap();
        records[1].result = Err(Failure::NoCrossing);
        let back = super::parse_csv(&format!("# note\n{}", csv_text(&records))).unwrap();
        assert_eq!(back.len(), records.len());
        for (read, written) in back.iter().zip(&records) {
            assert_eq!(read.definition, written.definition);
            assert_eq!(read.die, 4);
            match (read.result, written.result) {
                (Ok(a), Ok(b)) => assert!((a - b).abs() <= 5e-7 + 1e-6 * b.abs(), "{a} {b}"),
                (a, b) => assert_eq!(a, b),
            }
        }
    }

    #[test]
    fn a_garbled_thresholds_file_fails_with_its_line() {
        let good = csv_text(&extract_table(&table("0.2"), 0, Settings::default()).unwrap());
        let second = good.lines().nth(1).unwrap().to_string();
        let cases = [
            (good.replace("vth_cw", "vth_xx"), "'vth_xx' is not a threshold definition"),
            (good.replacen(&second, &format!("{second},1"), 1), "line 2 holds 12 fields"),
            (good.replacen(",,never-reaches-s-th", ",0.5,never-reaches-s-th", 1), "exactly one of a value and a failure"),
            (good.replacen(",,never-reaches-s-th", ",,", 1), "exactly one of a value and a failure"),
            (good.replacen(",never-reaches-s-th", ",stuck", 1), "'stuck' is not an extraction failure"),
            (good.replacen("grid,nfet,1,", "grid,nfet,x,", 1), "W 'x' is not a number"),
            (good.replacen("grid,nfet,1,0.15,1,0,0,", "grid,nfet,1,0.15,1,0,-1,", 1), "die '-1' is not a whole number"),
            (good.replacen("kind,", "sort,", 1), "the header is not"),
            (good.trim_end().to_string(), "truncated"),
            (format!("{HEADER}\n"), "no rows"),
        ];
        for (text, expected) in cases {
            let message = format!("{:#}", super::parse_csv(&text).unwrap_err());
            assert!(message.contains(expected), "{expected}: {message}");
        }
        let scratch = Scratch::new("thresholds-read").unwrap();
        assert!(format!("{:#}", read_csv(&scratch.join(FILE)).unwrap_err()).contains(FILE));
    }

    #[test]
    fn a_folder_without_die_files_or_with_a_garbled_one_fails() {
        let scratch = Scratch::new("thresholds-folder").unwrap();
        assert!(extract_folder(scratch.path(), Settings::default()).unwrap_err().to_string().contains("no die-NNNN.csv"));
        std::fs::write(scratch.join("die-0000.csv"), "kind,device\n").unwrap();
        assert!(format!("{:#}", extract_folder(scratch.path(), Settings::default()).unwrap_err()).contains("die-0000.csv"));
        std::fs::write(scratch.join("die-00x1.csv"), "").unwrap();
        assert!(extract_folder(scratch.path(), Settings::default()).is_err());
    }
}
