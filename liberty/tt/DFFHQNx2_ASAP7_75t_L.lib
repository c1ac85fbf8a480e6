/* Written by tla liberty (TopologyLoadAudit) from its own ngspice runs of DFFHQNx2_ASAP7_75t_L at corner tt; header attributes as read from asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib. Generated file: make lib FLAVOURS=L rebuilds it, make libraries copies it to liberty/tt. */
library (DFFHQNx2_ASAP7_75t_L_tt) {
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
  cell (DFFHQNx2_ASAP7_75t_L) {
    area : 0.30618;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.483857;
      rise_capacitance : 0.482473;
      fall_capacitance : 0.483857;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.581404;
      rise_capacitance : 0.581404;
      fall_capacitance : 0.580014;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "44.2167, 48.6947, 56.0997, 68.2584, 89.1529, 128.42, 205.515", \
            "45.4892, 49.9671, 57.3729, 69.532, 90.4256, 129.694, 206.806", \
            "47.8849, 52.3629, 59.7695, 71.9287, 92.8215, 132.092, 209.236", \
            "51.6878, 56.1705, 63.5775, 75.737, 96.6312, 135.902, 213.102", \
            "56.7051, 61.199, 68.6106, 80.77, 101.663, 140.936, 218.212", \
            "63.1707, 67.6502, 75.0561, 87.217, 108.109, 147.382, 224.748", \
            "71.0139, 75.4889, 82.888, 95.046, 115.94, 155.214, 232.652" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.6916, 24.9264, 36.0014, 56.5897, 97.8112, 182.064, 353.942", \
            "18.6839, 24.9231, 35.9909, 56.5905, 97.8097, 182.065, 353.939", \
            "18.67, 24.9155, 35.9772, 56.5896, 97.8133, 182.069, 353.935", \
            "18.6864, 24.9176, 36.0159, 56.6042, 97.8299, 182.074, 353.936", \
            "18.6903, 24.9134, 36.0089, 56.6116, 97.8349, 182.076, 353.931", \
            "18.7276, 24.9585, 36.0282, 56.6122, 97.8239, 182.065, 353.918", \
            "18.7637, 24.984, 36.0601, 56.6319, 97.8445, 182.077, 353.917" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "44.9987, 49.8311, 57.6835, 69.6322, 88.9484, 123.447, 189.783", \
            "46.2864, 51.1207, 58.9733, 70.9211, 90.2357, 124.735, 191.071", \
            "48.6876, 53.5224, 61.3747, 73.321, 92.6354, 127.135, 193.47", \
            "52.5978, 57.4232, 65.2736, 77.2246, 96.5424, 131.043, 197.379", \
            "57.7694, 62.5983, 70.4431, 82.3911, 101.709, 136.209, 202.546", \
            "64.3455, 69.1651, 77.0101, 88.9587, 108.275, 142.784, 209.124", \
            "72.497, 77.3053, 85.145, 97.0995, 116.432, 150.943, 217.288" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.773, 26.2451, 35.6214, 52.4133, 85.0724, 151.492, 288.275", \
            "20.7753, 26.2694, 35.6261, 52.4239, 85.0766, 151.49, 288.275", \
            "20.7818, 26.2917, 35.62, 52.4318, 85.078, 151.485, 288.275", \
            "20.7477, 26.2632, 35.6096, 52.4097, 85.0738, 151.495, 288.278", \
            "20.7791, 26.2572, 35.6268, 52.4279, 85.0761, 151.497, 288.278", \
            "20.773, 26.3077, 35.6315, 52.455, 85.0985, 151.496, 288.285", \
            "20.8551, 26.4016, 35.7064, 52.5405, 85.1593, 151.536, 288.307" \
          );
        }
      }
    }
  }
}
