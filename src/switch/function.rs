// Truth tables and output functions

use std::collections::HashSet;

use anyhow::{bail, Result};
use serde::Serialize;

use super::eval::Evaluator;
use super::{Level, SwitchCircuit};
use crate::expr::Expr;

/// Most inputs a truth table may have.
pub const MAX_INPUTS: usize = 16;

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct TruthTable {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Output levels per input vector, in `outputs` order. Bit k of the row index is input k.
    pub rows: Vec<Vec<Level>>,
}

impl TruthTable {
    /// Fails on a table whose shape does not match its inputs and outputs.
    pub fn check(&self) -> Result<()> {
        if self.inputs.len() > MAX_INPUTS {
            bail!(
                "truth table has {} inputs, more than {MAX_INPUTS}",
                self.inputs.len()
            );
        }
        let names: Vec<&String> = self.inputs.iter().chain(&self.outputs).collect();
        for (k, name) in names.iter().enumerate() {
            if name.is_empty() {
                bail!("truth table has a pin without a name");
            }
            if names[..k].contains(name) {
                bail!("truth table names pin {name} twice");
            }
        }
        let expected = 1usize << self.inputs.len();
        if self.rows.len() != expected {
            bail!(
                "truth table has {} rows, but {} inputs need {expected}",
                self.rows.len(),
                self.inputs.len()
            );
        }
        if let Some(k) = self
            .rows
            .iter()
            .position(|row| row.len() != self.outputs.len())
        {
            bail!(
                "truth table row {k} holds {} levels for {} outputs",
                self.rows[k].len(),
                self.outputs.len()
            );
        }
        Ok(())
    }

    pub fn output_index(&self, output: &str) -> Result<usize> {
        match self.outputs.iter().position(|name| name == output) {
            Some(index) => Ok(index),
            None => bail!("truth table has no output {output}"),
        }
    }

    /// Level of one output for every vector.
    pub fn column(&self, output: &str) -> Result<Vec<Level>> {
        self.check()?;
        let index = self.output_index(output)?;
        Ok(self.rows.iter().map(|row| row[index]).collect())
    }
}

/// Evaluates the circuit under every input vector.
pub fn truth_table(circuit: &SwitchCircuit) -> Result<TruthTable> {
    let count = circuit.inputs.len();
    if count > MAX_INPUTS {
        bail!(
            "cell {} has {count} inputs, more than the {MAX_INPUTS} a truth table can hold",
            circuit.cell
        );
    }
    let evaluator = Evaluator::new(circuit)?;
    let mut rows = Vec::with_capacity(1 << count);
    for vector in 0..1u64 << count {
        let levels = evaluator.levels(vector)?;
        rows.push(
            circuit
                .outputs
                .iter()
                .map(|(_, net)| levels[*net])
                .collect(),
        );
    }
    let table = TruthTable {
        inputs: circuit
            .inputs
            .iter()
            .map(|(name, _)| name.clone())
            .collect(),
        outputs: circuit
            .outputs
            .iter()
            .map(|(name, _)| name.clone())
            .collect(),
        rows,
    };
    table.check()?;
    Ok(table)
}

/// Sum of products of one output, or `None` when its column holds X or Z.
pub fn function_expr(table: &TruthTable, output: &str) -> Result<Option<Expr>> {
    let column = table.column(output)?;
    if column.iter().any(|level| !level.is_clean()) {
        return Ok(None);
    }
    if column.iter().all(|level| *level == Level::One) {
        return Ok(Some(Expr::Const(true)));
    }
    if column.iter().all(|level| *level == Level::Zero) {
        return Ok(Some(Expr::Const(false)));
    }

    let minterms: Vec<u64> = (0..column.len() as u64)
        .filter(|vector| column[*vector as usize] == Level::One)
        .collect();
    Ok(Some(sum_of_products(&table.inputs, &minterms, &[])))
}

