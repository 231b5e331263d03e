use crate::error::{Error, Result};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub const FOLDER: &str = "build/extracted"; // CELL.spice, as `signoff extract` writes it

const QUOTED_LINES: usize = 40;

/// build/extracted/CELL.spice under the project root.
pub fn netlist(root: &Path, cell: &str) -> PathBuf {
    root.join(FOLDER).join(format!("{cell}.spice"))
}

/// Writes every netlist of `cells` that build/extracted lacks, by one `signoff extract` of the
/// kit's configuration run from the project root, and gives the cells it extracted.
pub fn missing(root: &Path, kit: &str, cells: &[String]) -> Result<Vec<String>> {
    missing_with(root, kit, cells, "signoff")
}

/// The kit's library cells (see lib_cmd), for the tests that characterise them.
pub fn library(root: &Path, kit: &str) -> Result<Vec<String>> {
    missing(root, kit, &crate::lib_cmd::library_cells(kit)?)
}

fn missing_with(root: &Path, kit: &str, cells: &[String], program: &str) -> Result<Vec<String>> {
    let absent = || -> Vec<String> { cells.iter().filter(|cell| !netlist(root, cell).is_file()).cloned().collect() };
    if absent().is_empty() {
        return Ok(Vec::new());
    }
    let folder = root.join(FOLDER);
    crate::files::create_dir_all(&folder)?;

    // The folder itself is locked, because test threads and processes started together would
    // otherwise extract the same cell at once into signoff's one log folder. The lock goes with
    // the file handle, so a stopped process leaves none behind.
    let lock = std::fs::File::open(&folder).map_err(|error| Error(format!("{}: {error}", folder.display())))?;
    lock.lock().map_err(|error| Error(format!("can't lock {}: {error}", folder.display())))?;
    let wanted = absent();
    if wanted.is_empty() {
        return Ok(wanted);
    }

    // signoff writes into a staging folder, so a netlist appears in build/extracted whole or not at all
    let staging = Path::new(FOLDER).join(format!(".{kit}.partial"));
    let staged = root.join(&staging);
    if staged.exists() {
        crate::files::remove_dir_all(&staged)?;
    }
    let config = format!("signoff/{kit}.toml");
    let mut arguments = vec!["extract".to_string(), config.clone()];
    arguments.extend(wanted.iter().cloned());
    arguments.extend(["--to".to_string(), staging.display().to_string()]);
    let shown = format!("`{program} {}`", arguments.join(" "));
    let moved = if root.join(&config).is_file() {
        extract(root, program, &arguments, &shown).and_then(|output| move_in(root, &staged, &wanted, &shown, &output))
    } else {
        Err(Error(format!("{} is missing, so {shown} can't write {}", root.join(&config).display(), listed(root, &wanted))))
    };
    let cleared = if staged.exists() { crate::files::remove_dir_all(&staged) } else { Ok(()) };
    moved?;
    cleared?;
    eprintln!("udcap: extracted {} with {shown} in {}", wanted.join(", "), root.display());
    Ok(wanted)
}

fn extract(root: &Path, program: &str, arguments: &[String], shown: &str) -> Result<Output> {
    let output = Command::new(program).args(arguments).current_dir(root).output().map_err(|error| match error.kind() {
        std::io::ErrorKind::NotFound => {
            let path = std::env::var("PATH").unwrap_or_default();
            Error(format!("{program} is not on PATH, so {shown} can't run in {} ({error}); PATH is '{path}'", root.display()))
        }
        _ => Error(format!("can't start {shown} in {}: {error}", root.display())),
    })?;
    if !output.status.success() {
        crate::fail!("{shown} in {} exited with {}; {}", root.display(), output.status, quoted(&output));
    }
    Ok(output)
}

fn move_in(root: &Path, staged: &Path, cells: &[String], shown: &str, output: &Output) -> Result<()> {
    let unwritten: Vec<&String> = cells.iter().filter(|cell| !staged.join(format!("{cell}.spice")).is_file()).collect();
    if let Some(first) = unwritten.first() {
        let names: Vec<String> = unwritten.iter().map(|cell| format!("{cell}.spice")).collect();
        crate::fail!(
            "{shown} in {} exited with 0 but wrote no {} in {}, so {} is missing; {}",
            root.display(),
            names.join(", "),
            staged.display(),
            netlist(root, first).display(),
            quoted(output)
        );
    }
    for cell in cells {
        crate::files::rename(staged.join(format!("{cell}.spice")), netlist(root, cell))?;
    }
    Ok(())
}

