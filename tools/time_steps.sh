#!/usr/bin/env bash
# Runs make targets one after another and prints each one's wall time, so CI's log can be held against the
# budget table; stops at the first target that fails, with its exit code.
set -u
total_start=$(date +%s.%N)
for target in "$@"; do
  start=$(date +%s.%N)
  make -s "$target"
  rc=$?
  end=$(date +%s.%N)
  printf 'step %-16s %8.1f s  exit %d\n' "$target" "$(awk -v a="$start" -v b="$end" "BEGIN{print b-a}")" "$rc"
  if [ "$rc" -ne 0 ]; then
    echo "step $target failed" >&2
    exit "$rc"
  fi
done
printf 'step %-16s %8.1f s\n' "all" "$(awk -v a="$total_start" -v b="$(date +%s.%N)" "BEGIN{print b-a}")"
