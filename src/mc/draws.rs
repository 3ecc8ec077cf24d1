//! The draw-only Monte Carlo: many instances of every transistor size the cells use in one deck,
//! `mc_source` under a fixed seed a job, and a read of every instance's draws. It measures the
//! law ngspice draws from, apart from the sigma the sensitivity path steps each transistor by.

use crate::cell::netlist::Netlist;
use crate::device::lut::Lut;
use crate::device::sweep::{draw_read, is_pfet, LawRow, Role, Size, BINNED_ONLY, DEVICES};
use crate::kit::mismatch::MismatchKit;
use crate::mc::stats;
use crate::spice::deck;
use crate::spice::job::{Job, Outcome};
use anyhow::{anyhow, ensure, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// Points of the operating point that closes each job.
const OP_POINT_LIMIT: u64 = 1_000;

/// One size's pool: `draws[d][p]` is draw d of parameter p, the read value less the nominal read
/// with the mismatch switch off (V, or m for toxe).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PoolSize {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub bin: String,
    pub parameters: Vec<String>,
    pub nominal: Vec<f64>,
    pub draws: Vec<Vec<f64>>,
}

/// build/gate/CORNER/draws.json
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DrawPool {
    pub corner: String,
    pub instances: u64,
    pub first_seed: u64,
    pub last_seed: u64,
    pub sizes: Vec<PoolSize>,
}

impl DrawPool {
    pub fn read(path: &Path) -> Result<DrawPool> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {} (run `utsig run`)", path.display()))?;
        let pool: DrawPool = crate::files::parse_json(&text, path, "a draw pool")?;
        for size in &pool.sizes {
            ensure!(size.draws.len() >= 2, "{}: {} W {} L {} has {} draws", path.display(), size.device, size.w_um, size.l_um, size.draws.len());
            ensure!(size.draws.iter().all(|draw| draw.len() == size.parameters.len() && draw.iter().all(|value| value.is_finite())), "{}: {} W {} L {} has a draw that is short or not finite", path.display(), size.device, size.w_um, size.l_um);
        }
        Ok(pool)
    }

    /// The pool of a transistor's size.
    pub fn size(&self, device: &str, w_um: f64, l_um: f64) -> Result<&PoolSize> {
        self.sizes.iter().find(|size| size.device == device && size.w_um == w_um && size.l_um == l_um).ok_or_else(|| anyhow!("the draw pool has no {device} W {w_um} L {l_um} um"))
    }
}

/// The distinct transistor sizes of the cells, in device, W, L order, with the kit's laws and bin.
pub fn sizes(netlists: &[Netlist], mismatch: &MismatchKit) -> Result<Vec<Size>> {
    let mut found: Vec<Size> = Vec::new();
    for netlist in netlists {
        for transistor in &netlist.transistors {
            ensure!(DEVICES.contains(&transistor.model.as_str()), "{}: transistor {} is a {}, whose draws Utsig does not read", netlist.cell, transistor.name, transistor.model);
            if found.iter().any(|size| size.device == transistor.model && size.w_um == transistor.w_um && size.l_um == transistor.l_um) {
                continue;
            }
            let bin = mismatch.bin(&transistor.model, transistor.w_um, transistor.l_um)?;
            let laws = mismatch.laws(&transistor.model, transistor.w_um, transistor.l_um, 1.0)?;
            found.push(Size { device: transistor.model.clone(), w_um: transistor.w_um, l_um: transistor.l_um, role: Role::Cell, laws: laws.iter().map(LawRow::from).collect(), bin: bin.model });
        }
    }
    found.sort_by(|a, b| a.device.cmp(&b.device).then(a.w_um.total_cmp(&b.w_um)).then(a.l_um.total_cmp(&b.l_um)));
    Ok(found)
}

fn instance(size: usize, copy: u64) -> String {
    format!("x{}_{copy}", size + 1)
}

/// The instance lines: `instances` copies of each size, each biased on.
pub fn instance_lines(sizes: &[Size], instances: u64) -> Vec<String> {
    let mut lines = Vec::new();
    for (at, size) in sizes.iter().enumerate() {
        lines.push(format!("* {} W {} L {} um", size.device, size.w_um, size.l_um));
        for copy in 0..instances {
            let terminals = if is_pfet(&size.device) { "0 0 vdd vdd" } else { "vdd vdd 0 0" };
            lines.push(format!("{} {terminals} {} w={} l={}", instance(at, copy), size.device, size.w_um, size.l_um));
        }
    }
    lines
}

