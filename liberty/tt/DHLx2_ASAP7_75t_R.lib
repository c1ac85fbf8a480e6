/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DHLx2_ASAP7_75t_R at corner tt; header attributes as read from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/tt. */
library (DHLx2_ASAP7_75t_R_tt) {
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
      capacitance : 0.466976;
      rise_capacitance : 0.465433;
      fall_capacitance : 0.466976;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.493734;
      rise_capacitance : 0.493734;
      fall_capacitance : 0.427861;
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
            "40.5799, 44.7124, 51.7029, 64.1232, 87.837, 134.831, 228.317", \
            "42.1316, 46.2646, 53.2506, 65.6795, 89.388, 136.384, 229.885", \
            "45.3278, 49.4597, 56.4599, 68.8817, 92.5916, 139.584, 233.115", \
            "50.9748, 55.1104, 62.1001, 74.5262, 98.2322, 145.229, 238.806", \
            "59.3579, 63.4866, 70.4769, 82.894, 106.602, 153.598, 247.242", \
            "71.0949, 75.2355, 82.2403, 94.6616, 118.361, 165.356, 259.077", \
            "86.9314, 91.0726, 98.0863, 110.513, 134.214, 181.205, 274.982" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.9446, 20.3335, 32.5977, 57.425, 108.021, 210.565, 416.98", \
            "14.0573, 20.3257, 32.6218, 57.4159, 108.02, 210.565, 416.981", \
            "14.1115, 20.4064, 32.6038, 57.4073, 108.01, 210.562, 416.977", \
            "14.0783, 20.3415, 32.6235, 57.4103, 108.018, 210.565, 416.98", \
            "13.8995, 20.2947, 32.5622, 57.409, 108.017, 210.564, 416.98", \
            "14.063, 20.3879, 32.604, 57.4167, 108.015, 210.56, 416.977", \
            "14.0841, 20.3955, 32.5892, 57.42, 108.014, 210.562, 416.975" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "39.4194, 43.566, 50.1988, 61.3205, 81.5766, 121.139, 199.937", \
            "41.0062, 45.1518, 51.7814, 62.9015, 83.157, 122.721, 201.519", \
            "44.1055, 48.2491, 54.881, 66.0036, 86.2603, 125.821, 204.621", \
            "49.6978, 53.8394, 60.4689, 71.5918, 91.8493, 131.414, 210.213", \
            "58.4851, 62.6284, 69.2612, 80.39, 100.653, 140.219, 219.021", \
            "71.1605, 75.309, 81.9545, 93.0984, 113.383, 152.958, 231.767", \
            "89.186, 93.373, 100.055, 111.237, 131.536, 171.121, 249.941" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.8189, 19.0094, 28.6319, 47.5551, 86.2887, 165.425, 325.668", \
            "13.9479, 19.0162, 28.6128, 47.5724, 86.301, 165.429, 325.67", \
            "13.9283, 19.0126, 28.5905, 47.5816, 86.3073, 165.424, 325.667", \
            "13.9424, 19.0253, 28.6226, 47.5697, 86.2989, 165.429, 325.67", \
            "13.9043, 19.0721, 28.6682, 47.5726, 86.2998, 165.432, 325.671", \
            "14.2415, 19.2096, 28.776, 47.6957, 86.3754, 165.462, 325.687", \
            "14.6784, 19.6005, 29.1012, 47.9085, 86.4782, 165.505, 325.7" \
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
            "25.443, 29.6054, 36.6279, 49.0488, 72.7451, 119.719, 213.142", \
            "26.7971, 30.9569, 37.9822, 50.4035, 74.1021, 121.077, 214.518", \
            "29.1057, 33.2608, 40.2861, 52.7113, 76.4151, 123.394, 216.867", \
            "33.3574, 37.5086, 44.529, 56.9608, 80.6713, 127.66, 221.184", \
            "40.7783, 45.0582, 52.191, 64.6866, 88.4255, 135.43, 229.037", \
            "52.0174, 56.5628, 63.9455, 76.607, 100.446, 147.482, 241.18", \
            "67.7604, 72.8643, 80.7378, 93.6845, 117.57, 164.641, 258.465" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.1329, 20.3777, 32.5993, 57.3842, 107.988, 210.556, 416.98", \
            "14.1403, 20.3945, 32.5932, 57.3812, 107.981, 210.554, 416.979", \
            "14.1401, 20.401, 32.5938, 57.3802, 107.983, 210.554, 416.979", \
            "14.1668, 20.4374, 32.6359, 57.399, 107.991, 210.556, 416.98", \
            "15.041, 21.1746, 33.2229, 57.801, 108.188, 210.618, 416.993", \
            "16.8082, 22.8815, 34.6135, 58.8221, 108.795, 210.921, 417.122", \
            "20.1929, 26.2371, 37.4159, 60.7796, 109.949, 211.478, 417.38" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.3006, 34.4575, 41.1424, 52.2342, 72.4973, 112.078, 190.871", \
            "31.6444, 35.8015, 42.4878, 53.5828, 73.8474, 113.43, 192.226", \
            "33.9839, 38.1373, 44.823, 55.9206, 76.1874, 115.772, 194.572", \
            "38.4726, 42.616, 49.2985, 60.4009, 80.6743, 120.266, 199.073", \
            "46.6968, 50.9415, 57.7058, 68.8553, 89.1532, 128.759, 207.581", \
            "59.2616, 63.8432, 71.0029, 82.4621, 102.936, 142.572, 221.394", \
            "77.3649, 82.527, 90.3225, 102.288, 123.013, 162.726, 241.592" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.9566, 19.021, 28.6108, 47.6051, 86.2818, 165.395, 325.667", \
            "13.9408, 19.0546, 28.6228, 47.6054, 86.2815, 165.392, 325.666", \
            "13.9318, 19.0739, 28.6305, 47.6066, 86.2811, 165.392, 325.665", \
            "13.9101, 19.0633, 28.627, 47.6022, 86.2768, 165.39, 325.665", \
            "14.5646, 19.716, 29.1685, 47.9364, 86.441, 165.46, 325.689", \
            "16.613, 21.8153, 31.0576, 49.4573, 87.4415, 165.976, 325.884", \
            "20.1189, 25.2889, 34.3079, 52.1436, 89.2882, 167.023, 326.373" \
          );
        }
      }
    }
  }
}
