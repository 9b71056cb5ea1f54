use super::plan::Size;
use crate::kit::{Corner, Kit};
use crate::spice::cache::Output;
use crate::spice::control;
use crate::spice::deck::{self, Deck, num};
use crate::spice::raw::Expect;
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

pub const STEP: f64 = 0.005; // V, gate sweep
pub const VD_LOW: f64 = 0.05; // V
// At the default reltol the sweep left the sg13g2 PSP currents 2.5e-4 away from a single
// operating point, which is noise on a log slope.
pub const OPTIONS: &str = "reltol=1e-5 itl1=500 itl2=200";
pub const RAW: &str = "die.raw";

/// One device on the die: a size of the plan and which of its copies.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Placed {
    pub size: usize,
    pub copy: u32,
}

pub fn placements(plan: &[Size]) -> Vec<Placed> {
    let mut placed = Vec::new();
    for (size, entry) in plan.iter().enumerate() {
        placed.extend((0..entry.copies).map(|copy| Placed { size, copy }));
    }
    placed
}

/// Gate points from 0 to VDD. VDD must lie on the step grid.
pub fn gate_points(vdd: f64) -> Result<usize> {
    let steps = (vdd / STEP).round();
    ensure!((steps * STEP - vdd).abs() < 1e-9 && steps >= 1.0, "VDD {vdd} V is not a whole number of {STEP} V steps");
    Ok(steps as usize + 1)
}

/// Seed of a die. Die 0 is the nominal die.
pub fn seed(kit: &Kit, die: u32) -> u64 {
    kit.seed_base + die as u64
}

fn length(kit: &Kit, um: f64) -> String {
    num(um * 1e-6 / kit.netlist_scale)
}

/// Deck of one die. `models` is the model block and .spiceinit of the die's section.
pub fn die_deck(kit: &Kit, corner: &Corner, plan: &[Size], die: u32, models: &(String, String)) -> Result<Deck> {
    let points = gate_points(corner.vdd)?;
    let placed = placements(plan);
    let mut devices = String::new();
    let mut currents = Vec::new();
    for (k, place) in placed.iter().enumerate() {
        let size = &plan[place.size];
        writeln!(devices, "* {} copy {}", size.label(), place.copy)?;
        let params = format!("w={} l={} {}={}", length(kit, size.w), length(kit, size.l), kit.finger_parameter, size.fingers);
        if size.pmos {
            writeln!(devices, "vam{k} d{k} dp 0")?;
            writeln!(devices, "x{k} d{k} gp vdd vdd {} {params}", size.device)?;
        } else {
            writeln!(devices, "vam{k} d d{k} 0")?;
            writeln!(devices, "x{k} d{k} g 0 0 {} {params}", size.device)?;
        }
        currents.push(format!("i(vam{k})"));
    }

    let mut values = BTreeMap::new();
    values.insert("die", die.to_string());
    values.insert("kit", kit.name.clone());
    values.insert("corner", corner.name.clone());
    values.insert("models", models.0.clone());
    values.insert("temp", format!("{}", corner.temp));
    values.insert("options", OPTIONS.to_string());
    values.insert("seed", seed(kit, die).to_string());
    values.insert("vd_low", num(VD_LOW));
    values.insert("vdd", num(corner.vdd));
    values.insert("step", num(STEP));
    values.insert("vd_step", num(corner.vdd - VD_LOW));
    values.insert("devices", devices);
    values.insert("vectors", format!("v(g) v(d) {}", currents.join(" ")));
    values.insert("cpu_start", control::CPU_START.to_string());
    values.insert("cpu_end", control::CPU_END.to_string());
    let text = deck::fill(deck::IDVG, &values)?;

    let gate: Vec<f64> = (0..points).map(|k| k as f64 * STEP).collect();
    let mut sweeps = vec![("v(g)".to_string(), [gate.clone(), gate].concat())];
    sweeps.push(("v(d)".to_string(), [vec![VD_LOW; points], vec![corner.vdd; points]].concat()));
    let mut deck = Deck::plain(format!("die-{}-{}-{die}", kit.name, corner.name), text, models.1.clone(), 0);
    deck.raw = Some(RAW.to_string());
    deck.expect = Some(Expect { vectors: currents, sweeps, tolerance: 1e-9 });
    deck.usage = true;
    deck.allowed = kit.allowed_model_issues.clone();
    Ok(deck)
}

