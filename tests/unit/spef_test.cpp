// Tests of the SPEF writer and reader
#include <gtest/gtest.h>

#include "rc/spef.hpp"
#include "test_util.hpp"
#include "util/csv.hpp"
#include "util/error.hpp"

using namespace tla;
using test::replaced;
using tla::test::add;

namespace {

const char* kHeader =
    "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"t\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n";

// A small good net: in -> net1:1 -> s1, and net1:1 -> s2.
std::string good_body() {
  return "*D_NET net1 3.5\n*CONN\n*P in I\n*P s1 O *L 0.5\n*P s2 O *L 0.7\n*CAP\n1 net1:1 1.5\n2 s1 1\n3 s2 1\n"
         "*RES\n1 in net1:1 100\n2 net1:1 s1 200\n3 net1:1 s2 300\n*END\n";
}

// The line (1-based) of the refusal for a text, or -1 if it was read.
long refused_at(const std::string& text, std::string* message = nullptr) {
  try {
    rc::read_spef(text, "case.spef");
  } catch (const InputError& e) {
    if (message) *message = e.what();
    EXPECT_EQ(e.file(), "case.spef");
    return e.line();
  }
  return -1;
}

}  // namespace

TEST(Spef, ReadsAGoodNet) {
  const auto trees = rc::read_spef(std::string(kHeader) + good_body(), "good.spef");
  ASSERT_EQ(trees.size(), 1u);
  const auto& t = trees[0];
  EXPECT_EQ(t.name, "net1");
  EXPECT_EQ(t.nodes.size(), 4u);
  EXPECT_EQ(t.nodes[0].name, "in");
  EXPECT_DOUBLE_EQ(t.nodes[t.find("s2")].c_pin_ff, 0.7);
  EXPECT_DOUBLE_EQ(t.nodes[t.find("s2")].r_parent_ohm, 300);
  EXPECT_DOUBLE_EQ(t.c_wire_total_ff(), 3.5);
}

// A comment after a statement is dropped and the statement read whole, as one on a line of its own.
TEST(Spef, ReadsAStatementBeforeItsComment) {
  std::string text = replaced(std::string(kHeader) + good_body(), "*P s1 O *L 0.5", "*P s1 O *L 0.5 // the first sink");
  text = replaced(text, "*CONN\n", "// ports and pins\n*CONN\n");
  text = replaced(text, "2 net1:1 s1 200", "2 net1:1 s1 200// to s1");
  const auto t = rc::read_spef(text, "comments.spef")[0];
  EXPECT_DOUBLE_EQ(t.nodes[t.find("s1")].c_pin_ff, 0.5);
  EXPECT_DOUBLE_EQ(t.nodes[t.find("s1")].r_parent_ohm, 200);
}

TEST(Spef, UnitsScale) {
  std::string text = std::string(kHeader) + good_body();
  text = replaced(text, "*C_UNIT 1 FF", "*C_UNIT 1 PF");
  text = replaced(text, "*R_UNIT 1 OHM", "*R_UNIT 1 KOHM");
  const auto t = rc::read_spef(text, "u.spef")[0];
  EXPECT_DOUBLE_EQ(t.nodes[t.find("s1")].c_pin_ff, 500);
  EXPECT_DOUBLE_EQ(t.nodes[t.find("s1")].r_parent_ohm, 200e3);
}

TEST(Spef, RoundTrip) {
  auto t = test::with_driver("rt");
  t.name = "rt";
  const int a = add(t, "rt:1", 0, 46.2311, 0.184542);
  add(t, "s1", a, 12.345678901, 1.25, 0.8, true);
  add(t, "s2", a, 7.5, 0.3333333333, 1.9, true);
  const auto back = rc::read_spef(rc::write_spef(t), "rt.spef")[0];
  ASSERT_EQ(back.nodes.size(), t.nodes.size());
  for (size_t k = 0; k < t.nodes.size(); ++k) {
    const int j = back.find(t.nodes[k].name);
    ASSERT_GE(j, 0) << t.nodes[k].name;
    EXPECT_NEAR(back.nodes[j].r_parent_ohm, t.nodes[k].r_parent_ohm, 1e-10);
    EXPECT_NEAR(back.nodes[j].c_wire_ff, t.nodes[k].c_wire_ff, 1e-11);
    EXPECT_NEAR(back.nodes[j].c_pin_ff, t.nodes[k].c_pin_ff, 1e-11);
    EXPECT_EQ(back.nodes[j].is_sink, t.nodes[k].is_sink);
  }
}

