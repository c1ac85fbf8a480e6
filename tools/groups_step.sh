#!/usr/bin/env bash
# Step study of paths_groups: the gate's arrivals at each largest step against a run at half of it
# Usage: tools/groups_step.sh OUT WORKERS CORNER... (steps 4, 2, 1, 0.5, 0.25 and 0.125 ps, flavour R)
set -uo pipefail
out=${1:?usage: groups_step.sh OUT WORKERS CORNER...}
workers=${2:?usage: groups_step.sh OUT WORKERS CORNER...}
shift 2
tla=build/cmake/tla
steps="4 2 1 0.5 0.25 0.125"

# Run the gate at every step
for corner in "$@"; do
  $tla intake --corner "$corner" > /dev/null || exit 2
  for step in $steps; do
    echo "step study: $corner at $step ps"
    start=$SECONDS
    $tla paths groups --corner "$corner" --tmax "$step" --workers "$workers" --out "$out/tmax_$step" > "$out/tmax_${step}_$corner.log" 2>&1
    rc=$?
    [ "$rc" -le 1 ] || { tail -5 "$out/tmax_${step}_$corner.log"; exit 2; }
    echo "step study: $corner at $step ps took $(( SECONDS - start )) s"
  done
done

# Compare each step with half of it
python3 - "$out" "$steps" "$@" <<'PY'
import csv, sys
out, steps, corners = sys.argv[1], sys.argv[2].split(), sys.argv[3:]
def arrivals(step, corner):
    with open(f"{out}/tmax_{step}/R/{corner}/arrivals.csv") as f:
        rows = [r for r in csv.reader(f) if r and not r[0].startswith("#")]
    head = rows[0]
    return {tuple(r[:5]): float(r[head.index("spice_ps")]) for r in rows[1:] if len(r) == len(head)}
for corner in corners:
    for step, half in zip(steps, steps[1:]):
        a, b = arrivals(step, corner), arrivals(half, corner)
        if a.keys() != b.keys():
            print(f"{corner} {step} ps: the runs at {step} and {half} ps measure different pins")
            continue
        key = max(a, key=lambda k: abs(a[k] - b[k]))
        print(f"{corner}: step {step} ps against {half} ps: largest arrival shift {abs(a[key] - b[key]):.4f} ps at {key[3]} {key[4]}, group {key[0]}, slew {key[1]} ps")
PY
