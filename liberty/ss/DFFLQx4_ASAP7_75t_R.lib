/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFLQx4_ASAP7_75t_R at corner ss; header attributes as read from asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib. Generated file: make lib FLAVOURS=R rebuilds it, make libraries copies it to liberty/ss. */
library (DFFLQx4_ASAP7_75t_R_ss) {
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
      capacitance : 0.445895;
      rise_capacitance : 0.445397;
      fall_capacitance : 0.445895;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.509697;
      rise_capacitance : 0.508417;
      fall_capacitance : 0.509697;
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
            "124.073, 130.19, 140.538, 160.067, 198.713, 275.811, 429.8", \
            "125.609, 131.728, 142.076, 161.605, 200.25, 277.347, 431.342", \
            "128.708, 134.829, 145.175, 164.708, 203.35, 280.451, 434.458", \
            "134.97, 141.092, 151.438, 170.97, 209.612, 286.714, 440.743", \
            "147.064, 153.18, 163.528, 183.056, 221.703, 298.806, 452.872", \
            "166.186, 172.308, 182.653, 202.186, 240.828, 317.935, 472.049", \
            "191.36, 197.479, 207.818, 227.35, 265.996, 343.102, 497.262" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "23.3644, 32.1613, 51.1248, 91.652, 175.519, 345.358, 685.95", \
            "23.3654, 32.1156, 51.1211, 91.6579, 175.519, 345.357, 685.951", \
            "23.4036, 32.1605, 51.1179, 91.6356, 175.512, 345.357, 685.951", \
            "23.4141, 32.138, 51.1163, 91.645, 175.513, 345.356, 685.951", \
            "23.3569, 32.1503, 51.1249, 91.6542, 175.519, 345.358, 685.95", \
            "23.4034, 32.1574, 51.1171, 91.6351, 175.512, 345.357, 685.951", \
            "23.3459, 32.0918, 51.1108, 91.652, 175.515, 345.357, 685.951" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "105.987, 111.131, 119.731, 135.403, 165.848, 226.36, 347.333", \
            "107.533, 112.676, 121.276, 136.948, 167.394, 227.906, 348.879", \
            "110.637, 115.787, 124.388, 140.058, 170.504, 231.016, 351.989", \
            "116.895, 122.044, 130.644, 146.314, 176.761, 237.273, 358.247", \
            "129.026, 134.167, 142.767, 158.44, 188.885, 249.397, 370.372", \
            "148.653, 153.799, 162.399, 178.071, 208.516, 269.027, 390.005", \
            "175.289, 180.434, 189.035, 204.707, 235.155, 295.669, 416.646" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "18.3745, 25.0802, 39.0565, 68.2147, 128.372, 250.658, 496.419", \
            "18.3818, 25.1166, 39.0608, 68.2143, 128.378, 250.659, 496.421", \
            "18.2615, 25.1078, 39.0656, 68.1829, 128.382, 250.654, 496.421", \
            "18.2948, 25.1007, 39.0561, 68.1872, 128.383, 250.655, 496.421", \
            "18.3866, 25.0945, 39.0624, 68.2171, 128.374, 250.659, 496.42", \
            "18.3489, 25.0975, 39.0523, 68.2083, 128.371, 250.657, 496.419", \
            "18.4139, 25.1465, 39.0699, 68.2248, 128.384, 250.661, 496.422" \
          );
        }
      }
    }
  }
}
