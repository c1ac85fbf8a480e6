// Unit-test helpers
#pragma once
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <sstream>
#include <string>
#include <vector>

#include "char/catalogue.hpp"
#include "rc/spef.hpp"
#include "rc/tree.hpp"

namespace tla::test {

// The temporary folders a test process made, removed when it ends.
class TempDirs {
 public:
  ~TempDirs() { remove_all(); }
  void add(const std::string& path) { paths_.push_back(path); }
  void remove_all() {
    for (const auto& p : paths_) {
      std::error_code ignored;
      std::filesystem::remove_all(p, ignored);
    }
    paths_.clear();
  }

 private:
  std::vector<std::string> paths_;
};

inline TempDirs& temp_dirs() {
  static TempDirs dirs;
  return dirs;
}

// A fresh folder under the system's temporary folder, removed at the end of the test process.
inline std::string temp_dir(const std::string& tag) {
  std::string pattern = (std::filesystem::temp_directory_path() / ("tla-" + tag + "-XXXXXX")).string();
  if (!mkdtemp(pattern.data())) std::abort();
  temp_dirs().add(pattern);
  return pattern;
}

inline std::string write_temp(const std::string& dir, const std::string& name, const std::string& text) {
  const std::string path = dir + "/" + name;
  std::ofstream(path) << text;
  return path;
}

inline std::string source_dir() { return TLA_SOURCE_DIR; }

// A file or folder of tests/cases.
inline std::string cases(const std::string& name) { return source_dir() + "/tests/cases/" + name; }

// A committed tree of tests/cases/rc, and the names of all of them in order.
inline rc::Tree committed(const std::string& name) { return rc::read_spef_file(cases("rc/" + name + ".spef")).at(0); }

inline std::vector<std::string> committed_trees() {
  std::vector<std::string> out;
  for (const auto& e : std::filesystem::directory_iterator(cases("rc")))
    if (e.path().extension() == ".spef") out.push_back(e.path().stem().string());
  std::sort(out.begin(), out.end());
  return out;
}

inline chr::Catalogue catalogue() { return chr::read_catalogue(source_dir() + "/cells/asap7_seq.json"); }

inline bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// The whole text of a file, empty if it cannot be read.
inline std::string slurp(const std::string& path) {
  std::ifstream in(path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

// The text with the first occurrence of from replaced; a from that is not there fails the test.
inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return text.replace(at, from.size(), to);
}

// What a run of the tla binary printed, and its exit code.
struct TlaRun {
  int exit_code = -1;
  std::string output;
};

// Runs tla with args (shell words) in folder, with env (NAME=value words) before it, and prints its output.
inline TlaRun run_tla(const std::string& folder, const std::string& args, const std::string& env = "") {
  const std::string out = folder + "/tla.out";
  const std::string command = "cd '" + folder + "' && " + env + (env.empty() ? "" : " ") + "'" + TLA_BINARY + "' " + args + " > '" + out + "' 2>&1";
  std::cout << "running: " << env << (env.empty() ? "" : " ") << "tla " << args << "\n";
  const int status = std::system(command.c_str());
  TlaRun r;
  r.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  std::ifstream in(out);
  r.output.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
  std::cout << r.output;
  return r;
}

// Adds a node under parent with R (ohm), wire C and pin C (fF).
inline int add(rc::Tree& t, const std::string& name, int parent, double r, double c_wire, double c_pin = 0, bool sink = false) {
  rc::Node n;
  n.name = name;
  n.parent = parent;
  n.r_parent_ohm = r;
  n.c_wire_ff = c_wire;
  n.c_pin_ff = c_pin;
  n.is_sink = sink;
  t.nodes.push_back(n);
  return static_cast<int>(t.nodes.size()) - 1;
}

inline rc::Tree with_driver(const std::string& name) {
  rc::Tree t;
  t.name = name;
  rc::Node d;
  d.name = "in";
  t.nodes.push_back(d);
  return t;
}

}  // namespace tla::test
