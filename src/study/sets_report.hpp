// The summary over the study's sets
#pragma once
#include <string>
#include <vector>

#include "char/kit.hpp"
#include "study/findings.hpp"
#include "study/study_set.hpp"

namespace tla::study {

struct SetFindings {
  chr::KitSet set;
  std::string path;
  StudyRun run;
  std::vector<Finding> findings;
};

// The folder of findings.csv names the set, and run.csv beside it must name the same set and count the same rows,
// so that the cost and the findings come from one run.
SetFindings read_set_findings(const std::string& findings_path);

// One cell, arc and tree's worst causal miss at ff, tt (where it ran) and ss, over its sinks, edges and slews
struct Move {
  std::string cell, arc, tree;
  const Finding *ff = nullptr, *tt = nullptr, *ss = nullptr;
  double move_pct() const { return ss->error_pct() - ff->error_pct(); }
  double largest_pct() const;
};

// Pair the rows of one flavour's ff and ss sets for one predictor. The largest miss at ff or ss comes first, and
// equal ones go by cell, arc and tree. A cell, arc and tree with no causal row at either corner is left out.
std::vector<Move> worst_moves(const SetFindings& ff, const SetFindings* tt, const SetFindings& ss, const std::string& predictor);

// Rows of the move table per flavour and predictor
constexpr size_t kMoveRows = 10;

// Write the summary over the sets, each set given once
std::string sets_report(const std::vector<SetFindings>& sets, const std::string& made_by);

}  // namespace tla::study
