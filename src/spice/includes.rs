use crate::scratch::Scratch;
use crate::spice::runner::ngspice_command;
use anyhow::{Context, Result, anyhow, bail};
use sha2::{Digest, Sha256};
use std::collections::HashMap;
use std::path::{Component, Path, PathBuf};
use std::sync::Mutex;
use std::time::SystemTime;

/// Files that the runner writes into a run folder before ngspice starts. The run folder is
/// ngspice's working folder and its HOME, so a relative or ~ include can only find these.
pub const RUN_FILES: [&str; 4] = ["deck.sp", ".spiceinit", "stdout.txt", "stderr.txt"];

const NESTING: usize = 64;

/// Where a relative name is looked up after the run folder and the sourcepath.
#[derive(Debug, Clone, PartialEq)]
enum Base {
    RunFolder,
    Folder(PathBuf),
}

impl Base {
    fn show(&self) -> String {
        match self {
            Base::RunFolder => "the run folder".to_string(),
            Base::Folder(path) => path.display().to_string(),
        }
    }
}

/// The lines of one file that decide what else ngspice reads, with its digest.
#[derive(Debug, Clone)]
struct Scan {
    lines: Vec<String>,
    digest: String,
}

/// A library file read by `.lib FILE SECTION`, with its includes spliced in.
struct Library {
    habitat: PathBuf,
    lines: Vec<String>,
}

/// Follows `.include` and `.lib` the way ngspice 45 reads a deck (frontend/inpcom.c).
///
/// Any line that starts with `.inc` (case aside) includes a file, wherever it stands, and that
/// file's own includes are looked up beside the path it was found at. `.lib FILE SECTION` reads
/// the whole library file, includes and all, but follows further `.lib` references only inside
/// the chosen section, looked up beside the library's real path with links resolved. A relative
/// name is tried in the working folder first, then in each sourcepath folder, then beside the
/// including file, so a file in the sourcepath shadows one beside the deck.
pub struct Resolver {
    sourcepath: Vec<PathBuf>,
    files: Vec<(PathBuf, String)>,
    libraries: HashMap<PathBuf, Library>,
}

impl Resolver {
    pub fn new(sourcepath: Vec<PathBuf>) -> Resolver {
        Resolver { sourcepath, files: Vec::new(), libraries: HashMap::new() }
    }

    /// SHA-256 of every file that a deck with these lines and this .spiceinit reads.
    pub fn digests(mut self, lines: &[String], spiceinit: &str) -> Result<Vec<(PathBuf, String)>> {
        for line in spiceinit.lines() {
            let trimmed = line.trim();
            let lower = trimmed.to_ascii_lowercase();
            if trimmed.is_empty() || trimmed.starts_with('*') || lower.starts_with("set ") {
                continue;
            }
            if let Some(rest) = lower.strip_prefix("osdi").filter(|rest| rest.starts_with(char::is_whitespace)) {
                let name =
                    quoted_token(&trimmed[trimmed.len() - rest.len()..]).ok_or_else(|| anyhow!("osdi line with no file: {trimmed}"))?;
                let path = PathBuf::from(name);
                if !path.is_absolute() {
                    bail!("the osdi file {name} is not an absolute path");
                }
                let scan = scan(&path).with_context(|| format!("osdi file {name}"))?;
                self.record(&path, scan.digest);
                continue;
            }
            bail!(".spiceinit line '{trimmed}' may read a file, and only set and osdi lines are followed");
        }

        let top = self.splice(lines.iter().map(|l| l.trim_start().to_string()).collect(), &Base::RunFolder, 0)?;
        self.expand_references(&top, &Base::RunFolder, 0)?;

        let mut files = self.files;
        files.sort();
        Ok(files)
    }

    fn record(&mut self, path: &Path, digest: String) {
        let key = std::fs::canonicalize(path).unwrap_or_else(|_| path.to_path_buf());
        let known = self.files.iter().any(|(seen, _)| std::fs::canonicalize(seen).unwrap_or_else(|_| seen.clone()) == key);
        if !known {
            self.files.push((path.to_path_buf(), digest));
        }
    }

