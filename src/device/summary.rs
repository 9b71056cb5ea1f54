use super::extract::Definition;
use super::statistics::{Row, Statistics};
use std::fmt::Write as _;

/// Offsets that the constant-slope paper reports at 65 nm, printed beside ours for context
pub const PAPER_GMMAX_OFFSET: &str = "0.21 to 0.22 V";
pub const PAPER_BETA_OFFSET: &str = "0.33 to 0.34 V";

const HIGH_VD: [Definition; 3] = [Definition::ConstantWidth, Definition::ConstantLengthWidth, Definition::BetaMax];
const LOW_VD: [Definition; 3] = [Definition::ConstantWidth, Definition::ConstantLengthWidth, Definition::GmMax];

/// Definitions of one size in order of sigma, smallest first.
pub fn order(sigmas: &[(Definition, f64)]) -> Vec<(Definition, f64)> {
    let mut sorted = sigmas.to_vec();
    sorted.sort_by(|a, b| a.1.total_cmp(&b.1));
    sorted
}

/// The ranking of the paper's Figure 8: Vth_sl and Vth_beta both spread less than both
/// constant-current forms.
pub fn paper_ranking(sl: f64, beta: f64, cw: f64, clw: f64) -> bool {
    sl.max(beta) < cw.min(clw)
}

/// Least and greatest of a set of values.
pub fn range(values: &[f64]) -> Option<(f64, f64)> {
    let first = *values.first()?;
    Some(values.iter().fold((first, first), |(least, most), &v| (least.min(v), most.max(v))))
}

/// One line per device with the range of the mean offsets over its grid sizes, beside the
/// paper's figures.
pub fn offset_lines(statistics: &Statistics) -> Vec<String> {
    let mut devices: Vec<&str> = Vec::new();
    for pair in statistics.pairs.iter().filter(|p| p.size.kind == "grid") {
        if !devices.contains(&pair.size.device.as_str()) {
            devices.push(&pair.size.device);
        }
    }
    devices
        .into_iter()
        .map(|device| {
            let span = |other: Definition| {
                let means: Vec<f64> =
                    statistics.pairs.iter().filter(|p| p.size.kind == "grid" && p.size.device == device && p.other == other).map(|p| p.offset.mean).collect();
                range(&means).map_or("-".into(), |(least, most)| format!("{least:.3} to {most:.3} V"))
            };
            format!(
                "offsets {device}: Vth_sl - Vth_gmmax {} at {} V, Vth_sl - Vth_beta {} at {} V over the grid sizes, beside the constant-slope paper's {PAPER_GMMAX_OFFSET} and {PAPER_BETA_OFFSET} at 65 nm (context, not limits)",
                span(Definition::GmMax),
                super::die::VD_LOW,
                span(Definition::BetaMax),
                statistics.high_vd
            )
        })
        .collect()
}

fn short(definition: Definition) -> String {
    match definition {
        Definition::Slope(_) => "sl".into(),
        Definition::ConstantWidth => "cw".into(),
        Definition::ConstantLengthWidth => "clw".into(),
        Definition::GmMax => "gmmax".into(),
        Definition::BetaMax => "beta".into(),
        Definition::Gm => "gm".into(),
    }
}

fn millivolts(value: Option<f64>, digits: usize) -> String {
    value.map_or("-".into(), |v| format!("{:.*}", digits, 1e3 * v))
}

fn grid_sizes(statistics: &Statistics) -> Vec<&Row> {
    statistics.rows.iter().filter(|row| row.size.kind == "grid" && row.definition == statistics.slope && !row.low_vd()).collect()
}

fn find<'a>(statistics: &'a Statistics, like: &Row, low: bool, definition: Definition) -> Option<&'a Row> {
    statistics.rows.iter().find(|row| row.size == like.size && row.low_vd() == low && row.definition == definition)
}

fn size_text(row: &Row) -> String {
    format!("{}/{}", row.size.w, row.size.l)
}

