// Kit description

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlavourSpec {
    pub vt: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerSpec {
    pub models: String,
    pub liberty: Vec<String>,
    /// Shipped Liberty of the sequential cells, read for their models alone.
    #[serde(default)]
    pub sequential: Vec<String>,
}

/// A terminal of a device card (`d`, `g`, `s`, `b`), or an end of its channel as the model sees it
/// (`drain`, `source`): the card's d and s when the channel runs forward, swapped when it runs reversed.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Terminal {
    D,
    G,
    S,
    B,
    Drain,
    Source,
}

/// One operating-point value of the device model, a current into the device at `into` and out at `out`.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceCurrent {
    pub value: String,
    pub into: Terminal,
    pub out: Terminal,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub name: String,
    pub netlist: String,
    /// Cell names end in this (`_ASAP7_75t_{flavour}`) or start with `cell_prefix`.
    #[serde(default)]
    pub cell_suffix: Option<String>,
    #[serde(default)]
    pub cell_prefix: Option<String>,
    #[serde(default)]
    pub osdi: Option<String>,
    /// Model types that the OSDI file provides; a device on one is written with the letter N.
    #[serde(default)]
    pub osdi_kinds: Vec<String>,
    #[serde(default)]
    pub lef: Option<String>,
    pub power: Vec<String>,
    pub ground: Vec<String>,
    pub n_models: Vec<String>,
    pub p_models: Vec<String>,
    /// Model files whose `.model` and `.subckt` names lint resolves device references against.
    #[serde(default)]
    pub lint_models: Vec<String>,
    /// Operating-point values that make up the devices' terminal currents, for leakage.
    #[serde(default)]
    pub device_currents: Vec<DeviceCurrent>,
    /// Inputs that the kit's names mark as test controls (scan enable). A clock gate's enable and
    /// test inputs both open the gate, so the transistors can't tell them apart; the input named
    /// here is written as its `clock_gate_test_pin`, the other as its `clock_gate_enable_pin`.
    #[serde(default)]
    pub test_pins: Vec<String>,
    #[serde(default)]
    pub flavours: BTreeMap<String, FlavourSpec>,
    #[serde(default)]
    pub corners: BTreeMap<String, CornerSpec>,
}

/// A cell of the kit in one flavour, with every file it needs resolved.
#[derive(Debug, Clone)]
pub struct CellTarget {
    /// Full kit name (`AOI211xp5_ASAP7_75t_R`).
    pub cell: String,
    pub base: String,
    pub flavour: String,
    pub netlist: PathBuf,
    pub lef: PathBuf,
}

/// One corner of the kit for one flavour.
#[derive(Debug, Clone)]
pub struct CornerTarget {
    pub name: String,
    pub models: PathBuf,
    pub liberty: Vec<PathBuf>,
    pub sequential: Vec<PathBuf>,
}

/// Replaces `$NAME` and `${NAME}` with the environment's value; an unset variable is an error.
pub fn expand(text: &str) -> Result<String> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(start) = rest.find('$') {
        out.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        let (name, tail) = if let Some(inner) = after.strip_prefix('{') {
            let end = inner.find('}').ok_or_else(|| anyhow!("unclosed ${{ in '{text}'"))?;
            (&inner[..end], &inner[end + 1..])
        } else {
            let end = after
                .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
                .unwrap_or(after.len());
            (&after[..end], &after[end..])
        };
        if name.is_empty() {
            bail!("a '$' with no variable name in '{text}'");
        }
        let value = std::env::var(name).map_err(|_| anyhow!("environment variable {name} is not set (needed by '{text}')"))?;
        out.push_str(&value);
        rest = tail;
    }
    out.push_str(rest);
    Ok(out)
}

impl Kit {
    pub fn load(path: &Path) -> Result<Kit> {
        let text = std::fs::read_to_string(path).with_context(|| format!("kit file {}", path.display()))?;
        let kit: Kit = toml::from_str(&text).with_context(|| format!("kit file {}", path.display()))?;
        Ok(kit)
    }

    /// Loads `kits/NAME.toml` from the project folder.
    pub fn named(name: &str) -> Result<Kit> {
        let path = project_root().join("kits").join(format!("{name}.toml"));
        if !path.is_file() {
            bail!("unknown kit '{name}': no {}", path.display());
        }
        Kit::load(&path)
    }

