use anyhow::{Context, Result, bail, ensure};

use super::header::{LOAD_VARIABLE, SLEW_VARIABLE};
use super::reader::{Group, parse_liberty};
use super::table::{Table2, parse_numbers};

pub const SIGMA_TYPE: &str = "early_and_late";

/// The four sigma tables of one arc as a file holds them, [slew][load] in its time unit.
#[derive(Debug, Clone, PartialEq)]
pub struct SigmaTables {
    pub cell_rise: Table2,
    pub cell_fall: Table2,
    pub rise_transition: Table2,
    pub fall_transition: Table2,
}

/// Reads the sigma tables of one arc from the text of a written Liberty file.
pub fn read_sigma(text: &str, cell: &str, output: &str, related: &str) -> Result<SigmaTables> {
    let library = parse_liberty(text)?;
    sigma_tables(&library, cell, output, related)
}

/// Reads the sigma tables of one arc from a library that is already parsed.
pub fn sigma_tables(library: &Group, cell: &str, output: &str, related: &str) -> Result<SigmaTables> {
    sensed_sigma_tables(library, cell, output, related, None)
}

/// Reads the sigma tables of the timing group of one sense, for a pin timed in both senses.
pub fn sensed_sigma_tables(library: &Group, cell: &str, output: &str, related: &str, sense: Option<&str>) -> Result<SigmaTables> {
    let arc = match sense {
        Some(sense) => format!("{cell} {output} from {related} {sense}"),
        None => format!("{cell} {output} from {related}"),
    };
    let pin = library
        .group("cell", cell)
        .with_context(|| format!("the library has no cell {cell}"))?
        .group("pin", output)
        .with_context(|| format!("cell {cell} has no pin {output}"))?;
    let timing = pin.timing(related, sense).with_context(|| format!("reading {arc}"))?;

    let read = |kind: &str| table(library, timing, kind).with_context(|| format!("{kind} of {arc}"));
    Ok(SigmaTables {
        cell_rise: read("ocv_sigma_cell_rise")?,
        cell_fall: read("ocv_sigma_cell_fall")?,
        rise_transition: read("ocv_sigma_rise_transition")?,
        fall_transition: read("ocv_sigma_fall_transition")?,
    })
}

