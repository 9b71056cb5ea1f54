use anyhow::{Result, anyhow, bail, ensure};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{tag, take_till1},
    character::complete::{char, digit1, space0, space1},
    combinator::{all_consuming, map_res, rest},
    multi::{many0, separated_list1},
    number::complete::double,
    sequence::{delimited, preceded, separated_pair, terminated},
};

#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
pub struct RawPlot {
    pub title: String,
    pub plotname: String,
    pub flags: String,
    pub variables: Vec<(String, String)>, // name, type
    pub points: Vec<Vec<f64>>,
}

impl RawPlot {
    /// Column of the first vector called `name`. An operating point plot
    /// lists its first vector twice, once as the scale.
    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        let Some(column) = self.variables.iter().position(|(variable, _)| variable.eq_ignore_ascii_case(name)) else {
            let present: Vec<&str> = self.variables.iter().map(|(variable, _)| variable.as_str()).collect();
            bail!("no vector {name} in plot '{}' (it holds {})", self.plotname, present.join(", "));
        };
        Ok(self.points.iter().map(|point| point[column]).collect())
    }
}

/// What the rawfile of a run must hold: vectors by name, and the sweep values that the
/// analysis was asked for.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Expect {
    pub vectors: Vec<String>,
    pub sweeps: Vec<(String, Vec<f64>)>,
    pub tolerance: f64, // largest difference from a sweep value
}

/// Fails unless the file holds one plot with every expected vector and sweep value.
pub fn check(plots: &[RawPlot], expect: &Expect) -> Result<()> {
    ensure!(plots.len() == 1, "rawfile holds {} plots where one was expected", plots.len());
    let plot = &plots[0];
    for name in &expect.vectors {
        plot.vector(name)?;
    }
    for (name, wanted) in &expect.sweeps {
        let found = plot.vector(name)?;
        ensure!(found.len() == wanted.len(), "{name} has {} points where the sweep asks for {}", found.len(), wanted.len());
        if let Some(at) = found.iter().zip(wanted).position(|(value, want)| (value - want).abs() > expect.tolerance) {
            bail!("{name} point {at} is {} where the sweep asks for {}", found[at], wanted[at]);
        }
    }
    Ok(())
}

pub fn parse_raw(text: &str) -> Result<Vec<RawPlot>> {
    // ngspice ends every line with a newline. Without one the last value
    // may have been cut short and would still read as a number.
    ensure!(text.ends_with('\n'), "rawfile truncated: the last line has no newline");

    let mut cursor = Cursor { lines: text.lines().collect(), next: 0 };
    let mut plots = Vec::new();
    while cursor.skip_blank() {
        plots.push(parse_plot(&mut cursor)?);
    }
    ensure!(!plots.is_empty(), "rawfile holds no plot");
    Ok(plots)
}

struct Cursor<'a> {
    lines: Vec<&'a str>,
    next: usize,
}

impl<'a> Cursor<'a> {
    /// Line number (from 1) and text of the next line.
    fn take(&mut self) -> Option<(usize, &'a str)> {
        let line = *self.lines.get(self.next)?;
        self.next += 1;
        Some((self.next, line))
    }

    /// Steps over blank lines and tells whether any text is left.
    fn skip_blank(&mut self) -> bool {
        while self.lines.get(self.next).is_some_and(|line| line.trim().is_empty()) {
            self.next += 1;
        }
        self.next < self.lines.len()
    }
}

// HEADER

#[derive(Default)]
struct Header {
    title: Option<String>,
    date: Option<String>,
    plotname: Option<String>,
    flags: Option<String>,
    variable_count: Option<usize>,
    point_count: Option<usize>,
    dimensions: Option<Vec<usize>>,
    variables: Option<Vec<(String, String)>>,
}

