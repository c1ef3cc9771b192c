// Channel-connected components

use super::SwitchCircuit;
use crate::nets::{join, root};

/// A group of nets joined through transistor channels, cut at the rails and the inputs.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Ccc {
    /// Nets whose level this component decides, in net order.
    pub nets: Vec<usize>,
    /// Switches with a channel terminal on one of `nets`.
    pub switches: Vec<usize>,
    /// Rails and inputs reached by a channel terminal of `switches`.
    pub drivers: Vec<usize>,
    /// Nets on the gates of `switches`, each once.
    pub gates: Vec<usize>,
}

/// Nets that no component decides: the rails and the inputs.
pub fn boundary(circuit: &SwitchCircuit) -> Vec<bool> {
    let mut fixed = vec![false; circuit.nets.len()];
    fixed[circuit.power] = true;
    fixed[circuit.ground] = true;
    for (_, net) in &circuit.inputs {
        fixed[*net] = true;
    }
    fixed
}

/// Splits the circuit into components. Every net off the boundary lands in exactly one,
/// a net on no channel in a component of its own.
pub fn components(circuit: &SwitchCircuit) -> Vec<Ccc> {
    let fixed = boundary(circuit);
    let mut parent: Vec<usize> = (0..circuit.nets.len()).collect();

    // join nets through channels
    for switch in &circuit.switches {
        if !fixed[switch.source] && !fixed[switch.drain] {
            join(&mut parent, switch.source, switch.drain);
        }
    }

    // number the groups in net order
    let mut group_of = vec![usize::MAX; circuit.nets.len()];
    let mut groups: Vec<Ccc> = Vec::new();
    for net in 0..circuit.nets.len() {
        if fixed[net] {
            continue;
        }
        let top = root(&mut parent, net);
        if group_of[top] == usize::MAX {
            group_of[top] = groups.len();
            groups.push(Ccc::default());
        }
        group_of[net] = group_of[top];
        groups[group_of[net]].nets.push(net);
    }

    // hand each switch to the group of its free terminal
    for (index, switch) in circuit.switches.iter().enumerate() {
        let free = [switch.source, switch.drain]
            .into_iter()
            .find(|net| !fixed[*net]);
        let Some(net) = free else { continue };
        let group = &mut groups[group_of[net]];
        group.switches.push(index);
        for terminal in [switch.source, switch.drain] {
            if fixed[terminal] && !group.drivers.contains(&terminal) {
                group.drivers.push(terminal);
            }
        }
        if !group.gates.contains(&switch.gate) {
            group.gates.push(switch.gate);
        }
    }
    groups
}

/// Component index of every net, `None` on the boundary.
pub fn owner(circuit: &SwitchCircuit, groups: &[Ccc]) -> Vec<Option<usize>> {
    let mut owner = vec![None; circuit.nets.len()];
    for (index, group) in groups.iter().enumerate() {
        for net in &group.nets {
            owner[*net] = Some(index);
        }
    }
    owner
}

/// A set of components to evaluate together, listed so that every stage comes after the
/// stages driving its gates.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub components: Vec<usize>,
    /// True when the stage gates itself (a keeper, a tie cell or a latch).
    pub feedback: bool,
}

/// Orders the components by their gate inputs, merging each loop into one stage.
pub fn stages(circuit: &SwitchCircuit, groups: &[Ccc]) -> Vec<Stage> {
    let owner = owner(circuit, groups);

    // list the components each component drives
    let mut fanout: Vec<Vec<usize>> = vec![Vec::new(); groups.len()];
    let mut self_loop = vec![false; groups.len()];
    for (index, group) in groups.iter().enumerate() {
        for gate in &group.gates {
            if let Some(source) = owner[*gate] {
                if source == index {
                    self_loop[index] = true;
                } else if !fanout[source].contains(&index) {
                    fanout[source].push(index);
                }
            }
        }
    }

    // find the loops, then reverse Tarjan's sinks-first order
    let mut search = Tarjan {
        fanout: &fanout,
        next: 0,
        number: vec![usize::MAX; groups.len()],
        low: vec![0; groups.len()],
        stack: Vec::new(),
        on_stack: vec![false; groups.len()],
        found: Vec::new(),
    };
    for start in 0..groups.len() {
        if search.number[start] == usize::MAX {
            search.visit(start);
        }
    }
    let mut stages: Vec<Stage> = search
        .found
        .into_iter()
        .map(|mut members| {
            members.sort_unstable();
            let feedback = members.len() > 1 || self_loop[members[0]];
            Stage {
                components: members,
                feedback,
            }
        })
        .collect();
    stages.reverse();
    stages
}