/// The section of one kit and corner.
pub fn section(kit: &str, corner: &str, statistics: &Statistics) -> String {
    let mut text = String::new();
    let slope = statistics.slope;
    let high = statistics.high_vd;
    let dies = statistics.dies;
    let cell_samples = statistics.cells.first().map(|cell| cell.samples);
    let _ = writeln!(text, "## {kit} at {corner}\n");
    let _ = write!(
        text,
        "These figures come from {dies} mismatch dies, written by `{}`, with Vth_sl at S_th {} V/decade, low Vd {} V and high Vd {high} V. \
         A sigma from {dies} samples carries a standard error of {:.1}%",
        super::statistics::command(kit, corner, statistics),
        match slope {
            Definition::Slope(s_th) => s_th,
            _ => f64::NAN,
        },
        super::die::VD_LOW,
        100.0 / (2.0 * (dies as f64 - 1.0)).sqrt(),
    );
    match cell_samples {
        Some(n) => {
            let _ = writeln!(text, ", and one from the {n} samples of a cell size {:.1}%.\n", 100.0 / (2.0 * (n as f64 - 1.0)).sqrt());
        }
        None => text.push_str(".\n\n"),
    }

    // SIGMA AT HIGH VD
    let sizes = grid_sizes(statistics);
    let _ = writeln!(text, "### Sigma x sqrt(LW) at high Vd (mV um)\n");
    let _ = writeln!(text, "| device | W/L (um) | sqrt(LW) (um) | samples | {slope} | vth_cw | vth_clw | vth_beta | smallest first |");
    text.push_str("|---|---|---|---|---|---|---|---|---|\n");
    let mut ranked = 0;
    let mut compared = 0;
    for row in &sizes {
        let mut sigmas = vec![(slope, row.sigma())];
        sigmas.extend(HIGH_VD.iter().map(|&d| (d, find(statistics, row, false, d).and_then(Row::sigma))));
        let root = row.size.root_area();
        let cells: Vec<String> = sigmas.iter().map(|(_, sigma)| millivolts(sigma.map(|s| s * root), 3)).collect();
        let known: Vec<(Definition, f64)> = sigmas.iter().filter_map(|(d, s)| Some((*d, (*s)?))).collect();
        let order_text = if known.len() == sigmas.len() {
            compared += 1;
            let get = |d: Definition| known.iter().find(|(k, _)| *k == d).unwrap().1;
            if paper_ranking(get(slope), get(Definition::BetaMax), get(Definition::ConstantWidth), get(Definition::ConstantLengthWidth)) {
                ranked += 1;
            }
            order(&known).iter().map(|(d, _)| short(*d)).collect::<Vec<_>>().join(" < ")
        } else {
            "-".into()
        };
        let _ = writeln!(
            text,
            "| {} | {} | {root:.3} | {} | {} | {order_text} |",
            row.size.device,
            size_text(row),
            row.spread.map_or(0, |s| s.samples),
            cells.join(" | ")
        );
    }
    let _ = writeln!(
        text,
        "\nVth_sl and Vth_beta both spread less than both constant-current forms, the ranking of the constant-slope paper (Figure 8), \
         at {ranked} of {compared} grid sizes of {kit}.\n"
    );

    // OFFSETS
    let _ = writeln!(text, "### Offsets from Vth_sl\n");
    let _ = writeln!(
        text,
        "| device | W/L (um) | Vth_sl - Vth_gmmax at {} V, mean (V) | sigma (mV) | Vth_sl - Vth_beta at {high} V, mean (V) | sigma (mV) |",
        super::die::VD_LOW
    );
    text.push_str("|---|---|---|---|---|---|\n");
    for row in &sizes {
        let pair = |low: bool, other: Definition| {
            statistics.pairs.iter().find(|p| p.size == row.size && p.other == other && (low == (p.vd == super::die::VD_LOW)))
        };
        let part = |found: Option<&super::statistics::Pair>| match found {
            Some(pair) => format!("{:.4} | {}", pair.offset.mean, millivolts(pair.offset.sigma, 3)),
            None => "- | -".into(),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} |",
            row.size.device,
            size_text(row),
            part(pair(true, Definition::GmMax)),
            part(pair(false, Definition::BetaMax))
        );
    }
    let _ = writeln!(
        text,
        "\nThe constant-slope paper reports {PAPER_GMMAX_OFFSET} and {PAPER_BETA_OFFSET} on its 65 nm devices (Section 3.1). \
         They are printed as context for another process, not as limits.\n"
    );

    // CORRELATION
    let _ = writeln!(text, "### Correlation and slope of each definition against Vth_sl\n");
    let _ = writeln!(
        text,
        "The slope is the least-squares slope of the definition on Vth_sl at the same Vd over the mismatch samples, in mV per mV. \
         A definition can follow Vth_sl at a correlation of 1.000 and still move by less than Vth_sl does.\n"
    );
    let mut header = String::from("| device | W/L (um) |");
    for (low, definitions) in [(true, LOW_VD), (false, HIGH_VD)] {
        for definition in definitions {
            let _ = write!(header, " {definition} {} | slope |", if low { "low" } else { "high" });
        }
    }
    let _ = writeln!(text, "{header}");
    text.push_str(&"|---".repeat(2 + 2 * (LOW_VD.len() + HIGH_VD.len())));
    text.push_str("|\n");
    for row in &sizes {
        let mut cells = Vec::new();
        for (low, definitions) in [(true, LOW_VD), (false, HIGH_VD)] {
            for definition in definitions {
                let found =
                    statistics.pairs.iter().find(|p| p.size == row.size && p.other == definition && (low == (p.vd == super::die::VD_LOW)));
                let figure = |value: Option<f64>| value.map_or("-".into(), |value| format!("{value:.3}"));
                cells.push(figure(found.and_then(|p| p.correlation)));
                cells.push(figure(found.and_then(|p| p.slope)));
            }
        }
        let _ = writeln!(text, "| {} | {} | {} |", row.size.device, size_text(row), cells.join(" | "));
    }
    text.push('\n');

    // CELL SIZES
    if !statistics.cells.is_empty() {
        let _ = writeln!(text, "### Cell sizes\n");
        text.push_str("| device | W/L (um) | fingers | samples | sigma Vth_sl (mV) | sigma x sqrt(LW) (mV um) | sigma ln(gm_max) (%) | correlation |\n");
        text.push_str("|---|---|---|---|---|---|---|---|\n");
        for cell in &statistics.cells {
            let _ = writeln!(
                text,
                "| {} | {}/{} | {} | {} | {:.3} | {:.3} | {:.3} | {:.3} |",
                cell.device,
                cell.w,
                cell.l,
                cell.fingers,
                cell.samples,
                1e3 * cell.vth_sl,
                1e3 * cell.vth_sl * (cell.w * cell.l).sqrt(),
                100.0 * cell.ln_gm,
                cell.correlation
            );
        }
        text.push('\n');
    }

    // FAILURES
    let _ = writeln!(text, "### Extraction failures\n");
    let curves: usize = statistics.rows.iter().map(|row| row.curves).sum();
    let failed: Vec<&Row> = statistics.rows.iter().filter(|row| row.failed() > 0).collect();
    if failed.is_empty() {
        let _ = writeln!(text, "No extraction failed among the {curves} figures of the mismatch dies.");
    } else {
        text.push_str("| device | W/L (um) | kind | Vd (V) | definition | failed | curves |\n|---|---|---|---|---|---|---|\n");
        for row in &failed {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} |",
                row.size.device,
                size_text(row),
                row.size.kind,
                row.vd,
                row.quantity(),
                row.failed(),
                row.curves
            );
        }
    }
    let misses = statistics.misses();
    if !misses.is_empty() {
        text.push('\n');
        for miss in misses {
            let _ = writeln!(text, "- {miss}");
        }
    }
    text
}

