use super::header::{Header, LOAD_VARIABLE, SLEW_VARIABLE};
use super::sigma::SIGMA_TYPE;
use super::table::Table2;
use anyhow::{Result, ensure};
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
    pub capacitance: f64,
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
    pub sigma: Option<Sigma>,
}

/// LVF sigma of one arc on its own axes. Tables are [slew][load] in the header's time unit.
#[derive(Debug, Clone, PartialEq)]
pub struct Sigma {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
}

/// Liberty name of each sigma table, in the order they are written.
pub const SIGMA_TABLES: [&str; 4] =
    ["ocv_sigma_cell_rise", "ocv_sigma_rise_transition", "ocv_sigma_cell_fall", "ocv_sigma_fall_transition"];

impl Sigma {
    /// The tables in the order of [`SIGMA_TABLES`].
    pub fn tables(&self) -> [&Vec<Vec<f64>>; 4] {
        [&self.cell_rise, &self.rise_transition, &self.cell_fall, &self.fall_transition]
    }

    /// Axes must rise strictly, every table must fit them, and every entry must be finite and not negative.
    pub fn check(&self) -> Result<()> {
        for (kind, values) in SIGMA_TABLES.iter().zip(self.tables()) {
            let table = Table2::new(self.slews.clone(), self.loads.clone(), values.clone()).map_err(|error| error.context(*kind))?;
            for value in table.values.iter().flatten() {
                ensure!(value.is_finite() && *value >= 0.0, "{kind} holds {value}, which is no sigma");
            }
        }
        Ok(())
    }
}

