use crate::error::{Error, Result};
use std::io::ErrorKind;
use std::path::{Path, PathBuf};

pub const OWNER: &str = "owner"; // process id and start time of the run writing the folder

pub struct Places {
    pub folder: PathBuf,   // NAME, the last whole run
    pub staging: PathBuf,  // NAME.partial, the run being written
    pub previous: PathBuf, // NAME.previous, the earlier run while NAME is replaced
}

pub fn places(folder: &Path) -> Result<Places> {
    let name = folder.file_name().and_then(|name| name.to_str()).ok_or_else(|| Error(format!("{}: not a folder name", folder.display())))?;
    Ok(Places {
        folder: folder.to_path_buf(),
        staging: folder.with_file_name(format!("{name}.partial")),
        previous: folder.with_file_name(format!("{name}.previous")),
    })
}

/// On a failure the staging folder is removed, NAME is left as it was, and the error says both.
pub fn stage<T>(folder: &Path, build: impl FnOnce(&Path) -> Result<T>) -> Result<T> {
    let claimed = Claim::take(folder)?;
    match build(claimed.staging()) {
        Ok(built) => {
            claimed.finish()?;
            Ok(built)
        }
        Err(error) => Err(claimed.abandon(error)),
    }
}

/// NAME.partial held for this process, for callers that must hold several folders before they
/// build any of them. A claim dropped unfinished removes its staging folder.
pub struct Claim {
    places: Places,
    settled: bool,
}

impl Claim {
    pub fn take(folder: &Path) -> Result<Claim> {
        let places = places(folder)?;
        claim(&places)?;
        Ok(Claim { places, settled: false })
    }

    pub fn staging(&self) -> &Path {
        &self.places.staging
    }

    pub fn folder(&self) -> &Path {
        &self.places.folder
    }

    pub fn finish(mut self) -> Result<()> {
        self.settled = true;
        replace(&self.places)
    }

    // error with staging removed
    pub fn abandon(mut self, error: Error) -> Error {
        self.settled = true;
        abandon(&self.places, error)
    }
}

impl Drop for Claim {
    fn drop(&mut self) {
        if !self.settled {
            let _ = crate::files::remove_dir_all(&self.places.staging);
        }
    }
}

// OWNERSHIP

#[derive(Debug, PartialEq)]
enum Owner {
    Running(u32),
    Gone(Option<u32>),
}

// The start time (clock ticks after boot) tells a live owner from a later process that reuses its id.
fn start_time(pid: u32) -> Result<Option<u64>> {
    let stat = match std::fs::read_to_string(format!("/proc/{pid}/stat")) {
        Ok(stat) => stat,
        Err(error) if error.kind() == ErrorKind::NotFound => {
            if !Path::new("/proc/self/stat").exists() {
                crate::fail!("can't tell whether process {pid} runs: /proc/self/stat is missing, so /proc is not mounted");
            }
            return Ok(None);
        }
        Err(error) => crate::fail!("/proc/{pid}/stat: {error}"),
    };

    // Count fields after the closing parenthesis, because the command name may hold spaces.
    let fields: Vec<&str> = stat.rsplit_once(')').map(|(_, rest)| rest.split_whitespace().collect()).unwrap_or_default();
    match fields.get(19).map(|word| word.parse::<u64>()) {
        Some(Ok(ticks)) => Ok(Some(ticks)),
        _ => crate::fail!("/proc/{pid}/stat: no start time in '{}'", stat.trim()),
    }
}

fn marker(pid: u32) -> Result<String> {
    let started = start_time(pid)?.ok_or_else(|| Error(format!("process {pid} is not running")))?;
    Ok(format!("{pid} {started}\n"))
}

/// A missing or empty marker means a run stopped before writing it.
fn owner(folder: &Path) -> Result<Owner> {
    let path = folder.join(OWNER);
    let text = match std::fs::read_to_string(&path) {
        Ok(text) => text,
        Err(error) if error.kind() == ErrorKind::NotFound => return Ok(Owner::Gone(None)),
        Err(error) => crate::fail!("{}: {error}", path.display()),
    };
    if text.trim().is_empty() {
        return Ok(Owner::Gone(None));
    }
    let numbers: Vec<Option<u64>> = text.split_whitespace().map(|word| word.parse().ok()).collect();
    let (pid, started) = match numbers.as_slice() {
        [Some(pid), Some(started)] if *pid <= u32::MAX as u64 => (*pid as u32, *started),
        _ => crate::fail!("{}: '{}' is not a process id and a start time; remove {} if no run is writing it", path.display(), text.trim(), folder.display()),
    };
    Ok(if start_time(pid)? == Some(started) { Owner::Running(pid) } else { Owner::Gone(Some(pid)) })
}