/// Smallest sum of products that is true on `ones`, false off `ones` and `dont_care`, and
/// either on `dont_care`. Bit k of a minterm is `inputs[k]`.
pub fn sum_of_products(inputs: &[String], ones: &[u64], dont_care: &[u64]) -> Expr {
    if ones.is_empty() {
        return Expr::Const(false);
    }
    let count = inputs.len();
    let mut merged: Vec<u64> = ones.iter().chain(dont_care).copied().collect();
    merged.sort_unstable();
    merged.dedup();
    if merged.len() >= 1 << count {
        return Expr::Const(true);
    }
    let primes = prime_implicants(&merged, count);
    let terms: Vec<Expr> = cover(ones, primes, count)
        .iter()
        .map(|cube| cube.expr(inputs))
        .collect();
    if terms.len() == 1 {
        terms.into_iter().next().expect("one term")
    } else {
        Expr::Or(terms)
    }
}

/// A product term: the inputs in `care` take the values in `value`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
struct Cube {
    value: u64,
    care: u64,
}

impl Cube {
    fn covers(self, minterm: u64) -> bool {
        minterm & self.care == self.value
    }

    fn literals(self) -> u32 {
        self.care.count_ones()
    }

    /// Sort key that lists terms as the kit does: per input in port order, true before
    /// complemented before absent.
    fn key(self, count: usize) -> Vec<u8> {
        (0..count)
            .map(|k| match (self.care >> k & 1, self.value >> k & 1) {
                (0, _) => 2,
                (_, 1) => 0,
                _ => 1,
            })
            .collect()
    }

    fn expr(self, inputs: &[String]) -> Expr {
        let mut literals: Vec<Expr> = (0..inputs.len())
            .filter(|k| self.care >> k & 1 == 1)
            .map(|k| Expr::literal(&inputs[k], self.value >> k & 1 == 1))
            .collect();
        if literals.len() == 1 {
            literals.pop().expect("one literal")
        } else {
            Expr::And(literals)
        }
    }
}

/// Quine-McCluskey: merge cubes that differ in one input until nothing merges.
fn prime_implicants(minterms: &[u64], count: usize) -> Vec<Cube> {
    let full = (1u64 << count) - 1;
    let mut current: HashSet<Cube> = minterms
        .iter()
        .map(|minterm| Cube {
            value: *minterm,
            care: full,
        })
        .collect();
    let mut primes: Vec<Cube> = Vec::new();
    while !current.is_empty() {
        let mut next = HashSet::new();
        let mut merged = HashSet::new();
        for cube in &current {
            for k in 0..count {
                let bit = 1u64 << k;
                if cube.care & bit == 0 || cube.value & bit != 0 {
                    continue;
                }
                let partner = Cube {
                    value: cube.value | bit,
                    care: cube.care,
                };
                if current.contains(&partner) {
                    next.insert(Cube {
                        value: cube.value,
                        care: cube.care & !bit,
                    });
                    merged.insert(*cube);
                    merged.insert(partner);
                }
            }
        }
        primes.extend(
            current
                .iter()
                .copied()
                .filter(|cube| !merged.contains(cube)),
        );
        current = next;
    }
    primes.sort_by_key(|cube| cube.key(count));
    primes
}

/// Essential primes first, then the prime covering most of what is left, until all is covered.
fn cover(minterms: &[u64], primes: Vec<Cube>, count: usize) -> Vec<Cube> {
    let mut chosen: Vec<Cube> = Vec::new();

    // take the essential primes
    for minterm in minterms {
        let mut covering = primes.iter().filter(|cube| cube.covers(*minterm));
        if let (Some(only), None) = (covering.next(), covering.next()) {
            if !chosen.contains(only) {
                chosen.push(*only);
            }
        }
    }

    // add primes greedily
    let mut left: Vec<u64> = minterms
        .iter()
        .copied()
        .filter(|minterm| !chosen.iter().any(|cube| cube.covers(*minterm)))
        .collect();
    while !left.is_empty() {
        let best = pick(&primes, &left, count).expect("every minterm lies in a prime");
        chosen.push(best);
        left.retain(|minterm| !best.covers(*minterm));
    }

    chosen.sort_by_key(|cube| cube.key(count));
    chosen
}

/// The prime covering most of `left`; ties go to fewer literals, then to the earlier kit order.
fn pick(primes: &[Cube], left: &[u64], count: usize) -> Option<Cube> {
    let gain = |cube: &Cube| left.iter().filter(|minterm| cube.covers(**minterm)).count();
    primes
        .iter()
        .filter(|cube| gain(cube) > 0)
        .min_by(|a, b| {
            gain(b)
                .cmp(&gain(a))
                .then(a.literals().cmp(&b.literals()))
                .then(a.key(count).cmp(&b.key(count)))
        })
        .copied()
}

