//! The digest's ngspice rows come from the libngspice this process really loaded.

use utsig::digest::{loaded_ngspice, ngspice_inputs};

#[test]
fn the_loaded_libngspice_is_named() {
    let ngspice = loaded_ngspice().expect("libngspice 45 loads");
    assert_eq!(ngspice.version, "45");
    let name = ngspice.library.file_name().unwrap().to_string_lossy().into_owned();
    assert!(name.starts_with("libngspice") && ngspice.library.is_absolute() && ngspice.library.is_file(), "{}", ngspice.library.display());

    // the file itself, not a link to it
    assert!(std::fs::symlink_metadata(&ngspice.library).unwrap().is_file());
    assert!(std::fs::read(&ngspice.library).unwrap().starts_with(b"\x7fELF"));
    let rows = ngspice_inputs(&ngspice).unwrap();
    assert_eq!(rows.iter().map(|row| row.name.as_str()).collect::<Vec<_>>(), ["ngspice:library", "ngspice:version"]);
}