fn table(library: &Group, timing: &Group, kind: &str) -> Result<Table2> {
    let mut groups = timing.groups_of(kind);
    let group = groups.next().context("the table is missing")?;
    ensure!(groups.next().is_none(), "the table is written more than once");

    match group.simple("sigma_type") {
        Some(SIGMA_TYPE) => {}
        Some(other) => bail!("sigma_type is {other}, not {SIGMA_TYPE}"),
        None => bail!("the table has no sigma_type"),
    }

    let name = group.name().context("the table names no template")?;
    let template = library.group("lu_table_template", name).with_context(|| format!("template {name} is not in the library"))?;
    let variables = (template.simple("variable_1"), template.simple("variable_2"));
    ensure!(
        variables == (Some(SLEW_VARIABLE), Some(LOAD_VARIABLE)),
        "template {name} must have variables {SLEW_VARIABLE} and {LOAD_VARIABLE} in that order"
    );
    let size = |key: &str| -> Result<usize> {
        let index = template.complex(key).with_context(|| format!("template {name} has no {key}"))?;
        Ok(parse_numbers(index).with_context(|| format!("template {name} {key}"))?.len())
    };
    let size = (size("index_1")?, size("index_2")?);

    let table = Table2::from_group(group)?;
    let axes = (table.index_1.len(), table.index_2.len());
    ensure!(axes == size, "axes of {}x{} points, but template {name} has {}x{}", axes.0, axes.1, size.0, size.1);
    for value in table.values.iter().flatten() {
        ensure!(*value >= 0.0, "value {value} is negative");
    }
    Ok(table)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::header::read_header;
    use crate::liberty::writer::{CellModel, InputPin, Library, OutputPin, SIGMA_TABLES, Sigma, Timing};

    const HEADER: &str = include_str!("../../tests/cases/liberty/placeholder_header.lib");

    // Entries of every table differ from those of the other three at every point. They are
    // whole counts of 0.1 ps, so a value parsed back from the text is the same double.
    fn sigma(slews: &[f64], loads: &[f64], base: usize) -> Sigma {
        let table = |offset: usize| -> Vec<Vec<f64>> {
            (0..slews.len()).map(|i| (0..loads.len()).map(|j| (base + offset + 100 * i + 10 * j) as f64 / 1e4).collect()).collect()
        };
        Sigma {
            slews: slews.to_vec(),
            loads: loads.to_vec(),
            cell_rise: table(0),
            cell_fall: table(1000),
            rise_transition: table(2000),
            fall_transition: table(3000),
        }
    }

    fn timing(related: &str, sigma: Option<Sigma>) -> Timing {
        let nominal = vec![vec![0.05, 0.08, 0.2], vec![0.07, 0.1, 0.25]];
        Timing {
            related_pin: related.into(),
            sense: "negative_unate".into(),
            cell_rise: nominal.clone(),
            cell_fall: nominal.clone(),
            rise_transition: nominal.clone(),
            fall_transition: nominal,
            sigma,
        }
    }

    fn cell(name: &str, inputs: &[&str], timing: Vec<Timing>) -> CellModel {
        CellModel {
            name: name.into(),
            area: 1.0,
            slews: vec![0.5, 4.0],
            loads: vec![0.02, 0.1, 0.5],
            rails: vec![],
            inputs: inputs
                .iter()
                .map(|pin| InputPin { name: pin.to_string(), capacitance: 1.2, rise_capacitance: 1.1, fall_capacitance: 1.3 })
                .collect(),
            outputs: vec![OutputPin { name: "Y".into(), function: "!A".into(), timing }],
        }
    }

    fn library(cells: Vec<CellModel>) -> Library {
        let header = read_header(HEADER, "case_inv_1").unwrap();
        Library { name: "case_lib".into(), command: "ceslope test".into(), header, rails: vec![], cells }
    }

    // One arc whose sigma lies on a 3x2 grid beside the 2x3 delay grid.
    fn single() -> (Sigma, String) {
        let sigma = sigma(&[0.5, 1.5, 4.0], &[0.02, 0.5], 40);
        let text = library(vec![cell("case_inv_1", &["A"], vec![timing("A", Some(sigma.clone()))])]).write();
        (sigma, text)
    }

    fn agrees(read: &SigmaTables, sigma: &Sigma) -> bool {
        let pairs = [
            (&read.cell_rise, &sigma.cell_rise),
            (&read.cell_fall, &sigma.cell_fall),
            (&read.rise_transition, &sigma.rise_transition),
            (&read.fall_transition, &sigma.fall_transition),
        ];
        pairs.iter().all(|(table, values)| table.index_1 == sigma.slews && table.index_2 == sigma.loads && table.values == **values)
    }

    fn swap(text: &str, first: &str, second: &str) -> String {
        text.replace(first, "\u{0}").replace(second, first).replace('\u{0}', second)
    }

    fn read_error(text: &str) -> String {
        format!("{:#}", read_sigma(text, "case_inv_1", "Y", "A").unwrap_err())
    }

    // Edits the first line that holds `old` after the line that holds `after`.
    fn edit_after(text: &str, after: &str, old: &str, new: &str) -> String {
        let start = text.find(after).unwrap_or_else(|| panic!("no `{after}` in the text"));
        let at = start + text[start..].find(old).unwrap_or_else(|| panic!("no `{old}` after `{after}`"));
        format!("{}{new}{}", &text[..at], &text[at + old.len()..])
    }

    // READ BACK BY NAME

    #[test]
    fn rise_and_fall_read_back_by_name() {
        let (sigma, text) = single();
        let read = read_sigma(&text, "case_inv_1", "Y", "A").unwrap();
        assert!(agrees(&read, &sigma), "{read:?}");
        assert_eq!(read.cell_rise.values[2][1], 0.025);
        assert_eq!(read.cell_fall.values[2][1], 0.125);

        // a writer that swaps rise and fall gives text that no longer agrees
        for (first, second) in [("ocv_sigma_cell_rise", "ocv_sigma_cell_fall"), ("ocv_sigma_rise_transition", "ocv_sigma_fall_transition")]
        {
            let swapped = swap(&text, first, second);
            let read = read_sigma(&swapped, "case_inv_1", "Y", "A").unwrap();
            assert!(!agrees(&read, &sigma), "swapped {first} and {second} read back as written");
        }
        let swapped = read_sigma(&swap(&text, "ocv_sigma_cell_rise", "ocv_sigma_cell_fall"), "case_inv_1", "Y", "A").unwrap();
        assert_eq!(swapped.cell_rise.values, sigma.cell_fall);
        assert_eq!(swapped.cell_fall.values, sigma.cell_rise);
    }

    #[test]
    fn tables_follow_the_nominal_ones() {
        let (_, text) = single();
        let last_nominal = text.find("fall_transition (ceslope_delay").unwrap();
        for kind in SIGMA_TABLES {
            let at = text.find(&format!("{kind} (ceslope_sigma_3x2_1) {{\n          sigma_type : early_and_late;\n")).unwrap();
            assert!(at > last_nominal, "{kind} comes before the nominal tables");
        }
        assert_eq!(text.matches("sigma_type : early_and_late;").count(), 4);
    }

    #[test]
    fn arcs_are_told_apart() {
        let text = library(vec![cell(
            "case_nand2_1",
            &["A", "B"],
            vec![timing("A", Some(sigma(&[0.5, 4.0], &[0.02, 0.5], 100))), timing("B", Some(sigma(&[0.5, 4.0], &[0.02, 0.5], 200)))],
        )])
        .write();
        let a = read_sigma(&text, "case_nand2_1", "Y", "A").unwrap();
        let b = read_sigma(&text, "case_nand2_1", "Y", "B").unwrap();
        assert_eq!(a.cell_rise.values[0][0], 0.01);
        assert_eq!(b.cell_rise.values[0][0], 0.02);
    }

    #[test]
    fn senses_of_one_pin_are_told_apart() {
        let sensed = |sense: &str, base: usize| Timing { sense: sense.into(), ..timing("S", Some(sigma(&[0.5, 4.0], &[0.02, 0.5], base))) };
        for order in [["positive_unate", "negative_unate"], ["negative_unate", "positive_unate"]] {
            let timings = vec![sensed(order[0], 100), sensed(order[1], 200)];
            let parsed = parse_liberty(&library(vec![cell("case_mux2i_1", &["S"], timings)]).write()).unwrap();
            for (sense, value) in [(order[0], 0.01), (order[1], 0.02)] {
                let read = sensed_sigma_tables(&parsed, "case_mux2i_1", "Y", "S", Some(sense)).unwrap();
                assert_eq!(read.cell_rise.values[0][0], value, "{sense}");
            }

            // either group would do without a sense, and a sense that is not written finds none
            let message = format!("{:#}", sigma_tables(&parsed, "case_mux2i_1", "Y", "S").unwrap_err());
            assert!(message.contains("2 timing groups from S where one is due"), "{message}");
            let message = format!("{:#}", sensed_sigma_tables(&parsed, "case_mux2i_1", "Y", "S", Some("non_unate")).unwrap_err());
            assert!(message.contains("0 non_unate timing groups from S"), "{message}");
        }
    }

    // TEMPLATES

    #[test]
    fn sigma_grid_has_its_own_template() {
        let own = sigma(&[0.5, 1.5, 4.0], &[0.02, 0.5], 40);
        let delay_grid = sigma(&[0.5, 4.0], &[0.02, 0.1, 0.5], 30);
        let written = library(vec![
            cell("case_inv_1", &["A"], vec![timing("A", Some(own.clone()))]),
            cell("case_nand2_1", &["A", "B"], vec![timing("A", Some(delay_grid.clone())), timing("B", Some(own.clone()))]),
            cell("case_buf_1", &["A"], vec![timing("A", None)]),
        ]);
        let text = written.write();

        // the delay grid appears once among the delay templates and once among the sigma ones
        let names = ["ceslope_delay_2x3_1", "ceslope_sigma_3x2_1", "ceslope_sigma_2x3_2"];
        let places: Vec<usize> = names.iter().map(|name| text.find(&format!("lu_table_template ({name})")).unwrap()).collect();
        assert!(places.windows(2).all(|pair| pair[0] < pair[1]), "templates out of order: {places:?}");
        assert!(places[2] < text.find("  cell (").unwrap());
        assert_eq!(text.matches("lu_table_template").count(), 3);

        let parsed = parse_liberty(&text).unwrap();
        let delay = parsed.group("lu_table_template", "ceslope_delay_2x3_1").unwrap();
        for name in &names[1..] {
            let template = parsed.group("lu_table_template", name).unwrap();
            assert_eq!(template.simple("variable_1"), delay.simple("variable_1"));
            assert_eq!(template.simple("variable_2"), delay.simple("variable_2"));
        }
        let template = parsed.group("lu_table_template", "ceslope_sigma_3x2_1").unwrap();
        assert_eq!(template.complex("index_1").unwrap(), ["0.5, 1.5, 4.0"]);
        assert_eq!(template.complex("index_2").unwrap(), ["0.02, 0.5"]);

        // each arc reads back on its own axes, and shared grids share a template
        for (cell, related, expected) in [("case_inv_1", "A", &own), ("case_nand2_1", "A", &delay_grid), ("case_nand2_1", "B", &own)] {
            let read = sigma_tables(&parsed, cell, "Y", related).unwrap();
            assert!(agrees(&read, expected), "{cell} {related}");
        }
        assert_eq!(text.matches("(ceslope_sigma_3x2_1) {\n          sigma_type").count(), 8);
        assert!(text.contains("ocv_sigma_cell_rise (ceslope_sigma_2x3_2)"));

        // an arc without sigma writes none
        let message = format!("{:#}", read_sigma(&text, "case_buf_1", "Y", "A").unwrap_err());
        assert!(message.contains("ocv_sigma_cell_rise of case_buf_1 Y from A: the table is missing"), "{message}");
    }

    // FAULTS ON READ

    #[test]
    fn missing_table_fails() {
        let (_, text) = single();
        for kind in SIGMA_TABLES {
            let start = text.find(&format!("        {kind} (")).unwrap();
            let end = start + text[start..].find("        }\n").unwrap() + "        }\n".len();
            let cut = format!("{}{}", &text[..start], &text[end..]);
            let message = read_error(&cut);
            assert!(message.contains(&format!("{kind} of case_inv_1 Y from A: the table is missing")), "{message}");
        }
    }

    #[test]
    fn table_written_twice_fails() {
        let (_, text) = single();
        let start = text.find("        ocv_sigma_cell_fall (").unwrap();
        let end = start + text[start..].find("        }\n").unwrap() + "        }\n".len();
        let doubled = format!("{}{}{}", &text[..end], &text[start..end], &text[end..]);
        assert!(read_error(&doubled).contains("written more than once"));
    }

    #[test]
    fn sigma_type_must_be_early_and_late() {
        let (_, text) = single();
        let good = "(ceslope_sigma_3x2_1) {\n          sigma_type : early_and_late;";
        for (kind, bad) in
            [("ocv_sigma_cell_rise", "early"), ("ocv_sigma_fall_transition", "late"), ("ocv_sigma_cell_fall", "early_and_lat")]
        {
            let changed = edit_after(&text, &format!("{kind} ("), good, &good.replace(SIGMA_TYPE, bad));
            let message = read_error(&changed);
            assert!(message.contains(&format!("{kind} of case_inv_1 Y from A: sigma_type is {bad}, not early_and_late")), "{message}");
        }
        let dropped = edit_after(&text, "ocv_sigma_rise_transition (", "          sigma_type : early_and_late;\n", "");
        assert!(read_error(&dropped).contains("ocv_sigma_rise_transition of case_inv_1 Y from A: the table has no sigma_type"));

        // quoted is the same string in Liberty
        let quoted = text.replace("sigma_type : early_and_late;", "sigma_type : \"early_and_late\";");
        read_sigma(&quoted, "case_inv_1", "Y", "A").unwrap();
    }

    #[test]
    fn garbled_values_fail() {
        let (_, text) = single();
        let row = "\"0.204, 0.205\"";
        assert!(text.contains(row));
        for (bad, expected) in [
            ("\"0.204, 0.2x05\"", "`0.2x05` is not a number"),
            ("\"0.204, \"", "`` is not a number"),
            ("\"0.204, NaN\"", "`NaN` is not a number"),
            ("\"0.204\"", "row 1 of the table has 1 values but index_2 has 2 points"),
            ("\"0.204, 0.205, 0.206\"", "row 1 of the table has 3 values but index_2 has 2 points"),
            ("\"-0.0000001, 0.205\"", "value -0.0000001 is negative"),
        ] {
            let message = read_error(&text.replacen(row, bad, 1));
            assert!(message.contains("ocv_sigma_rise_transition of case_inv_1 Y from A") && message.contains(expected), "{message}");
        }

        // zero is a sigma, the least one
        let zero = text.replacen(row, "\"0.0, 0.205\"", 1);
        assert_eq!(read_sigma(&zero, "case_inv_1", "Y", "A").unwrap().rise_transition.values[0][0], 0.0);

        // a row short of values
        let short = text.replacen(", \\\n            \"0.124, 0.125\" \\\n", " \\\n", 1);
        assert!(read_error(&short).contains("table has 2 rows of values but index_1 has 3 points"));
    }

    #[test]
    fn axes_must_fit_the_template() {
        let (_, text) = single();
        let template = "lu_table_template (ceslope_sigma_3x2_1) {";
        for (old, new, size) in [
            ("index_1 (\"0.5, 1.5, 4.0\")", "index_1 (\"0.5, 1.5, 4.0, 8.0\")", "template ceslope_sigma_3x2_1 has 4x2"),
            ("index_1 (\"0.5, 1.5, 4.0\")", "index_1 (\"0.5, 4.0\")", "template ceslope_sigma_3x2_1 has 2x2"),
            ("index_2 (\"0.02, 0.5\")", "index_2 (\"0.02, 0.5, 1.0\")", "template ceslope_sigma_3x2_1 has 3x3"),
            ("index_2 (\"0.02, 0.5\")", "index_2 (\"0.02\")", "template ceslope_sigma_3x2_1 has 3x1"),
        ] {
            let message = read_error(&edit_after(&text, template, old, new));
            assert!(message.contains(&format!("ocv_sigma_cell_rise of case_inv_1 Y from A: axes of 3x2 points, but {size}")), "{message}");
        }

        let garbled = edit_after(&text, template, "index_2 (\"0.02, 0.5\")", "index_2 (\"0.02, 0.5q\")");
        assert!(read_error(&garbled).contains("template ceslope_sigma_3x2_1 index_2"));
        let unnamed = edit_after(&text, template, "    index_2 (\"0.02, 0.5\");\n", "");
        assert!(read_error(&unnamed).contains("template ceslope_sigma_3x2_1 has no index_2"));
        let turned = edit_after(&text, template, "variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance");
        assert!(read_error(&turned).contains("must have variables input_net_transition and total_output_net_capacitance"));
        let missing = text.replace(template, "lu_table_template (other) {");
        assert!(read_error(&missing).contains("template ceslope_sigma_3x2_1 is not in the library"));
    }

    #[test]
    fn unknown_arc_fails() {
        let (_, text) = single();
        assert!(read_sigma(&text, "case_nand2_1", "Y", "A").unwrap_err().to_string().contains("no cell case_nand2_1"));
        assert!(read_sigma(&text, "case_inv_1", "Z", "A").unwrap_err().to_string().contains("has no pin Z"));
        let message = format!("{:#}", read_sigma(&text, "case_inv_1", "Y", "B").unwrap_err());
        assert!(message.contains("reading case_inv_1 Y from B: 0 timing groups from B where one is due"), "{message}");
        assert!(read_sigma(&text[..text.len() - 3], "case_inv_1", "Y", "A").is_err());
    }

    // FAULTS ON WRITE

    #[test]
    #[should_panic(expected = "sigma of case_inv_1 Y from A: ocv_sigma_cell_fall: row 2 of the table has 1 values")]
    fn misshapen_sigma_is_not_written() {
        let mut sigma = sigma(&[0.5, 4.0], &[0.02, 0.5], 100);
        sigma.cell_fall[1].pop();
        library(vec![cell("case_inv_1", &["A"], vec![timing("A", Some(sigma))])]).write();
    }

    #[test]
    fn a_bad_sigma_is_an_error_before_the_write() {
        let mut bad = sigma(&[0.5, 4.0], &[0.02, 0.5], 0);
        bad.rise_transition[0][1] = -1e-3;
        let good = sigma(&[0.5, 4.0], &[0.02, 0.5], 100);
        let written = library(vec![cell("case_inv_1", &["A", "B"], vec![timing("A", Some(good)), timing("B", Some(bad))])]);
        let message = written.check_sigma().unwrap_err().to_string();
        assert!(message.starts_with("sigma of case_inv_1 Y from B: ocv_sigma_rise_transition holds -0.001"), "{message}");
        library(vec![cell("case_inv_1", &["A"], vec![timing("A", Some(sigma(&[0.5, 4.0], &[0.02, 0.5], 0)))])]).check_sigma().unwrap();
    }

    #[test]
    fn negative_sigma_is_not_written() {
        let mut sigma = sigma(&[0.5, 4.0], &[0.02, 0.5], 0);
        sigma.check().unwrap();
        sigma.fall_transition[0][0] = -1e-9;
        assert!(sigma.check().unwrap_err().to_string().contains("ocv_sigma_fall_transition holds -0.000000001"));
        sigma.fall_transition[0][0] = f64::NAN;
        assert!(sigma.check().is_err());
        sigma.fall_transition[0][0] = 0.0;
        sigma.loads = vec![0.5, 0.02];
        assert!(format!("{:#}", sigma.check().unwrap_err()).contains("index_2 must rise strictly"));
    }
}
