use anyhow::{Result, bail};

/// Logic levels of a cell's outputs at every input vector. Input i is bit i of the row index.
#[derive(Debug, Clone, PartialEq)]
pub struct TruthTable {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub rows: Vec<Vec<bool>>, // rows[vector][output]
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

/// Levels of the other inputs under which the output follows the arc's input.
#[derive(Debug, Clone, PartialEq)]
pub struct SideState {
    pub levels: Vec<(String, bool)>,
    pub inverting: bool,
}

impl SideState {
    pub fn label(&self) -> String {
        if self.levels.is_empty() {
            return "none".into();
        }
        self.levels.iter().map(|(pin, level)| format!("{pin}={}", *level as u8)).collect::<Vec<_>>().join(" ")
    }
}

/// One timing group: an input to an output in one sense, with the side states of that sense.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub states: Vec<SideState>,
    pub split: bool, // the input drives the output in the other sense as well
}

impl Arc {
    /// `A-Y`, or `S-Y-positive` and `S-Y-negative` for the two arcs of a pin of both senses.
    pub fn name(&self) -> String {
        if !self.split {
            return format!("{}-{}", self.input, self.output);
        }
        let sense = match self.sense {
            Sense::Positive => "positive",
            Sense::Negative => "negative",
        };
        format!("{}-{}-{sense}", self.input, self.output)
    }
}

impl TruthTable {
    pub fn new(inputs: Vec<String>, outputs: Vec<String>, rows: Vec<Vec<bool>>) -> Result<TruthTable> {
        if rows.len() != 1 << inputs.len() {
            bail!("a truth table of {} inputs needs {} rows, not {}", inputs.len(), 1 << inputs.len(), rows.len());
        }
        if rows.iter().any(|row| row.len() != outputs.len()) {
            bail!("a truth table row has the wrong number of outputs");
        }
        Ok(TruthTable { inputs, outputs, rows })
    }

    pub fn level(&self, vector: usize, output: usize) -> bool {
        self.rows[vector][output]
    }

    /// Sum of products in Liberty syntax, from the prime implicants.
    pub fn function(&self, output: usize) -> String {
        let count = self.inputs.len();
        let ones: Vec<usize> = (0..self.rows.len()).filter(|&v| self.level(v, output)).collect();
        if ones.is_empty() {
            return "0".into();
        }
        if ones.len() == self.rows.len() {
            return "1".into();
        }
        let cover = cover(count, &ones);
        let products: Vec<String> = cover
            .iter()
            .map(|&(care, value)| {
                let literals: Vec<String> = (0..count)
                    .filter(|i| care & (1 << i) != 0)
                    .map(|i| if value & (1 << i) != 0 { self.inputs[i].clone() } else { format!("!{}", self.inputs[i]) })
                    .collect();
                if literals.len() == 1 { literals[0].clone() } else { format!("({})", literals.join("&")) }
            })
            .collect();
        products.join(" | ")
    }

    pub fn arcs(&self) -> Vec<Arc> {
        let mut arcs = Vec::new();
        for (o, output) in self.outputs.iter().enumerate() {
            for (i, input) in self.inputs.iter().enumerate() {
                let mut states = Vec::new();
                for vector in 0..self.rows.len() {
                    if vector & (1 << i) != 0 {
                        continue;
                    }
                    let low = self.level(vector, o);
                    let high = self.level(vector | (1 << i), o);
                    if low == high {
                        continue;
                    }
                    let levels =
                        (0..self.inputs.len()).filter(|&j| j != i).map(|j| (self.inputs[j].clone(), vector & (1 << j) != 0)).collect();
                    states.push(SideState { levels, inverting: low });
                }
                if states.is_empty() {
                    continue;
                }

                // A pin whose side states give both senses gets one arc per sense, because a
                // non_unate group applies its cell_rise to either input edge, and a timer would
                // time the fast edge with the delay of the slow one.
                let (inverting, following): (Vec<SideState>, Vec<SideState>) = states.into_iter().partition(|s| s.inverting);
                let split = !inverting.is_empty() && !following.is_empty();
                for (sense, states) in [(Sense::Positive, following), (Sense::Negative, inverting)] {
                    if !states.is_empty() {
                        arcs.push(Arc { input: input.clone(), output: output.clone(), sense, states, split });
                    }
                }
            }
        }
        arcs
    }
}

/// Prime implicants (care mask, value) that cover the minterms, by Quine-McCluskey and a greedy cover.
fn cover(count: usize, ones: &[usize]) -> Vec<(usize, usize)> {
    let full = (1usize << count) - 1;
    let mut current: Vec<(usize, usize)> = ones.iter().map(|&m| (full, m)).collect();
    let mut primes: Vec<(usize, usize)> = Vec::new();
    while !current.is_empty() {
        let mut merged = vec![false; current.len()];
        let mut next: Vec<(usize, usize)> = Vec::new();
        for a in 0..current.len() {
            for b in a + 1..current.len() {
                let (care_a, value_a) = current[a];
                let (care_b, value_b) = current[b];
                let differ = value_a ^ value_b;
                if care_a == care_b && differ.count_ones() == 1 {
                    merged[a] = true;
                    merged[b] = true;
                    let term = (care_a & !differ, value_a & !differ);
                    if !next.contains(&term) {
                        next.push(term);
                    }
                }
            }
        }
        for (k, term) in current.iter().enumerate() {
            if !merged[k] && !primes.contains(term) {
                primes.push(*term);
            }
        }
        current = next;
    }
    let covers = |term: &(usize, usize), m: usize| m & term.0 == term.1;
    let mut left: Vec<usize> = ones.to_vec();
    let mut chosen = Vec::new();
    while !left.is_empty() {
        let best = primes
            .iter()
            .max_by_key(|term| (left.iter().filter(|&&m| covers(term, m)).count(), count - term.0.count_ones() as usize))
            .copied()
            .unwrap();
        left.retain(|&m| !covers(&best, m));
        chosen.push(best);
    }
    chosen.sort_by_key(|&(care, value)| (std::cmp::Reverse(care.count_ones()), care, value));
    chosen
}

