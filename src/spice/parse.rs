// SPICE subcircuit parser

use std::collections::HashSet;
use std::fmt;
use std::path::{Path, PathBuf};

use nom::branch::alt;
use nom::bytes::complete::{take_till, take_while, take_while1};
use nom::character::complete::{char, digit0, digit1, one_of, satisfy, space0};
use nom::combinator::{map, opt, recognize};
use nom::error::{Error as NomError, ErrorKind};
use nom::sequence::{delimited, pair, tuple};
use nom::IResult;

use super::netlist::{Element, Location, Model, Netlist, Subckt};

/// A netlist that could not be read: the file itself, or a card in it.
#[derive(Debug)]
pub enum ParseError {
    Read {
        file: PathBuf,
        source: std::io::Error,
    },
    Syntax {
        location: Location,
        message: String,
        near: String,
    },
}

impl fmt::Display for ParseError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ParseError::Read { file, source } => {
                write!(f, "{}: cannot read netlist: {}", file.display(), source)
            }
            ParseError::Syntax {
                location,
                message,
                near,
            } => write!(f, "{}: {} near '{}'", location, message, near),
        }
    }
}

impl std::error::Error for ParseError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            ParseError::Read { source, .. } => Some(source),
            ParseError::Syntax { .. } => None,
        }
    }
}

/// A SPICE number that could not be read.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ValueError {
    pub text: String,
}

impl fmt::Display for ValueError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "bad number '{}'", self.text)
    }
}

impl std::error::Error for ValueError {}

pub fn parse_file(path: &Path) -> Result<Netlist, ParseError> {
    let text = std::fs::read_to_string(path).map_err(|source| ParseError::Read {
        file: path.to_path_buf(),
        source,
    })?;
    parse_str(&text, path)
}

pub fn parse_str(text: &str, file: &Path) -> Result<Netlist, ParseError> {
    let mut reader = Reader::new(file);
    let mut card = Card::default();
    let mut in_control = false;

    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = raw.trim_start();
        let indent = raw.len() - trimmed.len();

        // Keep control blocks line for line
        if in_control {
            if !trimmed.is_empty() {
                let location = reader.at(number, indent + 1);
                reader
                    .netlist
                    .controls
                    .push((trimmed.trim_end().to_string(), location));
            }
            if starts_with_word(trimmed, ".endc") {
                in_control = false;
            }
            continue;
        }

        // Skip blanks and comments
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }

        // Join continuation lines
        if let Some(rest) = trimmed.strip_prefix('+') {
            if !card.started {
                return Err(reader.error(
                    number,
                    indent + 1,
                    "continuation line with no card before it",
                    "+",
                ));
            }
            card.push(strip_annotation(rest), number, indent + 2);
            continue;
        }

        // Finish the previous card
        if card.started {
            reader.card(&card)?;
            card.started = false;
            if reader.ended {
                break;
            }
        }

        if starts_with_word(trimmed, ".control") {
            if let Some(open) = &reader.open {
                let near = open.name.clone();
                return Err(reader.error(number, indent + 1, ".control inside .subckt", &near));
            }
            in_control = true;
            let location = reader.at(number, indent + 1);
            reader
                .netlist
                .controls
                .push((trimmed.trim_end().to_string(), location));
            continue;
        }

        card.clear();
        card.push(strip_annotation(trimmed), number, indent + 1);
    }

    if card.started && !reader.ended {
        reader.card(&card)?;
    }
    reader.finish()
}

/// Converts a SPICE number with an optional scale suffix, ignoring trailing unit letters.
pub fn parse_value(text: &str) -> Result<f64, ValueError> {
    let bad = || ValueError {
        text: text.to_string(),
    };
    let (rest, mantissa) = number(text).map_err(|_| bad())?;
    let mantissa: f64 = mantissa.parse().map_err(|_| bad())?;

    // Match meg before m
    let lower = rest.to_ascii_lowercase();
    let (scale, units) = if let Some(units) = lower.strip_prefix("meg") {
        (1e6, units)
    } else {
        match lower.chars().next() {
            Some('t') => (1e12, &lower[1..]),
            Some('g') => (1e9, &lower[1..]),
            Some('k') => (1e3, &lower[1..]),
            Some('m') => (1e-3, &lower[1..]),
            Some('u') => (1e-6, &lower[1..]),
            Some('n') => (1e-9, &lower[1..]),
            Some('p') => (1e-12, &lower[1..]),
            Some('f') => (1e-15, &lower[1..]),
            Some('a') => (1e-18, &lower[1..]),
            _ => (1.0, lower.as_str()),
        }
    };
    if !units.chars().all(|c| c.is_ascii_alphabetic()) {
        return Err(bad());
    }

    let value = mantissa * scale;
    if value.is_finite() {
        Ok(value)
    } else {
        Err(bad())
    }
}

