// Progress lines and worker counts
#pragma once
#include <chrono>
#include <cstddef>
#include <iostream>
#include <mutex>
#include <string>

namespace tla {

// Count the cores taskset gives
int usable_cores();
int resolve_workers(int requested);

// Estimate the time left
double seconds_left(size_t done, size_t total, double elapsed_s);

// Prints "LABEL: DONE of TOTAL UNIT, N s, about M s left" at most once a period, from any thread.
class Progress {
 public:
  Progress(std::string label, size_t total, std::string unit, std::ostream& out = std::cout,
           std::chrono::seconds period = std::chrono::seconds(10));
  void step();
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
