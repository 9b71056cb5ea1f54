use crate::spice::raw::RawPlot;
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};

/// What a finished run gives back, as stored in the cache.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Output {
    pub measures: BTreeMap<String, f64>,
    pub plots: Vec<RawPlot>,
    #[serde(default)]
    pub runs: Vec<BTreeMap<String, f64>>, // measures of each run of a loop deck
}

pub struct Cache {
    pub dir: PathBuf,
}

impl Cache {
    pub fn new(dir: impl Into<PathBuf>) -> Result<Cache> {
        let dir = dir.into();
        std::fs::create_dir_all(&dir).with_context(|| format!("creating cache {}", dir.display()))?;
        Ok(Cache { dir })
    }

    pub fn default_dir(build: &Path) -> PathBuf {
        Cache::dir_for(std::env::var_os("CESLOPE_CACHE"), build)
    }

    /// An empty CESLOPE_CACHE counts as unset, because the empty path is the working folder.
    fn dir_for(variable: Option<OsString>, build: &Path) -> PathBuf {
        variable.filter(|value| !value.is_empty()).map(PathBuf::from).unwrap_or_else(|| build.join("cache"))
    }

    fn entry(&self, key: &str) -> PathBuf {
        self.dir.join(format!("{key}.json"))
    }

    pub fn get(&self, key: &str) -> Result<Option<Output>> {
        let path = self.entry(key);
        match std::fs::read_to_string(&path) {
            Ok(text) => {
                let output = serde_json::from_str(&text).with_context(|| format!("cache entry {} is unreadable", path.display()))?;
                Ok(Some(output))
            }
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(None),
            Err(error) => Err(error).with_context(|| format!("reading {}", path.display())),
        }
    }

    /// Writes a temporary file and renames it, so an interrupted write leaves no entry.
    pub fn put(&self, key: &str, output: &Output) -> Result<()> {
        static COUNT: AtomicU64 = AtomicU64::new(0);
        let temporary = self.dir.join(format!(".{key}.{}.{}.part", std::process::id(), COUNT.fetch_add(1, Ordering::Relaxed)));
        let text = serde_json::to_string(output)?;
        let written = std::fs::write(&temporary, text)
            .with_context(|| format!("writing {}", temporary.display()))
            .and_then(|()| std::fs::rename(&temporary, self.entry(key)).with_context(|| format!("renaming {}", temporary.display())));
        if written.is_err() {
            let _ = std::fs::remove_file(&temporary);
        }
        written
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::Scratch;

    fn output() -> Output {
        let mut output = Output { measures: BTreeMap::new(), plots: vec![], runs: vec![] };
        output.measures.insert("d1".into(), 1.5e-11);
        output
    }

    fn part_files(dir: &Path) -> Vec<PathBuf> {
        let entries = std::fs::read_dir(dir).unwrap().map(|entry| entry.unwrap().path());
        entries.filter(|path| path.extension().is_some_and(|extension| extension == "part")).collect()
    }

    #[test]
    fn round_trip() {
        let scratch = Scratch::new("cache-trip").unwrap();
        let cache = Cache::new(scratch.path()).unwrap();
        let output = output();
        assert!(cache.get("k").unwrap().is_none());
        cache.put("k", &output).unwrap();
        assert_eq!(cache.get("k").unwrap().unwrap().measures, output.measures);
        assert!(part_files(&cache.dir).is_empty());
    }

    #[test]
    fn empty_cache_variable_counts_as_unset() {
        let build = Path::new("scratch/build");
        assert_eq!(Cache::dir_for(None, build), build.join("cache"));
        assert_eq!(Cache::dir_for(Some(OsString::new()), build), build.join("cache"));
        assert_eq!(Cache::dir_for(Some(" ".into()), build), PathBuf::from(" "));
        assert_eq!(Cache::dir_for(Some("/shared/cache".into()), build), PathBuf::from("/shared/cache"));
    }

    #[test]
    fn interrupted_write_leaves_no_entry() {
        let scratch = Scratch::new("cache-cut").unwrap();
        let cache = Cache::new(scratch.path()).unwrap();

        // A folder at the entry path makes the rename fail after the part file is written.
        std::fs::create_dir(cache.entry("k")).unwrap();
        let message = format!("{:#}", cache.put("k", &output()).unwrap_err());
        assert!(message.contains("renaming") && message.contains(".part"), "{message}");
        assert!(part_files(&cache.dir).is_empty(), "{:?}", part_files(&cache.dir));
        assert!(!cache.entry("k").is_file());

        // A folder where an entry belongs is a damaged cache, so reading it is an error, not a miss.
        assert!(cache.get("k").is_err());

        // a garbled entry is an error, never an empty result
        std::fs::write(cache.dir.join("g.json"), "{\"measures\":{\"d1\":1").unwrap();
        assert!(cache.get("g").is_err());
    }
}
