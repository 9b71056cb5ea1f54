use crate::spice::deck::num;
use crate::spice::measure::Measures;
use anyhow::{Result, anyhow, bail, ensure};
use nom::{
    IResult, Parser,
    bytes::complete::{tag, take_till1},
    character::complete::{space0, space1},
    combinator::all_consuming,
    multi::separated_list1,
    number::complete::double,
    sequence::{preceded, separated_pair, terminated},
};
use std::fmt::Write;

/// Transient settings of one run, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tran {
    pub step: f64,
    pub stop: f64,
    pub max_step: f64,
}

/// A value that a run sets with `alter` before its transient.
#[derive(Debug, Clone, PartialEq)]
pub enum Setting {
    /// `@device[param]`, for example a load capacitance or an instance delvto
    Param { device: String, param: String, value: f64 },
    /// the PWL list of a voltage source, as (time, volts) pairs
    Pwl { source: String, points: Vec<(f64, f64)> },
    /// `@device[param]` moved from the instance's own value, which the deck reads before its
    /// first run and every run reports as `own_K`
    Shift { device: String, param: String, value: f64 },
}

impl Setting {
    fn target(&self) -> String {
        match self {
            Setting::Param { device, param, .. } | Setting::Shift { device, param, .. } => format!("@{device}[{param}]"),
            Setting::Pwl { source, .. } => format!("@{source}[pwl]"),
        }
    }

    fn is_pwl(&self) -> bool {
        matches!(self, Setting::Pwl { .. })
    }

    fn literal(&self) -> Result<String> {
        match self {
            Setting::Param { value, .. } | Setting::Shift { value, .. } => {
                ensure!(value.is_finite(), "{} is set to {value}", self.target());
                Ok(num(*value))
            }
            Setting::Pwl { source, points } => {
                ensure!(!points.is_empty(), "PWL of {source} has no point");
                let mut words = Vec::new();
                for (time, volts) in points {
                    // ngspice reads "a -b" inside a vector as one subtraction
                    if !(*time >= 0.0 && *volts >= 0.0 && time.is_finite() && volts.is_finite()) {
                        bail!("PWL of {source} holds ({time}, {volts}); a vector literal takes no negative value");
                    }
                    words.push(num(*time));
                    words.push(num(*volts));
                }
                Ok(format!("[ {} ]", words.join(" ")))
            }
        }
    }

    /// Values as the deck writes them, which is what ngspice must read back.
    fn asked(&self) -> Vec<f64> {
        let written = |value: f64| num(value).parse::<f64>().unwrap_or(f64::NAN);
        match self {
            Setting::Param { value, .. } | Setting::Shift { value, .. } => vec![written(*value)],
            Setting::Pwl { points, .. } => points.iter().flat_map(|(t, v)| [written(*t), written(*v)]).collect(),
        }
    }
}

/// Least and greatest voltage that a node must show over a run, each within `slack` volts.
#[derive(Debug, Clone, PartialEq)]
pub struct Level {
    pub node: String,
    pub least: f64,
    pub greatest: f64,
    pub slack: f64,
}

/// One transient of a loop deck.
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub settings: Vec<Setting>,
    pub stop_when: Vec<String>, // conditions that must all hold to end the run early
    pub tran: Tran,
    pub measures: Vec<(String, String)>, // name, `meas tran` text after the name
    pub levels: Vec<Level>,
}

/// Read-back and level tolerances. Parameters print at ten digits, PWL lists at six.
const PARAM_AGREEMENT: f64 = 1e-7;
const PWL_AGREEMENT: f64 = 1e-5;
pub const LEVEL_AGREEMENT: f64 = 1e-6; // volts

const RUN_OPEN: &str = "ceslope-run";
const RUN_CLOSE: &str = "ceslope-end";
const OWN_OPEN: &str = "ceslope-own";
const OWN_CLOSE: &str = "ceslope-own-end";
const PWL_LINE: &str = "ceslope-pwl";

fn setting_name(k: usize) -> String {
    format!("setting_{k}")
}

/// Name of the value that a shifted setting had before the deck's first run.
pub fn own_name(k: usize) -> String {
    format!("own_{k}")
}

fn least_name(k: usize) -> String {
    format!("least_{k}")
}

fn greatest_name(k: usize) -> String {
    format!("greatest_{k}")
}

