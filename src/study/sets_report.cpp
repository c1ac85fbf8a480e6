// The summary over the study's sets
#include "study/sets_report.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "util/csv.hpp"
#include "util/error.hpp"

namespace fs = std::filesystem;

namespace tla::study {

namespace {

using Rows = std::vector<const Finding*>;

// Take the cells' rows of one predictor
Rows cell_rows(const SetFindings& s, const std::string& predictor) {
  Rows out;
  for (const auto& f : s.findings)
    if (!f.is_port() && f.predictor == predictor) out.push_back(&f);
  return out;
}

std::string signed_points(double v) { return (v >= 0 ? "+" : "") + format_fixed(v, 1); }

double median_of(std::vector<double> v) {
  std::sort(v.begin(), v.end());
  const size_t n = v.size();
  return n % 2 ? v[n / 2] : (v[n / 2 - 1] + v[n / 2]) / 2;
}

std::string list_text(const std::vector<std::string>& names) {
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

// Write a miss where it lies
std::string move_text(const Finding* f) {
  if (!f) return "not run";
  return miss_text(*f) + ", " + f->part() + ", " + f->sink + " " + f->edge + " " + format_number(f->slew_ps) + " ps";
}

// Find a flavour's set at a corner
const SetFindings* find_set(const std::vector<SetFindings>& sets, const std::string& flavour, const std::string& corner) {
  for (const auto& s : sets)
    if (s.set.flavour == flavour && s.set.corner == corner) return &s;
  return nullptr;
}

void predictor_section(std::ostringstream& md, const std::vector<SetFindings>& sets) {
  const std::string bound = format_number(kHoldPct);
  md << "## Each predictor at each set\n\n"
     << "The shares, worst misses and Spearman's rho of each set are those of its own report (its \"all\" row of the share by "
        "tree family, and its rank agreement of wire delays), over the cells' sink arrivals. Sinks in range are those of a "
        "tree whose C_total is within the output pin's max_capacitance in the set's shipped library.\n\n"
     << "| predictor | set | sinks | within " << bound << "% | sinks in range | in range within " << bound
     << "% | acausal | worst miss | sign | part | where | Spearman rho |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& p : kPredictors)
    for (const auto& s : sets) {
      const Rows rows = cell_rows(s, p.name);
      size_t count = 0, in_range = 0;
      const std::string all_share = share_within(rows, false, count), range_share = share_within(rows, true, in_range);
      md << "| " << p.name << " | " << set_name(s.set) << " | " << count << " | " << all_share << " | " << in_range << " | " << range_share
         << " | " << rows.size() - causal(rows).size() << " | " << worst_columns(rows) << " | " << format_fixed(wire_rank_rho(rows), 4)
         << " |\n";
    }
}

void family_section(std::ostringstream& md, const std::vector<SetFindings>& sets) {
  const std::string bound = format_number(kHoldPct);
  md << "\n## Where P1 and P2 break, by tree family\n\n"
     << "Elmore breaks on a tree when P1 or P2 misses one of its sink arrivals by more than " << bound
     << "% for some cell, arc, edge and slew, as in each set's list of trees where Elmore breaks.\n\n"
     << "| family | set | trees | Elmore breaks on | P1 within " << bound << "% | P1 worst miss | sign | part | where | P2 within "
     << bound << "% | P2 worst miss | sign | part | where |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  std::set<std::string> families;
  for (const auto& s : sets)
    for (const auto& f : s.findings)
      if (!f.is_port()) families.insert(f.family);
  for (const auto& family : families)
    for (const auto& s : sets) {
      std::map<std::string, std::map<std::string, Rows>> by_tree;
      Rows p1, p2;
      for (const auto& f : s.findings) {
        if (f.is_port() || f.family != family || (f.predictor != "P1" && f.predictor != "P2")) continue;
        by_tree[f.tree][f.predictor].push_back(&f);
        (f.predictor == "P1" ? p1 : p2).push_back(&f);
      }
      if (by_tree.empty()) {
        md << "| " << family << " | " << set_name(s.set) << " | 0 | not run | | | | | | | | | | |\n";
        continue;
      }
      std::vector<std::string> broken;
      for (const auto& [tree, sets_of] : by_tree) {
        const auto a = sets_of.find("P1"), b = sets_of.find("P2");
        if (a == sets_of.end() || b == sets_of.end()) throw InputError(s.path, 0, "tree " + tree + " lacks P1 or P2");
        if (any_miss(a->second) || any_miss(b->second)) broken.push_back(tree);
      }
      size_t count = 0;
      md << "| " << family << " | " << set_name(s.set) << " | " << by_tree.size() << " | " << broken.size() << " of " << by_tree.size()
         << (broken.empty() ? "" : ": " + list_text(broken)) << " | " << share_within(p1, false, count) << " | " << worst_columns(p1) << " | "
         << share_within(p2, false, count) << " | " << worst_columns(p2) << " |\n";
    }
}

void move_section(std::ostringstream& md, const std::vector<SetFindings>& sets) {
  md << "\n## How the worst misses move from ff to ss\n\n"
     << "For each flavour run at both ff and ss, each cell, arc and tree has a worst miss at each corner: the causal sink "
        "arrival, edge and slew that misses most. The table gives the "
     << kMoveRows
     << " of P1 and of P2 whose worst miss at ff or ss is largest, with tt beside them where it ran, and the move from ff to ss in "
        "points of %. A miss names its part and the sink, edge and slew where it lies, which can differ between the corners.\n";
  bool any = false;
  for (const auto& flavour : chr::kit_flavours()) {
    const SetFindings *ff = find_set(sets, flavour, "ff"), *ss = find_set(sets, flavour, "ss");
    if (!ff || !ss) continue;
    any = true;
    const SetFindings* tt = find_set(sets, flavour, "tt");
    md << "\n### Flavour " << flavour << "\n\n";
    std::vector<std::string> totals;
    md << "| predictor | cell | arc | tree | ff | tt | ss | ss less ff (points) |\n|---|---|---|---|---|---|---|---|\n";
    for (const std::string predictor : {"P1", "P2"}) {
      const auto moves = worst_moves(*ff, tt, *ss, predictor);
      for (size_t i = 0; i < moves.size() && i < kMoveRows; ++i) {
        const Move& m = moves[i];
        md << "| " << predictor << " | " << m.cell << " | " << m.arc << " | " << m.tree << " | " << move_text(m.ff) << " | " << move_text(m.tt)
           << " | " << move_text(m.ss) << " | " << signed_points(m.move_pct()) << " |\n";
      }
      if (moves.empty()) {
        totals.push_back(predictor + " pairs no cell, arc and tree of ff and ss.");
        continue;
      }
      std::vector<double> shifts;
      size_t grows = 0;
      for (const auto& m : moves) {
        shifts.push_back(m.move_pct());
        grows += std::abs(m.ss->error_pct()) > std::abs(m.ff->error_pct());
      }
      totals.push_back(predictor + ": over " + std::to_string(moves.size()) + " cells, arcs and trees, the worst miss is larger at ss than at ff on " +
                       std::to_string(grows) + ", and the median move from ff to ss is " + signed_points(median_of(shifts)) + " points.");
    }
    for (const auto& line : totals) md << "\n" << line << "\n";
  }
  if (!any) md << "\nNo flavour was run at both ff and ss, so no miss can move between them.\n";
}

void cost_section(std::ostringstream& md, const std::vector<SetFindings>& sets) {
  md << "\n## Time and CPU of each set's study\n\n"
     << "Wall time is that of `tla audit` for the set; ngspice and OpenSTA CPU are the CPU times of their runs, as the "
        "study printed them (audit_wall_s, audit_ngspice_cpu_s and audit_sta_cpu_s) and wrote them to run.csv beside "
        "findings.csv.\n\n"
     << "| set | findings | wall (s) | ngspice CPU (s) | OpenSTA CPU (s) | workers | ngspice runs | runs reused | OpenSTA sessions |\n"
     << "|---|---|---|---|---|---|---|---|---|\n";
  double wall = 0, ngspice = 0, sta = 0;
  for (const auto& s : sets) {
    const auto& r = s.run;
    md << "| " << set_name(s.set) << " | " << s.path << " | " << format_fixed(r.wall_s, 1) << " | " << format_fixed(r.ngspice_cpu_s, 1) << " | "
       << format_fixed(r.sta_cpu_s, 1) << " | " << r.workers << " | " << r.ngspice_runs << " | " << r.runs_reused << " | " << r.sta_sessions << " |\n";
    wall += r.wall_s;
    ngspice += r.ngspice_cpu_s;
    sta += r.sta_cpu_s;
  }
  md << "\nAll " << sets.size() << " sets: " << format_fixed(wall, 1) << " s wall, " << format_fixed(ngspice, 1) << " s of ngspice CPU and "
     << format_fixed(sta, 1) << " s of OpenSTA CPU.\n";
}

}  // namespace

SetFindings read_set_findings(const std::string& findings_path) {
  SetFindings out;
  out.path = findings_path;
  const fs::path folder = fs::absolute(findings_path).parent_path();
  out.set = set_of_folder(folder.filename().string(), findings_path);
  out.findings = read_findings(findings_path);
  check_findings_flavour(out.findings, out.set, findings_path);

  // Tie the cost to these findings
  const std::string run_path = (fs::path(findings_path).parent_path() / kStudyRunFile).string();
  out.run = read_study_run(run_path);
  if (out.run.flavour != out.set.flavour || out.run.corner != out.set.corner)
    throw InputError(run_path, 0, "names the set " + out.run.flavour + "/" + out.run.corner + ", not " + set_name(out.set) + " of its folder");
  if (out.run.findings != static_cast<long>(out.findings.size()))
    throw InputError(run_path, 0, "counts " + std::to_string(out.run.findings) + " findings, and " + findings_path + " holds " +
                                      std::to_string(out.findings.size()) + ": they are not of one run");
  return out;
}

double Move::largest_pct() const { return std::max(std::abs(ff->error_pct()), std::abs(ss->error_pct())); }

std::vector<Move> worst_moves(const SetFindings& ff, const SetFindings* tt, const SetFindings& ss, const std::string& predictor) {
  // Take each corner's worst per cell, arc and tree
  using Key = std::tuple<std::string, std::string, std::string>;
  const auto worst_by_key = [&](const SetFindings& s) {
    std::map<Key, Rows> grouped;
    for (const Finding* f : causal(cell_rows(s, predictor))) grouped[{f->cell, f->arc, f->tree}].push_back(f);
    std::map<Key, const Finding*> out;
    for (const auto& [key, rows] : grouped) out[key] = &worst(rows);
    return out;
  };
  const auto at_ff = worst_by_key(ff), at_ss = worst_by_key(ss);
  std::map<Key, const Finding*> at_tt;
  if (tt) at_tt = worst_by_key(*tt);

  // Pair ff with ss
  std::vector<Move> out;
  for (const auto& [key, f] : at_ff) {
    const auto it = at_ss.find(key);
    if (it == at_ss.end()) continue;
    Move m;
    std::tie(m.cell, m.arc, m.tree) = key;
    m.ff = f;
    m.ss = it->second;
    const auto t = at_tt.find(key);
    if (t != at_tt.end()) m.tt = t->second;
    out.push_back(m);
  }

  // Put the largest first
  std::stable_sort(out.begin(), out.end(), [](const Move& a, const Move& b) { return a.largest_pct() > b.largest_pct(); });
  return out;
}

std::string sets_report(const std::vector<SetFindings>& sets, const std::string& made_by) {
  if (sets.empty()) throw InputError("findings", 0, "no set to summarise");

  // Refuse a set twice or a predictor missing
  std::set<std::string> names;
  for (const auto& s : sets) {
    if (!names.insert(set_name(s.set)).second) throw InputError(s.path, 0, "set " + set_name(s.set) + " is given twice");
    for (const auto& p : kPredictors)
      if (cell_rows(s, p.name).empty()) throw InputError(s.path, 0, "no cell row of predictor " + p.name);
  }

  // Describe the sets
  std::ostringstream md;
  std::vector<std::string> listed;
  for (const auto& s : sets) listed.push_back(set_name(s.set));
  md << "# Cell drives tree, over the sets\n\n" << made_by << "\n\n"
     << "A set is a flavour at a corner (R/tt is flavour R at corner tt). The study ran at each set over that set's written "
        "libraries and prepared netlists, with the model card of its corner and the supply and temperature of its shipped "
        "library, in ngspice and in OpenSTA. This summary covers the sets "
     << list_text(listed) << ", each from the findings.csv named in the last table, and leaves out the rows of the port, "
        "which drive the trees without a cell. A predictor holds at a sink within "
     << format_number(kHoldPct) << "% of ngspice. Acausal rows count as misses in the shares and stay out of every worst miss.\n\n";

  // Add the sections
  predictor_section(md, sets);
  family_section(md, sets);
  move_section(md, sets);
  cost_section(md, sets);
  return md.str();
}

}  // namespace tla::study
