/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of SDFHx1_ASAP7_75t_R at corner ss; header attributes as read from asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ss. */
library (SDFHx1_ASAP7_75t_R_ss) {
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
  cell (SDFHx1_ASAP7_75t_R) {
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
      capacitance : 0.440889;
      rise_capacitance : 0.440513;
      fall_capacitance : 0.440889;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.770119;
      rise_capacitance : 0.770119;
      fall_capacitance : 0.764035;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.492514;
      rise_capacitance : 0.492514;
      fall_capacitance : 0.491378;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.397322;
      rise_capacitance : 0.397322;
      fall_capacitance : 0.358849;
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
            "75.6352, 83.802, 97.0586, 119.13, 158.817, 235.817, 387.571", \
            "77.2719, 85.4382, 98.6933, 120.765, 160.453, 237.464, 389.274", \
            "80.5452, 88.7117, 101.967, 124.04, 163.727, 240.758, 392.676", \
            "87.0308, 95.1976, 108.452, 130.525, 170.214, 247.276, 399.392", \
            "98.6853, 106.855, 120.11, 142.183, 181.873, 258.975, 411.414", \
            "116.481, 124.658, 137.915, 159.991, 199.681, 276.823, 429.689", \
            "142.321, 150.505, 163.763, 185.844, 225.532, 302.694, 455.981" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.2055, 41.468, 61.8147, 101.299, 181.793, 346.338, 680.221", \
            "30.1901, 41.4648, 61.809, 101.295, 181.786, 346.335, 680.219", \
            "30.1715, 41.4914, 61.796, 101.301, 181.791, 346.332, 680.216", \
            "30.168, 41.4892, 61.7927, 101.3, 181.79, 346.328, 680.21", \
            "30.2046, 41.4621, 61.8121, 101.297, 181.791, 346.324, 680.199", \
            "30.1912, 41.474, 61.826, 101.313, 181.803, 346.324, 680.19", \
            "30.2467, 41.5299, 61.858, 101.335, 181.816, 346.325, 680.176" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "77.8347, 86.876, 100.884, 121.366, 155.058, 216.942, 337.797", \
            "79.4859, 88.5257, 102.534, 123.016, 156.708, 218.592, 339.457", \
            "82.7711, 91.8145, 105.823, 126.303, 159.996, 221.88, 342.763", \
            "89.2486, 98.2921, 112.302, 132.784, 166.477, 228.363, 349.279", \
            "100.898, 109.934, 123.944, 144.435, 178.131, 240.023, 360.993", \
            "118.75, 127.77, 141.774, 162.27, 195.975, 257.872, 378.922", \
            "144.776, 153.776, 167.777, 188.287, 222.016, 283.928, 405.063" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.3837, 43.2455, 58.9126, 87.2716, 143.179, 258.891, 497.553", \
            "33.3694, 43.2377, 58.9154, 87.2635, 143.18, 258.888, 497.55", \
            "33.4177, 43.2645, 58.9064, 87.278, 143.179, 258.888, 497.551", \
            "33.4381, 43.283, 58.9198, 87.2875, 143.183, 258.889, 497.548", \
            "33.4412, 43.3066, 58.964, 87.3044, 143.195, 258.896, 497.542", \
            "33.4886, 43.349, 59.0007, 87.3232, 143.206, 258.899, 497.536", \
            "33.52, 43.4084, 59.0759, 87.3892, 143.259, 258.933, 497.552" \
          );
        }
      }
    }
  }
}
