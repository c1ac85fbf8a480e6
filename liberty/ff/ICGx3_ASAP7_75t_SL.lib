/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of ICGx3_ASAP7_75t_SL at corner ff; header attributes as read from asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ff. */
library (ICGx3_ASAP7_75t_SL_ff) {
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
      capacitance : 0.503336;
      rise_capacitance : 0.503336;
      fall_capacitance : 0.499092;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.410286;
      rise_capacitance : 0.410286;
      fall_capacitance : 0.409448;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.49457;
      rise_capacitance : 2.473;
      fall_capacitance : 2.49457;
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
            "8.82979, 10.1225, 12.5071, 16.7836, 24.9973, 41.3313, 73.9622", \
            "9.78177, 11.0382, 13.3578, 17.6029, 25.7943, 42.1163, 74.7413", \
            "10.9263, 12.2336, 14.5485, 18.8294, 27.0302, 43.3424, 75.9682", \
            "12.4263, 13.7124, 16.0678, 20.3757, 28.6417, 44.9418, 77.5466", \
            "14.3312, 15.6832, 18.0508, 22.3699, 30.6086, 46.9616, 79.5805", \
            "16.1373, 17.5669, 20.0168, 24.4376, 32.8244, 49.3403, 82.036", \
            "16.6081, 18.1973, 20.8844, 25.5153, 34.1367, 51.1199, 84.5557" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.04794, 8.40285, 12.6447, 21.7272, 40.5054, 78.6221, 155.402", \
            "6.14705, 8.39298, 12.738, 21.7454, 40.5236, 78.6271, 155.403", \
            "6.92765, 8.82027, 13.2024, 22.0957, 40.6637, 78.7071, 155.407", \
            "7.65794, 9.71722, 13.6788, 22.6058, 41.0687, 78.9173, 155.497", \
            "9.0274, 10.826, 14.9093, 23.4689, 41.7383, 79.3525, 155.735", \
            "11.5671, 13.3761, 17.18, 25.5222, 43.4712, 80.6636, 156.615", \
            "16.1651, 17.8421, 21.3482, 29.3998, 47.0528, 84.0203, 159.428" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.63951, 9.87339, 12.0871, 16.0169, 23.5117, 38.3901, 68.1451", \
            "9.6753, 10.8721, 13.0486, 16.951, 24.4209, 39.2826, 69.035", \
            "11.3606, 12.6197, 14.7838, 18.7275, 26.2004, 41.0601, 70.8059", \
            "14.1428, 15.4232, 17.7024, 21.7104, 29.2195, 44.0624, 73.7957", \
            "18.5799, 19.965, 22.3346, 26.4611, 34.0339, 48.8884, 78.6021", \
            "25.488, 27.0001, 29.5356, 33.9126, 41.7715, 56.8162, 86.5736", \
            "36.1627, 37.8495, 40.7079, 45.5055, 53.8886, 69.5694, 100.046" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "5.56833, 7.38683, 11.1674, 18.9298, 35.1527, 68.298, 135.16", \
            "5.72925, 7.41331, 11.1941, 18.98, 35.1784, 68.3135, 135.156", \
            "6.00369, 7.92068, 11.6023, 19.2624, 35.2955, 68.371, 135.165", \
            "7.28276, 8.92797, 12.3184, 19.8874, 35.7347, 68.5629, 135.206", \
            "8.92261, 10.4246, 13.8748, 21.051, 36.6147, 69.0243, 135.397", \
            "11.7156, 13.2385, 16.4425, 23.4896, 38.6177, 70.4641, 136.211", \
            "16.4367, 17.8242, 21.0977, 27.8028, 42.6385, 74.0958, 139.031" \
          );
        }
      }
    }
  }
}
