// Logic bench: the digital top in a closed loop around the model's DCO, dividers and SAFFs
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "dco.hpp"
#include "events.hpp"
#include "logic_port.hpp"
#include "params.hpp"
#include "taps.hpp"

namespace model::bench {

constexpr double reference_hz = 60e6;
constexpr double cycle_time = 1 / reference_hz;
constexpr double first_reference_edge = 2e-9;

// Measurement helpers

// One divider output edge: the reference cycle it belongs to, the DCO phase of the edge it
// counted and the modulus bit of the count that it ends
struct TapEdge {
  int tap;
  long cycle;
  double phase;
  int bit;
};

// Whole DCO cycles between tap k and tap 0 beyond the FIR's share, over the cycles [from, to).
// With lag[k] = k (FIR mode) tap k counts tap 0's bits k cycles late, so
// w_k = P_k - edge_offset_k - P_0 + (sum of tap 0's last lag[k] bits) is fixed by the release,
// and a correct release makes it round(k * fraction). Throws on a missing or doubled edge, a
// phase that is not finite, a bit that is not 0 or 1, or a w that is not a whole number.
// moved[k] is set when w_k did not stay the same over the range. The lock detector's probe
// makes tap k exchange two of its bits of different value, at most swap_span counts apart,
// which moves its edge by the first one's change until the second: two changed bits of a tap,
// one up and one down, with no other changed bit within swap_gap counts, are taken as such an
// exchange and counted in swaps[k], and so is a changed bit whose partner would lie after the
// range.
constexpr long swap_span = 16;
constexpr long swap_gap = 8;
struct Spacing {
  int whole[4] = {0, 0, 0, 0};
  bool moved[4] = {false, false, false, false};
  int swaps[4] = {0, 0, 0, 0};
  long cycles = 0;
};
Spacing tap_spacing(const std::vector<TapEdge>& edges, long from, long to, const double edge_offset[4],
                    const int lag[4]);

// A logic level against time: the first entry gives the level from time zero, and every later
// one is a change. Throws unless the times are finite and rising and the levels alternate.
struct Transition {
  double time;
  bool level;
};
void check_trace(const std::vector<Transition>& trace);
bool level_at(const std::vector<Transition>& trace, double time);
// First change to low after from, or NaN
double fall_after(const std::vector<Transition>& trace, double from);
// First change to high after from, or NaN
double rise_after(const std::vector<Transition>& trace, double from);
// Rise after from that the level holds until end, or NaN when it is low at end or never rose
double held_rise_after(const std::vector<Transition>& trace, double from, double end);

// A code against time: the first entry gives the value from time zero, and every later one a
// change. Throws unless the times are finite and rising and every entry differs from the one
// before it.
struct CodeChange {
  double time;
  long value;
};
void check_codes(const std::vector<CodeChange>& trace);
// Changes strictly after from and strictly before to
long changes_within(const std::vector<CodeChange>& trace, double from, double to);

// The count-th clock edge strictly after time, or NaN. Throws unless the edges are finite and
// rising and count is at least 1.
double edge_after(const std::vector<double>& clock_edges, double time, int count);

// Rises of an asynchronous hold that do not come while the clock is stopped. A rise counts as
// made with the clock stopped when the last clock edge before it lies more than 1.25 periods back
// (an edge is overdue) and the next one comes at least margin after it. Throws on a garbled trace
// or edge list, a period that is not positive or a negative margin.
std::vector<double> rises_while_running(const std::vector<Transition>& trace, const std::vector<double>& clock_edges,
                                        double period, double margin);

// Cycles in [from, to), clipped to the record, in which a running divider gave other than one
// output edge. A cycle counts only when it and its neighbours are running. Throws when the two
// records differ in length or a count is negative.
long slipped_cycles(const std::vector<int>& edges, const std::vector<bool>& running, long from, long to);

// Mean DCO frequency between the reference edges from and to, from the DCO phase at each edge, in
// ppm from 60 MHz times the mean of 26 + fraction over those cycles. Throws on a range outside the
// record, a phase that is not finite or a fraction outside 0 to 1.
double frequency_error_ppm(const std::vector<double>& phase, const std::vector<double>& fraction, long from, long to);

// Plant

struct CycleState {
  double time = 0;            // ideal reference edge
  bool present = true;
  LogicOutputs out;           // after this cycle's clk edge, or held while the reference is away
  double dco_phase = 0;       // at the ideal edge
  int early[4] = {0, 0, 0, 0};
  bool tap0_running = false;
};

class Plant {
 public:
  Plant(const Params& params, const DcoTuning& tuning, bool stagger, double start_phase);
  ~Plant();

