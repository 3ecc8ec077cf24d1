//! `utsig mc` refuses a sample count outside its range before anything is built or written.

use std::path::Path;
use std::process::Command;

#[test]
fn a_refused_count_leaves_no_file() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = std::env::temp_dir().join(format!("utsig-mc-count-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let config = folder.join("utsig.toml");
    std::fs::copy(root.join("utsig.toml"), &config).unwrap();
    for count in ["0", "1", "100001"] {
        let output = Command::new(env!("CARGO_BIN_EXE_utsig"))
            .arg("--config")
            .arg(&config)
            .args(["--jobs", "1", "mc", "sky130_fd_sc_hd__clkbuf_4", "--samples", count])
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "--samples {count}: {stderr}");
        assert!(stderr.contains(&format!("--samples {count} is outside 2 to 100000")), "{stderr}");
        assert!(output.stdout.is_empty(), "--samples {count} printed {}", String::from_utf8_lossy(&output.stdout));

        // Only the configuration is in the project's folder: no build folder, cache or samples.
        let left: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        assert_eq!(left, ["utsig.toml"], "--samples {count}");
    }
    std::fs::remove_dir_all(&folder).ok();
}
