/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DLLx1_ASAP7_75t_SL at corner ss; header attributes as read from asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ss. */
library (DLLx1_ASAP7_75t_SL_ss) {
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
      capacitance : 0.468017;
      rise_capacitance : 0.46783;
      fall_capacitance : 0.468017;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.516506;
      rise_capacitance : 0.516506;
      fall_capacitance : 0.454792;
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
            "26.8554, 30.7761, 37.8704, 51.01, 76.5545, 127.453, 228.962", \
            "27.949, 31.8703, 38.9663, 52.1057, 77.6498, 128.548, 230.065", \
            "30.1772, 34.0932, 41.1891, 54.3306, 79.8765, 130.777, 232.31", \
            "34.1072, 38.0045, 45.1101, 58.2435, 83.7936, 134.697, 236.258", \
            "39.8896, 43.8048, 50.9123, 64.0877, 89.6398, 140.539, 242.141", \
            "48.4361, 52.359, 59.5079, 72.7096, 98.2677, 149.166, 250.816", \
            "60.9481, 64.8872, 72.0584, 85.3039, 110.88, 161.764, 263.447" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.5807, 21.545, 35.4653, 63.8607, 121.512, 237.924, 471.797", \
            "14.5783, 21.5508, 35.4678, 63.8603, 121.511, 237.924, 471.797", \
            "14.5811, 21.5608, 35.4732, 63.8615, 121.512, 237.924, 471.797", \
            "14.5961, 21.6774, 35.5528, 63.8799, 121.53, 237.926, 471.795", \
            "15.0439, 21.9768, 35.7926, 64.0786, 121.635, 237.965, 471.8", \
            "15.5707, 22.4966, 36.2103, 64.3846, 121.835, 238.039, 471.813", \
            "16.7214, 23.5554, 37.0496, 64.9543, 122.195, 238.222, 471.861" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.7323, 43.5158, 49.8884, 60.9574, 81.4726, 121.837, 202.437", \
            "40.824, 44.6079, 50.9805, 62.0492, 82.5645, 122.93, 203.529", \
            "43.165, 46.9484, 53.3208, 64.3894, 84.904, 125.272, 205.87", \
            "47.0242, 50.8128, 57.1856, 68.2488, 88.7654, 129.138, 209.731", \
            "52.8896, 56.6736, 63.0436, 74.1073, 94.6187, 134.996, 215.588", \
            "61.6678, 65.4388, 71.797, 82.8518, 103.361, 143.746, 224.063", \
            "74.7465, 78.484, 84.8087, 95.8466, 116.348, 156.73, 237.246" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.6033, 19.7231, 29.6572, 49.7088, 90.9005, 175.11, 345.579", \
            "14.597, 19.7292, 29.6576, 49.7112, 90.8998, 175.109, 345.579", \
            "14.6119, 19.709, 29.6547, 49.7041, 90.9015, 175.109, 345.579", \
            "14.5241, 19.7781, 29.6994, 49.7272, 90.9034, 175.109, 345.582", \
            "14.5709, 19.6313, 29.599, 49.666, 90.8944, 175.107, 345.58", \
            "14.4786, 19.671, 29.6398, 49.6697, 90.8746, 175.101, 345.584", \
            "14.4648, 19.5061, 29.4755, 49.5536, 90.82, 175.085, 345.581" \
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
            "20.1448, 24.0996, 31.1917, 44.2854, 69.8249, 120.717, 222.204", \
            "20.7954, 24.7531, 31.8402, 44.9431, 70.489, 121.383, 222.881", \
            "21.8761, 25.7898, 32.8522, 45.9451, 71.4809, 122.379, 223.889", \
            "23.6763, 27.6202, 34.7239, 47.8127, 73.3421, 124.23, 225.763", \
            "26.3005, 30.4125, 37.6752, 50.8871, 76.4206, 127.277, 228.83", \
            "29.43, 33.8509, 41.5321, 55.1715, 80.9929, 131.903, 233.442", \
            "31.896, 36.8635, 45.2801, 59.8309, 86.7854, 138.652, 240.424" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.9618, 21.8548, 35.6251, 63.8625, 121.479, 237.909, 471.794", \
            "14.9417, 21.7836, 35.5848, 63.8527, 121.483, 237.911, 471.796", \
            "14.9775, 21.9072, 35.659, 63.8905, 121.483, 237.908, 471.795", \
            "15.6628, 22.4691, 36.0851, 64.1329, 121.594, 237.933, 471.798", \
            "17.5976, 24.2876, 37.6555, 65.2273, 122.208, 238.166, 471.832", \
            "21.1226, 27.9097, 41.0944, 68.2296, 124.301, 239.317, 472.278", \
            "27.3594, 34.2437, 47.7208, 74.8548, 130.261, 243.724, 474.947" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.5246, 27.3669, 33.8059, 44.8343, 65.2853, 104.726, 186.236", \
            "24.057, 27.8978, 34.3376, 45.3645, 65.8274, 105.335, 186.778", \
            "25.2076, 29.0343, 35.4715, 46.5052, 66.9767, 106.609, 187.925", \
            "27.9222, 31.7587, 38.2036, 49.2335, 69.7072, 109.526, 190.636", \
            "32.9875, 36.9972, 43.6636, 54.8692, 75.41, 115.468, 192.632", \
            "41.5804, 45.9331, 53.0685, 64.7166, 85.5539, 125.935, 204.594", \
            "55.1868, 60.1431, 68.1979, 80.9453, 102.854, 144.008, 224.255" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.6414, 19.8306, 29.6911, 49.739, 90.8787, 175.173, 345.579", \
            "14.5983, 19.8679, 29.7503, 49.7456, 90.8841, 175.162, 345.581", \
            "14.7152, 19.7975, 29.6974, 49.7219, 90.88, 175.152, 345.577", \
            "15.423, 20.4119, 30.1399, 49.9521, 90.9861, 175.162, 345.584", \
            "17.2205, 22.2544, 31.7537, 51.1721, 91.6877, 175.425, 345.737", \
            "20.8051, 25.7787, 35.0647, 53.9938, 93.6612, 176.497, 346.197", \
            "27.1565, 32.3545, 41.6866, 60.3496, 99.0843, 180.266, 348.252" \
          );
        }
      }
    }
  }
}