/// The `.control` block of a loop deck. Every run writes its values as literals and
/// destroys its plot once its lines are printed.
pub fn block(runs: &[Run]) -> Result<String> {
    ensure!(!runs.is_empty(), "a loop deck needs at least one run");
    let first = &runs[0];
    let targets: Vec<String> = first.settings.iter().map(Setting::target).collect();
    let names: Vec<&str> = first.measures.iter().map(|(name, _)| name.as_str()).collect();
    let nodes: Vec<&str> = first.levels.iter().map(|level| level.node.as_str()).collect();

    let mut text = format!(".control\n{CPU_START}set numdgt=10\n");
    let shifted: Vec<usize> = (0..first.settings.len()).filter(|k| matches!(first.settings[*k], Setting::Shift { .. })).collect();
    if !shifted.is_empty() {
        for k in &shifted {
            let _ = writeln!(text, "let {} = {}", own_name(*k), first.settings[*k].target());
        }
        let names: Vec<String> = shifted.iter().map(|k| own_name(*k)).collect();
        let _ = writeln!(text, "echo {OWN_OPEN}\nprint {}\necho {OWN_CLOSE}", names.join(" "));
    }
    for (r, run) in runs.iter().enumerate() {
        // the same parameters, measures and nodes in every run, so no run inherits a value
        let these: Vec<String> = run.settings.iter().map(Setting::target).collect();
        ensure!(these == targets, "run {r} sets {these:?}, run 0 sets {targets:?}");
        let kinds = |settings: &[Setting]| settings.iter().map(std::mem::discriminant).collect::<Vec<_>>();
        ensure!(kinds(&run.settings) == kinds(&first.settings), "run {r} sets its values in other ways than run 0");
        let measured: Vec<&str> = run.measures.iter().map(|(name, _)| name.as_str()).collect();
        ensure!(measured == names, "run {r} measures {measured:?}, run 0 measures {names:?}");
        let watched: Vec<&str> = run.levels.iter().map(|level| level.node.as_str()).collect();
        ensure!(watched == nodes, "run {r} watches {watched:?}, run 0 watches {nodes:?}");
        for name in &names {
            ensure!(name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_'), "measure name '{name}'");
        }

        let _ = writeln!(text, "* RUN {r}");
        for setting in &run.settings {
            let _ = writeln!(text, "alter {} = {}", setting.target(), setting.literal()?);
        }
        if !run.stop_when.is_empty() {
            let conditions: Vec<String> = run.stop_when.iter().map(|c| format!("when {c}")).collect();
            let _ = writeln!(text, "stop {}", conditions.join(" "));
        }
        let _ = writeln!(text, "tran {} {} 0 {}", num(run.tran.step), num(run.tran.stop), num(run.tran.max_step));
        if !run.stop_when.is_empty() {
            text.push_str("delete all\n");
        }
        for (name, spec) in &run.measures {
            let _ = writeln!(text, "meas tran {name} {spec}");
        }
        let mut printed: Vec<String> = names.iter().map(|n| n.to_string()).collect();
        for (k, level) in run.levels.iter().enumerate() {
            let _ = writeln!(text, "let {} = vecmin(v({}))", least_name(k), level.node);
            let _ = writeln!(text, "let {} = vecmax(v({}))", greatest_name(k), level.node);
            printed.push(least_name(k));
            printed.push(greatest_name(k));
        }
        let mut lists = Vec::new();
        for (k, setting) in run.settings.iter().enumerate() {
            let _ = writeln!(text, "let {} = {}", setting_name(k), setting.target());
            if setting.is_pwl() {
                lists.push(k);
            } else {
                printed.push(setting_name(k));
            }
        }
        let _ = writeln!(text, "echo {RUN_OPEN} {r}");
        if !printed.is_empty() {
            let _ = writeln!(text, "print {}", printed.join(" "));
        }
        for k in lists {
            let _ = writeln!(text, "echo {PWL_LINE} {k} $&{}", setting_name(k));
        }
        let _ = writeln!(text, "echo {RUN_CLOSE} {r}");
        text.push_str("destroy all\n");
    }
    text.push_str(CPU_END);
    text.push_str("rusage space\nquit\n.endc\n");
    Ok(text)
}

/// `.control` block that prints the listed `@device[param]` values after an operating point.
pub fn read_block(targets: &[String]) -> Result<String> {
    ensure!(!targets.is_empty(), "nothing to read");
    let mut text = format!(".control\n{CPU_START}set numdgt=10\nop\n");
    for (k, target) in targets.iter().enumerate() {
        let _ = writeln!(text, "let {} = {target}", setting_name(k));
    }
    let _ = writeln!(text, "echo {RUN_OPEN} 0");
    let names: Vec<String> = (0..targets.len()).map(setting_name).collect();
    let _ = writeln!(text, "print {}", names.join(" "));
    let _ = writeln!(text, "echo {RUN_CLOSE} 0\n{CPU_END}rusage space\nquit\n.endc");
    Ok(text)
}

/// Values that a `read_block` printed, in the order asked.
pub fn parse_reads(stdout: &str, count: usize) -> Result<Vec<f64>> {
    let (printed, _) = printed_runs(stdout)?;
    ensure!(printed.len() == 1, "the read deck printed {} blocks", printed.len());
    ensure!(printed[0].values.len() == count, "the read deck printed {} of {count} values", printed[0].values.len());
    (0..count)
        .map(|k| printed[0].values.get(&setting_name(k)).copied().filter(|v| v.is_finite()).ok_or_else(|| anyhow!("no value {k}")))
        .collect()
}

// LINE PARSERS

fn name_value(line: &str) -> IResult<&str, (&str, f64)> {
    let name = take_till1(|c: char| c.is_whitespace() || c == '=');
    all_consuming(terminated(separated_pair(name, (space0, tag("="), space0), double), space0)).parse(line)
}

fn marker<'a>(word: &'static str) -> impl Parser<&'a str, Output = usize, Error = nom::error::Error<&'a str>> {
    all_consuming(terminated(preceded((tag(word), space1), nom::character::complete::usize), space0))
}

