//! The stimulus of each arc and pin: input waveforms as timed edges, and what to measure on the
//! output, turned into worker jobs on the deck decks/arc_delay.sp.
//!
//! An input edge is the kit's driver waveform "ramp": a straight ramp whose time between the
//! slew_lower and slew_upper thresholds is the index slew times slew_derate_from_library, placed
//! so that it crosses the input threshold at the edge's time. Edges that only lead up to a
//! measurement use the quick slew [`QUICK_SLEW_NS`].

use super::kinds::{ArcSpec, CellKind, Scenario};
use crate::config::Transient;
use crate::liberty::{Edge, TableKind};
use crate::spice::job::Job;
use crate::spice::measure::{CrossingSpec, IntegralSpec, Occurrence};
use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// The 20-80% slew of edges that lead up to a measurement, in ns.
pub const QUICK_SLEW_NS: f64 = 0.05;
/// Time allowed after an edge: its ramp, plus this, plus [`SETTLE_NS_PER_PF`] per pF of load.
pub const SETTLE_NS: f64 = 0.5;
pub const SETTLE_NS_PER_PF: f64 = 20.0;
/// Time after a quick edge that moves no output (a reset released on a cleared flip-flop, a clock
/// falling), before the next edge's ramp begins.
pub const PREPARE_NS: f64 = 0.3;
/// A run cut short by [`trimmed`] ends this share of its last measured edge's delay after that
/// edge's last crossing, plus [`TRIM_NS`]. Mismatch moves a delay by a few percent.
pub const TRIM_SHARE: f64 = 0.5;
pub const TRIM_NS: f64 = 0.1;
/// A run fails past this many points (a limit by count).
pub const POINT_LIMIT: u64 = 200_000;

/// The library's thresholds and units as the stimulus needs them (from the kit's header).
#[derive(Clone, Debug, PartialEq)]
pub struct Conditions {
    pub vdd: f64,
    /// Seconds per library time unit (1e-9 for ns).
    pub time_s: f64,
    /// Farads per library capacitance unit (1e-12 for pF).
    pub capacitance_f: f64,
    pub input_pct: [f64; 2],
    pub output_pct: [f64; 2],
    pub slew_lower_pct: [f64; 2],
    pub slew_upper_pct: [f64; 2],
    pub slew_derate: f64,
    /// Largest time step and reltol of every transient
    pub transient: Transient,
}

fn by_edge(pair: &[f64; 2], edge: Edge) -> f64 {
    match edge {
        Edge::Rise => pair[0],
        Edge::Fall => pair[1],
    }
}

impl Conditions {
    /// The full 0-100% time of a ramp of the given 20-80% slew, in seconds.
    pub fn ramp_s(&self, slew_ns: f64, edge: Edge) -> f64 {
        let span = (by_edge(&self.slew_upper_pct, edge) - by_edge(&self.slew_lower_pct, edge)) / 100.0;
        slew_ns * self.time_s * self.slew_derate / span
    }
    /// Time after an edge for the output to settle, in seconds.
    pub fn window_s(&self, slew_ns: f64, load: f64) -> f64 {
        self.ramp_s(slew_ns, Edge::Rise) + (SETTLE_NS + SETTLE_NS_PER_PF * load * self.capacitance_f / 1e-12) * 1e-9
    }
}

/// One input edge: at `time_s` the input crosses its input threshold, moving to `high`.
#[derive(Clone, Debug, PartialEq)]
pub struct InputEdge {
    pub pin: &'static str,
    pub time_s: f64,
    pub high: bool,
    pub slew_ns: f64,
}

/// A measured output edge caused by input edge number `cause`.
#[derive(Clone, Debug, PartialEq)]
pub struct OutputEdge {
    pub cause: usize,
    pub pin: &'static str,
    pub edge: Edge,
}

/// One run: the inputs' start levels, their edges in time order, and the output edges measured.
#[derive(Clone, Debug, PartialEq)]
pub struct Sequence {
    /// The side state in words, for reports and messages, e.g. "CLK=1 D=0".
    pub side_state: String,
    pub start: BTreeMap<&'static str, bool>,
    pub edges: Vec<InputEdge>,
    pub measured: Vec<OutputEdge>,
    pub stop_s: f64,
}

