// Progress lines and worker counts
#include "util/progress.hpp"

#include <sched.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <sstream>

namespace tla {

int usable_cores() {
  cpu_set_t set;
  CPU_ZERO(&set);
  if (sched_getaffinity(0, sizeof set, &set) == 0) return std::max(1, CPU_COUNT(&set));
  return std::max(1, static_cast<int>(sysconf(_SC_NPROCESSORS_ONLN)));
}

int resolve_workers(int requested) { return requested > 0 ? requested : usable_cores(); }

double seconds_left(size_t done, size_t total, double elapsed_s) {
  if (done == 0) return -1;
  if (done >= total) return 0;
  return elapsed_s / static_cast<double>(done) * static_cast<double>(total - done);
}

Progress::Progress(std::string label, size_t total, std::string unit, std::ostream& out, std::chrono::seconds period)
    : label_(std::move(label)), unit_(std::move(unit)), total_(total), out_(out), period_(period),
      start_(std::chrono::steady_clock::now()), last_(start_) {}

double Progress::elapsed_s() const { return std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count(); }

std::string Progress::line(size_t done, double elapsed_s) const {
  std::ostringstream o;
  o << label_ << ": " << done << " of " << total_ << " " << unit_ << ", " << std::lround(elapsed_s) << " s";
  const double left = seconds_left(done, total_, elapsed_s);
  if (left >= 0) o << ", about " << std::lround(left) << " s left";
  return o.str();
}

void Progress::step() {
  std::lock_guard<std::mutex> guard(lock_);
  ++done_;

  // Print once a period
  const auto now = std::chrono::steady_clock::now();
  if (now - last_ < period_) return;
  last_ = now;
  out_ << line(done_, std::chrono::duration<double>(now - start_).count()) << "\n" << std::flush;
}

}  // namespace tla
