//! Result cache keyed by everything that an ngspice run reads. The key hashes the deck, the
//! kit's `.spiceinit`, every file reached through `.include` and `.lib`, the OSDI libraries and
//! the ngspice version line. Each entry also records those inputs, so that an entry filled on
//! another host is accepted only where its inputs equal the ones found here.

use std::collections::HashSet;
use std::fmt::Write as _;
use std::fs;
use std::io::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use crate::kit::Kit;
use crate::{fail, Error, Result};

pub fn sha256_hex(bytes: &[u8]) -> String {
    let digest = Sha256::digest(bytes);
    let mut hex = String::with_capacity(64);
    for byte in digest {
        let _ = write!(hex, "{byte:02x}");
    }
    hex
}

pub fn file_sha256(path: &Path) -> Result<String> {
    let bytes =
        fs::read(path).map_err(|e| Error(format!("cannot read {}: {e}", path.display())))?;
    Ok(sha256_hex(&bytes))
}

/// The version line of the ngspice on PATH, such as `ngspice-45 : Circuit level simulation program`.
pub fn ngspice_version() -> Result<String> {
    version_of(Path::new("ngspice"))
}

fn version_of(program: &Path) -> Result<String> {
    let output = Command::new(program)
        .arg("-v")
        .output()
        .map_err(|e| Error(format!("cannot run {} -v: {e}", program.display())))?;

    let text = String::from_utf8_lossy(&output.stdout);
    match text.lines().find(|line| line.contains("ngspice-")) {
        Some(line) => Ok(line.trim_start_matches(['*', ' ']).trim_end().to_string()),
        None => fail!("{} -v printed no ngspice version line", program.display()),
    }
}

/// Files that a deck reaches through `.include` and `.lib`, in the order first reached.
///
/// ngspice runs in `deck_dir`, so a relative name is looked up there first, then in each
/// sourcepath folder, and only then beside the file that names it. A same-named file in the
/// run folder or on the sourcepath therefore wins over the one beside the including file.
pub fn resolve_includes(
    deck_text: &str,
    deck_dir: &Path,
    sourcepath: &[PathBuf],
) -> Result<Vec<PathBuf>> {
    let mut walk = Walk {
        run_dir: deck_dir,
        sourcepath,
        reached: Vec::new(),
        visited: HashSet::new(),
    };
    walk.scan(deck_text, "deck", deck_dir, None)?;
    Ok(walk.reached)
}

struct Walk<'a> {
    run_dir: &'a Path,
    sourcepath: &'a [PathBuf],
    reached: Vec<PathBuf>,
    visited: HashSet<(PathBuf, Option<String>)>,
}

