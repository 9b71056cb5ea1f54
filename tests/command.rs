use ceslope::scratch::Scratch;
use std::path::Path;
use std::process::{Command, Output, Stdio};
use std::thread::sleep;
use std::time::Duration;

const POLL: Duration = Duration::from_millis(20);

fn ceslope(build: &Path, subcommand: &str) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_ceslope"));
    command.current_dir(env!("CARGO_MANIFEST_DIR")).env_remove("CESLOPE_CACHE").arg("--build").arg(build).args([subcommand, "--jobs", "2"]);
    command
}

fn run(command: &mut Command) -> Output {
    command.output().unwrap()
}

/// Field 3 (state) and field 4 (parent) of /proc/PID/stat, read past the command name.
fn state_and_parent(pid: u32) -> Option<(char, u32)> {
    let text = std::fs::read_to_string(format!("/proc/{pid}/stat")).ok()?;
    let mut fields = text[text.rfind(')')? + 1..].split_whitespace();
    let state = fields.next()?.chars().next()?;
    let parent = fields.next()?.parse().ok()?;
    Some((state, parent))
}

fn command_name(pid: u32) -> String {
    std::fs::read_to_string(format!("/proc/{pid}/comm")).unwrap_or_default().trim().to_string()
}

/// ngspice children of `parent` that run a deck in a folder under `runs`. The short ngspice
/// run that reads the sourcepath runs elsewhere and ends on its own, so it does not count.
fn ngspice_children(parent: u32, runs: &Path) -> Vec<u32> {
    let entries = std::fs::read_dir("/proc").unwrap().filter_map(|entry| entry.ok()?.file_name().to_str()?.parse::<u32>().ok());
    entries
        .filter(|&pid| state_and_parent(pid).is_some_and(|(_, p)| p == parent) && command_name(pid) == "ngspice")
        .filter(|&pid| std::fs::read_link(format!("/proc/{pid}/cwd")).is_ok_and(|folder| folder.starts_with(runs)))
        .collect()
}

/// A process that is gone, or a zombie that nothing has reaped yet, runs no more.
fn alive(pid: u32) -> bool {
    state_and_parent(pid).is_some_and(|(state, _)| state != 'Z' && state != 'X')
}

#[test]
fn sigterm_stops_the_ngspice_children() {
    let scratch = Scratch::new("command-sigterm").unwrap();
    let build = scratch.join("build");
    let mut child =
        ceslope(&build, "devices").args(["--kit", "sky130", "--dies", "50"]).stdout(Stdio::null()).stderr(Stdio::null()).spawn().unwrap();

    // the sky130 models are read before the first die starts, which takes a few seconds
    let mut running = Vec::new();
    for _ in 0..3000 {
        running = ngspice_children(child.id(), &build.join("runs"));
        if !running.is_empty() || child.try_wait().unwrap().is_some() {
            break;
        }
        sleep(POLL);
    }
    assert!(!running.is_empty(), "ceslope started no ngspice within 60 s");

    // SAFETY: the pid is our own unwaited child
    assert_eq!(unsafe { libc::kill(child.id() as libc::pid_t, libc::SIGTERM) }, 0);
    let status = child.wait().unwrap();
    assert!(!status.success(), "{status}");
    let mut left = running.clone();
    for _ in 0..50 {
        left.retain(|&pid| alive(pid));
        if left.is_empty() {
            break;
        }
        sleep(POLL);
    }
    assert!(left.is_empty(), "ngspice {left:?} of {running:?} still running 1 s after ceslope was stopped");
}

/// A build folder below a regular file fails with "Not a directory" for every user, root too.
fn blocked(scratch: &Scratch) -> std::path::PathBuf {
    let file = scratch.join("file");
    std::fs::write(&file, "").unwrap();
    file.join("build")
}

fn error_text(output: &Output) -> String {
    assert!(!output.status.success(), "ceslope passed:\n{}", String::from_utf8_lossy(&output.stdout));
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn check_pincap_names_the_build_path_it_cannot_write() {
    let scratch = Scratch::new("command-pincap-path").unwrap();
    let build = blocked(&scratch);
    let liberty = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty/sg13g2_typ_1p20V_25C_sensitivity.lib");
    let output =
        run(ceslope(&build, "check-pincap").args(["--kit", "sg13g2", "--cell", "sg13g2_nor2_2", "--pin", "A", "--liberty"]).arg(liberty));
    let message = error_text(&output);
    assert!(message.contains(&build.join("runs").display().to_string()) && message.contains("Not a directory"), "{message}");
}

#[test]
fn a_die_folder_that_cannot_be_made_is_named() {
    let scratch = Scratch::new("command-die-path").unwrap();
    let build = scratch.join("build");
    std::fs::create_dir_all(&build).unwrap();
    std::fs::write(build.join("devices"), "").unwrap();
    let output = run(ceslope(&build, "devices").args(["--kit", "sky130", "--nominal"]));
    let message = error_text(&output);
    assert!(message.contains(&build.join("devices/sky130").display().to_string()) && message.contains("Not a directory"), "{message}");
}
