use anyhow::{Result, bail};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{take_until, take_while, take_while1},
    character::complete::{char, satisfy},
    combinator::{cut, recognize},
    error::{ContextError, ErrorKind, ParseError, context},
    multi::separated_list0,
    sequence::{delimited, pair, preceded},
};

// DATA MODEL

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub simple: Vec<(String, String)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn simple(&self, key: &str) -> Option<&str> {
        self.simple.iter().find(|(name, _)| name == key).map(|(_, value)| value.as_str())
    }

    pub fn complex(&self, key: &str) -> Option<&[String]> {
        self.complex.iter().find(|(name, _)| name == key).map(|(_, args)| args.as_slice())
    }

    pub fn groups_of(&self, kind: &str) -> impl Iterator<Item = &Group> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// Looks a group up by its first name, as `cell ("x")` or `operating_conditions (x)`.
    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups_of(kind).find(|group| group.names.first().is_some_and(|first| first == name))
    }

    pub fn name(&self) -> Option<&str> {
        self.names.first().map(String::as_str)
    }

    /// The one timing group of an output pin from `related`, of the given timing_sense where
    /// the pin is timed in both senses. An error where there is not exactly one.
    pub fn timing(&self, related: &str, sense: Option<&str>) -> Result<&Group> {
        let found: Vec<&Group> = self
            .groups_of("timing")
            .filter(|timing| timing.simple("related_pin") == Some(related))
            .filter(|timing| sense.is_none_or(|sense| timing.simple("timing_sense") == Some(sense)))
            .collect();
        let wanted = match sense {
            Some(sense) => format!("{sense} timing groups"),
            None => "timing groups".into(),
        };
        match found[..] {
            [timing] => Ok(timing),
            _ => bail!("{} {wanted} from {related} where one is due", found.len()),
        }
    }
}

// ENTRY POINTS

/// Reads a whole Liberty file, table values included.
pub fn parse_liberty(text: &str) -> Result<Group> {
    run(text, &Mode { kit: false, cell: None })
}

/// Reads a kit's shipped Liberty without its tables. Every `values (...)`
/// attribute is stepped over unread, and so is every cell except `cell`
/// (all cells when `cell` is None).
pub fn parse_kit_library(text: &str, cell: Option<&str>) -> Result<Group> {
    run(text, &Mode { kit: true, cell })
}

struct Mode<'c> {
    kit: bool,
    cell: Option<&'c str>,
}

fn run(text: &str, mode: &Mode) -> Result<Group> {
    match library(mode, text) {
        Ok((_, group)) => Ok(group),
        Err(nom::Err::Error(fault) | nom::Err::Failure(fault)) => {
            let offset = text.len() - fault.at.len();
            let line = text[..offset].bytes().filter(|&b| b == b'\n').count() + 1;
            let found: String = fault.at.lines().next().unwrap_or("").trim().chars().take(48).collect();
            if found.is_empty() {
                bail!("Liberty line {line}: {}", fault.what)
            }
            bail!("Liberty line {line}: {} (at `{found}`)", fault.what)
        }
        Err(nom::Err::Incomplete(_)) => bail!("Liberty text ends early"),
    }
}

// ERRORS

type Res<'a, T> = IResult<&'a str, T, Fault<'a>>;

#[derive(Debug)]
struct Fault<'a> {
    at: &'a str,
    what: &'static str,
    labelled: bool,
}

impl<'a> ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(at: &'a str, _: ErrorKind) -> Self {
        Fault { at, what: "unexpected text", labelled: false }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

// The innermost label is kept because it names the token that broke.
impl<'a> ContextError<&'a str> for Fault<'a> {
    fn add_context(_: &'a str, what: &'static str, other: Self) -> Self {
        if other.labelled { other } else { Fault { at: other.at, what, labelled: true } }
    }
}

fn fault<'a>(at: &'a str, what: &'static str) -> nom::Err<Fault<'a>> {
    nom::Err::Failure(Fault { at, what, labelled: true })
}

fn fail<'a, T>(at: &'a str, what: &'static str) -> Res<'a, T> {
    Err(fault(at, what))
}

// GRAMMAR

enum Item {
    Simple(String, String),
    Complex(String, Vec<String>),
    Group(Group),
    Skipped,
}

