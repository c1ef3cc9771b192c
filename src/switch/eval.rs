// Switch-level evaluation

use std::collections::HashMap;

use anyhow::{bail, Result};

use super::ccc::{self, Ccc, Stage};
use super::{Level, Polarity, SwitchCircuit};

/// Most feedback nets a loop may have. Each one doubles the states tried per vector.
pub const MAX_LOOP_NETS: usize = 12;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Conduction {
    On,
    Off,
    Maybe,
}

/// A circuit split into components and ordered once, ready to evaluate any number of vectors.
pub struct Evaluator<'a> {
    circuit: &'a SwitchCircuit,
    fixed: Vec<bool>,
    groups: Vec<Ccc>,
    stages: Vec<Stage>,
    /// Feedback nets of each stage, empty for a stage without feedback.
    cuts: Vec<Vec<usize>>,
}

impl<'a> Evaluator<'a> {
    pub fn new(circuit: &'a SwitchCircuit) -> Result<Self> {
        check(circuit)?;
        let fixed = ccc::boundary(circuit);
        let groups = ccc::components(circuit);
        let stages = ccc::stages(circuit, &groups);

        // pick the nets that close each loop
        let mut cuts = Vec::with_capacity(stages.len());
        for stage in &stages {
            let mut cut = Vec::new();
            if stage.feedback {
                let members = &stage.components;
                for group in members.iter().map(|index| &groups[*index]) {
                    for gate in &group.gates {
                        let inside = members
                            .iter()
                            .any(|index| groups[*index].nets.contains(gate));
                        if inside && !cut.contains(gate) {
                            cut.push(*gate);
                        }
                    }
                }
                cut.sort_unstable();
                if cut.len() > MAX_LOOP_NETS {
                    bail!(
                        "cell {}: a loop through {} has {} feedback nets, more than the {MAX_LOOP_NETS} that can be enumerated",
                        circuit.cell,
                        net_list(circuit, &cut),
                        cut.len()
                    );
                }
            }
            cuts.push(cut);
        }

        Ok(Evaluator {
            circuit,
            fixed,
            groups,
            stages,
            cuts,
        })
    }

    /// Level of every net with input k set to bit k of `vector`.
    pub fn levels(&self, vector: u64) -> Result<Vec<Level>> {
        let mut levels = self.seeded(vector)?;

        // settle the stages in order
        for (stage, cut) in self.stages.iter().zip(&self.cuts) {
            if cut.is_empty() {
                levels = self.solve_stage(stage, &levels);
            } else {
                levels = self.solve_loop(stage, cut, levels, vector)?;
            }
        }
        Ok(levels)
    }

    fn solve_stage(&self, stage: &Stage, levels: &[Level]) -> Vec<Level> {
        let mut settled = levels.to_vec();
        for index in &stage.components {
            let group = &self.groups[*index];
            for (net, level) in group.nets.iter().zip(self.solve(group, levels)) {
                settled[*net] = level;
            }
        }
        settled
    }

    /// Tries every clean state of the feedback nets and keeps the ones that reproduce themselves.
    fn solve_loop(
        &self,
        stage: &Stage,
        cut: &[usize],
        levels: Vec<Level>,
        vector: u64,
    ) -> Result<Vec<Level>> {
        let mut stable = Vec::new();
        for state in 0..1u64 << cut.len() {
            let mut guess = levels.clone();
            for (k, net) in cut.iter().enumerate() {
                guess[*net] = Level::from_bool(state >> k & 1 == 1);
            }
            let settled = self.solve_stage(stage, &guess);
            if cut.iter().all(|net| settled[*net] == guess[*net]) {
                stable.push(settled);
            }
        }

        match stable.len() {
            1 => Ok(stable.pop().expect("one stable state")),
            0 => {
                // With no stable state the feedback nets are X, and whatever they gate follows.
                let mut guess = levels;
                for net in cut {
                    guess[*net] = Level::X;
                }
                let mut settled = self.solve_stage(stage, &guess);
                for net in cut {
                    settled[*net] = Level::X;
                }
                Ok(settled)
            }
            found => bail!(
                "cell {} stores state: with {} the loop through {} holds {found} stable states (the timing of sequential cells is not characterised yet)",
                self.circuit.cell,
                describe(self.circuit, vector),
                net_list(self.circuit, cut)
            ),
        }
    }