#[cfg(test)]
mod tests {
    use super::super::cells::*;
    use super::*;
    use crate::expr::{equal_by_truth_table, parse};

    fn table_of(inputs: &[&str], function: impl Fn(u64) -> bool) -> TruthTable {
        TruthTable {
            inputs: inputs.iter().map(|name| name.to_string()).collect(),
            outputs: vec!["Y".into()],
            rows: (0..1u64 << inputs.len())
                .map(|vector| vec![Level::from_bool(function(vector))])
                .collect(),
        }
    }

    fn printed(table: &TruthTable) -> String {
        function_expr(table, "Y")
            .unwrap()
            .expect("clean column")
            .to_string()
    }

    #[test]
    fn aoi211_matches_the_kit_function() {
        let table = truth_table(&aoi211()).unwrap();
        assert_eq!(table.inputs, ["A1", "A2", "B", "C"]);
        assert_eq!(table.outputs, ["Y"]);
        let function = function_expr(&table, "Y").unwrap().unwrap();
        assert_eq!(function.to_string(), "(!A1 * !B * !C) + (!A2 * !B * !C)");
        let kit = parse("(!A1 * !B * !C) + (!A2 * !B * !C)").unwrap();
        assert_eq!(equal_by_truth_table(&function, &kit, &table.inputs), Ok(()));
    }

    #[test]
    fn tie_cells_are_constants() {
        let table = truth_table(&tiehi()).unwrap();
        assert!(table.inputs.is_empty());
        assert_eq!(table.rows, vec![vec![Level::One]]);
        assert_eq!(function_expr(&table, "H").unwrap(), Some(Expr::Const(true)));
        let tielo = cell(
            "TIELOx1",
            &["L", "VDD", "VSS"],
            &[
                ("MM1", P, "L", "VDD", "net9"),
                ("MM2", N, "net9", "VSS", "L"),
            ],
        );
        let table = truth_table(&tielo).unwrap();
        assert_eq!(
            function_expr(&table, "L").unwrap().unwrap().to_string(),
            "0"
        );
    }

    #[test]
    fn fight_stays_in_the_table() {
        let table = truth_table(&fight()).unwrap();
        assert_eq!(table.rows[2], vec![Level::X]);
        assert_eq!(function_expr(&table, "Y").unwrap(), None);
    }

    #[test]
    fn floating_output_stays_in_the_table() {
        let table = truth_table(&floating()).unwrap();
        assert_eq!(table.rows[1], vec![Level::Z]);
        assert_eq!(function_expr(&table, "Y").unwrap(), None);
    }

    #[test]
    fn storing_cell_has_no_table() {
        let error = truth_table(&latch()).unwrap_err().to_string();
        assert!(error.contains("stores state"), "{error}");
    }

    #[test]
    fn kit_style_sums() {
        assert_eq!(
            printed(&truth_table(&xnor2()).unwrap()),
            "(A * B) + (!A * !B)"
        );
        assert_eq!(printed(&truth_table(&buf()).unwrap()), "A");
        assert_eq!(printed(&table_of(&["A"], |v| v == 0)), "!A");
        assert_eq!(printed(&table_of(&["A", "B"], |v| v == 3)), "(A * B)");
        assert_eq!(printed(&table_of(&["A", "B"], |v| v != 3)), "(!A) + (!B)");
        assert_eq!(
            printed(&table_of(&["A", "B", "C"], |v| v.count_ones() >= 2)),
            "(A * B) + (A * C) + (B * C)"
        );
        assert_eq!(
            printed(&table_of(&["A", "B", "CI"], |v| v.count_ones() % 2 == 0)),
            "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)"
        );
        assert_eq!(
            printed(&table_of(&["A1", "A2", "A3", "B"], |v| v & 7 == 7 || v & 8 != 0)),
            "(A1 * A2 * A3) + (B)"
        );
    }

