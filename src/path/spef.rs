use super::PathSet;
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::collections::BTreeMap;
use std::fmt::Write;

const FEMTO: f64 = 1e-15;

/// Agreement of a wire capacitance between the SPEF and the deck, as a share of the value.
const AGREEMENT: f64 = 1e-6;

/// SPEF of every net that a stage drives: the wire capacitance at the driver pin, and a
/// resistor of zero ohm to each load pin. OpenSTA counts a net whose loads no resistor reaches
/// as unannotated and leaves its capacitance out.
pub fn write(set: &PathSet) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(text, "*SPEF \"IEEE 1481-1998\"");
    let _ = writeln!(text, "*DESIGN \"paths\"");
    let _ = writeln!(text, "*DATE \"\"");
    let _ = writeln!(text, "*VENDOR \"ceslope\"");
    let _ = writeln!(text, "*PROGRAM \"ceslope check-paths\"");
    let _ = writeln!(text, "*VERSION \"{}\"", env!("CARGO_PKG_VERSION"));
    let _ = writeln!(text, "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"");
    let _ = writeln!(text, "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]");
    let _ = writeln!(text, "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY");
    let _ = writeln!(text, "\n*PORTS");
    for path in &set.paths {
        let _ = writeln!(text, "{} I\n{} O", path.input_port(), path.output_port());
    }
    for path in &set.paths {
        for (k, stage) in path.stages.iter().enumerate() {
            let cap = set.timing.wire / FEMTO;
            let driver = format!("{}:{}", stage.instance, stage.output);
            let load = match path.stages.get(k + 1) {
                Some(next) => (format!("*I {}:{} I", next.instance, next.input), format!("{}:{}", next.instance, next.input)),
                None => (format!("*P {} O", path.output_port()), path.output_port()),
            };
            let _ = writeln!(text, "\n*D_NET {} {cap}", stage.output_net);
            let _ = writeln!(text, "*CONN\n*I {driver} O\n{}", load.0);
            let _ = writeln!(text, "*CAP\n1 {driver} {cap}");
            let _ = writeln!(text, "*RES\n1 {driver} {} 0\n*END", load.1);
        }
    }
    Ok(text)
}

/// Total capacitance of every net of a SPEF file written as above, in farads. A net whose
/// header total differs from the sum of its capacitors fails.
pub fn read_caps(text: &str) -> Result<BTreeMap<String, f64>> {
    ensure!(text.lines().any(|line| line.trim() == "*C_UNIT 1 FF"), "the SPEF does not state *C_UNIT 1 FF");
    let mut caps = BTreeMap::new();
    let mut lines = text.lines().enumerate().map(|(n, line)| (n + 1, line.trim()));
    while let Some((number, line)) = lines.next() {
        let Some(rest) = line.strip_prefix("*D_NET ") else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let [net, total] = words[..] else { bail!("SPEF line {number}: '{line}' is not *D_NET NET CAP") };
        let total = value(total).with_context(|| format!("SPEF line {number}"))?;
        let mut sum = 0.0;
        let mut in_caps = false;
        let mut ended = false;
        for (number, line) in lines.by_ref() {
            match line {
                "*END" => {
                    ended = true;
                    break;
                }
                "*CAP" => in_caps = true,
                "*CONN" | "*RES" => in_caps = false,
                _ if in_caps => {
                    let words: Vec<&str> = line.split_whitespace().collect();
                    let [_, _, cap] = words[..] else { bail!("SPEF line {number}: '{line}' is not a ground capacitor") };
                    sum += value(cap).with_context(|| format!("SPEF line {number}"))?;
                }
                _ => {}
            }
        }
        ensure!(ended, "SPEF net {net} has no *END");
        ensure!(
            (sum - total).abs() <= AGREEMENT * total.abs().max(1e-9),
            "SPEF net {net} totals {total} fF but its capacitors sum to {sum} fF"
        );
        ensure!(caps.insert(net.to_string(), total * FEMTO).is_none(), "SPEF net {net} is written twice");
    }
    Ok(caps)
}

