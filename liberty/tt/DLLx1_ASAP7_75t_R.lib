/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DLLx1_ASAP7_75t_R at corner tt; header attributes as read from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/tt. */
library (DLLx1_ASAP7_75t_R_tt) {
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
      capacitance : 0.467689;
      rise_capacitance : 0.46711;
      fall_capacitance : 0.467689;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.497811;
      rise_capacitance : 0.497811;
      fall_capacitance : 0.431943;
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
            "29.2977, 33.1204, 39.8001, 51.9333, 75.4219, 122.175, 215.47", \
            "30.9022, 34.7278, 41.4102, 53.546, 77.0311, 123.787, 217.086", \
            "34.1662, 37.9857, 44.6724, 56.8069, 80.2912, 127.044, 220.354", \
            "40.0394, 43.8608, 50.559, 62.7044, 86.1945, 132.955, 226.285", \
            "49.2839, 53.1002, 59.8427, 72.0131, 95.5151, 142.279, 235.639", \
            "62.1391, 66.0382, 72.8148, 85.0249, 108.555, 155.331, 248.726", \
            "79.5934, 83.5892, 90.471, 102.769, 126.33, 173.113, 266.542" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0814, 19.2288, 31.4616, 56.2289, 106.609, 208.37, 412.907", \
            "13.0586, 19.2907, 31.4876, 56.2489, 106.603, 208.371, 412.909", \
            "13.0283, 19.2578, 31.4482, 56.248, 106.612, 208.365, 412.905", \
            "13.1047, 19.3214, 31.4949, 56.2623, 106.605, 208.369, 412.908", \
            "13.2166, 19.4714, 31.6035, 56.3229, 106.653, 208.374, 412.908", \
            "13.8105, 19.8464, 31.9258, 56.5275, 106.745, 208.415, 412.921", \
            "14.5606, 20.5904, 32.4855, 56.9205, 106.969, 208.498, 412.931" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "43.6473, 47.3187, 53.4, 64.0092, 83.9308, 123.302, 201.619", \
            "45.2423, 48.9058, 54.9852, 65.5972, 85.5175, 124.888, 203.217", \
            "48.5135, 52.1865, 58.2667, 68.877, 88.7975, 128.168, 206.519", \
            "54.3503, 58.0202, 64.0987, 74.7111, 94.6298, 133.999, 212.39", \
            "63.1651, 66.8329, 72.9154, 83.5295, 103.448, 142.819, 221.267", \
            "75.2869, 78.9622, 85.0484, 95.6611, 115.574, 154.943, 233.456", \
            "91.535, 95.216, 101.309, 111.935, 131.851, 171.214, 249.768" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.3279, 17.1954, 26.6287, 45.457, 84.0522, 162.624, 321.239", \
            "12.2552, 17.2502, 26.6024, 45.4659, 84.0343, 162.628, 321.241", \
            "12.4107, 17.2104, 26.6473, 45.4717, 84.0565, 162.621, 321.236", \
            "12.3587, 17.2316, 26.6059, 45.4815, 84.0386, 162.628, 321.24", \
            "12.2604, 17.2014, 26.5763, 45.4599, 84.0248, 162.628, 321.24", \
            "12.3464, 17.2395, 26.5806, 45.4664, 84.0342, 162.627, 321.239", \
            "12.3851, 17.2066, 26.6328, 45.5017, 84.0599, 162.631, 321.232" \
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
            "21.8342, 25.6228, 32.2554, 44.3562, 67.8448, 114.605, 207.886", \
            "23.175, 26.9597, 33.5991, 45.7026, 69.191, 115.955, 209.243", \
            "25.4791, 29.2583, 35.9014, 48.0126, 71.5081, 118.278, 211.58", \
            "29.4641, 33.2771, 39.9342, 52.0605, 75.5738, 122.348, 215.675", \
            "36.1547, 40.0875, 46.8742, 59.0917, 82.6385, 129.431, 222.794", \
            "45.9362, 50.1112, 57.1091, 69.4473, 93.0899, 139.952, 233.361", \
            "59.3234, 64.0223, 71.4859, 84.0574, 107.727, 154.627, 248.167" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0824, 19.2232, 31.3691, 56.1289, 106.514, 208.347, 412.904", \
            "13.0897, 19.2371, 31.3724, 56.1375, 106.517, 208.346, 412.904", \
            "13.0693, 19.2183, 31.3589, 56.1314, 106.513, 208.345, 412.904", \
            "13.3159, 19.2992, 31.4639, 56.182, 106.536, 208.353, 412.906", \
            "14.1752, 20.1063, 32.0815, 56.5947, 106.757, 208.427, 412.923", \
            "15.784, 21.6416, 33.2507, 57.4492, 107.254, 208.692, 413.071", \
            "18.878, 24.6033, 35.6342, 59.0318, 108.146, 209.117, 413.3" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.5391, 29.2506, 35.408, 45.9852, 65.8922, 104.955, 180.952", \
            "26.8489, 30.557, 36.7157, 47.2949, 67.2053, 106.299, 182.406", \
            "29.1431, 32.8463, 39.0065, 49.5909, 69.5071, 108.654, 184.967", \
            "33.5273, 37.2246, 43.3872, 53.9799, 73.9089, 113.137, 189.813", \
            "40.9623, 44.8254, 51.1509, 61.8468, 81.8192, 121.148, 198.398", \
            "51.9481, 56.1375, 62.8166, 73.7851, 93.9194, 133.382, 211.329", \
            "67.6719, 72.4148, 79.6859, 91.0794, 111.37, 150.889, 229.454" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.3764, 17.2713, 26.6606, 45.4743, 84.0253, 162.608, 321.258", \
            "12.3317, 17.3102, 26.6464, 45.4703, 84.0196, 162.608, 321.255", \
            "12.3254, 17.3255, 26.6475, 45.4698, 84.0169, 162.605, 321.255", \
            "12.3872, 17.3446, 26.684, 45.4847, 84.0247, 162.603, 321.254", \
            "13.4603, 18.2447, 27.448, 46.0213, 84.2805, 162.703, 321.282", \
            "15.073, 20.0531, 29.0368, 47.2621, 85.1397, 163.154, 321.495", \
            "18.1053, 22.9677, 31.7584, 49.4276, 86.4792, 163.892, 321.854" \
          );
        }
      }
    }
  }
}