    /// Levels of one component's nets, in the order of `group.nets`, from the levels of its gates
    /// and drivers.
    fn solve(&self, group: &Ccc, levels: &[Level]) -> Vec<Level> {
        self.solve_holding(group, levels, &[])
    }

    /// `solve`, where a net of `holding` keeps its level in `levels` unless a conducting path
    /// surely drives it. A stored charge is the only level such a net can have besides the ones
    /// that a path may drive, so it stays clean when those agree with it.
    fn solve_holding(&self, group: &Ccc, levels: &[Level], holding: &[usize]) -> Vec<Level> {
        let circuit = self.circuit;
        let local: HashMap<usize, usize> = group
            .nets
            .iter()
            .enumerate()
            .map(|(k, net)| (*net, k))
            .collect();

        // decide which switches conduct
        let mut links: Vec<(usize, usize, Conduction)> = Vec::with_capacity(group.switches.len());
        for index in &group.switches {
            let switch = &circuit.switches[*index];
            let state = match (switch.polarity, levels[switch.gate]) {
                (Polarity::N, Level::One) | (Polarity::P, Level::Zero) => Conduction::On,
                (Polarity::N, Level::Zero) | (Polarity::P, Level::One) => Conduction::Off,
                _ => Conduction::Maybe,
            };
            if state != Conduction::Off {
                links.push((switch.source, switch.drain, state));
            }
        }

        let sure_one = self.reach(&local, &links, levels, Level::One, false);
        let sure_zero = self.reach(&local, &links, levels, Level::Zero, false);
        let maybe_one = self.reach(&local, &links, levels, Level::One, true);
        let maybe_zero = self.reach(&local, &links, levels, Level::Zero, true);

        (0..group.nets.len())
            .map(|k| {
                let net = group.nets[k];
                let driven = sure_one[k] || sure_zero[k];
                if !driven && holding.contains(&net) {
                    return match (maybe_one[k], maybe_zero[k], levels[net]) {
                        (false, false, Level::Zero) | (false, true, Level::Zero) => Level::Zero,
                        (false, false, Level::One) | (true, false, Level::One) => Level::One,
                        _ => Level::X,
                    };
                }
                match (sure_one[k], sure_zero[k], maybe_one[k], maybe_zero[k]) {
                    (true, false, _, false) => Level::One,
                    (false, true, false, _) => Level::Zero,
                    (false, false, false, false) => Level::Z,
                    _ => Level::X,
                }
            })
            .collect()
    }

    /// Every net that closes a loop, in net order.
    pub fn feedback_nets(&self) -> Vec<usize> {
        let mut nets: Vec<usize> = self.cuts.iter().flatten().copied().collect();
        nets.sort_unstable();
        nets
    }

