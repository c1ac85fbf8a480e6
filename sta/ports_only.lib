/* ports_only: a library with units and no cell, written for this project (no shipped table), so that
   OpenSTA can link the RC trees' port-only Verilog modules. */
library (ports_only) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_voltage : 0.7;
  nom_temperature : 25;
  nom_process : 1;
}