/// The committed summary of every kit.
pub fn markdown(sections: &[(String, String, Statistics)]) -> String {
    let mut text = String::from("# Mismatch statistics of the Id-Vg dies\n\n");
    text.push_str(
        "Every die holds every grid size of the kit once and every transistor size of the cells ten times, and each copy draws its own \
         mismatch. The five threshold definitions of the constant-slope paper are extracted from every curve, and the spread is \
         taken over the mismatch dies alone. The files beside each run (statistics.csv, pairs.csv and cell-sigma.csv in \
         build/devices/KIT/CORNER/) hold every figure. This file is written by `ceslope statistics --summary`.\n\n",
    );
    for (kit, corner, statistics) in sections {
        text.push_str(&section(kit, corner, statistics));
        text.push('\n');
    }
    text.trim_end().to_string() + "\n"
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::device::extract::Definition::{BetaMax, ConstantLengthWidth, ConstantWidth, GmMax, Slope};
    use crate::device::thresholds::Record;

    fn record(die: u32, vd: f64, definition: Definition, value: f64) -> Record {
        Record { kind: "grid".into(), device: "pfet".into(), w: 10.0, l: 8.0, fingers: 1, copy: 0, die, vd, definition, result: Ok(value) }
    }

    /// Least-squares slope of y on x.
    fn slope_of(x: &[f64], y: &[f64]) -> f64 {
        let mean = |v: &[f64]| v.iter().sum::<f64>() / v.len() as f64;
        let (a, b) = (mean(x), mean(y));
        x.iter().zip(y).map(|(p, q)| (p - a) * (q - b)).sum::<f64>() / x.iter().map(|p| (p - a).powi(2)).sum::<f64>()
    }

    #[test]
    fn the_correlation_table_gives_the_slope_on_vth_sl_beside_each_correlation() {
        let mut records = Vec::new();
        let mut columns: Vec<((f64, Definition), Vec<f64>)> = Vec::new();
        for die in 0..=60u32 {
            let shift = 1e-3 * ((die * 37) % 61) as f64;
            let wobble = 1e-6 * ((die * 11) % 7) as f64;
            let figures = [
                (0.05, Slope(0.4), 0.4 + shift),
                (0.05, ConstantWidth, 0.3 + shift),
                (0.05, ConstantLengthWidth, 0.31 + 0.9 * shift + wobble),
                (0.05, GmMax, 0.25 + 0.2 * shift + wobble),
                (1.8, Slope(0.4), 0.5 + shift),
                (1.8, ConstantWidth, 0.3 + 1.1 * shift),
                (1.8, ConstantLengthWidth, 0.31 + shift - wobble),
                (1.8, BetaMax, 0.2 + 0.4 * shift + wobble),
            ];
            for (vd, definition, value) in figures {
                records.push(record(die, vd, definition, value));
                if die > 0 {
                    match columns.iter_mut().find(|(key, _)| *key == (vd, definition)) {
                        Some((_, values)) => values.push(value),
                        None => columns.push(((vd, definition), vec![value])),
                    }
                }
            }
        }
        let column = |vd: f64, definition: Definition| &columns.iter().find(|(key, _)| *key == (vd, definition)).unwrap().1;
        let slope = |vd: f64, definition: Definition| format!("{:.3}", slope_of(column(vd, Slope(0.4)), column(vd, definition)));

        let statistics = crate::device::statistics::summarise(&records).unwrap();
        let text = section("sky130", "tt", &statistics);
        let header = "| device | W/L (um) | vth_cw low | slope | vth_clw low | slope | vth_gmmax low | slope \
                      | vth_cw high | slope | vth_clw high | slope | vth_beta high | slope |";
        assert!(text.contains(header), "{text}");
        let row = format!(
            "| pfet | 10/8 | 1.000 | 1.000 | 1.000 | {} | 1.000 | {} | 1.000 | 1.100 | 1.000 | {} | 1.000 | {} |",
            slope(0.05, ConstantLengthWidth),
            slope(0.05, GmMax),
            slope(1.8, ConstantLengthWidth),
            slope(1.8, BetaMax)
        );
        assert_eq!(slope(1.8, BetaMax), "0.400");
        assert_eq!(slope(0.05, GmMax), "0.200");
        assert!(text.contains(&row), "{row}\n{text}");
    }

    #[test]
    fn order_is_by_sigma_in_either_input_order() {
        let a = [(Definition::Slope(0.4), 2e-3), (Definition::ConstantWidth, 1e-3)];
        let b = [(Definition::ConstantWidth, 1e-3), (Definition::Slope(0.4), 2e-3)];
        for input in [a, b] {
            assert_eq!(order(&input)[0].0, Definition::ConstantWidth);
            assert_eq!(order(&input)[1].0, Definition::Slope(0.4));
        }
    }

    #[test]
    fn range_in_either_order() {
        assert_eq!(range(&[0.17, 0.15, 0.16]), Some((0.15, 0.17)));
        assert_eq!(range(&[0.15, 0.17, 0.16]), Some((0.15, 0.17)));
        assert_eq!(range(&[0.16]), Some((0.16, 0.16)));
        assert_eq!(range(&[]), None);
    }

    #[test]
    fn paper_ranking_needs_both_below_both() {
        assert!(paper_ranking(1.0, 1.1, 1.2, 1.3));
        assert!(paper_ranking(1.1, 1.0, 1.3, 1.2));
        assert!(!paper_ranking(1.25, 1.0, 1.3, 1.2), "Vth_sl above vth_clw");
        assert!(!paper_ranking(1.0, 1.25, 1.2, 1.3), "Vth_beta above vth_cw");
        assert!(!paper_ranking(1.2, 1.0, 1.2, 1.3), "a tie is not below");
    }
}
