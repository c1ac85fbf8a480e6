#!/bin/sh
# Deliberate test stop: stands in for ngspice and kills the tla prove that started it, as an interrupted run
# (a kill, a lost machine) would end it.
kill -9 "$PPID"
