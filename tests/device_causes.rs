use ceslope::cell::draws::KitDraws;
use ceslope::device::die::{self, Die, VD_LOW};
use ceslope::device::extract::{self, Definition, Failure, S_TH, Settings};
use ceslope::device::plan::{Kind, Size, size_plan};
use ceslope::device::statistics::parse_cell_sigma;
use ceslope::kit::{Corner, Kit, Load, expand_path, project_root};
use ceslope::scratch::Scratch;
use ceslope::spice::cache::Cache;
use ceslope::spice::deck::{self, num};
use ceslope::spice::runner::Runner;
use std::path::{Path, PathBuf};

const READ_AGREEMENT: f64 = 1e-7; // relative, an altered value against its read-back
const SLOPE: Definition = Definition::Slope(S_TH);

// PROBE DECKS

/// An instance parameter of one placed device, set with `alter` before the sweep.
struct Setting {
    device: usize,
    param: &'static str,
    value: f64,
}

struct Probe {
    die: Die,
    values: Vec<f64>, // read back after the sweep, in the order asked
}

fn instance(kit: &Kit, plan: &[Size], device: usize) -> String {
    die::instance(kit, device, &plan[die::placements(plan)[device].size].device)
}

/// The die deck of `plan` with the settings altered before the sweep and the listed instance
/// parameters read back from an operating point after it, at Vg = 0 and the low Vd.
#[allow(clippy::too_many_arguments)]
fn probe(
    kit: &Kit,
    corner: &Corner,
    models: &(String, String),
    plan: &[Size],
    label: &str,
    settings: &[Setting],
    reads: &[(usize, &str)],
    runner: &Runner,
) -> Probe {
    let mut deck = die::die_deck(kit, corner, plan, 0, models).unwrap();
    deck.label = label.to_string();
    let alters: String =
        settings.iter().map(|s| format!("alter {}[{}] = {}\n", instance(kit, plan, s.device), s.param, num(s.value))).collect();
    let targets: Vec<String> = reads.iter().map(|(device, param)| format!("{}[{param}]", instance(kit, plan, *device))).collect();
    die::add_probe(&mut deck, &alters, &targets).unwrap();

    let output = runner.run(&deck).unwrap_or_else(|e| panic!("{label}: {e:#}"));
    let die = Die::from_output(&output, plan, 0, die::seed(kit, 0), corner.vdd).unwrap();
    let read = output.runs.first().unwrap_or_else(|| panic!("{label} read nothing back"));
    let values: Vec<f64> = (0..targets.len()).map(|k| read[&format!("setting_{k}")]).collect();
    for setting in settings {
        let at = reads.iter().position(|&(device, param)| device == setting.device && param == setting.param);
        let at =
            at.unwrap_or_else(|| panic!("{label}: {}[{}] is set but not read back", instance(kit, plan, setting.device), setting.param));
        let asked: f64 = num(setting.value).parse().unwrap();
        assert!(
            (values[at] - asked).abs() <= READ_AGREEMENT * asked.abs(),
            "{label}: {} asked {asked:e}, read back {:e}",
            targets[at],
            values[at]
        );
    }
    Probe { die, values }
}

/// CPU of the decks that a runner simulated, and how many it found in the cache.
fn cost_line(what: &str, runner: &Runner) -> String {
    let costs = runner.costs();
    let seconds: f64 = costs.iter().map(|cost| cost.cpu_seconds).sum();
    format!("{what}: {} decks simulated in {seconds:.2} CPU s, {} from the cache", costs.len(), runner.stats().cached)
}

// EXTRACTION

/// Vth_sl, Vth_cW and Vth_cLW at both Vd, Vth_gmmax at low Vd and Vth_beta at high Vd.
const REPORTED: [(bool, Definition); 8] = [
    (true, SLOPE),
    (true, Definition::ConstantWidth),
    (true, Definition::ConstantLengthWidth),
    (true, Definition::GmMax),
    (false, SLOPE),
    (false, Definition::ConstantWidth),
    (false, Definition::ConstantLengthWidth),
    (false, Definition::BetaMax),
];

fn vd_name(low: bool) -> &'static str {
    if low { "low" } else { "high" }
}

type Value = Result<f64, Failure>;

/// The figures of one device on a die, keyed by low Vd and definition.
struct Thresholds {
    label: String,
    figures: Vec<(bool, Definition, Value)>,
}

impl Thresholds {
    fn of(die: &Die, plan: &[Size], device: usize) -> Thresholds {
        let curve = &die.curves[device];
        let size = &plan[curve.place.size];
        let mut figures = Vec::new();
        for (which, low) in [(0, true), (1, false)] {
            let input = extract::Curve { vg: &die.vg, current: &curve.current[which], w: size.w, l: size.l, low_vd: low };
            for (definition, value) in extract::extract(&input, Settings::default()).unwrap() {
                figures.push((low, definition, value));
            }
        }
        Thresholds { label: size.label(), figures }
    }

    fn value(&self, low: bool, definition: Definition) -> Value {
        self.figures.iter().find(|(l, d, _)| *l == low && *d == definition).map(|(_, _, v)| *v).unwrap()
    }

    /// A figure that an assert needs. Its failure fails the test.
    fn get(&self, low: bool, definition: Definition) -> f64 {
        self.value(low, definition).unwrap_or_else(|failure| panic!("{} {definition} at {} Vd: {failure}", self.label, vd_name(low)))
    }
}

