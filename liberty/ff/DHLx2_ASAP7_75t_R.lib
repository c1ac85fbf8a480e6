/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DHLx2_ASAP7_75t_R at corner ff; header attributes as read from asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ff. */
library (DHLx2_ASAP7_75t_R_ff) {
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
  cell (DHLx2_ASAP7_75t_R) {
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
      capacitance : 0.508431;
      rise_capacitance : 0.508431;
      fall_capacitance : 0.508004;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.550896;
      rise_capacitance : 0.550896;
      fall_capacitance : 0.486122;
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
            "29.0923, 31.9218, 36.679, 45.0225, 60.7288, 91.7504, 153.536", \
            "30.5721, 33.4119, 38.1671, 46.508, 62.2157, 93.2346, 155.029", \
            "33.239, 36.0892, 40.8363, 49.1748, 64.8846, 95.9062, 157.711", \
            "37.2209, 40.0608, 44.8239, 53.1666, 68.8737, 99.8939, 161.72", \
            "42.8357, 45.6873, 50.42, 58.7561, 74.4718, 105.495, 167.346", \
            "50.0249, 52.8587, 57.6236, 65.9675, 81.6679, 112.685, 174.564", \
            "58.845, 61.6919, 66.4418, 74.7835, 90.49, 121.507, 183.402" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.1797, 14.4242, 22.6733, 39.3565, 73.4861, 142.807, 282.568", \
            "10.2758, 14.369, 22.6385, 39.3385, 73.482, 142.807, 282.566", \
            "10.2994, 14.4242, 22.6451, 39.3321, 73.4706, 142.809, 282.569", \
            "10.2484, 14.3504, 22.6302, 39.3387, 73.4815, 142.806, 282.565", \
            "10.2868, 14.3834, 22.5979, 39.3165, 73.4619, 142.814, 282.571", \
            "10.1875, 14.3958, 22.6588, 39.3548, 73.4874, 142.806, 282.564", \
            "10.2425, 14.4079, 22.6139, 39.3222, 73.4725, 142.812, 282.568" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "27.8751, 30.7823, 35.4454, 43.2916, 57.518, 85.2177, 140.383", \
            "29.3285, 32.2226, 36.8885, 44.7346, 58.9603, 86.6608, 141.827", \
            "31.945, 34.84, 39.5074, 47.3517, 61.5791, 89.2803, 144.448", \
            "36.2739, 39.1646, 43.8323, 51.6827, 65.9136, 93.6188, 148.788", \
            "42.2514, 45.1695, 49.8329, 57.688, 71.9358, 99.6401, 154.809", \
            "50.4715, 53.3998, 58.0843, 65.9607, 80.2104, 107.921, 163.095", \
            "61.3107, 64.2614, 68.9988, 76.9115, 91.1891, 118.911, 174.089" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.2071, 13.6522, 20.5579, 34.2633, 62.2522, 119.464, 235.376", \
            "10.2272, 13.6325, 20.5803, 34.2764, 62.261, 119.47, 235.374", \
            "10.1838, 13.728, 20.6154, 34.274, 62.2616, 119.471, 235.371", \
            "10.185, 13.6557, 20.5887, 34.2662, 62.256, 119.469, 235.373", \
            "10.1778, 13.7853, 20.6219, 34.2761, 62.2653, 119.487, 235.385", \
            "10.4491, 14.0441, 20.8057, 34.3938, 62.3291, 119.5, 235.394", \
            "10.9724, 14.4085, 21.1631, 34.6713, 62.4899, 119.577, 235.409" \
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
            "18.6005, 21.4518, 26.2158, 34.5614, 50.2578, 81.274, 143.034", \
            "19.6852, 22.5344, 27.2967, 35.6453, 51.3446, 82.3633, 144.132", \
            "21.5732, 24.4221, 29.1787, 37.52, 53.2325, 84.254, 146.038", \
            "24.8192, 27.665, 32.4843, 40.8623, 56.5805, 87.6054, 149.415", \
            "29.9311, 32.9241, 37.8491, 46.318, 62.1041, 93.1415, 154.987", \
            "37.0939, 40.2988, 45.4293, 54.0321, 69.8627, 100.971, 162.868", \
            "46.2838, 49.9431, 55.5288, 64.4376, 80.3852, 111.475, 173.437" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.1201, 14.4795, 22.6693, 39.3321, 73.4641, 142.796, 282.57", \
            "10.1417, 14.4855, 22.6715, 39.3308, 73.4626, 142.796, 282.57", \
            "10.1921, 14.4264, 22.618, 39.289, 73.444, 142.798, 282.569", \
            "10.2812, 14.6889, 22.852, 39.438, 73.5416, 142.822, 282.572", \
            "11.3653, 15.4707, 23.5381, 39.9818, 73.8543, 142.983, 282.62", \
            "12.7809, 16.9052, 24.7679, 40.8871, 74.4479, 143.29, 282.788", \
            "15.5541, 19.7795, 27.363, 42.8169, 75.606, 143.909, 283.064" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.1908, 24.1117, 28.8048, 36.6352, 50.8621, 78.5745, 133.758", \
            "22.3607, 25.2803, 29.9725, 37.8045, 52.0326, 79.7458, 134.929", \
            "24.4582, 27.3693, 32.0643, 39.8985, 54.1313, 81.8475, 137.033", \
            "28.3649, 31.2752, 35.987, 43.8313, 58.0701, 85.7927, 140.98", \
            "34.811, 37.8641, 42.7338, 50.7108, 65.0199, 92.7588, 147.948", \
            "44.5339, 47.8428, 53.004, 61.2161, 75.6678, 103.485, 158.68", \
            "59.0103, 62.7281, 68.3803, 77.0118, 91.6956, 119.534, 174.763" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.92775, 13.8028, 20.5965, 34.2165, 62.2124, 119.437, 235.372", \
            "9.9569, 13.8046, 20.5951, 34.219, 62.2095, 119.437, 235.372", \
            "9.91653, 13.7955, 20.6016, 34.2246, 62.2146, 119.435, 235.371", \
            "10.3533, 13.8575, 20.7032, 34.3522, 62.2759, 119.458, 235.371", \
            "11.1833, 14.8028, 21.573, 34.9706, 62.6787, 119.654, 235.433", \
            "12.787, 16.4338, 23.0567, 36.1704, 63.5346, 120.156, 235.687", \
            "15.3523, 19.1315, 25.6137, 38.3622, 65.0397, 121.004, 236.087" \
          );
        }
      }
    }
  }
}
