// Result cache

use super::session::Session;
use anyhow::{anyhow, bail, Context, Result};
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, OnceLock};

/// Raise this when the entry layout changes.
const FORMAT: &str = "ibra cache 1";

pub const DEFAULT_ROOT: &str = "build/cache";

/// SHA-256 of everything that decides one run, in hex, and the kind of run it keys.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Key(String, String);

impl std::fmt::Display for Key {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        formatter.write_str(&self.0)
    }
}

#[derive(Serialize)]
struct EntryOut<'a, T> {
    key: &'a str,
    value: &'a T,
}

#[derive(Deserialize)]
struct EntryIn<T> {
    key: String,
    value: T,
}

/// Entries under `ROOT/ab/abcdef....json`, one a key.
pub struct Cache {
    root: PathBuf,
    extra: Vec<[u8; 32]>,
    hits: AtomicUsize,
    misses: AtomicUsize,
    /// Kinds of run that must be served from the cache and are never run here.
    stored_only: Vec<String>,
}

impl Cache {
    /// Opens the cache at `root`; the content of each extra file (the kit's OSDI file) goes into every key.
    pub fn open(root: &Path, extra: &[PathBuf]) -> Result<Cache> {
        std::fs::create_dir_all(root).with_context(|| format!("creating cache folder {}", root.display()))?;
        let extra = extra.iter().map(|path| file_digest(path)).collect::<Result<Vec<_>>>()?;
        Ok(Cache { root: root.to_path_buf(), extra, hits: AtomicUsize::new(0), misses: AtomicUsize::new(0), stored_only: Vec::new() })
    }

    /// Makes a lookup of `kind` that finds nothing an error instead of a run. The join of a split
    /// job serves its grid points this way, because its parts measured them.
    pub fn stored_only(mut self, kind: &str) -> Cache {
        self.stored_only.push(kind.to_string());
        self
    }

    /// Key of one run. Every part is length-prefixed and every list counted, so two different part
    /// lists never give the same bytes to hash. A file included by the deck that cannot be read fails.
    pub fn key(&self, kind: &str, deck: &str, folder: Option<&Path>, version: &str, parts: &[String]) -> Result<Key> {
        let mut hasher = Sha256::new();
        absorb(&mut hasher, FORMAT.as_bytes());
        absorb(&mut hasher, kind.as_bytes());
        absorb(&mut hasher, deck.as_bytes());

        // hash the content of included and extra files
        let included = included_files(deck, folder);
        absorb(&mut hasher, &(included.len() as u64).to_le_bytes());
        for path in &included {
            absorb(&mut hasher, &file_digest(path)?);
        }
        absorb(&mut hasher, &(self.extra.len() as u64).to_le_bytes());
        for digest in &self.extra {
            absorb(&mut hasher, digest);
        }

        // add the simulator and the caller's parts
        absorb(&mut hasher, version.as_bytes());
        absorb(&mut hasher, &(parts.len() as u64).to_le_bytes());
        for part in parts {
            absorb(&mut hasher, part.as_bytes());
        }
        Ok(Key(hex(&hasher.finalize()), kind.to_string()))
    }

    pub fn path(&self, key: &Key) -> PathBuf {
        self.root.join(&key.0[..2]).join(format!("{}.json", key.0))
    }

    /// The stored value, or `None` when there is none. An entry that cannot be read or parsed is
    /// also `None`, and is named on stderr, so that it is run again and overwritten.
    pub fn get<T: DeserializeOwned>(&self, key: &Key) -> Option<T> {
        let path = self.path(key);
        let found = match std::fs::read(&path) {
            Ok(bytes) => match serde_json::from_slice::<EntryIn<T>>(&bytes) {
                Ok(entry) if entry.key == key.0 => Some(entry.value),
                Ok(entry) => {
                    eprintln!("cache: entry {} holds key {}, run again", path.display(), entry.key);
                    None
                }
                Err(error) => {
                    eprintln!("cache: entry {} is garbled ({error}), run again", path.display());
                    None
                }
            },
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => None,
            Err(error) => {
                eprintln!("cache: entry {} is unreadable ({error}), run again", path.display());
                None
            }
        };
        let counter = if found.is_some() { &self.hits } else { &self.misses };
        counter.fetch_add(1, Ordering::Relaxed);
        found
    }

