#pragma once
// Kit intake: the cell's block of the kit netlist prepared for ngspice's OSDI BSIM-CMG, and the values read
// from the shipped library's header and the LEF. Nothing of a shipped table is read.
#include <map>
#include <string>
#include <vector>

namespace tla::chr {

// Subckt names of a kit netlist, in file order, with their port lists.
std::map<std::string, std::vector<std::string>> subckt_ports(const std::string& netlist_text);

// The cell's block and every PM_{cell}% subckt it instantiates, continuation lines joined, MOS devices renamed
// to start with N and their W= dropped (nfin carries the width), and 1e-5 ohm straps raised to 1e-2 ohm because
// ngspice's step control stalls on them after long quiet stretches. An absent cell or an instantiated subckt
// that the file lacks is an InputError.
std::string prepare_cell(const std::string& netlist_text, const std::string& netlist_path, const std::string& cell);

struct ShippedHeader {
  std::string path;
  std::string library;                        // the shipped library's name
  std::map<std::string, std::string> simple;  // attribute -> value as written (quotes removed)
  std::string capacitive_load_unit;           // "1,ff"
  std::vector<std::pair<std::string, std::string>> voltage_map;  // VDD 0.7, VSS 0, ...
  std::map<std::string, std::map<std::string, double>> max_capacitance;  // cell -> output pin -> fF
  std::map<std::string, long> lines;          // attribute -> its line in path, where read from a library
  long library_line = 0;

  double number(const std::string& attribute) const;  // InputError at the attribute's line if absent or not a number
  double max_capacitance_of(const std::string& cell, const std::string& pin, const std::string& file) const;  // InputError in file if absent
};

// The header attributes the characteriser measures by and writes again.
extern const std::vector<std::string> kHeaderAttributes;

// The supplies the kit's model cards serve: the kit ships its cells at 0.63 V (ss), 0.7 V (tt) and 0.77 V (ff),
// the nominal 0.7 V less and plus 10%, and its models were fitted for that nominal supply. A nom_voltage outside
// is refused rather than simulated.
constexpr double kKitVoltageMin = 0.63, kKitVoltageMax = 0.77;

// Holds the header's values to their meaning: every threshold a percentage strictly between 0 and 100 (a rail
// is never crossed in a measurable way), each slew's lower threshold under its upper one, slew_derate_from_library
// over 0 and at most 1 (the Liberty reference manual's range), nom_voltage within the kit's supplies, and
// nom_process and nom_temperature numbers. A value refused is an InputError at its line, where the header
// carries its lines, else at line 0 of file.
void check_header(const ShippedHeader& header, const std::string& file);

// Reads the header (up to the first cell group) and, for the cells named, each output pin's max_capacitance,
// and checks its values (check_header).
ShippedHeader read_shipped_header(const std::string& path, const std::vector<std::string>& cells);

// Area of a MACRO from a LEF file's SIZE, in um^2.
double lef_area(const std::string& lef_text, const std::string& lef_path, const std::string& cell);

// The kit's model file of a corner (7nm_TT.pm for tt), and the .spiceinit of a run folder: the OSDI
// BSIM-CMG model, one thread a run.
std::string corner_models(const std::string& corner);
std::string spiceinit();

void write_header_json(const std::string& path, const ShippedHeader& header, const std::map<std::string, double>& area_um2);
// Reads what write_header_json wrote and checks its values (check_header) at line 0 of path.
ShippedHeader read_header_json(const std::string& path, std::map<std::string, double>& area_um2);

}  // namespace tla::chr