    /// Lines with every include replaced by the lines of its file.
    fn splice(&mut self, lines: Vec<String>, base: &Base, depth: usize) -> Result<Vec<String>> {
        if depth > NESTING {
            bail!("includes nest deeper than {NESTING} files, so one must include itself");
        }
        let mut out = Vec::new();
        for line in lines {
            if line.starts_with('@') {
                break;
            }
            if !starts_with_keyword(&line, ".inc") {
                out.push(line);
                continue;
            }
            let body = strip_comment(&line);
            let rest = body.split_once(char::is_whitespace).map(|(_, rest)| rest).unwrap_or("");
            let name = quoted_token(rest).ok_or_else(|| anyhow!("include line with no file name: {line}"))?;
            let path = self.resolve(name, base).with_context(|| format!("include line '{line}' in {}", base.show()))?;
            let scan = scan(&path)?;
            self.record(&path, scan.digest.clone());
            let folder = path.parent().map(Path::to_path_buf).unwrap_or_default();
            out.extend(self.splice(scan.lines, &Base::Folder(folder), depth + 1)?);
        }
        Ok(out)
    }

    /// Follows the `.lib FILE SECTION` lines among these, and those inside each chosen section.
    fn expand_references(&mut self, lines: &[String], base: &Base, depth: usize) -> Result<()> {
        if depth > NESTING {
            bail!("library sections nest deeper than {NESTING}, so one must refer to itself");
        }
        for line in lines {
            if !starts_with_keyword(line, ".lib") {
                continue;
            }
            let Some((file, section)) = reference(line) else { continue };
            let real = self.library(&file, base).with_context(|| format!("library line '{line}' in {}", base.show()))?;
            let library = &self.libraries[&real];
            let body =
                section_body(&library.lines, &section).ok_or_else(|| anyhow!("library {file} has no section {section} closed by .endl"))?;
            let folder = Base::Folder(library.habitat.clone());
            self.expand_references(&body, &folder, depth + 1)?;
        }
        Ok(())
    }

    /// Reads a library once per real path, and gives that path.
    fn library(&mut self, name: &str, base: &Base) -> Result<PathBuf> {
        let path = self.resolve(name, base)?;
        let real = std::fs::canonicalize(&path).with_context(|| format!("resolving the links of {}", path.display()))?;
        let habitat = real.parent().map(Path::to_path_buf).unwrap_or_default();
        if !self.libraries.contains_key(&real) {
            let scan = scan(&path)?;
            self.record(&path, scan.digest.clone());
            let lines = self.splice(scan.lines, &Base::Folder(habitat.clone()), 1)?;
            self.libraries.insert(real.clone(), Library { habitat, lines });
        }
        Ok(real)
    }

    /// The file that ngspice opens for a name, or an error where it would find none.
    fn resolve(&self, name: &str, base: &Base) -> Result<PathBuf> {
        if name == "~" || name.starts_with("~/") {
            bail!("{name} names ngspice's HOME, which is the run folder and holds only the runner's files");
        }
        let path = Path::new(name);
        if path.is_absolute() {
            return if path.exists() { Ok(path.to_path_buf()) } else { Err(anyhow!("{name} does not exist")) };
        }
        in_run_folder(path)?;
        for folder in &self.sourcepath {
            if folder.is_absolute() {
                let candidate = folder.join(path);
                if candidate.exists() {
                    return Ok(candidate);
                }
            } else {
                in_run_folder(&folder.join(path))?;
            }
        }
        match base {
            Base::Folder(folder) if folder.is_absolute() => {
                let candidate = folder.join(path);
                if candidate.exists() {
                    return Ok(candidate);
                }
            }
            Base::Folder(folder) => in_run_folder(&folder.join(path))?,
            Base::RunFolder => {}
        }
        let mut places = vec!["the run folder".to_string()];
        places.extend(self.sourcepath.iter().map(|p| p.display().to_string()));
        places.push(base.show());
        bail!("{name} is in none of the places ngspice looks: {}", places.join(", "))
    }
}

/// The run folder holds only the runner's files, so a relative name finds nothing there
/// unless it names one of them, which would be read as a model file.
fn in_run_folder(path: &Path) -> Result<()> {
    let first = path.components().find(|c| !matches!(c, Component::CurDir));
    if let Some(Component::Normal(first)) = first
        && RUN_FILES.iter().any(|name| first == *name)
    {
        bail!("{} would read the run folder's own {}", path.display(), first.to_string_lossy());
    }
    Ok(())
}

