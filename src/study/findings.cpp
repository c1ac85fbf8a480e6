// Findings of the study
#include "study/findings.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <numeric>
#include <set>
#include <sstream>

#include "report/histogram.hpp"
#include "report/markdown.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

namespace tla::study {

const std::string kPortCell = "port";

const std::vector<Predictor> kPredictors = {
    {"P1", "the written Liberty's table at C_total (tla's bilinear lookup) plus ln(2) * T_D"},
    {"P2", "OpenSTA, dmp_ceff_elmore (its default calculator)"},
    {"dmp_ceff_two_pole", "OpenSTA, dmp_ceff_two_pole"},
    {"arnoldi", "OpenSTA, arnoldi"},
    {"P4", "the written Liberty's table at C_total (as P1) plus the step 50% delay of the sink's two-moment wire model (wire.csv)", true},
    {"P4_played", "the wire model's transfer part played back in P3's own ngspice run, sensing the driver pin; its arrival at the sink's port", true},
};

namespace {

const std::vector<std::string> kColumns = {
    "cell", "arc", "edge", "tree", "family", "sink", "slew_ps", "predictor", "arrival_ps", "driver_ps", "wire_ps",
    "simulated_ps", "simulated_driver_ps", "simulated_wire_ps", "error_ps", "error_pct", "sign", "part", "driver_error_ps",
    "wire_error_ps", "acausal", "side_state", "c_total_ff", "max_capacitance_ff", "over_max_cap"};

std::vector<double> ranks(const std::vector<double>& v) {
  std::vector<size_t> order(v.size());
  std::iota(order.begin(), order.end(), 0);
  std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return v[a] < v[b]; });
  std::vector<double> r(v.size());
  for (size_t i = 0; i < order.size();) {
    size_t j = i;
    while (j + 1 < order.size() && v[order[j + 1]] == v[order[i]]) ++j;
    // Share the mean rank
    const double mean = (i + j) / 2.0 + 1;
    for (size_t k = i; k <= j; ++k) r[order[k]] = mean;
    i = j + 1;
  }
  return r;
}

std::string where(const Finding& f) {
  return f.cell + " " + f.arc + " " + f.edge + ", " + f.tree + "/" + f.sink + ", " + format_number(f.slew_ps) + " ps";
}

std::string signed_fixed(double v, int digits) { return (v >= 0 ? "+" : "") + format_fixed(v, digits); }

}  // namespace

// Write +20.0 % (+12.3 ps)
std::string miss_text(const Finding& f) { return signed_fixed(f.error_pct(), 1) + " % (" + signed_fixed(f.error_ps(), 1) + " ps)"; }

std::vector<const Finding*> causal(const std::vector<const Finding*>& set) {
  std::vector<const Finding*> out;
  for (const Finding* f : set)
    if (!f->is_acausal()) out.push_back(f);
  return out;
}

// Describe the worst causal miss
std::string worst_columns(const std::vector<const Finding*>& set) {
  const auto kept = causal(set);
  if (kept.empty()) return "none | | | ";
  const Finding& w = worst(kept);
  return miss_text(w) + " | " + w.sign() + " | " + w.part() + " | " + where(w);
}

std::string share_text(size_t held, size_t count) { return count ? format_fixed(100.0 * held / count, 1) + " %" : std::string("none"); }

std::string share_within(const std::vector<const Finding*>& set, bool in_range_only, size_t& count) {
  size_t held = 0;
  count = 0;
  for (const Finding* f : set) {
    if (in_range_only && f->over_max_cap()) continue;
    ++count;
    if (f->holds()) ++held;
  }
  return share_text(held, count);
}

std::string worst_brief(const std::vector<const Finding*>& set) {
  const auto kept = causal(set);
  if (kept.empty()) return "none (every row acausal)";
  const Finding& w = worst(kept);
  return miss_text(w) + " " + w.sign() + ", " + w.part() + " (" + w.cell + " " + w.edge + ", " + w.sink + ", " + format_number(w.slew_ps) + " ps)";
}

double wire_rank_rho(const std::vector<const Finding*>& set) {
  std::vector<double> predicted, simulated;
  for (const Finding* f : set) {
    predicted.push_back(f->wire_ps());
    simulated.push_back(f->simulated_wire_ps());
  }
  return spearman(predicted, simulated);
}