TEST(Spef, InstanceDriverRoundTrip) {
  auto t = test::with_driver("net9");
  add(t, "s1", 0, 10, 1, 0.5, true);
  const auto back = rc::read_spef(rc::write_spef(t, {"u1:QN", true}), "i.spef")[0];
  EXPECT_EQ(back.nodes[0].name, "u1:QN");
}

TEST(Spef, NameMap) {
  std::string text = std::string(kHeader) + "*NAME_MAP\n*1 net1\n*2 s1\n" + good_body();
  text = replaced(text, "2 net1:1 s1 200", "2 *1:1 *2 200");
  const auto t = rc::read_spef(text, "m.spef")[0];
  EXPECT_DOUBLE_EQ(t.nodes[t.find("s1")].r_parent_ohm, 200);

  // Indices with every digit, 0 and 9 among them
  std::string digits = std::string(kHeader) + "*NAME_MAP\n*90 net1\n*1029 s1\n*345678 s2\n" + good_body();
  digits = replaced(digits, "2 net1:1 s1 200", "2 *90:1 *1029 200");
  digits = replaced(digits, "3 net1:1 s2 300", "3 *90:1 *345678 300");
  const auto d = rc::read_spef(digits, "m.spef")[0];
  EXPECT_DOUBLE_EQ(d.nodes[d.find("s1")].r_parent_ohm, 200);
  EXPECT_DOUBLE_EQ(d.nodes[d.find("s2")].r_parent_ohm, 300);
}

// Each refusal names the offending line (the line numbers count from 1 in the whole text).
TEST(Spef, RefusesAGarbledLine) {
  const std::string text = replaced(std::string(kHeader) + good_body(), "2 net1:1 s1 200", "2 net1:1 s1 2x00");
  EXPECT_EQ(refused_at(text), 21);
}

TEST(Spef, RefusesAnUnknownUnit) {
  std::string m;
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*C_UNIT 1 FF", "*C_UNIT 1 QF"), &m), 7);
  EXPECT_NE(m.find("unknown unit"), std::string::npos);
}

TEST(Spef, RefusesACouplingCapacitor) {
  std::string m;
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "2 s1 1\n", "2 s1 other:3 1\n"), &m), 17);
  EXPECT_NE(m.find("coupling"), std::string::npos);
}

TEST(Spef, RefusesALoop) {
  std::string m;
  const std::string text = replaced(std::string(kHeader) + good_body(), "*END", "4 s1 s2 50\n*END");
  EXPECT_EQ(refused_at(text, &m), 23);
  EXPECT_NE(m.find("loop"), std::string::npos);
}

TEST(Spef, RefusesAnIsland) {
  std::string m;
  const std::string text = replaced(std::string(kHeader) + good_body(), "3 net1:1 s2 300", "3 net1:2 s2 300");
  EXPECT_EQ(refused_at(text, &m), 14);  // net1:2 and s2 form an island; s2 is first named on its *CONN line
  EXPECT_NE(m.find("not in the net"), std::string::npos);
}

TEST(Spef, RefusesAnInternalIsland) {
  std::string m;
  const std::string text = replaced(std::string(kHeader) + good_body(), "*END", "4 net1:7 net1:8 5\n*END");
  EXPECT_EQ(refused_at(text, &m), 23);
  EXPECT_NE(m.find("island"), std::string::npos);
}

TEST(Spef, RefusesASecondDriver) {
  std::string m;
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P s2 O *L 0.7", "*P s2 I"), &m), 14);
  EXPECT_NE(m.find("second driver"), std::string::npos);
}

TEST(Spef, RefusesZeroAndNegativeResistance) {
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "net1:1 s1 200", "net1:1 s1 0")), 21);
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "net1:1 s1 200", "net1:1 s1 -5")), 21);
}

TEST(Spef, RefusesNegativeCapacitance) {
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "1 net1:1 1.5", "1 net1:1 -1.5")), 16);
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*L 0.7", "*L -0.7")), 14);
}

TEST(Spef, RefusesASinkThatIsNotInTheNet) {
  std::string m;
  // s3 is listed in *CONN but no resistor reaches it.
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P s2 O *L 0.7\n", "*P s2 O *L 0.7\n*P s3 O *L 1\n"), &m), 15);
  EXPECT_NE(m.find("s3 is not in the net"), std::string::npos);
  // A resistor naming a pin that *CONN does not list.
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "3 net1:1 s2 300", "3 net1:1 s9 300"), &m), 22);
  EXPECT_NE(m.find("neither a *CONN pin"), std::string::npos);
}

TEST(Spef, RefusesAnUnknownKeywordAndAMissingEnd) {
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*CAP\n", "*INDUC\n")), 15);
  EXPECT_GT(refused_at(replaced(std::string(kHeader) + good_body(), "*END\n", "")), 0);
  EXPECT_GT(refused_at(std::string(kHeader)), 0);  // no *D_NET at all
}

