/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of ICGx3_ASAP7_75t_L at corner tt; header attributes as read from asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/tt. */
library (ICGx3_ASAP7_75t_L_tt) {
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
      capacitance : 0.435926;
      rise_capacitance : 0.434939;
      fall_capacitance : 0.435926;
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.347121;
      rise_capacitance : 0.347121;
      fall_capacitance : 0.346393;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.19323;
      rise_capacitance : 2.18296;
      fall_capacitance : 2.19323;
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
            "12.6868, 14.8252, 18.4973, 25.2235, 38.2678, 64.1956, 115.947", \
            "13.9298, 16.0552, 19.7305, 26.4678, 39.5294, 65.4678, 117.226", \
            "16.1503, 18.2861, 21.9672, 28.7057, 41.7695, 67.7116, 119.473", \
            "19.0701, 21.2689, 25.0481, 31.8811, 44.9709, 70.9146, 122.681", \
            "22.7309, 24.9711, 28.7777, 35.6376, 48.8553, 74.8519, 126.614", \
            "27.1, 29.4858, 33.4328, 40.3362, 53.4749, 79.5373, 131.428", \
            "31.3236, 33.9858, 38.315, 45.508, 58.804, 84.9701, 136.913" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.55645, 11.7951, 18.6408, 32.7315, 61.541, 119.82, 236.852", \
            "8.53629, 11.7505, 18.6262, 32.7249, 61.5397, 119.828, 236.856", \
            "8.77752, 11.9779, 18.774, 32.8261, 61.5827, 119.838, 236.858", \
            "9.50756, 12.8265, 19.4859, 33.3125, 61.8388, 119.921, 236.855", \
            "10.6906, 13.8028, 20.2966, 34.0288, 62.3428, 120.258, 237.052", \
            "12.4999, 15.6832, 21.8231, 35.025, 63.056, 120.72, 237.36", \
            "15.7609, 18.9732, 24.9803, 37.6353, 64.9469, 121.959, 238.196" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.5979, 14.501, 17.707, 23.4645, 34.5328, 56.5169, 100.42", \
            "13.9103, 15.8144, 19.0203, 24.7889, 35.8705, 57.8601, 101.766", \
            "16.5116, 18.4091, 21.6086, 27.3666, 38.4523, 60.4415, 104.348", \
            "20.6831, 22.6881, 25.9987, 31.8355, 42.9342, 64.922, 108.829", \
            "26.7154, 28.8528, 32.356, 38.3612, 49.5579, 71.5476, 115.433", \
            "35.7823, 38.1064, 41.8794, 48.1207, 59.3897, 81.4261, 125.352", \
            "49.6373, 52.2362, 56.4445, 63.2016, 74.8378, 97.0007, 140.952" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.40035, 9.85718, 15.3214, 26.4374, 49.2744, 95.6982, 189.123", \
            "7.41786, 9.80661, 15.3143, 26.4151, 49.263, 95.6903, 189.121", \
            "7.52838, 10.0361, 15.4289, 26.4629, 49.2759, 95.6919, 189.117", \
            "8.42491, 10.9036, 16.1638, 26.9513, 49.5267, 95.7611, 189.12", \
            "9.89925, 12.2853, 17.4372, 28.0037, 50.2009, 96.1141, 189.245", \
            "11.8477, 14.3956, 19.3898, 29.5032, 51.2933, 96.7449, 189.547", \
            "15.2549, 17.8921, 22.7318, 32.6149, 53.6574, 98.2752, 190.383" \
          );
        }
      }
    }
  }
}