pub fn deck(root: &Path, models: &Path, section: &str, vdd: f64, temp_c: f64, sizes: &[Size], instances: u64) -> Result<Vec<String>> {
    let mut values = BTreeMap::new();
    values.insert("title", format!("utsig draw pool, {} sizes of {instances} instances, {section}", sizes.len()));
    values.insert("models", models.display().to_string());
    values.insert("section", section.to_string());
    values.insert("vdd_v", format!("{vdd}"));
    values.insert("temp_c", format!("{temp_c}"));
    values.insert("devices", instance_lines(sizes, instances).join("\n"));
    deck::expand(&root.join("decks/draw_pool.sp"), &values)
}

/// Every draw's read, size by size, copy by copy, parameter by parameter.
fn reads(sizes: &[Size], instances: u64) -> Vec<String> {
    let mut found = Vec::new();
    for (at, size) in sizes.iter().enumerate() {
        for copy in 0..instances {
            found.extend(size.laws.iter().map(|law| draw_read(&instance(at, copy), &size.device, &size.bin, &law.parameter)));
        }
    }
    found
}

/// The nominal job (mismatch off) and `count` seeded jobs, seeds seed_base + j.
pub fn jobs(deck: &[String], sizes: &[Size], instances: u64, count: u64, seed_base: u64) -> Result<Vec<Job>> {
    let base = Job {
        id: 0,
        label: "draw pool nominal".to_string(),
        deck: deck.to_vec(),
        seed: None,
        mismatch_off: true,
        setup: Vec::new(),
        analysis: "op".to_string(),
        point_limit: OP_POINT_LIMIT,
        crossings: Vec::new(),
        integrals: Vec::new(),
        reads: reads(sizes, instances),
        vectors: Vec::new(),
        vector_points: Vec::new(),
        fresh_load: false,
        reads_after: Vec::new(),
    };
    let mut jobs = vec![base.clone()];
    for index in 0..count {
        let seed = stats::sample_seed(seed_base, index)?;
        let mut job = base.clone();
        job.id = index + 1;
        job.label = format!("draw pool job {index} (seed {seed})");
        job.mismatch_off = false;
        job.seed = Some(seed);
        jobs.push(job);
    }
    Ok(jobs)
}

/// The pool from the jobs' answers: each size's first `wanted` draws, in job then copy order.
/// A failed job, a missing answer, a short read or a nominal that differs between copies of one
/// size fails; no draw is dropped or replaced.
pub fn collect(corner: &str, sizes: &[Size], instances: u64, jobs: &[Job], answers: Vec<Result<Outcome, String>>, wanted: u64) -> Result<DrawPool> {
    ensure!(answers.len() == jobs.len(), "{} answers for {} draw pool jobs", answers.len(), jobs.len());
    ensure!(jobs.len() >= 2, "a draw pool needs its nominal job and at least one seeded job");
    let per_job: usize = sizes.iter().map(|size| size.laws.len()).sum::<usize>() * instances as usize;
    let mut outcomes = Vec::with_capacity(answers.len());
    for (job, answer) in jobs.iter().zip(answers) {
        let outcome = answer.map_err(|error| anyhow!("{}: {error}", job.label))?;
        ensure!(outcome.reads.len() == per_job, "{}: {} draws read, where {per_job} were asked for", job.label, outcome.reads.len());
        outcomes.push(outcome);
    }
    let available = (jobs.len() as u64 - 1) * instances;
    ensure!(available >= wanted, "{available} draws of each size from {} jobs, where {wanted} are wanted", jobs.len() - 1);

    let mut found = Vec::new();
    let mut offset = 0;
    for size in sizes {
        let parameters = size.laws.len();
        let at = |copy: u64, parameter: usize| offset + copy as usize * parameters + parameter;
        let nominal: Vec<f64> = (0..parameters).map(|parameter| outcomes[0].reads[at(0, parameter)]).collect();
        for copy in 1..instances {
            for (parameter, value) in nominal.iter().enumerate() {
                let other = outcomes[0].reads[at(copy, parameter)];
                ensure!(other == *value, "{} W {} L {}: copy {copy} reads {} nominal {other}, copy 0 reads {value}", size.device, size.w_um, size.l_um, size.laws[parameter].parameter);
            }
        }
        let mut draws = Vec::with_capacity(wanted as usize);
        'jobs: for outcome in &outcomes[1..] {
            for copy in 0..instances {
                if draws.len() as u64 == wanted {
                    break 'jobs;
                }
                draws.push((0..parameters).map(|parameter| outcome.reads[at(copy, parameter)] - nominal[parameter]).collect::<Vec<f64>>());
            }
        }
        found.push(PoolSize { device: size.device.clone(), w_um: size.w_um, l_um: size.l_um, bin: size.bin.clone(), parameters: size.laws.iter().map(|law| law.parameter.clone()).collect(), nominal, draws });
        offset += parameters * instances as usize;
    }
    let first_seed = jobs[1].seed.context("a draw pool job without a seed")?;
    let last_seed = jobs[jobs.len() - 1].seed.context("a draw pool job without a seed")?;
    Ok(DrawPool { corner: corner.to_string(), instances, first_seed, last_seed, sizes: found })
}