TEST(Spef, RefusesAMissingFile) {
  EXPECT_THROW(rc::read_spef_file("/nonexistent/none.spef"), InputError);
}

TEST(Spef, RefusesABadPortsLine) {
  std::string m;
  const std::string header = std::string(kHeader) + "*NAME_MAP\n*1 in\n*PORTS\n";
  EXPECT_EQ(refused_at(header + "*7 I\n" + good_body(), &m), 13);
  EXPECT_NE(m.find("*7 is not in *NAME_MAP"), std::string::npos) << m;
  EXPECT_EQ(refused_at(header + "*1 X\n" + good_body(), &m), 13);
  EXPECT_NE(m.find("is not I, O or B"), std::string::npos) << m;
  EXPECT_EQ(refused_at(header + "*1 I *L\n" + good_body(), &m), 13);
  EXPECT_EQ(refused_at(header + "*FOO I\n" + good_body(), &m), 13);
  EXPECT_NE(m.find("unknown or unsupported keyword *FOO"), std::string::npos) << m;
  EXPECT_EQ(refused_at(header + "*1 I\n" + good_body()), -1);
}

TEST(Spef, RefusesADrivingCellWithoutItsName) {
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P s1 O *L 0.5", "*P s1 O *D *L 0.5")), 13);
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P s1 O *L 0.5", "*P s1 O *L 0.5 *D")), 13);
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P s1 O *L 0.5", "*P s1 O *D INVx1 *L 0.5")), -1);
}

// A *D whose cell name is missing and another keyword ends the line is refused for that reason, at its line.
TEST(Spef, RefusesADrivingCellNamedByAKeywordAtTheEndOfTheLine) {
  std::string m;
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P s1 O *L 0.5", "*P s1 O *L 0.5 *D *L"), &m), 13);
  EXPECT_NE(m.find("*D without a cell name"), std::string::npos) << m;
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P in I", "*P in I *D *S"), &m), 12);
  EXPECT_NE(m.find("*D without a cell name"), std::string::npos) << m;
}

// *S carries two slews, read past; one missing or garbled is refused at its line. The load stays *L's.
TEST(Spef, ReadsPastASlewAttribute) {
  const auto t = rc::read_spef(replaced(std::string(kHeader) + good_body(), "*P s1 O *L 0.5", "*P s1 O *S 10 12.5 *L 0.5"), "s.spef")[0];
  EXPECT_DOUBLE_EQ(t.nodes[t.find("s1")].c_pin_ff, 0.5);
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P in I", "*P in I *S 10 12.5")), -1);
  std::string m;
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P s1 O *L 0.5", "*P s1 O *L 0.5 *S 10"), &m), 13);
  EXPECT_NE(m.find("*S without two values"), std::string::npos) << m;
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P s1 O *L 0.5", "*P s1 O *S 1o 12.5 *L 0.5"), &m), 13);
  EXPECT_NE(m.find("*S slew"), std::string::npos) << m;
  EXPECT_EQ(refused_at(replaced(std::string(kHeader) + good_body(), "*P s1 O *L 0.5", "*P s1 O *S 10 12.x *L 0.5"), &m), 13);
}

TEST(Spef, RefusesANetNamedTwiceInOneFile) {
  std::string m;
  EXPECT_EQ(refused_at(std::string(kHeader) + good_body() + good_body(), &m), 24);
  EXPECT_NE(m.find("net net1 is named twice (first at line 10)"), std::string::npos) << m;
}

TEST(Spef, RefusesANetWithoutASinkAtItsLine) {
  std::string m;
  EXPECT_EQ(refused_at(std::string(kHeader) + "*D_NET net1 1\n*CONN\n*P in I\n*CAP\n1 in 1\n*END\n", &m), 10);
  EXPECT_NE(m.find("no sink"), std::string::npos) << m;
}

TEST(Spef, ReadsSeveralNetsWrittenAsOneDesign) {
  auto a = test::with_driver("na");
  a.nodes[0].name = "na_in";
  add(a, "na_s1", 0, 10, 1, 0.5, true);
  auto b = test::with_driver("nb");
  b.nodes[0].name = "nb_in";
  const int k = add(b, "nb:1", 0, 20, 2);
  add(b, "nb_s1", k, 30, 3, 0.25, true);
  const auto back = rc::read_spef(rc::write_spef(std::vector<rc::Tree>{a, b}, "both"), "both.spef");
  ASSERT_EQ(back.size(), 2u);
  EXPECT_EQ(back[1].name, "nb");
  EXPECT_EQ(back[1].nodes[0].name, "nb_in");
  EXPECT_DOUBLE_EQ(back[1].nodes[2].c_pin_ff, 0.25);
  EXPECT_DOUBLE_EQ(back[1].nodes[2].r_parent_ohm, 30);
  EXPECT_EQ(back[1].line, 32);
}