    /// Every settled state of the circuit under `vector`: each loop takes every clean level of its
    /// feedback nets that the loop drives back onto them. A loop with no such level has X on its
    /// feedback nets, as in `levels`. A level that only a stored charge keeps is not counted, so
    /// a tie cell, whose nets would float at the other level, has one state.
    pub fn stable_levels(&self, vector: u64) -> Result<Vec<Vec<Level>>> {
        let mut found = vec![self.seeded(vector)?];
        for (stage, cut) in self.stages.iter().zip(&self.cuts) {
            let mut next = Vec::new();
            for levels in &found {
                if cut.is_empty() {
                    next.push(self.solve_stage_holding(stage, levels, &[]));
                    continue;
                }
                let mut stable = Vec::new();
                for state in 0..1u64 << cut.len() {
                    let mut guess = levels.clone();
                    for (k, net) in cut.iter().enumerate() {
                        guess[*net] = Level::from_bool(state >> k & 1 == 1);
                    }
                    let settled = self.solve_stage_holding(stage, &guess, &[]);
                    if cut.iter().all(|net| settled[*net] == guess[*net]) {
                        stable.push(settled);
                    }
                }
                if stable.is_empty() {
                    let mut guess = levels.clone();
                    for net in cut {
                        guess[*net] = Level::X;
                    }
                    let mut settled = self.solve_stage_holding(stage, &guess, &[]);
                    for net in cut {
                        settled[*net] = Level::X;
                    }
                    stable.push(settled);
                }
                next.extend(stable);
            }
            found = next;
        }
        Ok(found)
    }

    /// Settles the circuit under `vector` from the settled `previous` levels. Stages settle in
    /// order, so a loop sees the nets that drive it, such as a clock's two phases, at their new
    /// levels. A loop settles by ternary simulation in two phases: the first raises to X every
    /// net of the loop that may change on the way, the second lets them settle from there. A
    /// net that ends clean ends there whatever the delays inside the loop, and a race leaves X.
    /// A feedback net that nothing drives keeps its level as a stored charge.
    pub fn step(&self, vector: u64, previous: &[Level]) -> Result<Vec<Level>> {
        let circuit = self.circuit;
        if previous.len() != circuit.nets.len() {
            bail!(
                "cell {}: a state of {} levels for {} nets",
                circuit.cell,
                previous.len(),
                circuit.nets.len()
            );
        }
        let seeded = self.seeded(vector)?;
        let mut levels = previous.to_vec();
        for (net, fixed) in self.fixed.iter().enumerate() {
            if *fixed {
                levels[net] = seeded[net];
            }
        }

        for (stage, cut) in self.stages.iter().zip(&self.cuts) {
            if cut.is_empty() {
                levels = self.solve_stage_holding(stage, &levels, &[]);
                continue;
            }

            // raise every net of the loop that may change
            loop {
                let next = self.solve_stage_holding(stage, &levels, cut);
                let raised: Vec<Level> = levels
                    .iter()
                    .zip(&next)
                    .map(|(old, new)| if old == new { *old } else { Level::X })
                    .collect();
                if raised == levels {
                    break;
                }
                levels = raised;
            }

            // settle from there
            let limit = 4 * circuit.nets.len() + 8;
            let mut settled = false;
            for _ in 0..limit {
                let next = self.solve_stage_holding(stage, &levels, cut);
                if next == levels {
                    settled = true;
                    break;
                }
                levels = next;
            }
            if !settled {
                bail!(
                    "cell {}: with {} the loop through {} does not settle in {limit} passes",
                    circuit.cell,
                    describe(circuit, vector),
                    net_list(circuit, cut)
                );
            }
        }
        Ok(levels)
    }

    /// Rails and inputs at their levels, every other net at Z.
    fn seeded(&self, vector: u64) -> Result<Vec<Level>> {
        let circuit = self.circuit;
        let count = circuit.inputs.len();
        if count < 64 && vector >> count != 0 {
            bail!(
                "cell {}: vector {vector} sets bits beyond its {count} inputs",
                circuit.cell
            );
        }
        let mut levels = vec![Level::Z; circuit.nets.len()];
        levels[circuit.power] = Level::One;
        levels[circuit.ground] = Level::Zero;
        for (k, (_, net)) in circuit.inputs.iter().enumerate() {
            levels[*net] = Level::from_bool(vector >> k & 1 == 1);
        }
        Ok(levels)
    }

