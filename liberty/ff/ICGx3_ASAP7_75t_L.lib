/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of ICGx3_ASAP7_75t_L at corner ff; header attributes as read from asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ff. */
library (ICGx3_ASAP7_75t_L_ff) {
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
  cell (ICGx3_ASAP7_75t_L) {
    area : 0.2916;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.483657;
      rise_capacitance : 0.483657;
      fall_capacitance : 0.480486;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.389179;
      rise_capacitance : 0.389179;
      fall_capacitance : 0.388447;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.41275;
      rise_capacitance : 2.39301;
      fall_capacitance : 2.41275;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.84882, 11.4203, 14.0428, 18.7861, 27.8441, 45.8351, 81.7432", \
            "11.0194, 12.5628, 15.1658, 19.9038, 28.966, 46.9625, 82.8741", \
            "12.7061, 14.2233, 16.8876, 21.6441, 30.7336, 48.7278, 84.6389", \
            "14.7579, 16.322, 19.0286, 23.8534, 33.0212, 51.014, 86.9233", \
            "17.3564, 18.9304, 21.6674, 26.4834, 35.628, 53.7626, 89.6718", \
            "20.1442, 21.843, 24.6913, 29.6268, 38.802, 56.8731, 92.9206", \
            "22.1538, 24.0154, 27.1401, 32.3607, 41.7741, 60.1252, 96.3353" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.6718, 8.91227, 13.571, 23.5275, 43.8662, 85.208, 168.333", \
            "6.59883, 8.89391, 13.5776, 23.5313, 43.8678, 85.2108, 168.336", \
            "7.03309, 9.22894, 14.0062, 23.7294, 44.0198, 85.2469, 168.336", \
            "7.77628, 9.80438, 14.6446, 24.2546, 44.374, 85.4404, 168.378", \
            "8.52022, 10.8029, 15.2, 24.7394, 44.7619, 85.7085, 168.614", \
            "10.0314, 12.5104, 16.7462, 25.9441, 45.5528, 86.3003, 168.941", \
            "13.1079, 15.3305, 19.6184, 28.6145, 47.7566, 87.9186, 170.15" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.58884, 11.0636, 13.4703, 17.737, 25.8851, 42.0708, 74.4113", \
            "10.852, 12.3062, 14.7051, 18.9713, 27.1234, 43.3145, 75.6573", \
            "13.0055, 14.4288, 16.8558, 21.1499, 29.3035, 45.4886, 77.8297", \
            "16.2979, 17.7852, 20.3397, 24.7259, 32.9262, 49.1124, 81.445", \
            "21.3101, 22.8862, 25.5413, 30.0398, 38.2949, 54.5292, 86.8476", \
            "29.091, 30.7975, 33.6541, 38.3923, 46.7873, 63.01, 95.3869", \
            "41.1619, 43.0799, 46.2456, 51.4584, 60.3093, 76.8487, 109.346" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.0001, 7.8914, 11.7114, 20.1134, 37.4774, 72.7746, 143.933", \
            "5.97127, 7.84045, 11.7536, 20.0853, 37.4655, 72.7687, 143.933", \
            "6.17487, 8.13605, 12.0634, 20.2356, 37.5618, 72.802, 143.935", \
            "7.07926, 9.02425, 12.836, 20.8447, 37.8884, 72.9594, 143.954", \
            "7.96104, 10.1395, 13.6954, 21.6478, 38.4657, 73.2666, 144.113", \
            "10.0069, 11.8848, 15.6077, 23.1904, 39.5421, 73.9162, 144.411", \
            "13.0244, 14.9143, 18.6379, 26.1447, 42.1275, 75.7849, 145.566" \
          );
        }
      }
    }
  }
}
