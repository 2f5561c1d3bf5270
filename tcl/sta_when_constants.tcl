# OpenSTA and the conditional timing groups of a Liberty written by obleff. Source this file after
# link_design and after any set_case_analysis; `obleff_disable_false_when` then returns how many
# timing edges it disabled.
#
# An input with several sensitising side-input states has one timing group per state, each with
# its `when` (the character page, "Arcs and function"). OpenSTA 3.1.0's path search skips a group
# whose `when` is false under the netlist's constants (1'b0 / 1'b1, tie cells) or under
# set_case_analysis. Its delay calculation does not: the slew it gives an output pin is the
# greatest (the least, for min paths) over every group into that pin, whatever the constants. So a
# cell with tied side inputs is timed with its own state's delay but with the slowest state's
# output slew, and the next stage's delay follows that slew. Issue 49 measured a chain through
# hdll o21ai_2 B1 with A1 = A2 = 1 timed +18.0 % against ngspice that way.
#
# What the Liberty holds cannot change this: each group's slew is the cell's own slew in that
# state. set_disable_timing on the edges whose `when` is false takes them out of delay calculation
# as well, so the output slew is the tied state's again. An edge whose `when` can still be true
# (a side input driven by logic) is left as it is; OpenSTA then times every state and takes the
# worst, as it does for a cell without constants.
proc obleff_disable_false_when {} {
  set disabled 0
  foreach edges [get_timing_edges -of_objects [get_cells -hierarchical *]] {
    foreach edge $edges {
      # is_disabled_constant: the edge's `when` is false under the constants, or its own input
      # pin is a constant (such an edge carries no transition anyway).
      if {[$edge cond] ne "" && [$edge is_disabled_constant]} {
        set_disable_timing $edge
        incr disabled
      }
    }
  }
  return $disabled
}