    fn solve_stage_holding(&self, stage: &Stage, levels: &[Level], holding: &[usize]) -> Vec<Level> {
        let mut settled = levels.to_vec();
        for index in &stage.components {
            let group = &self.groups[*index];
            for (net, level) in group.nets.iter().zip(self.solve_holding(group, levels, holding)) {
                settled[*net] = level;
            }
        }
        settled
    }

    /// Nets of a component reached from drivers at `value` through conducting switches, and
    /// through undecided ones as well when `maybe` is set. A driver at X counts for both values.
    fn reach(
        &self,
        local: &HashMap<usize, usize>,
        links: &[(usize, usize, Conduction)],
        levels: &[Level],
        value: Level,
        maybe: bool,
    ) -> Vec<bool> {
        let mut seen = vec![false; local.len()];
        let mut queue = Vec::new();
        let passes = |state: Conduction| state == Conduction::On || maybe;
        let drives =
            |net: usize| self.fixed[net] && (levels[net] == value || levels[net] == Level::X);

        // start from the drivers
        for (a, b, state) in links {
            if !passes(*state) {
                continue;
            }
            for (from, to) in [(*a, *b), (*b, *a)] {
                if drives(from) {
                    if let Some(&k) = local.get(&to) {
                        if !seen[k] {
                            seen[k] = true;
                            queue.push(to);
                        }
                    }
                }
            }
        }

        // spread through the component
        while let Some(net) = queue.pop() {
            for (a, b, state) in links {
                if !passes(*state) {
                    continue;
                }
                let other = if *a == net {
                    *b
                } else if *b == net {
                    *a
                } else {
                    continue;
                };
                if let Some(&k) = local.get(&other) {
                    if !seen[k] {
                        seen[k] = true;
                        queue.push(other);
                    }
                }
            }
        }
        seen
    }
}

/// Level of every net of `circuit` under one input vector (bit k is input k, in `inputs` order).
pub fn evaluate(circuit: &SwitchCircuit, vector: u64) -> Result<Vec<Level>> {
    Evaluator::new(circuit)?.levels(vector)
}

fn check(circuit: &SwitchCircuit) -> Result<()> {
    let count = circuit.nets.len();
    let cell = &circuit.cell;
    if circuit.power >= count || circuit.ground >= count {
        bail!("cell {cell}: a rail names a net beyond its {count} nets");
    }
    if circuit.power == circuit.ground {
        bail!("cell {cell}: power and ground are the same net");
    }
    for (name, net) in circuit.inputs.iter().chain(&circuit.outputs) {
        if *net >= count {
            bail!("cell {cell}: port {name} names net {net}, beyond its {count} nets");
        }
    }
    for (name, net) in &circuit.inputs {
        if *net == circuit.power || *net == circuit.ground {
            bail!("cell {cell}: input {name} sits on a rail");
        }
    }
    if circuit.inputs.len() >= 64 {
        bail!(
            "cell {cell}: {} inputs do not fit a 64-bit vector",
            circuit.inputs.len()
        );
    }
    for switch in &circuit.switches {
        if [switch.gate, switch.source, switch.drain]
            .iter()
            .any(|net| *net >= count)
        {
            bail!(
                "cell {cell}: switch {} names a net beyond its {count} nets",
                switch.name
            );
        }
    }
    Ok(())
}

/// Input assignment of a vector, as `A1=1 A2=0`.
pub fn describe(circuit: &SwitchCircuit, vector: u64) -> String {
    if circuit.inputs.is_empty() {
        return "no inputs".to_string();
    }
    circuit
        .inputs
        .iter()
        .enumerate()
        .map(|(k, (name, _))| format!("{name}={}", vector >> k & 1))
        .collect::<Vec<_>>()
        .join(" ")
}

fn net_list(circuit: &SwitchCircuit, nets: &[usize]) -> String {
    nets.iter()
        .map(|net| circuit.nets[*net].as_str())
        .collect::<Vec<_>>()
        .join(", ")
}

#[cfg(test)]
mod tests {
    use super::super::cells::*;
    use super::*;

