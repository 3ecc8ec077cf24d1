//! The result cache.
//!
//! A result is stored under the SHA-256 of everything that decides it: the expanded deck text,
//! the sweep, the measurement spec, the seed, the ngspice version, the size and modification
//! time of each model file the deck reads, and the stamp of the worker code that ran it. The
//! store is one JSON file per hash, `build/cache/<first 2 hex digits>/<hash>.json`, written to a
//! temporary name in the same folder and renamed into place, so an interrupted run leaves no half
//! result. A file that fails to parse is a miss, counted as garbled, and removed so that the next
//! `put` rewrites it. Numbers come back bit for bit, because serde_json is built with its
//! float_roundtrip feature (its default parser can be 2 ULP off).

use anyhow::{bail, Context};
use serde::de::DeserializeOwned;
use serde::Serialize;
use sha2::{Digest, Sha256};
use std::fs;
use std::io::Write;
use std::os::unix::fs::MetadataExt;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};

/// Version tag hashed first, so a change of this encoding changes every key.
const KEY_ENCODING: &[u8] = b"utsig cache key v2";

/// SHA-256 of the worker side's sources, taken by build.rs. A build whose worker or crossing search
/// changed gets new keys and is not served what an older build measured. The stamp is the
/// parent's, which holds because the pool starts its workers from the same executable.
pub const WORKER_STAMP: &str = env!("UTSIG_WORKER_STAMP");

/// Everything that decides a result.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CacheKey {
    /// The expanded deck text, exactly as given to ngspice.
    pub deck: String,
    /// The sweep: one string per point or command, in order.
    pub sweep: Vec<String>,
    /// The measurement spec (thresholds, signals, what is read back).
    pub measurement: String,
    /// The Monte Carlo seed (`setseed`), none for a nominal run.
    pub seed: Option<u64>,
    /// The ngspice version string the binding reported.
    pub ngspice_version: String,
    /// Each model file the deck reads: (path, size in bytes, mtime seconds, mtime nanoseconds),
    /// as `model_stamps` gives them.
    pub model_files: Vec<(String, u64, i64, u32)>,
    /// The worker code's stamp ([`WORKER_STAMP`] for this build).
    pub worker_stamp: String,
}

impl CacheKey {
    /// SHA-256, as 64 lowercase hex digits, of an unambiguous encoding of every field: a version
    /// tag, then each field in declaration order, every string and list prefixed by its length
    /// (u64 little-endian), the seed as a presence byte then u64, numbers little-endian. Moving
    /// text from one field to the next changes the hash.
    pub fn hash(&self) -> String {
        let mut h = Sha256::new();
        put_bytes(&mut h, KEY_ENCODING);
        put_bytes(&mut h, self.deck.as_bytes());
        h.update((self.sweep.len() as u64).to_le_bytes());
        for s in &self.sweep {
            put_bytes(&mut h, s.as_bytes());
        }
        put_bytes(&mut h, self.measurement.as_bytes());
        match self.seed {
            None => h.update([0u8]),
            Some(seed) => {
                h.update([1u8]);
                h.update(seed.to_le_bytes());
            }
        }
        put_bytes(&mut h, self.ngspice_version.as_bytes());
        h.update((self.model_files.len() as u64).to_le_bytes());
        for (path, size, mtime_s, mtime_ns) in &self.model_files {
            put_bytes(&mut h, path.as_bytes());
            h.update(size.to_le_bytes());
            h.update(mtime_s.to_le_bytes());
            h.update(mtime_ns.to_le_bytes());
        }
        put_bytes(&mut h, self.worker_stamp.as_bytes());
        hex(&h.finalize())
    }
}

fn put_bytes(h: &mut Sha256, bytes: &[u8]) {
    h.update((bytes.len() as u64).to_le_bytes());
    h.update(bytes);
}

fn hex(bytes: &[u8]) -> String {
    const DIGITS: &[u8; 16] = b"0123456789abcdef";
    let mut s = String::with_capacity(bytes.len() * 2);
    for b in bytes {
        s.push(DIGITS[(b >> 4) as usize] as char);
        s.push(DIGITS[(b & 15) as usize] as char);
    }
    s
}