bool any_miss(const std::vector<const Finding*>& set) {
  return std::any_of(set.begin(), set.end(), [](const Finding* f) { return !f->holds(); });
}

namespace {

double median(std::vector<double> v) {
  if (v.empty()) throw InputError("findings", 0, "no value to take the median of");
  std::sort(v.begin(), v.end());
  const size_t n = v.size();
  return n % 2 ? v[n / 2] : (v[n / 2 - 1] + v[n / 2]) / 2;
}

bool slew_less(const std::string& a, const std::string& b) { return std::stod(a) < std::stod(b); }

// Allow for ngspice's 7 significant digits, because a t50 can read up to 5e-7 of itself high.
constexpr double kPrintedRelative = 1e-6;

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

std::string Finding::acausal() const {
  if (arrival_ps < 0) return "before_input";
  if (arrival_ps < driver_ps) return "before_driver";
  return "no";
}

bool Finding::holds() const { return std::abs(error_pct()) <= kHoldPct; }

void write_findings(const std::string& path, const std::vector<Finding>& findings) {
  // Write a row a finding
  std::vector<std::vector<std::string>> rows;
  for (const auto& given : findings) {
    // Derive the columns from the numbers as written, so that a reader recomputes the same.
    Finding f = given;
    for (double* v : {&f.arrival_ps, &f.driver_ps, &f.simulated_ps, &f.simulated_driver_ps, &f.c_total_ff, &f.max_capacitance_ff}) *v = rounded_number(*v);
    rows.push_back({f.cell, f.arc, f.edge, f.tree, f.family, f.sink, format_number(f.slew_ps), f.predictor,
                    format_number(f.arrival_ps), format_number(f.driver_ps), format_number(f.wire_ps()),
                    format_number(f.simulated_ps), format_number(f.simulated_driver_ps), format_number(f.simulated_wire_ps()),
                    format_number(f.error_ps()), format_number(f.error_pct()), f.sign(), f.part(), format_number(f.driver_error_ps()),
                    format_number(f.wire_error_ps()), f.acausal(), f.side_state, format_number(f.c_total_ff), format_number(f.max_capacitance_ff),
                    f.over_max_cap() ? "yes" : "no"});
  }
  write_result_csv(path, kColumns, rows);
}

std::vector<Finding> read_findings(const std::string& path) {
  const CsvTable t = read_result_csv(path);
  for (const auto& c : kColumns) t.column(c);

  // Read each row
  std::vector<Finding> out;
  std::map<std::string, long> seen;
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

    // Refuse unknown or repeated rows
    const long line = t.lines.at(i);
    if (std::none_of(kPredictors.begin(), kPredictors.end(), [&](const Predictor& p) { return p.name == f.predictor; }))
      throw InputError(path, line, "unknown predictor '" + f.predictor + "'");
    const std::string key = f.cell + "," + f.arc + "," + f.edge + "," + f.tree + "," + f.sink + "," + t.cell(i, "slew_ps") + "," + f.predictor;
    const auto [first, added] = seen.emplace(key, line);
    if (!added) throw InputError(path, line, "the row of " + key + " stands twice (first at line " + std::to_string(first->second) + ")");

    // Scale the tolerance by the arrivals, not their difference, because both are written to 12 digits.
    const double scale = std::max({1.0, std::abs(f.arrival_ps), std::abs(f.simulated_ps), std::abs(f.driver_ps), std::abs(f.simulated_driver_ps)});
    const auto near = [&](double a, double b) { return std::abs(a - b) <= 1e-9 * scale * std::max(1.0, 100 / f.simulated_ps); };
    if (!(f.simulated_ps > 0)) throw InputError(path, line, "simulated arrival not positive");
    if (!near(t.number(i, "error_ps"), f.error_ps()) || !near(t.number(i, "error_pct"), f.error_pct()) ||
        !near(t.number(i, "wire_ps"), f.wire_ps()) || !near(t.number(i, "simulated_wire_ps"), f.simulated_wire_ps()) ||
        !near(t.number(i, "driver_error_ps"), f.driver_error_ps()) || !near(t.number(i, "wire_error_ps"), f.wire_error_ps()))
      throw InputError(path, line, "an error or wire column does not follow from the arrivals");
    if (t.cell(i, "sign") != f.sign()) throw InputError(path, line, "sign " + t.cell(i, "sign") + " where the arrivals give " + f.sign());
    if (t.cell(i, "part") != f.part()) throw InputError(path, line, "part " + t.cell(i, "part") + " where the arrivals give " + f.part());
    if (t.cell(i, "acausal") != f.acausal())
      throw InputError(path, line, "acausal " + t.cell(i, "acausal") + " where the arrivals give " + f.acausal());
    if (t.cell(i, "over_max_cap") != (f.over_max_cap() ? "yes" : "no")) throw InputError(path, line, "over_max_cap does not follow from the capacitances");
    out.push_back(f);
  }
  if (out.empty()) throw InputError(path, 0, "no finding");
  return out;
}

