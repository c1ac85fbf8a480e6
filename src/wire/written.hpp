// The written wire models
#pragma once
#include <map>
#include <string>
#include <vector>

namespace tla::wire {

// One row of wire.csv
struct WrittenSink {
  std::string sink, model;
  double m1_ps = 0, t50_ps = 0, t1090_ps = 0;
  bool refused() const { return model == "refused"; }
};

// wire.csv by tree, each tree's sinks in the file's order
std::map<std::string, std::vector<WrittenSink>> read_wire_csv(const std::string& path);

// A model that misses in the playback is left out: its TREE.sp is renamed TREE.sp.left_out, so that nothing
// includes it, and the study takes no P4 from it.
extern const std::string kLeftOutSuffix;
enum class ModelState { written, left_out, absent };

std::string model_path(const std::string& wire_dir, const std::string& tree);
ModelState model_state(const std::string& wire_dir, const std::string& tree);

// A tree with a refused sink has a pi load and no transfer part.
bool has_transfer(const std::string& wire_file, const std::string& tree);

// The sink ports of the file's transfer part after its input, in order (none without a transfer part).
std::vector<std::string> transfer_ports(const std::string& text, const std::string& tree, const std::string& file);

}  // namespace tla::wire
