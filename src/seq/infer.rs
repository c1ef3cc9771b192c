// Liberty models inferred from state machines

use anyhow::{anyhow, Result};

use super::compare::compare;
use super::machine::NetlistMachine;
use super::model;
use crate::expr::Expr;
use crate::liberty::sequential::{Asynchronous, BothAsserted, InputEntry, NextEntry, SequentialCell, SequentialOutput, StateEntry, Storage, TableRow};
use crate::switch::function::sum_of_products;
use crate::switch::{Level, SwitchCircuit};

/// Name of the stored value in the models written here, and of its complement.
pub const STATE: &str = "IQ";
pub const STATE_NEGATED: &str = "IQN";

/// A cell's Liberty model with the parts of the machine it came from.
#[derive(Debug, Clone, PartialEq)]
pub struct Inferred {
    pub model: SequentialCell,
    /// The clock pin with its active edge or level, as `CLK rising` or `CLK low`.
    pub clock: String,
    /// Storage nets that carry the stored value in every state (true) or its complement (false).
    pub held: Vec<(String, bool)>,
    /// Storage nets that carry it only in some states, which merging hides.
    pub hidden: Vec<String>,
}

/// The reduced machine: states that no sequence tells apart are one class.
struct Reduced {
    vector: Vec<u64>,
    outputs: Vec<Vec<Level>>,
    next: Vec<Vec<usize>>,
    /// Classes under each vector, in class order.
    present: Vec<Vec<usize>>,
}

/// Infers the `ff`, `latch` or clock gate `statetable` model of a cell from its machine, then
/// proves it by comparing the model's own machine with the cell's. A cell that none of these
/// describes is refused, naming its storage nets and what breaks the form.
pub fn infer(circuit: &SwitchCircuit, netlist: &NetlistMachine) -> Result<Inferred> {
    let machine = &netlist.machine;
    let storage_names: Vec<&str> = netlist.storage.iter().map(|net| circuit.nets[*net].as_str()).collect();
    let refuse = |detail: String| anyhow!("cell {} is refused: {detail} (storage nets {})", circuit.cell, storage_names.join(", "));
    let count = machine.inputs.len();

    // merge the states that no sequence tells apart
    let class = machine.classes();
    let classes = class.iter().max().map_or(0, |top| top + 1);
    let mut first = vec![usize::MAX; classes];
    for (state, own) in class.iter().enumerate() {
        if first[*own] == usize::MAX {
            first[*own] = state;
        }
    }
    let reduced = Reduced {
        vector: first.iter().map(|state| machine.states[*state].vector).collect(),
        outputs: first.iter().map(|state| machine.states[*state].outputs.clone()).collect(),
        next: first.iter().map(|state| machine.states[*state].next.iter().map(|target| class[*target]).collect()).collect(),
        present: (0..1u64 << count).map(|vector| (0..classes).filter(|own| machine.states[first[*own]].vector == vector).collect()).collect(),
    };

    // allow clean outputs and one stored bit that the outputs show
    for (own, outputs) in reduced.outputs.iter().enumerate() {
        if let Some(position) = outputs.iter().position(|level| !level.is_clean()) {
            return Err(refuse(format!(
                "output {} is {} under {} with {}",
                machine.outputs[position],
                outputs[position].symbol(),
                machine.vector_text(reduced.vector[own]),
                machine.states[first[own]].label
            )));
        }
    }
    for (vector, found) in reduced.present.iter().enumerate() {
        if found.len() > 2 {
            return Err(refuse(format!(
                "it holds {} states that the outputs tell apart under {}, more than one stored bit",
                found.len(),
                machine.vector_text(vector as u64)
            )));
        }
    }
    if reduced.present.iter().all(|found| found.len() < 2) {
        return Err(refuse("no sequence of inputs shows the stored value at the outputs".to_string()));
    }

    // name the stored value in each class, then prefer the naming whose data enters true
    let labels = label(&reduced, machine.outputs.len()).map_err(refuse)?;
    let flipped: Vec<bool> = labels.iter().map(|value| !value).collect();
    let straight = build(circuit, &reduced, &labels).map_err(refuse)?;
    let (labels, (model, clock)) = match build(circuit, &reduced, &flipped) {
        Ok(other) if negations(&other.0) < negations(&straight.0) => (flipped, other),
        _ => (labels, straight),
    };

    // prove the model against the transistors
    let own = model::machine(&model, &machine.inputs, &machine.outputs)?;
    if let Some(mismatch) = compare(machine, &own, ["transistors", "inferred model"])? {
        return Err(refuse(format!("the inferred `{}` model does not hold: {mismatch}", model.storage.group_name())));
    }

    // find the nets that carry the stored value
    let mut held = Vec::new();
    let mut hidden = Vec::new();
    for net in &netlist.storage {
        let levels: Vec<(Level, bool)> = netlist.levels.iter().zip(&class).map(|(levels, own)| (levels[*net], labels[*own])).collect();
        let name = circuit.nets[*net].clone();
        if levels.iter().all(|(level, value)| *level == Level::from_bool(*value)) {
            held.push((name, true));
        } else if levels.iter().all(|(level, value)| *level == Level::from_bool(!*value)) {
            held.push((name, false));
        } else {
            hidden.push(name);
        }
    }
    Ok(Inferred { model, clock, held, hidden })
}