impl Walk<'_> {
    fn scan(&mut self, text: &str, origin: &str, dir: &Path, section: Option<&str>) -> Result<()> {
        let mut current: Option<String> = None;
        let mut section_found = false;

        for (index, raw) in text.lines().enumerate() {
            let line = raw.trim();
            if !line.starts_with('.') {
                continue;
            }
            let (card, rest) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
            let card = card.to_ascii_lowercase();
            let place = format!("{origin}:{}", index + 1);

            let (name, called) = match card.as_str() {
                ".include" | ".inc" => match arguments(rest).as_slice() {
                    [name] => (name.to_string(), None),
                    _ => fail!("{place}: cannot read the file name of {line}"),
                },
                ".lib" => match arguments(rest).as_slice() {
                    [header] => {
                        section_found |= section.is_some_and(|s| s.eq_ignore_ascii_case(header));
                        current = Some(header.to_string());
                        continue;
                    }
                    [name, called] => (name.to_string(), Some(called.to_string())),
                    _ => fail!("{place}: cannot read {line}"),
                },
                ".endl" => {
                    current = None;
                    continue;
                }
                _ => continue,
            };

            let active = match (section, current.as_deref()) {
                (None, None) => true,
                (Some(wanted), Some(inside)) => wanted.eq_ignore_ascii_case(inside),
                _ => false,
            };
            if active {
                self.follow(&name, called.as_deref(), dir, &place)?;
            }
        }

        if let Some(wanted) = section {
            if !section_found {
                fail!("section {wanted} is not in {origin}");
            }
        }
        Ok(())
    }

    fn follow(&mut self, name: &str, section: Option<&str>, dir: &Path, place: &str) -> Result<()> {
        let Some(found) = self.locate(name, dir) else {
            fail!("cannot find {name}, included from {place}");
        };
        let path = fs::canonicalize(&found).map_err(|e| {
            Error(format!(
                "cannot open {}, included from {place}: {e}",
                found.display()
            ))
        })?;

        if !self
            .visited
            .insert((path.clone(), section.map(str::to_ascii_lowercase)))
        {
            return Ok(());
        }
        if !self.reached.contains(&path) {
            self.reached.push(path.clone());
        }

        let bytes = fs::read(&path).map_err(|e| {
            Error(format!(
                "cannot read {}, included from {place}: {e}",
                path.display()
            ))
        })?;
        let text = String::from_utf8_lossy(&bytes);
        let folder = found.parent().unwrap_or(Path::new("/")).to_path_buf();
        self.scan(&text, &path.display().to_string(), &folder, section)
    }

    fn locate(&self, name: &str, dir: &Path) -> Option<PathBuf> {
        let given = Path::new(name);
        if given.is_absolute() {
            return given.exists().then(|| given.to_path_buf());
        }
        std::iter::once(self.run_dir.join(name))
            .chain(
                self.sourcepath
                    .iter()
                    .map(|folder| self.run_dir.join(folder).join(name)),
            )
            .chain(std::iter::once(dir.join(name)))
            .find(|candidate| candidate.exists())
    }
}

/// Words of a card, with a quoted word kept whole and its quotes stripped.
fn arguments(text: &str) -> Vec<&str> {
    let mut words = Vec::new();
    let mut rest = text.trim_start();

    while !rest.is_empty() {
        let quote = rest.chars().next().filter(|c| *c == '"' || *c == '\'');
        let (word, after) = match quote.and_then(|q| rest[1..].find(q).map(|end| (q, end))) {
            Some((_, end)) => (&rest[1..end + 1], &rest[end + 2..]),
            None => rest.split_at(rest.find(char::is_whitespace).unwrap_or(rest.len())),
        };
        words.push(word);
        rest = after.trim_start();
    }
    words
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct KeyInputs {
    pub deck_sha256: String,
    pub spiceinit_sha256: String,
    pub files: Vec<(PathBuf, String)>,
    pub osdi: Vec<(PathBuf, String)>,
    pub ngspice: String,
}

/// Key inputs that are the same for every deck run with one kit and one ngspice.
#[derive(Debug, Clone)]
pub struct HostInputs {
    pub spiceinit_sha256: String,
    pub osdi: Vec<(PathBuf, String)>,
    pub sourcepath: Vec<PathBuf>,
    pub ngspice: String,
}

impl HostInputs {
    pub fn read(kit: &Kit, ngspice: String) -> Result<HostInputs> {
        let osdi = kit
            .osdi_files()?
            .into_iter()
            .map(|path| file_sha256(&path).map(|hash| (path, hash)))
            .collect::<Result<Vec<_>>>()?;

        Ok(HostInputs {
            spiceinit_sha256: file_sha256(&kit.spiceinit())?,
            osdi,
            sourcepath: kit.sourcepath()?,
            ngspice,
        })
    }

    pub fn inputs(&self, deck_text: &str, deck_dir: &Path) -> Result<KeyInputs> {
        let files = resolve_includes(deck_text, deck_dir, &self.sourcepath)?
            .into_iter()
            .map(|path| file_sha256(&path).map(|hash| (path, hash)))
            .collect::<Result<Vec<_>>>()?;

        Ok(KeyInputs {
            deck_sha256: sha256_hex(deck_text.as_bytes()),
            spiceinit_sha256: self.spiceinit_sha256.clone(),
            files,
            osdi: self.osdi.clone(),
            ngspice: self.ngspice.clone(),
        })
    }
}

impl KeyInputs {
    pub fn gather(deck_text: &str, deck_dir: &Path, kit: &Kit) -> Result<KeyInputs> {
        HostInputs::read(kit, ngspice_version()?)?.inputs(deck_text, deck_dir)
    }

    pub fn key(&self) -> String {
        sha256_hex(self.canonical().as_bytes())
    }

    fn canonical(&self) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "deck {}", self.deck_sha256);
        let _ = writeln!(text, "spiceinit {}", self.spiceinit_sha256);
        for (path, hash) in &self.files {
            let _ = writeln!(text, "file {} {hash}", path.display());
        }
        for (path, hash) in &self.osdi {
            let _ = writeln!(text, "osdi {} {hash}", path.display());
        }
        let _ = writeln!(text, "ngspice {}", self.ngspice);
        text
    }

    /// Why `recorded` is not what this host reads, if it is not.
    fn difference(&self, recorded: &KeyInputs) -> Option<String> {
        if recorded.ngspice != self.ngspice {
            return Some(format!(
                "ngspice version line differs: entry has '{}', this host has '{}'",
                recorded.ngspice, self.ngspice
            ));
        }
        if recorded.deck_sha256 != self.deck_sha256 {
            return Some("deck text differs".to_string());
        }
        if recorded.spiceinit_sha256 != self.spiceinit_sha256 {
            return Some(".spiceinit differs".to_string());
        }
        differing_file(&self.files, &recorded.files)
            .or_else(|| differing_file(&self.osdi, &recorded.osdi))
    }
}

