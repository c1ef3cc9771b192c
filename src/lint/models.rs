// Model library declarations

use anyhow::{bail, Context, Result};
use std::collections::{HashMap, HashSet};
use std::path::{Path, PathBuf};

use crate::spice::netlist::Netlist;

/// What a subcircuit of a model library holds, as far as lint needs it.
#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct SubcktBody {
    /// Upper-case letters of its element cards, in order.
    pub letters: Vec<char>,
    pub ports: Vec<String>,
    /// Ports that reach only transistor gates inside (`g` of `sky130_fd_pr__nfet_01v8 d g s b`).
    pub gates: Vec<usize>,
    /// Ports that reach a channel, a resistor, a source or an instance inside; a bulk or a
    /// capacitor plate alone joins nothing at DC.
    pub channels: Vec<usize>,
}

impl SubcktBody {
    /// Reads the gate-only ports from the body's cards, each split into words.
    fn from_cards(ports: Vec<String>, cards: &[Vec<String>]) -> SubcktBody {
        let letters: Vec<char> = cards.iter().map(|card| card[0].chars().next().unwrap_or(' ').to_ascii_uppercase()).collect();
        let mut gate = vec![false; ports.len()];
        let mut channel = vec![false; ports.len()];
        let port = |name: &str| ports.iter().position(|port| port.eq_ignore_ascii_case(name));
        for (card, letter) in cards.iter().zip(&letters) {
            // every word before the first parameter may be a node
            let words: Vec<&str> = card[1..].iter().map(String::as_str).take_while(|word| !word.contains('=')).collect();
            for (position, word) in words.iter().enumerate() {
                let Some(index) = port(word) else { continue };
                match (letter, position) {
                    ('M', 1) => gate[index] = true,
                    ('M', 3) | ('C' | 'D', 0 | 1) => {}
                    _ => channel[index] = true,
                }
            }
        }
        let gates = (0..ports.len()).filter(|&index| gate[index] && !channel[index]).collect();
        let channels = (0..ports.len()).filter(|&index| channel[index]).collect();
        SubcktBody { letters, ports, gates, channels }
    }

    /// A body of resistors only is a resistor to lint (`sky130_fd_pr__res_generic_po`).
    pub fn is_resistor(&self) -> bool {
        !self.letters.is_empty() && self.letters.iter().all(|&letter| letter == 'R')
    }

    /// A body with a transistor or a bipolar device joins its terminals through their channels.
    pub fn can_drive(&self) -> bool {
        self.letters.iter().any(|letter| matches!(letter, 'M' | 'N' | 'Q' | 'X')) || self.has_source()
    }

    /// A body with a source holds its terminals at a voltage of its own.
    pub fn has_source(&self) -> bool {
        self.letters.iter().any(|letter| matches!(letter, 'V' | 'I' | 'E' | 'B'))
    }
}

/// The `.model` and `.subckt` names that a set of model files declares. A name may be both,
/// as in sky130's legacy resistor files, because ngspice resolves X to the subcircuit and R to the model.
#[derive(Debug, Clone, Default)]
pub struct ModelIndex {
    /// Model type by lower-case name, binned names (`name.3`) also under their base name.
    models: HashMap<String, String>,
    subckts: HashMap<String, SubcktBody>,
    read: HashSet<PathBuf>,
}

impl ModelIndex {
    /// Reads every file, following `.include` and `.lib FILE SECTION` from the including file's folder.
    pub fn read(files: &[PathBuf]) -> Result<ModelIndex> {
        let mut index = ModelIndex::default();
        for file in files {
            index.add_file(file, None)?;
        }
        Ok(index)
    }

