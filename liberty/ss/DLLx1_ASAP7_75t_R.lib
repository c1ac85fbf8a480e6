/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DLLx1_ASAP7_75t_R at corner ss; header attributes as read from asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ss. */
library (DLLx1_ASAP7_75t_R_ss) {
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
      capacitance : 0.441902;
      rise_capacitance : 0.441168;
      fall_capacitance : 0.441902;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.465513;
      rise_capacitance : 0.465513;
      fall_capacitance : 0.400637;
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
            "44.8969, 51.0433, 61.8789, 81.6986, 120.291, 197.123, 350.072", \
            "46.4057, 52.5517, 63.3877, 83.2056, 121.801, 198.635, 351.605", \
            "49.4976, 55.6465, 66.49, 86.3084, 124.9, 201.738, 354.748", \
            "55.675, 61.8179, 72.6625, 92.4843, 131.078, 207.924, 361.005", \
            "66.5458, 72.6831, 83.5318, 103.368, 141.976, 218.839, 372.035", \
            "81.729, 87.9408, 98.8569, 118.75, 157.379, 234.265, 387.611", \
            "101.327, 107.668, 118.717, 138.688, 177.347, 254.261, 407.76" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.5202, 30.818, 50.9901, 91.9167, 174.925, 342.435, 678.838", \
            "20.5458, 30.8299, 51.0056, 91.9245, 174.923, 342.434, 678.839", \
            "20.5688, 30.8085, 51.0048, 91.9354, 174.923, 342.437, 678.839", \
            "20.5803, 30.8312, 51.0018, 91.9347, 174.92, 342.436, 678.84", \
            "20.646, 30.8914, 51.0411, 91.9468, 174.922, 342.436, 678.839", \
            "21.2762, 31.4368, 51.4202, 92.1659, 175.036, 342.465, 678.843", \
            "22.3043, 32.3636, 52.099, 92.6151, 175.265, 342.536, 678.863" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "68.4393, 74.2523, 83.7835, 100.227, 130.938, 191.523, 312.071", \
            "69.9135, 75.7272, 85.2595, 101.705, 132.414, 193, 313.556", \
            "72.9812, 78.7945, 88.3288, 104.773, 135.482, 196.069, 316.64", \
            "79.1735, 84.9884, 94.5231, 110.968, 141.677, 202.263, 322.862", \
            "89.7927, 95.6102, 105.146, 121.591, 152.3, 212.885, 333.529", \
            "104.253, 110.076, 119.619, 136.068, 166.777, 227.364, 348.074", \
            "122.665, 128.492, 138.04, 154.495, 185.202, 245.768, 366.553" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.2029, 26.8566, 41.3163, 70.0186, 128.614, 248.085, 489.377", \
            "19.2366, 26.8698, 41.3114, 70.0009, 128.617, 248.085, 489.378", \
            "19.2372, 26.8866, 41.3388, 70.0229, 128.624, 248.077, 489.38", \
            "19.2646, 26.8703, 41.3385, 70.011, 128.622, 248.081, 489.379", \
            "19.2518, 26.8716, 41.317, 69.9886, 128.615, 248.085, 489.378", \
            "19.2285, 26.8458, 41.3003, 70.017, 128.63, 248.088, 489.383", \
            "19.2427, 26.8998, 41.3395, 70.0372, 128.625, 248.08, 489.368" \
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
            "32.6784, 38.7718, 49.5325, 69.3021, 107.896, 184.719, 337.6", \
            "34.2056, 40.2976, 51.0569, 70.8302, 109.426, 186.254, 339.157", \
            "36.9065, 42.9935, 53.7569, 73.5323, 112.137, 188.973, 341.918", \
            "41.579, 47.6536, 58.4193, 78.2043, 116.818, 193.671, 346.69", \
            "50.0845, 56.2453, 67.0654, 86.8854, 125.524, 202.409, 355.551", \
            "63.6001, 70.0799, 81.1867, 101.198, 139.903, 216.824, 370.139", \
            "83.5513, 90.6754, 102.328, 122.592, 161.429, 238.493, 391.986" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.5556, 30.7216, 50.8429, 91.7674, 174.806, 342.411, 678.835", \
            "20.5749, 30.7213, 50.8278, 91.7563, 174.808, 342.409, 678.834", \
            "20.6184, 30.7541, 50.8452, 91.7679, 174.805, 342.408, 678.835", \
            "20.624, 30.7579, 50.8457, 91.7709, 174.802, 342.409, 678.835", \
            "21.3984, 31.3608, 51.2388, 91.9461, 174.868, 342.423, 678.84", \
            "23.4359, 33.1822, 52.6967, 92.924, 175.372, 342.627, 678.882", \
            "27.45, 36.9313, 55.6609, 94.9344, 176.512, 343.163, 679.198" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.8216, 45.6996, 55.3621, 71.723, 101.573, 163.006, 282.702", \
            "41.145, 47.0217, 56.6855, 73.0516, 102.994, 164.349, 284.077", \
            "43.3888, 49.2621, 58.928, 75.3035, 105.403, 166.625, 286.417", \
            "47.5125, 53.3805, 63.0512, 79.442, 109.769, 170.789, 290.69", \
            "55.4353, 61.352, 71.0686, 87.4985, 118.079, 178.898, 298.984", \
            "67.5076, 73.8738, 84.0625, 100.836, 131.687, 192.402, 312.76", \
            "83.9943, 91.0743, 102.039, 119.393, 150.595, 211.164, 332.141" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.2921, 27.0199, 41.3814, 70.0692, 128.77, 248.039, 489.387", \
            "19.292, 27.0145, 41.3745, 70.0673, 128.75, 248.04, 489.387", \
            "19.298, 27.0228, 41.3794, 70.0672, 128.713, 248.04, 489.387", \
            "19.3254, 27.0511, 41.4115, 70.0674, 128.656, 248.035, 489.385", \
            "19.8986, 27.5207, 41.676, 70.2177, 128.674, 248.07, 489.396", \
            "22.3531, 29.887, 43.8237, 71.7964, 129.56, 248.481, 489.521", \
            "26.2253, 33.7777, 47.4643, 74.7358, 131.59, 249.649, 490.125" \
          );
        }
      }
    }
  }
}
