/* Hand-written for tests/test_check_layer1.cpp: leakage values under a header without
   leakage_power_unit (must not be read in any default unit). */
library ("leak_no_unit") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell ("leak_nor2") {
    area : 3.75;
    cell_leakage_power : 1.7;
    leakage_power () {
      value : 4.0;
      when : "!A&B";
    }
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("B") { direction : input; capacitance : 0.002; }
    pin ("Y") { direction : output; function : "(!A&!B)"; }
  }
}
