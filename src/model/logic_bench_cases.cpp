// Cases of the logic bench, each a set of checks whose rules are fixed here
#include <algorithm>
#include <chrono>
#include <cmath>
#include <functional>
#include <iomanip>
#include <iostream>
#include <memory>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "dco.hpp"
#include "logic_bench.hpp"
#include "params.hpp"

using namespace model;
using namespace model::bench;

namespace {

// Register map
enum Address {
  control = 0x00, mode = 0x01, ratio_low = 0x02, ratio_high = 0x03, spread_depth = 0x04, half_period = 0x05,
  kp_track = 0x06, ki_track = 0x07, filter = 0x0a, monitor_gate = 0x0b, coarse_preload = 0x0c,
  integral_low = 0x0d, integral_high = 0x0e, gain_reference = 0x0f, status = 0x10, calibration = 0x11,
  monitor_count = 0x16, monitor_status = 0x17
};
enum Mode { spread_bit = 0x1, fir_bit = 0x2, bypass_bit = 0x4, acquire_bit = 0x10, enable_bit = 0x100 };
enum Status {
  lock_bit = 1 << 0, loss_bit = 1 << 1, cal_fail_bit = 1 << 2, dropout_bit = 1 << 3, waiting_bit = 1 << 6,
  busy_bit = 1 << 7, loss_seen_bit = 1 << 8, refused_bit = 1 << 9, ratio_cause_bit = 1 << 10, spread_cause_bit = 1 << 11,
  other_bit = 1 << 12, refused_busy_bit = 1 << 13, timed_out_bit = 1 << 14
};

// Loop settings as the model bench runs them: Kp 504.4 kHz and Ki 1741.2 Hz per unit of tap sum (the
// reset registers 86 and 76), IIR shift 4, dither 2^-8, taps 1 and 3 staggered. The gain registers hold
// them at the gain reference span of 15 counts; in bypass they are scaled by the band's step as the
// calibration counts it.
const double kp_hz = 504400;
const double ki_hz = 1741.2;
const int iir_shift = 4;
const int dither_shift = 8;
const double reference_step_hz = 15 * 16 * reference_hz / (150 * 1023.0);
const std::uint32_t ratio_default = 0xaaaaab;
const int depth_default = 8738;

// Limits that the checks use
const double cold_lock_limit = 25e-6;   // the specification's cold lock
const double relock_limit = 3e-6;       // the specification's relock after a dropout
const double fall_limit = 0.2e-6;       // lock and loss of lock after the reference stops
const double frequency_limit_ppm = 100;
const double monitor_limit = 0.0005;    // the specification's monitor reading

// An asynchronous hold must rise with clk stopped and reach every flop it holds before clk runs
// again. The bench allows it 4 ns before the next clk edge, which the flow must confirm as a
// recovery check.
const double async_margin = 4e-9;

struct Corner {
  std::string name;
  Params params;
  std::unique_ptr<DcoTuning> tuning;
};

double fraction_of(const CycleState& state) { return state.out.fraction / 16777216.0; }

int expected_whole(int k, double fraction) { return static_cast<int>(std::lround(k * fraction)); }

std::string number(double value, int digits = 3) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(digits) << value;
  return text.str();
}

class Bench {
 public:
  Bench(std::ostream& out, std::set<std::string> listed) : out_(out), listed_(std::move(listed)) {}

  void begin(const std::string& name) {
    case_ = name;
    checks_ = 0;
    start_ = std::chrono::steady_clock::now();
  }
  void end() {
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count();
    out_ << "# " << case_ << ": " << checks_ << " checks, " << number(seconds, 2) << " s\n";
  }

  // A check that fails prints FAIL and counts, unless it is a listed miss
  void check(const std::string& key, bool passed, const std::string& what) {
    ++checks_;
    const bool listed = listed_.count(case_ + ":" + key) != 0;
    if (listed) seen_.insert(case_ + ":" + key);
    if (passed) {
      if (listed) out_ << "# " << case_ << ": listed miss " << key << " passes\n";
      return;
    }
    if (listed) {
      out_ << "MISS " << case_ << ": " << what << "\n";
      ++misses_;
    } else {
      out_ << "FAIL " << case_ << ": " << what << "\n";
      ++failures_;
    }
  }
  void figure(const std::string& name, double value, int digits = 3) {
    out_ << "# " << case_ << ": " << name << " = " << (std::isfinite(value) ? number(value, digits) : "nan") << "\n";
  }
  void note(const std::string& text) { out_ << "# " << case_ << ": " << text << "\n"; }

  int failures() const { return failures_; }
  int misses() const { return misses_; }
  const std::string& name() const { return case_; }

 private:
  std::ostream& out_;
  std::set<std::string> listed_, seen_;
  std::string case_;
  int checks_ = 0;
  int failures_ = 0;
  int misses_ = 0;
  std::chrono::steady_clock::time_point start_;
};

// Settings as a host writes them after reset: a cold start with calibration and the
// acquisition gear, or a start in bypass from the codes nearest 1.6 GHz in the tracking gear
void cold_writes(Plant& plant, bool spread) {
  plant.write(kp_track, static_cast<int>(std::lround(16 * kp_hz / reference_step_hz)));
  plant.write(ki_track, static_cast<int>(std::lround(4096 * ki_hz / reference_step_hz)));
  plant.write(filter, iir_shift | dither_shift << 8);
  plant.write(mode, (spread ? spread_bit : 0) | fir_bit | acquire_bit | enable_bit);
  plant.write(control, 1);
}

void bypass_writes(Plant& plant, const Corner& corner, bool spread = true) {
  int coarse = 0, fine = 0;
  corner.tuning->nearest_codes((26 + 2.0 / 3) * reference_hz, coarse, fine);
  const double step = corner.tuning->calibrated_fine_step(coarse, reference_hz);
  const std::uint32_t integral = static_cast<std::uint32_t>(fine) << 12;
  plant.write(kp_track, static_cast<int>(std::lround(16 * kp_hz / step)));
  plant.write(ki_track, static_cast<int>(std::lround(4096 * ki_hz / step)));
  plant.write(filter, iir_shift | dither_shift << 8);
  plant.write(coarse_preload, coarse);
  plant.write(integral_low, static_cast<int>(integral & 0xffff));
  plant.write(integral_high, static_cast<int>(integral >> 16));
  plant.write(mode, (spread ? spread_bit : 0) | fir_bit | bypass_bit | enable_bit);
  plant.write(control, 1);
}

