// Subcommands of tla
#pragma once

namespace tla::rc {
int cmd_trees(int argc, char** argv);
int cmd_spice(int argc, char** argv);
int cmd_elmore(int argc, char** argv);
int cmd_bench(int argc, char** argv);
}  // namespace tla::rc

namespace tla::proof {
int cmd_prove(int argc, char** argv);
int cmd_check_proof(int argc, char** argv);
}  // namespace tla::proof

namespace tla::sdf {
int cmd_sdf(int argc, char** argv);
int cmd_check_sdf(int argc, char** argv);
}  // namespace tla::sdf

namespace tla::logs {
int cmd_check_sta(int argc, char** argv);
int cmd_check_yosys(int argc, char** argv);
int cmd_check_liberty(int argc, char** argv);
}  // namespace tla::logs

namespace tla::report {
int cmd_report(int argc, char** argv);
}  // namespace tla::report

namespace tla::chr {
int cmd_intake(int argc, char** argv);
int cmd_char(int argc, char** argv);
int cmd_liberty(int argc, char** argv);
int cmd_char_report(int argc, char** argv);
}  // namespace tla::chr

namespace tla::paths {
int cmd_paths(int argc, char** argv);
}  // namespace tla::paths

namespace tla::study {
int cmd_audit(int argc, char** argv);
int cmd_audit_report(int argc, char** argv);
int cmd_audit_compare(int argc, char** argv);
}  // namespace tla::study
