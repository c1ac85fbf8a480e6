#!/usr/bin/env bash
# The accuracy gates never stand on the open list: fails when signoff/pending (or the file given) holds a row of
# one. The gates are the moment checks (elmore:spec, second_moment:spec), the timed paths (paths:spec,
# paths_groups_FLAVOUR:spec) and the libraries' arcs and kit median (asap7_seq_FLAVOUR:arcs, :reference).
# Exit 0: none stands there; 1: a gate's row stands there; 2: the file is missing or holds a garbled row.
set -uo pipefail
file=${1:-signoff/pending}
[ -f "$file" ] || { echo "pending-gates: no file $file"; exit 2; }
gates='^(elmore:spec|second_moment:spec|paths:spec|paths_groups_[a-z]+:spec|asap7_seq_[a-z]+:arcs|asap7_seq_[a-z]+:reference)(:|$)'
rows=0 found=0 line=0
while IFS= read -r text || [ -n "$text" ]; do
  line=$((line + 1))
  case "$text" in '#'* | '') continue ;; esac
  key=${text%%[[:space:]]*}
  reason=${text#"$key"}
  # Refuse a row without its reason, or a key that is not NAME:CHECK[:ITEM]
  if ! [[ "$key" =~ ^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*.-]+(:.+)?$ ]] || [ -z "${reason//[[:space:]]/}" ]; then
    echo "pending-gates: $file:$line: not a row (KEY REASON): $text"
    exit 2
  fi
  rows=$((rows + 1))
  if [[ "$key" =~ $gates ]]; then
    echo "pending-gates: $file:$line: an accuracy gate stands on the open list: $key"
    found=$((found + 1))
  fi
done < "$file"
echo "pending-gates: $rows rows, $found of an accuracy gate"
[ "$found" -eq 0 ]
