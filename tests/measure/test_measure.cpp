// Unit tests of the loop measurements on signals with known answers
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "loopmeas.hpp"
#include "measure.hpp"
#include "wrdata.hpp"

using namespace measure;

namespace {

const double pi = 3.14159265358979323846;
const double vdd = 1.8;
const double ramp = 30e-12;
const double reference_period = 1 / 60e6;

const std::string cases = "tests/cases/measure/";
const std::string scratch = "build/tests/measure/";

// Checks

void check(bool condition, const std::string& what) {
  if (!condition) throw std::runtime_error(what);
}

void near(double value, double expected, double tolerance, const std::string& what) {
  std::ostringstream text;
  text.precision(12);
  text << what << " is " << value << ", expected " << expected;
  check(std::abs(value - expected) <= tolerance, text.str());
}

template <typename Action>
void throws(Action action, const std::string& what) {
  try {
    action();
  } catch (const std::runtime_error&) {
    return;
  }
  throw std::runtime_error(what + " did not fail");
}

// Piecewise-linear traces

struct Trace {
  Signal time;
  Signal value;
};

double trace_at(const Trace& trace, double instant) {
  if (instant <= trace.time.front()) return trace.value.front();
  if (instant >= trace.time.back()) return trace.value.back();
  std::size_t i = 1;
  while (trace.time[i] < instant) ++i;
  const double fraction = (instant - trace.time[i - 1]) / (trace.time[i] - trace.time[i - 1]);
  return trace.value[i - 1] + fraction * (trace.value[i] - trace.value[i - 1]);
}

// Logic pulses crossing vdd/2 exactly at each rise and each rise + high
Trace pulses(const Signal& rises, double high) {
  Trace trace{{0}, {0}};
  for (const double rise : rises)
    for (const double corner : {rise - ramp / 2, rise + ramp / 2, rise + high - ramp / 2, rise + high + ramp / 2}) {
      trace.time.push_back(corner);
      trace.value.push_back(corner > rise && corner < rise + high ? vdd : 0);
    }
  return trace;
}

// A level that steps to each new value at the given instants
Trace steps(double first, const Signal& instants, const Signal& values) {
  Trace trace{{0}, {first}};
  double level = first;
  for (std::size_t i = 0; i < instants.size(); ++i) {
    trace.time.insert(trace.time.end(), {instants[i] - ramp / 2, instants[i] + ramp / 2});
    trace.value.insert(trace.value.end(), {level, values[i]});
    level = values[i];
  }
  return trace;
}

Signal periodic(double first, double period, int count) {
  Signal instants;
  for (int k = 0; k < count; ++k) instants.push_back(first + k * period);
  return instants;
}

// Every trace on the union of their corners, so that crossings stay exact
Waveform sample(const std::vector<std::pair<std::string, Trace>>& traces, double end) {
  Signal grid{0, end};
  for (const auto& named : traces)
    for (const double t : named.second.time)
      if (t > 0 && t < end) grid.push_back(t);
  std::sort(grid.begin(), grid.end());
  grid.erase(std::unique(grid.begin(), grid.end(), [](double a, double b) { return b - a < 1e-15; }),
             grid.end());

  Waveform wave{{"time"}, {grid}};
  for (const auto& named : traces) {
    Signal values;
    for (const double t : grid) values.push_back(trace_at(named.second, t));
    wave.names.push_back(named.first);
    wave.columns.push_back(values);
  }
  return wave;
}

// Same layout as ngspice's wrdata with wr_singlescale and wr_vecnames
void write_wrdata(const Waveform& wave, const std::string& path) {
  std::filesystem::create_directories(scratch);
  std::ofstream file(path);
  for (const auto& name : wave.names) {
    char field[64];
    std::snprintf(field, sizeof field, " %-15s", name.c_str());
    file << field;
  }
  file << "\n";
  for (std::size_t i = 0; i < wave.time().size(); ++i) {
    for (const auto& column : wave.columns) {
      char field[64];
      std::snprintf(field, sizeof field, " %.15e ", column[i]);
      file << field;
    }
    file << "\n";
  }
  check(static_cast<bool>(file), "cannot write " + path);
}

struct Run {
  int status;
  std::map<std::string, std::string> figures;
  std::string errors;
};

Run run_loopmeas(const std::vector<std::string>& arguments) {
  std::ostringstream out, error;
  Run run{loopmeas(arguments, out, error), {}, error.str()};
  std::istringstream lines(out.str());
  for (std::string name, equals, value; lines >> name >> equals >> value;) run.figures[name] = value;
  return run;
}

double figure(const Run& run, const std::string& name) {
  check(run.status == 0, "loopmeas failed: " + run.errors);
  const auto found = run.figures.find(name);
  check(found != run.figures.end(), "no figure " + name);
  return std::stod(found->second);
}

// A case file that cannot be opened would fail for the wrong reason
std::string case_file(const std::string& name) {
  const std::string path = cases + name + ".dat";
  check(std::ifstream(path).good(), path + " is missing (run from the project's root)");
  return path;
}

void fails_cleanly(const std::vector<std::string>& arguments, const std::string& what) {
  const Run run = run_loopmeas(arguments);
  check(run.status != 0, what + " did not fail");
  check(run.figures.empty(), what + " printed figures");
  check(!run.errors.empty(), what + " gave no message");
}

// Edges

void sine_edges() {
  const double frequency = 1.6e9;
  const double delay = 123e-12;
  Signal time, signal;
  for (int i = 0; i <= 10000; ++i) {
    time.push_back(i * 1e-12);
    signal.push_back(std::sin(2 * pi * frequency * (time.back() - delay)));
  }

  const Signal rising = crossings(time, signal, 0, Direction::rising);
  const Signal falling = crossings(time, signal, 0, Direction::falling);
  check(rising.size() == 16, "rising count " + std::to_string(rising.size()));
  near(rising.front(), delay, 0.01e-12, "first rising edge");
  near(falling.front(), delay + 0.5 / frequency, 0.01e-12, "first falling edge");
  near((rising.back() - rising.front()) / (rising.size() - 1), 1 / frequency, 1e-16, "period");
}

void square_edges_at_threshold() {
  const Trace square = pulses(periodic(5e-9, 10e-9, 100), 3e-9);
  const Waveform wave = sample({{"v(square)", square}}, 1.01e-6);
  const Signal& time = wave.time();

  const Signal rising = crossings(time, wave.column("v(square)"), vdd / 2, Direction::rising);
  const Signal falling = crossings(time, wave.column("v(square)"), vdd / 2, Direction::falling);
  check(rising.size() == 100 && falling.size() == 100, "edge counts");
  near(rising[7], 75e-9, 1e-15, "rising edge 7");
  near(falling[7], 78e-9, 1e-15, "falling edge 7");

  // A high threshold moves rising edges late and falling edges early
  const double high = 0.9 * vdd;
  near(crossings(time, wave.column("v(square)"), high, Direction::rising)[7], 75e-9 + 0.4 * ramp, 1e-15,
       "rising edge at 90 %");
  near(crossings(time, wave.column("v(square)"), high, Direction::falling)[7], 78e-9 - 0.4 * ramp, 1e-15,
       "falling edge at 90 %");
}

// Phase error and slips

std::vector<Cycle> sixty_cycles() {
  return reference_cycles(periodic(2e-9, reference_period, 60), 0, 2e-9 + 60 * reference_period);
}

Signal shifted(const std::vector<Cycle>& cycles, double offset, std::size_t release = 0) {
  Signal edges;
  for (std::size_t k = release; k < cycles.size(); ++k) edges.push_back(cycles[k].edge + offset);
  return edges;
}

void reference_cycles_inside_record() {
  const auto cycles = sixty_cycles();
  check(cycles.size() == 59, "cycle count " + std::to_string(cycles.size()));
  near(cycles.front().edge, 2e-9 + reference_period, 1e-15, "first whole cycle");
  near(cycles.front().end - cycles.front().begin, reference_period, 1e-15, "window width");
}

void phase_error_signs_in_both_orders() {
  const auto cycles = sixty_cycles();
  const Signal offsets{20e-12, -35e-12, 5e-12, -10e-12};

  for (const bool reversed : {false, true}) {
    std::vector<Signal> errors;
    for (std::size_t j = 0; j < offsets.size(); ++j) {
      const double offset = offsets[reversed ? offsets.size() - 1 - j : j];
      errors.push_back(phase_errors(cycles, shifted(cycles, offset)));
      near(errors.back()[30], offset, 1e-16, "tap " + std::to_string(j) + " error");
    }
    const Signal mean = tap_average(errors);
    near(mean[30], -5e-12, 1e-16, "tap-averaged error");
  }
}

void phase_error_picks_nearest_edge() {
  const auto cycles = sixty_cycles();
  Signal edges = shifted(cycles, 40e-12);
  edges.push_back(cycles[10].edge - 30e-12);
  edges.push_back(cycles[20].edge + 3e-9);
  std::sort(edges.begin(), edges.end());

  const Signal errors = phase_errors(cycles, edges);
  near(errors[10], -30e-12, 1e-16, "nearer early edge");
  near(errors[20], 40e-12, 1e-16, "nearer late edge");
}

void phase_error_undefined_before_release() {
  const auto cycles = sixty_cycles();
  const Signal errors = phase_errors(cycles, shifted(cycles, 10e-12, 5));
  check(std::isnan(errors[4]), "error before release is defined");
  near(errors[5], 10e-12, 1e-16, "error at release");
  check(std::isnan(tap_average({errors, shifted(cycles, 0)})[4]), "average with a silent tap is defined");
}

void slip_planted_in_one_tap() {
  const auto cycles = sixty_cycles();
  const Signal clean = shifted(cycles, 15e-12, 3);
  check(count_slips(cycles, clean) == 0, "clean tap slips");

  Signal missing = clean;
  missing.erase(missing.begin() + 10);
  check(count_slips(cycles, missing) == 1, "missing edge");

  Signal extra = clean;
  extra.push_back(cycles[20].edge + 5e-9);
  std::sort(extra.begin(), extra.end());
  check(count_slips(cycles, extra) == 1, "extra edge");

  // A divider one part in 50 slow slides through a whole reference period
  const Signal sliding = periodic(cycles[0].edge, reference_period * 1.02, 58);
  check(count_slips(cycles, sliding) >= 1, "sliding tap shows no slip");

  check(count_slips(cycles, {}) == static_cast<int>(cycles.size()), "silent tap");
}

// Settling, frequency, lock, power, codes

void settling_band() {
  Signal mean(40, 0.0);
  for (std::size_t k = 10; k < mean.size(); ++k) mean[k] = 200e-12 * std::pow(-0.8, k - 10);
  check(settle_cycles(mean, 10, 30e-12) == 9, "decaying error settles in 9 cycles");

  for (auto& value : mean) value = -value;
  check(settle_cycles(mean, 10, 30e-12) == 9, "negative error settles in 9 cycles");

  mean[30] = 40e-12;
  check(settle_cycles(mean, 10, 30e-12) == 21, "late excursion");

  mean.back() = -31e-12;
  check(settle_cycles(mean, 10, 30e-12) < 0, "last cycle out of band");
}

void frequency_over_window() {
  const double frequency = 1.6e9 * (1 - 75e-6);
  const Signal edges = periodic(0.3e-9, 1 / frequency, 2000);
  near(mean_frequency(edges, 10e-9, 10e-9 + 32 * reference_period), frequency, 1e-3, "clock frequency");
  check(std::isnan(mean_frequency(edges, 2e-6, 3e-6)), "frequency with no edge");
}

void lock_flag() {
  const Signal time = periodic(0, 1e-9, 1001);
  auto flag = [&](const Signal& instants, const Signal& levels) {
    Signal values;
    for (const double t : time) values.push_back(trace_at(steps(0, instants, levels), t));
    return values;
  };

  const Lock held = lock_state(time, flag({300e-9}, {vdd}), vdd / 2);
  check(held.rose && held.held, "held flag");
  near(held.rise_time, 300e-9, 1e-15, "rise time");

  const Lock dropped = lock_state(time, flag({300e-9, 600e-9}, {vdd, 0}), vdd / 2);
  check(dropped.rose && !dropped.held, "flag that falls before the end");

  const Lock regained = lock_state(time, flag({300e-9, 600e-9, 700e-9}, {vdd, 0, vdd}), vdd / 2);
  check(regained.held, "regained flag");
  near(regained.rise_time, 700e-9, 1e-15, "last rise time");

  check(!lock_state(time, flag({}, {}), vdd / 2).rose, "flat flag rose");
}

void supply_current_mean() {
  // Uneven steps, window ends between samples
  Signal time;
  for (double t = 0; t < 400e-9; t += 0.7e-9) time.push_back(t);
  time.insert(time.end(), {400e-9 - ramp / 2, 400e-9 + ramp / 2});
  for (double t = 401e-9; t <= 1000e-9; t += 3.1e-9) time.push_back(t);
  const Trace current = steps(-4e-3, {400e-9}, {-8e-3});
  Signal values;
  for (const double t : time) values.push_back(trace_at(current, t));

  near(mean_over(time, values, 200.35e-9, 599.65e-9), -6e-3, 1e-12, "mean current");
  near(mean_over(time, values, 500e-9, 900e-9), -8e-3, 1e-12, "late mean current");
  throws([&] { mean_over(time, values, 500e-9, 2e-6); }, "window past the end");
}

void fine_code_bit_order() {
  const long code = 613;
  const Signal time{0, 1e-9};
  std::vector<Signal> bits;
  for (int i = 0; i < 10; ++i) bits.push_back(Signal(2, (code >> i & 1) ? vdd : 0));
  check(code_at(time, bits, vdd / 2, 0.5e-9) == code, "fine code");
}

// DCO phase on a grid locked to the reference

void reference_period_through_step() {
  // Edges rounded to 1 ps as a source's listing would, and 100 ps late from edge 20
  Signal edges;
  for (int k = 0; k < 60; ++k) {
    const double exact = 2e-9 + k * reference_period + (k >= 20 ? 100e-12 : 0);
    edges.push_back(std::round(exact * 1e12) * 1e-12);
  }
  near(measure::reference_period(edges, 20), reference_period, 2e-14, "period around a step");
  check(std::abs(measure::reference_period(edges, 60) - reference_period) > 2e-13, "a step left in tilts the period");
  throws([] { measure::reference_period({1e-9, 2e-9}, 2); }, "two edges");
}

void grid_errors_counted_from_nearest_edge() {
  const double period = 1 / 1.6e9;
  const Signal clock = periodic(0.2e-9 + 37e-12, period, 200);

  // The grid starts between two edges: the nearer one is edge 0
  const Signal errors = grid_errors(clock, 0.2e-9 + 10 * period + 300e-12, period);
  near(errors.front(), 37e-12 - 300e-12, 1e-16, "first error");
  near(errors.back(), 37e-12 - 300e-12, 1e-16, "last error");
  check(errors.size() == 190, "edges counted from the start edge");

  const Signal later = grid_errors(clock, 0.2e-9 + 10 * period + 350e-12, period);
  near(later.front(), 37e-12 - 350e-12 + period, 1e-16, "nearer edge is the next one");

  // A lost edge shows as a whole period from there on
  Signal lost = clock;
  lost.erase(lost.begin() + 100);
  const Signal slipped = grid_errors(lost, clock[0], period);
  near(slipped[99], 0, 1e-16, "before the lost edge");
  near(slipped[100], period, 1e-16, "after the lost edge");

  throws([&] { grid_errors({}, 0, period); }, "no clock edge");
  throws([&] { grid_errors(clock, 1e-6, period); }, "grid start long after the clock stops");
}

void error_between_edges() {
  const Signal errors{0, 10e-12, 30e-12};
  near(error_at(errors, 0.5), 5e-12, 1e-18, "half way");
  near(error_at(errors, 1.25), 15e-12, 1e-18, "quarter way");
  near(error_at(errors, 2), 30e-12, 1e-18, "last edge");
  throws([&] { error_at(errors, 2.01); }, "past the last edge");
  throws([&] { error_at(errors, -0.5); }, "before the start edge");
}

void jitter_of_known_tones() {
  // 1600 edges at 1.6 GHz: bins 1 MHz apart
  const double rate = 1.6e9;
  auto tone = [&](double amplitude, double frequency, double slope) {
    Signal errors;
    for (int n = 0; n < 1600; ++n)
      errors.push_back(amplitude * std::sin(2 * pi * frequency * n / rate + 0.3) + slope * n);
    return errors;
  };
  near(jitter_rms(tone(5e-12, 10e6, 0), rate, 1e6, 100e6), 5e-12 / std::sqrt(2), 0.01e-12, "10 MHz tone");
  near(jitter_rms(tone(5e-12, 10e6, 0.02e-12), rate, 1e6, 100e6), 5e-12 / std::sqrt(2), 0.01e-12,
       "tone on a frequency offset");
  near(jitter_rms(tone(5e-12, 100e6, 0), rate, 1e6, 100e6), 5e-12 / std::sqrt(2), 0.01e-12, "tone at the top edge");
  check(jitter_rms(tone(5e-12, 200e6, 0), rate, 1e6, 100e6) < 0.05e-12, "200 MHz tone is out of band");
  check(jitter_rms(tone(0, 0, 0.05e-12), rate, 1e6, 100e6) < 1e-18, "a frequency offset is not jitter");

  // Two tones, one of them out of band, in both orders of size
  for (const bool swapped : {false, true}) {
    const double inside = swapped ? 2e-12 : 6e-12;
    const double outside = swapped ? 6e-12 : 2e-12;
    Signal both = tone(inside, 40e6, 0);
    const Signal high = tone(outside, 300e6, 0);
    for (std::size_t n = 0; n < both.size(); ++n) both[n] += high[n];
    near(jitter_rms(both, rate, 1e6, 100e6), inside / std::sqrt(2), 0.05e-12, "in-band tone of two");
  }
  throws([&] { jitter_rms(Signal(10, 0.0), rate, 1e6, 100e6); }, "ten edges");
  throws([&] { jitter_rms(tone(1e-12, 10e6, 0), rate, 900e6, 1e9); }, "band above the bins");
}

// Divider counts

struct Divider {
  Signal clock;
  Signal output;
  Trace mc;
};

// A divider that rises a delay after its counted clock edge and takes the mc
// level at its own rising edge for the next count. A wobble moves every other
// edge by that much, and a runt adds a short pulse after the first edge.
Divider divider(const std::vector<int>& bits, int miscount_at, double delay = 312.5e-12, double wobble = 0,
                bool runt = false) {
  const double period = 1 / 1.6e9;
  Divider made;
  made.clock = periodic(1e-9, period, 30 * static_cast<int>(bits.size()) + 60);
  std::size_t edge = 5;
  Signal changes;
  Signal levels;
  for (std::size_t i = 0; i < bits.size(); ++i) {
    made.output.push_back(made.clock[edge] + delay + (i % 2 ? wobble : -wobble));
    if (runt && i == 0) made.output.push_back(made.output.back() + 1.5e-9);
    changes.push_back(made.output.back() + 8e-9);
    levels.push_back(bits[(i + 1) % bits.size()] ? vdd : 0);
    edge += 26 + bits[i] + (static_cast<int>(i) == miscount_at ? 1 : 0);
  }
  made.mc = steps(bits[0] ? vdd : 0, changes, levels);
  return made;
}

void divider_counts_against_mc() {
  const std::vector<int> bits{1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0};
  auto checked = [&](const Divider& made, bool inverted) {
    Signal time, mc;
    for (double t = 0; t < made.output.back() + 20e-9; t += 0.1e-9) {
      time.push_back(t);
      const double level = trace_at(made.mc, t);
      mc.push_back(inverted ? vdd - level : level);
    }
    return check_counts(made.output, made.clock, time, mc, vdd / 2);
  };

  const CountCheck clean = checked(divider(bits, -1), false);
  check(clean.checked == 11 && clean.errors == 0, "clean divider: " + std::to_string(clean.errors) + " errors");
  const CountCheck long_count = checked(divider(bits, 4), false);
  check(long_count.errors == 1, "one count too long: " + std::to_string(long_count.errors) + " errors");
  check(checked(divider(bits, -1), true).errors == 11, "mc read inverted");

  // Edges 3 ps either side of a clock edge, as at the slow corner, count alike
  const CountCheck close = checked(divider(bits, -1, 625e-12, 3e-12), false);
  check(close.errors == 0, "edges at a clock edge: " + std::to_string(close.errors) + " errors");

  // A runt 1.5 ns after the first edge is a period of about two cycles, and the next one is short
  const CountCheck runt = checked(divider(bits, -1, 312.5e-12, 0, true), false);
  check(runt.checked == 12 && runt.errors == 2, "runt: " + std::to_string(runt.errors) + " errors");
}

void delays_after_causes() {
  const Signal causes = periodic(1e-9, 1e-9, 20);
  Signal effects;
  for (int k = 2; k < 12; ++k) effects.push_back(causes[k] + (k % 2 ? 120e-12 : 80e-12));
  near(mean_delay(causes, effects, 0.5e-9), 100e-12, 1e-16, "mean delay");
  throws([&] { mean_delay(causes, effects, 50e-12); }, "no effect within the limit");
  throws([&] { mean_delay({5e-9}, {1e-9}, 1e-9); }, "no cause before the effect");
}

void divider_delay_from_counted_edge() {
  // Outputs 0.875 and 1.04 periods after the counted rising edge, the second landing just after
  // the next rising edge as at the slow corner. The latest rising edge would give 0.04 periods.
  const double period = 625e-12;
  const Signal rising = periodic(1e-9, period, 200);
  const Signal falling = periodic(1e-9 + period / 2, period, 200);
  for (const double lag : {0.875, 1.04}) {
    Signal outputs;
    for (int k = 10; k < 180; k += 27) outputs.push_back(rising[k] + lag * period);
    near(divider_delay(rising, falling, outputs), lag * period, 1e-15, "divider delay of " + std::to_string(lag));
    // Rising and falling edges swapped put the counted edge half a period off
    check(std::abs(divider_delay(falling, rising, outputs) - lag * period) > 0.4 * period, "clock edges swapped");
  }
  throws([&] { divider_delay(rising, falling, {0.5e-9}); }, "output before the clock");
}

// Reader

void reader_ngspice_layout() {
  std::istringstream text(
      " time            v(ref)          i(vdd)         \n"
      " 0.00000000e+00  0.00000000e+00  -2.50000000e-03 \n"
      " 1.00000000e-10  9.00000000e-01  -2.60000000e-03 \n");
  const Waveform wave = parse_wrdata(text, "text");
  check(wave.names.size() == 3 && wave.names[2] == "i(vdd)", "column names");
  near(wave.column("i(vdd)")[1], -2.6e-3, 1e-18, "current value");
  near(wave.time()[1], 1e-10, 1e-22, "time value");
}

void reader_failures() {
  check(read_wrdata(case_file("good")).time().size() == 4, "good case");
  throws([] { read_wrdata(cases + "absent.dat"); }, "missing file");
  for (const char* name : {"garbled_row", "not_a_number", "repeated_time", "decreasing_time",
                           "truncated_row", "no_header", "header_only"}) {
    const std::string path = case_file(name);
    throws([&] { read_wrdata(path); }, name);
  }
  throws([] { read_wrdata(case_file("good")).column("v(out1)"); }, "missing column");
}

void program_failures() {
  const std::vector<std::string> base{"--ref", "v(ref)", "--taps", "v(out0)", "--vdd", "1.8"};
  auto with = [&](std::vector<std::string> extra) {
    extra.insert(extra.end(), base.begin(), base.end());
    return extra;
  };

  fails_cleanly(with({"--wave", cases + "absent.dat"}), "missing file");
  fails_cleanly(with({"--wave", case_file("garbled_row")}), "garbled row");
  fails_cleanly(with({"--wave", case_file("decreasing_time")}), "decreasing time");
  fails_cleanly(with({"--wave", case_file("truncated_row")}), "truncated row");
  fails_cleanly(with({"--wave", case_file("header_only")}), "header only");
  fails_cleanly({"--wave", case_file("good"), "--ref", "v(ref)", "--taps", "v(out1)", "--vdd", "1.8"},
                "missing tap column");
  fails_cleanly(with({"--wave", case_file("good"), "--lock", "v(lock)"}), "missing lock column");
  fails_cleanly(with({"--wave", case_file("good"), "--colour", "red"}), "unknown option");
  fails_cleanly(with({"--wave", case_file("good"), "--vth", "0.9x"}), "bad number");
}

// Whole program on a synthetic closed loop

// 60 reference edges from 2 ns, rising 100 ps late from edge 20 with their
// falling edges left in place, and a DCO at 26.667 times the reference whose
// rising edges alone lag by dco_lag(t)
struct Case {
  double start_lag = 25e-12;
  double jump = 60e-12;            // DCO lag added from between edges 22 and 23
  double ppm = 0;                  // DCO frequency offset
  double wander = 0;               // peak of a 5 MHz wander of the DCO's lag
  bool pattern = false;            // period-3 modulator residual on the taps
  double stop = 0;                 // DCO stops here when positive
  double lock_fall = 0;
  double tap2_shift = 0;           // tap 2 later by this many DCO periods
  double fine_drift = 0;           // fine code ramp in LSB a cycle, before and after the step
};

const int edges = 60;
const int step_edge = 20;
const int jump_edge = 23;

Signal reference_edges() { return periodic(2e-9, reference_period, edges); }

double dco_lag(const Case& loop, double time) {
  const Signal reference = reference_edges();
  return loop.start_lag + (time >= reference[jump_edge] - reference_period / 2 ? loop.jump : 0) -
         loop.ppm * 1e-6 * (time - reference[0]) + loop.wander * std::sin(2 * pi * 5e6 * time);
}

struct Synthetic {
  Waveform wave;
  double step_time;
  double end;
};

Synthetic synthetic_loop(const Case& loop) {
  const Signal reference = reference_edges();
  const double end = reference.back() + 0.6 * reference_period;
  const double dco_period = reference_period * 3 / 80;

  Trace ref{{0}, {0}};
  for (int k = 0; k < edges; ++k) {
    const double rise = reference[k] + (k >= step_edge ? 100e-12 : 0);
    const double fall = reference[k] + reference_period / 2;
    for (const double corner : {rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2}) {
      ref.time.push_back(corner);
      ref.value.push_back(corner > rise && corner < fall ? vdd : 0);
    }
  }
  std::vector<std::pair<std::string, Trace>> traces{{"v(ref)", ref}};

  // Taps: the DCO's lag less the reference's, plus each tap's modulator residual
  const double residual[3] = {416e-12, -208e-12, -208e-12};
  for (int j = 0; j < 4; ++j) {
    Signal rises;
    for (int k = 1 + j; k < edges; ++k)
      rises.push_back(reference[k] + dco_lag(loop, reference[k]) + (loop.pattern ? residual[(k + j) % 3] : 0) +
                      (j == 2 ? loop.tap2_shift * reference_period * 3 / 80 : 0));
    traces.push_back({"v(out" + std::to_string(j) + ")", pulses(rises, reference_period / 2)});
  }

  Trace clock{{0}, {0}};
  for (double grid = reference[0] - 2 * dco_period; grid < end - dco_period; grid += dco_period) {
    if (loop.stop > 0 && grid > loop.stop) break;
    const double rise = grid + dco_lag(loop, grid);
    const double fall = grid + dco_period / 2;
    for (const double corner : {rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2}) {
      clock.time.push_back(corner);
      clock.value.push_back(corner > rise && corner < fall ? vdd : 0);
    }
  }
  traces.push_back({"v(clk_int)", clock});

  Signal lock_instants{reference[30] + 5e-9}, lock_levels{vdd};
  if (loop.lock_fall > 0) {
    lock_instants.push_back(loop.lock_fall);
    lock_levels.push_back(0);
  }
  traces.push_back({"v(lock)", steps(0, lock_instants, lock_levels)});
  traces.push_back({"i(vdd)", steps(-4e-3, {400e-9}, {-8e-3})});

  // The fine code falls 3 a cycle for ten cycles after the step, on top of its ramp, half a cycle
  // before each edge
  auto code_at_edge = [&](int k) {
    return std::lround(500 + loop.fine_drift * (k - step_edge)) - 3 * std::min(std::max(k - step_edge, 0), 10);
  };
  Signal instants;
  std::vector<long> codes;
  for (int k = 1; k < edges; ++k) {
    instants.push_back(reference[k] - reference_period / 2);
    codes.push_back(code_at_edge(k));
  }
  for (int i = 0; i < 10; ++i) {
    Signal levels;
    for (const long code : codes) levels.push_back((code >> i & 1) ? vdd : 0);
    traces.push_back({"v(fine" + std::to_string(i) + ")", steps((code_at_edge(0) >> i & 1) ? vdd : 0, instants, levels)});
  }

  return {sample(traces, end), reference[step_edge] - 1e-9, end};
}

std::string text(double value) {
  std::ostringstream written;
  written.precision(17);
  written << value;
  return written.str();
}

std::vector<std::string> loop_arguments(const std::string& path, const Synthetic& loop) {
  std::string fine;
  for (int i = 0; i < 10; ++i) fine += (i ? ",v(fine" : "v(fine") + std::to_string(i) + ")";
  return {"--wave", path, "--end", text(loop.end), "--ref", "v(ref)", "--taps", "v(out0),v(out1),v(out2),v(out3)",
          "--clk", "v(clk_int)", "--vdd", "1.8", "--lock", "v(lock)", "--supply", "i(vdd)",
          "--power-window", "200.35e-9,599.65e-9", "--step-time", text(loop.step_time), "--band-ps", "40",
          "--fine", fine, "--jitter-cycles", "16", "--table", scratch + "loop_table.txt"};
}

Run run_case(const Case& loop, const std::string& name, std::vector<std::string> extra = {}) {
  const Synthetic synthetic = synthetic_loop(loop);
  write_wrdata(synthetic.wave, scratch + name + ".dat");
  std::vector<std::string> arguments = loop_arguments(scratch + name + ".dat", synthetic);
  arguments.insert(arguments.end(), extra.begin(), extra.end());
  return run_loopmeas(arguments);
}

// The grid starts at edge 19, 506 2/3 DCO periods after the synthetic DCO's
// own start, so its nearest edge sits a third of a period late
const double anchor = 625.0 / 3;

void loop_step_on_the_dco() {
  const Run run = run_case(Case(), "loop");

  near(figure(run, "ref_edges"), 60, 0, "ref_edges");
  near(figure(run, "ref_cycles"), 59, 0, "ref_cycles");
  near(figure(run, "ref_hz"), 60e6, 1e-3, "ref_hz");
  near(figure(run, "slips"), 0, 0, "slips");
  near(figure(run, "tap0_first_edge_s"), reference_edges()[1] + 25e-12, 1e-13, "tap0_first_edge_s");
  {
    // The first --taps column is tap 0, whatever its name
    const Synthetic synthetic = synthetic_loop(Case());
    write_wrdata(synthetic.wave, scratch + "loop_tap_order.dat");
    std::vector<std::string> arguments = loop_arguments(scratch + "loop_tap_order.dat", synthetic);
    *std::find(arguments.begin(), arguments.end(), "v(out0),v(out1),v(out2),v(out3)") = "v(out1),v(out0),v(out2),v(out3)";
    const Run swapped = run_loopmeas(arguments);
    check(swapped.status == 0, "taps in another order: " + swapped.errors);
    near(figure(swapped, "tap0_first_edge_s"), reference_edges()[2] + 25e-12, 1e-13, "first edge of the first tap column");
  }
  near(figure(run, "reference_step_ps"), 100, 1e-3, "reference_step_ps");
  near(figure(run, "step_correction_ps"), 60, 0.01, "step_correction_ps");
  near(figure(run, "step_error_before_ps"), anchor + 25 - 100, 0.01, "step_error_before_ps");
  near(figure(run, "step_error_after_ps"), anchor + 25 + 60 - 100, 0.01, "step_error_after_ps");
  near(figure(run, "fine_correction_lsb"), -165, 0, "fine_correction_lsb");
  near(figure(run, "fine_correction_sign"), -1, 0, "fine_correction_sign");
  near(figure(run, "error_final_ps"), anchor + 25 + 60 - 100, 0.01, "error_final_ps");
  // 60 ps from the final mean until edge 23, three cycles after the step
  near(figure(run, "settled"), 1, 0, "settled");
  near(figure(run, "settle_cycles"), 3, 0, "settle_cycles");
  near(figure(run, "freq_error_ppm"), 0, 0.01, "freq_error_ppm");
  near(figure(run, "lock_rise_cycle"), 30, 0, "lock_rise_cycle");
  near(figure(run, "lock_held"), 1, 0, "lock_held");
  near(figure(run, "locked"), 1, 0, "locked");
  near(figure(run, "power_mw"), 10.8, 1e-4, "power_mw");
  check(figure(run, "jitter_det_ps") < 0.01, "a clean DCO has jitter");
  // Periods from the edge nearest reference edge 19, the grid's start, to the synthetic clock's
  // last edge a period before the record's end
  near(figure(run, "dco_cycles"), std::floor(40.6 * 80 / 3) - 1, 0, "dco_cycles");

  std::ifstream table(scratch + "loop_table.txt");
  std::string header, row;
  std::getline(table, header);
  check(header == "cycle time_s e0_ps e1_ps e2_ps e3_ps dco_ps ref_ps error_ps fine", "table header " + header);
  for (int k = 0; k <= 22; ++k) std::getline(table, row);
  std::istringstream fields(row);
  double cycle, time, e0, e1, e2, e3, dco, reference, error, fine;
  fields >> cycle >> time >> e0 >> e1 >> e2 >> e3 >> dco >> reference >> error >> fine;
  near(cycle, 22, 0, "table cycle");
  near(dco, anchor + 85, 0.01, "table dco");
  near(reference, 100, 0.01, "table ref");
  near(error, anchor - 15, 0.01, "table error");
  near(fine, 491, 0, "table fine");
}

void loop_step_signs_both_ways() {
  Case early;
  early.jump = -60e-12;
  const Run run = run_case(early, "loop_early");
  near(figure(run, "step_correction_ps"), -60, 0.01, "step_correction_ps of an earlier DCO");
  near(figure(run, "step_error_after_ps"), anchor + 25 - 60 - 100, 0.01, "step_error_after_ps");

  Case none;
  none.jump = 0;
  near(figure(run_case(none, "loop_still"), "step_correction_ps"), 0, 0.01, "step_correction_ps of a still DCO");
}

void loop_pattern_stays_on_the_taps() {
  Case plain, patterned;
  patterned.pattern = true;
  const Run without = run_case(plain, "loop_plain");
  const Run with = run_case(patterned, "loop_pattern");
  for (const char* name : {"step_correction_ps", "step_error_before_ps", "step_error_after_ps", "error_final_ps",
                           "settle_cycles", "jitter_det_ps"})
    near(figure(with, name), figure(without, name), 1e-3, std::string(name) + " with the pattern");
  near(figure(with, "step_correction_ps"), 60, 0.01, "step_correction_ps with the pattern");
}

void loop_step_drift_taken_out() {
  // A DCO drifting 100 ppm (1.67 ps a cycle earlier) moves 16.7 ps in ten cycles on its own, and a
  // fine code ramping 4 LSB a cycle adds 220 LSB over them. With six cycles of drift taken out, the
  // answer to the step is the 60 ps jump and the 165 LSB fall again, either way round.
  const std::vector<std::string> drift{"--drift-cycles", "6"};
  const double per_cycle = 100e-6 * reference_period * 1e12;
  for (const double sign : {1.0, -1.0}) {
    Case drifting;
    drifting.ppm = 100 * sign;
    drifting.fine_drift = 4 * sign;
    const Run run = run_case(drifting, "loop_step_drift", drift);
    near(figure(run, "step_drift_ps_per_cycle"), -sign * per_cycle, 0.01, "drift before the step");
    near(figure(run, "step_correction_raw_ps"), 60 - sign * 10 * per_cycle, 0.02, "step with its drift");
    near(figure(run, "step_correction_ps"), 60, 0.02, "step with the drift taken out");
    near(figure(run, "fine_drift_lsb_per_cycle"), 4 * sign, 1e-9, "fine code's ramp");
    near(figure(run, "fine_correction_raw_lsb"), -165 + 220 * sign, 0, "fine correction with the ramp");
    near(figure(run, "fine_correction_lsb"), -165, 1e-6, "fine correction less the ramp");
    near(figure(run, "fine_correction_sign"), -1, 0, "sign less the ramp");
  }

  // A DCO that answers the other way gives the other sign
  Case early;
  early.jump = -60e-12;
  early.ppm = 100;
  near(figure(run_case(early, "loop_step_drift_early", drift), "step_correction_ps"), -60, 0.02,
       "an earlier DCO with its drift taken out");

  // Without the option the figures stay as they were
  Case ramp;
  ramp.fine_drift = 4;
  const Run plain = run_case(ramp, "loop_step_drift_plain");
  near(figure(plain, "fine_correction_lsb"), -165 + 220, 0, "raw fine correction without the option");
  near(figure(plain, "fine_correction_sign"), 1, 0, "raw sign without the option");

  const Synthetic synthetic = synthetic_loop(Case());
  write_wrdata(synthetic.wave, scratch + "loop_step_drift_bad.dat");
  std::vector<std::string> base = loop_arguments(scratch + "loop_step_drift_bad.dat", synthetic);
  auto extended = [&](std::vector<std::string> extra) {
    std::vector<std::string> arguments = base;
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return arguments;
  };
  fails_cleanly(extended({"--drift-cycles", "1"}), "a drift window of one cycle");
  fails_cleanly(extended({"--drift-cycles", "6x"}), "garbled drift window");
  fails_cleanly(extended({"--drift-cycles", "40"}), "drift window before the record");
  fails_cleanly({"--wave", scratch + "loop_step_drift_bad.dat", "--ref", "v(ref)", "--vdd", "1.8", "--clk",
                 "v(clk_int)", "--drift-cycles", "6"},
                "drift window without a step");
}

void loop_start_settled() {
  // A still DCO before the step is settled. One that drifts 800 ppm, 13 ps a cycle, moves 39 ps
  // either side of its mean over six cycles and is not, and a 50 ps wander is not either.
  const std::vector<std::string> window{"--settled-before", "6", "--start-band-ps", "30"};
  Case still;
  Run run = run_case(still, "loop_start_still", window);
  near(figure(run, "start_spread_ps"), 0, 0.01, "start_spread_ps of a still DCO");
  near(figure(run, "start_settled"), 1, 0, "still DCO's start settled");

  Case drifting;
  drifting.ppm = 800;
  run = run_case(drifting, "loop_start_drift", window);
  near(figure(run, "start_spread_ps"), 3 * 800e-6 * reference_period * 1e12, 0.05, "start_spread_ps of a drift");
  near(figure(run, "start_settled"), 0, 0, "drifting DCO's start settled");

  Case wandering;
  wandering.wander = 50e-12;
  run = run_case(wandering, "loop_start_wander", window);
  near(figure(run, "start_settled"), 0, 0, "wandering DCO's start settled");

  fails_cleanly({"--wave", scratch + "loop_start_still.dat", "--ref", "v(ref)", "--vdd", "1.8", "--clk", "v(clk_int)",
                 "--step-time", text(synthetic_loop(still).step_time), "--settled-before", "6"},
                "settled window without its band");
}

void loop_start_drift() {
  // 100 ppm moves the DCO's phase 1.67 ps a cycle, inside the 30 ps band over six cycles but
  // outside a 1 ps drift limit, in both directions
  const std::vector<std::string> window{"--settled-before", "6", "--start-band-ps", "30", "--start-drift-ps", "1"};
  Case still;
  Run run = run_case(still, "loop_drift_still", window);
  near(figure(run, "start_drift_ps_per_cycle"), 0, 0.01, "drift of a still DCO");
  near(figure(run, "start_settled"), 1, 0, "still DCO's start settled");

  for (const double ppm : {100.0, -100.0}) {
    Case drifting;
    drifting.ppm = ppm;
    run = run_case(drifting, "loop_drift", window);
    near(figure(run, "start_drift_ps_per_cycle"), -ppm * 1e-6 * reference_period * 1e12, 0.01,
         "drift at " + std::to_string(ppm) + " ppm");
    near(figure(run, "start_spread_ps"), 3 * 100e-6 * reference_period * 1e12, 0.05, "spread of a slow drift");
    near(figure(run, "start_settled"), 0, 0, "slowly drifting DCO's start settled");
  }

  const std::vector<std::string> band{"--settled-before", "6", "--start-band-ps", "30"};
  Case slow;
  slow.ppm = 100;
  near(figure(run_case(slow, "loop_drift_band", band), "start_settled"), 1, 0, "band alone sees a slow drift");

  fails_cleanly({"--wave", scratch + "loop_drift_still.dat", "--ref", "v(ref)", "--vdd", "1.8", "--clk", "v(clk_int)",
                 "--step-time", text(synthetic_loop(still).step_time), "--start-drift-ps", "1"},
                "drift limit without its window");
}

void loop_tap_offsets() {
  // Every synthetic tap sits on tap 0's phase, and tap 2 moves by whole DCO periods
  const std::vector<std::string> window{"--settled-before", "6", "--start-band-ps", "30"};
  auto with = [&](const std::string& offsets) {
    std::vector<std::string> extra = window;
    extra.insert(extra.end(), {"--tap-offsets", offsets});
    return extra;
  };

  Case aligned;
  Run run = run_case(aligned, "loop_taps", with("0,0,0,0"));
  for (const char* name : {"tap1_offset_periods", "tap2_offset_periods", "tap3_offset_periods"})
    near(figure(run, name), 0, 1e-3, name);
  near(figure(run, "taps_placed"), 1, 0, "aligned taps placed");

  // The modulator's pattern averages out over two of its periods
  Case patterned;
  patterned.pattern = true;
  run = run_case(patterned, "loop_taps_pattern", with("0,0,0,0"));
  near(figure(run, "tap2_offset_periods"), 0, 1e-3, "tap 2 with the pattern");
  near(figure(run, "taps_placed"), 1, 0, "patterned taps placed");

  for (const double shift : {1.0, -1.0}) {
    Case late;
    late.tap2_shift = shift;
    run = run_case(late, "loop_taps_shift", with("0,0,0,0"));
    near(figure(run, "tap2_offset_periods"), shift, 1e-3, "tap 2 shifted by " + std::to_string(shift));
    near(figure(run, "tap1_offset_periods"), 0, 1e-3, "tap 1 beside a shifted tap 2");
    near(figure(run, "taps_placed"), 0, 0, "tap 2 a period off placed");
  }

  // An expected offset is taken off, and a tap within half a period of it is placed
  run = run_case(aligned, "loop_taps_expected", with("0,0,0.3,0"));
  near(figure(run, "tap2_offset_periods"), -0.3, 1e-3, "tap 2 against 0.3");
  near(figure(run, "taps_placed"), 1, 0, "tap 2 within half a period");
  run = run_case(aligned, "loop_taps_expected", with("0.2,0,0,0"));
  near(figure(run, "tap1_offset_periods"), 0.2, 1e-3, "offsets are taken against tap 0's");

  const Synthetic synthetic = synthetic_loop(aligned);
  std::vector<std::string> base{"--wave", scratch + "loop_taps.dat", "--ref", "v(ref)", "--vdd", "1.8",
                                "--clk", "v(clk_int)", "--taps", "v(out0),v(out1),v(out2),v(out3)",
                                "--step-time", text(synthetic.step_time)};
  auto extended = [&](std::vector<std::string> extra) {
    std::vector<std::string> arguments = base;
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return arguments;
  };
  fails_cleanly(extended(with("0,0,0")), "three offsets for four taps");
  fails_cleanly(extended(with("0,0,x,0")), "garbled offset");
  fails_cleanly(extended({"--tap-offsets", "0,0,0,0"}), "tap offsets without their window");
}

void slope_of_a_line() {
  const Signal rising{1, 3, 5, 7, 9};
  near(slope(rising, 5), 2, 1e-12, "rising line");
  const Signal falling{9, 7, 5, 3, 1};
  near(slope(falling, 5), -2, 1e-12, "falling line");
  near(slope(Signal{4, 6, 4, 6}, 4), 0.4, 1e-12, "zigzag");
  near(slope(Signal{1, 2, 100}, 2), 1, 1e-12, "first two samples only");
  throws([] { slope(Signal{1}, 1); }, "slope of one sample");
  throws([] { slope(Signal{1, 2}, 3); }, "slope past the end");
}

void loop_not_settled() {
  // A DCO that wanders 50 ps at 5 MHz never holds the 40 ps band, though its mean frequency is right
  Case wandering;
  wandering.jump = 0;
  wandering.wander = 50e-12;
  Run run = run_case(wandering, "loop_wander");
  near(figure(run, "settled"), 0, 0, "wandering DCO settled");
  near(figure(run, "locked"), 0, 0, "wandering DCO locked");
  check(figure(run, "jitter_det_ps") > 20, "wandering DCO's jitter");

  Case drifting;
  drifting.jump = 0;
  drifting.ppm = 200;
  run = run_case(drifting, "loop_drift");
  near(figure(run, "settled"), 0, 0, "drifting DCO settled");
  near(figure(run, "freq_error_ppm"), (1 / (1 - 200e-6) - 1) * 1e6, 0.01, "freq_error_ppm");
  near(figure(run, "locked"), 0, 0, "drifting DCO locked");
}

void loop_lock_falls() {
  Case falls;
  falls.lock_fall = 900e-9;
  const Run run = run_case(falls, "loop_lock_falls");
  near(figure(run, "lock_held"), 0, 0, "lock_held");
  near(figure(run, "locked"), 0, 0, "locked");
}

void loop_frequency_off() {
  Case slow;
  slow.ppm = -150;
  const Run run = run_case(slow, "loop_slow");
  near(figure(run, "freq_error_ppm"), (1 / (1 + 150e-6) - 1) * 1e6, 0.01, "freq_error_ppm");
  near(figure(run, "locked"), 0, 0, "locked");

  // Before the step alone, in both directions
  for (const double ppm : {-150.0, 320.0}) {
    Case offset;
    offset.ppm = ppm;
    const Run early = run_case(offset, "loop_window", {"--frequency-window", "20e-9,300e-9"});
    near(figure(early, "freq_window_ppm"), (1 / (1 - ppm * 1e-6) - 1) * 1e6, 0.01, "freq_window_ppm");
    near(figure(early, "freq_window_hz"), 1.6e9 / (1 - ppm * 1e-6), 20, "freq_window_hz");

    // The window's first clock edge, as the synthetic clock places it
    const double dco_period = reference_period * 3 / 80;
    double first = 0;
    for (double grid = reference_edges()[0] - 2 * dco_period; first < 20e-9; grid += dco_period)
      first = grid + dco_lag(offset, grid);
    near(figure(early, "freq_window_edge_s"), first, 1e-13, "freq_window_edge_s");
  }
  // The record's step comes after the window: without --step-time it must not tilt the
  // reference period that the window's error is taken against
  for (const double ppm : {-150.0, 320.0}) {
    Case offset;
    offset.ppm = ppm;
    const Synthetic synthetic = synthetic_loop(offset);
    write_wrdata(synthetic.wave, scratch + "loop_window_plain.dat");
    const Run plain = run_loopmeas({"--wave", scratch + "loop_window_plain.dat", "--ref", "v(ref)", "--vdd", "1.8",
                                    "--clk", "v(clk_int)", "--frequency-window", "20e-9,300e-9"});
    check(plain.status == 0, "window without the step time: " + plain.errors);
    near(figure(plain, "freq_window_ppm"), (1 / (1 - ppm * 1e-6) - 1) * 1e6, 0.01, "freq_window_ppm before a step");
    near(figure(plain, "freq_window_ref_hz"), 60e6, 1e-3, "reference over the window");
  }

  Case stops;
  stops.stop = 100e-9;
  const Run stopped = run_case(stops, "loop_window_stops", {"--frequency-window", "150e-9,300e-9"});
  check(stopped.status != 0 && stopped.figures.empty(), "a window with no clock edge gave a frequency");
}

void loop_failures() {
  {
    const Synthetic synthetic = synthetic_loop(Case());
    write_wrdata(synthetic.wave, scratch + "loop_delay_taps.dat");
    for (const char* taps : {"4", "1.5", "-1", "x"}) {
      std::vector<std::string> arguments = loop_arguments(scratch + "loop_delay_taps.dat", synthetic);
      arguments.insert(arguments.end(), {"--delay-taps", taps});
      fails_cleanly(arguments, std::string("--delay-taps ") + taps);
    }
  }

  Case stops;
  stops.stop = 2e-9 + 25 * reference_period;
  const Run stopped = run_case(stops, "loop_stops");
  check(stopped.status != 0 && stopped.figures.empty(), "a DCO that stops inside the step's ten cycles passed");

  // The record ends 30 cycles early against the asked end
  Synthetic loop = synthetic_loop(Case());
  Waveform& wave = loop.wave;
  std::size_t keep = 0;
  while (wave.time()[keep] < 2e-9 + 29.5 * reference_period) ++keep;
  for (auto& column : wave.columns) column.resize(keep);
  write_wrdata(wave, scratch + "loop_short.dat");
  fails_cleanly(loop_arguments(scratch + "loop_short.dat", loop), "record that stops before its end");

  // The same short record without the lock window still stops at its end
  std::vector<std::string> arguments{"--wave", scratch + "loop_short.dat", "--end", text(loop.end), "--ref", "v(ref)",
                                     "--vdd", "1.8"};
  fails_cleanly(arguments, "short record, end time alone");
  arguments[3] = text(wave.time().back());
  check(run_loopmeas(arguments).status == 0, "short record against its own end");

  const Synthetic whole = synthetic_loop(Case());
  write_wrdata(whole.wave, scratch + "loop_whole.dat");
  auto with = [&](std::vector<std::string> extra) {
    std::vector<std::string> arguments = loop_arguments(scratch + "loop_whole.dat", whole);
    for (std::size_t i = 0; i + 1 < extra.size(); i += 2) {
      const auto found = std::find(arguments.begin(), arguments.end(), extra[i]);
      if (found == arguments.end())
        arguments.insert(arguments.end(), {extra[i], extra[i + 1]});
      else
        *(found + 1) = extra[i + 1];
    }
    return arguments;
  };
  fails_cleanly(with({"--step-time", "1e-9"}), "step before the first whole cycle");
  fails_cleanly(with({"--step-time", "2e-6"}), "step after the record");
  fails_cleanly(with({"--step-cycles", "0"}), "zero step cycles");
  fails_cleanly(with({"--step-cycles", "2.5"}), "step cycles not whole");
  fails_cleanly(with({"--step-cycles", "45"}), "more step cycles than the record holds");
  fails_cleanly(with({"--jitter-cycles", "70"}), "jitter window longer than the record");
  fails_cleanly(with({"--band-ps", "-5"}), "negative band");
  fails_cleanly(with({"--grid-start", "5e-7"}), "grid that starts after the step");
  fails_cleanly(with({"--ratio", "0.5"}), "ratio under one");
  fails_cleanly(with({"--mc", "v(lock)"}), "one mc column for four taps");
  fails_cleanly(with({"--mc", "v(mc0),v(mc1),v(mc2),v(mc3)"}), "missing mc columns");
  fails_cleanly(with({"--early", "v(early0)"}), "missing early column");
  fails_cleanly(with({"--clk", "v(nothing)"}), "missing clock column");
  fails_cleanly(with({"--frequency-window", "3e-7,2e-7"}), "frequency window backwards");
  fails_cleanly(with({"--frequency-window", "2e-7,3e-6"}), "frequency window past the record");
}

void tank_clock() {
  // 200 MHz reference, tank at 1.6 GHz and 20 ppm fast, sampled 5 ps apart
  const double frequency = 1.6e9 * (1 + 20e-6);
  const Signal reference = periodic(1e-9, 5e-9, 40);
  const double end = reference.back() + 3e-9;
  Waveform wave{{"time", "v(ref)", "v(out0)", "v(tank_p)", "v(tank_n)"}, {}};
  wave.columns.resize(wave.names.size());
  const Trace ref = pulses(reference, 2.5e-9);
  for (double t = 0; t <= end; t += 5e-12) {
    const double swing = 0.4 * std::sin(2 * pi * frequency * t);
    const Signal row{t, trace_at(ref, t), trace_at(ref, t), 1.2 + swing, 1.2 - swing};
    for (std::size_t i = 0; i < row.size(); ++i) wave.columns[i].push_back(row[i]);
  }
  write_wrdata(wave, scratch + "tank.dat");

  const Run run = run_loopmeas({"--wave", scratch + "tank.dat", "--ref", "v(ref)", "--vdd", "1.8",
                                "--clk", "v(tank_p),v(tank_n)", "--ratio", "8", "--jitter-cycles", "30"});
  // Edge 0 is the tank's edge nearest the first whole cycle's reference edge at 6 ns
  near(figure(run, "dco_cycles"), std::floor((end - 6e-9) * frequency + 0.5) - 1, 1, "tank dco_cycles");
  check(figure(run, "jitter_det_ps") < 0.01, "tank with a frequency offset has jitter");
}

}  // namespace

