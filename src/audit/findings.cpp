#include "audit/findings.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <numeric>
#include <set>
#include <sstream>

#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::audit {

const std::vector<Predictor> kPredictors = {
    {"P1", "the written Liberty's table at C_total (tla's bilinear lookup) plus ln(2) * T_D"},
    {"P2", "OpenSTA, dmp_ceff_elmore (its default calculator)"},
    {"dmp_ceff_two_pole", "OpenSTA, dmp_ceff_two_pole"},
    {"arnoldi", "OpenSTA, arnoldi"},
};

namespace {

const std::vector<std::string> kColumns = {
    "cell", "arc", "edge", "tree", "family", "sink", "slew_ps", "predictor", "arrival_ps", "driver_ps", "wire_ps",
    "simulated_ps", "simulated_driver_ps", "simulated_wire_ps", "error_ps", "error_pct", "sign", "part", "driver_error_ps",
    "wire_error_ps", "side_state", "c_total_ff", "max_capacitance_ff", "over_max_cap"};

std::string fixed(double v, int digits) {
  std::ostringstream s;
  s.setf(std::ios::fixed);
  s.precision(digits);
  s << v;
  return s.str();
}

std::vector<double> ranks(const std::vector<double>& v) {
  std::vector<size_t> order(v.size());
  std::iota(order.begin(), order.end(), 0);
  std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return v[a] < v[b]; });
  std::vector<double> r(v.size());
  for (size_t i = 0; i < order.size();) {
    size_t j = i;
    while (j + 1 < order.size() && v[order[j + 1]] == v[order[i]]) ++j;
    // Tied values share the mean of ranks i+1 .. j+1
    const double mean = (i + j) / 2.0 + 1;
    for (size_t k = i; k <= j; ++k) r[order[k]] = mean;
    i = j + 1;
  }
  return r;
}

std::string where(const Finding& f) {
  return f.cell + " " + f.arc + " " + f.edge + ", " + f.tree + "/" + f.sink + ", " + format_number(f.slew_ps) + " ps";
}

std::string miss_text(const Finding& f) { return (f.error_pct() >= 0 ? "+" : "") + fixed(f.error_pct(), 1) + " %"; }

}  // namespace

std::string Finding::sign() const {
  if (error_ps() < 0) return "optimistic";
  if (error_ps() > 0) return "pessimistic";
  return "exact";
}

std::string Finding::part() const {
  const double d = std::abs(driver_error_ps()), w = std::abs(wire_error_ps());
  if (d > w) return "driver";
  if (w > d) return "wire";
  return "even";
}

bool Finding::holds() const { return std::abs(error_pct()) <= kHoldPct; }

void write_findings(const std::string& path, const std::vector<Finding>& findings) {
  std::vector<std::vector<std::string>> rows;
  const auto rounded = [](double v) {
    double out = 0;
    parse_number(format_number(v), out);
    return out;
  };
  for (const auto& given : findings) {
    // Derive sign, part and over_max_cap from the numbers as written, so that a reader recomputes the same
    Finding f = given;
    for (double* v : {&f.arrival_ps, &f.driver_ps, &f.simulated_ps, &f.simulated_driver_ps, &f.c_total_ff, &f.max_capacitance_ff}) *v = rounded(*v);
    rows.push_back({f.cell, f.arc, f.edge, f.tree, f.family, f.sink, format_number(f.slew_ps), f.predictor,
                    format_number(f.arrival_ps), format_number(f.driver_ps), format_number(f.wire_ps()),
                    format_number(f.simulated_ps), format_number(f.simulated_driver_ps), format_number(f.simulated_wire_ps()),
                    format_number(f.error_ps()), format_number(f.error_pct()), f.sign(), f.part(), format_number(f.driver_error_ps()),
                    format_number(f.wire_error_ps()), f.side_state, format_number(f.c_total_ff), format_number(f.max_capacitance_ff),
                    f.over_max_cap() ? "yes" : "no"});
  }
  write_csv(path, kColumns, rows);
}

