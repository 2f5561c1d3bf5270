// Simulation of one timing arc at many (input slew, load) points: one deck per batch,
// a ramp on the related pin (rise then fall), both output edges from one transient.
#pragma once
#include "char/arcs.hpp"
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include "sim/ngspice.hpp"
#include <string>
#include <vector>

namespace obleff {

struct ArcSample {
  double slew = 0;   // input_net_transition, library slew (s): thresholds and derate of the corner
  double load = 0;   // total_output_net_capacitance (F)
};

struct ArcValues {
  double cellRise = 0, cellFall = 0, riseTransition = 0, fallTransition = 0;  // s
  double riseCapacitance = 0, fallCapacitance = 0;   // F, of relatedPin, by charge over each edge
};

struct ArcSimSetup {
  const Subckt* cell = nullptr;
  TimingArc arc;
  Corner corner;
  std::string simOptions = defaultSimOptions();
  double tmaxDivisor = 100;          // max time step = hold / this
  double holdHint = 0;               // s; 0: a first guess from VDD
  double settleTolerance = 0.01;     // of VDD: the output must be this close to its rail
  static std::string defaultSimOptions();
  static std::string tightSimOptions();
};

// Throws naming cell, arc, point and deck when a point fails, after the retries
// with longer hold times that a slow corner needs.
std::vector<ArcValues> simulateArc(const ArcSimSetup& setup, const std::vector<ArcSample>& samples,
                                   SimContext& ctx);

// Full input ramp (0-100 %) of a library slew at this corner.
double fullRampOf(double librarySlew, const Thresholds& t);
// First guess of a gate delay (FO4-like inverter, tt 25 C) at this supply: about 30 ps
// at 1.8 V and a decade more every 0.11 V below threshold. Decks start from it and
// then adapt to what they measure.
double delayEstimate(double vdd);

std::string sanitizeName(const std::string& s);   // [A-Za-z0-9_] only

} // namespace obleff