fn parse_plot(cursor: &mut Cursor) -> Result<RawPlot> {
    let mut header = Header::default();
    let start = cursor.next + 1;

    loop {
        let (number, line) = cursor.take().ok_or_else(|| anyhow!("rawfile ends inside the header that starts on line {start}"))?;
        let (_, (key, value)) = header_line(line).map_err(|_| anyhow!("line {number}: not an ngspice rawfile header line: {line:?}"))?;
        let value = value.trim();
        if number == start && key != "Title" {
            bail!("line {number}: a plot must start with 'Title:', found {line:?}");
        }

        match key {
            "Variables" => {
                ensure!(value.is_empty(), "line {number}: unexpected text after 'Variables:'");
                ensure!(header.variables.is_none(), "line {number}: 'Variables:' given twice");
                header.variables = Some(parse_variables(cursor, &header, number)?);
            }
            "Values" => {
                ensure!(value.is_empty(), "line {number}: unexpected text after 'Values:'");
                ensure!(header.variables.is_some(), "line {number}: 'Values:' before 'Variables:'");
                break;
            }
            _ => set_field(&mut header, key, value).map_err(|error| anyhow!("line {number}: {error}"))?,
        }
    }

    let plotname = header.plotname.ok_or_else(|| anyhow!("plot at line {start} has no 'Plotname:'"))?;
    let flags = header.flags.ok_or_else(|| anyhow!("plot '{plotname}' has no 'Flags:'"))?;
    let point_count = header.point_count.ok_or_else(|| anyhow!("plot '{plotname}' has no 'No. Points:'"))?;
    ensure!(point_count > 0, "plot '{plotname}' holds no points");
    if let Some(dimensions) = &header.dimensions {
        ensure!(
            dimensions.iter().product::<usize>() == point_count,
            "plot '{plotname}': dimensions {dimensions:?} do not match {point_count} points"
        );
    }
    let variables = header.variables.unwrap_or_default();
    let points = parse_values(cursor, &plotname, variables.len(), point_count)?;

    Ok(RawPlot { title: header.title.unwrap_or_default(), plotname, flags, variables, points })
}

fn set_field(header: &mut Header, key: &str, value: &str) -> Result<()> {
    match key {
        "Title" => set_once(&mut header.title, value.to_string()),
        "Date" => set_once(&mut header.date, value.to_string()),
        "Plotname" => set_once(&mut header.plotname, value.to_string()),
        "Flags" => {
            check_flags(value)?;
            set_once(&mut header.flags, value.to_string())
        }
        "No. Variables" => set_once(&mut header.variable_count, count(value)?),
        "No. Points" => set_once(&mut header.point_count, count(value)?),
        "Dimensions" => set_once(&mut header.dimensions, dimensions(value)?),
        "Command" | "Option" => Ok(()),
        "Binary" => bail!("binary rawfile, write it after 'set filetype=ascii'"),
        _ => unreachable!("header_line returned an unlisted key"),
    }
}

fn header_line(line: &str) -> IResult<&str, (&str, &str)> {
    let key = alt((
        tag("Title"),
        tag("Date"),
        tag("Command"),
        tag("Plotname"),
        tag("Flags"),
        tag("No. Variables"),
        tag("No. Points"),
        tag("Dimensions"),
        tag("Option"),
        tag("Variables"),
        tag("Values"),
        tag("Binary"),
    ));
    separated_pair(key, char(':'), rest).parse(line)
}

fn set_once<T>(slot: &mut Option<T>, value: T) -> Result<()> {
    ensure!(slot.is_none(), "header field given twice in one plot");
    *slot = Some(value);
    Ok(())
}

fn count(value: &str) -> Result<usize> {
    value.parse().map_err(|_| anyhow!("bad count {value:?}"))
}

fn dimensions(value: &str) -> Result<Vec<usize>> {
    let (_, dimensions) = dimension_list(value).map_err(|_| anyhow!("bad dimensions {value:?}"))?;
    Ok(dimensions)
}

fn dimension_list(input: &str) -> IResult<&str, Vec<usize>> {
    let list = separated_list1(char(','), map_res(digit1, str::parse::<usize>));
    all_consuming(list).parse(input)
}

/// Padding only matters for vectors shorter than the scale, and those are
/// refused in `parse_variables`, so both paddings read the same.
fn check_flags(value: &str) -> Result<()> {
    let mut real = false;
    for flag in value.split_whitespace() {
        match flag {
            "real" => real = true,
            "padded" | "unpadded" => {}
            "complex" => bail!("complex data (Flags: {value}) is not supported"),
            other => bail!("unknown flag {other:?}"),
        }
    }
    ensure!(real, "flags {value:?} do not say 'real'");
    Ok(())
}

