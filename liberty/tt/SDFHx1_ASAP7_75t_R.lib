/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of SDFHx1_ASAP7_75t_R at corner tt; header attributes as read from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/tt. */
library (SDFHx1_ASAP7_75t_R_tt) {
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
      capacitance : 0.467306;
      rise_capacitance : 0.466634;
      fall_capacitance : 0.467306;
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.807571;
      rise_capacitance : 0.807571;
      fall_capacitance : 0.801483;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.527776;
      rise_capacitance : 0.52675;
      fall_capacitance : 0.527776;
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.418963;
      rise_capacitance : 0.418963;
      fall_capacitance : 0.380607;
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
            "50.401, 55.4947, 63.7603, 77.4557, 101.781, 148.731, 241.481", \
            "51.9512, 57.0463, 65.3108, 79.0052, 103.331, 150.283, 243.062", \
            "55.1038, 60.2012, 68.4663, 82.1607, 106.487, 153.438, 246.273", \
            "60.8033, 65.9, 74.1649, 87.8581, 112.184, 159.143, 252.066", \
            "69.7934, 74.8953, 83.1631, 96.8577, 121.185, 168.148, 261.202", \
            "82.4405, 87.5458, 95.814, 109.502, 133.83, 180.793, 273.995", \
            "99.9533, 105.063, 113.332, 127.032, 151.363, 198.33, 291.64" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.0294, 26.0426, 38.4489, 62.4583, 111.17, 210.774, 413.153", \
            "19.0775, 26.0189, 38.4738, 62.4536, 111.164, 210.772, 413.151", \
            "19.0697, 25.9942, 38.442, 62.4334, 111.162, 210.77, 413.151", \
            "19.083, 26.007, 38.4757, 62.4507, 111.166, 210.77, 413.148", \
            "19.0853, 26.0113, 38.4768, 62.4533, 111.167, 210.771, 413.144", \
            "19.08, 25.9764, 38.4632, 62.4436, 111.169, 210.768, 413.142", \
            "19.1242, 26.0376, 38.5187, 62.4872, 111.195, 210.78, 413.137" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "49.9079, 55.4729, 64.1888, 77.2363, 98.9513, 139.108, 217.628", \
            "51.4824, 57.0496, 65.7585, 78.8105, 100.525, 140.683, 219.216", \
            "54.6407, 60.2119, 68.9238, 81.9785, 103.693, 143.851, 222.413", \
            "60.3741, 65.9438, 74.6513, 87.7075, 109.424, 149.584, 228.191", \
            "69.5555, 75.1184, 83.8217, 96.8817, 118.602, 158.766, 237.444", \
            "82.5264, 88.0816, 96.7967, 109.86, 131.596, 171.767, 250.524", \
            "100.709, 106.241, 114.945, 128.008, 149.748, 189.925, 268.745" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.299, 26.4887, 36.7476, 55.4953, 92.6296, 169.164, 326.574", \
            "20.2382, 26.5186, 36.7555, 55.5006, 92.6388, 169.165, 326.572", \
            "20.3158, 26.5655, 36.7877, 55.5241, 92.6359, 169.163, 326.568", \
            "20.2316, 26.5587, 36.7808, 55.5218, 92.6474, 169.166, 326.565", \
            "20.2043, 26.5657, 36.7798, 55.5286, 92.6472, 169.161, 326.558", \
            "20.4121, 26.5974, 36.8525, 55.5724, 92.6738, 169.183, 326.563", \
            "20.4596, 26.6456, 36.8906, 55.5843, 92.6727, 169.189, 326.566" \
          );
        }
      }
    }
  }
}