/// The `@` name of the card inside the device subcircuit of placement `index`.
pub fn instance(kit: &Kit, index: usize, device: &str) -> String {
    let element = &kit.device_element;
    format!("@{element}.x{index}.{element}{device}").to_ascii_lowercase()
}

/// Adds lines that run before the sweep, and read-backs (`@name[param]`) from an operating point
/// after the rawfile is written. The output's first run then holds `setting_K` in the order given.
pub fn add_probe(deck: &mut Deck, before: &str, reads: &[String]) -> Result<()> {
    const SWEEP: &str = "set filetype=ascii\ndc vg ";
    ensure!(deck.text.matches(SWEEP).count() == 1, "the die deck holds no single sweep to probe");
    ensure!(deck.text.matches(control::CPU_END).count() == 1, "the die deck holds no single CPU end line");
    let block = control::read_block(reads)?;
    let start = block.find("set numdgt").ok_or_else(|| anyhow!("the read block sets no numdgt"))?;
    let end = block.find(control::CPU_END).ok_or_else(|| anyhow!("the read block has no CPU end line"))?;
    deck.text = deck.text.replacen(SWEEP, &format!("{before}{SWEEP}"), 1);
    deck.text = deck.text.replacen(control::CPU_END, &format!("{}{}", &block[start..end], control::CPU_END), 1);
    deck.reads = reads.len();
    Ok(())
}

/// Drain current of one device at low and high Vd, positive for both polarities.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub place: Placed,
    pub current: [Vec<f64>; 2],
}

/// The curves of one die.
#[derive(Debug, Clone, PartialEq)]
pub struct Die {
    pub index: u32,
    pub seed: u64,
    pub vg: Vec<f64>, // |Vgs|, V
    pub vd: [f64; 2], // |Vds|, V
    pub curves: Vec<Curve>,
}

impl Die {
    /// Reads a die from its parsed rawfile. A device whose on-current at high Vd is not
    /// positive is an error, because a wrong drain or gate sense gives one.
    pub fn from_output(output: &Output, plan: &[Size], index: u32, seed: u64, vdd: f64) -> Result<Die> {
        let points = gate_points(vdd)?;
        let plot = output.plots.first().ok_or_else(|| anyhow!("die {index} has no plot"))?;
        let gate = plot.vector("v(g)")?;
        ensure!(gate.len() == 2 * points, "die {index} has {} points where {} were expected", gate.len(), 2 * points);
        let mut curves = Vec::new();
        for (k, place) in placements(plan).into_iter().enumerate() {
            let values = plot.vector(&format!("i(vam{k})")).with_context(|| format!("die {index}"))?;
            let (low, high) = values.split_at(points);
            if high[points - 1] <= 0.0 {
                bail!(
                    "die {index}: {} copy {} has an on-current of {:e} A at high Vd",
                    plan[place.size].label(),
                    place.copy,
                    high[points - 1]
                );
            }
            curves.push(Curve { place, current: [low.to_vec(), high.to_vec()] });
        }
        Ok(Die { index, seed, vg: gate[..points].to_vec(), vd: [VD_LOW, vdd], curves })
    }

    /// One row per curve: the device, its size and copy, Vd, then the current at every gate point.
    pub fn write_csv(&self, plan: &[Size], path: &Path) -> Result<()> {
        let mut text = String::from("kind,device,w_um,l_um,fingers,copy,vd_v");
        for vg in &self.vg {
            write!(text, ",{vg:.3}")?;
        }
        text.push('\n');
        for curve in &self.curves {
            let size = &plan[curve.place.size];
            for (vd, current) in self.vd.iter().zip(&curve.current) {
                write!(text, "{},{},{},{},{},{},{vd}", size.kind.name(), size.device, size.w, size.l, size.fingers, curve.place.copy)?;
                for value in current {
                    write!(text, ",{value:e}")?;
                }
                text.push('\n');
            }
        }
        std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
    }
}

/// One row of a die file: a device, its size and copy, and its current at one Vd.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub kind: String,
    pub device: String,
    pub w: f64, // um
    pub l: f64, // um
    pub fingers: u32,
    pub copy: u32,
    pub vd: f64,
    pub current: Vec<f64>,
}

