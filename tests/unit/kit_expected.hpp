// The kit's sets as the tests expect them
#pragma once
#include <string>

namespace tla::test::kit {

// Each flavour's files and device models, as the kit names them
struct Flavour {
  const char* flavour;
  const char* netlist;
  const char* lef;
  const char* suffix;
  const char* threshold;
  const char* nmos;
  const char* pmos;
};
inline const Flavour kFlavours[] = {
    {"R", "asap7sc7p5t_28_R.sp", "asap7sc7p5t_28_R_1x_220121a.lef", "_ASAP7_75t_R", "RVT", "nmos_rvt", "pmos_rvt"},
    {"L", "asap7sc7p5t_28_L.sp", "asap7sc7p5t_28_L_1x_220121a.lef", "_ASAP7_75t_L", "LVT", "nmos_lvt", "pmos_lvt"},
    {"SL", "asap7sc7p5t_28_SL.sp", "asap7sc7p5t_28_SL_1x_220121a.lef", "_ASAP7_75t_SL", "SLVT", "nmos_slvt", "pmos_slvt"}};

// Each corner's card, shipped library part, supply and temperature
struct Corner {
  const char* corner;
  const char* card;
  const char* library;
  const char* vdd;
  const char* temp;
};
inline const Corner kCorners[] = {{"tt", "7nm_TT.pm", "TT", "0.7", "25"}, {"ss", "7nm_SS.pm", "SS", "0.63", "100"}, {"ff", "7nm_FF.pm", "FF", "0.77", "0"}};

inline std::string shipped_name(const Flavour& f, const Corner& c) {
  return std::string("asap7sc7p5t_SEQ_") + f.threshold + "_" + c.library + "_nldm_220123.lib";
}

}  // namespace tla::test::kit