double edge_time(long n) { return first_reference_edge + n * cycle_time; }

// Tap spacing over [from, to): every tap a whole number of DCO cycles from where the FIR puts it
void check_spacing(Bench& bench, const Plant& plant, const std::string& key, long from, long to, bool fir) {
  const double offsets[4] = {plant.edge_offset(0), plant.edge_offset(1), plant.edge_offset(2), plant.edge_offset(3)};
  const int lag[4] = {0, fir ? 1 : 0, fir ? 2 : 0, fir ? 3 : 0};
  const double fraction = fraction_of(plant.cycles().at(from));
  Spacing spacing;
  try {
    spacing = tap_spacing(plant.tap_edges(), from, to, offsets, lag);
  } catch (const std::exception& error) {
    bench.check(key, false, key + " could not be measured: " + error.what());
    return;
  }
  std::string text;
  bool right = true;
  for (int k = 1; k < 4; ++k) {
    const int expected = fir ? expected_whole(k, fraction) : 0;
    right = right && spacing.whole[k] == expected && !spacing.moved[k];
    text += " tap " + std::to_string(k) + " " + std::to_string(spacing.whole[k]) + (spacing.moved[k] ? " (moved)" : "") +
            " against " + std::to_string(expected) +
            (spacing.swaps[k] ? ", " + std::to_string(spacing.swaps[k]) + " probe exchanges" : "") + ";";
  }
  bench.note(key + " over cycles " + std::to_string(from) + " to " + std::to_string(to) + ":" + text);
  bench.check(key, right, key + ":" + text);
}

// Mean DCO frequency over [from, to) against the mean ratio in force
double frequency_error_ppm(const Plant& plant, long from, long to) {
  std::vector<double> phase, fraction;
  for (const auto& state : plant.cycles()) {
    phase.push_back(state.dco_phase);
    fraction.push_back(fraction_of(state));
  }
  return bench::frequency_error_ppm(phase, fraction, from, to);
}

bool lock_ever(const Plant& plant) {
  for (const auto& change : plant.lock_trace())
    if (change.level) return true;
  return false;
}

long first_cycle(const Plant& plant, const std::function<bool(const CycleState&)>& test) {
  const auto& cycles = plant.cycles();
  for (std::size_t n = 0; n < cycles.size(); ++n)
    if (test(cycles[n])) return static_cast<long>(n);
  return -1;
}

// Cold lock

void cold(Bench& bench, const Corner& corner, bool spread) {
  const long cycles = 6000;
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  cold_writes(plant, spread);
  plant.run(cycles);
  const auto& record = plant.cycles();
  const double end = record.back().time;

  bench.check("cal_fail", !record.back().out.cal_fail, "cal_fail is set");
  const double rise = held_rise_after(plant.lock_trace(), 0, end);
  bench.figure("lock_us", rise * 1e6);
  bench.figure("band", record.back().out.band, 0);
  bench.figure("fine", record.back().out.fine, 0);
  bench.check("lock_time", rise <= cold_lock_limit,
              "lock held to the end of 100 us from " + number(rise * 1e6) + " us, limit 25 us");
  check_spacing(bench, plant, "spacing", cycles - 200, cycles, true);
  const double error = frequency_error_ppm(plant, cycles - 2001, cycles - 1);
  bench.figure("frequency_error_ppm", error, 2);
  bench.check("frequency", std::abs(error) <= frequency_limit_ppm,
              "mean frequency over the last 2000 cycles is " + number(error, 1) + " ppm from the ratio in force");
}

// Calibration that cannot succeed

void out_of_reach(Bench& bench, const Corner& corner, double ppm) {
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  plant.set_dco_offset_ppm(ppm);
  cold_writes(plant, true);
  plant.run(6000);
  const long failed = first_cycle(plant, [](const CycleState& s) { return s.out.cal_fail; });
  bench.figure("cal_fail_us", failed < 0 ? NAN : edge_time(failed) * 1e6);
  bench.check("cal_fail", failed >= 0 && plant.cycles().back().out.cal_fail, "cal_fail is not set after 100 us");
  bench.check("no_lock", !lock_ever(plant), "lock rose");
  bench.check("status", (plant.read(status) & cal_fail_bit) != 0, "STATUS does not show cal_fail");
}

void dco_stop_trial3(Bench& bench, const Corner& corner) {
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  cold_writes(plant, true);
  int gates = 0;
  long stopped = -1;
  bool gate_before = false;
  plant.on_cycle = [&](Plant& p, long n) {
    const auto& out = p.cycles().back().out;
    if (out.monitor_gate && !gate_before && !out.loop_ready && ++gates == 3) {
      p.stop_dco(p.now() + 0.3e-6);
      stopped = n;
    }
    gate_before = out.monitor_gate;
  };
  plant.run(6000);
  const long failed = first_cycle(plant, [](const CycleState& s) { return s.out.cal_fail; });
  bench.check("trial3", stopped >= 0, "the third trial's gate never opened");
  if (stopped < 0) return;
  bench.figure("stop_us", edge_time(stopped) * 1e6 + 0.3);
  bench.figure("cal_fail_after_stop_us", failed < 0 ? NAN : (edge_time(failed) - edge_time(stopped) - 0.3e-6) * 1e6);
  bench.check("cal_fail", failed > stopped && plant.cycles().back().out.cal_fail, "cal_fail is not set after the DCO stopped");
  bench.check("no_lock", !lock_ever(plant), "lock rose");
  bench.check("status", (plant.read(status) & cal_fail_bit) != 0, "STATUS does not show cal_fail");
}