    /// Adds a file's declarations; with a section, only that `.lib` section's.
    pub fn add_file(&mut self, file: &Path, section: Option<&str>) -> Result<()> {
        let canonical = std::fs::canonicalize(file).with_context(|| format!("model file {}", file.display()))?;
        let key = match section {
            Some(name) => canonical.join(format!("#{}", name.to_ascii_lowercase())),
            None => canonical.clone(),
        };
        if !self.read.insert(key) {
            return Ok(());
        }
        let text = std::fs::read_to_string(&canonical).with_context(|| format!("model file {}", file.display()))?;
        let folder = canonical.parent().map(Path::to_path_buf).unwrap_or_default();

        let mut open: Option<(String, Vec<String>, Vec<Vec<String>>)> = None;
        let mut in_section = section.is_none();
        let mut in_control = false;
        for (number, card) in cards(&text) {
            let words: Vec<&str> = card.split_whitespace().collect();
            let Some(&head) = words.first() else { continue };
            let keyword = head.to_ascii_lowercase();

            // follow .lib sections
            if keyword == ".lib" && words.len() == 2 {
                if let Some(name) = section {
                    in_section = unquote(words[1]).eq_ignore_ascii_case(name);
                }
                continue;
            }
            if keyword == ".endl" {
                if section.is_some() {
                    in_section = false;
                }
                continue;
            }
            if !in_section {
                continue;
            }
            if keyword == ".control" {
                in_control = true;
            }
            if in_control {
                in_control = keyword != ".endc";
                continue;
            }

            // read included files
            let at = || format!("{}:{}", file.display(), number);
            if keyword == ".include" || keyword == ".inc" {
                let Some(path) = words.get(1) else { bail!("{}: .include names no file", at()) };
                self.add_file(&folder.join(unquote(path)), None).with_context(at)?;
                continue;
            }
            if keyword == ".lib" {
                if words.len() != 3 {
                    bail!("{}: expected .lib FILE SECTION", at());
                }
                self.add_file(&folder.join(unquote(words[1])), Some(unquote(words[2]))).with_context(at)?;
                continue;
            }

            // note declarations and the cards of subcircuit bodies
            if keyword == ".model" {
                if words.len() < 3 {
                    bail!("{}: .model needs a name and a type", at());
                }
                let name = words[1].to_ascii_lowercase();
                let kind = words[2].split('(').next().unwrap_or_default().to_ascii_lowercase();
                if let Some((base, bin)) = name.rsplit_once('.') {
                    if !bin.is_empty() && bin.chars().all(|c| c.is_ascii_digit()) {
                        self.models.entry(base.to_string()).or_insert_with(|| kind.clone());
                    }
                }
                self.models.insert(name, kind);
            } else if keyword == ".subckt" {
                let Some(name) = words.get(1) else { bail!("{}: .subckt needs a name", at()) };
                let ports = words[2..].iter().take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:")).map(|word| word.to_string()).collect();
                open = Some((name.to_ascii_lowercase(), ports, Vec::new()));
            } else if keyword == ".ends" {
                if let Some((name, ports, body)) = open.take() {
                    self.subckts.insert(name, SubcktBody::from_cards(ports, &body));
                }
            } else if !keyword.starts_with('.') {
                if let Some((_, _, body)) = open.as_mut() {
                    body.push(words.iter().map(|word| word.to_string()).collect());
                }
            }
        }
        if let Some((name, _, _)) = open {
            bail!("{}: .subckt {name} is never closed", file.display());
        }
        Ok(())
    }

    /// Adds the `.model` and `.subckt` cards of a parsed netlist.
    pub fn add_netlist(&mut self, netlist: &Netlist) {
        for model in &netlist.models {
            self.models.insert(model.name.to_ascii_lowercase(), model.kind.to_ascii_lowercase());
        }
        for subckt in &netlist.subckts {
            let letters = subckt.elements.iter().map(|element| element.letter).collect();
            let channels = (0..subckt.ports.len()).collect();
            self.subckts.insert(subckt.name.to_ascii_lowercase(), SubcktBody { letters, ports: subckt.ports.clone(), gates: Vec::new(), channels });
        }
    }

    /// Adds every declaration of another index.
    pub fn merge(&mut self, other: &ModelIndex) {
        for (name, kind) in &other.models {
            self.models.entry(name.clone()).or_insert_with(|| kind.clone());
        }
        for (name, body) in &other.subckts {
            self.subckts.entry(name.clone()).or_insert_with(|| body.clone());
        }
    }

    /// The type of the model `name`, if one is declared.
    pub fn model(&self, name: &str) -> Option<&str> {
        self.models.get(&name.to_ascii_lowercase()).map(String::as_str)
    }

