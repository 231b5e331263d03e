use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

mod common;
use common::{copy_tree, project};

const INV: &str = "sky130_fd_sc_hd__inv_2";
const BUF: &str = "sky130_fd_sc_hd__buf_8";
const LIBRARY: &str = "udcap_bench_sky130A_tt.lib";

// A scratch project with the extracted cells, an earlier tt and ss under build/lib, and a fake
// ngspice that notes each start in a file outside the project and fails. The project's own
// netlists are extracted first when build/extracted lacks them.
struct Scratch {
    root: PathBuf,
    fake_bin: PathBuf,
    started: PathBuf,
}

impl Scratch {
    fn new(name: &str) -> Scratch {
        let base = std::env::temp_dir().join(format!("udcap-lib-runs-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&base);
        let root = base.join("project");
        for folder in udcap::paths::MARKERS.iter().chain(&["signoff"]) {
            copy_tree(&project().join(folder), &root.join(folder));
        }
        udcap::extract::library(&project(), "sky130A").unwrap();
        copy_tree(&project().join("build/extracted"), &root.join("build/extracted"));

        let fake_bin = base.join("bin");
        let started = base.join("ngspice-started");
        std::fs::create_dir_all(&fake_bin).unwrap();
        let script = format!("#!/bin/sh\necho \"$PWD $*\" >> '{}'\necho 'fake ngspice of tests/lib_runs.rs' >&2\nexit 1\n", started.display());
        let fake = fake_bin.join("ngspice");
        std::fs::write(&fake, script).unwrap();
        std::fs::set_permissions(&fake, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();

        let scratch = Scratch { root, fake_bin, started };
        scratch.earlier("tt");
        scratch.earlier("ss");
        scratch
    }

    fn corner(&self, corner: &str) -> PathBuf {
        self.root.join("build/lib/sky130A").join(corner)
    }

    // earlier library, report, run folders and --cell files
    fn earlier(&self, corner: &str) {
        let folder = self.corner(corner);
        let files = [
            (format!("udcap_bench_sky130A_{corner}.lib"), "/* earlier library */\nlibrary (\"udcap_bench_sky130A\") {\n}\n".to_string()),
            ("report.md".to_string(), "# earlier library run\n".to_string()),
            ("runs/w0/sky130_fd_sc_hd__inv_2_states.log".to_string(), "earlier log\n".to_string()),
            ("runs/w1/sky130_fd_sc_hd__buf_8_pins.sp".to_string(), "* earlier deck\n".to_string()),
            (format!("cells/{BUF}.lib"), "/* earlier buf_8 */\n".to_string()),
            (format!("cells/{BUF}.md"), "# earlier buf_8 run\n".to_string()),
            (format!("cells/{BUF}.runs/w0/{BUF}_A_r0.log"), "earlier buf_8 log\n".to_string()),
            (format!("cells/{INV}.lib"), "/* earlier inv_2 */\n".to_string()),
        ];
        for (path, text) in files {
            let path = folder.join(path);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, text).unwrap();
        }
    }

    fn command(&self, args: &[&str], fake_ngspice: bool) -> Command {
        let mut command = Command::new(env!("CARGO_BIN_EXE_udcap"));
        command.args(args).current_dir(&self.root).env("UDCAP_ROOT", &self.root);
        if fake_ngspice {
            let path = std::env::var("PATH").unwrap_or_default();
            command.env("PATH", format!("{}:{path}", self.fake_bin.display()));
        }
        command
    }

    fn udcap(&self, args: &[&str], fake_ngspice: bool) -> Output {
        self.command(args, fake_ngspice).output().unwrap()
    }

    fn build(&self) -> BTreeMap<PathBuf, Vec<u8>> {
        snapshot(&self.root.join("build"))
    }

    fn ngspice_started(&self) -> bool {
        self.started.exists()
    }

    // A fake signoff in a folder of its own that notes each start in signoff-started and then
    // runs `body`, with $to the --to folder and $cells the cells named.
    fn fake_signoff(&self, name: &str, body: &str) -> PathBuf {
        let base = self.root.parent().unwrap();
        let folder = base.join(format!("signoff-{name}"));
        std::fs::create_dir_all(&folder).unwrap();
        let script = format!(
            "#!/bin/sh\necho \"$PWD $*\" >> '{}'\nto=''\nprevious=''\ncells=''\nfor word in \"$@\"; do\n  if [ \"$previous\" = --to ]; then to=$word; fi\n  case $word in sky130_*) cells=\"$cells $word\";; esac\n  previous=$word\ndone\n{body}\n",
            self.signoff_log().display()
        );
        let fake = folder.join("signoff");
        std::fs::write(&fake, script).unwrap();
        std::fs::set_permissions(&fake, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
        folder
    }

    fn signoff_log(&self) -> PathBuf {
        self.root.parent().unwrap().join("signoff-started")
    }

    fn signoff_starts(&self) -> Vec<String> {
        std::fs::read_to_string(self.signoff_log()).unwrap_or_default().lines().map(str::to_string).collect()
    }

    // the fake ngspice and, first, the given fake signoff on PATH; None leaves the fake ngspice alone on it
    fn udcap_with_signoff(&self, args: &[&str], signoff: Option<&Path>) -> Output {
        let mut command = self.command(args, false);
        let path = match signoff {
            Some(folder) => format!("{}:{}:{}", folder.display(), self.fake_bin.display(), std::env::var("PATH").unwrap_or_default()),
            None => self.fake_bin.display().to_string(),
        };
        command.env("PATH", path).output().unwrap()
    }

    fn clean(self) {
        let _ = std::fs::remove_dir_all(self.root.parent().unwrap());
    }
}

// every file's bytes, folders empty
fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut found = BTreeMap::new();
    let Ok(entries) = std::fs::read_dir(folder) else { return found };
    for entry in entries {
        let path = entry.unwrap().path();
        if path.is_dir() {
            found.insert(path.clone(), Vec::new());
            found.extend(snapshot(&path));
        } else {
            found.insert(path.clone(), std::fs::read(&path).unwrap());
        }
    }
    found
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

fn lib<'a>(extra: &[&'a str]) -> Vec<&'a str> {
    let mut args = vec!["lib", "--kit", "sky130A"];
    args.extend_from_slice(extra);
    args
}

