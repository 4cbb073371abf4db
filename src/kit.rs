//! Paths into the IHP SG13G2 kit and the facts read from its ngspice set-up.

use std::ffi::OsString;
use std::path::{Path, PathBuf};

use crate::{fail, Error, Result};

const SUPPORTED: &str = "ihp-sg13g2";

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Kit {
    pub pdk_root: PathBuf,
    pub name: String,
}

impl Kit {
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit> {
        Kit::open_from(pdk_root, name, "the kit root")
    }

    /// Opens the kit under `--pdk-root` where it is given, else under `$PDK_ROOT`.
    pub fn locate(flag: Option<&Path>, variable: Option<OsString>, name: &str) -> Result<Kit> {
        match (flag, variable) {
            (Some(root), _) => Kit::open_from(root, name, "--pdk-root"),
            (None, None) => fail!(
                "PDK_ROOT is not set and --pdk-root is not given; set PDK_ROOT to the folder that holds {name}"
            ),
            (None, Some(root)) if root.is_empty() => fail!(
                "PDK_ROOT is empty; set it to the folder that holds {name}, since the kit is looked for in $PDK_ROOT/{name}"
            ),
            (None, Some(root)) => Kit::open_from(Path::new(&root), name, "PDK_ROOT"),
        }
    }

    fn open_from(pdk_root: &Path, name: &str, origin: &str) -> Result<Kit> {
        if name != SUPPORTED {
            fail!("kit {name} is not supported; only {SUPPORTED} is");
        }
        let dir = pdk_root.join(name);
        if !dir.is_dir() {
            fail!(
                "kit {name} is not installed: {} is not a folder ({origin} is {})",
                dir.display(),
                pdk_root.display()
            );
        }
        Ok(Kit {
            pdk_root: pdk_root.to_path_buf(),
            name: name.to_string(),
        })
    }

    pub fn dir(&self) -> PathBuf {
        self.pdk_root.join(&self.name)
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.dir().join("libs.tech/ngspice/.spiceinit")
    }

    pub fn models_dir(&self) -> PathBuf {
        self.dir().join("libs.tech/ngspice/models")
    }

    pub fn corner_lib(&self) -> PathBuf {
        self.models_dir().join("cornerMOSlv.lib")
    }