fn library<'a>(mode: &Mode, input: &'a str) -> Res<'a, Group> {
    let (start, _) = blank(input)?;
    if start.is_empty() {
        return fail(start, "no library group in the file");
    }

    let (rest, item) = statement(mode, start)?;
    let Item::Group(group) = item else {
        return fail(start, "expected a library group");
    };

    let (rest, _) = blank(rest)?;
    if !rest.is_empty() {
        return fail(rest, "text after the end of the library group");
    }
    Ok((rest, group))
}

fn statement<'a>(mode: &Mode, input: &'a str) -> Res<'a, Item> {
    let (rest, name) = context("expected an attribute or group name", identifier).parse(input)?;
    let (rest, _) = gap(rest)?;

    match rest.as_bytes().first() {
        Some(b':') => {
            let (rest, value) = preceded((char(':'), gap), context("expected a value", cut(value))).parse(rest)?;
            let (rest, _) = end_of_statement(rest)?;
            Ok((rest, Item::Simple(name.to_string(), value)))
        }

        Some(b'(') if mode.kit && name == "values" => {
            let rest = skip_balanced(rest, input, b'(', b')', "list is never closed")?;
            let (rest, _) = end_of_statement(rest)?;
            Ok((rest, Item::Skipped))
        }

        Some(b'(') => {
            let (rest, args) = arguments(rest)?;
            let (after, _) = blank(rest)?;
            if !after.starts_with('{') {
                let (rest, _) = end_of_statement(rest)?;
                return Ok((rest, Item::Complex(name.to_string(), args)));
            }

            let wanted = mode.cell.is_some_and(|cell| args.first().is_some_and(|first| first == cell));
            if mode.kit && name == "cell" && !wanted {
                let rest = skip_balanced(after, input, b'{', b'}', "group is never closed")?;
                return Ok((rest, Item::Skipped));
            }

            let mut group = Group { kind: name.to_string(), names: args, ..Group::default() };
            let rest = body(mode, &after[1..], input, &mut group)?;
            Ok((rest, Item::Group(group)))
        }

        _ => fail(rest, "expected ':' or '(' after the name"),
    }
}

fn body<'a>(mode: &Mode, mut input: &'a str, opened: &'a str, group: &mut Group) -> Result<&'a str, nom::Err<Fault<'a>>> {
    loop {
        let (rest, _) = blank(input)?;
        match rest.as_bytes().first() {
            None => return Err(fault(opened, "group is never closed")),
            Some(b'}') => return Ok(&rest[1..]),
            _ => {}
        }

        let (rest, item) = statement(mode, rest)?;
        match item {
            Item::Simple(name, value) => group.simple.push((name, value)),
            Item::Complex(name, args) => group.complex.push((name, args)),
            Item::Group(child) => group.groups.push(child),
            Item::Skipped => {}
        }
        input = rest;
    }
}

fn arguments(input: &str) -> Res<'_, Vec<String>> {
    let separator = delimited(arg_blank, char(','), arg_blank);
    delimited(
        pair(char('('), arg_blank),
        separated_list0(separator, value),
        pair(arg_blank, context("expected ',' or ')' in the argument list", cut(char(')')))),
    )
    .parse(input)
}

fn identifier(input: &str) -> Res<'_, &str> {
    recognize(pair(satisfy(|c| c.is_ascii_alphabetic() || c == '_'), take_while(|c: char| c.is_ascii_alphanumeric() || c == '_')))
        .parse(input)
}

fn value(input: &str) -> Res<'_, String> {
    alt((quoted, bare.map(str::to_string))).parse(input)
}

// Bare words cover numbers, enumerations and unquoted names such as `0_1k`.
fn bare(input: &str) -> Res<'_, &str> {
    take_while1(|c: char| !c.is_whitespace() && !"\";:,(){}\\/".contains(c)).parse(input)
}

fn quoted(input: &str) -> Res<'_, String> {
    let (body, _) = char('"').parse(input)?;
    let bytes = body.as_bytes();
    let mut text = String::new();
    let mut start = 0;
    let mut at = 0;

    while at < bytes.len() {
        match bytes[at] {
            b'"' => {
                text.push_str(&body[start..at]);
                return Ok((&body[at + 1..], text));
            }

            // A backslash before the line end continues the string and is dropped with it.
            b'\\' => {
                let mut next = at + 1;
                while next < bytes.len() && matches!(bytes[next], b' ' | b'\t' | b'\r') {
                    next += 1;
                }
                if bytes.get(next) == Some(&b'\n') {
                    text.push_str(&body[start..at]);
                    start = next + 1;
                    at = next + 1;
                } else {
                    at += 2;
                }
            }

            b'\n' => return fail(input, "string runs past the end of its line"),
            _ => at += 1,
        }
    }
    fail(input, "string is never closed")
}