fn pwl_line(line: &str) -> IResult<&str, (usize, Vec<f64>)> {
    let values = separated_list1(space1, double);
    all_consuming(terminated((preceded((tag(PWL_LINE), space1), nom::character::complete::usize), preceded(space1, values)), space0))
        .parse(line)
}

fn program_size(line: &str) -> IResult<&str, f64> {
    let head = (space0, tag("Maximum ngspice program size"), space0, tag("="), space0);
    all_consuming(terminated(preceded(head, double), (space0, tag("MB."), space0))).parse(line)
}

fn cpu_line(line: &str) -> IResult<&str, (&str, &str, u64)> {
    let word = || take_till1(|c: char| c.is_whitespace());
    let fields = (preceded((tag(CPU_MARK), space1), word()), preceded(space1, word()), preceded(space1, nom::character::complete::u64));
    all_consuming(terminated(fields, space0)).parse(line)
}

/// What one run printed: its measures, level and read-back values.
#[derive(Debug, Default)]
struct Printed {
    values: Measures,
    lists: Vec<(usize, Vec<f64>)>,
}

fn printed_runs(log: &str) -> Result<(Vec<Printed>, Option<Measures>)> {
    let mut runs: Vec<Printed> = Vec::new();
    let mut open: Option<usize> = None;
    let mut own: Option<Measures> = None;
    let mut in_own = false;
    for (number, raw) in log.lines().enumerate() {
        let line = raw.trim();
        if in_own {
            if line == OWN_CLOSE {
                in_own = false;
            } else if let Ok((_, (name, value))) = name_value(line) {
                let values = own.get_or_insert_default();
                ensure!(values.insert(name.to_ascii_lowercase(), value).is_none(), "line {}: {name} is printed twice", number + 1);
            } else {
                bail!("line {}: unrecognised line among the own values: {line:?}", number + 1);
            }
            continue;
        }
        if line == OWN_OPEN && open.is_none() {
            ensure!(own.is_none() && runs.is_empty(), "line {}: own values printed twice or after a run", number + 1);
            own = Some(Measures::new());
            in_own = true;
            continue;
        }
        if let Some(r) = open {
            if let Ok((_, closed)) = marker(RUN_CLOSE).parse(line) {
                ensure!(closed == r, "line {}: run {r} closed as run {closed}", number + 1);
                open = None;
            } else if let Ok((_, (k, values))) = pwl_line(line) {
                runs[r].lists.push((k, values));
            } else if let Ok((_, (name, value))) = name_value(line) {
                // print prefixes a vector of another plot with the plot name
                let name = name.rsplit('.').next().unwrap_or(name).to_ascii_lowercase();
                ensure!(runs[r].values.insert(name.clone(), value).is_none(), "line {}: run {r} prints {name} twice", number + 1);
            } else {
                bail!("line {}: unrecognised line in run {r}: {line:?}", number + 1);
            }
        } else if let Ok((_, r)) = marker(RUN_OPEN).parse(line) {
            ensure!(r == runs.len(), "line {}: run {r} printed where run {} was due", number + 1, runs.len());
            runs.push(Printed::default());
            open = Some(r);
        }
    }
    if let Some(r) = open {
        bail!("the log ends inside run {r}");
    }
    ensure!(!in_own, "the log ends inside the own values");
    Ok((runs, own))
}

