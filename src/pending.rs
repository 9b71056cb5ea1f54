use anyhow::{Result, bail};

/// One open item: a key such as NAME:CHECK:ITEM and its written reason.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

impl Row {
    pub fn check(&self) -> &str {
        self.key.split(':').nth(1).unwrap_or("")
    }

    /// A missed accuracy figure: a signoff reference or arcs item, or an own accuracy gate
    /// (held-out sigma, timed paths) that is built and stands here for any reason.
    pub fn is_accuracy(&self) -> bool {
        match self.check() {
            "reference" | "arcs" => true,
            "heldout" | "paths" => !self.reason.starts_with("not built yet"),
            _ => false,
        }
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_rows() {
        let rows = parse("# open\n\nsky130hd:liberty:x/tt/present  not built yet: x\nceslope:paths   not built yet: path deck\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].check(), "liberty");
        assert!(rows.iter().all(|r| !r.is_accuracy()));
    }

    #[test]
    fn accuracy_rows_are_found() {
        let rows =
            parse("sky130hd:arcs:a21oi/delay  5.6% over\nsg13g2:reference  median 27%\nceslope:heldout  missed: 12% at B1\n").unwrap();
        assert!(rows.iter().all(|r| r.is_accuracy()));
        // a built gate that stands open for any other reason is still an accuracy row
        assert!(parse("ceslope:paths   waived for now\n").unwrap()[0].is_accuracy());
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("ceslope:heldout\n").is_err());
        assert!(parse("ceslope  reason\n").is_err());
        assert!(parse(":arcs  reason\n").is_err());
    }
}
