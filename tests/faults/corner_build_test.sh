#!/usr/bin/env bash
# Test of the F6 fault build: it characterises DFFHQNx2 at ss with the patch compiled and rewrites the library that
# the signoff run judges, whichever `libs` is given. A copy of the project gets the tracked files and the fresh
# sample's build/cells and build/lib, as signoff's copy does, with F6 planted. With LIBS=build/lib (as `make audit`
# runs signoff) the build must change build/lib/ss/DFFHQNx2_ASAP7_75t_R.lib, include 7nm_TT.pm in its ss decks and
# leave liberty/ss alone; with LIBS=liberty (as CI runs it) the other way round. The second build reads the first
# one's run folders, whose decks and inputs are unchanged.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cell=DFFHQNx2_ASAP7_75t_R
for path in "$root/build/lib/ss/$cell.lib" "$root/build/cells/ss/header.json"; do
  [ -f "$path" ] || { echo "FAIL: $path is missing (run make lib-sample first)"; exit 1; }
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
copy="$work/project"
mkdir -p "$copy/build/lib" "$copy/build/cells"
(cd "$root" && git ls-files -z --cached --others --exclude-standard | xargs -0 tar -cf - | tar -xf - -C "$copy")
cp -r "$root/build/lib/ss" "$copy/build/lib/"
cp -r "$root/build/cells/ss" "$copy/build/cells/"
mkdir -p "$root/build/ccache"
ln -s "$root/build/ccache" "$copy/build/ccache"
cd "$copy"
patch -p1 -s < tests/faults/F6.patch
cp "liberty/ss/$cell.lib" "$work/committed.lib"
cp "build/lib/ss/$cell.lib" "$work/built.lib"

echo "corner_build_test: LIBS=build/lib"
bash tests/faults/corner_build.sh build/lib | tee "$work/build_lib.log"
grep -q 'the ss decks include .*/7nm_TT\.pm$' "$work/build_lib.log" || { echo "FAIL: the fault build's ss decks do not include 7nm_TT.pm"; exit 1; }
cmp -s "build/lib/ss/$cell.lib" "$work/built.lib" && { echo "FAIL: LIBS=build/lib left build/lib/ss/$cell.lib as it was"; exit 1; }
cmp -s "liberty/ss/$cell.lib" "$work/committed.lib" || { echo "FAIL: LIBS=build/lib changed liberty/ss/$cell.lib"; exit 1; }
cmp -s build/cells/ss/header.json "$root/build/cells/ss/header.json" || { echo "FAIL: the fault build changed build/cells/ss"; exit 1; }

echo "corner_build_test: LIBS=liberty"
cp "$work/built.lib" "build/lib/ss/$cell.lib"
bash tests/faults/corner_build.sh liberty
cmp -s "liberty/ss/$cell.lib" "$work/committed.lib" && { echo "FAIL: LIBS=liberty left liberty/ss/$cell.lib as it was"; exit 1; }
cmp -s "build/lib/ss/$cell.lib" "$work/built.lib" || { echo "FAIL: LIBS=liberty changed build/lib/ss/$cell.lib"; exit 1; }

echo "PASS: the F6 build characterises ss on the tt card and rewrites the libraries of the LIBS it is given, and only those"