    #[test]
    fn nine_input_cell_lists_every_prime() {
        let names = ["A1", "A2", "A3", "B1", "B2", "B3", "C1", "C2", "C3"];
        let table = table_of(&names, |v| {
            !(v & 7 == 7 || v >> 3 & 7 == 7 || v >> 6 & 7 == 7)
        });
        let text = printed(&table);
        assert_eq!(text.matches(" + ").count(), 26);
        assert!(
            text.starts_with("(!A1 * !B1 * !C1) + (!A1 * !B1 * !C2) + "),
            "{text}"
        );
    }

    #[test]
    fn greedy_pick_ignores_list_order() {
        let wide = Cube {
            value: 0b00,
            care: 0b01,
        };
        let narrow = Cube {
            value: 0b00,
            care: 0b11,
        };
        let left = [0b00, 0b10];
        assert_eq!(pick(&[wide, narrow], &left, 2), Some(wide));
        assert_eq!(pick(&[narrow, wide], &left, 2), Some(wide));
        let first = Cube {
            value: 0b01,
            care: 0b01,
        };
        let second = Cube {
            value: 0b00,
            care: 0b01,
        };
        let left = [0b00, 0b01];
        assert_eq!(pick(&[first, second], &left, 2), Some(first));
        assert_eq!(pick(&[second, first], &left, 2), Some(first));
    }

    #[test]
    fn unknown_output_fails() {
        let table = truth_table(&buf()).unwrap();
        let error = function_expr(&table, "Z").unwrap_err().to_string();
        assert!(error.contains("no output Z"), "{error}");
    }

    #[test]
    fn garbled_table_fails() {
        let mut table = table_of(&["A", "B"], |v| v == 0);
        table.rows.pop();
        assert!(function_expr(&table, "Y").is_err());
        let mut table = table_of(&["A", "B"], |v| v == 0);
        table.rows[1].push(Level::One);
        assert!(function_expr(&table, "Y").is_err());
        let mut table = table_of(&["A", "B"], |v| v == 0);
        table.inputs[1] = "A".into();
        assert!(function_expr(&table, "Y").is_err());
    }

    fn nor(count: usize) -> SwitchCircuit {
        let names: Vec<String> = (0..count).map(|k| format!("A{k}")).collect();
        let chain: Vec<String> = (0..=count)
            .map(|k| match k {
                0 => "VDD".to_string(),
                _ if k == count => "Y".to_string(),
                _ => format!("p{k}"),
            })
            .collect();
        let mut fets = Vec::new();
        for k in 0..count {
            fets.push((
                format!("MN{k}"),
                N,
                names[k].clone(),
                "VSS".to_string(),
                "Y".to_string(),
            ));
            fets.push((
                format!("MP{k}"),
                P,
                names[k].clone(),
                chain[k].clone(),
                chain[k + 1].clone(),
            ));
        }
        let mut ports = names.clone();
        ports.extend(["VDD", "VSS", "Y"].map(String::from));
        owned_cell("NORx1", &ports, &fets)
    }

    #[test]
    fn input_count_limit() {
        let table = truth_table(&nor(MAX_INPUTS)).unwrap();
        assert_eq!(table.rows.len(), 1 << MAX_INPUTS);
        assert_eq!(table.rows[0], vec![Level::One]);
        assert_eq!(table.rows[1], vec![Level::Zero]);
        let error = truth_table(&nor(MAX_INPUTS + 1)).unwrap_err().to_string();
        assert!(error.contains("17 inputs"), "{error}");
    }

    #[test]
    fn dont_cares_widen_the_terms() {
        let inputs: Vec<String> = ["A", "B"].map(String::from).to_vec();
        let cases: [(&[u64], &[u64], &str); 5] = [
            (&[1], &[3], "A"),
            (&[1], &[], "(A * !B)"),
            (&[0, 1], &[2, 3], "1"),
            (&[], &[0, 2], "0"),
            (&[], &[], "0"),
        ];
        for (ones, dont_care, expected) in cases {
            let sum = sum_of_products(&inputs, ones, dont_care);
            println!("ones {ones:?} with don't cares {dont_care:?} give {sum}");
            assert_eq!(sum.to_string(), expected);
        }
        assert_eq!(sum_of_products(&inputs, &[1], &[3]), Expr::Var("A".into()));
        assert_eq!(sum_of_products(&inputs, &[0, 1], &[2, 3]), Expr::Const(true));
    }
}
