/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of SDFHx1_ASAP7_75t_R at corner ff; header attributes as read from asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ff. */
library (SDFHx1_ASAP7_75t_R_ff) {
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
  nom_voltage : 0.77;
  nom_temperature : 0;
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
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
      capacitance : 0.509626;
      rise_capacitance : 0.507625;
      fall_capacitance : 0.509626;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.857231;
      rise_capacitance : 0.857231;
      fall_capacitance : 0.851319;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.59093;
      rise_capacitance : 0.59093;
      fall_capacitance : 0.589929;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.453525;
      rise_capacitance : 0.453525;
      fall_capacitance : 0.413969;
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
            "35.7391, 39.1875, 44.7988, 54.0841, 70.3303, 101.306, 162.506", \
            "37.1894, 40.633, 46.2455, 55.5334, 71.7792, 102.752, 163.964", \
            "39.8781, 43.3199, 48.9309, 58.2222, 74.4668, 105.437, 166.672", \
            "44.2381, 47.682, 53.2957, 62.5868, 78.8317, 109.803, 171.07", \
            "50.2713, 53.7068, 59.3251, 68.6193, 84.8638, 115.842, 177.149", \
            "58.2877, 61.7436, 67.3564, 76.6485, 92.8927, 123.869, 185.221", \
            "68.5756, 72.0295, 77.6441, 86.936, 103.185, 134.165, 195.547" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.5295, 18.2022, 26.6709, 42.7939, 75.4366, 142.158, 277.885", \
            "13.551, 18.233, 26.664, 42.7915, 75.445, 142.166, 277.888", \
            "13.4904, 18.224, 26.623, 42.807, 75.4553, 142.173, 277.889", \
            "13.5246, 18.2353, 26.6433, 42.8076, 75.4561, 142.172, 277.888", \
            "13.3683, 18.1102, 26.6442, 42.7644, 75.445, 142.168, 277.881", \
            "13.4669, 18.153, 26.6735, 42.8139, 75.4513, 142.171, 277.877", \
            "13.5374, 18.2121, 26.6939, 42.8268, 75.4638, 142.174, 277.881" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.6776, 38.4336, 44.4065, 53.5743, 68.8461, 97.007, 152.151", \
            "36.1166, 39.8741, 45.8481, 55.0197, 70.2918, 98.4524, 153.598", \
            "38.8111, 42.5651, 48.5379, 57.7119, 72.9824, 101.143, 156.29", \
            "43.3535, 47.1039, 53.0759, 62.2527, 77.5266, 105.69, 160.839", \
            "49.682, 53.4126, 59.3966, 68.5762, 83.8558, 112.021, 167.171", \
            "58.1382, 61.8753, 67.8388, 77.0198, 92.3036, 120.477, 175.633", \
            "69.264, 72.989, 78.944, 88.1193, 103.41, 131.588, 186.746" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.0265, 18.4037, 25.792, 39.3768, 66.3596, 121.679, 235.207", \
            "13.9783, 18.3838, 25.7742, 39.4001, 66.3772, 121.678, 235.206", \
            "13.8487, 18.2871, 25.7141, 39.3974, 66.3827, 121.69, 235.208", \
            "13.8584, 18.299, 25.7258, 39.4043, 66.385, 121.691, 235.208", \
            "14.0243, 18.4495, 25.8407, 39.4001, 66.3932, 121.684, 235.209", \
            "13.9737, 18.4161, 25.8095, 39.4522, 66.4085, 121.703, 235.217", \
            "14.2466, 18.5812, 25.9467, 39.4653, 66.4111, 121.717, 235.22" \
          );
        }
      }
    }
  }
}
