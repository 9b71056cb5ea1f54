use crate::kit::{Corner, Kit, Load};
use crate::spice::control::Run;
use crate::spice::filter::{self, ModelIssue};
use crate::spice::includes;
use crate::spice::raw::Expect;
use anyhow::{Context, Result, anyhow, bail};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::process::Command;
use std::sync::OnceLock;

pub const CELL: &str = include_str!("../../templates/cell.sp");
pub const TRUTH: &str = include_str!("../../templates/truth.sp");
pub const CHARGE: &str = include_str!("../../templates/charge.sp");
pub const IDVG: &str = include_str!("../../templates/idvg.sp");
pub const PATH: &str = include_str!("../../templates/path.sp");

/// One ngspice run: the deck text, its .spiceinit and what it must give back.
#[derive(Debug, Clone)]
pub struct Deck {
    pub label: String,
    pub text: String,
    pub spiceinit: String,
    pub measures: Vec<String>,    // .measure names of a deck with one analysis
    pub raw: Option<String>,      // rawfile the deck writes
    pub expect: Option<Expect>,   // what the rawfile must hold before the run is cached
    pub runs: Vec<Run>,           // transients of a loop deck's .control block
    pub allowed: Vec<ModelIssue>, // model issues that the deck may print
    pub reads: usize,             // values that a read deck prints
    pub usage: bool,              // a plain deck that prints `rusage time` and `rusage space`
    pub transients: usize,
}

impl Deck {
    /// A deck whose results are its .measure lines or a rawfile.
    pub fn plain(label: String, text: String, spiceinit: String, transients: usize) -> Deck {
        Deck {
            label,
            text,
            spiceinit,
            measures: vec![],
            raw: None,
            expect: None,
            runs: vec![],
            allowed: vec![],
            reads: 0,
            usage: false,
            transients,
        }
    }

    pub fn key(&self) -> String {
        let mut hasher = Sha256::new();
        hasher.update(self.text.as_bytes());
        hasher.update(b"\n.spiceinit\n");
        hasher.update(self.spiceinit.as_bytes());
        hasher.update(b"\n");
        hasher.update(filter::key_text(&self.allowed).as_bytes());
        hex::encode(hasher.finalize())
    }
}

/// Fills {{name}} placeholders. A placeholder with no value, or a value with no placeholder, is an error.
pub fn fill(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let end = rest[start..].find("}}").ok_or_else(|| anyhow!("unclosed {{{{ in template"))? + start;
        let name = rest[start + 2..end].trim();
        let value = values.get(name).ok_or_else(|| anyhow!("template placeholder '{name}' has no value"))?;
        out.push_str(value);
        used.insert(name);
        rest = &rest[end + 2..];
    }
    out.push_str(rest);
    if let Some(unused) = values.keys().find(|key| !used.contains(*key)) {
        bail!("value '{unused}' has no placeholder in the template");
    }
    Ok(out)
}

pub fn ngspice_version() -> Result<String> {
    static VERSION: OnceLock<Result<String, String>> = OnceLock::new();
    VERSION
        .get_or_init(|| {
            let output = Command::new("ngspice").arg("-v").output().map_err(|e| format!("ngspice is not on PATH: {e}"))?;
            let text = String::from_utf8_lossy(&output.stdout).into_owned();
            text.lines()
                .find(|line| line.contains("ngspice-"))
                .map(|line| line.trim().trim_start_matches('*').trim().to_string())
                .ok_or_else(|| format!("ngspice -v printed no version: {text}"))
        })
        .clone()
        .map_err(|e| anyhow!(e))
}

/// Model lines with the comment lines that pin the run: ngspice version and model digests.
pub fn model_block(kit: &Kit, corner: &Corner, load: Load) -> Result<(String, String)> {
    let lines = kit.model_lines(corner, load)?;
    let spiceinit = kit.spiceinit()?;
    let sourcepath = includes::sourcepath(&spiceinit)?;
    let digests = includes::Resolver::new(sourcepath).digests(&lines, &spiceinit).context("hashing model files")?;
    let mut head = format!("* ngspice {}\n", ngspice_version()?);
    for (path, digest) in digests {
        head.push_str(&format!("* sha256 {digest} {}\n", path.display()));
    }
    let mut body = lines.join("\n");
    body.push('\n');
    Ok((head + &body, spiceinit))
}

/// SPICE number in engineering form, exact enough for a cache key.
pub fn num(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fill_checks_both_sides() {
        let mut values = BTreeMap::new();
        values.insert("a", "1".to_string());
        assert_eq!(fill("x {{a}} y", &values).unwrap(), "x 1 y");
        assert!(fill("x {{a}} {{b}}", &values).is_err());
        values.insert("c", "3".to_string());
        assert!(fill("x {{a}}", &values).is_err());
        assert!(fill("x {{a", &values).is_err());
    }

    #[test]
    fn key_covers_spiceinit() {
        let deck = Deck::plain("t".into(), "* t\n.end\n".into(), "set num_threads=1\n".into(), 0);
        let mut other = deck.clone();
        other.spiceinit.push_str("osdi 'x'\n");
        assert_ne!(deck.key(), other.key());
    }

    #[test]
    fn key_covers_the_allowed_model_issues() {
        let deck = Deck::plain("t".into(), "* t\n.end\n".into(), "set num_threads=1\n".into(), 0);
        let mut other = deck.clone();
        other.allowed.push(ModelIssue { card: "*_rf".into(), model_type: "x".into(), message: "y".into() });
        assert_ne!(deck.key(), other.key());
    }
}