TEST(Spef, WritesADesignsInstancePinsAsInstancePins) {
  // A port drives u1:D; u1:Q drives u2:D and the output port q.
  auto a = test::with_driver("d");
  a.nodes[0].name = "d";
  add(a, "u1:D", 0, 10, 1, 0, true);
  auto b = test::with_driver("n1");
  b.nodes[0].name = "u1:Q";
  const int k = add(b, "n1:1", 0, 20, 2);
  add(b, "u2:D", k, 30, 3, 0, true);
  add(b, "q", k, 40, 4, 0, true);
  const std::string text = rc::write_spef(std::vector<rc::Tree>{a, b}, "design");
  EXPECT_NE(text.find("*PORTS\nd I\nq O\n\n"), std::string::npos) << text;
  EXPECT_NE(text.find("*CONN\n*I u1:Q O\n*I u2:D I *L 0\n*P q O *L 0\n"), std::string::npos) << text;
  EXPECT_NE(text.find("*CONN\n*P d I\n*I u1:D I *L 0\n"), std::string::npos) << text;
  const auto back = rc::read_spef(text, "design.spef");
  ASSERT_EQ(back.size(), 2u);
  EXPECT_EQ(back[1].nodes[0].name, "u1:Q");
  EXPECT_EQ(back[1].sinks().size(), 2u);
  EXPECT_DOUBLE_EQ(back[1].nodes[back[1].find("q")].r_parent_ohm, 40);
}

// format_exact writes format_number's text wherever that reads back exactly (the committed cases stay as they
// are), and otherwise the fewest digits that do.
TEST(Spef, NumbersReadBackExactly) {
  for (double v : {0.0, 1000.0, 1e-05, 0.0001, 2.0, -3.5, 924.622, 1.46933126292, 1200000.0})
    EXPECT_EQ(format_exact(v), format_number(v)) << v;
  EXPECT_EQ(format_exact(0.1 + 0.2), "0.30000000000000004");
  double read = 0;
  ASSERT_TRUE(parse_number("1.46933126292", read));
  EXPECT_EQ(format_exact(read), "1.46933126292");
  EXPECT_EQ(format_exact(1.4693312629212345), "1.4693312629212345");
  // A fixed walk over doubles of every size, each read back bit for bit
  double v = 1.2345678901234567e-9;
  for (int i = 0; i < 2000; ++i, v *= 1.0123456789012345) {
    double back = 0;
    ASSERT_TRUE(parse_number(format_exact(v), back));
    ASSERT_EQ(back, v) << format_exact(v);
  }
}

// A SPEF of 17 significant digits with a node of two *CAP lines: the reader sums them, and the tree written again
// reads back bit-equal, the sum on one line. At 12 digits the same tree came back 1e-13 off.
TEST(Spef, SeventeenDigitsRoundTripBitEqual) {
  const auto tree = rc::read_spef_file(test::source_dir() + "/tests/cases/spef/digits17/star_08d.spef").at(0);
  const int k = tree.find("star_08d:1");
  ASSERT_GE(k, 0);
  EXPECT_EQ(tree.nodes[k].c_wire_ff, 1.2829758645687397 + 1.7100361656780185);
  const std::string text = rc::write_spef(tree);
  EXPECT_NE(text.find("1 star_08d:1 " + format_exact(1.2829758645687397 + 1.7100361656780185) + "\n"), std::string::npos) << text;
  const auto back = rc::read_spef(text, "back.spef").at(0);
  ASSERT_EQ(back.nodes.size(), tree.nodes.size());
  for (size_t i = 0; i < tree.nodes.size(); ++i) {
    EXPECT_EQ(back.nodes[i].name, tree.nodes[i].name);
    EXPECT_EQ(back.nodes[i].c_wire_ff, tree.nodes[i].c_wire_ff) << tree.nodes[i].name;
    EXPECT_EQ(back.nodes[i].c_pin_ff, tree.nodes[i].c_pin_ff) << tree.nodes[i].name;
    EXPECT_EQ(back.nodes[i].r_parent_ohm, tree.nodes[i].r_parent_ohm) << tree.nodes[i].name;
  }
  EXPECT_NE(format_number(tree.nodes[k].c_wire_ff), format_exact(tree.nodes[k].c_wire_ff));
}
