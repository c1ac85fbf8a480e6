#pragma once
// The mapped design with its wires as one ngspice deck
#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "paths/netlist.hpp"
#include "paths/paths.hpp"
#include "char/arcs.hpp"
#include "char/catalogue.hpp"
#include "rc/cases.hpp"
#include "rc/tree.hpp"

namespace tla::paths {

struct DeckSetup {
  std::string models;                               // the corner's model file
  std::map<std::string, std::string> cell_netlists;  // cell -> its prepared netlist
  chr::Thresholds thresholds;                       // supply, temperature and the ramps' slew thresholds
  std::vector<Drive> drives;                        // each input port's testbench cell
  double slew_ps = 0;                               // every source's transition
  double tmax_ps = 0;
  std::string waves = "waves.txt";                  // ngspice's wrdata file, in its run folder
};

struct PathDeck {
  std::string text;
  std::map<std::string, std::string> node;  // pin (INST:PIN or a port) -> SPICE node
  std::map<std::string, std::string> source;  // input port -> the node of its ramp, the driving cell's input
  std::vector<std::string> outputs;         // cell output pins (INST:PIN)
  std::vector<std::string> inputs;          // files the deck reads
  double tstop_ps = 0;
};

// The deck of decks/path.sp for one input slew: each cell its prepared netlist, each net the R and C of its tree
// (nets in the wires' order, node k of the i-th as wI_K), each input port the output of its driving cell,
// whose input is a straight ramp per event, and the storage nodes that the catalogue names set from the
// stimulus's state and the cell's inputs at the start (a driving cell's from its transparent path).
// A net of the netlist without a tree, a tree that is no net of it, a pin on a tree that the netlist does not
// connect there, an input port without a start level and an instance without a state are refused, and so are
// drives that check_drives refuses.
PathDeck path_deck(const std::string& deck_template, const Netlist& netlist, const chr::Catalogue& catalogue,
                   const std::vector<rc::Tree>& wires, const Stimulus& stimulus, const DeckSetup& setup);

// The testbench drives against the design and the catalogue: exactly one drive for every input port and none
// for anything else; a catalogued cell whose from_pin is an input and to_pin an output, with every other input
// tied to one side state of its combinational, positive-unate arc from_pin to to_pin, and whose to_pin then
// follows from_pin. An instance of the design that has a driving cell's SPICE name is refused too.
void check_drives(const std::vector<Drive>& drives, const Netlist& netlist, const chr::Catalogue& catalogue);
// The design's wires as the generator draws them: one local tree a net, the nets in name order, one draw after
// another from one seed.
std::vector<rc::Tree> design_wires(const Netlist& netlist, const chr::Catalogue& catalogue, std::uint64_t seed,
                                   const std::vector<rc::Layer>& layers);

// The levels of every net at the start, from the ports' levels, the constants and each cell's output
// function of its state and inputs. A net whose level depends on itself is refused.
std::map<std::string, bool> start_levels(const Netlist& netlist, const chr::Catalogue& catalogue, const Stimulus& stimulus);

}  // namespace tla::paths
