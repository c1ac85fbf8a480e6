/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of SDFHx1_ASAP7_75t_SL at corner tt; header attributes as read from asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/tt. */
library (SDFHx1_ASAP7_75t_SL_tt) {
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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (SDFHx1_ASAP7_75t_SL) {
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
      capacitance : 0.499011;
      rise_capacitance : 0.498404;
      fall_capacitance : 0.499011;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.8285;
      rise_capacitance : 0.8285;
      fall_capacitance : 0.821339;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.591846;
      rise_capacitance : 0.590541;
      fall_capacitance : 0.591846;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.44371;
      rise_capacitance : 0.44371;
      fall_capacitance : 0.411537;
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
            "33.0509, 36.2259, 41.7867, 51.5362, 69.0985, 102.995, 170.137", \
            "34.0405, 37.2126, 42.7759, 52.525, 70.0866, 103.984, 171.142", \
            "35.8117, 38.983, 44.5481, 54.2959, 71.8554, 105.754, 172.944", \
            "38.3742, 41.5504, 47.1219, 56.8745, 74.4387, 108.342, 175.585", \
            "41.7377, 44.9102, 50.4648, 60.2075, 77.7722, 111.675, 178.982", \
            "45.6921, 48.8582, 54.413, 64.1534, 81.709, 115.607, 182.993", \
            "49.3708, 52.5239, 58.0609, 67.7839, 85.321, 119.206, 186.648" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.6781, 19.6156, 28.85, 46.8967, 83.6462, 158.674, 311.084", \
            "14.6703, 19.5953, 28.8555, 46.9044, 83.6418, 158.674, 311.083", \
            "14.7289, 19.5409, 28.8466, 46.9097, 83.6312, 158.669, 311.081", \
            "14.7016, 19.5227, 28.8348, 46.8984, 83.623, 158.666, 311.078", \
            "14.6673, 19.5418, 28.847, 46.9087, 83.6386, 158.676, 311.08", \
            "14.689, 19.594, 28.8774, 46.9269, 83.6433, 158.675, 311.072", \
            "14.8468, 19.621, 28.9036, 46.9421, 83.6379, 158.66, 311.053" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.7154, 34.1706, 40.002, 49.4534, 65.5189, 95.2765, 153.608", \
            "31.6977, 35.1491, 40.981, 50.4344, 66.5002, 96.2575, 154.59", \
            "33.5072, 36.9437, 42.774, 52.2294, 68.2951, 98.0522, 156.389", \
            "36.213, 39.6397, 45.4592, 54.9113, 70.9781, 100.737, 159.078", \
            "39.6302, 43.0586, 48.8675, 58.3075, 74.3831, 104.145, 162.491", \
            "43.7821, 47.1999, 53.0019, 62.4476, 78.5217, 108.287, 166.641", \
            "47.9035, 51.3235, 57.1346, 66.6026, 82.7062, 112.499, 170.862" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.9601, 19.315, 27.1924, 42.064, 71.5285, 131.512, 254.469", \
            "14.9845, 19.3198, 27.1992, 42.0816, 71.5269, 131.512, 254.468", \
            "14.9902, 19.3411, 27.1911, 42.1035, 71.5046, 131.503, 254.464", \
            "15.0035, 19.3245, 27.1825, 42.0852, 71.5023, 131.502, 254.462", \
            "15.0421, 19.3235, 27.2175, 42.0957, 71.5495, 131.527, 254.476", \
            "15.2368, 19.5638, 27.3939, 42.2094, 71.6341, 131.572, 254.496", \
            "15.8184, 20.0189, 27.7901, 42.581, 71.8991, 131.743, 254.591" \
          );
        }
      }
    }
  }
}
