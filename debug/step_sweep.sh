#!/bin/bash
# Rerun each run of a signoff sim folder with other largest time steps, two ngspice at a time
# usage: debug/step_sweep.sh SIM_FOLDER OUT_FOLDER STEP [STEP ...]   (a STEP as ngspice writes it, e.g. 250n)
set -u
if [ $# -lt 3 ]; then
  echo "usage: $0 SIM_FOLDER OUT_FOLDER STEP [STEP ...]" >&2
  exit 2
fi
sim=$(realpath "$1")
out=$(realpath -m "$2")
shift 2
[ -f "$sim/spice/.spiceinit" ] || { echo "$sim has no spice/.spiceinit" >&2; exit 2; }

one_run() {
  local sim=$1 out=$2 step=$3 run=$4
  local name
  name=$(basename "$(dirname "$run")")_$(basename "$run")
  local folder=$out/$step/$name
  rm -rf "$folder"
  mkdir -p "$folder"
  cp "$run/run.sp" "$run/cells.spice" "$folder/"

  # the largest step is the fourth argument of the deck's first tran line
  awk -v step="$step" '!done && $1 == "tran" { $5 = step; done = 1 } { print }' "$run/run.sp" > "$folder/run.sp"
  grep -q "^tran .* $step\$" "$folder/run.sp" || { echo "$step $name no tran line with four arguments"; return; }

  (cd "$folder" && SPICE_USERINIT_DIR=$sim/spice PDK=ihp-sg13g2 stdbuf -oL ngspice -b run.sp > run.log 2>&1)
  local stop
  stop=$(grep -m1 -o 'Timestep too small; time = [0-9.e+-]*' "$folder/run.log" | awk '{print $NF}')
  if [ -n "$stop" ]; then
    echo "$step $name stopped at $stop s"
  elif grep -q -i -E '^(error|fatal)' "$folder/run.log"; then
    echo "$step $name failed: $(grep -m1 -i -E '^(error|fatal)' "$folder/run.log")"
  else
    echo "$step $name finished"
  fi
}
export -f one_run

for step in "$@"; do
  find "$sim/spec" -name run.sp -printf '%h\n' | sort | while read -r run; do
    printf '%s\0%s\0%s\0%s\0' "$sim" "$out" "$step" "$run"
  done
done | xargs -0 -n 4 -P 2 bash -c 'one_run "$@"' _