fn shown(value: Value, decimals: usize) -> String {
    match value {
        Ok(value) => format!("{value:.decimals$}"),
        Err(failure) => failure.to_string(),
    }
}

// REPORTS

/// A table of one kit's section of the mismatch summary, found by columns that its header holds.
fn summary_table(kit: &str, columns: &[&str]) -> (Vec<String>, Vec<Vec<String>>) {
    let path = project_root().join("reports/devices.md");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let cells = |line: &str| -> Vec<String> { line.trim().trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect() };
    let heading = format!("## {kit} at ");
    let section: Vec<&str> =
        text.lines().skip_while(|line| !line.starts_with(&heading)).skip(1).take_while(|line| !line.starts_with("## ")).collect();
    assert!(!section.is_empty(), "{} has no section {heading}", path.display());
    for (k, line) in section.iter().enumerate() {
        if !line.starts_with('|') || k > 0 && section[k - 1].starts_with('|') {
            continue;
        }
        let header = cells(line);
        if columns.iter().all(|column| header.iter().any(|cell| cell == column)) {
            let rows = section[k + 2..].iter().take_while(|line| line.starts_with('|')).map(|line| cells(line)).collect();
            return (header, rows);
        }
    }
    panic!("the {kit} section of {} has no table with the columns {columns:?}", path.display())
}

fn column(header: &[String], name: &str) -> usize {
    header.iter().position(|cell| cell == name).unwrap()
}

fn number(cell: &str) -> f64 {
    cell.parse().unwrap_or_else(|_| panic!("'{cell}' in the mismatch summary is not a number"))
}

fn size_key(size: &Size) -> String {
    format!("{}/{}", size.w, size.l)
}

fn low_offset_column() -> String {
    format!("Vth_sl - Vth_gmmax at {VD_LOW} V, mean (V)")
}

fn high_offset_column(vdd: f64) -> String {
    format!("Vth_sl - Vth_beta at {vdd} V, mean (V)")
}

// MODEL FILES

/// Lines of a subcircuit from its .subckt line to its .ends.
fn subcircuit<'a>(text: &'a str, name: &str) -> Vec<&'a str> {
    let mut lines = text.lines().skip_while(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        !(words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(name))
    });
    let first = lines.next().unwrap_or_else(|| panic!("no subcircuit {name}"));
    let mut block = vec![first];
    block.extend(lines.take_while(|line| !line.trim_start().to_ascii_lowercase().starts_with(".ends")));
    block
}

/// Path of the file that a model block includes under the given file name.
fn included(models: &(String, String), name: &str) -> PathBuf {
    let line = models.0.lines().find(|line| line.starts_with(".include") && line.contains(name));
    let line = line.unwrap_or_else(|| panic!("the model block includes no {name}"));
    PathBuf::from(line[8..].trim().trim_matches('"'))
}

/// One BSIM4 card of a binned subcircuit: its bin in metres and its numeric parameters.
struct Card {
    name: String,
    bin: [f64; 4], // lmin, lmax, wmin, wmax
    values: Vec<(String, f64)>,
}

impl Card {
    fn value(&self, name: &str) -> Option<f64> {
        self.values.iter().find(|(n, _)| n == name).map(|(_, v)| *v)
    }

    fn needed(&self, name: &str) -> f64 {
        self.value(name).unwrap_or_else(|| panic!("card {} sets no {name}", self.name))
    }

    /// A mobility parameter at a drawn size in um, with its length, width and area terms. binunit 1
    /// takes these terms per um and any other value per metre. The drawn size stands in for the
    /// effective one, which differs by a few nm of lint and wint.
    fn at_size(&self, name: &str, w: f64, l: f64) -> f64 {
        let unit = if self.needed("binunit") == 1.0 { 1.0 } else { 1e-6 };
        let (w, l) = (w * unit, l * unit);
        let term = |prefix: &str| self.value(&format!("{prefix}{name}")).unwrap_or(0.0);
        self.needed(name) + term("l") / l + term("w") / w + term("p") / (l * w)
    }
}

/// Every `name = number` pair of every card of a subcircuit. A value in braces is an expression
/// and is not read, because no parameter read here is written that way.
fn cards(block: &[&str]) -> Vec<Card> {
    let mut cards: Vec<Card> = Vec::new();
    for line in block {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first().is_some_and(|w| w.eq_ignore_ascii_case(".model")) {
            cards.push(Card { name: words[1].to_string(), bin: [f64::NAN; 4], values: vec![] });
            continue;
        }
        let (Some(card), Some(&"+")) = (cards.last_mut(), words.first()) else { continue };
        for triple in words[1..].windows(3) {
            if triple[1] == "="
                && let Ok(value) = triple[2].parse::<f64>()
            {
                card.values.push((triple[0].to_ascii_lowercase(), value));
            }
        }
    }
    assert!(!cards.is_empty(), "the subcircuit holds no card");
    for card in &mut cards {
        card.bin = ["lmin", "lmax", "wmin", "wmax"].map(|name| card.needed(name));
    }
    cards
}

/// The card that ngspice picks for a size in um: lmin <= L < lmax and the same for the finger width.
fn card_for(cards: &[Card], w: f64, l: f64) -> &Card {
    let (w, l) = (w * 1e-6, l * 1e-6);
    let edge = 1.0 - 1e-9;
    let inside: Vec<&Card> =
        cards.iter().filter(|c| l >= c.bin[0] * edge && l < c.bin[1] * edge && w >= c.bin[2] * edge && w < c.bin[3] * edge).collect();
    assert_eq!(inside.len(), 1, "W/L {w:e}/{l:e} m lies in {} bins", inside.len());
    inside[0]
}