fn number(input: &str) -> IResult<&str, &str> {
    recognize(tuple((
        opt(one_of("+-")),
        alt((
            recognize(pair(digit1, opt(pair(char('.'), digit0)))),
            recognize(pair(char('.'), digit1)),
        )),
        opt(tuple((one_of("eE"), opt(one_of("+-")), digit1))),
    )))(input)
}

// Tokens

type Params = Vec<(String, String)>;

#[derive(Debug, Clone, Copy)]
enum Item<'a> {
    Word(&'a str),
    Param(&'a str, &'a str),
}

#[derive(Debug, Clone, Copy)]
struct Token<'a> {
    item: Item<'a>,
    /// The token as written, `key = value` included.
    raw: &'a str,
    offset: usize,
}

impl<'a> Token<'a> {
    fn word(&self) -> Option<&'a str> {
        match self.item {
            Item::Word(text) => Some(text),
            Item::Param(..) => None,
        }
    }
}

fn is_plain(c: char) -> bool {
    !c.is_whitespace() && !matches!(c, '=' | '(' | ')' | '{' | '}' | '\'' | '"')
}

fn plain(input: &str) -> IResult<&str, &str> {
    take_while1(is_plain)(input)
}

fn group(input: &str) -> IResult<&str, &str> {
    let fail = || nom::Err::Error(NomError::new(input, ErrorKind::Char));
    if !input.starts_with('(') {
        return Err(fail());
    }
    let mut depth = 0usize;
    for (i, c) in input.char_indices() {
        match c {
            '(' => depth += 1,
            ')' => {
                depth -= 1;
                if depth == 0 {
                    return Ok((&input[i + 1..], &input[..i + 1]));
                }
            }
            _ => {}
        }
    }
    Err(fail())
}

fn atom(input: &str) -> IResult<&str, &str> {
    alt((
        recognize(delimited(char('\''), take_till(|c| c == '\''), char('\''))),
        recognize(delimited(char('"'), take_till(|c| c == '"'), char('"'))),
        recognize(delimited(char('{'), take_till(|c| c == '}'), char('}'))),
        recognize(pair(plain, opt(group))),
        group,
    ))(input)
}

fn key(input: &str) -> IResult<&str, &str> {
    recognize(pair(
        satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
        take_while(is_plain),
    ))(input)
}

fn param(input: &str) -> IResult<&str, (&str, &str)> {
    map(
        tuple((key, space0, char('='), space0, atom)),
        |(key, _, _, _, value)| (key, value),
    )(input)
}

fn item(input: &str) -> IResult<&str, Item<'_>> {
    alt((
        map(param, |(key, value)| Item::Param(key, value)),
        map(atom, Item::Word),
    ))(input)
}

fn complaint(rest: &str) -> &'static str {
    match rest.chars().next() {
        Some('=') => "'=' with no parameter name",
        Some('(') => "unbalanced parenthesis",
        Some(')') => "unmatched ')'",
        Some('\'') | Some('"') => "unclosed quote",
        Some('{') | Some('}') => "unbalanced brace",
        _ => "unreadable token",
    }
}

fn starts_with_word(text: &str, word: &str) -> bool {
    matches!(text.split_whitespace().next(), Some(first) if first.eq_ignore_ascii_case(word))
}

/// Cuts a physical line at the first token that starts with `$`.
fn strip_annotation(segment: &str) -> &str {
    let bytes = segment.as_bytes();
    for (i, &b) in bytes.iter().enumerate() {
        if b == b'$' && (i == 0 || bytes[i - 1] == b' ' || bytes[i - 1] == b'\t') {
            return &segment[..i];
        }
    }
    segment
}

fn near(text: &str) -> String {
    match text.split_whitespace().next() {
        Some(chunk) => chunk.chars().take(40).collect(),
        None => String::new(),
    }
}

fn looks_numeric(text: &str) -> bool {
    let mut chars = text.chars();
    match chars.next() {
        Some(c) if c.is_ascii_digit() || c == '.' => true,
        Some('+') | Some('-') => matches!(chars.next(), Some(c) if c.is_ascii_digit() || c == '.'),
        _ => false,
    }
}

fn is_expression(text: &str) -> bool {
    text.starts_with('{') || text.starts_with('\'')
}

// Cards

#[derive(Debug, Clone, Copy)]
struct Segment {
    offset: usize,
    line: usize,
    column: usize,
}

/// One logical card: its physical lines joined by single spaces, annotations removed.
#[derive(Debug, Default)]
struct Card {
    text: String,
    segments: Vec<Segment>,
    started: bool,
}