double spearman(const std::vector<double>& x, const std::vector<double>& y) {
  if (x.size() != y.size() || x.size() < 2) throw InputError("spearman", 0, "needs two or more pairs");

  // Correlate the ranks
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

std::map<std::string, size_t> acausal_counts(const std::vector<Finding>& findings) {
  std::map<std::string, size_t> out;
  for (const auto& p : kPredictors) out[p.name] = 0;
  for (const auto& f : findings)
    if (f.is_acausal()) ++out[f.predictor];
  return out;
}

namespace {

// Group rows by predictor
std::map<std::string, std::vector<const Finding*>> by_predictor_of(const std::vector<const Finding*>& rows) {
  std::map<std::string, std::vector<const Finding*>> out;
  for (const Finding* f : rows) out[f->predictor].push_back(f);
  return out;
}

// Tabulate shares by family
void family_section(std::ostringstream& md, const std::vector<const Finding*>& rows) {
  const auto by_predictor = by_predictor_of(rows);
  const std::string bound = format_number(kHoldPct);

  // Write a row a family
  md << "## Share within " << bound << "% by tree family\n\n"
     << "Sinks in range are those of a tree whose C_total is within the output pin's max_capacitance in the shipped "
        "library; the others are driven past the library's load axis. Acausal rows (see below) count as misses in the "
        "shares and stay out of the worst miss.\n\n"
     << "| predictor | family | sinks | within " << bound << "% | sinks in range | in range within " << bound
     << "% | acausal | worst miss | sign | part | where |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& p : kPredictors) {
    if (!by_predictor.count(p.name)) continue;
    std::map<std::string, std::vector<const Finding*>> by_family;
    for (const Finding* f : by_predictor.at(p.name)) by_family[f->family].push_back(f);
    std::vector<std::pair<std::string, std::vector<const Finding*>>> table(by_family.begin(), by_family.end());
    table.emplace_back("all", by_predictor.at(p.name));
    for (const auto& [family, set] : table) {
      size_t count = 0, in_range = 0;
      const std::string all_share = share_within(set, false, count), range_share = share_within(set, true, in_range);
      md << "| " << p.name << " | " << family << " | " << count << " | " << all_share << " | " << in_range << " | " << range_share << " | "
         << set.size() - causal(set).size() << " | " << worst_columns(set) << " |\n";
    }
  }

}

// List where Elmore breaks
void tree_sections(std::ostringstream& md, const std::vector<const Finding*>& rows) {
  std::set<std::string> trees;
  for (const Finding* f : rows) trees.insert(f->tree);
  const std::string bound = format_number(kHoldPct);
  std::map<std::string, std::map<std::string, std::vector<const Finding*>>> by_tree;
  for (const Finding* f : rows) by_tree[f->tree][f->predictor].push_back(f);
  const auto misses = [](const std::vector<const Finding*>& set) {
    return std::to_string(std::count_if(set.begin(), set.end(), [](const Finding* f) { return !f->holds(); })) + " of " +
           std::to_string(set.size());
  };
  const auto over_text = [](const std::vector<const Finding*>& set) {
    std::set<std::string> over;
    for (const Finding* f : set)
      if (f->over_max_cap()) over.insert(f->cell);
    std::string text;
    for (const auto& c : over) text += (text.empty() ? "" : ", ") + c;
    return text.empty() ? std::string("none") : text;
  };
  std::ostringstream breaks, holds;
  int broken_count = 0, held_count = 0;
  for (const auto& [tree, sets] : by_tree) {
    const auto p1 = sets.find("P1"), p2 = sets.find("P2");
    if (p1 == sets.end() || p2 == sets.end()) throw InputError("findings", 0, "tree " + tree + " lacks P1 or P2");
    const bool broken = any_miss(p1->second) || any_miss(p2->second);
    const Finding& any = *p1->second.front();
    if (broken) {
      ++broken_count;
      breaks << "| " << tree << " | " << any.family << " | " << format_fixed(any.c_total_ff, 2) << " | " << over_text(p1->second) << " | "
             << misses(p1->second) << " | " << worst_brief(p1->second) << " | " << misses(p2->second) << " | " << worst_brief(p2->second) << " |\n";
    } else {
      ++held_count;
      holds << "| " << tree << " | " << any.family << " | " << format_fixed(any.c_total_ff, 2) << " | " << over_text(p1->second) << " | "
            << p1->second.size() << " | " << worst_brief(p1->second) << " | " << worst_brief(p2->second) << " |\n";
    }
  }
  md << "\n## Trees where Elmore breaks\n\n"
     << "A tree is named here when P1 or P2, the two predictors built on Elmore's first moment, misses a sink of it by "
        "more than "
     << bound << "% for some cell, arc, edge and slew. Misses counts the sink arrivals over the bound out of all of the tree's.\n\n";
  if (broken_count)
    md << "| tree | family | C_total (fF) | over max_capacitance of | P1 misses | P1 worst | P2 misses | P2 worst |\n"
          "|---|---|---|---|---|---|---|---|\n"
       << breaks.str();
  md << "\nElmore breaks on " << broken_count << " of " << trees.size() << " trees.\n";
  md << "\n## Trees where Elmore holds\n\n"
     << "On these trees P1 and P2 are both within " << bound << "% of ngspice at every sink, for every cell, arc, edge and slew.\n\n";
  if (held_count)
    md << "| tree | family | C_total (fF) | over max_capacitance of | sink arrivals | P1 worst | P2 worst |\n|---|---|---|---|---|---|---|\n"
       << holds.str();
  md << "\nElmore holds on " << held_count << " of " << trees.size() << " trees.\n";

}

// Set P4 beside P1
void second_moment_section(std::ostringstream& md, const std::vector<const Finding*>& rows) {
  const std::string bound = format_number(kHoldPct);
  md << "\n## Where the second moment mends Elmore\n\n";

  // Pair each sink arrival's rows
  struct Pair {
    const Finding *p1 = nullptr, *p4 = nullptr, *played = nullptr;
  };
  std::map<std::string, Pair> pairs;
  for (const Finding* f : rows) {
    const std::string key = f->cell + "," + f->arc + "," + f->edge + "," + f->tree + "," + f->sink + "," + format_number(f->slew_ps);
    if (f->predictor == "P1") pairs[key].p1 = f;
    if (f->predictor == "P4") pairs[key].p4 = f;
    if (f->predictor == "P4_played") pairs[key].played = f;
  }
  std::map<std::string, std::vector<Pair>> by_family, by_tree;
  std::set<std::string> without;
  for (const auto& [key, pair] : pairs) {
    if (!pair.p1) throw InputError("findings", 0, "a P4 row without its P1 row: " + key);
    if (!pair.p4 || !pair.played) {
      without.insert(pair.p1->tree);
      continue;
    }
    by_family[pair.p1->family].push_back(pair);
    by_family["all"].push_back(pair);
    by_tree[pair.p1->tree].push_back(pair);
  }
  md << "P4 is P1 with the wire part taken from the sink's two-moment model (its step 50% delay) in place of ln(2) * T_D, "
        "so the two differ only in what the second moment adds. P4_played is that model's transfer part simulated in "
        "P3's own run, sensing the driver pin, so its error is the model's alone and carries no driver part. P4 mends "
        "Elmore's miss at a sink arrival where P1 misses by more than "
     << bound << "% and P4 holds.\n\n";
  if (by_family.empty()) {
    md << "These findings hold no P4 row.\n";
    return;
  }

  // Tabulate by family
  const auto share = [](const std::vector<Pair>& set, const Finding* Pair::*which) {
    return share_text(std::count_if(set.begin(), set.end(), [&](const Pair& p) { return (p.*which)->holds(); }), set.size());
  };
  const auto worst_of = [](const std::vector<Pair>& set, const Finding* Pair::*which) {
    std::vector<const Finding*> picked;
    for (const auto& p : set) picked.push_back(p.*which);
    return worst_columns(picked);
  };
  md << "| family | sink arrivals | P1 within " << bound << "% | P4 within " << bound << "% | P4_played within " << bound
     << "% | P4 mends P1 | P4 misses where P1 holds | P1 worst | sign | part | where | P4 worst | sign | part | where |\n"
     << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  std::vector<std::string> order;
  for (const auto& [family, set] : by_family)
    if (family != "all") order.push_back(family);
  order.push_back("all");
  for (const auto& family : order) {
    const auto& set = by_family.at(family);
    const auto mended = std::count_if(set.begin(), set.end(), [](const Pair& p) { return !p.p1->holds() && p.p4->holds(); });
    const auto broken = std::count_if(set.begin(), set.end(), [](const Pair& p) { return p.p1->holds() && !p.p4->holds(); });
    md << "| " << family << " | " << set.size() << " | " << share(set, &Pair::p1) << " | " << share(set, &Pair::p4) << " | "
       << share(set, &Pair::played) << " | " << mended << " | " << broken << " | " << worst_of(set, &Pair::p1) << " | "
       << worst_of(set, &Pair::p4) << " |\n";
  }

  // List the trees each way
  const auto misses = [](const std::vector<Pair>& set, const Finding* Pair::*which) {
    return std::count_if(set.begin(), set.end(), [&](const Pair& p) { return !(p.*which)->holds(); });
  };
  std::ostringstream mends, breaks;
  size_t mend_count = 0, break_count = 0;
  for (const auto& [tree, set] : by_tree) {
    const auto p1_misses = misses(set, &Pair::p1), p4_misses = misses(set, &Pair::p4);
    std::ostringstream row;
    row << "| " << tree << " | " << set.front().p1->family << " | " << set.size() << " | " << p1_misses << " | " << worst_of(set, &Pair::p1)
        << " | " << p4_misses << " | " << worst_of(set, &Pair::p4) << " |\n";
    if (p1_misses && !p4_misses) {
      ++mend_count;
      mends << row.str();
    }
    if (!p1_misses && p4_misses) {
      ++break_count;
      breaks << row.str();
    }
  }
  const std::string head = "| tree | family | sink arrivals | P1 misses | P1 worst | sign | part | where | P4 misses | P4 worst | sign | part | where |\n"
                           "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  md << "\nP4 holds at every sink arrival of " << mend_count << " of the " << by_tree.size() << " trees with a model where P1 breaks"
     << (mend_count ? ":\n\n" + head + mends.str() : std::string(".\n"));
  md << "\nP4 breaks on " << break_count << " trees where P1 holds at every sink arrival" << (break_count ? ":\n\n" + head + breaks.str() : std::string(".\n"));
  if (!without.empty()) {
    std::string names;
    for (const auto& t : without) names += (names.empty() ? "" : ", ") + t;
    md << "\nThese trees have no wire model in the study (left out by the playback, or a refused sink), so no P4: " << names << ".\n";
  }
}

// Rank the wire delays
void rank_sections(std::ostringstream& md, const std::vector<const Finding*>& rows) {
  const auto by_predictor = by_predictor_of(rows);
  md << "\n## Rank agreement of wire delays\n\n"
     << "The \"Elmore delay\" encyclopedia article (its opening part) holds that where Elmore delay is not accurate it is "
        "usually faithful, and the \"Net Delays\" lecture slides (\"Properties of Elmore Delay\") call it of high fidelity: "
        "it orders delays as the true ones. The table gives Spearman's rank correlation of each predictor's wire delay "
        "(sink arrival less driver pin arrival; ln(2) * T_D for P1) against ngspice's, over all sink arrivals, ties ranked "
        "by their mean. A value of 1 means the predictor orders the sinks exactly as ngspice does.\n\n"
     << "| predictor | Spearman rho | pairs |\n|---|---|---|\n";
  for (const auto& p : kPredictors) {
    if (!by_predictor.count(p.name)) continue;
    const auto& set = by_predictor.at(p.name);
    md << "| " << p.name << " | " << format_fixed(wire_rank_rho(set), 4) << " | " << set.size() << " |\n";
  }

  // Count loads over max_capacitance
  const auto& first = by_predictor.at(kPredictors[0].name);
  const auto over = std::count_if(first.begin(), first.end(), [](const Finding* f) { return f->over_max_cap(); });
  md << "\n## Loads over max_capacitance\n\n"
     << over << " of " << first.size()
     << " sink arrivals come from a tree whose C_total exceeds the output pin's max_capacitance in the shipped library "
        "(column over_max_cap of findings.csv). Their tables are extrapolated past the last index_2 point.\n";
}

// Tabulate shares by driver
void driver_section(std::ostringstream& md, const std::vector<Finding>& findings) {
  std::map<std::pair<std::string, std::string>, std::map<std::string, std::vector<const Finding*>>> by_arc;
  for (const auto& f : findings) by_arc[{f.cell, f.arc}][f.predictor].push_back(&f);
  md << "\n## Share within " << format_number(kHoldPct) << "% by cell and arc\n\n"
     << "| cell | arc | predictor | sinks | within " << format_number(kHoldPct) << "% | acausal | worst miss | sign | part | where |\n"
     << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& [arc, sets] : by_arc)
    for (const auto& p : kPredictors) {
      const auto it = sets.find(p.name);
      if (it == sets.end()) continue;
      const auto& set = it->second;
      const size_t held = std::count_if(set.begin(), set.end(), [](const Finding* f) { return f->holds(); });
      md << "| " << arc.first << " | " << arc.second << " | " << p.name << " | " << set.size() << " | " << share_text(held, set.size())
         << " | " << set.size() - causal(set).size() << " | " << worst_columns(set) << " |\n";
    }
}

