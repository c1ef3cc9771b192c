// Sequential cells

pub mod arcs;
pub mod char;
pub mod compare;
pub mod confirm;
pub mod constraint;
pub mod infer;
pub mod machine;
pub mod model;
pub mod search;

use anyhow::Result;
use serde_json::{json, Value};

use crate::switch::SwitchCircuit;
pub use infer::Inferred;
pub use machine::NetlistMachine;

/// What the transistors of a storing cell say: its machine and the model inferred from it.
pub struct SequentialDiscovery {
    pub machine: NetlistMachine,
    pub inferred: Inferred,
}

/// True when some loop of the cell holds either level under one input vector.
pub fn stores_state(circuit: &SwitchCircuit) -> Result<bool> {
    Ok(!machine::storage_nets(circuit)?.is_empty())
}

/// Builds the cell's machine and infers its model.
pub fn discover(circuit: &SwitchCircuit) -> Result<SequentialDiscovery> {
    let machine = machine::from_circuit(circuit)?;
    let inferred = infer::infer(circuit, &machine)?;
    Ok(SequentialDiscovery { machine, inferred })
}

impl SequentialDiscovery {
    fn storage_names(&self, circuit: &SwitchCircuit) -> Vec<String> {
        self.machine.storage.iter().map(|net| circuit.nets[*net].clone()).collect()
    }

    /// The model as `discover` prints it: the storage group, the outputs, and the nets behind them.
    pub fn text(&self, circuit: &SwitchCircuit) -> String {
        let model = &self.inferred.model;
        let mut text = format!("cell {}\ninputs {}\n", circuit.cell, model.inputs.join(" "));
        if let Some(form) = &model.clock_gating {
            text.push_str(&format!("clock_gating_integrated_cell : {form};\n"));
        }
        text.push_str(&model.storage_text(""));
        for output in &model.outputs {
            let attribute = if output.state_function { "state_function" } else { "function" };
            text.push_str(&format!("pin {}\n  {attribute} : \"{}\"\n", output.name, output.function));
        }
        text.push_str(&format!("clock {}\n", self.inferred.clock));
        text.push_str(&format!("storage nets {}\n", self.storage_names(circuit).join(" ")));
        for (net, positive) in &self.inferred.held {
            let variable = if *positive { infer::STATE } else { infer::STATE_NEGATED };
            text.push_str(&format!("  {net} holds {variable}\n"));
        }
        for net in &self.inferred.hidden {
            text.push_str(&format!("  {net} stores too, and holds neither {} nor {} in every state\n", infer::STATE, infer::STATE_NEGATED));
        }
        text.push_str(&format!("states {} settled, {} told apart\n", self.machine.machine.states.len(), self.told_apart()));
        text
    }

    fn told_apart(&self) -> usize {
        self.machine.machine.classes().iter().max().map_or(0, |top| top + 1)
    }

    /// The content of `text`, for other tools.
    pub fn json(&self, circuit: &SwitchCircuit) -> Value {
        let model = &self.inferred.model;
        let outputs: Vec<Value> = model
            .outputs
            .iter()
            .map(|output| {
                let attribute = if output.state_function { "state_function" } else { "function" };
                json!({ "pin": output.name, attribute: output.function.to_string() })
            })
            .collect();
        let held: Vec<Value> = self
            .inferred
            .held
            .iter()
            .map(|(net, positive)| json!({ "net": net, "holds": if *positive { infer::STATE } else { infer::STATE_NEGATED } }))
            .collect();
        json!({
            "cell": circuit.cell,
            "inputs": model.inputs,
            "sequential": {
                "group": model.storage.group_name(),
                "liberty": model.storage_text(""),
                "clock_gating_integrated_cell": model.clock_gating,
                "clock": self.inferred.clock,
                "outputs": outputs,
                "storage_nets": self.storage_names(circuit),
                "held": held,
                "hidden": self.inferred.hidden,
                "states": self.machine.machine.states.len(),
                "told_apart": self.told_apart(),
            }
        })
    }
}
