/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DLLx1_ASAP7_75t_SL at corner tt; header attributes as read from asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/tt. */
library (DLLx1_ASAP7_75t_SL_tt) {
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
      capacitance : 0.501503;
      rise_capacitance : 0.501503;
      fall_capacitance : 0.500787;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.559959;
      rise_capacitance : 0.559959;
      fall_capacitance : 0.49351;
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
            "19.4314, 22.0744, 26.8528, 35.6233, 52.613, 86.4641, 154.094", \
            "20.5258, 23.1675, 27.9451, 36.717, 53.7064, 87.5574, 155.189", \
            "22.614, 25.263, 30.048, 38.8359, 55.8352, 89.6933, 157.332", \
            "25.8727, 28.5276, 33.3239, 42.1163, 59.1212, 92.9754, 160.616", \
            "31.0062, 33.6831, 38.4689, 47.2774, 64.2869, 98.1417, 165.789", \
            "38.7888, 41.4637, 46.2758, 55.1265, 72.1566, 106.01, 173.667", \
            "50.586, 53.2727, 58.0991, 66.9798, 84.0452, 117.906, 185.56" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.2046, 14.6438, 23.8167, 42.4078, 80.449, 157.329, 311.88", \
            "10.202, 14.6463, 23.8166, 42.41, 80.45, 157.329, 311.88", \
            "10.1939, 14.6613, 23.8177, 42.4179, 80.4508, 157.329, 311.879", \
            "10.1711, 14.7727, 23.822, 42.4782, 80.4883, 157.335, 311.883", \
            "10.5254, 15.0489, 24.0694, 42.6238, 80.5671, 157.368, 311.892", \
            "10.9532, 15.4258, 24.4308, 42.8875, 80.7431, 157.448, 311.905", \
            "11.598, 16.1939, 25.0153, 43.3338, 81.0248, 157.619, 311.963" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.0473, 30.692, 35.1773, 43.0635, 57.8001, 86.9089, 145.016", \
            "29.1945, 31.8382, 36.3234, 44.2094, 58.9457, 88.0547, 146.163", \
            "31.3608, 34.0104, 38.4963, 46.3812, 61.1171, 90.2248, 148.335", \
            "34.5403, 37.1842, 41.6795, 49.5715, 64.3156, 93.4279, 151.545", \
            "39.6965, 42.3312, 46.8155, 54.6814, 69.4285, 98.537, 156.658", \
            "47.6433, 50.2646, 54.7353, 62.6119, 77.3461, 106.452, 164.58", \
            "59.8996, 62.4992, 66.9388, 74.796, 89.5284, 118.632, 176.765" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.3227, 13.7746, 21.0402, 35.5112, 65.4447, 126.585, 250.189", \
            "10.3227, 13.773, 21.0393, 35.5114, 65.4442, 126.585, 250.189", \
            "10.3172, 13.7913, 21.0369, 35.5091, 65.4479, 126.585, 250.19", \
            "10.1509, 13.8094, 20.977, 35.4941, 65.4263, 126.579, 250.193", \
            "10.1292, 13.8103, 20.9494, 35.5054, 65.4347, 126.57, 250.199", \
            "10.0914, 13.7952, 20.9494, 35.4749, 65.418, 126.576, 250.194", \
            "9.90254, 13.7449, 20.8646, 35.4082, 65.3806, 126.563, 250.197" \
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
            "14.7759, 17.451, 22.2002, 30.9645, 47.9466, 81.8008, 149.429", \
            "15.2722, 17.9677, 22.7246, 31.4824, 48.4821, 82.34, 149.972", \
            "16.0798, 18.7559, 23.5015, 32.2608, 49.2379, 83.0891, 150.72", \
            "17.3635, 20.0746, 24.8811, 33.666, 50.6566, 84.504, 152.138", \
            "19.1345, 21.9459, 26.8714, 35.7627, 52.8004, 86.6437, 154.274", \
            "20.8776, 23.9068, 29.15, 38.3992, 55.7147, 89.6606, 157.296", \
            "21.1809, 24.5902, 30.3575, 40.2494, 58.415, 93.3184, 161.301" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.3072, 14.8667, 23.876, 42.4585, 80.4328, 157.315, 311.88", \
            "10.3756, 14.8683, 23.8143, 42.4282, 80.4141, 157.308, 311.88", \
            "10.5766, 14.9534, 23.9311, 42.5179, 80.4558, 157.32, 311.88", \
            "11.2167, 15.7116, 24.5205, 42.8417, 80.6258, 157.376, 311.888", \
            "12.4882, 16.9527, 25.7096, 43.7766, 81.1951, 157.647, 311.982", \
            "15.1383, 19.6832, 28.3524, 46.1187, 83.0011, 158.731, 312.458", \
            "19.757, 24.312, 33.0897, 51.0047, 87.654, 162.458, 314.982" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.4939, 19.1683, 23.7032, 31.5746, 46.3013, 75.3797, 133.137", \
            "17.0828, 19.7741, 24.3123, 32.1892, 46.9213, 76.0067, 133.787", \
            "18.3981, 21.0424, 25.5579, 33.4187, 48.1502, 77.231, 135.047", \
            "20.9151, 23.6471, 28.2251, 36.1369, 50.8762, 79.9583, 137.833", \
            "25.6342, 28.4711, 33.2266, 41.2803, 56.1003, 85.1977, 143.156", \
            "33.5941, 36.7027, 41.8212, 50.2609, 65.3156, 94.5181, 152.59", \
            "46.3327, 49.8869, 55.6922, 64.9816, 80.9784, 110.932, 169.304" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.2908, 13.8837, 21.0329, 35.5229, 65.4244, 126.565, 250.193", \
            "10.3149, 13.7983, 21.028, 35.5011, 65.4158, 126.561, 250.194", \
            "10.2236, 14.0403, 21.1135, 35.5987, 65.4587, 126.561, 250.197", \
            "11.0013, 14.6259, 21.6099, 35.9755, 65.6252, 126.624, 250.209", \
            "12.3802, 16.0862, 22.8561, 36.9115, 66.2769, 126.932, 250.309", \
            "15.2084, 18.7592, 25.5552, 39.2261, 67.938, 127.863, 250.709", \
            "20.027, 23.7886, 30.5876, 44.2121, 72.4361, 131.213, 252.714" \
          );
        }
      }
    }
  }
}