// SKY130 PFET_01V8_LVT

const LVT: &str = "sky130_fd_pr__pfet_01v8_lvt";
const PFET: &str = "sky130_fd_pr__pfet_01v8";
const DELVTO_SHIFT: f64 = 0.01; // V, both ways
const MOBILITY_FIELD: [&str; 8] = ["ua", "lua", "wua", "pua", "ua1", "lua1", "wua1", "pua1"];
// A figure follows the threshold shift when it moves 0.9 to 1.05 mV per mV of the card's own
// |vth|, the band that holds every figure of pfet_01v8 at the same sizes (0.929 to 1.046).
const FOLLOWS: (f64, f64) = (0.9, 1.05);
// Two sigmas of the same 200 draws at correlation 0.997 or better share their sampling error, so
// their ratio differs from the ratio of slopes only by the curvature of the responses over draws
// of up to 70 mV at 0.42/0.35 um, which a 10 mV central difference does not see, and by the third
// decimal that the summary prints.
const RATIO_AGREEMENT: f64 = 0.03;

/// A copy of the sky130 model folder in which every card of one device subcircuit has ua, ua1
/// and their length, width and area terms at zero, so the card keeps no first-order field term
/// of mobility at any temperature. Everything but models_fet.spice is a link to the installed kit.
fn zero_ua_copy(library: &Path, device: &str, to: &Path) -> (PathBuf, usize, usize) {
    let combined = library.parent().unwrap();
    let target = to.join("combined");
    std::fs::create_dir_all(target.join("continuous")).unwrap();
    for (from, into) in [(combined.to_path_buf(), target.clone()), (combined.join("continuous"), target.join("continuous"))] {
        for entry in std::fs::read_dir(&from).unwrap() {
            let source = entry.unwrap().path();
            let name = source.file_name().unwrap();
            if name != "continuous" && name != "models_fet.spice" {
                std::os::unix::fs::symlink(&source, into.join(name)).unwrap();
            }
        }
    }

    let text = std::fs::read_to_string(combined.join("continuous/models_fet.spice")).unwrap();
    let block = subcircuit(&text, device);
    let start = text.find(block[0]).unwrap();
    let end = start + block.iter().map(|line| line.len() + 1).sum::<usize>();
    let mut changed = String::new();
    let mut zeroed = 0;
    for line in text[start..end].lines() {
        let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
        if words.first().map(String::as_str) == Some("+") {
            for k in 1..words.len().saturating_sub(2) {
                if MOBILITY_FIELD.contains(&words[k].to_ascii_lowercase().as_str()) && words[k + 1] == "=" {
                    words[k + 2] = "0".into();
                    zeroed += 1;
                }
            }
            changed.push_str(&words.join(" "));
        } else {
            changed.push_str(line);
        }
        changed.push('\n');
    }
    std::fs::write(target.join("continuous/models_fet.spice"), format!("{}{changed}{}", &text[..start], &text[end..])).unwrap();
    (target.join(library.file_name().unwrap()), zeroed, cards(&block).len())
}

/// Central differences of one size: |vth| of the card per mV of delvto, and every definition
/// per mV of |vth|.
struct Slopes {
    size: Size,
    card: f64,
    definitions: Vec<(bool, Definition, Value)>,
    nominal: Thresholds,
    on: [f64; 2], // nominal |Ids| at |Vg| = VDD, low and high Vd, A
}

impl Slopes {
    fn get(&self, low: bool, definition: Definition) -> f64 {
        let found = self.definitions.iter().find(|(l, d, _)| *l == low && *d == definition).map(|(_, _, v)| *v).unwrap();
        found.unwrap_or_else(|failure| panic!("{} slope of {definition} at {} Vd: {failure}", self.size.label(), vd_name(low)))
    }

    fn low_offset(&self) -> f64 {
        self.nominal.get(true, SLOPE) - self.nominal.get(true, Definition::GmMax)
    }

    fn high_offset(&self) -> f64 {
        self.nominal.get(false, SLOPE) - self.nominal.get(false, Definition::BetaMax)
    }
}

