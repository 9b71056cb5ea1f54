// This binary sets PDK_ROOT for its whole process, so it holds one test.

use ceslope::cell::Cell;
use ceslope::cell::arcs::TruthTable;
use ceslope::cell::bench::{instance_values, transistor_path};
use ceslope::cell::logic::truth_table;
use ceslope::cell::nominal::arc_deck;
use ceslope::check::charge_deck;
use ceslope::device::plan::size_plan;
use ceslope::device::run_dies;
use ceslope::flow::{kit_header, thresholds};
use ceslope::kit::{Kit, Load};
use ceslope::scratch::Scratch;
use ceslope::spice::deck::Deck;
use ceslope::spice::runner::Runner;
use std::path::Path;

const MODELS: &str = "ihp-sg13g2/libs.tech/ngspice";
const PARAMETERS: &str = "models/sg13g2_moslv_parm.lib";

/// A kit tree whose ngspice folder is a copy and everything else a link to the installed kit.
fn copy_kit(from: &Path, to: &Path) {
    let copied = from.join(MODELS);
    std::fs::create_dir_all(to).unwrap();
    let mut stack = vec![from.to_path_buf()];
    while let Some(folder) = stack.pop() {
        for entry in std::fs::read_dir(&folder).unwrap() {
            let source = entry.unwrap().path();
            let target = to.join(source.strip_prefix(from).unwrap());
            let inside = source.starts_with(&copied);
            if source.is_dir() && (inside || copied.starts_with(&source)) {
                std::fs::create_dir_all(&target).unwrap();
                stack.push(source);
            } else if inside {
                std::fs::copy(&source, &target).unwrap();
            } else {
                std::os::unix::fs::symlink(&source, &target).unwrap();
            }
        }
    }
}

fn cache_entries(runner: &Runner) -> usize {
    std::fs::read_dir(&runner.cache.dir).unwrap().count()
}

fn fails_on_the_card(runner: &Runner, what: &str, deck: &Deck) {
    let message = format!("{:#}", runner.run(deck).unwrap_err());
    println!("{what}: {}", message.lines().take(4).collect::<Vec<_>>().join(" | "));
    assert!(message.contains("unrecognized parameter (toxx)"), "{what}: {message}");
    assert_eq!(cache_entries(runner), 0, "{what} left a cache entry");
}

// A parameter of the main NMOS card renamed in a copy of the kit is dropped by ngspice with only
// a model issue warning. On-current rose by 12% to 15% with it, so every kind of deck must fail.
#[test]
fn a_renamed_card_parameter_fails_every_deck() {
    let installed = std::path::PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set"));
    let scratch = Scratch::new("kit-fault").unwrap();
    let root = scratch.join("pdk");
    copy_kit(&installed, &root);
    let parameters = root.join(MODELS).join(PARAMETERS);
    let text = std::fs::read_to_string(&parameters).unwrap();
    let at = text.find("+ toxo ").unwrap();
    let card = text[..at].rfind(".model ").unwrap();
    assert!(text[card..].starts_with(".model sg13g2_lv_nmos_psp "), "the first toxo is not on the main NMOS card");
    std::fs::write(&parameters, format!("{}+ toxx {}", &text[..at], &text[at + 7..])).unwrap();
    // SAFETY: the only test of this binary, set before any thread reads the environment
    unsafe { std::env::set_var("PDK_ROOT", &root) };

    let kit = Kit::load("sg13g2").unwrap();
    let corner = kit.corner(None).unwrap().clone();
    let runner = Runner::new(&scratch.join("build"), 2).unwrap();

    // DIE
    let plan = size_plan(&kit).unwrap();
    let message = format!("{:#}", run_dies(&kit, &corner, &plan, &[0], &runner).unwrap_err());
    assert!(message.contains("unrecognized parameter (toxx)"), "{message}");
    assert_eq!(cache_entries(&runner), 0);

    // CELL DECKS
    let cell = Cell::prepare(&kit, &corner, "sg13g2_inv_1", Load::Nominal).unwrap();
    let th = thresholds(&kit_header(&corner, "sg13g2_inv_1").unwrap());
    let message = format!("{:#}", truth_table(&cell, &runner).unwrap_err());
    assert!(message.contains("unrecognized parameter (toxx)"), "truth table: {message}");
    assert_eq!(cache_entries(&runner), 0);

    let table = TruthTable::new(vec!["A".into()], vec!["Y".into()], vec![vec![true], vec![false]]).unwrap();
    let arc = table.arcs().remove(0);
    fails_on_the_card(&runner, "arc deck", &arc_deck(&cell, &arc, 0, &[(38.1e-12, 3.8e-15)], &th).unwrap());
    fails_on_the_card(&runner, "charge deck", &charge_deck(&cell, "A", &arc.states[0], true, 38.1e-12, 3.8e-15, &th).unwrap());
    let target = format!("{}[w]", transistor_path(&cell, &cell.subckt.devices[0].name).unwrap());
    let message = format!("{:#}", instance_values(&cell, &[target], &runner).unwrap_err());
    assert!(message.contains("unrecognized parameter (toxx)"), "read-back: {message}");
    assert_eq!(cache_entries(&runner), 0);
}
