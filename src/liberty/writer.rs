use super::header::{Header, LOAD_VARIABLE, SLEW_VARIABLE};
use std::fmt::Write;

#[derive(Debug, Clone)]
pub struct Library {
    pub name: String,
    pub command: String, // the command line that wrote the file
    pub header: Header,
    pub rails: Vec<Rail>,
    pub cells: Vec<CellModel>,
}

#[derive(Debug, Clone)]
pub struct Rail {
    pub pin: String,
    pub voltage: f64,
    pub pg_type: String,
}

#[derive(Debug, Clone)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub slews: Vec<f64>, // index in the header's time unit
    pub loads: Vec<f64>, // index in the header's capacitance unit
    pub rails: Vec<String>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

#[derive(Debug, Clone)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

#[derive(Debug, Clone)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub timing: Vec<Timing>,
}

/// Tables are [slew][load] in the header's time unit.
#[derive(Debug, Clone)]
pub struct Timing {
    pub related_pin: String,
    pub sense: String,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
}

fn number(value: f64) -> String {
    let text = format!("{value:.7}");
    let trimmed = text.trim_end_matches('0');
    if trimmed.ends_with('.') { format!("{trimmed}0") } else { trimmed.to_string() }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

impl Library {
    /// One template per distinct grid, in cell order.
    pub fn grids(&self) -> Vec<(&[f64], &[f64])> {
        let mut grids: Vec<(&[f64], &[f64])> = Vec::new();
        for cell in &self.cells {
            let grid = (cell.slews.as_slice(), cell.loads.as_slice());
            if !grids.contains(&grid) {
                grids.push(grid);
            }
        }
        grids
    }

    pub fn template_name(&self, cell: &CellModel) -> String {
        let grid = (cell.slews.as_slice(), cell.loads.as_slice());
        let number = self.grids().iter().position(|g| *g == grid).unwrap_or(0) + 1;
        format!("ceslope_delay_{}x{}_{number}", cell.slews.len(), cell.loads.len())
    }

    fn table(&self, out: &mut String, cell: &CellModel, kind: &str, values: &[Vec<f64>]) {
        let indent = "        ";
        let _ = writeln!(out, "{indent}{kind} ({}) {{", self.template_name(cell));
        let _ = writeln!(out, "{indent}  index_1 (\"{}\");", list(&cell.slews));
        let _ = writeln!(out, "{indent}  index_2 (\"{}\");", list(&cell.loads));
        let rows: Vec<String> = values.iter().map(|row| format!("{indent}    \"{}\"", list(row))).collect();
        let _ = writeln!(out, "{indent}  values ( \\\n{} \\\n{indent}  );", rows.join(", \\\n"));
        let _ = writeln!(out, "{indent}}}");
    }

    pub fn write(&self) -> String {
        let h = &self.header;
        let mut out = String::new();
        let _ = writeln!(out, "/* Written by ceslope: {} */", self.command);
        let _ = writeln!(out, "library ({}) {{", self.name);
        out.push_str("  technology (cmos);\n  delay_model : table_lookup;\n");

        // UNITS
        let _ = writeln!(out, "  time_unit : \"{}\";", h.time_unit);
        let _ = writeln!(out, "  voltage_unit : \"{}\";", h.voltage_unit);
        let _ = writeln!(out, "  current_unit : \"{}\";", h.current_unit);
        let _ = writeln!(out, "  leakage_power_unit : \"{}\";", h.leakage_power_unit);
        let _ = writeln!(out, "  pulling_resistance_unit : \"{}\";", h.pulling_resistance_unit);
        let _ = writeln!(out, "  capacitive_load_unit ({}, {});", number(h.capacitive_load_unit.value), h.capacitive_load_unit.unit);

        // THRESHOLDS
        for (key, value) in [
            ("input_threshold_pct_rise", h.input_threshold_pct_rise),
            ("input_threshold_pct_fall", h.input_threshold_pct_fall),
            ("output_threshold_pct_rise", h.output_threshold_pct_rise),
            ("output_threshold_pct_fall", h.output_threshold_pct_fall),
            ("slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise),
            ("slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall),
            ("slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise),
            ("slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall),
            ("slew_derate_from_library", h.slew_derate_from_library),
            ("nom_process", h.nom_process),
            ("nom_temperature", h.nom_temperature),
            ("nom_voltage", h.nom_voltage),
        ] {
            let _ = writeln!(out, "  {key} : {};", number(value));
        }

        // OPERATING CONDITIONS
        let oc = &h.operating_conditions;
        let _ = writeln!(out, "  operating_conditions ({}) {{", oc.name);
        let _ = writeln!(out, "    process : {};", number(oc.process));
        let _ = writeln!(out, "    temperature : {};", number(oc.temperature));
        let _ = writeln!(out, "    voltage : {};", number(oc.voltage));
        if let Some(tree) = &oc.tree_type {
            let _ = writeln!(out, "    tree_type : {tree};");
        }
        out.push_str("  }\n");
        let _ = writeln!(out, "  default_operating_conditions : {};", h.default_operating_conditions);
        for rail in &self.rails {
            let _ = writeln!(out, "  voltage_map ({}, {});", rail.pin, number(rail.voltage));
        }

        // TEMPLATES
        for (number, (slews, loads)) in self.grids().iter().enumerate() {
            let _ = writeln!(out, "  lu_table_template (ceslope_delay_{}x{}_{}) {{", slews.len(), loads.len(), number + 1);
            let _ = writeln!(out, "    variable_1 : {SLEW_VARIABLE};");
            let _ = writeln!(out, "    variable_2 : {LOAD_VARIABLE};");
            let _ = writeln!(out, "    index_1 (\"{}\");", list(slews));
            let _ = writeln!(out, "    index_2 (\"{}\");", list(loads));
            out.push_str("  }\n");
        }

        for cell in &self.cells {
            self.write_cell(&mut out, cell);
        }
        out.push_str("}\n");
        out
    }

    fn write_cell(&self, out: &mut String, cell: &CellModel) {
        let _ = writeln!(out, "  cell ({}) {{", cell.name);
        let _ = writeln!(out, "    area : {};", number(cell.area));
        let power = self.rails.iter().find(|r| r.pg_type == "primary_power" && cell.rails.contains(&r.pin));
        let ground = self.rails.iter().find(|r| r.pg_type == "primary_ground" && cell.rails.contains(&r.pin));
        for rail in self.rails.iter().filter(|r| cell.rails.contains(&r.pin)) {
            let _ = writeln!(out, "    pg_pin ({}) {{", rail.pin);
            let _ = writeln!(out, "      pg_type : {};", rail.pg_type);
            let _ = writeln!(out, "      voltage_name : {};", rail.pin);
            out.push_str("    }\n");
        }
        let related = |out: &mut String| {
            if let Some(power) = power {
                let _ = writeln!(out, "      related_power_pin : {};", power.pin);
            }
            if let Some(ground) = ground {
                let _ = writeln!(out, "      related_ground_pin : {};", ground.pin);
            }
        };
        for pin in &cell.inputs {
            let _ = writeln!(out, "    pin ({}) {{", pin.name);
            out.push_str("      direction : input;\n");
            let _ = writeln!(out, "      capacitance : {};", number(0.5 * (pin.rise_capacitance + pin.fall_capacitance)));
            let _ = writeln!(out, "      rise_capacitance : {};", number(pin.rise_capacitance));
            let _ = writeln!(out, "      fall_capacitance : {};", number(pin.fall_capacitance));
            related(out);
            out.push_str("    }\n");
        }
        for pin in &cell.outputs {
            let _ = writeln!(out, "    pin ({}) {{", pin.name);
            out.push_str("      direction : output;\n");
            let _ = writeln!(out, "      function : \"{}\";", pin.function);
            related(out);
            for timing in &pin.timing {
                out.push_str("      timing () {\n");
                let _ = writeln!(out, "        related_pin : \"{}\";", timing.related_pin);
                let _ = writeln!(out, "        timing_sense : {};", timing.sense);
                out.push_str("        timing_type : combinational;\n");
                self.table(out, cell, "cell_rise", &timing.cell_rise);
                self.table(out, cell, "rise_transition", &timing.rise_transition);
                self.table(out, cell, "cell_fall", &timing.cell_fall);
                self.table(out, cell, "fall_transition", &timing.fall_transition);
                out.push_str("      }\n");
            }
            out.push_str("    }\n");
        }
        out.push_str("  }\n");
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_seven_decimals() {
        assert_eq!(number(0.0113250), "0.011325");
        assert_eq!(number(1.0), "1.0");
        assert_eq!(number(-0.0021), "-0.0021");
        assert_eq!(number(25.0), "25.0");
    }
}
