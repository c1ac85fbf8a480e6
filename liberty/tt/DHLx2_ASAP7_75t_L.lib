/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DHLx2_ASAP7_75t_L at corner tt; header attributes as read from asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/tt. */
library (DHLx2_ASAP7_75t_L_tt) {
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
      capacitance : 0.482264;
      rise_capacitance : 0.482039;
      fall_capacitance : 0.482264;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52329;
      rise_capacitance : 0.52329;
      fall_capacitance : 0.457996;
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
            "32.0038, 35.3982, 41.1772, 51.4758, 71.1018, 109.994, 187.384", \
            "33.2868, 36.6771, 42.457, 52.7548, 72.3816, 111.273, 188.678", \
            "35.7093, 39.0932, 44.8741, 55.1707, 74.7981, 113.692, 191.119", \
            "39.201, 42.5976, 48.3763, 58.6794, 78.3024, 117.201, 194.666", \
            "43.9518, 47.3384, 53.0928, 63.4009, 83.024, 121.925, 199.444", \
            "49.747, 53.1261, 58.9056, 69.2078, 88.8279, 127.723, 205.305", \
            "56.3045, 59.6882, 65.4607, 75.7599, 95.3737, 134.266, 211.897" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.1314, 17.4747, 27.764, 48.7277, 91.6639, 178.772, 354.197", \
            "12.1754, 17.4515, 27.7471, 48.7291, 91.6643, 178.77, 354.197", \
            "12.21, 17.4137, 27.7212, 48.7277, 91.6635, 178.769, 354.196", \
            "12.133, 17.448, 27.7624, 48.7077, 91.6462, 178.774, 354.197", \
            "12.1037, 17.3287, 27.7198, 48.6996, 91.6376, 178.777, 354.198", \
            "12.2085, 17.3872, 27.7078, 48.7024, 91.6485, 178.77, 354.193", \
            "12.0262, 17.4049, 27.7266, 48.6819, 91.6406, 178.769, 354.192" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.6513, 34.0823, 39.624, 48.949, 65.8667, 98.8506, 164.555", \
            "31.9125, 35.3469, 40.888, 50.2134, 67.1301, 100.115, 165.819", \
            "34.2371, 37.6706, 43.2114, 52.5373, 69.4541, 102.44, 168.144", \
            "38.0225, 41.4376, 46.9889, 56.3167, 73.2432, 106.227, 171.934", \
            "43.0453, 46.4628, 52.0062, 61.3543, 78.2904, 111.276, 176.983", \
            "49.6248, 53.0761, 58.6457, 68.0052, 84.9414, 117.939, 183.649", \
            "57.6749, 61.1863, 66.8228, 76.2365, 93.2074, 126.209, 191.918" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.1962, 16.4504, 24.6323, 40.8229, 74.0277, 142.033, 279.861", \
            "12.2349, 16.4484, 24.6484, 40.8272, 74.0273, 142.03, 279.861", \
            "12.2543, 16.4689, 24.6586, 40.8319, 74.0324, 142.029, 279.861", \
            "12.1079, 16.4963, 24.6187, 40.8398, 74.0478, 142.036, 279.857", \
            "12.3126, 16.579, 24.757, 40.932, 74.1007, 142.067, 279.866", \
            "12.7054, 16.987, 25.0217, 41.0781, 74.1586, 142.088, 279.883", \
            "13.5927, 17.7536, 25.6403, 41.5103, 74.4135, 142.196, 279.92" \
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
            "20.2635, 23.6756, 29.4782, 39.7735, 59.392, 98.2716, 175.617", \
            "21.1525, 24.5699, 30.3718, 40.6706, 60.2905, 99.1721, 176.533", \
            "22.667, 26.0696, 31.8607, 42.1656, 61.7874, 100.678, 178.064", \
            "25.2572, 28.6697, 34.5015, 44.8225, 64.4495, 103.343, 180.771", \
            "29.1938, 32.7335, 38.6796, 49.0928, 68.7693, 107.67, 185.159", \
            "34.4936, 38.2569, 44.4383, 55.0042, 74.7452, 113.712, 191.271", \
            "40.8272, 44.9939, 51.6865, 62.6986, 82.7239, 121.793, 199.501" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.2037, 17.4085, 27.698, 48.7089, 91.6479, 178.763, 354.196", \
            "12.1476, 17.4547, 27.731, 48.7093, 91.6478, 178.766, 354.197", \
            "12.1188, 17.4207, 27.7336, 48.6857, 91.6278, 178.768, 354.197", \
            "12.468, 17.7879, 27.9984, 48.8386, 91.7056, 178.786, 354.199", \
            "13.537, 18.7328, 28.8283, 49.4388, 92.0617, 178.943, 354.234", \
            "15.3315, 20.5358, 30.4034, 50.6748, 92.845, 179.335, 354.426", \
            "18.5548, 23.9505, 33.7548, 53.4977, 94.8294, 180.54, 355.019" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "23.5001, 26.9466, 32.5305, 41.8315, 58.7565, 91.7548, 157.473", \
            "24.4522, 27.8987, 33.481, 42.7848, 59.7101, 92.7109, 158.43", \
            "26.1782, 29.62, 35.1982, 44.5088, 61.4335, 94.4397, 160.16", \
            "29.534, 32.9748, 38.5592, 47.8633, 64.7923, 97.7901, 163.509", \
            "35.2351, 38.8155, 44.5755, 54.0186, 70.9992, 104.005, 169.718", \
            "44.3125, 48.1336, 54.2055, 63.9314, 81.0835, 114.167, 179.874", \
            "58.6699, 62.8785, 69.4787, 79.7184, 97.2267, 130.429, 196.222" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.2619, 16.5813, 24.6812, 40.8335, 74.0314, 142.006, 279.857", \
            "12.2785, 16.5785, 24.6897, 40.8363, 74.0282, 142.002, 279.858", \
            "12.2113, 16.4835, 24.6565, 40.8248, 73.9994, 141.999, 279.858", \
            "12.5208, 16.7539, 24.8058, 40.9261, 74.0698, 142.019, 279.858", \
            "13.6707, 17.9434, 25.8577, 41.7002, 74.517, 142.214, 279.917", \
            "15.4492, 19.816, 27.704, 43.2511, 75.6135, 142.826, 280.194", \
            "18.6676, 23.0788, 30.906, 46.0943, 77.7133, 144.122, 280.832" \
          );
        }
      }
    }
  }
}
