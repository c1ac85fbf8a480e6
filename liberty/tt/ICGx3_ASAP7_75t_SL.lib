/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of ICGx3_ASAP7_75t_SL at corner tt; header attributes as read from asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/tt. */
library (ICGx3_ASAP7_75t_SL_tt) {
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
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (ICGx3_ASAP7_75t_SL) {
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
      capacitance : 0.452127;
      rise_capacitance : 0.452127;
      fall_capacitance : 0.451407;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.364746;
      rise_capacitance : 0.364746;
      fall_capacitance : 0.364073;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.2726;
      rise_capacitance : 2.25616;
      fall_capacitance : 2.2726;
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
            "10.8551, 12.6894, 15.8836, 21.7664, 33.1942, 55.9152, 101.298", \
            "11.8797, 13.6705, 16.846, 22.7174, 34.142, 56.8668, 102.251", \
            "13.4034, 15.1924, 18.4141, 24.2897, 35.6936, 58.4174, 103.795", \
            "15.3042, 17.1332, 20.3648, 26.3072, 37.7449, 60.4445, 105.814", \
            "17.7065, 19.5424, 22.7855, 28.7253, 40.1927, 62.965, 108.305", \
            "20.0861, 22.0143, 25.3822, 31.4504, 43.0284, 65.8756, 111.337", \
            "21.2074, 23.3255, 26.9309, 33.2697, 45.169, 68.5905, 114.526" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.88977, 10.6452, 16.681, 29.1788, 54.8554, 106.859, 211.339", \
            "7.8806, 10.6512, 16.7305, 29.203, 54.8595, 106.862, 211.343", \
            "8.23871, 11.0252, 17.1161, 29.4068, 54.9749, 106.887, 211.341", \
            "9.05026, 11.8601, 17.826, 29.9903, 55.3338, 107.057, 211.349", \
            "10.3832, 13.1428, 18.7881, 30.8088, 55.9294, 107.429, 211.589", \
            "12.9776, 15.639, 21.0746, 32.7737, 57.4227, 108.501, 212.224", \
            "17.4732, 19.9918, 25.2043, 36.5799, 61.0132, 111.567, 214.625" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.819, 12.4881, 15.3405, 20.4502, 30.2821, 49.8414, 88.9216", \
            "11.93, 13.5757, 16.421, 21.5292, 31.3646, 50.928, 90.01", \
            "13.9842, 15.6279, 18.4904, 23.5911, 33.4147, 52.9678, 92.042", \
            "17.2911, 19.0292, 21.9781, 27.1766, 37.0222, 56.5513, 95.6162", \
            "22.5392, 24.3474, 27.4292, 32.7491, 42.658, 62.21, 101.239", \
            "30.7403, 32.6982, 36.0023, 41.639, 51.788, 71.4091, 110.483", \
            "43.5113, 45.701, 49.3883, 55.5553, 66.3416, 86.6308, 126.115" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.89023, 9.2022, 14.0631, 24.0895, 44.8389, 87.1844, 172.437", \
            "6.90366, 9.2292, 14.0852, 24.0902, 44.8393, 87.1824, 172.437", \
            "7.10722, 9.72448, 14.3334, 24.2028, 44.9276, 87.1961, 172.437", \
            "8.53176, 10.521, 15.1365, 24.8689, 45.3097, 87.3348, 172.442", \
            "9.90406, 12.2673, 16.6362, 26.0076, 46.0543, 87.7235, 172.607", \
            "12.9311, 14.9686, 19.2875, 28.3347, 47.8733, 88.8849, 173.145", \
            "17.5732, 19.7356, 23.9539, 32.8081, 51.9089, 92.194, 175.441" \
          );
        }
      }
    }
  }
}
