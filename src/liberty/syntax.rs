// Liberty syntax: lexer, reader and groups

use std::fs::File;
use std::io::{ErrorKind, Read};
use std::ops::Range;
use std::path::Path;

use crate::input_error;
use anyhow::{anyhow, Context, Result};
use flate2::read::MultiGzDecoder;

#[derive(Debug, Clone, PartialEq)]
enum Kind {
    Word(String),
    Quoted(String),
    Open,
    Close,
    Begin,
    Finish,
    Colon,
    Semicolon,
    Comma,
    End,
}

impl Kind {
    fn describe(&self) -> String {
        match self {
            Kind::Word(text) => format!("`{text}`"),
            Kind::Quoted(text) => format!("\"{text}\""),
            Kind::Open => "`(`".into(),
            Kind::Close => "`)`".into(),
            Kind::Begin => "`{`".into(),
            Kind::Finish => "`}`".into(),
            Kind::Colon => "`:`".into(),
            Kind::Semicolon => "`;`".into(),
            Kind::Comma => "`,`".into(),
            Kind::End => "end of file".into(),
        }
    }
}

#[derive(Debug, Clone)]
struct Token {
    kind: Kind,
    line: usize,
    start: usize,
    end: usize,
    /// Newlines seen so far, not counting those escaped by a trailing backslash.
    statement_break: usize,
}

/// Bytes the lexer holds at once.
const BUFFER: usize = 1 << 16;

struct Lexer<R: Read> {
    source: R,
    buffer: Vec<u8>,
    position: usize,
    filled: usize,
    consumed: usize,
    line: usize,
    breaks: usize,
    file: String,
}

impl<R: Read> Lexer<R> {
    fn new(source: R, file: &str) -> Self {
        Lexer {
            source,
            buffer: vec![0; BUFFER],
            position: 0,
            filled: 0,
            consumed: 0,
            line: 1,
            breaks: 0,
            file: file.to_string(),
        }
    }

    /// A fault of the text itself, which the command line reports as bad input.
    fn error(&self, line: usize, message: impl std::fmt::Display) -> anyhow::Error {
        input_error(format!("{}:{}: {}", self.file, line, message))
    }

    fn refill(&mut self, wanted: usize) -> Result<()> {
        if self.position > 0 {
            self.buffer.copy_within(self.position..self.filled, 0);
            self.consumed += self.position;
            self.filled -= self.position;
            self.position = 0;
        }
        while self.filled < wanted {
            match self.source.read(&mut self.buffer[self.filled..]) {
                Ok(0) => break,
                Ok(count) => self.filled += count,
                Err(error) if error.kind() == ErrorKind::Interrupted => continue,
                Err(error) => {
                    return Err(anyhow!("{}:{}: cannot read: {error}", self.file, self.line));
                }
            }
        }
        Ok(())
    }

    #[inline]
    fn peek_at(&mut self, ahead: usize) -> Result<Option<u8>> {
        if self.position + ahead >= self.filled {
            self.refill(ahead + 1)?;
            if self.position + ahead >= self.filled {
                return Ok(None);
            }
        }
        Ok(Some(self.buffer[self.position + ahead]))
    }

    #[inline]
    fn bump(&mut self) {
        if self.buffer[self.position] == b'\n' {
            self.line += 1;
            self.breaks += 1;
        }
        self.position += 1;
    }

    fn offset(&self) -> usize {
        self.consumed + self.position
    }

    fn text(&self, bytes: Vec<u8>, line: usize) -> Result<String> {
        String::from_utf8(bytes).map_err(|_| self.error(line, "text is not UTF-8"))
    }