/// The weights that turn a transistor's draws into a threshold equivalent (V): 1 for the
/// continuous models' delvto; for special_nfet_01v8, whose mismatch sits in vth0, voff and toxe,
/// each parameter's slope of Id over the slope of Id in vth0, from the device table at this size
/// and |Vgs| = vdd. delvto adds to vth0 in the model, so the equivalent is the delvto that moves
/// Id as the three draws together do.
pub fn threshold_weights(device: &str, w_um: f64, l_um: f64, parameters: &[String], lut: &Lut, vdd: f64) -> Result<Vec<f64>> {
    if device != BINNED_ONLY {
        ensure!(parameters == ["delvto"], "{device} draws {parameters:?}, not delvto alone");
        return Ok(vec![1.0]);
    }
    let entry = lut
        .grid
        .iter()
        .find(|entry| entry.device == device && entry.w_um == w_um && entry.l_um == l_um && entry.vgs_v == vdd)
        .ok_or_else(|| anyhow!("the device table has no {device} W {w_um} L {l_um} um at {vdd} V"))?;
    let slope = |name: &str| -> Result<f64> {
        let at = entry.slopes_names.iter().position(|own| own == name).ok_or_else(|| anyhow!("the device table has no slope of Id in {name} for {device} W {w_um} L {l_um}"))?;
        Ok(entry.sigma_id.slopes[at])
    };
    let threshold = slope("vth0")?;
    ensure!(threshold != 0.0 && threshold.is_finite(), "{device} W {w_um} L {l_um}: Id does not move with vth0");
    parameters.iter().map(|name| Ok(slope(name)? / threshold)).collect()
}

