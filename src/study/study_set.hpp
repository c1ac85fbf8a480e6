// The study at a set
#pragma once
#include <string>
#include <vector>

#include "char/arcs.hpp"
#include "char/kit.hpp"
#include "liberty/writer.hpp"
#include "study/findings.hpp"

namespace tla::study {

// R keeps OUT/CORNER (build/audit/tt), the folder that CI and the reports name; every other flavour writes
// OUT/FLAVOUR-CORNER (build/audit/L-tt), so no two sets share a folder.
std::string set_folder(const chr::KitSet& set);

// Read the set back from its folder's name
chr::KitSet set_of_folder(const std::string& folder, const std::string& where);

// Name the set: R/tt
std::string set_name(const chr::KitSet& set);

// A cell deck of the study must include the set's model card and prepared netlist and no other model card, and set
// the set's temperature and supply. A deck of another set is refused before it runs.
void check_set_deck(const std::string& deck, const std::string& models, const std::string& netlist, const chr::Thresholds& th,
                    const std::string& where);

// A written library of another set is refused before any run: its nom_voltage and nom_temperature must be the set's.
void check_library_set(const liberty::Library& library, const chr::Thresholds& th);

// The operating point that an OpenSTA session took from its library, as sta/audit_tree.tcl prints it
struct StaConditions {
  double voltage = 0, temperature = 0;
};
StaConditions read_sta_conditions(const std::string& log_text, const std::string& log_name);

// OpenSTA holds the operating point in single precision, so each figure is held within 2^-23 of the set's, relative.
void check_sta_conditions(const StaConditions& conditions, const chr::Thresholds& th, const std::string& where);

// Every cell row must carry the flavour's suffix, so that findings of one flavour never stand for another's.
void check_findings_flavour(const std::vector<Finding>& findings, const chr::KitSet& set, const std::string& path);

// The cost of one set's study, written whole beside findings.csv
struct StudyRun {
  std::string flavour, corner;
  double wall_s = 0, ngspice_cpu_s = 0, sta_cpu_s = 0;
  long workers = 0, ngspice_runs = 0, runs_reused = 0, sta_sessions = 0, findings = 0;
};
extern const std::string kStudyRunFile;
void write_study_run(const std::string& path, const StudyRun& run);
StudyRun read_study_run(const std::string& path);

// Name the command, the commit and the tools, as a report's first line
std::string made_by_line(int argc, char** argv);

}  // namespace tla::study