void acausal_section(std::ostringstream& md, const std::vector<Finding>& findings) {
  md << "\n## Arrivals before the driver or the input\n\n"
     << "A predicted arrival before the input's 50% (arrival below 0) or before the driver pin's own arrival (a negative "
        "wire delay) is no circuit's response. Such rows are marked in column acausal of findings.csv and are counted "
        "here, apart from the ordinary misses; they stay out of every worst-miss column.\n\n"
     << "| predictor | acausal rows | before the input | before the driver pin only | worst | arrival (ps) | driver pin (ps) | where |\n"
     << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& p : kPredictors) {
    std::vector<const Finding*> set;
    size_t before_input = 0;
    for (const auto& f : findings)
      if (f.predictor == p.name && f.is_acausal()) {
        set.push_back(&f);
        before_input += f.acausal() == "before_input";
      }
    md << "| " << p.name << " | " << set.size() << " | " << before_input << " | " << set.size() - before_input << " | ";
    if (set.empty()) {
      md << "none | | | |\n";
      continue;
    }
    const Finding& w = worst(set);
    md << miss_text(w) << " | " << format_fixed(w.arrival_ps, 1) << " | " << format_fixed(w.driver_ps, 1) << " | " << where(w) << " |\n";
  }
}

void plot_section(std::ostringstream& md, std::map<std::string, std::string>& figures, const std::vector<Finding>& findings,
                  const std::string& stem) {
  const double width = (kPlotHighPct - kPlotLowPct) / kPlotBins;
  md << "\n## Error distribution\n\n"
     << "Each plot counts one predictor's sink arrivals by error against ngspice (error_pct of findings.csv) in bins of "
     << format_number(width) << "%, a row per tree family of the cells and one for the port. The end bins are clipped: the first "
     << "holds every error below " << format_number(kPlotLowPct + width) << "% and the last every error from "
     << format_number(kPlotHighPct - width) << "% up, acausal rows included.\n";
  for (const auto& p : kPredictors) {
    std::vector<report::Sample> samples;
    for (const auto& f : findings)
      if (f.predictor == p.name) samples.push_back({f.is_port() ? kPortCell : f.family, f.error_pct()});
    const auto h = report::make_histogram(p.name + ": error against ngspice (%)", samples, kPlotLowPct, kPlotHighPct, kPlotBins);
    const std::string name = stem + "_" + p.name + ".svg";
    figures[name] = report::svg_chart(h);
    md << "\n" << report::markdown_image(p.name + ": error against ngspice by tree family", name);
  }
}