// process id and start time, as the owner marker holds them
fn marker(pid: u32) -> String {
    let stat = std::fs::read_to_string(format!("/proc/{pid}/stat")).unwrap();
    let fields: Vec<&str> = stat.rsplit_once(')').unwrap().1.split_whitespace().collect();
    format!("{pid} {}\n", fields[19])
}

// REFUSED STARTS

#[test]
fn refused_starts_change_nothing_and_start_no_ngspice() {
    let scratch = Scratch::new("refused");
    let before = scratch.build();
    let cases: [(&[&str], &str); 11] = [
        (&["--corner", "tt", "--cell", "sky130_fd_sc_hd__inv_99"], "udcap: benches/cells.toml has no entry for sky130_fd_sc_hd__inv_99"),
        (&["--all", "--cell", "sky130_fd_sc_hd__nor2_1"], "udcap: benches/cells.toml has no entry for sky130_fd_sc_hd__nor2_1"),
        (&["--corner", "tt", "--cell", INV, "--cell", BUF, "--cell", INV], "udcap: --cell sky130_fd_sc_hd__inv_2 is given twice\n"),
        (&["--corner", "tt", "--cell", BUF, "--cell", BUF], "udcap: --cell sky130_fd_sc_hd__buf_8 is given twice\n"),
        (&["--corner", "tt", "--cell", "nokit_inv_1"], "udcap: cell nokit_inv_1 belongs to none of the kits udcap knows (sky130A, ihp-sg13g2)\n"),
        (&["--corner", "tt", "--jobs", "65"], "udcap: --jobs 65 is over the cap of 64 ngspice runs at a time\n"),
        (&["--corner", "tt", "--jobs", "100000"], "udcap: --jobs 100000 is over the cap of 64"),
        (&["--corner", "tt", "--jobs", "0"], "udcap: --jobs 0: at least one ngspice run at a time is needed\n"),
        (&["--corner", "xx"], "udcap: unknown corner 'xx' for sky130A; known: ff, ss, tt\n"),
        (&["--corner", "tt", "--cell", "sg13g2_inv_1"], "udcap: cell sg13g2_inv_1 is of kit ihp-sg13g2, whose bench cells are not built yet"),
        (&["--corner", "TT"], "udcap: unknown corner 'TT' for sky130A"),
    ];
    for (extra, says) in cases {
        let output = scratch.udcap(&lib(extra), true);
        assert_eq!(output.status.code(), Some(1), "{extra:?}: {}", stderr(&output));
        assert!(stderr(&output).starts_with(says), "{extra:?}: {}", stderr(&output));
        assert_eq!(scratch.build(), before, "{extra:?}");
        assert!(!scratch.ngspice_started(), "{extra:?}");
    }

    for kit in ["nokit", "ihp-sg13g2"] {
        let output = scratch.udcap(&["lib", "--kit", kit, "--corner", "tt", "--cell", INV], true);
        assert_eq!(output.status.code(), Some(1), "{kit}");
        assert_eq!(scratch.build(), before, "{kit}");
    }
    scratch.clean();
}

