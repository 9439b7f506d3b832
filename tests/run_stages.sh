#!/usr/bin/env bash
# `make test`: setup, generation and the suite, each timed; the stage times and the time of
# each test group are printed at the end (also when a stage fails).
set -euo pipefail
cd "$(dirname "$0")/.."
times=build/stage_times.json
declare -a stages=()
stage() {   # stage NAME make-target
  local t0=$SECONDS rc=0
  make --no-print-directory "$2" || rc=$?
  stages+=("$1=$((SECONDS - t0))")
  return $rc
}
summary() { [ -x .venv/bin/python ] && .venv/bin/python tests/stage_times.py "$times" "${stages[@]}" || true; }
trap summary EXIT
mkdir -p build
rm -f "$times"
stage setup setup
stage generation cells
SLEWLAB_STAGE_TIMES="$times" stage tests suite
