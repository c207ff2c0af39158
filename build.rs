// ============================================================================
// build.rs    link libngspice found by pkg-config
// ============================================================================

use std::process::Command;

fn main() {
    println!("cargo:rerun-if-changed=build.rs");

    let found = Command::new("pkg-config").args(["--libs-only-L", "ngspice"]).output();
    let folders = match found {
        Ok(out) if out.status.success() => String::from_utf8_lossy(&out.stdout).into_owned(),
        _ => panic!("pkg-config found no ngspice: install ngspice with its shared library (libngspice)"),
    };

    for flag in folders.split_whitespace() {
        if let Some(folder) = flag.strip_prefix("-L") {
            println!("cargo:rustc-link-search=native={folder}");
            println!("cargo:rustc-link-arg=-Wl,-rpath,{folder}");
        }
    }
    println!("cargo:rustc-link-lib=dylib=ngspice");
}
