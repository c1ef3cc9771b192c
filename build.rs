// Link libngspice

use std::process::Command;

fn main() {
    // find libngspice through pkg-config
    let output = Command::new("pkg-config")
        .args(["--libs-only-L", "ngspice"])
        .output()
        .expect("pkg-config must be installed to find libngspice");
    if !output.status.success() {
        panic!("pkg-config does not know ngspice: {}", String::from_utf8_lossy(&output.stderr));
    }
    for flag in String::from_utf8_lossy(&output.stdout).split_whitespace() {
        if let Some(dir) = flag.strip_prefix("-L") {
            println!("cargo:rustc-link-search=native={dir}");
        }
    }
    println!("cargo:rustc-link-lib=dylib=ngspice");
    println!("cargo:rerun-if-changed=build.rs");
}
