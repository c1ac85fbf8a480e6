/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of ICGx3_ASAP7_75t_R at corner ff; header attributes as read from asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ff. */
library (ICGx3_ASAP7_75t_R_ff) {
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
  cell (ICGx3_ASAP7_75t_R) {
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
      capacitance : 0.462429;
      rise_capacitance : 0.461243;
      fall_capacitance : 0.462429;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.368497;
      rise_capacitance : 0.368497;
      fall_capacitance : 0.367687;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.32342;
      rise_capacitance : 2.31253;
      fall_capacitance : 2.32342;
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
            "11.6718, 13.4773, 16.5005, 21.9149, 32.343, 53.023, 94.2781", \
            "13.0999, 14.888, 17.9203, 23.3373, 33.7861, 54.4725, 95.7328", \
            "15.6527, 17.434, 20.4947, 25.9339, 36.3843, 57.0741, 98.3416", \
            "19.1954, 21.0592, 24.1904, 29.7436, 40.2317, 60.9385, 102.21", \
            "23.8109, 25.7212, 28.8748, 34.4581, 45.0535, 65.8752, 107.144", \
            "29.5499, 31.6337, 34.9274, 40.5402, 51.0442, 71.8482, 113.316", \
            "36.0027, 38.4363, 42.1365, 47.9916, 58.5186, 79.2264, 120.583" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.22527, 9.95551, 15.2466, 26.4046, 49.3207, 95.7087, 188.979", \
            "7.14907, 9.89278, 15.2157, 26.3934, 49.3145, 95.7157, 188.984", \
            "7.31591, 9.98082, 15.3201, 26.523, 49.359, 95.7377, 188.986", \
            "8.21521, 10.7159, 16.0356, 26.9822, 49.6635, 95.8358, 188.995", \
            "9.14204, 11.6751, 16.7272, 27.5551, 50.1243, 96.1876, 189.229", \
            "10.8718, 13.2377, 18.0077, 28.3289, 50.5972, 96.5177, 189.482", \
            "13.6115, 16.2309, 20.7371, 30.3661, 51.8131, 97.0699, 189.811" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.2901, 12.9368, 15.6502, 20.5008, 29.8028, 48.2733, 85.1613", \
            "12.799, 14.4406, 17.1538, 22.0234, 31.3269, 49.8082, 86.6963", \
            "15.6146, 17.2253, 19.9771, 24.8401, 34.1562, 52.6352, 89.5227", \
            "20.1279, 21.8389, 24.6907, 29.6338, 38.9868, 57.4674, 94.3598", \
            "26.5097, 28.3727, 31.391, 36.4874, 45.9325, 64.4464, 101.32", \
            "35.6601, 37.7355, 41.0063, 46.3156, 55.8167, 74.3342, 111.281", \
            "48.9828, 51.3565, 55.0557, 60.7952, 70.5207, 89.0131, 125.891" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.35781, 8.57069, 12.981, 22.3254, 41.5884, 80.7102, 159.475", \
            "6.40166, 8.43539, 12.9704, 22.2469, 41.5498, 80.713, 159.481", \
            "6.4055, 8.61131, 13.0179, 22.3765, 41.5845, 80.723, 159.483", \
            "7.28871, 9.35009, 13.6222, 22.8254, 41.8477, 80.7994, 159.487", \
            "8.51637, 10.6137, 14.7946, 23.6645, 42.4173, 81.1299, 159.625", \
            "10.3328, 12.4498, 16.4723, 25.0276, 43.3499, 81.6543, 159.886", \
            "12.9609, 15.2205, 19.3216, 27.4673, 45.0653, 82.6211, 160.345" \
          );
        }
      }
    }
  }
}