    fn level(circuit: &SwitchCircuit, levels: &[Level], net: &str) -> Level {
        let index = circuit
            .nets
            .iter()
            .position(|name| name == net)
            .expect("net exists");
        levels[index]
    }

    #[test]
    fn aoi211_follows_its_function() {
        let circuit = aoi211();
        let evaluator = Evaluator::new(&circuit).unwrap();
        for vector in 0..16u64 {
            let bit = |k: u32| vector >> k & 1 == 1;
            let expected = !(bit(0) && bit(1) || bit(2) || bit(3));
            let levels = evaluator.levels(vector).unwrap();
            assert_eq!(
                level(&circuit, &levels, "Y"),
                Level::from_bool(expected),
                "vector {vector}"
            );
            assert_eq!(levels.len(), circuit.nets.len());
        }
    }

    #[test]
    fn internal_nets_get_levels() {
        let circuit = aoi211();
        let levels = evaluate(&circuit, 0b0000).unwrap();
        assert_eq!(level(&circuit, &levels, "net17"), Level::One);
        assert_eq!(level(&circuit, &levels, "net34"), Level::One);
        assert_eq!(level(&circuit, &levels, "net32"), Level::Z);
        let levels = evaluate(&circuit, 0b0001).unwrap();
        assert_eq!(level(&circuit, &levels, "net32"), Level::Zero);
    }

    #[test]
    fn tie_high_settles() {
        let circuit = tiehi();
        let levels = evaluate(&circuit, 0).unwrap();
        assert_eq!(level(&circuit, &levels, "H"), Level::One);
        assert_eq!(level(&circuit, &levels, "net7"), Level::Zero);
    }

    #[test]
    fn fight_gives_x() {
        let circuit = fight();
        assert_eq!(
            level(&circuit, &evaluate(&circuit, 0b10).unwrap(), "Y"),
            Level::X
        );
        assert_eq!(
            level(&circuit, &evaluate(&circuit, 0b00).unwrap(), "Y"),
            Level::One
        );
        assert_eq!(
            level(&circuit, &evaluate(&circuit, 0b01).unwrap(), "Y"),
            Level::Zero
        );
    }

    #[test]
    fn open_path_gives_z() {
        let circuit = floating();
        assert_eq!(
            level(&circuit, &evaluate(&circuit, 0b01).unwrap(), "Y"),
            Level::Z
        );
        assert_eq!(
            level(&circuit, &evaluate(&circuit, 0b11).unwrap(), "Y"),
            Level::Zero
        );
    }

    #[test]
    fn undecided_gates_never_give_clean_levels() {
        let circuit = cell(
            "MAYBEx1",
            &["A", "B", "VDD", "VSS", "Y", "W", "V"],
            &[
                ("MP", P, "A", "VDD", "Y"),
                ("MNA", N, "A", "VSS", "Y"),
                ("MNB", N, "B", "VSS", "Y"),
                ("MW1", P, "A", "VDD", "W"),
                ("MW2", N, "Y", "VSS", "W"),
                ("MV", N, "Y", "VSS", "V"),
            ],
        );
        let levels = evaluate(&circuit, 0b10).unwrap();
        assert_eq!(level(&circuit, &levels, "Y"), Level::X);
        assert_eq!(level(&circuit, &levels, "W"), Level::X);
        assert_eq!(level(&circuit, &levels, "V"), Level::X);
        let levels = evaluate(&circuit, 0b11).unwrap();
        assert_eq!(level(&circuit, &levels, "W"), Level::Z);
        assert_eq!(level(&circuit, &levels, "V"), Level::Z);
    }

