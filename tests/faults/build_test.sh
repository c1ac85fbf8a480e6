#!/usr/bin/env bash
# Test (design-review D9): a fault's build in a copy of the project compiles the patched file. The copy
# gets the tracked files and the ccache folder, as signoff's copy does; tests/faults/check.sh's build steps
# run there with F2 planted, and the table they make must differ from the clean engine's, while an unpatched
# copy's must not.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
clean_tla=${1:?usage: build_test.sh PATH_TO_CLEAN_TLA}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
"$clean_tla" elmore --cases "$root/tests/cases/rc" --out "$work/clean.csv" >/dev/null
for variant in unpatched F2; do
  copy="$work/$variant/project"
  mkdir -p "$copy/build"
  (cd "$root" && git ls-files -z --cached --others --exclude-standard | xargs -0 tar -cf - | tar -xf - -C "$copy")
  [ -d "$root/build/ccache" ] && cp -r "$root/build/ccache" "$copy/build/"
  cd "$copy"
  [ "$variant" = F2 ] && patch -p1 -s < tests/faults/F2.patch
  export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD"
  cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
  cmake --build build/fault --target tla -j2 >/dev/null
  build/fault/tla elmore --cases tests/cases/rc --out "$work/$variant.csv" >/dev/null
  cd "$root"
done
cmp -s "$work/unpatched.csv" "$work/clean.csv" || { echo "FAIL: the unpatched copy's table differs from the clean one"; exit 1; }
if cmp -s "$work/F2.csv" "$work/clean.csv"; then echo "FAIL: the F2 build made the clean table: the patch was not compiled"; exit 1; fi
echo "PASS: the fault build compiled the patch (its elmore.csv differs), the unpatched copy's equals the clean one"
