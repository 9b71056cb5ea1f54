use anyhow::{Context, Result, bail, ensure};

use super::reader::Group;

#[derive(Debug, Clone, PartialEq)]
pub struct Table2 {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>, // values[i][j] at index_1[i], index_2[j]
}

impl Table2 {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table2> {
        check_index("index_1", &index_1)?;
        check_index("index_2", &index_2)?;

        ensure!(values.len() == index_1.len(), "table has {} rows of values but index_1 has {} points", values.len(), index_1.len());
        for (row, line) in values.iter().enumerate() {
            ensure!(
                line.len() == index_2.len(),
                "row {} of the table has {} values but index_2 has {} points",
                row + 1,
                line.len(),
                index_2.len()
            );
        }

        Ok(Table2 { index_1, index_2, values })
    }

    /// Reads a table group such as `cell_rise (tmpl) { index_1 (...); index_2 (...); values (...); }`.
    pub fn from_group(group: &Group) -> Result<Table2> {
        let label = format!("{} ({})", group.kind, group.names.join(", "));
        let list = |key: &str| group.complex(key).with_context(|| format!("{label} has no {key}"));

        let index_1 = parse_numbers(list("index_1")?).with_context(|| format!("{label} index_1"))?;
        let index_2 = parse_numbers(list("index_2")?).with_context(|| format!("{label} index_2"))?;
        let values = list("values")?
            .iter()
            .map(|row| parse_numbers(std::slice::from_ref(row)))
            .collect::<Result<Vec<_>>>()
            .with_context(|| format!("{label} values"))?;

        Table2::new(index_1, index_2, values).with_context(|| label.clone())
    }

    /// Bilinear lookup. Outside the index range the end interval is carried
    /// on linearly, the same way OpenSTA extrapolates table_lookup models.
    pub fn interpolate(&self, x1: f64, x2: f64) -> f64 {
        let (i, t1) = locate(&self.index_1, x1);
        let (j, t2) = locate(&self.index_2, x2);

        let v00 = self.values[i][j];
        let v01 = self.values[i][j + 1];
        let v10 = self.values[i + 1][j];
        let v11 = self.values[i + 1][j + 1];

        (1.0 - t1) * (1.0 - t2) * v00 + (1.0 - t1) * t2 * v01 + t1 * (1.0 - t2) * v10 + t1 * t2 * v11
    }
}

/// Splits Liberty number lists such as `("0.01, 0.02", "0.03")` into values.
pub fn parse_numbers(args: &[String]) -> Result<Vec<f64>> {
    let mut numbers = Vec::new();
    for arg in args {
        for piece in arg.split(',') {
            let piece = piece.trim();
            match piece.parse::<f64>() {
                Ok(number) if number.is_finite() => numbers.push(number),
                _ => bail!("`{piece}` is not a number"),
            }
        }
    }
    Ok(numbers)
}

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    ensure!(index.len() >= 2, "{name} needs at least 2 points, has {}", index.len());
    for pair in index.windows(2) {
        ensure!(pair[0] < pair[1], "{name} must rise strictly, but {} is followed by {}", pair[0], pair[1]);
    }
    Ok(())
}

// Interval start and fraction along it. The fraction leaves [0, 1] outside the axis.
fn locate(index: &[f64], x: f64) -> (usize, f64) {
    let last = index.len() - 2;
    let lower = index[1..=last].partition_point(|&point| point <= x);
    let span = index[lower + 1] - index[lower];
    (lower, (x - index[lower]) / span)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::reader::parse_liberty;

    // Corners all differ and carry a strong x1 * x2 term, so no plane fits a cell.
    fn sample() -> Table2 {
        Table2::new(
            vec![0.0, 1.0, 3.0],
            vec![0.0, 2.0, 4.0],
            vec![vec![1.0, 21.0, 35.0], vec![2.0, 222.0, 436.0], vec![4.0, 624.0, 1238.0]],
        )
        .unwrap()
    }

    fn close(actual: f64, expected: f64) {
        assert!((actual - expected).abs() < 1e-9, "got {actual}, expected {expected}");
    }

    #[test]
    fn grid_points_are_exact() {
        let table = sample();
        close(table.interpolate(1.0, 2.0), 222.0);
        close(table.interpolate(3.0, 4.0), 1238.0);
        close(table.interpolate(0.0, 0.0), 1.0);
    }

    #[test]
    fn bilinear_inside() {
        let table = sample();

        // First cell at (0.5, 0.5): t1 = 0.5, t2 = 0.25.
        // 0.375 * 1 + 0.125 * 21 + 0.375 * 2 + 0.125 * 222 = 31.5
        close(table.interpolate(0.5, 0.5), 31.5);

        // Last cell at (2.5, 3.0): t1 = 0.75, t2 = 0.5.
        // 0.125 * 222 + 0.125 * 436 + 0.375 * 624 + 0.375 * 1238 = 780.5
        close(table.interpolate(2.5, 3.0), 780.5);
    }

    #[test]
    fn extrapolates_from_end_interval() {
        let table = sample();

        // (4, 5): last cell, t1 = 1.5, t2 = 1.5.
        // 0.25 * 222 - 0.75 * 436 - 0.75 * 624 + 2.25 * 1238 = 2046
        close(table.interpolate(4.0, 5.0), 2046.0);

        // (-1, 1): first cell, t1 = -1, t2 = 0.5.
        // 1 * 1 + 1 * 21 - 0.5 * 2 - 0.5 * 222 = -90
        close(table.interpolate(-1.0, 1.0), -90.0);
    }

    #[test]
    fn rejects_bad_shape_and_index() {
        let rows = || vec![vec![1.0, 2.0], vec![3.0, 4.0]];
        assert!(Table2::new(vec![0.0, 1.0], vec![0.0, 1.0], rows()).is_ok());
        assert!(Table2::new(vec![0.0, 1.0, 2.0], vec![0.0, 1.0], rows()).is_err());
        assert!(Table2::new(vec![0.0, 1.0], vec![0.0, 1.0], vec![vec![1.0, 2.0], vec![3.0]]).is_err());
        assert!(Table2::new(vec![0.0, 1.0], vec![1.0, 1.0], rows()).is_err());
        assert!(Table2::new(vec![1.0, 0.0], vec![0.0, 1.0], rows()).is_err());
        assert!(Table2::new(vec![0.0], vec![0.0, 1.0], vec![vec![1.0, 2.0]]).is_err());
    }

    #[test]
    fn reads_table_group() {
        let text = "library (x) {\n  cell_rise (t) {\n    index_1 (\"0.1, 0.2\");\n    index_2 (\"1, 2, 3\");\n    values (\"1, 2, 3\", \\\n            \"4, 5, 6\");\n  }\n}\n";
        let library = parse_liberty(text).unwrap();
        let table = Table2::from_group(library.group("cell_rise", "t").unwrap()).unwrap();
        assert_eq!(table.index_1, [0.1, 0.2]);
        assert_eq!(table.index_2, [1.0, 2.0, 3.0]);
        assert_eq!(table.values, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]);

        let short = text.replace("\"4, 5, 6\"", "\"4, 5\"");
        assert!(Table2::from_group(parse_liberty(&short).unwrap().group("cell_rise", "t").unwrap()).is_err());
    }
}
