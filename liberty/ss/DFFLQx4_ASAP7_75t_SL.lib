/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFLQx4_ASAP7_75t_SL at corner ss; header attributes as read from asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=SL rebuilds it, make libraries copies it to liberty/ss. */
library (DFFLQx4_ASAP7_75t_SL_ss) {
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
    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
  }
  cell (DFFLQx4_ASAP7_75t_SL) {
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
      capacitance : 0.471995;
      rise_capacitance : 0.471713;
      fall_capacitance : 0.471995;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.565368;
      rise_capacitance : 0.564378;
      fall_capacitance : 0.565368;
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
            "67.8533, 71.7171, 78.6224, 91.7047, 117.424, 168.677, 271.058", \
            "68.9232, 72.7876, 79.6918, 92.7751, 118.494, 169.747, 272.132", \
            "71.2454, 75.109, 82.0146, 95.0966, 120.816, 172.07, 274.463", \
            "75.73, 79.5938, 86.4991, 99.5814, 125.3, 176.555, 278.963", \
            "82.9474, 86.8072, 93.7156, 106.795, 132.516, 183.773, 286.204", \
            "93.8664, 97.7298, 104.61, 117.704, 143.423, 194.681, 297.142", \
            "110.468, 114.335, 121.235, 134.322, 160.04, 211.291, 313.782" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "16.7998, 23.1884, 36.6025, 64.8992, 123.327, 241.916, 480.259", \
            "16.7966, 23.183, 36.6024, 64.898, 123.326, 241.916, 480.258", \
            "16.8011, 23.1904, 36.6028, 64.8998, 123.327, 241.916, 480.259", \
            "16.7986, 23.1875, 36.6016, 64.8987, 123.327, 241.916, 480.258", \
            "16.7786, 23.1847, 36.584, 64.8938, 123.326, 241.915, 480.259", \
            "16.8037, 23.1097, 36.6069, 64.8831, 123.309, 241.91, 480.26", \
            "16.7826, 23.164, 36.6154, 64.8928, 123.312, 241.911, 480.257" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "62.2044, 65.6216, 71.4634, 82.0099, 102.408, 142.958, 224.029", \
            "63.2656, 66.6827, 72.5249, 83.0716, 103.468, 144.019, 225.09", \
            "65.5581, 68.9752, 74.8172, 85.3637, 105.761, 146.312, 227.382", \
            "70.0046, 73.4215, 79.2633, 89.81, 110.207, 150.757, 231.828", \
            "77.3603, 80.7795, 86.617, 97.1648, 117.563, 158.112, 239.184", \
            "88.4554, 91.8899, 97.7315, 108.273, 128.671, 169.221, 250.294", \
            "105.451, 108.885, 114.735, 125.296, 145.695, 186.246, 267.314" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "14.1687, 18.7613, 28.4586, 48.9239, 91.6124, 178.758, 354.406", \
            "14.1621, 18.756, 28.457, 48.9203, 91.6121, 178.758, 354.406", \
            "14.1669, 18.7598, 28.4584, 48.9228, 91.6124, 178.758, 354.406", \
            "14.1577, 18.7523, 28.4544, 48.918, 91.6111, 178.757, 354.406", \
            "14.163, 18.7587, 28.4458, 48.9276, 91.6064, 178.757, 354.404", \
            "14.0404, 18.6966, 28.3921, 48.9372, 91.5998, 178.759, 354.408", \
            "14.3141, 18.8964, 28.5625, 49.0131, 91.6508, 178.777, 354.409" \
          );
        }
      }
    }
  }
}