/// A key hash as `CacheKey::hash` writes it: 64 lowercase hex digits.
fn is_key_hash(key_hash: &str) -> bool {
    key_hash.len() == 64
        && key_hash
            .bytes()
            .all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b))
}

/// Size (bytes) and modification time (seconds and nanoseconds since the Unix epoch, as the
/// file system stores them) of each file, in the order given, with the path as given.
/// A missing file, a path that is not a regular file (after following links) or a path that is
/// not UTF-8 fails, naming the path.
pub fn model_stamps(paths: &[PathBuf]) -> anyhow::Result<Vec<(String, u64, i64, u32)>> {
    let mut stamps = Vec::with_capacity(paths.len());
    for path in paths {
        let meta = fs::metadata(path).with_context(|| {
            format!(
                "model file {}: cannot read its size and time",
                path.display()
            )
        })?;
        if !meta.is_file() {
            bail!("model file {}: not a regular file", path.display());
        }
        let name = path
            .to_str()
            .with_context(|| format!("model file {}: path is not UTF-8", path.display()))?;
        let nanos = u32::try_from(meta.mtime_nsec()).with_context(|| {
            format!(
                "model file {}: modification time nanoseconds {} out of range",
                path.display(),
                meta.mtime_nsec()
            )
        })?;
        stamps.push((name.to_string(), meta.len(), meta.mtime(), nanos));
    }
    Ok(stamps)
}

/// Distinguishes temporary files of concurrent `put` calls within one process (the process id
/// distinguishes processes).
static TEMP_COUNTER: AtomicU64 = AtomicU64::new(0);

/// The store: one JSON file per key hash under `dir`, with hit, miss and garbled counters.
#[derive(Debug)]
pub struct Cache {
    dir: PathBuf,
    hits: AtomicU64,
    misses: AtomicU64,
    /// Entries that failed to read or parse and were removed to be rewritten (`garbled()`).
    rewritten: AtomicU64,
}

impl Cache {
    /// Opens the store at `dir`, creating the folder (and its parents) if needed.
    pub fn open(dir: &Path) -> anyhow::Result<Cache> {
        fs::create_dir_all(dir)
            .with_context(|| format!("cache folder {}: cannot create it", dir.display()))?;
        if !dir.is_dir() {
            bail!("cache folder {}: not a folder", dir.display());
        }
        Ok(Cache {
            dir: dir.to_path_buf(),
            hits: AtomicU64::new(0),
            misses: AtomicU64::new(0),
            rewritten: AtomicU64::new(0),
        })
    }

    /// The folder of the store.
    pub fn dir(&self) -> &Path {
        &self.dir
    }

    /// The file of a key hash: `<dir>/<first 2 hex digits>/<hash>.json`.
    pub fn entry_path(&self, key_hash: &str) -> PathBuf {
        let shard = key_hash.get(..2).unwrap_or(key_hash);
        self.dir.join(shard).join(format!("{key_hash}.json"))
    }