// VARIABLES

fn parse_variables(cursor: &mut Cursor, header: &Header, heading: usize) -> Result<Vec<(String, String)>> {
    let count = header.variable_count.ok_or_else(|| anyhow!("line {heading}: 'Variables:' before 'No. Variables:'"))?;
    ensure!(count > 0, "line {heading}: plot declares no variables");

    let mut variables = Vec::with_capacity(count);
    for expected in 0..count {
        let (number, line) = cursor.take().ok_or_else(|| anyhow!("rawfile ends after {expected} of {count} variables"))?;
        let (_, (index, name, kind, attributes)) = variable_line(line).map_err(|_| anyhow!("line {number}: bad variable line {line:?}"))?;
        ensure!(index == expected, "line {number}: variable {index} where {expected} was expected");

        // A vector with its own dims is shorter than the scale and ngspice
        // pads it with zeros, which would read back as data.
        if attributes.contains(&"dims=") {
            bail!("line {number}: vector {name} has its own dimensions, write it on its own");
        }
        variables.push((name.to_string(), kind.to_string()));
    }
    Ok(variables)
}

fn token(input: &str) -> IResult<&str, &str> {
    take_till1(|c: char| c.is_whitespace()).parse(input)
}

/// Key of a `min= max= color= grid= plot= dims=` field, value skipped.
fn attribute(input: &str) -> IResult<&str, &str> {
    let key = alt((tag("min="), tag("max="), tag("color="), tag("grid="), tag("plot="), tag("dims=")));
    terminated(key, token).parse(input)
}

type VariableFields<'a> = (usize, &'a str, &'a str, Vec<&'a str>); // index, name, type, attribute keys

fn variable_line(line: &str) -> IResult<&str, VariableFields<'_>> {
    let index = preceded(space0, map_res(digit1, str::parse::<usize>));
    let fields = (index, preceded(space1, token), preceded(space1, token), many0(preceded(space1, attribute)));
    all_consuming(terminated(fields, space0)).parse(line)
}

// VALUES

fn parse_values(cursor: &mut Cursor, plotname: &str, width: usize, point_count: usize) -> Result<Vec<Vec<f64>>> {
    let truncated = |found: usize| anyhow!("rawfile truncated: plot '{plotname}' declares {point_count} points, found {found}");

    let mut points = Vec::with_capacity(point_count);
    for expected in 0..point_count {
        if !cursor.skip_blank() {
            return Err(truncated(expected));
        }
        let (number, line) = cursor.take().ok_or_else(|| truncated(expected))?;
        let (_, (index, first)) = first_value(line).map_err(|_| anyhow!("line {number}: bad start of point {expected}: {line:?}"))?;
        ensure!(index == expected, "line {number}: point {index} where {expected} was expected");

        let mut point = Vec::with_capacity(width);
        point.push(finite(first, number)?);
        for _ in 1..width {
            let (number, line) = cursor.take().ok_or_else(|| truncated(expected))?;
            let (_, value) = next_value(line).map_err(|_| anyhow!("line {number}: bad value {line:?}"))?;
            point.push(finite(value, number)?);
        }
        points.push(point);
    }
    Ok(points)
}

fn first_value(line: &str) -> IResult<&str, (usize, f64)> {
    let index = preceded(space0, map_res(digit1, str::parse::<usize>));
    all_consuming(terminated((index, preceded(space1, double)), space0)).parse(line)
}

fn next_value(line: &str) -> IResult<&str, f64> {
    all_consuming(delimited(space1, double, space0)).parse(line)
}

