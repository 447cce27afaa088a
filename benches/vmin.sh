#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------------
# vmin.sh: the calibrated code against supply at one corner, down to the calibration's end
# ----------------------------------------------------------------------------------------------------
# Usage: benches/vmin.sh CORNER OUT "SUPPLIES" STEP FLOOR   (from the project's root, after `make all`)
# One point a supply, in the folder OUT/CORNER_VDD: the model bench (replica sweep, read path, repoffset,
# repflip and fp_model with fp_cal), then the split deck at the code that the point calibrated to
# (benches/post/vmin_csv.py --split-code; bench split_rerun, which reruns a collapsed time step with
# node shunts), each through `signoff sim` on one core with its wall time (PART.wall_s) and exit status
# (PART.status) kept. The supplies run from the first down, and stop at the first point that does not
# calibrate (vmin_csv.py --passes: CAL_FAIL, no code passing, or a model block run that failed); then
# STEP below the last point that calibrated, down to that failure or to FLOOR, until a point does not
# calibrate. A run that failed is kept as it is: vmin_csv.py lists it as a miss of its point.
set -u -o pipefail

[ $# -eq 5 ] || { echo "usage: benches/vmin.sh CORNER OUT \"SUPPLIES\" STEP FLOOR" >&2; exit 2; }
corner=$1 out=$2 supplies=$3 step=$4 floor=$5
config=signoff/fatpulse.toml
post=benches/post/vmin_csv.py

# One block run of a point: PART NAME, the point's folder, then the command
run() {
  local part=$1 dir=$2 start status
  shift 2
  rm -rf "${dir:?}/$part"
  echo "== $corner $(basename "$dir") $part: $*"
  start=$(date +%s.%N)
  "$@" >"$dir/$part.log" 2>&1
  status=$?
  echo "$(date +%s.%N) - $start" | bc >"$dir/$part.wall_s"
  echo "$status" >"$dir/$part.status"
  tail -2 "$dir/$part.log"
}

point() {
  local vdd=$1 dir=$out/${corner}_$1 code
  rm -rf "$dir" && mkdir -p "$dir"
  run model "$dir" signoff sim $config model --corner "$corner" --samples 0 --at "vdd=$vdd" -j 1 --out "$dir/model"
  if code=$(python3 $post --split-code "$dir" 2>"$dir/split.skipped"); then
    rm -f "$dir/split.skipped"
    echo "$code" >"$dir/split.code"
    run split "$dir" signoff sim $config split_rerun --corner "$corner" --at "vdd=$vdd" --at "code=${code%% *}" \
      -j 1 --out "$dir/split"
  else
    echo "   split not run: $(cat "$dir/split.skipped")"
  fi
}

passes() { python3 $post --passes "$out/${corner}_$1"; }

# Supplies in the order given, to the first that does not pass
last="" failed=-1
for vdd in $supplies; do
  point "$vdd"
  if passes "$vdd"; then last=$vdd; else failed=$vdd; break; fi
done

# Finer steps below the last point that passed
[ -n "$last" ] || exit 0
vdd=$(awk -v v="$last" -v s="$step" 'BEGIN { printf "%.2f", v - s }')
while awk -v v="$vdd" -v f="$failed" -v l="$floor" 'BEGIN { exit !(v >= l - 1e-9 && (f < 0 || v > f + 1e-9)) }'; do
  point "$vdd"
  passes "$vdd" || break
  vdd=$(awk -v v="$vdd" -v s="$step" 'BEGIN { printf "%.2f", v - s }')
done
exit 0
