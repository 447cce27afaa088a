#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------------
# crossings.sh: block benches at the corner crossings, figures collected
# ----------------------------------------------------------------------------------------------------
# Usage: benches/crossings.sh [OUT [CROSSING ...]]   (from the project's root, after `make all`)
# Each bench runs once at each crossing through `signoff sim`, one ngspice at a time. OUT receives the
# runs, figures.csv (every `name = value` line of every run.log), rows.txt (signoff's own verdict on
# each row that a run judged) and times.csv (command, wall time and exit status of each run).
set -u -o pipefail

out=${1:-build/crossings}
shift || true

# Crossings: name, configuration, signoff sim options
declare -A config options
config[ss_cold]=signoff/fatpulse.toml;     options[ss_cold]="--corner ss"
config[ff_hot_low]=signoff/fatpulse.toml;  options[ff_hot_low]="--corner ff --at vdd=1.08"
config[ss_pbest]=benches/crossings.toml;   options[ss_pbest]="--corner ss_pbest"
config[ff_pworst]=benches/crossings.toml;  options[ff_pworst]="--corner ff_pworst"
all_crossings="ss_cold ff_hot_low ss_pbest ff_pworst"
crossings=${*:-$all_crossings}

benches=${BENCHES:-"cellread cellstab cellwrite aging rowdec pulsegen slice repoffset offset"}

# Mismatch only where the bench has no other figure
samples() { [ "$1" = offset ] && echo 5 || echo 0; }

mkdir -p "$out"
[ -f "$out/figures.csv" ] || echo "crossing,bench,run,figure,value" >"$out/figures.csv"
[ -f "$out/times.csv" ]   || echo "crossing,bench,wall_s,status,command" >"$out/times.csv"
touch "$out/rows.txt"
failed=0

for crossing in $crossings; do
  [ -n "${config[$crossing]:-}" ] || { echo "unknown crossing $crossing" >&2; exit 2; }
  for bench in $benches; do
    dir=$out/$crossing/$bench
    command="signoff sim ${config[$crossing]} $bench ${options[$crossing]} --samples $(samples $bench) -j 1 --out $dir"
    echo "== $crossing $bench: $command"

    # Run
    start=$(date +%s.%N)
    $command >"$out/$crossing.$bench.log" 2>&1
    status=$?
    wall=$(echo "$(date +%s.%N) - $start" | bc)
    printf '%s,%s,%.1f,%s,"%s"\n' "$crossing" "$bench" "$wall" "$status" "$command" >>"$out/times.csv"
    tail -3 "$out/$crossing.$bench.log"

    # Signoff's own verdict on the rows the run judged, misses too (signoff sim exits 1 on a missed row)
    grep '^row ' "$out/$crossing.$bench.log" | sed "s/^/$crossing $bench: /" >>"$out/rows.txt"

    # Figures: every run.log of the bench, or a failure when there is none or it printed nothing; a run
    # that exited non-zero fails the target but keeps its figures
    logs=$(find "$dir/spec/$bench" -name run.log 2>/dev/null | sort)
    if [ "$status" -ne 0 ] || [ -z "$logs" ]; then
      echo "   FAILED: exit $status, $(echo "$logs" | grep -c . ) run logs" >&2
      failed=1
      [ -n "$logs" ] || continue
    fi
    for log in $logs; do
      run=$(basename "$(dirname "$log")")
      lines=$(grep -E '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$' "$log" |
              awk -v c="$crossing" -v b="$bench" -v r="$run" '{print c "," b "," r "," $1 "," $3}')
      if [ -z "$lines" ]; then
        echo "   FAILED: no figure in $log" >&2
        failed=1
      fi
      [ -z "$lines" ] || echo "$lines" >>"$out/figures.csv"
    done
  done
done

exit $failed