/// The sequences that measure an arc at one point: one per side state. Each holds the edges of
/// the arc's tables (rise and fall in one run where the arc has both).
pub fn arc_sequences(kind: &CellKind, arc: &ArcSpec, slew_ns: f64, load: f64, conditions: &Conditions) -> Result<Vec<Sequence>> {
    let ramp = |edge| conditions.ramp_s(slew_ns, edge);
    let quick_ramp = conditions.ramp_s(QUICK_SLEW_NS, Edge::Rise);
    let window = conditions.window_s(slew_ns, load);
    let edge = |pin, time_s, high, slew_ns| InputEdge { pin, time_s, high, slew_ns };
    let inputs = |levels: &[(&'static str, bool)]| -> BTreeMap<&'static str, bool> { levels.iter().copied().collect() };
    Ok(match arc.scenario {
        Scenario::Buffer => {
            let first = 0.2e-9 + ramp(Edge::Rise);
            let second = first + window + ramp(Edge::Fall);
            vec![Sequence {
                side_state: String::new(),
                start: inputs(&[(arc.related, false)]),
                edges: vec![edge(arc.related, first, true, slew_ns), edge(arc.related, second, false, slew_ns)],
                measured: vec![OutputEdge { cause: 0, pin: arc.pin, edge: Edge::Rise }, OutputEdge { cause: 1, pin: arc.pin, edge: Edge::Fall }],
                stop_s: second + window,
            }]
        }
        Scenario::ClockToQ => {
            // Cleared first (RESET_B low at t = 0), so Q starts at 0; D = 1 is then taken, and D = 0.
            let (clk, d, reset) = ("CLK", "D", "RESET_B");
            let released = 0.3e-9;
            let first = released + PREPARE_NS * 1e-9 + ramp(Edge::Rise);
            let clock_low = first + window;
            let data_low = clock_low + PREPARE_NS * 1e-9 + quick_ramp;
            // D leads the clock by far more than its setup time, so the push-out is nil
            let second = data_low + 1.7e-9 + ramp(Edge::Rise);
            vec![Sequence {
                side_state: "RESET_B=1".into(),
                start: inputs(&[(clk, false), (d, true), (reset, false)]),
                edges: vec![
                    edge(reset, released, true, QUICK_SLEW_NS),
                    edge(clk, first, true, slew_ns),
                    edge(clk, clock_low, false, QUICK_SLEW_NS),
                    edge(d, data_low, false, QUICK_SLEW_NS),
                    edge(clk, second, true, slew_ns),
                ],
                measured: vec![OutputEdge { cause: 1, pin: arc.pin, edge: Edge::Rise }, OutputEdge { cause: 4, pin: arc.pin, edge: Edge::Fall }],
                stop_s: second + window,
            }]
        }
        Scenario::Clear => {
            // Q is loaded with 1, the clock and data pins are put in the side state, then the
            // clear pin falls at the point's slew.
            let (clk, d, reset) = ("CLK", "D", "RESET_B");
            let mut found = Vec::new();
            for clock_high in [false, true] {
                for data_high in [false, true] {
                    // Q rises with its load at `loaded`, and the side state's edges move no output
                    let released = 0.3e-9;
                    let loaded = released + PREPARE_NS * 1e-9 + quick_ramp;
                    let clock_low = loaded + conditions.window_s(QUICK_SLEW_NS, load);
                    let data_low = clock_low + PREPARE_NS * 1e-9 + quick_ramp;
                    let mut edges = vec![edge(reset, released, true, QUICK_SLEW_NS), edge(clk, loaded, true, QUICK_SLEW_NS)];
                    if !clock_high {
                        edges.push(edge(clk, clock_low, false, QUICK_SLEW_NS));
                    }
                    if !data_high {
                        edges.push(edge(d, data_low, false, QUICK_SLEW_NS));
                    }
                    let cleared = data_low + PREPARE_NS * 1e-9 + quick_ramp + ramp(Edge::Fall);
                    edges.push(edge(reset, cleared, false, slew_ns));
                    let cause = edges.len() - 1;
                    found.push(Sequence {
                        side_state: format!("CLK={} D={}", u8::from(clock_high), u8::from(data_high)),
                        start: inputs(&[(clk, false), (d, true), (reset, false)]),
                        edges,
                        measured: vec![OutputEdge { cause, pin: arc.pin, edge: Edge::Fall }],
                        stop_s: cleared + window,
                    });
                }
            }
            found
        }
    })
    .and_then(|sequences| check(kind, sequences))
}

/// The sequence cut to end after a nominal run of it: for each measured edge, its last crossing
/// (of `crossings_s`, three per edge as [`job`] asks for them) plus [`TRIM_SHARE`] of the time
/// from its cause, plus [`TRIM_NS`]; the latest of these, and never later than the sequence ends.
pub fn trimmed(sequence: &Sequence, crossings_s: &[f64]) -> Result<Sequence> {
    if crossings_s.len() != 3 * sequence.measured.len() || sequence.measured.is_empty() {
        bail!("{} crossings for {} measured edges", crossings_s.len(), sequence.measured.len());
    }
    let mut stop_s = f64::MIN;
    for (output, crossings) in sequence.measured.iter().zip(crossings_s.chunks(3)) {
        let cause = sequence.edges[output.cause].time_s;
        let last = crossings.iter().copied().fold(f64::MIN, f64::max);
        if !crossings.iter().all(|at| at.is_finite()) || last <= cause {
            bail!("{} {}: crossings {crossings:?} do not follow their cause at {cause:e} s", output.pin, output.edge);
        }
        stop_s = stop_s.max(last + TRIM_SHARE * (last - cause) + TRIM_NS * 1e-9);
    }
    let mut found = sequence.clone();
    found.stop_s = stop_s.min(sequence.stop_s);
    Ok(found)
}

/// The sequence that measures an input pin's capacitance: the pin rises then falls at the quick
/// slew, with the other inputs held so that no output moves.
pub fn capacitance_sequence(kind: &CellKind, pin: &'static str, conditions: &Conditions) -> Result<Sequence> {
    let ramp = conditions.ramp_s(QUICK_SLEW_NS, Edge::Rise);
    let rise = 1.5e-9 + ramp;
    let fall = rise + 3.0e-9;
    let mut start: BTreeMap<&'static str, bool> = kind.inputs.iter().map(|(name, _)| (*name, false)).collect();
    let mut edges = Vec::new();
    if kind.ff.is_some() && pin != "RESET_B" {
        // The flip-flop is cleared at t = 0 and released, so Q stays 0 throughout.
        edges.push(InputEdge { pin: "RESET_B", time_s: 0.3e-9, high: true, slew_ns: QUICK_SLEW_NS });
    }
    start.insert(pin, false);
    edges.push(InputEdge { pin, time_s: rise, high: true, slew_ns: QUICK_SLEW_NS });
    edges.push(InputEdge { pin, time_s: fall, high: false, slew_ns: QUICK_SLEW_NS });
    check(kind, vec![Sequence { side_state: String::new(), start, edges, measured: Vec::new(), stop_s: fall + 3.0e-9 }]).map(|mut found| found.remove(0))
}

fn check(kind: &CellKind, sequences: Vec<Sequence>) -> Result<Vec<Sequence>> {
    for sequence in &sequences {
        for edge in &sequence.edges {
            if !kind.inputs.iter().any(|(name, _)| *name == edge.pin) {
                bail!("{}: the stimulus moves {}, which is no input of the cell", kind.name, edge.pin);
            }
        }
        if sequence.edges.windows(2).any(|pair| pair[1].time_s <= pair[0].time_s) {
            bail!("{}: the stimulus edges are not in time order", kind.name);
        }
    }
    Ok(sequences)
}

/// The node name of a pin in decks/arc_delay.sp.
pub fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

/// The PWL points of one input over a sequence, as `t v` pairs in seconds and volts.
pub fn pwl(sequence: &Sequence, pin: &str, conditions: &Conditions) -> Vec<(f64, f64)> {
    let start_high = sequence.start.get(pin).copied().unwrap_or(false);
    let level = |high: bool| if high { conditions.vdd } else { 0.0 };
    let mut points = vec![(0.0, level(start_high))];
    for edge in sequence.edges.iter().filter(|edge| edge.pin == pin) {
        let direction = if edge.high { Edge::Rise } else { Edge::Fall };
        let ramp = conditions.ramp_s(edge.slew_ns, direction);
        // The ramp crosses the input threshold at edge.time_s.
        let threshold = by_edge(&conditions.input_pct, direction) / 100.0;
        let share_before = if edge.high { threshold } else { 1.0 - threshold };
        let begin = edge.time_s - ramp * share_before;
        points.push((begin, level(!edge.high)));
        points.push((begin + ramp, level(edge.high)));
    }
    points
}

/// What each measured output edge gives: delay and transition in the library's time unit.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub delay: f64,
    pub transition: f64,
}

/// A job for one sequence at one load: alters for every input and load, the transient, and three
/// crossings (output threshold, slew lower, slew upper) per measured edge.
pub fn job(id: u64, label: String, deck: &[String], kind: &CellKind, sequence: &Sequence, load: f64, conditions: &Conditions) -> Job {
    let mut setup = Vec::new();
    for (pin, _) in kind.inputs {
        let points: Vec<String> = pwl(sequence, pin, conditions).iter().map(|(t, v)| format!("{t:.6e} {v:.6}")).collect();
        setup.push(format!("alter @v{}[pwl] = [ {} ]", node(pin), points.join(" ")));
    }
    for (pin, _) in kind.outputs {
        setup.push(format!("alter cload_{} = {:.6e}", node(pin), load * conditions.capacitance_f));
    }
    let mut crossings = Vec::new();
    for output in &sequence.measured {
        let cause = &sequence.edges[output.cause];
        let direction = if cause.high { Edge::Rise } else { Edge::Fall };
        let after = cause.time_s - conditions.ramp_s(cause.slew_ns, direction);
        for pct in [by_edge(&conditions.output_pct, output.edge), by_edge(&conditions.slew_lower_pct, output.edge), by_edge(&conditions.slew_upper_pct, output.edge)] {
            crossings.push(CrossingSpec {
                vector: format!("v({})", node(output.pin)),
                level_v: conditions.vdd * pct / 100.0,
                edge: output.edge,
                after_s: after,
                occurrence: Occurrence::First,
            });
        }
    }
    Job {
        id,
        label,
        deck: deck.to_vec(),
        seed: None,
        mismatch_off: false,
        setup,
        analysis: format!("tran {:e} {:.6e}", conditions.transient.max_step_ps * 1e-12, sequence.stop_s),
        point_limit: POINT_LIMIT,
        crossings,
        integrals: Vec::new(),
        reads: Vec::new(),
        vectors: Vec::new(),
        vector_points: Vec::new(),
        fresh_load: false,
        reads_after: Vec::new(),
    }
}

/// Delay and transition of each measured edge from a job's crossings (three per edge, in the
/// order `job` asks for them): delay = t(output threshold) - t(input threshold), transition =
/// |t(slew upper) - t(slew lower)| / slew_derate_from_library, in the library's time unit.
pub fn measured(sequence: &Sequence, crossings_s: &[f64], conditions: &Conditions) -> Result<Vec<Measured>> {
    if crossings_s.len() != 3 * sequence.measured.len() {
        bail!("{} crossings for {} measured edges", crossings_s.len(), sequence.measured.len());
    }
    let mut found = Vec::new();
    for (at, output) in sequence.measured.iter().enumerate() {
        let [middle, lower, upper] = [crossings_s[3 * at], crossings_s[3 * at + 1], crossings_s[3 * at + 2]];
        let delay_s = middle - sequence.edges[output.cause].time_s;
        let transition_s = (upper - lower).abs() / conditions.slew_derate;
        if delay_s <= 0.0 || transition_s <= 0.0 {
            bail!("{} {} came before its cause, or has no transition (delay {delay_s:e} s, transition {transition_s:e} s)", output.pin, output.edge);
        }
        found.push(Measured { delay: delay_s / conditions.time_s, transition: transition_s / conditions.time_s });
    }
    Ok(found)
}

/// The table kinds an output edge fills: its delay and its transition.
pub fn kinds_of(edge: Edge) -> [TableKind; 2] {
    [TableKind::of(edge, true), TableKind::of(edge, false)]
}

/// A charge job: the current of the pin's source integrated over each of its two edges (rise, then
/// fall), from the start of its ramp to 2 ns after its end.
#[allow(clippy::too_many_arguments)]
pub fn capacitance_job(id: u64, label: String, deck: &[String], kind: &CellKind, pin: &'static str, sequence: &Sequence, load: f64, conditions: &Conditions) -> Job {
    let mut job = job(id, label, deck, kind, sequence, load, conditions);
    for edge in sequence.edges.iter().filter(|edge| edge.pin == pin) {
        let direction = if edge.high { Edge::Rise } else { Edge::Fall };
        let ramp = conditions.ramp_s(edge.slew_ns, direction);
        let begin = edge.time_s - ramp;
        job.integrals.push(IntegralSpec { vector: format!("v{}#branch", node(pin)), from_s: begin, to_s: begin + 2.0 * ramp + 2.0e-9 });
    }
    job
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::cell::kinds::describe;

    /// The kit's thresholds at 1.8 V: 50% delays, 20-80% slews, ns and pF.
    pub(crate) fn kit_like() -> Conditions {
        Conditions {
            vdd: 1.8,
            time_s: 1e-9,
            capacitance_f: 1e-12,
            input_pct: [50.0, 50.0],
            output_pct: [50.0, 50.0],
            slew_lower_pct: [20.0, 20.0],
            slew_upper_pct: [80.0, 80.0],
            slew_derate: 1.0,
            transient: Transient { max_step_ps: 5.0, reltol: 1e-4 },
        }
    }

    #[test]
    fn a_ramp_of_the_index_slew() {
        // 20-80% in 0.06 ns: the full ramp is 0.1 ns, centred on the edge time.
        let conditions = kit_like();
        assert!((conditions.ramp_s(0.06, Edge::Rise) - 0.1e-9).abs() < 1e-18);
        let kind = describe("sky130_fd_sc_hd__clkbuf_4").unwrap();
        let sequences = arc_sequences(&kind, &kind.arcs[0], 0.06, 0.005, &conditions).unwrap();
        let points = pwl(&sequences[0], "A", &conditions);
        let rise = sequences[0].edges[0].time_s;
        assert!((points[1].0 - (rise - 0.05e-9)).abs() < 1e-18 && points[1].1 == 0.0);
        assert!((points[2].0 - (rise + 0.05e-9)).abs() < 1e-18 && points[2].1 == 1.8);
        // The falling edge goes from 1.8 V to 0 V.
        assert_eq!((points[3].1, points[4].1), (1.8, 0.0));
    }

    #[test]
    fn delay_and_transition_from_crossings() {
        let conditions = kit_like();
        let kind = describe("sky130_fd_sc_hd__clkbuf_4").unwrap();
        let sequence = &arc_sequences(&kind, &kind.arcs[0], 0.06, 0.005, &conditions).unwrap()[0];
        let (rise, fall) = (sequence.edges[0].time_s, sequence.edges[1].time_s);
        // Rise: 50% at +80 ps, 20% at +70 ps, 80% at +95 ps. Fall: 50% at +100 ps, 80% first at +90 ps, 20% at +120 ps.
        let crossings = [rise + 80e-12, rise + 70e-12, rise + 95e-12, fall + 100e-12, fall + 120e-12, fall + 90e-12];
        let found = measured(sequence, &crossings, &conditions).unwrap();
        assert!((found[0].delay - 0.080).abs() < 1e-9 && (found[0].transition - 0.025).abs() < 1e-9);
        assert!((found[1].delay - 0.100).abs() < 1e-9 && (found[1].transition - 0.030).abs() < 1e-9);
        // A crossing missing, or an output before its cause, fails.
        assert!(measured(sequence, &crossings[..5], &conditions).is_err());
        let early = [rise - 1e-12, rise + 70e-12, rise + 95e-12, fall + 100e-12, fall + 120e-12, fall + 90e-12];
        assert!(measured(sequence, &early, &conditions).is_err());
    }

    #[test]
    fn a_run_trimmed_after_its_last_crossing() {
        let conditions = kit_like();
        let kind = describe("sky130_fd_sc_hd__clkbuf_4").unwrap();
        let sequence = &arc_sequences(&kind, &kind.arcs[0], 0.06, 0.005, &conditions).unwrap()[0];
        let (rise, fall) = (sequence.edges[0].time_s, sequence.edges[1].time_s);
        // Fall: 50% at +100 ps, 20% last at +120 ps, so it ends 120 + 60 + 100 ps after the fall
        let crossings = [rise + 80e-12, rise + 70e-12, rise + 95e-12, fall + 100e-12, fall + 120e-12, fall + 90e-12];
        let found = trimmed(sequence, &crossings).unwrap();
        assert!((found.stop_s - (fall + 280e-12)).abs() < 1e-18, "{}", found.stop_s);
        assert_eq!((found.edges.clone(), found.measured.clone()), (sequence.edges.clone(), sequence.measured.clone()));

        // The rise edge decides when its own margin ends later: 700 + 350 + 100 ps after the rise
        assert!((fall - rise - 0.8e-9).abs() < 1e-18);
        let slow_rise = [rise + 600e-12, rise + 500e-12, rise + 700e-12, fall + 100e-12, fall + 120e-12, fall + 90e-12];
        let found = trimmed(sequence, &slow_rise).unwrap();
        assert!((found.stop_s - (rise + 1150e-12)).abs() < 1e-18, "{}", found.stop_s);

        // Never later than the sequence, and bad crossings fail
        let late = [rise + 80e-12, rise + 70e-12, rise + 95e-12, fall + 100e-12, fall + 120e-12, sequence.stop_s];
        assert_eq!(trimmed(sequence, &late).unwrap().stop_s, sequence.stop_s);
        assert!(trimmed(sequence, &crossings[..5]).is_err());
        let before = [rise - 1e-12, rise - 2e-12, rise - 3e-12, fall + 100e-12, fall + 120e-12, fall + 90e-12];
        assert!(trimmed(sequence, &before).is_err());
        let nan = [rise + 80e-12, f64::NAN, rise + 95e-12, fall + 100e-12, fall + 120e-12, fall + 90e-12];
        assert!(trimmed(sequence, &nan).is_err());
    }

    #[test]
    fn clear_waits_for_q_to_settle_at_its_load() {
        // Q rises with the load at the loading clock edge; at 0.322 pF a fixed 3 ns left it short
        // of the rail and the clear delay 97 ps fast.
        let conditions = kit_like();
        let kind = describe("sky130_fd_sc_hd__dfrtp_2").unwrap();
        for load in [0.0005, 0.322276] {
            for sequence in arc_sequences(&kind, &kind.arcs[1], 0.01, load, &conditions).unwrap() {
                let loaded = sequence.edges.iter().find(|edge| edge.pin == "CLK" && edge.high).unwrap().time_s;
                let cleared = sequence.edges.last().unwrap();
                let ramp_start = cleared.time_s - 0.5 * conditions.ramp_s(cleared.slew_ns, Edge::Fall);
                assert!(ramp_start - loaded >= conditions.window_s(QUICK_SLEW_NS, load), "{} at {load} pF: the clear ramp starts {:e} s after Q is loaded", sequence.side_state, ramp_start - loaded);
            }
        }
    }

    #[test]
    fn clear_has_four_side_states() {
        let conditions = kit_like();
        let kind = describe("sky130_fd_sc_hd__dfrtp_2").unwrap();
        let sequences = arc_sequences(&kind, &kind.arcs[1], 0.1, 0.01, &conditions).unwrap();
        let states: Vec<&str> = sequences.iter().map(|sequence| sequence.side_state.as_str()).collect();
        assert_eq!(states, ["CLK=0 D=0", "CLK=0 D=1", "CLK=1 D=0", "CLK=1 D=1"]);
        for sequence in &sequences {
            let last = sequence.edges.last().unwrap();
            assert_eq!((last.pin, last.high), ("RESET_B", false));
        }
    }
}