// EXTRACTION

// nand2_1 is taken out of build/extracted. A failed extraction, one that exits 0 and writes
// nothing, and signoff off PATH all stop the run before ngspice with build/ as it was; then a
// fake signoff that copies the project's netlist lets the run go on to the failing ngspice.
#[test]
fn a_missing_netlist_is_extracted_by_signoff_before_any_run() {
    let scratch = Scratch::new("extract");
    let nand = "sky130_fd_sc_hd__nand2_1";
    let netlist = scratch.root.join(format!("build/extracted/{nand}.spice"));
    std::fs::remove_file(&netlist).unwrap();
    let before = scratch.build();
    let command = format!("`signoff extract signoff/sky130A.toml {nand} --to build/extracted/.sky130A.partial` in {}", scratch.root.display());
    let run = lib(&["--corner", "tt", "--jobs", "2"]);

    let fails = scratch.fake_signoff("fails", "echo \"wrote $to/sky130_fd_sc_hd__inv_2.spice\"\necho \"FAIL  $cells: fake signoff of tests/lib_runs.rs\" >&2\nexit 1");
    let silent = scratch.fake_signoff("silent", "exit 0");
    let cases: [(Option<&Path>, String); 3] = [
        (
            Some(&fails),
            format!("udcap: {command} exited with exit status: 1; it printed:\n    wrote build/extracted/.sky130A.partial/sky130_fd_sc_hd__inv_2.spice\n    FAIL   {nand}: fake signoff of tests/lib_runs.rs\n"),
        ),
        (Some(&silent), format!("udcap: {command} exited with 0 but wrote no {nand}.spice in {}, so {} is missing; it printed nothing\n", scratch.root.join("build/extracted/.sky130A.partial").display(), netlist.display())),
        (None, "udcap: signoff is not on PATH, so `signoff extract signoff/sky130A.toml sky130_fd_sc_hd__nand2_1 --to build/extracted/.sky130A.partial` can't run in ".to_string()),
    ];
    for (signoff, says) in &cases {
        let output = scratch.udcap_with_signoff(&run, signoff.as_deref());
        assert_eq!(output.status.code(), Some(1), "{}", stderr(&output));
        assert!(stderr(&output).starts_with(says.as_str()), "{}", stderr(&output));
        assert_eq!(scratch.build(), before);
        assert!(!scratch.ngspice_started());
    }
    assert_eq!(scratch.signoff_starts().len(), 2);

    // the netlist is kept once written, though ngspice fails after it
    let source = project().join("build/extracted");
    let writes = scratch.fake_signoff("writes", &format!("mkdir -p \"$to\"\nfor cell in $cells; do cp '{}'/$cell.spice \"$to\"/; echo \"wrote $to/$cell.spice\"; done", source.display()));
    let output = scratch.udcap_with_signoff(&run, Some(&writes));
    let said = stderr(&output);
    assert_eq!(output.status.code(), Some(1), "{said}");
    assert!(said.starts_with(&format!("udcap: extracted {nand} with {command}\n")), "{said}");
    assert!(said.contains("fake ngspice of tests/lib_runs.rs"), "{said}");
    assert!(scratch.ngspice_started());
    assert_eq!(scratch.signoff_starts()[2], format!("{} extract signoff/sky130A.toml {nand} --to build/extracted/.sky130A.partial", scratch.root.display()));
    let mut expected = before.clone();
    expected.insert(netlist.clone(), std::fs::read(source.join(format!("{nand}.spice"))).unwrap());
    assert_eq!(scratch.build(), expected);

    // present now, so no second start
    scratch.udcap_with_signoff(&run, Some(&fails));
    assert_eq!(scratch.signoff_starts().len(), 3);
    scratch.clean();
}

#[test]
fn other_kits_are_refused_as_every_command_refuses_them() {
    let scratch = Scratch::new("kits");
    let before = scratch.build();
    let stack = stderr(&scratch.udcap(&["stack", "--kit", "nokit"], true));
    let fit = stderr(&scratch.udcap(&["fit", "--kit", "nokit", "--all"], true));
    assert_eq!(stack, fit);
    for kit in ["nokit", "ihp-sg13g2"] {
        let mut refusals = Vec::new();
        for corners in [&["--corner", "tt"][..], &["--all"], &["--corner", "xx", "--jobs", "0"]] {
            let mut args = vec!["lib", "--kit", kit];
            args.extend_from_slice(corners);
            let output = scratch.udcap(&args, true);
            assert_eq!(output.status.code(), Some(1));
            refusals.push(stderr(&output));
        }
        assert!(refusals.iter().all(|refusal| *refusal == refusals[0]), "{kit}: {refusals:?}");
        if kit == "nokit" {
            assert_eq!(refusals[0], stack);
        } else {
            assert!(refusals[0].contains("its bench cells are not built yet"), "{}", refusals[0]);
        }
    }
    assert_eq!(scratch.build(), before);
    assert!(!scratch.ngspice_started());
    scratch.clean();
}

