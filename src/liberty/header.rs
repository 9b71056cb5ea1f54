use std::path::Path;

use anyhow::{Context, Result, bail, ensure};

use super::reader::{Group, parse_kit_library};
use super::table::parse_numbers;

pub const SLEW_VARIABLE: &str = "input_net_transition";
pub const LOAD_VARIABLE: &str = "total_output_net_capacitance";

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library: String,

    // UNITS
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: CapacitiveLoadUnit,

    // THRESHOLDS
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,

    // NOMINAL CORNER
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: OperatingConditions,

    pub template: Template,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CapacitiveLoadUnit {
    pub value: f64,
    pub unit: String, // pf or ff
}

impl CapacitiveLoadUnit {
    pub fn scale(&self) -> f64 {
        let farads = if self.unit.eq_ignore_ascii_case("ff") { 1e-15 } else { 1e-12 };
        self.value * farads
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub tree_type: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    pub name: String,
    pub variable_1: String,
    pub variable_2: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub placeholder: bool, // axes were taken from the cell's own cell_rise table
}

impl Template {
    pub fn slew_is_index_1(&self) -> bool {
        self.variable_1 == SLEW_VARIABLE
    }

    pub fn slew_axis(&self) -> &[f64] {
        if self.slew_is_index_1() { &self.index_1 } else { &self.index_2 }
    }

    pub fn load_axis(&self) -> &[f64] {
        if self.slew_is_index_1() { &self.index_2 } else { &self.index_1 }
    }
}

// UNIT SCALES

/// SI value of a Liberty unit such as "1ns", "1uA", "1pW" or "1kohm".
///
/// # Panics
/// On text that is not a unit. Every unit held by a [`Header`] has been
/// checked by [`try_scale`] when it was read.
pub fn scale(unit: &str) -> f64 {
    try_scale(unit).unwrap_or_else(|error| panic!("{error}"))
}

pub fn try_scale(unit: &str) -> Result<f64> {
    let text = unit.trim();
    let split = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).with_context(|| format!("unit `{unit}` has no dimension"))?;
    let (number, rest) = text.split_at(split);
    let number: f64 = number.parse().with_context(|| format!("unit `{unit}` has no leading number"))?;

    let prefix = match rest.strip_suffix("ohm") {
        Some(prefix) => prefix,
        None => {
            let base = rest.chars().last().unwrap_or(' ');
            ensure!("sVAWFf".contains(base), "unit `{unit}` has no known dimension");
            &rest[..rest.len() - 1]
        }
    };

    let multiplier = match prefix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" | "K" => 1e3,
        "M" => 1e6,
        _ => bail!("unit `{unit}` has an unknown prefix `{prefix}`"),
    };
    Ok(number * multiplier)
}

/// True for the stand-in axes 1, 2, ..., n that some kits put in templates.
pub fn is_placeholder(index: &[f64]) -> bool {
    !index.is_empty() && index.iter().enumerate().all(|(position, &value)| value == (position + 1) as f64)
}

// READING

pub fn read_header_file(path: impl AsRef<Path>, cell: &str) -> Result<Header> {
    let path = path.as_ref();
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    read_header(&text, cell).with_context(|| format!("in {}", path.display()))
}

