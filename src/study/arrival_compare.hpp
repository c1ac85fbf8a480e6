#pragma once
// Arrivals of two runs of the study, side by side
#include <map>
#include <string>

namespace tla::study {

// Every simulated arrival of one study folder (tla audit's OUT/CORNER), in ps, by key: from findings.csv each
// row's simulated_ps and simulated_driver_ps, and from every ngspice run's figures.csv (CELL/TREE/p3/RUN, every
// side state) the driver pin's and each sink's arrival of both events. A missing or unfinished run folder, a
// repeated row or a garbled number is an InputError.
std::map<std::string, double> read_arrivals(const std::string& folder);

struct ArrivalChange {
  size_t compared = 0;
  size_t over = 0;        // changes past the limit
  double largest_ps = 0;  // absolute
  std::string where;      // key of the largest change
  double reference_ps = 0, candidate_ps = 0;
};

// Compares the two sets key by key; a key in one set only is an InputError that names it.
ArrivalChange compare_arrivals(const std::map<std::string, double>& reference, const std::map<std::string, double>& candidate,
                               double limit_ps);

}  // namespace tla::study