// FAILED RUNS

// The fake ngspice fails the first deck, after every check and claim.
#[test]
fn jobs_64_is_accepted_and_a_failed_run_keeps_every_earlier_file() {
    let scratch = Scratch::new("failed");
    let before = scratch.build();
    let kept = format!("the earlier run in {} is kept", scratch.corner("tt").display());
    let none = format!("{} holds no earlier run", scratch.corner("ff").display());

    // --all takes ff first, which has no earlier run, and lets go of ss and tt unwritten
    for (extra, ends) in [(&["--corner", "tt", "--cell", INV, "--jobs", "64"][..], &kept), (&["--corner", "tt", "--jobs", "2"], &kept), (&["--all", "--jobs", "2"], &none)] {
        let output = scratch.udcap(&lib(extra), true);
        assert_eq!(output.status.code(), Some(1), "{extra:?}");
        let said = stderr(&output);
        assert!(said.contains("fake ngspice of tests/lib_runs.rs"), "{extra:?}: {said}");
        assert!(said.trim_end().ends_with(ends.as_str()), "{extra:?}: {said}");
        assert!(scratch.ngspice_started(), "{extra:?}");
        assert_eq!(scratch.build(), before, "{extra:?}");
        std::fs::remove_file(&scratch.started).unwrap();
    }
    scratch.clean();
}

#[test]
fn a_live_owner_of_the_corner_refuses_a_second_run_and_leaves_other_corners_free() {
    let scratch = Scratch::new("owner");
    let mut owner = Command::new("sleep").arg("600").spawn().unwrap();
    let staging = scratch.root.join("build/lib/sky130A/tt.partial");
    std::fs::create_dir_all(&staging).unwrap();
    std::fs::write(staging.join("owner"), marker(owner.id())).unwrap();
    let before = scratch.build();

    for extra in [&["--corner", "tt", "--jobs", "2"][..], &["--corner", "tt", "--cell", INV], &["--all"]] {
        let output = scratch.udcap(&lib(extra), true);
        let said = stderr(&output);
        assert_eq!(output.status.code(), Some(1), "{extra:?}: {said}");
        assert!(said.starts_with(&format!("udcap: another run (process {}) is writing {}", owner.id(), staging.display())), "{extra:?}: {said}");
        assert_eq!(scratch.build(), before, "{extra:?}");
        assert!(!scratch.ngspice_started(), "{extra:?}");
    }

    // ss is not held, so its run reaches ngspice
    let output = scratch.udcap(&lib(&["--corner", "ss", "--cell", INV]), true);
    assert!(stderr(&output).contains("fake ngspice of tests/lib_runs.rs"), "{}", stderr(&output));
    assert_eq!(scratch.build(), before);

    owner.kill().unwrap();
    owner.wait().unwrap();
    scratch.clean();
}

// ONE REAL RUN