impl Card {
    fn clear(&mut self) {
        self.text.clear();
        self.segments.clear();
        self.started = true;
    }

    fn push(&mut self, segment: &str, line: usize, column: usize) {
        let trimmed = segment.trim_start();
        let column = column + segment[..segment.len() - trimmed.len()].chars().count();
        let trimmed = trimmed.trim_end();
        if trimmed.is_empty() {
            return;
        }
        if !self.text.is_empty() {
            self.text.push(' ');
        }
        self.segments.push(Segment {
            offset: self.text.len(),
            line,
            column,
        });
        self.text.push_str(trimmed);
    }

    fn position(&self, offset: usize) -> (usize, usize) {
        let segment = self
            .segments
            .iter()
            .rev()
            .find(|s| s.offset <= offset)
            .expect("a card with tokens has a first segment at offset 0");
        let end = offset.min(self.text.len());
        let shift = self.text[segment.offset..end].chars().count();
        (segment.line, segment.column + shift)
    }
}

struct Reader<'a> {
    file: &'a Path,
    netlist: Netlist,
    open: Option<Subckt>,
    names: HashSet<String>,
    ended: bool,
}

impl<'a> Reader<'a> {
    fn new(file: &'a Path) -> Self {
        Reader {
            file,
            netlist: Netlist::default(),
            open: None,
            names: HashSet::new(),
            ended: false,
        }
    }

    fn at(&self, line: usize, column: usize) -> Location {
        Location {
            file: self.file.to_path_buf(),
            line,
            column,
        }
    }

    fn error(&self, line: usize, column: usize, message: &str, near: &str) -> ParseError {
        ParseError::Syntax {
            location: self.at(line, column),
            message: message.to_string(),
            near: near.to_string(),
        }
    }

    fn error_at(&self, card: &Card, offset: usize, message: &str) -> ParseError {
        let (line, column) = card.position(offset);
        self.error(line, column, message, &near(&card.text[offset..]))
    }

    fn location(&self, card: &Card, offset: usize) -> Location {
        let (line, column) = card.position(offset);
        self.at(line, column)
    }

