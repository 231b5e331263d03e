#!/usr/bin/env bash
set -euo pipefail
if [ $# -ne 1 ]; then
  echo "usage: scripts/sky130_corners/run.sh OUTDIR" >&2
  exit 2
fi
out=$(realpath -m "$1")
cd "$(dirname "$0")/../.."

# Cargo and rustup live under root's home, as in .ci/run
export RUSTUP_HOME=${RUSTUP_HOME:-/root/.rustup}
export CARGO_HOME=${CARGO_HOME:-/root/.cargo}
export PATH="$CARGO_HOME/bin:$PATH"
export TMPDIR=${TMPDIR:-/tmp}

cargo build --release --locked
exec /usr/bin/python3 scripts/sky130_corners/study.py run "$out"
