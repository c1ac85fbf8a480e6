#!/usr/bin/env bash
# A library whose table holds nan is refused by tla's own reader before any Yosys or OpenSTA session takes it:
# `tla check liberty`, `tla paths map` and `tla paths run` each stop at the line of the values statement.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
tla=${1:?usage: nan_library.sh PATH_TO_TLA}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"
mkdir -p "$work/libs/tt"
cp liberty/tt/*.lib "$work/libs/tt/"
lib="$work/libs/tt/DFFHQNx2_ASAP7_75t_R.lib"
line=$(grep -n '"56.3623, 62.2951' "$lib" | head -1 | cut -d: -f1)
[ -n "$line" ] || { echo "FAIL: the table row to garble is not in $lib"; exit 1; }
sed -i "${line}s/62.2951/nan/" "$lib"
# The reader names the line where the values statement begins, the row above
statement=$((line - 1))
sed -n "${statement}p" "$lib" | grep -q 'values (' || { echo "FAIL: line $statement of $lib is not the values statement"; exit 1; }

# Refuse it in each command, at its line
fail=0
for command in "check liberty $lib" "paths map --libs $work/libs --out $work/map" "paths run --libs $work/libs --out $work/run"; do
  echo "tla $command"
  "$tla" $command > "$work/out.txt" 2>&1
  rc=$?
  cat "$work/out.txt"
  if [ "$rc" -eq 0 ]; then echo "FAIL: tla $command took a library holding nan"; fail=1; fi
  grep -q "DFFHQNx2_ASAP7_75t_R.lib:$statement:" "$work/out.txt" || { echo "FAIL: tla $command does not name line $statement"; fail=1; }
done
[ -e "$work/map/tt/yosys.log" ] && { echo "FAIL: Yosys ran on the library"; fail=1; }
[ "$fail" -eq 0 ] && echo "PASS: the library holding nan is refused at line $statement before any tool session"
exit "$fail"