fn listed(root: &Path, cells: &[String]) -> String {
    cells.iter().map(|cell| netlist(root, cell).display().to_string()).collect::<Vec<_>>().join(", ")
}

/// stdout then stderr, each line whole
fn quoted(output: &Output) -> String {
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let lines: Vec<&str> = text.lines().filter(|line| !line.trim().is_empty()).collect();
    if lines.is_empty() {
        return "it printed nothing".to_string();
    }
    let mut text = String::from("it printed:");
    for line in lines.iter().take(QUOTED_LINES) {
        text += &format!("\n    {line}");
    }
    if lines.len() > QUOTED_LINES {
        text += &format!("\n    ({} more lines)", lines.len() - QUOTED_LINES);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    const INV: &str = "sky130_fd_sc_hd__inv_2";
    const NAND: &str = "sky130_fd_sc_hd__nand2_1";

    // A project root with signoff/sky130A.toml, build/extracted holding one other cell, and
    // fake signoff commands beside it that note each start in started.log.
    struct Scratch {
        base: PathBuf,
        root: PathBuf,
    }

    impl Scratch {
        fn new(name: &str) -> Scratch {
            let base = std::env::temp_dir().join(format!("udcap-extract-{name}-{}", std::process::id()));
            let _ = std::fs::remove_dir_all(&base);
            let root = base.join("project");
            crate::files::create_dir_all(root.join("signoff")).unwrap();
            crate::files::create_dir_all(root.join(FOLDER)).unwrap();
            crate::files::write(root.join("signoff/sky130A.toml"), "# fake configuration of the extract tests\n").unwrap();
            crate::files::write(netlist(&root, "sky130_fd_sc_hd__buf_8"), "* earlier netlist\n").unwrap();
            Scratch { base, root }
        }

        // sh lines run after the start is noted; $to is the --to folder and $cells the cells named
        fn fake(&self, name: &str, body: &str) -> String {
            let script = format!(
                "#!/bin/sh\necho \"$PWD $*\" >> '{}'\nto=''\nprevious=''\ncells=''\nfor word in \"$@\"; do\n  if [ \"$previous\" = --to ]; then to=$word; fi\n  case $word in sky130_*) cells=\"$cells $word\";; esac\n  previous=$word\ndone\n{body}\n",
                self.base.join("started.log").display()
            );
            let path = self.base.join(name);
            crate::files::write(&path, script).unwrap();
            std::fs::set_permissions(&path, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
            path.display().to_string()
        }

        fn writing(&self) -> String {
            self.fake("writes", "sleep 0.3\nmkdir -p \"$to\"\nfor cell in $cells; do printf '* fake netlist\\n.subckt %s A Y\\n.ends\\n' $cell > \"$to/$cell.spice\"; done")
        }

        fn starts(&self) -> Vec<String> {
            std::fs::read_to_string(self.base.join("started.log")).unwrap_or_default().lines().map(str::to_string).collect()
        }

        fn build(&self) -> BTreeMap<PathBuf, Vec<u8>> {
            snapshot(&self.root.join("build"))
        }

        fn clean(self) {
            let _ = std::fs::remove_dir_all(&self.base);
        }
    }

    fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
        let mut found = BTreeMap::new();
        for entry in crate::files::list(folder).unwrap() {
            if entry.is_dir() {
                found.insert(entry.clone(), Vec::new());
                found.extend(snapshot(&entry));
            } else {
                found.insert(entry.clone(), std::fs::read(&entry).unwrap());
            }
        }
        found
    }

    fn cells(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn threads_started_together_extract_once_and_all_read_the_netlists() {
        let scratch = Scratch::new("together");
        let fake = scratch.writing();
        let barrier = std::sync::Barrier::new(8);
        let extracted: Vec<Vec<String>> = std::thread::scope(|scope| {
            let threads: Vec<_> = (0..8)
                .map(|_| {
                    scope.spawn(|| {
                        barrier.wait();
                        let wanted = missing_with(&scratch.root, "sky130A", &cells(&[INV, NAND]), &fake).unwrap();
                        assert!(netlist(&scratch.root, INV).is_file() && netlist(&scratch.root, NAND).is_file());
                        wanted
                    })
                })
                .collect();
            threads.into_iter().map(|thread| thread.join().unwrap()).collect()
        });
        assert_eq!(extracted.iter().filter(|wanted| !wanted.is_empty()).count(), 1, "{extracted:?}");
        assert_eq!(
            scratch.starts(),
            [format!("{} extract signoff/sky130A.toml {INV} {NAND} --to build/extracted/.sky130A.partial", scratch.root.display())]
        );
        let text = std::fs::read_to_string(netlist(&scratch.root, NAND)).unwrap();
        assert_eq!(text, format!("* fake netlist\n.subckt {NAND} A Y\n.ends\n"));
        assert!(!scratch.root.join("build/extracted/.sky130A.partial").exists());

        // all present: no start
        assert!(missing_with(&scratch.root, "sky130A", &cells(&[INV, NAND, "sky130_fd_sc_hd__buf_8"]), &fake).unwrap().is_empty());
        assert_eq!(scratch.starts().len(), 1);
        scratch.clean();
    }

    #[test]
    fn only_the_missing_cells_are_named() {
        let scratch = Scratch::new("some");
        let fake = scratch.writing();
        let before = std::fs::read(netlist(&scratch.root, "sky130_fd_sc_hd__buf_8")).unwrap();
        let wanted = missing_with(&scratch.root, "sky130A", &cells(&["sky130_fd_sc_hd__buf_8", NAND]), &fake).unwrap();
        assert_eq!(wanted, [NAND]);
        assert!(scratch.starts()[0].ends_with(&format!("extract signoff/sky130A.toml {NAND} --to build/extracted/.sky130A.partial")), "{:?}", scratch.starts());
        assert_eq!(std::fs::read(netlist(&scratch.root, "sky130_fd_sc_hd__buf_8")).unwrap(), before);
        scratch.clean();
    }

    #[test]
    fn a_failed_or_empty_extraction_fails_quoting_signoff_and_leaves_build_as_it_was() {
        let scratch = Scratch::new("failed");
        let before = scratch.build();
        let command = format!("extract signoff/sky130A.toml {INV} {NAND} --to build/extracted/.sky130A.partial`");
        let cases = [
            ("fails", "mkdir -p \"$to\"\necho \"wrote $to/$INV.spice\"\necho 'FAIL  sky130_fd_sc_hd__nand2_1: no layout' >&2\nexit 3", "exited with exit status: 3; it printed:\n    wrote build/extracted/.sky130A.partial/$INV.spice\n    FAIL  sky130_fd_sc_hd__nand2_1: no layout"),
            ("silent", "exit 0", "exited with 0 but wrote no $INV.spice, $NAND.spice in"),
            ("half", "mkdir -p \"$to\"\necho '* one' > \"$to/sky130_fd_sc_hd__inv_2.spice\"\necho done", "exited with 0 but wrote no $NAND.spice in"),
        ];
        for (name, body, says) in cases {
            let fake = scratch.fake(name, &body.replace("$INV", INV));
            let error = missing_with(&scratch.root, "sky130A", &cells(&[INV, NAND]), &fake).unwrap_err();
            assert!(error.0.starts_with(&format!("`{fake} {command} in {} ", scratch.root.display())), "{name}: {error}");
            assert!(error.0.contains(&says.replace("$INV", INV).replace("$NAND", NAND)), "{name}: {error}");
            assert_eq!(scratch.build(), before, "{name}");
        }
        let error = missing_with(&scratch.root, "sky130A", &cells(&[INV]), "udcap-tests-no-such-signoff").unwrap_err();
        assert!(error.0.starts_with("udcap-tests-no-such-signoff is not on PATH, so `udcap-tests-no-such-signoff extract signoff/sky130A.toml"), "{error}");
        assert_eq!(scratch.build(), before);

        // no configuration of the kit
        let fake = scratch.writing();
        let error = missing_with(&scratch.root, "nokit", &cells(&[INV]), &fake).unwrap_err();
        assert!(error.0.starts_with(&format!("{} is missing, so `", scratch.root.join("signoff/nokit.toml").display())), "{error}");
        assert_eq!(scratch.build(), before);
        assert_eq!(scratch.starts().len(), 3);
        scratch.clean();
    }
}