    fn flavour(&self, flavour: &str) -> Result<&FlavourSpec> {
        self.flavours.get(flavour).ok_or_else(|| match self.flavours.is_empty() {
            true => anyhow!("unknown flavour '{flavour}' (kit {} has no flavours)", self.name),
            false => anyhow!("unknown flavour '{flavour}' (kit {} has {})", self.name, self.flavours.keys().cloned().collect::<Vec<_>>().join(", ")),
        })
    }

    fn fill(&self, pattern: &str, flavour: &str) -> Result<String> {
        let spec = self.flavour(flavour)?;
        expand(&pattern.replace("{flavour}", flavour).replace("{vt}", &spec.vt))
    }

    fn suffix(&self) -> Result<&str> {
        self.cell_suffix.as_deref().ok_or_else(|| anyhow!("kit {} names its cells by prefix and has no flavours", self.name))
    }

    /// Splits a full cell name into base name and flavour (`AOI211xp5_ASAP7_75t_R`).
    pub fn split(&self, cell: &str) -> Result<(String, String)> {
        let pattern = self.suffix()?;
        for flavour in self.flavours.keys().rev() {
            let suffix = pattern.replace("{flavour}", flavour);
            if let Some(base) = cell.strip_suffix(&suffix) {
                if !base.is_empty() {
                    return Ok((base.to_string(), flavour.clone()));
                }
            }
        }
        bail!("cell '{cell}' is not a {} cell name (expected BASE{pattern})", self.name)
    }

    /// True when `cell` is named as this kit names its cells.
    pub fn owns(&self, cell: &str) -> bool {
        match &self.cell_prefix {
            Some(prefix) => cell.len() > prefix.len() && cell.starts_with(prefix.as_str()),
            None => self.split(cell).is_ok(),
        }
    }

    /// The kit netlist that holds `cell`.
    pub fn netlist_of(&self, cell: &str) -> Result<PathBuf> {
        let netlist = if self.cell_prefix.is_some() {
            if !self.owns(cell) {
                bail!("cell '{cell}' is not a {} cell name", self.name);
            }
            PathBuf::from(expand(&self.netlist)?)
        } else {
            let (_, flavour) = self.split(cell)?;
            PathBuf::from(self.fill(&self.netlist, &flavour)?)
        };
        if !netlist.is_file() {
            bail!("kit netlist {} not found", netlist.display());
        }
        Ok(netlist)
    }

    /// Refuses the first cell that its netlist does not define, reading each netlist once.
    pub fn check_defined(&self, cells: &[String]) -> Result<()> {
        let mut read: Vec<(PathBuf, crate::spice::netlist::Netlist)> = Vec::new();
        for cell in cells {
            let path = self.netlist_of(cell)?;
            let index = match read.iter().position(|(known, _)| *known == path) {
                Some(index) => index,
                None => {
                    let netlist = crate::spice::parse::parse_file(&path).map_err(|error| anyhow!("{error}"))?;
                    read.push((path.clone(), netlist));
                    read.len() - 1
                }
            };
            if read[index].1.subckt(cell).is_none() {
                bail!("{} holds no subcircuit {cell}", path.display());
            }
        }
        Ok(())
    }

    pub fn full_name(&self, base: &str, flavour: &str) -> Result<String> {
        self.flavour(flavour)?;
        Ok(format!("{base}{}", self.suffix()?.replace("{flavour}", flavour)))
    }

    pub fn target(&self, cell: &str) -> Result<CellTarget> {
        let (base, flavour) = self.split(cell)?;
        let netlist = self.netlist_of(cell)?;
        let lef = self.lef.as_deref().ok_or_else(|| anyhow!("kit {} names no LEF", self.name))?;
        let lef = PathBuf::from(self.fill(lef, &flavour)?);
        Ok(CellTarget { cell: cell.to_string(), base, flavour, netlist, lef })
    }