    fn token(&mut self) -> Result<Token> {
        // skip blanks, comments and line continuations
        loop {
            match self.peek_at(0)? {
                Some(b' ' | b'\t' | b'\r' | b'\n') => self.bump(),
                Some(b'/') if self.peek_at(1)? == Some(b'*') => self.skip_comment()?,
                Some(b'\\') => self.skip_continuation()?,
                _ => break,
            }
        }

        let line = self.line;
        let start = self.offset();
        let statement_break = self.breaks;
        let kind = match self.peek_at(0)? {
            None => Kind::End,
            Some(byte) => {
                let punctuation = match byte {
                    b'(' => Some(Kind::Open),
                    b')' => Some(Kind::Close),
                    b'{' => Some(Kind::Begin),
                    b'}' => Some(Kind::Finish),
                    b':' => Some(Kind::Colon),
                    b';' => Some(Kind::Semicolon),
                    b',' => Some(Kind::Comma),
                    _ => None,
                };
                match punctuation {
                    Some(kind) => {
                        self.bump();
                        kind
                    }
                    None if byte == b'"' => self.quoted(line)?,
                    None => self.word(line)?,
                }
            }
        };
        Ok(Token {
            kind,
            line,
            start,
            end: self.offset(),
            statement_break,
        })
    }

    fn skip_comment(&mut self) -> Result<()> {
        let line = self.line;
        self.bump();
        self.bump();
        loop {
            match self.peek_at(0)? {
                None => return Err(self.error(line, "comment is never closed")),
                Some(b'*') if self.peek_at(1)? == Some(b'/') => {
                    self.bump();
                    self.bump();
                    return Ok(());
                }
                Some(_) => self.bump(),
            }
        }
    }

    fn skip_continuation(&mut self) -> Result<()> {
        let line = self.line;
        self.bump();
        while let Some(b' ' | b'\t' | b'\r') = self.peek_at(0)? {
            self.bump();
        }
        if self.peek_at(0)? != Some(b'\n') {
            return Err(self.error(line, "backslash is not at the end of the line"));
        }
        self.bump();

        // An escaped newline joins the two lines into one statement.
        self.breaks -= 1;
        Ok(())
    }

    /// Bytes from the current position up to the first one that `stops`, taken a buffer at a time.
    fn take_until(&mut self, bytes: &mut Vec<u8>, stops: impl Fn(u8) -> bool) -> Result<()> {
        loop {
            if self.position == self.filled {
                self.refill(1)?;
                if self.position == self.filled {
                    return Ok(());
                }
            }
            let available = &self.buffer[self.position..self.filled];
            match available.iter().position(|&byte| stops(byte)) {
                Some(count) => {
                    bytes.extend_from_slice(&available[..count]);
                    self.position += count;
                    return Ok(());
                }
                None => {
                    bytes.extend_from_slice(available);
                    self.position = self.filled;
                }
            }
        }
    }

    fn quoted(&mut self, line: usize) -> Result<Kind> {
        self.bump();
        let mut bytes = Vec::new();
        loop {
            self.take_until(&mut bytes, |byte| matches!(byte, b'"' | b'\\' | b'\n'))?;
            match self.peek_at(0)? {
                None | Some(b'\n') => return Err(self.error(line, "quoted string is never closed")),
                Some(b'"') => {
                    self.bump();
                    break;
                }
                Some(_) => {
                    let next = self.peek_at(1)?;
                    if matches!(next, Some(b'\n' | b'\r')) {
                        self.skip_continuation()?;
                    } else {
                        bytes.push(b'\\');
                        self.bump();
                        if let Some(escaped) = next {
                            bytes.push(escaped);
                            self.bump();
                        }
                    }
                }
            }
        }
        Ok(Kind::Quoted(self.text(bytes, line)?))
    }

    fn word(&mut self, line: usize) -> Result<Kind> {
        let mut bytes = Vec::new();
        loop {
            self.take_until(&mut bytes, |byte| {
                matches!(
                    byte,
                    b' ' | b'\t'
                        | b'\r'
                        | b'\n'
                        | b'('
                        | b')'
                        | b'{'
                        | b'}'
                        | b':'
                        | b';'
                        | b','
                        | b'"'
                        | b'\\'
                        | b'/'
                )
            })?;

            // A slash belongs to the word unless it opens a comment.
            if self.peek_at(0)? == Some(b'/') && self.peek_at(1)? != Some(b'*') {
                bytes.push(b'/');
                self.bump();
                continue;
            }
            break;
        }
        if bytes.is_empty() {
            return Err(self.error(line, "unexpected character"));
        }
        Ok(Kind::Word(self.text(bytes, line)?))
    }
}

