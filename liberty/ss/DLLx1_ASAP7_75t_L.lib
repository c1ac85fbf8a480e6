/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DLLx1_ASAP7_75t_L at corner ss; header attributes as read from asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ss. */
library (DLLx1_ASAP7_75t_L_ss) {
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
      capacitance : 0.454508;
      rise_capacitance : 0.453914;
      fall_capacitance : 0.454508;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.495195;
      rise_capacitance : 0.495195;
      fall_capacitance : 0.428667;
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
            "33.3401, 38.1204, 46.6445, 62.2661, 92.6465, 153.127, 273.556", \
            "34.6237, 39.4097, 47.9315, 63.5537, 93.9327, 154.413, 274.858", \
            "37.3079, 42.1054, 50.6223, 66.2479, 96.6246, 157.106, 277.58", \
            "42.2595, 47.0499, 55.5684, 71.2065, 101.59, 162.079, 282.608", \
            "49.7029, 54.4975, 63.0616, 78.7226, 109.115, 169.615, 290.223", \
            "59.7772, 64.6246, 73.2419, 88.9455, 119.369, 179.878, 300.589", \
            "73.7037, 78.6252, 87.3357, 103.135, 133.584, 194.1, 314.914" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.6864, 24.9552, 41.2167, 74.3007, 141.471, 277.022, 549.26", \
            "16.7117, 24.9491, 41.2174, 74.3068, 141.474, 277.021, 549.26", \
            "16.7432, 24.9532, 41.2063, 74.317, 141.478, 277.018, 549.259", \
            "16.757, 24.983, 41.2445, 74.3235, 141.48, 277.021, 549.26", \
            "17.0217, 25.2414, 41.4535, 74.4265, 141.534, 277.033, 549.262", \
            "17.6499, 25.7621, 41.8513, 74.7043, 141.68, 277.088, 549.276", \
            "18.5162, 26.5617, 42.5205, 75.1755, 141.963, 277.197, 549.288" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "50.1379, 54.682, 62.1982, 75.1686, 99.2533, 146.597, 241.222", \
            "51.3993, 55.9437, 63.4609, 76.4305, 100.515, 147.864, 242.485", \
            "54.1024, 58.6501, 66.1697, 79.1367, 103.221, 150.582, 245.195", \
            "59.0727, 63.626, 71.1457, 84.1114, 108.196, 155.573, 250.174", \
            "66.2292, 70.7866, 78.3077, 91.2758, 115.361, 162.759, 257.346", \
            "76.0033, 80.5558, 88.0773, 101.039, 125.119, 172.538, 267.115", \
            "89.6304, 94.1692, 101.686, 114.657, 138.743, 186.166, 280.742" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.9155, 22.0003, 33.5721, 56.6259, 103.858, 200.267, 395.207", \
            "15.9094, 21.9686, 33.5862, 56.6239, 103.857, 200.264, 395.206", \
            "16.0378, 22.0592, 33.6083, 56.6042, 103.847, 200.268, 395.206", \
            "16.08, 22.0968, 33.5879, 56.606, 103.838, 200.271, 395.208", \
            "16.0331, 22.0598, 33.5433, 56.5892, 103.839, 200.269, 395.209", \
            "16.0431, 22.0631, 33.5673, 56.5847, 103.83, 200.266, 395.211", \
            "15.9425, 21.9728, 33.5486, 56.5773, 103.839, 200.268, 395.204" \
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
            "24.6711, 29.4568, 37.9242, 53.5143, 83.8876, 144.364, 264.754", \
            "25.7319, 30.5164, 38.9856, 54.5789, 84.9555, 145.435, 265.842", \
            "27.4768, 32.2655, 40.7388, 56.336, 86.7208, 147.206, 267.644", \
            "30.4402, 35.2381, 43.7179, 59.3237, 89.7133, 150.209, 270.699", \
            "35.1869, 40.1368, 48.7703, 64.4599, 94.8703, 155.383, 275.957", \
            "41.9009, 47.157, 56.0966, 71.9916, 102.554, 163.104, 283.79", \
            "50.8379, 56.702, 66.3306, 82.7929, 113.734, 174.548, 295.428" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.9436, 25.055, 41.2284, 74.2416, 141.398, 277.002, 549.259", \
            "16.9571, 25.0637, 41.2298, 74.2434, 141.398, 277.002, 549.259", \
            "16.9805, 25.0634, 41.1997, 74.2446, 141.399, 276.998, 549.257", \
            "17.2637, 25.2778, 41.3822, 74.3201, 141.421, 277.006, 549.259", \
            "18.4765, 26.4518, 42.2757, 74.8856, 141.698, 277.083, 549.275", \
            "20.8866, 28.7495, 44.2048, 76.3331, 142.552, 277.508, 549.446", \
            "25.0796, 33.0989, 48.3162, 79.6963, 144.954, 278.925, 550.16" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.5812, 34.1921, 41.7972, 54.7178, 78.6266, 123.546, 220.594", \
            "30.477, 35.0856, 42.6934, 55.6156, 79.5468, 124.623, 221.505", \
            "32.041, 36.64, 44.2518, 57.1775, 81.1467, 126.508, 223.088", \
            "35.1739, 39.7584, 47.3639, 60.2949, 84.312, 130.144, 226.233", \
            "40.7133, 45.4991, 53.2999, 66.3387, 90.4294, 136.913, 232.35", \
            "49.3469, 54.4671, 62.6998, 76.1211, 100.475, 147.658, 242.508", \
            "62.4094, 68.0863, 77.0455, 91.1333, 115.93, 163.672, 256.637" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.1135, 22.1807, 33.5986, 56.6434, 103.853, 200.47, 395.209", \
            "16.144, 22.203, 33.6132, 56.6341, 103.84, 200.451, 395.209", \
            "16.1054, 22.1749, 33.6559, 56.6266, 103.835, 200.412, 395.206", \
            "16.291, 22.3418, 33.7141, 56.676, 103.836, 200.373, 395.21", \
            "17.6318, 23.5601, 34.7905, 57.4004, 104.204, 200.452, 395.242", \
            "19.988, 25.9179, 37.0243, 59.2566, 105.442, 201.075, 395.522", \
            "23.7582, 29.9789, 40.8761, 62.5964, 107.944, 202.603, 396.444" \
          );
        }
      }
    }
  }
}