fn close(asked: f64, read: f64, share: f64) -> bool {
    (asked - read).abs() <= share * asked.abs().max(read.abs()) + 1e-30
}

/// Measures of every run of a loop deck, from its standard output. Each run must print every
/// measure, every read-back equal to what it asked for and every level it was given.
pub fn parse_runs(stdout: &str, runs: &[Run]) -> Result<Vec<Measures>> {
    let (printed, own) = printed_runs(stdout)?;
    ensure!(printed.len() == runs.len(), "the deck printed {} of its {} runs", printed.len(), runs.len());
    let shifted: Vec<usize> =
        runs.first().map_or(vec![], |run| (0..run.settings.len()).filter(|k| matches!(run.settings[*k], Setting::Shift { .. })).collect());
    let mut owns = Vec::new();
    for k in &shifted {
        let value = own.as_ref().and_then(|values| values.get(&own_name(*k)).copied());
        let value = value.filter(|v| v.is_finite()).ok_or_else(|| anyhow!("the deck printed no own value of setting {k}"))?;
        owns.push((own_name(*k), value));
    }
    ensure!(own.as_ref().map_or(0, |values| values.len()) == shifted.len(), "the deck printed own values of settings it does not shift");
    let mut results = Vec::new();
    for (r, (run, got)) in runs.iter().zip(&printed).enumerate() {
        let value = |name: &str| -> Result<f64> {
            let value = *got.values.get(name).ok_or_else(|| anyhow!("run {r} printed no {name}"))?;
            ensure!(value.is_finite(), "run {r} printed {name} = {value}");
            Ok(value)
        };

        // SETTINGS READ BACK
        for (k, setting) in run.settings.iter().enumerate() {
            let asked = setting.asked();
            let read = match setting {
                Setting::Param { .. } | Setting::Shift { .. } => vec![value(&setting_name(k))?],
                Setting::Pwl { .. } => got
                    .lists
                    .iter()
                    .find(|(index, _)| *index == k)
                    .map(|(_, values)| values.clone())
                    .ok_or_else(|| anyhow!("run {r} printed no read-back of {}", setting.target()))?,
            };
            let share = if setting.is_pwl() { PWL_AGREEMENT } else { PARAM_AGREEMENT };
            let agree = read.len() == asked.len() && asked.iter().zip(&read).all(|(a, b)| close(*a, *b, share));
            ensure!(agree, "run {r} asked {} = {asked:?} and read back {read:?}", setting.target());
        }

        // INPUT LEVELS
        for (k, level) in run.levels.iter().enumerate() {
            let least = value(&least_name(k))?;
            let greatest = value(&greatest_name(k))?;
            ensure!(
                (least - level.least).abs() <= level.slack && (greatest - level.greatest).abs() <= level.slack,
                "run {r}: v({}) spans {least} to {greatest} V where {} to {} V was asked",
                level.node,
                level.least,
                level.greatest
            );
        }

        let mut measures = Measures::new();
        for (name, _) in &run.measures {
            measures.insert(name.clone(), value(name)?);
        }
        let expected = run.measures.len() + 2 * run.levels.len() + run.settings.iter().filter(|s| !s.is_pwl()).count();
        ensure!(got.values.len() == expected, "run {r} printed {} values where {expected} were due", got.values.len());
        for (name, value) in &owns {
            measures.insert(name.clone(), *value);
        }
        for k in &shifted {
            measures.insert(setting_name(*k), value(&setting_name(*k))?);
        }
        results.push(measures);
    }
    Ok(results)
}

