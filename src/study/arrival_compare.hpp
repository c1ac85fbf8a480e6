// Two runs of the study compared
#pragma once
#include <map>
#include <set>
#include <string>

namespace tla::study {

// Every simulated arrival of a study folder comes from findings.csv and from every ngspice run's figures.csv, of
// every side state, by key. A missing or unfinished run folder is refused. The findings of the predictors in skip
// are left out, so that a run can be held against one made before such a predictor was added.
std::map<std::string, double> read_arrivals(const std::string& folder, const std::set<std::string>& skip = {});

struct ArrivalChange {
  size_t compared = 0;
  size_t over = 0;
  double largest_ps = 0;
  std::string where;
  double reference_ps = 0, candidate_ps = 0;
};

// Refuse unmatched keys
ArrivalChange compare_arrivals(const std::map<std::string, double>& reference, const std::map<std::string, double>& candidate,
                               double limit_ps);

}  // namespace tla::study