/// ngspice's prefix test, case aside, on a line whose leading blanks are gone.
fn starts_with_keyword(line: &str, keyword: &str) -> bool {
    line.len() >= keyword.len() && line.is_char_boundary(keyword.len()) && line[..keyword.len()].eq_ignore_ascii_case(keyword)
}

/// Drops an end-of-line comment: `;`, `//`, or `$` after a blank or comma, as ngspice does.
pub fn strip_comment(line: &str) -> &str {
    let bytes = line.as_bytes();
    for at in 1..bytes.len() {
        let here = bytes[at];
        let cut = here == b';'
            || (here == b'/' && bytes.get(at + 1) == Some(&b'/'))
            || (here == b'$' && matches!(bytes[at - 1], b' ' | b',' | b'\t'));
        if cut {
            return line[..at].trim_end();
        }
    }
    line
}

/// The first token, taken between quotes when it starts with one.
fn quoted_token(text: &str) -> Option<&str> {
    let text = text.trim_start();
    let first = text.chars().next()?;
    if first == '"' || first == '\'' {
        let inner = &text[1..];
        let end = inner.find(first)?;
        return Some(&inner[..end]).filter(|token| !token.is_empty());
    }
    text.split_whitespace().next()
}

/// `.lib FILE SECTION` gives its two names; `.lib SECTION` opens a section and gives none.
fn reference(line: &str) -> Option<(String, String)> {
    let rest = line.split_once(char::is_whitespace)?.1;
    let is_gap = |c: char| c.is_whitespace() || c == '"' || c == '\'';
    let rest = rest.trim_start_matches(is_gap);
    let end = rest.find(is_gap).unwrap_or(rest.len());
    let (file, tail) = rest.split_at(end);
    let tail = tail.trim_start_matches(is_gap);
    if file.is_empty() || tail.is_empty() {
        return None;
    }
    let end = tail.find(is_gap).unwrap_or(tail.len());
    Some((file.to_string(), tail[..end].to_string()))
}

/// Lines from `.lib SECTION` up to its `.endl`, or None where either is missing.
fn section_body(lines: &[String], section: &str) -> Option<Vec<String>> {
    let start = lines.iter().position(|line| {
        starts_with_keyword(line, ".lib") && line.split_whitespace().count() == 2 && {
            let name = line.split_whitespace().nth(1).unwrap_or("").trim_matches(|c| c == '"' || c == '\'');
            name.eq_ignore_ascii_case(section)
        }
    })?;
    let end = lines[start..].iter().position(|line| starts_with_keyword(line, ".endl"))? + start;
    Some(lines[start + 1..end].to_vec())
}

type ScanKey = (PathBuf, u64, SystemTime); // path, size, modification time

/// Reads a file once per size and modification time: its digest and its include, library and
/// section lines, with leading blanks taken off as ngspice's reader does.
fn scan(path: &Path) -> Result<Scan> {
    static SCANS: Mutex<Option<HashMap<ScanKey, Scan>>> = Mutex::new(None);
    let metadata = std::fs::metadata(path).with_context(|| format!("reading model file {}", path.display()))?;
    let key = (path.to_path_buf(), metadata.len(), metadata.modified()?);
    if let Some(scan) = SCANS.lock().unwrap().as_ref().and_then(|map| map.get(&key)) {
        return Ok(scan.clone());
    }
    let bytes = std::fs::read(path).with_context(|| format!("reading model file {}", path.display()))?;
    let digest = hex::encode(Sha256::digest(&bytes));
    let lines = if path.extension().is_some_and(|ext| ext == "osdi") {
        Vec::new()
    } else {
        String::from_utf8_lossy(&bytes)
            .lines()
            .map(|line| line.trim_start_matches([' ', '\t']).trim_end_matches('\r'))
            .filter(|line| {
                line.starts_with('@') || line.starts_with('.') && ["inc", "lib", "endl"].iter().any(|k| starts_with_keyword(&line[1..], k))
            })
            .map(str::to_string)
            .collect()
    };
    let scan = Scan { lines, digest };
    SCANS.lock().unwrap().get_or_insert_with(HashMap::new).insert(key, scan.clone());
    Ok(scan)
}