    /// Stores a value through a temporary file and a rename, so a reader never sees half an entry.
    pub fn put<T: Serialize>(&self, key: &Key, value: &T) -> Result<()> {
        let path = self.path(key);
        let folder = path.parent().ok_or_else(|| anyhow!("cache entry {} has no folder", path.display()))?;
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
        let text = serde_json::to_string(&EntryOut { key: &key.0, value })?;

        // keep workers that store the same key apart until the rename
        let temporary = folder.join(format!("{}.{}.tmp", key.0, std::process::id()));
        let written = std::fs::write(&temporary, text).and_then(|_| std::fs::rename(&temporary, &path));
        if let Err(error) = written {
            let _ = std::fs::remove_file(&temporary);
            return Err(error).with_context(|| format!("writing cache entry {}", path.display()));
        }
        Ok(())
    }

    /// Lookups that found an entry and lookups that did not, so far.
    pub fn counts(&self) -> (usize, usize) {
        (self.hits.load(Ordering::Relaxed), self.misses.load(Ordering::Relaxed))
    }
}

/// Serves the stored value of `key`, or runs and stores the result. An error from the run is
/// returned and never stored.
pub fn cached<T: Serialize + DeserializeOwned>(cache: &Cache, key: &Key, run: impl FnOnce() -> Result<T>) -> Result<T> {
    if let Some(value) = cache.get(key) {
        return Ok(value);
    }
    if cache.stored_only.contains(&key.1) {
        bail!("no stored {} under {key} in {}; the job that measures it has not stored it", key.1, cache.root.display());
    }
    let value = run()?;
    cache.put(key, &value)?;
    Ok(value)
}

/// The line of ngspice's `version` output that names the version, asked once per process.
pub fn ngspice_version(session: &mut Session) -> Result<String> {
    static VERSION: OnceLock<String> = OnceLock::new();
    if let Some(version) = VERSION.get() {
        return Ok(version.clone());
    }
    let lines = session.command("version")?;
    let version = lines
        .iter()
        .find_map(|line| line.find("ngspice-").map(|start| line[start..].trim().to_string()))
        .ok_or_else(|| anyhow!("ngspice's version command named no version: {}", lines.join(" | ")))?;

    // Add the library's own content, because two builds of one release print the same line.
    let library = loaded_library("libngspice")?;
    let digest = hex(&file_digest(&library)?);
    Ok(VERSION.get_or_init(|| format!("{version}, {} sha256 {digest}", library.display())).clone())
}

/// Digest of the libngspice that this process has loaded, in hexadecimal. A binary that never calls
/// libngspice, such as a test that only reads files, is linked without it and fails here.
pub fn libngspice_digest() -> Result<String> {
    Ok(hex(&file_digest(&loaded_library("libngspice")?)?))
}

/// Path of the shared library of this process whose file name starts with `name`.
fn loaded_library(name: &str) -> Result<PathBuf> {
    let maps = std::fs::read_to_string("/proc/self/maps").context("reading /proc/self/maps")?;
    maps.lines()
        .filter_map(|line| line.split_whitespace().nth(5))
        .map(PathBuf::from)
        .find(|path| path.file_name().and_then(|file| file.to_str()).is_some_and(|file| file.starts_with(name)))
        .ok_or_else(|| anyhow!("no {name} is mapped into this process"))
}

