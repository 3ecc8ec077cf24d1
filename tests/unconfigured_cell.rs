//! `utsig sigma`, `char` and `mc` refuse a cell that utsig.toml does not configure, before any
//! file under build/ is read or made.

use std::path::PathBuf;
use std::process::Command;

const CONFIG: &str = r#"kit = "$PDK_ROOT/sky130A"
corner = "tt"
cells = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_2"]
seed_base = 20261219
jobs = 1
[transient.nominal]
max_step_ps = 5
reltol = 1e-4
[transient.sensitivity]
max_step_ps = 5
reltol = 1e-4
[transient.monte_carlo]
max_step_ps = 5
reltol = 1e-4
[sigma]
k = 1.0
noise_ps = 0.015
transition_noise_ps = 0.02
full = []
"#;

fn project() -> PathBuf {
    let folder = std::env::temp_dir().join(format!("utsig-unconfigured-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("build/char/tt")).unwrap();
    std::fs::write(folder.join("utsig.toml"), CONFIG).unwrap();
    folder
}

#[test]
fn every_cell_command_refuses_an_unconfigured_cell() {
    let folder = project();
    let config = folder.join("utsig.toml");
    for cell in ["nokit_cell", "sky130_fd_sc_hd__inv_1"] {
        std::fs::write(folder.join(format!("build/char/tt/{cell}.json")), "{}").unwrap();
        for command in [vec!["sigma", cell], vec!["sigma", "--full", cell], vec!["char", cell], vec!["mc", cell]] {
            let output = Command::new(env!("CARGO_BIN_EXE_utsig")).arg("--config").arg(&config).args(&command).output().unwrap();
            let stderr = String::from_utf8_lossy(&output.stderr);
            assert_eq!(output.status.code(), Some(1), "utsig {command:?}: {stderr}");
            let words = [&format!("cell {cell} is not configured"), &config.display().to_string(), "lists only sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dfrtp_2"];
            assert!(words.iter().all(|words| stderr.contains(*words)), "utsig {command:?}: {stderr}");
        }
    }
    let made: Vec<String> = std::fs::read_dir(folder.join("build")).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    assert_eq!(made, ["char"]);
    std::fs::remove_dir_all(&folder).unwrap();
}
