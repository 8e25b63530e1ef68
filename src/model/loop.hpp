// Event-driven closed loop: reference, DCO, taps and the Verilated logic
#pragma once

#include <cmath>
#include <cstdint>
#include <vector>

#include "dco.hpp"
#include "logic_port.hpp"
#include "params.hpp"

namespace model {

constexpr double reference_frequency = 60e6;
constexpr double reference_period = 1 / reference_frequency;
constexpr double ratio_top = 26 + 2.0 / 3;
constexpr double spread_bottom = 8.0 / 15;   // 0.5333, -5000 ppm
constexpr int triangle_cycles = 2000;

struct NoiseSwitches {
  bool dco_white = false;
  bool dco_flicker = false;
  bool refbuf = false;
  bool saff = false;
  bool divider = false;
  bool any() const { return dco_white || dco_flicker || refbuf || saff || divider; }
};

struct HostWrite {
  double time;
  int address;
  int data;
};

struct LoopConfig {
  LogicSettings logic;
  int cycles = 100;
  double start_phase = 0;      // DCO cycles at time zero
  double offset_ppm = 0;       // DCO frequency offset on top of the tuning table
  bool stagger = false;        // taps 1 and 3 count falling DCO edges

  // Release of taps 1 to 3 on tap 0's edges, as built, or with each tap's first
  // count corrected by whole DCO cycles so that its offset from tap 0 is the
  // one the FIR intends whatever the delay line held (loop model notes, Equations)
  bool compensated_release = false;
  int release_offsets[4] = {0, 0, 0, 0};   // whole DCO cycles added to the intended offsets

  // Tap 0's first edge as a transistor run had it (s, none when NAN): the first count after the
  // first release is moved by the whole DCO cycles, at most one, that put the edge nearest to it
  double tap0_first_edge = NAN;

  // Tap 0's release as a transistor run measured it (s after the ref edge that releases it, none
  // when NAN): its first count starts on the first DCO edge after that time
  double tap0_release = NAN;

  // Spreading: the model drives fraction and feed until the logic has its triangle
  bool spread = false;
  double feed_step_hz = 0;     // fine step that scales the feed

  // Reference phase: a step, and a sine from sine_cycle on
  double step_ps = 0;
  int step_cycle = 0;
  double sine_ps = 0;
  double sine_hz = 0;
  double sine_phase = 0;       // radians at sine_cycle
  int sine_cycle = 0;

  double saff_threshold_ps = NAN;   // overrides the parameter file when set

  NoiseSwitches noise;
  std::uint64_t seed = 1;
  int noise_steps_per_cycle = 32;

  int record_edges_from = -1;  // DCO edges are kept from this cycle to record_edges_to
  int record_edges_to = -1;

  // line[0] overwritten after three clk_logic edges from force_line_cycle, with bits 0, 1, 2
  int force_line_cycle = -1;
  unsigned force_line_bits = 0;

  std::vector<HostWrite> host_writes;

  // Digital top: the logic is sscg_digital, its settings come from host writes on pclk, clk_mon
  // is the DCO divided by 16 and tap0 is tap 0's output. Its own triangle drives the fraction.
  bool digital = false;
  double pclk_period = 20e-9;
  double dco_start = 0;                                  // s; the DCO is still before
  double dco_stop = NAN, dco_restart = NAN;              // DCO dropout
  double reference_stop = NAN, reference_restart = NAN;  // ref_in edges missing in between
  double feed_trim_scale = 1;                            // feed gain off by this once calibrated
  double feed_trim_value = 0;                            // feed gain set to this once calibrated, when not 0
};

struct CycleRecord {
  double ideal_time = 0;     // unmodulated ref_in edge
  double stimulus = 0;       // reference phase modulation (s)
  double ref_edge = 0;       // ref at the SAFFs
  double tap_edge[4] = {NAN, NAN, NAN, NAN};  // nearest output edge of each tap, less ref_edge
  int early[4] = {0, 0, 0, 0};
  int fine = 0;              // code that the DCO holds just before ref_edge
  int tap_sum = 0;
  int lock = 0;
  double ideal_phase = 0;    // ideal DCO phase at ideal_time, cycles
  double dco_phase = 0;      // DCO phase at ideal_time, cycles
  double dco_error = 0;      // DCO time error against the ideal grid (s), positive when late
  bool present = true;       // false while the reference is away
  double fraction = 0;       // modulator fraction in force at this cycle's clk_logic edge
  int monitor_gate = 0;
  int loop_ready = 0;
};

struct LoopResult {
  std::vector<CycleRecord> cycles;
  std::vector<double> edges;    // DCO rising edges, from record_edges_from
  double first_edge_phase = 0;  // DCO phase of edges[0]
  int bit_violations = 0;
  int bit_swaps = 0;
  long bit_captures = 0;
  long clk_mon_edges = 0;
  int host_writes_refused = 0;
  int modulator_overloads = 0;
  int release_corrections[4] = {0, 0, 0, 0};   // whole DCO cycles added at each tap's release
  double nominal_frequency = 0;

  // Digital top: registers read at the end, and the cycle at which the loop started
  int loop_ready_cycle = -1;
  int band = -1;
  bool cal_fail = false;
  long monitor_count = -1;
  int monitor_status = 0;
  int calibration = 0;
  int fine_span = 0;
  int status = 0;

  // Ideal grid: time at which the ideal phase reaches the given value
  double ideal_time_of(double phase) const;
};

class Loop {
 public:
  Loop(const Params& params, const DcoTuning& tuning) : params_(params), tuning_(tuning) {}
  LoopResult run(const LoopConfig& config) const;

  // Fraction of the model's triangle at a cycle, 0.6667 down to 0.5333 and back
  static double triangle(int cycle);

 private:
  const Params& params_;
  const DcoTuning& tuning_;
};

}  // namespace model
