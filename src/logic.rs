// ============================================================================
// logic.rs    truth tables, function strings, arcs and side states
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Result};

use crate::cell::{Arc, Sense};

/// The cover search is exact, so tables are limited to this many inputs.
pub const MAX_INPUTS: usize = 8;

// ----------------------------------------------------------------------------
// Input vectors
// ----------------------------------------------------------------------------

// Bit i of an input vector is the level of inputs[i], so the first input is the
// least significant bit. Use level and levels rather than the bits.

pub fn level(vector: usize, input_index: usize) -> bool {
    (vector >> input_index) & 1 == 1
}

pub fn levels(inputs: &[String], vector: usize) -> BTreeMap<String, bool> {
    inputs.iter().enumerate().map(|(index, name)| (name.clone(), level(vector, index))).collect()
}

// ----------------------------------------------------------------------------
// Truth table
// ----------------------------------------------------------------------------

/// rows[vector][k] is output k at that input vector. Make it with new, which checks it.
#[derive(Debug, Clone, PartialEq)]
pub struct TruthTable {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub rows: Vec<Vec<bool>>,
}

impl TruthTable {
    pub fn new(inputs: Vec<String>, outputs: Vec<String>, rows: Vec<Vec<bool>>) -> Result<TruthTable> {
        let table = TruthTable { inputs, outputs, rows };
        table.check()?;
        Ok(table)
    }

    pub fn check(&self) -> Result<()> {
        if self.inputs.len() > MAX_INPUTS {
            bail!("{} inputs, walef reads tables of at most {MAX_INPUTS}", self.inputs.len());
        }
        if self.outputs.is_empty() {
            bail!("truth table without outputs");
        }
        let mut names = BTreeSet::new();
        for name in self.inputs.iter().chain(&self.outputs) {
            if name.is_empty() || !names.insert(name) {
                bail!("truth table pin name {name:?} is empty or given twice");
            }
        }
        let expected = 1usize << self.inputs.len();
        if self.rows.len() != expected {
            bail!("truth table of {} inputs has {} rows, not {expected}", self.inputs.len(), self.rows.len());
        }
        if let Some(vector) = self.rows.iter().position(|row| row.len() != self.outputs.len()) {
            bail!("truth table row {vector} has {} values for {} outputs", self.rows[vector].len(), self.outputs.len());
        }
        Ok(())
    }

    pub fn output_index(&self, output: &str) -> Result<usize> {
        match self.outputs.iter().position(|name| name == output) {
            Some(index) => Ok(index),
            None => bail!("{output} is not one of the outputs {}", self.outputs.join(", ")),
        }
    }
}

// ----------------------------------------------------------------------------
// Function strings
// ----------------------------------------------------------------------------

/// The minimal sum of products of an output, such as (A1&A2) | (B1&B2) | C1.
pub fn function(table: &TruthTable, output: &str) -> Result<String> {
    table.check()?;
    let index = table.output_index(output)?;
    let ones: Vec<usize> = (0..table.rows.len()).filter(|&vector| table.rows[vector][index]).collect();
    if ones.is_empty() || ones.len() == table.rows.len() {
        bail!("output {output} is constant {}, so it is not a logic output", u8::from(!ones.is_empty()));
    }
    Ok(sum_of_products(&table.inputs, &ones))
}

// ----------------------------------------------------------------------------
// Arcs
// ----------------------------------------------------------------------------

/// Every side state in which an input toggles an output, by output, input and side vector.
pub fn arcs(table: &TruthTable) -> Result<Vec<Arc>> {
    table.check()?;
    let mut arcs = Vec::new();
    for (column, output) in table.outputs.iter().enumerate() {
        let first = arcs.len();
        for (index, input) in table.inputs.iter().enumerate() {
            for low in (0..table.rows.len()).filter(|&vector| !level(vector, index)) {
                let high = low | 1 << index;
                let (before, after) = (table.rows[low][column], table.rows[high][column]);
                if before == after {
                    continue;
                }
                let mut side = levels(&table.inputs, low);
                side.remove(input);
                let sense = if after { Sense::PositiveUnate } else { Sense::NegativeUnate };
                arcs.push(Arc { input: input.clone(), output: output.clone(), sense, side });
            }
        }
        if arcs.len() == first {
            bail!("output {output} is constant, so it has no arcs");
        }
    }
    Ok(arcs)
}

// ----------------------------------------------------------------------------
// Minimiser
// ----------------------------------------------------------------------------

/// A product term: the inputs in care take the levels in value.
#[derive(Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Debug)]
struct Product {
    care: usize,
    value: usize,
}

impl Product {
    fn covers(self, vector: usize) -> bool {
        vector & self.care == self.value
    }

    fn literals(self) -> usize {
        self.care.count_ones() as usize
    }

    /// Print order: input by input, a true literal, then a complemented one, then none.
    fn key(self, count: usize) -> Vec<u8> {
        (0..count)
            .map(|index| match (level(self.care, index), level(self.value, index)) {
                (true, true) => 0,
                (true, false) => 1,
                (false, _) => 2,
            })
            .collect()
    }

