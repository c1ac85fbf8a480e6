/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFHQNx2_ASAP7_75t_L at corner ff; header attributes as read from asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ff. */
library (DFFHQNx2_ASAP7_75t_L_ff) {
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
      capacitance : 0.529408;
      rise_capacitance : 0.529026;
      fall_capacitance : 0.529408;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.650534;
      rise_capacitance : 0.650534;
      fall_capacitance : 0.648839;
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
            "33.7763, 36.8276, 41.9732, 50.5861, 65.3105, 92.6576, 146.168", \
            "34.9008, 37.9519, 43.0973, 51.7101, 66.4345, 93.7818, 147.299", \
            "36.7741, 39.829, 44.9757, 53.5853, 68.3126, 95.6582, 149.191", \
            "39.4233, 42.4799, 47.6301, 56.245, 70.9738, 98.323, 151.877", \
            "42.7825, 45.8319, 50.9695, 59.577, 74.3038, 101.654, 155.234", \
            "46.858, 49.9047, 55.0493, 63.6619, 78.3845, 105.734, 159.343", \
            "51.0787, 54.1123, 59.2478, 67.8503, 82.5646, 109.91, 163.541" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.2174, 18.3318, 26.1989, 40.9153, 70.0526, 129.411, 250.6", \
            "14.2171, 18.3316, 26.1989, 40.9153, 70.0526, 129.411, 250.6", \
            "14.1068, 18.4104, 26.2604, 40.9183, 70.0576, 129.411, 250.597", \
            "14.1667, 18.3758, 26.2337, 40.9125, 70.0507, 129.408, 250.595", \
            "14.1674, 18.2832, 26.1736, 40.9145, 70.0502, 129.415, 250.598", \
            "14.2885, 18.3692, 26.2093, 40.9301, 70.0637, 129.417, 250.592", \
            "14.35, 18.4416, 26.2535, 40.9302, 70.0568, 129.421, 250.588" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "33.0649, 36.4018, 41.933, 50.6572, 64.9051, 90.368, 139.244", \
            "34.214, 37.5506, 43.0825, 51.8068, 66.0548, 91.5178, 140.394", \
            "36.1276, 39.4618, 44.9869, 53.7147, 67.9618, 93.4247, 142.302", \
            "38.96, 42.2922, 47.8209, 56.5458, 70.7959, 96.2611, 145.139", \
            "42.4341, 45.7591, 51.2863, 60.0111, 74.2668, 99.7353, 148.612", \
            "46.7111, 50.022, 55.5419, 64.2655, 78.5186, 103.987, 152.868", \
            "51.2863, 54.5924, 60.111, 68.8498, 83.1173, 108.602, 157.485" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.1175, 19.0836, 26.0394, 38.8883, 63.9774, 114.711, 218.864", \
            "15.118, 19.0884, 26.0455, 38.8925, 63.9789, 114.712, 218.864", \
            "15.1565, 19.0615, 25.9908, 38.8934, 63.9712, 114.708, 218.862", \
            "15.07, 19.0442, 26.0049, 38.8609, 63.9559, 114.699, 218.859", \
            "15.1066, 18.9711, 26.0547, 38.9149, 63.9761, 114.714, 218.866", \
            "15.1869, 19.0495, 26.0598, 38.9211, 63.9724, 114.715, 218.87", \
            "15.3218, 19.28, 26.1423, 39.0578, 64.0911, 114.79, 218.912" \
          );
        }
      }
    }
  }
}