// One --cell run of inv_2 in ngspice, about 35 s on two workers. A whole-library run started
// while it runs is refused, and the --cell run then leaves the library, its report and logs and
// the buf_8 files byte for byte.
#[test]
fn a_cell_run_keeps_the_library_and_refuses_a_run_started_meanwhile() {
    let scratch = Scratch::new("cell-run");
    let before = scratch.build();
    let folder = scratch.corner("tt");
    let staging = scratch.root.join("build/lib/sky130A/tt.partial");

    let mut first = scratch.command(&lib(&["--corner", "tt", "--cell", INV, "--jobs", "2"]), false).stdout(Stdio::piped()).stderr(Stdio::piped()).spawn().unwrap();
    let first_pid = first.id();
    while first.try_wait().unwrap().is_none() && !staging.join("owner").is_file() {
        std::thread::sleep(std::time::Duration::from_millis(20));
    }
    let second = scratch.udcap(&lib(&["--corner", "tt", "--jobs", "2"]), true);
    let first_alive = first.try_wait().unwrap().is_none();
    let first_output = first.wait_with_output().unwrap();
    assert!(first_alive, "the --cell run ended before the second started: {}", stderr(&first_output));
    assert!(stderr(&second).starts_with(&format!("udcap: another run (process {}) is writing", first_pid)), "{}", stderr(&second));
    assert_eq!(second.status.code(), Some(1));
    assert!(!scratch.ngspice_started());
    assert!(first_output.status.success(), "{}", stderr(&first_output));

    // the earlier files, byte for byte
    let after = scratch.build();
    let new_cell_files = [format!("cells/{INV}.lib"), format!("cells/{INV}.md"), format!("cells/{INV}.runs")];
    let is_new = |path: &Path| new_cell_files.iter().any(|new| path.starts_with(folder.join(new)));
    let kept: BTreeMap<_, _> = before.iter().filter(|(path, _)| !is_new(path)).collect();
    assert_eq!(after.iter().filter(|(path, _)| !is_new(path)).collect::<BTreeMap<_, _>>(), kept);
    assert!(!staging.exists() && !folder.with_file_name("tt.previous").exists());

    // the new inv_2 files
    let written = folder.join(format!("cells/{INV}.lib"));
    let text = std::fs::read_to_string(&written).unwrap();
    assert!(text.starts_with(&format!("/* Generated by udcap lib: udcap lib --kit sky130A --corner tt --cell {INV} */\n")), "{}", &text[..200]);
    let library = udcap::liberty::read::read(&written.display().to_string(), &text).unwrap();
    assert_eq!(library.cells.iter().map(|cell| cell.name.as_str()).collect::<Vec<_>>(), [INV]);
    let sample_path = project().join("libs/sky130A").join(LIBRARY);
    let sample = udcap::liberty::read::read(&sample_path.display().to_string(), &std::fs::read_to_string(&sample_path).unwrap()).unwrap();
    assert_eq!(Some(&library.cells[0]), sample.cells.iter().find(|cell| cell.name == INV), "inv_2 of the --cell run against the committed tt sample");
    let report = std::fs::read_to_string(folder.join(format!("cells/{INV}.md"))).unwrap();
    assert!(report.contains(&format!("| command | `udcap lib --kit sky130A --corner tt --cell {INV} --jobs 2` |")), "{report}");
    assert!(report.lines().any(|line| line.starts_with(&format!("| {INV} | Y | A | none | none | negative_unate | ")) && line.contains(" % on cell_") && line.ends_with(" pF |")), "{report}");
    assert!(folder.join(format!("cells/{INV}.runs")).read_dir().unwrap().count() >= 1);
    let stdout = String::from_utf8_lossy(&first_output.stdout);
    assert_eq!(stdout, format!("{}\n{}\n", written.display(), folder.join(format!("cells/{INV}.md")).display()));
    scratch.clean();
}

// JOBS

// the cores this test process may run on, as Linux lists them
fn allowed_cores() -> Vec<usize> {
    let status = std::fs::read_to_string("/proc/self/status").unwrap();
    let list = status.lines().find_map(|line| line.strip_prefix("Cpus_allowed_list:")).expect("Cpus_allowed_list in /proc/self/status").trim();
    let mut cores = Vec::new();
    for part in list.split(',') {
        match part.split_once('-') {
            Some((first, last)) => cores.extend(first.parse::<usize>().unwrap()..=last.parse::<usize>().unwrap()),
            None => cores.push(part.parse().unwrap()),
        }
    }
    cores
}

#[test]
fn jobs_default_to_the_cores_that_taskset_allows() {
    let scratch = Scratch::new("jobs");
    let cores = allowed_cores();
    assert!(cores.len() >= 2, "this test needs two cores to run on, and has {cores:?}");
    for count in [1, 2] {
        let list: Vec<String> = cores[..count].iter().map(ToString::to_string).collect();
        let mut command = scratch.command(&["lib", "--kit", "sky130A", "--corner", "tt", "--cell", INV], true);
        let program = command.get_program().to_owned();
        let args: Vec<_> = command.get_args().map(ToOwned::to_owned).collect();
        let mut pinned = Command::new("taskset");
        pinned.arg("-c").arg(list.join(",")).arg(program).args(args);
        for (name, value) in command.get_envs() {
            match value {
                Some(value) => pinned.env(name, value),
                None => pinned.env_remove(name),
            };
        }
        pinned.current_dir(command.get_current_dir().unwrap());
        let output = pinned.output().expect("taskset must be on the path");
        assert!(stderr(&output).contains(&format!("udcap lib: sky130A on {count} worker(s)")), "taskset -c {}: {}", list.join(","), stderr(&output));
    }
    scratch.clean();
}
