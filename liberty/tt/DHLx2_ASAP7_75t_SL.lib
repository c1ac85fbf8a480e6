/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DHLx2_ASAP7_75t_SL at corner tt; header attributes as read from asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/tt. */
library (DHLx2_ASAP7_75t_SL_tt) {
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
      capacitance : 0.499133;
      rise_capacitance : 0.499133;
      fall_capacitance : 0.49869;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.555831;
      rise_capacitance : 0.555831;
      fall_capacitance : 0.489387;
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
            "27.0567, 29.8675, 34.838, 43.8081, 60.9691, 95.0345, 162.897", \
            "28.1059, 30.9169, 35.8855, 44.8565, 62.0162, 96.0821, 163.955", \
            "29.928, 32.7468, 37.7054, 46.6855, 63.8389, 97.9061, 165.798", \
            "32.2092, 35.0189, 39.9614, 48.9441, 66.0964, 100.167, 168.091", \
            "35.2023, 38.0238, 42.9731, 51.9472, 69.0999, 103.17, 171.137", \
            "38.4789, 41.2958, 46.2519, 55.2127, 72.3663, 106.431, 174.447", \
            "40.9999, 43.8092, 48.7395, 57.7043, 74.8422, 108.898, 176.953" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.2133, 15.8396, 24.9198, 43.5483, 81.7906, 159.49, 316.073", \
            "11.2287, 15.8263, 24.9167, 43.545, 81.79, 159.492, 316.072", \
            "11.23, 15.7075, 24.8807, 43.5112, 81.7794, 159.494, 316.07", \
            "11.0405, 15.6543, 24.8546, 43.4913, 81.7597, 159.492, 316.071", \
            "11.153, 15.6921, 24.877, 43.4978, 81.7615, 159.489, 316.072", \
            "11.1366, 15.7824, 24.8423, 43.5014, 81.7623, 159.475, 316.068", \
            "11.0795, 15.6098, 24.7911, 43.4299, 81.7108, 159.46, 316.05" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.4039, 28.3113, 33.1383, 41.3974, 56.4154, 85.7062, 144.109", \
            "26.3207, 29.2254, 34.0542, 42.3135, 57.3291, 86.6228, 145.025", \
            "28.0634, 30.9497, 35.7853, 44.0461, 59.0664, 88.359, 146.762", \
            "30.5754, 33.4434, 38.2628, 46.5171, 61.5345, 90.8242, 149.226", \
            "33.6659, 36.5561, 41.4003, 49.6684, 64.6982, 93.9926, 152.394", \
            "37.2805, 40.1843, 45.0631, 53.373, 68.4182, 97.706, 156.107", \
            "40.2262, 43.2147, 48.1639, 56.5596, 71.6454, 100.939, 159.337" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.6303, 15.2479, 22.6116, 37.2483, 67.3882, 129.19, 254.652", \
            "11.6236, 15.2622, 22.5958, 37.241, 67.3907, 129.191, 254.651", \
            "11.5047, 15.2815, 22.5639, 37.2285, 67.3821, 129.194, 254.649", \
            "11.5798, 15.3828, 22.638, 37.2749, 67.4053, 129.204, 254.65", \
            "11.9267, 15.6421, 22.8673, 37.3942, 67.4928, 129.239, 254.667", \
            "12.4665, 16.2644, 23.3509, 37.7481, 67.7019, 129.342, 254.695", \
            "13.7932, 17.3579, 24.3735, 38.5767, 68.233, 129.594, 254.803" \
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
            "17.324, 20.164, 25.1607, 34.1299, 51.2927, 85.3514, 153.184", \
            "17.8316, 20.6719, 25.6626, 34.6493, 51.8102, 85.8748, 153.72", \
            "18.7648, 21.5673, 26.5287, 35.4817, 52.638, 86.6955, 154.556", \
            "20.2976, 23.148, 28.1159, 37.1136, 54.2537, 88.3054, 156.193", \
            "22.5999, 25.5308, 30.6113, 39.6728, 56.841, 90.8646, 158.777", \
            "25.2435, 28.3547, 33.7015, 43.0502, 60.419, 94.4875, 162.418", \
            "26.844, 30.3262, 36.1515, 46.097, 64.2084, 99.0356, 167.239" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.1555, 15.8354, 24.8852, 43.5289, 81.7732, 159.482, 316.073", \
            "11.2285, 15.7344, 24.8622, 43.5004, 81.7654, 159.486, 316.07", \
            "11.2288, 15.861, 24.9308, 43.5576, 81.7865, 159.486, 316.074", \
            "11.8426, 16.2968, 25.4173, 43.8126, 81.9159, 159.543, 316.079", \
            "13.293, 17.7052, 26.5602, 44.7803, 82.4989, 159.803, 316.162", \
            "16.2028, 20.6862, 29.386, 47.1609, 84.2751, 160.821, 316.593", \
            "21.4825, 25.9009, 34.5412, 52.2809, 88.9584, 164.43, 318.902" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.4891, 22.4068, 27.2577, 35.497, 50.51, 79.8041, 138.209", \
            "20.092, 23.0005, 27.8608, 36.1037, 51.1174, 80.4186, 138.825", \
            "21.4004, 24.2814, 29.124, 37.3599, 52.3796, 81.6733, 140.081", \
            "24.1632, 27.0389, 31.9051, 40.1502, 55.1596, 84.4408, 142.839", \
            "29.2179, 32.2073, 37.2114, 45.5911, 60.6627, 89.9395, 148.319", \
            "37.9227, 41.1626, 46.4597, 55.1627, 70.4471, 99.7897, 158.154", \
            "51.9376, 55.5708, 61.5022, 70.9865, 87.1056, 117.044, 175.574" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.6706, 15.2858, 22.635, 37.2525, 67.3608, 129.164, 254.648", \
            "11.6209, 15.3052, 22.5795, 37.2205, 67.3597, 129.161, 254.646", \
            "11.5685, 15.3967, 22.6405, 37.2434, 67.3559, 129.167, 254.648", \
            "12.1427, 16.0096, 23.0704, 37.5329, 67.5014, 129.219, 254.655", \
            "13.7674, 17.3539, 24.3419, 38.5517, 68.1776, 129.552, 254.752", \
            "16.7445, 20.414, 27.2069, 40.9688, 69.9297, 130.529, 255.169", \
            "22.2161, 25.9464, 32.7214, 46.3169, 74.5396, 133.843, 257.065" \
          );
        }
      }
    }
  }
}
