use utsig::spice::session::Session;
#[test]
fn mc_probe() {
    std::env::set_current_dir("/tmp/exp").unwrap();
    let mut s = Session::open(None, Some(std::path::Path::new("/tmp/exp/probe.log"))).unwrap();
    let deck: Vec<String> = std::fs::read_to_string("/tmp/exp/t2.sp").unwrap().lines().map(|l| l.to_string()).collect();
    s.load_circuit(&deck).unwrap();
    for seed in 1u64..8 {
        s.command(&format!("setseed {seed}")).unwrap();
        s.command("mc_source").unwrap();
        let a = s.vector("@m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]").unwrap()[0];
        let b = s.vector("@m.xdut.x3.msky130_fd_pr__pfet_01v8_hvt[delvto]").unwrap()[0];
        let c = s.vector("@m.xdut.x5.msky130_fd_pr__nfet_01v8[delvto]").unwrap()[0];
        eprintln!("seed {seed}: x0 {a:.5} x3 {b:.5} x5 {c:.5}");
    }
}