    fn tokens<'c>(&self, card: &'c Card) -> Result<Vec<Token<'c>>, ParseError> {
        let text = card.text.as_str();
        let mut tokens = Vec::with_capacity(16);
        let mut rest = text;
        loop {
            rest = rest.trim_start();
            if rest.is_empty() {
                return Ok(tokens);
            }
            let offset = text.len() - rest.len();

            // Take a plain word without the combinators, the common case in the kit
            let plain_end = rest.find(|c: char| !is_plain(c)).unwrap_or(rest.len());
            let after = &rest[plain_end..];
            if plain_end > 0
                && (after.is_empty() || after.starts_with([' ', '\t']))
                && !after.trim_start().starts_with('=')
            {
                let word = &rest[..plain_end];
                tokens.push(Token {
                    item: Item::Word(word),
                    raw: word,
                    offset,
                });
                rest = after;
                continue;
            }

            match item(rest) {
                Ok((after, parsed)) => {
                    let end = text.len() - after.len();
                    if matches!(parsed, Item::Param(..)) && after.trim_start().starts_with('=') {
                        return Err(self.error_at(card, offset, "parameter with no value"));
                    }
                    if after.starts_with(|c: char| !c.is_whitespace()) {
                        return Err(self.error_at(card, end, complaint(after)));
                    }
                    tokens.push(Token {
                        item: parsed,
                        raw: &text[offset..end],
                        offset,
                    });
                    rest = after;
                }
                Err(_) => return Err(self.error_at(card, offset, complaint(rest))),
            }
        }
    }

    fn card(&mut self, card: &Card) -> Result<(), ParseError> {
        // Keep other dot cards as text, since their syntax is not SPICE element syntax
        if card.text.starts_with('.') {
            let keyword = match card.text.split_whitespace().next() {
                Some(word) => word.to_ascii_lowercase(),
                None => return Ok(()),
            };
            if ![".subckt", ".ends", ".model"].contains(&keyword.as_str()) {
                return self.control(card, &keyword);
            }
        }

        let tokens = self.tokens(card)?;
        let head = match tokens.first() {
            Some(head) => *head,
            None => return Ok(()),
        };
        let name = match head.word() {
            Some(name) => name,
            None => return Err(self.error_at(card, head.offset, "card starts with a parameter")),
        };

        if name.starts_with('.') {
            return match name.to_ascii_lowercase().as_str() {
                ".subckt" => self.subckt(card, &tokens),
                ".ends" => self.ends(card, &tokens),
                _ => self.model(card, &tokens),
            };
        }

        let element = self.element(card, &tokens)?;
        match self.open.as_mut() {
            Some(subckt) => subckt.elements.push(element),
            None => self.netlist.top.push(element),
        }
        Ok(())
    }

    fn control(&mut self, card: &Card, keyword: &str) -> Result<(), ParseError> {
        if let Some(open) = &self.open {
            let message = format!(
                "{} inside .subckt '{}' is not supported",
                keyword, open.name
            );
            return Err(self.error_at(card, 0, &message));
        }
        self.netlist
            .controls
            .push((card.text.clone(), self.location(card, 0)));

        // Stop at .end because ngspice reads nothing after it
        if keyword == ".end" {
            self.ended = true;
        }
        Ok(())
    }

    fn subckt(&mut self, card: &Card, tokens: &[Token]) -> Result<(), ParseError> {
        if let Some(open) = &self.open {
            let message = format!("nested .subckt inside '{}' is not supported", open.name);
            return Err(self.error_at(card, 0, &message));
        }
        let name = match tokens.get(1).and_then(|t| t.word()) {
            Some(name) if name.chars().all(is_plain) => name,
            Some(_) => return Err(self.error_at(card, tokens[1].offset, "bad subcircuit name")),
            None => return Err(self.error_at(card, 0, ".subckt needs a name")),
        };
        if !self.names.insert(name.to_ascii_lowercase()) {
            return Err(self.error_at(card, tokens[1].offset, "subcircuit defined twice"));
        }

        let body: Vec<Token> = tokens[2..]
            .iter()
            .filter(|t| !matches!(t.word(), Some(w) if w.eq_ignore_ascii_case("params:")))
            .copied()
            .collect();
        let (words, params) = self.split(card, &body)?;
        let ports = self.nodes(card, &words)?;

        self.open = Some(Subckt {
            name: name.to_string(),
            ports,
            params,
            elements: Vec::new(),
            location: self.location(card, 0),
        });
        Ok(())
    }

    fn ends(&mut self, card: &Card, tokens: &[Token]) -> Result<(), ParseError> {
        let subckt = match self.open.take() {
            Some(subckt) => subckt,
            None => return Err(self.error_at(card, 0, ".ends with no .subckt")),
        };
        if let Some(token) = tokens.get(1) {
            if !matches!(token.word(), Some(w) if super::netlist::same_name(w, &subckt.name)) {
                let message = format!(".ends does not match .subckt '{}'", subckt.name);
                return Err(self.error_at(card, token.offset, &message));
            }
        }
        if let Some(token) = tokens.get(2) {
            return Err(self.error_at(card, token.offset, "unexpected token"));
        }
        self.netlist.subckts.push(subckt);
        Ok(())
    }

    fn model(&mut self, card: &Card, tokens: &[Token]) -> Result<(), ParseError> {
        if let Some(open) = &self.open {
            let message = format!(".model inside .subckt '{}' is not supported", open.name);
            return Err(self.error_at(card, 0, &message));
        }

        // Blank out the optional parentheses around the parameters, keeping columns
        let head_end = tokens
            .get(1)
            .map_or(card.text.len(), |t| t.offset + t.raw.len());
        let mut bare = Card {
            text: card.text.clone(),
            segments: card.segments.clone(),
            started: true,
        };
        if let Some(open) = bare.text[head_end..].find('(').map(|i| i + head_end) {
            let close = bare.text.trim_end().len() - 1;
            if !bare.text[close..].starts_with(')') || close < open {
                return Err(self.error_at(card, open, "unbalanced parenthesis"));
            }
            bare.text.replace_range(open..open + 1, " ");
            bare.text.replace_range(close..close + 1, " ");
        }
        let tokens = self.tokens(&bare)?;

        let name = tokens.get(1).and_then(|t| t.word());
        let kind = tokens.get(2).and_then(|t| t.word());
        let (name, kind) = match (name, kind) {
            (Some(name), Some(kind)) => (name, kind),
            _ => return Err(self.error_at(&bare, 0, ".model needs a name and a type")),
        };
        let (words, params) = self.split(&bare, &tokens[3..])?;
        if let Some(word) = words.first() {
            return Err(self.error_at(&bare, word.offset, "expected key=value"));
        }

        self.netlist.models.push(Model {
            name: name.to_string(),
            kind: kind.to_string(),
            params,
            location: self.location(card, 0),
        });
        Ok(())
    }

    /// Splits tokens into the bare words in front and the parameters after them.
    fn split<'c>(
        &self,
        card: &Card,
        tokens: &[Token<'c>],
    ) -> Result<(Vec<Token<'c>>, Params), ParseError> {
        let mut words = Vec::new();
        let mut params = Vec::new();
        for token in tokens {
            match token.item {
                Item::Word(_) if params.is_empty() => words.push(*token),
                Item::Word(_) => {
                    return Err(self.error_at(
                        card,
                        token.offset,
                        "unexpected token after parameters",
                    ))
                }
                Item::Param(key, value) => params.push(self.param(card, key, value)?),
            }
        }
        Ok((words, params))
    }

    fn param(&self, card: &Card, key: &str, value: &str) -> Result<(String, String), ParseError> {
        if looks_numeric(value) {
            self.number(card, value)?;
        }
        Ok((key.to_string(), value.to_string()))
    }

    fn number(&self, card: &Card, text: &str) -> Result<(), ParseError> {
        let offset = text.as_ptr() as usize - card.text.as_ptr() as usize;
        match parse_value(text) {
            Ok(_) => Ok(()),
            Err(_) => Err(self.error_at(card, offset, "bad number")),
        }
    }

    fn nodes(&self, card: &Card, words: &[Token]) -> Result<Vec<String>, ParseError> {
        words
            .iter()
            .map(|token| match token.word() {
                Some(word) if word.chars().all(is_plain) => Ok(word.to_string()),
                _ => Err(self.error_at(card, token.offset, "expected a node name")),
            })
            .collect()
    }

    fn element(&self, card: &Card, tokens: &[Token]) -> Result<Element, ParseError> {
        let head = tokens[0];
        let name = head.raw;
        let letter = match name.chars().next() {
            Some(c) => c.to_ascii_uppercase(),
            None => return Err(self.error_at(card, head.offset, "empty card")),
        };
        let too_few =
            |what: &str| self.error_at(card, head.offset, &format!("too few nodes for {}", what));
        let body = &tokens[1..];

        let mut element = Element {
            letter,
            name: name.to_string(),
            nodes: Vec::new(),
            reference: None,
            value: Vec::new(),
            params: Vec::new(),
            location: self.location(card, head.offset),
        };

        match letter {
            // Sources and E keep everything after the nodes as value text
            'V' | 'I' | 'E' => {
                let count = body
                    .iter()
                    .take_while(|t| t.word().is_some())
                    .count()
                    .min(2);
                if count < 2 {
                    return Err(too_few("a source (needs 2 nodes)"));
                }
                element.nodes = self.nodes(card, &body[..2])?;
                for token in &body[2..] {
                    match token.item {
                        Item::Word(word) if looks_numeric(word) => self.number(card, word)?,
                        Item::Param(_, value) if looks_numeric(value) => {
                            self.number(card, value)?
                        }
                        _ => {}
                    }
                    element.value.push(token.raw.to_string());
                }
                if letter == 'E' && element.value.is_empty() {
                    return Err(too_few("an E card (needs 2 nodes and a value)"));
                }
            }
            'M' | 'N' | 'D' | 'X' | 'Q' | 'R' | 'C' | 'L' => {
                let (mut words, params) = self.split(card, body)?;
                element.params = params;
                match letter {
                    'M' => {
                        if words.len() < 5 {
                            return Err(too_few("an M card (needs 4 nodes and a model)"));
                        }
                        if let Some(extra) = words.get(5) {
                            return Err(self.error_at(card, extra.offset, "unexpected token"));
                        }
                        element.nodes = self.nodes(card, &words[..4])?;
                        element.reference = Some(words[4].raw.to_string());
                    }
                    'N' | 'X' | 'Q' => {
                        if letter == 'X'
                            && matches!(words.last().and_then(|t| t.word()), Some(w) if w.eq_ignore_ascii_case("params:"))
                        {
                            words.pop();
                        }
                        let (least, what) = match letter {
                            'N' => (3, "an N card (needs nodes and a model)"),
                            'Q' => (4, "a Q card (needs 3 nodes and a model)"),
                            _ => (2, "an X card (needs nodes and a subcircuit)"),
                        };
                        if words.len() < least {
                            return Err(too_few(what));
                        }
                        let (reference, nodes) = words.split_last().expect("length checked above");
                        element.nodes = self.nodes(card, nodes)?;
                        element.reference = Some(reference.raw.to_string());
                    }
                    'D' => {
                        if words.len() < 3 {
                            return Err(too_few("a D card (needs 2 nodes and a model)"));
                        }
                        element.nodes = self.nodes(card, &words[..2])?;
                        element.reference = Some(words[2].raw.to_string());
                        for word in &words[3..] {
                            self.number(card, word.raw)?;
                            element.value.push(word.raw.to_string());
                        }
                    }
                    _ => {
                        if words.len() < 3 {
                            return Err(too_few(
                                "a two-terminal element (needs 2 nodes and a value)",
                            ));
                        }
                        element.nodes = self.nodes(card, &words[..2])?;
                        for word in &words[2..] {
                            // a name in place of a number is the element's model (`R1 a b rpoly l=1u`)
                            if !is_expression(word.raw) && !looks_numeric(word.raw) && element.reference.is_none() {
                                element.reference = Some(word.raw.to_string());
                                continue;
                            }
                            if !is_expression(word.raw) {
                                self.number(card, word.raw)?;
                            }
                            element.value.push(word.raw.to_string());
                        }
                    }
                }
            }
            _ => {
                let message = format!("unknown element letter '{}'", letter);
                return Err(self.error_at(card, head.offset, &message));
            }
        }
        Ok(element)
    }

    fn finish(self) -> Result<Netlist, ParseError> {
        if let Some(open) = &self.open {
            let location = open.location.clone();
            return Err(ParseError::Syntax {
                location,
                message: format!(".subckt '{}' is never closed", open.name),
                near: open.name.clone(),
            });
        }
        Ok(self.netlist)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/spice")
            .join(name)
    }

    fn syntax_error(text: &str) -> (usize, usize, String) {
        match parse_str(text, Path::new("inline.sp")) {
            Err(ParseError::Syntax { location, .. }) => {
                let shown = parse_str(text, Path::new("inline.sp"))
                    .unwrap_err()
                    .to_string();
                (location.line, location.column, shown)
            }
            Err(other) => panic!("expected a syntax error, got {}", other),
            Ok(_) => panic!("expected a syntax error for {:?}", text),
        }
    }

    fn kinds() -> Netlist {
        parse_file(&case("elements.sp")).expect("elements.sp parses")
    }

    #[test]
    fn reads_si_suffixes() {
        let cases = [
            ("0.00336818f", 3.36818e-18),
            ("1meg", 1e6),
            ("1Meg", 1e6),
            ("2.73998", 2.73998),
            ("10fF", 1e-14),
            ("2e-08", 2e-8),
            ("1.5N", 1.5e-9),
            ("3u", 3e-6),
            ("7p", 7e-12),
            ("4k", 4e3),
            ("2g", 2e9),
            ("1t", 1e12),
            ("5a", 5e-18),
            ("6m", 6e-3),
            ("-0.7V", -0.7),
            (".5", 0.5),
            ("1e+3", 1e3),
        ];
        for (text, expected) in cases {
            let value = parse_value(text).unwrap_or_else(|e| panic!("{}: {}", text, e));
            assert!(
                (value - expected).abs() <= expected.abs() * 1e-12,
                "{} read as {}, expected {}",
                text,
                value,
                expected
            );
        }
    }

    #[test]
    fn rejects_bad_numbers() {
        for text in ["", "abc", "1.2.3", "1x2", "f1", "--1", "1e400"] {
            assert!(
                parse_value(text).is_err(),
                "{:?} should not read as a number",
                text
            );
        }
    }

    #[test]
    fn reads_m_card_with_continuation_and_annotations() {
        let netlist = kinds();
        let subckt = netlist.subckt("kinds").expect("KINDS is defined");
        let m0 = &subckt.elements[0];
        assert_eq!(m0.letter, 'M');
        assert_eq!(m0.name, "M0");
        assert_eq!(m0.nodes, ["Y", "A", "VSS", "VSS"]);
        assert_eq!(m0.reference.as_deref(), Some("nmos_rvt"));
        let keys: Vec<&str> = m0.params.iter().map(|(k, _)| k.as_str()).collect();
        assert_eq!(keys, ["L", "W", "nfin"]);
        assert_eq!(m0.params[1].1, "5.4e-08");
        assert_eq!((m0.location.line, m0.location.column), (11, 1));
    }

    #[test]
    fn reads_n_x_r_c_l_d_cards() {
        let netlist = kinds();
        let subckt = netlist.subckt("KINDS").expect("KINDS is defined");
        assert_eq!(subckt.ports, ["VSS", "VDD", "A", "Y"]);
        assert_eq!(subckt.params, [("w0".to_string(), "1u".to_string())]);

        let find = |name: &str| {
            subckt
                .elements
                .iter()
                .find(|e| e.name == name)
                .unwrap_or_else(|| panic!("{} is missing", name))
        };

        let n1 = find("N1");
        assert_eq!((n1.letter, n1.nodes.len()), ('N', 4));
        assert_eq!(n1.reference.as_deref(), Some("pmos_rvt"));

        let x1 = find("x1");
        assert_eq!(x1.letter, 'X');
        assert_eq!(x1.nodes, ["A", "Y"]);
        assert_eq!(x1.reference.as_deref(), Some("INNER"));

        let r1 = find("r1");
        assert_eq!(
            (r1.letter, r1.nodes.clone()),
            ('R', vec!["A".to_string(), "1".to_string()])
        );
        assert_eq!(r1.value, ["2.73998"]);
        assert!(r1.params.is_empty(), "annotations leaked: {:?}", r1.params);

        let c1 = find("c1");
        assert_eq!(c1.value, ["0.00336818f"]);
        assert!(c1.params.is_empty());

        let l1 = find("L1");
        assert_eq!(
            (l1.letter, l1.value.clone()),
            ('L', vec!["1.5n".to_string()])
        );

        let d1 = find("D1");
        assert_eq!(d1.reference.as_deref(), Some("dfast"));
        assert_eq!(d1.nodes, ["VSS", "A"]);
    }

    #[test]
    fn reads_q_cards_and_passive_models() {
        let text = "Q1 c b e npn area=2\nQ2 c b e s pnp\nR1 a b rpoly l=1u w=0.5u\nR2 a b 2k rpoly\n";
        let netlist = parse_str(text, Path::new("inline.sp")).expect("Q cards and resistor models parse");
        let q1 = &netlist.top[0];
        assert_eq!((q1.letter, q1.nodes.len(), q1.reference.as_deref()), ('Q', 3, Some("npn")));
        assert_eq!(netlist.top[1].nodes.len(), 4);
        let r1 = &netlist.top[2];
        assert_eq!((r1.reference.as_deref(), r1.value.len(), r1.params.len()), (Some("rpoly"), 0, 2));
        let r2 = &netlist.top[3];
        assert_eq!((r2.reference.as_deref(), r2.value.clone()), (Some("rpoly"), vec!["2k".to_string()]));
    }

    #[test]
    fn reads_sources_models_and_controls() {
        let netlist = kinds();
        let top: Vec<(&str, Vec<String>)> = netlist
            .top
            .iter()
            .map(|e| (e.name.as_str(), e.value.clone()))
            .collect();
        assert_eq!(top[0], ("V1", vec!["dc".to_string(), "0.7".to_string()]));
        assert_eq!(top[1], ("I1", vec!["pwl(0 0 1n 0.7)".to_string()]));
        assert_eq!(top[2], ("Vz", vec!["0".to_string()]));
        assert_eq!(
            top[3],
            (
                "E1",
                vec!["y".to_string(), "0".to_string(), "2".to_string()]
            )
        );
        assert_eq!(netlist.top[3].nodes, ["out", "0"]);

        assert_eq!(netlist.models.len(), 2);
        let nmos = netlist.model("NMOS_RVT").expect("nmos_rvt model");
        assert_eq!(nmos.kind, "bsimcmg_va");
        assert_eq!(nmos.params.len(), 3);
        assert_eq!(nmos.params[1], ("version".to_string(), "107".to_string()));
        let diode = netlist.model("dfast").expect("dfast model");
        assert_eq!(
            diode.params,
            [
                ("is".to_string(), "1e-14".to_string()),
                ("n".to_string(), "1.05".to_string())
            ]
        );

        let controls: Vec<&str> = netlist.controls.iter().map(|(c, _)| c.as_str()).collect();
        assert_eq!(
            controls,
            [
                ".include \"models.sp\"",
                ".option klu",
                ".tran 1p 1n",
                ".end"
            ]
        );
        assert_eq!(netlist.subckts.len(), 2);
    }

    #[test]
    fn keeps_control_blocks_whole() {
        let text = "V1 a 0 0.7\n.control\nop\nlet x = 1\n.endc\n.end\n";
        let netlist = parse_str(text, Path::new("inline.sp")).expect("control block parses");
        let controls: Vec<&str> = netlist.controls.iter().map(|(c, _)| c.as_str()).collect();
        assert_eq!(controls, [".control", "op", "let x = 1", ".endc", ".end"]);
        assert_eq!(netlist.top.len(), 1);
    }

    #[test]
    fn drops_dollar_annotations_on_every_physical_line() {
        let text = ".subckt S a b\nr1 a b 2.5 $w=1 $layer=M1\n+ $X=0.1 $Y=0.2\nc1 a b 1f $ plain text\n.ends\n";
        let netlist = parse_str(text, Path::new("inline.sp")).expect("annotated cards parse");
        let subckt = &netlist.subckts[0];
        assert_eq!(subckt.elements.len(), 2);
        for element in &subckt.elements {
            assert_eq!(element.value.len(), 1, "{:?}", element);
            assert!(element.params.is_empty(), "{:?}", element);
        }
    }

    #[test]
    fn m_card_node_count_limits() {
        let (line, column, shown) = syntax_error("\n  M0 d g s nmos\n");
        assert_eq!((line, column), (2, 3));
        assert!(shown.contains("too few nodes"), "{}", shown);

        parse_str("M0 d g s b nmos\n", Path::new("inline.sp")).expect("four nodes and a model");

        let (line, column, _) = syntax_error("M0 d g s b x nmos\n");
        assert_eq!((line, column), (1, 14));
    }

    #[test]
    fn garbled_line_reports_line_and_column() {
        let text = ".subckt S a b\nr1 a b 2.5\nc1 a b 0.0033x6818f $X=1\n.ends\n";
        let (line, column, shown) = syntax_error(text);
        assert_eq!((line, column), (3, 8));
        assert_eq!(shown, "inline.sp:3:8: bad number near '0.0033x6818f'");
    }

    #[test]
    fn garbled_continuation_reports_its_own_line() {
        let text = "M0 d g s b nmos L=2e-08\n+  W= nfin=2\n";
        let (line, column, shown) = syntax_error(text);
        assert_eq!((line, column), (2, 4));
        assert!(shown.contains("near 'W='"), "{}", shown);
    }

    #[test]
    fn rejects_unreadable_cards() {
        let cases = [
            ("W1 a 0 b 0 tline\n", 1, 1, "unknown element letter 'W'"),
            ("Q1 c b npn\n", 1, 1, "too few nodes"),
            (".ends\n", 1, 1, ".ends with no .subckt"),
            ("\n.subckt S a b\nr1 a b 1\n", 2, 1, "never closed"),
            ("+ a b\n", 1, 1, "continuation line"),
            ("r1 a 1\n", 1, 1, "too few nodes"),
            ("V1 a\n", 1, 1, "too few nodes"),
            ("x1 sub\n", 1, 1, "too few nodes"),
            ("I1 a 0 pwl(0 0 1n\n", 1, 11, "unbalanced parenthesis"),
            ("M0 d g s b nmos L=2e-08 extra\n", 1, 25, "after parameters"),
            (".subckt A a\n.subckt B b\n", 2, 1, "nested"),
            (".subckt A a\n.ends B\n", 2, 7, "does not match"),
            (
                ".subckt A a\n.ends\n.subckt a b\n.ends\n",
                3,
                9,
                "defined twice",
            ),
            ("r1 a b 1k =2\n", 1, 11, "'=' with no parameter name"),
        ];
        for (text, line, column, message) in cases {
            let (found_line, found_column, shown) = syntax_error(text);
            assert!(shown.contains(message), "{:?} gave {}", text, shown);
            assert_eq!(
                (found_line, found_column),
                (line, column),
                "{:?} gave {}",
                text,
                shown
            );
        }
    }

    #[test]
    fn missing_file_fails() {
        let error = parse_file(&case("absent.sp")).expect_err("a missing file must fail");
        assert!(matches!(error, ParseError::Read { .. }));
        assert!(error.to_string().contains("absent.sp"), "{}", error);
        assert!(std::error::Error::source(&error).is_some());
    }

    #[test]
    fn keywords_ignore_case_and_names_keep_it() {
        let text = ".SUBCKT Mixed_Case A b\nR1 A b 1K\n.ENDS\n";
        let netlist = parse_str(text, Path::new("inline.sp")).expect("upper-case keywords parse");
        assert_eq!(netlist.subckts[0].name, "Mixed_Case");
        assert_eq!(netlist.subckts[0].ports, ["A", "b"]);
        assert!(netlist.subckt("mixed_case").is_some());
    }

    #[test]
    fn nothing_after_end_is_read() {
        let text = "V1 a 0 1\n.end\nthis line is not spice\n";
        let netlist = parse_str(text, Path::new("inline.sp")).expect("text after .end is ignored");
        assert_eq!(netlist.top.len(), 1);
    }

    #[test]
    fn kit_r_file_parses_whole() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kits");
        let path = Path::new(&root).join("asap7/netlist/asap7sc7p5t_28_R.sp");
        let start = std::time::Instant::now();
        let netlist = parse_file(&path).unwrap_or_else(|e| panic!("{}", e));
        let elapsed = start.elapsed();
        println!(
            "parsed {} in {:.3} s",
            path.display(),
            elapsed.as_secs_f64()
        );
        assert_eq!(netlist.subckts.len(), 1853);
        let fets = netlist
            .subckts
            .iter()
            .flat_map(|s| &s.elements)
            .filter(|e| e.letter == 'M')
            .count();
        assert_eq!(fets, 3813);
    }
}
