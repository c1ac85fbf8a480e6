// Deck of the mapped design
#pragma once
#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "paths/netlist.hpp"
#include "paths/paths.hpp"
#include "rc/cases.hpp"
#include "rc/tree.hpp"

namespace tla::paths {

struct DeckSetup {
  std::string models;
  std::map<std::string, std::string> cell_netlists;
  chr::Thresholds thresholds;
  std::vector<Drive> drives;
  double slew_ps = 0;
  double tmax_ps = 0;
  std::string waves = "waves.txt";
  // Ramp each input port itself, with no driving cell and no wire on its net (paths_groups)
  bool ideal_inputs = false;
  // Start from an operating point that holds the storage nodes, not from uic
  bool operating_point = false;
};

// node maps each pin (INST:PIN or a port) to its SPICE node, and source each input port to its ramp's node, the
// driving cell's input.
struct PathDeck {
  std::string text;
  std::map<std::string, std::string> node;
  std::map<std::string, std::string> source;
  std::vector<std::string> outputs;
  std::vector<std::string> inputs;
  double tstop_ps = 0;
};

// Each net is the R and C of its tree, node k of the i-th as wI_K, and each input port the output of its driving
// cell, whose input ramps at each event. The storage nodes that the catalogue names start from the stimulus's
// state and the cell's inputs, a driving cell's from its transparent path. With ideal_inputs, each input port's
// net is the one node in_PORT, which its ramp drives, and the wires hold no tree for it.
PathDeck path_deck(const std::string& deck_template, const Netlist& netlist, const chr::Catalogue& catalogue,
                   const std::vector<rc::Tree>& wires, const Stimulus& stimulus, const DeckSetup& setup);

// Every input port needs exactly one drive, a catalogued cell whose other inputs are tied to a side state of its
// combinational, positive-unate arc, so that its output follows from_pin.
void check_drives(const std::vector<Drive>& drives, const Netlist& netlist, const chr::Catalogue& catalogue);

// Draw each net's tree, passing over the nets of input ports when they are unwired
std::vector<rc::Tree> design_wires(const Netlist& netlist, const chr::Catalogue& catalogue, std::uint64_t seed,
                                   const std::vector<rc::Layer>& layers, bool unwired_inputs = false);

// Each cell's output follows from its state and inputs, and a net whose level depends on itself is refused.
std::map<std::string, bool> start_levels(const Netlist& netlist, const chr::Catalogue& catalogue, const Stimulus& stimulus);

}  // namespace tla::paths
