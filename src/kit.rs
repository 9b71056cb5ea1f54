use crate::spice::filter::ModelIssue;
use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub name: String,
    pub pdk: String,
    pub signoff: String,
    pub library: String,
    pub netlist: String,
    pub lef: String,
    pub models: ModelStyle,
    pub netlist_scale: f64, // metres per netlist length unit
    #[serde(default)]
    pub osdi: Vec<String>,
    pub seed_base: u64,
    pub device_element: String,   // element letter of the model card inside each device subcircuit
    pub finger_parameter: String, // instance parameter that carries the finger count
    #[serde(default, rename = "allowed_model_issue")]
    pub allowed_model_issues: Vec<ModelIssue>, // model card warnings that its decks may print
    #[serde(rename = "rail")]
    pub rails: Vec<Rail>,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    #[serde(rename = "device")]
    pub devices: Vec<Device>,
    #[serde(rename = "cell")]
    pub cells: Vec<CellEntry>,
    #[serde(default)]
    pub timing: Option<PathTiming>,
    #[serde(default, rename = "path")]
    pub paths: Vec<PathEntry>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "kebab-case")]
pub enum ModelStyle {
    SectionFetPart, // sky130: the section's .param lines and FET includes
    LibSection,     // .lib FILE SECTION as it is
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Rail {
    pub pin: String,
    pub level: String, // "vdd" or "0"
    pub pg_type: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub liberty: String,
    pub nominal: Section,
    pub mismatch: Section,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Section {
    pub file: String,
    pub section: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String,
    pub polarity: String,
    pub flavour: String,
    pub limits: Option<Limits>,
    #[serde(default)]
    pub sizes: Vec<PlannedSize>, // Id-Vg size plan, one finger each
    pub plan_l_max: Option<f64>, // um, longest planned L where the sweep end limits it
    pub draws: Vec<DrawEntry>,   // what the mismatch section draws on each instance
}

/// One mismatch draw of a device, as its subcircuit in the mismatch section makes it.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct DrawEntry {
    pub param: String,       // instance parameter of the inner card, as `alter @CARD[param]` names it
    pub coefficient: String, // kit .param that holds the coefficient
    pub form: DrawForm,
    pub mean: Option<String>, // first argument of an agauss draw
}

/// The expression of a draw in the subcircuit, which fixes its sigma. l, w, m and mult are the
/// subcircuit's own parameters, in its netlist units.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "kebab-case")]
pub enum DrawForm {
    /// `COEF*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)`, added to the parameter
    /// or to a subcircuit parameter that the parameter scales by geometry factors
    SwitchedRootArea,
    /// `agauss(MEAN, COEF/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))`
    RootArea,
    /// `agauss(MEAN, COEF, (mm_ok != 1 ? 0 : 1))`
    Offset,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PlannedSize {
    pub w: f64, // um
    pub l: f64,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub l_min: f64, // um
    pub l_max: f64,
    pub w_min: f64, // um, per finger
    pub w_max: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellEntry {
    pub name: String,
}

/// Drive and loads of the timed paths, in seconds and farads.
#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathTiming {
    pub slew: f64, // at the first input, as the Liberty measures a slew
    pub wire: f64, // on every net that a stage drives
    pub load: f64, // on the last output, besides its wire
}

/// A timed path: the cell and input pin of every stage, as `CELL/PIN`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathEntry {
    pub name: String,
    pub stages: Vec<String>,
}

/// How a deck loads the models of a corner.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Load {
    Nominal,
    Mismatch,
    WholeNominal, // the whole section, for the FET-part comparison
}

pub fn project_root() -> PathBuf {
    if let Ok(root) = std::env::var("CESLOPE_ROOT") {
        return PathBuf::from(root);
    }
    let here = PathBuf::from(".");
    if here.join("kits").is_dir() {
        return here;
    }
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn known_kits() -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(project_root().join("kits"))
        .map(|entries| {
            entries
                .filter_map(|entry| entry.ok())
                .filter_map(|entry| {
                    let path = entry.path();
                    if path.extension()? != "toml" {
                        return None;
                    }
                    Some(path.file_stem()?.to_string_lossy().into_owned())
                })
                .collect()
        })
        .unwrap_or_default();
    names.sort();
    names
}