/// One statement of a Liberty file, as the reader meets it.
#[derive(Debug, Clone, PartialEq)]
pub enum Event {
    /// `name (args) {`; `start` is the byte offset of `name`.
    Group {
        name: String,
        args: Vec<String>,
        line: usize,
        start: usize,
    },
    /// The `}` closing the innermost open group; `end` is the byte offset just past it.
    Close { line: usize, end: usize },
    /// `name : value ;`
    Simple {
        name: String,
        value: String,
        line: usize,
    },
    /// `name (args) ;`
    Complex {
        name: String,
        args: Vec<String>,
        line: usize,
    },
}

/// Streaming Liberty reader that yields one statement at a time.
pub struct Reader<R: Read> {
    lexer: Lexer<R>,
    pending: Option<Token>,
    open_groups: Vec<(String, usize)>,
}

impl<R: Read> Reader<R> {
    pub fn new(source: R, file: &str) -> Self {
        Reader {
            lexer: Lexer::new(source, file),
            pending: None,
            open_groups: Vec::new(),
        }
    }

    pub fn file(&self) -> &str {
        &self.lexer.file
    }

    fn token(&mut self) -> Result<Token> {
        match self.pending.take() {
            Some(token) => Ok(token),
            None => self.lexer.token(),
        }
    }

    fn error(&self, line: usize, message: impl std::fmt::Display) -> anyhow::Error {
        self.lexer.error(line, message)
    }

    pub fn next_event(&mut self) -> Result<Option<Event>> {
        let token = self.token()?;
        let name = match token.kind {
            Kind::End => {
                return match self.open_groups.last() {
                    None => Ok(None),
                    Some((name, line)) => {
                        Err(self.error(*line, format!("`{name}` group is never closed")))
                    }
                };
            }
            Kind::Finish => {
                if self.open_groups.pop().is_none() {
                    return Err(self.error(token.line, "`}` closes no group"));
                }
                return Ok(Some(Event::Close {
                    line: token.line,
                    end: token.end,
                }));
            }
            Kind::Word(name) => name,
            other => {
                return Err(self.error(
                    token.line,
                    format!("expected a statement, found {}", other.describe()),
                ));
            }
        };

        let after = self.token()?;
        match after.kind {
            Kind::Colon => self.simple(name, token.line, after),
            Kind::Open => {
                let (args, close_break) = self.arguments(&name, token.line)?;
                let last = self.token()?;
                match last.kind {
                    Kind::Begin => {
                        self.open_groups.push((name.clone(), token.line));
                        Ok(Some(Event::Group {
                            name,
                            args,
                            line: token.line,
                            start: token.start,
                        }))
                    }
                    Kind::Semicolon => Ok(Some(Event::Complex {
                        name,
                        args,
                        line: token.line,
                    })),
                    _ if last.statement_break > close_break => {
                        self.pending = Some(last);
                        Ok(Some(Event::Complex {
                            name,
                            args,
                            line: token.line,
                        }))
                    }
                    other => Err(self.error(
                        last.line,
                        format!(
                            "expected `{{` or `;` after `{name} (...)`, found {}",
                            other.describe()
                        ),
                    )),
                }
            }
            other => Err(self.error(
                after.line,
                format!(
                    "expected `:` or `(` after `{name}`, found {}",
                    other.describe()
                ),
            )),
        }
    }

