/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of SDFHx1_ASAP7_75t_SL at corner ff; header attributes as read from asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ff. */
library (SDFHx1_ASAP7_75t_SL_ff) {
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
      capacitance : 0.54901;
      rise_capacitance : 0.548903;
      fall_capacitance : 0.54901;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.890382;
      rise_capacitance : 0.890382;
      fall_capacitance : 0.884944;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.664375;
      rise_capacitance : 0.661988;
      fall_capacitance : 0.664375;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.482625;
      rise_capacitance : 0.482625;
      fall_capacitance : 0.449804;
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
            "25.9398, 28.2202, 32.1972, 39.2483, 51.9276, 76.233, 124.412", \
            "26.7651, 29.045, 33.0256, 40.0756, 52.7572, 77.0605, 125.244", \
            "28.1653, 30.4428, 34.4283, 41.4684, 54.1613, 78.4687, 126.664", \
            "30.0634, 32.3318, 36.2919, 43.3244, 55.997, 80.3049, 128.518", \
            "32.4152, 34.6937, 38.673, 45.7192, 58.3939, 82.7008, 130.937", \
            "35.0901, 37.3579, 41.3213, 48.3511, 61.0172, 85.3216, 133.582", \
            "36.8488, 39.1047, 43.0439, 50.0586, 62.7098, 86.9917, 135.257" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.6506, 15.0835, 21.6987, 34.868, 61.5153, 116.049, 226.932", \
            "11.7426, 15.1162, 21.6865, 34.8638, 61.5181, 116.059, 226.931", \
            "11.7934, 15.0977, 21.7788, 34.8489, 61.536, 116.068, 226.931", \
            "11.6195, 14.9847, 21.6887, 34.8603, 61.5166, 116.06, 226.931", \
            "11.7736, 15.1169, 21.6638, 34.8458, 61.5235, 116.06, 226.922", \
            "11.6899, 15.1379, 21.7637, 34.8724, 61.5131, 116.05, 226.922", \
            "11.821, 15.2036, 21.7598, 34.9026, 61.5141, 116.037, 226.902" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.6932, 26.186, 30.4229, 37.4875, 49.6455, 72.2257, 116.503", \
            "24.5356, 27.0241, 31.266, 38.3308, 50.4894, 73.0688, 117.345", \
            "25.9812, 28.4551, 32.6949, 39.7659, 51.9264, 74.5121, 118.79", \
            "28.004, 30.4819, 34.7067, 41.7582, 53.9073, 76.4893, 120.764", \
            "30.537, 33.0075, 37.2216, 44.277, 56.4287, 79.0169, 123.296", \
            "33.4167, 35.8626, 40.0756, 47.1399, 59.3096, 81.904, 126.182", \
            "35.6917, 38.1451, 42.3668, 49.4475, 61.6391, 84.2541, 128.547" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.5506, 14.7307, 20.6704, 32.2424, 55.2239, 102.049, 197.728", \
            "11.5988, 14.731, 20.6373, 32.2295, 55.2277, 102.043, 197.724", \
            "11.4524, 14.6456, 20.6186, 32.1714, 55.2252, 102.031, 197.726", \
            "11.5265, 14.7318, 20.6729, 32.2486, 55.2427, 102.056, 197.733", \
            "11.718, 14.8469, 20.7446, 32.2707, 55.2526, 102.065, 197.734", \
            "11.8136, 15.0432, 20.9399, 32.4252, 55.3906, 102.136, 197.776", \
            "12.4522, 15.6162, 21.3659, 32.7744, 55.6623, 102.307, 197.881" \
          );
        }
      }
    }
  }
}
