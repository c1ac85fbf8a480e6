/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DHLx2_ASAP7_75t_R at corner ss; header attributes as read from asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ss. */
library (DHLx2_ASAP7_75t_R_ss) {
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
      capacitance : 0.440468;
      rise_capacitance : 0.43969;
      fall_capacitance : 0.440468;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.461398;
      rise_capacitance : 0.461398;
      fall_capacitance : 0.396532;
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
            "60.953, 67.5761, 78.8561, 99.0517, 137.905, 214.974, 367.943", \
            "62.5737, 69.1951, 80.4778, 100.673, 139.527, 216.601, 369.602", \
            "65.8526, 72.4775, 83.7533, 103.95, 142.805, 219.886, 372.95", \
            "72.3722, 78.9976, 90.2736, 110.469, 149.323, 226.419, 379.594", \
            "83.7215, 90.3482, 101.63, 121.823, 160.672, 237.786, 391.139", \
            "100.522, 107.145, 118.437, 138.63, 177.477, 254.605, 408.193", \
            "124.555, 131.194, 142.492, 162.686, 201.528, 278.657, 432.477" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.1023, 32.4207, 52.5256, 93.293, 176.399, 344.628, 682.893", \
            "22.1137, 32.3798, 52.5071, 93.2925, 176.394, 344.627, 682.892", \
            "22.0308, 32.435, 52.5203, 93.2954, 176.402, 344.627, 682.892", \
            "22.0343, 32.4341, 52.5202, 93.2949, 176.403, 344.627, 682.892", \
            "22.0903, 32.4232, 52.5224, 93.2924, 176.401, 344.627, 682.891", \
            "22.0688, 32.3598, 52.4791, 93.2903, 176.399, 344.625, 682.89", \
            "22.1033, 32.3884, 52.5048, 93.305, 176.398, 344.619, 682.886" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "60.46, 67.0424, 77.4737, 94.7369, 125.971, 186.772, 307.009", \
            "62.1093, 68.6952, 79.1266, 96.3895, 127.624, 188.427, 308.687", \
            "65.4179, 71.9996, 82.4297, 99.6926, 130.929, 191.736, 312.04", \
            "71.7898, 78.3722, 88.8015, 106.065, 137.302, 198.118, 318.504", \
            "83.0193, 89.5903, 100.018, 117.287, 148.527, 209.358, 329.884", \
            "100.412, 106.997, 117.444, 134.731, 165.984, 226.833, 347.564", \
            "126.248, 132.868, 143.339, 160.664, 191.949, 252.831, 373.779" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.0774, 29.9634, 44.718, 73.4745, 132.03, 251.765, 494.466", \
            "22.0343, 30.0233, 44.7376, 73.4636, 132.034, 251.769, 494.466", \
            "22.0559, 30.0236, 44.717, 73.4809, 132.017, 251.761, 494.463", \
            "22.0415, 30.0375, 44.7129, 73.4802, 132.015, 251.761, 494.462", \
            "22.0828, 30.0349, 44.7342, 73.4852, 132.021, 251.759, 494.46", \
            "22.1866, 30.2616, 44.8803, 73.567, 132.073, 251.78, 494.462", \
            "22.7268, 30.6699, 45.1953, 73.7655, 132.198, 251.85, 494.491" \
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
            "37.7868, 44.4562, 55.7751, 75.9643, 114.801, 191.816, 344.608", \
            "39.3325, 46.0027, 57.3189, 77.5121, 116.349, 193.37, 346.198", \
            "42.0459, 48.7091, 60.0282, 80.2228, 119.06, 196.095, 348.988", \
            "46.7902, 53.4432, 64.7625, 84.964, 123.809, 200.869, 353.879", \
            "55.8788, 62.5624, 73.9016, 94.12, 132.982, 210.08, 363.285", \
            "71.0008, 78.0292, 89.6632, 110.046, 148.939, 226.073, 379.547", \
            "93.6698, 101.395, 113.644, 134.372, 173.409, 250.606, 404.334" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.0694, 32.3534, 52.4447, 93.2668, 176.367, 344.619, 682.892", \
            "21.9874, 32.3879, 52.4597, 93.2651, 176.371, 344.621, 682.893", \
            "22.0631, 32.3965, 52.4768, 93.261, 176.371, 344.622, 682.893", \
            "22.1011, 32.3983, 52.485, 93.263, 176.368, 344.621, 682.893", \
            "22.6155, 32.7831, 52.7141, 93.3773, 176.405, 344.63, 682.894", \
            "24.8241, 34.8319, 54.3216, 94.4017, 176.915, 344.796, 682.926", \
            "29.303, 39.05, 57.8072, 96.8732, 178.318, 345.433, 683.212" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "47.3707, 53.9945, 64.5262, 81.7302, 112.906, 173.105, 291.473", \
            "48.7344, 55.3586, 65.8917, 83.0991, 114.287, 174.523, 292.952", \
            "51.0368, 57.6585, 68.1933, 85.4056, 116.612, 176.919, 295.465", \
            "55.2205, 61.8334, 72.3674, 89.5853, 120.815, 181.237, 299.999", \
            "63.5332, 70.1334, 80.6733, 97.9065, 129.167, 189.76, 308.911", \
            "77.4511, 84.4412, 95.3627, 112.825, 144.176, 204.96, 324.731", \
            "96.8357, 104.569, 116.35, 134.546, 166.333, 227.363, 347.828" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.9492, 30.1585, 44.78, 73.5027, 131.994, 251.791, 494.513", \
            "21.9945, 30.1566, 44.7663, 73.5118, 131.986, 251.788, 494.51", \
            "22.0078, 30.1591, 44.7661, 73.5148, 131.98, 251.78, 494.505", \
            "21.9703, 30.1829, 44.8014, 73.5098, 131.984, 251.766, 494.498", \
            "22.3057, 30.3034, 44.9244, 73.5789, 132.012, 251.756, 494.491", \
            "24.7712, 32.6896, 46.8741, 74.9672, 132.771, 252.052, 494.581", \
            "29.3533, 37.3698, 51.2977, 78.6766, 135.355, 253.472, 495.204" \
          );
        }
      }
    }
  }
}
