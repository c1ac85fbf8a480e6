/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DLLx1_ASAP7_75t_R at corner ff; header attributes as read from asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ff. */
library (DLLx1_ASAP7_75t_R_ff) {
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
  cell (DLLx1_ASAP7_75t_R) {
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
      capacitance : 0.511029;
      rise_capacitance : 0.511029;
      fall_capacitance : 0.509632;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.554868;
      rise_capacitance : 0.554868;
      fall_capacitance : 0.490192;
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
            "20.8294, 23.4248, 27.9162, 36.0032, 51.4946, 82.2703, 143.747", \
            "22.4107, 25.007, 29.5105, 37.5991, 53.0821, 83.8619, 145.336", \
            "25.2318, 27.8448, 32.3482, 40.438, 55.9217, 86.7007, 148.178", \
            "29.9491, 32.5736, 37.0774, 45.1741, 60.6651, 91.4451, 152.927", \
            "36.7379, 39.3828, 43.9291, 52.0484, 67.5671, 98.3547, 159.843", \
            "46.235, 48.9034, 53.5093, 61.6904, 77.2176, 108.017, 169.513", \
            "59.6491, 62.3837, 67.0438, 75.3052, 90.8858, 121.695, 183.196" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.34543, 13.5706, 21.6904, 38.2595, 72.0768, 140.548, 278.342", \
            "9.43709, 13.4819, 21.6928, 38.2309, 72.0794, 140.543, 278.343", \
            "9.48294, 13.4754, 21.6317, 38.2341, 72.0658, 140.544, 278.342", \
            "9.40135, 13.507, 21.6363, 38.2575, 72.0566, 140.547, 278.341", \
            "9.8066, 13.7585, 21.8225, 38.3736, 72.1337, 140.572, 278.348", \
            "10.1283, 14.0892, 22.1802, 38.5628, 72.2648, 140.614, 278.358", \
            "10.6396, 14.7262, 22.639, 38.9115, 72.4817, 140.724, 278.382" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.2744, 32.8458, 37.1187, 44.5779, 58.5212, 86.0335, 140.942", \
            "31.8749, 34.4464, 38.7216, 46.1845, 60.1277, 87.6394, 142.547", \
            "34.6775, 37.261, 41.5353, 48.9976, 62.9414, 90.4547, 145.361", \
            "39.0778, 41.6622, 45.9397, 53.4032, 67.3456, 94.8575, 149.764", \
            "45.5938, 48.1682, 52.4162, 59.8908, 73.837, 101.349, 156.26", \
            "54.4919, 57.086, 61.3674, 68.8275, 82.7697, 110.278, 165.186", \
            "67.0475, 69.623, 73.9045, 81.3725, 95.3175, 122.825, 177.732" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.14867, 12.5816, 19.1991, 32.704, 60.3987, 116.891, 230.966", \
            "9.12905, 12.5187, 19.1648, 32.6831, 60.4094, 116.889, 230.97", \
            "9.09164, 12.4681, 19.2274, 32.6785, 60.3988, 116.886, 230.971", \
            "9.10844, 12.4637, 19.2202, 32.6755, 60.4023, 116.884, 230.971", \
            "8.92033, 12.3759, 19.1266, 32.6658, 60.3891, 116.899, 230.975", \
            "9.06281, 12.514, 19.209, 32.6815, 60.3861, 116.891, 230.968", \
            "9.09546, 12.5409, 19.1793, 32.7061, 60.4097, 116.902, 230.965" \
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
            "15.8388, 18.4369, 22.9062, 30.9679, 46.4501, 77.2344, 138.71", \
            "16.9219, 19.5154, 23.9883, 32.0558, 47.5446, 78.3333, 139.812", \
            "18.7825, 21.3412, 25.8035, 33.8699, 49.3608, 80.1517, 141.632", \
            "21.6664, 24.3129, 28.8308, 36.9531, 52.4666, 83.2667, 144.757", \
            "26.055, 28.7946, 33.4386, 41.6441, 57.2404, 88.0658, 149.569", \
            "31.9928, 34.9514, 39.7942, 48.1125, 63.7266, 94.6276, 156.182", \
            "39.4432, 42.8355, 48.1204, 56.7332, 72.4679, 103.375, 164.986" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.57704, 13.4718, 21.5763, 38.1493, 72.0058, 140.519, 278.338", \
            "9.56708, 13.4681, 21.5771, 38.1401, 72.0037, 140.518, 278.338", \
            "9.45749, 13.4595, 21.6168, 38.1371, 72.0115, 140.518, 278.339", \
            "9.88765, 13.7589, 21.885, 38.341, 72.0911, 140.554, 278.346", \
            "10.5954, 14.6125, 22.5343, 38.8123, 72.4024, 140.714, 278.41", \
            "12.0972, 15.9139, 23.5599, 39.5834, 72.8671, 140.952, 278.558", \
            "14.5115, 18.4982, 25.9023, 41.2486, 73.876, 141.459, 278.81" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.895, 20.5104, 24.8328, 32.2747, 46.2083, 73.7183, 128.506", \
            "19.0291, 21.6417, 25.9653, 33.4105, 47.3468, 74.8594, 129.656", \
            "21.1311, 23.7327, 28.052, 35.4982, 49.4421, 76.9613, 131.775", \
            "24.722, 27.3373, 31.7143, 39.2056, 53.1626, 80.6869, 135.529", \
            "30.3717, 33.1781, 37.7155, 45.3461, 59.3965, 86.9461, 141.83", \
            "38.9722, 41.9914, 46.803, 54.6296, 68.7627, 96.3943, 151.347", \
            "51.7475, 55.2087, 60.4839, 68.6831, 82.9936, 110.633, 165.646" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.17936, 12.6215, 19.2126, 32.7071, 60.3675, 116.863, 230.969", \
            "9.18328, 12.6258, 19.2148, 32.7074, 60.3667, 116.862, 230.968", \
            "9.0783, 12.5577, 19.1789, 32.676, 60.3549, 116.86, 230.969", \
            "9.31006, 12.8245, 19.4554, 32.7881, 60.465, 116.886, 230.98", \
            "10.2564, 13.7879, 20.2701, 33.4511, 60.8627, 117.102, 231.045", \
            "11.6192, 15.1233, 21.5497, 34.4594, 61.5267, 117.475, 231.257", \
            "13.9136, 17.4301, 23.7688, 36.2762, 62.6656, 118.077, 231.54" \
          );
        }
      }
    }
  }
}