struct Tarjan<'a> {
    fanout: &'a [Vec<usize>],
    next: usize,
    number: Vec<usize>,
    low: Vec<usize>,
    stack: Vec<usize>,
    on_stack: Vec<bool>,
    found: Vec<Vec<usize>>,
}

impl Tarjan<'_> {
    fn visit(&mut self, node: usize) {
        self.number[node] = self.next;
        self.low[node] = self.next;
        self.next += 1;
        self.stack.push(node);
        self.on_stack[node] = true;

        for &target in &self.fanout[node] {
            if self.number[target] == usize::MAX {
                self.visit(target);
                self.low[node] = self.low[node].min(self.low[target]);
            } else if self.on_stack[target] {
                self.low[node] = self.low[node].min(self.number[target]);
            }
        }

        if self.low[node] == self.number[node] {
            let mut members = Vec::new();
            while let Some(top) = self.stack.pop() {
                self.on_stack[top] = false;
                members.push(top);
                if top == node {
                    break;
                }
            }
            self.found.push(members);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::super::cells::*;
    use super::*;

    fn names(circuit: &SwitchCircuit, nets: &[usize]) -> Vec<String> {
        nets.iter().map(|net| circuit.nets[*net].clone()).collect()
    }

    #[test]
    fn aoi211_is_one_component() {
        let circuit = aoi211();
        let groups = components(&circuit);
        assert_eq!(groups.len(), 1);
        assert_eq!(
            names(&circuit, &groups[0].nets),
            ["Y", "net32", "net17", "net34"]
        );
        assert_eq!(groups[0].switches.len(), 8);
        assert_eq!(names(&circuit, &groups[0].drivers), ["VSS", "VDD"]);
        assert_eq!(names(&circuit, &groups[0].gates), ["C", "B", "A2", "A1"]);
        let order = stages(&circuit, &groups);
        assert_eq!(
            order,
            vec![Stage {
                components: vec![0],
                feedback: false
            }]
        );
    }

    #[test]
    fn xnor2_evaluates_nand_first() {
        let circuit = xnor2();
        let groups = components(&circuit);
        assert_eq!(groups.len(), 2);
        let order = stages(&circuit, &groups);
        let first: Vec<String> = names(&circuit, &groups[order[0].components[0]].nets);
        let second: Vec<String> = names(&circuit, &groups[order[1].components[0]].nets);
        assert_eq!(first, ["net29", "net43"]);
        assert_eq!(second, ["Y", "net015", "net041"]);
        assert!(order.iter().all(|stage| !stage.feedback));
    }

    #[test]
    fn buffer_stages_follow_the_signal() {
        let circuit = buf();
        let groups = components(&circuit);
        let order = stages(&circuit, &groups);
        let nets: Vec<Vec<String>> = order
            .iter()
            .map(|stage| names(&circuit, &groups[stage.components[0]].nets))
            .collect();
        assert_eq!(nets, [["AN"], ["Y"]]);
    }

    #[test]
    fn tie_cell_is_one_loop() {
        let circuit = tiehi();
        let groups = components(&circuit);
        let order = stages(&circuit, &groups);
        assert_eq!(order.len(), 1);
        assert!(order[0].feedback);
        assert_eq!(order[0].components.len(), 2);
    }

    #[test]
    fn diode_connection_is_a_loop() {
        let circuit = cell(
            "DIODEx1",
            &["A", "VDD", "VSS", "Y"],
            &[("M0", N, "Y", "VSS", "Y"), ("M1", P, "A", "VDD", "Y")],
        );
        let groups = components(&circuit);
        let order = stages(&circuit, &groups);
        assert_eq!(
            order,
            vec![Stage {
                components: vec![0],
                feedback: true
            }]
        );
    }

    #[test]
    fn unused_net_gets_its_own_component() {
        let mut circuit = buf();
        circuit.nets.push("spare".into());
        let groups = components(&circuit);
        assert_eq!(groups.len(), 3);
        assert_eq!(names(&circuit, &groups[2].nets), ["spare"]);
        assert!(groups[2].switches.is_empty());
    }
}
