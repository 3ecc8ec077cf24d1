//! The binding on tiny decks: a hand calculation, an error that must fail the job, and the
//! process going on afterwards. Each test runs in its own process (libngspice is global), so
//! they live in one test function that runs its cases in order.

use utsig::spice::session::Session;

/// An RC low-pass driven by a step: v(out) = 1 - exp(-t / RC), so the 50% time is R C ln 2.
/// R = 1 kohm, C = 1 pF: 0.693147 ns.
fn rc_deck() -> Vec<String> {
    [
        "* rc low-pass",
        "vin in 0 pwl(0 0 1p 1)",
        "r1 in out 1k",
        "c1 out 0 1p",
        ".end",
    ]
    .iter()
    .map(|line| line.to_string())
    .collect()
}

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

    // 1. Hand calculation: 50% delay within 1% of R C ln 2.
    session.load_circuit(&rc_deck()).unwrap();
    let points = session.run_background("tran 1p 4n", 1_000_000).unwrap();
    assert!(points > 10);
    let time = session.vector("time").unwrap();
    let out = session.vector("v(out)").unwrap();
    let delay = crossing(&time, &out, 0.5) - 0.5e-12;
    let expected = 1e3 * 1e-12 * std::f64::consts::LN_2;
    assert!((delay / expected - 1.0).abs() < 0.01, "delay {delay} against R C ln 2 = {expected}");

    // 2. A point limit by count halts the run and fails it.
    let error = session.run_background("tran 1p 4n", 5).unwrap_err().to_string();
    assert!(error.contains("past its limit"), "{error}");

    // 3. A deck with an error fails its job, and the session goes on.
    let mut bad = rc_deck();
    bad.insert(3, "c2 out 0 nonsense_value".to_string());
    let failed = session.load_circuit(&bad).and_then(|_| session.run_background("tran 1p 4n", 1_000_000).map(|_| ()));
    assert!(failed.is_err(), "a deck with an unknown value must fail");

    // ngspice's state after an error is not trusted: the session is dead and is loaded again.
    assert!(session.is_dead());
    assert!(session.command("echo refused").is_err());
    drop(session);

    // 4. In the same process a fresh session simulates; an alter of a device that is not there
    // is an error too.
    let mut session = Session::open(None, None).expect("libngspice loads again after an error");
    session.load_circuit(&rc_deck()).unwrap();
    assert!(session.command("alter nosuchdevice = 3").is_err());
    drop(session);
    let mut session = Session::open(None, None).unwrap();
    session.load_circuit(&rc_deck()).unwrap();
    session.run_background("tran 1p 4n", 1_000_000).unwrap();
    let again = crossing(&session.vector("time").unwrap(), &session.vector("v(out)").unwrap(), 0.5) - 0.5e-12;
    assert!((again - delay).abs() < 1e-15);

    // 5. A quit request (ControlledExit) fails the job; the process lives and a new session loads.
    let error = session.command("quit").map(|_| ()).unwrap_err().to_string();
    assert!(error.contains("exited"), "{error}");
    assert!(session.is_dead());
    drop(session);
    let mut fresh = Session::open(None, None).expect("a fresh libngspice after an exit");
    fresh.load_circuit(&rc_deck()).unwrap();
    fresh.run_background("tran 1p 4n", 1_000_000).unwrap();
}
