/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DLLx1_ASAP7_75t_L at corner tt; header attributes as read from asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/tt. */
library (DLLx1_ASAP7_75t_L_tt) {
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
  cell (DLLx1_ASAP7_75t_L) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.484594;
      rise_capacitance : 0.484594;
      fall_capacitance : 0.483533;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.527256;
      rise_capacitance : 0.527256;
      fall_capacitance : 0.462106;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.0953, 26.2114, 31.7281, 41.7756, 61.1993, 99.8576, 177.047", \
            "24.4869, 27.617, 33.1228, 43.1711, 62.5972, 101.254, 178.446", \
            "27.0739, 30.213, 35.7183, 45.7705, 65.1941, 103.855, 181.052", \
            "31.4561, 34.5846, 40.0863, 50.1435, 69.5736, 108.236, 185.443", \
            "37.6764, 40.8195, 46.3842, 56.4679, 75.9172, 114.584, 191.807", \
            "46.6486, 49.8494, 55.4525, 65.5905, 85.0446, 123.727, 200.966", \
            "59.9682, 63.2103, 68.8787, 79.0965, 98.6034, 137.287, 214.543" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.1842, 16.4116, 26.6773, 47.6424, 90.3152, 176.608, 350.061", \
            "11.1927, 16.3674, 26.6581, 47.6299, 90.3179, 176.609, 350.06", \
            "11.181, 16.3355, 26.6494, 47.6153, 90.3284, 176.612, 350.06", \
            "11.1612, 16.3562, 26.6704, 47.635, 90.3325, 176.613, 350.06", \
            "11.6223, 16.6884, 26.9108, 47.8081, 90.4032, 176.638, 350.066", \
            "11.8393, 17.0879, 27.2254, 47.9679, 90.5385, 176.687, 350.078", \
            "12.604, 17.5982, 27.6759, 48.379, 90.7699, 176.801, 350.098" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.8849, 36.9519, 42.0423, 50.9291, 67.5391, 100.33, 165.717", \
            "35.2799, 38.3366, 43.4309, 52.3154, 68.9241, 101.717, 167.106", \
            "37.909, 40.9659, 46.0643, 54.9449, 71.5527, 104.348, 169.743", \
            "41.984, 45.045, 50.1405, 59.0245, 75.6314, 108.423, 173.828", \
            "48.0586, 51.1042, 56.193, 65.0795, 81.6954, 114.487, 179.909", \
            "56.7427, 59.811, 64.9047, 73.7935, 90.3992, 123.184, 188.622", \
            "69.7014, 72.7491, 77.8409, 86.723, 103.334, 136.122, 201.567" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.9411, 15.0204, 22.9672, 39.0141, 72.0329, 139.381, 275.441", \
            "10.9372, 14.9917, 22.9616, 39.0143, 72.0375, 139.378, 275.443", \
            "10.8843, 15.0175, 22.9615, 38.9986, 72.0354, 139.376, 275.445", \
            "10.937, 14.9914, 22.9572, 39.0121, 72.0366, 139.378, 275.443", \
            "10.6413, 14.8988, 22.9164, 38.9882, 72.0115, 139.388, 275.449", \
            "10.9043, 14.9789, 22.9412, 39.0066, 72.0286, 139.381, 275.439", \
            "10.7564, 14.9232, 22.9046, 38.9784, 72.0239, 139.381, 275.445" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.3984, 20.5277, 26.0034, 36.0262, 55.4528, 94.113, 171.298", \
            "18.2953, 21.4147, 26.9036, 36.9328, 56.3637, 95.0289, 172.219", \
            "19.7803, 22.8781, 28.3494, 38.3718, 57.7955, 96.4652, 173.659", \
            "22.0089, 25.1793, 30.7202, 40.7865, 60.2261, 98.9058, 176.113", \
            "25.2684, 28.5537, 34.2139, 44.3701, 63.8841, 102.575, 179.804", \
            "29.5164, 33.0373, 38.9377, 49.2544, 68.8264, 107.621, 184.881", \
            "34.2744, 38.2423, 44.6796, 55.4547, 75.3788, 114.347, 191.75" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.3507, 16.4548, 26.6585, 47.5769, 90.2624, 176.59, 350.057", \
            "11.3321, 16.4812, 26.6651, 47.5812, 90.2558, 176.587, 350.058", \
            "11.3824, 16.4795, 26.6459, 47.5732, 90.2742, 176.594, 350.059", \
            "11.8224, 16.9011, 27.0145, 47.7747, 90.3667, 176.62, 350.065", \
            "12.809, 17.834, 27.7346, 48.3443, 90.6863, 176.778, 350.108", \
            "14.5128, 19.5267, 29.2572, 49.4147, 91.3978, 177.134, 350.305", \
            "17.433, 22.6325, 32.314, 52.059, 93.2845, 178.35, 350.956" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.9142, 23.018, 28.1666, 37.0299, 53.6294, 86.3426, 150.95", \
            "20.8307, 23.9386, 29.0871, 37.9536, 54.5574, 87.2794, 151.93", \
            "22.548, 25.6465, 30.7944, 39.6596, 56.2726, 89.0138, 153.742", \
            "25.6502, 28.7688, 33.9625, 42.8552, 59.4696, 92.2315, 157.092", \
            "30.714, 34.0122, 39.4028, 48.4547, 65.1491, 97.9505, 163.011", \
            "38.9478, 42.4818, 48.1672, 57.4548, 74.2763, 107.189, 172.499", \
            "51.8705, 55.843, 62.0865, 71.8921, 89.0648, 122.117, 187.688" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.9743, 15.0869, 22.9952, 39.0279, 72.0146, 139.36, 275.452", \
            "10.9626, 15.094, 22.9893, 39.023, 72.0079, 139.361, 275.452", \
            "10.9232, 15.0107, 22.9614, 39.0157, 71.974, 139.357, 275.45", \
            "11.323, 15.5232, 23.2976, 39.1801, 72.0875, 139.38, 275.454", \
            "12.4338, 16.5686, 24.2875, 39.9068, 72.5624, 139.594, 275.518", \
            "14.0188, 18.0996, 25.7948, 41.1938, 73.4211, 140.078, 275.761", \
            "16.7944, 21.1444, 28.7227, 43.7239, 75.2473, 141.216, 276.354" \
          );
        }
      }
    }
  }
}
