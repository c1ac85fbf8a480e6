#!/usr/bin/env bash
# Test of the F4 fault build: it rewrites the libraries that the signoff run judges, whichever `libs` is given.
# A copy of the project gets the tracked files, the fresh sample's build/char and build/lib and intake's
# header.json, as signoff's copy does, with F4 planted. With LIBS=build/lib (as `make audit` runs signoff) the build must change
# build/lib/tt/DFFHQNx2_ASAP7_75t_R.lib and leave liberty/tt alone; with LIBS=liberty (as CI runs it) the other
# way round. The copy compiles through the project's own ccache folder, which signoff's fault runs copy next.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cell=DFFHQNx2_ASAP7_75t_R
for path in "$root/build/char/tt/$cell/measurements.csv" "$root/build/lib/tt/$cell.lib" "$root/build/cells/tt/header.json"; do
  [ -f "$path" ] || { echo "FAIL: $path is missing (run make lib-sample first)"; exit 1; }
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
copy="$work/project"
mkdir -p "$copy/build/char/tt" "$copy/build/lib" "$copy/build/cells/tt"
(cd "$root" && git ls-files -z --cached --others --exclude-standard | xargs -0 tar -cf - | tar -xf - -C "$copy")
cp -r "$root/build/char/tt/$cell" "$copy/build/char/tt/"
cp -r "$root/build/lib/tt" "$copy/build/lib/"
cp "$root/build/cells/tt/header.json" "$copy/build/cells/tt/"
mkdir -p "$root/build/ccache"
ln -s "$root/build/ccache" "$copy/build/ccache"
cd "$copy"
patch -p1 -s < tests/faults/F4.patch
cp "liberty/tt/$cell.lib" "$work/committed.lib"
cp "build/lib/tt/$cell.lib" "$work/built.lib"

echo "liberty_build_test: LIBS=build/lib"
bash tests/faults/liberty_build.sh build/lib
cmp -s "build/lib/tt/$cell.lib" "$work/built.lib" && { echo "FAIL: LIBS=build/lib left build/lib/tt/$cell.lib as it was"; exit 1; }
cmp -s "liberty/tt/$cell.lib" "$work/committed.lib" || { echo "FAIL: LIBS=build/lib changed liberty/tt/$cell.lib"; exit 1; }

echo "liberty_build_test: LIBS=liberty"
cp "$work/built.lib" "build/lib/tt/$cell.lib"
bash tests/faults/liberty_build.sh liberty
cmp -s "liberty/tt/$cell.lib" "$work/committed.lib" && { echo "FAIL: LIBS=liberty left liberty/tt/$cell.lib as it was"; exit 1; }
cmp -s "build/lib/tt/$cell.lib" "$work/built.lib" || { echo "FAIL: LIBS=liberty changed build/lib/tt/$cell.lib"; exit 1; }

echo "PASS: the F4 build rewrites the libraries of the LIBS it is given, and only those"