    fn text(self, inputs: &[String]) -> String {
        let literals: Vec<String> = (0..inputs.len())
            .filter(|&index| level(self.care, index))
            .map(|index| if level(self.value, index) { inputs[index].clone() } else { format!("!{}", inputs[index]) })
            .collect();
        if literals.len() > 1 {
            format!("({})", literals.join("&"))
        } else {
            literals.concat()
        }
    }
}

/// Quine-McCluskey primes, then the cover of fewest products and, among those, fewest literals.
fn sum_of_products(inputs: &[String], ones: &[usize]) -> String {
    let count = inputs.len();
    let mut primes = primes(count, ones);
    primes.sort_by_key(|prime| prime.key(count));

    let mut search = Search { primes: &primes, best: None };
    search.run(&mut Vec::new(), 0, ones);
    let mut cover: Vec<Product> = search.best.map(|(_, chosen)| chosen).unwrap_or_default();
    cover.sort_by_key(|product| product.key(count));

    cover.iter().map(|product| product.text(inputs)).collect::<Vec<_>>().join(" | ")
}

fn primes(count: usize, ones: &[usize]) -> Vec<Product> {
    let full = (1usize << count) - 1;
    let mut current: BTreeSet<Product> = ones.iter().map(|&vector| Product { care: full, value: vector }).collect();
    let mut primes = Vec::new();

    while !current.is_empty() {
        let list: Vec<Product> = current.into_iter().collect();
        let mut merged = vec![false; list.len()];
        let mut next = BTreeSet::new();
        for first in 0..list.len() {
            for second in first + 1..list.len() {
                let (one, other) = (list[first], list[second]);
                let difference = one.value ^ other.value;
                if one.care == other.care && difference.count_ones() == 1 {
                    next.insert(Product { care: one.care & !difference, value: one.value & !difference });
                    merged[first] = true;
                    merged[second] = true;
                }
            }
        }
        primes.extend(list.iter().zip(&merged).filter(|(_, merged)| !**merged).map(|(product, _)| *product));
        current = next;
    }
    primes
}

/// Branch and bound over the primes. The first cover found at a cost is kept, so
/// the result follows the prime order and is deterministic.
struct Search<'a> {
    primes: &'a [Product],
    best: Option<((usize, usize), Vec<Product>)>,
}