fn number(value: f64) -> String {
    let text = format!("{value:.7}");
    let trimmed = text.trim_end_matches('0');
    if trimmed.ends_with('.') { format!("{trimmed}0") } else { trimmed.to_string() }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

fn template(out: &mut String, name: &str, slews: &[f64], loads: &[f64]) {
    let _ = writeln!(out, "  lu_table_template ({name}) {{");
    let _ = writeln!(out, "    variable_1 : {SLEW_VARIABLE};");
    let _ = writeln!(out, "    variable_2 : {LOAD_VARIABLE};");
    let _ = writeln!(out, "    index_1 (\"{}\");", list(slews));
    let _ = writeln!(out, "    index_2 (\"{}\");", list(loads));
    out.push_str("  }\n");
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

    /// One sigma template per distinct sigma grid, in the order the arcs are written.
    pub fn sigma_grids(&self) -> Vec<(&[f64], &[f64])> {
        let mut grids: Vec<(&[f64], &[f64])> = Vec::new();
        let arcs = self.cells.iter().flat_map(|cell| &cell.outputs).flat_map(|pin| &pin.timing);
        for sigma in arcs.filter_map(|timing| timing.sigma.as_ref()) {
            let grid = (sigma.slews.as_slice(), sigma.loads.as_slice());
            if !grids.contains(&grid) {
                grids.push(grid);
            }
        }
        grids
    }

    pub fn sigma_template_name(&self, sigma: &Sigma) -> String {
        let grid = (sigma.slews.as_slice(), sigma.loads.as_slice());
        let number = self.sigma_grids().iter().position(|g| *g == grid).unwrap_or(0) + 1;
        format!("ceslope_sigma_{}x{}_{number}", sigma.slews.len(), sigma.loads.len())
    }

    fn table(out: &mut String, kind: &str, template: &str, sigma_type: Option<&str>, axes: (&[f64], &[f64]), values: &[Vec<f64>]) {
        let indent = "        ";
        let _ = writeln!(out, "{indent}{kind} ({template}) {{");
        if let Some(sigma_type) = sigma_type {
            let _ = writeln!(out, "{indent}  sigma_type : {sigma_type};");
        }
        let _ = writeln!(out, "{indent}  index_1 (\"{}\");", list(axes.0));
        let _ = writeln!(out, "{indent}  index_2 (\"{}\");", list(axes.1));
        let rows: Vec<String> = values.iter().map(|row| format!("{indent}    \"{}\"", list(row))).collect();
        let _ = writeln!(out, "{indent}  values ( \\\n{} \\\n{indent}  );", rows.join(", \\\n"));
        let _ = writeln!(out, "{indent}}}");
    }

    /// # Panics
    /// On a sigma that fails [`Sigma::check`], because its tables would not fit their template.
    /// Holds every sigma table against its own axes before a write, naming the arc of the first
    /// that fails, so that a bad table stops the run with an error rather than in `write`.
    pub fn check_sigma(&self) -> anyhow::Result<()> {
        for cell in &self.cells {
            for pin in &cell.outputs {
                for timing in &pin.timing {
                    if let Some(sigma) = &timing.sigma {
                        sigma.check().map_err(|error| {
                            anyhow::anyhow!("sigma of {} {} from {}: {error:#}", cell.name, pin.name, timing.related_pin)
                        })?;
                    }
                }
            }
        }
        Ok(())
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
        for (number, (slews, loads)) in self.grids().into_iter().enumerate() {
            template(&mut out, &format!("ceslope_delay_{}x{}_{}", slews.len(), loads.len(), number + 1), slews, loads);
        }
        for (number, (slews, loads)) in self.sigma_grids().into_iter().enumerate() {
            template(&mut out, &format!("ceslope_sigma_{}x{}_{}", slews.len(), loads.len(), number + 1), slews, loads);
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
            let _ = writeln!(out, "      capacitance : {};", number(pin.capacitance));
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
                let template = self.template_name(cell);
                let grid = (cell.slews.as_slice(), cell.loads.as_slice());
                Self::table(out, "cell_rise", &template, None, grid, &timing.cell_rise);
                Self::table(out, "rise_transition", &template, None, grid, &timing.rise_transition);
                Self::table(out, "cell_fall", &template, None, grid, &timing.cell_fall);
                Self::table(out, "fall_transition", &template, None, grid, &timing.fall_transition);

                if let Some(sigma) = &timing.sigma {
                    if let Err(error) = sigma.check() {
                        panic!("sigma of {} {} from {}: {error:#}", cell.name, pin.name, timing.related_pin);
                    }
                    let template = self.sigma_template_name(sigma);
                    let grid = (sigma.slews.as_slice(), sigma.loads.as_slice());
                    for (kind, values) in SIGMA_TABLES.iter().zip(sigma.tables()) {
                        Self::table(out, kind, &template, Some(SIGMA_TYPE), grid, values);
                    }
                }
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
    use crate::liberty::header::{read_header, read_header_file};
    use crate::liberty::reader::parse_liberty;
    use crate::liberty::table::Table2;

    fn library() -> Library {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
        let path = format!("{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        let header = read_header_file(path, "sg13g2_nor2_2").unwrap();
        let table = |base: f64| vec![vec![base, base + 0.1, base + 0.3], vec![base + 0.2, base + 0.4, base + 0.9]];
        let timing = Timing {
            related_pin: "A".into(),
            sense: "negative_unate".into(),
            cell_rise: table(1.0),
            cell_fall: table(2.0),
            rise_transition: table(3.0),
            fall_transition: table(4.0),
            sigma: None,
        };
        let cell = CellModel {
            name: "sg13g2_nor2_2".into(),
            area: 10.8864,
            slews: vec![0.0186, 0.0966],
            loads: vec![0.001, 0.0234, 0.039],
            rails: vec!["VDD".into(), "VSS".into()],
            inputs: vec![InputPin { name: "A".into(), capacitance: 0.00655, rise_capacitance: 0.0065, fall_capacitance: 0.0066 }],
            outputs: vec![OutputPin { name: "Y".into(), function: "(!A&!B)".into(), timing: vec![timing] }],
        };
        let rails = vec![
            Rail { pin: "VDD".into(), voltage: 1.2, pg_type: "primary_power".into() },
            Rail { pin: "VSS".into(), voltage: 0.0, pg_type: "primary_ground".into() },
        ];
        Library { name: "test".into(), command: "ceslope test".into(), header, rails, cells: vec![cell] }
    }

    #[test]
    fn header_and_tables_read_back_by_value() {
        let written = library();
        let text = written.write();
        assert!(text.starts_with("/* Written by ceslope: ceslope test */"));
        let read = parse_liberty(&text).unwrap();
        let h = &written.header;
        assert_eq!(read.simple("time_unit"), Some(h.time_unit.as_str()));
        assert_eq!(read.simple("current_unit"), Some("1uA"));
        assert_eq!(read.simple("leakage_power_unit"), Some("1pW"));
        assert_eq!(read.complex("capacitive_load_unit").unwrap(), ["1.0", "pf"]);
        assert_eq!(read.simple("slew_upper_threshold_pct_fall"), Some("80.0"));
        assert_eq!(read.simple("nom_voltage"), Some("1.2"));
        let conditions = read.group("operating_conditions", &h.operating_conditions.name).unwrap();
        assert_eq!(conditions.simple("voltage"), Some("1.2"));

        let cell = read.group("cell", "sg13g2_nor2_2").unwrap();
        let pin = cell.group("pin", "A").unwrap();
        assert_eq!(pin.simple("rise_capacitance"), Some("0.0065"));
        assert_eq!(pin.simple("fall_capacitance"), Some("0.0066"));
        let timing = cell.group("pin", "Y").unwrap().groups_of("timing").next().unwrap();
        // each table keeps its own kind, rows follow slew and columns follow load
        for (kind, base) in [("cell_rise", 1.0), ("cell_fall", 2.0), ("rise_transition", 3.0), ("fall_transition", 4.0)] {
            let table = Table2::from_group(timing.groups_of(kind).next().unwrap()).unwrap();
            assert_eq!(table.index_1, [0.0186, 0.0966]);
            assert_eq!(table.values[1][2], base + 0.9, "{kind}");
        }
    }

    #[test]
    fn one_template_per_grid() {
        let mut written = library();
        let mut other = written.cells[0].clone();
        other.name = "other".into();
        other.loads = vec![0.001, 0.05, 0.1];
        written.cells.push(other.clone());
        written.cells.push(CellModel { name: "third".into(), ..other });
        assert_eq!(written.grids().len(), 2);
        assert_eq!(written.template_name(&written.cells[2]), "ceslope_delay_2x3_2");
        parse_liberty(&written.write()).unwrap();
    }

    // NOMINAL CASE

    const NOMINAL_CASE: &str = "tests/cases/liberty/nominal_two_cells.lib";
    const NOMINAL_COMMAND: &str = "cargo test --release --locked --lib liberty::writer::tests::write_nominal_case -- --ignored";

    // Two cells on different grids, with rails, two arcs on one output and numbers that trim or round.
    fn nominal_library() -> Library {
        let header = read_header(include_str!("../../tests/cases/liberty/placeholder_header.lib"), "case_inv_1").unwrap();
        let ramp = |base: f64, rows: usize, columns: usize| -> Vec<Vec<f64>> {
            (0..rows).map(|i| (0..columns).map(|j| base + 0.0113250 * (i * columns + j) as f64 + 1e-9 * j as f64).collect()).collect()
        };
        let timing = |pin: &str, sense: &str, base: f64, rows: usize, columns: usize| Timing {
            related_pin: pin.into(),
            sense: sense.into(),
            cell_rise: ramp(base, rows, columns),
            cell_fall: ramp(base + 0.1, rows, columns),
            rise_transition: ramp(base + 0.2, rows, columns),
            fall_transition: ramp(base + 0.3, rows, columns),
            sigma: None,
        };
        let input = |name: &str, rise: f64, fall: f64| InputPin {
            name: name.into(),
            capacitance: (rise + fall) / 2.0,
            rise_capacitance: rise,
            fall_capacitance: fall,
        };
        let rails = vec![
            Rail { pin: "VPWR".into(), voltage: 1.4, pg_type: "primary_power".into() },
            Rail { pin: "VGND".into(), voltage: 0.0, pg_type: "primary_ground".into() },
        ];
        let inverter = CellModel {
            name: "case_inv_1".into(),
            area: 3.7536,
            slews: vec![0.5, 1.25, 4.0],
            loads: vec![0.02, 0.123456789],
            rails: vec!["VPWR".into(), "VGND".into()],
            inputs: vec![input("A", 1.1, 1.3)],
            outputs: vec![OutputPin { name: "Y".into(), function: "!A".into(), timing: vec![timing("A", "negative_unate", 0.01, 3, 2)] }],
        };
        let nand = CellModel {
            name: "case_nand2_1".into(),
            area: 1.0,
            slews: vec![0.5, 4.0],
            loads: vec![0.02, 0.1, 0.5],
            rails: vec!["VPWR".into(), "VGND".into()],
            inputs: vec![input("A", 2.0, 2.25), input("B", 2.125, 2.0)],
            outputs: vec![OutputPin {
                name: "Y".into(),
                function: "(!A)|(!B)".into(),
                timing: vec![timing("A", "negative_unate", 0.02, 2, 3), timing("B", "negative_unate", 0.025, 2, 3)],
            }],
        };
        Library { name: header.library.clone(), command: NOMINAL_COMMAND.into(), header, rails, cells: vec![inverter, nand] }
    }

    #[test]
    #[ignore = "writes the committed nominal case"]
    fn write_nominal_case() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(NOMINAL_CASE);
        std::fs::write(&path, nominal_library().write()).unwrap();
    }

    #[test]
    fn nominal_case_is_unchanged() {
        let committed = include_str!("../../tests/cases/liberty/nominal_two_cells.lib");
        assert!(nominal_library().write() == committed, "the writer no longer reproduces {NOMINAL_CASE}");
    }

    #[test]
    fn numbers_keep_seven_decimals() {
        assert_eq!(number(0.0113250), "0.011325");
        assert_eq!(number(1.0), "1.0");
        assert_eq!(number(-0.0021), "-0.0021");
        assert_eq!(number(25.0), "25.0");
    }
}