int main() {
  const std::vector<std::pair<std::string, void (*)()>> tests{
      {"sine_edges", sine_edges},
      {"loop_step_drift_taken_out", loop_step_drift_taken_out},
      {"loop_start_settled", loop_start_settled},
      {"loop_start_drift", loop_start_drift},
      {"loop_tap_offsets", loop_tap_offsets},
      {"slope_of_a_line", slope_of_a_line},
      {"divider_delay_from_counted_edge", divider_delay_from_counted_edge},
      {"square_edges_at_threshold", square_edges_at_threshold},
      {"reference_cycles_inside_record", reference_cycles_inside_record},
      {"phase_error_signs_in_both_orders", phase_error_signs_in_both_orders},
      {"phase_error_picks_nearest_edge", phase_error_picks_nearest_edge},
      {"phase_error_undefined_before_release", phase_error_undefined_before_release},
      {"slip_planted_in_one_tap", slip_planted_in_one_tap},
      {"settling_band", settling_band},
      {"frequency_over_window", frequency_over_window},
      {"lock_flag", lock_flag},
      {"supply_current_mean", supply_current_mean},
      {"fine_code_bit_order", fine_code_bit_order},
      {"reference_period_through_step", reference_period_through_step},
      {"grid_errors_counted_from_nearest_edge", grid_errors_counted_from_nearest_edge},
      {"error_between_edges", error_between_edges},
      {"jitter_of_known_tones", jitter_of_known_tones},
      {"divider_counts_against_mc", divider_counts_against_mc},
      {"delays_after_causes", delays_after_causes},
      {"reader_ngspice_layout", reader_ngspice_layout},
      {"reader_failures", reader_failures},
      {"program_failures", program_failures},
      {"loop_step_on_the_dco", loop_step_on_the_dco},
      {"loop_step_signs_both_ways", loop_step_signs_both_ways},
      {"loop_pattern_stays_on_the_taps", loop_pattern_stays_on_the_taps},
      {"loop_not_settled", loop_not_settled},
      {"loop_lock_falls", loop_lock_falls},
      {"loop_frequency_off", loop_frequency_off},
      {"loop_failures", loop_failures},
      {"tank_clock", tank_clock},
  };

  int passed = 0;
  int failed = 0;
  for (const auto& test : tests) {
    try {
      test.second();
      ++passed;
    } catch (const std::exception& failure) {
      ++failed;
      std::cout << test.first << " failed: " << failure.what() << "\n";
    }
  }
  std::cout << passed << " passed, " << failed << " failed\n";
  return failed == 0 ? 0 : 1;
}
