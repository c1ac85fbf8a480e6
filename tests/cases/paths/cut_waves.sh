#!/usr/bin/env bash
# cut_waves.sh: the rows of ngspice's wrdata output that a test of the pairing reads, for a few nodes in one
# event's window. It keeps the last row before the window, the two rows around each node's first crossing of
# the level in the window, and the last row of the window.
set -euo pipefail
if [ "$#" -lt 5 ]; then
  echo "usage: cut_waves.sh WAVES START_PS END_PS LEVEL_V NODE..." >&2
  exit 2
fi
waves=$1 start=$2 end=$3 level=$4
shift 4
echo "cutting $waves from $start to $end ps at $level V for $*" >&2
awk -v start="$start" -v end="$end" -v level="$level" -v nodes="$*" '
  # Find the columns of the nodes asked for
  NR == 1 {
    count = split(nodes, name, " ")
    for (k = 1; k <= count; ++k) {
      for (i = 2; i <= NF; ++i) if ($i == "v(" name[k] ")") column[k] = i
      if (!column[k]) { print "no node " name[k] > "/dev/stderr"; failed = 1; exit 2 }
    }
    line = "time"
    for (k = 1; k <= count; ++k) line = line " " $(column[k])
    print line
    next
  }

  # Keep the rows around each first crossing
  {
    t = $1 * 1e12
    row = $1
    for (k = 1; k <= count; ++k) row = row " " $(column[k])
    if (t < start) { before = row; next }
    if (t >= end) exit
    if (!started) { keep[++kept] = before; started = 1 }
    for (k = 1; k <= count; ++k) {
      v = $(column[k])
      if (!crossed[k] && previous_row != "" && (previous[k] - level) * (v - level) <= 0 && previous[k] != v) {
        crossed[k] = 1
        keep[++kept] = previous_row
        keep[++kept] = row
      }
      previous[k] = v
    }
    previous_row = row
    last = row
  }

  # Write them once each, in time order
  END {
    if (failed) exit 2
    keep[++kept] = last
    for (i = 1; i <= kept; ++i) if (!(keep[i] in seen)) { seen[keep[i]] = 1; print keep[i] }
  }
' "$waves"
