use crate::cell::netlist::spice_number;
use crate::kit::{Corner, Device, DrawEntry, DrawForm, Kit, Load};
use crate::spice::includes::{self, Resolver};
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::collections::{HashMap, HashSet};
use std::path::{Path, PathBuf};

const NESTING: usize = 64;
const RANDOM: [&str; 5] = ["agauss", "gauss", "aunif", "unif", "limit"]; // ngspice's random functions

/// One mismatch draw of an instance at one size.
#[derive(Debug, Clone, PartialEq)]
pub struct Draw {
    pub param: String,
    pub sigma: f64, // as alter writes it: V for delvto, 1 for factuo, m for w and l
}

/// The terms of the sigma of one draw at one size.
#[derive(Debug, Clone, PartialEq)]
pub struct Arithmetic {
    pub param: String,
    pub coefficient: f64,
    pub scale: f64,        // mismatch_factor x MC_MM_SWITCH, or 1
    pub area: Option<f64>, // the product under the square root, where the sigma falls with area
    pub geometry: f64,     // factors of a subcircuit parameter that the drawn parameter scales, or 1
}

impl Arithmetic {
    pub fn sigma(&self) -> f64 {
        self.coefficient * self.scale * self.geometry / self.area.map_or(1.0, f64::sqrt)
    }
}

/// The mismatch draws of every device of a kit, read from the mismatch section of a corner.
#[derive(Debug, Clone)]
pub struct KitDraws {
    kit: String,
    netlist_scale: f64,
    devices: Vec<(String, Vec<Resolved>)>,
}

/// A draw with the values that its sigma needs, as the section gives them.
#[derive(Debug, Clone, PartialEq)]
struct Resolved {
    param: String,
    form: DrawForm,
    coefficient: f64,
    scale: f64,
    factors: Vec<Factor>,
}

/// One geometry factor `(a*b/x+c)` of a scaled draw.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Factor {
    numerator: f64,
    divisor: Divisor,
    constant: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Divisor {
    Length,
    Width,
    Area,
}

impl Factor {
    fn at(&self, w: f64, l: f64) -> f64 {
        let divisor = match self.divisor {
            Divisor::Length => l,
            Divisor::Width => w,
            Divisor::Area => w * l,
        };
        self.numerator / divisor + self.constant
    }
}

impl KitDraws {
    /// Reads the files of the corner's mismatch section once and checks the draws of every
    /// device of the kit against its subcircuit there.
    pub fn load(kit: &Kit, corner: &Corner) -> Result<KitDraws> {
        let section = &corner.mismatch;
        let lines = kit.model_lines(corner, Load::Mismatch)?;
        let spiceinit = kit.spiceinit()?;
        let read = Resolver::new(includes::sourcepath(&spiceinit)?).digests(&lines, &spiceinit)?;
        let mut reader = Reader { known: read.iter().map(|(path, _)| real(path)).collect(), texts: HashMap::new() };
        let physical = reader.splice(lines.into_iter().map(|line| (line, "the deck".to_string())).collect(), None, 0)?;
        KitDraws::parse(kit, &physical).with_context(|| format!("mismatch section {} of kit {}", section.section, kit.name))
    }

    /// The draws of every device, from the physical lines of a section with their includes spliced in.
    fn parse(kit: &Kit, physical: &[(String, String)]) -> Result<KitDraws> {
        let section = Section::parse(&logical_lines(physical))?;
        let mut devices = Vec::new();
        for device in &kit.devices {
            if device.draws.iter().any(|draw| draw.form == DrawForm::Offset) {
                ensure!(
                    kit.netlist_scale == 1.0,
                    "{}: an offset draw is written in netlist units, which are not metres in this kit",
                    device.name
                );
            }
            devices.push((device.name.clone(), resolve(kit, device, &section)?));
        }
        Ok(KitDraws { kit: kit.name.clone(), netlist_scale: kit.netlist_scale, devices })
    }

    /// The draws of an instance, delvto first. W is the whole width over its fingers, as the kit
    /// netlist gives it, and both lengths are in um.
    pub fn of(&self, device: &str, w_um: f64, l_um: f64, fingers: u32) -> Result<Vec<Draw>> {
        let terms = self.arithmetic(device, w_um, l_um, fingers)?;
        Ok(terms.into_iter().map(|term| Draw { sigma: term.sigma(), param: term.param }).collect())
    }

