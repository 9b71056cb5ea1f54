use anyhow::{Context, Result, anyhow, ensure};
use std::fs::File;
use std::path::Path;

/// Writes a temporary file beside the path and renames it over the path, so a failed write
/// (a full disk, say) leaves the previous file or none, never a truncated one.
pub fn write_file(path: &Path, fill: impl FnOnce(&mut File) -> std::io::Result<()>) -> Result<()> {
    let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?;
    let temporary = path.with_file_name(format!(".{}.{}.part", name.to_string_lossy(), std::process::id()));
    let written = File::create(&temporary)
        .and_then(|mut file| {
            fill(&mut file)?;
            file.sync_all()
        })
        .with_context(|| format!("writing {}", temporary.display()))
        .and_then(|()| {
            std::fs::rename(&temporary, path).with_context(|| format!("renaming {} to {}", temporary.display(), path.display()))
        });
    if written.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    written
}

/// The rows of a CSV text with a fixed header, each with its line number and fields. Comment
/// lines may come before the header. A missing final line break (a truncated write), another
/// header, a row with a field short or over, or no row at all is an error that names the line.
pub fn csv_rows<'a>(text: &'a str, header: &str) -> Result<Vec<(usize, Vec<&'a str>)>> {
    ensure!(text.ends_with('\n'), "the file does not end with a line break, so it may be truncated");
    let mut lines = text.lines().enumerate().map(|(k, line)| (k + 1, line)).skip_while(|(_, line)| line.starts_with('#'));
    let (_, first) = lines.next().ok_or_else(|| anyhow!("no header line"))?;
    ensure!(first == header, "the header is not {header}");
    let columns = header.split(',').count();
    let mut rows = Vec::new();
    for (line, row) in lines {
        let fields: Vec<&str> = row.split(',').collect();
        ensure!(fields.len() == columns, "line {line} holds {} fields where the header has {columns}", fields.len());
        rows.push((line, fields));
    }
    ensure!(!rows.is_empty(), "no rows after the header");
    Ok(rows)
}

/// Reads a file and parses its text, naming the file in any error.
pub fn read_parsed<T>(path: &Path, parse: impl FnOnce(&str) -> Result<T>) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse(&text).with_context(|| format!("reading {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::Scratch;
    use std::io::Write;
    use std::path::PathBuf;

    fn leftovers(folder: &Path) -> Vec<PathBuf> {
        let entries = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().path());
        entries.filter(|path| path.to_string_lossy().ends_with(".part")).collect()
    }

    #[test]
    fn a_written_file_replaces_the_previous_one() {
        let scratch = Scratch::new("write-file").unwrap();
        let path = scratch.join("x.lib");
        std::fs::write(&path, "previous\n").unwrap();
        write_file(&path, |file| file.write_all(b"library (x) {\n}\n")).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "library (x) {\n}\n");
        assert!(leftovers(scratch.path()).is_empty());
    }

    #[test]
    fn a_failed_write_leaves_the_previous_file() {
        let scratch = Scratch::new("write-file-full").unwrap();
        let path = scratch.join("x.lib");
        std::fs::write(&path, "previous\n").unwrap();
        let full = write_file(&path, |file| {
            file.write_all(b"/* Written by ceslope */\nlibrary (x) {\n")?;
            Err(std::io::Error::from(std::io::ErrorKind::StorageFull))
        });
        assert!(full.is_err());
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "previous\n");
        assert!(leftovers(scratch.path()).is_empty(), "{:?}", leftovers(scratch.path()));
    }

    #[test]
    fn a_failed_rename_leaves_no_file() {
        let scratch = Scratch::new("write-file-rename").unwrap();
        let path = scratch.join("x.lib");
        std::fs::create_dir(&path).unwrap();
        let error = write_file(&path, |file| file.write_all(b"library (x) {\n}\n")).unwrap_err();
        assert!(format!("{error:#}").contains("renaming"), "{error:#}");
        assert!(path.is_dir() && std::fs::read_dir(&path).unwrap().next().is_none());
        assert!(leftovers(scratch.path()).is_empty(), "{:?}", leftovers(scratch.path()));
    }

    #[test]
    fn a_folder_that_is_a_file_fails_and_names_the_path() {
        let scratch = Scratch::new("write-file-parent").unwrap();
        std::fs::write(scratch.join("lib"), "not a folder\n").unwrap();
        let path = scratch.join("lib").join("x.lib");
        let error = write_file(&path, |file| file.write_all(b"library (x) {\n}\n")).unwrap_err();
        assert!(format!("{error:#}").contains(&scratch.join("lib").display().to_string()), "{error:#}");
        assert_eq!(std::fs::read_to_string(scratch.join("lib")).unwrap(), "not a folder\n");
        assert_eq!(std::fs::read_dir(scratch.path()).unwrap().count(), 1);
    }
}
