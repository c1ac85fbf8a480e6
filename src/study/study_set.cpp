// The study at a set
#include "study/study_set.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <tuple>

#include "util/csv.hpp"
#include "util/error.hpp"
#include "util/text.hpp"

namespace tla::study {

const std::string kStudyRunFile = "run.csv";

namespace {

const std::vector<std::string> kRunColumns = {"flavour", "corner", "wall_s", "ngspice_cpu_s", "sta_cpu_s", "workers",
                                              "ngspice_runs", "ngspice_runs_reused", "sta_sessions", "findings"};

bool same_number(double a, double b) { return std::abs(a - b) <= 1e-12 * std::max(1.0, std::abs(b)); }

// Strip a SPICE path's quotes
std::string unquoted(std::string path) {
  if (path.size() >= 2 && (path.front() == '"' || path.front() == '\'') && path.back() == path.front()) path = path.substr(1, path.size() - 2);
  return path;
}

// Read a command's first line
std::string first_line_of(const std::string& command) {
  std::string out;
  if (FILE* pipe = popen((command + " 2>/dev/null").c_str(), "r")) {
    char buf[512];
    if (fgets(buf, sizeof buf, pipe)) out = buf;
    pclose(pipe);
  }
  while (!out.empty() && (out.back() == '\n' || out.back() == '\r' || out.back() == ' ')) out.pop_back();
  return out;
}

// Name a model card by its .pm ending
bool is_card(const std::string& file) {
  const std::string low = lower_case(file);
  return low.size() > 3 && low.compare(low.size() - 3, 3, ".pm") == 0;
}

}  // namespace

std::string set_folder(const chr::KitSet& set) { return set.flavour == "R" ? set.corner : set.flavour + "-" + set.corner; }

std::string set_name(const chr::KitSet& set) { return set.flavour + "/" + set.corner; }

chr::KitSet set_of_folder(const std::string& folder, const std::string& where) {
  const auto dash = folder.find('-');
  const std::string flavour = dash == std::string::npos ? "R" : folder.substr(0, dash);
  const std::string corner = dash == std::string::npos ? folder : folder.substr(dash + 1);
  const auto& flavours = chr::kit_flavours();
  const auto& corners = chr::kit_corners();
  // Refuse R-tt, which would be a second folder of R/tt
  const bool known = std::find(flavours.begin(), flavours.end(), flavour) != flavours.end() &&
                     std::find(corners.begin(), corners.end(), corner) != corners.end() && !(dash != std::string::npos && flavour == "R");
  if (!known)
    throw InputError(where, 0, "its folder " + folder + " names no set of the kit (CORNER for the R flavour, FLAVOUR-CORNER for the others)");
  return chr::kit_set(flavour, corner);
}

void check_set_deck(const std::string& deck, const std::string& models, const std::string& netlist, const chr::Thresholds& th,
                    const std::string& where) {
  int cards = 0, netlists = 0, temps = 0, supplies = 0;
  std::istringstream in(deck);
  long n = 0;
  for (std::string line; std::getline(in, line);) {
    ++n;
    const auto w = words_of(line);
    if (w.empty()) continue;
    const std::string head = lower_case(w[0]);
    const std::string at = where + " (deck line " + std::to_string(n) + ")";

    // Take the included files, refusing a .lib section because the study includes its card whole.
    if (head == ".lib") throw InputError(at, 0, "a .lib line: the deck must include the set's model card " + models + " whole");
    if (head == ".include" || head == ".inc") {
      if (w.size() < 2) throw InputError(at, 0, "an " + head + " line names no file");
      const std::string file = unquoted(w[1]);
      if (file == models) {
        ++cards;
      } else if (file == netlist) {
        ++netlists;
      } else if (is_card(file)) {
        throw InputError(at, 0, "the deck includes " + file + ", not the set's model card " + models);
      }
    }

    // Read temperature and supply
    if (head == ".temp") {
      double t = 0;
      if (w.size() != 2 || !parse_number(w[1], t)) throw InputError(at, 0, "a .temp line that does not parse: '" + line + "'");
      if (!same_number(t, th.temp))
        throw InputError(at, 0, "the deck runs at " + w[1] + " C, not the set's " + format_number(th.temp) + " C");
      ++temps;
    }
    if (head == "vsupply") {
      double v = 0;
      if (w.size() != 4 || !parse_number(w[3], v)) throw InputError(at, 0, "a Vsupply line that does not parse: '" + line + "'");
      if (!same_number(v, th.vdd)) throw InputError(at, 0, "the supply is " + w[3] + " V, not the set's " + format_number(th.vdd) + " V");
      ++supplies;
    }
  }
  if (cards != 1) throw InputError(where, 0, "the deck includes the set's model card " + models + " " + std::to_string(cards) + " times, not once");
  if (netlists != 1) throw InputError(where, 0, "the deck includes the prepared netlist " + netlist + " " + std::to_string(netlists) + " times, not once");
  if (temps != 1) throw InputError(where, 0, "the deck has " + std::to_string(temps) + " .temp lines, not one");
  if (supplies != 1) throw InputError(where, 0, "the deck has " + std::to_string(supplies) + " Vsupply lines, not one");
}

void check_library_set(const liberty::Library& library, const chr::Thresholds& th) {
  const std::string file = library.file.empty() ? "library " + library.name : library.file;
  for (const auto& [attribute, wanted, unit] : {std::make_tuple("nom_voltage", th.vdd, " V"), std::make_tuple("nom_temperature", th.temp, " C")}) {
    const auto it = std::find_if(library.attributes.begin(), library.attributes.end(), [&](const auto& a) { return a.first == attribute; });
    if (it == library.attributes.end()) throw InputError(file, library.line, std::string("no ") + attribute);
    double v = 0;
    if (!parse_number(it->second, v)) throw InputError(file, library.line, std::string(attribute) + " '" + it->second + "' is not a number");
    if (!same_number(v, wanted))
      throw InputError(file, library.line, std::string(attribute) + " " + it->second + unit + " is not the set's " + format_number(wanted) + unit +
                                               ": a library of another corner");
  }
}

StaConditions read_sta_conditions(const std::string& log_text, const std::string& log_name) {
  StaConditions out;
  int found = 0;
  std::istringstream in(log_text);
  long n = 0;
  for (std::string line; std::getline(in, line);) {
    ++n;
    if (line.rfind("tla_conditions", 0) != 0) continue;
    const auto w = words_of(line);
    if (w.size() == 2 && w[1] == "none") throw InputError(log_name, n, "OpenSTA's library has no default_operating_conditions");
    if (w.size() != 5 || w[1] != "voltage" || w[3] != "temperature" || !parse_number(w[2], out.voltage) || !parse_number(w[4], out.temperature))
      throw InputError(log_name, n, "garbled operating point: '" + line + "'");
    ++found;
  }
  if (found != 1) throw InputError(log_name, 0, std::to_string(found) + " tla_conditions lines, not one (the library's operating point)");
  return out;
}

void check_sta_conditions(const StaConditions& conditions, const chr::Thresholds& th, const std::string& where) {
  const double unit = std::ldexp(1.0, -23);
  const auto near = [&](double reported, double wanted) { return std::abs(reported - wanted) <= unit * std::max(1.0, std::abs(wanted)); };
  if (!near(conditions.voltage, th.vdd))
    throw RunError(where + ": OpenSTA took " + format_number(conditions.voltage) + " V from its library, not the set's " + format_number(th.vdd) + " V");
  if (!near(conditions.temperature, th.temp))
    throw RunError(where + ": OpenSTA took " + format_number(conditions.temperature) + " C from its library, not the set's " +
                   format_number(th.temp) + " C");
}

void check_findings_flavour(const std::vector<Finding>& findings, const chr::KitSet& set, const std::string& path) {
  for (const auto& f : findings) {
    if (f.is_port()) continue;
    const bool suffixed = f.cell.size() > set.suffix.size() && f.cell.compare(f.cell.size() - set.suffix.size(), set.suffix.size(), set.suffix) == 0;
    if (!suffixed) throw InputError(path, 0, "cell " + f.cell + " is not of flavour " + set.flavour + " (" + set.suffix + "), so these are no findings of set " + set_name(set));
  }
}

void write_study_run(const std::string& path, const StudyRun& run) {
  write_result_csv(path, kRunColumns,
                   {{run.flavour, run.corner, format_number(run.wall_s), format_number(run.ngspice_cpu_s), format_number(run.sta_cpu_s),
                     std::to_string(run.workers), std::to_string(run.ngspice_runs), std::to_string(run.runs_reused),
                     std::to_string(run.sta_sessions), std::to_string(run.findings)}});
}

StudyRun read_study_run(const std::string& path) {
  const CsvTable t = read_result_csv(path);
  for (const auto& c : kRunColumns) t.column(c);
  if (t.rows.size() != 1) throw InputError(path, 0, "one row expected, not " + std::to_string(t.rows.size()));
  StudyRun run;
  run.flavour = t.cell(0, "flavour");
  run.corner = t.cell(0, "corner");
  run.wall_s = t.number(0, "wall_s");
  run.ngspice_cpu_s = t.number(0, "ngspice_cpu_s");
  run.sta_cpu_s = t.number(0, "sta_cpu_s");

  // Refuse a count that is not whole
  const auto count = [&](const std::string& column) {
    const double v = t.number(0, column);
    if (!(v >= 0) || v != std::floor(v)) throw InputError(path, t.lines.at(0), column + " is not a count: " + t.cell(0, column));
    return static_cast<long>(v);
  };
  run.workers = count("workers");
  run.ngspice_runs = count("ngspice_runs");
  run.runs_reused = count("ngspice_runs_reused");
  run.sta_sessions = count("sta_sessions");
  run.findings = count("findings");
  for (double v : {run.wall_s, run.ngspice_cpu_s, run.sta_cpu_s})
    if (!(v >= 0)) throw InputError(path, t.lines.at(0), "a time below 0");
  if (run.workers < 1) throw InputError(path, t.lines.at(0), "no worker");
  return run;
}

std::string made_by_line(int argc, char** argv) {
  std::string command = "tla";
  for (int i = 0; i < argc; ++i) command += std::string(" ") + argv[i];
  const std::string commit = first_line_of("git rev-parse --short HEAD");
  const std::string ngspice = first_line_of("ngspice -v | grep -o 'ngspice-[0-9]*' | head -1");
  const std::string sta = first_line_of("sta -version");
  return "Made by `" + command + "` at " + (commit.empty() ? "no git commit (not in a git work tree)" : "commit " + commit) + " with " +
         (ngspice.empty() ? "no ngspice on PATH" : ngspice) + " and " + (sta.empty() ? "no OpenSTA on PATH" : "OpenSTA " + sta) + ".";
}

}  // namespace tla::study
