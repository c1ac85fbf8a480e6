/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFLQx4_ASAP7_75t_L at corner ff; header attributes as read from asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ff. */
library (DFFLQx4_ASAP7_75t_L_ff) {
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
      capacitance : 0.53393;
      rise_capacitance : 0.53393;
      fall_capacitance : 0.53286;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.646826;
      rise_capacitance : 0.646113;
      fall_capacitance : 0.646826;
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
            "42.4485, 44.5931, 48.2938, 55.2108, 68.8385, 96.0288, 150.353", \
            "43.7802, 45.9235, 49.6292, 56.539, 70.1687, 97.3585, 151.684", \
            "46.2053, 48.3498, 52.0603, 58.9648, 72.5964, 99.7874, 154.113", \
            "50.1721, 52.3199, 56.0175, 62.9406, 76.5673, 103.759, 158.085", \
            "56.3249, 58.4694, 62.1866, 69.0822, 82.7216, 109.921, 164.249", \
            "65.3848, 67.5291, 71.2313, 78.1463, 91.7746, 118.965, 173.297", \
            "79.4959, 81.6404, 85.3467, 92.2581, 105.887, 133.077, 187.41" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "8.98711, 12.3981, 19.3682, 34.4904, 65.7347, 129.134, 256.487", \
            "9.01752, 12.3769, 19.363, 34.5016, 65.7294, 129.131, 256.487", \
            "9.02996, 12.3414, 19.3771, 34.5066, 65.7216, 129.133, 256.487", \
            "8.95446, 12.4009, 19.3661, 34.4789, 65.7363, 129.136, 256.488", \
            "8.81049, 12.1732, 19.3819, 34.4569, 65.7063, 129.138, 256.482", \
            "8.99972, 12.3965, 19.3697, 34.4637, 65.7344, 129.134, 256.488", \
            "9.02644, 12.3967, 19.376, 34.5083, 65.7348, 129.129, 256.488" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "40.9322, 43.0252, 46.5396, 52.8437, 65.059, 89.3897, 138.003", \
            "42.2445, 44.3421, 47.8623, 54.1647, 66.3792, 90.7086, 139.324", \
            "44.6935, 46.7939, 50.318, 56.6194, 68.8337, 93.1637, 141.78", \
            "48.8145, 50.9076, 54.4221, 60.726, 72.9412, 97.2719, 145.885", \
            "55.1311, 57.2021, 60.6967, 66.9923, 79.2189, 103.551, 152.167", \
            "64.4528, 66.5539, 70.08, 76.3813, 88.5993, 112.926, 161.545", \
            "79.0753, 81.1655, 84.677, 90.9796, 103.206, 127.54, 176.155" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "8.36512, 11.1147, 16.9923, 29.6434, 55.8164, 109.334, 217.03", \
            "8.36932, 11.0642, 17.0202, 29.6461, 55.8225, 109.335, 217.029", \
            "8.34219, 11.0946, 17.031, 29.6395, 55.8362, 109.337, 217.027", \
            "8.36426, 11.1113, 16.9922, 29.6427, 55.8158, 109.334, 217.03", \
            "8.02552, 10.9425, 16.9824, 29.5579, 55.8475, 109.329, 217.03", \
            "8.26938, 11.1198, 17.0255, 29.6218, 55.8539, 109.337, 217.026", \
            "8.14392, 11.0922, 17.0569, 29.6047, 55.8696, 109.336, 217.033" \
          );
        }
      }
    }
  }
}