/// The curves of a die file, as `Die::write_csv` writes them.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub vg: Vec<f64>,
    pub rows: Vec<Row>,
}

const COLUMNS: [&str; 7] = ["kind", "device", "w_um", "l_um", "fingers", "copy", "vd_v"];

fn number<T: std::str::FromStr>(field: &str, what: &str, line: usize) -> Result<T> {
    field.trim().parse::<T>().map_err(|_| anyhow!("line {line}: {what} '{field}' is not a number"))
}

/// Reads a die file. Comment lines may come before the header. A row with a field short or
/// over, a number that does not parse or is not finite, or a file that does not end with a
/// line break (a truncated write) is an error that names the line.
pub fn read_csv(path: &Path) -> Result<Table> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_csv(&text).with_context(|| format!("reading {}", path.display()))
}

pub fn parse_csv(text: &str) -> Result<Table> {
    ensure!(text.ends_with('\n'), "the file does not end with a line break, so it may be truncated");
    let mut lines = text.lines().enumerate().map(|(k, line)| (k + 1, line)).skip_while(|(_, line)| line.starts_with('#'));
    let (header_line, header) = lines.next().ok_or_else(|| anyhow!("no header line"))?;
    let fields: Vec<&str> = header.split(',').collect();
    ensure!(fields.len() > COLUMNS.len() + 1 && fields[..COLUMNS.len()] == COLUMNS, "the header does not start with {}", COLUMNS.join(","));
    let vg = fields[COLUMNS.len()..].iter().map(|field| number::<f64>(field, "gate voltage", header_line)).collect::<Result<Vec<_>>>()?;
    let mut rows = Vec::new();
    for (line, text) in lines {
        let fields: Vec<&str> = text.split(',').collect();
        ensure!(
            fields.len() == COLUMNS.len() + vg.len(),
            "line {line} holds {} fields where the header has {}",
            fields.len(),
            COLUMNS.len() + vg.len()
        );
        let current = fields[COLUMNS.len()..].iter().map(|field| number::<f64>(field, "current", line)).collect::<Result<Vec<_>>>()?;
        ensure!(current.iter().all(|i| i.is_finite()), "line {line} holds a current that is not finite");
        let row = Row {
            kind: fields[0].to_string(),
            device: fields[1].to_string(),
            w: number(fields[2], "W", line)?,
            l: number(fields[3], "L", line)?,
            fingers: number(fields[4], "fingers", line)?,
            copy: number(fields[5], "copy", line)?,
            vd: number(fields[6], "Vd", line)?,
            current,
        };
        ensure!(!row.device.is_empty() && row.w > 0.0 && row.l > 0.0, "line {line} has no device or a size that is not positive");
        rows.push(row);
    }
    ensure!(!rows.is_empty(), "no curves after the header");
    Ok(Table { vg, rows })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::plan::Kind;
    use crate::scratch::Scratch;
    use crate::spice::raw::RawPlot;

    fn size(device: &str, pmos: bool, copies: u32) -> Size {
        Size { device: device.into(), pmos, w: 1.0, l: 0.15, fingers: 1, copies, kind: Kind::Grid, cells: vec![] }
    }

    #[test]
    fn gate_points_need_a_whole_number_of_steps() {
        assert_eq!(gate_points(1.8).unwrap(), 361);
        assert_eq!(gate_points(1.2).unwrap(), 241);
        assert!(gate_points(1.202).is_err());
        assert!(gate_points(0.0).is_err());
    }

    #[test]
    fn copies_are_placed_in_plan_order() {
        let plan = [size("a", false, 2), size("b", true, 1)];
        let placed = placements(&plan);
        assert_eq!(placed, [Placed { size: 0, copy: 0 }, Placed { size: 0, copy: 1 }, Placed { size: 1, copy: 0 }]);
    }

    /// A parsed die of two gate points per Vd, with the given on-currents at high Vd.
    fn output(on: &[f64]) -> Output {
        let mut variables = vec![("v(g)".to_string(), "voltage".to_string())];
        variables.extend((0..on.len()).map(|k| (format!("i(vam{k})"), "current".to_string())));
        let point = |vg: f64, currents: Vec<f64>| [vec![vg], currents].concat();
        let points = vec![
            point(0.0, vec![1e-12; on.len()]),
            point(STEP, vec![2e-12; on.len()]),
            point(0.0, vec![3e-12; on.len()]),
            point(STEP, on.to_vec()),
        ];
        let plot = RawPlot { title: "die".into(), plotname: "DC transfer characteristic".into(), flags: "real".into(), variables, points };
        Output { measures: Default::default(), plots: vec![plot], runs: vec![] }
    }

    #[test]
    fn a_device_with_no_on_current_fails_the_die() {
        let plan = [size("nfet", false, 1), size("pfet", true, 1)];
        let die = Die::from_output(&output(&[1e-30, 2e-4]), &plan, 4, 9, STEP).unwrap();
        assert_eq!(die.curves[1].current, [vec![1e-12, 2e-12], vec![3e-12, 2e-4]]);
        assert_eq!((die.vg.clone(), die.vd), (vec![0.0, STEP], [VD_LOW, STEP]));
        for on in [[0.0, 2e-4], [2e-4, -1e-30]] {
            let message = Die::from_output(&output(&on), &plan, 4, 9, STEP).unwrap_err().to_string();
            assert!(message.contains("die 4") && message.contains("on-current"), "{message}");
        }
        let message = format!("{:#}", Die::from_output(&output(&[2e-4]), &plan, 4, 9, STEP).unwrap_err());
        assert!(message.contains("no vector i(vam1)"), "{message}");
        assert!(Die::from_output(&output(&[2e-4, 2e-4]), &plan, 4, 9, 2.0 * STEP).is_err());
    }

    #[test]
    fn a_written_die_reads_back_and_a_garbled_one_fails() {
        let plan = [size("nfet", false, 1)];
        let curve = Curve { place: Placed { size: 0, copy: 0 }, current: [vec![1e-9, 2e-6], vec![3e-9, 4.5e-6]] };
        let die = Die { index: 0, seed: 7, vg: vec![0.0, 0.005], vd: [0.05, 1.8], curves: vec![curve] };
        let scratch = Scratch::new("die-read").unwrap();
        let path = scratch.join("die.csv");
        die.write_csv(&plan, &path).unwrap();
        let table = read_csv(&path).unwrap();
        assert_eq!(table.vg, die.vg);
        assert_eq!((table.rows[1].vd, table.rows[1].current.clone()), (1.8, vec![3e-9, 4.5e-6]));
        assert_eq!((table.rows[0].device.as_str(), table.rows[0].w, table.rows[0].l, table.rows[0].fingers), ("nfet", 1.0, 0.15, 1));

        let text = std::fs::read_to_string(&path).unwrap();
        assert_eq!(parse_csv(&format!("# made by a script\n{text}")).unwrap(), table);
        let bad = [
            (text.trim_end().to_string(), "line break"),
            (text.replace(",4.5e-6", ""), "line 3 holds 8 fields"),
            (text.replace("4.5e-6", "4.5e-6x"), "current '4.5e-6x'"),
            (text.replace("3e-9", "NaN"), "not finite"),
            (text.replace("kind,", "type,"), "header"),
            (text.replace(",0.15,", ",-0.15,"), "not positive"),
            (text.lines().next().unwrap().to_string() + "\n", "no curves"),
            (String::new(), "line break"),
        ];
        for (garbled, message) in bad {
            let error = parse_csv(&garbled).unwrap_err().to_string();
            assert!(error.contains(message), "{message}: {error}");
        }
        assert!(read_csv(&scratch.join("none.csv")).is_err());
    }

    #[test]
    fn csv_holds_a_row_per_curve_and_vd() {
        let plan = [size("nfet", false, 1), size("pfet", true, 1)];
        let curve = |size, scale: f64| Curve {
            place: Placed { size, copy: 0 },
            current: [vec![1e-9 * scale, 2e-6 * scale], vec![3e-9 * scale, 4e-6 * scale]],
        };
        let die = Die { index: 3, seed: 7, vg: vec![0.0, 0.005], vd: [0.05, 1.8], curves: vec![curve(0, 1.0), curve(1, 0.5)] };
        let scratch = Scratch::new("die-csv").unwrap();
        let path = scratch.join("die.csv");
        die.write_csv(&plan, &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "kind,device,w_um,l_um,fingers,copy,vd_v,0.000,0.005");
        assert_eq!(lines.len(), 5);
        assert_eq!(lines[4], "grid,pfet,1,0.15,1,0,1.8,1.5e-9,2e-6");
    }
}
