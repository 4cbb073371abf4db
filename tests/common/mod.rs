//! Helpers shared by the integration tests; each test file uses some of them.
#![allow(dead_code)]

use std::path::{Path, PathBuf};

use nipcharge::kit::Kit;

pub fn kit() -> Kit {
    Kit::open(Path::new(&pdk_root()), "ihp-sg13g2").unwrap()
}

pub fn pdk_root() -> String {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits")
}

pub fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A fresh folder for one test, named after the test file's process.
pub fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("nipcharge-test-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}
