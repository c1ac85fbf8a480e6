#!/usr/bin/env bash
# Stand-in for ngspice in tla char's command tests. It reads the grid point from the run folder's name
# (ID_sSLEW_cLOAD, planned as .plan or running as .tmp.PID) and the output edges from the deck, and prints figures
# that are bilinear in slew and load, so the tables hold them exactly: delay = 20 + 0.5 slew + 2 load
# + 0.01 slew load (ps), transition = 10 + 0.25 slew + 4 load (ps). With FAKE_KINK=1 the delay gains
# |slew - 250| ps, a kink that no refinement round of the grid resolves. With FAKE_SLOW_LOAD=C and
# FAKE_SLOW_SCALE=N, a run at C fF or more whose settling allowance is under N times the plain one (the folder's
# _settleM suffix, 1 without it) ends its first edge at 0.6 V, an output that had not settled. A pin capacitance
# run prints 0.5 fF at 0.7 V.
# Usage, as tla char and the job list call ngspice: ngspice -b -o LOG DECK
set -euo pipefail
log=$3
deck=$4
name=$(basename "$PWD")
name=${name%.plan}
name=${name%.tmp.*}
kink=${FAKE_KINK:-0}
{
  echo "POINTS 500 1"
  if [[ $name =~ _s([0-9.e+-]+)_c([0-9.e+-]+)(_settle([0-9]+))?$ ]]; then
    slew=${BASH_REMATCH[1]}
    load=${BASH_REMATCH[2]}
    scale=${BASH_REMATCH[4]:-1}
    edge1=$(sed -n 's/^\* Event 1: .* makes output edge \(rise\|fall\)$/\1/p' "$deck")
    [ -n "$edge1" ] || { echo "Error: fake ngspice found no event 1 in $deck"; exit 1; }
    awk -v s="$slew" -v c="$load" -v e1="$edge1" -v kink="$kink" -v scale="$scale" \
      -v slow_load="${FAKE_SLOW_LOAD:-}" -v slow_scale="${FAKE_SLOW_SCALE:-1}" 'BEGIN {
      slow = slow_load != "" && c + 0 >= slow_load + 0 && scale + 0 < slow_scale + 0
      bend = s > 250 ? s - 250 : 250 - s
      delay = (20 + 0.5 * s + 2 * c + 0.01 * s * c + kink * bend) * 1e-12
      transition = (10 + 0.25 * s + 4 * c) * 1e-12
      for (k = 1; k <= 2; k++) {
        rise = (k == 1) == (e1 == "rise")
        printf "delay_%d = %.9e\ntransition_%d = %.9e\n", k, delay, k, transition
        printf "before_%d = %s\nafter_%d = %s\n", k, rise ? "0" : "0.7", k, slow && k == 1 ? "0.6" : rise ? "0.7" : "0"
      }
    }'
  else
    echo "charge_rise = -3.5e-16"
    echo "charge_fall = 3.5e-16"
  fi
} > "$log"