std::vector<Finding> read_findings(const std::string& path) {
  const CsvTable t = read_csv(path);
  for (const auto& c : kColumns) t.column(c);
  std::vector<Finding> out;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    Finding f;
    f.cell = t.cell(i, "cell");
    f.arc = t.cell(i, "arc");
    f.edge = t.cell(i, "edge");
    f.tree = t.cell(i, "tree");
    f.family = t.cell(i, "family");
    f.sink = t.cell(i, "sink");
    f.slew_ps = t.number(i, "slew_ps");
    f.predictor = t.cell(i, "predictor");
    f.arrival_ps = t.number(i, "arrival_ps");
    f.driver_ps = t.number(i, "driver_ps");
    f.simulated_ps = t.number(i, "simulated_ps");
    f.simulated_driver_ps = t.number(i, "simulated_driver_ps");
    f.side_state = t.cell(i, "side_state");
    f.c_total_ff = t.number(i, "c_total_ff");
    f.max_capacitance_ff = t.number(i, "max_capacitance_ff");

    // Hold the derived columns to the arrivals
    const long line = t.lines.at(i);
    // Take the tolerance from the arrivals, not from their difference: both are written to 12 digits
    const double scale = std::max({1.0, std::abs(f.arrival_ps), std::abs(f.simulated_ps), std::abs(f.driver_ps), std::abs(f.simulated_driver_ps)});
    const auto near = [&](double a, double b) { return std::abs(a - b) <= 1e-9 * scale * std::max(1.0, 100 / f.simulated_ps); };
    if (!(f.simulated_ps > 0)) throw InputError(path, line, "simulated arrival not positive");
    if (!near(t.number(i, "error_ps"), f.error_ps()) || !near(t.number(i, "error_pct"), f.error_pct()) ||
        !near(t.number(i, "wire_ps"), f.wire_ps()) || !near(t.number(i, "simulated_wire_ps"), f.simulated_wire_ps()) ||
        !near(t.number(i, "driver_error_ps"), f.driver_error_ps()) || !near(t.number(i, "wire_error_ps"), f.wire_error_ps()))
      throw InputError(path, line, "an error or wire column does not follow from the arrivals");
    if (t.cell(i, "sign") != f.sign()) throw InputError(path, line, "sign " + t.cell(i, "sign") + " where the arrivals give " + f.sign());
    if (t.cell(i, "part") != f.part()) throw InputError(path, line, "part " + t.cell(i, "part") + " where the arrivals give " + f.part());
    if (t.cell(i, "over_max_cap") != (f.over_max_cap() ? "yes" : "no")) throw InputError(path, line, "over_max_cap does not follow from the capacitances");
    out.push_back(f);
  }
  if (out.empty()) throw InputError(path, 0, "no finding");
  return out;
}

double spearman(const std::vector<double>& x, const std::vector<double>& y) {
  if (x.size() != y.size() || x.size() < 2) throw InputError("spearman", 0, "needs two or more pairs");
  const auto rx = ranks(x), ry = ranks(y);
  const double n = static_cast<double>(x.size());
  const double mean = (n + 1) / 2;
  double sxy = 0, sxx = 0, syy = 0;
  for (size_t i = 0; i < rx.size(); ++i) {
    sxy += (rx[i] - mean) * (ry[i] - mean);
    sxx += (rx[i] - mean) * (rx[i] - mean);
    syy += (ry[i] - mean) * (ry[i] - mean);
  }
  if (sxx == 0 || syy == 0) throw InputError("spearman", 0, "a set with no spread has no rank correlation");
  return sxy / std::sqrt(sxx * syy);
}

const Finding& worst(const std::vector<const Finding*>& set) {
  if (set.empty()) throw InputError("findings", 0, "no finding to take the worst of");
  const Finding* w = set.front();
  for (const Finding* f : set)
    if (std::abs(f->error_pct()) > std::abs(w->error_pct())) w = f;
  return *w;
}

