// Liberty timing groups

use super::nldm::ArcSweep;
use crate::liberty::{EdgeTables, Table, Timing, TimingSense, TimingType};
use crate::sim::measure::Edge;
use anyhow::{bail, Result};

/// The edge with the largest delay, carrying its own transition; the first one wins a tie.
pub fn slowest(candidates: &[Edge]) -> Option<Edge> {
    candidates.iter().copied().fold(None, |best: Option<Edge>, candidate| match best {
        Some(best) if best.delay >= candidate.delay => Some(best),
        _ => Some(candidate),
    })
}

/// Output rise and output fall of one point of an arc, whichever input edge caused each.
fn output_edges(sweep: &ArcSweep, i: usize, j: usize) -> (Edge, Edge) {
    let point = &sweep.points[i][j];
    if sweep.arc.sense == TimingSense::PositiveUnate {
        (point.input_rise, point.input_fall)
    } else {
        (point.input_fall, point.input_rise)
    }
}

fn table(index_1: &[f64], index_2: &[f64], values: Vec<Vec<f64>>) -> Table {
    Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
}

/// One timing group from the given arcs: per point and output edge, the slowest of them with its own
/// transition. A conditional arc passes itself alone; a default arc passes every state of its pin pair.
pub fn timing_group(related_pin: &str, sense: TimingSense, when: Option<String>, sweeps: &[&ArcSweep], index_1: &[f64], index_2: &[f64], unit: f64) -> Result<Timing> {
    if sweeps.is_empty() {
        bail!("the timing group of {related_pin} has no measured arc");
    }
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for i in 0..index_1.len() {
        let mut rise_row = Vec::new();
        let mut fall_row = Vec::new();
        for j in 0..index_2.len() {
            let pairs: Vec<(Edge, Edge)> = sweeps.iter().map(|sweep| output_edges(sweep, i, j)).collect();
            let rises: Vec<Edge> = pairs.iter().map(|pair| pair.0).collect();
            let falls: Vec<Edge> = pairs.iter().map(|pair| pair.1).collect();
            rise_row.push(slowest(&rises).expect("sweeps are not empty"));
            fall_row.push(slowest(&falls).expect("sweeps are not empty"));
        }
        rise.push(rise_row);
        fall.push(fall_row);
    }
    let values = |edges: &Vec<Vec<Edge>>, pick: fn(&Edge) -> f64| -> Vec<Vec<f64>> { edges.iter().map(|row| row.iter().map(|edge| pick(edge) / unit).collect()).collect() };
    Ok(Timing {
        related_pin: related_pin.to_string(),
        sense,
        timing_type: TimingType::Combinational,
        when,
        rise: Some(EdgeTables { delay: table(index_1, index_2, values(&rise, |edge| edge.delay)), transition: table(index_1, index_2, values(&rise, |edge| edge.transition)) }),
        fall: Some(EdgeTables { delay: table(index_1, index_2, values(&fall, |edge| edge.delay)), transition: table(index_1, index_2, values(&fall, |edge| edge.transition)) }),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::Arc;
    use crate::char::nldm::PointResult;

    fn edge(delay: f64, transition: f64) -> Edge {
        Edge { delay, transition, output_time: 0.0 }
    }

    fn sweep(side: bool, rise: (f64, f64), fall: (f64, f64)) -> ArcSweep {
        let point = PointResult {
            input_rise: edge(rise.0, rise.1),
            input_fall: edge(fall.0, fall.1),
            charge_rise: 0.0,
            charge_fall: 0.0,
            window: 0.0,
            points: 0,
        };
        ArcSweep {
            arc: Arc { input: "A".into(), output: "Y".into(), side: vec![("B".into(), side)], sense: TimingSense::PositiveUnate },
            points: vec![vec![point]],
        }
    }

    #[test]
    fn slowest_keeps_its_own_transition() {
        let fast = edge(11.0, 16.0);
        let slow = edge(16.1, 9.2);
        assert_eq!(slowest(&[fast, slow]), Some(slow));
        assert_eq!(slowest(&[slow, fast]), Some(slow));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn default_arc_pairs_delay_and_slew_of_one_state() {
        // the slower state has the smaller slew, as XNOR2xp5_R A->Y does
        let slow = sweep(true, (16.1, 9.2), (12.0, 10.0));
        let fast = sweep(false, (11.0, 16.0), (14.0, 8.0));
        for order in [vec![&slow, &fast], vec![&fast, &slow]] {
            let group = timing_group("A", TimingSense::PositiveUnate, None, &order, &[5.0], &[0.36], 1.0).unwrap();
            assert_eq!(group.rise.as_ref().unwrap().delay.values, vec![vec![16.1]]);
            assert_eq!(group.rise.as_ref().unwrap().transition.values, vec![vec![9.2]]);
            assert_eq!(group.fall.as_ref().unwrap().delay.values, vec![vec![14.0]]);
            assert_eq!(group.fall.as_ref().unwrap().transition.values, vec![vec![8.0]]);
        }
    }

    #[test]
    fn negative_unate_swaps_edges() {
        let mut arc = sweep(true, (3.0, 1.0), (5.0, 2.0));
        arc.arc.sense = TimingSense::NegativeUnate;
        let group = timing_group("A", TimingSense::NegativeUnate, None, &[&arc], &[5.0], &[0.36], 1.0).unwrap();
        assert_eq!(group.rise.as_ref().unwrap().delay.values, vec![vec![5.0]], "input fall makes the output rise");
        assert_eq!(group.fall.as_ref().unwrap().delay.values, vec![vec![3.0]]);
    }

    #[test]
    fn empty_group_fails() {
        assert!(timing_group("A", TimingSense::PositiveUnate, None, &[], &[5.0], &[0.36], 1.0).is_err());
    }
}