// START

fn claim(places: &Places) -> Result<()> {
    let Places { folder, staging, previous } = places;
    if let Some(parent) = staging.parent() {
        crate::files::create_dir_all(parent)?;
    }

    // take NAME.partial: a folder of our own that holds the marker already is renamed into place, so
    // no other run ever sees NAME.partial without its owner
    static CLAIMS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let count = CLAIMS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let own = staging.with_file_name(format!("{}.{}-{count}", file_name(staging)?, std::process::id()));
    if own.exists() {
        crate::files::remove_dir_all(&own)?;
    }
    crate::files::create_dir_all(&own)?;
    if let Err(error) = marker(std::process::id()).and_then(|text| crate::files::write(own.join(OWNER), text)) {
        let _ = crate::files::remove_dir_all(&own);
        return Err(error);
    }
    let mut removed = false;
    loop {
        match std::fs::rename(&own, staging) {
            Ok(()) => break,
            Err(_) if staging.exists() && !removed => match owner(staging) {
                Ok(Owner::Running(pid)) => {
                    let _ = crate::files::remove_dir_all(&own);
                    crate::fail!("another run (process {pid}) is writing {}; the earlier run in {} is kept", staging.display(), folder.display())
                }
                Ok(Owner::Gone(pid)) => {
                    crate::files::remove_dir_all(staging).inspect_err(|_| {
                        let _ = crate::files::remove_dir_all(&own);
                    })?;
                    eprintln!("udcap: removed {}, left by {} that no longer runs", staging.display(), left_by(pid));
                    removed = true;
                }
                Err(error) => {
                    let _ = crate::files::remove_dir_all(&own);
                    return Err(error);
                }
            },
            Err(error) => {
                let _ = crate::files::remove_dir_all(&own);
                crate::fail!("{} to {}: {error}", own.display(), staging.display());
            }
        }
    }

    // replacement stopped after moving in
    if folder.join(OWNER).exists() {
        match owner(folder) {
            Ok(Owner::Gone(_)) => {}
            Ok(Owner::Running(pid)) => {
                let error = Error(format!("another run (process {pid}) is moving its results into {}", folder.display()));
                return Err(abandon(places, error));
            }
            Err(error) => return Err(abandon(places, error)),
        }
        if previous.exists() {
            crate::files::remove_dir_all(previous).map_err(|error| abandon(places, error))?;
        }
        crate::files::remove_file(folder.join(OWNER)).map_err(|error| abandon(places, error))?;
    }

    // replacement stopped between renames
    if previous.exists() {
        if folder.exists() {
            let error = Error(format!("{} and {} both hold a run; remove the one not wanted", folder.display(), previous.display()));
            return Err(abandon(places, error));
        }
        crate::files::rename(previous, folder).map_err(|error| abandon(places, error))?;
        eprintln!("udcap: moved the earlier run back from {} to {}, left so by a stopped run", previous.display(), folder.display());
    }
    Ok(())
}

fn file_name(path: &Path) -> Result<&str> {
    path.file_name().and_then(|name| name.to_str()).ok_or_else(|| Error(format!("{}: not a folder name", path.display())))
}

fn left_by(pid: Option<u32>) -> String {
    match pid {
        Some(pid) => format!("process {pid}"),
        None => "a run".to_string(),
    }
}

// FAILURE

// error with staging removed
fn abandon(places: &Places, error: Error) -> Error {
    let removed = remove_staging(places);
    let kept = if places.folder.exists() {
        format!("the earlier run in {} is kept", places.folder.display())
    } else {
        format!("{} holds no earlier run", places.folder.display())
    };
    Error(format!("{error}\n{removed}; {kept}"))
}