/// Index of the largest value; the first of equal values wins. NaN is never chosen.
pub fn slowest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (k, value) in values.iter().enumerate() {
        if value.is_nan() {
            continue;
        }
        match best {
            Some(b) if values[b] >= *value => {}
            _ => best = Some(k),
        }
    }
    best
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(inputs: &[&str], f: impl Fn(&[bool]) -> bool) -> TruthTable {
        let rows = (0..1usize << inputs.len())
            .map(|v| {
                let bits: Vec<bool> = (0..inputs.len()).map(|i| v & (1 << i) != 0).collect();
                vec![f(&bits)]
            })
            .collect();
        TruthTable::new(inputs.iter().map(|s| s.to_string()).collect(), vec!["Y".into()], rows).unwrap()
    }

    fn evaluate(function: &str, inputs: &[&str], bits: &[bool]) -> bool {
        function.split(" | ").any(|product| {
            product.trim_matches(|c| c == '(' || c == ')').split('&').all(|literal| {
                let (name, want) = match literal.strip_prefix('!') {
                    Some(name) => (name, false),
                    None => (literal, true),
                };
                bits[inputs.iter().position(|i| *i == name).unwrap()] == want
            })
        })
    }

    #[test]
    fn a21oi_function_and_states() {
        let inputs = ["A1", "A2", "B1"];
        let a21oi = table(&inputs, |b| !((b[0] && b[1]) || b[2]));
        let function = a21oi.function(0);
        for v in 0..8usize {
            let bits: Vec<bool> = (0..3).map(|i| v & (1 << i) != 0).collect();
            assert_eq!(evaluate(&function, &inputs, &bits), a21oi.level(v, 0), "{function}");
        }
        assert_eq!(function, "(!A1&!B1) | (!A2&!B1)");
        let arcs = a21oi.arcs();
        let counts: Vec<(&str, usize)> = arcs.iter().map(|a| (a.input.as_str(), a.states.len())).collect();
        assert_eq!(counts, [("A1", 1), ("A2", 1), ("B1", 3)]);
        assert!(arcs.iter().all(|a| a.sense == Sense::Negative));
        assert_eq!(arcs[0].states[0].label(), "A2=1 B1=0");
    }

    #[test]
    fn nor2_and_mux_sense() {
        let nor2 = table(&["A", "B"], |b| !(b[0] || b[1]));
        assert_eq!(nor2.function(0), "(!A&!B)");
        let arcs = nor2.arcs();
        assert_eq!(arcs.len(), 2);
        assert!(arcs.iter().all(|a| a.states.len() == 1 && a.sense == Sense::Negative));

        let mux2i = table(&["A0", "A1", "S"], |b| !(if b[2] { b[1] } else { b[0] }));
        let select: Vec<Arc> = mux2i.arcs().into_iter().filter(|a| a.input == "S").collect();
        let found: Vec<(Sense, String, String)> = select.iter().map(|a| (a.sense, a.name(), a.states[0].label())).collect();
        assert_eq!(
            found,
            [
                (Sense::Positive, "S-Y-positive".to_string(), "A0=1 A1=0".to_string()),
                (Sense::Negative, "S-Y-negative".to_string(), "A0=0 A1=1".to_string())
            ]
        );
        assert!(select.iter().all(|a| a.states.len() == 1 && a.states[0].inverting == (a.sense == Sense::Negative)));
        let data = mux2i.arcs().into_iter().find(|a| a.input == "A0").unwrap();
        assert_eq!((data.sense, data.name(), data.states.len()), (Sense::Negative, "A0-Y".to_string(), 2));
        let buffer = table(&["A"], |b| b[0]);
        assert_eq!(buffer.arcs()[0].sense, Sense::Positive);
        assert_eq!(buffer.function(0), "A");

        // an exclusive or splits both pins, each sense holding its own state
        let xor = table(&["A", "B"], |b| b[0] != b[1]);
        let names: Vec<String> = xor.arcs().iter().map(Arc::name).collect();
        assert_eq!(names, ["A-Y-positive", "A-Y-negative", "B-Y-positive", "B-Y-negative"]);
        assert!(xor.arcs().iter().all(|a| a.split && a.states.len() == 1));
    }

    #[test]
    fn slowest_in_both_orders() {
        assert_eq!(slowest(&[1.0, 3.0, 2.0]), Some(1));
        assert_eq!(slowest(&[2.0, 3.0, 1.0]), Some(1));
        assert_eq!(slowest(&[3.0, 1.0]), Some(0));
        assert_eq!(slowest(&[1.0, 3.0]), Some(1));
        assert_eq!(slowest(&[f64::NAN, 1.0]), Some(1));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn bad_shape_fails() {
        assert!(TruthTable::new(vec!["A".into()], vec!["Y".into()], vec![vec![true]]).is_err());
    }
}
