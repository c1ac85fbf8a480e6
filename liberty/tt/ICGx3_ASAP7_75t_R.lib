/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of ICGx3_ASAP7_75t_R at corner tt; header attributes as read from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/tt. */
library (ICGx3_ASAP7_75t_R_tt) {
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
      capacitance : 0.420773;
      rise_capacitance : 0.419106;
      fall_capacitance : 0.420773;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.329629;
      rise_capacitance : 0.329629;
      fall_capacitance : 0.329063;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.0997;
      rise_capacitance : 2.09424;
      fall_capacitance : 2.0997;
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
            "15.8001, 18.3826, 22.8067, 30.9171, 46.6855, 78.0011, 140.512", \
            "17.3121, 19.8961, 24.3222, 32.4487, 48.2326, 79.5564, 142.071", \
            "20.3968, 22.9352, 27.3481, 35.4857, 51.2906, 82.6299, 145.148", \
            "25.3714, 27.9796, 32.4875, 40.6651, 56.4851, 87.8393, 150.372", \
            "32.2735, 34.9893, 39.6003, 47.9448, 63.8788, 95.2272, 157.766", \
            "41.5675, 44.4713, 49.1798, 57.4876, 73.421, 105.026, 167.548", \
            "53.3212, 56.7147, 61.8256, 70.2525, 86.0648, 117.459, 180.212" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.81132, 13.6688, 21.8336, 38.5515, 72.5428, 141.178, 278.859", \
            "9.74127, 13.7839, 21.8451, 38.5911, 72.5601, 141.189, 278.865", \
            "9.72654, 13.7737, 21.9306, 38.5871, 72.5778, 141.19, 278.873", \
            "10.4966, 14.3114, 22.3626, 38.8236, 72.6766, 141.215, 278.871", \
            "11.7244, 15.4933, 23.3422, 39.6341, 73.1966, 141.501, 278.895", \
            "13.9653, 17.4021, 24.6903, 40.5195, 73.8625, 141.949, 279.319", \
            "17.7327, 21.048, 27.7177, 42.5113, 74.8523, 142.525, 279.7" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.66, 17.9256, 21.7344, 28.6078, 41.8773, 68.2195, 120.814", \
            "17.1666, 19.4254, 23.2283, 30.1163, 43.3894, 69.7368, 122.332", \
            "20.3909, 22.6305, 26.443, 33.3273, 46.623, 72.9755, 125.574", \
            "26.1395, 28.4231, 32.2788, 39.2002, 52.5017, 78.8658, 131.471", \
            "34.7681, 37.2733, 41.3562, 48.4631, 61.8202, 88.1597, 140.755", \
            "46.7784, 49.5794, 53.9884, 61.3246, 74.7904, 101.247, 153.783", \
            "63.3316, 66.6008, 71.5719, 79.3774, 93.0018, 119.369, 171.994" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.19667, 11.3366, 17.6747, 30.7068, 57.302, 111.195, 219.479", \
            "8.24586, 11.4372, 17.653, 30.717, 57.3108, 111.188, 219.482", \
            "8.35869, 11.3627, 17.739, 30.6752, 57.2878, 111.195, 219.484", \
            "8.86683, 11.9772, 18.0106, 30.8725, 57.3806, 111.202, 219.483", \
            "10.5863, 13.4983, 19.4335, 31.8455, 57.9548, 111.442, 219.502", \
            "12.9726, 15.8268, 21.5162, 33.593, 59.1429, 112.086, 219.847", \
            "16.7165, 19.7243, 25.2015, 36.5186, 61.0941, 113.256, 220.435" \
          );
        }
      }
    }
  }
}