    pub fn stdcell_spice(&self) -> PathBuf {
        self.dir()
            .join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    pub fn stdcell_cdl(&self) -> PathBuf {
        self.dir()
            .join("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
    }

    pub fn stdcell_lef(&self) -> PathBuf {
        self.dir()
            .join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    }

    /// Shipped Liberty file, named without `.lib` (`sg13g2_stdcell_typ_1p20V_25C`).
    pub fn stdcell_liberty(&self, name: &str) -> PathBuf {
        self.dir()
            .join("libs.ref/sg13g2_stdcell/lib")
            .join(format!("{name}.lib"))
    }

    pub fn process_corners(&self) -> Result<Vec<String>> {
        read_process_corners(&self.corner_lib())
    }

    /// Variables that every ngspice run needs to find the kit.
    pub fn env(&self) -> Vec<(String, String)> {
        vec![
            ("PDK_ROOT".to_string(), self.pdk_root.display().to_string()),
            ("PDK".to_string(), self.name.clone()),
        ]
    }

    /// Model libraries that the `.spiceinit` loads, in its order.
    pub fn osdi_files(&self) -> Result<Vec<PathBuf>> {
        let path = self.spiceinit();
        let text = read_text(&path)?;
        let file = path.display().to_string();
        let mut files = Vec::new();

        for (index, line) in commands(&text) {
            let mut words = line.split_whitespace();
            if !words.next().is_some_and(|w| w.eq_ignore_ascii_case("osdi")) {
                continue;
            }
            let names: Vec<&str> = words.collect();
            if names.is_empty() {
                fail!("{file}:{}: osdi line names no file", index + 1);
            }
            for name in names {
                let expanded = self.expand(unquote(name), &file, index + 1)?;
                let library = PathBuf::from(expanded);
                if !library.is_file() {
                    fail!(
                        "{file}:{}: OSDI library {} does not exist",
                        index + 1,
                        library.display()
                    );
                }
                files.push(library);
            }
        }

        if files.is_empty() {
            fail!("{file} loads no OSDI library");
        }
        Ok(files)
    }

    /// Folders that ngspice searches for `.include` and `.lib` files, in order.
    pub fn sourcepath(&self) -> Result<Vec<PathBuf>> {
        let path = self.spiceinit();
        let text = read_text(&path)?;
        let file = path.display().to_string();
        let mut folders: Vec<PathBuf> = Vec::new();
        let mut found = false;

        for (index, line) in commands(&text) {
            let Some(list) = sourcepath_list(line) else {
                continue;
            };
            let Some(list) = list else {
                fail!("{file}:{}: cannot read the sourcepath list", index + 1);
            };
            found = true;

            let mut next: Vec<PathBuf> = Vec::new();
            for word in list.split_whitespace() {
                if word == "$sourcepath" {
                    next.extend(folders.iter().cloned());
                } else {
                    next.push(PathBuf::from(self.expand(
                        unquote(word),
                        &file,
                        index + 1,
                    )?));
                }
            }
            folders = next;
        }

        if !found {
            fail!("{file} sets no sourcepath");
        }

        let mut unique: Vec<PathBuf> = Vec::new();
        for folder in folders {
            if !unique.contains(&folder) {
                unique.push(folder);
            }
        }
        Ok(unique)
    }

    fn expand(&self, text: &str, file: &str, line: usize) -> Result<String> {
        let mut out = String::new();
        let mut rest = text;

        while let Some(at) = rest.find('$') {
            out.push_str(&rest[..at]);
            let after = &rest[at + 1..];
            let length = after
                .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
                .unwrap_or(after.len());
            match &after[..length] {
                "PDK_ROOT" => out.push_str(&self.pdk_root.display().to_string()),
                "PDK" => out.push_str(&self.name),
                other => fail!("{file}:{line}: cannot expand ${other} in {text}"),
            }
            rest = &after[length..];
        }

        out.push_str(rest);
        Ok(out)
    }
}

/// A Liberty corner of the architecture and the shipped library whose header it follows.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LibertyCorner {
    pub name: &'static str,
    pub library: &'static str,
}

pub const LIBERTY_CORNERS: [LibertyCorner; 3] = [
    LibertyCorner { name: "tt", library: "sg13g2_stdcell_typ_1p20V_25C" },
    LibertyCorner { name: "ss", library: "sg13g2_stdcell_slow_1p08V_125C" },
    LibertyCorner { name: "ff", library: "sg13g2_stdcell_fast_1p32V_m40C" },
];

/// Process corners of a corner library: its `.LIB` sections less the statistical ones.
pub fn read_process_corners(path: &Path) -> Result<Vec<String>> {
    let text = read_text(path)?;
    let file = path.display().to_string();
    let mut sections: Vec<String> = Vec::new();

    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words
            .first()
            .is_some_and(|w| w.eq_ignore_ascii_case(".lib"))
        {
            continue;
        }
        match words.len() {
            // A library call names a file and a section; it opens no section here.
            3 => continue,
            2 => {}
            _ => fail!(
                "{file}:{}: cannot read the .LIB line: {}",
                index + 1,
                line.trim()
            ),
        }
        let name = words[1].to_string();
        if sections.contains(&name) {
            fail!("{file}:{}: section {name} appears twice", index + 1);
        }
        sections.push(name);
    }

    if sections.is_empty() {
        fail!("{file} has no .LIB section");
    }

    let corners: Vec<String> = sections
        .into_iter()
        .filter(|name| {
            let lower = name.to_ascii_lowercase();
            !lower.ends_with("_mismatch") && !lower.ends_with("_stat")
        })
        .collect();
    if corners.is_empty() {
        fail!("{file} has only statistical sections, no process corner");
    }
    Ok(corners)
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|e| Error(format!("cannot read {}: {e}", path.display())))
}

/// Uncommented, non-blank lines with their index.
fn commands(text: &str) -> impl Iterator<Item = (usize, &str)> {
    text.lines()
        .enumerate()
        .map(|(index, line)| (index, line.trim()))
        .filter(|(_, line)| !line.is_empty() && !line.starts_with('*'))
}

/// For a `set` or `setcs` of sourcepath, the words inside its parentheses (None inside when
/// they cannot be found); None for any other line.
fn sourcepath_list(line: &str) -> Option<Option<&str>> {
    let (command, rest) = line.split_once(char::is_whitespace)?;
    if !command.eq_ignore_ascii_case("set") && !command.eq_ignore_ascii_case("setcs") {
        return None;
    }
    let rest = rest.trim_start().strip_prefix("sourcepath")?;
    if rest.starts_with(|c: char| c.is_ascii_alphanumeric() || c == '_') {
        return None;
    }

    let list = rest
        .trim_start()
        .strip_prefix('=')
        .map(str::trim)
        .and_then(|value| value.strip_prefix('('))
        .and_then(|value| value.strip_suffix(')'));
    Some(list)
}