fn end_of_statement(input: &str) -> Res<'_, ()> {
    let (rest, _) = gap(input)?;
    match rest.as_bytes().first() {
        Some(b';') => Ok((&rest[1..], ())),
        Some(b'\n') | None => Ok((rest, ())),
        _ => fail(rest, "expected ';' or the end of the line"),
    }
}

// BLANKS AND COMMENTS

fn blank(input: &str) -> Res<'_, ()> {
    skip(input, true, false)
}

fn gap(input: &str) -> Res<'_, ()> {
    skip(input, false, false)
}

fn arg_blank(input: &str) -> Res<'_, ()> {
    skip(input, true, true)
}

fn skip(mut input: &str, newlines: bool, continuation: bool) -> Res<'_, ()> {
    loop {
        let bytes = input.as_bytes();
        match bytes.first() {
            Some(b' ' | b'\t' | b'\r') => input = &input[1..],
            Some(b'\n') if newlines => input = &input[1..],

            Some(b'\\') if continuation => {
                let (rest, _) = take_while(|c| c == ' ' || c == '\t' || c == '\r').parse(&input[1..])?;
                if !rest.starts_with('\n') {
                    return fail(input, "stray backslash");
                }
                input = &rest[1..];
            }

            Some(b'/') if bytes.get(1) == Some(&b'*') => {
                let (rest, _) = take_until::<_, _, Fault>("*/").parse(&input[2..]).or_else(|_| fail(input, "comment is never closed"))?;
                input = &rest[2..];
            }

            Some(b'/') if bytes.get(1) == Some(&b'/') => {
                input = match input.find('\n') {
                    Some(end) => &input[end..],
                    None => "",
                };
            }

            _ => return Ok((input, ())),
        }
    }
}

