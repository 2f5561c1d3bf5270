/* A hand-written Liberty for the test of tcl/sta_when_constants.tcl (issue 49): cell O, an
   o21ai-like function whose input B1 has three timing groups, one per sensitising state, each
   with its `when` and every group's tables different (delays 2.0 / 1.5 / 1.0 ns, transitions
   5.0 / 4.0 / 3.0 ns on the falling output and 5.5 / 4.5 / 3.5 ns on the rising one), so that the
   state OpenSTA takes shows in both the delay and the slew. Cell I is an inverter whose delay is
   its input slew (0 ns at 0.1 ns, 10 ns at 10 ns), so that the slew O hands on shows in the next
   stage's delay. Values are made up for the test; no table is a measurement. */
library (when_groups) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 10");
    index_2 ("0.001, 1");
  }
  cell (O) {
    area : 1;
    pin (A1) { direction : input; capacitance : 0.001; }
    pin (A2) { direction : input; capacitance : 0.001; }
    pin (B1) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "!((A1|A2)&B1)";
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise (t2) { values ("2.0, 2.0", "2.0, 2.0"); }
        rise_transition (t2) { values ("5.5, 5.5", "5.5, 5.5"); }
        cell_fall (t2) { values ("2.0, 2.0", "2.0, 2.0"); }
        fall_transition (t2) { values ("5.0, 5.0", "5.0, 5.0"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise (t2) { values ("1.5, 1.5", "1.5, 1.5"); }
        rise_transition (t2) { values ("4.5, 4.5", "4.5, 4.5"); }
        cell_fall (t2) { values ("1.5, 1.5", "1.5, 1.5"); }
        fall_transition (t2) { values ("4.0, 4.0", "4.0, 4.0"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "A1&A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b1";
        cell_rise (t2) { values ("1.0, 1.0", "1.0, 1.0"); }
        rise_transition (t2) { values ("3.5, 3.5", "3.5, 3.5"); }
        cell_fall (t2) { values ("1.0, 1.0", "1.0, 1.0"); }
        fall_transition (t2) { values ("3.0, 3.0", "3.0, 3.0"); }
      }
    }
  }
  cell (I) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t2) { values ("0.1, 0.1", "10, 10"); }
        rise_transition (t2) { values ("1, 1", "1, 1"); }
        cell_fall (t2) { values ("0.1, 0.1", "10, 10"); }
        fall_transition (t2) { values ("1, 1", "1, 1"); }
      }
    }
  }
}