/// The nominal die of the sizes, then a die with delvto of every size moved both ways from its
/// own value. Both read delvto and the card's vth back after the sweep.
fn delvto_slopes(kit: &Kit, corner: &Corner, models: &(String, String), sizes: &[Size], label: &str, runner: &Runner) -> Vec<Slopes> {
    let reads = |count: usize| -> Vec<(usize, &'static str)> { (0..count).flat_map(|k| [(k, "delvto"), (k, "vth")]).collect() };
    let nominal = probe(kit, corner, models, sizes, &format!("{label}-nominal"), &[], &reads(sizes.len()), runner);

    let plan: Vec<Size> = sizes.iter().map(|size| Size { copies: 2, ..size.clone() }).collect();
    let mut settings = Vec::new();
    for k in 0..sizes.len() {
        let own = nominal.values[2 * k];
        settings.push(Setting { device: 2 * k, param: "delvto", value: own - DELVTO_SHIFT });
        settings.push(Setting { device: 2 * k + 1, param: "delvto", value: own + DELVTO_SHIFT });
    }
    let shifted = probe(kit, corner, models, &plan, &format!("{label}-shifted"), &settings, &reads(2 * sizes.len()), runner);

    let mut slopes = Vec::new();
    for (k, size) in sizes.iter().enumerate() {
        let (minus, plus) = (2 * k, 2 * k + 1);
        let delvto = |device: usize| shifted.values[2 * device];
        let vth = |device: usize| shifted.values[2 * device + 1].abs();
        let moved = vth(plus) - vth(minus);
        let (below, above) = (Thresholds::of(&shifted.die, &plan, minus), Thresholds::of(&shifted.die, &plan, plus));
        let definitions = REPORTED
            .iter()
            .map(|&(low, definition)| {
                let slope = above.value(low, definition).and_then(|a| below.value(low, definition).map(|b| (a - b) / moved));
                (low, definition, slope)
            })
            .collect();
        let card = moved / (delvto(plus) - delvto(minus));
        let on = nominal.die.curves[k].current.clone().map(|current| *current.last().unwrap());
        slopes.push(Slopes { size: size.clone(), card, definitions, nominal: Thresholds::of(&nominal.die, sizes, k), on });
    }
    slopes
}

fn grid_size(device: &str, pmos: bool, w: f64, l: f64) -> Size {
    Size { device: device.into(), pmos, w, l, fingers: 1, copies: 1, kind: Kind::Grid, cells: vec![] }
}

fn print_slopes(what: &str, slopes: &[Slopes]) {
    let names: Vec<String> = REPORTED.iter().map(|(low, definition)| format!("{definition} {}", vd_name(*low))).collect();
    println!("{what}: |vth| of the card per mV of delvto, then per mV of |vth|: {}", names.join(", "));
    for slope in slopes {
        let values: Vec<String> = slope.definitions.iter().map(|(_, _, value)| shown(*value, 3)).collect();
        println!("  {} W/L {} um: {:+.4} | {}", slope.size.device, size_key(&slope.size), slope.card, values.join(" "));
    }
    println!(
        "{what}: nominal on-current at low and high Vd, Vth_sl - Vth_gmmax at low Vd, Vth_sl - Vth_beta at high Vd, \
         slope of each definition over that of Vth_sl"
    );
    for slope in slopes {
        println!(
            "  {} W/L {} um: {:.3e} A, {:.3e} A, {:.4} V, {:.4} V, Vth_gmmax {:.3}, Vth_beta {:.3}",
            slope.size.device,
            size_key(&slope.size),
            slope.on[0],
            slope.on[1],
            slope.low_offset(),
            slope.high_offset(),
            slope.get(true, Definition::GmMax) / slope.get(true, SLOPE),
            slope.get(false, Definition::BetaMax) / slope.get(false, SLOPE),
        );
    }
}

/// Least and greatest mean offsets of the mismatch summary over every device of both kits
/// but pfet_01v8_lvt, at low and at high Vd.
fn offset_band() -> [(f64, f64); 2] {
    let mut band = [(f64::INFINITY, f64::NEG_INFINITY); 2];
    for name in ["sky130", "sg13g2"] {
        let kit = Kit::load(name).unwrap();
        let vdd = kit.corner(None).unwrap().vdd;
        let (low, high) = (low_offset_column(), high_offset_column(vdd));
        let (header, rows) = summary_table(name, &["device", &low, &high]);
        for row in rows.iter().filter(|row| row[column(&header, "device")] != LVT) {
            for (k, name) in [&low, &high].into_iter().enumerate() {
                let value = number(&row[column(&header, name)]);
                band[k] = (band[k].0.min(value), band[k].1.max(value));
            }
        }
    }
    band
}

// The mismatch summary shows Vth_beta and Vth_gmmax of pfet_01v8_lvt spreading a third to a fifth
// as much as Vth_sl at correlation 1, and offsets from Vth_sl far outside the other flavours. The
// kit draws delvto alone, so the spread ratios must be the ratios of the responses to delvto,
// and with ua of the card at zero the responses and offsets must return to those of the others.
#[test]
fn low_threshold_pmos_mobility_follows_its_threshold_shift() {
    let kit = Kit::load("sky130").unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let models = deck::model_block(&kit, &corner, Load::Nominal).unwrap();
    let fets = included(&models, "models_fet.spice");
    let text = std::fs::read_to_string(&fets).unwrap();

    // MISMATCH DRAW
    // The draw is added to delvto of the inner card, which is the value that the probes alter.
    let block = subcircuit(&text, LVT);
    let term = format!("+sw_mm_vth0_{LVT}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)");
    let live: Vec<&str> = block.iter().copied().filter(|line| !line.trim_start().starts_with('*')).collect();
    let delvto = live.iter().find(|line| line.trim_start().starts_with("+ delvto =")).expect("the card line sets no delvto");
    assert!(delvto.contains(&term), "{LVT}: the mismatch term is not added to delvto: {delvto}");
    let draws: usize = live.iter().map(|line| line.to_ascii_lowercase().matches("agauss").count()).sum();
    assert_eq!(draws, 1, "{LVT} draws {draws} values");
    println!("{LVT} draws one value, added to delvto of its card: {term}");

    // CARDS
    let sizes: Vec<(f64, f64)> = kit.device(LVT).unwrap().sizes.iter().map(|size| (size.w, size.l)).collect();
    let lvt_cards = cards(&block);
    let pfet_cards = cards(&subcircuit(&text, PFET));
    let zero_field = lvt_cards.iter().filter(|card| card.needed("mobmod") == 0.0).count();
    println!("{LVT}: {zero_field} of its {} cards use mobmod 0", lvt_cards.len());
    assert_eq!(zero_field, lvt_cards.len(), "{LVT}: a card with another mobmod");
    for &(w, l) in &sizes {
        let mut line = format!("cards at W/L {w}/{l} um:");
        for (device, card) in [(LVT, card_for(&lvt_cards, w, l)), (PFET, card_for(&pfet_cards, w, l))] {
            line.push_str(&format!(
                " {device} {} mobmod {} toxe {:.3e}, ua {:.4e} ({:.4e} with its size terms), ub {:.4e} ({:.4e});",
                card.name,
                card.needed("mobmod"),
                card.needed("toxe"),
                card.needed("ua"),
                card.at_size("ua", w, l),
                card.needed("ub"),
                card.at_size("ub", w, l),
            ));
            if device == LVT {
                assert!(card.at_size("ua", w, l) < 0.0, "{device} {}: ua is not negative", card.name);
            }
        }
        println!("{}", line.trim_end_matches(';'));
    }

    // KIT CARDS
    let scratch = Scratch::new("device-causes-sky130").unwrap();
    let kit_runner = Runner::new(scratch.path(), 2).unwrap();
    let lvt_sizes: Vec<Size> = sizes.iter().map(|&(w, l)| grid_size(LVT, true, w, l)).collect();
    let pfet_sizes: Vec<Size> = sizes.iter().map(|&(w, l)| grid_size(PFET, true, w, l)).collect();
    let kit_slopes = delvto_slopes(&kit, &corner, &models, &[lvt_sizes.clone(), pfet_sizes].concat(), "causes-sky130", &kit_runner);
    print_slopes("kit cards", &kit_slopes);
    let (lvt_kit, pfet_kit) = kit_slopes.split_at(sizes.len());

    // UA AT ZERO
    let (library, zeroed, count) = zero_ua_copy(&expand_path(&corner.nominal.file).unwrap(), LVT, &scratch.join("models"));
    println!("{LVT}: {zeroed} values of {} set to 0 over its {count} cards", MOBILITY_FIELD.join(", "));
    assert!(zeroed >= count, "{zeroed} values set to 0 over {count} cards");
    let mut zero_corner = corner.clone();
    zero_corner.nominal.file = library.display().to_string();
    let zero_models = deck::model_block(&kit, &zero_corner, Load::Nominal).unwrap();
    assert!(included(&zero_models, "models_fet.spice").starts_with(scratch.path()), "the model block does not load the copy");
    // the copy's path holds the process id, so its decks stay out of the shared cache
    let mut zero_runner = Runner::new(scratch.path(), 2).unwrap();
    zero_runner.cache = Cache::new(scratch.join("copy-cache")).unwrap();
    let zero_slopes = delvto_slopes(&kit, &zero_corner, &zero_models, &lvt_sizes, "causes-sky130-ua0", &zero_runner);
    print_slopes("ua at zero", &zero_slopes);

    // THE 200-DIE RUN
    // The sigma of Vth_beta over that of Vth_sl at high Vd, and the sigma of Vth_sl - Vth_gmmax
    // at low Vd over that of Vth_sl - Vth_beta at high Vd. With delvto the only draw, both are
    // ratios of responses to it, so the delvto sigma drops out.
    let vdd = corner.vdd;
    let (sigma_header, sigma_rows) = summary_table("sky130", &["device", "W/L (um)", "vth_sl(0.4)", "vth_beta"]);
    let (offset_header, offset_rows) = summary_table("sky130", &["device", "W/L (um)", &low_offset_column(), &high_offset_column(vdd)]);
    let row = |header: &[String], rows: &[Vec<String>], size: &Size| -> Vec<String> {
        let found =
            rows.iter().find(|row| row[column(header, "device")] == size.device && row[column(header, "W/L (um)")] == size_key(size));
        found.unwrap_or_else(|| panic!("the mismatch summary has no row for {}", size.label())).clone()
    };
    let mut misses = Vec::new();
    for slope in lvt_kit {
        let sigmas = row(&sigma_header, &sigma_rows, &slope.size);
        let sigma_ratio = number(&sigmas[column(&sigma_header, "vth_beta")]) / number(&sigmas[column(&sigma_header, "vth_sl(0.4)")]);
        let slope_ratio = slope.get(false, Definition::BetaMax) / slope.get(false, SLOPE);

        let offsets = row(&offset_header, &offset_rows, &slope.size);
        let low_sigma = number(&offsets[column(&offset_header, &low_offset_column()) + 1]);
        let high_sigma = number(&offsets[column(&offset_header, &high_offset_column(vdd)) + 1]);
        let offset_ratio = low_sigma / high_sigma;
        let response_ratio = (slope.get(true, SLOPE) - slope.get(true, Definition::GmMax))
            / (slope.get(false, SLOPE) - slope.get(false, Definition::BetaMax));
        println!(
            "{LVT} W/L {} um: Vth_beta / Vth_sl {slope_ratio:.4} from the slopes, {sigma_ratio:.4} from the 200-die sigmas ({:+.2}%); \
             offset sigma low over high Vd {response_ratio:.4} from the slopes, {offset_ratio:.4} from the 200-die run ({:+.2}%)",
            size_key(&slope.size),
            100.0 * (slope_ratio / sigma_ratio - 1.0),
            100.0 * (response_ratio / offset_ratio - 1.0),
        );
        for (what, ours, theirs) in [("Vth_beta / Vth_sl", slope_ratio, sigma_ratio), ("offset sigmas", response_ratio, offset_ratio)] {
            if (ours / theirs - 1.0).abs() > RATIO_AGREEMENT {
                misses.push(format!("{} {what} {ours:.4} against {theirs:.4}", size_key(&slope.size)));
            }
        }
    }

    println!("{}", cost_line("device causes sky130, kit cards", &kit_runner));
    println!("{}", cost_line("device causes sky130, ua at zero", &zero_runner));

    // The card's own vth moves exactly with delvto on both cards, with and without ua.
    for slope in kit_slopes.iter().chain(&zero_slopes) {
        assert!((slope.card.abs() - 1.0).abs() < 1e-3, "{}: |vth| moves {} per mV of delvto", slope.size.label(), slope.card);
    }

    // The spread ratios of the 200-die run are those of the responses to delvto.
    assert!(misses.is_empty(), "slope ratios outside {:.0}% of the 200-die run: {}", 100.0 * RATIO_AGREEMENT, misses.join(", "));

    // Vth_sl follows the shift on every card. Vth_gmmax and Vth_beta of the lvt card do not, and
    // with ua at zero they follow it like those of pfet_01v8, with offsets among the other flavours.
    let within = |value: f64| (FOLLOWS.0..=FOLLOWS.1).contains(&value);
    let [low_band, high_band] = offset_band();
    println!("offsets of every other flavour in the mismatch summary: {low_band:.4?} V at low Vd, {high_band:.4?} V at high Vd");
    for slope in kit_slopes.iter().chain(&zero_slopes) {
        assert!(within(slope.get(true, SLOPE)) && within(slope.get(false, SLOPE)), "{}: Vth_sl does not follow", slope.size.label());
    }
    for slope in pfet_kit.iter().chain(&zero_slopes) {
        for definition in [Definition::GmMax, Definition::BetaMax] {
            let low = definition == Definition::GmMax;
            assert!(within(slope.get(low, definition)), "{}: {definition} moves {}", slope.size.label(), slope.get(low, definition));
        }
    }
    for slope in &zero_slopes {
        let offsets = (slope.low_offset(), slope.high_offset());
        assert!(
            (low_band.0..=low_band.1).contains(&offsets.0) && (high_band.0..=high_band.1).contains(&offsets.1),
            "{}: offsets {offsets:?} V outside the other flavours",
            slope.size.label()
        );
    }
    for slope in lvt_kit {
        for definition in [Definition::GmMax, Definition::BetaMax] {
            let low = definition == Definition::GmMax;
            let moved = slope.get(low, definition);
            assert!(moved < FOLLOWS.0, "{}: {definition} moves {moved:.3} per mV, so it follows the shift", slope.size.label());
        }
        assert!(slope.low_offset() < low_band.0 && slope.high_offset() < high_band.0, "{}: offsets inside the band", slope.size.label());
    }
}

// SG13G2 MULTI-FINGER NMOS

const NMOS: &str = "sg13_lv_nmos";
const LENGTH_STEPS: [f64; 2] = [1e-9, 2e-9]; // m, both ways
const CONSISTENCY: f64 = 0.05; // predicted against measured sigma, as step 4 bounds it

/// One draw of the kit's mismatch on an instance: the parameter that ngspice sets and its sigma
/// at a size.
struct Draw {
    param: &'static str,
    sigma: f64,
    unit: (&'static str, f64), // name and scale of the printed sigma
}

/// The four draws of the kit's NMOS at a size, as the kit loader reads and checks them against
/// every card line of the mismatch subcircuit. The sigma of delvto and factuo scales with
/// 1/sqrt(m l w), l and w in m, and those of w and l are fixed offsets.
fn nmos_draws(draws: &KitDraws, size: &Size) -> Vec<Draw> {
    let found = draws.of(NMOS, size.w, size.l, size.fingers).unwrap();
    let params: Vec<&str> = found.iter().map(|draw| draw.param.as_str()).collect();
    assert_eq!(params, ["delvto", "factuo", "w", "l"], "{NMOS} draws");
    found
        .into_iter()
        .map(|draw| {
            let (param, unit) = match draw.param.as_str() {
                "delvto" => ("delvto", ("mV", 1e3)),
                "factuo" => ("factuo", ("%", 1e2)),
                "w" => ("w", ("nm", 1e9)),
                "l" => ("l", ("nm", 1e9)),
                other => panic!("{NMOS} draws {other}"),
            };
            Draw { param, sigma: draw.sigma, unit }
        })
        .collect()
}

/// Shifts of one size: l by each length step both ways, then the other draws by one sigma both
/// ways, in the order of `nmos_draws`.
fn nmos_settings(base: usize, own: &[f64], draws: &[Draw]) -> Vec<Setting> {
    let mut settings = Vec::new();
    let own_of = |param: &str| own[["l", "w", "delvto", "factuo"].iter().position(|p| *p == param).unwrap()];
    for step in LENGTH_STEPS {
        settings.push(Setting { device: base + settings.len(), param: "l", value: own_of("l") - step });
        settings.push(Setting { device: base + settings.len(), param: "l", value: own_of("l") + step });
    }
    for draw in draws.iter().filter(|draw| draw.param != "l") {
        settings.push(Setting { device: base + settings.len(), param: draw.param, value: own_of(draw.param) - draw.sigma });
        settings.push(Setting { device: base + settings.len(), param: draw.param, value: own_of(draw.param) + draw.sigma });
    }
    settings
}

struct Parts {
    size: Size,
    length: [[f64; 2]; 2],                // Vth_sl per m of L, [low, high Vd] x [least, greatest step]
    parts: Vec<(&'static str, f64, f64)>, // draw, dVth_sl/dp at high Vd, sigma part at high Vd in V
    nominal: f64,                         // Vth_sl at high Vd, V
}

fn draw<'a>(draws: &'a [Draw], param: &str) -> &'a Draw {
    draws.iter().find(|draw| draw.param == param).unwrap()
}

impl Parts {
    fn part(&self, param: &str) -> f64 {
        self.parts.iter().find(|(found, _, _)| *found == param).map(|(_, _, part)| *part).unwrap()
    }

    fn predicted(&self, without: Option<&str>) -> f64 {
        self.parts.iter().filter(|(param, _, _)| Some(*param) != without).map(|(_, _, part)| part * part).sum::<f64>().sqrt()
    }
}

// The cell-size sigma of sg13g2 shows sigma x sqrt(LW) of Vth_sl rising with the finger count,
// to 4.8 mV um at nf 8 against 3.9 on the grid. The kit draws one L offset of fixed sigma per
// instance, so its part of the sigma does not shrink with area, and the sum in quadrature of
// every draw's part must give the measured sigma at every cell size.
#[test]
fn multi_finger_nmos_sigma_holds_the_length_offset() {
    let kit = Kit::load("sg13g2").unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let models = deck::model_block(&kit, &corner, Load::Nominal).unwrap();
    let kit_draws = KitDraws::load(&kit, &corner).unwrap();

    // SIZES
    let plan = size_plan(&kit).unwrap();
    let mut sizes: Vec<Size> =
        plan.iter().filter(|size| size.kind == Kind::Cell && size.device == NMOS).map(|size| Size { copies: 1, ..size.clone() }).collect();
    let buffer = sizes.iter().position(|size| size.fingers == 8).expect("no nf 8 NMOS among the cell sizes");
    assert!(sizes[buffer].cells.contains(&"sg13g2_buf_8".to_string()), "{}", sizes[buffer].label());
    let grid = plan.iter().find(|size| size.kind == Kind::Grid && size.device == NMOS && size.w == 2.0 && size.l == 1.0).unwrap();
    sizes.push(grid.clone());
    let draws: Vec<Vec<Draw>> = sizes.iter().map(|size| nmos_draws(&kit_draws, size)).collect();

    // NOMINAL AND SHIFTED DIES
    let scratch = Scratch::new("device-causes-sg13g2").unwrap();
    let runner = Runner::new(scratch.path(), 2).unwrap();
    let own_params = ["l", "w", "delvto", "factuo"];
    let reads: Vec<(usize, &str)> = (0..sizes.len()).flat_map(|k| own_params.map(|param| (k, param))).collect();
    let nominal = probe(&kit, &corner, &models, &sizes, "causes-sg13g2-nominal", &[], &reads, &runner);

    let copies = (2 * LENGTH_STEPS.len() + 2 * (own_params.len() - 1)) as u32;
    let mut shifted_plan: Vec<Size> = sizes.iter().map(|size| Size { copies, ..size.clone() }).collect();
    // the buffer size with L edited in the netlist, against the same shift made with alter
    let edited = LENGTH_STEPS[1] * 1e6;
    for l in [sizes[buffer].l - edited, sizes[buffer].l + edited] {
        shifted_plan.push(Size { l, ..sizes[buffer].clone() });
    }
    let mut settings = Vec::new();
    for (k, (own, size_draws)) in nominal.values.chunks(own_params.len()).zip(&draws).enumerate() {
        settings.extend(nmos_settings(k * copies as usize, own, size_draws));
    }
    let shifted_reads: Vec<(usize, &str)> = settings.iter().map(|s| (s.device, s.param)).collect();
    let shifted = probe(&kit, &corner, &models, &shifted_plan, "causes-sg13g2-shifted", &settings, &shifted_reads, &runner);

    // SLOPES AND PARTS
    let vth = |device: usize, low: bool| Thresholds::of(&shifted.die, &shifted_plan, device).get(low, SLOPE);
    let mut all = Vec::new();
    for (k, size) in sizes.iter().enumerate() {
        let base = k * copies as usize;
        let mut length = [[0.0; 2]; 2];
        for (vd, low) in [true, false].into_iter().enumerate() {
            for (step, shift) in LENGTH_STEPS.iter().enumerate() {
                length[vd][step] = (vth(base + 2 * step + 1, low) - vth(base + 2 * step, low)) / (2.0 * shift);
            }
        }
        let mut parts = vec![("l", length[1][1], length[1][1].abs() * draw(&draws[k], "l").sigma)];
        for (j, draw) in draws[k].iter().filter(|draw| draw.param != "l").enumerate() {
            let at = base + 2 * LENGTH_STEPS.len() + 2 * j;
            let slope = (vth(at + 1, false) - vth(at, false)) / (2.0 * draw.sigma);
            parts.push((draw.param, slope, slope.abs() * draw.sigma));
        }
        let nominal_vth = Thresholds::of(&nominal.die, &sizes, k).get(false, SLOPE);
        all.push(Parts { size: size.clone(), length, parts, nominal: nominal_vth });
    }

    // MEASURED SIGMA
    let report = project_root().join("reports/cell-sigma-sg13g2.csv");
    let measured = parse_cell_sigma(&std::fs::read_to_string(&report).unwrap()).unwrap().cells;
    let mut misses = Vec::new();
    let mut shortfall = None;
    for (k, parts) in all.iter().enumerate() {
        let size = &parts.size;
        let mm_per_nm = |value: f64| value * 1e3 * 1e-9;
        println!(
            "{} (Vth_sl at high Vd {:.4} V): Vth_sl per nm of L {:+.3} mV at low Vd and {:+.3} mV at high Vd over +-2 nm, \
             {:+.3} and {:+.3} over +-1 nm",
            size.label(),
            parts.nominal,
            mm_per_nm(parts.length[0][1]),
            mm_per_nm(parts.length[1][1]),
            mm_per_nm(parts.length[0][0]),
            mm_per_nm(parts.length[1][0]),
        );
        let shown: Vec<String> = parts
            .parts
            .iter()
            .map(|(param, slope, part)| {
                let draw = draw(&draws[k], param);
                format!(
                    "{param} sigma {:.4} {} x dVth_sl/d{param} {:+.4e} = {:.3} mV",
                    draw.sigma * draw.unit.1,
                    draw.unit.0,
                    slope,
                    1e3 * part
                )
            })
            .collect();
        println!("  parts at high Vd: {}", shown.join(", "));
        let predicted = parts.predicted(None);
        let root = size.root_area();
        let line = format!(
            "  in quadrature {:.3} mV ({:.3} mV um), without the L part {:.3} mV ({:.3} mV um)",
            1e3 * predicted,
            1e3 * predicted * root,
            1e3 * parts.predicted(Some("l")),
            1e3 * parts.predicted(Some("l")) * root
        );
        let Some(cell) =
            measured.iter().find(|cell| cell.device == size.device && cell.w == size.w && cell.l == size.l && cell.fingers == size.fingers)
        else {
            println!("{line}; the grid size has no row in the cell-size sigma file");
            continue;
        };
        let error = cell.vth_sl / (2.0 * (cell.samples as f64 - 1.0)).sqrt();
        println!(
            "{line}; measured {:.3} +- {:.3} mV ({:.3} mV um) over {} samples of the 200-die run, {:+.1}% and {:+.1}%",
            1e3 * cell.vth_sl,
            1e3 * error,
            1e3 * cell.vth_sl * root,
            cell.samples,
            100.0 * (predicted / cell.vth_sl - 1.0),
            100.0 * (parts.predicted(Some("l")) / cell.vth_sl - 1.0)
        );
        if (predicted / cell.vth_sl - 1.0).abs() > CONSISTENCY {
            misses.push(format!("{} {:+.1}%", size.label(), 100.0 * (predicted / cell.vth_sl - 1.0)));
        }
        if k == buffer {
            shortfall = Some((cell.vth_sl - parts.predicted(Some("l")), error));
        }
    }

    let edited_slope = |low: bool| {
        let at = sizes.len() * copies as usize;
        (vth(at + 1, low) - vth(at, low)) / (2.0 * LENGTH_STEPS[1])
    };
    let buffer_length = all[buffer].length;
    println!(
        "{}: L edited in the netlist moves Vth_sl {:+.3} and {:+.3} mV per nm at low and high Vd, alter {:+.3} and {:+.3}",
        sizes[buffer].label(),
        edited_slope(true) * 1e-6,
        edited_slope(false) * 1e-6,
        buffer_length[0][1] * 1e-6,
        buffer_length[1][1] * 1e-6
    );
    println!("{}", cost_line("device causes sg13g2", &runner));

    // ASSERTS
    // Alter and an edited netlist must set the same L, or the shifts would not be the draw's.
    for (vd, low) in [true, false].into_iter().enumerate() {
        let ratio = edited_slope(low) / buffer_length[vd][1];
        assert!((ratio - 1.0).abs() < 0.01, "L edited in the netlist and by alter differ by {:+.2}%", 100.0 * (ratio - 1.0));
    }

    // The fingers of one instance share its single L draw and move with it as one finger does,
    // so the L part of the sigma is the same at every finger count.
    let single = all[0].length[1][1];
    for parts in &all[..all.len() - 1] {
        let ratio = parts.length[1][1] / single;
        assert!(
            (ratio - 1.0).abs() < 0.01,
            "{}: Vth_sl per nm of L differs from nf 1 by {:+.2}%",
            parts.size.label(),
            100.0 * (ratio - 1.0)
        );
    }

    // Every cell size holds the sum in quadrature within the step 4 bound, and the nf 8 size
    // falls short of it by more than three standard errors without the L part.
    assert!(misses.is_empty(), "predicted sigma outside {:.0}% of the 200-die run: {}", 100.0 * CONSISTENCY, misses.join(", "));
    let (short, error) = shortfall.expect("the cell-size sigma file has no row for the nf 8 size");
    assert!(short > 3.0 * error, "{}: without the L part the sigma falls short by only {:.3} mV", sizes[buffer].label(), 1e3 * short);

    // On the long grid size the L part adds less than 0.5% to the sum, a tenth of the delvto part.
    let grid_parts = all.last().unwrap();
    let (length_part, delvto_part) = (grid_parts.part("l"), grid_parts.part("delvto"));
    assert!(length_part < 0.1 * delvto_part, "{}: L part {length_part:e} V against delvto {delvto_part:e} V", grid.label());
}