/// Expands $NAME and ${NAME} from the environment; an unset name is an error.
pub fn expand(text: &str) -> Result<String> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(at) = rest.find('$') {
        out.push_str(&rest[..at]);
        let tail = &rest[at + 1..];
        let (name, after) = if let Some(inner) = tail.strip_prefix('{') {
            let end = inner.find('}').ok_or_else(|| anyhow!("unclosed ${{ in '{text}'"))?;
            (&inner[..end], &inner[end + 1..])
        } else {
            let end = tail.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(tail.len());
            (&tail[..end], &tail[end..])
        };
        if name.is_empty() {
            bail!("a lone $ in '{text}'");
        }
        let value = std::env::var(name).map_err(|_| anyhow!("${name} is not set (needed by '{text}')"))?;
        out.push_str(&value);
        rest = after;
    }
    out.push_str(rest);
    Ok(out)
}

/// An expanded path made absolute, because ngspice runs in a folder of its own.
pub fn expand_path(text: &str) -> Result<PathBuf> {
    Ok(std::path::absolute(expand(text)?)?)
}

/// Every path names cells of the kit, and its drive and loads are set and positive.
fn check_paths(kit: &Kit) -> Result<()> {
    if kit.paths.is_empty() {
        return Ok(());
    }
    let timing = kit.timing.ok_or_else(|| anyhow!("kit {} has paths but no [timing] table", kit.name))?;
    for (what, value) in [("slew", timing.slew), ("wire", timing.wire), ("load", timing.load)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("path {what} of kit {} is {value}, not a positive number", kit.name);
        }
    }
    let mut names = Vec::new();
    for path in &kit.paths {
        if names.contains(&path.name.as_str()) {
            bail!("path {} is named twice", path.name);
        }
        names.push(path.name.as_str());
        if !path.name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit()) || path.name.is_empty() {
            bail!("path name '{}' must be lower-case letters and digits", path.name);
        }
        if path.stages.is_empty() {
            bail!("path {} has no stage", path.name);
        }
        for stage in &path.stages {
            let (cell, pin) = stage.split_once('/').ok_or_else(|| anyhow!("stage '{stage}' of path {} is not CELL/PIN", path.name))?;
            if !kit.has_cell(cell) || pin.is_empty() {
                bail!("stage '{stage}' of path {} is not a cell and pin of kit {}", path.name, kit.name);
            }
        }
    }
    Ok(())
}