// Held codes through a dropout. While the reference is away clk is stopped, and nothing may move
// fine, coarse, the integral or mc, since the DCO and the dividers run on them. The asynchronous
// freeze may rise only then. Once clk has had two edges to take in the dropout held in clk_mon,
// fine, coarse and the integral stay until clk_mon releases it; mc keeps running with the delay
// line, but the dividers are held.
void check_held_codes(Bench& bench, const Plant& plant, double first_missing, double end) {
  const auto& edges = plant.clock_edges();
  const auto before = std::lower_bound(edges.begin(), edges.end(), first_missing);
  const double last = before == edges.begin() ? NAN : *(before - 1);
  const double back = edge_after(edges, end, 1);
  const struct {
    const char* name;
    const std::vector<CodeChange>& trace;
  } codes[] = {{"fine", plant.fine_trace()},
               {"coarse", plant.coarse_trace()},
               {"integral", plant.integral_trace()},
               {"mc", plant.mc_trace()}};
  bench.check("clock_gap", std::isfinite(last) && std::isfinite(back), "no clk edge before or after the gap");
  if (std::isfinite(last) && std::isfinite(back)) {
    std::string moved;
    for (const auto& code : codes) {
      const long changes = changes_within(code.trace, last, back);
      if (changes > 0) moved += " " + std::string(code.name) + " " + std::to_string(changes) + " times;";
    }
    bench.figure("clock_gap_ns", (back - last) * 1e9, 1);
    bench.check("codes_in_gap", moved.empty(), "with clk stopped" + moved);
  }

  // Each rise of the asynchronous freeze against the clk edges around it
  const auto around = [&](double rise) {
    const auto next = std::lower_bound(edges.begin(), edges.end(), rise);
    const std::string after = next == edges.begin() ? "no clk edge before" : number((rise - *(next - 1)) * 1e9, 1) + " ns after a clk edge";
    const std::string before = next == edges.end() ? "none after" : number((*next - rise) * 1e9, 1) + " ns before the next";
    return " " + number((rise - first_missing) * 1e9, 1) + " ns after the first missing edge, " + after + ", " + before + ";";
  };
  long rises = 0;
  for (const auto& change : plant.freeze_trace()) {
    if (change.time <= 0 || !change.level) continue;
    ++rises;
    bench.note("freeze rose" + around(change.time));
  }
  bench.figure("freeze_rises", rises, 0);
  std::string when;
  for (double rise : rises_while_running(plant.freeze_trace(), edges, cycle_time, async_margin)) when += around(rise);
  bench.check("async_freeze", when.empty(), "the asynchronous freeze rose with clk running:" + when);

  const double held = rise_after(plant.dropout_trace(), first_missing);
  bench.check("held_dropout", std::isfinite(held), "no dropout held in clk_mon");
  if (!std::isfinite(held)) return;
  const double from = edge_after(edges, held, 2);
  double to = fall_after(plant.dropout_trace(), held);
  if (!std::isfinite(to)) to = plant.cycles().back().time;
  if (!std::isfinite(from)) return;
  std::string moved;
  for (const auto& code : codes) {
    if (code.name == std::string("mc")) continue;
    const long changes = changes_within(code.trace, from, to);
    if (changes > 0) moved += " " + std::string(code.name) + " " + std::to_string(changes) + " times;";
  }
  bench.figure("held_ns", (to - from) * 1e9, 1);
  bench.check("codes_in_hold", moved.empty(), "while the dropout was held" + moved);
}

// Reference dropouts after cold lock, at seeded random points of the triangle and of the cycle

void dropout(Bench& bench, const Corner& corner, int missing, double length, unsigned seed, bool spread = true) {
  std::mt19937 random(seed);
  std::uniform_int_distribution<long> start_cycle(2500, 4499);
  std::uniform_real_distribution<double> uniform(0.05, 0.95);
  const double start_phase = uniform(random);
  const long first_missing = start_cycle(random);
  const double lead = uniform(random) * cycle_time;
  const double start = edge_time(first_missing) - lead;
  const double end = length > 0 ? start + length : start + missing * cycle_time;
  const long back = static_cast<long>(std::ceil((end - first_reference_edge) / cycle_time));
  const bool long_gap = length > 0;

  Plant plant(corner.params, *corner.tuning, true, start_phase);
  cold_writes(plant, spread);
  plant.on_cycle = [&](Plant& p, long n) {
    if (n != first_missing - 10) return;
    p.reference_gap(start, end);
    if (long_gap) p.read_at(start + 5e-6, status);
  };
  const long cycles = back + 3000;
  plant.run(cycles);
  const auto& record = plant.cycles();
  const double run_end = record.back().time;
  bench.figure("first_missing_cycle", first_missing, 0);
  bench.figure("edges_missing", back - first_missing, 0);
  bench.check("gap", back - first_missing == (long_gap ? std::lround(length / cycle_time) : missing) &&
                         !record[first_missing].present && !record[back - 1].present && record[back].present,
              "the gap is not the one asked for");

  bench.check("lock_before", level_at(plant.lock_trace(), start), "lock was not up when the reference stopped");
  const double fall = fall_after(plant.lock_trace(), start) - edge_time(first_missing);
  const double loss = rise_after(plant.loss_trace(), start) - edge_time(first_missing);
  bench.figure("lock_fall_ns", fall * 1e9, 1);
  bench.figure("loss_rise_ns", loss * 1e9, 1);
  bench.check("lock_fall", fall <= fall_limit, "lock fell " + number(fall * 1e9, 1) + " ns after the first missing edge, limit 200 ns");
  bench.check("loss_rise", loss <= fall_limit,
              "loss of lock rose " + number(loss * 1e9, 1) + " ns after the first missing edge, limit 200 ns");

  const double relock = held_rise_after(plant.lock_trace(), edge_time(back), run_end) - edge_time(back);
  bench.figure("relock_us", relock * 1e6);
  bench.check("relock", relock <= relock_limit, "relock held to the end took " + number(relock * 1e6) + " us, limit 3 us");

  const auto& before = record[first_missing - 1].out;
  bench.check("coarse_held", record[back].out.coarse == before.coarse && record.back().out.band == before.band,
              "the coarse code or the band changed");
  if (long_gap)
    bench.check("fine_held", record[back].out.fine == before.fine,
                "fine code " + std::to_string(before.fine) + " before the dropout and " + std::to_string(record[back].out.fine) +
                    " at the first returning edge");
  bench.check("cal_fail", !record.back().out.cal_fail, "cal_fail is set");
  check_spacing(bench, plant, "spacing_before", first_missing - 200, first_missing - 1, true);
  check_spacing(bench, plant, "spacing_after", back + 200, back + 400, true);

  check_held_codes(bench, plant, edge_time(first_missing), end);

  if (long_gap) {
    const auto& reads = plant.reads();
    const int word = reads.empty() ? -1 : reads[0].data;
    bench.figure("status_during_dropout", word, 0);
    bench.check("status_read", word >= 0 && !(word & lock_bit) && (word & loss_bit) && (word & dropout_bit),
                "STATUS read 5 us into the dropout shows lock " + std::to_string(word & lock_bit) + ", loss of lock " +
                    std::to_string((word & loss_bit) != 0) + ", dropout " + std::to_string((word & dropout_bit) != 0));
  }
}

