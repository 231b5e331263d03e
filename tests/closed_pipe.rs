use std::process::{Command, Stdio};

// The reader is dropped before udcap starts, so even a short output meets a closed pipe.
fn into_closed_pipe(arguments: &[&str]) -> std::process::Output {
    let (reader, writer) = std::io::pipe().unwrap();
    drop(reader);
    Command::new(env!("CARGO_BIN_EXE_udcap"))
        .args(arguments)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .stdout(Stdio::from(writer))
        .stderr(Stdio::piped())
        .output()
        .unwrap()
}

fn assert_quiet(arguments: &[&str], output: &std::process::Output) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.is_empty(), "udcap {}: {stderr}", arguments.join(" "));
    // killed by SIGPIPE
    #[cfg(unix)]
    {
        use std::os::unix::process::ExitStatusExt;
        assert_eq!(output.status.signal(), Some(13), "udcap {}: {:?}", arguments.join(" "), output.status);
    }
}

#[test]
fn stack_into_a_closed_pipe_ends_quietly() {
    for arguments in [&["stack", "--kit", "sky130A"][..], &["stack", "--kit", "sky130A", "--worst"][..]] {
        assert_quiet(arguments, &into_closed_pipe(arguments));
    }
}
