/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFLQx4_ASAP7_75t_R at corner ff; header attributes as read from asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ff. */
library (DFFLQx4_ASAP7_75t_R_ff) {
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
  cell (DFFLQx4_ASAP7_75t_R) {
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
      capacitance : 0.514682;
      rise_capacitance : 0.514682;
      fall_capacitance : 0.513909;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.605986;
      rise_capacitance : 0.604605;
      fall_capacitance : 0.605986;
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
            "53.296, 55.8077, 60.0621, 67.9935, 83.6543, 114.85, 177.153", \
            "54.8487, 57.3672, 61.6289, 69.5541, 85.2073, 116.407, 178.71", \
            "57.9238, 60.4333, 64.6909, 72.6175, 88.271, 119.463, 181.768", \
            "63.2426, 65.7549, 70.009, 77.9401, 93.6019, 124.799, 187.104", \
            "71.4912, 74, 78.2575, 86.1846, 101.838, 133.03, 195.339", \
            "82.8758, 85.3981, 89.6569, 97.5815, 113.233, 144.43, 206.739", \
            "98.7968, 101.319, 105.578, 113.502, 129.154, 160.352, 222.663" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "10.0229, 13.7256, 21.6423, 38.5159, 73.5426, 144.524, 286.947", \
            "10.1236, 13.6208, 21.6184, 38.5096, 73.5483, 144.52, 286.945", \
            "9.99691, 13.7263, 21.555, 38.5465, 73.5307, 144.524, 286.946", \
            "10.0511, 13.7107, 21.643, 38.5119, 73.5445, 144.524, 286.947", \
            "9.96503, 13.736, 21.5617, 38.5467, 73.5301, 144.524, 286.946", \
            "10.1267, 13.6162, 21.5898, 38.5166, 73.5451, 144.518, 286.943", \
            "10.1255, 13.6161, 21.5844, 38.5133, 73.5433, 144.518, 286.945" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "49.7769, 52.1864, 56.1703, 63.3617, 77.3072, 105.04, 160.449", \
            "51.3385, 53.735, 57.7221, 64.9021, 78.8494, 106.583, 161.994", \
            "54.3991, 56.7998, 60.7938, 67.9774, 81.9227, 109.654, 165.066", \
            "59.849, 62.2542, 66.239, 73.4247, 87.3709, 115.103, 170.514", \
            "68.3831, 70.7905, 74.7801, 81.9712, 95.916, 123.648, 179.057", \
            "80.4079, 82.8163, 86.8061, 93.9979, 107.94, 135.675, 191.084", \
            "97.4875, 99.8841, 103.878, 111.053, 125.004, 152.743, 208.152" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "8.90072, 12.1196, 18.702, 32.744, 61.8341, 121.005, 240.041", \
            "8.94811, 12.1917, 18.7478, 32.7632, 61.8148, 121.011, 240.042", \
            "8.97727, 12.0912, 18.7201, 32.7366, 61.8308, 121.011, 240.046", \
            "8.9447, 12.1627, 18.7242, 32.7559, 61.8275, 121.007, 240.04", \
            "8.90378, 12.0317, 18.7161, 32.7394, 61.8379, 121.005, 240.043", \
            "8.90539, 12.0482, 18.7233, 32.7306, 61.8367, 121.005, 240.044", \
            "8.97321, 12.2061, 18.7735, 32.7678, 61.8176, 121.019, 240.047" \
          );
        }
      }
    }
  }
}
