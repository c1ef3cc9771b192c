// Cell discovery from the netlist

use crate::arcs::{self, Arc, DefaultArc, NonArc};
use crate::kit::{CellTarget, Kit};
use crate::spice::flatten::{self, FlatCell};
use crate::spice::netlist::Netlist;
use crate::spice::parse;
use crate::switch::function::{self, TruthTable};
use crate::switch::{self, SwitchCircuit};
use crate::input_error;
use anyhow::{anyhow, Context, Result};

/// What the netlist alone says about a combinational cell: the cell as read, with its function
/// and arcs. It reads as the `Cell` it holds.
pub struct Discovery {
    pub cell: Cell,
    pub table: TruthTable,
    pub arcs: Vec<Arc>,
    pub non_arcs: Vec<NonArc>,
    pub defaults: Vec<DefaultArc>,
}

/// A cell read from its netlist into the switch level.
pub struct Cell {
    pub target: CellTarget,
    pub netlist: Netlist,
    pub flat: FlatCell,
    pub merged: FlatCell,
    /// Merged net of each flat net.
    pub merge_map: Vec<usize>,
    pub circuit: SwitchCircuit,
}

impl std::ops::Deref for Discovery {
    type Target = Cell;

    fn deref(&self) -> &Cell {
        &self.cell
    }
}

/// Reads the cell from its kit netlist, or from `netlist` when given, and works out its function and arcs.
pub fn discover(kit: &Kit, cell: &str, netlist: Option<&std::path::Path>) -> Result<Discovery> {
    let cell = read(kit, cell, netlist)?;

    // evaluate and find arcs
    let table = function::truth_table(&cell.circuit)?;
    let (arcs, non_arcs, defaults) = arcs::find_arcs(&table)?;
    Ok(Discovery { cell, table, arcs, non_arcs, defaults })
}

/// Reads the cell from its kit netlist, or from `netlist` when given, into the switch level.
pub fn read(kit: &Kit, cell: &str, netlist: Option<&std::path::Path>) -> Result<Cell> {
    let mut target = kit.target(cell)?;
    if let Some(path) = netlist {
        target.netlist = path.to_path_buf();
    }

    // read and flatten
    let parsed = parse::parse_file(&target.netlist).map_err(|error| input_error(error.to_string()))?;
    if parsed.subckt(cell).is_none() {
        return Err(input_error(format!("cell {cell} is not in {}", target.netlist.display())));
    }
    let parsed = keep_cell(parsed, cell)?;

    // hand the whole file's parse back to the system; a worker then holds one cell for its session
    #[cfg(target_os = "linux")]
    unsafe {
        libc::malloc_trim(0);
    }
    let flat = flatten::flatten(&parsed, cell).with_context(|| format!("flattening {cell}"))?;
    let (merged, merge_map) = flat.merge_resistors();

    // build the switch view
    let ports: Vec<(String, usize)> = flat.ports.iter().cloned().zip(merged_ports(&flat, &merge_map)).collect();
    let mut fets = Vec::new();
    for fet in &merged.fets {
        let polarity = kit
            .polarity(&fet.model)
            .ok_or_else(|| anyhow!("{cell}: device {} has model {} that kit {} does not list", fet.name, fet.model, kit.name))?;
        fets.push((fet.name.clone(), polarity, fet.gate, fet.source, fet.drain));
    }
    let power: Vec<&str> = kit.power.iter().map(String::as_str).collect();
    let ground: Vec<&str> = kit.ground.iter().map(String::as_str).collect();
    let circuit = switch::build(cell, merged.nets.clone(), &ports, &fets, &power, &ground)?;
    Ok(Cell { target, netlist: parsed, flat, merged, merge_map, circuit })
}

/// Drops every subcircuit the cell does not use, so a worker holds one cell, not the whole kit file.
fn keep_cell(netlist: Netlist, cell: &str) -> Result<Netlist> {
    let subckts = flatten::used_subckts(&netlist, cell)?.into_iter().cloned().collect();
    Ok(Netlist { subckts, models: netlist.models, top: Vec::new(), controls: Vec::new() })
}

fn merged_ports(flat: &FlatCell, merge_map: &[usize]) -> Vec<usize> {
    flat.port_nets.iter().map(|&net| merge_map[net]).collect()
}
