/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFHQNx2_ASAP7_75t_SL at corner ss; header attributes as read from asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ss. */
library (DFFHQNx2_ASAP7_75t_SL_ss) {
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
      capacitance : 0.467844;
      rise_capacitance : 0.467002;
      fall_capacitance : 0.467844;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.568649;
      rise_capacitance : 0.568649;
      fall_capacitance : 0.568079;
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
            "50.8758, 55.9779, 64.8198, 80.0775, 107.078, 158.409, 259.207", \
            "51.9431, 57.045, 65.8869, 81.1453, 108.146, 159.48, 260.314", \
            "54.0819, 59.1833, 68.0246, 83.2835, 110.283, 161.623, 262.526", \
            "57.5544, 62.6604, 71.5006, 86.7625, 113.759, 165.112, 266.131", \
            "62.2265, 67.327, 76.162, 91.418, 118.414, 169.775, 270.974", \
            "68.1859, 73.2873, 82.1202, 97.3711, 124.356, 175.722, 277.16", \
            "75.0649, 80.1554, 88.9716, 104.207, 131.166, 182.515, 284.173" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.567, 33.0626, 47.2584, 74.8051, 130.448, 244.228, 476.059", \
            "25.5735, 33.0629, 47.2566, 74.8031, 130.446, 244.227, 476.056", \
            "25.5936, 33.0727, 47.2526, 74.7998, 130.443, 244.226, 476.051", \
            "25.6243, 33.0746, 47.24, 74.8022, 130.458, 244.221, 476.042", \
            "25.551, 33.0609, 47.2652, 74.8264, 130.47, 244.229, 476.032", \
            "25.6347, 33.1517, 47.3256, 74.8569, 130.487, 244.233, 476.016", \
            "25.9067, 33.3216, 47.4258, 74.9426, 130.529, 244.235, 475.994" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "51.4188, 57.0665, 66.5124, 81.2234, 105.229, 147.907, 229.553", \
            "52.4819, 58.1298, 67.576, 82.2867, 106.292, 148.971, 230.618", \
            "54.5791, 60.226, 69.6718, 84.381, 108.387, 151.066, 232.715", \
            "58.0213, 63.6564, 73.0931, 87.8054, 111.81, 154.491, 236.145", \
            "62.6454, 68.2635, 77.682, 92.3833, 116.386, 159.066, 240.728", \
            "68.5084, 74.1152, 83.5231, 98.2233, 122.235, 164.922, 246.594", \
            "75.4753, 81.0675, 90.4682, 105.195, 129.243, 171.96, 253.651" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.6784, 35.9499, 47.1251, 67.9496, 108.632, 191.07, 361.151", \
            "29.6858, 35.9414, 47.1295, 67.9546, 108.632, 191.069, 361.151", \
            "29.6783, 35.9397, 47.1252, 67.9557, 108.626, 191.069, 361.149", \
            "29.5388, 35.9588, 47.0741, 67.9297, 108.598, 191.06, 361.145", \
            "29.4903, 35.8535, 47.0421, 67.8657, 108.583, 191.049, 361.139", \
            "29.4545, 35.834, 47.0358, 67.8848, 108.614, 191.073, 361.155", \
            "29.7925, 36.1971, 47.3543, 68.2244, 108.861, 191.259, 361.267" \
          );
        }
      }
    }
  }
}