void port_section(std::ostringstream& md, const std::vector<const Finding*>& rows) {
  md << "\n## The port as a driver\n\n";
  if (rows.empty()) {
    md << "These findings hold no row of the port: it was left out of the run.\n";
    return;
  }
  md << "Every tree is also driven at its own input port by an ideal ramp whose 10-90% time is the slew (by the header's "
        "thresholds, as the cells' stimulus), with no driver between: ngspice simulates the tree as read from its SPEF, "
        "OpenSTA reads the tree's Verilog and SPEF with set_input_transition on port in, and P1 is ln(2) * T_D alone. "
        "Both edges are rows of their own. T_D is an upper bound of a sink's t50 for a step and for a ramp (the Elmore "
        "bound), and a slow ramp moves t50 from ln(2) * T_D towards T_D, so ln(2) * T_D grows optimistic as the ramp "
        "grows. In the first table t50 is ngspice's and T_D is the engine's, taken from P1's rows as arrival / ln(2). "
        "ngspice's measures keep 7 significant digits, so a sink at the slow-ramp limit, where t50 meets T_D, can read up "
        "to 5e-7 of T_D over it. The table counts the sinks whose t50 lies more than 1e-6 of T_D over it apart, and gives "
        "the largest t50 / T_D to 6 decimals.\n\n"
     << "| slew (ps) | family | sinks | T_D >= t50 | t50 over T_D past the printed digits | t50 / T_D min | median | max | P1 within "
     << format_number(kHoldPct) << "% |\n"
     << "|---|---|---|---|---|---|---|---|---|\n";
  std::map<std::string, std::map<std::string, std::vector<const Finding*>>> p1_by_slew;
  for (const Finding* f : rows)
    if (f->predictor == "P1") {
      p1_by_slew[format_number(f->slew_ps)][f->family].push_back(f);
      p1_by_slew[format_number(f->slew_ps)]["all"].push_back(f);
    }
  std::vector<std::string> slews;
  for (const auto& [slew, families] : p1_by_slew) slews.push_back(slew);
  std::sort(slews.begin(), slews.end(), slew_less);
  std::map<std::string, double> median_ratio;
  for (const auto& slew : slews) {
    auto families = p1_by_slew.at(slew);
    std::vector<std::string> order;
    for (const auto& [family, set] : families)
      if (family != "all") order.push_back(family);
    order.push_back("all");
    for (const auto& family : order) {
      const auto& set = families.at(family);
      std::vector<double> ratio;
      size_t bounded = 0, beyond = 0, held = 0;
      for (const Finding* f : set) {
        const double td = f->arrival_ps / std::log(2.0);
        ratio.push_back(f->simulated_ps / td);
        bounded += td >= f->simulated_ps;
        beyond += f->simulated_ps > td * (1 + kPrintedRelative);
        held += f->holds();
      }
      const auto [low, high] = std::minmax_element(ratio.begin(), ratio.end());
      if (family == "all") median_ratio[slew] = median(ratio);
      md << "| " << slew << " | " << family << " | " << set.size() << " | " << share_text(bounded, set.size()) << " | " << beyond << " | "
         << format_fixed(*low, 3)
         << " | " << format_fixed(median(ratio), 3) << " | " << format_fixed(*high, 6) << " | " << share_text(held, set.size()) << " |\n";
    }
  }
  md << "\nThe median t50 is";
  for (size_t i = 0; i < slews.size(); ++i)
    md << (i == 0 ? " " : i + 1 == slews.size() ? " and " : ", ") << format_fixed(median_ratio.at(slews[i]), 3) << " T_D at " << slews[i] << " ps";
  md << " (ln(2) is 0.693).\n\n"
     << "| predictor | slew (ps) | sinks | within " << format_number(kHoldPct) << "% | median error | acausal | worst miss | sign | part | where |\n"
     << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& p : kPredictors)
    for (const auto& slew : slews) {
      std::vector<const Finding*> set;
      std::vector<double> errors, errors_ps;
      for (const Finding* f : rows)
        if (f->predictor == p.name && format_number(f->slew_ps) == slew) {
          set.push_back(f);
          errors.push_back(f->error_pct());
          errors_ps.push_back(f->error_ps());
        }
      if (set.empty()) continue;
      const size_t held = std::count_if(set.begin(), set.end(), [](const Finding* f) { return f->holds(); });
      md << "| " << p.name << " | " << slew << " | " << set.size() << " | " << share_text(held, set.size()) << " | "
         << signed_fixed(median(errors), 1) << " % (" << signed_fixed(median(errors_ps), 1) << " ps) | " << set.size() - causal(set).size() << " | " << worst_columns(set) << " |\n";
    }
}

}  // namespace

