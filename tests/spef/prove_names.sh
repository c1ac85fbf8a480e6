#!/usr/bin/env bash
# Proves the trees of tests/cases/spef/proof through `tla spice` and `tla prove`: a bus sink (s[1]), a sink
# named n1 beside the internal node NET:1, and an instance driver. The folder holds a user's own SPEF and no
# rc1, so `tla check proof` must run the moment, second-moment and bound checks, pass, and say that the single-RC
# constants were not run.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
tla=${1:?usage: prove_names.sh PATH_TO_TLA}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/cases"
cp "$root"/tests/cases/spef/proof/*.spef "$work/cases/"
for spef in "$root"/tests/cases/spef/proof/*.spef; do
  echo "spice: $(basename "$spef")"
  "$tla" spice --spef "$spef" --out "$work/cases"
done
"$tla" elmore --check --cases "$work/cases" --out "$work/elmore.csv"
cd "$root"
"$tla" prove --cases "$work/cases" --elmore "$work/elmore.csv" --out "$work/proof"
"$tla" check proof --elmore "$work/elmore.csv" --measured "$work/proof/measured.csv" --cases "$work/cases" | tee "$work/check.txt"
grep -q '^checks run: moment, second moment, bound$' "$work/check.txt" ||
  { echo "FAIL: check proof does not say that it ran the moment, second-moment and bound checks"; exit 1; }
grep -q '^check not run: single-RC constants: ' "$work/check.txt" || { echo "FAIL: check proof does not say that the constants were not run"; exit 1; }
if grep -q '^single_rc_' "$work/check.txt"; then echo "FAIL: check proof printed a constant's figure without rc1"; exit 1; fi
echo "PASS: every sink of the name cases measured and within the proof's limits; the constants said to be not run"