fn unquote(word: &str) -> &str {
    for quote in ['\'', '"'] {
        if let Some(inner) = word.strip_prefix(quote).and_then(|w| w.strip_suffix(quote)) {
            return inner;
        }
    }
    word
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn pdk_root() -> PathBuf {
        PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits"))
    }

    pub(crate) fn kit() -> Kit {
        Kit::open(&pdk_root(), "ihp-sg13g2").expect("the kit is installed")
    }

    /// Fresh scratch folder for one test.
    pub(crate) fn scratch(tag: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("nipcharge-test-{}-{tag}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn kit_corners_in_file_order() {
        assert_eq!(
            kit().process_corners().unwrap(),
            ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]
        );
    }

    #[test]
    fn unsupported_kit_fails() {
        let e = Kit::open(&pdk_root(), "nokit").unwrap_err();
        assert!(e.0.contains("kit nokit is not supported"), "{e}");
    }

    #[test]
    fn uninstalled_kit_fails() {
        let root = scratch("kit-absent");
        let e = Kit::open(&root, "ihp-sg13g2").unwrap_err();
        assert!(e.0.contains("is not installed"), "{e}");
        std::fs::remove_dir_all(root).unwrap();
    }

    #[test]
    fn kit_root_from_the_flag_or_the_variable() {
        let root = pdk_root();
        let other = scratch("kit-root-other");
        let from_flag = Kit::locate(Some(root.as_path()), Some(other.clone().into_os_string()), "ihp-sg13g2").unwrap();
        assert_eq!(from_flag.pdk_root, root);
        let from_variable = Kit::locate(None, Some(root.clone().into_os_string()), "ihp-sg13g2").unwrap();
        assert_eq!(from_variable.pdk_root, root);

        let e = Kit::locate(None, Some(other.clone().into_os_string()), "ihp-sg13g2").unwrap_err();
        let looked = other.join("ihp-sg13g2").display().to_string();
        assert!(e.0.contains(&looked) && e.0.contains("PDK_ROOT is"), "{e}");
        let e = Kit::locate(Some(other.as_path()), None, "ihp-sg13g2").unwrap_err();
        assert!(e.0.contains(&looked) && e.0.contains("--pdk-root is"), "{e}");
        std::fs::remove_dir_all(other).unwrap();
    }

    #[test]
    fn empty_or_unset_kit_root_names_the_variable() {
        let e = Kit::locate(None, Some(OsString::new()), "ihp-sg13g2").unwrap_err();
        assert!(e.0.contains("PDK_ROOT is empty") && e.0.contains("$PDK_ROOT/ihp-sg13g2"), "{e}");
        let e = Kit::locate(None, None, "ihp-sg13g2").unwrap_err();
        assert!(e.0.contains("PDK_ROOT is not set"), "{e}");
    }

    #[test]
    fn missing_corner_file_fails_with_its_path() {
        let dir = scratch("corner-missing");
        let path = dir.join("cornerMOSlv.lib");
        let e = read_process_corners(&path).unwrap_err();
        assert!(e.0.contains(&path.display().to_string()), "{e}");
        std::fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn corner_file_without_sections_fails() {
        let dir = scratch("corner-empty");
        let path = dir.join("corner.lib");
        std::fs::write(&path, "* no sections\n.param a=1\n").unwrap();
        assert!(read_process_corners(&path)
            .unwrap_err()
            .0
            .contains("has no .LIB section"));

        std::fs::write(
            &path,
            ".LIB mos_tt_stat\n.ENDL\n.lib mos_tt_mismatch\n.endl\n",
        )
        .unwrap();
        assert!(read_process_corners(&path)
            .unwrap_err()
            .0
            .contains("no process corner"));

        std::fs::write(&path, ".lib\n").unwrap();
        assert!(read_process_corners(&path)
            .unwrap_err()
            .0
            .contains("corner.lib:1:"));
        std::fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn statistical_section_is_dropped() {
        let dir = scratch("corner-stat");
        let text = std::fs::read_to_string(kit().corner_lib()).unwrap();
        assert_eq!(text.matches(".LIB mos_sf\n").count(), 1);
        let renamed = text.replace(".LIB mos_sf\n", ".LIB mos_xx_stat\n");
        let path = dir.join("cornerMOSlv.lib");
        std::fs::write(&path, renamed).unwrap();

        assert_eq!(
            read_process_corners(&path).unwrap(),
            ["mos_tt", "mos_ss", "mos_ff", "mos_fs"]
        );
        std::fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn section_case_and_calls() {
        let dir = scratch("corner-case");
        let path = dir.join("corner.lib");
        std::fs::write(
            &path,
            ".lib other.lib mos_tt\n.Lib b\n.endl\n.LIB a\n.ENDL\n",
        )
        .unwrap();
        assert_eq!(read_process_corners(&path).unwrap(), ["b", "a"]);

        std::fs::write(&path, ".lib a\n.endl\n.LIB a\n.endl\n").unwrap();
        assert!(read_process_corners(&path)
            .unwrap_err()
            .0
            .contains("appears twice"));
        std::fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn kit_osdi_and_sourcepath() {
        let kit = kit();
        let osdi = kit.osdi_files().unwrap();
        let names: Vec<String> = osdi
            .iter()
            .map(|p| p.file_name().unwrap().to_string_lossy().into_owned())
            .collect();
        assert_eq!(
            names,
            [
                "psp103.osdi",
                "psp103_nqs.osdi",
                "r3_cmc.osdi",
                "mosvar.osdi"
            ]
        );
        assert!(osdi
            .iter()
            .all(|p| p.starts_with(kit.dir().join("libs.tech/ngspice/osdi"))));

        let folders = kit.sourcepath().unwrap();
        assert_eq!(folders[0], kit.models_dir());
        assert!(folders.contains(&kit.stdcell_spice().parent().unwrap().to_path_buf()));
    }

    #[test]
    fn paths_inside_the_kit() {
        let kit = kit();
        assert!(kit.spiceinit().is_file());
        assert!(kit.corner_lib().is_file());
        assert!(kit.stdcell_spice().is_file());
        assert!(kit.stdcell_cdl().is_file());
        assert!(kit
            .stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")
            .is_file());

        let env = kit.env();
        assert!(env.contains(&("PDK".to_string(), "ihp-sg13g2".to_string())));
        assert!(env.contains(&("PDK_ROOT".to_string(), pdk_root().display().to_string())));
    }

    fn copied_kit(tag: &str, spiceinit: &str) -> (PathBuf, Kit) {
        let root = scratch(tag);
        let ngspice = root.join("ihp-sg13g2/libs.tech/ngspice");
        std::fs::create_dir_all(ngspice.join("osdi")).unwrap();
        std::fs::write(ngspice.join(".spiceinit"), spiceinit).unwrap();
        std::fs::write(ngspice.join("osdi/a.osdi"), b"osdi").unwrap();
        let kit = Kit::open(&root, "ihp-sg13g2").unwrap();
        (root, kit)
    }

    #[test]
    fn spiceinit_faults_fail() {
        let (root, kit) = copied_kit("spiceinit-empty", "* nothing here\n");
        assert!(kit
            .osdi_files()
            .unwrap_err()
            .0
            .contains("loads no OSDI library"));
        assert!(kit
            .sourcepath()
            .unwrap_err()
            .0
            .contains("sets no sourcepath"));
        std::fs::remove_dir_all(root).unwrap();

        let text =
            "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/b.osdi'\nsetcs sourcepath = $HOME\n";
        let (root, kit) = copied_kit("spiceinit-bad", text);
        assert!(kit
            .osdi_files()
            .unwrap_err()
            .0
            .contains("b.osdi does not exist"));
        assert!(kit.sourcepath().unwrap_err().0.contains(".spiceinit:2:"));
        std::fs::remove_dir_all(root).unwrap();

        let (root, kit) = copied_kit("spiceinit-var", "osdi '$HOME/a.osdi'\n");
        assert!(kit
            .osdi_files()
            .unwrap_err()
            .0
            .contains("cannot expand $HOME"));
        std::fs::remove_dir_all(root).unwrap();
    }

    #[test]
    fn sourcepath_builds_on_itself() {
        let text = "set sourcepath = ( /a )\n*setcs sourcepath = ( /z )\n\
                    setcs sourcepath = ( $sourcepath \"$PDK_ROOT/$PDK/m\" /a )\n\
                    set sourcepathx = ( /y )\n";
        let (root, kit) = copied_kit("spiceinit-path", text);
        let expected = [PathBuf::from("/a"), root.join("ihp-sg13g2/m")];
        assert_eq!(kit.sourcepath().unwrap(), expected);

        let osdi = "osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/a.osdi'\n";
        std::fs::write(kit.spiceinit(), osdi).unwrap();
        assert_eq!(
            kit.osdi_files().unwrap(),
            [root.join("ihp-sg13g2/libs.tech/ngspice/osdi/a.osdi")]
        );
        std::fs::remove_dir_all(root).unwrap();
    }
}