fn absorb(hasher: &mut Sha256, part: &[u8]) {
    hasher.update((part.len() as u64).to_le_bytes());
    hasher.update(part);
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

/// Files named on the deck's `.include` and `.lib` lines, relative ones taken from `folder`.
fn included_files(deck: &str, folder: Option<&Path>) -> Vec<PathBuf> {
    let mut files = Vec::new();
    for line in deck.lines() {
        let mut words = line.split_whitespace();
        let Some(card) = words.next().map(str::to_lowercase) else { continue };
        let rest: Vec<&str> = words.collect();

        // skip a .lib with one word, which opens a section and names no file
        let names_file = (card.starts_with(".inc") && !rest.is_empty()) || (card == ".lib" && rest.len() >= 2);
        if !names_file {
            continue;
        }
        let name = Path::new(rest[0].trim_matches(|c| c == '"' || c == '\''));
        files.push(match folder {
            Some(folder) if name.is_relative() => folder.join(name),
            _ => name.to_path_buf(),
        });
    }
    files
}

/// SHA-256 of a file's content, read once per process.
fn file_digest(path: &Path) -> Result<[u8; 32]> {
    static DIGESTS: OnceLock<Mutex<HashMap<PathBuf, [u8; 32]>>> = OnceLock::new();
    let canonical = std::fs::canonicalize(path).with_context(|| format!("file {} not found", path.display()))?;
    let digests = DIGESTS.get_or_init(Default::default);
    if let Some(digest) = digests.lock().expect("digest table").get(&canonical) {
        return Ok(*digest);
    }
    let bytes = std::fs::read(&canonical).with_context(|| format!("reading {}", canonical.display()))?;
    let digest: [u8; 32] = Sha256::digest(&bytes).into();
    digests.lock().expect("digest table").insert(canonical, digest);
    Ok(digest)
}

#[cfg(test)]
mod tests {
    use super::*;
    use anyhow::bail;

    const VERSION: &str = "ngspice-45 : Circuit level simulation program";

    #[test]
    fn finds_a_mapped_library() {
        // the unit test binary calls no libngspice function, so it is not mapped here; libc always is
        let library = loaded_library("libc.").unwrap();
        println!("libc mapped from {}", library.display());
        assert!(library.is_file());
        assert!(loaded_library("libnosuchlibrary").is_err());
    }

    /// A fresh folder under the system temporary folder, for one test.
    fn scratch(tag: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("ibra-cache-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn write(path: &Path, text: &str) -> PathBuf {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, text).unwrap();
        path.to_path_buf()
    }

    fn deck(models: &str, device: &str) -> String {
        format!("* ibra leakage fixture INVx1 corner tt state A=0\n.include {models}\n.subckt INVx1 a y vdd vss\nn1 y a vss vss {device} nfin=3\n.ends\n.end\n")
    }

    #[test]
    fn corner_and_flavour_change_the_key() {
        let folder = scratch("corner");
        let typical = write(&folder.join("7nm_TT.pm"), ".model nmos_rvt nmos level=72\n");
        let slow = write(&folder.join("7nm_SS.pm"), ".model nmos_rvt nmos level=72\n");
        let cache = Cache::open(&folder.join("cache"), &[]).unwrap();

        // same content, other model path
        let tt = cache.key("leakage state", &deck(typical.to_str().unwrap(), "nmos_rvt"), None, VERSION, &[]).unwrap();
        let ss = cache.key("leakage state", &deck(slow.to_str().unwrap(), "nmos_rvt"), None, VERSION, &[]).unwrap();
        println!("TT {tt}\nSS {ss}");
        assert_ne!(tt, ss);

        // other flavour's device model
        let lvt = cache.key("leakage state", &deck(typical.to_str().unwrap(), "nmos_lvt"), None, VERSION, &[]).unwrap();
        println!("L  {lvt}");
        assert_ne!(tt, lvt);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn included_content_changes_the_key() {
        let folder = scratch("content");
        write(&folder.join("a/models.pm"), ".model nmos_rvt nmos level=72 eot=1.0n\n");
        write(&folder.join("b/models.pm"), ".model nmos_rvt nmos level=72 eot=1.1n\n");
        let cache = Cache::open(&folder.join("cache"), &[]).unwrap();

        // same deck text, relative include resolved against each folder
        let text = deck("models.pm", "nmos_rvt");
        let first = cache.key("nldm point", &text, Some(&folder.join("a")), VERSION, &[]).unwrap();
        let second = cache.key("nldm point", &text, Some(&folder.join("b")), VERSION, &[]).unwrap();
        println!("eot 1.0n {first}\neot 1.1n {second}");
        assert_ne!(first, second);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn parts_are_kept_apart() {
        let folder = scratch("parts");
        let cache = Cache::open(&folder, &[]).unwrap();
        let key = |parts: &[&str]| cache.key("k", "* deck\n", None, VERSION, &parts.iter().map(|part| part.to_string()).collect::<Vec<_>>()).unwrap();

        // move a boundary between two parts
        println!("checking part boundaries");
        assert_ne!(key(&["ab", "c"]), key(&["a", "bc"]));
        assert_ne!(key(&["abc"]), key(&["abc", ""]));
        assert_eq!(key(&["a", "bc"]), key(&["a", "bc"]));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_included_file_fails() {
        let folder = scratch("missing");
        let cache = Cache::open(&folder, &[]).unwrap();
        let error = cache.key("nldm point", &deck("no_such_models.pm", "nmos_rvt"), Some(&folder), VERSION, &[]).unwrap_err();
        println!("{error:#}");
        assert!(format!("{error:#}").contains("no_such_models.pm"));
        assert!(Cache::open(&folder, &[folder.join("no_such.osdi")]).is_err());

        // a .lib line names its file, a section line names none
        assert!(cache.key("nldm point", "* deck\n.lib 'no_such.lib' tt\n", Some(&folder), VERSION, &[]).is_err());
        assert!(cache.key("nldm point", "* deck\n.lib tt\n.endl\n", Some(&folder), VERSION, &[]).is_ok());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn corrupt_entry_is_a_miss_until_put() {
        let folder = scratch("corrupt");
        let cache = Cache::open(&folder, &[]).unwrap();
        let key = cache.key("leakage state", "* deck\n", None, VERSION, &[]).unwrap();
        cache.put(&key, &vec![1.5e-12, -2.0]).unwrap();
        let path = cache.path(&key);
        println!("entry {}", path.display());

        // garbage bytes, then truncated JSON
        let text = std::fs::read_to_string(&path).unwrap();
        for broken in [vec![0xff, 0x00, 0x13, 0x37], text.as_bytes()[..text.len() / 2].to_vec()] {
            std::fs::write(&path, &broken).unwrap();
            assert_eq!(cache.get::<Vec<f64>>(&key), None);
            cache.put(&key, &vec![1.5e-12, -2.0]).unwrap();
            assert_eq!(cache.get::<Vec<f64>>(&key), Some(vec![1.5e-12, -2.0]));
        }
        println!("hits and misses {:?}", cache.counts());
        assert_eq!(cache.counts(), (2, 2));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn put_leaves_no_temporary_file() {
        let folder = scratch("temporary");
        let cache = Cache::open(&folder, &[]).unwrap();
        let key = cache.key("nldm point", "* deck\n", None, VERSION, &["slew 5e-12".to_string()]).unwrap();
        cache.put(&key, &42.0).unwrap();
        let files: Vec<String> = std::fs::read_dir(cache.path(&key).parent().unwrap()).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        println!("files {files:?}");
        assert_eq!(files, [format!("{key}.json")]);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn failed_run_leaves_no_entry() {
        let folder = scratch("failed");
        let cache = Cache::open(&folder, &[]).unwrap();
        let key = cache.key("nldm point", "* deck\n", None, VERSION, &[]).unwrap();

        // an error is returned and not stored
        let failed: Result<f64> = cached(&cache, &key, || bail!("no settled edge"));
        println!("failed run: {:#}", failed.as_ref().unwrap_err());
        assert!(failed.is_err());
        assert!(!cache.path(&key).exists());

        // a result is stored, then served without running
        assert_eq!(cached(&cache, &key, || Ok(3.25e-12)).unwrap(), 3.25e-12);
        assert!(cache.path(&key).exists());
        let served: f64 = cached(&cache, &key, || panic!("a stored result must not run again")).unwrap();
        println!("served {served:e}");
        assert_eq!(served, 3.25e-12);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn stored_only_kind_never_runs() {
        let folder = scratch("stored-only");
        let cache = Cache::open(&folder, &[]).unwrap().stored_only("nldm point");
        let point = cache.key("nldm point", "* deck\n", None, VERSION, &[]).unwrap();
        let state = cache.key("leakage state", "* deck\n", None, VERSION, &[]).unwrap();

        // a missing point is an error and nothing runs; another kind still runs
        let missing: Result<f64> = cached(&cache, &point, || panic!("a stored-only kind must not run"));
        println!("missing point: {:#}", missing.as_ref().unwrap_err());
        assert!(format!("{:#}", missing.unwrap_err()).contains("no stored nldm point"));
        assert_eq!(cached(&cache, &state, || Ok(1.5e-12)).unwrap(), 1.5e-12);

        // a stored point is served
        cache.put(&point, &2.5e-12).unwrap();
        let served: f64 = cached(&cache, &point, || panic!("a stored result must not run again")).unwrap();
        assert_eq!(served, 2.5e-12);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn floats_survive_the_round_trip() {
        // serde_json parses some of these one unit off unless float_roundtrip is on
        let values = [1e-16, 0.1 + 0.2, 5.123456789012345e-12, -5.123456789012345e-12, -3.3e-12, 2.291712365432881e-9, 3.0328247929935305e-68, -0.0, f64::MIN_POSITIVE, f64::MAX];
        for value in values {
            let text = serde_json::to_string(&value).unwrap();
            let back: f64 = serde_json::from_str(&text).unwrap();
            println!("{value:e} -> {text} -> {back:e}");
            assert_eq!(back.to_bits(), value.to_bits(), "{value:e} came back as {back:e}");
        }

        // and through an entry
        let folder = scratch("floats");
        let cache = Cache::open(&folder, &[]).unwrap();
        let key = cache.key("nldm point", "* deck\n", None, VERSION, &[]).unwrap();
        cache.put(&key, &values.to_vec()).unwrap();
        let back: Vec<u64> = cache.get::<Vec<f64>>(&key).unwrap().iter().map(|value| value.to_bits()).collect();
        assert_eq!(back, values.map(f64::to_bits));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
