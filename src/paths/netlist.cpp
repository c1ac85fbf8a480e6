// Mapped netlist as Yosys writes it
#include "paths/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <map>

#include "util/error.hpp"

namespace tla::paths {

namespace {

struct Token {
  std::string text;
  long line = 0;
  bool name = false;
  bool constant = false;
};

bool identifier_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool identifier_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }

std::vector<Token> tokens(const std::string& text, const std::string& file) {
  std::vector<Token> out;
  long line = 1;
  size_t i = 0;
  while (i < text.size()) {
    const char c = text[i];
    if (c == '\n') {
      ++line;
      ++i;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (text.compare(i, 2, "//") == 0) {
      while (i < text.size() && text[i] != '\n') ++i;
    } else if (text.compare(i, 2, "/*") == 0) {
      const size_t end = text.find("*/", i + 2);
      if (end == std::string::npos) throw InputError(file, line, "a comment that never ends");
      line += std::count(text.begin() + static_cast<long>(i), text.begin() + static_cast<long>(end), '\n');
      i = end + 2;
    } else if (c == '\\') {
      // Read an escaped name
      size_t j = i + 1;
      while (j < text.size() && !std::isspace(static_cast<unsigned char>(text[j]))) ++j;
      if (j == i + 1) throw InputError(file, line, "an empty escaped name");
      out.push_back({text.substr(i + 1, j - i - 1), line, true, false});
      i = j;
    } else if (identifier_start(c)) {
      size_t j = i;
      while (j < text.size() && identifier_char(text[j])) ++j;
      out.push_back({text.substr(i, j - i), line, true, false});
      i = j;
    } else if (std::isdigit(static_cast<unsigned char>(c))) {
      size_t j = i;
      while (j < text.size() && (std::isalnum(static_cast<unsigned char>(text[j])) || text[j] == '\'' || text[j] == '_')) ++j;
      out.push_back({text.substr(i, j - i), line, false, true});
      i = j;
    } else {
      out.push_back({std::string(1, c), line, false, false});
      ++i;
    }
  }
  return out;
}

// Walk tokens, refusing surprises
class Reader {
 public:
  Reader(std::vector<Token> t, std::string file) : t_(std::move(t)), file_(std::move(file)) {}
  bool done() const { return at_ >= t_.size(); }
  const Token& peek() const {
    if (done()) throw InputError(file_, t_.empty() ? 0 : t_.back().line, "the netlist ends early");
    return t_[at_];
  }
  Token next() {
    const Token& k = peek();
    ++at_;
    return k;
  }
  void expect(const std::string& text) {
    const Token k = next();
    if (k.text != text) throw InputError(file_, k.line, "expected '" + text + "', found '" + k.text + "'");
  }
  std::string name(const std::string& what) {
    const Token k = next();
    if (!k.name) throw InputError(file_, k.line, "expected " + what + ", found '" + k.text + "'");
    return k.text;
  }
  const std::string& file() const { return file_; }

 private:
  std::vector<Token> t_;
  std::string file_;
  size_t at_ = 0;
};

void constant_value(const Token& k, const std::string& file, Connection& c) {
  static const std::map<std::string, bool> known = {{"1'h0", false}, {"1'h1", true}, {"1'b0", false}, {"1'b1", true}};
  const auto it = known.find(k.text);
  if (it == known.end()) throw InputError(file, k.line, "the constant " + k.text + " is not a single 0 or 1");
  c.constant = true;
  c.high = it->second;
}

// Accept plain names only
bool plain(const std::string& name) {
  return !name.empty() && identifier_start(name[0]) &&
         std::all_of(name.begin(), name.end(), [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

}  // namespace

const Port* Netlist::port(const std::string& name) const {
  for (const auto& p : ports)
    if (p.name == name) return &p;
  return nullptr;
}

Netlist read_netlist(const std::string& text, const std::string& file) {
  Reader r(tokens(text, file), file);
  Netlist n;
  n.file = file;
  if (r.done()) throw InputError(file, 0, "no module in the netlist");

  // Read the module header
  const Token first = r.peek();
  if (first.text != "module") throw InputError(file, first.line, "expected 'module', found '" + first.text + "'");
  r.next();
  n.module = r.name("the module's name");
  std::vector<std::string> header;
  r.expect("(");
  if (r.peek().text != ")") {
    for (;;) {
      header.push_back(r.name("a port"));
      const Token k = r.next();
      if (k.text == ")") break;
      if (k.text != ",") throw InputError(file, k.line, "expected ',' or ')' in the port list, found '" + k.text + "'");
    }
  } else {
    r.next();
  }
  r.expect(";");

  // Read declarations and instances
  std::set<std::string> names;
  for (;;) {
    const Token k = r.next();
    if (k.text == "endmodule") break;
    if (k.text == "input" || k.text == "output" || k.text == "wire") {
      if (r.peek().text == "[") throw InputError(file, k.line, "a bus declaration (only single bits are read)");
      const std::string name = r.name("a name after " + k.text);
      r.expect(";");
      if (k.text == "wire") n.wires.insert(name);
      else n.ports.push_back({name, k.text == "input"});
      continue;
    }
    if (k.text == "assign") throw InputError(file, k.line, "an assign statement: a mapped netlist holds cells and nets only");
    if (k.text == "(") throw InputError(file, k.line, "an attribute (write the netlist with -noattr)");
    if (!k.name) throw InputError(file, k.line, "a statement that is not read: '" + k.text + "'");

    // Read an instance
    Instance inst;
    inst.cell = k.text;
    inst.line = k.line;
    inst.name = r.name("an instance name");
    if (!names.insert(inst.name).second) throw InputError(file, k.line, "instance " + inst.name + " is named twice");
    r.expect("(");
    if (r.peek().text != ")") {
      for (;;) {
        r.expect(".");
        Connection c;
        c.pin = r.name("a pin name");
        r.expect("(");
        const Token v = r.next();
        if (v.constant) {
          constant_value(v, file, c);
          r.expect(")");
        } else if (v.name) {
          if (r.peek().text == "[") throw InputError(file, v.line, "a bit of a bus on pin " + c.pin);
          c.net = v.text;
          r.expect(")");
        } else if (v.text != ")") {
          throw InputError(file, v.line, "pin " + c.pin + " of " + inst.name + ": not a net or a constant: '" + v.text + "'");
        }
        inst.pins.push_back(c);
        const Token sep = r.next();
        if (sep.text == ")") break;
        if (sep.text != ",") throw InputError(file, sep.line, "expected ',' or ')' after pin " + c.pin + ", found '" + sep.text + "'");
      }
    } else {
      r.next();
    }
    r.expect(";");
    n.instances.push_back(inst);
  }
  if (!r.done()) throw InputError(file, r.peek().line, "text after endmodule (one module is read)");

  // Check the declarations
  for (const auto& inst : n.instances)
    for (const auto& c : inst.pins)
      if (!c.net.empty() && !n.wires.count(c.net) && !n.port(c.net))
        throw InputError(file, inst.line, inst.name + ": net " + c.net + " on pin " + c.pin + " is not declared");
  for (const auto& h : header)
    if (!n.port(h)) throw InputError(file, first.line, "port " + h + " has no input or output declaration");
  if (header.size() != n.ports.size()) throw InputError(file, first.line, "the port list and the declarations differ");
  return n;
}

std::vector<std::string> generic_cells(const Netlist& netlist, const std::set<std::string>& library_cells) {
  std::vector<std::string> out;
  for (const auto& i : netlist.instances)
    if (!library_cells.count(i.cell)) out.push_back(i.cell + " " + i.name + " (line " + std::to_string(i.line) + ")");
  return out;
}

std::vector<DesignNet> design_nets(const Netlist& netlist, const chr::Catalogue& catalogue) {
  const std::string& file = netlist.file;
  std::map<std::string, DesignNet> nets;
  std::map<std::string, long> driver_line;
  const auto drive = [&](const std::string& net, const std::string& pin, long line) {
    if (!plain(net)) throw InputError(file, line, "net name " + net + " would need escaping");
    auto& d = nets[net];
    d.name = net;
    if (!d.driver.empty())
      throw InputError(file, line, "net " + net + " has two drivers: " + d.driver + " (line " + std::to_string(driver_line[net]) + ") and " + pin);
    d.driver = pin;
    driver_line[net] = line;
  };
  const auto load = [&](const std::string& net, const std::string& pin, long line) {
    if (!plain(net)) throw InputError(file, line, "net name " + net + " would need escaping");
    auto& d = nets[net];
    d.name = net;
    d.loads.push_back(pin);
  };

  // Add the ports
  for (const auto& p : netlist.ports) {
    if (!plain(p.name)) throw InputError(file, 0, "port name " + p.name + " would need escaping");
    if (p.input) drive(p.name, p.name, 0);
    else load(p.name, p.name, 0);
  }

  // Add cell pins by direction
  for (const auto& inst : netlist.instances) {
    if (!plain(inst.name)) throw InputError(file, inst.line, "instance name " + inst.name + " would need escaping");
    const chr::Cell& cell = catalogue.cell(inst.cell);
    std::set<std::string> seen;
    for (const auto& c : inst.pins) {
      bool known = false;
      for (const auto& p : cell.pins) known = known || p.name == c.pin;
      if (!known) throw InputError(file, inst.line, inst.name + ": " + inst.cell + " has no pin " + c.pin);
      if (!seen.insert(c.pin).second) throw InputError(file, inst.line, inst.name + ": pin " + c.pin + " is connected twice");
      const bool input = cell.pin(c.pin).direction == "input";
      if (c.net.empty()) {
        if (input && !c.constant) throw InputError(file, inst.line, inst.name + ": input " + c.pin + " is left open");
        continue;
      }
      const std::string pin = inst.name + ":" + c.pin;
      if (input) load(c.net, pin, inst.line);
      else drive(c.net, pin, inst.line);
    }
    for (const auto& p : cell.pins)
      if (p.direction == "input" && !seen.count(p.name))
        throw InputError(file, inst.line, inst.name + ": input " + p.name + " is not connected");
  }

  // Refuse undriven or unloaded nets
  std::vector<DesignNet> out;
  for (auto& [name, d] : nets) {
    if (d.driver.empty()) throw InputError(file, 0, "net " + name + " has no driver");
    if (d.loads.empty()) throw InputError(file, driver_line[name], "net " + name + " drives nothing");
    std::sort(d.loads.begin(), d.loads.end());
    out.push_back(d);
  }
  return out;
}

std::map<std::string, std::set<std::string>> fanin_ports(const Netlist& netlist, const chr::Catalogue& catalogue) {
  // Start each input port's net at itself
  std::map<std::string, std::set<std::string>> by_net;
  for (const auto& p : netlist.ports)
    if (p.input) by_net[p.name] = {p.name};

  // Grow each output net by its cell's inputs
  for (bool grew = true; grew;) {
    grew = false;
    for (const auto& inst : netlist.instances) {
      const chr::Cell& cell = catalogue.cell(inst.cell);
      std::set<std::string> inputs;
      for (const auto& c : inst.pins)
        if (!c.net.empty() && cell.pin(c.pin).direction == "input") inputs.insert(by_net[c.net].begin(), by_net[c.net].end());
      for (const auto& c : inst.pins) {
        if (c.net.empty() || cell.pin(c.pin).direction == "input") continue;
        auto& ports = by_net[c.net];
        const size_t before = ports.size();
        ports.insert(inputs.begin(), inputs.end());
        grew = grew || ports.size() != before;
      }
    }
  }

  // Key by pin
  std::map<std::string, std::set<std::string>> out;
  for (const auto& p : netlist.ports) out[p.name] = by_net[p.name];
  for (const auto& inst : netlist.instances)
    for (const auto& c : inst.pins)
      if (!c.net.empty()) out[inst.name + "/" + c.pin] = by_net[c.net];
  return out;
}

}  // namespace tla::paths