// A 10 us dropout inside a band-search trial's gate

void dropout_in_trial(Bench& bench, const Corner& corner, int trial, unsigned seed) {
  std::mt19937 random(seed);
  std::uniform_int_distribution<long> into_gate(3, 60);
  std::uniform_real_distribution<double> uniform(0.05, 0.95);
  const long offset = into_gate(random);
  const double lead = uniform(random) * cycle_time;
  Plant plant(corner.params, *corner.tuning, true, uniform(random));
  cold_writes(plant, true);
  int gates = 0;
  bool gate_before = false;
  long back = -1, first_missing = -1;
  plant.on_cycle = [&](Plant& p, long n) {
    const auto& out = p.cycles().back().out;
    if (out.monitor_gate && !gate_before && !out.loop_ready && ++gates == trial) {
      first_missing = n + offset;
      const double start = edge_time(first_missing) - lead;
      p.reference_gap(start, start + 10e-6);
      back = static_cast<long>(std::ceil((start + 10e-6 - first_reference_edge) / cycle_time));
    }
    gate_before = out.monitor_gate;
  };
  const long cycles = 8000;
  plant.run(cycles);
  bench.check("trial", back > 0, "trial " + std::to_string(trial) + " never opened its gate");
  if (back < 0) return;
  const auto& record = plant.cycles();
  bench.check("in_gate", record[first_missing - 1].out.monitor_gate != 0, "the dropout did not start inside the gate");
  const int voids = (plant.read(calibration) >> 12) & 0xf;
  bench.figure("first_missing_cycle", first_missing, 0);
  bench.figure("void_gates", voids, 0);
  bench.check("void", voids >= 1, "no void gate counted");
  bench.check("cal_fail", !record.back().out.cal_fail, "cal_fail is set");
  const double relock = held_rise_after(plant.lock_trace(), edge_time(back), record.back().time) - edge_time(back);
  bench.figure("lock_after_return_us", relock * 1e6);
  bench.check("lock", relock <= cold_lock_limit, "lock held to the end " + number(relock * 1e6) + " us after the return, limit 25 us");
  const double error = frequency_error_ppm(plant, cycles - 2001, cycles - 1);
  bench.figure("frequency_error_ppm", error, 2);
  bench.check("frequency", std::abs(error) <= frequency_limit_ppm,
              "mean frequency over the last 2000 cycles is " + number(error, 1) + " ppm from the ratio in force");
}

// A 10 us dropout inside a host monitor gate, then a clean gate

void dropout_in_monitor(Bench& bench, const Corner& corner, unsigned seed) {
  std::mt19937 random(seed);
  std::uniform_int_distribution<long> into_gate(100, 1900);
  std::uniform_real_distribution<double> uniform(0.05, 0.95);
  const long offset = into_gate(random);
  const double lead = uniform(random) * cycle_time;
  Plant plant(corner.params, *corner.tuning, true, uniform(random));
  cold_writes(plant, false);

  enum Stage { settle, first_gate, first_result, wait_relock, second_gate, second_result, done };
  Stage stage = settle;
  int sequence = 0, first_status = -1, second_status = -1;
  long count = -1, open = -1, close = -1, back = -1;
  bool gate_before = false;
  plant.on_cycle = [&](Plant& p, long n) {
    const auto& out = p.cycles().back().out;
    const bool rose = out.monitor_gate && !gate_before, fell = !out.monitor_gate && gate_before;
    gate_before = out.monitor_gate;
    const int word = p.read(monitor_status);
    const bool result = ((word >> 6) & 1) != sequence;
    switch (stage) {
      case settle:
        if (n == 2500) sequence = word >> 6 & 1, p.write(control, 2), stage = first_gate;
        break;
      case first_gate:
        if (rose) {
          const double start = edge_time(n + offset) - lead;
          p.reference_gap(start, start + 10e-6);
          back = static_cast<long>(std::ceil((start + 10e-6 - first_reference_edge) / cycle_time));
          stage = first_result;
        }
        break;
      case first_result:
        if (result) first_status = word, sequence = word >> 6 & 1, stage = wait_relock;
        break;
      case wait_relock:
        if (back > 0 && n >= back + 1500) p.write(control, 2), stage = second_gate;
        break;
      case second_gate:
        if (rose) open = n;
        if (fell) close = n, stage = second_result;
        break;
      case second_result:
        if (result) {
          second_status = word;
          count = p.read(monitor_count) | static_cast<long>(word & 3) << 16;
          stage = done;
        }
        break;
      case done:
        break;
    }
  };
  plant.run(12000);
  bench.check("first_result", first_status >= 0, "no result from the gate with the dropout");
  bench.check("void", first_status >= 0 && (first_status & 0x10), "the gate with the dropout is not flagged void");
  bench.check("second_result", second_status >= 0 && open > 0, "no result from the clean gate");
  if (second_status < 0 || open < 0) return;
  bench.check("clean", !(second_status & 0x30), "the clean gate is flagged void or timed out");
  const auto& record = plant.cycles();
  const double expected = (record[close].dco_phase - record[open].dco_phase) / 16;
  bench.figure("gate_cycles", close - open, 0);
  bench.figure("count", count, 0);
  bench.figure("expected_count", expected, 2);
  bench.check("gate_length", close - open == 2048, "the clean gate is " + std::to_string(close - open) + " cycles, not 2048");
  bench.check("count", std::abs(count - expected) <= monitor_limit * expected,
              "count " + std::to_string(count) + " against " + number(expected, 2) + " DCO edges / 16");
}