/// A draw's threshold equivalent: sum_p weights[p] draw[p] (V).
pub fn equivalent(weights: &[f64], draw: &[f64]) -> f64 {
    weights.iter().zip(draw).map(|(weight, value)| weight * value).sum()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::lut::Entry;
    use crate::device::stats::Estimate;

    fn size(device: &str, laws: &[&str]) -> Size {
        Size {
            device: device.into(),
            w_um: 0.42,
            l_um: 0.15,
            role: Role::Cell,
            laws: laws.iter().map(|name| LawRow { parameter: name.to_string(), nominal: 0.0, sigma: 0.05, origin: String::new() }).collect(),
            bin: format!("{device}__model.7"),
        }
    }

    fn outcome(reads: Vec<f64>) -> Result<Outcome, String> {
        Ok(Outcome { crossings_s: Vec::new(), integrals: Vec::new(), reads, vectors: Vec::new(), points: 1, reads_after: Vec::new() })
    }

    #[test]
    fn instances_reads_and_seeds() {
        let sizes = [size("sky130_fd_pr__pfet_01v8_hvt", &["delvto"]), size(BINNED_ONLY, &["toxe", "vth0", "voff"])];
        let lines = instance_lines(&sizes, 2);
        assert_eq!(lines[1], "x1_0 0 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15");
        assert_eq!(lines[4], format!("x2_0 vdd vdd 0 0 {BINNED_ONLY} w=0.42 l=0.15"));
        let names = reads(&sizes, 2);
        assert_eq!(names.len(), 2 + 6);
        assert_eq!(names[1], "@m.x1_1.msky130_fd_pr__pfet_01v8_hvt[delvto]");
        assert_eq!(names[3], format!("@x2_0:{BINNED_ONLY}__model.7[vth0]"));
        let found = jobs(&["* t".into(), ".end".into()], &sizes, 2, 3, 100).unwrap();
        assert_eq!(found.len(), 4);
        assert!(found[0].mismatch_off && found[0].seed.is_none());
        assert_eq!(found.iter().skip(1).map(|job| job.seed.unwrap()).collect::<Vec<_>>(), [100, 101, 102]);
    }

    #[test]
    fn draws_are_reads_less_the_nominal_in_job_then_copy_order() {
        let sizes = [size("sky130_fd_pr__nfet_01v8", &["delvto"])];
        let jobs = jobs(&["* t".into(), ".end".into()], &sizes, 2, 2, 1).unwrap();
        let answers = vec![outcome(vec![0.01, 0.01]), outcome(vec![0.02, 0.03]), outcome(vec![0.05, 0.07])];
        let pool = collect("tt", &sizes, 2, &jobs, answers.clone(), 3).unwrap();
        let draws: Vec<f64> = pool.sizes[0].draws.iter().map(|draw| draw[0]).collect();
        assert_eq!(draws.len(), 3);
        for (got, want) in draws.iter().zip([0.01, 0.02, 0.04]) {
            assert!((got - want).abs() < 1e-15, "{draws:?}");
        }
        assert_eq!((pool.first_seed, pool.last_seed), (1, 2));

        // more draws than the jobs give, a failed job, a short read, copies that disagree at nominal
        assert!(collect("tt", &sizes, 2, &jobs, answers.clone(), 5).is_err());
        let mut failed = answers.clone();
        failed[2] = Err("Timestep too small".into());
        assert!(collect("tt", &sizes, 2, &jobs, failed, 3).unwrap_err().to_string().contains("Timestep too small"));
        let mut short = answers.clone();
        short[1] = outcome(vec![0.02]);
        assert!(collect("tt", &sizes, 2, &jobs, short, 3).is_err());
        let mut apart = answers;
        apart[0] = outcome(vec![0.01, 0.011]);
        assert!(collect("tt", &sizes, 2, &jobs, apart, 3).unwrap_err().to_string().contains("nominal"));
    }

    #[test]
    fn threshold_weights_of_both_kinds() {
        let estimate = Estimate { plain: 0.0, plain_low: 0.0, plain_high: 0.0, paired: 0.0, paired_low: 0.0, paired_high: 0.0, slopes: vec![-2.0e5, -4.0e-5, 1.0e-5], surrogate_law: 0.0, surrogate_sample: 0.0, residual: 0.0 };
        let entry = Entry { device: BINNED_ONLY.into(), w_um: 0.36, l_um: 0.15, vgs_v: 1.8, id_a: 1e-4, gm_s: 1e-4, sigma_id: estimate, slopes_names: vec!["toxe".into(), "vth0".into(), "voff".into()] };
        let lut = Lut { devices: vec![BINNED_ONLY.into()], vgs_v: vec![1.8], grid: vec![entry], unseen: Vec::new() };
        let names: Vec<String> = ["toxe", "vth0", "voff"].iter().map(|name| name.to_string()).collect();
        // weights: slope over the vth0 slope, so vth0's own weight is 1 and a toxe draw of
        // 1e-11 m moves the equivalent by (-2e5 / -4e-5) 1e-11 = 5e-2 V
        let weights = threshold_weights(BINNED_ONLY, 0.36, 0.15, &names, &lut, 1.8).unwrap();
        assert!((weights[0] - 5e9).abs() < 1e-3 && weights[1] == 1.0 && (weights[2] + 0.25).abs() < 1e-15, "{weights:?}");
        assert!((equivalent(&weights, &[1e-11, 0.01, 0.004]) - (0.05 + 0.01 - 0.001)).abs() < 1e-15);
        assert_eq!(threshold_weights("sky130_fd_pr__nfet_01v8", 0.42, 0.15, &["delvto".to_string()], &lut, 1.8).unwrap(), [1.0]);
        assert!(threshold_weights(BINNED_ONLY, 0.39, 0.15, &names, &lut, 1.8).is_err());
        assert!(threshold_weights(BINNED_ONLY, 0.36, 0.15, &names, &lut, 1.5).is_err());
        assert!(threshold_weights("sky130_fd_pr__nfet_01v8", 0.42, 0.15, &["vth0".to_string()], &lut, 1.8).is_err());
    }
}
