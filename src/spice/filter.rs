use crate::spice::measure;
use serde::Deserialize;

/// A model card warning that a kit's decks may print, matched on the whole block ngspice writes:
/// the "Model issue on line" line, the card's `.model` line and the message lines under it.
#[derive(Debug, Clone, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ModelIssue {
    pub card: String,       // card name without its instance path, `*` matching any run of characters
    pub model_type: String, // the card's model type
    pub message: String,    // the one message line that the block must hold
}

impl ModelIssue {
    fn allows(&self, card_line: &str, messages: &[&str]) -> bool {
        let mut words = card_line.split_whitespace();
        let (Some(".model"), Some(name), Some(kind)) = (words.next(), words.next(), words.next()) else {
            return false;
        };
        let card = name.rsplit(':').next().unwrap_or(name);
        glob(&self.card.to_ascii_lowercase(), &card.to_ascii_lowercase())
            && kind.eq_ignore_ascii_case(&self.model_type)
            && messages.len() == 1
            && messages[0] == self.message
    }
}

/// The allowed list as the cache key holds it, so that a stricter list judges cached decks again.
pub fn key_text(allowed: &[ModelIssue]) -> String {
    let mut text = String::from("allowed model issues\n");
    for issue in allowed {
        text.push_str(&format!("{}\t{}\t{}\n", issue.card, issue.model_type, issue.message));
    }
    text
}

fn glob(pattern: &str, name: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == name,
        Some((head, rest)) => {
            let Some(tail) = name.strip_prefix(head) else { return false };
            (0..=tail.len()).filter(|&at| tail.is_char_boundary(at)).any(|at| glob(rest, &tail[at..]))
        }
    }
}

/// Lines that `stop when` prints each time it ends a run.
const STOP_LINES: &[&str] = &["condition met: stop", "doanalyses: pause requested", "tran simulation interrupted"];

// A parameter that a card does not know is printed without the word "warning", so these words
// fail a deck as well.
const SUSPECT_WORDS: &[&str] = &["warning", "unrecognized", "unknown", "ignored"];

const MODEL_ISSUE: &str = "warning: model issue on line";

/// Error lines, warnings and model issues of a deck's log that the allowed list does not cover.
pub fn unexpected_lines(log: &str, allowed: &[ModelIssue]) -> Vec<String> {
    let lines: Vec<&str> = log.lines().map(str::trim).collect();
    let mut found = Vec::new();
    let mut at = 0;
    while at < lines.len() {
        let line = lines[at];
        let lower = line.to_lowercase();
        if lower.starts_with(MODEL_ISSUE) {
            let mut end = at + 1;
            while end < lines.len() && !lines[end].is_empty() && !lines[end].to_lowercase().starts_with("warning") {
                end += 1;
            }
            let block = &lines[at..end];
            let covered = block.len() >= 3 && allowed.iter().any(|issue| issue.allows(block[1], &block[2..]));
            if !covered {
                found.extend(block.iter().map(|l| l.to_string()));
            }
            at = end;
            continue;
        }
        at += 1;
        if STOP_LINES.iter().any(|stop| lower.contains(stop)) {
            continue;
        }
        if SUSPECT_WORDS.iter().any(|word| lower.contains(word)) || !measure::error_lines(line).is_empty() {
            found.push(line.to_string());
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rf() -> Vec<ModelIssue> {
        vec![ModelIssue {
            card: "*_psp_rf".into(),
            model_type: "pspnqs103va".into(),
            message: "Unknown model type pspnqs103va - ignored".into(),
        }]
    }

    const RF_BLOCK: &str = "Warning: Model issue on line 233 :\n  .model x0:sg13g2_lv_nmos_psp_rf pspnqs103va type=+1 level=103.60 tr=27.0 ...\nUnknown model type pspnqs103va - ignored\n\n";

    #[test]
    fn the_rf_card_block_passes() {
        let log = format!("Circuit: x\n{RF_BLOCK}{}", RF_BLOCK.replace("x0:sg13g2_lv_nmos", "x12:x1:nmoscl"));
        assert!(unexpected_lines(&log, &rf()).is_empty(), "{:?}", unexpected_lines(&log, &rf()));
        assert_eq!(unexpected_lines(RF_BLOCK, &[]).len(), 3);
    }

    #[test]
    fn an_unknown_parameter_of_the_main_card_fails() {
        let log = "Warning: Model issue on line 232 :\n  .model x0:sg13g2_lv_nmos_psp psp103va type=+1 level=103.60 tr=27.0 dta=0 ...\nunrecognized parameter (toxx) - ignored\n\n";
        let found = unexpected_lines(log, &rf());
        assert_eq!(found.len(), 3, "{found:?}");
        assert!(found[2].contains("toxx"));
        // the same message under an RF card name, or a second message in an RF block
        let renamed = log.replace("_psp psp103va", "_psp_rf psp103va");
        assert_eq!(unexpected_lines(&renamed, &rf()).len(), 3);
        let doubled = RF_BLOCK.replace("ignored\n", "ignored\nunrecognized parameter (toxx) - ignored\n");
        assert_eq!(unexpected_lines(&doubled, &rf()).len(), 4);
        // a bare message line outside any block
        assert_eq!(unexpected_lines("unrecognized parameter (toxx) - ignored\n", &rf()).len(), 1);
    }

    #[test]
    fn card_name_type_and_message_must_each_match() {
        for (from, to) in [
            ("_psp_rf pspnqs", "_psp_rff pspnqs"),
            ("sg13g2_lv_nmos_psp_rf", "sg13g2_lv_nmos_psp"),
            ("rf pspnqs103va type", "rf psp103va type"),
            ("type pspnqs103va - ignored", "type pspnqs103vb - ignored"),
            ("\nUnknown model type pspnqs103va - ignored\n", "\n"),
        ] {
            let changed = RF_BLOCK.replace(from, to);
            assert_ne!(changed, RF_BLOCK);
            assert!(!unexpected_lines(&changed, &rf()).is_empty(), "{from} -> {to}");
        }
    }

    #[test]
    fn plain_warnings_errors_and_stop_lines() {
        assert_eq!(unexpected_lines("Warning: vector index out of range\n", &rf()).len(), 1);
        assert_eq!(unexpected_lines("Error: &d0: no such variable.\n", &rf()).len(), 1);
        assert!(unexpected_lines("Note: condition met: stop\ndoAnalyses: pause requested\n", &rf()).is_empty());
        assert!(unexpected_lines("", &rf()).is_empty());
    }

    #[test]
    fn glob_edges() {
        assert!(glob("*_psp_rf", "nmoscl_psp_rf"));
        assert!(glob("*_psp_rf", "_psp_rf"));
        assert!(!glob("*_psp_rf", "nmoscl_psp_rf2"));
        assert!(glob("a*b*c", "axxbyyc"));
        assert!(!glob("a*b*c", "axxcyyb"));
        assert!(glob("exact", "exact") && !glob("exact", "exac"));
    }

    #[test]
    fn key_text_changes_with_the_list() {
        assert_ne!(key_text(&rf()), key_text(&[]));
        let mut wider = rf();
        wider[0].card = "*".into();
        assert_ne!(key_text(&rf()), key_text(&wider));
    }
}