// Ten periods of the triangle with register writes at every bottom

void spread_writes(Bench& bench, const Corner& corner) {
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  cold_writes(plant, true);
  const int depths[2] = {7864, depth_default};
  std::vector<long> tops, bottoms;
  std::vector<int> written;
  long start = -1;
  plant.on_cycle = [&](Plant& p, long n) {
    const auto& cycles = p.cycles();
    if (n < 2) return;
    const auto offset = [&](long m) { return static_cast<long>(ratio_default) - static_cast<long>(cycles[m].out.fraction); };
    const bool top = offset(n) == 0 && offset(n - 1) > 0;
    const bool bottom = offset(n - 1) > offset(n) && offset(n - 1) >= offset(n - 2);
    if (start < 0) {
      if (top && n > 2000 && cycles[n].out.lock) start = n, tops.push_back(n), p.write(control, 8);
      return;
    }
    if (top) tops.push_back(n);
    if (bottom && tops.size() <= 10) {
      bottoms.push_back(n - 1);
      const int depth = depths[written.size() % 2];
      written.push_back(depth);
      p.write(spread_depth, depth);
      p.write(control, 1);
    }
  };
  plant.run(30000);
  bench.check("start", start > 0 && tops.size() >= 11, "lock was not up at a top in time for ten periods");
  if (start < 0 || tops.size() < 11) return;
  const long end = tops[10];
  const auto& cycles = plant.cycles();
  bench.figure("from_cycle", start, 0);
  bench.figure("to_cycle", end, 0);

  const double from = edge_time(start), to = edge_time(end);
  bool held = level_at(plant.lock_trace(), from), quiet = !level_at(plant.loss_trace(), from);
  for (const auto& change : plant.lock_trace()) held = held && !(change.time > from && change.time <= to);
  for (const auto& change : plant.loss_trace()) quiet = quiet && !(change.time > from && change.time <= to);
  bench.check("lock_held", held, "lock fell within the ten periods");
  bench.check("no_loss", quiet, "loss of lock rose within the ten periods");
  const int word = plant.read(status);
  bench.check("status", !(word & (loss_seen_bit | refused_bit | refused_busy_bit | timed_out_bit)),
              "STATUS after ten periods is " + std::to_string(word));

  // Each period's bottom has the depth written at the bottom before it, so writes act at the top
  long worst_step = 0;
  int worst_depth_error = 0;
  for (std::size_t p = 0; p < 10; ++p) {
    long deepest = 0;
    for (long n = tops[p]; n < tops[p + 1]; ++n)
      deepest = std::max(deepest, static_cast<long>(ratio_default) - static_cast<long>(cycles[n].out.fraction));
    const int depth = p == 0 ? depth_default : written[p - 1];
    const int error = static_cast<int>(deepest - 256L * depth);
    if (std::abs(error) > std::abs(worst_depth_error)) worst_depth_error = error;
    bench.check("depth", std::abs(error) <= 1000,
                "period " + std::to_string(p) + " reaches " + std::to_string(deepest) + " against " + std::to_string(256L * depth));
  }
  for (long n = start + 1; n <= end; ++n)
    worst_step = std::max(worst_step, std::abs(static_cast<long>(cycles[n].out.fraction) - static_cast<long>(cycles[n - 1].out.fraction)));
  bench.figure("worst_depth_error_lsb", worst_depth_error, 0);
  bench.figure("largest_fraction_step_lsb", worst_step, 0);
  bench.check("continuous", worst_step <= (256L * depth_default + 500) / 1000 + 1,
              "the fraction jumps by " + std::to_string(worst_step) + " in one cycle");
}

// Probes of the lock detector over the record: the edge after a probe's swap marks the tap, and
// the next edge samples its answer, which is the other decision
struct Probes {
  long probes = 0, answered = 0, probes_locked = 0, answered_locked = 0;
  long per_tap[4] = {0, 0, 0, 0}, answered_per_tap[4] = {0, 0, 0, 0};
};

Probes count_probes(const Plant& plant) {
  Probes result;
  const auto& cycles = plant.cycles();
  for (std::size_t n = 1; n < cycles.size(); ++n) {
    const int due = cycles[n - 1].out.probe_due;
    for (int k = 0; k < 4; ++k) {
      if (!(due >> k & 1)) continue;
      const bool answer = cycles[n].early[k] != cycles[n - 1].early[k];
      const bool locked = cycles[n].out.core_lock;
      ++result.probes, ++result.per_tap[k];
      result.answered += answer, result.answered_per_tap[k] += answer;
      result.probes_locked += locked, result.answered_locked += locked && answer;
    }
  }
  return result;
}

void probe_figures(Bench& bench, const Probes& probes) {
  bench.figure("probes", probes.probes, 0);
  bench.figure("probes_answered", probes.answered, 0);
  bench.figure("probes_in_lock", probes.probes_locked, 0);
  bench.figure("probes_in_lock_answered", probes.answered_locked, 0);
  std::string text;
  for (int k = 0; k < 4; ++k)
    text += " tap " + std::to_string(k) + " " + std::to_string(probes.answered_per_tap[k]) + " of " +
            std::to_string(probes.per_tap[k]) + ";";
  bench.note("probes answered:" + text);
}

