// Liberty Boolean expressions

use std::fmt;

use anyhow::{bail, Result};

use crate::switch::function::MAX_INPUTS;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Vec<Expr>),
    Or(Vec<Expr>),
    Xor(Vec<Expr>),
}

impl Expr {
    /// `name` or `!name`.
    pub fn literal(name: &str, positive: bool) -> Expr {
        let var = Expr::Var(name.to_string());
        if positive {
            var
        } else {
            Expr::Not(Box::new(var))
        }
    }

    /// Value under an assignment of named inputs. A variable without a value is an error.
    pub fn eval(&self, assignment: &[(String, bool)]) -> Result<bool> {
        Ok(match self {
            Expr::Const(value) => *value,
            Expr::Var(name) => match assignment.iter().find(|(known, _)| known == name) {
                Some((_, value)) => *value,
                None => bail!("expression variable {name} has no value"),
            },
            Expr::Not(inner) => !inner.eval(assignment)?,
            Expr::And(terms) => {
                let mut value = true;
                for term in terms {
                    value &= term.eval(assignment)?;
                }
                value
            }
            Expr::Or(terms) => {
                let mut value = false;
                for term in terms {
                    value |= term.eval(assignment)?;
                }
                value
            }
            Expr::Xor(terms) => {
                let mut value = false;
                for term in terms {
                    value ^= term.eval(assignment)?;
                }
                value
            }
        })
    }

    /// Value in three-valued logic, where `None` is an unknown value: an AND with a false term
    /// is false and an OR with a true term is true whatever the unknown terms are. Every term is
    /// read, so a name without a value fails wherever it stands.
    pub fn eval_ternary(&self, value: &dyn Fn(&str) -> Result<Option<bool>>) -> Result<Option<bool>> {
        Ok(match self {
            Expr::Const(constant) => Some(*constant),
            Expr::Var(name) => value(name)?,
            Expr::Not(inner) => inner.eval_ternary(value)?.map(|known| !known),
            Expr::And(terms) => {
                let values = terms.iter().map(|term| term.eval_ternary(value)).collect::<Result<Vec<_>>>()?;
                if values.contains(&Some(false)) {
                    Some(false)
                } else if values.contains(&None) {
                    None
                } else {
                    Some(true)
                }
            }
            Expr::Or(terms) => {
                let values = terms.iter().map(|term| term.eval_ternary(value)).collect::<Result<Vec<_>>>()?;
                if values.contains(&Some(true)) {
                    Some(true)
                } else if values.contains(&None) {
                    None
                } else {
                    Some(false)
                }
            }
            Expr::Xor(terms) => {
                let mut result = Some(false);
                for term in terms {
                    result = match (result, term.eval_ternary(value)?) {
                        (Some(left), Some(right)) => Some(left ^ right),
                        _ => None,
                    };
                }
                result
            }
        })
    }

    /// Variables in order of first appearance, each once.
    pub fn variables(&self) -> Vec<String> {
        let mut found = Vec::new();
        self.collect(&mut found);
        found
    }

    fn collect(&self, found: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                if !found.contains(name) {
                    found.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.collect(found),
            Expr::And(terms) | Expr::Or(terms) | Expr::Xor(terms) => {
                for term in terms {
                    term.collect(found);
                }
            }
        }
    }

    fn precedence(&self) -> u8 {
        match self {
            Expr::Or(_) => 1,
            Expr::And(_) => 2,
            Expr::Xor(_) => 3,
            Expr::Const(_) | Expr::Var(_) | Expr::Not(_) => 4,
        }
    }

    /// Prints with parentheses only where precedence needs them.
    fn inner(&self, least: u8) -> String {
        let join = |terms: &[Expr], operator: &str, least: u8| {
            terms
                .iter()
                .map(|term| term.inner(least))
                .collect::<Vec<_>>()
                .join(operator)
        };
        let text = match self {
            Expr::Const(value) => (if *value { "1" } else { "0" }).to_string(),
            Expr::Var(name) => name.clone(),
            Expr::Not(inner) => format!("!{}", inner.inner(4)),
            Expr::And(terms) => join(terms, " * ", 3),
            Expr::Xor(terms) => join(terms, " ^ ", 4),
            Expr::Or(terms) => join(terms, " + ", 2),
        };
        if self.precedence() < least {
            format!("({text})")
        } else {
            text
        }
    }
}

