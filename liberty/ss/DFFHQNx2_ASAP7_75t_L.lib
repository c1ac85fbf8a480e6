/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFHQNx2_ASAP7_75t_L at corner ss; header attributes as read from asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ss. */
library (DFFHQNx2_ASAP7_75t_L_ss) {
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
  cell (DFFHQNx2_ASAP7_75t_L) {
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
      capacitance : 0.454246;
      rise_capacitance : 0.454008;
      fall_capacitance : 0.454246;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.542549;
      rise_capacitance : 0.542549;
      fall_capacitance : 0.541657;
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
            "62.0232, 68.861, 80.1534, 98.754, 131.028, 192.174, 312.142", \
            "63.3507, 70.1876, 81.4808, 100.081, 132.355, 193.507, 313.513", \
            "66.0522, 72.8894, 84.1833, 102.783, 135.057, 196.22, 316.3", \
            "70.9114, 77.7502, 89.0444, 107.644, 139.918, 201.097, 321.309", \
            "78.2039, 85.0464, 96.3418, 114.942, 147.22, 208.417, 328.834", \
            "88.1172, 94.96, 106.249, 124.847, 157.123, 218.337, 339.024", \
            "101.406, 108.245, 119.535, 138.137, 170.41, 231.627, 352.582" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "27.76, 37.5915, 54.7861, 87.0674, 151.901, 284.453, 554.55", \
            "27.7754, 37.603, 54.7745, 87.0671, 151.9, 284.455, 554.548", \
            "27.8418, 37.6017, 54.7815, 87.0589, 151.894, 284.455, 554.545", \
            "27.859, 37.5755, 54.7771, 87.0655, 151.886, 284.452, 554.537", \
            "27.8648, 37.5714, 54.8008, 87.0713, 151.896, 284.447, 554.523", \
            "27.8851, 37.5868, 54.8197, 87.0904, 151.903, 284.451, 554.511", \
            "27.9423, 37.7098, 54.8726, 87.1329, 151.938, 284.46, 554.495" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "66.796, 74.1747, 86.0926, 103.824, 132.155, 182.225, 277.868", \
            "68.1348, 75.513, 87.4308, 105.164, 133.495, 183.566, 279.212", \
            "70.8351, 78.2106, 90.127, 107.863, 136.195, 186.267, 281.922", \
            "75.6794, 83.0502, 94.9649, 112.702, 141.036, 191.108, 286.781", \
            "82.9991, 90.3604, 102.27, 120.007, 148.342, 198.418, 294.119", \
            "92.8738, 100.232, 112.145, 129.885, 158.224, 208.304, 304.043", \
            "106.209, 113.554, 125.452, 143.195, 171.546, 221.641, 317.421" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "33.1271, 41.2889, 54.5898, 78.5282, 124.623, 218.449, 412.354", \
            "33.1333, 41.2881, 54.5749, 78.5292, 124.626, 218.447, 412.352", \
            "33.1742, 41.2816, 54.5909, 78.5212, 124.63, 218.449, 412.348", \
            "33.1654, 41.3086, 54.6043, 78.511, 124.636, 218.453, 412.346", \
            "33.1156, 41.2854, 54.5967, 78.5037, 124.629, 218.45, 412.342", \
            "33.0964, 41.3169, 54.6374, 78.5471, 124.658, 218.462, 412.341", \
            "33.1445, 41.3077, 54.6684, 78.6143, 124.708, 218.499, 412.363" \
          );
        }
      }
    }
  }
}