    fn simple(&mut self, name: String, line: usize, colon: Token) -> Result<Option<Event>> {
        let mut parts: Vec<String> = Vec::new();
        let mut previous_break = colon.statement_break;
        loop {
            let token = self.token()?;

            // A simple attribute may end at the end of its line instead of at `;`.
            let new_line = token.statement_break > previous_break;
            if new_line && !parts.is_empty() {
                self.pending = Some(token);
                break;
            }
            match token.kind {
                Kind::Semicolon if !parts.is_empty() => break,
                Kind::Word(text) | Kind::Quoted(text) if !new_line => {
                    parts.push(text);
                    previous_break = token.statement_break;
                }
                Kind::Finish if !parts.is_empty() => {
                    self.pending = Some(token);
                    break;
                }
                other => {
                    return Err(self.error(
                        token.line,
                        format!(
                            "attribute `{name}` needs a value, found {}",
                            other.describe()
                        ),
                    ));
                }
            }
        }
        Ok(Some(Event::Simple {
            name,
            value: parts.join(" "),
            line,
        }))
    }

    /// The arguments up to `)`, and the unescaped newline count at `)`.
    fn arguments(&mut self, name: &str, line: usize) -> Result<(Vec<String>, usize)> {
        let mut args = Vec::new();
        let mut current: Option<String> = None;
        loop {
            let token = self.token()?;
            match token.kind {
                Kind::Word(text) | Kind::Quoted(text) => {
                    current = Some(match current {
                        Some(before) => format!("{before} {text}"),
                        None => text,
                    });
                }
                Kind::Comma => match current.take() {
                    Some(arg) => args.push(arg),
                    None => {
                        return Err(
                            self.error(token.line, format!("empty argument in `{name} (...)`"))
                        )
                    }
                },
                Kind::Close => {
                    match current.take() {
                        Some(arg) => args.push(arg),
                        None if !args.is_empty() => {
                            return Err(
                                self.error(token.line, format!("empty argument in `{name} (...)`"))
                            );
                        }
                        None => {}
                    }
                    return Ok((args, token.statement_break));
                }
                Kind::End => return Err(self.error(line, format!("`{name} (` is never closed"))),
                other => {
                    return Err(self.error(
                        token.line,
                        format!(
                            "expected `,` or `)` in `{name} (...)`, found {}",
                            other.describe()
                        ),
                    ));
                }
            }
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct SimpleAttribute {
    pub name: String,
    pub value: String,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ComplexAttribute {
    pub name: String,
    pub args: Vec<String>,
    pub line: usize,
}

/// A Liberty group with its attributes and subgroups; `span` is its byte range in the source.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub name: String,
    pub args: Vec<String>,
    pub line: usize,
    pub span: Range<usize>,
    pub simple: Vec<SimpleAttribute>,
    pub complex: Vec<ComplexAttribute>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&SimpleAttribute> {
        self.simple.iter().find(|attribute| attribute.name == name)
    }

    pub fn complex_attribute(&self, name: &str) -> Option<&ComplexAttribute> {
        self.complex.iter().find(|attribute| attribute.name == name)
    }

    pub fn complex_attributes<'a>(
        &'a self,
        name: &'a str,
    ) -> impl Iterator<Item = &'a ComplexAttribute> + 'a {
        self.complex
            .iter()
            .filter(move |attribute| attribute.name == name)
    }

    pub fn subgroups<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.name == name)
    }

    /// The one argument of a group such as `cell (NAME)`.
    pub fn single_arg(&self, file: &str) -> Result<&str> {
        match self.args.as_slice() {
            [arg] => Ok(arg),
            _ => Err(input_error(format!("{}:{}: `{}` group needs exactly one name", file, self.line, self.name))),
        }
    }
}

