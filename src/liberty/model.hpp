// The Liberty library model obleff writes. Plain data in SI units (s, F, V, W);
// the writer converts to the header's units. Nothing here knows of the simulator.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace obleff {

// A two-dimensional NLDM table: index_1 = input_net_transition,
// index_2 = total_output_net_capacitance, values[i1][i2]. A one-axis table (an input
// pin's internal_power on input_transition_time) has no index_2 and values[i1][0].
struct TableModel {
  std::vector<double> index1, index2;
  std::vector<std::vector<double>> values;
  double lookup(double x1, double x2 = 0) const;   // (bi)linear, extrapolating linearly at the ends like STA
};

struct TimingGroup {
  std::string relatedPin;
  std::string timingSense;      // positive_unate | negative_unate
  std::string timingType;       // combinational | three_state_enable | three_state_disable
  std::string when, sdfCond;
  std::optional<TableModel> cellRise, cellFall, riseTransition, fallTransition;
};

// internal_power of an output pin: energy per output edge (J), on the same index as the
// arc's delay tables, for one related pin (and side-input state, when). On an input pin:
// energy per edge of the pin itself in the state `when` that leaves the output where it
// is, on input_transition_time alone, no related pin.
struct PowerGroup {
  std::string relatedPin, when;
  std::optional<TableModel> risePower, fallPower;
};

// leakage_power of one static input state (W).
struct LeakageState {
  std::string when;
  double power = 0;
};

struct LibertyPin {
  std::string name;
  std::string direction;        // input | output
  std::optional<double> capacitance, riseCapacitance, fallCapacitance;
  std::string function, threeState;
  std::optional<double> maxTransition, maxCapacitance;
  std::vector<TimingGroup> timing;
  std::vector<PowerGroup> internalPower;
};

// An output pin's max_transition and max_capacitance: the last index_1
// (input_net_transition) and the last index_2 (total_output_net_capacitance) its timing
// tables cover. Past them every reader extrapolates: a larger load is outside the cell's
// tables, a larger output slew outside those of the cells it drives (one slew axis a library).
// Nothing is set for a pin without timing tables. (The shipped hd inv_1 at tt_025C_1v80,
// pin Y: max_capacitance 0.181284 pF is its last index_2; max_transition 1.49835 ns is its
// largest rise_transition value, not its last index_1 of 1.5 ns.)
void setDesignLimits(LibertyPin& output);

struct PgPin { std::string name, pgType, voltageName; };

struct LibertyCell {
  std::string name;
  double area = 0;
  std::string footprint;
  std::vector<PgPin> pgPins;
  std::vector<LibertyPin> pins;
  std::vector<LeakageState> leakage;
  std::optional<double> cellLeakagePower;     // W, the mean over the states
};

struct LibertyLibrary {
  std::string name;
  std::string operatingConditions;
  double process = 1, voltage = 1.8, temperature = 25;
  // Percent, as Liberty writes them.
  double inputThresholdRise = 50, inputThresholdFall = 50, outputThresholdRise = 50, outputThresholdFall = 50;
  double slewLowerRise = 20, slewUpperRise = 80, slewLowerFall = 20, slewUpperFall = 80;
  double slewDerate = 1;
  std::vector<std::string> comments;  // provenance, written at the top
  std::vector<LibertyCell> cells;
};

} // namespace obleff
