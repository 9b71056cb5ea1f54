use std::path::{Path, PathBuf};

/// Text of every file that a section of a model library includes.
pub fn section_includes(file: &Path, section: &str) -> Vec<(PathBuf, String)> {
    let text = std::fs::read_to_string(file).unwrap_or_else(|e| panic!("{}: {e}", file.display()));
    let mut inside = false;
    let mut files = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [keyword, name, ..] if keyword.eq_ignore_ascii_case(".lib") && name.eq_ignore_ascii_case(section) => inside = true,
            [keyword, ..] if keyword.eq_ignore_ascii_case(".endl") => inside = false,
            [keyword, path, ..] if inside && keyword.eq_ignore_ascii_case(".include") => {
                let path = file.parent().unwrap().join(path.trim_matches(|c| c == '"' || c == '\''));
                let included = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
                files.push((path, included));
            }
            _ => {}
        }
    }
    assert!(!files.is_empty(), "section {section} of {} includes no file", file.display());
    files
}