    /// The terms of each draw of `of`. Every instance has m = 1, and the fingers of one instance
    /// share its draws.
    pub fn arithmetic(&self, device: &str, w_um: f64, l_um: f64, fingers: u32) -> Result<Vec<Arithmetic>> {
        let (_, draws) =
            self.devices.iter().find(|(name, _)| name == device).ok_or_else(|| anyhow!("{device} is not a device of kit {}", self.kit))?;
        ensure!(
            w_um > 0.0 && l_um > 0.0 && w_um.is_finite() && l_um.is_finite() && fingers >= 1,
            "{device} at W/L {w_um}/{l_um} um with {fingers} finger(s) has no size"
        );
        let (w, l) = (w_um * 1e-6 / self.netlist_scale, l_um * 1e-6 / self.netlist_scale);
        let mut terms: Vec<Arithmetic> = draws
            .iter()
            .map(|draw| {
                let (area, geometry) = match draw.form {
                    DrawForm::SwitchedRootArea => (Some(l * w), draw.factors.iter().map(|factor| factor.at(w, l)).product()),
                    DrawForm::RootArea => (Some(l * w * 1e12), 1.0),
                    DrawForm::Offset => (None, 1.0),
                };
                Arithmetic { param: draw.param.clone(), coefficient: draw.coefficient, scale: draw.scale, area, geometry }
            })
            .collect();
        terms.sort_by_key(|term| !term.param.eq_ignore_ascii_case("delvto"));
        Ok(terms)
    }
}

// SECTION FILES

/// The canonical path of a file, or the path itself where it has none.
fn real(path: &Path) -> PathBuf {
    std::fs::canonicalize(path).unwrap_or_else(|_| path.to_path_buf())
}

struct Reader {
    known: HashSet<PathBuf>, // every file that ngspice reads for the section
    texts: HashMap<PathBuf, String>,
}

impl Reader {
    fn text(&mut self, path: &Path) -> Result<&str> {
        let key = real(path);
        ensure!(self.known.contains(&key), "{} is not among the files that ngspice reads for this section", path.display());
        if !self.texts.contains_key(&key) {
            let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
            self.texts.insert(key.clone(), text);
        }
        Ok(&self.texts[&key])
    }

    fn lines_of(&mut self, path: &Path) -> Result<Vec<(String, String)>> {
        let shown = path.display().to_string();
        let text = self.text(path)?;
        Ok(text.lines().enumerate().map(|(k, line)| (line.to_string(), format!("{shown}:{}", k + 1))).collect())
    }

    /// Lines with every include replaced by its file and every `.lib FILE SECTION` by the
    /// section, found beside the including file and beside the library's real path.
    fn splice(&mut self, lines: Vec<(String, String)>, base: Option<&Path>, depth: usize) -> Result<Vec<(String, String)>> {
        ensure!(depth <= NESTING, "includes nest deeper than {NESTING} files");
        let mut out = Vec::new();
        for (line, at) in lines {
            let trimmed = line.trim_start();
            let lower = trimmed.to_ascii_lowercase();
            if lower.starts_with(".inc") {
                let name = first_name(trimmed).ok_or_else(|| anyhow!("{at}: include line with no file name"))?;
                let path = locate(name, base).with_context(|| at.clone())?;
                let body = self.lines_of(&path)?;
                out.extend(self.splice(body, path.parent(), depth + 1)?);
            } else if lower.starts_with(".lib") && trimmed.split_whitespace().count() >= 3 {
                let words: Vec<&str> = trimmed.split_whitespace().collect();
                let name = words[1].trim_matches(|c| c == '"' || c == '\'');
                let wanted = words[2].trim_matches(|c| c == '"' || c == '\'');
                let path = real(&locate(name, base).with_context(|| at.clone())?);
                let body = section_body(self.lines_of(&path)?, wanted)
                    .ok_or_else(|| anyhow!("{at}: {} has no section {wanted} closed by .endl", path.display()))?;
                out.extend(self.splice(body, path.parent(), depth + 1)?);
            } else {
                out.push((line, at));
            }
        }
        Ok(out)
    }
}

fn first_name(line: &str) -> Option<&str> {
    let rest = line.split_once(char::is_whitespace)?.1.trim();
    let rest = rest.split([';', '$']).next()?.trim();
    let name = match rest.chars().next()? {
        quote @ ('"' | '\'') => rest[1..].split(quote).next()?,
        _ => rest.split_whitespace().next()?,
    };
    Some(name).filter(|name| !name.is_empty())
}

fn locate(name: &str, base: Option<&Path>) -> Result<PathBuf> {
    let path = Path::new(name);
    if path.is_absolute() {
        return Ok(path.to_path_buf());
    }
    let base = base.ok_or_else(|| anyhow!("{name} is relative and the deck has no folder to find it in"))?;
    Ok(base.join(path))
}