fn value(word: &str) -> Result<f64> {
    let value: f64 = word.parse().map_err(|_| anyhow!("'{word}' is not a number"))?;
    ensure!(value.is_finite() && value >= 0.0, "'{word}' is not a capacitance");
    Ok(value)
}

/// Wire capacitors of a path deck (`c_wire_NET NET 0 VALUE`), in farads.
pub fn deck_caps(deck: &str) -> Result<BTreeMap<String, f64>> {
    let mut caps = BTreeMap::new();
    for line in deck.lines().filter(|line| line.starts_with("c_wire_")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, net, "0", cap] = words[..] else { bail!("deck line '{line}' is not a wire capacitor to ground") };
        ensure!(name.strip_prefix("c_wire_") == Some(net), "deck line '{line}' names another net than it connects");
        let cap = crate::cell::netlist::spice_number(cap).with_context(|| format!("deck line '{line}'"))?;
        ensure!(caps.insert(net.to_string(), cap).is_none(), "the deck puts two wire capacitors on {net}");
    }
    Ok(caps)
}

/// Every net of the SPEF and the deck carries the same wire capacitance.
pub fn check(spef: &BTreeMap<String, f64>, deck: &BTreeMap<String, f64>) -> Result<()> {
    for (net, cap) in deck {
        let written = spef.get(net).ok_or_else(|| anyhow!("the SPEF has no net {net}, which the deck loads with {cap:e} F"))?;
        ensure!(
            (written - cap).abs() <= AGREEMENT * cap.abs(),
            "net {net} carries {:.6} fF in the SPEF and {:.6} fF in the deck",
            written / FEMTO,
            cap / FEMTO
        );
    }
    if let Some(net) = spef.keys().find(|net| !deck.contains_key(*net)) {
        bail!("the SPEF has net {net}, which the deck does not load");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const NET: &str = "*C_UNIT 1 FF\n*D_NET p_n1 2\n*CONN\n*I p_1:Y O\n*I p_2:A I\n*CAP\n1 p_1:Y 2\n*RES\n1 p_1:Y p_2:A 0\n*END\n";

    fn farads(values: &[(&str, f64)]) -> BTreeMap<String, f64> {
        values.iter().map(|(net, cap)| (net.to_string(), *cap)).collect()
    }

    #[test]
    fn reads_a_net() {
        assert_eq!(read_caps(NET).unwrap(), farads(&[("p_n1", 2e-15)]));
    }

    #[test]
    fn garbled_spef_fails() {
        assert!(read_caps(&NET.replace("1 p_1:Y 2", "1 p_1:Y two")).is_err());
        assert!(read_caps(&NET.replace("1 p_1:Y 2", "1 p_1:Y 3")).is_err());
        assert!(read_caps(&NET.replace("*END\n", "")).is_err());
        assert!(read_caps(&NET.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF")).is_err());
        assert!(read_caps(&format!("{NET}{}", NET.replace("*C_UNIT 1 FF\n", ""))).is_err());
    }

    #[test]
    fn deck_and_spef_must_agree() {
        let deck = deck_caps("x1 a b c\nc_wire_p_n1 p_n1 0 2.000000e-15\nc_load_p out_p 0 5e-15\n").unwrap();
        assert_eq!(deck, farads(&[("p_n1", 2e-15)]));
        check(&read_caps(NET).unwrap(), &deck).unwrap();
        assert!(check(&farads(&[("p_n1", 2.00001e-15)]), &deck).is_err());
        check(&farads(&[("p_n1", 2.000001e-15)]), &deck).unwrap();
        assert!(check(&farads(&[("p_n1", 1.99999e-15)]), &deck).is_err());
        assert!(check(&farads(&[]), &deck).is_err());
        assert!(check(&farads(&[("p_n1", 2e-15), ("p_n2", 2e-15)]), &deck).is_err());
        assert!(deck_caps("c_wire_p_n1 p_n2 0 2e-15\n").is_err());
        assert!(deck_caps("c_wire_p_n1 p_n1 0 2e-15\nc_wire_p_n1 p_n1 0 2e-15\n").is_err());
        assert!(deck_caps("c_wire_p_n1 p_n1 0 2x\n").is_err());
    }
}
