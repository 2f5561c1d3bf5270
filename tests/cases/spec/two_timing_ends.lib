/* Hand-written for tests/test_spec.cpp (Spec.DesignLimitsAreTheLastIndexOfTheTables), not
   simulated. One output pin, two timing groups whose index ends differ: the last
   index_1 (0.8 ns) is in the second group, the last index_2 (0.05 pF) in the first, and
   a rise_transition value (1.2 ns) lies past both slew ends. No max_transition or
   max_capacitance is given: the function under test sets them. */
library ("spec_two_timing_ends") {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell ("spec_nand2") {
    area : 3.75;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("t3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.02, 0.05, 0.2", "0.04, 0.08, 0.25", "0.1, 0.15, 0.35");
        }
        cell_fall ("t3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.015, 0.04, 0.15", "0.03, 0.06, 0.2", "0.08, 0.12, 0.3");
        }
        rise_transition ("t3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.03, 0.1, 0.6", "0.05, 0.12, 0.65", "0.2, 0.3, 1.2");
        }
        fall_transition ("t3x3") {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.02, 0.07, 0.4", "0.04, 0.09, 0.45", "0.15, 0.2, 0.7");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("t3x3") {
          index_1 ("0.02, 0.2, 0.8");
          index_2 ("0.0005, 0.005, 0.03");
          values ("0.02, 0.04, 0.12", "0.05, 0.07, 0.16", "0.14, 0.17, 0.26");
        }
        cell_fall ("t3x3") {
          index_1 ("0.02, 0.2, 0.8");
          index_2 ("0.0005, 0.005, 0.03");
          values ("0.015, 0.03, 0.1", "0.04, 0.06, 0.13", "0.11, 0.14, 0.22");
        }
        rise_transition ("t3x3") {
          index_1 ("0.02, 0.2, 0.8");
          index_2 ("0.0005, 0.005, 0.03");
          values ("0.025, 0.06, 0.35", "0.07, 0.1, 0.38", "0.25, 0.3, 0.5");
        }
        fall_transition ("t3x3") {
          index_1 ("0.02, 0.2, 0.8");
          index_2 ("0.0005, 0.005, 0.03");
          values ("0.02, 0.05, 0.25", "0.06, 0.08, 0.28", "0.2, 0.24, 0.4");
        }
      }
    }
  }
}
