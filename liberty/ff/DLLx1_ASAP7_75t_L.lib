/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DLLx1_ASAP7_75t_L at corner ff; header attributes as read from asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ff. */
library (DLLx1_ASAP7_75t_L_ff) {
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
  cell (DLLx1_ASAP7_75t_L) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.532968;
      rise_capacitance : 0.532968;
      fall_capacitance : 0.531208;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.590699;
      rise_capacitance : 0.590699;
      fall_capacitance : 0.52503;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3927, 19.6158, 23.5021, 30.5241, 43.973, 70.7166, 124.141", \
            "18.6273, 20.852, 24.7403, 31.7672, 45.213, 71.9581, 125.382", \
            "20.854, 23.0901, 26.9944, 34.0362, 47.4937, 74.2474, 127.677", \
            "24.2438, 26.403, 30.3205, 37.3891, 50.857, 77.6006, 131.033", \
            "29.2635, 31.5073, 35.4238, 42.493, 55.969, 82.7165, 136.152", \
            "36.8862, 39.1589, 43.1123, 50.2374, 63.7363, 90.4878, 143.929", \
            "48.5759, 50.8771, 54.8765, 62.0632, 75.6161, 102.387, 155.829" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.3978, 12.0755, 19.2895, 33.9734, 64.0314, 124.907, 247.427", \
            "8.36592, 12.102, 19.2776, 33.964, 64.0349, 124.907, 247.427", \
            "8.37765, 12.104, 19.2737, 33.9548, 64.0293, 124.905, 247.426", \
            "8.437, 12.1712, 19.304, 33.9947, 64.0739, 124.92, 247.424", \
            "8.83319, 12.4389, 19.483, 34.1533, 64.1307, 124.945, 247.435", \
            "9.09254, 12.723, 19.7204, 34.3153, 64.2741, 125.008, 247.444", \
            "9.71046, 13.1408, 20.2319, 34.6818, 64.5101, 125.149, 247.492" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.8638, 27.108, 30.865, 37.4092, 49.6052, 73.6505, 121.655", \
            "26.1459, 28.394, 32.153, 38.696, 50.8918, 74.9376, 122.942", \
            "28.3622, 30.6124, 34.3727, 40.9149, 53.109, 77.1534, 125.158", \
            "31.5285, 33.7737, 37.5229, 44.0635, 56.2649, 80.313, 128.319", \
            "36.378, 38.6351, 42.3933, 48.9328, 61.1223, 85.1712, 133.177", \
            "43.8617, 46.1018, 49.8558, 56.3973, 68.5912, 92.6339, 140.637", \
            "55.4104, 57.6239, 61.3503, 67.8882, 80.0821, 104.124, 152.129" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.5435, 11.5288, 17.416, 29.4379, 54.2284, 104.914, 207.364", \
            "8.5501, 11.4925, 17.4344, 29.4445, 54.2365, 104.915, 207.366", \
            "8.5452, 11.4935, 17.4263, 29.4414, 54.2346, 104.915, 207.365", \
            "8.28046, 11.3452, 17.3303, 29.3699, 54.2269, 104.912, 207.366", \
            "8.4478, 11.4092, 17.391, 29.3949, 54.2382, 104.912, 207.37", \
            "8.4912, 11.4275, 17.3776, 29.4157, 54.2215, 104.915, 207.365", \
            "8.35883, 11.3935, 17.2483, 29.3278, 54.1811, 104.909, 207.364" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2478, 15.482, 19.3602, 26.3606, 39.8149, 66.5605, 119.987", \
            "13.9553, 16.1769, 20.0479, 27.0526, 40.5201, 67.2665, 120.701", \
            "14.8911, 17.133, 21.0313, 28.0541, 41.5057, 68.2601, 121.689", \
            "16.4351, 18.7192, 22.6616, 29.7179, 43.2108, 69.9624, 123.402", \
            "18.4922, 20.8636, 24.9009, 32.051, 45.5871, 72.3871, 125.832", \
            "20.9115, 23.465, 27.7419, 35.0969, 48.7619, 75.6124, 129.122", \
            "22.6596, 25.5235, 30.2419, 38.0833, 52.2303, 79.5289, 133.194" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.64086, 12.129, 19.3316, 33.9642, 63.9881, 124.888, 247.423", \
            "8.66992, 12.0826, 19.2691, 33.9469, 63.9561, 124.882, 247.421", \
            "8.62242, 12.3398, 19.3624, 33.9941, 64.0263, 124.895, 247.423", \
            "9.22926, 12.7821, 19.7404, 34.3029, 64.1667, 124.954, 247.438", \
            "10.1123, 13.5799, 20.5009, 34.8475, 64.5366, 125.15, 247.531", \
            "11.4834, 15.1638, 22.0672, 36.1011, 65.4222, 125.668, 247.769", \
            "14.0098, 18.0008, 24.8835, 38.8736, 67.8444, 127.436, 248.919" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.6801, 16.9532, 20.7491, 27.2866, 39.4727, 63.5161, 111.478", \
            "15.4894, 17.7639, 21.5579, 28.1043, 40.2974, 64.3449, 112.313", \
            "16.9776, 19.2454, 23.0284, 29.5596, 41.7499, 65.7959, 113.767", \
            "19.5025, 21.8568, 25.721, 32.3198, 44.5419, 68.5937, 116.574", \
            "23.934, 26.3762, 30.3866, 37.1091, 49.41, 73.5028, 121.5", \
            "31.3738, 33.9984, 38.269, 45.2317, 57.6564, 81.7971, 129.866", \
            "43.2572, 46.218, 51.0005, 58.5116, 71.4407, 95.9146, 144.087" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.53165, 11.5805, 17.404, 29.4317, 54.2066, 104.892, 207.362", \
            "8.40813, 11.5314, 17.3463, 29.3742, 54.1811, 104.882, 207.359", \
            "8.42, 11.4633, 17.4639, 29.4478, 54.2415, 104.897, 207.366", \
            "9.04177, 11.8496, 17.8931, 29.7599, 54.4099, 104.97, 207.383", \
            "9.76323, 12.9116, 18.7147, 30.4544, 54.8509, 105.207, 207.489", \
            "11.3374, 14.4335, 20.2088, 31.6155, 55.6754, 105.676, 207.711", \
            "13.93, 17.2883, 23.0605, 34.414, 57.9462, 107.242, 208.605" \
          );
        }
      }
    }
  }
}