    #[test]
    fn input_on_a_channel_drives() {
        let mut circuit = cell(
            "PASSx1",
            &["A", "G", "VDD", "VSS", "Y"],
            &[("MN", N, "G", "A", "Y")],
        );
        let a = circuit.outputs.remove(0);
        circuit.inputs.insert(0, a);
        assert_eq!(
            level(&circuit, &evaluate(&circuit, 0b11).unwrap(), "Y"),
            Level::One
        );
        assert_eq!(
            level(&circuit, &evaluate(&circuit, 0b10).unwrap(), "Y"),
            Level::Zero
        );
        assert_eq!(
            level(&circuit, &evaluate(&circuit, 0b01).unwrap(), "Y"),
            Level::Z
        );
    }

    #[test]
    fn storage_is_an_error() {
        let circuit = latch();
        let levels = evaluate(&circuit, 0).unwrap();
        assert_eq!(level(&circuit, &levels, "Q"), Level::Zero);
        assert_eq!(level(&circuit, &levels, "QN"), Level::One);
        let error = evaluate(&circuit, 1).unwrap_err().to_string();
        assert!(error.contains("stores state"), "{error}");
        assert!(error.contains("A=1"), "{error}");
    }

    #[test]
    fn loop_without_stable_state_is_x() {
        let circuit = cell(
            "RINGx1",
            &["VDD", "VSS", "Y"],
            &[("MP", P, "Y", "VDD", "Y"), ("MN", N, "Y", "VSS", "Y")],
        );
        assert_eq!(
            level(&circuit, &evaluate(&circuit, 0).unwrap(), "Y"),
            Level::X
        );
    }

    fn ring(length: usize) -> SwitchCircuit {
        let mut fets = Vec::new();
        for k in 0..length {
            let (input, output) = (format!("n{k}"), format!("n{}", (k + 1) % length));
            fets.push((
                format!("MP{k}"),
                P,
                input.clone(),
                "VDD".to_string(),
                output.clone(),
            ));
            fets.push((format!("MN{k}"), N, input, "VSS".to_string(), output));
        }
        owned_cell("RINGx1", &["VDD", "VSS", "n0"].map(String::from), &fets)
    }

    #[test]
    fn loop_size_limit() {
        let error = evaluate(&ring(MAX_LOOP_NETS), 0).unwrap_err().to_string();
        assert!(error.contains("stores state"), "{error}");
        let error = Evaluator::new(&ring(MAX_LOOP_NETS + 1))
            .err()
            .expect("too many feedback nets")
            .to_string();
        assert!(error.contains("13 feedback nets"), "{error}");
    }

    #[test]
    fn vector_past_the_inputs_fails() {
        let circuit = aoi211();
        assert!(evaluate(&circuit, 15).is_ok());
        let error = evaluate(&circuit, 16).unwrap_err().to_string();
        assert!(error.contains("beyond its 4 inputs"), "{error}");
    }

    #[test]
    fn garbled_circuit_fails() {
        let mut circuit = buf();
        circuit.ground = circuit.nets.len();
        assert!(evaluate(&circuit, 0).is_err());
        let mut circuit = buf();
        circuit.inputs[0].1 = circuit.power;
        let error = evaluate(&circuit, 0).unwrap_err().to_string();
        assert!(error.contains("input A sits on a rail"), "{error}");
    }

    fn named(circuit: &SwitchCircuit, levels: &[Level], nets: &[&str]) -> String {
        nets.iter().map(|net| level(circuit, levels, net).symbol()).collect()
    }

    #[test]
    fn stable_levels_list_both_held_values() {
        let circuit = latch();
        let evaluator = Evaluator::new(&circuit).unwrap();
        let held: Vec<String> = evaluator.stable_levels(0b1).unwrap().iter().map(|levels| named(&circuit, levels, &["Q", "QN"])).collect();
        assert_eq!(held, ["10", "01"]);
        let forced: Vec<String> = evaluator.stable_levels(0b0).unwrap().iter().map(|levels| named(&circuit, levels, &["Q", "QN"])).collect();
        assert_eq!(forced, ["01"]);
        assert!(evaluator.stable_levels(0b10).is_err(), "a bit beyond the inputs");
    }