  // Called after every cycle's clk edge (or its ideal time while the reference is away)
  std::function<void(Plant&, long)> on_cycle;

  // Runs until the given number of cycles have been recorded
  void run(long cycles);

  // Host: writes are queued one a pclk cycle; a read is combinational and taken at once
  void write(int address, int data);
  int read(int address);
  bool writes_pending() const { return !writes_.empty(); }
  // A read at a given time, taken even while the reference is away
  void read_at(double time, int address);
  struct Read {
    double time;
    int address;
    int data;
  };
  const std::vector<Read>& reads() const { return reads_; }

  // Faults of the plant
  void reference_gap(double start, double end);   // ref_in edges in [start, end) missing
  void stop_dco(double time);
  void set_dco_offset_ppm(double ppm);
  void stick_tap(int tap, int level);             // tap -1 frees it
  void late_release(int tap, int cycles);         // every release of the tap that many DCO cycles late

  double now() const { return now_; }
  double edge_offset(int tap) const { return taps_[tap].edge_offset; }
  const std::vector<CycleState>& cycles() const { return cycles_; }
  const std::vector<TapEdge>& tap_edges() const { return tap_edges_; }
  const std::vector<Transition>& lock_trace() const { return lock_trace_; }
  const std::vector<Transition>& loss_trace() const { return loss_trace_; }
  // clk edges, the asynchronous freeze of the loop core and the dropout held in clk_mon
  const std::vector<double>& clock_edges() const { return clock_edges_; }
  const std::vector<Transition>& freeze_trace() const { return freeze_trace_; }
  const std::vector<Transition>& dropout_trace() const { return dropout_trace_; }
  // Held codes as every evaluation of the logic left them, clk edges or not
  const std::vector<CodeChange>& fine_trace() const { return fine_trace_; }
  const std::vector<CodeChange>& coarse_trace() const { return coarse_trace_; }
  const std::vector<CodeChange>& integral_trace() const { return integral_trace_; }
  const std::vector<CodeChange>& mc_trace() const { return mc_trace_; }
  // Cycles in [from, to) with tap 0 running in which tap 0 gave other than one edge
  long slips(long from, long to) const;

 private:
  void push(double time, int type, int index = 0, int value = 0);
  void schedule_cycle(long n);
  bool absent(long n) const;
  void observe();
  void clock_logic();
  long cycle_of(double time) const;

  const DcoTuning& tuning_;
  DigitalPort port_;
  DcoPhase dco_;
  Divider taps_[4];
  LogicOutputs logic_;
  double code_latency_, sync_, retime_, saff_threshold_, refbuf_delay_, refbuf_logic_delay_, high_time_;
  double dco_start_;
  EventQueue queue_;
  double now_ = 0;
  double next_prescaler_ = 0;
  int early_[4] = {0, 0, 0, 0};
  int bit_in_use_[4] = {0, 0, 0, 0};
  int stuck_tap_ = -1, stuck_level_ = 1;
  int late_tap_ = -1, late_cycles_ = 0;
  std::vector<std::pair<double, double>> gaps_;
  std::deque<std::pair<int, int>> writes_;
  std::vector<Read> reads_;
  std::vector<CycleState> cycles_;
  std::vector<TapEdge> tap_edges_;
  std::vector<int> tap0_count_;
  std::vector<Transition> lock_trace_, loss_trace_, freeze_trace_, dropout_trace_;
  std::vector<CodeChange> fine_trace_, coarse_trace_, integral_trace_, mc_trace_;
  std::vector<double> clock_edges_;
  long scheduled_ = -1;
};

}  // namespace model::bench