// CPU TIME AFTER THE NETLIST IS READ
// ngspice takes its analysis time from the wall clock, so load on the core stretches it. The
// deck prints its own CPU time from /proc instead, at the start and end of its .control block.
// The runner starts ngspice as the leader of a process group, so the group of any command that
// the deck runs is the ngspice process. Each line names that process, to catch any other.
const CPU_MARK: &str = "ceslope-cpu";
pub const CPU_START: &str = "set ceslope_pid = `cut -d \" \" -f 5 /proc/self/stat`\necho ceslope-cpu start `cat /proc/$ceslope_pid/comm` `cut -d \" \" -f 1 /proc/$ceslope_pid/schedstat`\n";
pub const CPU_END: &str = "echo ceslope-cpu end `cat /proc/$ceslope_pid/comm` `cut -d \" \" -f 1 /proc/$ceslope_pid/schedstat`\n";

/// CPU seconds of ngspice between the start and end of the deck's .control block, which leaves
/// out reading and expanding the netlist.
pub fn floor_seconds(stdout: &str) -> Result<f64> {
    let mut start = None;
    let mut end = None;
    for (number, raw) in stdout.lines().enumerate() {
        let line = raw.trim();
        if !line.starts_with(CPU_MARK) {
            continue;
        }
        let (_, (which, process, nanoseconds)) =
            cpu_line(line).map_err(|_| anyhow!("line {}: unrecognised CPU line {line:?}", number + 1))?;
        ensure!(process == "ngspice", "line {}: the CPU line reads process {process}, not ngspice", number + 1);
        let slot = match which {
            "start" => &mut start,
            "end" => &mut end,
            _ => bail!("line {}: unrecognised CPU line {line:?}", number + 1),
        };
        ensure!(slot.replace(nanoseconds).is_none(), "line {}: a second {which} CPU line", number + 1);
    }
    let (Some(start), Some(end)) = (start, end) else { bail!("the deck printed no start and end CPU lines") };
    ensure!(end > start, "the CPU time falls from {start} ns to {end} ns");
    Ok((end - start) as f64 * 1e-9)
}

