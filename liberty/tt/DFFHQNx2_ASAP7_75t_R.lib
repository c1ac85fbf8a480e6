/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFHQNx2_ASAP7_75t_R at corner tt; header attributes as read from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/tt. */
library (DFFHQNx2_ASAP7_75t_R_tt) {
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
  nom_voltage : 0.7;
  nom_temperature : 25;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (DFFHQNx2_ASAP7_75t_R) {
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
      capacitance : 0.467847;
      rise_capacitance : 0.46708;
      fall_capacitance : 0.467847;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.546897;
      rise_capacitance : 0.546897;
      fall_capacitance : 0.544551;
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
            "56.3623, 62.2951, 71.5676, 86.3223, 111.532, 159.006, 252.353", \
            "57.9172, 63.8502, 73.1236, 87.8798, 113.087, 160.564, 253.928", \
            "61.0783, 67.0112, 76.2853, 91.0405, 116.251, 163.726, 257.122", \
            "66.7395, 72.6734, 81.9472, 96.7038, 121.911, 169.392, 262.84", \
            "75.5853, 81.522, 90.7973, 105.555, 130.763, 178.248, 271.773", \
            "88.0354, 93.9737, 103.246, 118.001, 143.21, 190.697, 284.311", \
            "105.314, 111.257, 120.532, 135.295, 160.505, 207.993, 301.678" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.5017, 30.0191, 42.9862, 67.202, 115.765, 215.162, 417.94", \
            "22.4508, 29.9527, 42.996, 67.2015, 115.776, 215.16, 417.937", \
            "22.4897, 30.0456, 42.9947, 67.2038, 115.772, 215.163, 417.938", \
            "22.4415, 29.9548, 42.9964, 67.2058, 115.778, 215.16, 417.931", \
            "22.4813, 29.9799, 43.0044, 67.2037, 115.778, 215.161, 417.927", \
            "22.4507, 30, 42.9988, 67.2221, 115.784, 215.167, 417.926", \
            "22.5591, 30.065, 43.0409, 67.2381, 115.791, 215.17, 417.919" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "60.4426, 66.8151, 76.6555, 91.0007, 114.045, 155.282, 234.748", \
            "62.0358, 68.4101, 78.2496, 92.5965, 115.642, 156.878, 236.344", \
            "65.2338, 71.6088, 81.4508, 95.7935, 118.839, 160.075, 239.54", \
            "70.9678, 77.3412, 87.1799, 101.529, 124.576, 165.812, 245.279", \
            "80.0135, 86.3836, 96.2196, 110.57, 133.619, 174.857, 254.327", \
            "92.7684, 99.1398, 108.988, 123.337, 146.389, 187.63, 267.101", \
            "110.488, 116.848, 126.677, 141.032, 164.089, 205.331, 284.815" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.0642, 31.8903, 42.7186, 62.0174, 99.6814, 176.673, 335.418", \
            "25.1208, 31.9192, 42.7319, 62.0473, 99.6869, 176.674, 335.42", \
            "25.1134, 31.9651, 42.711, 62.0447, 99.6685, 176.68, 335.42", \
            "25.1349, 31.9527, 42.7379, 62.0587, 99.6881, 176.674, 335.421", \
            "25.1232, 31.9536, 42.7391, 62.0623, 99.6884, 176.675, 335.421", \
            "25.0987, 32.024, 42.7844, 62.0986, 99.6986, 176.692, 335.423", \
            "25.1134, 32.0077, 42.7637, 62.1179, 99.7157, 176.697, 335.434" \
          );
        }
      }
    }
  }
}
