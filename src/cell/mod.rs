pub mod arcs;
pub mod bench;
pub mod draws;
pub mod lef;
pub mod logic;
pub mod montecarlo;
pub mod netlist;
pub mod nominal;
pub mod pincap;
pub mod sensitivity;

use crate::kit::{Corner, Kit, Load};
use crate::spice::deck;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;

/// A kit cell at one corner, ready for deck generation.
#[derive(Debug, Clone)]
pub struct Cell {
    pub kit: Kit,
    pub corner: Corner,
    pub subckt: netlist::Subckt,
    pub layout: lef::Macro,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub models: String,
    pub spiceinit: String,
}

impl Cell {
    pub fn prepare(kit: &Kit, corner: &Corner, name: &str, load: Load) -> Result<Cell> {
        if !kit.has_cell(name) {
            bail!("{name} is not a cell of kit {}", kit.name);
        }
        let netlist_path = crate::kit::expand_path(&kit.netlist)?;
        let netlist_text = std::fs::read_to_string(&netlist_path).with_context(|| format!("reading {}", netlist_path.display()))?;
        let device_names: Vec<&str> = kit.devices.iter().map(|d| d.name.as_str()).collect();
        let subckt = netlist::read_subckt(&netlist_text, name, kit.netlist_scale, &device_names)?;
        for device in &subckt.devices {
            kit.check_size(&device.model, device.w_um, device.l_um, device.fingers).with_context(|| format!("{name} {}", device.name))?;
        }

        let lef_path = crate::kit::expand_path(&kit.lef)?;
        let lef_text = std::fs::read_to_string(&lef_path).with_context(|| format!("reading {}", lef_path.display()))?;
        let layout = lef::read_macro(&lef_text, name)?;

        // pin order follows the subcircuit, directions follow the LEF
        let direction = |pin: &str| layout.pins.iter().find(|p| p.name == pin).map(|p| (p.direction.as_str(), p.usage.as_str()));
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for pin in &subckt.pins {
            if kit.rail_level(pin, corner.vdd).is_some() {
                continue;
            }
            match direction(pin) {
                Some(("INPUT", "SIGNAL")) => inputs.push(pin.clone()),
                Some(("OUTPUT", "SIGNAL")) => outputs.push(pin.clone()),
                Some((dir, usage)) => bail!("{name} pin {pin} is {dir} {usage} in the LEF, which is not handled"),
                None => bail!("{name} pin {pin} is not in the LEF"),
            }
        }
        if inputs.is_empty() || outputs.is_empty() {
            bail!("{name} has {} inputs and {} outputs", inputs.len(), outputs.len());
        }
        let (models, spiceinit) = deck::model_block(kit, corner, load)?;
        Ok(Cell { kit: kit.clone(), corner: corner.clone(), subckt, layout, inputs, outputs, models, spiceinit })
    }

    pub fn name(&self) -> &str {
        &self.subckt.name
    }

    pub fn vdd(&self) -> f64 {
        self.corner.vdd
    }

    /// Sources for the rail pins of the subcircuit.
    pub fn rails(&self) -> String {
        let mut text = String::new();
        for pin in &self.subckt.pins {
            if let Some(level) = self.kit.rail_level(pin, self.vdd()) {
                text.push_str(&format!("vrail_{0} rail_{0} 0 {1}\n", pin.to_ascii_lowercase(), deck::num(level)));
            }
        }
        text
    }

    /// One instance line; `nets` maps every signal pin to a net.
    pub fn instance(&self, name: &str, nets: &BTreeMap<&str, String>) -> Result<String> {
        let mut line = format!("x{name}");
        for pin in &self.subckt.pins {
            if self.kit.rail_level(pin, self.vdd()).is_some() {
                line.push_str(&format!(" rail_{}", pin.to_ascii_lowercase()));
            } else {
                let net = nets.get(pin.as_str()).ok_or_else(|| anyhow!("instance {name} of {} leaves pin {pin} open", self.name()))?;
                line.push_str(&format!(" {net}"));
            }
        }
        line.push_str(&format!(" {}\n", self.name()));
        Ok(line)
    }

    /// Values every template shares.
    pub fn common(&self) -> BTreeMap<&'static str, String> {
        let mut values = BTreeMap::new();
        values.insert("cell", self.name().to_string());
        values.insert("models", self.models.clone());
        values.insert("temp", format!("{}", self.corner.temp));
        values.insert("subckt", self.subckt.deck_text());
        values.insert("rails", self.rails());
        values.insert("seed", self.kit.seed_base.to_string());
        values
    }
}

/// Solver options shared by every cell deck. Iteration limits are counts, never seconds.
pub const OPTIONS: &str = "method=gear itl1=500 itl4=100";