fn section_body(lines: Vec<(String, String)>, section: &str) -> Option<Vec<(String, String)>> {
    let opens = |line: &str| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1].eq_ignore_ascii_case(section)
    };
    let start = lines.iter().position(|(line, _)| opens(line))?;
    let end = lines[start..].iter().position(|(line, _)| line.trim_start().to_ascii_lowercase().starts_with(".endl"))? + start;
    Some(lines[start + 1..end].to_vec())
}

// LOGICAL LINES

/// A line with its continuations joined and its comments dropped, and where it starts.
#[derive(Debug, Clone)]
struct Line {
    text: String,
    at: String,
}

fn logical_lines(physical: &[(String, String)]) -> Vec<Line> {
    let mut lines: Vec<Line> = Vec::new();
    for (raw, at) in physical {
        let trimmed = crate::spice::includes::strip_comment(raw.trim());
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        match (trimmed.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.text.push(' ');
                last.text.push_str(rest.trim());
            }
            _ => lines.push(Line { text: trimmed.to_string(), at: at.clone() }),
        }
    }
    lines
}

fn first_word(text: &str) -> String {
    text.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

/// The `name = value` pairs of a line, with a value in braces or quotes taken whole and
/// without them. Names are in lower case, because ngspice ignores case.
fn assignments(text: &str) -> Vec<(String, String)> {
    enum Token {
        Word(String),
        Equals,
        Value(String),
    }
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut k = 0;
    while k < chars.len() {
        let c = chars[k];
        if c.is_whitespace() {
            k += 1;
        } else if c == '=' {
            tokens.push(Token::Equals);
            k += 1;
        } else if c == '{' {
            let mut depth = 0;
            let start = k + 1;
            while k < chars.len() {
                match chars[k] {
                    '{' => depth += 1,
                    '}' => depth -= 1,
                    _ => {}
                }
                k += 1;
                if depth == 0 {
                    break;
                }
            }
            tokens.push(Token::Value(chars[start..k.saturating_sub(1).max(start)].iter().collect()));
        } else if c == '\'' || c == '"' {
            let start = k + 1;
            k = start;
            while k < chars.len() && chars[k] != c {
                k += 1;
            }
            tokens.push(Token::Value(chars[start..k.min(chars.len())].iter().collect()));
            k += 1;
        } else {
            let start = k;
            while k < chars.len() && !chars[k].is_whitespace() && !matches!(chars[k], '=' | '{' | '\'' | '"') {
                k += 1;
            }
            tokens.push(Token::Word(chars[start..k].iter().collect()));
        }
    }
    let mut pairs = Vec::new();
    for window in tokens.windows(3) {
        if let [Token::Word(name), Token::Equals, Token::Word(value) | Token::Value(value)] = window {
            pairs.push((name.to_ascii_lowercase(), value.trim().to_string()));
        }
    }
    pairs
}

/// Calls of ngspice's random functions in a text.
fn random_calls(text: &str) -> usize {
    let lower = text.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut count = 0;
    for name in RANDOM {
        for (at, _) in lower.match_indices(name) {
            let before = at.checked_sub(1).map(|k| bytes[k]);
            let word_start = !before.is_some_and(|b| b.is_ascii_alphanumeric() || b == b'_');
            let call = lower[at + name.len()..].trim_start().starts_with('(');
            if word_start && call {
                count += 1;
            }
        }
    }
    count
}

/// Text with its blanks gone and in lower case, so two expressions compare by content.
fn normal(text: &str) -> String {
    text.chars().filter(|c| !c.is_whitespace()).collect::<String>().to_ascii_lowercase()
}

// SECTION STRUCTURE

#[derive(Debug, Default)]
struct Section {
    params: HashMap<String, Vec<(String, String)>>, // top-level .param values with where they stand
    subckts: HashMap<String, Vec<Vec<Line>>>,       // every definition of each subcircuit
}

impl Section {
    fn parse(lines: &[Line]) -> Result<Section> {
        let mut section = Section::default();
        let mut open: Option<(String, Vec<Line>)> = None;
        let mut depth = 0usize;
        for line in lines {
            let word = first_word(&line.text);
            if word == ".subckt" {
                depth += 1;
                if depth == 1 {
                    let name = line.text.split_whitespace().nth(1).ok_or_else(|| anyhow!("{}: .subckt with no name", line.at))?;
                    open = Some((name.to_ascii_lowercase(), Vec::new()));
                }
            }
            match &mut open {
                Some((_, block)) => block.push(line.clone()),
                None if word == ".param" => {
                    for (name, value) in assignments(&line.text) {
                        section.params.entry(name).or_default().push((value, line.at.clone()));
                    }
                }
                None => {}
            }
            if word.starts_with(".ends") {
                ensure!(depth > 0, "{}: .ends outside a subcircuit", line.at);
                depth -= 1;
                if depth == 0 {
                    let (name, block) = open.take().expect("an open subcircuit");
                    section.subckts.entry(name).or_default().push(block);
                }
            }
        }
        if let Some((name, _)) = open {
            bail!("subcircuit {name} has no .ends");
        }
        Ok(section)
    }

    /// A number that a top-level .param sets once.
    fn number(&self, name: &str, device: &str, what: &str) -> Result<f64> {
        let found = self.params.get(&name.to_ascii_lowercase()).map(Vec::as_slice).unwrap_or_default();
        match found {
            [] => bail!("{device}: the mismatch section sets no {name}, {what}"),
            [(value, at)] => spice_number(value).map_err(|_| anyhow!("{device}: {at} sets {name} = '{value}', which is not a number")),
            more => {
                let places: Vec<&str> = more.iter().map(|(_, at)| at.as_str()).collect();
                bail!("{device}: the mismatch section sets {name} {} times ({})", more.len(), places.join(", "))
            }
        }
    }
}

// DRAWS OF ONE DEVICE

/// Where a listed draw of a card sits: in the card's own value, or in a subcircuit parameter
/// that the card's value scales.
struct Found {
    resolved: Resolved,
    through: Option<String>,
}

/// Checks the draws that the kit lists for a device against every card line of its mismatch
/// subcircuit, and that the subcircuit makes no other random draw.
fn resolve(kit: &Kit, device: &Device, section: &Section) -> Result<Vec<Resolved>> {
    let name = &device.name;
    let blocks = section.subckts.get(&name.to_ascii_lowercase()).map(Vec::as_slice).unwrap_or_default();
    let block = match blocks {
        [] => bail!("{name}: the mismatch section has no subcircuit {name}"),
        [block] => block,
        more => bail!("{name}: the mismatch section defines subcircuit {name} {} times", more.len()),
    };

    // SUBCIRCUIT PARAMETERS AND CARDS
    let mut local: HashMap<String, (String, String)> = HashMap::new();
    for line in block.iter().filter(|line| matches!(first_word(&line.text).as_str(), ".param" | ".subckt")) {
        for (param, value) in assignments(&line.text) {
            local.insert(param, (value, line.at.clone()));
        }
    }
    let card = format!("{}{name}", kit.device_element).to_ascii_lowercase();
    let cards: Vec<&Line> = block.iter().filter(|line| first_word(&line.text) == card).collect();
    ensure!(!cards.is_empty(), "{name}: the mismatch subcircuit holds no card line {card}");

    // LISTED DRAWS ON EVERY CARD
    let mut accounted = 0;
    let mut through = HashSet::new();
    let mut resolved: Option<Vec<Resolved>> = None;
    for line in &cards {
        let values = assignments(&line.text);
        let mut found = Vec::new();
        for draw in &device.draws {
            let value = values.iter().find(|(param, _)| param.eq_ignore_ascii_case(&draw.param)).map(|(_, value)| value.as_str());
            let value = value.ok_or_else(|| {
                anyhow!("{name}: the card line at {} sets no {}, which the kit file lists as a draw", line.at, draw.param)
            })?;
            let draw_found = check_draw(draw, value, &line.at, name, &local, section)?;
            match &draw_found.through {
                Some(param) => {
                    through.insert(param.clone());
                }
                None => accounted += 1,
            }
            found.push(draw_found.resolved);
        }
        match &resolved {
            None => resolved = Some(found),
            Some(first) if *first == found => {}
            Some(_) => bail!("{name}: the card line at {} draws with other values than the first card line", line.at),
        }
    }
    accounted += through.len();

    // NO OTHER DRAW
    let total: usize = block.iter().map(|line| random_calls(&line.text)).sum();
    if total != accounted {
        let listed: Vec<String> = device.draws.iter().map(|draw| draw.param.to_ascii_lowercase()).collect();
        let mut extra = Vec::new();
        for line in block {
            let word = first_word(&line.text);
            let pairs = assignments(&line.text);
            let mut seen = 0;
            for (param, value) in &pairs {
                let calls = random_calls(value);
                seen += calls;
                let known =
                    (word == card && listed.contains(param)) || (matches!(word.as_str(), ".param" | ".subckt") && through.contains(param));
                if calls > 0 && !known {
                    extra.push(format!("{param} = {value} at {}", line.at));
                }
            }
            if random_calls(&line.text) > seen {
                extra.push(format!("'{}' at {}", line.text, line.at));
            }
        }
        bail!(
            "{name}: the mismatch subcircuit makes {total} random draws where the kit file accounts for {accounted}: {}",
            if extra.is_empty() { "a listed expression holds more than one".to_string() } else { extra.join(", ") }
        );
    }
    Ok(resolved.unwrap_or_default())
}

/// One listed draw on one card line, with its coefficient read from the section.
fn check_draw(
    draw: &DrawEntry,
    value: &str,
    at: &str,
    device: &str,
    local: &HashMap<String, (String, String)>,
    section: &Section,
) -> Result<Found> {
    let param = &draw.param;
    let coefficient_of = || section.number(&draw.coefficient, device, &format!("the coefficient of its {param} draw"));
    let switch = "(mm_ok != 1 ? 0 : 1)";
    let agauss = |spread: String| -> Result<()> {
        let mean = draw.mean.as_deref().unwrap_or_default();
        let expected = format!("agauss({mean}, {spread}, {switch})");
        ensure!(
            normal(value) == normal(&expected),
            "{device}: the card line at {at} draws {param} = '{value}', where the kit file expects '{expected}'"
        );
        Ok(())
    };
    let plain = |scale: f64, coefficient: f64| Resolved { param: param.clone(), form: draw.form, coefficient, scale, factors: vec![] };
    match draw.form {
        DrawForm::RootArea => {
            agauss(format!("{}/sqrt(m*l*w*1e12)", draw.coefficient))?;
            Ok(Found { resolved: plain(1.0, coefficient_of()?), through: None })
        }
        DrawForm::Offset => {
            agauss(draw.coefficient.clone())?;
            Ok(Found { resolved: plain(1.0, coefficient_of()?), through: None })
        }
        DrawForm::SwitchedRootArea => {
            let term = format!("{}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)", draw.coefficient);
            let scale = section.number("mismatch_factor", device, "which scales its draws")?
                * section.number("MC_MM_SWITCH", device, "which switches its draws on")?;
            let resolved = |factors| Resolved { factors, ..plain(scale, 0.0) };
            if adds_term(value, &term) {
                ensure!(random_calls(value) == 1, "{device}: {param} = {value} at {at} holds other random draws beside {term}");
                return Ok(Found { resolved: Resolved { coefficient: coefficient_of()?, ..resolved(vec![]) }, through: None });
            }
            let no_term = || anyhow!("{device}: {param} = {value} at {at} adds no term {term}, directly or through a subcircuit parameter");
            let (head, factors) = scaled_parameter(value).ok_or_else(no_term)?;
            let (inner, inner_at) = local.get(&head).ok_or_else(no_term)?;
            if !adds_term(inner, &term) || random_calls(value) != 0 {
                return Err(no_term());
            }
            ensure!(random_calls(inner) == 1, "{device}: {head} = {inner} at {inner_at} holds other random draws beside {term}");
            let factors = factors
                .iter()
                .map(|text| factor(text).ok_or_else(|| anyhow!("{device}: factor ({text}) of {param} at {at} is not of the form a*b/x+c")))
                .collect::<Result<Vec<_>>>()?;
            Ok(Found { resolved: Resolved { coefficient: coefficient_of()?, ..resolved(factors) }, through: Some(head) })
        }
    }
}

/// Whether an expression adds `term` at its top level, so that the term reaches the value unscaled.
fn adds_term(expression: &str, term: &str) -> bool {
    let (text, term) = (normal(expression), normal(term));
    text.match_indices(&term).any(|(at, _)| {
        let depth: i32 = text[..at]
            .chars()
            .map(|c| {
                if c == '(' {
                    1
                } else if c == ')' {
                    -1
                } else {
                    0
                }
            })
            .sum();
        let before = text[..at].chars().last();
        let after = text[at + term.len()..].chars().next();
        depth == 0 && matches!(before, None | Some('+' | '-')) && matches!(after, None | Some('+' | '-'))
    })
}

/// `name*(f1)*(f2)...` split into the name and the text inside each pair of parentheses.
fn scaled_parameter(expression: &str) -> Option<(String, Vec<String>)> {
    let text = normal(expression);
    let mut parts = Vec::new();
    let mut depth = 0;
    let mut start = 0;
    for (at, c) in text.char_indices() {
        match c {
            '(' => depth += 1,
            ')' => depth -= 1,
            '*' if depth == 0 => {
                parts.push(&text[start..at]);
                start = at + 1;
            }
            _ => {}
        }
    }
    parts.push(&text[start..]);
    let (head, rest) = parts.split_first()?;
    let is_name =
        head.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') && head.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    let factors: Option<Vec<String>> =
        rest.iter().map(|part| part.strip_prefix('(').and_then(|p| p.strip_suffix(')')).map(str::to_string)).collect();
    let factors = factors.filter(|factors| !factors.is_empty())?;
    is_name.then(|| (head.to_string(), factors))
}

/// `a*b/x+c` with x one of l, w and w*l.
fn factor(text: &str) -> Option<Factor> {
    let (scaled, constant) = text.rsplit_once('+')?;
    let (product, over) = scaled.split_once('/')?;
    let numerator = product.split('*').map(|number| number.parse::<f64>().ok()).product::<Option<f64>>()?;
    let divisor = match over {
        "l" => Divisor::Length,
        "w" => Divisor::Width,
        "(w*l)" | "(l*w)" => Divisor::Area,
        _ => return None,
    };
    Some(Factor { numerator, divisor, constant: constant.parse().ok()? })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::project_root;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs()
    }

    fn sigmas(draws: &[Draw]) -> Vec<(&str, f64)> {
        draws.iter().map(|draw| (draw.param.as_str(), draw.sigma)).collect()
    }

    fn assert_sigmas(found: &[Draw], expected: &[(&str, f64)]) {
        assert_eq!(found.len(), expected.len(), "{:?}", sigmas(found));
        for (draw, (param, sigma)) in found.iter().zip(expected) {
            assert!(draw.param == *param && close(draw.sigma, *sigma), "{} {:e} against {param} {sigma:e}", draw.param, draw.sigma);
        }
    }

    fn entry(param: &str, coefficient: &str, form: DrawForm, mean: Option<&str>) -> DrawEntry {
        DrawEntry { param: param.into(), coefficient: coefficient.into(), form, mean: mean.map(String::from) }
    }

    /// A kit of one of both kits with made-up devices in place of its own.
    fn case_kit(base: &str, devices: &[(&str, Vec<DrawEntry>)]) -> Kit {
        let mut kit = Kit::load(base).unwrap();
        let template = kit.devices[0].clone();
        kit.devices =
            devices.iter().map(|(name, draws)| Device { name: name.to_string(), draws: draws.clone(), ..template.clone() }).collect();
        kit
    }

    fn case(name: &str) -> Vec<(String, String)> {
        let path = project_root().join("tests/cases/draws").join(name);
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        text.lines().enumerate().map(|(k, line)| (line.to_string(), format!("{name}:{}", k + 1))).collect()
    }

    fn switched_kit() -> Kit {
        let draw = |device: &str| vec![entry("delvto", &format!("sw_mm_vth0_{device}"), DrawForm::SwitchedRootArea, None)];
        case_kit("sky130", &[("case_pfet", draw("case_pfet")), ("case_nfet", draw("case_nfet"))])
    }

    fn agauss_kit() -> Kit {
        let draws = vec![
            entry("l", "case_nmos_dl_mm", DrawForm::Offset, Some("l")),
            entry("delvto", "case_nmos_delvto_mm", DrawForm::RootArea, Some("0")),
        ];
        case_kit("sg13g2", &[("case_nmos", draws)])
    }

    fn error(kit: &Kit, name: &str) -> String {
        match KitDraws::parse(kit, &case(name)) {
            Ok(_) => panic!("{name} passed"),
            Err(error) => format!("{error:#}"),
        }
    }

    // KIT SECTIONS

    #[test]
    fn sky130_sigmas_by_hand() {
        let kit = Kit::load("sky130").unwrap();
        let draws = KitDraws::load(&kit, kit.corner(None).unwrap()).unwrap();

        // sw_mm_vth0 5.5 mV um added to delvto as it is, over sqrt(1 x 0.15) um
        let hvt = draws.of("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 1).unwrap();
        assert_sigmas(&hvt, &[("delvto", 5.5e-3 / 0.15f64.sqrt())]);
        assert!((hvt[0].sigma - 14.2009e-3).abs() < 1e-7, "{:e}", hvt[0].sigma);

        // sw_mm_vth0 3.356 mV um inside swx_vth, which delvto scales by its three factors
        let (w, l) = (0.65, 0.15);
        let geometry = (0.008 * 8.0 / l + 0.992) * (0.035 * 7.0 / w + 0.965) * (0.001 * 56.0 / (w * l) + 0.999);
        let nfet = draws.of("sky130_fd_pr__nfet_01v8", w, l, 1).unwrap();
        assert_sigmas(&nfet, &[("delvto", 3.356e-3 / (w * l).sqrt() * geometry)]);
        assert!((geometry - 2.99526).abs() < 1e-5 && (nfet[0].sigma - 32.1926e-3).abs() < 1e-7, "{geometry} {:e}", nfet[0].sigma);
        let terms = draws.arithmetic("sky130_fd_pr__nfet_01v8", w, l, 1).unwrap();
        assert!(close(terms[0].geometry, geometry) && close(terms[0].area.unwrap(), w * l) && terms[0].scale == 1.0);
    }

    #[test]
    fn sg13g2_sigmas_by_hand() {
        let kit = Kit::load("sg13g2").unwrap();
        let draws = KitDraws::load(&kit, kit.corner(None).unwrap()).unwrap();

        // delvto_mm and factuo_mm over sqrt(m l w 1e12) with l and w in m, then the fixed offsets
        let root = (0.74e-6f64 * 0.13e-6 * 1e12).sqrt();
        let nmos = draws.of("sg13_lv_nmos", 0.74, 0.13, 1).unwrap();
        assert_sigmas(&nmos, &[("delvto", 0.0039 / root), ("factuo", 0.005 / root), ("w", 4e-9), ("l", 2e-9)]);
        assert!((nmos[0].sigma - 12.5742e-3).abs() < 1e-7, "{:e}", nmos[0].sigma);

        // the pmos of sg13g2_buf_8: ng 8 over W = 8.96 um, one draw of each for the instance
        let root = (8.96e-6f64 * 0.13e-6 * 1e12).sqrt();
        let pmos = draws.of("sg13_lv_pmos", 8.96, 0.13, 8).unwrap();
        assert_sigmas(&pmos, &[("delvto", 0.0022 / root), ("factuo", 0.0033 / root), ("w", 4e-9), ("l", 2e-9)]);
        assert!((pmos[0].sigma - 2.03844e-3).abs() < 1e-8, "{:e}", pmos[0].sigma);

        assert!(draws.of("sg13_lv_nmos", 0.0, 0.13, 1).is_err());
        assert!(draws.of("sg13_lv_nmos", 0.74, 0.13, 0).is_err());
        assert!(draws.of("sky130_fd_pr__nfet_01v8", 0.74, 0.13, 1).unwrap_err().to_string().contains("not a device of kit sg13g2"));
    }

    #[test]
    fn a_listed_draw_that_the_section_does_not_make_fails() {
        let mut kit = Kit::load("sky130").unwrap();
        kit.devices[0].draws.push(entry("factuo", "sw_mm_vth0_sky130_fd_pr__nfet_01v8", DrawForm::RootArea, Some("1")));
        let message = format!("{:#}", KitDraws::load(&kit, kit.corner(None).unwrap()).unwrap_err());
        assert!(message.contains("sky130_fd_pr__nfet_01v8") && message.contains("sets no factuo"), "{message}");
    }

    #[test]
    fn a_draw_missing_from_the_kit_file_fails() {
        let mut kit = Kit::load("sg13g2").unwrap();
        kit.devices[1].draws.retain(|draw| draw.param != "factuo");
        let message = format!("{:#}", KitDraws::load(&kit, kit.corner(None).unwrap()).unwrap_err());
        let expression = "factuo = agauss(1, sg13g2_lv_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))";
        assert!(message.contains("sg13_lv_pmos") && message.contains(expression), "{message}");
    }

    // CASE SECTIONS

    #[test]
    fn case_sections_give_their_sigmas() {
        let draws = KitDraws::parse(&switched_kit(), &case("switched.spice")).unwrap();
        assert_sigmas(&draws.of("case_pfet", 2.0, 0.5, 1).unwrap(), &[("delvto", 5e-3)]);
        let geometry = (0.08 / 0.5 + 0.99) * (0.14 / 2.0 + 0.98) * (0.056 / 1.0 + 0.999);
        assert_sigmas(&draws.of("case_nfet", 2.0, 0.5, 1).unwrap(), &[("delvto", 4e-3 * geometry)]);

        // delvto comes first whatever the order of the kit file
        let draws = KitDraws::parse(&agauss_kit(), &case("agauss.spice")).unwrap();
        let root = (2e-6f64 * 0.5e-6 * 1e12).sqrt();
        assert_sigmas(&draws.of("case_nmos", 2.0, 0.5, 2).unwrap(), &[("delvto", 0.0039 / root), ("l", 2e-9)]);
    }

    #[test]
    fn a_missing_coefficient_fails() {
        let message = error(&switched_kit(), "missing_coefficient.spice");
        assert!(message.contains("case_pfet: the mismatch section sets no sw_mm_vth0_case_pfet"), "{message}");
    }

    #[test]
    fn a_garbled_expression_fails_on_any_card_line() {
        let message = error(&agauss_kit(), "garbled_expression.spice");
        assert!(
            message.contains("case_nmos: the card line at garbled_expression.spice:14")
                && message.contains("delvto = 'agauss(0, case_nmos_delvto_mm/sqrt(m*l*w*1e6), (mm_ok != 1 ? 0 : 1))'"),
            "{message}"
        );
    }

    #[test]
    fn an_unlisted_draw_fails() {
        let message = error(&switched_kit(), "unlisted_draw.spice");
        assert!(
            message.contains("case_pfet: the mismatch subcircuit makes 2 random draws where the kit file accounts for 1")
                && message.contains("deltox = sw_mm_tox*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"),
            "{message}"
        );
    }

    #[test]
    fn a_device_without_a_subcircuit_or_card_fails() {
        let mut kit = switched_kit();
        kit.devices[0].name = "case_none".into();
        assert!(error(&kit, "switched.spice").contains("has no subcircuit case_none"));
        let mut kit = switched_kit();
        kit.device_element = "n".into();
        assert!(error(&kit, "switched.spice").contains("holds no card line ncase_pfet"));
    }

    #[test]
    fn an_offset_draw_needs_metres() {
        let mut kit = agauss_kit();
        KitDraws::parse(&kit, &case("agauss.spice")).unwrap();
        kit.netlist_scale = 1e-6;
        assert!(error(&kit, "agauss.spice").contains("case_nmos: an offset draw is written in netlist units"));
    }

    // EXPRESSIONS

    #[test]
    fn a_term_counts_only_where_it_is_added() {
        let term = "c*AGAUSS(0,1.0,1)/sqrt(l*w)";
        for added in ["c*AGAUSS(0,1.0,1)/sqrt(l*w)", "a*(b)+c*AGAUSS(0, 1.0, 1)/sqrt(l*w)", "c*agauss(0,1.0,1)/sqrt(l*w)-a"] {
            assert!(adds_term(added, term), "{added}");
        }
        for scaled in [
            "2*c*AGAUSS(0,1.0,1)/sqrt(l*w)",
            "a*(b+c*AGAUSS(0,1.0,1)/sqrt(l*w))",
            "c*AGAUSS(0,1.0,1)/sqrt(l*w)*2",
            "a+cc*AGAUSS(0,1.0,1)/sqrt(l*w)",
        ] {
            assert!(!adds_term(scaled, term), "{scaled}");
        }
    }

    #[test]
    fn scaled_parameters_and_factors() {
        let (head, factors) = scaled_parameter("swx_vth*(0.008*8/l+0.992)*(0.001*56/(w*l)+0.999)").unwrap();
        assert_eq!((head.as_str(), factors.len()), ("swx_vth", 2));
        let area = factor(&factors[1]).unwrap();
        assert!(close(area.at(2.0, 0.5), 0.056 + 0.999));
        assert!(close(factor("0.5/w+1").unwrap().at(2.0, 9.0), 1.25));
        assert!(scaled_parameter("swx_vth").is_none() && scaled_parameter("swx_vth*2").is_none() && scaled_parameter("2*(a)").is_none());
        for garbled in ["0.008*8/l", "0.008*8*l+0.9", "0.008*x/l+0.9", "0.008*8/(l+w)+0.9", "0.008*8/l+a"] {
            assert!(factor(garbled).is_none(), "{garbled}");
        }
    }

    #[test]
    fn lines_and_assignments() {
        let physical: Vec<(String, String)> =
            [".param a = 1 ; note", "* + b = 2", "+ c={x*(y)}", "Nx d g s b m w='agauss(w, d, 1)' $ note"]
                .iter()
                .enumerate()
                .map(|(k, line)| (line.to_string(), format!("t:{}", k + 1)))
                .collect();
        let lines = logical_lines(&physical);
        assert_eq!(lines.len(), 2);
        assert_eq!(lines[0].text, ".param a = 1 c={x*(y)}");
        assert_eq!(assignments(&lines[0].text), [("a".to_string(), "1".to_string()), ("c".to_string(), "x*(y)".to_string())]);
        assert_eq!(assignments(&lines[1].text), [("w".to_string(), "agauss(w, d, 1)".to_string())]);
        assert_eq!(random_calls("agauss(0,1,1)+GAUSS (0,1,1)+aunif(0,1)+unif(0,1)+limit(0,1)+gaussian+my_gauss(1)"), 5);
    }
}
