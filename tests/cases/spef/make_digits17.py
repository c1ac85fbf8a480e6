#!/usr/bin/env python3
# make_digits17: writes digits17/star_08d.spef, a small RC tree with every value to 17 significant digits
import random
import sys

random.seed(17)


def draw(low, high):
    return "%.17g" % random.uniform(low, high)


caps = [("star_08d:1", draw(0.5, 2)), ("star_08d:1", draw(0.5, 2)), ("star_08d:2", draw(0.5, 2)), ("star_08d:3", draw(0.5, 2)),
        ("star_08d:4", draw(0.5, 2)), ("s1", draw(0.1, 1)), ("s2", draw(0.1, 1)), ("s3", draw(0.1, 1))]
resistors = [("in", "star_08d:1", draw(20, 200)), ("star_08d:1", "star_08d:2", draw(20, 200)),
             ("star_08d:1", "star_08d:3", draw(20, 200)), ("star_08d:3", "star_08d:4", draw(20, 200)),
             ("star_08d:2", "s1", draw(20, 200)), ("star_08d:4", "s2", draw(20, 200)), ("star_08d:3", "s3", draw(20, 200))]
pins = [(sink, draw(0.3, 2)) for sink in ("s1", "s2", "s3")]

# Write the header, the ports and the net
lines = ["// star_08d: written by tests/cases/spef/make_digits17.py (Python's random, seed 17), every value with 17",
         "// significant digits, and node star_08d:1 with two *CAP lines that a reader sums.",
         '*SPEF "IEEE 1481-1998"', '*DESIGN "star_08d"', '*DATE "none"', '*VENDOR "TopologyLoadAudit"', '*PROGRAM "hand"',
         '*VERSION "1"', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
         "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS", "in I", "s1 O", "s2 O", "s3 O", "",
         "*D_NET star_08d %.17g" % sum(float(c) for _, c in caps), "*CONN", "*P in I"]
lines += ["*P %s O *L %s" % pin for pin in pins]
lines += ["*CAP"] + ["%d %s %s" % (i + 1, node, c) for i, (node, c) in enumerate(caps)]
lines += ["*RES"] + ["%d %s %s %s" % (i + 1, a, b, r) for i, (a, b, r) in enumerate(resistors)]
lines += ["*END"]
sys.stdout.write("\n".join(lines) + "\n")
