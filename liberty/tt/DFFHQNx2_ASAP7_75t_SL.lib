/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFHQNx2_ASAP7_75t_SL at corner tt; header attributes as read from asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/tt. */
library (DFFHQNx2_ASAP7_75t_SL_tt) {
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
      capacitance : 0.499727;
      rise_capacitance : 0.499007;
      fall_capacitance : 0.499727;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614621;
      rise_capacitance : 0.614621;
      fall_capacitance : 0.612913;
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
            "37.6612, 41.1126, 47.0695, 57.3734, 75.5204, 109.806, 177.255", \
            "38.647, 42.0991, 48.0553, 58.3594, 76.5065, 110.792, 178.256", \
            "40.3974, 43.8487, 49.8032, 60.1084, 78.256, 112.543, 180.033", \
            "42.9025, 46.3551, 52.3129, 62.6211, 80.7716, 115.063, 182.599", \
            "46.1727, 49.6201, 55.5586, 65.8707, 84.0193, 118.309, 185.909", \
            "50.0272, 53.4754, 59.4229, 69.72, 87.8611, 122.147, 189.821", \
            "53.6885, 57.1265, 63.0585, 73.3388, 91.4598, 125.731, 193.458" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.9187, 22.7228, 32.0401, 50.2772, 87.0061, 162.048, 315.095", \
            "17.8823, 22.7298, 32.015, 50.2902, 87.0073, 162.051, 315.094", \
            "17.861, 22.7218, 32.0783, 50.3172, 87.0126, 162.055, 315.089", \
            "17.8635, 22.7178, 32.0702, 50.3096, 87.007, 162.051, 315.084", \
            "17.7764, 22.7159, 32.0461, 50.3124, 87.0039, 162.058, 315.084", \
            "17.8805, 22.77, 32.1048, 50.3439, 87.0282, 162.06, 315.076", \
            "18.125, 22.9191, 32.2323, 50.3995, 87.043, 162.059, 315.06" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "36.446, 40.2278, 46.604, 56.8299, 73.8267, 104.438, 163.41", \
            "37.4376, 41.2171, 47.594, 57.8192, 74.8163, 105.427, 164.399", \
            "39.1827, 42.9601, 49.3423, 59.5662, 76.564, 107.175, 166.147", \
            "41.7836, 45.5551, 51.9349, 62.1578, 79.1573, 109.77, 168.745", \
            "45.0594, 48.8203, 55.187, 65.4144, 82.4139, 113.026, 172.002", \
            "48.9817, 52.7282, 59.0856, 69.3024, 86.3051, 116.922, 175.901", \
            "52.837, 56.5779, 62.938, 73.1751, 90.2101, 120.856, 179.842" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.3383, 23.7285, 31.6224, 46.8699, 76.8207, 137.547, 262.317", \
            "19.3458, 23.7476, 31.6308, 46.8659, 76.8177, 137.548, 262.318", \
            "19.3511, 23.7399, 31.6489, 46.8499, 76.8083, 137.539, 262.321", \
            "19.2955, 23.6916, 31.5944, 46.8132, 76.7831, 137.527, 262.315", \
            "19.1703, 23.67, 31.5906, 46.8316, 76.8049, 137.542, 262.32", \
            "19.3169, 23.7408, 31.6401, 46.8743, 76.8364, 137.567, 262.336", \
            "19.6598, 24.0605, 31.9613, 47.1521, 77.0724, 137.736, 262.434" \
          );
        }
      }
    }
  }
}