fn finite(value: f64, number: usize) -> Result<f64> {
    ensure!(value.is_finite(), "line {number}: value {value} is not finite");
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    const OP: &str = include_str!("../../tests/cases/spice/op.raw");
    const DC: &str = include_str!("../../tests/cases/spice/dc_nested.raw");
    const TRAN: &str = include_str!("../../tests/cases/spice/tran.raw");

    fn single(text: &str) -> RawPlot {
        let mut plots = parse_raw(text).unwrap();
        assert_eq!(plots.len(), 1);
        plots.remove(0)
    }

    #[test]
    fn reads_op_dc_and_tran() {
        let op = single(OP);
        assert_eq!(op.plotname, "Operating Point");
        assert_eq!(op.vector("v(out)").unwrap(), vec![1.2]);
        assert_eq!(op.vector("I(V1)").unwrap(), vec![-6.000000000000003e-4]);

        // Outer sweep is vdd (1.6 V then 1.8 V), inner sweep is vin.
        let dc = single(DC);
        let input = dc.vector("v(a)").unwrap();
        let output = dc.vector("v(y)").unwrap();
        assert_eq!(input, vec![0.0, 0.6000000000000001, 1.2, 1.8, 0.0, 0.6000000000000001, 1.2, 1.8]);
        assert!((output[0] - 1.6).abs() < 1e-6 && (output[4] - 1.8).abs() < 1e-5);

        let tran = single(TRAN);
        let time = tran.vector("time").unwrap();
        assert_eq!(time.len(), 82);
        assert!(time.windows(2).all(|pair| pair[1] > pair[0]));
        assert_eq!(*time.last().unwrap(), 5e-9);
        assert_eq!(tran.vector("v(y)").unwrap()[0], 1.800001187671245);

        let both = parse_raw(&format!("{OP}{TRAN}")).unwrap();
        assert_eq!(both.len(), 2);
        assert_eq!(both[1].plotname, "Transient Analysis");
    }

    #[test]
    fn garbled_line_is_error() {
        let garbled = OP.replace("\t1.200000000000000e+00", "\t1.2000000x0000000e+00");
        assert!(parse_raw(&garbled).unwrap_err().to_string().contains("line 16"));

        let unknown = OP.replace("Flags: real\n", "Flags: real\nOffset: 0\n");
        assert!(parse_raw(&unknown).unwrap_err().to_string().contains("line 6"));

        let complex = OP.replace("Flags: real", "Flags: complex");
        assert!(parse_raw(&complex).unwrap_err().to_string().contains("complex"));
    }

    #[test]
    fn truncated_file_is_error() {
        let last = TRAN.find(" 81\t").unwrap();
        let third_value = TRAN.rfind("\t1.799999996888147e+00").unwrap();
        for end in [last, third_value + 1, third_value + 8, TRAN.len() / 2] {
            let error = parse_raw(&TRAN[..end]).unwrap_err().to_string();
            assert!(error.contains("truncated"), "{error}");
        }
    }

    #[test]
    fn check_holds_vectors_and_sweep_values() {
        let dc = parse_raw(DC).unwrap();
        let sweep = vec![0.0, 0.6, 1.2, 1.8, 0.0, 0.6, 1.2, 1.8];
        let expect = |vectors: &[&str], values: Vec<f64>| Expect {
            vectors: vectors.iter().map(|name| name.to_string()).collect(),
            sweeps: vec![("v(a)".to_string(), values)],
            tolerance: 1e-9,
        };
        check(&dc, &expect(&["v(y)"], sweep.clone())).unwrap();

        let message = check(&dc, &expect(&["v(y)", "i(vam7)"], sweep.clone())).unwrap_err().to_string();
        assert!(message.contains("no vector i(vam7)"), "{message}");

        // a sweep value just past the tolerance, and a sweep one point short
        let mut moved = sweep.clone();
        moved[5] += 2e-9;
        let message = check(&dc, &expect(&[], moved)).unwrap_err().to_string();
        assert!(message.contains("point 5"), "{message}");
        let message = check(&dc, &expect(&[], sweep[..7].to_vec())).unwrap_err().to_string();
        assert!(message.contains("has 8 points where the sweep asks for 7"), "{message}");

        let two = parse_raw(&format!("{DC}{DC}")).unwrap();
        assert!(check(&two, &expect(&[], sweep)).is_err());
    }

    #[test]
    fn missing_vector_is_error() {
        let error = single(OP).vector("v(nowhere)").unwrap_err().to_string();
        assert!(error.contains("v(nowhere)") && error.contains("v(out)"), "{error}");
    }
}
