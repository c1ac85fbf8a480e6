/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFHQNx2_ASAP7_75t_R at corner ff; header attributes as read from asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ff. */
library (DFFHQNx2_ASAP7_75t_R_ff) {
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
      capacitance : 0.510396;
      rise_capacitance : 0.508101;
      fall_capacitance : 0.510396;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.609097;
      rise_capacitance : 0.609097;
      fall_capacitance : 0.608001;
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
            "40.4194, 44.4085, 50.7157, 60.791, 77.7647, 109.252, 170.86", \
            "41.8742, 45.864, 52.1721, 62.2476, 79.2189, 110.708, 172.326", \
            "44.5373, 48.5276, 54.8368, 64.9121, 81.8867, 113.373, 175.006", \
            "48.8421, 52.8337, 59.1437, 69.2197, 86.1927, 117.681, 179.338", \
            "54.7591, 58.7644, 65.0832, 75.1619, 92.1405, 123.629, 185.318", \
            "62.6722, 66.6654, 72.9761, 83.053, 100.028, 131.515, 193.24", \
            "72.8591, 76.8522, 83.1622, 93.2422, 110.222, 141.711, 203.462" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.8102, 21.0119, 29.9373, 46.3698, 79.0919, 145.858, 282.212", \
            "15.8961, 21.0296, 29.9599, 46.3856, 79.0843, 145.856, 282.21", \
            "15.9366, 21.0163, 29.9581, 46.388, 79.0886, 145.866, 282.205", \
            "15.9331, 21.0319, 29.9669, 46.3926, 79.0892, 145.863, 282.205", \
            "15.8154, 21.0352, 29.8895, 46.3651, 79.0961, 145.873, 282.205", \
            "15.8859, 21.06, 29.909, 46.3716, 79.0939, 145.871, 282.2", \
            "15.8461, 21.0809, 29.9164, 46.3871, 79.1151, 145.881, 282.204" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "41.6823, 45.9684, 52.7028, 62.7912, 79.0476, 108.074, 163.84", \
            "43.172, 47.4528, 54.1855, 64.2756, 80.5326, 109.56, 165.324", \
            "45.8241, 50.1037, 56.8392, 66.9286, 83.1845, 112.213, 167.977", \
            "50.3518, 54.6293, 61.3633, 71.4535, 87.7111, 116.741, 172.506", \
            "56.5624, 60.8561, 67.5913, 77.682, 93.9415, 122.97, 178.737", \
            "64.7909, 69.0668, 75.7923, 85.8826, 102.149, 131.188, 186.955", \
            "75.5456, 79.8084, 86.5312, 96.6219, 112.887, 141.928, 197.699" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.1728, 21.9352, 29.8236, 43.9361, 71.5074, 127.618, 243.012", \
            "17.146, 21.9942, 29.8065, 43.916, 71.5025, 127.622, 243.011", \
            "17.1913, 21.9969, 29.7474, 43.8799, 71.4874, 127.63, 243.012", \
            "17.2001, 22.0028, 29.7543, 43.8889, 71.4903, 127.631, 243.012", \
            "17.1958, 21.9492, 29.8484, 43.9596, 71.5182, 127.623, 243.014", \
            "17.1592, 21.9939, 29.8502, 43.9379, 71.531, 127.635, 243.022", \
            "17.2188, 22.0131, 29.7865, 43.9528, 71.521, 127.655, 243.023" \
          );
        }
      }
    }
  }
}