    pub fn subckt(&self, name: &str) -> Option<&SubcktBody> {
        self.subckts.get(&name.to_ascii_lowercase())
    }
}

/// Logical cards with their first line number: continuation lines joined, comments and blanks dropped.
fn cards(text: &str) -> Vec<(usize, String)> {
    let mut cards: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let line = match line.find(" $") {
            Some(cut) => &line[..cut],
            None => line,
        };
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), cards.last_mut()) {
            (Some(rest), Some((_, card))) => {
                card.push(' ');
                card.push_str(rest);
            }
            (Some(_), None) => {}
            (None, _) => cards.push((index + 1, line.to_string())),
        }
    }
    cards
}

fn unquote(text: &str) -> &str {
    text.trim_matches(|c| c == '"' || c == '\'')
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("ibra-models-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn reads_models_subckts_and_includes() {
        let folder = folder("include");
        std::fs::write(folder.join("inner.spice"), ".model dpw d is=1e-14\n.subckt rpoly r0 r1 w=1 l=1\nR0 r0 r1 r={w*l}\n.ends\n").unwrap();
        std::fs::write(
            folder.join("lib.spice"),
            "* library\n.lib tt\n.include \"inner.spice\"\n.model nfet.0 nmos (level=54)\n.model nfet.1 nmos level=54\n.endl tt\n.lib ss\n.model slow nmos\n.endl ss\n",
        )
        .unwrap();
        std::fs::write(folder.join("top.spice"), ".lib \"lib.spice\" tt\n.subckt fet d g s b\nMfet d g s b nfet\n.ends fet\n").unwrap();

        let index = ModelIndex::read(&[folder.join("top.spice")]).unwrap();
        assert_eq!(index.model("DPW"), Some("d"));
        assert_eq!(index.model("nfet"), Some("nmos"), "a binned model is known by its base name");
        assert_eq!(index.model("nfet.1"), Some("nmos"));
        assert_eq!(index.model("slow"), None, "only the named section is read");
        assert!(index.subckt("rpoly").unwrap().is_resistor());
        let fet = index.subckt("FET").unwrap();
        assert!(!fet.is_resistor() && fet.can_drive());
        assert_eq!((fet.gates.clone(), fet.channels.clone()), (vec![1], vec![0, 2]), "g reaches only the gate of Mfet, b only its bulk");
    }

    #[test]
    fn missing_include_fails() {
        let folder = folder("missing");
        std::fs::write(folder.join("top.spice"), ".include absent.spice\n").unwrap();
        let error = ModelIndex::read(&[folder.join("top.spice")]).unwrap_err();
        assert!(format!("{error:#}").contains("absent.spice"), "{error:#}");
        assert!(ModelIndex::read(&[folder.join("none.spice")]).is_err());
    }

    #[test]
    fn garbled_declarations_fail() {
        let folder = folder("garbled");
        for (name, text) in [("model.spice", ".model lonely\n"), ("open.spice", ".subckt open a b\nR1 a b 1\n"), ("lib.spice", ".lib a b c d\n")] {
            std::fs::write(folder.join(name), text).unwrap();
            assert!(ModelIndex::read(&[folder.join(name)]).is_err(), "{name} must fail");
        }
    }

    #[test]
    fn kit_model_files_declare_their_devices() {
        let kit = crate::kit::Kit::named("asap7").unwrap();
        let index = ModelIndex::read(&kit.lint_models().unwrap()).unwrap();
        assert_eq!(index.model("nmos_rvt"), Some("bsimcmg_va"));
        assert_eq!(index.model("pmos_slvt"), Some("bsimcmg_va"));

        let kit = crate::kit::Kit::named("sky130").unwrap();
        let index = ModelIndex::read(&kit.lint_models().unwrap()).unwrap();
        let nfet = index.subckt("sky130_fd_pr__nfet_01v8").unwrap();
        assert!(nfet.can_drive());
        assert_eq!((nfet.ports.len(), nfet.gates.clone(), nfet.channels.clone()), (4, vec![1], vec![0, 2]), "{nfet:?}");
        assert!(index.subckt("sky130_fd_pr__res_generic_po").unwrap().is_resistor());
        assert!(index.subckt("sky130_fd_pr__diode_pw2nd_05v5").is_some());
    }
}
