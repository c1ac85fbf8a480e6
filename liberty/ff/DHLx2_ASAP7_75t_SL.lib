/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DHLx2_ASAP7_75t_SL at corner ff; header attributes as read from asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ff. */
library (DHLx2_ASAP7_75t_SL_ff) {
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
  cell (DHLx2_ASAP7_75t_SL) {
    area : 0.23328;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.549265;
      rise_capacitance : 0.549265;
      fall_capacitance : 0.549069;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.628325;
      rise_capacitance : 0.628325;
      fall_capacitance : 0.556888;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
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
            "21.4266, 23.4714, 27.076, 33.5814, 45.9301, 70.4088, 119.274", \
            "22.399, 24.4443, 28.0462, 34.5526, 46.9015, 71.3773, 120.248", \
            "23.4163, 25.4611, 29.0776, 35.5887, 47.9528, 72.4346, 121.31", \
            "25.2388, 27.2352, 30.8519, 37.3799, 49.7368, 74.2176, 123.108", \
            "27.4018, 29.4358, 33.0167, 39.5335, 51.8802, 76.358, 125.262", \
            "29.4282, 31.4541, 35.0242, 41.5315, 53.8758, 78.3478, 127.269", \
            "30.122, 32.1422, 35.7139, 42.1999, 54.5368, 78.9998, 127.931" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.95555, 12.0968, 18.8469, 32.4469, 60.3917, 117.401, 232.428", \
            "8.99441, 12.152, 18.8635, 32.4492, 60.388, 117.398, 232.427", \
            "8.92716, 12.2645, 18.8112, 32.3767, 60.4034, 117.396, 232.428", \
            "8.75011, 11.9558, 18.7682, 32.3438, 60.3837, 117.4, 232.427", \
            "8.95222, 12.2898, 18.8171, 32.3903, 60.3924, 117.388, 232.424", \
            "8.92222, 12.2432, 18.773, 32.3389, 60.3641, 117.373, 232.417", \
            "8.89336, 12.022, 18.7431, 32.3427, 60.3104, 117.352, 232.4" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.7891, 21.946, 25.5776, 31.8491, 43.271, 65.5051, 109.863", \
            "20.5303, 22.6863, 26.3248, 32.5974, 44.016, 66.2511, 110.61", \
            "21.924, 24.0745, 27.711, 33.9938, 45.4136, 67.6576, 112.022", \
            "23.7019, 25.8214, 29.4396, 35.7381, 47.1688, 69.4034, 113.76", \
            "25.9303, 28.0828, 31.7297, 38.019, 49.4373, 71.6768, 116.033", \
            "28.1603, 30.3305, 34.0029, 40.3264, 51.7744, 74.0113, 118.362", \
            "29.1367, 31.3214, 35.0287, 41.4125, 52.8842, 75.1175, 119.469" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.19795, 11.8819, 17.6848, 29.0358, 52.5353, 100.713, 198.575", \
            "9.21694, 12.0227, 17.6805, 29.0191, 52.5274, 100.715, 198.576", \
            "9.28805, 12.0814, 17.5824, 29.0163, 52.498, 100.717, 198.571", \
            "9.07545, 11.9473, 17.7771, 29.1027, 52.572, 100.737, 198.58", \
            "9.59407, 12.491, 17.9457, 29.2697, 52.6461, 100.775, 198.594", \
            "10.1259, 12.9693, 18.4356, 29.6089, 52.8934, 100.909, 198.642", \
            "11.423, 14.1289, 19.3709, 30.4116, 53.4081, 101.188, 198.755" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.9003, 15.9647, 19.5969, 26.1078, 38.4704, 62.9485, 111.801", \
            "14.2231, 16.2863, 19.9083, 26.431, 38.7897, 63.2685, 112.134", \
            "14.8514, 16.911, 20.5355, 27.034, 39.3666, 63.8328, 112.692", \
            "16.0099, 18.0732, 21.7006, 28.217, 40.5698, 65.0229, 113.884", \
            "17.67, 19.81, 23.5142, 30.1163, 42.483, 66.9177, 115.764", \
            "19.158, 21.4886, 25.4282, 32.3139, 44.9823, 69.547, 118.385", \
            "18.8994, 21.5735, 25.9714, 33.3588, 46.6826, 72.1921, 121.639" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.95939, 12.2355, 18.8093, 32.3686, 60.3936, 117.393, 232.428", \
            "8.98772, 12.1628, 18.8202, 32.4074, 60.362, 117.385, 232.425", \
            "8.92249, 12.4064, 18.8571, 32.4832, 60.4212, 117.407, 232.429", \
            "9.96588, 12.9011, 19.522, 32.8748, 60.6678, 117.5, 232.452", \
            "11.3464, 14.4522, 20.8466, 33.9473, 61.3811, 117.869, 232.587", \
            "14.5401, 17.6808, 23.899, 36.7301, 63.6049, 119.352, 233.329", \
            "20.2034, 23.2862, 29.3807, 42.1787, 68.8898, 123.818, 236.561" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.0576, 17.2192, 20.8721, 27.1339, 38.5435, 60.7858, 105.151", \
            "15.5909, 17.7438, 21.3883, 27.6559, 39.0705, 61.3169, 105.687", \
            "16.8354, 18.961, 22.5755, 28.8152, 40.2153, 62.4471, 106.806", \
            "19.2739, 21.4495, 25.1155, 31.3844, 42.8023, 65.0239, 109.372", \
            "23.9726, 26.2201, 29.9904, 36.378, 47.8499, 70.0686, 114.389", \
            "31.8485, 34.3074, 38.3822, 45.1287, 56.8908, 79.2024, 123.51", \
            "44.4457, 47.2571, 51.8657, 59.3325, 71.9689, 95.1851, 139.891" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.28, 12.137, 17.6414, 29.0187, 52.4851, 100.688, 198.569", \
            "9.30227, 12.0852, 17.579, 28.9988, 52.4752, 100.692, 198.564", \
            "9.46049, 12.1717, 17.775, 29.0839, 52.5406, 100.705, 198.573", \
            "10.0308, 12.8154, 18.313, 29.5075, 52.7785, 100.809, 198.599", \
            "11.7316, 14.4225, 19.8054, 30.6641, 53.5628, 101.219, 198.747", \
            "15.2156, 17.8912, 22.9377, 33.5123, 55.7764, 102.6, 199.359", \
            "21.0802, 23.7584, 28.9143, 39.3356, 61.2224, 106.938, 202.219" \
          );
        }
      }
    }
  }
}