// Lock detector at the tracking gains in bypass. With spreading off some sound taps never change
// by themselves, so lock waits on their probes, and every probe made in lock must be answered.

void bypass_lock(Bench& bench, const Corner& corner, bool spread) {
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  bypass_writes(plant, corner, spread);
  plant.run(4000);
  const double rise = held_rise_after(plant.lock_trace(), 0, plant.cycles().back().time);
  bench.figure("lock_us", rise * 1e6);
  bench.check("lock", std::isfinite(rise), "the unfaulted loop in bypass does not lock and hold");
  bench.check("lock_time", rise <= cold_lock_limit, "lock held to the end from " + number(rise * 1e6) + " us, limit 25 us");
  const Probes probes = count_probes(plant);
  probe_figures(bench, probes);
  bench.check("answers", probes.answered_locked == probes.probes_locked,
              std::to_string(probes.answered_locked) + " of " + std::to_string(probes.probes_locked) + " probes in lock answered");
}

void slip(Bench& bench, const Corner& corner, double ppm) {
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  plant.set_dco_offset_ppm(ppm);
  bypass_writes(plant, corner);
  const long cycles = 4000;
  plant.run(cycles);
  const long slips = plant.slips(0, cycles);
  long bad = 0, first_bad = -1, high = 0;
  for (long n = 0; n < cycles; ++n) {
    if (!plant.cycles()[n].out.lock) continue;
    ++high;
    if (plant.slips(n - 64, n - 4) > 0) {
      ++bad;
      if (first_bad < 0) first_bad = n;
    }
  }
  bench.figure("slipped_cycles", slips, 0);
  bench.figure("lock_cycles", high, 0);
  bench.check("slipping", slips >= 20, "the dividers slipped in only " + std::to_string(slips) + " cycles");
  bench.check("lock_low", bad == 0,
              "lock high in " + std::to_string(bad) + " cycles within 64 of a slip, first at cycle " + std::to_string(first_bad));
}

// 6000 cycles in bypass, with the cycles of lock and the probes printed
const long fault_cycles = 6000;

void run_with_fault(Bench& bench, Plant& plant) {
  plant.run(fault_cycles);
  long high = 0;
  for (const auto& state : plant.cycles()) high += state.out.lock;
  bench.figure("lock_cycles", high, 0);
  probe_figures(bench, count_probes(plant));
}

// A tap stuck early (level 1) or late (level 0). The integrator balances the other three, and
// with spreading off at 2/3 a sound outer tap may not change either, so only the probe tells them
// apart.
void stuck_tap(Bench& bench, const Corner& corner, int tap, int level, bool spread) {
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  plant.stick_tap(tap, level);
  bypass_writes(plant, corner, spread);
  run_with_fault(bench, plant);
  bench.check("lock_low", !lock_ever(plant),
              "lock rose with tap " + std::to_string(tap) + " stuck " + (level ? "early" : "late") + ", spreading " +
                  (spread ? "on" : "off"));
}

// A tap released one DCO period late at every release. Its range then lies a period further from
// the reference, where the other taps cannot balance it away.
void late_tap(Bench& bench, const Corner& corner, int tap, bool spread) {
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  plant.late_release(tap, 1);
  bypass_writes(plant, corner, spread);
  run_with_fault(bench, plant);

  // The fault must show as one whole cycle on that tap
  const double offsets[4] = {plant.edge_offset(0), plant.edge_offset(1), plant.edge_offset(2), plant.edge_offset(3)};
  const int lag[4] = {0, 1, 2, 3};
  const int expected = expected_whole(tap, fraction_of(plant.cycles().at(fault_cycles - 200))) + 1;
  int whole = 0;
  try {
    const Spacing spacing = tap_spacing(plant.tap_edges(), fault_cycles - 200, fault_cycles, offsets, lag);
    whole = spacing.whole[tap];
  } catch (const std::exception& error) {
    bench.note(std::string("spacing could not be measured: ") + error.what());
    whole = -100;
  }
  bench.figure("whole_cycles", whole, 0);
  bench.check("late", whole == expected, "tap " + std::to_string(tap) + " sits " + std::to_string(whole) + " whole cycles from tap 0, not " +
                                             std::to_string(expected));
  bench.check("lock_low", !lock_ever(plant),
              "lock rose with tap " + std::to_string(tap) + " released a period late, spreading " + (spread ? "on" : "off"));
}

// Registers

void torn_write(Bench& bench, const Corner& corner) {
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  cold_writes(plant, false);
  const std::uint32_t next = 0x999999;
  long applied = -1;
  plant.on_cycle = [&](Plant& p, long n) {
    if (n == 2500) p.write(ratio_low, next & 0xffff);
    if (n == 3000) p.write(ratio_high, next >> 16);
    if (n == 3100) p.write(control, 1), applied = n;
  };
  plant.run(4000);
  const auto& cycles = plant.cycles();
  long changes = 0, changed = -1, foreign = 0;
  for (std::size_t n = 1; n < cycles.size(); ++n) {
    const std::uint32_t now = cycles[n].out.fraction, before = cycles[n - 1].out.fraction;
    if (now != ratio_default && now != next) ++foreign;
    if (now != before) ++changes, changed = static_cast<long>(n);
  }
  bench.figure("change_cycle", changed, 0);
  bench.check("values", foreign == 0, std::to_string(foreign) + " cycles with a ratio that was never applied");
  bench.check("once", changes == 1, "the ratio in force changed " + std::to_string(changes) + " times");
  bench.check("after_apply", changed > applied, "the ratio changed before the apply");
}

