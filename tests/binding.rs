//! The binding on tiny decks. libngspice is global to a process, so the cases run in order in
//! one test function.

use utsig::spice::session::{RunLimits, Session};
use utsig::spice::warnings::Harmless;

/// An RC low-pass driven by a step: v(out) = 1 - exp(-t / RC), so the 50% time is R C ln 2.
/// R = 1 kohm, C = 1 pF: 0.693147 ns.
fn rc_deck() -> Vec<String> {
    ["* rc low-pass", "vin in 0 pwl(0 0 1p 1)", "r1 in out 1k", "c1 out 0 1p", ".end"].iter().map(|line| line.to_string()).collect()
}

/// The RC deck with one more line before `.end`.
fn rc_deck_with(line: &str) -> Vec<String> {
    let mut deck = rc_deck();
    deck.insert(4, line.to_string());
    deck
}

/// A level-1 CMOS inverter driven by fast edges, on which ngspice rejects some time steps.
fn inverter_deck() -> Vec<String> {
    [
        "* cmos inverter",
        ".option method=gear reltol=1e-4",
        "vdd vdd 0 1.8",
        "vin in 0 pwl(0 0 0.5n 0 0.52n 1.8 2n 1.8 2.02n 0)",
        "mp out in vdd vdd pm w=2u l=0.15u",
        "mn out in 0 0 nm w=1u l=0.15u",
        "c1 out 0 5f",
        ".model nm nmos level=1 vto=0.4 kp=200u cgso=0.3n cgdo=0.3n",
        ".model pm pmos level=1 vto=-0.4 kp=80u cgso=0.3n cgdo=0.3n",
        ".end",
    ]
    .iter()
    .map(|line| line.to_string())
    .collect()
}

/// A list that accepts ngspice's warning about an initial condition on a node the deck lacks.
const ACCEPTS_IC: &[Harmless] = &[Harmless { text: "Warning : IC on non-existent node - *, ignored", reason: "the condition is ignored and the deck is otherwise correct" }];

const OPEN: RunLimits = RunLimits { points: 1_000_000, rejected: 1_000_000 };

fn crossing(time: &[f64], volts: &[f64], level: f64) -> f64 {
    for at in 1..time.len() {
        if volts[at - 1] < level && volts[at] >= level {
            let share = (level - volts[at - 1]) / (volts[at] - volts[at - 1]);
            return time[at - 1] + share * (time[at] - time[at - 1]);
        }
    }
    panic!("no crossing of {level}");
}

