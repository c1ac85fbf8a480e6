/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DHLx2_ASAP7_75t_L at corner ff; header attributes as read from asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ff. */
library (DHLx2_ASAP7_75t_L_ff) {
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
  cell (DHLx2_ASAP7_75t_L) {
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
      capacitance : 0.530088;
      rise_capacitance : 0.530088;
      fall_capacitance : 0.528871;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5866;
      rise_capacitance : 0.5866;
      fall_capacitance : 0.520916;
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
            "24.2644, 26.6747, 30.7682, 38.0078, 51.6715, 78.6543, 132.428", \
            "25.4486, 27.8566, 31.9498, 39.1875, 52.8516, 79.8352, 133.614", \
            "27.2634, 29.6819, 33.7806, 41.0303, 54.6886, 81.6668, 135.456", \
            "29.661, 32.0578, 36.1424, 43.3889, 57.0428, 84.0189, 137.824", \
            "32.6796, 35.0921, 39.1913, 46.4438, 60.096, 87.0743, 140.901", \
            "36.1495, 38.5455, 42.6404, 49.8929, 63.5435, 90.5235, 144.369", \
            "39.2307, 41.6205, 45.7004, 52.9308, 66.5864, 93.5624, 147.421" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.22684, 12.9859, 20.2388, 35.0418, 65.4103, 127.171, 251.738", \
            "9.21175, 12.979, 20.248, 35.0425, 65.4085, 127.172, 251.738", \
            "9.32922, 12.9945, 20.1749, 35.0267, 65.4154, 127.165, 251.737", \
            "9.07601, 12.8564, 20.1224, 35.0001, 65.4033, 127.162, 251.736", \
            "9.31982, 12.9816, 20.2059, 35.0126, 65.4109, 127.161, 251.736", \
            "9.14907, 12.9127, 20.2421, 35.0232, 65.4004, 127.166, 251.73", \
            "9.13115, 12.8821, 20.1681, 34.9869, 65.3776, 127.157, 251.728" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.8827, 25.3746, 29.46, 36.3477, 48.816, 73.0537, 121.343", \
            "23.9382, 26.4282, 30.5136, 37.4003, 49.8692, 74.1069, 122.396", \
            "25.8551, 28.3391, 32.4228, 39.3088, 51.7776, 76.0182, 124.308", \
            "28.508, 31.0008, 35.085, 41.9678, 54.4374, 78.6753, 126.964", \
            "31.8841, 34.3784, 38.4736, 45.3793, 57.8537, 82.1007, 130.391", \
            "36.054, 38.5705, 42.6882, 49.6206, 62.1105, 86.3538, 134.648", \
            "40.2861, 42.8606, 47.0378, 54.0272, 66.5501, 90.809, 139.104" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.32064, 12.5542, 18.687, 30.8614, 56.011, 107.463, 211.85", \
            "9.31368, 12.5657, 18.6881, 30.8676, 56.0081, 107.463, 211.851", \
            "9.42439, 12.6098, 18.6858, 30.8908, 55.9893, 107.467, 211.854", \
            "9.45035, 12.5598, 18.6953, 30.9127, 56.015, 107.47, 211.854", \
            "9.51539, 12.7435, 18.8479, 30.9674, 56.0792, 107.492, 211.864", \
            "9.79338, 13.0207, 19.0873, 31.197, 56.1955, 107.545, 211.88", \
            "10.6015, 13.8089, 19.693, 31.6659, 56.4777, 107.701, 211.942" \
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
            "15.5907, 18.0166, 22.1317, 29.3936, 43.0456, 70.0169, 123.775", \
            "16.2714, 18.6917, 22.812, 30.0738, 43.73, 70.7106, 124.476", \
            "17.4465, 19.8583, 23.9493, 31.1857, 44.8402, 71.8149, 125.588", \
            "19.2098, 21.6634, 25.8092, 33.1059, 46.7811, 73.7612, 127.555", \
            "21.8301, 24.3462, 28.5873, 35.9541, 49.6744, 76.683, 130.498", \
            "25.1158, 27.7808, 32.2282, 39.7822, 53.5963, 80.6307, 134.509", \
            "28.1624, 31.1259, 35.9725, 43.9783, 58.2182, 85.5856, 139.573" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.31999, 12.9746, 20.2043, 35.0235, 65.4008, 127.161, 251.735", \
            "9.19806, 12.9592, 20.2526, 35.0156, 65.3778, 127.161, 251.733", \
            "9.26067, 12.9575, 20.1993, 35.0322, 65.4073, 127.164, 251.737", \
            "9.72848, 13.4541, 20.6425, 35.3264, 65.5501, 127.225, 251.748", \
            "10.4958, 14.3447, 21.3705, 35.9359, 65.9299, 127.426, 251.837", \
            "12.1176, 16.0475, 23.0107, 37.2293, 66.8439, 127.936, 252.06", \
            "15.2082, 19.0659, 26.1109, 40.1704, 69.2905, 129.657, 253.095" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.3477, 19.8543, 23.9542, 30.8353, 43.2986, 67.5459, 115.847", \
            "18.162, 20.6619, 24.7666, 31.6494, 44.1184, 68.3693, 116.674", \
            "19.7616, 22.2289, 26.3163, 33.1895, 45.656, 69.9096, 118.213", \
            "22.5874, 25.1088, 29.2215, 36.1331, 48.6125, 72.8612, 121.16", \
            "27.4234, 30.0301, 34.3021, 41.3461, 53.9124, 78.1836, 126.477", \
            "35.5587, 38.3365, 42.8463, 50.1133, 62.8075, 87.1345, 135.463", \
            "48.6557, 51.7375, 56.7028, 64.4971, 77.6557, 102.241, 150.629" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.30474, 12.4784, 18.6431, 30.8715, 55.9956, 107.445, 211.85", \
            "9.31071, 12.5258, 18.6721, 30.8528, 55.9893, 107.436, 211.846", \
            "9.36819, 12.6076, 18.6638, 30.8786, 55.9547, 107.444, 211.851", \
            "9.66897, 12.9688, 19.0489, 31.1174, 56.1071, 107.493, 211.861", \
            "10.8071, 13.8322, 19.9076, 31.8589, 56.6365, 107.767, 211.967", \
            "12.2892, 15.6731, 21.5744, 33.224, 57.5889, 108.347, 212.239", \
            "15.4495, 18.7786, 24.7238, 36.1517, 60.0125, 109.924, 213.102" \
          );
        }
      }
    }
  }
}