void refused_values(Bench& bench, const Corner& corner) {
  struct Item {
    std::string name;
    std::vector<std::pair<int, int>> bad, restore;
    int cause;
  };
  const int normal_mode = spread_bit | fir_bit | acquire_bit | enable_bit;
  const std::vector<Item> items = {
      {"ratio_low", {{ratio_low, 0x3332}, {ratio_high, 0x33}}, {{ratio_low, 0xaaab}, {ratio_high, 0xaa}}, ratio_cause_bit},
      {"ratio_high", {{ratio_low, 0xcccd}, {ratio_high, 0xcc}}, {{ratio_low, 0xaaab}, {ratio_high, 0xaa}}, ratio_cause_bit},
      {"depth", {{spread_depth, 19201}}, {{spread_depth, depth_default}}, spread_cause_bit},
      {"half_period", {{half_period, 15}}, {{half_period, 1000}}, spread_cause_bit},
      {"spread_bottom", {{ratio_low, 0x0000}, {ratio_high, 0x38}}, {{ratio_low, 0xaaab}, {ratio_high, 0xaa}}, spread_cause_bit},
      {"monitor_gate", {{monitor_gate, 62}}, {{monitor_gate, 2047}}, other_bit},
      {"gain_reference", {{gain_reference, 0x0f00}}, {{gain_reference, 0x0f0f}}, other_bit},
      {"span_preload", {{mode, normal_mode | bypass_bit}, {gain_reference, 0x000f}},
       {{mode, normal_mode}, {gain_reference, 0x0f0f}}, other_bit},
  };
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  cold_writes(plant, true);
  std::size_t next = 0;
  long wait = -1, from = -1, to = -1;
  std::vector<int> words(items.size(), -1);
  int valid_word = -1;
  plant.on_cycle = [&](Plant& p, long n) {
    if (n < 2500 || p.writes_pending() || n < wait) return;
    if (from < 0) from = n;
    if (next > items.size()) return;
    if (next == items.size()) {
      if (wait < 0) {
        p.write(control, 8);
        p.write(control, 1);
        wait = n + 5;
      } else {
        valid_word = p.read(status);
        to = n;
        ++next;
      }
      return;
    }
    const Item& item = items[next];
    if (wait < 0) {
      p.write(control, 8);
      for (const auto& [address, data] : item.bad) p.write(address, data);
      p.write(control, 1);
      wait = n + 5;
    } else {
      words[next] = p.read(status);
      for (const auto& [address, data] : item.restore) p.write(address, data);
      p.write(control, 8);
      wait = -1;
      ++next;
    }
  };
  plant.run(5000);
  for (std::size_t i = 0; i < items.size(); ++i) {
    const int word = words[i];
    bench.check(items[i].name, word >= 0 && (word & refused_bit) && (word & items[i].cause) && !(word & (waiting_bit | busy_bit)),
                items[i].name + " not refused with its cause: STATUS " + std::to_string(word));
  }
  bench.check("valid_accepted", valid_word >= 0 && !(valid_word & (refused_bit | refused_busy_bit)),
              "the valid settings after the refused ones were not accepted: STATUS " + std::to_string(valid_word));
  if (from < 0 || to < 0) return;
  bool held = level_at(plant.lock_trace(), edge_time(from));
  for (const auto& change : plant.lock_trace()) held = held && !(change.time > edge_time(from) && change.time <= edge_time(to));
  bench.check("lock_held", held, "lock was not held through the refused writes");
}

// FIR mode off and on again, each change realigning the dividers

void fir_change(Bench& bench, const Corner& corner) {
  Plant plant(corner.params, *corner.tuning, true, 0.0);
  cold_writes(plant, true);
  const int normal_mode = spread_bit | fir_bit | acquire_bit | enable_bit;
  long asked[2] = {-1, -1}, held[2] = {-1, -1}, released[2] = {-1, -1};
  int phase = 0;
  plant.on_cycle = [&](Plant& p, long n) {
    const auto& out = p.cycles().back().out;
    const bool all = out.realign[0] && out.realign[1] && out.realign[2] && out.realign[3];
    const bool none = !out.realign[0] && !out.realign[1] && !out.realign[2] && !out.realign[3];
    if (phase == 0 && n == 2500) {
      p.write(mode, normal_mode & ~fir_bit);
      p.write(control, 1);
      asked[0] = n, phase = 1;
    } else if (phase == 1 || phase == 3) {
      const int i = phase / 2;
      if (held[i] < 0 && all) held[i] = n;
      if (held[i] >= 0 && none) released[i] = n, ++phase;
    } else if (phase == 2 && n == released[0] + 1500) {
      p.write(mode, normal_mode);
      p.write(control, 1);
      asked[1] = n, phase = 3;
    }
  };
  plant.run(9000);
  bench.check("realign_off", held[0] > asked[0] && released[0] > 0, "turning the FIR mode off did not realign");
  bench.check("realign_on", held[1] > asked[1] && released[1] > 0, "turning the FIR mode on did not realign");
  if (released[0] > 0) check_spacing(bench, plant, "spacing_off", released[0] + 100, released[0] + 300, false);
  if (released[1] < 0) return;
  bench.figure("realign_after_apply_cycles", held[1] - asked[1], 0);
  check_spacing(bench, plant, "spacing_on", released[1] + 100, released[1] + 300, true);
  const double back = edge_time(released[1]);
  const double rise = held_rise_after(plant.lock_trace(), back, plant.cycles().back().time) - back;
  bench.figure("lock_after_realign_us", rise * 1e6);
  bench.check("lock", rise <= cold_lock_limit, "lock held to the end " + number(rise * 1e6) + " us after the FIR mode returned");
}

const char* usage =
    "usage: sscg_logic_bench [--params-dir DIR] [--only PREFIX] [--list]\n"
    "Runs the logic bench's cases around the model and prints FAIL and MISS lines and failures = N.\n";

struct Case {
  std::string name;
  std::function<void(Bench&)> run;
};

}  // namespace

