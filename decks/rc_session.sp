* rc_session: one ngspice -b process step-drives every RC tree of a run, one filled rc_step.sp per tree.
* Placeholders:
*   step_dir  directory holding the filled per-tree decks, named <tree>.step.sp
*   trees     tree names, space separated, in run order
* Run: OMP_NUM_THREADS=1 ngspice -b -o ngspice.log rc_session.sp; -o keeps ngspice's own messages in
* order with the printed lines, so each message lands inside its tree's BEGIN ... END.
* A missing <tree>.step.sp or NAME.sp is fatal to the whole process (exit 1): check the files before the run.
.title rc_session step-drive proof
.control
foreach tree {trees}
  echo "BEGIN $tree"
  * {$tree} not $tree: ngspice reads $tree.step.sp as one variable name
  source {step_dir}/{$tree}.step.sp
  * free the circuit and its tran plots so memory stays flat over thousands of trees
  remcirc
  destroy all
end
echo "DONE"
quit
.endc
.end
