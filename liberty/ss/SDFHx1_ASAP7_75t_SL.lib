/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of SDFHx1_ASAP7_75t_SL at corner ss; header attributes as read from asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ss. */
library (SDFHx1_ASAP7_75t_SL_ss) {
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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (SDFHx1_ASAP7_75t_SL) {
    area : 0.3645;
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
      next_state : "(SE * SI) + (!SE * D)";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.467175;
      rise_capacitance : 0.466429;
      fall_capacitance : 0.467175;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.780881;
      rise_capacitance : 0.780881;
      fall_capacitance : 0.77977;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5466;
      rise_capacitance : 0.5466;
      fall_capacitance : 0.545879;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.416006;
      rise_capacitance : 0.416006;
      fall_capacitance : 0.397557;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.1815, 49.8862, 58.1377, 72.5957, 98.8217, 149.711, 250.046", \
            "46.2431, 50.9479, 59.1995, 73.6573, 99.8838, 150.778, 251.155", \
            "48.3945, 53.099, 61.3506, 75.8069, 102.034, 152.935, 253.395", \
            "51.9245, 56.6346, 64.8887, 79.3443, 105.57, 156.483, 257.093", \
            "56.702, 61.4198, 69.6718, 84.123, 110.346, 161.267, 262.091", \
            "62.8228, 67.5275, 75.771, 90.2164, 116.429, 167.358, 268.457", \
            "69.8003, 74.4915, 82.7177, 97.1437, 123.335, 174.248, 275.596" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.3529, 28.8617, 42.8291, 70.2382, 126.116, 240.123, 471.536", \
            "21.3565, 28.8573, 42.8243, 70.2419, 126.115, 240.121, 471.534", \
            "21.3619, 28.8505, 42.8319, 70.2489, 126.114, 240.119, 471.531", \
            "21.4169, 28.8309, 42.8326, 70.2681, 126.105, 240.121, 471.524", \
            "21.4248, 28.853, 42.8376, 70.2741, 126.122, 240.126, 471.517", \
            "21.4851, 28.8901, 42.8478, 70.2979, 126.133, 240.127, 471.503", \
            "21.5415, 29.0051, 42.9802, 70.3569, 126.15, 240.115, 471.484" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "43.2044, 48.338, 56.9109, 70.4177, 93.015, 134.411, 215.318", \
            "44.2583, 49.3921, 57.9651, 71.472, 94.0705, 135.468, 216.373", \
            "46.371, 51.5024, 60.0736, 73.5795, 96.1782, 137.578, 218.481", \
            "49.9099, 55.0207, 63.5897, 77.0942, 99.693, 141.103, 222", \
            "54.7493, 59.8519, 68.3986, 81.8916, 104.485, 145.9, 226.792", \
            "60.9776, 66.0339, 74.5599, 88.0532, 110.658, 152.086, 232.676", \
            "68.3246, 73.3775, 81.9, 95.4207, 118.066, 159.525, 240.338" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.6736, 29.0098, 39.9959, 60.4401, 100.656, 182.735, 351.55", \
            "22.6905, 29.009, 39.9945, 60.4407, 100.66, 182.736, 351.55", \
            "22.7101, 28.9949, 39.9826, 60.4492, 100.664, 182.737, 351.551", \
            "22.7145, 28.997, 39.9716, 60.4492, 100.652, 182.727, 351.549", \
            "22.767, 29.0461, 40.0242, 60.4686, 100.659, 182.728, 351.548", \
            "22.9985, 29.2304, 40.1658, 60.574, 100.746, 182.779, 351.611", \
            "23.6893, 29.8845, 40.6875, 61.0038, 101.081, 183.002, 351.701" \
          );
        }
      }
    }
  }
}