#[test]
fn binding_on_tiny_decks() {
    let mut session = Session::open(None, None).expect("libngspice 45 loads");
    assert_eq!(session.version(), "45");

    // Hand calculation: 50% delay within 1% of R C ln 2
    session.load_circuit(&rc_deck()).unwrap();
    let counts = session.run_background("tran 1p 4n", OPEN).unwrap();
    assert!(counts.points > 10, "{counts:?}");
    let time = session.vector("time").unwrap();
    let out = session.vector("v(out)").unwrap();
    let delay = crossing(&time, &out, 0.5) - 0.5e-12;
    let expected = 1e3 * 1e-12 * std::f64::consts::LN_2;
    assert!((delay / expected - 1.0).abs() < 0.01, "delay {delay} against R C ln 2 = {expected}");

    // A DC sweep: its points, by hand (I = V / 1k), and its point limit
    let mut deck = rc_deck_with("vdc nd 0 0");
    deck.insert(5, "rdc nd 0 1k".into());
    session.load_circuit(&deck).unwrap();
    let counts = session.run_background("dc vdc 0 1 0.25", OPEN).unwrap();
    assert_eq!((counts.points, counts.steps), (5, 0), "{counts:?}");
    let current = session.vector("vdc#branch").unwrap();
    assert_eq!(current.len(), 5);
    assert!((current[4] + 1e-3).abs() < 1e-9, "{current:?}");
    let error = session.run_background("dc vdc 0 1 0.25", RunLimits { points: 4, ..OPEN }).expect_err("a sweep past its point limit must fail").to_string();
    assert!(error.contains("points, past its limit"), "{error}");

    // A halted sweep can leave its circuit in progress, and the next analysis then warns
    // "losing old state". A worker drops its session after a failed job, so we do too.
    drop(session);
    let mut session = Session::open(None, None).unwrap();

    // Limits by count: exactly at each passes, one below fails
    session.load_circuit(&inverter_deck()).unwrap();
    let counts = session.run_background("tran 5p 4n", OPEN).unwrap();
    assert!(counts.rejected > 0, "the inverter rejected no step: {counts:?}");
    // Every point, the one at t = 0 too, is an accepted time point.
    assert_eq!(counts.steps, counts.points + counts.rejected, "ngspice's steps were not counted: {counts:?}");
    let exact = RunLimits { points: counts.points, rejected: counts.rejected };
    assert_eq!(session.run_background("tran 5p 4n", exact).unwrap(), counts);
    let error = session.run_background("tran 5p 4n", RunLimits { points: counts.points - 1, ..exact }).expect_err("a run past its point limit must fail").to_string();
    assert!(error.contains("points, past its limit"), "{error}");
    session.load_circuit(&inverter_deck()).unwrap();
    let error = session.run_background("tran 5p 4n", RunLimits { rejected: counts.rejected - 1, ..exact }).expect_err("a run past its rejected-step limit must fail").to_string();
    assert!(error.contains("rejected time steps") && error.contains("past its limit"), "{error}");

    // A deck with an error fails its job; the session is then dead and refuses commands.
    let failed = session.load_circuit(&rc_deck_with("c2 out 0 nonsense_value")).and_then(|_| session.run_background("tran 1p 4n", OPEN).map(|_| ()));
    assert!(failed.is_err(), "a deck with an unknown value must fail");
    assert!(session.is_dead());
    assert!(session.command("echo refused").is_err());
    drop(session);

    // A garbled capacitor value fails at the load, before any transient, quoting the warning
    // and the deck line it names.
    let mut session = Session::open(None, None).expect("libngspice loads again after an error");
    let plots = session.plots_started();
    let error = format!("{:#}", session.load_circuit(&rc_deck_with("c2 out 0 1.95O1e-16")).expect_err("a garbled capacitor value must fail the load"));
    assert!(error.contains("warning, can't find model '1.95o1e-16' from line") && error.contains("c2 out 0 1.95o1e-16"), "{error}");
    assert_eq!(session.plots_started(), plots);
    assert!(session.is_dead());
    drop(session);

    // A floating node: ngspice's singular-matrix warning halts and fails the run.
    let mut session = Session::open(None, None).unwrap();
    session.load_circuit(&rc_deck_with("c2 fl1 fl2 1p")).unwrap();
    let error = format!("{:#}", session.run_background("tran 1p 4n", OPEN).expect_err("a floating node must fail the run"));
    assert!(error.contains("Warning: singular matrix:  check node fl2"), "{error}");
    assert!(session.is_dead());
    drop(session);

    // The same warning passes when the list has it, and fails when it does not.
    let mut session = Session::open(None, None).unwrap();
    session.set_harmless(ACCEPTS_IC).unwrap();
    session.load_circuit(&rc_deck_with(".ic v(nosuch)=1")).unwrap();
    session.run_background("tran 1p 4n", OPEN).expect("a listed warning passes");
    let listed = crossing(&session.vector("time").unwrap(), &session.vector("v(out)").unwrap(), 0.5) - 0.5e-12;
    assert!((listed - delay).abs() < 1e-15);
    drop(session);
    let mut session = Session::open(None, None).unwrap();
    let failed = session.load_circuit(&rc_deck_with(".ic v(nosuch)=1")).and_then(|_| session.run_background("tran 1p 4n", OPEN).map(|_| ()));
    let error = format!("{:#}", failed.expect_err("an unlisted warning must fail the job"));
    assert!(error.contains("Warning : IC on non-existent node - nosuch, ignored"), "{error}");
    drop(session);

    // An alter of a device that is not there is an error too.
    let mut session = Session::open(None, None).unwrap();
    session.load_circuit(&rc_deck()).unwrap();
    assert!(session.command("alter nosuchdevice = 3").is_err());
    drop(session);

    // A fresh session in the same process gives the same delay.
    let mut session = Session::open(None, None).unwrap();
    session.load_circuit(&rc_deck()).unwrap();
    session.run_background("tran 1p 4n", OPEN).unwrap();
    let again = crossing(&session.vector("time").unwrap(), &session.vector("v(out)").unwrap(), 0.5) - 0.5e-12;
    assert!((again - delay).abs() < 1e-15);

    // A quit request (ControlledExit) fails the job; the process lives and a new session loads.
    let error = session.command("quit").map(|_| ()).unwrap_err().to_string();
    assert!(error.contains("exited"), "{error}");
    assert!(session.is_dead());
    drop(session);
    let mut fresh = Session::open(None, None).expect("a fresh libngspice after an exit");
    fresh.load_circuit(&rc_deck()).unwrap();
    fresh.run_background("tran 1p 4n", OPEN).unwrap();
    drop(fresh);

    // Unloading right after a run is safe: ngspice's background thread has gone when the run
    // returns. A command between the run and the unload (here `bg_halt`) made this crash the
    // process in most tries while the thread was not waited for.
    for _ in 0..5 {
        let mut session = Session::open(None, None).unwrap();
        session.load_circuit(&rc_deck()).unwrap();
        session.run_background("tran 1p 4n", OPEN).unwrap();
        session.command("bg_halt").unwrap();
    }
}