// Steps over a bracketed span without reading it. Strings and comments are
// honoured so that a brace or parenthesis inside them does not count.
fn skip_balanced<'a>(input: &'a str, opened: &'a str, open: u8, close: u8, what: &'static str) -> Result<&'a str, nom::Err<Fault<'a>>> {
    let bytes = input.as_bytes();
    let mut depth = 0usize;
    let mut at = 0;

    while at < bytes.len() {
        match bytes[at] {
            b'"' => {
                let quote = at;
                at += 1;
                while at < bytes.len() && bytes[at] != b'"' {
                    at += if bytes[at] == b'\\' { 2 } else { 1 };
                }
                if at >= bytes.len() {
                    return Err(fault(&input[quote..], "string is never closed"));
                }
            }

            b'/' if bytes.get(at + 1) == Some(&b'*') => match input[at + 2..].find("*/") {
                Some(end) => at += end + 3,
                None => return Err(fault(&input[at..], "comment is never closed")),
            },

            b'/' if bytes.get(at + 1) == Some(&b'/') => match input[at..].find('\n') {
                Some(end) => at += end,
                None => at = bytes.len(),
            },

            byte if byte == open => depth += 1,

            byte if byte == close => {
                depth -= 1;
                if depth == 0 {
                    return Ok(&input[at + 1..]);
                }
            }

            _ => {}
        }
        at += 1;
    }
    Err(fault(opened, what))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::time::Instant;

    fn kit_file(relative: &str) -> String {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit tests");
        let path = format!("{root}/{relative}");
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {path}: {error}"))
    }

    const SKY130_HD: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    const SG13G2: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

    const SMALL: &str = r#"library (demo) {
  time_unit : "1ns";
  delay_model : table_lookup
  capacitive_load_unit (1,pf);
  /* a comment } with a brace */
  cell ("skipped") {
    pin (A) { direction : input; }
    comment : "text with } and { in it";
    // } not a brace either
  }
  cell ("inv") {
    pin ("Y") {
      timing () {
        cell_rise (del_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("1.0, 2.0", \
                  "3.0, 4.0");
        }
      }
    }
  }
}
"#;

    fn check_kit(relative: &str, cell: &str, cells: usize) {
        let text = kit_file(relative);

        let start = Instant::now();
        let library = parse_kit_library(&text, Some(cell)).unwrap();
        eprintln!("{relative}: kit read {:?}", start.elapsed());
        let kept: Vec<_> = library.groups_of("cell").filter_map(Group::name).collect();
        assert_eq!(kept, [cell]);

        let start = Instant::now();
        let full = parse_liberty(&text).unwrap();
        eprintln!("{relative}: full read {:?}", start.elapsed());
        assert_eq!(full.groups_of("cell").count(), cells);

        assert_eq!(count_values(library.group("cell", cell).unwrap()), 0);
        assert!(count_values(full.group("cell", cell).unwrap()) > 0);

        let mut half = text.len() / 2;
        while !text.is_char_boundary(half) {
            half += 1;
        }
        assert!(parse_kit_library(&text[..half], Some(cell)).is_err());
        assert!(parse_liberty(&text[..half]).is_err());
    }

    fn count_values(group: &Group) -> usize {
        let own = group.complex.iter().filter(|(name, _)| name == "values").count();
        own + group.groups.iter().map(count_values).sum::<usize>()
    }

    #[test]
    fn reads_sky130_hd_library() {
        check_kit(SKY130_HD, "sky130_fd_sc_hd__a21oi_1", 428);
    }

    #[test]
    fn reads_sg13g2_library() {
        check_kit(SG13G2, "sg13g2_nor2_2", 84);
    }

    #[test]
    fn keeps_attributes_and_skips_other_cells() {
        let library = parse_kit_library(SMALL, Some("inv")).unwrap();
        assert_eq!(library.name(), Some("demo"));
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(library.simple("delay_model"), Some("table_lookup"));
        assert_eq!(library.complex("capacitive_load_unit").unwrap(), ["1", "pf"]);
        assert!(library.group("cell", "skipped").is_none());
        assert!(library.group("cell", "inv").is_some());
    }

    #[test]
    fn values_kept_only_by_full_reader() {
        let table = |library: &Group| {
            let cell = library.group("cell", "inv").unwrap();
            let timing = cell.group("pin", "Y").unwrap().groups_of("timing").next().unwrap();
            timing.group("cell_rise", "del_2x2").unwrap().clone()
        };

        let kit = table(&parse_kit_library(SMALL, Some("inv")).unwrap());
        assert_eq!(kit.complex("index_1").unwrap(), ["0.1, 0.2"]);
        assert!(kit.complex("values").is_none());

        let full = table(&parse_liberty(SMALL).unwrap());
        assert_eq!(full.complex("values").unwrap(), ["1.0, 2.0", "3.0, 4.0"]);
        assert_eq!(parse_liberty(SMALL).unwrap().groups_of("cell").count(), 2);
    }

    #[test]
    fn string_continuation_is_joined() {
        let text = "library (x) {\n  table : \"L : H ,\\\n   H : L\";\n}\n";
        let library = parse_liberty(text).unwrap();
        assert_eq!(library.simple("table"), Some("L : H ,   H : L"));
    }

    #[test]
    fn garbled_line_names_its_line() {
        let text = SMALL.replace("time_unit : \"1ns\";", "time_unit \"1ns\";");
        for result in [parse_liberty(&text), parse_kit_library(&text, Some("inv"))] {
            let message = result.unwrap_err().to_string();
            assert!(message.contains("line 2"), "{message}");
        }

        for (good, bad, line) in [
            ("time_unit : \"1ns\";", "time_unit : \"1ns;", "line 2"),
            ("table_lookup", "table lookup", "line 3"),
            ("time_unit : \"1ns\";", "time_unit : \"1ns\" current_unit : \"1uA\";", "line 2"),
            ("direction : input;", "direction : input; ???", "line 7"),
        ] {
            let text = SMALL.replace(good, bad);
            let message = parse_liberty(&text).unwrap_err().to_string();
            assert!(message.contains(line), "{message}");
        }
    }

    #[test]
    fn unclosed_brace_is_an_error() {
        let text = SMALL.replace("pin (A) { direction : input; }", "pin (A) { direction : input;");
        assert!(parse_liberty(&text).is_err());
        assert!(parse_kit_library(&text, Some("inv")).is_err());
        assert!(parse_kit_library(&text, None).is_err());
    }

    #[test]
    fn truncated_file_is_an_error() {
        let end = SMALL.rfind('}').unwrap();
        for cut in (1..=end).filter(|&cut| SMALL.is_char_boundary(cut)) {
            let text = &SMALL[..cut];
            assert!(parse_liberty(text).is_err(), "accepted a cut at byte {cut}");
            assert!(parse_kit_library(text, Some("inv")).is_err(), "kit reader accepted a cut at byte {cut}");
        }
    }
}
