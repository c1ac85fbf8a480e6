/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DHLx2_ASAP7_75t_SL at corner ss; header attributes as read from asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ss. */
library (DHLx2_ASAP7_75t_SL_ss) {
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
      capacitance : 0.466521;
      rise_capacitance : 0.465817;
      fall_capacitance : 0.466521;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512497;
      rise_capacitance : 0.512497;
      fall_capacitance : 0.450665;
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
            "36.8401, 41.0008, 48.3494, 61.718, 87.4341, 138.529, 240.008", \
            "37.9147, 42.0755, 49.4232, 62.7926, 88.5083, 139.605, 241.108", \
            "40.1623, 44.3237, 51.6714, 65.04, 90.755, 141.854, 243.404", \
            "43.4391, 47.6045, 54.9671, 68.3313, 94.0447, 145.153, 246.78", \
            "47.9324, 52.0621, 59.4221, 72.7891, 98.504, 149.613, 251.356", \
            "53.2848, 57.4399, 64.7849, 78.1474, 103.851, 154.956, 256.852", \
            "58.8617, 62.9992, 70.3414, 83.6886, 109.377, 160.476, 262.511" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.1322, 23.0726, 36.8873, 65.1026, 122.88, 240.062, 475.959", \
            "16.1379, 23.0759, 36.8838, 65.1042, 122.881, 240.062, 475.959", \
            "16.1372, 23.0747, 36.8827, 65.1042, 122.881, 240.062, 475.959", \
            "15.9553, 23.0854, 36.8695, 65.1096, 122.878, 240.056, 475.956", \
            "15.9959, 23.0089, 36.8574, 65.0851, 122.876, 240.061, 475.957", \
            "16.0994, 23.0318, 36.8499, 65.0753, 122.86, 240.048, 475.951", \
            "16.0063, 22.9605, 36.799, 65.0153, 122.816, 240.014, 475.931" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "35.2554, 39.432, 46.3288, 57.9508, 78.8777, 119.484, 200.311", \
            "36.2993, 40.4755, 47.3724, 58.995, 79.9214, 120.527, 201.356", \
            "38.3069, 42.48, 49.3751, 60.9999, 81.9249, 122.532, 203.363", \
            "41.6156, 45.7855, 52.6793, 64.3056, 85.2346, 125.842, 206.68", \
            "46.0324, 50.203, 57.1007, 68.7481, 89.6805, 130.285, 211.125", \
            "51.5325, 55.727, 62.6719, 74.3516, 95.2971, 135.908, 216.75", \
            "57.341, 61.6174, 68.6847, 80.4769, 101.481, 142.094, 222.936" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.8583, 22.0408, 32.2024, 52.285, 93.531, 178.196, 350.315", \
            "16.8524, 22.0216, 32.2021, 52.2856, 93.5299, 178.195, 350.316", \
            "16.8203, 22.0092, 32.1973, 52.2852, 93.5252, 178.193, 350.317", \
            "16.8874, 22.1493, 32.2007, 52.2741, 93.5309, 178.194, 350.313", \
            "17.1213, 22.3762, 32.4901, 52.4817, 93.6418, 178.238, 350.325", \
            "18.1083, 23.1782, 33.1, 52.9133, 93.8965, 178.362, 350.371", \
            "19.824, 24.8082, 34.5301, 54.0214, 94.6055, 178.72, 350.509" \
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
            "23.3993, 27.6023, 34.996, 48.3706, 74.0856, 125.174, 226.571", \
            "24.0424, 28.2435, 35.6318, 49.0117, 74.7329, 125.822, 227.244", \
            "25.0869, 29.2735, 36.6596, 50.0356, 75.7524, 126.847, 228.313", \
            "27.1691, 31.3517, 38.7216, 52.0696, 77.7679, 128.854, 230.388", \
            "30.5001, 34.7869, 42.275, 55.7016, 81.3598, 132.4, 234.028", \
            "34.694, 39.2535, 47.0907, 60.8715, 86.7355, 137.755, 239.451", \
            "38.7094, 43.7701, 52.2884, 66.9096, 93.7481, 145.509, 247.434" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.9434, 23.0291, 36.8175, 65.0715, 122.851, 240.05, 475.957", \
            "16.0824, 23.0025, 36.828, 65.0653, 122.848, 240.053, 475.958", \
            "15.9947, 23.038, 36.846, 65.0741, 122.855, 240.047, 475.956", \
            "16.6132, 23.5578, 37.2121, 65.2773, 122.935, 240.071, 475.958", \
            "18.5269, 25.2778, 38.7154, 66.3409, 123.523, 240.271, 475.988", \
            "22.2509, 29.0842, 42.3195, 69.3443, 125.584, 241.367, 476.382", \
            "29.3528, 36.112, 49.3526, 76.2111, 131.531, 245.592, 478.817" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "27.8391, 32.0371, 38.9689, 50.5496, 71.4557, 112.027, 192.704", \
            "28.3802, 32.5775, 39.5145, 51.0942, 72.0041, 112.58, 193.261", \
            "29.5107, 33.6936, 40.6221, 52.2072, 73.1163, 113.699, 194.394", \
            "32.2913, 36.4335, 43.3317, 54.9036, 75.8027, 116.385, 197.097", \
            "37.7507, 42.0426, 49.1164, 60.7832, 81.7002, 122.26, 202.982", \
            "47.1773, 51.7383, 59.2047, 71.2952, 92.4895, 133.109, 213.828", \
            "62.2214, 67.3382, 75.6267, 88.7138, 110.853, 152.047, 232.955" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.9289, 22.2273, 32.2185, 52.2806, 93.4936, 178.161, 350.312", \
            "16.9567, 22.1581, 32.2583, 52.3096, 93.4999, 178.164, 350.315", \
            "16.8767, 22.238, 32.1855, 52.2715, 93.4832, 178.154, 350.312", \
            "17.4199, 22.548, 32.4629, 52.4338, 93.561, 178.177, 350.318", \
            "19.3164, 24.358, 34.0639, 53.5803, 94.2204, 178.437, 350.375", \
            "23.1046, 28.1907, 37.5695, 56.551, 96.342, 179.596, 350.829", \
            "30.2908, 35.3938, 44.7065, 63.241, 101.908, 183.386, 352.834" \
          );
        }
      }
    }
  }
}