AuditReport audit_report(const std::vector<Finding>& findings, const std::string& set, const std::string& made_by,
                         const std::string& figure_stem) {
  // Split cells from the port
  std::set<std::string> cells, arcs, trees, slews, predictors, port_trees;
  std::vector<const Finding*> cell_rows, port_rows;
  for (const auto& f : findings) {
    predictors.insert(f.predictor);
    if (f.is_port()) {
      port_rows.push_back(&f);
      port_trees.insert(f.tree);
      continue;
    }
    cell_rows.push_back(&f);
    cells.insert(f.cell);
    arcs.insert(f.cell + " " + f.arc);
    trees.insert(f.tree);
    slews.insert(format_number(f.slew_ps));
  }

  // Require every predictor
  for (const auto& p : kPredictors)
    if (!predictors.count(p.name) && !(p.cells_only && cell_rows.empty())) throw InputError("findings", 0, "no finding of predictor " + p.name);
  for (const auto& name : predictors)
    if (std::none_of(kPredictors.begin(), kPredictors.end(), [&](const Predictor& p) { return p.name == name; }))
      throw InputError("findings", 0, "a predictor the study does not know: " + name);
  const auto p1_rows = [](const std::vector<const Finding*>& set) {
    return std::count_if(set.begin(), set.end(), [](const Finding* f) { return f->predictor == "P1"; });
  };

  // Describe the study
  AuditReport out;
  std::ostringstream md;
  md << "# Cell drives tree, " << set << "\n\n" << made_by << "\n\n";
  md << "Each characterised cell drives every tree from its output pin through each of its arcs, at each input slew, "
        "and the arrival at every sink (input 50% to sink 50%) is predicted four ways and simulated once in ngspice with "
        "the cell's transistor netlist, the tree's R and C and the sink pin capacitors. A predictor holds at a sink when "
        "it is within "
     << format_number(kHoldPct)
     << "% of ngspice. The driver pin's arrival is kept beside the sink's, so each miss splits into a driver part "
        "(the cell's delay into the tree) and a wire part (the delay across the tree); the part named is the larger. "
        "Every miss is given in % of ngspice's arrival and in ps.\n\n";
  md << "| predictor | method |\n|---|---|\n";
  for (const auto& p : kPredictors) md << "| " << p.name << " | " << p.method << " |\n";
  md << "| ngspice | the reference: the slowest side state of the arc, from a set state |\n\n";
  if (cell_rows.empty()) {
    md << "These findings hold no row of a cell.\n\n";
  } else {
    std::string slew_text;
    std::vector<std::string> slew_list(slews.begin(), slews.end());
    std::sort(slew_list.begin(), slew_list.end(), slew_less);
    for (const auto& s : slew_list) slew_text += (slew_text.empty() ? "" : " and ") + s;
    md << "The study covers " << cells.size() << " cells, " << arcs.size() << " arcs, " << trees.size() << " trees and input slews of "
       << slew_text << " ps: " << p1_rows(cell_rows)
       << " sink arrivals (cell, arc, output edge, tree, sink and slew) per predictor.";
  }
  if (!port_rows.empty())
    md << " The port drives " << port_trees.size() << " trees besides: " << p1_rows(port_rows)
       << " sink arrivals per predictor, reported in their own section.";
  md << "\n\n";

  // Add the sections
  if (!cell_rows.empty()) family_section(md, cell_rows);
  driver_section(md, findings);
  if (!cell_rows.empty()) tree_sections(md, cell_rows);
  if (!cell_rows.empty()) second_moment_section(md, cell_rows);
  acausal_section(md, findings);
  plot_section(md, out.figures, findings, figure_stem);
  if (!cell_rows.empty()) rank_sections(md, cell_rows);
  port_section(md, port_rows);
  out.markdown = md.str();
  return out;
}

}  // namespace tla::study
