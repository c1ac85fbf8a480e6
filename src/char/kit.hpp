// Kit intake
#pragma once
#include <map>
#include <string>
#include <vector>

namespace tla::chr {

// List each subckt's ports
std::map<std::string, std::vector<std::string>> subckt_ports(const std::string& netlist_text);

// The cell's block and its PM_{cell}% subckts are copied with continuation lines joined, MOS devices renamed to N*
// and W= dropped (nfin carries the width). The 1e-5 ohm straps are raised to 1e-2 ohm, because ngspice's step
// control stalls on them after long quiet stretches.
std::string prepare_cell(const std::string& netlist_text, const std::string& netlist_path, const std::string& cell);

// The header as written, with the line of each attribute where it was read from a library. Nothing of a shipped
// table is read.
struct ShippedHeader {
  std::string path;
  std::string library;
  std::map<std::string, std::string> simple;
  std::string capacitive_load_unit;
  std::vector<std::pair<std::string, std::string>> voltage_map;
  std::map<std::string, std::map<std::string, double>> max_capacitance;
  std::map<std::string, long> lines;
  long library_line = 0;

  double number(const std::string& attribute) const;
  double max_capacitance_of(const std::string& cell, const std::string& pin, const std::string& file) const;
};

extern const std::vector<std::string> kHeaderAttributes;

// The kit ships its cells at 0.63 V (ss), 0.7 V (tt) and 0.77 V (ff), the nominal 0.7 V less and plus 10%, and its
// models were fitted for that supply, so a nom_voltage outside is refused rather than simulated.
constexpr double kKitVoltageMin = 0.63, kKitVoltageMax = 0.77;

// Every threshold must lie strictly between 0 and 100%, because a rail is never crossed in a measurable way, and
// slew_derate_from_library over 0 and at most 1 (the Liberty reference manual's range). A value refused is an
// InputError at its line.
void check_header(const ShippedHeader& header, const std::string& file);

// Read the header and max_capacitance
ShippedHeader read_shipped_header(const std::string& path, const std::vector<std::string>& cells);

// Read a MACRO's area
double lef_area(const std::string& lef_text, const std::string& lef_path, const std::string& cell);

// The kit's files of one set, a flavour at a corner: the flavour's netlist, LEF and cell-name suffix, the corner's
// model card, and the shipped library of both, whose header gives the supply, temperature, thresholds and
// max_capacitance. The tables in kit.cpp are the one place that names them.
struct KitSet {
  std::string flavour, corner, netlist, lef, suffix, models, shipped;

  // The R flavour keeps the plain names header.json and absent.txt, which the study and the timed-path gate read;
  // the other flavours add their name (header_L.json), since the flavours share build/cells/CORNER.
  std::string header_file() const;
  std::string absent_file() const;
};

// Map a flavour and a corner to their files, refusing a name the kit lacks
KitSet kit_set(const std::string& flavour, const std::string& corner);
// The R flavour at a corner
KitSet kit_set(const std::string& corner);
const std::vector<std::string>& kit_corners();
const std::vector<std::string>& kit_flavours();

// The flavour's cell-name suffix (_ASAP7_75t_L) and its kit netlist, with $PDK_ROOT left unexpanded
std::string flavour_suffix(const std::string& flavour);
std::string flavour_netlist(const std::string& flavour);
std::string spiceinit();

// Write and read header.json
void write_header_json(const std::string& path, const ShippedHeader& header, const std::map<std::string, double>& area_um2);
ShippedHeader read_header_json(const std::string& path, std::map<std::string, double>& area_um2);

}  // namespace tla::chr
