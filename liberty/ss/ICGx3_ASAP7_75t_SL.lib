/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of ICGx3_ASAP7_75t_SL at corner ss; header attributes as read from asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ss. */
library (ICGx3_ASAP7_75t_SL_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 0.63;
  nom_temperature : 100;
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (ICGx3_ASAP7_75t_SL) {
    area : 0.2916;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.41981;
      rise_capacitance : 0.41846;
      fall_capacitance : 0.41981;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.337163;
      rise_capacitance : 0.337163;
      fall_capacitance : 0.336597;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.1094;
      rise_capacitance : 2.10337;
      fall_capacitance : 2.1094;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.4676, 17.14, 21.8443, 30.617, 47.7565, 81.8579, 149.945", \
            "15.4758, 18.1384, 22.843, 31.6218, 48.7761, 82.8864, 150.979", \
            "17.5014, 20.1261, 24.7885, 33.5211, 50.6644, 84.7669, 152.857", \
            "20.1224, 22.7949, 27.5347, 36.3049, 53.4061, 87.4882, 155.573", \
            "23.4496, 26.1375, 30.9096, 39.7563, 56.9654, 90.9715, 159.018", \
            "27.2002, 30.0165, 34.9513, 43.9447, 61.253, 95.4723, 163.466", \
            "30.2434, 33.3405, 38.6235, 47.9887, 65.7723, 100.68, 169.193" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.8709, 15.3063, 24.5769, 43.5993, 82.4442, 160.892, 318.296", \
            "10.8991, 15.3425, 24.5829, 43.6137, 82.4535, 160.901, 318.302", \
            "11.1523, 15.6153, 24.787, 43.7291, 82.4918, 160.912, 318.305", \
            "12.394, 16.682, 25.6908, 44.2998, 82.7755, 160.961, 318.3", \
            "14.1895, 18.4135, 27.1119, 45.49, 83.5391, 161.391, 318.424", \
            "17.5727, 21.5517, 30.0066, 47.953, 85.4699, 162.626, 319.127", \
            "23.4783, 27.3865, 35.5121, 53.0701, 90.1099, 166.492, 321.893" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.8071, 17.1225, 21.071, 28.149, 41.7764, 68.8188, 122.83", \
            "15.8432, 18.1547, 22.1071, 29.1941, 42.8296, 69.8768, 123.892", \
            "18.1629, 20.432, 24.3563, 31.4289, 45.0558, 72.0989, 126.112", \
            "22.1102, 24.4679, 28.4616, 35.5817, 49.1856, 76.2057, 130.21", \
            "28.0689, 30.5706, 34.7811, 42.1094, 55.8199, 82.7793, 136.741", \
            "37.2794, 39.9866, 44.5284, 52.2343, 66.1949, 93.3066, 147.223", \
            "51.3169, 54.3627, 59.4466, 67.9011, 82.7129, 110.575, 164.886" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.36034, 12.6229, 19.284, 33.1374, 61.6006, 119.507, 236.057", \
            "9.36025, 12.6364, 19.2776, 33.1276, 61.5938, 119.505, 236.056", \
            "9.5996, 12.819, 19.4167, 33.2032, 61.6246, 119.511, 236.056", \
            "10.9264, 13.9901, 20.3929, 33.7983, 61.8918, 119.577, 236.062", \
            "13.204, 16.2287, 22.3311, 35.2865, 62.8572, 120.026, 236.17", \
            "16.9751, 19.7613, 25.692, 38.2227, 65.107, 121.357, 236.778", \
            "23.1581, 25.9889, 31.8906, 44.1066, 70.2551, 125.383, 239.348" \
          );
        }
      }
    }
  }
}