int main(int argc, char** argv) {
  std::string directory = "tests/cases/model", only;
  bool list = false;
  for (int i = 1; i < argc; ++i) {
    const std::string flag = argv[i];
    if (flag == "--list") list = true;
    else if ((flag == "--params-dir" || flag == "--only") && i + 1 < argc) (flag == "--only" ? only : directory) = argv[++i];
    else {
      std::cerr << usage;
      return 2;
    }
  }

  std::vector<Corner> corners;
  try {
    for (const char* name : {"tt", "ss", "ff"}) {
      Corner corner{name, Params::read(directory + "/" + name + "_schematic.params"), nullptr};
      require_keys(corner.params);
      corner.tuning = std::make_unique<DcoTuning>(corner.params);
      corners.push_back(std::move(corner));
    }
  } catch (const std::exception& error) {
    std::cerr << "sscg_logic_bench: " << error.what() << "\n";
    return 1;
  }
  const Corner& tt = corners[0];

  // Cases that fail on the product and stay in as listed misses, by case:check. The quiet rule
  // fires 103 to 112 ns after the first missing edge, so a dropout of 4 to 6 cycles can bring clk
  // back just before or after its asynchronous freeze. A tap released a period late is balanced by
  // the loop like a sound one, and changes by itself or answers its probes, so lock rises.
  const std::set<std::string> listed = {"dropout_4_cycles_seed2:async_freeze", "dropout_5_cycles_seed1:async_freeze",
                                        "dropout_5_cycles_seed2:async_freeze", "dropout_6_cycles_seed1:async_freeze",
                                        "late_tap_1:lock_low",                 "late_tap_2:lock_low",
                                        "late_tap_2_spread_off:lock_low",      "late_tap_3:lock_low",
                                        "late_tap_3_spread_off:lock_low"};

  std::vector<Case> cases;
  for (const auto& corner : corners)
    for (const bool spread : {true, false})
      cases.push_back({"cold_" + corner.name + (spread ? "_spread_on" : "_spread_off"),
                       [&corner, spread](Bench& b) { cold(b, corner, spread); }});
  cases.push_back({"out_of_reach_high", [&](Bench& b) { out_of_reach(b, tt, 200000); }});
  cases.push_back({"out_of_reach_low", [&](Bench& b) { out_of_reach(b, tt, -150000); }});
  cases.push_back({"dco_stop_trial3", [&](Bench& b) { dco_stop_trial3(b, tt); }});
  for (int missing = 1; missing <= 6; ++missing)
    for (unsigned seed : {1u, 2u})
      cases.push_back({"dropout_" + std::to_string(missing) + "_cycles_seed" + std::to_string(seed),
                       [&, missing, seed](Bench& b) { dropout(b, tt, missing, 0, 100 * missing + seed); }});
  for (unsigned seed : {1u, 2u})
    cases.push_back({"dropout_10us_seed" + std::to_string(seed), [&, seed](Bench& b) { dropout(b, tt, 0, 10e-6, 1000 + seed); }});
  for (unsigned seed : {1u, 2u})
    cases.push_back({"dropout_10us_spread_off_seed" + std::to_string(seed),
                     [&, seed](Bench& b) { dropout(b, tt, 0, 10e-6, 1000 + seed, false); }});
  for (int trial = 1; trial <= 6; ++trial)
    cases.push_back({"dropout_in_trial_" + std::to_string(trial), [&, trial](Bench& b) { dropout_in_trial(b, tt, trial, 2000 + trial); }});
  cases.push_back({"dropout_in_monitor_gate", [&](Bench& b) { dropout_in_monitor(b, tt, 3001); }});
  cases.push_back({"spread_ten_periods", [&](Bench& b) { spread_writes(b, tt); }});
  cases.push_back({"bypass_lock", [&](Bench& b) { bypass_lock(b, tt, true); }});
  cases.push_back({"bypass_lock_spread_off", [&](Bench& b) { bypass_lock(b, tt, false); }});
  cases.push_back({"slip_fast", [&](Bench& b) { slip(b, tt, 20000); }});
  cases.push_back({"slip_slow", [&](Bench& b) { slip(b, tt, -20000); }});
  for (const int ppm : {50000, 100000}) {
    cases.push_back({"slip_fast_" + std::to_string(ppm), [&, ppm](Bench& b) { slip(b, tt, ppm); }});
    cases.push_back({"slip_slow_" + std::to_string(ppm), [&, ppm](Bench& b) { slip(b, tt, -ppm); }});
  }
  for (int tap = 0; tap < 4; ++tap)
    cases.push_back({"stuck_tap_" + std::to_string(tap), [&, tap](Bench& b) { stuck_tap(b, tt, tap, 1, true); }});
  for (int tap = 0; tap < 4; ++tap) {
    const std::string name = "stuck_tap_" + std::to_string(tap);
    cases.push_back({name + "_late", [&, tap](Bench& b) { stuck_tap(b, tt, tap, 0, true); }});
    cases.push_back({name + "_spread_off", [&, tap](Bench& b) { stuck_tap(b, tt, tap, 1, false); }});
    cases.push_back({name + "_late_spread_off", [&, tap](Bench& b) { stuck_tap(b, tt, tap, 0, false); }});
  }
  for (int tap = 1; tap < 4; ++tap)
    for (const bool spread : {true, false})
      cases.push_back({"late_tap_" + std::to_string(tap) + (spread ? "" : "_spread_off"),
                       [&, tap, spread](Bench& b) { late_tap(b, tt, tap, spread); }});
  cases.push_back({"torn_write", [&](Bench& b) { torn_write(b, tt); }});
  cases.push_back({"refused_values", [&](Bench& b) { refused_values(b, tt); }});
  cases.push_back({"fir_mode_change", [&](Bench& b) { fir_change(b, tt); }});

  if (list) {
    for (const auto& c : cases) std::cout << c.name << "\n";
    return 0;
  }

  Bench bench(std::cout, listed);
  int ran = 0;
  for (const auto& c : cases) {
    if (!only.empty() && c.name.rfind(only, 0) != 0) continue;
    bench.begin(c.name);
    try {
      c.run(bench);
    } catch (const std::exception& error) {
      bench.check("run", false, std::string("could not run: ") + error.what());
    }
    bench.end();
    std::cout.flush();
    ++ran;
  }
  if (ran == 0) {
    std::cerr << "sscg_logic_bench: no case matches '" << only << "'\n";
    return 1;
  }
  std::cout << "# cases run: " << ran << ", listed misses: " << bench.misses() << "\n";
  std::cout << "failures = " << bench.failures() << "\n";
  return 0;
}
