// Subcommands of tla
#pragma once

namespace tla::rc { int cmd_trees(int, char**), cmd_spice(int, char**), cmd_elmore(int, char**), cmd_bench(int, char**); }
namespace tla::proof { int cmd_prove(int, char**), cmd_check_proof(int, char**); }
namespace tla::sdf { int cmd_sdf(int, char**), cmd_check_sdf(int, char**); }
namespace tla::logs { int cmd_check_sta(int, char**), cmd_check_yosys(int, char**), cmd_check_liberty(int, char**); }
namespace tla::report { int cmd_report(int, char**); }
namespace tla::chr { int cmd_intake(int, char**), cmd_char(int, char**), cmd_liberty(int, char**), cmd_char_report(int, char**); }
namespace tla::paths { int cmd_paths(int, char**), cmd_groups(int, char**); }
namespace tla::wire { int cmd_wire(int, char**); }
namespace tla::playback { int cmd_playback(int, char**); }
namespace tla::study { int cmd_audit(int, char**), cmd_audit_report(int, char**), cmd_audit_compare(int, char**); }
namespace tla::study { int cmd_audit_sets(int, char**); }
