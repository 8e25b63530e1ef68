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

void settling_through_pattern() {
  // A 300 ps error for ten cycles, a mean-free pattern and a 50 ps offset on top
  Signal mean(60, 50e-12);
  const double pattern[3] = {90e-12, -45e-12, -45e-12};
  for (std::size_t k = 0; k < mean.size(); ++k) mean[k] += pattern[k % 3] + (k >= 10 && k < 20 ? 300e-12 : 0);
  check(settle_cycles(settling_error(mean, 3, 32), 10, 30e-12) == 12, "averaged error settles 12 cycles after the step");
  check(settle_cycles(settling_error(mean, 1, 32), 10, 30e-12) < 0, "the pattern alone keeps it out of band");

  for (auto& value : mean) value = -value;
  check(settle_cycles(settling_error(mean, 3, 32), 10, 30e-12) == 12, "negative error settles alike");

  throws([&] { settling_error(Signal(20, 0.0), 3, 32); }, "too few cycles for the final mean");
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

struct Loop {
  Waveform wave;
  double step_time;
};

// The tap-averaged error steps to 100 ps late at reference edge 20 and decays
// by 0.7 a cycle, while the fine code climbs 3 a cycle for ten cycles
Loop synthetic_loop(double frequency, double lock_fall) {
  const int edges = 60;
  const Signal reference = periodic(2e-9, reference_period, edges);
  const double end = reference.back() + 0.6 * reference_period;
  const Signal offsets{6e-12, -4e-12, 3e-12, -5e-12};

  std::vector<std::pair<std::string, Trace>> traces{{"v(ref)", pulses(reference, reference_period / 2)}};
  for (std::size_t j = 0; j < offsets.size(); ++j) {
    Signal rises;
    for (int k = 1 + j; k < edges; ++k)
      rises.push_back(reference[k] + offsets[j] + (k >= 20 ? 100e-12 * std::pow(0.7, k - 20) : 0));
    traces.push_back({"v(out" + std::to_string(j) + ")", pulses(rises, reference_period / 2)});
  }

  traces.push_back({"v(clk_int)", pulses(periodic(0.3e-9, 1 / frequency, int(end * frequency) - 1),
                                         0.5 / frequency)});

  Signal lock_instants{reference[30] + 5e-9}, lock_levels{vdd};
  if (lock_fall > 0) {
    lock_instants.push_back(lock_fall);
    lock_levels.push_back(0);
  }
  traces.push_back({"v(lock)", steps(0, lock_instants, lock_levels)});
  traces.push_back({"i(vdd)", steps(-4e-3, {400e-9}, {-8e-3})});

  // Codes change half a cycle before each reference edge
  Signal instants;
  std::vector<long> codes;
  for (int k = 21; k <= 30; ++k) {
    instants.push_back(reference[k] - reference_period / 2);
    codes.push_back(500 + 3 * (k - 20));
  }
  for (int i = 0; i < 10; ++i) {
    Signal levels;
    for (const long code : codes) levels.push_back((code >> i & 1) ? vdd : 0);
    traces.push_back({"v(fine" + std::to_string(i) + ")", steps((500 >> i & 1) ? vdd : 0, instants, levels)});
  }

  return {sample(traces, end), reference[20] - 1e-9};
}

std::vector<std::string> loop_arguments(const std::string& path, const Loop& loop) {
  std::ostringstream step_time;
  step_time.precision(17);
  step_time << loop.step_time;
  std::string fine;
  for (int i = 0; i < 10; ++i) fine += (i ? ",v(fine" : "v(fine") + std::to_string(i) + ")";
  return {"--wave", path, "--ref", "v(ref)", "--taps", "v(out0),v(out1),v(out2),v(out3)",
          "--clk", "v(clk_int)", "--vdd", "1.8", "--lock", "v(lock)", "--supply", "i(vdd)",
          "--power-window", "200.35e-9,599.65e-9", "--target", "1.6e9",
          "--step-time", step_time.str(), "--band-ps", "30", "--fine", fine,
          "--table", scratch + "loop_table.txt"};
}

void loop_locked() {
  const Loop loop = synthetic_loop(1.6e9 * (1 + 40e-6), 0);
  write_wrdata(loop.wave, scratch + "loop.dat");
  const Run run = run_loopmeas(loop_arguments(scratch + "loop.dat", loop));

  near(figure(run, "ref_cycles"), 59, 0, "ref_cycles");
  near(figure(run, "slips"), 0, 0, "slips");
  near(figure(run, "freq_last32_hz"), 1.6e9 * (1 + 40e-6), 1, "freq_last32_hz");
  near(figure(run, "freq_error_ppm"), 40, 1e-3, "freq_error_ppm");
  near(figure(run, "lock_rise_cycle"), 30, 0, "lock_rise_cycle");
  near(figure(run, "lock_held"), 1, 0, "lock_held");
  near(figure(run, "locked"), 1, 0, "locked");
  near(figure(run, "power_mw"), 10.8, 1e-4, "power_mw");
  near(figure(run, "step_correction_ps"), 100 * (1 - std::pow(0.7, 10)), 1e-3, "step_correction_ps");
  near(figure(run, "step_fine_lsb"), 165, 0, "step_fine_lsb");
  // 100 ps x 0.7^n averaged over three cycles is 149 ps x 0.7^n: 36 ps at n = 4, 25 ps at n = 5
  near(figure(run, "settle_cycles"), 5, 0, "settle_cycles");

  std::ifstream table(scratch + "loop_table.txt");
  std::string header, row;
  std::getline(table, header);
  check(header == "cycle time_s e0_ps e1_ps e2_ps e3_ps mean_ps fine", "table header " + header);
  for (int k = 0; k <= 21; ++k) std::getline(table, row);
  std::istringstream fields(row);
  double cycle, time, e0, e1, e2, e3, mean, fine;
  fields >> cycle >> time >> e0 >> e1 >> e2 >> e3 >> mean >> fine;
  near(cycle, 21, 0, "table cycle");
  near(e0, 6 + 49, 1e-3, "table e0");
  near(mean, 49, 1e-3, "table mean");
  near(fine, 506, 0, "table fine");
}

void loop_bad_settle_span() {
  const Loop loop = synthetic_loop(1.6e9, 0);
  write_wrdata(loop.wave, scratch + "loop_span.dat");
  std::vector<std::string> arguments = loop_arguments(scratch + "loop_span.dat", loop);
  arguments.insert(arguments.end(), {"--settle-span", "0"});
  fails_cleanly(arguments, "settle span of zero");
  arguments.back() = "2.5";
  fails_cleanly(arguments, "settle span not whole");
}

void loop_lock_falls() {
  const Loop loop = synthetic_loop(1.6e9, 900e-9);
  write_wrdata(loop.wave, scratch + "loop_lock_falls.dat");
  const Run run = run_loopmeas(loop_arguments(scratch + "loop_lock_falls.dat", loop));
  near(figure(run, "lock_held"), 0, 0, "lock_held");
  near(figure(run, "locked"), 0, 0, "locked");
}

void loop_frequency_off() {
  const Loop loop = synthetic_loop(1.6e9 * (1 - 150e-6), 0);
  write_wrdata(loop.wave, scratch + "loop_slow.dat");
  const Run run = run_loopmeas(loop_arguments(scratch + "loop_slow.dat", loop));
  near(figure(run, "freq_error_ppm"), -150, 1e-3, "freq_error_ppm");
  near(figure(run, "locked"), 0, 0, "locked");
}

void loop_too_short() {
  Loop loop = synthetic_loop(1.6e9, 0);
  Waveform& wave = loop.wave;
  std::size_t keep = 0;
  while (wave.time()[keep] < 400e-9) ++keep;
  for (auto& column : wave.columns) column.resize(keep);
  write_wrdata(wave, scratch + "loop_short.dat");
  fails_cleanly(loop_arguments(scratch + "loop_short.dat", loop), "record shorter than 33 cycles");
}

void tank_clock() {
  // 200 MHz reference, tank at 1.6 GHz sampled 5 ps apart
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

  const Run run = run_loopmeas({"--wave", scratch + "tank.dat", "--ref", "v(ref)", "--taps", "v(out0)",
                                "--vdd", "1.8", "--clk", "v(tank_p),v(tank_n)"});
  near(figure(run, "freq_error_ppm"), 20, 0.01, "tank freq_error_ppm");
}

}  // namespace

int main() {
  const std::vector<std::pair<std::string, void (*)()>> tests{
      {"sine_edges", sine_edges},
      {"square_edges_at_threshold", square_edges_at_threshold},
      {"reference_cycles_inside_record", reference_cycles_inside_record},
      {"phase_error_signs_in_both_orders", phase_error_signs_in_both_orders},
      {"phase_error_picks_nearest_edge", phase_error_picks_nearest_edge},
      {"phase_error_undefined_before_release", phase_error_undefined_before_release},
      {"slip_planted_in_one_tap", slip_planted_in_one_tap},
      {"settling_band", settling_band},
      {"settling_through_pattern", settling_through_pattern},
      {"frequency_over_window", frequency_over_window},
      {"lock_flag", lock_flag},
      {"supply_current_mean", supply_current_mean},
      {"fine_code_bit_order", fine_code_bit_order},
      {"reader_ngspice_layout", reader_ngspice_layout},
      {"reader_failures", reader_failures},
      {"program_failures", program_failures},
      {"loop_locked", loop_locked},
      {"loop_lock_falls", loop_lock_falls},
      {"loop_bad_settle_span", loop_bad_settle_span},
      {"loop_frequency_off", loop_frequency_off},
      {"loop_too_short", loop_too_short},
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
