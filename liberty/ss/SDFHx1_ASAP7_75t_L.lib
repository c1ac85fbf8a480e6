/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of SDFHx1_ASAP7_75t_L at corner ss; header attributes as read from asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ss. */
library (SDFHx1_ASAP7_75t_L_ss) {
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
      capacitance : 0.453637;
      rise_capacitance : 0.453425;
      fall_capacitance : 0.453637;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.77496;
      rise_capacitance : 0.77496;
      fall_capacitance : 0.7704;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52121;
      rise_capacitance : 0.52121;
      fall_capacitance : 0.519041;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.408292;
      rise_capacitance : 0.408292;
      fall_capacitance : 0.373981;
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
            "55.8236, 61.9409, 72.2042, 89.6012, 120.879, 181.469, 300.729", \
            "57.1459, 63.2629, 73.5269, 90.9223, 122.202, 182.798, 302.109", \
            "59.8436, 65.9606, 76.2242, 93.6178, 124.898, 185.505, 304.917", \
            "64.7414, 70.8599, 81.1239, 98.5197, 129.797, 190.425, 310.015", \
            "72.1739, 78.297, 88.5631, 105.962, 137.24, 197.894, 317.758", \
            "82.2605, 88.3832, 98.6472, 116.038, 147.316, 207.989, 328.204", \
            "95.7309, 101.851, 112.111, 129.509, 160.786, 221.464, 342.018" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.0061, 33.2164, 49.6994, 81.7188, 146.833, 279.787, 549.602", \
            "24.0503, 33.211, 49.6965, 81.7092, 146.834, 279.787, 549.599", \
            "24.1105, 33.2212, 49.7269, 81.7022, 146.83, 279.79, 549.598", \
            "24.1171, 33.2337, 49.7383, 81.7199, 146.829, 279.789, 549.592", \
            "24.0831, 33.216, 49.7348, 81.7313, 146.834, 279.785, 549.582", \
            "24.0993, 33.2301, 49.7454, 81.7442, 146.84, 279.785, 549.574", \
            "24.1858, 33.2958, 49.7976, 81.7672, 146.861, 279.796, 549.561" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "55.6684, 62.2756, 72.9345, 89.0587, 115.648, 164.258, 259.139", \
            "56.999, 63.6029, 74.2627, 90.3873, 116.976, 165.588, 260.469", \
            "59.6791, 66.2794, 76.9422, 93.0668, 119.656, 168.268, 263.152", \
            "64.5281, 71.1276, 81.7916, 97.9154, 124.506, 173.119, 268.007", \
            "72.0045, 78.5909, 89.2448, 105.369, 131.964, 180.539, 275.476", \
            "82.1409, 88.7116, 99.359, 115.492, 142.098, 190.705, 285.629", \
            "95.8976, 102.439, 113.073, 129.207, 155.823, 204.453, 299.387" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.135, 33.8801, 46.6756, 69.9294, 115.465, 209.051, 401.927", \
            "26.103, 33.8999, 46.6698, 69.9286, 115.471, 209.051, 401.928", \
            "26.1849, 33.9187, 46.6506, 69.918, 115.48, 209.055, 401.928", \
            "26.2145, 33.903, 46.668, 69.9002, 115.48, 209.054, 401.925", \
            "26.1994, 33.8401, 46.6751, 69.9207, 115.468, 209.066, 401.922", \
            "26.2787, 33.8803, 46.7543, 69.9911, 115.516, 209.089, 401.933", \
            "26.5201, 34.1549, 46.9072, 70.0878, 115.6, 209.127, 401.961" \
          );
        }
      }
    }
  }
}
