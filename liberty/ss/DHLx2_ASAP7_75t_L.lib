/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DHLx2_ASAP7_75t_L at corner ss; header attributes as read from asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ss. */
library (DHLx2_ASAP7_75t_L_ss) {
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
      capacitance : 0.453167;
      rise_capacitance : 0.452516;
      fall_capacitance : 0.453167;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.491194;
      rise_capacitance : 0.491194;
      fall_capacitance : 0.424544;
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
            "45.3575, 50.5232, 59.3988, 75.3368, 105.937, 166.646, 287.091", \
            "46.6757, 51.8438, 60.7169, 76.6551, 107.255, 167.968, 288.442", \
            "49.4123, 54.5832, 63.4515, 79.3898, 109.995, 170.711, 291.239", \
            "54.2877, 59.4541, 68.3292, 84.2642, 114.867, 175.589, 296.214", \
            "61.161, 66.3201, 75.188, 91.12, 121.721, 182.452, 303.223", \
            "70.3729, 75.5441, 84.4238, 100.354, 130.946, 191.687, 312.649", \
            "82.2711, 87.4326, 96.3116, 112.246, 142.833, 203.571, 324.715" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.1641, 26.4467, 42.5916, 75.5348, 142.83, 279.147, 553.353", \
            "18.1606, 26.439, 42.589, 75.533, 142.832, 279.148, 553.354", \
            "18.093, 26.3815, 42.6157, 75.55, 142.833, 279.147, 553.354", \
            "17.9994, 26.3712, 42.6144, 75.554, 142.835, 279.147, 553.353", \
            "17.9572, 26.3295, 42.5924, 75.5435, 142.832, 279.146, 553.352", \
            "18.1522, 26.4298, 42.5817, 75.5276, 142.829, 279.143, 553.352", \
            "18.1169, 26.4001, 42.551, 75.5159, 142.824, 279.138, 553.346" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "44.4051, 49.5037, 57.713, 71.3547, 95.8987, 143.561, 238.265", \
            "45.745, 50.8474, 59.0561, 72.6973, 97.2407, 144.904, 239.613", \
            "48.3697, 53.4787, 61.6841, 75.324, 99.8701, 147.532, 242.25", \
            "53.0746, 58.1795, 66.3845, 80.0257, 104.575, 152.238, 246.973", \
            "60.1932, 65.2899, 73.4944, 87.1402, 111.692, 159.358, 254.12", \
            "69.9575, 75.0766, 83.3077, 96.9793, 121.557, 169.232, 264.031", \
            "83.1987, 88.365, 96.6723, 110.412, 135.014, 182.701, 277.541" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.347, 24.5898, 36.3353, 59.4498, 106.696, 203.507, 399.999", \
            "18.345, 24.5641, 36.3476, 59.4526, 106.7, 203.506, 400", \
            "18.3056, 24.5468, 36.3521, 59.4466, 106.702, 203.502, 400", \
            "18.2743, 24.5654, 36.3535, 59.4408, 106.701, 203.501, 399.999", \
            "18.3608, 24.7016, 36.4388, 59.4875, 106.723, 203.508, 400", \
            "18.8432, 25.0822, 36.7294, 59.6932, 106.842, 203.565, 400.022", \
            "19.9066, 25.9214, 37.4588, 60.1957, 107.121, 203.704, 400.069" \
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
            "28.4609, 33.6652, 42.5739, 58.5095, 89.1003, 149.778, 270.099", \
            "29.5329, 34.7361, 43.6438, 59.581, 90.1739, 150.856, 271.208", \
            "31.2835, 36.4893, 45.391, 61.3342, 91.9324, 152.626, 273.034", \
            "34.4863, 39.6597, 48.5534, 64.4904, 95.0887, 155.792, 276.299", \
            "39.9565, 45.2753, 54.2862, 70.2735, 100.875, 161.597, 282.261", \
            "47.9277, 53.5437, 62.8674, 79.0777, 109.796, 170.52, 291.384", \
            "58.7355, 64.9189, 74.9213, 91.6876, 122.705, 183.615, 304.713" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.0072, 26.344, 42.5615, 75.5203, 142.81, 279.141, 553.355", \
            "17.993, 26.3389, 42.5659, 75.5216, 142.81, 279.141, 553.354", \
            "18.1031, 26.3586, 42.5678, 75.5159, 142.807, 279.141, 553.354", \
            "18.1895, 26.4814, 42.6429, 75.5602, 142.824, 279.142, 553.353", \
            "19.4226, 27.6006, 43.5142, 76.0742, 143.059, 279.206, 553.365", \
            "21.843, 30.0569, 45.6219, 77.6812, 144, 279.634, 553.505", \
            "26.4488, 34.7697, 50.0796, 81.2858, 146.513, 281.035, 554.16" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "34.9951, 40.1325, 48.4052, 62.0033, 86.5398, 134.093, 228.335", \
            "35.9326, 41.0658, 49.3413, 62.9415, 87.4794, 135.043, 229.3", \
            "37.5278, 42.6466, 50.9221, 64.5273, 89.0687, 136.648, 230.938", \
            "40.6962, 45.8085, 54.0759, 67.6797, 92.2268, 139.831, 234.182", \
            "46.9235, 52.1183, 60.4654, 74.1101, 98.6673, 146.3, 240.751", \
            "56.6319, 62.1788, 70.9902, 85.0378, 109.829, 157.518, 252.109", \
            "71.3936, 77.457, 86.9743, 101.717, 126.996, 174.956, 269.78" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.3175, 24.6379, 36.3875, 59.4652, 106.663, 203.479, 400.01", \
            "18.3467, 24.6277, 36.3914, 59.4714, 106.663, 203.48, 400.008", \
            "18.3555, 24.692, 36.3571, 59.4634, 106.652, 203.479, 400.006", \
            "18.3834, 24.6807, 36.4305, 59.4918, 106.668, 203.476, 400.006", \
            "19.6125, 25.7962, 37.2696, 60.008, 106.914, 203.564, 400.024", \
            "22.2978, 28.5176, 39.8002, 62.1407, 108.334, 204.285, 400.282", \
            "26.6598, 33.019, 44.2032, 65.9958, 111.254, 206.083, 401.179" \
          );
        }
      }
    }
  }
}