std::string audit_report(const std::vector<Finding>& findings, const std::string& made_by) {
  std::set<std::string> cells, arcs, trees, slews, predictors;
  std::map<std::string, std::vector<const Finding*>> by_predictor;
  for (const auto& f : findings) {
    cells.insert(f.cell);
    arcs.insert(f.cell + " " + f.arc);
    trees.insert(f.tree);
    slews.insert(format_number(f.slew_ps));
    by_predictor[f.predictor].push_back(&f);
  }
  for (const auto& p : kPredictors)
    if (!by_predictor.count(p.name)) throw InputError("findings", 0, "no finding of predictor " + p.name);
  if (by_predictor.size() != kPredictors.size()) throw InputError("findings", 0, "a predictor the study does not know");
  const size_t sinks = by_predictor.at(kPredictors[0].name).size();

  std::ostringstream md;
  md << "# Cell drives tree, corner tt\n\n" << made_by << "\n\n";
  md << "Each characterised cell drives every tree from its output pin through each of its arcs, at each input slew, "
        "and the arrival at every sink (input 50% to sink 50%) is predicted four ways and simulated once in ngspice with "
        "the cell's transistor netlist, the tree's R and C and the sink pin capacitors. A predictor holds at a sink when "
        "it is within "
     << format_number(kHoldPct)
     << "% of ngspice. The driver pin's arrival is kept beside the sink's, so each miss splits into a driver part "
        "(the cell's delay into the tree) and a wire part (the delay across the tree); the part named is the larger.\n\n";
  md << "| predictor | method |\n|---|---|\n";
  for (const auto& p : kPredictors) md << "| " << p.name << " | " << p.method << " |\n";
  md << "| ngspice | the reference: the slowest side state of the arc, from a set state |\n\n";
  md << "The study covers " << cells.size() << " cells, " << arcs.size() << " arcs, " << trees.size() << " trees and input slews of ";
  std::string slew_text;
  for (const auto& s : slews) slew_text += (slew_text.empty() ? "" : " and ") + s;
  md << slew_text << " ps: " << sinks << " sink arrivals (cell, arc, output edge, tree, sink and slew) per predictor.\n\n";

  // List the share within the bound and the worst miss per predictor and family
  md << "## Share within " << format_number(kHoldPct) << "% by tree family\n\n"
     << "Sinks in range are those of a tree whose C_total is within the output pin's max_capacitance in the shipped "
        "library; the others are driven past the library's load axis.\n\n"
     << "| predictor | family | sinks | within " << format_number(kHoldPct) << "% | sinks in range | in range within "
     << format_number(kHoldPct) << "% | worst miss | sign | part | where |\n|---|---|---|---|---|---|---|---|---|---|\n";
  const auto share = [](const std::vector<const Finding*>& set, bool in_range_only, size_t& count) {
    size_t held = 0;
    count = 0;
    for (const Finding* f : set) {
      if (in_range_only && f->over_max_cap()) continue;
      ++count;
      if (f->holds()) ++held;
    }
    return count ? fixed(100.0 * held / count, 1) + " %" : std::string("none");
  };
  for (const auto& p : kPredictors) {
    std::map<std::string, std::vector<const Finding*>> by_family;
    for (const Finding* f : by_predictor.at(p.name)) by_family[f->family].push_back(f);
    std::vector<std::pair<std::string, std::vector<const Finding*>>> rows(by_family.begin(), by_family.end());
    rows.emplace_back("all", by_predictor.at(p.name));
    for (const auto& [family, set] : rows) {
      size_t count = 0, in_range = 0;
      const std::string all_share = share(set, false, count), range_share = share(set, true, in_range);
      const Finding& w = worst(set);
      md << "| " << p.name << " | " << family << " | " << count << " | " << all_share << " | " << in_range << " | " << range_share << " | "
         << miss_text(w) << " | " << w.sign() << " | " << w.part() << " | " << where(w) << " |\n";
    }
  }

  // Name the trees where an Elmore-based predictor misses
  md << "\n## Trees where Elmore breaks\n\n"
     << "A tree is named here when P1 or P2, the two predictors built on Elmore's first moment, misses a sink of it by "
        "more than "
     << format_number(kHoldPct)
     << "% for some cell, arc, edge and slew. Misses counts the sink arrivals over the bound out of all of the tree's.\n\n"
     << "| tree | family | C_total (fF) | over max_capacitance of | P1 misses | P1 worst | P2 misses | P2 worst |\n"
        "|---|---|---|---|---|---|---|---|\n";
  std::map<std::string, std::map<std::string, std::vector<const Finding*>>> by_tree;
  for (const auto& f : findings) by_tree[f.tree][f.predictor].push_back(&f);
  int breaks = 0;
  for (const auto& [tree, sets] : by_tree) {
    const auto misses = [&](const std::string& p) {
      const auto it = sets.find(p);
      if (it == sets.end()) return std::string("0 of 0");
      return std::to_string(std::count_if(it->second.begin(), it->second.end(), [](const Finding* f) { return !f->holds(); })) +
             " of " + std::to_string(it->second.size());
    };
    const auto worst_text = [&](const std::string& p) {
      const Finding& w = worst(sets.at(p));
      return miss_text(w) + " " + w.sign() + ", " + w.part() + " (" + w.cell + " " + w.edge + ", " + w.sink + ", " + format_number(w.slew_ps) + " ps)";
    };
    bool broken = false;
    for (const char* p : {"P1", "P2"})
      for (const Finding* f : sets.at(p)) broken = broken || !f->holds();
    if (!broken) continue;
    ++breaks;
    std::set<std::string> over;
    for (const Finding* f : sets.at("P1"))
      if (f->over_max_cap()) over.insert(f->cell);
    std::string over_text;
    for (const auto& c : over) over_text += (over_text.empty() ? "" : ", ") + c;
    const Finding& any = *sets.at("P1").front();
    md << "| " << tree << " | " << any.family << " | " << fixed(any.c_total_ff, 2) << " | " << (over_text.empty() ? "none" : over_text)
       << " | " << misses("P1") << " | " << worst_text("P1") << " | " << misses("P2") << " | " << worst_text("P2") << " |\n";
  }
  md << "\nElmore breaks on " << breaks << " of " << trees.size() << " trees.\n";

  // Rank the wire delays
  md << "\n## Rank agreement of wire delays\n\n"
     << "The \"Elmore delay\" encyclopedia article (its opening part) holds that where Elmore delay is not accurate it is "
        "usually faithful, and the \"Net Delays\" lecture slides (\"Properties of Elmore Delay\") call it of high fidelity: "
        "it orders delays as the true ones. The table gives Spearman's rank correlation of each predictor's wire delay "
        "(sink arrival less driver pin arrival; ln(2) * T_D for P1) against ngspice's, over all sink arrivals, ties ranked "
        "by their mean. A value of 1 means the predictor orders the sinks exactly as ngspice does.\n\n"
     << "| predictor | Spearman rho | pairs |\n|---|---|---|\n";
  for (const auto& p : kPredictors) {
    std::vector<double> predicted, simulated;
    for (const Finding* f : by_predictor.at(p.name)) {
      predicted.push_back(f->wire_ps());
      simulated.push_back(f->simulated_wire_ps());
    }
    md << "| " << p.name << " | " << fixed(spearman(predicted, simulated), 4) << " | " << predicted.size() << " |\n";
  }

  // Count the loads over the shipped max_capacitance
  const auto& first = by_predictor.at(kPredictors[0].name);
  const auto over = std::count_if(first.begin(), first.end(), [](const Finding* f) { return f->over_max_cap(); });
  md << "\n## Loads over max_capacitance\n\n"
     << over << " of " << first.size()
     << " sink arrivals come from a tree whose C_total exceeds the output pin's max_capacitance in the shipped library "
        "(column over_max_cap of findings.csv). Their tables are extrapolated past the last index_2 point.\n";
  return md.str();
}

}  // namespace tla::audit
