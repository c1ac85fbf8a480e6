#!/usr/bin/env bash
# tla paths map on the committed design maps it onto every committed library with no generic cell left and no
# library unused (exit 0). A stand-in Yosys then writes logs that the map must refuse at their line: a warning,
# an ERROR line, and a log that ends before the end of its script.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
tla=${1:?usage: map_checks.sh PATH_TO_TLA}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"
fail() { echo "FAIL: $1"; cat "$work/out.txt"; exit 1; }

echo "mapping tests/cases/designs/paths_block.v onto liberty/tt"
"$tla" paths map --out "$work/good" > "$work/out.txt" 2>&1
rc=$?
[ "$rc" -eq 0 ] || fail "tla paths map exited $rc on the committed design"
grep -q '^generic_cells = 0$' "$work/out.txt" || fail "generic_cells is not 0"
grep -q 'is not used by the design' "$work/out.txt" && fail "a library cell is reported unused"

# A stand-in Yosys that writes FAKE_YOSYS_LOG to the file after -l
cat > "$work/yosys" <<'SCRIPT'
#!/usr/bin/env bash
while [ $# -gt 0 ]; do
  [ "$1" = -l ] && printf '%b' "$FAKE_YOSYS_LOG" > "$2"
  shift
done
SCRIPT
chmod +x "$work/yosys"
check() {
  local log=$1 says=$2
  echo "stand-in Yosys log: $log"
  FAKE_YOSYS_LOG=$log TLA_YOSYS="$work/yosys" "$tla" paths map --out "$work/fake" > "$work/out.txt" 2>&1
  rc=$?
  [ "$rc" -eq 2 ] || fail "tla paths map exited $rc, not 2, on the log '$log'"
  grep -qF "$says" "$work/out.txt" || fail "no '$says' for the log '$log'"
}
check '-- Parsing\nWarning: Replacing memory\nEnd of script.\n' 'fake/tt/yosys.log:2: Yosys: Warning: Replacing memory'
check 'ERROR: Module not found\nEnd of script.\n' 'fake/tt/yosys.log:1: Yosys: ERROR: Module not found'
check '-- Parsing\n-- Running command\n' "fake/tt/yosys.log:2: Yosys's log ends before the end of the script"
echo "PASS: the committed design maps, and a Yosys warning, error or cut log is refused at its line"
