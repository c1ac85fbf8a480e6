// Path groups of paths_groups
#pragma once
#include <cstdint>
#include <set>
#include <string>
#include <vector>

#include "char/catalogue.hpp"
#include "char/kit.hpp"
#include "liberty/writer.hpp"
#include "paths/netlist.hpp"
#include "paths/paths.hpp"

namespace tla::paths {

// Strip the set's suffix (DLLx1_ASAP7_75t_L less _ASAP7_75t_L), refusing a cell named for another flavour
std::string cell_base(const std::string& cell, const std::string& suffix);

// A group is named for its cell's base name (DFFHQNx2). Its files are DIR/NAME.v, .sdc, .spef, .events.csv,
// .state.csv and .pairing.csv, and its wires are drawn from its own seed.
struct Group {
  std::string name, top;
  std::uint64_t seed = 0;
  std::string file;
  long line = 0;
};

// Read groups.csv
std::vector<Group> read_groups(const std::string& path);

// One (cell, arc, output edge) of a library
struct ArcEdge {
  std::string cell, from_pin, to_pin;
  bool rise = true;
  bool operator<(const ArcEdge& other) const;
  std::string name() const;
};

// List a library's delay arcs, an edge for each of cell_rise and cell_fall
std::vector<ArcEdge> library_arcs(const liberty::Library& library);

// A path crosses an arc where an instance's input pin is followed by an output pin of the same instance.
std::set<ArcEdge> path_arcs(const std::vector<StaPath>& paths, const Netlist& netlist, const chr::Catalogue& catalogue);

// List the library arcs that no path crosses
std::vector<ArcEdge> uncovered(const std::vector<ArcEdge>& library, const std::set<ArcEdge>& crossed);

// Read signoff/pending's keys
std::set<std::string> read_pending_keys(const std::string& path);

// The key under which a left-out group's paths stand in signoff/pending
std::string left_out_key(const std::string& cell, const std::string& corner);

struct GatedGroup {
  Group group;
  std::string cell, library;
};

struct LeftOutGroup {
  Group group;
  std::string cell, key;
  std::vector<std::string> paths;
};

struct GroupPlan {
  std::vector<GatedGroup> gated;
  std::vector<LeftOutGroup> left_out;
  // Every present library of a catalogued cell, grouped or not, for the coverage check
  std::vector<std::string> libraries;
};

// The catalogue is read for the set's flavour, so a group's cell is its name with the set's suffix. A group is gated
// where that cell's library LIBS/CORNER/CELL.lib exists. Where it does not, the group is left out when
// signoff/pending holds its key, and its paths are taken from its pairing; without the key it is refused. A group
// that names no catalogued cell is refused.
GroupPlan plan_groups(const std::vector<Group>& groups, const chr::Catalogue& catalogue, const std::string& design_dir,
                      const std::string& libs_dir, const chr::KitSet& set, const std::set<std::string>& pending);

}  // namespace tla::paths
