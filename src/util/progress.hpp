#pragma once
// Progress lines and worker counts
#include <chrono>
#include <cstddef>
#include <iostream>
#include <mutex>
#include <string>

namespace tla {

// The cores this process may run on (its CPU affinity, as taskset sets it), at least 1.
int usable_cores();

// The worker count for a request: the request when it is positive, else usable_cores().
int resolve_workers(int requested);

// The time left of a step that has done `done` of `total` in `elapsed_s`, by its mean pace so far; negative
// while nothing is done.
double seconds_left(size_t done, size_t total, double elapsed_s);

// Prints "LABEL: DONE of TOTAL UNIT, N s, about M s left" at most once per period; safe from several threads.
class Progress {
 public:
  Progress(std::string label, size_t total, std::string unit, std::ostream& out = std::cout,
           std::chrono::seconds period = std::chrono::seconds(10));
  // Counts one more item done and prints a line when the period has passed.
  void step();
  // The line for a count and a time, as step() prints it.
  std::string line(size_t done, double elapsed_s) const;
  double elapsed_s() const;

 private:
  std::string label_, unit_;
  size_t total_, done_ = 0;
  std::ostream& out_;
  std::chrono::seconds period_;
  std::chrono::steady_clock::time_point start_, last_;
  std::mutex lock_;
};

}  // namespace tla
