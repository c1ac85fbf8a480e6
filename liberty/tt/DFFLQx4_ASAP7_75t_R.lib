/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFLQx4_ASAP7_75t_R at corner tt; header attributes as read from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/tt. */
library (DFFLQx4_ASAP7_75t_R_tt) {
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
  cell (DFFLQx4_ASAP7_75t_R) {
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
      capacitance : 0.47264;
      rise_capacitance : 0.471716;
      fall_capacitance : 0.47264;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.542444;
      rise_capacitance : 0.541951;
      fall_capacitance : 0.542444;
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
            "78.1036, 81.8038, 88.1163, 100.056, 123.685, 170.782, 264.874", \
            "79.7047, 83.4036, 89.7228, 101.659, 125.281, 172.381, 266.474", \
            "82.9386, 86.6474, 92.9634, 104.901, 128.525, 175.62, 269.718", \
            "89.2415, 92.9506, 99.2671, 111.204, 134.827, 181.922, 276.025", \
            "100.109, 103.818, 110.135, 122.071, 145.694, 192.79, 286.9", \
            "115.886, 119.593, 125.912, 137.849, 161.473, 208.571, 302.691", \
            "137.201, 140.897, 147.215, 159.152, 182.779, 229.877, 324.003" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "14.2805, 19.6218, 31.32, 56.2419, 107.711, 211.88, 420.738", \
            "14.1981, 19.6506, 31.3147, 56.252, 107.7, 211.882, 420.739", \
            "14.2626, 19.5607, 31.2875, 56.2118, 107.712, 211.879, 420.736", \
            "14.2262, 19.5629, 31.2927, 56.217, 107.71, 211.88, 420.736", \
            "14.1928, 19.5627, 31.2931, 56.228, 107.707, 211.881, 420.737", \
            "14.1006, 19.5931, 31.278, 56.2368, 107.7, 211.882, 420.738", \
            "14.2502, 19.6418, 31.3223, 56.2489, 107.708, 211.881, 420.739" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "69.9596, 73.3047, 78.9004, 89.091, 108.945, 148.426, 227.35", \
            "71.5715, 74.9125, 80.5078, 90.6982, 110.553, 150.036, 228.958", \
            "74.7899, 78.1457, 83.7357, 93.9274, 113.781, 153.264, 232.188", \
            "81.1094, 84.4653, 90.0525, 100.245, 120.099, 159.584, 238.507", \
            "92.1695, 95.5255, 101.114, 111.306, 131.16, 170.644, 249.568", \
            "108.674, 112.021, 117.615, 127.807, 147.661, 187.144, 266.068", \
            "131.397, 134.742, 140.338, 150.529, 170.384, 209.87, 288.791" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "11.9245, 16.4229, 25.6423, 44.9477, 84.8965, 166.119, 329.315", \
            "11.9643, 16.3711, 25.5847, 44.9369, 84.9057, 166.115, 329.315", \
            "12.0703, 16.4795, 25.6373, 44.9369, 84.9072, 166.118, 329.317", \
            "12.0882, 16.4779, 25.6204, 44.9442, 84.9075, 166.117, 329.317", \
            "12.0841, 16.4796, 25.6269, 44.9423, 84.9076, 166.117, 329.317", \
            "11.9277, 16.4177, 25.6276, 44.9371, 84.8989, 166.119, 329.316", \
            "12.0127, 16.3964, 25.5962, 44.9415, 84.9113, 166.117, 329.316" \
          );
        }
      }
    }
  }
}
