use anyhow::{Result, anyhow, bail};

#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub params: Vec<(String, String)>, // as written, in order
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub pins: Vec<String>,
    pub devices: Vec<Transistor>,
}

/// SPICE number with an engineering suffix (1e+06u, 130.00n, 2meg).
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let split = lower
        .char_indices()
        .find(|&(i, c)| {
            c.is_ascii_alphabetic() && !(c == 'e' && lower[i + 1..].starts_with(|d: char| d.is_ascii_digit() || d == '+' || d == '-'))
        })
        .map(|(i, _)| i)
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let value: f64 = mantissa.parse().map_err(|_| anyhow!("'{text}' is not a SPICE number"))?;
    let scale = match suffix {
        "" => 1.0,
        s if s.starts_with("meg") => 1e6,
        s if s.starts_with("mil") => 25.4e-6,
        s => match &s[..1] {
            "t" => 1e12,
            "g" => 1e9,
            "k" => 1e3,
            "m" => 1e-3,
            "u" => 1e-6,
            "n" => 1e-9,
            "p" => 1e-12,
            "f" => 1e-15,
            "a" => 1e-18,
            _ => bail!("'{text}' has an unknown suffix"),
        },
    };
    Ok(value * scale)
}

fn logical_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim_end();
        if let Some(rest) = line.trim_start().strip_prefix('+')
            && let Some(last) = lines.last_mut()
        {
            last.push(' ');
            last.push_str(rest.trim());
            continue;
        }
        lines.push(line.trim().to_string());
    }
    lines
}

/// Reads one subcircuit of a kit netlist. `scale` is metres per netlist length unit.
pub fn read_subckt(netlist: &str, cell: &str, scale: f64, devices: &[&str]) -> Result<Subckt> {
    let lines = logical_lines(netlist);
    let start = lines
        .iter()
        .position(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell
        })
        .ok_or_else(|| anyhow!("the kit netlist has no subcircuit {cell}"))?;
    let pins: Vec<String> = lines[start].split_whitespace().skip(2).map(|s| s.to_string()).collect();
    if pins.iter().any(|pin| pin.contains('=')) {
        bail!("{cell} has subcircuit parameters, which are not read");
    }
    let mut transistors = Vec::new();
    for line in &lines[start + 1..] {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if first.starts_with('*') {
            continue;
        }
        if first.eq_ignore_ascii_case(".ends") {
            if transistors.is_empty() {
                bail!("{cell} holds no transistor");
            }
            return Ok(Subckt { name: cell.to_string(), pins, devices: transistors });
        }
        if !first.to_ascii_lowercase().starts_with('x') || words.len() < 6 {
            bail!("{cell}: line '{line}' is not a transistor instance");
        }
        let model = words[5].to_string();
        if !devices.iter().any(|d| *d == model) {
            bail!("{cell}: {} uses {model}, which is not a device of the kit", words[0]);
        }
        let mut params = Vec::new();
        for word in &words[6..] {
            let (key, value) = word.split_once('=').ok_or_else(|| anyhow!("{cell}: '{word}' is not key=value"))?;
            params.push((key.to_ascii_lowercase(), value.to_string()));
        }
        let get = |key: &str| params.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str());
        let length = |key: &str| -> Result<f64> {
            let text = get(key).ok_or_else(|| anyhow!("{cell}: {} has no {key}", words[0]))?;
            Ok(spice_number(text)? * scale * 1e6)
        };
        let fingers = match get("nf").or(get("ng")) {
            Some(text) => spice_number(text)?.round() as u32,
            None => 1,
        };
        if let Some(m) = get("m")
            && spice_number(m)? != 1.0
        {
            bail!("{cell}: {} has m={m}, which is not read", words[0]);
        }
        transistors.push(Transistor {
            name: words[0].to_string(),
            drain: words[1].to_string(),
            gate: words[2].to_string(),
            source: words[3].to_string(),
            bulk: words[4].to_string(),
            model,
            w_um: length("w")?,
            l_um: length("l")?,
            fingers,
            params,
        });
    }
    bail!("{cell} has no .ends")
}

impl Subckt {
    /// The subcircuit as deck text.
    pub fn deck_text(&self) -> String {
        let mut text = format!(".subckt {} {}\n", self.name, self.pins.join(" "));
        for device in &self.devices {
            let params: Vec<String> = device.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
            text.push_str(&format!(
                "{} {} {} {} {} {} {}\n",
                device.name,
                device.drain,
                device.gate,
                device.source,
                device.bulk,
                device.model,
                params.join(" ")
            ));
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers() {
        assert!((spice_number("1e+06u").unwrap() - 1.0).abs() < 1e-12);
        assert!((spice_number("650000u").unwrap() - 0.65).abs() < 1e-12);
        assert!((spice_number("130.00n").unwrap() - 130e-9).abs() < 1e-20);
        assert!((spice_number("2meg").unwrap() - 2e6).abs() < 1e-6);
        assert!((spice_number("2.5e-6").unwrap() - 2.5e-6).abs() < 1e-18);
        assert!(spice_number("1.2q").is_err());
        assert!(spice_number("x1").is_err());
    }

    #[test]
    fn reads_a_cell() {
        let text =
            "* lib\n.subckt inv A Y VDD VSS\nXN Y A VSS VSS nmos w=0.74u\n+ l=0.13u ng=2 m=1\nXP Y A VDD VDD pmos w=1.12u l=0.13u\n.ends\n";
        let cell = read_subckt(text, "inv", 1.0, &["nmos", "pmos"]).unwrap();
        assert_eq!(cell.pins, ["A", "Y", "VDD", "VSS"]);
        assert_eq!(cell.devices.len(), 2);
        assert!((cell.devices[0].l_um - 0.13).abs() < 1e-9);
        assert_eq!(cell.devices[0].fingers, 2);
        assert!(read_subckt(text, "nand", 1.0, &["nmos", "pmos"]).is_err());
        assert!(read_subckt(text, "inv", 1.0, &["nmos"]).is_err());
        assert!(read_subckt(&text.replace(".ends", ""), "inv", 1.0, &["nmos", "pmos"]).is_err());
    }
}