/// Reads the rest of a group whose opening event has been taken, dropping every statement
/// for which `drop` is true.
pub fn read_group<R: Read>(
    reader: &mut Reader<R>,
    opening: (String, Vec<String>, usize, usize),
    drop: &dyn Fn(&str) -> bool,
) -> Result<Group> {
    let (name, args, line, start) = opening;
    let mut group = Group {
        name,
        args,
        line,
        span: start..start,
        simple: Vec::new(),
        complex: Vec::new(),
        groups: Vec::new(),
    };
    loop {
        let event = reader
            .next_event()?
            .ok_or_else(|| reader.error(line, format!("`{}` group is never closed", group.name)))?;
        match event {
            Event::Close { end, .. } => {
                group.span.end = end;
                return Ok(group);
            }
            Event::Simple { name, value, line } if !drop(&name) => {
                group.simple.push(SimpleAttribute { name, value, line });
            }
            Event::Complex { name, args, line } if !drop(&name) => {
                group.complex.push(ComplexAttribute { name, args, line });
            }
            Event::Group {
                name,
                args,
                line,
                start,
            } => {
                if drop(&name) {
                    skip_group(reader)?;
                } else {
                    group
                        .groups
                        .push(read_group(reader, (name, args, line, start), drop)?);
                }
            }
            _ => {}
        }
    }
}

fn skip_group<R: Read>(reader: &mut Reader<R>) -> Result<()> {
    let mut depth = 1;
    while depth > 0 {
        match reader.next_event()? {
            Some(Event::Group { .. }) => depth += 1,
            Some(Event::Close { .. }) => depth -= 1,
            Some(_) => {}
            None => return Err(input_error(format!("{}: file ends inside a group", reader.file()))),
        }
    }
    Ok(())
}

/// Parses a whole Liberty text holding one top-level group.
pub fn parse(text: &str, file: &str) -> Result<Group> {
    read(text.as_bytes(), file)
}

/// Reads a whole Liberty source holding one top-level group.
pub fn read<R: Read>(source: R, file: &str) -> Result<Group> {
    let mut reader = Reader::new(source, file);
    let group = match reader.next_event()? {
        Some(Event::Group {
            name,
            args,
            line,
            start,
        }) => read_group(&mut reader, (name, args, line, start), &|_| false)?,
        Some(
            Event::Simple { line, .. } | Event::Complex { line, .. } | Event::Close { line, .. },
        ) => {
            return Err(input_error(format!("{file}:{line}: expected a group such as `library (NAME) {{`")));
        }
        None => return Err(input_error(format!("{file}: holds no Liberty group"))),
    };
    if let Some(event) = reader.next_event()? {
        let line = match event {
            Event::Group { line, .. }
            | Event::Close { line, .. }
            | Event::Simple { line, .. }
            | Event::Complex { line, .. } => line,
        };
        return Err(input_error(format!("{file}:{line}: text after the end of `{}`", group.name)));
    }
    Ok(group)
}

/// Opens a Liberty file, decompressing it when its name ends in `.gz`.
pub fn open(path: &Path) -> Result<Box<dyn Read + Send>> {
    let file = File::open(path).with_context(|| format!("cannot open {}", path.display()))?;
    if path.extension().is_some_and(|extension| extension == "gz") {
        Ok(Box::new(MultiGzDecoder::new(file)))
    } else {
        Ok(Box::new(file))
    }
}

pub(crate) fn parse_number(text: &str, file: &str, line: usize) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(input_error(format!("{file}:{line}: `{text}` is not a number"))),
    }
}

