/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFLQx4_ASAP7_75t_L at corner ss; header attributes as read from asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ss. */
library (DFFLQx4_ASAP7_75t_L_ss) {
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
      capacitance : 0.458657;
      rise_capacitance : 0.458483;
      fall_capacitance : 0.458657;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.539881;
      rise_capacitance : 0.537411;
      fall_capacitance : 0.539881;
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
            "87.2712, 92.0495, 100.275, 115.751, 146.256, 207.077, 328.529", \
            "88.5466, 93.3264, 101.553, 117.025, 147.533, 208.353, 329.81", \
            "91.2379, 96.0218, 104.248, 119.717, 150.225, 211.045, 332.511", \
            "96.5923, 101.371, 109.596, 125.071, 155.575, 216.396, 337.878", \
            "105.736, 110.514, 118.738, 134.215, 164.719, 225.541, 347.047", \
            "118.794, 123.578, 131.805, 147.276, 177.786, 238.609, 360.148", \
            "136.568, 141.351, 149.577, 165.046, 195.556, 256.38, 377.947" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "18.8567, 26.1715, 41.7687, 74.645, 142.664, 280.512, 557.192", \
            "18.8793, 26.1985, 41.7669, 74.6451, 142.665, 280.512, 557.191", \
            "18.9064, 26.2476, 41.7398, 74.6444, 142.666, 280.514, 557.189", \
            "18.8754, 26.2098, 41.7439, 74.6565, 142.661, 280.51, 557.192", \
            "18.8793, 26.1839, 41.7541, 74.6527, 142.661, 280.509, 557.192", \
            "18.8881, 26.2339, 41.7208, 74.6408, 142.663, 280.513, 557.189", \
            "18.8907, 26.2245, 41.7481, 74.6433, 142.666, 280.514, 557.189" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "77.1721, 81.2407, 88.0468, 100.37, 124.267, 171.756, 266.671", \
            "78.4534, 82.522, 89.3291, 101.653, 125.55, 173.038, 267.953", \
            "81.1348, 85.2008, 92.011, 104.334, 128.23, 175.716, 270.632", \
            "86.458, 90.5226, 97.3296, 109.65, 133.548, 181.036, 275.95", \
            "95.7049, 99.7712, 106.577, 118.897, 142.796, 190.285, 285.199", \
            "109.154, 113.211, 120.017, 132.338, 156.235, 203.723, 298.637", \
            "127.673, 131.744, 138.555, 150.877, 174.777, 222.267, 317.181" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "15.1925, 20.6001, 31.786, 55.3628, 104.143, 203.48, 403.313", \
            "15.2009, 20.5743, 31.7656, 55.3562, 104.139, 203.481, 403.313", \
            "15.1595, 20.5716, 31.794, 55.3468, 104.126, 203.481, 403.313", \
            "15.1472, 20.6362, 31.8389, 55.3614, 104.146, 203.474, 403.311", \
            "15.1237, 20.6294, 31.8227, 55.3648, 104.146, 203.477, 403.312", \
            "15.1156, 20.61, 31.8353, 55.3453, 104.142, 203.478, 403.31", \
            "15.1825, 20.6862, 31.8702, 55.3925, 104.159, 203.482, 403.314" \
          );
        }
      }
    }
  }
}
