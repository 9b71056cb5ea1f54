use anyhow::{Result, anyhow, bail};

#[derive(Debug, Clone, PartialEq)]
pub struct LefPin {
    pub name: String,
    pub direction: String, // INPUT, OUTPUT, INOUT
    pub usage: String,     // SIGNAL, POWER, GROUND
}

#[derive(Debug, Clone)]
pub struct Macro {
    pub name: String,
    pub width: f64,
    pub height: f64,
    pub pins: Vec<LefPin>,
}

impl Macro {
    pub fn area(&self) -> f64 {
        self.width * self.height
    }

    pub fn signal_pins(&self, direction: &str) -> Vec<String> {
        self.pins.iter().filter(|p| p.usage == "SIGNAL" && p.direction == direction).map(|p| p.name.clone()).collect()
    }
}

/// Size and pins of one MACRO of a cell LEF.
pub fn read_macro(lef: &str, cell: &str) -> Result<Macro> {
    let mut lines = lef.lines().map(|l| l.trim());
    lines
        .by_ref()
        .find(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() == 2 && words[0] == "MACRO" && words[1] == cell
        })
        .ok_or_else(|| anyhow!("the kit LEF has no MACRO {cell}"))?;
    let mut size = None;
    let mut pins = Vec::new();
    let mut pin: Option<LefPin> = None;
    let mut depth = 0; // PORT and OBS blocks inside a PIN or the macro
    for line in lines {
        let words: Vec<&str> = line.trim_end_matches(';').split_whitespace().collect();
        match words.as_slice() {
            ["END", name] if *name == cell => {
                let (width, height) = size.ok_or_else(|| anyhow!("MACRO {cell} has no SIZE"))?;
                if pins.is_empty() {
                    bail!("MACRO {cell} has no PIN");
                }
                return Ok(Macro { name: cell.to_string(), width, height, pins });
            }
            ["SIZE", width, "BY", height] if pin.is_none() => {
                size = Some((width.parse::<f64>()?, height.parse::<f64>()?));
            }
            ["PIN", name] if pin.is_none() && depth == 0 => {
                pin = Some(LefPin { name: name.to_string(), direction: String::new(), usage: "SIGNAL".into() });
            }
            ["DIRECTION", direction, ..] if depth == 0 => {
                if let Some(p) = pin.as_mut() {
                    p.direction = direction.to_string();
                }
            }
            ["USE", usage] if depth == 0 => {
                if let Some(p) = pin.as_mut() {
                    p.usage = usage.to_string();
                }
            }
            ["PORT"] | ["OBS"] => depth += 1,
            ["END"] if depth > 0 => depth -= 1,
            ["END", name] if depth == 0 && pin.as_ref().is_some_and(|p| p.name == *name) => {
                let done = pin.take().unwrap();
                if done.direction.is_empty() {
                    bail!("PIN {name} of {cell} has no DIRECTION");
                }
                pins.push(done);
            }
            _ => {}
        }
    }
    bail!("MACRO {cell} has no END")
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "MACRO inv\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n    END\n  END A\n  PIN Y\n    DIRECTION OUTPUT ;\n  END Y\n  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;\n  END VPWR\n  OBS\n    LAYER li1 ;\n  END\nEND inv\n";

    #[test]
    fn reads_size_and_pins() {
        let cell = read_macro(LEF, "inv").unwrap();
        assert!((cell.area() - 1.38 * 2.72).abs() < 1e-12);
        assert_eq!(cell.signal_pins("INPUT"), ["A"]);
        assert_eq!(cell.signal_pins("OUTPUT"), ["Y"]);
        assert_eq!(cell.pins.len(), 3);
    }

    #[test]
    fn missing_parts_fail() {
        assert!(read_macro(LEF, "nand").is_err());
        assert!(read_macro(&LEF.replace("  SIZE 1.380 BY 2.720 ;\n", ""), "inv").is_err());
        assert!(read_macro(&LEF.replace("END inv\n", ""), "inv").is_err());
    }
}
