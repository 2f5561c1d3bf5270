/* Hand-written for tests/test_check_layer1.cpp: the states of leak_shipped_nw.lib spelled
   otherwise (order, ', *, juxtaposition, brackets) and in pW. Against it: B&!A +25 %,
   A' B' -10 %, (A*B) +10 %, A*!B -50 %, cell_leakage_power -10 %. */
library ("leak_ours") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell ("leak_nor2") {
    area : 3.75;
    cell_leakage_power : 1530;
    leakage_power () {
      when : "A*!B";
      value : 1000;
    }
    leakage_power () {
      when : "(A*B)";
      value : 330;
    }
    leakage_power () {
      when : "A' B'";
      value : 450;
    }
    leakage_power () {
      when : "B&!A";
      value : 5000;
    }
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("B") { direction : input; capacitance : 0.002; }
    pin ("Y") { direction : output; function : "(!A&!B)"; }
  }
}
