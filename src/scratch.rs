use anyhow::{Context, Result};
use std::path::{Path, PathBuf};

/// A folder named ceslope-NAME-PID in the system temporary folder, emptied when made and
/// removed with everything in it when dropped, unless the thread is panicking.
#[derive(Debug)]
pub struct Scratch {
    path: PathBuf,
}

impl Scratch {
    pub fn new(name: &str) -> Result<Scratch> {
        let path = std::env::temp_dir().join(format!("ceslope-{name}-{}", std::process::id()));
        if path.exists() {
            std::fs::remove_dir_all(&path).with_context(|| format!("removing {}", path.display()))?;
        }
        std::fs::create_dir_all(&path).with_context(|| format!("creating {}", path.display()))?;
        Ok(Scratch { path })
    }

    pub fn path(&self) -> &Path {
        &self.path
    }

    pub fn join(&self, name: impl AsRef<Path>) -> PathBuf {
        self.path.join(name)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        // a failing test keeps its folder for inspection
        if std::thread::panicking() {
            eprintln!("kept {}", self.path.display());
        } else {
            let _ = std::fs::remove_dir_all(&self.path);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn removed_when_dropped() {
        let scratch = Scratch::new("scratch-drop").unwrap();
        std::fs::write(scratch.join("a.txt"), "a").unwrap();
        let path = scratch.path().to_path_buf();
        assert!(path.join("a.txt").is_file());
        drop(scratch);
        assert!(!path.exists());
    }
}
