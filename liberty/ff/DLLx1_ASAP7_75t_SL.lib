/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DLLx1_ASAP7_75t_SL at corner ff; header attributes as read from asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ff. */
library (DLLx1_ASAP7_75t_SL_ff) {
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
  cell (DLLx1_ASAP7_75t_SL) {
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
      capacitance : 0.552706;
      rise_capacitance : 0.552706;
      fall_capacitance : 0.550909;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.632482;
      rise_capacitance : 0.632482;
      fall_capacitance : 0.561004;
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
            "15.2576, 17.191, 20.6317, 26.9653, 39.146, 63.4007, 111.897", \
            "16.207, 18.142, 21.581, 27.9227, 40.1079, 64.365, 112.864", \
            "17.9711, 19.8843, 23.322, 29.666, 41.8609, 66.1248, 114.628", \
            "20.7523, 22.6824, 26.0939, 32.4564, 44.6589, 68.9189, 117.42", \
            "25.0796, 26.9987, 30.4849, 36.8543, 49.0548, 73.3198, 121.823", \
            "31.7343, 33.6599, 37.1176, 43.5305, 55.7625, 80.023, 128.523", \
            "41.8048, 43.7434, 47.2021, 53.5986, 65.8413, 90.1065, 138.61" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.95193, 11.2049, 17.8385, 31.3187, 59.0021, 115.112, 228.053", \
            "8.03798, 11.198, 17.8448, 31.304, 59.0036, 115.114, 228.053", \
            "8.00391, 11.2232, 17.8132, 31.292, 58.9968, 115.115, 228.054", \
            "8.11807, 11.2876, 17.9407, 31.3644, 59.0503, 115.147, 228.061", \
            "8.36694, 11.6712, 18.0657, 31.5423, 59.1405, 115.184, 228.068", \
            "8.83464, 12.0141, 18.4735, 31.7765, 59.3381, 115.287, 228.101", \
            "9.44452, 12.6748, 18.9663, 32.1586, 59.5951, 115.444, 228.186" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.4613, 23.4459, 26.8437, 32.8275, 43.9935, 66.0419, 110.099", \
            "22.5603, 24.5456, 27.9425, 33.9257, 45.0918, 67.1398, 111.197", \
            "24.1538, 26.1325, 29.5097, 35.4937, 46.6752, 68.721, 112.777", \
            "26.9871, 28.9646, 32.3514, 38.3253, 49.4926, 71.5356, 115.59", \
            "31.4786, 33.4464, 36.8151, 42.795, 53.9664, 76.0142, 120.071", \
            "38.3961, 40.3633, 43.7347, 49.6935, 60.8502, 82.8981, 126.957", \
            "49.164, 51.0925, 54.4256, 60.3691, 71.5262, 93.5684, 137.629" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.26516, 10.9622, 16.4287, 27.6547, 50.7853, 98.1593, 194.004", \
            "8.27106, 10.9561, 16.4324, 27.6547, 50.7844, 98.1596, 194.004", \
            "8.28416, 10.931, 16.4674, 27.6032, 50.7747, 98.1547, 194.01", \
            "8.20342, 10.8493, 16.326, 27.5881, 50.7608, 98.1586, 194.008", \
            "8.21251, 10.8698, 16.4275, 27.5462, 50.7546, 98.1456, 194.009", \
            "8.1362, 10.8607, 16.2963, 27.5538, 50.7295, 98.1417, 194.005", \
            "7.97553, 10.7927, 16.2267, 27.4368, 50.6836, 98.1075, 194.008" \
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
            "11.6844, 13.6485, 17.124, 23.4502, 35.6317, 59.8908, 108.391", \
            "12.0636, 13.9946, 17.422, 23.7465, 35.9274, 60.1868, 108.686", \
            "12.5783, 14.4687, 17.9358, 24.2781, 36.4525, 60.704, 109.199", \
            "13.4564, 15.4427, 18.9517, 25.3003, 37.4929, 61.7327, 110.224", \
            "14.6374, 16.7114, 20.3414, 26.8246, 39.0649, 63.3214, 111.79", \
            "15.3724, 17.6385, 21.5285, 28.3638, 40.9971, 65.4663, 113.953", \
            "14.0033, 16.6379, 21.0107, 28.3839, 41.7523, 67.3332, 116.591" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.96114, 11.339, 17.8606, 31.3585, 58.9921, 115.099, 228.047", \
            "8.25832, 11.3631, 17.9508, 31.3243, 58.9958, 115.102, 228.051", \
            "8.2829, 11.6713, 18.0713, 31.4222, 59.0641, 115.12, 228.052", \
            "9.20125, 12.1912, 18.7122, 31.9237, 59.2991, 115.228, 228.073", \
            "10.6504, 13.8516, 20.0386, 32.995, 60.0286, 115.626, 228.224", \
            "13.3964, 16.4898, 22.8153, 35.6538, 62.2707, 117.171, 229.048", \
            "18.3205, 21.5455, 27.8333, 40.7731, 67.4848, 121.728, 232.497" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6809, 14.6935, 18.1127, 24.0981, 35.2752, 57.3228, 101.359", \
            "13.196, 15.1971, 18.6264, 24.6151, 35.7852, 57.8361, 101.875", \
            "14.3527, 16.3547, 19.784, 25.7595, 36.9151, 58.9502, 102.982", \
            "16.6916, 18.7391, 22.2275, 28.2469, 39.4387, 61.4732, 105.505", \
            "21.0575, 23.2036, 26.8214, 32.9945, 44.2475, 66.2952, 110.317", \
            "28.1687, 30.576, 34.5558, 41.1622, 52.7859, 74.9767, 119.027", \
            "39.6617, 42.4344, 47.0144, 54.3679, 66.9376, 90.2082, 134.797" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.25585, 10.9336, 16.4557, 27.5891, 50.7546, 98.1326, 194.008", \
            "7.95859, 10.9535, 16.3679, 27.5638, 50.7562, 98.1153, 194.005", \
            "8.49854, 11.2693, 16.6153, 27.7219, 50.8188, 98.1566, 194.01", \
            "9.17537, 11.8897, 17.1464, 28.1677, 51.0973, 98.2577, 194.036", \
            "10.7737, 13.4549, 18.648, 29.2865, 51.8377, 98.6335, 194.175", \
            "13.8307, 16.4554, 21.563, 32.1074, 54.0407, 100.033, 194.803", \
            "18.8347, 21.6491, 26.9705, 37.4429, 59.2762, 104.381, 197.789" \
          );
        }
      }
    }
  }
}