fn differing_file(local: &[(PathBuf, String)], recorded: &[(PathBuf, String)]) -> Option<String> {
    for (path, hash) in local {
        match recorded.iter().find(|(other, _)| other == path) {
            None => return Some(format!("entry does not record {}", path.display())),
            Some((_, other)) if other != hash => {
                return Some(format!(
                    "{} differs: entry has {other}, this host has {hash}",
                    path.display()
                ))
            }
            Some(_) => {}
        }
    }
    recorded
        .iter()
        .find(|(path, _)| !local.iter().any(|(other, _)| other == path))
        .map(|(path, _)| {
            format!(
                "entry records {}, which this host does not read",
                path.display()
            )
        })
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Entry {
    pub key: String,
    pub name: String,
    #[serde(flatten)]
    pub inputs: KeyInputs,
    pub stdout: String,
}

pub fn entry_path(cache_dir: &Path, key: &str) -> Result<PathBuf> {
    if key.len() != 64
        || !key
            .bytes()
            .all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b))
    {
        fail!("cache key {key} is not a lower-case SHA-256");
    }
    Ok(cache_dir.join(&key[..2]).join(format!("{key}.json")))
}

/// Writes the entry beside its final place and renames it, so that a reader never sees part of it.
pub fn store(cache_dir: &Path, entry: &Entry) -> Result<()> {
    static SERIAL: AtomicUsize = AtomicUsize::new(0);

    let path = entry_path(cache_dir, &entry.key)?;
    let folder = path.parent().expect("an entry path has a folder");
    fs::create_dir_all(folder)
        .map_err(|e| Error(format!("cannot create {}: {e}", folder.display())))?;

    let serial = SERIAL.fetch_add(1, Ordering::Relaxed);
    let temporary = folder.join(format!(
        ".{}.{}.{serial}.tmp",
        entry.key,
        std::process::id()
    ));
    let text = serde_json::to_string_pretty(entry)?;

    let written = fs::File::create(&temporary).and_then(|mut file| {
        file.write_all(text.as_bytes())?;
        file.sync_all()
    });
    if let Err(e) = written.and_then(|()| fs::rename(&temporary, &path)) {
        let _ = fs::remove_file(&temporary);
        fail!("cannot store cache entry {}: {e}", path.display());
    }
    Ok(())
}

