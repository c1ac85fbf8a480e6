/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of ICGx3_ASAP7_75t_L at corner ss; header attributes as read from asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/ss. */
library (ICGx3_ASAP7_75t_L_ss) {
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
      capacitance : 0.406597;
      rise_capacitance : 0.405795;
      fall_capacitance : 0.406597;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.322749;
      rise_capacitance : 0.322749;
      fall_capacitance : 0.322033;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.03914;
      rise_capacitance : 2.02784;
      fall_capacitance : 2.03914;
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
            "17.5288, 20.7663, 26.3882, 36.8267, 57.1905, 97.6672, 178.463", \
            "18.7821, 22.0198, 27.6537, 38.1078, 58.4857, 98.9713, 179.773", \
            "21.359, 24.564, 30.1843, 40.6405, 61.0308, 101.527, 182.338", \
            "25.4241, 28.6925, 34.3649, 44.8353, 65.2332, 105.741, 186.562", \
            "30.7009, 34.0572, 39.8483, 50.4895, 70.9382, 111.428, 192.251", \
            "37.5459, 41.0902, 47.0192, 57.6613, 78.1955, 118.87, 199.653", \
            "45.6316, 49.5894, 55.9941, 66.9309, 87.6189, 128.397, 209.501" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.2553, 17.657, 28.4729, 50.6823, 95.8814, 187.102, 370.004", \
            "12.32, 17.6857, 28.4904, 50.7008, 95.9014, 187.112, 370.01", \
            "12.4426, 17.7243, 28.5138, 50.7375, 95.9267, 187.121, 370.015", \
            "13.3916, 18.5644, 29.1073, 51.0333, 96.0259, 187.137, 370.015", \
            "14.9032, 19.8445, 30.3818, 51.9744, 96.6205, 187.408, 370.017", \
            "17.5541, 22.3855, 32.2552, 53.4486, 97.617, 188.019, 370.463", \
            "22.1243, 26.9236, 36.3824, 56.7036, 99.9334, 189.613, 371.443" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.056, 20.8196, 25.4562, 33.7771, 49.7674, 81.4605, 144.714", \
            "19.2397, 21.9969, 26.6373, 34.9648, 50.9606, 82.6572, 145.913", \
            "21.906, 24.6397, 29.2797, 37.6204, 53.6277, 85.3319, 148.595", \
            "26.8453, 29.6106, 34.2893, 42.6434, 58.6493, 90.3538, 153.619", \
            "33.9979, 37.0076, 41.9541, 50.5395, 66.5867, 98.2554, 161.505", \
            "44.1476, 47.4244, 52.7183, 61.6046, 77.8594, 109.663, 172.827", \
            "58.9422, 62.591, 68.4556, 77.9677, 94.651, 126.6, 189.976" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.4068, 14.1474, 21.8752, 37.7729, 70.3164, 136.31, 269.004", \
            "10.4039, 14.1639, 21.8607, 37.7763, 70.3169, 136.309, 269.003", \
            "10.3317, 14.2482, 21.8901, 37.807, 70.3255, 136.307, 269.004", \
            "11.2678, 14.9332, 22.3865, 38.0543, 70.4215, 136.316, 269.007", \
            "13.2752, 16.8982, 24.133, 39.3163, 71.1655, 136.612, 269.023", \
            "16.1853, 19.6882, 26.8154, 41.502, 72.72, 137.481, 269.46", \
            "20.7756, 24.3201, 31.2666, 45.4552, 75.7272, 139.52, 270.537" \
          );
        }
      }
    }
  }
}
