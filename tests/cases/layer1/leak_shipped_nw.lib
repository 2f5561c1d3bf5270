/* Hand-written for tests/test_check_layer1.cpp: leakage in nW, states spelled as the kit
   spells them. Pairs with leak_ours_pw.lib (the same states spelled otherwise, in pW). */
library ("leak_shipped") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  cell ("leak_nor2") {
    area : 3.75;
    cell_leakage_power : 1.7;
    leakage_power () {
      value : 4.0;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.5;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.3;
      when : "A&B";
    }
    leakage_power () {
      value : 2.0;
      when : "A&!B";
    }
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("B") { direction : input; capacitance : 0.002; }
    pin ("Y") { direction : output; function : "(!A&!B)"; }
  }
}
