/* Hand-written for tests/test_path_spec.cpp: the least a Liberty needs for the timed path's
   drive and load, inv_1's input pin capacitance and one cell_rise table whose index_1
   ("0.01, 0.1, 1" ns) has its geometric middle exactly at 0.1 ns. Values of the order of
   hd inv_1 at tt 1.8 V 25 C; no tool made them. */
library ("path_spec_inv_1") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pin ("A") {
      direction : input;
      capacitance : 0.00239;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("path_spec_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.0005, 0.005, 0.05");
          values ("0.031, 0.068, 0.43", \
                  "0.052, 0.092, 0.46", \
                  "0.17, 0.24, 0.63");
        }
      }
    }
  }
}