    #[test]
    fn a_level_kept_only_by_charge_is_not_stable() {
        // TIEHI would float at H=0 with net7 at 1, which no path drives
        let circuit = tiehi();
        let stable = Evaluator::new(&circuit).unwrap().stable_levels(0).unwrap();
        assert_eq!(stable.len(), 1);
        assert_eq!(named(&circuit, &stable[0], &["H", "net7"]), "10");
    }

    #[test]
    fn step_holds_and_forces() {
        let circuit = latch();
        let evaluator = Evaluator::new(&circuit).unwrap();
        let forced = &evaluator.stable_levels(0b0).unwrap()[0];
        let held = evaluator.step(0b1, forced).unwrap();
        assert_eq!(named(&circuit, &held, &["Q", "QN"]), "01", "A rising keeps Q low");
        let high = evaluator.stable_levels(0b1).unwrap()[0].clone();
        assert_eq!(named(&circuit, &high, &["Q", "QN"]), "10");
        let cleared = evaluator.step(0b0, &high).unwrap();
        assert_eq!(named(&circuit, &cleared, &["Q", "QN"]), "01", "A falling clears Q");
        assert!(evaluator.step(0b0, &high[1..]).is_err(), "a state of the wrong length");
    }

    #[test]
    fn step_leaves_x_on_a_race() {
        // Q = NAND(E, QN) and QN = NAND(E, Q): with E rising both start to fall
        let circuit = cell(
            "RACEx1",
            &["E", "VDD", "VSS", "Q", "QN"],
            &[
                ("AP1", P, "E", "VDD", "Q"),
                ("AP2", P, "QN", "VDD", "Q"),
                ("AN1", N, "E", "amid", "Q"),
                ("AN2", N, "QN", "VSS", "amid"),
                ("BP1", P, "E", "VDD", "QN"),
                ("BP2", P, "Q", "VDD", "QN"),
                ("BN1", N, "E", "bmid", "QN"),
                ("BN2", N, "Q", "VSS", "bmid"),
            ],
        );
        let evaluator = Evaluator::new(&circuit).unwrap();
        let low = &evaluator.stable_levels(0).unwrap()[0];
        assert_eq!(named(&circuit, low, &["Q", "QN"]), "11");
        let raised = evaluator.step(1, low).unwrap();
        assert_eq!(named(&circuit, &raised, &["Q", "QN"]), "XX");
        assert_eq!(evaluator.stable_levels(1).unwrap().len(), 2, "either value holds once settled");
    }

    #[test]
    fn floating_feedback_net_keeps_its_charge() {
        // m is passed from A while CLK is high and driven from mfb, which Y charges while EN is high
        let circuit = cell(
            "DYNx1",
            &["A", "CLK", "EN", "VDD", "VSS", "Y"],
            &[
                ("AP", P, "A", "VDD", "an"),
                ("AN", N, "A", "VSS", "an"),
                ("TN", N, "CLK", "an", "m"),
                ("YP", P, "m", "VDD", "Y"),
                ("YN", N, "m", "VSS", "Y"),
                ("FN", N, "EN", "Y", "mfb"),
                ("FI", N, "mfb", "VSS", "m"),
                ("FP", P, "mfb", "VDD", "m"),
            ],
        );
        let evaluator = Evaluator::new(&circuit).unwrap();
        // A=0 CLK=1 EN=1 passes A's complement onto m
        let passed = evaluator.stable_levels(0b110).unwrap();
        assert_eq!(passed.len(), 1);
        assert_eq!(named(&circuit, &passed[0], &["m", "Y"]), "10");
        let closed = evaluator.step(0b100, &passed[0]).unwrap();
        let floating = evaluator.step(0b000, &closed).unwrap();
        assert_eq!(named(&circuit, &floating, &["m", "mfb", "Y"]), "100", "mfb keeps its charge with EN low");
    }
}
