// This binary pins threads to one core, so it holds one test.

use ceslope::scratch::Scratch;
use ceslope::spice::control::{CPU_END, CPU_START};
use ceslope::spice::deck::Deck;
use ceslope::spice::runner::Runner;
use std::sync::Arc;
use std::sync::atomic::{AtomicBool, Ordering};

fn pin_to(cpu: usize) {
    // SAFETY: cpu_set_t is plain data, and the call sets the affinity of this thread alone
    unsafe {
        let mut set: libc::cpu_set_t = std::mem::zeroed();
        libc::CPU_SET(cpu, &mut set);
        assert_eq!(libc::sched_setaffinity(0, std::mem::size_of::<libc::cpu_set_t>(), &set), 0);
    }
}

fn wall_analysis_seconds(stdout: &str) -> f64 {
    let line = stdout.lines().find(|line| line.trim_start().starts_with("Total analysis time (seconds)")).expect("no analysis time");
    line.rsplit('=').next().unwrap().trim().parse().unwrap()
}

// ngspice's own analysis time is wall-clock, so a busy thread on the same core stretches it past
// the CPU time of the whole process. The floor that the deck prints from /proc must stay below
// the process CPU time and close to it for a deck that is nearly all transient.
#[test]
fn the_floor_is_cpu_time_beside_a_busy_core() {
    let scratch = Scratch::new("floor").unwrap();
    let runner = Runner::new(scratch.path(), 1).unwrap();
    let text = format!(
        "* rc under load\nv1 in 0 pwl(0 0 1n 0 1.1n 1)\nr1 in out 1k\nc1 out 0 1p\n.control\n{CPU_START}tran 1p 60n\nrusage time\n{CPU_END}rusage space\nquit\n.endc\n.end\n"
    );
    let mut deck = Deck::plain("floor".into(), text, "set num_threads=1\n".into(), 1);
    deck.usage = true;

    // SAFETY: sched_getcpu has no arguments
    let cpu = unsafe { libc::sched_getcpu() } as usize;
    pin_to(cpu);
    let busy = Arc::new(AtomicBool::new(true));
    let spinner = {
        let busy = busy.clone();
        std::thread::spawn(move || {
            pin_to(cpu);
            let mut count: u64 = 0;
            while busy.load(Ordering::Relaxed) && count < 200_000_000_000 {
                count = std::hint::black_box(count + 1);
            }
        })
    };
    let result = runner.run(&deck);
    busy.store(false, Ordering::Relaxed);
    spinner.join().unwrap();
    result.unwrap();

    let cost = runner.costs()[0];
    let folder = std::fs::read_dir(&runner.runs).unwrap().next().unwrap().unwrap().path();
    let wall = wall_analysis_seconds(&std::fs::read_to_string(folder.join("stdout.txt")).unwrap());
    println!(
        "process {:.3} CPU s, floor {:.3} CPU s, ngspice analysis {wall:.3} s on the wall clock",
        cost.cpu_seconds, cost.floor_seconds
    );
    assert!(cost.floor_seconds <= cost.cpu_seconds, "the floor exceeds the process CPU time");
    assert!(cost.floor_seconds > 0.5 * cost.cpu_seconds, "the floor is under half the process CPU time");
    assert!(wall > 1.3 * cost.cpu_seconds, "the busy thread did not stretch the wall clock, so the test shows nothing");
}
