/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of SDFHx1_ASAP7_75t_L at corner tt; header attributes as read from asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/tt. */
library (SDFHx1_ASAP7_75t_L_tt) {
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
  cell (SDFHx1_ASAP7_75t_L) {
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
      clocked_on : "CLK";
      next_state : "(SE * SI) + (!SE * D)";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.483184;
      rise_capacitance : 0.481996;
      fall_capacitance : 0.483184;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.816706;
      rise_capacitance : 0.816706;
      fall_capacitance : 0.812566;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.560886;
      rise_capacitance : 0.560886;
      fall_capacitance : 0.559124;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.432767;
      rise_capacitance : 0.432767;
      fall_capacitance : 0.395739;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.3104, 43.32, 50.0298, 61.3585, 81.5042, 120.304, 197.006", \
            "40.5739, 44.5839, 51.2947, 62.6231, 82.7687, 121.571, 198.292", \
            "42.994, 47.0035, 53.7152, 65.0406, 85.1858, 123.99, 200.753", \
            "46.8616, 50.8733, 57.5857, 68.9136, 89.0597, 127.863, 204.691", \
            "51.9667, 55.9834, 62.7024, 74.034, 94.1811, 132.987, 209.905", \
            "58.5613, 62.5737, 69.2879, 80.6154, 100.76, 139.57, 216.59", \
            "66.4956, 70.5028, 77.2098, 88.537, 108.682, 147.492, 224.591" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.0259, 21.8846, 32.3991, 52.7328, 94.0162, 178.329, 349.653", \
            "15.9985, 21.8868, 32.3811, 52.7238, 94.017, 178.329, 349.653", \
            "15.9545, 21.8822, 32.3735, 52.7286, 94.0171, 178.333, 349.652", \
            "16.0586, 21.8562, 32.4271, 52.7471, 94.012, 178.332, 349.647", \
            "16.0217, 21.8528, 32.4117, 52.7378, 94.0179, 178.331, 349.645", \
            "15.9672, 21.8974, 32.3953, 52.7531, 94.0295, 178.338, 349.64", \
            "16.0062, 21.9071, 32.3983, 52.7535, 94.0383, 178.341, 349.638" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.7702, 42.1013, 49.1361, 60.0282, 78.2024, 111.73, 177.357", \
            "39.0412, 43.3695, 50.4058, 61.2988, 79.4735, 113, 178.631", \
            "41.4637, 45.7851, 52.8226, 63.7158, 81.8915, 115.418, 181.055", \
            "45.4049, 49.7305, 56.7678, 67.6622, 85.8402, 119.371, 185.02", \
            "50.7073, 55.0181, 62.0578, 72.9574, 91.1381, 124.669, 190.335", \
            "57.5402, 61.8356, 68.8632, 79.7558, 97.9432, 131.482, 197.168", \
            "66.0045, 70.2939, 77.3183, 88.2197, 106.42, 139.966, 205.664" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.6884, 21.9258, 30.7614, 47.0597, 79.1462, 144.932, 280.09", \
            "16.6761, 21.943, 30.7733, 47.0618, 79.1438, 144.934, 280.092", \
            "16.6453, 21.9479, 30.7757, 47.0577, 79.1469, 144.935, 280.094", \
            "16.7146, 21.9042, 30.754, 47.0615, 79.1517, 144.93, 280.088", \
            "16.7209, 21.9854, 30.8188, 47.0877, 79.1696, 144.941, 280.09", \
            "16.7738, 22.0109, 30.8722, 47.1255, 79.1812, 144.956, 280.106", \
            "17.0315, 22.1582, 31.0471, 47.2304, 79.2719, 145.004, 280.122" \
          );
        }
      }
    }
  }
}