/// Liberty syntax as the ASAP7 library writes it: a bare literal or constant, a product in
/// parentheses, and a sum with each of its terms in parentheses.
impl fmt::Display for Expr {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        let text = match self {
            Expr::Or(terms) => terms
                .iter()
                .map(|term| format!("({})", term.inner(0)))
                .collect::<Vec<_>>()
                .join(" + "),
            Expr::And(_) | Expr::Xor(_) => format!("({})", self.inner(0)),
            _ => self.inner(0),
        };
        formatter.write_str(&text)
    }
}

impl std::str::FromStr for Expr {
    type Err = anyhow::Error;

    fn from_str(text: &str) -> Result<Expr> {
        parse(text)
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Const(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

/// A token with its 1-based column and whether white space came before it.
#[derive(Debug, Clone)]
struct Lexeme {
    token: Token,
    column: usize,
    spaced: bool,
}

fn tokenize(text: &str) -> Result<Vec<Lexeme>> {
    let chars: Vec<char> = text.chars().collect();
    let mut lexemes = Vec::new();
    let mut k = 0;
    let mut spaced = false;
    while k < chars.len() {
        let c = chars[k];
        let column = k + 1;
        if c.is_whitespace() {
            spaced = true;
            k += 1;
            continue;
        }
        let single = match c {
            '!' => Some(Token::Not),
            '\'' => Some(Token::Prime),
            '*' | '&' => Some(Token::And),
            '+' | '|' => Some(Token::Or),
            '^' => Some(Token::Xor),
            '(' => Some(Token::Open),
            ')' => Some(Token::Close),
            _ => None,
        };
        let token = if let Some(token) = single {
            k += 1;
            token
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let start = k;
            while k < chars.len() && (chars[k].is_ascii_alphanumeric() || "_[]".contains(chars[k]))
            {
                k += 1;
            }
            let word: String = chars[start..k].iter().collect();
            match word.as_str() {
                "0" => Token::Const(false),
                "1" => Token::Const(true),
                _ if c.is_ascii_digit() => {
                    bail!("expression \"{text}\": bad name {word} at column {column}")
                }
                _ => Token::Name(word),
            }
        } else {
            bail!("expression \"{text}\": unexpected '{c}' at column {column}");
        };
        lexemes.push(Lexeme {
            token,
            column,
            spaced,
        });
        spaced = false;
    }
    Ok(lexemes)
}

struct Parser<'a> {
    text: &'a str,
    lexemes: Vec<Lexeme>,
    next: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Lexeme> {
        self.lexemes.get(self.next)
    }

    fn fail<T>(&self, wanted: &str) -> Result<T> {
        match self.peek() {
            Some(lexeme) => bail!(
                "expression \"{}\": expected {wanted} at column {}",
                self.text,
                lexeme.column
            ),
            None => bail!(
                "expression \"{}\": expected {wanted} at column {}",
                self.text,
                self.text.chars().count() + 1
            ),
        }
    }

    fn sum(&mut self) -> Result<Expr> {
        let mut terms = vec![self.product()?];
        while matches!(
            self.peek(),
            Some(Lexeme {
                token: Token::Or,
                ..
            })
        ) {
            self.next += 1;
            terms.push(self.product()?);
        }
        Ok(flatten(terms, Expr::Or))
    }

    /// Explicit `*` or `&`, or white space before the start of another operand.
    fn product(&mut self) -> Result<Expr> {
        let mut terms = vec![self.xor()?];
        loop {
            match self.peek() {
                Some(Lexeme {
                    token: Token::And, ..
                }) => self.next += 1,
                Some(Lexeme {
                    token: Token::Name(_) | Token::Const(_) | Token::Not | Token::Open,
                    spaced: true,
                    ..
                }) => {}
                _ => break,
            }
            terms.push(self.xor()?);
        }
        Ok(flatten(terms, Expr::And))
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut terms = vec![self.unary()?];
        while matches!(
            self.peek(),
            Some(Lexeme {
                token: Token::Xor,
                ..
            })
        ) {
            self.next += 1;
            terms.push(self.unary()?);
        }
        Ok(flatten(terms, Expr::Xor))
    }

    fn unary(&mut self) -> Result<Expr> {
        if matches!(
            self.peek(),
            Some(Lexeme {
                token: Token::Not,
                ..
            })
        ) {
            self.next += 1;
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.primary()?;
        while matches!(
            self.peek(),
            Some(Lexeme {
                token: Token::Prime,
                ..
            })
        ) {
            self.next += 1;
            operand = Expr::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Expr> {
        let Some(lexeme) = self.peek().cloned() else {
            return self.fail("an operand");
        };
        match lexeme.token {
            Token::Name(name) => {
                self.next += 1;
                Ok(Expr::Var(name))
            }
            Token::Const(value) => {
                self.next += 1;
                Ok(Expr::Const(value))
            }
            Token::Open => {
                self.next += 1;
                let inner = self.sum()?;
                if !matches!(
                    self.peek(),
                    Some(Lexeme {
                        token: Token::Close,
                        ..
                    })
                ) {
                    return self.fail("')'");
                }
                self.next += 1;
                Ok(inner)
            }
            _ => self.fail("an operand"),
        }
    }
}

/// Joins operands under one operator, lifting operands that already use it.
fn flatten(mut terms: Vec<Expr>, make: fn(Vec<Expr>) -> Expr) -> Expr {
    if terms.len() == 1 {
        return terms.pop().expect("one operand");
    }
    let mut flat = Vec::with_capacity(terms.len());
    for term in terms {
        match (make(Vec::new()), term) {
            (Expr::And(_), Expr::And(inner))
            | (Expr::Or(_), Expr::Or(inner))
            | (Expr::Xor(_), Expr::Xor(inner)) => flat.extend(inner),
            (_, term) => flat.push(term),
        }
    }
    make(flat)
}

/// Parses a Liberty function or `when` string. `!` and `'` bind tightest, then `^`, then `*`,
/// `&` and white space, then `+` and `|`.
pub fn parse(text: &str) -> Result<Expr> {
    let lexemes = tokenize(text)?;
    if lexemes.is_empty() {
        bail!("expression \"{text}\" is empty");
    }
    let mut parser = Parser {
        text,
        lexemes,
        next: 0,
    };
    let expr = parser.sum()?;
    if parser.peek().is_some() {
        return parser.fail("an operator");
    }
    Ok(expr)
}

/// Compares two expressions over every vector of `inputs` (bit k is input k) and returns the
/// vectors where they differ. A vector where either side names a variable outside `inputs`
/// counts as differing. More than `MAX_INPUTS` inputs can't be compared and fail with no vector.
pub fn equal_by_truth_table(a: &Expr, b: &Expr, inputs: &[String]) -> Result<(), Vec<u64>> {
    if inputs.len() > MAX_INPUTS {
        return Err(Vec::new());
    }
    let mut differing = Vec::new();
    for vector in 0..1u64 << inputs.len() {
        let assignment: Vec<(String, bool)> = inputs
            .iter()
            .enumerate()
            .map(|(k, name)| (name.clone(), vector >> k & 1 == 1))
            .collect();
        match (a.eval(&assignment), b.eval(&assignment)) {
            (Ok(left), Ok(right)) if left == right => {}
            _ => differing.push(vector),
        }
    }
    if differing.is_empty() {
        Ok(())
    } else {
        Err(differing)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn assign(pairs: &[(&str, bool)]) -> Vec<(String, bool)> {
        pairs
            .iter()
            .map(|(name, value)| (name.to_string(), *value))
            .collect()
    }

    #[test]
    fn kit_strings_round_trip() {
        for text in [
            "(!A1 * !B * !C) + (!A2 * !B * !C)",
            "(A * B) + (!A * !B)",
            "(A1 * A2 * A3) + (B)",
            "(!A) + (!B) + (!C)",
            "(A * B * C)",
            "!A",
            "A",
            "0",
            "1",
            "(A ^ B)",
            "!(A + B)",
        ] {
            assert_eq!(parse(text).unwrap().to_string(), text);
        }
    }

    #[test]
    fn every_operator_spelling_parses() {
        let expected = parse("(A * !B) + (C * D)").unwrap();
        for text in [
            "A * B' + C & D",
            "A !B | C D",
            "(A*!B)+(C*D)",
            "A & B' | (C D)",
        ] {
            assert_eq!(parse(text).unwrap(), expected, "{text}");
        }
        assert_eq!(
            parse("A ^ B").unwrap(),
            Expr::Xor(vec![Expr::Var("A".into()), Expr::Var("B".into())])
        );
        assert_eq!(parse("A * B ^ C").unwrap().to_string(), "(A * B ^ C)");
        assert_eq!(parse("(A + B) * C").unwrap().to_string(), "((A + B) * C)");
        assert!(parse("!A'").unwrap().eval(&assign(&[("A", true)])).unwrap());
    }

    #[test]
    fn garbled_expressions_name_the_column() {
        for (text, column) in [
            ("A * * B", 5),
            ("(A + B", 7),
            ("A + $", 5),
            ("A(B)", 2),
            ("A + 2B", 5),
            ("A +", 4),
        ] {
            let error = parse(text).unwrap_err().to_string();
            assert!(
                error.contains(&format!("column {column}")),
                "{text}: {error}"
            );
        }
        assert!(parse("  ").is_err());
    }

    #[test]
    fn evaluates_and_lists_variables() {
        let expr = parse("(!A1 * !B * !C) + (!A2 * !B * !C)").unwrap();
        assert_eq!(expr.variables(), names(&["A1", "B", "C", "A2"]));
        let values = assign(&[("A1", false), ("A2", true), ("B", false), ("C", false)]);
        assert!(expr.eval(&values).unwrap());
        let error = expr.eval(&assign(&[("A1", true)])).unwrap_err().to_string();
        assert!(
            error.contains("A2 has no value") || error.contains("B has no value"),
            "{error}"
        );
    }

    #[test]
    fn truth_table_comparison_lists_differences() {
        let inputs = names(&["A", "B"]);
        let xnor = parse("(A * B) + (!A * !B)").unwrap();
        assert_eq!(
            equal_by_truth_table(&xnor, &parse("!(A ^ B)").unwrap(), &inputs),
            Ok(())
        );
        assert_eq!(
            equal_by_truth_table(&xnor, &parse("A * B").unwrap(), &inputs),
            Err(vec![0])
        );
        assert_eq!(
            equal_by_truth_table(&parse("A * B").unwrap(), &xnor, &inputs),
            Err(vec![0])
        );
        assert_eq!(
            equal_by_truth_table(&xnor, &parse("A * C").unwrap(), &inputs),
            Err(vec![0, 1, 2, 3])
        );
    }

    #[test]
    fn comparison_input_limit() {
        let wide: Vec<String> = (0..=MAX_INPUTS).map(|k| format!("A{k}")).collect();
        let one = Expr::Const(true);
        assert_eq!(
            equal_by_truth_table(&one, &one, &wide[..MAX_INPUTS]),
            Ok(())
        );
        assert_eq!(equal_by_truth_table(&one, &one, &wide), Err(Vec::new()));
    }

    #[test]
    fn ternary_terms_decide_around_unknowns() {
        // give F false, T true and U no value
        let value = |name: &str| -> Result<Option<bool>> {
            match name {
                "F" => Ok(Some(false)),
                "T" => Ok(Some(true)),
                "U" => Ok(None),
                _ => bail!("{name} is not a known name"),
            }
        };
        let eval = |text: &str| parse(text).unwrap().eval_ternary(&value);

        for (text, expected) in [
            ("F * U", Some(false)),
            ("U * F", Some(false)),
            ("T * U", None),
            ("T + U", Some(true)),
            ("U + T", Some(true)),
            ("F + U", None),
            ("U ^ T", None),
            ("F ^ U", None),
            ("T ^ F", Some(true)),
            ("!U", None),
        ] {
            println!("{text} is {expected:?}");
            assert_eq!(eval(text).unwrap(), expected, "{text}");
        }

        // a name without a value fails even where the other term decides
        for text in ["F + W", "T + W", "F * W"] {
            let error = eval(text).unwrap_err().to_string();
            assert!(error.contains("W is not a known name"), "{text}: {error}");
        }
    }
}