fn remove_staging(places: &Places) -> String {
    match crate::files::remove_dir_all(&places.staging) {
        Ok(()) => format!("removed the staging folder {}", places.staging.display()),
        Err(problem) => format!("could not remove the staging folder ({problem})"),
    }
}

// REPLACE

/// The owner marker is removed last, so that a run starting meanwhile sees the replacement under way.
fn replace(places: &Places) -> Result<()> {
    let Places { folder, staging, previous } = places;
    let earlier = folder.exists();
    if earlier {
        crate::files::rename(folder, previous).map_err(|error| abandon(places, error))?;
    }
    if let Err(error) = crate::files::rename(staging, folder) {
        if earlier && let Err(problem) = crate::files::rename(previous, folder) {
            let removed = remove_staging(places);
            return Err(Error(format!("{error}\n{removed}; the earlier run stays in {} ({problem}), and the next run puts it back", previous.display())));
        }
        return Err(abandon(places, error));
    }
    if earlier {
        crate::files::remove_dir_all(previous).map_err(|error| {
            Error(format!("the run is in {}, but the earlier run in {} stays, and the next run removes it: {error}", folder.display(), previous.display()))
        })?;
    }
    crate::files::remove_file(folder.join(OWNER))
}

// earlier run, a few files
#[cfg(test)]
pub fn earlier_run(folder: &Path) -> std::collections::BTreeMap<PathBuf, Vec<u8>> {
    std::fs::create_dir_all(folder.join("sub")).unwrap();
    std::fs::write(folder.join("results.csv"), "case,corner\nearlier,tt\n").unwrap();
    std::fs::write(folder.join("report.md"), "# earlier run\n").unwrap();
    std::fs::write(folder.join("sub/glitch.log"), [0u8, 1, 2, 255]).unwrap();
    contents(folder)
}