    pub fn corner(&self, corner: &str, flavour: &str) -> Result<CornerTarget> {
        let key = corner.to_uppercase();
        let spec = self.corners.get(&key).ok_or_else(|| {
            anyhow!("unknown corner '{corner}' (kit {} has {})", self.name, self.corners.keys().cloned().collect::<Vec<_>>().join(", "))
        })?;
        let models = PathBuf::from(self.fill(&spec.models, flavour)?);
        if !models.is_file() {
            bail!("model file {} not found", models.display());
        }
        let files = |patterns: &[String]| -> Result<Vec<PathBuf>> {
            let mut paths = Vec::new();
            for pattern in patterns {
                let path = PathBuf::from(self.fill(pattern, flavour)?);
                if !path.is_file() {
                    bail!("shipped Liberty {} not found", path.display());
                }
                paths.push(path);
            }
            Ok(paths)
        };
        let liberty = files(&spec.liberty)?;
        let sequential = files(&spec.sequential)?;
        Ok(CornerTarget { name: key.to_lowercase(), models, liberty, sequential })
    }

    pub fn osdi(&self) -> Result<PathBuf> {
        let osdi = self.osdi.as_deref().ok_or_else(|| anyhow!("kit {} names no OSDI file", self.name))?;
        let path = PathBuf::from(expand(osdi)?);
        if !path.is_file() {
            bail!("OSDI file {} not found", path.display());
        }
        Ok(path)
    }

    /// The kit's model files for lint, each checked to exist.
    pub fn lint_models(&self) -> Result<Vec<PathBuf>> {
        let mut files = Vec::new();
        for pattern in &self.lint_models {
            let path = PathBuf::from(expand(pattern)?);
            if !path.is_file() {
                bail!("model file {} not found", path.display());
            }
            files.push(path);
        }
        Ok(files)
    }

    /// The device currents of the kit file, each a plain name placed on two different terminals.
    pub fn device_currents(&self) -> Result<&[DeviceCurrent]> {
        if self.device_currents.is_empty() {
            bail!("kit {} names no device currents, so leakage cannot be read from the devices", self.name);
        }
        let mut seen = Vec::new();
        for current in &self.device_currents {
            let name = current.value.as_str();
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("kit {}: device current '{name}' is not a plain operating-point name", self.name);
            }
            if current.into == current.out {
                bail!("kit {}: device current {name} flows into and out of the same terminal", self.name);
            }
            if seen.contains(&name.to_lowercase()) {
                bail!("kit {}: device current {name} is named twice", self.name);
            }
            seen.push(name.to_lowercase());
        }
        Ok(&self.device_currents)
    }

    /// Supply names, power first.
    pub fn rails(&self) -> Vec<String> {
        self.power.iter().chain(&self.ground).cloned().collect()
    }

    pub fn is_power(&self, port: &str) -> bool {
        self.power.iter().any(|name| name.eq_ignore_ascii_case(port))
    }

    pub fn is_ground(&self, port: &str) -> bool {
        self.ground.iter().any(|name| name.eq_ignore_ascii_case(port))
    }

    /// Channel type of a device model, or `None` for a model the kit does not list.
    pub fn polarity(&self, model: &str) -> Option<crate::switch::Polarity> {
        if self.n_models.iter().any(|name| name.eq_ignore_ascii_case(model)) {
            Some(crate::switch::Polarity::N)
        } else if self.p_models.iter().any(|name| name.eq_ignore_ascii_case(model)) {
            Some(crate::switch::Polarity::P)
        } else {
            None
        }
    }
}

/// Reads a cell list: one base name a line, `#` comments and blank lines ignored.
pub fn read_cell_list(path: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cell list {}", path.display()))?;
    let mut cells = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        if line.contains(char::is_whitespace) {
            bail!("{}:{}: one cell name a line, found '{line}'", path.display(), number + 1);
        }
        cells.push(line.to_string());
    }
    if cells.is_empty() {
        bail!("cell list {} names no cell", path.display());
    }
    Ok(cells)
}

/// Every kit described under kits/, by name.
pub fn all_kits() -> Result<Vec<Kit>> {
    let folder = project_root().join("kits");
    let mut paths: Vec<PathBuf> = std::fs::read_dir(&folder)
        .with_context(|| format!("kit folder {}", folder.display()))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "toml"))
        .collect();
    paths.sort();
    paths.iter().map(|path| Kit::load(path)).collect()
}