/// Largest memory, in MB, that ngspice reported for itself at the end of the deck.
pub fn peak_megabytes(stdout: &str) -> Result<f64> {
    let found: Vec<f64> = stdout.lines().filter_map(|line| program_size(line).ok().map(|(_, v)| v)).collect();
    found.last().copied().ok_or_else(|| anyhow!("the deck printed no program size"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(load: f64, ramp: &[(f64, f64)]) -> Run {
        Run {
            settings: vec![
                Setting::Param { device: "cload".into(), param: "capacitance".into(), value: load },
                Setting::Pwl { source: "va".into(), points: ramp.to_vec() },
            ],
            stop_when: vec!["time > 1e-10".into(), "v(y) < 0.18".into()],
            tran: Tran { step: 2e-12, stop: 6e-8, max_step: 2e-12 },
            measures: vec![("delay".into(), "trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1".into())],
            levels: vec![Level { node: "a".into(), least: 0.0, greatest: 1.8, slack: LEVEL_AGREEMENT }],
        }
    }

    const RAMP: &[(f64, f64)] = &[(0.0, 0.0), (5e-11, 0.0), (1e-10, 1.8)];

    fn printed(r: usize, delay: &str, load: &str, least: &str, list: &str) -> String {
        format!(
            "ceslope-run {r}\ndelay = {delay}\nleast_0 = {least}\ngreatest_0 = 1.8000000000e+00\nsetting_0 = {load}\nceslope-pwl 1 {list}\nceslope-end {r}\n"
        )
    }

    const LIST: &str = "0 0 5E-11 0 1E-10 1.8";

    #[test]
    fn block_writes_literals_and_destroys_each_plot() {
        let text = block(&[run(1e-15, RAMP), run(2e-15, RAMP)]).unwrap();
        assert!(text.contains("alter @cload[capacitance] = 1.000000e-15\n"));
        assert!(text.contains("alter @va[pwl] = [ 0.000000e0 0.000000e0 5.000000e-11 0.000000e0 1.000000e-10 1.800000e0 ]\n"));
        assert!(text.contains("stop when time > 1e-10 when v(y) < 0.18\ntran 2.000000e-12 6.000000e-8 0 2.000000e-12\ndelete all\n"));
        assert_eq!(text.matches("destroy all").count(), 2);
        for word in ["compose", "while", "autostop", "$&setting_0["] {
            assert!(!text.contains(word), "{word}");
        }
    }

    #[test]
    fn block_refuses_negative_vector_values_and_unequal_runs() {
        assert!(block(&[run(1e-15, &[(0.0, 0.02), (1e-9, -0.02)])]).is_err());
        let mut other = run(1e-15, RAMP);
        other.settings.pop();
        assert!(block(&[run(1e-15, RAMP), other]).is_err());
        let mut unmeasured = run(1e-15, RAMP);
        unmeasured.measures.clear();
        assert!(block(&[run(1e-15, RAMP), unmeasured]).is_err());
        assert!(block(&[]).is_err());
    }

    #[test]
    fn reads_runs_in_order() {
        let runs = [run(1e-15, RAMP), run(2e-15, RAMP)];
        let log = format!(
            "noise\n{}{}",
            printed(0, "3.1000000000e-11", "1.0000000000e-15", "0.0000000000e+00", LIST),
            printed(1, "3.9000000000e-11", "2.0000000000e-15", "0.0000000000e+00", LIST)
        );
        let results = parse_runs(&log, &runs).unwrap();
        assert_eq!(results[0]["delay"], 3.1e-11);
        assert_eq!(results[1]["delay"], 3.9e-11);
    }

    #[test]
    fn read_back_that_differs_fails() {
        let runs = [run(1e-15, RAMP)];
        let wrong = printed(0, "3.1e-11", "1.0000002000e-15", "0", LIST);
        assert!(parse_runs(&wrong, &runs).unwrap_err().to_string().contains("read back"));
        let just = printed(0, "3.1e-11", "1.0000000500e-15", "0", LIST);
        parse_runs(&just, &runs).unwrap();
        // a vector that ngspice shortened by reading "a -b" as a subtraction
        let short = printed(0, "3.1e-11", "1e-15", "0", "0 0 5E-11 0 1E-10");
        assert!(parse_runs(&short, &runs).is_err());
        let moved = printed(0, "3.1e-11", "1e-15", "0", "0 0 5.0001E-11 0 1E-10 1.8");
        assert!(parse_runs(&moved, &runs).is_err());
    }

    #[test]
    fn input_level_outside_its_state_fails() {
        let runs = [run(1e-15, RAMP)];
        assert!(parse_runs(&printed(0, "3.1e-11", "1e-15", "0.0000011", LIST), &runs).is_err());
        parse_runs(&printed(0, "3.1e-11", "1e-15", "0.0000009", LIST), &runs).unwrap();
    }

    #[test]
    fn missing_garbled_or_extra_lines_fail() {
        let runs = [run(1e-15, RAMP), run(2e-15, RAMP)];
        let good = printed(0, "3.1e-11", "1e-15", "0", LIST);
        // run 1 never printed
        assert!(parse_runs(&good, &runs).is_err());
        let second = printed(1, "3.1e-11", "2e-15", "0", LIST);
        // a failed measure leaves its line out
        let failed = format!("{good}{}", second.replace("delay = 3.1e-11\n", ""));
        assert!(parse_runs(&failed, &runs).unwrap_err().to_string().contains("delay"));
        let garbled = format!("{good}{}", second.replace("3.1e-11", "3.1x-11"));
        assert!(parse_runs(&garbled, &runs).is_err());
        let extra = format!("{good}{}", second.replace("delay = 3.1e-11\n", "delay = 3.1e-11\nslew = 1e-11\n"));
        assert!(parse_runs(&extra, &runs).is_err());
        let cut = format!("{good}{}", &second[..second.len() - 14]);
        assert!(parse_runs(&cut, &runs).is_err());
        let swapped = format!("{second}{good}");
        assert!(parse_runs(&swapped, &runs).is_err());
        parse_runs(&format!("{good}{second}"), &runs).unwrap();
    }

    fn shifted(value: f64) -> Run {
        let mut shifted = run(1e-15, RAMP);
        shifted.settings.push(Setting::Shift { device: "m.xdut.x0.mn".into(), param: "delvto".into(), value });
        shifted
    }

    fn own_block(own: &str) -> String {
        format!("ceslope-own\nown_2 = {own}\nceslope-own-end\n")
    }

    fn with_shift(r: usize, shift: &str) -> String {
        printed(r, "3.1e-11", "1e-15", "0", LIST).replace("ceslope-pwl", &format!("setting_2 = {shift}\nceslope-pwl"))
    }

    #[test]
    fn a_shift_reports_the_own_value_read_before_the_first_run() {
        let runs = [shifted(-0.006), shifted(-0.022)];
        let text = block(&runs).unwrap();
        let own_at = text.find("let own_2 = @m.xdut.x0.mn[delvto]\n").unwrap();
        assert!(own_at < text.find("* RUN 0").unwrap(), "{text}");
        assert!(text.contains("alter @m.xdut.x0.mn[delvto] = -6.000000e-3\n"), "{text}");

        let log = format!("{}{}{}", own_block("-1.4000000000e-02"), with_shift(0, "-6.0e-03"), with_shift(1, "-2.2e-02"));
        let results = parse_runs(&log, &runs).unwrap();
        assert_eq!((results[0]["own_2"], results[0]["setting_2"]), (-0.014, -0.006));
        assert_eq!((results[1]["own_2"], results[1]["setting_2"]), (-0.014, -0.022));

        // no own values, a garbled one, one printed after a run, or a read-back that differs
        let runs_only = format!("{}{}", with_shift(0, "-6.0e-03"), with_shift(1, "-2.2e-02"));
        assert!(parse_runs(&runs_only, &runs).unwrap_err().to_string().contains("no own value"));
        assert!(parse_runs(&log.replace("own_2 = -1.4000000000e-02", "own_2 = -1.4x-02"), &runs).is_err());
        let late = format!("{}{}{}", with_shift(0, "-6.0e-03"), own_block("-1.4e-02"), with_shift(1, "-2.2e-02"));
        assert!(parse_runs(&late, &runs).is_err());
        assert!(parse_runs(&log.replace("setting_2 = -2.2e-02", "setting_2 = -2.0e-02"), &runs).is_err());

        // a run that sets the same target in another way
        let mut other = run(1e-15, RAMP);
        other.settings.push(Setting::Param { device: "m.xdut.x0.mn".into(), param: "delvto".into(), value: -0.006 });
        assert!(block(&[shifted(-0.006), other]).is_err());
    }

    #[test]
    fn reads_are_parsed_in_order() {
        let text = read_block(&["@m.xdut.x0.mn[delvto]".into(), "@c_y[capacitance]".into()]).unwrap();
        assert!(text.contains("let setting_1 = @c_y[capacitance]\n"));
        let stdout = "ceslope-run 0\nsetting_0 = 0.0000000000e+00\nsetting_1 = 2.0000000000e-15\nceslope-end 0\n";
        assert_eq!(parse_reads(stdout, 2).unwrap(), [0.0, 2e-15]);
        assert!(parse_reads(stdout, 3).is_err());
        assert!(parse_reads(&stdout.replace("2.0000000000e-15", "nan"), 2).is_err());
        assert!(read_block(&[]).is_err());
    }

    #[test]
    fn floor_and_size_are_read() {
        let log = "x\nceslope-cpu start ngspice 12666168\nTotal analysis time (seconds) = 0.258817\nceslope-cpu end ngspice 223562129\n";
        assert!((floor_seconds(log).unwrap() - 0.210895961).abs() < 1e-12);
        // missing, repeated, garbled, falling or from another process
        assert!(floor_seconds("ceslope-cpu start ngspice 12666168\n").is_err());
        assert!(floor_seconds(&format!("{log}ceslope-cpu end ngspice 323562129\n")).is_err());
        assert!(floor_seconds(&log.replace("223562129", "22356x129")).is_err());
        assert!(floor_seconds(&log.replace("end ngspice", "end")).is_err());
        assert!(floor_seconds(&log.replace("223562129", "2666168")).is_err());
        assert!(floor_seconds(&log.replace("start ngspice", "start bash")).is_err());
        assert!(floor_seconds(&log.replace("end ngspice", "finish ngspice")).is_err());
        assert_eq!(peak_megabytes("Maximum ngspice program size =   72.047 MB.\n").unwrap(), 72.047);
        assert!(peak_megabytes("Current ngspice program size =   66.254 MB.\n").is_err());
    }
}
