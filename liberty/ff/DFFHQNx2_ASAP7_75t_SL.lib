/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFHQNx2_ASAP7_75t_SL at corner ff; header attributes as read from asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ff. */
library (DFFHQNx2_ASAP7_75t_SL_ff) {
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
  nom_voltage : 0.77;
  nom_temperature : 0;
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (DFFHQNx2_ASAP7_75t_SL) {
    area : 0.30618;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.549691;
      rise_capacitance : 0.549575;
      fall_capacitance : 0.549691;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.686714;
      rise_capacitance : 0.686714;
      fall_capacitance : 0.684143;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.0373, 32.526, 36.7988, 44.2197, 57.3655, 82.0464, 130.53", \
            "30.8387, 33.3309, 37.6039, 45.0259, 58.1712, 82.8537, 131.341", \
            "32.2165, 34.7018, 38.9784, 46.4069, 59.5445, 84.2348, 132.733", \
            "34.0265, 36.5061, 40.7741, 48.1939, 61.3387, 86.0215, 134.54", \
            "36.3264, 38.8158, 43.0891, 50.5055, 63.644, 88.3313, 136.868", \
            "38.931, 41.415, 45.6793, 53.0868, 66.2197, 90.8943, 139.456", \
            "40.7442, 43.2237, 47.4734, 54.8604, 67.9702, 92.624, 141.185" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.8431, 18.091, 24.5791, 37.7279, 64.4579, 119.163, 230.817", \
            "14.8025, 18.128, 24.6018, 37.7566, 64.4611, 119.166, 230.814", \
            "14.7547, 18.0508, 24.5381, 37.7437, 64.4818, 119.164, 230.811", \
            "14.7743, 18.0404, 24.5586, 37.7128, 64.4551, 119.164, 230.813", \
            "14.7874, 18.1427, 24.5822, 37.7581, 64.4717, 119.164, 230.811", \
            "14.9096, 18.1524, 24.6259, 37.7605, 64.4803, 119.164, 230.805", \
            "15.0648, 18.3476, 24.7667, 37.8648, 64.5042, 119.168, 230.789" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "28.2882, 30.9905, 35.608, 43.2068, 56.0476, 79.3335, 124.212", \
            "29.1222, 31.8297, 36.4432, 44.0433, 56.8853, 80.1697, 125.048", \
            "30.4947, 33.2123, 37.8284, 45.424, 58.2689, 81.5497, 126.434", \
            "32.4593, 35.1444, 39.7428, 47.3287, 60.1685, 83.4534, 128.334", \
            "34.822, 37.5172, 42.1126, 49.7023, 62.5425, 85.8337, 130.716", \
            "37.5046, 40.1878, 44.7839, 52.373, 65.2232, 88.5165, 133.403", \
            "39.568, 42.2451, 46.8384, 54.437, 67.3119, 90.6335, 135.537" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.2083, 18.3035, 24.2298, 35.9188, 59.5009, 107.294, 205.168", \
            "15.1949, 18.3364, 24.2433, 35.9161, 59.4973, 107.292, 205.167", \
            "15.1242, 18.2747, 24.1553, 35.9579, 59.5066, 107.277, 205.165", \
            "15.1076, 18.1811, 24.1583, 35.926, 59.4979, 107.283, 205.165", \
            "15.11, 18.28, 24.1715, 35.8744, 59.4749, 107.283, 205.173", \
            "15.2018, 18.2703, 24.2413, 36.0043, 59.5576, 107.334, 205.196", \
            "15.5082, 18.6374, 24.55, 36.278, 59.8045, 107.516, 205.313" \
          );
        }
      }
    }
  }
}