pub fn read_header(text: &str, cell: &str) -> Result<Header> {
    let library = parse_kit_library(text, Some(cell))?;
    let name = library.name().context("library group has no name")?.to_string();
    let label = format!("library {name}");

    let text_of =
        |key: &str| -> Result<String> { library.simple(key).map(str::to_string).with_context(|| format!("{label} has no {key}")) };
    let number_of = |key: &str| number(&library, key, &label);
    let unit_of = |key: &str, dimension: &str| -> Result<String> {
        let unit = text_of(key)?;
        let ends = match dimension {
            "ohm" => unit.ends_with("ohm"),
            _ => unit.ends_with(dimension),
        };
        ensure!(ends, "{label}: {key} `{unit}` is not in {dimension}");
        try_scale(&unit).with_context(|| format!("{label}: {key}"))?;
        Ok(unit)
    };

    let default_operating_conditions = text_of("default_operating_conditions")?;
    let operating_conditions = operating_conditions(&library, &default_operating_conditions, &label)?;

    Ok(Header {
        time_unit: unit_of("time_unit", "s")?,
        voltage_unit: unit_of("voltage_unit", "V")?,
        current_unit: unit_of("current_unit", "A")?,
        leakage_power_unit: unit_of("leakage_power_unit", "W")?,
        pulling_resistance_unit: unit_of("pulling_resistance_unit", "ohm")?,
        capacitive_load_unit: capacitive_load_unit(&library, &label)?,

        input_threshold_pct_rise: number_of("input_threshold_pct_rise")?,
        input_threshold_pct_fall: number_of("input_threshold_pct_fall")?,
        output_threshold_pct_rise: number_of("output_threshold_pct_rise")?,
        output_threshold_pct_fall: number_of("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: number_of("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: number_of("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: number_of("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: number_of("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: number_of("slew_derate_from_library")?,

        nom_voltage: number_of("nom_voltage")?,
        nom_temperature: number_of("nom_temperature")?,
        nom_process: number_of("nom_process")?,
        default_operating_conditions,
        operating_conditions,

        template: delay_template(&library, cell, &label)?,
        library: name,
    })
}

fn number(group: &Group, key: &str, label: &str) -> Result<f64> {
    let text = group.simple(key).with_context(|| format!("{label} has no {key}"))?;
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("{label}: {key} `{text}` is not a number"),
    }
}

fn capacitive_load_unit(library: &Group, label: &str) -> Result<CapacitiveLoadUnit> {
    let args = library.complex("capacitive_load_unit").with_context(|| format!("{label} has no capacitive_load_unit"))?;
    let [value, unit] = args else {
        bail!("{label}: capacitive_load_unit needs a number and a unit, found {args:?}");
    };

    let value: f64 = value.trim().parse().with_context(|| format!("{label}: capacitive_load_unit value `{value}`"))?;
    let unit = unit.trim().to_ascii_lowercase();
    ensure!(unit == "pf" || unit == "ff", "{label}: capacitive_load_unit `{unit}` is neither pf nor ff");
    Ok(CapacitiveLoadUnit { value, unit })
}

fn operating_conditions(library: &Group, name: &str, label: &str) -> Result<OperatingConditions> {
    let group = library.group("operating_conditions", name).with_context(|| format!("{label} has no operating_conditions group {name}"))?;
    let label = format!("operating_conditions {name}");

    Ok(OperatingConditions {
        name: name.to_string(),
        process: number(group, "process", &label)?,
        voltage: number(group, "voltage", &label)?,
        temperature: number(group, "temperature", &label)?,
        tree_type: group.simple("tree_type").map(str::to_string),
    })
}

// DELAY TEMPLATE

// Flops list their constraint arcs first, so the template comes from the
// first timing group that carries a cell_rise table.
fn first_cell_rise(cell: &Group) -> Option<&Group> {
    cell.groups_of("pin").flat_map(|pin| pin.groups_of("timing")).find_map(|timing| timing.groups_of("cell_rise").next())
}

fn delay_template(library: &Group, cell_name: &str, label: &str) -> Result<Template> {
    let cell = library.group("cell", cell_name).with_context(|| format!("{label} has no cell {cell_name}"))?;
    let cell_rise = first_cell_rise(cell).with_context(|| format!("cell {cell_name} has no cell_rise table"))?;
    let name = cell_rise.name().with_context(|| format!("cell {cell_name}: cell_rise names no template"))?;
    let template = library.group("lu_table_template", name).with_context(|| format!("{label} has no lu_table_template {name}"))?;
    let label = format!("lu_table_template {name}");

    let variable = |key: &str| template.simple(key).map(str::to_string).with_context(|| format!("{label} has no {key}"));
    let variable_1 = variable("variable_1")?;
    let variable_2 = variable("variable_2")?;
    let pair = (variable_1.as_str(), variable_2.as_str());
    ensure!(
        pair == (SLEW_VARIABLE, LOAD_VARIABLE) || pair == (LOAD_VARIABLE, SLEW_VARIABLE),
        "{label} has variables {variable_1} and {variable_2}, expected {SLEW_VARIABLE} and {LOAD_VARIABLE}"
    );

    let index = |group: &Group, key: &str, label: &str| -> Result<Vec<f64>> {
        let args = group.complex(key).with_context(|| format!("{label} has no {key}"))?;
        parse_numbers(args).with_context(|| format!("{label} {key}"))
    };
    let mut index_1 = index(template, "index_1", &label)?;
    let mut index_2 = index(template, "index_2", &label)?;

    // Stand-in template axes are replaced by the ones the cell's own table carries.
    let placeholder = is_placeholder(&index_1) || is_placeholder(&index_2);
    if placeholder {
        let label = format!("cell {cell_name} cell_rise");
        index_1 = index(cell_rise, "index_1", &label)?;
        index_2 = index(cell_rise, "index_2", &label)?;
    }

    for (key, axis) in [("index_1", &index_1), ("index_2", &index_2)] {
        ensure!(axis.len() >= 2, "{label}: {key} has fewer than 2 points");
        ensure!(axis.windows(2).all(|pair| pair[0] < pair[1]), "{label}: {key} does not rise strictly");
    }

    Ok(Template { name: name.to_string(), variable_1, variable_2, index_1, index_2, placeholder })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::writer::{CellModel, InputPin, Library, OutputPin, Timing};

    fn thresholds(header: &Header) -> [f64; 9] {
        [
            header.input_threshold_pct_rise,
            header.input_threshold_pct_fall,
            header.output_threshold_pct_rise,
            header.output_threshold_pct_fall,
            header.slew_lower_threshold_pct_rise,
            header.slew_lower_threshold_pct_fall,
            header.slew_upper_threshold_pct_rise,
            header.slew_upper_threshold_pct_fall,
            header.slew_derate_from_library,
        ]
    }

    fn kit_header(relative: &str, cell: &str) -> Header {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit tests");
        read_header_file(format!("{root}/{relative}"), cell).unwrap()
    }

    const CASE: &str = include_str!("../../tests/cases/liberty/placeholder_header.lib");

    #[test]
    fn unit_scales() {
        assert_eq!(scale("1ns"), 1e-9);
        assert_eq!(scale("1uA"), 1e-6);
        assert_eq!(scale("1mA"), 1e-3);
        assert_eq!(scale("1pW"), 1e-12);
        assert_eq!(scale("1nW"), 1e-9);
        assert_eq!(scale("1kohm"), 1e3);
        assert_eq!(scale("1V"), 1.0);
        assert_eq!(scale("10ps"), 10.0 * 1e-12);
        assert!(try_scale("1xs").is_err());
        assert!(try_scale("ns").is_err());
        assert!(try_scale("1nQ").is_err());
    }

    #[test]
    fn placeholder_axes() {
        assert!(is_placeholder(&[1.0, 2.0, 3.0]));
        assert!(!is_placeholder(&[1.0, 2.0, 4.0]));
        assert!(!is_placeholder(&[0.0, 1.0, 2.0]));
        assert!(!is_placeholder(&[]));
    }

    #[test]
    fn sky130_hd_header() {
        let header = kit_header("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__a21oi_1");

        assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!(
            [&header.time_unit, &header.voltage_unit, &header.current_unit, &header.leakage_power_unit, &header.pulling_resistance_unit],
            ["1ns", "1V", "1mA", "1nW", "1kohm"]
        );
        assert_eq!(header.capacitive_load_unit, CapacitiveLoadUnit { value: 1.0, unit: "pf".into() });
        assert_eq!(header.capacitive_load_unit.scale(), 1e-12);

        assert_eq!(thresholds(&header), [50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0, 1.0]);
        assert_eq!([header.nom_voltage, header.nom_temperature, header.nom_process], [1.8, 25.0, 1.0]);

        assert_eq!(header.default_operating_conditions, "tt_025C_1v80");
        assert_eq!(
            header.operating_conditions,
            OperatingConditions {
                name: "tt_025C_1v80".into(),
                process: 1.0,
                voltage: 1.8,
                temperature: 25.0,
                tree_type: Some("balanced_tree".into()),
            }
        );

        let template = &header.template;
        assert_eq!(template.name, "del_1_7_7");
        assert!(template.placeholder);
        assert!(template.slew_is_index_1());
        assert_eq!(template.index_1, [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]);
        assert_eq!(template.index_2, [0.0005, 0.00115039, 0.00264678, 0.00608965, 0.0140109, 0.032236, 0.0741677]);
    }

    #[test]
    fn sg13g2_header() {
        let header = kit_header("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_nor2_2");

        assert_eq!(header.library, "sg13g2_stdcell_typ_1p20V_25C");
        assert_eq!(
            [&header.time_unit, &header.voltage_unit, &header.current_unit, &header.leakage_power_unit, &header.pulling_resistance_unit],
            ["1ns", "1V", "1uA", "1pW", "1kohm"]
        );
        assert_eq!(header.capacitive_load_unit, CapacitiveLoadUnit { value: 1.0, unit: "pf".into() });

        assert_eq!(thresholds(&header), [50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0, 1.0]);
        assert_eq!([header.nom_voltage, header.nom_temperature, header.nom_process], [1.2, 25.0, 1.0]);

        assert_eq!(
            header.operating_conditions,
            OperatingConditions {
                name: "sg13g2_stdcell_typ_1p20V_25C".into(),
                process: 1.0,
                voltage: 1.2,
                temperature: 25.0,
                tree_type: None,
            }
        );

        let template = &header.template;
        assert_eq!(template.name, "TIMING_DELAY_7x7ds1");
        assert!(!template.placeholder);
        assert!(template.slew_is_index_1());
        assert_eq!(template.index_1, [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]);
        assert_eq!(template.index_2, [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]);
    }

    // Every rise and fall pair differs in the case file, as do the nominal and default
    // conditions, so a field read or written from its neighbour shows.
    fn case_fields() -> Header {
        Header {
            library: "case_lib".into(),

            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1uA".into(),
            leakage_power_unit: "1nW".into(),
            pulling_resistance_unit: "1kohm".into(),
            capacitive_load_unit: CapacitiveLoadUnit { value: 1.0, unit: "ff".into() },

            input_threshold_pct_rise: 45.0,
            input_threshold_pct_fall: 55.0,
            output_threshold_pct_rise: 48.0,
            output_threshold_pct_fall: 52.0,
            slew_lower_threshold_pct_rise: 10.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 0.5,

            nom_voltage: 1.5,
            nom_temperature: 27.0,
            nom_process: 1.0,
            default_operating_conditions: "case_typ".into(),
            operating_conditions: OperatingConditions {
                name: "case_typ".into(),
                process: 2.0,
                voltage: 1.4,
                temperature: 30.0,
                tree_type: None,
            },

            template: Template {
                name: "delay_2x3".into(),
                variable_1: LOAD_VARIABLE.into(),
                variable_2: SLEW_VARIABLE.into(),
                index_1: vec![0.5, 4.0],
                index_2: vec![0.02, 0.1, 0.5],
                placeholder: true,
            },
        }
    }

    #[test]
    fn case_header_carries_every_field() {
        assert_eq!(read_header(CASE, "case_inv_1").unwrap(), case_fields());
    }

    #[test]
    fn case_header_reads_back_through_the_writer() {
        let header = read_header(CASE, "case_inv_1").unwrap();
        let slews = header.template.slew_axis().to_vec();
        let loads = header.template.load_axis().to_vec();
        let table = vec![vec![0.01, 0.03]; slews.len()];
        let timing = Timing {
            related_pin: "A".into(),
            sense: "negative_unate".into(),
            cell_rise: table.clone(),
            cell_fall: table.clone(),
            rise_transition: table.clone(),
            fall_transition: table,
            sigma: None,
        };
        let cell = CellModel {
            name: "case_inv_1".into(),
            area: 1.0,
            slews: slews.clone(),
            loads: loads.clone(),
            rails: vec![],
            inputs: vec![InputPin { name: "A".into(), capacitance: 1.2, rise_capacitance: 1.1, fall_capacitance: 1.3 }],
            outputs: vec![OutputPin { name: "Y".into(), function: "!A".into(), timing: vec![timing] }],
        };
        let library = Library { name: header.library.clone(), command: "ceslope case".into(), header, rails: vec![], cells: vec![cell] };

        // the writer makes its own template, with slew first
        let mut expected = case_fields();
        expected.template = Template {
            name: "ceslope_delay_3x2_1".into(),
            variable_1: SLEW_VARIABLE.into(),
            variable_2: LOAD_VARIABLE.into(),
            index_1: slews,
            index_2: loads,
            placeholder: false,
        };
        assert_eq!(read_header(&library.write(), "case_inv_1").unwrap(), expected);
    }

    #[test]
    fn placeholder_axes_come_from_cell() {
        let header = read_header(CASE, "case_inv_1").unwrap();
        let template = &header.template;
        assert_eq!(template.name, "delay_2x3");
        assert!(template.placeholder);
        assert!(!template.slew_is_index_1());
        assert_eq!(template.index_1, [0.5, 4.0]);
        assert_eq!(template.index_2, [0.02, 0.1, 0.5]);
        assert_eq!(template.slew_axis(), [0.02, 0.1, 0.5]);
        assert_eq!(template.load_axis(), [0.5, 4.0]);
        assert_eq!(header.capacitive_load_unit.scale(), 1e-15);
        assert_eq!(header.operating_conditions.tree_type, None);
    }

    #[test]
    fn missing_attribute_is_named() {
        let required = [
            "time_unit",
            "voltage_unit",
            "current_unit",
            "leakage_power_unit",
            "pulling_resistance_unit",
            "capacitive_load_unit",
            "input_threshold_pct_rise",
            "input_threshold_pct_fall",
            "output_threshold_pct_rise",
            "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise",
            "slew_upper_threshold_pct_fall",
            "slew_derate_from_library",
            "nom_process",
            "nom_temperature",
            "nom_voltage",
            "default_operating_conditions",
        ];
        for key in required {
            let line = CASE
                .lines()
                .find(|line| line.trim_start().starts_with(&format!("{key} ")))
                .unwrap_or_else(|| panic!("case file has no {key}"));
            let text = CASE.replace(&format!("{line}\n"), "");

            let message = format!("{:#}", read_header(&text, "case_inv_1").unwrap_err());
            assert!(message.contains(key), "{message}");
        }
    }

    #[test]
    fn wrong_template_variable_is_an_error() {
        let text = CASE.replace("variable_2 : input_net_transition", "variable_2 : related_pin_transition");
        let message = format!("{:#}", read_header(&text, "case_inv_1").unwrap_err());
        assert!(message.contains("related_pin_transition"), "{message}");
    }

    #[test]
    fn unknown_cell_is_an_error() {
        let message = format!("{:#}", read_header(CASE, "case_nand2_1").unwrap_err());
        assert!(message.contains("case_nand2_1"), "{message}");
    }
}