impl Kit {
    pub fn load(name: &str) -> Result<Kit> {
        let path = project_root().join("kits").join(format!("{name}.toml"));
        if !path.is_file() {
            bail!("unknown kit '{name}': there is no {} (known kits: {})", path.display(), known_kits().join(", "));
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        let kit: Kit = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        if kit.name != name {
            bail!("{} names itself '{}'", path.display(), kit.name);
        }
        if kit.corners.is_empty() {
            bail!("kit '{name}' has no corner");
        }
        for device in &kit.devices {
            if device.polarity != "n" && device.polarity != "p" {
                bail!("device {} has polarity '{}', not n or p", device.name, device.polarity);
            }
            check_draws(device).with_context(|| format!("parsing {}", path.display()))?;
        }
        check_paths(&kit).with_context(|| format!("parsing {}", path.display()))?;
        Ok(kit)
    }

    pub fn corner(&self, name: Option<&str>) -> Result<&Corner> {
        match name {
            None => Ok(&self.corners[0]),
            Some(name) => self.corners.iter().find(|corner| corner.name == name).ok_or_else(|| {
                let known: Vec<&str> = self.corners.iter().map(|corner| corner.name.as_str()).collect();
                anyhow!("kit {} has no corner '{name}' (known: {})", self.name, known.join(", "))
            }),
        }
    }

    pub fn has_cell(&self, cell: &str) -> bool {
        self.cells.iter().any(|entry| entry.name == cell)
    }

    pub fn device(&self, name: &str) -> Result<&Device> {
        self.devices.iter().find(|device| device.name == name).ok_or_else(|| anyhow!("device {name} is not a device of kit {}", self.name))
    }

    pub fn rail_level(&self, pin: &str, vdd: f64) -> Option<f64> {
        self.rails.iter().find(|rail| rail.pin.eq_ignore_ascii_case(pin)).map(|rail| if rail.level == "vdd" { vdd } else { 0.0 })
    }

    /// Deck lines that load the models of a corner.
    pub fn model_lines(&self, corner: &Corner, load: Load) -> Result<Vec<String>> {
        let section = match load {
            Load::Mismatch => &corner.mismatch,
            _ => &corner.nominal,
        };
        let file = expand_path(&section.file)?;
        if !file.is_file() {
            bail!("model file {} of kit {} is missing", file.display(), self.name);
        }
        if self.models == ModelStyle::LibSection || load == Load::WholeNominal {
            return Ok(vec![format!(".lib \"{}\" {}", file.display(), section.section)]);
        }
        fet_part(&file, &section.section)
    }

    /// Lines for the run folder's .spiceinit.
    pub fn spiceinit(&self) -> Result<String> {
        let mut text = String::from("set num_threads=1\n");
        for osdi in &self.osdi {
            let path = expand_path(osdi)?;
            if !path.is_file() {
                bail!("OSDI model {} of kit {} is missing", path.display(), self.name);
            }
            text.push_str(&format!("osdi '{}'\n", path.display()));
        }
        Ok(text)
    }

    /// Limits of a device at width w (total) and length l in um with nf fingers.
    pub fn check_size(&self, device: &str, w: f64, l: f64, fingers: u32) -> Result<()> {
        let entry = self.device(device)?;
        let finger = w / fingers.max(1) as f64;
        let fits = |limits: &Limits| {
            let eps = 1e-9;
            l >= limits.l_min - eps && l <= limits.l_max + eps && finger >= limits.w_min - eps && finger <= limits.w_max + eps
        };
        match entry.limits {
            Some(limits) => {
                if !fits(&limits) {
                    bail!(
                        "{device} at W/L {w}/{l} um with {fingers} finger(s) lies outside L {}..{} um, finger W {}..{} um",
                        limits.l_min,
                        limits.l_max,
                        limits.w_min,
                        limits.w_max
                    );
                }
            }
            None => {
                let corner = &self.corners[0];
                let bins = model_bins(&expand_path(&corner.nominal.file)?, device)?;
                // bins are half open in ngspice: lmin <= l < lmax
                let inside = bins
                    .iter()
                    .any(|bin| l >= bin.l_min - 1e-9 && l < bin.l_max - 1e-9 && finger >= bin.w_min - 1e-9 && finger < bin.w_max - 1e-9);
                if !inside {
                    let least = |pick: fn(&Bin) -> f64| bins.iter().map(pick).fold(f64::INFINITY, f64::min);
                    let most = |pick: fn(&Bin) -> f64| bins.iter().map(pick).fold(f64::NEG_INFINITY, f64::max);
                    bail!(
                        "{device} at W/L {w}/{l} um with {fingers} finger(s) lies in none of its {} model bins (L from {} to below {} um, finger W from {} to below {} um)",
                        bins.len(),
                        least(|bin| bin.l_min),
                        most(|bin| bin.l_max),
                        least(|bin| bin.w_min),
                        most(|bin| bin.w_max)
                    );
                }
            }
        }
        Ok(())
    }
}

/// Each parameter drawn once, and a mean given exactly where the form is an agauss call.
fn check_draws(device: &Device) -> Result<()> {
    for (k, draw) in device.draws.iter().enumerate() {
        if device.draws[..k].iter().any(|earlier| earlier.param.eq_ignore_ascii_case(&draw.param)) {
            bail!("device {} lists the draw of {} twice", device.name, draw.param);
        }
        match (draw.form, &draw.mean) {
            (DrawForm::SwitchedRootArea, Some(mean)) => {
                bail!("device {}: the {} draw takes no mean, where '{mean}' is given", device.name, draw.param)
            }
            (DrawForm::RootArea | DrawForm::Offset, None) => bail!("device {}: the {} draw needs a mean", device.name, draw.param),
            _ => {}
        }
    }
    Ok(())
}

/// The .param lines and the FET includes of a sky130 section.
fn fet_part(file: &Path, section: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(file).with_context(|| format!("reading {}", file.display()))?;
    let base = file.parent().unwrap_or(Path::new("."));
    let body = section_body(&text, section).ok_or_else(|| anyhow!("{} has no section '{section}'", file.display()))?;
    let wanted = ["parameters_fet", "parameters_res", "parameters_cap", "models_global", "models_fet"];
    let mut lines = Vec::new();
    let mut fets = 0;
    for line in body {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if lower.starts_with(".param") {
            lines.push(trimmed.to_string());
        } else if lower.starts_with(".include") {
            let target = trimmed[8..].trim().trim_matches(|c| c == '"' || c == '\'');
            let name = Path::new(target).file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
            if wanted.iter().any(|prefix| name.starts_with(prefix)) {
                lines.push(format!(".include \"{}\"", base.join(target).display()));
                fets += 1;
            }
        }
    }
    if fets != wanted.len() {
        bail!("section {section} of {} gave {fets} of the {} FET includes", file.display(), wanted.len());
    }
    Ok(lines)
}

fn section_body<'a>(text: &'a str, section: &str) -> Option<Vec<&'a str>> {
    let mut inside = false;
    let mut body = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().map(|w| w.to_ascii_lowercase());
        match (first.as_deref(), words.get(1)) {
            (Some(".lib"), Some(name)) if name.eq_ignore_ascii_case(section) && words.len() == 2 => inside = true,
            (Some(".endl"), _) if inside => return Some(body),
            _ if inside => body.push(line),
            _ => {}
        }
    }
    None
}