/// Negated literals in the data that a model loads, to choose between the two namings.
fn negations(model: &SequentialCell) -> usize {
    fn count(expression: &Expr) -> usize {
        match expression {
            Expr::Not(inner) => 1 + count(inner),
            Expr::And(terms) | Expr::Or(terms) | Expr::Xor(terms) => terms.iter().map(count).sum(),
            _ => 0,
        }
    }
    match &model.storage {
        Storage::Ff { next_state, .. } => count(next_state),
        Storage::Latch { data_in, .. } => count(data_in),
        Storage::Statetable { rows, .. } => rows.iter().flat_map(|row| &row.next).filter(|entry| **entry == NextEntry::Low).count(),
    }
}

struct Parts {
    parent: Vec<usize>,
}

impl Parts {
    fn root(&mut self, item: usize) -> usize {
        let mut top = item;
        while self.parent[top] != top {
            top = self.parent[top];
        }
        self.parent[item] = top;
        top
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.root(a), self.root(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

/// The stored value of every class. A toggle that maps the two classes of one vector onto the
/// two of another, or the one class of a vector into a vector of two, keeps the value, so those
/// classes share it. The two classes of one vector hold opposite values. Each group of classes
/// tied that way takes the naming under which the first output that tells its classes apart
/// is high for a stored 1. A group whose classes no output tells apart takes the naming that
/// agrees with the outputs of the others.
fn label(reduced: &Reduced, outputs: usize) -> Result<Vec<bool>, String> {
    let classes = reduced.vector.len();
    let inputs = reduced.next.first().map_or(0, Vec::len);
    let mut parts = Parts { parent: (0..classes).collect() };
    for (vector, found) in reduced.present.iter().enumerate() {
        for k in 0..inputs {
            let toggled = &reduced.present[vector ^ 1 << k];
            let images: Vec<usize> = found.iter().map(|own| reduced.next[*own][k]).collect();
            match (found.len(), toggled.len()) {
                (2, 2) if images[0] != images[1] => {
                    parts.join(found[0], images[0]);
                    parts.join(found[1], images[1]);
                }
                (1, 2) => parts.join(found[0], images[0]),
                _ => {}
            }
        }
    }

    // pair the groups that meet under one vector as opposite values
    let mut opposite: Vec<Vec<usize>> = vec![Vec::new(); classes];
    for (vector, found) in reduced.present.iter().enumerate() {
        if let [a, b] = found.as_slice() {
            let (a, b) = (parts.root(*a), parts.root(*b));
            if a == b {
                return Err(format!("the two stored values under vector {vector} are joined by toggles that keep the value"));
            }
            opposite[a].push(b);
            opposite[b].push(a);
        }
    }
    let mut colour: Vec<Option<bool>> = vec![None; classes];
    let mut piece = vec![usize::MAX; classes];
    let mut pieces = 0;
    for start in 0..classes {
        let start = parts.root(start);
        if colour[start].is_some() {
            continue;
        }
        colour[start] = Some(false);
        piece[start] = pieces;
        let mut stack = vec![start];
        while let Some(group) = stack.pop() {
            for other in opposite[group].clone() {
                let wanted = !colour[group].expect("coloured");
                match colour[other] {
                    None => {
                        colour[other] = Some(wanted);
                        piece[other] = pieces;
                        stack.push(other);
                    }
                    Some(found) if found != wanted => return Err("the stored values can't be named as one bit and its complement".to_string()),
                    _ => {}
                }
            }
        }
        pieces += 1;
    }
    let mut value: Vec<bool> = (0..classes).map(|own| colour[parts.root(own)].expect("coloured")).collect();
    let piece_of: Vec<usize> = (0..classes).map(|own| piece[parts.root(own)]).collect();

    // name each piece by the first output that tells its classes apart
    let mut named = vec![false; pieces];
    for found in &reduced.present {
        let [a, b] = found.as_slice() else { continue };
        let this = piece_of[*a];
        if named[this] {
            continue;
        }
        let Some(output) = (0..outputs).find(|output| reduced.outputs[*a][*output] != reduced.outputs[*b][*output]) else { continue };
        let high = if reduced.outputs[*a][output] == Level::One { *a } else { *b };
        if !value[high] {
            for own in 0..classes {
                if piece_of[own] == this {
                    value[own] = !value[own];
                }
            }
        }
        named[this] = true;
    }

    // name the rest by agreement with the outputs of the named classes
    for this in 0..pieces {
        if named[this] {
            continue;
        }
        let members: Vec<usize> = (0..classes).filter(|own| piece_of[*own] == this).collect();
        let fits = |flip: bool| -> bool {
            members.iter().all(|own| {
                let stored = value[*own] ^ flip;
                (0..outputs).all(|output| {
                    let others: Vec<Level> = (0..classes)
                        .filter(|other| named[piece_of[*other]] && value[*other] == stored)
                        .filter(|other| reduced.vector[*other] == reduced.vector[*own])
                        .map(|other| reduced.outputs[other][output])
                        .collect();
                    others.iter().all(|level| *level == reduced.outputs[*own][output])
                        && predicted(reduced, &value, &named, &piece_of, output, reduced.vector[*own], stored).is_none_or(|level| level == reduced.outputs[*own][output])
                })
            })
        };
        if !fits(false) && fits(true) {
            for own in &members {
                value[*own] = !value[*own];
            }
        }
        named[this] = true;
    }
    Ok(value)
}

/// The level an output would show under `vector` with `stored`, from the function of the named
/// classes; `None` when they leave it open.
fn predicted(reduced: &Reduced, value: &[bool], named: &[bool], piece_of: &[usize], output: usize, vector: u64, stored: bool) -> Option<Level> {
    let inputs = reduced.next.first().map_or(0, Vec::len);
    let names: Vec<String> = (0..=inputs).map(|k| format!("v{k}")).collect();
    let mut ones = Vec::new();
    let mut known = Vec::new();
    for own in 0..value.len() {
        if !named[piece_of[own]] {
            continue;
        }
        let minterm = reduced.vector[own] | (value[own] as u64) << inputs;
        known.push(minterm);
        if reduced.outputs[own][output] == Level::One {
            ones.push(minterm);
        }
    }
    if known.is_empty() {
        return None;
    }
    let dont_care: Vec<u64> = (0..1u64 << (inputs + 1)).filter(|minterm| !known.contains(minterm)).collect();
    let function = sum_of_products(&names, &ones, &dont_care);
    let assignment: Vec<(String, bool)> = names.iter().enumerate().map(|(k, name)| (name.clone(), if k == inputs { stored } else { vector >> k & 1 == 1 })).collect();
    function.eval(&assignment).ok().map(Level::from_bool)
}

/// Builds the model from the named classes, or says which form each toggle breaks.
fn build(circuit: &SwitchCircuit, reduced: &Reduced, labels: &[bool]) -> Result<(SequentialCell, String), String> {
    let inputs: Vec<String> = circuit.inputs.iter().map(|(name, _)| name.clone()).collect();
    let outputs: Vec<String> = circuit.outputs.iter().map(|(name, _)| name.clone()).collect();
    let count = inputs.len();
    let vectors = 1u64 << count;
    let vector_text = |vector: u64| inputs.iter().enumerate().map(|(k, name)| format!("{name}={}", vector >> k & 1)).collect::<Vec<_>>().join(" ");
    let at = |vector: u64, stored: bool| reduced.present[vector as usize].iter().copied().find(|own| labels[*own] == stored);
    let values = |vector: u64| -> Vec<bool> { reduced.present[vector as usize].iter().map(|own| labels[*own]).collect() };
    let single = |vector: u64| reduced.present[vector as usize].len() == 1;
    let with_state: Vec<String> = inputs.iter().cloned().chain([STATE.to_string()]).collect();

    // write each output as a function of the inputs and the stored value
    let mut functions = Vec::new();
    for output in 0..outputs.len() {
        let mut ones = Vec::new();
        let mut dont_care = Vec::new();
        for vector in 0..vectors {
            for stored in [false, true] {
                let minterm = vector | (stored as u64) << count;
                match at(vector, stored) {
                    Some(own) if reduced.outputs[own][output] == Level::One => ones.push(minterm),
                    Some(_) => {}
                    None => dont_care.push(minterm),
                }
            }
        }
        functions.push(state_names(sum_of_products(&with_state, &ones, &dont_care)));
    }

    // find the inputs that force the stored value whatever the others do
    let holds = |(pin, high): (usize, bool), vector: u64| (vector >> pin & 1 == 1) == high;
    let candidates: Vec<(usize, bool)> = (0..count)
        .flat_map(|pin| [(pin, false), (pin, true)])
        .filter(|literal| (0..vectors).filter(|vector| holds(*literal, *vector)).all(single))
        .collect();
    let mut forcing: Vec<((usize, bool), bool)> = Vec::new();
    loop {
        let mut added = false;
        for literal in &candidates {
            if forcing.iter().any(|(known, _)| known == literal) {
                continue;
            }
            let stored: Vec<bool> = (0..vectors)
                .filter(|vector| holds(*literal, *vector))
                .filter(|vector| !forcing.iter().any(|(other, _)| other.0 != literal.0 && holds(*other, *vector)))
                .map(|vector| values(vector)[0])
                .collect();
            if let Some(first) = stored.first() {
                if stored.iter().all(|value| value == first) {
                    forcing.push((*literal, *first));
                    added = true;
                }
            }
        }
        if !added {
            break;
        }
    }
    let asserted = |vector: u64| forcing.iter().any(|(literal, _)| holds(*literal, vector));
    let normal: Vec<u64> = (0..vectors).filter(|vector| !asserted(*vector)).collect();
    let is_normal = |vector: u64| !asserted(vector);
    let literal = |(pin, high): (usize, bool)| Expr::literal(&inputs[pin], high);
    let sum = |value: bool| -> Option<Expr> {
        let terms: Vec<Expr> = forcing.iter().filter(|(_, forced)| *forced == value).map(|(found, _)| literal(*found)).collect();
        match terms.len() {
            0 => None,
            1 => terms.into_iter().next(),
            _ => Some(Expr::Or(terms)),
        }
    };
    let mut asynchronous = Asynchronous { clear: sum(false), preset: sum(true), both: None };
    if asynchronous.clear.is_some() && asynchronous.preset.is_some() {
        let together: Vec<bool> = (0..vectors)
            .filter(|vector| forcing.iter().any(|(found, forced)| !forced && holds(*found, *vector)))
            .filter(|vector| forcing.iter().any(|(found, forced)| *forced && holds(*found, *vector)))
            .map(|vector| values(vector)[0])
            .collect();
        let value = together.first().copied().unwrap_or(false);
        if together.iter().any(|other| *other != value) {
            return Err("with clear and preset asserted together the stored value depends on the other inputs".to_string());
        }
        let (first, second) = if value { (BothAsserted::High, BothAsserted::Low) } else { (BothAsserted::Low, BothAsserted::High) };
        asynchronous.both = Some((first, second));
    }

    // list the toggles that move the stored value while nothing forces it
    let mut moves: Vec<(u64, usize)> = Vec::new();
    for vector in normal.iter().copied() {
        for own in &reduced.present[vector as usize] {
            for k in 0..count {
                let toggled = vector ^ 1 << k;
                if is_normal(toggled) && labels[reduced.next[*own][k]] != labels[*own] {
                    moves.push((vector, k));
                }
            }
        }
    }
    let toward = |vector: u64, k: usize| vector >> k & 1 == 0;

    // a flip-flop: only one edge of one pin moves the value
    for pin in 0..count {
        for high in [true, false] {
            if moves.is_empty() || !moves.iter().all(|(vector, k)| *k == pin && toward(*vector, *k) == high) {
                continue;
            }
            let mut ones = Vec::new();
            let mut known = Vec::new();
            for vector in normal.iter().copied().filter(|vector| (vector >> pin & 1 == 1) != high) {
                let toggled = vector ^ 1 << pin;
                if !is_normal(toggled) {
                    continue;
                }
                for own in &reduced.present[vector as usize] {
                    let minterm = vector | (labels[*own] as u64) << count;
                    known.push(minterm);
                    if labels[reduced.next[*own][pin]] {
                        ones.push(minterm);
                    }
                }
            }
            let dont_care: Vec<u64> = (0..vectors << 1).filter(|minterm| !known.contains(minterm)).collect();
            let next_state = state_names(sum_of_products(&with_state, &ones, &dont_care));
            let storage = Storage::Ff {
                state: [STATE.to_string(), STATE_NEGATED.to_string()],
                clocked_on: literal((pin, high)),
                next_state,
                asynchronous,
            };
            let clock = format!("{} {}", inputs[pin], if high { "rising" } else { "falling" });
            return Ok((cell(&inputs, &outputs, functions, storage, None), clock));
        }
    }

    // a latch: one level of one pin passes the data, and the other holds it
    for pin in 0..count {
        for high in [true, false] {
            let open = |vector: &u64| (vector >> pin & 1 == 1) == high;
            let transparent: Vec<u64> = normal.iter().copied().filter(open).collect();
            let holding: Vec<u64> = normal.iter().copied().filter(|vector| !open(vector)).collect();
            if transparent.is_empty() || !transparent.iter().all(|vector| single(*vector)) || !holding.iter().any(|vector| !single(*vector)) {
                continue;
            }
            if moves.iter().any(|(vector, k)| !open(vector) && (*k != pin || !open(&(vector ^ 1 << pin))) || open(vector) && *k == pin) {
                continue;
            }
            let ones: Vec<u64> = transparent.iter().copied().filter(|vector| values(*vector)[0]).collect();
            let dont_care: Vec<u64> = (0..vectors).filter(|vector| !transparent.contains(vector)).collect();
            let data_in = sum_of_products(&inputs, &ones, &dont_care);
            let clock = format!("{} {}", inputs[pin], if high { "high" } else { "low" });

            // a latch open while the clock is low whose output is the clock gated by it
            let gated = Expr::And(vec![Expr::Var(inputs[pin].clone()), Expr::Var(STATE.to_string())]);
            if !high && outputs.len() == 1 && functions[0] == gated && asynchronous.clear.is_none() && asynchronous.preset.is_none() {
                let storage = clock_gate_table(&inputs, pin, &data_in)?;
                let form = if data_in.variables().len() > 1 { "latch_posedge_precontrol" } else { "latch_posedge" };
                let model = SequentialCell {
                    inputs: sorted(&inputs),
                    outputs: vec![SequentialOutput { name: outputs[0].clone(), function: gated, state_function: true }],
                    storage,
                    clock_gating: Some(form.to_string()),
                };
                return Ok((model, clock));
            }
            let storage = Storage::Latch {
                state: [STATE.to_string(), STATE_NEGATED.to_string()],
                enable: literal((pin, high)),
                data_in,
                asynchronous,
            };
            return Ok((cell(&inputs, &outputs, functions, storage, None), clock));
        }
    }

    // name what breaks both forms
    if moves.is_empty() {
        let named: Vec<String> = forcing.iter().map(|(found, value)| format!("{} sets {}", literal(*found), *value as u8)).collect();
        return Err(format!("no clock moves the stored value, only asynchronous inputs do ({})", named.join(", ")));
    }
    let mut seen: Vec<(usize, bool)> = Vec::new();
    let mut found = Vec::new();
    for (vector, k) in &moves {
        let edge = (*k, toward(*vector, *k));
        if seen.contains(&edge) {
            continue;
        }
        seen.push(edge);
        found.push(format!("{} {} from {}", inputs[*k], if edge.1 { "rising" } else { "falling" }, vector_text(*vector)));
    }
    Err(format!("neither one edge nor one level of one pin moves the stored value: it moves on {}", found.join(", ")))
}

fn sorted(names: &[String]) -> Vec<String> {
    let mut names = names.to_vec();
    names.sort();
    names
}

fn cell(inputs: &[String], outputs: &[String], functions: Vec<Expr>, storage: Storage, clock_gating: Option<String>) -> SequentialCell {
    SequentialCell {
        inputs: sorted(inputs),
        outputs: outputs.iter().zip(functions).map(|(name, function)| SequentialOutput { name: name.clone(), function, state_function: false }).collect(),
        storage,
        clock_gating,
    }
}

/// `!IQ` written as `IQN`, as Liberty models name the complement.
fn state_names(expression: Expr) -> Expr {
    match expression {
        Expr::Not(inner) if *inner == Expr::Var(STATE.to_string()) => Expr::Var(STATE_NEGATED.to_string()),
        Expr::Not(inner) => Expr::Not(Box::new(state_names(*inner))),
        Expr::And(terms) => Expr::And(terms.into_iter().map(state_names).collect()),
        Expr::Or(terms) => Expr::Or(terms.into_iter().map(state_names).collect()),
        Expr::Xor(terms) => Expr::Xor(terms.into_iter().map(state_names).collect()),
        other => other,
    }
}

/// The clock gate's statetable: the clock first, then the other inputs by name. While the
/// clock is low the state takes the data, every combination listed; while high it holds.
fn clock_gate_table(inputs: &[String], clock: usize, data_in: &Expr) -> Result<Storage, String> {
    let others: Vec<String> = sorted(&inputs.iter().enumerate().filter(|(k, _)| *k != clock).map(|(_, name)| name.clone()).collect::<Vec<_>>());
    let mut rows = Vec::new();
    for combination in 0..1u64 << others.len() {
        let bit = |k: usize| combination >> (others.len() - 1 - k) & 1 == 1;
        let assignment: Vec<(String, bool)> = others.iter().enumerate().map(|(k, name)| (name.clone(), bit(k))).chain([(inputs[clock].clone(), false)]).collect();
        let value = data_in.eval(&assignment).map_err(|error| error.to_string())?;
        let mut entries = vec![InputEntry::Low];
        entries.extend((0..others.len()).map(|k| if bit(k) { InputEntry::High } else { InputEntry::Low }));
        rows.push(TableRow { inputs: entries, current: vec![StateEntry::Any], next: vec![if value { NextEntry::High } else { NextEntry::Low }] });
    }
    let mut holding = vec![InputEntry::High];
    holding.extend(others.iter().map(|_| InputEntry::Any));
    rows.push(TableRow { inputs: holding, current: vec![StateEntry::Any], next: vec![NextEntry::Unchanged] });
    let mut columns = vec![inputs[clock].clone()];
    columns.extend(others);
    Ok(Storage::Statetable { inputs: columns, states: vec![STATE.to_string()], rows })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::seq::machine::from_circuit;
    use crate::switch::cells::{owned_cell, N, P};
    use crate::switch::Polarity;

    type Fet = (String, Polarity, String, String, String);

    fn fet(name: &str, polarity: Polarity, gate: &str, source: &str, drain: &str) -> Fet {
        (name.to_string(), polarity, gate.to_string(), source.to_string(), drain.to_string())
    }

    /// A transmission-gate latch from `data` to `stored`, open while `open` is high (`open_n` is
    /// its complement), with a clocked inverter feeding `stored` back while closed. Its nets
    /// carry `tag`.
    pub(crate) fn latch_stage(tag: &str, data: &str, open: &str, open_n: &str, stored: &str, back: &str) -> Vec<Fet> {
        let net = |name: &str| format!("{tag}{name}");
        vec![
            fet(&net("TN"), N, open, data, stored),
            fet(&net("TP"), P, open_n, data, stored),
            fet(&net("IP"), P, stored, "VDD", back),
            fet(&net("IN"), N, stored, "VSS", back),
            fet(&net("FP1"), P, back, "VDD", &net("fa")),
            fet(&net("FP2"), P, open, &net("fa"), stored),
            fet(&net("FN1"), N, back, "VSS", &net("fb")),
            fet(&net("FN2"), N, open_n, &net("fb"), stored),
        ]
    }

    fn inverter(tag: &str, input: &str, output: &str) -> Vec<Fet> {
        vec![fet(&format!("{tag}P"), P, input, "VDD", output), fet(&format!("{tag}N"), N, input, "VSS", output)]
    }

    fn names(ports: &[&str]) -> Vec<String> {
        ports.iter().map(|port| port.to_string()).collect()
    }

    /// A latch open while CLK is high, with Q (or QN when `inverted`) buffered from the loop. D
    /// enters through an inverter, because a pin on a channel is an output.
    pub(crate) fn d_latch(inverted: bool) -> SwitchCircuit {
        let output = if inverted { "QN" } else { "Q" };
        let mut fets = inverter("C", "CLK", "clkn");
        fets.extend(inverter("D", "D", "dn"));
        fets.extend(latch_stage("L", "dn", "CLK", "clkn", "m", "mn"));
        fets.extend(inverter("O", if inverted { "mn" } else { "m" }, output));
        owned_cell("DLATx1", &names(&["CLK", "D", "VDD", "VSS", output]), &fets)
    }

    /// A master-slave flip-flop that loads D on the rising edge of CLK.
    pub(crate) fn d_flip_flop() -> SwitchCircuit {
        let mut fets = inverter("C", "CLK", "clkn");
        fets.extend(inverter("D", "D", "dn"));
        fets.extend(latch_stage("M", "dn", "clkn", "CLK", "m", "mn"));
        fets.extend(inverter("B", "m", "mb"));
        fets.extend(latch_stage("S", "mb", "CLK", "clkn", "s", "sn"));
        fets.extend(inverter("O", "s", "QN"));
        owned_cell("DFFx1", &names(&["CLK", "D", "VDD", "VSS", "QN"]), &fets)
    }

    fn inferred(circuit: &SwitchCircuit) -> Result<Inferred> {
        infer(circuit, &from_circuit(circuit)?)
    }

    #[test]
    fn latch_infers_its_enable_and_data() {
        let found = inferred(&d_latch(false)).unwrap();
        let Storage::Latch { enable, data_in, .. } = &found.model.storage else { panic!("{:?}", found.model.storage) };
        assert_eq!((enable.to_string(), data_in.to_string()), ("CLK".to_string(), "D".to_string()));
        assert_eq!(found.model.outputs[0].function.to_string(), "IQ");
        assert_eq!(found.clock, "CLK high");
        assert!(found.held.contains(&("m".to_string(), false)) && found.held.contains(&("mn".to_string(), true)), "{:?}", found.held);
    }

    #[test]
    fn either_output_sense_loads_the_data_true() {
        // the naming with fewer negated data literals wins, whichever sense the output has
        for inverted in [false, true] {
            let found = inferred(&d_latch(inverted)).unwrap();
            let Storage::Latch { data_in, .. } = &found.model.storage else { panic!() };
            assert_eq!(data_in.to_string(), "D", "inverted {inverted}");
            let expected = if inverted { "IQN" } else { "IQ" };
            assert_eq!(found.model.outputs[0].function.to_string(), expected, "inverted {inverted}");
        }
    }

    #[test]
    fn master_slave_flip_flop_loads_on_the_rising_edge() {
        let found = inferred(&d_flip_flop()).unwrap();
        let Storage::Ff { clocked_on, next_state, asynchronous, .. } = &found.model.storage else { panic!("{:?}", found.model.storage) };
        assert_eq!((clocked_on.to_string(), next_state.to_string()), ("CLK".to_string(), "D".to_string()));
        assert_eq!(*asynchronous, Asynchronous::default());
        assert_eq!(found.model.outputs[0].function.to_string(), "IQN");
        assert_eq!(found.hidden, ["m", "mn"], "the master is merged away");
    }

    #[test]
    fn two_latches_on_two_clocks_are_refused() {
        let mut fets = inverter("C1", "CLK1", "clkn1");
        fets.extend(inverter("C2", "CLK2", "clkn2"));
        fets.extend(inverter("D", "D", "dn"));
        fets.extend(latch_stage("A", "dn", "CLK1", "clkn1", "a", "an"));
        fets.extend(latch_stage("B", "dn", "CLK2", "clkn2", "b", "bn"));
        fets.extend(inverter("OA", "an", "Q1"));
        fets.extend(inverter("OB", "bn", "Q2"));
        let circuit = owned_cell("TWOLATx1", &names(&["CLK1", "CLK2", "D", "VDD", "VSS", "Q1", "Q2"]), &fets);
        let error = inferred(&circuit).unwrap_err().to_string();
        assert!(error.contains("holds 4 states that the outputs tell apart under CLK1=0 CLK2=0 D=0"), "{error}");
        assert!(error.contains("storage nets a, an, b, bn"), "{error}");
    }

    #[test]
    fn race_between_two_loops_is_refused_with_its_x() {
        // Q = NAND(E, QN) and QN = NAND(E, Q): raising E starts both falling at once
        let mut fets = Vec::new();
        for (tag, output, other) in [("A", "Q", "QN"), ("B", "QN", "Q")] {
            fets.push(fet(&format!("{tag}P1"), P, "E", "VDD", output));
            fets.push(fet(&format!("{tag}P2"), P, other, "VDD", output));
            fets.push(fet(&format!("{tag}N1"), N, "E", &format!("{tag}mid"), output));
            fets.push(fet(&format!("{tag}N2"), N, other, "VSS", &format!("{tag}mid")));
        }
        let circuit = owned_cell("RACEx1", &names(&["E", "VDD", "VSS", "Q", "QN"]), &fets);
        let error = inferred(&circuit).unwrap_err().to_string();
        assert!(error.contains("output Q is X under E=1"), "{error}");
    }

    #[test]
    fn set_reset_latch_without_clock_is_refused() {
        let mut fets = Vec::new();
        for (tag, input, output, other) in [("A", "SN", "Q", "QN"), ("B", "RN", "QN", "Q")] {
            fets.push(fet(&format!("{tag}P1"), P, input, "VDD", output));
            fets.push(fet(&format!("{tag}P2"), P, other, "VDD", output));
            fets.push(fet(&format!("{tag}N1"), N, input, &format!("{tag}mid"), output));
            fets.push(fet(&format!("{tag}N2"), N, other, "VSS", &format!("{tag}mid")));
        }
        let circuit = owned_cell("SRLATx1", &names(&["RN", "SN", "VDD", "VSS", "Q", "QN"]), &fets);
        let error = inferred(&circuit).unwrap_err().to_string();
        assert!(error.contains("no clock moves the stored value, only asynchronous inputs do (!RN sets 0, !SN sets 1)"), "{error}");
    }
}
