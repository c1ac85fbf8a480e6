#!/usr/bin/env bash
# Proves the trees of tests/cases/spef/proof through `tla spice` and `tla prove`: a bus sink (s[1]), a sink
# named n1 beside the internal node NET:1, and an instance driver. rc1 comes along for the constant check,
# so `tla check proof` must pass whole.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
tla=${1:?usage: prove_names.sh PATH_TO_TLA}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/cases"
cp "$root"/tests/cases/spef/proof/*.spef "$root/tests/cases/rc/rc1.spef" "$root/tests/cases/rc/rc1.sp" "$work/cases/"
for spef in "$root"/tests/cases/spef/proof/*.spef; do
  echo "spice: $(basename "$spef")"
  "$tla" spice --spef "$spef" --out "$work/cases"
done
"$tla" elmore --check --cases "$work/cases" --out "$work/elmore.csv"
cd "$root"
"$tla" prove --cases "$work/cases" --elmore "$work/elmore.csv" --out "$work/proof"
"$tla" check proof --elmore "$work/elmore.csv" --measured "$work/proof/measured.csv" --cases "$work/cases"
echo "PASS: every sink of the name cases measured and within the proof's limits"
