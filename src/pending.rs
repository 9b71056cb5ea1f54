use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;

/// One open item: a key such as NAME:CHECK:ITEM and its written reason.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

impl Row {
    pub fn name(&self) -> &str {
        self.key.split(':').next().unwrap_or("")
    }

    /// The check, in lower case.
    pub fn check(&self) -> String {
        self.key.split(':').nth(1).unwrap_or("").to_ascii_lowercase()
    }

    pub fn item(&self) -> Option<&str> {
        self.key.splitn(3, ':').nth(2)
    }
}

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let Some((key, reason)) = trimmed.split_once(char::is_whitespace) else {
            bail!("pending line {} has a key and no reason: {trimmed}", number + 1);
        };
        let parts: Vec<&str> = key.split(':').collect();
        if parts.len() < 2 || parts.iter().any(|p| p.is_empty()) {
            bail!("pending line {} has no NAME:CHECK key: {trimmed}", number + 1);
        }
        let reason = reason.trim();
        if reason.is_empty() {
            bail!("pending line {} has a key and no reason: {trimmed}", number + 1);
        }
        rows.push(Row { line: number + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

// SIGNOFF CHECKS

/// Checks of a models configuration of signoff.
const SIGNOFF_CHECKS: [&str; 9] = ["lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults"];

/// Signoff checks whose miss is a missed figure, which can never stand open.
const SIGNOFF_ACCURACY: [&str; 2] = ["arcs", "reference"];

// OWN CHECKS

pub const PROJECT: &str = "ceslope";

/// The specification's own checks and parts, and what in the code shows that each is built.
#[derive(Debug, Clone, Copy)]
enum Part {
    Command(&'static str), // a subcommand of ceslope
    Gate(&'static str),    // an accuracy gate: a subcommand whose miss can never stand open
    Method,                // items are the Liberty methods that write sigma tables
    Fault,                 // items are the planted faults, built as a [[fault]] of a configuration
    Corner,                // items are the corners, built as a corner of the kit
    Device(&'static str),  // a device of a kit
    Kit(&'static str),     // a kit configuration
    Budget,                // a cost over the CI budget, which stands with its figures
}

const OWN: [(&str, Part); 16] = [
    ("step1", Part::Command("devices")),
    ("step2", Part::Command("extract")),
    ("step3", Part::Command("statistics")),
    ("histograms", Part::Command("check-heldout")), // held-out error histograms, from the held-out check's CSV
    ("lvf", Part::Method),
    ("heldout", Part::Gate("check-heldout")),
    ("paths", Part::Gate("check-paths")),
    ("path-sigma", Part::Command("check-path-sigma")), // OpenSTA POCV and first-order path sigma, and the single-stage POCV path
    ("yosys", Part::Command("check-yosys")),
    ("fault", Part::Fault),
    ("corner", Part::Corner),
    ("hv", Part::Device("sg13_hv_nmos")),
    ("pelgrom", Part::Command("pelgrom")),
    ("pocv", Part::Command("pocv")),
    ("asap7", Part::Kit("asap7")),
    ("ci-budget", Part::Budget),
];

const METHODS: [&str; 2] = ["sensitivity", "direct-mc"];
const FAULTS: [&str; 5] = ["natural-log", "variance", "swapped-sigma", "pooled-minimum", "doubled-length"];
const CORNERS: [(&str, &str, &str); 4] =
    [("sky130-slow", "sky130", "ss"), ("sky130-fast", "sky130", "ff"), ("sg13g2-slow", "sg13g2", "ss"), ("sg13g2-fast", "sg13g2", "ff")];

/// What the code and configurations hold, which decides whether a part is built.
#[derive(Debug, Clone, Default)]
pub struct Code {
    pub configurations: Vec<String>,    // signoff configuration names
    pub commands: Vec<String>,          // subcommands of ceslope
    pub sigma_methods: Vec<String>,     // Liberty methods that write sigma tables
    pub faults: Vec<String>,            // planted faults of the configurations, as key items
    pub corners: Vec<(String, String)>, // kit and process of every corner
    pub devices: Vec<String>,
    pub kits: Vec<String>,
}

impl Code {
    /// Reads the signoff configurations and kits under a project root.
    pub fn gather(root: &Path, commands: Vec<String>, sigma_methods: Vec<String>) -> Result<Code> {
        let mut code = Code { commands, sigma_methods, ..Default::default() };
        let folder = root.join("signoff");
        let mut entries: Vec<_> = std::fs::read_dir(&folder)
            .and_then(|listing| listing.collect::<Result<_, _>>())
            .with_context(|| format!("reading {}", folder.display()))?;
        entries.sort_by_key(|entry| entry.file_name());
        for entry in entries {
            let name = entry.file_name().to_string_lossy().into_owned();
            let Some(stem) = name.strip_suffix(".toml").filter(|stem| !stem.ends_with(".limits")) else { continue };
            let text = std::fs::read_to_string(entry.path()).with_context(|| format!("reading {}", entry.path().display()))?;
            let value: toml::Table = toml::from_str(&text).with_context(|| format!("parsing {}", entry.path().display()))?;
            code.configurations.push(value.get("name").and_then(|n| n.as_str()).unwrap_or(stem).to_string());
            for fault in value.get("fault").and_then(|f| f.as_array()).into_iter().flatten() {
                let named = fault.get("name").and_then(|n| n.as_str()).map(str::to_string);
                let patched = fault
                    .get("patch")
                    .and_then(|p| p.as_str())
                    .and_then(|p| Path::new(p).file_stem())
                    .map(|s| s.to_string_lossy().into_owned());
                if let Some(item) = named.or(patched) {
                    code.faults.push(item.replace('_', "-"));
                }
            }
        }
        for kit in crate::kit::known_kits() {
            let loaded = crate::kit::Kit::load(&kit)?;
            code.corners.extend(loaded.corners.iter().map(|c| (kit.clone(), c.process.clone())));
            code.devices.extend(loaded.devices.iter().map(|d| d.name.clone()));
            code.kits.push(kit);
        }
        Ok(code)
    }

    fn built(&self, part: Part, item: Option<&str>) -> bool {
        let has = |list: &[String], value: &str| list.iter().any(|v| v == value);
        match part {
            Part::Command(command) | Part::Gate(command) => has(&self.commands, command),
            Part::Method => item.is_some_and(|item| has(&self.sigma_methods, item)),
            Part::Fault => item.is_some_and(|item| has(&self.faults, item)),
            Part::Corner => CORNERS
                .iter()
                .find(|(name, _, _)| Some(*name) == item)
                .is_some_and(|(_, kit, process)| self.corners.iter().any(|(k, p)| k == kit && p == process)),
            Part::Device(device) => has(&self.devices, device),
            Part::Kit(kit) => has(&self.kits, kit),
            Part::Budget => true,
        }
    }
}

fn items(part: Part) -> Option<Vec<&'static str>> {
    match part {
        Part::Method => Some(METHODS.to_vec()),
        Part::Fault => Some(FAULTS.to_vec()),
        Part::Corner => Some(CORNERS.iter().map(|(name, _, _)| *name).collect()),
        _ => None,
    }
}

// JUDGEMENT

/// What the list says once each row is held against the code.
#[derive(Debug, Default)]
pub struct Verdict {
    pub refused: Vec<String>,  // rows that cannot stand as written
    pub accuracy: Vec<String>, // missed accuracy figures
    pub missing: Vec<String>,  // parts the code lacks that have no row
}

impl Verdict {
    pub fn passes(&self) -> bool {
        self.refused.is_empty() && self.accuracy.is_empty() && self.missing.is_empty()
    }
}

const NOT_BUILT: &str = "not built yet: ";

// PLAN TEXT

/// Units of a measured figure besides the percent sign, case aside. Prefixed units of time,
/// capacitance and voltage, the Pelgrom coefficient written without a space, and the full
/// names. Micro is written as u, as the micro sign or as the Greek mu.
const UNITS: [&str; 22] = [
    "s", "ms", "us", "\u{b5}s", "\u{3bc}s", "ns", "ps", "fs", "f", "uf", "\u{b5}f", "\u{3bc}f", "nf", "pf", "ff", "v", "mv", "uv",
    "\u{b5}v", "\u{3bc}v", "mvum", "vum",
];
const PREFIXES: [&str; 6] = ["", "milli", "micro", "nano", "pico", "femto"];
const NAMES: [&str; 6] = ["second", "seconds", "volt", "volts", "farad", "farads"];

/// Second factors that may follow a unit: a length (mV um, mV\u{b7}um) or a decade (mV/decade).
const PER_LENGTH: [&str; 3] = ["um", "\u{b5}m", "\u{3bc}m"];
const PER_DECADE: [&str; 2] = ["decade", "dec"];

/// Forms of "miss", case aside.
const MISS: [&str; 4] = ["miss", "misses", "missed", "missing"];

/// Words of a text with their byte ranges: runs of letters, digits and '_', and a '.' that a
/// digit follows (0.5, .5, v1.5).
fn words(text: &str) -> Vec<(usize, usize)> {
    let chars: Vec<(usize, char)> = text.char_indices().collect();
    let in_word = |index: usize| {
        let (_, c) = chars[index];
        c.is_alphanumeric() || c == '_' || (c == '.' && chars.get(index + 1).is_some_and(|(_, next)| next.is_ascii_digit()))
    };
    let mut words = Vec::new();
    let mut start = None;
    for index in 0..=chars.len() {
        let at = chars.get(index).map_or(text.len(), |(at, _)| *at);
        match (start, index < chars.len() && in_word(index)) {
            (None, true) => start = Some(at),
            (Some(from), false) => {
                words.push((from, at));
                start = None;
            }
            _ => {}
        }
    }
    words
}

/// Length of the number that a word starts with (12, 0.5, .5), or 0.
fn number_length(word: &str) -> usize {
    let bytes = word.as_bytes();
    let digits = |from: usize| bytes[from..].iter().take_while(|b| b.is_ascii_digit()).count();
    let whole = digits(0);
    if bytes.get(whole) == Some(&b'.') {
        let fraction = digits(whole + 1);
        if fraction > 0 {
            return whole + 1 + fraction;
        }
    }
    whole
}

fn is_unit(word: &str) -> bool {
    let lower = word.to_lowercase();
    UNITS.contains(&lower.as_str())
        || lower == "percent"
        || PREFIXES.iter().any(|prefix| lower.strip_prefix(prefix).is_some_and(|name| NAMES.contains(&name)))
}

/// End of a figure whose unit ends at `end`, past a second factor that follows it, as in
/// "3.9 mV um" or "85 mV/decade".
fn unit_end(text: &str, end: usize) -> usize {
    let whole = |rest: &str, word: &str| {
        rest.get(..word.len()).is_some_and(|head| head.eq_ignore_ascii_case(word))
            && !rest[word.len()..].starts_with(|c: char| c.is_alphanumeric() || c == '_')
    };
    let after = &text[end..];
    let joined = after.trim_start_matches([' ', '\t', '\u{b7}', '*']);
    if let Some(word) = PER_LENGTH.iter().find(|word| whole(joined, word)) {
        return text.len() - joined.len() + word.len();
    }
    if let Some(rest) = after.strip_prefix('/')
        && let Some(word) = PER_DECADE.iter().find(|word| whole(rest, word))
    {
        return end + 1 + word.len();
    }
    end
}

/// The first measured figure of a text: a word that is a number followed by a unit, with or
/// without a space. Digits inside a word (sg13g2, 1v95) and a unit that runs on into a longer
/// word (2 pseudo) are not figures.
fn measured_figure(text: &str) -> Option<&str> {
    let words = words(text);
    for (index, &(start, end)) in words.iter().enumerate() {
        let word = &text[start..end];
        let length = number_length(word);
        if length == 0 {
            continue;
        }
        if length < word.len() {
            if is_unit(&word[length..]) {
                return Some(&text[start..unit_end(text, end)]);
            }
            continue;
        }
        let after = &text[end..];
        let gap = after.len() - after.trim_start().len();
        if after[gap..].starts_with('%') {
            return Some(&text[start..unit_end(text, end + gap + 1)]);
        }
        if let Some(&(next, next_end)) = words.get(index + 1)
            && next == end + gap
            && is_unit(&text[next..next_end])
        {
            return Some(&text[start..unit_end(text, next_end)]);
        }
    }
    None
}

/// The first form of "miss" in a text, as a whole word.
fn miss_word(text: &str) -> Option<&str> {
    words(text).into_iter().map(|(start, end)| &text[start..end]).find(|word| MISS.iter().any(|miss| word.eq_ignore_ascii_case(miss)))
}

/// Holds every row against the closed set of checks and what the code has. A key may stand
/// once, case aside, because a run matches its rows case aside. A part that the code lacks
/// must have a row that reads "not built yet: PLAN", and the plan may hold no measured figure
/// and no form of "miss". A built part's row may not say that it is unbuilt, and a built
/// accuracy gate can never stand open.
pub fn judge(rows: &[Row], code: &Code) -> Verdict {
    let mut verdict = Verdict::default();
    for (index, row) in rows.iter().enumerate() {
        let check = row.check();
        let at = format!("line {} {}", row.line, row.key);
        if let Some(first) = rows[..index].iter().find(|other| other.key.eq_ignore_ascii_case(&row.key)) {
            verdict.refused.push(format!("{at}: the key of line {} ({}) again, case aside", first.line, first.key));
            continue;
        }
        if code.configurations.iter().any(|name| name == row.name()) {
            if !SIGNOFF_CHECKS.contains(&check.as_str()) {
                verdict.refused.push(format!("{at}: {check} is not a signoff check ({})", SIGNOFF_CHECKS.join(", ")));
            } else if SIGNOFF_ACCURACY.contains(&check.as_str()) {
                verdict.accuracy.push(format!("{at}: a missed {check} figure is never an open item"));
            }
            continue;
        }
        if row.name() != PROJECT {
            verdict.refused.push(format!(
                "{at}: {} is neither {PROJECT} nor a signoff configuration ({})",
                row.name(),
                code.configurations.join(", ")
            ));
            continue;
        }
        let Some((_, part)) = OWN.iter().find(|(name, _)| *name == check) else {
            let known: Vec<&str> = OWN.iter().map(|(name, _)| *name).collect();
            verdict.refused.push(format!("{at}: {check} is not a check of {PROJECT} ({})", known.join(", ")));
            continue;
        };
        // a method's item may name one arc that its file leaves out, as METHOD/CELL/CORNER/ARC
        let item = row.item().map(str::to_ascii_lowercase);
        let (item, arc) = match (part, item) {
            (Part::Method, Some(item)) => match item.split_once('/') {
                Some((method, arc)) => (Some(method.to_string()), Some(arc.to_string())),
                None => (Some(item), None),
            },
            (_, item) => (item, None),
        };
        if let Some(known) = items(*part)
            && !item.as_deref().is_some_and(|item| known.contains(&item))
        {
            verdict.refused.push(format!("{at}: {check} needs one of the items {}", known.join(", ")));
            continue;
        }
        let built = code.built(*part, item.as_deref());
        if arc.is_some() && !built {
            verdict.refused.push(format!("{at}: the code has no {check} of that method yet, so no arc of it can be left out"));
            continue;
        }
        let says_unbuilt = row.reason.to_ascii_lowercase().starts_with(NOT_BUILT.trim_end_matches([':', ' ']));
        let plan = row.reason.strip_prefix(NOT_BUILT);
        if !built && plan.is_none() {
            verdict.refused.push(format!("{at}: the code has no {check} yet, so the reason must read '{NOT_BUILT}PLAN' and nothing else"));
        } else if !built && let Some(figure) = plan.and_then(measured_figure) {
            verdict.refused.push(format!("{at}: the plan of an unbuilt part holds the measured figure '{figure}'"));
        } else if !built && let Some(word) = plan.and_then(miss_word) {
            verdict.refused.push(format!("{at}: the plan of an unbuilt part says '{word}', and a miss is never a plan"));
        } else if built && says_unbuilt {
            verdict.refused.push(format!("{at}: the code has {check} built, so the row is stale"));
        } else if built && matches!(part, Part::Gate(_)) {
            verdict.accuracy.push(format!("{at}: {check} is a built accuracy gate, whose miss is never an open item"));
        }
    }

    // every part the code lacks has a row
    for (check, part) in OWN {
        let wanted: Vec<Option<&str>> = match items(part) {
            Some(list) => list.into_iter().map(Some).collect(),
            None => vec![None],
        };
        for item in wanted {
            if code.built(part, item) {
                continue;
            }
            let listed = rows.iter().any(|row| {
                row.name() == PROJECT
                    && row.check() == check
                    && (item.is_none() || row.item().map(str::to_ascii_lowercase).as_deref() == item)
            });
            if !listed {
                let key = match item {
                    Some(item) => format!("{PROJECT}:{check}:{item}"),
                    None => format!("{PROJECT}:{check}"),
                };
                verdict.missing.push(format!("{key} is not built and has no row"));
            }
        }
    }
    verdict
}

/// Reads and judges a pending list; an unreadable file is an error, never an empty list.
pub fn judge_file(path: &Path, code: &Code) -> Result<(Vec<Row>, Verdict)> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let rows = parse(&text).map_err(|e| anyhow!("{}: {e:#}", path.display()))?;
    let verdict = judge(&rows, code);
    Ok((rows, verdict))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn code() -> Code {
        Code {
            configurations: vec!["sky130hd".into(), "sg13g2".into()],
            commands: vec!["cells".into(), "pending".into()],
            corners: vec![("sky130".into(), "tt".into()), ("sg13g2".into(), "tt".into())],
            devices: vec!["sg13_lv_nmos".into()],
            kits: vec!["sky130".into(), "sg13g2".into()],
            ..Default::default()
        }
    }

    /// One row for each part that the test code lacks.
    fn complete() -> String {
        let mut text = String::new();
        for (check, part) in OWN {
            match items(part) {
                _ if matches!(part, Part::Budget) => {}
                Some(list) => list.iter().for_each(|item| text.push_str(&format!("ceslope:{check}:{item}  not built yet: plan\n"))),
                None => text.push_str(&format!("ceslope:{check}  not built yet: plan\n")),
            }
        }
        text
    }

    /// The complete list with each extra row in place of the row of its key.
    fn verdict(extra: &str, code: &Code) -> Verdict {
        let added = parse(extra).unwrap();
        let kept: String = complete()
            .lines()
            .filter(|line| !added.iter().any(|row| line.split_whitespace().next().is_some_and(|key| key.eq_ignore_ascii_case(&row.key))))
            .map(|line| format!("{line}\n"))
            .collect();
        judge(&parse(&format!("{kept}{extra}")).unwrap(), code)
    }

    #[test]
    fn reads_rows() {
        let rows = parse("# open\n\nsky130hd:liberty:x/tt/present  left out\nceslope:paths   not built yet: path deck\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].check(), "liberty");
        assert_eq!(rows[1].item(), None);
        assert!(verdict("", &code()).passes());
        assert!(verdict("sky130hd:liberty:x/tt/present  left out, 7% at one point\n", &code()).passes());
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("ceslope:heldout\n").is_err());
        assert!(parse("ceslope  reason\n").is_err());
        assert!(parse(":arcs  reason\n").is_err());
    }

    #[test]
    fn signoff_accuracy_in_any_case() {
        for row in ["sky130hd:Arcs:a21oi/delay  5.6% over\n", "sg13g2:REFERENCE  median 27%\n"] {
            assert_eq!(verdict(row, &code()).accuracy.len(), 1, "{row}");
        }
        assert_eq!(verdict("sky130hd:timing  open\n", &code()).refused.len(), 1);
        assert_eq!(verdict("nokit:arcs  open\n", &code()).refused.len(), 1);
    }

    #[test]
    fn unknown_checks_and_items_are_refused() {
        for row in [
            "ceslope:path  six-stage path 13% off\n",
            "ceslope:held-out  missed: 12% at B1\n",
            "ceslope:fault:swapped  not built yet: x\n",
            "ceslope:corner  not built yet: x\n",
        ] {
            assert_eq!(verdict(row, &code()).refused.len(), 1, "{row}");
        }
    }

    #[test]
    fn unbuilt_rows_say_only_so() {
        let rows = [
            "ceslope:heldout  not built yet, and the built part misses 14% at B1\n",
            "ceslope:lvf:sensitivity  misses direct Monte Carlo by 14% at held-out points\n",
            "ceslope:step1  Not built yet: sweeps\n",
        ];
        for row in rows {
            assert_eq!(verdict(row, &code()).refused.len(), 1, "{row}");
        }
    }

    #[test]
    fn unbuilt_plans_hold_no_figure_and_no_miss() {
        let refused = [
            "ceslope:heldout  not built yet: and the built part misses 14% at B1\n",
            "ceslope:paths  not built yet: path deck, 13 % off\n",
            "ceslope:paths  not built yet: path deck, 0.5ps off\n",
            "ceslope:yosys  not built yet: 2.1 fF more load\n",
            "ceslope:step2:synthetic  not built yet: lands 3.9mV from the threshold\n",
            "ceslope:histograms  not built yet: the histograms missed\n",
        ];
        for row in refused {
            assert_eq!(verdict(row, &code()).refused.len(), 1, "{row}");
        }
        let plans = ["ceslope:paths  not built yet: at the specification's path bound, 400-sample path sigma, 6 stages\n"];
        for row in plans {
            assert!(verdict(row, &code()).passes(), "{row}");
        }
    }

    #[test]
    fn measured_figures_just_past_the_edge() {
        let figures = [
            ("misses 14% at B1", "14%"),
            ("off by 14 %", "14 %"),
            ("0.5 ps late", "0.5 ps"),
            ("0.5ps late", "0.5ps"),
            ("by .5 ps.", ".5 ps"),
            ("shift of -2 mV", "2 mV"),
            ("3.9 mv", "3.9 mv"),
            ("1 fF", "1 fF"),
            ("12FF", "12FF"),
            ("at 1e-3 ps", "3 ps"),
            ("pin cap\t4\tfF", "4\tfF"),
        ];
        for (text, figure) in figures {
            assert_eq!(measured_figure(text), Some(figure), "{text}");
        }
        let plain = [
            "200 dies",
            "at most 11 points",
            "4 mVth steps",
            "2 pseudo-random seeds",
            "3 fFmax",
            "sg13g2 ff corner",
            "ff_n40C_1v95 with its mismatch section",
            "log10 ps",
            "v1.5 ps",
            "400-sample path sigma",
            "14",
            "%",
            "ps",
            "",
        ];
        for text in plain {
            assert_eq!(measured_figure(text), None, "{text}");
        }
    }

    #[test]
    fn every_unit_just_past_the_edge() {
        let figures = [
            ("0.12 ns late", "0.12 ns"),
            ("0.12ns late", "0.12ns"),
            ("by 2 NS", "2 NS"),
            ("1.5 pF more", "1.5 pF"),
            ("1.5pf", "1.5pf"),
            ("at 1.8 V", "1.8 V"),
            ("at 1.8V and", "1.8V"),
            ("1.2 v", "1.2 v"),
            ("3.9 mV um from the kit", "3.9 mV um"),
            ("3.9 mV\u{b7}um", "3.9 mV\u{b7}um"),
            ("3.9 mV*um", "3.9 mV*um"),
            ("3.9mVum", "3.9mVum"),
            ("0.004 V um", "0.004 V um"),
            ("2 %um", "2 %um"),
            ("85 mV/decade", "85 mV/decade"),
            ("3.9 mV umbrella", "3.9 mV"),
            ("85 mV/decades", "85 mV"),
            ("0.4 V/dec.", "0.4 V/dec"),
            ("2 s", "2 s"),
            ("3 ms", "3 ms"),
            ("3 us", "3 us"),
            ("3 \u{b5}s", "3 \u{b5}s"),
            ("3 \u{3bc}s", "3 \u{3bc}s"),
            ("20 \u{3bc}V", "20 \u{3bc}V"),
            ("3.9 mV \u{3bc}m", "3.9 mV \u{3bc}m"),
            ("40 fs", "40 fs"),
            ("1 F", "1 F"),
            ("2 nF", "2 nF"),
            ("4 uF", "4 uF"),
            ("50 uV", "50 uV"),
            ("1.2 volts", "1.2 volts"),
            ("14 percent", "14 percent"),
            ("3 picoseconds", "3 picoseconds"),
            ("1 second", "1 second"),
            ("2 femtofarads", "2 femtofarads"),
            ("5 millivolts", "5 millivolts"),
        ];
        for (text, figure) in figures {
            assert_eq!(measured_figure(text), Some(figure), "{text}");
        }
        let plain = [
            "2 nsx",
            "2 nsamples",
            "3 pFmax",
            "4 Vth definitions",
            "2 Vd points",
            "1v95",
            "1p8V",
            "slow_1p08V_125C",
            "3.9 mVumx",
            "2 sums",
            "5 secondary",
            "2 volta",
            "2 ss corners",
            "2's",
            "V 1.8",
            "1.8_V",
        ];
        for text in plain {
            assert_eq!(measured_figure(text), None, "{text}");
        }
    }

    #[test]
    fn miss_in_any_form_as_a_whole_word() {
        for (text, word) in
            [("miss", "miss"), ("it Misses", "Misses"), ("missed.", "missed"), ("a near-miss", "miss"), ("MISSING rows", "MISSING")]
        {
            assert_eq!(miss_word(text), Some(word), "{text}");
        }
        for text in ["mismatch section", "dismissed", "mission", "misses_table", "mis-set", ""] {
            assert_eq!(miss_word(text), None, "{text}");
        }
    }

    #[test]
    fn built_gates_can_never_stand() {
        let mut built = code();
        built.commands.push("check-heldout".into());
        // a waived or differently worded row of a built gate still fails, and the held-out
        // check draws its histograms too
        let without =
            complete().replace("ceslope:heldout  not built yet: plan\n", "").replace("ceslope:histograms  not built yet: plan\n", "");
        let verdict = judge(&parse(&format!("{without}ceslope:heldout  waived for now\n")).unwrap(), &built);
        assert_eq!(verdict.accuracy.len(), 1);
        assert!(verdict.refused.is_empty());
        // a built part that still reads "not built yet" is stale
        let verdict = judge(&parse(&format!("{without}ceslope:heldout  not built yet: plan\n")).unwrap(), &built);
        assert_eq!(verdict.refused.len(), 1);
        // and a built gate needs no row
        assert!(judge(&parse(&without).unwrap(), &built).passes());
    }

    #[test]
    fn a_key_twice_is_refused_naming_both_lines() {
        let text = format!("{}ceslope:paths  not built yet: path deck\nceslope:PATHS  not built yet: path deck\n", complete());
        let rows = parse(&text).unwrap();
        let first = rows.iter().find(|row| row.key == "ceslope:paths").unwrap().line;
        let judged = judge(&rows, &code());
        assert_eq!(judged.refused.len(), 2, "{:?}", judged.refused);
        let count = rows.len();
        for line in [count - 1, count] {
            let message = judged.refused.iter().find(|m| m.starts_with(&format!("line {line} "))).unwrap();
            assert!(message.contains(&format!("line {first} ")), "{message}");
        }
        let signoff = "sky130hd:liberty:x/tt/present  left out\nsky130hd:liberty:x/tt/present  left out again\n";
        let twice = verdict(signoff, &code());
        assert_eq!(twice.refused.len(), 1, "{:?}", twice.refused);
        assert!(twice.refused[0].contains("sky130hd:liberty:x/tt/present: the key of line "), "{:?}", twice.refused);
        // other items of one check are other keys
        assert!(verdict("sky130hd:liberty:x/tt/present  left out\nsky130hd:liberty:y/tt/present  left out\n", &code()).passes());
    }

    #[test]
    fn an_arc_left_out_of_a_built_method_stands_with_its_figure() {
        let mut built = code();
        built.sigma_methods.push("sensitivity".into());
        let row = "ceslope:lvf:sensitivity/sg13g2_inv_1/typ_1p20V_25C/A-Y  left out: A-Y ocv_sigma_cell_rise misses an interval centre by 130% of the split bound\n";
        let text = complete().replace("ceslope:lvf:sensitivity  not built yet: plan\n", row);
        assert!(judge(&parse(&text).unwrap(), &built).passes(), "{:?}", judge(&parse(&text).unwrap(), &built));
        // the built method's own row is stale, an arc of an unbuilt method or of no method is refused
        let stale = format!("{text}ceslope:lvf:sensitivity  not built yet: plan\n");
        assert_eq!(judge(&parse(&stale).unwrap(), &built).refused.len(), 1);
        let unbuilt = format!("{text}ceslope:lvf:direct-mc/sg13g2_inv_1/typ_1p20V_25C/A-Y  left out\n");
        assert_eq!(judge(&parse(&unbuilt).unwrap(), &built).refused.len(), 1);
        let unknown = format!("{text}ceslope:lvf:montecarlo/sg13g2_inv_1/typ_1p20V_25C/A-Y  left out\n");
        assert_eq!(judge(&parse(&unknown).unwrap(), &built).refused.len(), 1);
    }

    #[test]
    fn a_budget_row_stands_with_its_figures_and_is_never_a_plan() {
        let row = "ceslope:ci-budget  the sensitivity stage took 412.3 CPU minutes, over the 80 of the CI budget\n";
        assert!(verdict(row, &code()).passes(), "{:?}", verdict(row, &code()));
        // no row is needed while the budget holds, and a plan is stale
        assert!(verdict("", &code()).passes());
        assert_eq!(verdict("ceslope:ci-budget  not built yet: plan\n", &code()).refused.len(), 1);
    }

    #[test]
    fn a_step3_key_with_its_drain_voltage_is_no_figure() {
        let mut built = code();
        built.commands.push("statistics".into());
        let row = "ceslope:step3:sky130/tt_025C_1v80/grid/nfet/2x0.5/nf1/1.8V/vth_sl(0.4)  11 of 200 curves failed (5.5%), over the 5% that step 3 allows\n";
        let text = complete().replace("ceslope:step3  not built yet: plan\n", row);
        assert!(judge(&parse(&text).unwrap(), &built).passes());
    }

    #[test]
    fn an_unreadable_configuration_is_named() {
        let scratch = crate::scratch::Scratch::new("pending-gather").unwrap();
        let folder = scratch.join("signoff/broken.toml");
        std::fs::create_dir_all(&folder).unwrap();
        let message = format!("{:#}", Code::gather(scratch.path(), vec![], vec![]).unwrap_err());
        assert!(message.contains(&folder.display().to_string()), "{message}");

        // a folder that cannot be listed
        let message = format!("{:#}", Code::gather(&scratch.join("none"), vec![], vec![]).unwrap_err());
        assert!(message.contains(&scratch.join("none/signoff").display().to_string()), "{message}");
    }

    #[test]
    fn every_unbuilt_part_needs_a_row() {
        let empty = judge(&[], &code());
        let parts = OWN.iter().filter(|(_, part)| !matches!(part, Part::Budget));
        assert_eq!(empty.missing.len(), parts.map(|(_, part)| items(*part).map_or(1, |list| list.len())).sum::<usize>());
        let text = complete().replace("ceslope:fault:doubled-length  not built yet: plan\n", "");
        let short = judge(&parse(&text).unwrap(), &code());
        assert_eq!(short.missing, ["ceslope:fault:doubled-length is not built and has no row"]);
        // a planted fault in a configuration builds its item
        let mut planted = code();
        planted.faults.push("doubled-length".into());
        assert!(judge(&parse(&text).unwrap(), &planted).passes());
        // a corner of the right process builds its item
        let mut slow = code();
        slow.corners.push(("sg13g2".into(), "ss".into()));
        let stale = verdict("", &slow);
        assert_eq!(stale.refused.len(), 1, "{stale:?}");
    }
}