impl Search<'_> {
    fn run(&mut self, chosen: &mut Vec<Product>, literals: usize, uncovered: &[usize]) {
        if uncovered.is_empty() {
            let cost = (chosen.len(), literals);
            if self.best.as_ref().is_none_or(|(best, _)| cost < *best) {
                self.best = Some((cost, chosen.clone()));
            }
            return;
        }

        // Every further product adds at least one literal.
        if let Some((best, _)) = &self.best {
            if (chosen.len() + 1, literals + 1) >= *best {
                return;
            }
        }

        // Branch on the vector that the fewest primes cover
        let primes = self.primes;
        let covering = |vector: usize| primes.iter().filter(|prime| prime.covers(vector)).count();
        let pick = *uncovered.iter().min_by_key(|&&vector| (covering(vector), vector)).unwrap();
        for prime in primes.iter().filter(|prime| prime.covers(pick)) {
            let rest: Vec<usize> = uncovered.iter().copied().filter(|&vector| !prime.covers(vector)).collect();
            chosen.push(*prime);
            self.run(chosen, literals + prime.literals(), &rest);
            chosen.pop();
        }
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    /// One output, its value at vector v written as character v of bits.
    fn table(inputs: &[&str], output: &str, bits: &str) -> TruthTable {
        let rows = bits.chars().map(|bit| vec![bit == '1']).collect();
        TruthTable::new(names(inputs), names(&[output]), rows).unwrap()
    }

    fn state(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    // Evaluator of the function strings written here
    fn evaluate(function: &str, levels: &BTreeMap<String, bool>) -> bool {
        function.split(" | ").any(|product| {
            product.trim_start_matches('(').trim_end_matches(')').split('&').all(|literal| match literal.strip_prefix('!') {
                Some(name) => !levels[name],
                None => levels[literal],
            })
        })
    }

    /// The function of the only output, checked against the table at every vector.
    fn function_of(table: &TruthTable) -> String {
        let text = function(table, &table.outputs[0]).unwrap();
        for vector in 0..table.rows.len() {
            assert_eq!(evaluate(&text, &levels(&table.inputs, vector)), table.rows[vector][0], "{text} at {vector}");
        }
        text
    }

    fn sides(arcs: &[Arc], input: &str, sense: Sense) -> Vec<BTreeMap<String, bool>> {
        arcs.iter().filter(|arc| arc.input == input && arc.sense == sense).map(|arc| arc.side.clone()).collect()
    }

    #[test]
    fn logic_vectors() {
        let inputs = names(&["A", "B", "C"]);
        let levels = state(&[("A", true), ("B", false), ("C", true)]);
        assert!(level(0b101, 0) && !level(0b101, 1) && level(0b101, 2));
        assert_eq!(super::levels(&inputs, 0b101), levels);
    }

    #[test]
    fn logic_inv() {
        let inv = table(&["A"], "Y", "10");
        assert_eq!(function_of(&inv), "!A");
        let arcs = arcs(&inv).unwrap();
        assert_eq!(arcs.len(), 1);
        assert_eq!((arcs[0].sense, arcs[0].side.len()), (Sense::NegativeUnate, 0));
    }

    #[test]
    fn logic_nand3() {
        let nand3 = table(&["A", "B", "C"], "Y", "11111110");
        assert_eq!(function_of(&nand3), "!A | !B | !C");
        let arcs = arcs(&nand3).unwrap();
        let inputs: Vec<&str> = arcs.iter().map(|arc| arc.input.as_str()).collect();
        assert_eq!(inputs, ["A", "B", "C"]);
        for arc in &arcs {
            assert_eq!(arc.sense, Sense::NegativeUnate);
            assert_eq!(arc.side.len(), 2);
            assert!(arc.side.values().all(|level| *level), "{}", arc.label());
        }
    }

    #[test]
    fn logic_xnor2() {
        let xnor2 = table(&["A", "B"], "Y", "1001");
        assert_eq!(function_of(&xnor2), "(A&B) | (!A&!B)");
        let arcs = arcs(&xnor2).unwrap();
        assert_eq!(arcs.len(), 4);
        assert_eq!(sides(&arcs, "A", Sense::NegativeUnate), [state(&[("B", false)])]);
        assert_eq!(sides(&arcs, "A", Sense::PositiveUnate), [state(&[("B", true)])]);
        assert_eq!(sides(&arcs, "B", Sense::NegativeUnate), [state(&[("A", false)])]);
        assert_eq!(sides(&arcs, "B", Sense::PositiveUnate), [state(&[("A", true)])]);
    }

    #[test]
    fn logic_mux2() {
        // A0 is bit 0, A1 bit 1, S bit 2
        let mux2 = table(&["A0", "A1", "S"], "X", "01010011");
        assert_eq!(function_of(&mux2), "(A0&!S) | (A1&S)");
        let arcs = arcs(&mux2).unwrap();
        assert_eq!(sides(&arcs, "S", Sense::NegativeUnate), [state(&[("A0", true), ("A1", false)])]);
        assert_eq!(sides(&arcs, "S", Sense::PositiveUnate), [state(&[("A0", false), ("A1", true)])]);
        assert_eq!(sides(&arcs, "A0", Sense::PositiveUnate).len(), 2);
        assert_eq!(sides(&arcs, "A1", Sense::PositiveUnate).len(), 2);
        assert_eq!(arcs.len(), 6);
    }

    #[test]
    fn logic_a221oi() {
        let inputs = names(&["A1", "A2", "B1", "B2", "C1"]);
        let rows = (0..32)
            .map(|vector| {
                let on = |index| level(vector, index);
                vec![!((on(0) && on(1)) || (on(2) && on(3)) || on(4))]
            })
            .collect();
        let a221oi = TruthTable::new(inputs, names(&["Y"]), rows).unwrap();
        assert_eq!(function_of(&a221oi), "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)");

        let arcs = arcs(&a221oi).unwrap();
        assert_eq!(arcs.len(), 21);
        assert!(arcs.iter().all(|arc| arc.sense == Sense::NegativeUnate));
        for (input, count) in [("A1", 3), ("A2", 3), ("B1", 3), ("B2", 3), ("C1", 9)] {
            assert_eq!(sides(&arcs, input, Sense::NegativeUnate).len(), count, "{input}");
        }
    }

    /// The cyclic function of minterms 0, 1, 2, 5, 6 and 7 (A the lowest bit)
    /// has six primes and two covers of three products and six literals,
    /// (!B&!C) | (!A&B) | (A&C) and (!A&!C) | (A&!B) | (B&C). The search keeps
    /// the first that it finds in prime order; keeping the last gives the other.
    #[test]
    fn logic_equal_covers_keep_the_first() {
        let cyclic = table(&["A", "B", "C"], "Y", "11100111");
        assert_eq!(function_of(&cyclic), "(A&!B) | (!A&!C) | (B&C)");
    }

    #[test]
    fn logic_constant_output() {
        for bits in ["0000", "1111"] {
            let tie = table(&["A", "B"], "Y", bits);
            let error = format!("{:#}", function(&tie, "Y").unwrap_err());
            assert!(error.contains("constant"), "{error}");
            assert!(arcs(&tie).is_err());
        }
    }

    #[test]
    fn logic_wrong_length() {
        let rows = vec![vec![true], vec![false], vec![true]];
        let error = format!("{:#}", TruthTable::new(names(&["A", "B"]), names(&["Y"]), rows).unwrap_err());
        assert!(error.contains("3 rows, not 4"), "{error}");
        let rows = vec![vec![true], vec![false, true]];
        assert!(TruthTable::new(names(&["A"]), names(&["Y"]), rows).is_err());
    }
}
