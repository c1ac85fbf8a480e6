/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFLQx4_ASAP7_75t_SL at corner tt; header attributes as read from asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/tt. */
library (DFFLQx4_ASAP7_75t_SL_tt) {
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
    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
  }
  cell (DFFLQx4_ASAP7_75t_SL) {
    area : 0.3645;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ,IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.503851;
      rise_capacitance : 0.503851;
      fall_capacitance : 0.503563;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.610647;
      rise_capacitance : 0.610169;
      fall_capacitance : 0.610647;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 184.32;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "47.4714, 50.04, 54.6402, 63.3271, 80.4809, 114.743, 183.228", \
            "48.6208, 51.1896, 55.7904, 64.4768, 81.6309, 115.893, 184.379", \
            "50.8991, 53.4681, 58.0694, 66.7553, 83.9098, 118.172, 186.66", \
            "54.741, 57.3062, 61.8882, 70.584, 87.7383, 121.999, 190.493", \
            "61.0403, 63.6229, 68.217, 76.9011, 94.0721, 128.337, 196.835", \
            "70.6671, 73.2464, 77.842, 86.5242, 103.683, 137.945, 206.448", \
            "85.8458, 88.4143, 92.9989, 101.7, 118.852, 153.114, 221.624" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "11.0938, 15.3553, 24.2724, 43.1348, 82.1951, 161.457, 320.697", \
            "11.0993, 15.3588, 24.2741, 43.136, 82.1952, 161.457, 320.697", \
            "11.1046, 15.3616, 24.2753, 43.1369, 82.195, 161.457, 320.697", \
            "11.1617, 15.3023, 24.1859, 43.1271, 82.1844, 161.454, 320.694", \
            "11.1127, 15.2836, 24.2286, 43.1096, 82.1734, 161.451, 320.695", \
            "11.1312, 15.361, 24.2738, 43.143, 82.1906, 161.456, 320.697", \
            "11.2074, 15.337, 24.2423, 43.1516, 82.2019, 161.456, 320.695" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "45.3613, 47.8115, 52.001, 59.5967, 74.3336, 103.698, 162.409", \
            "46.4986, 48.949, 53.1383, 60.734, 75.4712, 104.835, 163.547", \
            "48.7615, 51.212, 55.4012, 62.9969, 77.7343, 107.098, 165.81", \
            "52.7178, 55.1581, 59.3498, 66.9417, 81.6769, 111.041, 169.751", \
            "59.0778, 61.5239, 65.7185, 73.3096, 88.0576, 117.422, 176.136", \
            "68.8871, 71.3369, 75.5258, 83.1089, 97.8548, 127.216, 185.928", \
            "84.3022, 86.7613, 90.9596, 98.5626, 113.303, 142.669, 201.379" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "9.92648, 13.4834, 20.5312, 35.5528, 66.8461, 130.773, 259.553", \
            "9.93408, 13.4839, 20.531, 35.5528, 66.8458, 130.773, 259.553", \
            "9.94126, 13.4836, 20.5301, 35.5524, 66.8453, 130.772, 259.553", \
            "10.015, 13.3879, 20.5066, 35.5307, 66.8492, 130.777, 259.557", \
            "10.1225, 13.358, 20.416, 35.4904, 66.8379, 130.774, 259.557", \
            "10.1663, 13.399, 20.4577, 35.5306, 66.849, 130.777, 259.556", \
            "10.0593, 13.5849, 20.6065, 35.6094, 66.8744, 130.787, 259.558" \
          );
        }
      }
    }
  }
}