// every file's bytes, folders empty
#[cfg(test)]
pub fn contents(folder: &Path) -> std::collections::BTreeMap<PathBuf, Vec<u8>> {
    let mut found = std::collections::BTreeMap::new();
    for entry in crate::files::list(folder).unwrap() {
        if entry.is_dir() {
            found.insert(entry.clone(), Vec::new());
            found.extend(contents(&entry));
        } else {
            found.insert(entry.clone(), std::fs::read(&entry).unwrap());
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    fn scratch(name: &str) -> PathBuf {
        let base = std::env::temp_dir().join(format!("udcap-folder-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&base);
        std::fs::create_dir_all(&base).unwrap();
        base.join("run")
    }

    fn clean(folder: &Path) {
        let _ = std::fs::remove_dir_all(folder.parent().unwrap());
    }

    // child that runs until killed
    fn sleeper() -> std::process::Child {
        std::process::Command::new("sleep").arg("600").spawn().unwrap()
    }

    fn staging_of(folder: &Path) -> PathBuf {
        places(folder).unwrap().staging
    }

    #[test]
    fn a_whole_run_replaces_the_earlier_one() {
        let folder = scratch("replace");
        earlier_run(&folder);
        stage(&folder, |staging| crate::files::write(staging.join("results.csv"), "new\n")).unwrap();
        assert_eq!(contents(&folder), BTreeMap::from([(folder.join("results.csv"), b"new\n".to_vec())]));
        assert!(!staging_of(&folder).exists() && !places(&folder).unwrap().previous.exists());

        // under folders not made yet
        let nested = folder.with_file_name("out/glitch/run");
        stage(&nested, |staging| crate::files::write(staging.join("results.csv"), "new\n")).unwrap();
        assert_eq!(contents(&nested), BTreeMap::from([(nested.join("results.csv"), b"new\n".to_vec())]));
        clean(&folder);
    }

    #[test]
    fn a_failed_run_keeps_the_earlier_one_and_removes_its_staging() {
        let folder = scratch("failed");
        let before = earlier_run(&folder);
        let error = stage(&folder, |staging| -> Result<()> {
            crate::files::write(staging.join("results.csv"), "half\n")?;
            crate::fail!("ngspice stopped")
        })
        .unwrap_err();
        assert_eq!(contents(&folder), before);
        assert!(!staging_of(&folder).exists());
        assert!(error.0.starts_with("ngspice stopped\nremoved the staging folder"), "{error}");
        assert!(error.0.ends_with(&format!("the earlier run in {} is kept", folder.display())), "{error}");

        // no earlier run
        std::fs::remove_dir_all(&folder).unwrap();
        let error = stage(&folder, |_| -> Result<()> { crate::fail!("ngspice stopped") }).unwrap_err();
        assert!(error.0.ends_with("holds no earlier run"), "{error}");
        assert!(!folder.exists() && !staging_of(&folder).exists());
        clean(&folder);
    }

    #[test]
    fn staging_of_a_run_that_no_longer_runs_is_removed_at_start() {
        let folder = scratch("stale");
        let before = earlier_run(&folder);
        let staging = staging_of(&folder);
        let mut gone = sleeper();
        let left = marker(gone.id()).unwrap();
        gone.kill().unwrap();
        gone.wait().unwrap();

        // killed, missing and empty markers
        for marker in [Some(left), None, Some(String::new())] {
            std::fs::create_dir_all(&staging).unwrap();
            std::fs::write(staging.join("glitch.sp"), "* half written\n").unwrap();
            if let Some(text) = &marker {
                std::fs::write(staging.join(OWNER), text).unwrap();
            }
            assert!(matches!(owner(&staging).unwrap(), Owner::Gone(_)));
            let error = stage(&folder, |staging| -> Result<()> {
                assert!(!staging.join("glitch.sp").exists());
                crate::fail!("stopped after the check")
            })
            .unwrap_err();
            assert!(error.0.contains("the earlier run in"), "{error}");
            assert_eq!(contents(&folder), before);
            assert!(!staging.exists());
        }
        clean(&folder);
    }

    #[test]
    fn staging_of_a_running_owner_is_left_alone() {
        let folder = scratch("live");
        let before = earlier_run(&folder);
        let staging = staging_of(&folder);
        let mut running = sleeper();
        std::fs::create_dir_all(&staging).unwrap();
        std::fs::write(staging.join(OWNER), marker(running.id()).unwrap()).unwrap();
        std::fs::write(staging.join("glitch.sp"), "* being written\n").unwrap();
        let writing = contents(&staging);

        let error = stage(&folder, |_| Ok(())).unwrap_err();
        running.kill().unwrap();
        running.wait().unwrap();
        assert!(error.0.starts_with(&format!("another run (process {}) is writing {}", running.id(), staging.display())), "{error}");
        assert_eq!(contents(&folder), before);
        assert_eq!(contents(&staging), writing);
        clean(&folder);
    }

    #[test]
    fn a_held_claim_refuses_a_second_and_cleans_up_when_dropped() {
        let folder = scratch("claim");
        let before = earlier_run(&folder);
        let other = folder.with_file_name("other");
        let held = Claim::take(&folder).unwrap();
        let beside = Claim::take(&other).unwrap();
        let error = Claim::take(&folder).err().unwrap();
        assert!(error.0.starts_with(&format!("another run (process {}) is writing {}", std::process::id(), held.staging().display())), "{error}");
        assert!(held.staging().join(OWNER).is_file());
        assert_eq!(contents(&folder), before);

        drop(held);
        assert!(!staging_of(&folder).exists());
        assert_eq!(contents(&folder), before);

        // finished beside the dropped one
        crate::files::write(beside.staging().join("results.csv"), "new\n").unwrap();
        beside.finish().unwrap();
        assert_eq!(contents(&other), BTreeMap::from([(other.join("results.csv"), b"new\n".to_vec())]));
        assert!(!staging_of(&other).exists());

        // abandoned
        let error = Claim::take(&folder).unwrap().abandon(Error("ngspice stopped".into()));
        assert!(error.0.ends_with(&format!("the earlier run in {} is kept", folder.display())), "{error}");
        assert!(!staging_of(&folder).exists());
        assert_eq!(contents(&folder), before);
        clean(&folder);
    }

    // Runs started together: the old claim made NAME.partial before its marker, and a second run
    // that looked in between took the folder for a stopped run's and removed it.
    #[test]
    fn of_claims_started_together_exactly_one_holds_the_folder() {
        let folder = scratch("together");
        for round in 0..20 {
            let barrier = std::sync::Barrier::new(8);
            let taken: Vec<bool> = std::thread::scope(|scope| {
                let runs: Vec<_> = (0..8)
                    .map(|_| {
                        scope.spawn(|| {
                            barrier.wait();
                            Claim::take(&folder).map(std::mem::forget).is_ok()
                        })
                    })
                    .collect();
                runs.into_iter().map(|run| run.join().unwrap()).collect()
            });
            assert_eq!(taken.iter().filter(|held| **held).count(), 1, "round {round}: {taken:?}");
            assert!(staging_of(&folder).join(OWNER).is_file());
            crate::files::remove_dir_all(&staging_of(&folder)).unwrap();
        }
        let parent = folder.parent().unwrap();
        let name = staging_of(&folder).file_name().unwrap().to_string_lossy().to_string();
        let left: Vec<_> = std::fs::read_dir(parent).unwrap().filter_map(|entry| entry.ok()).filter(|entry| entry.file_name().to_string_lossy().starts_with(&format!("{name}."))).collect();
        assert!(left.is_empty(), "private claim folders left: {left:?}");
        clean(&folder);
    }

    #[test]
    fn a_reused_process_id_is_no_owner() {
        let folder = scratch("reused");
        std::fs::create_dir_all(&folder).unwrap();
        let me = std::process::id();
        let started = start_time(me).unwrap().unwrap();
        std::fs::write(folder.join(OWNER), format!("{me} {started}\n")).unwrap();
        assert_eq!(owner(&folder).unwrap(), Owner::Running(me));
        std::fs::write(folder.join(OWNER), format!("{me} {}\n", started + 1)).unwrap();
        assert_eq!(owner(&folder).unwrap(), Owner::Gone(Some(me)));
        clean(&folder);
    }

    #[test]
    fn a_garbled_marker_fails_naming_it() {
        let folder = scratch("garbled");
        let before = earlier_run(&folder);
        let staging = staging_of(&folder);
        std::fs::create_dir_all(&staging).unwrap();
        for garbled in ["12345", "12345 x", "-1 5", "1 2 3", "99999999999 1"] {
            std::fs::write(staging.join(OWNER), garbled).unwrap();
            let error = stage(&folder, |_| Ok(())).unwrap_err();
            assert!(error.0.contains(&format!("{}: '{garbled}' is not a process id", staging.join(OWNER).display())), "{error}");
            assert!(staging.exists());
            assert_eq!(contents(&folder), before);
        }
        clean(&folder);
    }

    #[test]
    fn a_stopped_replacement_is_put_right_at_start() {
        let folder = scratch("stopped");
        let previous = places(&folder).unwrap().previous;
        let mut gone = sleeper();
        let left = marker(gone.id()).unwrap();
        gone.kill().unwrap();
        gone.wait().unwrap();

        // stopped between the renames
        let before = earlier_run(&previous);
        stage(&folder, |_| -> Result<()> { crate::fail!("stopped") }).unwrap_err();
        assert!(!previous.exists());
        assert_eq!(contents(&folder), before.into_iter().map(|(path, bytes)| (folder.join(path.strip_prefix(&previous).unwrap()), bytes)).collect());

        // stopped after moving in
        std::fs::remove_dir_all(&folder).unwrap();
        earlier_run(&previous);
        let before = earlier_run(&folder);
        std::fs::write(folder.join(OWNER), &left).unwrap();
        stage(&folder, |_| -> Result<()> { crate::fail!("stopped") }).unwrap_err();
        assert!(!previous.exists());
        assert_eq!(contents(&folder), before);

        // both hold a run
        let before_previous = earlier_run(&previous);
        let error = stage(&folder, |_| Ok(())).unwrap_err();
        assert!(error.0.contains("both hold a run"), "{error}");
        assert_eq!((contents(&folder), contents(&previous)), (before, before_previous));
        assert!(!staging_of(&folder).exists());
        clean(&folder);
    }

    #[test]
    fn a_run_moving_in_meanwhile_is_left_alone() {
        let folder = scratch("moving");
        earlier_run(&folder);
        std::fs::write(folder.join(OWNER), marker(std::process::id()).unwrap()).unwrap();
        let before = contents(&folder);
        let error = stage(&folder, |_| Ok(())).unwrap_err();
        assert!(error.0.starts_with(&format!("another run (process {}) is moving its results into", std::process::id())), "{error}");
        assert_eq!(contents(&folder), before);
        assert!(!staging_of(&folder).exists());
        clean(&folder);
    }
}