/// The entry under `key`, if there is one and it was made from the same inputs as `local`.
pub fn load(cache_dir: &Path, key: &str, local: &KeyInputs) -> Result<Option<Entry>> {
    let path = entry_path(cache_dir, key)?;
    let text = match fs::read_to_string(&path) {
        Ok(text) => text,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(None),
        Err(e) => fail!("cannot read cache entry {}: {e}", path.display()),
    };

    let entry: Entry = serde_json::from_str(&text)
        .map_err(|e| Error(format!("cache entry {} is unreadable: {e}", path.display())))?;
    if entry.key != key {
        fail!(
            "cache entry {} refused: it records key {}",
            path.display(),
            entry.key
        );
    }
    if let Some(reason) = local.difference(&entry.inputs) {
        fail!("cache entry {} refused: {reason}", path.display());
    }
    Ok(Some(entry))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::tests::{kit, scratch};

    /// A kit folder holding copies of the `.spiceinit`, the OSDI libraries and the files
    /// that a `mos_tt` corner call reaches.
    fn copied_kit(tag: &str) -> (PathBuf, Kit) {
        let real = kit();
        let root = scratch(tag);
        let ngspice = root.join("ihp-sg13g2/libs.tech/ngspice");
        fs::create_dir_all(ngspice.join("osdi")).unwrap();
        fs::create_dir_all(ngspice.join("models")).unwrap();

        fs::copy(real.spiceinit(), ngspice.join(".spiceinit")).unwrap();
        for library in real.osdi_files().unwrap() {
            fs::copy(
                &library,
                ngspice.join("osdi").join(library.file_name().unwrap()),
            )
            .unwrap();
        }
        for name in [
            "cornerMOSlv.lib",
            "sg13g2_moslv_mod.lib",
            "sg13g2_moslv_parm.lib",
        ] {
            fs::copy(
                real.models_dir().join(name),
                ngspice.join("models").join(name),
            )
            .unwrap();
        }

        let copy = Kit::open(&root, "ihp-sg13g2").unwrap();
        (root, copy)
    }

    fn edit_one_byte(path: &Path) {
        let mut bytes = fs::read(path).unwrap();
        let middle = bytes.len() / 2;
        bytes[middle] = if bytes[middle] == b'7' { b'8' } else { b'7' };
        fs::write(path, bytes).unwrap();
    }

    const CORNER_DECK: &str = "* corner\n.lib cornerMOSlv.lib mos_tt\n.end\n";

    #[test]
    fn one_byte_of_a_reached_file_changes_the_key() {
        let (root, copy) = copied_kit("cache-key");
        let run = root.join("run");
        fs::create_dir_all(&run).unwrap();

        let inputs = KeyInputs::gather(CORNER_DECK, &run, &copy).unwrap();
        let names: Vec<String> = inputs
            .files
            .iter()
            .map(|(path, _)| path.file_name().unwrap().to_string_lossy().into_owned())
            .collect();
        assert_eq!(
            names,
            [
                "cornerMOSlv.lib",
                "sg13g2_moslv_mod.lib",
                "sg13g2_moslv_parm.lib"
            ]
        );
        assert!(inputs
            .files
            .iter()
            .all(|(path, _)| path.starts_with(fs::canonicalize(&root).unwrap())));
        let original = inputs.key();
        assert_eq!(
            KeyInputs::gather(CORNER_DECK, &run, &copy).unwrap().key(),
            original
        );

        let models = copy.models_dir();
        let corner = models.join("cornerMOSlv.lib");
        let saved = fs::read(&corner).unwrap();
        edit_one_byte(&corner);
        let edited = KeyInputs::gather(CORNER_DECK, &run, &copy).unwrap().key();
        assert_ne!(edited, original);
        fs::write(&corner, saved).unwrap();
        assert_eq!(
            KeyInputs::gather(CORNER_DECK, &run, &copy).unwrap().key(),
            original
        );

        edit_one_byte(&models.join("sg13g2_moslv_parm.lib"));
        let nested = KeyInputs::gather(CORNER_DECK, &run, &copy).unwrap().key();
        assert_ne!(nested, original);
        assert_ne!(nested, edited);

        let other_deck = KeyInputs::gather(
            "* corner \n.lib cornerMOSlv.lib mos_tt\n.end\n",
            &run,
            &copy,
        );
        assert_ne!(other_deck.unwrap().key(), nested);
        fs::remove_dir_all(root).unwrap();
    }

    #[test]
    fn corner_call_follows_only_its_section() {
        let real = kit();
        let dir = scratch("cache-section");
        let models = real.models_dir();
        let reached = |section: &str| {
            let deck = format!(".LIB cornerMOSlv.lib {section}\n");
            resolve_includes(&deck, &dir, std::slice::from_ref(&models)).unwrap()
        };
        let canonical = |name: &str| fs::canonicalize(models.join(name)).unwrap();

        let typical = reached("mos_tt");
        assert_eq!(
            typical,
            [
                canonical("cornerMOSlv.lib"),
                canonical("sg13g2_moslv_mod.lib"),
                canonical("sg13g2_moslv_parm.lib")
            ]
        );

        let mismatch = reached("MOS_TT_MISMATCH");
        assert!(mismatch.contains(&canonical("sg13g2_moslv_mismatch.lib")));
        assert!(!mismatch.contains(&canonical("sg13g2_moslv_mod.lib")));

        let e = resolve_includes(
            ".lib cornerMOSlv.lib mos_zz\n",
            &dir,
            std::slice::from_ref(&models),
        )
        .unwrap_err();
        assert!(
            e.0.contains("section mos_zz is not in") && e.0.contains("cornerMOSlv.lib"),
            "{e}"
        );
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn lookup_order_follows_ngspice() {
        let dir = scratch("cache-order");
        let run = dir.join("run");
        let source = dir.join("source");
        fs::create_dir_all(run.join("sub")).unwrap();
        fs::create_dir_all(&source).unwrap();
        fs::write(run.join("sub/a.lib"), ".include b.lib\n").unwrap();
        fs::write(run.join("sub/b.lib"), "* beside\n").unwrap();
        fs::write(source.join("b.lib"), "* on the sourcepath\n").unwrap();
        fs::write(run.join("b.lib"), "* in the run folder\n").unwrap();
        let deck = ".include sub/a.lib\n";
        let path = [source.clone()];
        let second = |run: &Path| resolve_includes(deck, run, &path).unwrap()[1].clone();
        let canonical = |p: PathBuf| fs::canonicalize(p).unwrap();

        assert_eq!(second(&run), canonical(run.join("b.lib")));
        fs::remove_file(run.join("b.lib")).unwrap();
        assert_eq!(second(&run), canonical(source.join("b.lib")));
        fs::remove_file(source.join("b.lib")).unwrap();
        assert_eq!(second(&run), canonical(run.join("sub/b.lib")));
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn cards_quotes_repeats_and_cycles() {
        let dir = scratch("cache-cards");
        fs::write(
            dir.join("a b.lib"),
            ".INC 'c.lib'\n.lib x\n.include skipped.lib\n.endl x\n",
        )
        .unwrap();
        fs::write(dir.join("c.lib"), "* loops back\n  .Include \"a b.lib\"\n").unwrap();
        let deck = "* deck\n.INCLUDE \"a b.lib\"\n.include c.lib\n*.include gone.lib\nR1 a 0 1k\n";

        let reached = resolve_includes(deck, &dir, &[]).unwrap();
        let names: Vec<String> = reached
            .iter()
            .map(|p| p.file_name().unwrap().to_string_lossy().into_owned())
            .collect();
        assert_eq!(names, ["a b.lib", "c.lib"]);
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn unfound_file_names_itself_and_its_includer() {
        let dir = scratch("cache-unfound");
        let e = resolve_includes("* deck\n.include nowhere.lib\n", &dir, &[]).unwrap_err();
        assert_eq!(e.0, "cannot find nowhere.lib, included from deck:2");

        fs::write(dir.join("a.lib"), "\n.lib gone.lib mos_tt\n").unwrap();
        let e = resolve_includes(".include a.lib\n", &dir, &[]).unwrap_err();
        assert!(
            e.0.starts_with("cannot find gone.lib, included from /"),
            "{e}"
        );
        assert!(e.0.ends_with("a.lib:2"), "{e}");

        let e = resolve_includes(".include\n", &dir, &[]).unwrap_err();
        assert!(e.0.starts_with("deck:1:"), "{e}");
        fs::remove_dir_all(dir).unwrap();
    }

    fn sample_inputs() -> KeyInputs {
        KeyInputs {
            deck_sha256: sha256_hex(b"deck"),
            spiceinit_sha256: sha256_hex(b"spiceinit"),
            files: vec![
                (
                    PathBuf::from("/kit/models/cornerMOSlv.lib"),
                    sha256_hex(b"corner"),
                ),
                (
                    PathBuf::from("/kit/models/sg13g2_moslv_mod.lib"),
                    sha256_hex(b"mod"),
                ),
            ],
            osdi: vec![(PathBuf::from("/kit/osdi/psp103.osdi"), sha256_hex(b"psp"))],
            ngspice: "ngspice-45 : Circuit level simulation program".to_string(),
        }
    }

    fn sample_entry(inputs: &KeyInputs) -> Entry {
        Entry {
            key: inputs.key(),
            name: "divider".to_string(),
            inputs: inputs.clone(),
            stdout: "line one\nv(mid) = 6.000000e-01\n".to_string(),
        }
    }

    #[test]
    fn store_then_load_round_trips() {
        let dir = scratch("cache-round");
        let inputs = sample_inputs();
        let entry = sample_entry(&inputs);
        assert_eq!(load(&dir, &entry.key, &inputs).unwrap(), None);

        store(&dir, &entry).unwrap();
        let path = entry_path(&dir, &entry.key).unwrap();
        assert!(path.starts_with(dir.join(&entry.key[..2])));
        assert_eq!(
            load(&dir, &entry.key, &inputs).unwrap(),
            Some(entry.clone())
        );

        let leftovers = fs::read_dir(path.parent().unwrap()).unwrap().count();
        assert_eq!(leftovers, 1);
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn entry_from_other_inputs_is_refused() {
        let dir = scratch("cache-refuse");
        let local = sample_inputs();
        let key = local.key();

        let mut file = local.clone();
        file.files[1].1 = sha256_hex(b"mod edited elsewhere");
        let mut version = local.clone();
        version.ngspice = "ngspice-44 : Circuit level simulation program".to_string();
        let mut osdi = local.clone();
        osdi.osdi[0].1 = sha256_hex(b"other psp");
        let mut extra = local.clone();
        extra
            .files
            .push((PathBuf::from("/kit/models/extra.lib"), sha256_hex(b"extra")));
        let mut fewer = local.clone();
        fewer.files.pop();
        let mut deck = local.clone();
        deck.deck_sha256 = sha256_hex(b"other deck");

        let cases = [
            (file, "sg13g2_moslv_mod.lib differs"),
            (version, "ngspice version line differs"),
            (osdi, "psp103.osdi differs"),
            (extra, "entry records /kit/models/extra.lib"),
            (
                fewer,
                "entry does not record /kit/models/sg13g2_moslv_mod.lib",
            ),
            (deck, "deck text differs"),
        ];
        for (recorded, reason) in cases {
            let entry = Entry {
                key: key.clone(),
                ..sample_entry(&recorded)
            };
            store(&dir, &entry).unwrap();
            let e = load(&dir, &key, &local).unwrap_err();
            assert!(
                e.0.contains("refused") && e.0.contains(reason),
                "{reason}: {e}"
            );
        }

        let mut moved = sample_entry(&local);
        moved.key = sha256_hex(b"another key");
        let path = entry_path(&dir, &key).unwrap();
        fs::write(&path, serde_json::to_string(&moved).unwrap()).unwrap();
        assert!(load(&dir, &key, &local)
            .unwrap_err()
            .0
            .contains("records key"));
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn interrupted_write_is_never_an_entry() {
        let dir = scratch("cache-interrupted");
        let inputs = sample_inputs();
        let entry = sample_entry(&inputs);
        let path = entry_path(&dir, &entry.key).unwrap();
        let folder = path.parent().unwrap();
        fs::create_dir_all(folder).unwrap();

        let whole = serde_json::to_string_pretty(&entry).unwrap();
        let stray = folder.join(format!(".{}.{}.0.tmp", entry.key, std::process::id()));
        fs::write(&stray, &whole[..whole.len() / 2]).unwrap();
        assert_eq!(load(&dir, &entry.key, &inputs).unwrap(), None);

        store(&dir, &entry).unwrap();
        assert_eq!(
            load(&dir, &entry.key, &inputs).unwrap(),
            Some(entry.clone())
        );

        fs::write(&path, &whole[..whole.len() / 2]).unwrap();
        assert!(load(&dir, &entry.key, &inputs)
            .unwrap_err()
            .0
            .contains("unreadable"));
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn keys_must_be_sha256() {
        let dir = scratch("cache-badkey");
        let inputs = sample_inputs();
        for key in [
            "../../etc/passwd",
            "ABCDEF",
            &inputs.key().to_uppercase(),
            &inputs.key()[1..],
        ] {
            assert!(load(&dir, key, &inputs).is_err(), "{key}");
        }
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn key_covers_every_input() {
        let base = sample_inputs();
        let mut changed = Vec::new();
        let mut edit = |change: &dyn Fn(&mut KeyInputs)| {
            let mut inputs = base.clone();
            change(&mut inputs);
            changed.push(inputs.key());
        };
        edit(&|i| i.deck_sha256 = sha256_hex(b"x"));
        edit(&|i| i.spiceinit_sha256 = sha256_hex(b"x"));
        edit(&|i| i.files[0].1 = sha256_hex(b"x"));
        edit(&|i| i.files[0].0 = PathBuf::from("/elsewhere/cornerMOSlv.lib"));
        edit(&|i| i.osdi[0].1 = sha256_hex(b"x"));
        edit(&|i| i.ngspice.push('!'));
        edit(&|i| i.files.swap(0, 1));

        let mut keys = changed.clone();
        keys.push(base.key());
        keys.sort();
        keys.dedup();
        assert_eq!(keys.len(), changed.len() + 1);
    }

    #[test]
    fn version_line_of_the_installed_ngspice() {
        let line = ngspice_version().unwrap();
        assert!(line.starts_with("ngspice-"), "{line}");
        assert!(!line.ends_with(' '));
    }

    #[test]
    fn missing_or_silent_ngspice_fails() {
        let dir = scratch("cache-version");
        let absent = dir.join("ngspice");
        let e = version_of(&absent).unwrap_err();
        assert!(
            e.0.starts_with(&format!("cannot run {} -v", absent.display())),
            "{e}"
        );

        let e = version_of(Path::new("true")).unwrap_err();
        assert!(e.0.contains("printed no ngspice version line"), "{e}");
        fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn known_digest() {
        assert_eq!(
            sha256_hex(b"abc"),
            "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
        );
    }
}
