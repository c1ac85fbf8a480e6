/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFHQNx2_ASAP7_75t_R at corner ss; header attributes as read from asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ss. */
library (DFFHQNx2_ASAP7_75t_R_ss) {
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
  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.30618;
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
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.441489;
      rise_capacitance : 0.441163;
      fall_capacitance : 0.441489;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.514251;
      rise_capacitance : 0.514251;
      fall_capacitance : 0.51116;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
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
            "83.6118, 93.0916, 107.926, 131.605, 172.511, 250.185, 402.985", \
            "85.2478, 94.7262, 109.56, 133.239, 174.147, 251.828, 404.662", \
            "88.5319, 98.0126, 112.846, 136.526, 177.432, 255.127, 408.03", \
            "95.0166, 104.498, 119.33, 143.012, 183.918, 261.636, 414.662", \
            "106.558, 116.041, 130.875, 154.557, 195.467, 273.212, 426.442", \
            "124.103, 133.59, 148.425, 172.109, 213.019, 290.794, 444.297", \
            "149.584, 159.079, 173.914, 197.603, 238.509, 316.3, 470.08" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "35.2808, 47.5358, 68.6181, 108.275, 188.249, 352.098, 686.022", \
            "35.2764, 47.5238, 68.6268, 108.285, 188.248, 352.098, 686.023", \
            "35.3037, 47.5601, 68.616, 108.265, 188.242, 352.098, 686.018", \
            "35.304, 47.5592, 68.6154, 108.264, 188.24, 352.094, 686.011", \
            "35.2816, 47.531, 68.6192, 108.278, 188.249, 352.084, 686.003", \
            "35.3281, 47.5795, 68.6333, 108.284, 188.255, 352.089, 685.99", \
            "35.3801, 47.632, 68.6934, 108.322, 188.26, 352.091, 685.976" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "94.817, 105.121, 120.976, 143.568, 179.412, 242.95, 364.159", \
            "96.4794, 106.784, 122.639, 145.232, 181.075, 244.617, 365.851", \
            "99.8007, 110.103, 125.958, 148.549, 184.394, 247.943, 369.225", \
            "106.318, 116.619, 132.474, 155.066, 190.912, 254.472, 375.844", \
            "117.967, 128.267, 144.119, 166.716, 202.564, 266.142, 387.667", \
            "135.552, 145.841, 161.687, 184.285, 220.139, 283.735, 405.482", \
            "161.116, 171.401, 187.253, 209.863, 245.735, 309.349, 431.327" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "41.6582, 52.4813, 69.0036, 98.209, 154.685, 270.426, 509.804", \
            "41.7103, 52.461, 69.0033, 98.2263, 154.691, 270.43, 509.801", \
            "41.6688, 52.4972, 69.0083, 98.2249, 154.685, 270.424, 509.79", \
            "41.6764, 52.5052, 69.0149, 98.2281, 154.687, 270.42, 509.776", \
            "41.7257, 52.4948, 69.0349, 98.2341, 154.697, 270.419, 509.755", \
            "41.6691, 52.5117, 69.0369, 98.2406, 154.7, 270.412, 509.722", \
            "41.7377, 52.5842, 69.1249, 98.3377, 154.759, 270.449, 509.705" \
          );
        }
      }
    }
  }
}
