/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFLQx4_ASAP7_75t_L at corner tt; header attributes as read from asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/tt. */
library (DFFLQx4_ASAP7_75t_L_tt) {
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
  cell (DFFLQx4_ASAP7_75t_L) {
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
      capacitance : 0.487973;
      rise_capacitance : 0.487973;
      fall_capacitance : 0.487733;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.578246;
      rise_capacitance : 0.576817;
      fall_capacitance : 0.578246;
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
            "58.1411, 61.1947, 66.4506, 76.351, 95.9387, 134.999, 213.018", \
            "59.5155, 62.5611, 67.823, 77.7228, 97.3064, 136.367, 214.389", \
            "62.2835, 65.3241, 70.5934, 80.4943, 100.079, 139.135, 217.159", \
            "67.3017, 70.3569, 75.6138, 85.5175, 105.106, 144.16, 222.189", \
            "74.9938, 78.0481, 83.3034, 93.2039, 112.792, 151.852, 229.885", \
            "85.9698, 89.0128, 94.2823, 104.181, 123.769, 162.824, 240.864", \
            "102.104, 105.152, 110.416, 120.319, 139.905, 178.959, 257.005" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "12.0575, 16.7603, 26.7297, 47.9249, 91.7317, 180.467, 358.487", \
            "12.1336, 16.7498, 26.727, 47.9437, 91.738, 180.469, 358.487", \
            "12.1948, 16.7916, 26.7422, 47.962, 91.7419, 180.469, 358.486", \
            "12.1119, 16.7996, 26.7595, 47.946, 91.7313, 180.466, 358.484", \
            "12.0469, 16.7574, 26.7277, 47.9223, 91.7309, 180.467, 358.487", \
            "12.1841, 16.8066, 26.7476, 47.9589, 91.7397, 180.468, 358.485", \
            "12.1597, 16.8062, 26.7598, 47.9573, 91.7316, 180.468, 358.485" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "54.0502, 56.8587, 61.5615, 70.0755, 86.6575, 119.643, 185.569", \
            "55.4146, 58.2159, 62.9187, 71.4371, 88.0177, 121.002, 186.928", \
            "58.1697, 60.9738, 65.6808, 74.2035, 90.7789, 123.764, 189.69", \
            "63.1942, 66.0108, 70.7193, 79.237, 95.8099, 128.798, 194.724", \
            "71.1612, 73.9622, 78.6644, 87.1825, 103.763, 136.748, 202.674", \
            "82.4689, 85.2904, 89.996, 98.5126, 115.084, 148.076, 214.002", \
            "99.2806, 102.085, 106.791, 115.314, 131.897, 164.882, 230.806" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "10.6041, 14.2109, 22.0998, 38.7521, 73.1739, 143.285, 284.283", \
            "10.5968, 14.2849, 22.0768, 38.7571, 73.1721, 143.288, 284.285", \
            "10.4834, 14.3699, 22.1678, 38.7422, 73.1752, 143.288, 284.287", \
            "10.4529, 14.3468, 22.1916, 38.7395, 73.1803, 143.284, 284.287", \
            "10.5944, 14.282, 22.0737, 38.7556, 73.1713, 143.287, 284.285", \
            "10.551, 14.3011, 22.1948, 38.7266, 73.1744, 143.281, 284.286", \
            "10.6235, 14.3517, 22.1337, 38.7758, 73.1816, 143.296, 284.288" \
          );
        }
      }
    }
  }
}