#[derive(Debug, Clone, Copy)]
pub struct Bin {
    pub l_min: f64,
    pub l_max: f64,
    pub w_min: f64,
    pub w_max: f64,
}

/// Model bins of a sky130 device subcircuit in um, read from the section's models_fet file.
pub fn model_bins(lib_file: &Path, device: &str) -> Result<Vec<Bin>> {
    static CACHE: Mutex<Option<HashMap<String, Vec<Bin>>>> = Mutex::new(None);
    let key = format!("{}:{device}", lib_file.display());
    if let Some(bins) = CACHE.lock().unwrap().as_ref().and_then(|map| map.get(&key)) {
        return Ok(bins.clone());
    }
    let base = lib_file.parent().unwrap_or(Path::new("."));
    let models = base.join("continuous").join("models_fet.spice");
    let text = std::fs::read_to_string(&models).with_context(|| format!("reading {}", models.display()))?;
    let lower = text.to_ascii_lowercase();
    let head = format!(".subckt  {}  d g s b", device.to_ascii_lowercase());
    let start = lower
        .find(&head)
        .or_else(|| lower.find(&format!(".subckt {} d g s b", device.to_ascii_lowercase())))
        .ok_or_else(|| anyhow!("{} has no subcircuit {device}", models.display()))?;
    let end = lower[start..].find(".ends").map(|at| start + at).unwrap_or(lower.len());
    let body = &lower[start..end];
    let mut bins = Vec::new();
    for chunk in body.split(".model").skip(1) {
        let number = |key: &str| -> Option<f64> {
            let at = chunk.find(&format!(" {key} = "))?;
            chunk[at + key.len() + 4..].split_whitespace().next()?.parse().ok()
        };
        if let (Some(l_min), Some(l_max), Some(w_min), Some(w_max)) = (number("lmin"), number("lmax"), number("wmin"), number("wmax")) {
            bins.push(Bin { l_min: l_min * 1e6, l_max: l_max * 1e6, w_min: w_min * 1e6, w_max: w_max * 1e6 });
        }
    }
    if bins.is_empty() {
        bail!("{device} has no binned model in {}", models.display());
    }
    CACHE.lock().unwrap().get_or_insert_with(HashMap::new).insert(key, bins.clone());
    Ok(bins)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn refuses_nokit() {
        let error = Kit::load("nokit").unwrap_err().to_string();
        assert!(error.contains("unknown kit 'nokit'"), "{error}");
        assert!(error.contains("sky130") && error.contains("sg13g2"), "{error}");
    }

    #[test]
    fn paths_name_cells_of_the_kit() {
        let kit = Kit::load("sky130").unwrap();
        check_paths(&kit).unwrap();
        let bad = |change: &dyn Fn(&mut Kit)| {
            let mut copy = kit.clone();
            change(&mut copy);
            check_paths(&copy).unwrap_err().to_string()
        };
        assert!(bad(&|k| k.paths[1].stages[1] = "sky130_fd_sc_hd__a21oi_1".into()).contains("not CELL/PIN"));
        assert!(bad(&|k| k.paths[1].stages[1] = "nokit_inv/A".into()).contains("not a cell and pin"));
        assert!(bad(&|k| k.paths[1].name = "inv6".into()).contains("named twice"));
        assert!(bad(&|k| k.paths[0].stages.clear()).contains("no stage"));
        assert!(bad(&|k| k.paths[0].name = "Inv-6".into()).contains("lower-case"));
        assert!(bad(&|k| k.timing = None).contains("no [timing]"));
        assert!(bad(&|k| k.timing.as_mut().unwrap().wire = 0.0).contains("wire"));
        assert!(bad(&|k| k.timing.as_mut().unwrap().slew = f64::NAN).contains("slew"));
    }

    #[test]
    fn loads_both_kits() {
        let sky130 = Kit::load("sky130").unwrap();
        assert_eq!(sky130.corner(None).unwrap().name, "tt_025C_1v80");
        assert_eq!(sky130.cells.len(), 5);
        let sg13g2 = Kit::load("sg13g2").unwrap();
        assert_eq!(sg13g2.corner(None).unwrap().vdd, 1.2);
        assert!(sg13g2.corner(Some("nocorner")).is_err());
    }

    #[test]
    fn sky130_fet_part_keeps_params() {
        let kit = Kit::load("sky130").unwrap();
        let lines = kit.model_lines(kit.corner(None).unwrap(), Load::Nominal).unwrap();
        for name in ["MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor", "mismatch_factor"] {
            assert!(lines.iter().any(|l| l.starts_with(".param") && l.contains(name)), "{name} missing");
        }
        assert!(lines.iter().any(|l| l.contains("models_fet.spice")));
        assert!(!lines.iter().any(|l| l.contains("models_bjt") || l.contains("corners/")));
        let mismatch = kit.model_lines(kit.corner(None).unwrap(), Load::Mismatch).unwrap();
        assert!(mismatch.iter().any(|l| l.contains("MC_MM_SWITCH=1")), "{mismatch:?}");
    }

    #[test]
    fn size_limits_just_past_each_edge() {
        let kit = Kit::load("sg13g2").unwrap();
        let nmos = "sg13_lv_nmos";
        kit.check_size(nmos, 0.74, 0.13, 1).unwrap();
        assert!(kit.check_size(nmos, 0.74, 0.129, 1).is_err());
        assert!(kit.check_size(nmos, 0.74, 10.01, 1).is_err());
        assert!(kit.check_size(nmos, 0.149, 0.13, 1).is_err());
        assert!(kit.check_size(nmos, 10.01, 0.13, 1).is_err());
        kit.check_size(nmos, 8.96, 0.13, 8).unwrap();

        let pmos = "sg13_lv_pmos";
        kit.check_size(pmos, 10.0, 10.0, 1).unwrap();
        kit.check_size(pmos, 0.15, 0.13, 1).unwrap();
        assert!(kit.check_size(pmos, 10.0, 10.01, 1).is_err());
        assert!(kit.check_size(pmos, 0.149, 0.13, 1).is_err());

        // sky130 bins as models_fet.spice states them: L from 0.15 um (0.35 um for
        // pfet_01v8_lvt) to below 20.2 um, finger W from 0.42 um to below 1010 um
        let sky = Kit::load("sky130").unwrap();
        for device in &sky.devices {
            let name = device.name.as_str();
            let shortest = if name.ends_with("pfet_01v8_lvt") { 0.35 } else { 0.15 };
            sky.check_size(name, 1.0, shortest, 1).unwrap();
            sky.check_size(name, 0.42, shortest, 1).unwrap();
            sky.check_size(name, 1.0, 20.19, 1).unwrap();
            sky.check_size(name, 1009.99, shortest, 1).unwrap();
            sky.check_size(name, 1009.99, 20.19, 1).unwrap();
            sky.check_size(name, 2019.98, shortest, 2).unwrap();
            for (w, l, fingers) in [
                (1.0, shortest - 0.001, 1),
                (0.419, shortest, 1),
                (1.0, 20.2, 1),
                (1010.0, shortest, 1),
                (1010.0, 20.19, 1),
                (2020.0, shortest, 2),
            ] {
                let message = match sky.check_size(name, w, l, fingers) {
                    Ok(()) => panic!("{name} at W/L {w}/{l} um with {fingers} finger(s) passed"),
                    Err(error) => error.to_string(),
                };
                assert!(message.contains(&format!("{name} at W/L {w}/{l} um")) && message.contains("model bins"), "{message}");
            }
        }
        assert!(sky.check_size("sky130_fd_pr__nfet_05v0_nvt", 1.0, 0.9, 1).is_err());
    }

    #[test]
    fn both_kits_list_their_draws() {
        let sky130 = Kit::load("sky130").unwrap();
        assert!(sky130.devices.iter().all(|device| device.draws.len() == 1 && device.draws[0].param == "delvto"));
        let sg13g2 = Kit::load("sg13g2").unwrap();
        for device in &sg13g2.devices {
            let params: Vec<&str> = device.draws.iter().map(|draw| draw.param.as_str()).collect();
            assert_eq!(params, ["delvto", "factuo", "w", "l"], "{}", device.name);
        }
    }

    #[test]
    fn a_draw_listed_twice_or_with_the_wrong_mean_fails() {
        let mut device = Kit::load("sg13g2").unwrap().devices[0].clone();
        check_draws(&device).unwrap();
        let mut twice = device.clone();
        twice.draws.push(DrawEntry { param: "Delvto".into(), ..twice.draws[0].clone() });
        assert!(check_draws(&twice).unwrap_err().to_string().contains("lists the draw of Delvto twice"));
        device.draws[2].mean = None;
        assert!(check_draws(&device).unwrap_err().to_string().contains("the w draw needs a mean"));
        let mut switched = Kit::load("sky130").unwrap().devices[0].clone();
        check_draws(&switched).unwrap();
        switched.draws[0].mean = Some("0".into());
        assert!(check_draws(&switched).unwrap_err().to_string().contains("takes no mean"));
    }

    #[test]
    fn expand_needs_variables() {
        assert!(expand("$CESLOPE_SURELY_UNSET_NAME/x").is_err());
        unsafe { std::env::set_var("CESLOPE_TEST_ROOT", "/p") };
        assert_eq!(expand("${CESLOPE_TEST_ROOT}/a/$CESLOPE_TEST_ROOT").unwrap(), "/p/a//p");
    }
}
