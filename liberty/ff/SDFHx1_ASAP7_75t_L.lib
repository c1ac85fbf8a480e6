/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of SDFHx1_ASAP7_75t_L at corner ff; header attributes as read from asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ff. */
library (SDFHx1_ASAP7_75t_L_ff) {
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
  cell (SDFHx1_ASAP7_75t_L) {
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
      capacitance : 0.528692;
      rise_capacitance : 0.528344;
      fall_capacitance : 0.528692;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.877806;
      rise_capacitance : 0.877806;
      fall_capacitance : 0.865418;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6282;
      rise_capacitance : 0.626947;
      fall_capacitance : 0.6282;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.468801;
      rise_capacitance : 0.468801;
      fall_capacitance : 0.431975;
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
            "29.5498, 32.3262, 37.0339, 45.0404, 59.1457, 86.0263, 139.182", \
            "30.6805, 33.4567, 38.1641, 46.1705, 60.2757, 87.1564, 140.32", \
            "32.5769, 35.3481, 40.0597, 48.0654, 62.1708, 89.0543, 142.231", \
            "35.2805, 38.0594, 42.775, 50.7852, 64.8939, 91.7793, 144.982", \
            "38.7081, 41.4862, 46.192, 54.183, 68.2923, 95.1782, 148.409", \
            "42.8627, 45.6356, 50.3376, 58.3436, 72.4491, 99.3333, 152.594", \
            "47.0815, 49.8386, 54.5283, 62.527, 76.6271, 103.51, 156.789" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9301, 16.0372, 23.4701, 37.8885, 66.8589, 126.1, 246.559", \
            "11.9276, 16.0378, 23.4695, 37.8882, 66.8585, 126.099, 246.559", \
            "12.0072, 15.965, 23.4747, 37.8789, 66.8701, 126.107, 246.556", \
            "11.9406, 15.9856, 23.4545, 37.8717, 66.8556, 126.099, 246.555", \
            "11.8341, 15.9778, 23.4488, 37.8786, 66.862, 126.087, 246.56", \
            "11.7953, 16.0657, 23.5193, 37.891, 66.8832, 126.095, 246.554", \
            "11.8263, 16.0559, 23.5339, 37.8737, 66.8715, 126.095, 246.547" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.7796, 30.7956, 35.8024, 43.777, 57.1561, 81.8129, 130.058", \
            "28.9106, 31.9267, 36.9346, 44.9099, 58.2893, 82.9459, 131.191", \
            "30.8429, 33.8628, 38.8626, 46.8395, 60.2186, 84.877, 133.123", \
            "33.787, 36.7761, 41.7682, 49.7389, 63.1196, 87.778, 136.025", \
            "37.3617, 40.3535, 45.353, 53.315, 66.7078, 91.3745, 139.624", \
            "41.8206, 44.8162, 49.8007, 57.779, 71.1633, 95.8313, 144.084", \
            "46.614, 49.6105, 54.6065, 62.5989, 76.0057, 100.685, 148.941" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.1544, 15.921, 22.6069, 34.963, 59.3769, 109.195, 211.294", \
            "12.1594, 15.9279, 22.6116, 34.9669, 59.3788, 109.196, 211.294", \
            "12.2009, 15.8427, 22.5857, 34.943, 59.3869, 109.197, 211.294", \
            "12.1029, 15.9336, 22.6021, 34.9552, 59.3666, 109.194, 211.292", \
            "12.0836, 16.0007, 22.5477, 34.9815, 59.3878, 109.216, 211.301", \
            "12.3453, 16.0219, 22.6805, 35.0463, 59.4486, 109.224, 211.304", \
            "12.6773, 16.3448, 22.9633, 35.2527, 59.5741, 109.304, 211.351" \
          );
        }
      }
    }
  }
}
