/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of ICGx3_ASAP7_75t_R at corner ss; header attributes as read from asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ss. */
library (ICGx3_ASAP7_75t_R_ss) {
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
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (ICGx3_ASAP7_75t_R) {
    area : 0.2916;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.39404;
      rise_capacitance : 0.391886;
      fall_capacitance : 0.39404;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.307425;
      rise_capacitance : 0.307425;
      fall_capacitance : 0.306856;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.9767;
      rise_capacitance : 1.96162;
      fall_capacitance : 1.9767;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "23.116, 27.2146, 34.3356, 47.5782, 73.4313, 124.816, 227.368", \
            "24.6708, 28.769, 35.9104, 49.1595, 75.0247, 126.415, 228.97", \
            "27.8322, 31.9228, 39.0725, 52.3562, 78.242, 129.643, 232.209", \
            "33.8738, 37.9507, 45.1112, 58.4109, 84.328, 135.754, 238.339", \
            "43.3461, 47.6095, 54.945, 68.3034, 94.2289, 145.674, 248.285", \
            "56.5261, 60.9897, 68.4457, 81.9734, 108.165, 159.573, 262.182", \
            "74.5521, 79.6188, 87.476, 101.043, 127.052, 178.721, 281.426" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.9492, 21.5633, 35.1152, 62.648, 118.509, 231.042, 456.622", \
            "14.9599, 21.6042, 35.1453, 62.677, 118.519, 231.053, 456.629", \
            "15.0562, 21.7505, 35.226, 62.7264, 118.553, 231.071, 456.635", \
            "15.3203, 21.949, 35.3506, 62.7963, 118.579, 231.084, 456.642", \
            "17.0337, 23.3524, 36.4308, 63.437, 118.859, 231.113, 456.639", \
            "19.8341, 25.7218, 38.3145, 64.8547, 119.775, 231.694, 456.837", \
            "24.973, 30.4564, 41.9105, 67.1449, 121.221, 232.514, 457.478" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "23.8574, 27.3357, 33.1918, 43.7723, 64.1674, 104.579, 185.166", \
            "25.2608, 28.732, 34.5939, 45.1796, 65.5813, 105.994, 186.584", \
            "28.2485, 31.7088, 37.571, 48.1771, 68.5872, 109.007, 189.605", \
            "34.4149, 37.8575, 43.728, 54.3525, 74.7868, 115.225, 195.844", \
            "44.8492, 48.5155, 54.5671, 65.2517, 85.6891, 126.137, 206.78", \
            "58.9818, 63.0443, 69.5448, 80.6366, 101.326, 141.704, 222.303", \
            "77.5104, 82.1807, 89.3714, 101.006, 121.877, 162.46, 243.121" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.388, 17.3151, 26.9947, 46.749, 86.9484, 168.299, 331.698", \
            "12.4557, 17.3268, 27.011, 46.7561, 86.9451, 168.296, 331.699", \
            "12.529, 17.3054, 27.0186, 46.7371, 86.9515, 168.295, 331.699", \
            "12.6438, 17.4081, 27.0608, 46.7668, 86.9521, 168.29, 331.699", \
            "14.4328, 18.9979, 28.2634, 47.4538, 87.2306, 168.337, 331.698", \
            "17.8151, 22.3008, 31.178, 49.8119, 88.726, 169.097, 331.937", \
            "22.9522, 27.3009, 35.7525, 53.5416, 91.4569, 170.751, 332.811" \
          );
        }
      }
    }
  }
}