/// The one kit that names its cells as `cell` is named.
pub fn kit_of(cell: &str) -> Result<Kit> {
    let mut owners: Vec<Kit> = all_kits()?.into_iter().filter(|kit| kit.owns(cell)).collect();
    match owners.len() {
        1 => Ok(owners.remove(0)),
        0 => bail!("no kit under kits/ names a cell '{cell}'; give --kit"),
        _ => bail!("more than one kit names a cell '{cell}'; give --kit"),
    }
}

/// The project folder: IBRA_ROOT if set, else the folder the crate was built from.
pub fn project_root() -> PathBuf {
    match std::env::var_os("IBRA_ROOT") {
        Some(root) => PathBuf::from(root),
        None => PathBuf::from(env!("CARGO_MANIFEST_DIR")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn splits_full_names() {
        let kit = Kit::named("asap7").unwrap();
        assert_eq!(kit.split("AOI211xp5_ASAP7_75t_SL").unwrap(), ("AOI211xp5".into(), "SL".into()));
        assert_eq!(kit.split("BUFx8_ASAP7_75t_R").unwrap(), ("BUFx8".into(), "R".into()));
        assert!(kit.split("BUFx8_ASAP7_75t_Q").is_err());
        assert!(kit.split("_ASAP7_75t_R").is_err());
    }

    #[test]
    fn unknown_kit_and_corner_fail() {
        assert!(Kit::named("nokit").is_err());
        let kit = Kit::named("asap7").unwrap();
        assert!(kit.corner("XX", "R").is_err());
        assert!(kit.full_name("INVx1", "Q").is_err());
    }

    #[test]
    fn expands_variables() {
        std::env::set_var("IBRA_TEST_ROOT", "/kit");
        assert_eq!(expand("$IBRA_TEST_ROOT/a").unwrap(), "/kit/a");
        assert_eq!(expand("${IBRA_TEST_ROOT}b").unwrap(), "/kitb");
        assert!(expand("$IBRA_TEST_UNSET_VARIABLE/a").is_err());
        assert!(expand("a$").is_err());
    }

    #[test]
    fn kits_are_told_apart_by_cell_name() {
        assert_eq!(kit_of("AOI211xp5_ASAP7_75t_SL").unwrap().name, "asap7");
        assert_eq!(kit_of("sky130_fd_sc_hd__conb_1").unwrap().name, "sky130");
        assert!(kit_of("nokit_inv_1").is_err());
        assert!(kit_of("sky130_fd_sc_hd__").is_err(), "a bare prefix names no cell");
        let sky130 = Kit::named("sky130").unwrap();
        assert!(sky130.split("sky130_fd_sc_hd__conb_1").is_err(), "sky130 has no flavours");
        assert!(sky130.osdi().is_err());
        assert!(sky130.netlist_of("sky130_fd_sc_hd__conb_1").unwrap().is_file());
    }

    #[test]
    fn garbled_device_currents_fail() {
        let mut kit = Kit::named("asap7").unwrap();
        assert_eq!(kit.device_currents().unwrap().len(), 8);
        let good = kit.device_currents.clone();
        let current = |value: &str, into, out| DeviceCurrent { value: value.into(), into, out };
        for (list, says) in [
            (vec![], "names no device currents"),
            (vec![current("ids", Terminal::Drain, Terminal::Drain)], "same terminal"),
            (vec![current("ids", Terminal::Drain, Terminal::Source), current("IDS", Terminal::G, Terminal::S)], "named twice"),
            (vec![current("ids]", Terminal::Drain, Terminal::Source)], "not a plain"),
            (vec![current("", Terminal::Drain, Terminal::Source)], "not a plain"),
        ] {
            kit.device_currents = list;
            let error = kit.device_currents().unwrap_err().to_string();
            assert!(error.contains(says), "{error}");
        }
        kit.device_currents = good;
        assert!(kit.device_currents().is_ok());
        assert!(toml::from_str::<DeviceCurrent>("value = \"ids\"\ninto = \"gate\"\nout = \"s\"\n").is_err(), "an unknown terminal");
    }

    #[test]
    fn resolves_kit_files() {
        let kit = Kit::named("asap7").unwrap();
        let target = kit.target("INVx1_ASAP7_75t_L").unwrap();
        assert!(target.netlist.is_file());
        let corner = kit.corner("tt", "L").unwrap();
        assert_eq!(corner.liberty.len(), 4);
        assert!(kit.osdi().unwrap().is_file());
    }
}