/// Parses an index list such as `"5, 10, 20"`.
pub(crate) fn parse_numbers(text: &str, file: &str, line: usize) -> Result<Vec<f64>> {
    let values = text
        .split(|c: char| c == ',' || c.is_whitespace())
        .filter(|part| !part.is_empty())
        .map(|part| parse_number(part, file, line))
        .collect::<Result<Vec<f64>>>()?;
    if values.is_empty() {
        return Err(input_error(format!("{file}:{line}: empty index list")));
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::super::header::testing::case;
    use super::*;

    #[test]
    fn reads_groups_and_attributes() {
        let path = case("small.lib");
        println!("parsing {}", path.display());
        let text = std::fs::read_to_string(&path).unwrap();
        let library = parse(&text, "small.lib").unwrap();
        assert_eq!(library.name, "library");
        assert_eq!(library.args, ["small_TT"]);
        assert_eq!(
            library.attribute("comment").unwrap().value,
            "made-up cells for the reader tests"
        );
        assert_eq!(
            library
                .complex_attribute("capacitive_load_unit")
                .unwrap()
                .args,
            ["1", "ff"]
        );
        assert_eq!(library.complex_attributes("voltage_map").count(), 3);

        let cell = library.subgroups("cell").next().unwrap();
        assert_eq!(cell.args, ["NAND2xp5_small"]);
        let area = cell.attribute("area").unwrap();
        assert_eq!((area.value.as_str(), area.line), ("0.08748", 47));
        assert!(text[cell.span.clone()].starts_with("cell (NAND2xp5_small) {"));
        assert!(text[cell.span.clone()].ends_with('}'));

        // check continued index and values
        let table = &cell
            .subgroups("pin")
            .nth(2)
            .unwrap()
            .subgroups("timing")
            .next()
            .unwrap()
            .groups[0];
        let index_2 = table.complex_attribute("index_2").unwrap();
        assert_eq!(
            parse_numbers(&index_2.args[0], "small.lib", index_2.line).unwrap(),
            [1.0, 4.0]
        );
        assert_eq!(
            table.complex_attribute("values").unwrap().args,
            ["10, 12", "20, 25", "40, 51"]
        );
    }

    /// A source that hands over one byte a read, as a pipe or a decompressor may.
    struct OneByte<'a>(&'a [u8]);

    impl Read for OneByte<'_> {
        fn read(&mut self, buffer: &mut [u8]) -> std::io::Result<usize> {
            match (self.0.split_first(), buffer.first_mut()) {
                (Some((&byte, rest)), Some(slot)) => {
                    *slot = byte;
                    self.0 = rest;
                    Ok(1)
                }
                _ => Ok(0),
            }
        }
    }

    #[test]
    fn short_reads_give_the_same_library() {
        // every two-byte token (`/*`, `*/`, a backslash and its newline) falls across a read end
        let text = "/* head */ library (short) {\n  comment : \"one \\\n two\" ; /* inside */\n  index_1 (\"1, 2\", \\\n    \"3\");\n  cell (X/Y) { area : 1; }\n}\n";
        println!("reading {} bytes one at a time", text.len());
        let whole = parse(text, "short.lib").unwrap();
        let trickled = read(OneByte(text.as_bytes()), "short.lib").unwrap();
        assert_eq!(trickled, whole);
        assert_eq!(whole.attribute("comment").unwrap().value, "one  two");
        assert_eq!(whole.complex_attribute("index_1").unwrap().args, ["1, 2", "3"]);
        assert_eq!(whole.subgroups("cell").next().unwrap().args, ["X/Y"]);

        let path = case("small.lib");
        println!("reading {} one byte at a time", path.display());
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("/*") && text.contains("\\\n"), "small.lib holds a comment and a continuation");
        assert_eq!(read(OneByte(text.as_bytes()), "small.lib").unwrap(), parse(&text, "small.lib").unwrap());
    }

    #[test]
    fn short_reads_across_the_buffer_end() {
        // a long word and a long quoted string, each across the end of the first buffer fill, then
        // the second byte of a comment opening and of a line continuation in the next read
        let long = "w".repeat(80);
        for (statement, value) in [(format!("comment : {long}/* after */ ;"), long.clone()), (format!("comment : \"{long}\\\n tail\" ;"), format!("{long} tail"))] {
            let mut text = String::from("library (long) {\n");
            while text.len() < BUFFER - 40 {
                text.push_str("  pad : 1 ;\n");
            }
            text.push_str("  ");
            let start = text.len() + statement.find(&long[..1]).unwrap();
            text.push_str(&statement);
            text.push_str("\n}\n");
            assert!(start < BUFFER && start + long.len() > BUFFER, "the value must cross byte {BUFFER}");
            println!("reading {} bytes one at a time, value from byte {start}", text.len());

            let whole = parse(&text, "long.lib").unwrap();
            assert_eq!(whole.attribute("comment").unwrap().value, value);
            assert_eq!(read(OneByte(text.as_bytes()), "long.lib").unwrap(), whole);
        }
    }
}