    /// The stored value of `key_hash`. A missing file is a miss. A file that cannot be read or
    /// does not parse as `T` is a miss, counted as garbled, reported on stderr with its path and
    /// the parse error, and removed so that the next `put` rewrites it. A key hash that is not
    /// 64 lowercase hex digits cannot have been stored by `put` and is a miss.
    pub fn get<T: DeserializeOwned>(&self, key_hash: &str) -> Option<T> {
        if !is_key_hash(key_hash) {
            self.misses.fetch_add(1, Ordering::Relaxed);
            return None;
        }
        let path = self.entry_path(key_hash);
        let text = match fs::read(&path) {
            Ok(text) => text,
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
                self.misses.fetch_add(1, Ordering::Relaxed);
                return None;
            }
            Err(e) => {
                self.garbled_entry(&path, &format!("cannot read it: {e}"));
                return None;
            }
        };
        match serde_json::from_slice::<T>(&text) {
            Ok(value) => {
                self.hits.fetch_add(1, Ordering::Relaxed);
                Some(value)
            }
            Err(e) => {
                self.garbled_entry(&path, &format!("does not parse: {e}"));
                None
            }
        }
    }

    fn garbled_entry(&self, path: &Path, what: &str) {
        self.misses.fetch_add(1, Ordering::Relaxed);
        self.rewritten.fetch_add(1, Ordering::Relaxed);
        let removed = match fs::remove_file(path) {
            Ok(()) => "removed to be rewritten".to_string(),
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => "already removed".to_string(),
            Err(e) => format!("could not remove it: {e}"),
        };
        eprintln!("cache entry {}: {what}; a miss, {removed}", path.display());
    }

    /// Stores `value` as JSON under `key_hash`: written and synced to a temporary name in the
    /// entry's folder (unique per process and call), then renamed into place, so a reader sees
    /// the old file or the whole new one. A key hash that is not 64 lowercase hex digits fails.
    pub fn put<T: Serialize>(&self, key_hash: &str, value: &T) -> anyhow::Result<()> {
        if !is_key_hash(key_hash) {
            bail!("cache key hash {key_hash:?}: not 64 lowercase hex digits");
        }
        let path = self.entry_path(key_hash);
        let folder = path.parent().expect("an entry path has a folder");
        fs::create_dir_all(folder)
            .with_context(|| format!("cache folder {}: cannot create it", folder.display()))?;
        let json = serde_json::to_vec(value).with_context(|| {
            format!(
                "cache entry {}: cannot encode the value as JSON",
                path.display()
            )
        })?;
        let temp = folder.join(format!(
            ".{key_hash}.{}.{}.tmp",
            std::process::id(),
            TEMP_COUNTER.fetch_add(1, Ordering::Relaxed)
        ));
        let written = (|| -> anyhow::Result<()> {
            let mut f = fs::File::create_new(&temp).with_context(|| {
                format!("cache temporary file {}: cannot create it", temp.display())
            })?;
            f.write_all(&json).with_context(|| {
                format!("cache temporary file {}: cannot write it", temp.display())
            })?;
            f.sync_all().with_context(|| {
                format!("cache temporary file {}: cannot sync it", temp.display())
            })?;
            fs::rename(&temp, &path).with_context(|| {
                format!(
                    "cache entry {}: cannot rename {} into place",
                    path.display(),
                    temp.display()
                )
            })
        })();
        if written.is_err() {
            let _ = fs::remove_file(&temp);
        }
        written
    }

    /// Number of `get` calls that returned a stored value.
    pub fn hits(&self) -> u64 {
        self.hits.load(Ordering::Relaxed)
    }

    /// Number of `get` calls that returned nothing (garbled entries included).
    pub fn misses(&self) -> u64 {
        self.misses.load(Ordering::Relaxed)
    }

    /// Number of `get` calls that found an entry that could not be read or parsed (and removed it).
    pub fn garbled(&self) -> u64 {
        self.rewritten.load(Ordering::Relaxed)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use serde::Deserialize;

    /// A fresh folder under the target dir, removed first if a former run left it.
    fn scratch(name: &str) -> PathBuf {
        let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("target")
            .join("test-scratch")
            .join(format!("cache-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn key() -> CacheKey {
        CacheKey {
            deck: "* bench\nv1 a 0 1.8\n.end\n".to_string(),
            sweep: vec!["alter v1 dc 1.7".to_string(), "alter v1 dc 1.9".to_string()],
            measurement: "delay 50% a rise".to_string(),
            seed: Some(20261219),
            ngspice_version: "45".to_string(),
            model_files: vec![("/kit/models/a.spice".to_string(), 1234, 1_700_000_000, 5)],
            worker_stamp: WORKER_STAMP.to_string(),
        }
    }

    #[derive(Debug, PartialEq, Serialize, Deserialize)]
    struct Result1 {
        delay_s: Vec<f64>,
        name: String,
    }

    fn value() -> Result1 {
        Result1 {
            delay_s: vec![1.25e-10, 3.5e-11],
            name: "clk->q".to_string(),
        }
    }

    #[test]
    fn put_then_get_hits() {
        let cache = Cache::open(&scratch("hit").join("cache")).unwrap();
        let h = key().hash();
        assert_eq!(cache.get::<Result1>(&h), None);
        assert_eq!((cache.hits(), cache.misses(), cache.garbled()), (0, 1, 0));
        cache.put(&h, &value()).unwrap();
        assert_eq!(cache.get::<Result1>(&h), Some(value()));
        assert_eq!((cache.hits(), cache.misses(), cache.garbled()), (1, 1, 0));
        // The file sits under the first two hex digits, and no temporary file is left.
        let path = cache.entry_path(&h);
        assert_eq!(path, cache.dir().join(&h[..2]).join(format!("{h}.json")));
        assert!(path.is_file());
        let names: Vec<_> = fs::read_dir(path.parent().unwrap())
            .unwrap()
            .map(|e| e.unwrap().file_name())
            .collect();
        assert_eq!(names, vec![std::ffi::OsString::from(format!("{h}.json"))]);
        // Overwriting with a new value replaces it.
        let other = Result1 {
            delay_s: vec![2.0e-10],
            name: "d->q".to_string(),
        };
        cache.put(&h, &other).unwrap();
        assert_eq!(cache.get::<Result1>(&h), Some(other));
    }

    #[test]
    fn garbled_entry_is_a_counted_miss_and_is_rewritten() {
        let cache = Cache::open(&scratch("garbled")).unwrap();
        let h = key().hash();
        cache.put(&h, &value()).unwrap();
        let path = cache.entry_path(&h);
        let full = fs::read(&path).unwrap();
        fs::write(&path, &full[..full.len() / 2]).unwrap(); // truncated JSON
        assert_eq!(cache.get::<Result1>(&h), None);
        assert_eq!((cache.hits(), cache.misses(), cache.garbled()), (0, 1, 1));
        assert!(!path.exists(), "a garbled entry is removed");
        // Now a plain miss, not garbled again.
        assert_eq!(cache.get::<Result1>(&h), None);
        assert_eq!((cache.hits(), cache.misses(), cache.garbled()), (0, 2, 1));
        cache.put(&h, &value()).unwrap();
        assert_eq!(cache.get::<Result1>(&h), Some(value()));
        assert_eq!((cache.hits(), cache.misses(), cache.garbled()), (1, 2, 1));
    }

    #[test]
    fn concurrent_puts_of_one_key_leave_one_whole_entry() {
        let cache = Cache::open(&scratch("concurrent")).unwrap();
        let h = key().hash();
        std::thread::scope(|s| {
            for t in 0..8 {
                let (cache, h) = (&cache, &h);
                s.spawn(move || {
                    for i in 0..20 {
                        let v = Result1 {
                            delay_s: vec![t as f64, i as f64],
                            name: "x".repeat(1000 * t + i),
                        };
                        cache.put(h, &v).unwrap();
                    }
                });
            }
        });
        let v: Result1 = cache.get(&h).unwrap();
        assert_eq!(
            v.name.len(),
            1000 * v.delay_s[0] as usize + v.delay_s[1] as usize
        );
        assert_eq!(
            fs::read_dir(cache.entry_path(&h).parent().unwrap())
                .unwrap()
                .count(),
            1
        );
    }

    #[test]
    fn entry_of_another_shape_is_garbled() {
        let cache = Cache::open(&scratch("shape")).unwrap();
        let h = key().hash();
        cache.put(&h, &vec![1.0f64, 2.0]).unwrap();
        assert_eq!(cache.get::<Result1>(&h), None);
        assert_eq!(cache.garbled(), 1);
    }

    #[test]
    fn malformed_key_hash_fails_to_put_and_misses() {
        let cache = Cache::open(&scratch("badhash")).unwrap();
        let h = key().hash();
        let upper = h.to_uppercase();
        let short = &h[..63];
        let traversal = format!("../{}", &h[3..]);
        for bad in [upper.as_str(), short, traversal.as_str(), ""] {
            let e = cache.put(bad, &value()).unwrap_err();
            assert!(e.to_string().contains("not 64 lowercase hex digits"), "{e}");
            assert_eq!(cache.get::<Result1>(bad), None);
        }
        assert_eq!(cache.misses(), 4);
        assert_eq!(cache.garbled(), 0);
    }

    #[test]
    fn open_on_a_file_fails() {
        let dir = scratch("openfile");
        let file = dir.join("plain");
        fs::write(&file, "x").unwrap();
        let e = Cache::open(&file).unwrap_err();
        assert!(format!("{e:#}").contains("plain"), "{e:#}");
    }

    #[test]
    fn hex_of_a_known_digest() {
        // SHA-256 of "abc" (FIPS 180-2, appendix B.1).
        assert_eq!(
            hex(&Sha256::digest(b"abc")),
            "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
        );
    }

    #[test]
    fn same_key_same_hash() {
        let h = key().hash();
        assert_eq!(h, key().hash());
        assert!(is_key_hash(&h), "{h}");
    }

    #[test]
    fn another_seed_is_another_key() {
        let mut k = key();
        let h0 = k.hash();
        k.seed = Some(20261220);
        let h1 = k.hash();
        k.seed = None;
        let h2 = k.hash();
        k.seed = Some(0);
        let h3 = k.hash();
        assert!(h0 != h1 && h0 != h2 && h1 != h2 && h2 != h3 && h0 != h3 && h1 != h3);
    }

    #[test]
    fn changed_model_stamp_is_another_key() {
        let base = key();
        let h = base.hash();
        for change in 0..4 {
            let mut k = base.clone();
            let f = &mut k.model_files[0];
            match change {
                0 => f.0.push('x'),
                1 => f.1 += 1,
                2 => f.2 += 1,
                _ => f.3 += 1,
            }
            assert_ne!(k.hash(), h, "change {change}");
        }
        let mut k = base.clone();
        k.model_files
            .push(("/kit/models/b.spice".to_string(), 1, 2, 3));
        assert_ne!(k.hash(), h);
    }

    #[test]
    fn another_worker_stamp_misses() {
        assert!(is_key_hash(WORKER_STAMP), "{WORKER_STAMP}");
        let cache = Cache::open(&scratch("stamp")).unwrap();
        let ours = key();
        cache.put(&ours.hash(), &value()).unwrap();

        let mut older = ours.clone();
        older.worker_stamp.replace_range(..1, if ours.worker_stamp.starts_with('0') { "1" } else { "0" });
        assert_ne!(older.hash(), ours.hash());
        assert_eq!(cache.get::<Result1>(&older.hash()), None);
        older.worker_stamp.clear();
        assert_eq!(cache.get::<Result1>(&older.hash()), None);
        assert_eq!(cache.get::<Result1>(&ours.hash()), Some(value()));
        assert_eq!((cache.hits(), cache.misses(), cache.garbled()), (1, 2, 0));
    }

    /// Doubles that a parser can miss: a sum that is not 0.3, 17 significant digits, values at the
    /// 1e-13 scale, the subnormals, the extremes and both zeros; then crossing times like the
    /// worker's and arbitrary finite bit patterns.
    fn awkward_doubles() -> Vec<f64> {
        let mut values = vec![
            0.1 + 0.2,
            1.0000000000000002,
            0.9999999999999999,
            1.2345678901234567e-13,
            9.876543210987654e-14,
            -3.3333333333333335e-13,
            4.999999999999999e-9,
            1.0e-10 + 1.0e-25,
            f64::from_bits(1),
            f64::from_bits(0x000f_ffff_ffff_ffff),
            f64::MIN_POSITIVE,
            f64::EPSILON,
            f64::MAX,
            f64::MIN,
            0.0,
            -0.0,
        ];
        let mut state = 0x9e37_79b9_7f4a_7c15u64;
        let mut next = move || {
            state ^= state << 13;
            state ^= state >> 7;
            state ^= state << 17;
            state
        };
        for _ in 0..20_000 {
            let share = (next() >> 11) as f64 / (1u64 << 53) as f64;
            values.push(1e-9 + share * 19e-9);
        }
        while values.len() < 40_000 {
            let bits = f64::from_bits(next());
            if bits.is_finite() {
                values.push(bits);
            }
        }
        values
    }

    fn same_bits(found: &[f64], expected: &[f64]) {
        assert_eq!(found.len(), expected.len());
        for (found, expected) in found.iter().zip(expected) {
            assert_eq!(found.to_bits(), expected.to_bits(), "{expected:e} came back as {found:e}");
        }
    }

    #[test]
    fn outcome_comes_back_from_the_cache_bit_for_bit() {
        use crate::spice::job::Outcome;
        let values = awkward_doubles();
        let written = Outcome {
            crossings_s: values.clone(),
            integrals: values.iter().rev().copied().collect(),
            reads: values[..100].to_vec(),
            vectors: vec![values[100..200].to_vec(), Vec::new()],
            points: u64::MAX,
            reads_after: Vec::new(),
        };
        let cache = Cache::open(&scratch("bits")).unwrap();
        let h = key().hash();
        cache.put(&h, &written).unwrap();
        let read: Outcome = cache.get(&h).unwrap();
        same_bits(&read.crossings_s, &written.crossings_s);
        same_bits(&read.integrals, &written.integrals);
        same_bits(&read.reads, &written.reads);
        same_bits(&read.vectors[0], &written.vectors[0]);
        assert!(read.vectors[1].is_empty());
        assert_eq!(read.points, written.points);
    }

    #[test]
    fn pretty_json_round_trips_bit_for_bit() {
        // The char JSON and the worker's replies take this road.
        let values = awkward_doubles();
        let text = serde_json::to_string_pretty(&values).unwrap();
        let read: Vec<f64> = serde_json::from_str(&text).unwrap();
        same_bits(&read, &values);
    }

    #[test]
    fn moving_text_between_fields_changes_the_hash() {
        let k = key();
        // One character from the end of the deck to the front of the first sweep entry.
        let mut moved = k.clone();
        let c = moved.deck.pop().unwrap();
        moved.sweep[0].insert(0, c);
        assert_ne!(moved.hash(), k.hash());
        // One character between sweep entries, and a split of one entry into two.
        let mut moved = k.clone();
        let c = moved.sweep[0].pop().unwrap();
        moved.sweep[1].insert(0, c);
        assert_ne!(moved.hash(), k.hash());
        let mut split = k.clone();
        split.sweep = vec![format!("{}{}", k.sweep[0], k.sweep[1])];
        let mut split2 = k.clone();
        split2.sweep = vec![
            k.sweep[0].clone() + &k.sweep[1][..1],
            k.sweep[1][1..].to_string(),
        ];
        assert_ne!(split.hash(), split2.hash());
        assert_ne!(split2.hash(), k.hash());
        // Measurement to version, and model path to worker stamp.
        let mut moved = k.clone();
        let c = moved.measurement.pop().unwrap();
        moved.ngspice_version.insert(0, c);
        assert_ne!(moved.hash(), k.hash());
        let mut moved = k.clone();
        let c = moved.model_files[0].0.pop().unwrap();
        moved.worker_stamp.insert(0, c);
        assert_ne!(moved.hash(), k.hash());
    }

    #[test]
    fn model_stamps_of_files_and_a_missing_file() {
        let dir = scratch("stamps");
        let a = dir.join("a.spice");
        let b = dir.join("b.spice");
        fs::write(&a, "* a\n").unwrap();
        fs::write(&b, "* model b\n").unwrap();
        let stamps = model_stamps(&[a.clone(), b.clone()]).unwrap();
        assert_eq!(stamps.len(), 2);
        assert_eq!(stamps[0].0, a.to_str().unwrap());
        assert_eq!(stamps[0].1, 4);
        assert_eq!(stamps[1].1, 10);
        let meta = fs::metadata(&b).unwrap();
        assert_eq!(
            (stamps[1].2, stamps[1].3 as i64),
            (meta.mtime(), meta.mtime_nsec())
        );
        // A rewrite of another size changes the stamp, so the key.
        fs::write(&b, "* model b, changed\n").unwrap();
        let again = model_stamps(&[a.clone(), b.clone()]).unwrap();
        assert_ne!(again[1], stamps[1]);
        let missing = dir.join("missing.spice");
        let e = model_stamps(&[a.clone(), missing]).unwrap_err();
        assert!(format!("{e:#}").contains("missing.spice"), "{e:#}");
        let e = model_stamps(std::slice::from_ref(&dir)).unwrap_err();
        assert!(format!("{e:#}").contains("not a regular file"), "{e:#}");
    }
}