/// ngspice's sourcepath after a run folder's .spiceinit, asked of ngspice itself once per text.
pub fn sourcepath(spiceinit: &str) -> Result<Vec<PathBuf>> {
    static PATHS: Mutex<Option<HashMap<String, Vec<PathBuf>>>> = Mutex::new(None);
    let mut known = PATHS.lock().unwrap();
    if let Some(paths) = known.as_ref().and_then(|map| map.get(spiceinit)) {
        return Ok(paths.clone());
    }
    let folder = Scratch::new(&format!("sourcepath-{}", known.as_ref().map_or(0, |map| map.len())))?;
    let write = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))
    };
    write(".spiceinit", spiceinit)?;
    write("deck.sp", "* sourcepath\n.control\necho \"ceslope-sourcepath $sourcepath\"\n.endc\n.end\n")?;
    let output = ngspice_command()
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder.path())
        .env("HOME", folder.path())
        .output()
        .map_err(|e| anyhow!("cannot start ngspice to read its sourcepath: {e}"))?;
    let text = String::from_utf8_lossy(&output.stdout);
    let line = text
        .lines()
        .find_map(|line| line.trim().trim_matches('"').strip_prefix("ceslope-sourcepath "))
        .ok_or_else(|| anyhow!("ngspice printed no sourcepath:\n{text}"))?;
    let paths: Vec<PathBuf> = line.split_whitespace().map(PathBuf::from).collect();
    known.get_or_insert_with(HashMap::new).insert(spiceinit.to_string(), paths.clone());
    Ok(paths)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::os::unix::fs::symlink;

    fn write(path: &Path, text: &str) {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, text).unwrap();
    }

    fn names(files: &[(PathBuf, String)], root: &Path) -> Vec<String> {
        let mut names: Vec<String> = files.iter().map(|(p, _)| p.strip_prefix(root).unwrap().display().to_string()).collect();
        names.sort();
        names
    }

    fn digests(root: &Path, lines: &[&str], sourcepath: Vec<PathBuf>) -> Result<Vec<(PathBuf, String)>> {
        let lines: Vec<String> = lines.iter().map(|l| l.replace("ROOT", &root.display().to_string())).collect();
        Resolver::new(sourcepath).digests(&lines, "set num_threads=1\n")
    }

    #[test]
    fn every_include_form() {
        let scratch = Scratch::new("includes-forms").unwrap();
        let root = scratch.path();
        write(&root.join("m/top.lib"), ".inc a.spice\n  .INCLUDE 'b c.spice' ; note\n.incl \"d.spice\"\n* .include gone.spice\n");
        write(&root.join("m/a.spice"), ".model a nmos\n");
        write(&root.join("m/b c.spice"), ".include sub/e.spice $ comment\n");
        write(&root.join("m/sub/e.spice"), "");
        write(&root.join("m/d.spice"), "");
        let files = digests(root, &[".include ROOT/m/top.lib"], vec![]).unwrap();
        assert_eq!(names(&files, root), ["m/a.spice", "m/b c.spice", "m/d.spice", "m/sub/e.spice", "m/top.lib"]);
    }

    #[test]
    fn unresolved_include_fails() {
        let scratch = Scratch::new("includes-missing").unwrap();
        let root = scratch.path();
        write(&root.join("m/top.lib"), ".include a.spice\n.include missing.spice\n");
        write(&root.join("m/a.spice"), "");
        let error = format!("{:#}", digests(root, &[".include ROOT/m/top.lib"], vec![]).unwrap_err());
        assert!(error.contains("missing.spice"), "{error}");
        assert!(digests(root, &[".include ROOT/m/none.lib"], vec![]).is_err());
        assert!(digests(root, &[".include 'ROOT/m/top.lib"], vec![]).is_err());
    }

    #[test]
    fn library_includes_beside_its_real_path() {
        // links in one folder point into a real copy that alone holds the parameter file
        let scratch = Scratch::new("includes-links").unwrap();
        let root = scratch.path();
        write(&root.join("real/corner.lib"), ".lib tt\n.include mod.lib\n.endl tt\n");
        write(&root.join("real/mod.lib"), ".include parm.lib\n");
        write(&root.join("real/parm.lib"), ".param toxo=2.2404e-09\n");
        std::fs::create_dir_all(root.join("links")).unwrap();
        symlink(root.join("real/corner.lib"), root.join("links/corner.lib")).unwrap();
        symlink(root.join("real/mod.lib"), root.join("links/mod.lib")).unwrap();
        let files = digests(root, &[".lib \"ROOT/links/corner.lib\" tt"], vec![]).unwrap();
        assert_eq!(names(&files, root), ["links/corner.lib", "real/mod.lib", "real/parm.lib"]);
    }

    #[test]
    fn sections_pick_library_references_only() {
        let scratch = Scratch::new("includes-sections").unwrap();
        let root = scratch.path();
        // ngspice reads every include of a library file, and only the chosen section's .lib lines
        write(
            &root.join("m/corner.lib"),
            ".LIB tt\n.lib inner.lib fast\n.ENDL tt\n.lib ss\n.include ss.spice\n.lib gone.lib x\n.endl ss\n",
        );
        write(&root.join("m/ss.spice"), "");
        write(&root.join("m/inner.lib"), ".lib fast\n.include f.spice\n.endl\n.lib slow\n.lib gone.lib y\n.endl\n");
        write(&root.join("m/f.spice"), "");
        let files = digests(root, &[".lib ROOT/m/corner.lib TT"], vec![]).unwrap();
        assert_eq!(names(&files, root), ["m/corner.lib", "m/f.spice", "m/inner.lib", "m/ss.spice"]);
        assert!(digests(root, &[".lib ROOT/m/corner.lib ff"], vec![]).is_err());
        write(&root.join("m/open.lib"), ".lib tt\n.include f.spice\n");
        assert!(digests(root, &[".lib ROOT/m/open.lib tt"], vec![]).is_err());
    }

    #[test]
    fn sourcepath_comes_before_the_including_folder() {
        let scratch = Scratch::new("includes-sourcepath").unwrap();
        let root = scratch.path();
        write(&root.join("m/top.lib"), ".include a.spice\n");
        write(&root.join("m/a.spice"), "");
        write(&root.join("scripts/a.spice"), "");
        let files = digests(root, &[".include ROOT/m/top.lib"], vec![PathBuf::from("."), root.join("scripts")]).unwrap();
        assert_eq!(names(&files, root), ["m/top.lib", "scripts/a.spice"]);
    }

    #[test]
    fn run_folder_and_home_names_fail() {
        let scratch = Scratch::new("includes-run").unwrap();
        let root = scratch.path();
        write(&root.join("m/deck.sp"), "");
        write(&root.join("m/top.lib"), ".include ./deck.sp\n");
        assert!(digests(root, &[".include ROOT/m/top.lib"], vec![]).is_err());
        assert!(digests(root, &[".include ~/models.spice"], vec![]).is_err());
        // a relative name in the deck itself has only the run folder to look in
        write(&root.join("m/a.spice"), "");
        assert!(digests(root, &[".include a.spice"], vec![]).is_err());
        // and so does a .lib line that an included file brings into the deck
        write(&root.join("m/refers.spice"), ".lib a.lib tt\n");
        write(&root.join("m/a.lib"), ".lib tt\n.endl\n");
        assert!(digests(root, &[".include ROOT/m/refers.spice"], vec![]).is_err());
    }

    #[test]
    fn osdi_files_are_hashed() {
        let scratch = Scratch::new("includes-osdi").unwrap();
        let root = scratch.path();
        write(&root.join("psp.osdi"), "binary");
        let init = format!("set num_threads=1\nosdi '{}'\n", root.join("psp.osdi").display());
        let files = Resolver::new(vec![]).digests(&[], &init).unwrap();
        assert_eq!(names(&files, root), ["psp.osdi"]);
        assert!(Resolver::new(vec![]).digests(&[], "osdi 'psp.osdi'\n").is_err());
        assert!(Resolver::new(vec![]).digests(&[], "source other.init\n").is_err());
    }

    #[test]
    fn an_edit_changes_the_digest() {
        let scratch = Scratch::new("includes-edit").unwrap();
        let root = scratch.path();
        write(&root.join("m/top.lib"), ".param toxo=2.2404e-09\n");
        let before = digests(root, &[".include ROOT/m/top.lib"], vec![]).unwrap();
        write(&root.join("m/top.lib"), ".param toxo=2.6e-09\n");
        let after = digests(root, &[".include ROOT/m/top.lib"], vec![]).unwrap();
        assert_ne!(before[0].1, after[0].1);
    }
}
