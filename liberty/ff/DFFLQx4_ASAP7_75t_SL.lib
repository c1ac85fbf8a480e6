/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFLQx4_ASAP7_75t_SL at corner ff; header attributes as read from asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ff. */
library (DFFLQx4_ASAP7_75t_SL_ff) {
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
    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
  }
  cell (DFFLQx4_ASAP7_75t_SL) {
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
      capacitance : 0.553619;
      rise_capacitance : 0.553305;
      fall_capacitance : 0.553619;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.682939;
      rise_capacitance : 0.682939;
      fall_capacitance : 0.682816;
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
            "36.7036, 38.558, 41.8812, 48.1437, 60.5141, 85.2307, 134.661", \
            "37.7623, 39.615, 42.9415, 49.2036, 61.5724, 86.2897, 135.72", \
            "39.7598, 41.607, 44.9506, 51.2137, 63.5727, 88.2933, 137.724", \
            "42.9909, 44.8541, 48.1732, 54.4466, 66.8103, 91.5229, 140.958", \
            "48.2554, 50.0731, 53.355, 59.6444, 72.0183, 96.7347, 146.175", \
            "56.6716, 58.5378, 61.886, 68.1525, 80.5101, 105.223, 154.662", \
            "69.947, 71.8135, 75.1377, 81.4173, 93.7818, 118.493, 167.932" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "8.81409, 11.8731, 18.2741, 32.1277, 60.959, 119.563, 237.413", \
            "8.79977, 11.8738, 18.2612, 32.1182, 60.9611, 119.564, 237.412", \
            "8.72319, 11.8515, 18.2035, 32.104, 60.9662, 119.566, 237.413", \
            "8.82672, 11.7863, 18.3211, 32.1691, 60.9665, 119.557, 237.416", \
            "8.54817, 11.4803, 18.2185, 32.1056, 60.9176, 119.555, 237.417", \
            "8.65875, 11.6671, 18.2745, 32.1783, 60.9656, 119.563, 237.417", \
            "8.90748, 11.8956, 18.3904, 32.2194, 60.9997, 119.571, 237.418" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "35.9738, 37.8361, 41.0733, 46.8816, 58.0931, 80.4747, 125.233", \
            "37.0318, 38.8976, 42.1354, 47.943, 59.1559, 81.5361, 126.295", \
            "39.0525, 40.9264, 44.1623, 49.9674, 61.1858, 83.5612, 128.322", \
            "42.4134, 44.2656, 47.4781, 53.2917, 64.5111, 86.8883, 131.644", \
            "47.7671, 49.6025, 52.7579, 58.5872, 69.8225, 92.2015, 136.958", \
            "56.3052, 58.1826, 61.4124, 67.2175, 78.4437, 100.819, 145.577", \
            "69.7901, 71.6622, 74.8774, 80.702, 91.932, 114.308, 159.062" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "8.11989, 10.9211, 16.2594, 28.0547, 52.6267, 102.799, 204.064", \
            "8.15806, 10.9195, 16.2619, 28.0657, 52.6257, 102.798, 204.064", \
            "8.26783, 10.8959, 16.3136, 28.0937, 52.6181, 102.802, 204.067", \
            "8.25509, 10.8461, 16.3566, 28.0537, 52.6178, 102.803, 204.067", \
            "7.97905, 10.527, 16.2968, 28.0324, 52.5475, 102.806, 204.069", \
            "8.37888, 10.8638, 16.3914, 28.1263, 52.6227, 102.809, 204.069", \
            "8.47929, 10.9721, 16.4903, 28.1673, 52.6495, 102.824, 204.074" \
          );
        }
      }
    }
  }
}
