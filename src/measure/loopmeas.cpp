#include "loopmeas.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "measure.hpp"
#include "wrdata.hpp"

namespace measure {

namespace {

const std::size_t window_cycles = 32;
const double lock_ppm_limit = 100;
const double reference_default = 60e6;
const double ratio_default = 26 + 11184811.0 / 16777216;

// The codes change on the reference's falling edge, so 1 ns before the
// rising edge they have long settled and have not yet reacted to it.
const double fine_sample_lead = 1e-9;

// A SAFF decision later than this is not a clock-to-q delay
const double saff_longest = 4e-9;

// Jitter band
const double jitter_low = 1e6;
const double jitter_high = 100e6;

const char* const usage =
    "usage: loopmeas --wave FILE --ref COLUMN --vdd VOLTS [options]\n"
    "  --vth VOLTS            logic threshold (default vdd/2)\n"
    "  --end SECONDS          end time asked of the simulator; a shorter record fails\n"
    "  --clk COLUMN[,COLUMN]  DCO clock, or two tank columns crossing through zero\n"
    "  --ratio N              DCO cycles a reference cycle (default 26 + 0xaaaaab / 2^24)\n"
    "  --grid-start SECONDS   the DCO grid starts at the first reference edge after this\n"
    "                         (default one cycle before the step, else the first whole cycle)\n"
    "  --taps COLUMN,...      divider outputs, for slips and counts, tap 0 first\n"
    "  --mc COLUMN,...        each divider's mc, for the count of DCO cycles a divider period\n"
    "  --early COLUMN,...     SAFF outputs, for their delay from the reference edge\n"
    "  --delay-taps K,...     taps, counted from 0, whose divider is clocked by --clk (default all)\n"
    "  --lock COLUMN          lock flag; also judges frequency, slips and settling\n"
    "  --supply COLUMN        supply current, negative when sourcing\n"
    "  --power-window T1,T2   power window (default the last 32 reference cycles)\n"
    "  --step-time SECONDS    reference phase step\n"
    "  --step-cycles N        cycles over which the step's correction is taken (default 10)\n"
    "  --drift-cycles N       the step's answer less the drift of the N cycles up to it: least-squares\n"
    "                         lines through the DCO's own phase and through the fine code\n"
    "  --band-ps PS           settling band of the DCO's phase error about its last-32-cycle mean\n"
    "  --settled-before N     the DCO's own phase over the N cycles up to the step must stay inside\n"
    "                         --start-band-ps about its mean (needs --step-time)\n"
    "  --start-band-ps PS     band of --settled-before\n"
    "  --start-drift-ps PS    largest drift of the DCO's own phase over that window, ps a cycle\n"
    "                         (least squares); with it, start_settled needs both\n"
    "  --tap-offsets A,B,..   each tap's mean error less tap 0's over that window, in DCO periods, as\n"
    "                         the release places it; every tap must lie within half a period of it\n"
    "  --fine COLUMN,...      fine code bits, LSB first\n"
    "  --jitter-cycles N      deterministic jitter of the DCO over the last N reference cycles\n"
    "  --frequency-window T1,T2  mean DCO frequency between two times\n"
    "  --table FILE           phase table per reference cycle\n";

const std::set<std::string> known_options = {
    "wave", "ref", "vdd", "vth", "end", "clk", "ratio", "grid-start", "taps", "mc", "early", "delay-taps", "lock",
    "supply", "power-window", "step-time", "step-cycles", "drift-cycles", "band-ps", "settled-before", "start-band-ps", "start-drift-ps", "tap-offsets", "fine", "jitter-cycles",
    "frequency-window", "table"};

class Options {
 public:
  explicit Options(const std::vector<std::string>& arguments) {
    for (std::size_t i = 0; i < arguments.size(); i += 2) {
      const std::string& flag = arguments[i];
      const std::string name = flag.rfind("--", 0) == 0 ? flag.substr(2) : "";
      if (!known_options.count(name)) throw std::runtime_error("unknown option '" + flag + "'");
      if (i + 1 == arguments.size()) throw std::runtime_error(flag + " needs a value");
      if (!values_.emplace(name, arguments[i + 1]).second)
        throw std::runtime_error(flag + " given twice");
    }
  }

  bool has(const std::string& name) const { return values_.count(name) > 0; }

  const std::string& text(const std::string& name) const {
    const auto found = values_.find(name);
    if (found == values_.end()) throw std::runtime_error("--" + name + " is required");
    return found->second;
  }

  double number(const std::string& name) const { return parse(text(name), name); }

  // Commas inside parentheses belong to a name such as v(tank_p,tank_n)
  std::vector<std::string> list(const std::string& name) const {
    std::vector<std::string> items(1);
    int depth = 0;
    for (const char c : text(name)) {
      if (c == ',' && depth == 0) {
        items.emplace_back();
        continue;
      }
      depth += (c == '(') - (c == ')');
      items.back() += c;
    }
    for (const auto& item : items)
      if (item.empty()) throw std::runtime_error("--" + name + " has an empty item");
    return items;
  }

  std::vector<double> numbers(const std::string& name) const {
    std::vector<double> values;
    for (const auto& item : list(name)) values.push_back(parse(item, name));
    return values;
  }

 private:
  static double parse(const std::string& word, const std::string& name) {
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
      throw std::runtime_error("--" + name + ": '" + word + "' is not a number");
    return value;
  }

  std::map<std::string, std::string> values_;
};

class Report {
 public:
  // A figure that could not be formed stops the whole measurement
  void figure(const std::string& name, double value, int digits = 6) {
    if (!std::isfinite(value)) throw std::runtime_error(name + " could not be formed");
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    text_ << name << " = " << buffer << "\n";
  }

  void count(const std::string& name, long value) { text_ << name << " = " << value << "\n"; }

  std::string text() const { return text_.str(); }

 private:
  std::ostringstream text_;
};

Signal clock_edges(const Waveform& wave, const std::vector<std::string>& names, double threshold) {
  const Signal& time = wave.time();
  if (names.size() == 1) return crossings(time, wave.column(names[0]), threshold, Direction::rising);
  if (names.size() != 2) throw std::runtime_error("--clk takes one column or two tank columns");

  const Signal& positive = wave.column(names[0]);
  const Signal& negative = wave.column(names[1]);
  Signal difference(time.size());
  for (std::size_t i = 0; i < time.size(); ++i) difference[i] = positive[i] - negative[i];
  return crossings(time, difference, 0.0, Direction::rising);
}

// The DCO's own phase at every reference cycle from the grid's start on. Its
// lag (late positive) is read from counted clock edges against ideal edges at
// ratio times the reference from the start edge, never from the taps, which
// carry the modulator's residual.
struct Phase {
  std::size_t start;
  double grid_period;
  Signal edge_errors;
  Signal dco;        // lag of the DCO against the grid, at each nominal reference edge
  Signal reference;  // lag of the reference against its own grid
  Signal error;      // dco less reference, positive when the DCO is late
};

Phase dco_phase(const std::vector<Cycle>& cycles, const Signal& clock, std::size_t start, double reference_period,
                double ratio) {
  if (start >= cycles.size()) throw std::runtime_error("the grid starts after the last whole reference cycle");
  Phase phase{start, reference_period / ratio, {}, {}, {}, {}};
  const double origin = cycles[start].edge;
  phase.edge_errors = grid_errors(clock, origin, phase.grid_period);
  for (std::size_t k = start; k < cycles.size(); ++k) {
    const double cycle = static_cast<double>(k - start);
    const double dco = error_at(phase.edge_errors, cycle * ratio);
    const double reference = cycles[k].edge - (origin + cycle * reference_period);
    phase.dco.push_back(dco);
    phase.reference.push_back(reference);
    phase.error.push_back(dco - reference);
  }
  return phase;
}

void write_table(const std::string& path, const std::vector<Cycle>& cycles, const std::vector<Signal>& taps,
                 const Phase* phase, const std::vector<long>& codes) {
  std::ofstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot write");
  file.precision(12);

  file << "cycle time_s";
  for (std::size_t j = 0; j < taps.size(); ++j) file << " e" << j << "_ps";
  if (phase) file << " dco_ps ref_ps error_ps";
  file << (codes.empty() ? "" : " fine") << "\n";

  // A tap with no edge near a cycle, before its release, is written as nan
  for (std::size_t k = 0; k < cycles.size(); ++k) {
    file << k << " " << cycles[k].edge;
    for (const auto& tap : taps) file << " " << tap[k] * 1e12;
    if (phase) {
      if (k < phase->start)
        file << " - - -";
      else
        file << " " << phase->dco[k - phase->start] * 1e12 << " " << phase->reference[k - phase->start] * 1e12
             << " " << phase->error[k - phase->start] * 1e12;
    }
    if (!codes.empty()) file << " " << codes[k];
    file << "\n";
  }
  if (!file) throw std::runtime_error(path + ": write failed");
}

std::size_t whole_count(const Options& options, const std::string& name, double lowest, double highest) {
  const double value = options.number(name);
  if (!(value >= lowest && value <= highest && value == std::floor(value)))
    throw std::runtime_error("--" + name + " takes a whole number from " + std::to_string(lowest) + " to " +
                             std::to_string(highest));
  return static_cast<std::size_t>(value);
}

std::string measure_loop(const Options& options) {
  Report report;
  const Waveform wave = read_wrdata(options.text("wave"));
  const Signal& time = wave.time();
  const double vdd = options.number("vdd");
  const double threshold = options.has("vth") ? options.number("vth") : vdd / 2;

  // The record must reach the end that the simulator was asked for
  if (options.has("end")) {
    const double end = options.number("end");
    if (time.back() < end - std::max(1e-12, 1e-9 * end))
      throw std::runtime_error("the record ends at " + std::to_string(time.back()) + " s, before the asked end " +
                               std::to_string(end) + " s");
  }
  report.figure("end_time_s", time.back(), 9);

  // Reference cycles
  const Signal reference = crossings(time, wave.column(options.text("ref")), threshold, Direction::rising);
  const std::vector<Cycle> cycles = reference_cycles(reference, time.front(), time.back());
  if (cycles.empty()) throw std::runtime_error("no whole reference cycle in the record");
  const bool stepped = options.has("step-time");
  const double step_time = stepped ? options.number("step-time") : 0;
  const std::size_t step_edge =
      stepped ? std::lower_bound(reference.begin(), reference.end(), step_time) - reference.begin() : reference.size();
  const double reference_period = measure::reference_period(reference, step_edge);
  report.count("ref_edges", static_cast<long>(reference.size()));
  report.count("ref_cycles", static_cast<long>(cycles.size()));
  report.figure("ref_hz", 1 / reference_period, 10);

  const bool windowed = options.has("lock") || (options.has("supply") && !options.has("power-window"));
  if (windowed && cycles.size() < window_cycles + 1)
    throw std::runtime_error("the last-32-cycle window needs 33 reference cycles, found " +
                             std::to_string(cycles.size()));
  const double window_begin = windowed ? cycles[cycles.size() - window_cycles - 1].edge : 0;
  const double window_end = cycles.back().edge;

  // Step cycle and grid start
  std::size_t step = 0;
  if (stepped) {
    step = first_cycle_after(cycles, step_time);
    if (step == 0 || step >= cycles.size())
      throw std::runtime_error("the step needs a whole reference cycle before it and one after it");
  }
  std::size_t start = stepped ? step - 1 : 0;
  if (options.has("grid-start")) start = first_cycle_after(cycles, options.number("grid-start"));
  if (stepped && start >= step) throw std::runtime_error("the DCO grid must start before the step");

  // DCO phase against the grid
  const double ratio = options.has("ratio") ? options.number("ratio") : ratio_default;
  if (!(ratio > 1)) throw std::runtime_error("--ratio must exceed 1");
  Signal clock;
  Phase phase;
  const bool clocked = options.has("clk");
  if (clocked) {
    clock = clock_edges(wave, options.list("clk"), threshold);
    phase = dco_phase(cycles, clock, start, reference_period, ratio);
    report.count("dco_cycles", static_cast<long>(phase.edge_errors.size() - 1));
  }
  if (!clocked && (stepped || options.has("lock") || options.has("jitter-cycles") || options.has("band-ps") ||
                   options.has("frequency-window")))
    throw std::runtime_error("phase, frequency, lock and jitter figures need --clk");

  // Mean frequency over a given window, against ratio times the reference
  if (options.has("frequency-window")) {
    const auto window = options.numbers("frequency-window");
    if (window.size() != 2 || !(window[0] < window[1]) || window[1] > time.back())
      throw std::runtime_error("--frequency-window takes two increasing times inside the record");
    const double frequency = mean_frequency(clock, window[0], window[1]);
    report.figure("freq_window_hz", frequency, 10);

    // Against the reference edges up to the window's end alone: a step later in the record
    // tilts a period fitted to every edge, by 330 ppm for 100 ps at cycle 16 of 28
    const Signal early(reference.begin(), std::upper_bound(reference.begin(), reference.end(), window[1]));
    const double early_period = measure::reference_period(early, std::min(step_edge, early.size()));
    report.figure("freq_window_ref_hz", 1 / early_period, 10);
    report.figure("freq_window_ppm", (frequency * early_period / ratio - 1) * 1e6, 5);

    // First clock edge of the window, which gives a model its start phase
    const auto edge = std::lower_bound(clock.begin(), clock.end(), window[0]);
    if (edge == clock.end()) throw std::runtime_error("no clock edge inside --frequency-window");
    report.figure("freq_window_edge_s", *edge, 12);
  }

  // Taps: phase errors for the table, slips, counts, delays
  std::vector<Signal> taps;
  int slips = 0;
  if (options.has("taps")) {
    const auto names = options.list("taps");
    std::vector<Signal> outputs;
    for (const auto& name : names) {
      outputs.push_back(crossings(time, wave.column(name), threshold, Direction::rising));
      taps.push_back(phase_errors(cycles, outputs.back()));
      slips += count_slips(cycles, outputs.back());
    }
    report.count("slips", slips);

    // Tap 0's first edge, which places a model's first count as the run had it
    if (!outputs[0].empty()) report.figure("tap0_first_edge_s", outputs[0].front(), 12);

    if (options.has("mc")) {
      const auto mc = options.list("mc");
      if (mc.size() != names.size()) throw std::runtime_error("--mc needs one column for each tap");
      if (!clocked) throw std::runtime_error("--mc needs --clk");
      CountCheck total{0, 0};
      for (std::size_t j = 0; j < names.size(); ++j) {
        const CountCheck tap = check_counts(outputs[j], clock, time, wave.column(mc[j]), threshold);
        if (tap.checked == 0) throw std::runtime_error(names[j] + " has no whole divider period");
        total.checked += tap.checked;
        total.errors += tap.errors;
      }
      report.count("count_checked", total.checked);
      report.count("count_errors", total.errors);
    }

    if (clocked) {
      // Taps 1 and 3 of the analog top count clk_stagger, half a period off clk_int
      std::vector<std::size_t> chosen;
      if (options.has("delay-taps")) {
        for (const double k : options.numbers("delay-taps")) {
          if (!(k >= 0 && k < static_cast<double>(outputs.size()) && k == std::floor(k)))
            throw std::runtime_error("--delay-taps names a tap that is not in --taps");
          chosen.push_back(static_cast<std::size_t>(k));
        }
      } else {
        for (std::size_t j = 0; j < outputs.size(); ++j) chosen.push_back(j);
      }
      Signal all;
      for (const std::size_t j : chosen) all.insert(all.end(), outputs[j].begin(), outputs[j].end());
      std::sort(all.begin(), all.end());
      const auto clock_names = options.list("clk");
      if (clock_names.size() != 1) throw std::runtime_error("the divider delay needs clk_int, not the tank");
      const Signal falling = crossings(time, wave.column(clock_names[0]), threshold, Direction::falling);
      report.figure("divider_delay_ps", divider_delay(clock, falling, all) * 1e12);
    }
  } else if (options.has("mc")) {
    throw std::runtime_error("--mc needs --taps");
  } else if (options.has("delay-taps")) {
    throw std::runtime_error("--delay-taps needs --taps");
  }

  if (options.has("early")) {
    Signal all;
    for (const auto& name : options.list("early")) {
      const Signal& column = wave.column(name);
      for (const auto direction : {Direction::rising, Direction::falling}) {
        const Signal edges = crossings(time, column, threshold, direction);
        all.insert(all.end(), edges.begin(), edges.end());
      }
    }
    std::sort(all.begin(), all.end());
    report.figure("saff_delay_ps", mean_delay(reference, all, saff_longest) * 1e12);
  }

  // Fine code before each reference edge
  std::vector<long> codes;
  if (options.has("fine")) {
    std::vector<Signal> bits;
    for (const auto& name : options.list("fine")) bits.push_back(wave.column(name));
    if (bits.size() > 30) throw std::runtime_error("--fine has more than 30 bits");
    for (const auto& cycle : cycles) codes.push_back(code_at(time, bits, threshold, cycle.edge - fine_sample_lead));
  }

  // Response to the reference step: the DCO's own phase over the next cycles,
  // and the fine code summed about its value at the step
  if (stepped) {
    const std::size_t span = options.has("step-cycles") ? whole_count(options, "step-cycles", 1, 1000) : 10;
    if (step + span >= cycles.size())
      throw std::runtime_error("fewer than " + std::to_string(span) + " reference cycles after the step");
    const std::size_t at = step - start;
    const double moved = phase.dco[at + span] - phase.dco[at];
    report.figure("reference_step_ps", (phase.reference[at] - phase.reference[at - 1]) * 1e12);
    report.figure("step_error_before_ps", phase.error[at] * 1e12);
    report.figure("step_error_after_ps", phase.error[at + span] * 1e12);

    if (!options.has("drift-cycles")) {
      report.figure("step_correction_ps", moved * 1e12);
      if (!codes.empty()) {
        long sum = 0;
        for (std::size_t n = 1; n <= span; ++n) sum += codes[step + n] - codes[step];
        report.count("fine_correction_lsb", sum);
        report.count("fine_correction_sign", (sum > 0) - (sum < 0));
      }
    } else {
      // Drift taken out: lines through the DCO's own phase and the fine code over the cycles up to
      // the step, carried on through the answer
      if (!clocked) throw std::runtime_error("--drift-cycles needs --clk");
      const std::size_t before = whole_count(options, "drift-cycles", 2, 1000);
      if (before > step) throw std::runtime_error("the drift window starts before the first whole reference cycle");
      const Phase window = dco_phase(cycles, clock, step - before, reference_period, ratio);
      const double drift = slope(window.dco, before + 1);
      report.figure("step_drift_ps_per_cycle", drift * 1e12);
      report.figure("step_correction_raw_ps", moved * 1e12);
      report.figure("step_correction_ps", (moved - drift * static_cast<double>(span)) * 1e12);

      if (!codes.empty()) {
        const Signal recent(codes.begin() + static_cast<long>(step - before), codes.begin() + static_cast<long>(step) + 1);
        const double code_drift = slope(recent, before + 1);
        double mean = 0;
        for (const double code : recent) mean += code / static_cast<double>(before + 1);
        const double at_step = mean + code_drift * static_cast<double>(before) / 2;
        long raw = 0;
        double sum = 0;
        for (std::size_t n = 1; n <= span; ++n) {
          raw += codes[step + n] - codes[step];
          sum += static_cast<double>(codes[step + n]) - (at_step + code_drift * static_cast<double>(n));
        }
        report.figure("fine_drift_lsb_per_cycle", code_drift, 5);
        report.count("fine_correction_raw_lsb", raw);
        report.figure("fine_correction_lsb", sum, 5);
        report.count("fine_correction_sign", (sum > 0) - (sum < 0));
      }
    }
  } else if (options.has("drift-cycles")) {
    throw std::runtime_error("--drift-cycles needs --step-time");
  }

  // Start settled: over the N cycles before the step and at the step's own edge, before any
  // answer to it, the DCO's own phase against a grid from the window's first edge stays inside the
  // band about its mean. A loop still pulling in its release drifts out of it.
  if (options.has("settled-before")) {
    if (!stepped || !clocked) throw std::runtime_error("--settled-before needs --step-time and --clk");
    const double band = options.number("start-band-ps") * 1e-12;
    if (!(band > 0)) throw std::runtime_error("--start-band-ps must be positive");
    const std::size_t span = whole_count(options, "settled-before", 2, 1000);
    if (span > step) throw std::runtime_error("the settled window starts before the first whole reference cycle");
    const Phase before = dco_phase(cycles, clock, step - span, reference_period, ratio);
    double mean = 0;
    for (std::size_t k = 0; k <= span; ++k) mean += before.dco[k] / static_cast<double>(span + 1);
    double spread = 0;
    for (std::size_t k = 0; k <= span; ++k) spread = std::max(spread, std::abs(before.dco[k] - mean));
    report.figure("start_spread_ps", spread * 1e12);

    // Drift: a ramp that starts slowly stays inside the band and still moves the phase through the step
    bool steady = true;
    if (options.has("start-drift-ps")) {
      const double limit = options.number("start-drift-ps") * 1e-12;
      if (!(limit > 0)) throw std::runtime_error("--start-drift-ps must be positive");
      const double drift = slope(before.dco, span + 1);
      report.figure("start_drift_ps_per_cycle", drift * 1e12);
      steady = std::abs(drift) <= limit;
    }
    report.count("start_settled", spread <= band && steady);

    // Tap placement: the modulator residual of tap k less tap 0's averages out over whole
    // periods of the pattern, so the mean difference is the release's offset
    if (options.has("tap-offsets")) {
      if (taps.empty()) throw std::runtime_error("--tap-offsets needs --taps");
      const Signal expected = options.numbers("tap-offsets");
      if (expected.size() != taps.size()) throw std::runtime_error("--tap-offsets needs one offset for each tap");
      const double dco_period = reference_period / ratio;
      bool placed = true;
      for (std::size_t j = 1; j < taps.size(); ++j) {
        double mean = 0;
        for (std::size_t k = step - span; k < step; ++k)
          mean += (taps[j][k] - taps[0][k]) / static_cast<double>(span);
        const double offset = mean / dco_period - (expected[j] - expected[0]);
        report.figure("tap" + std::to_string(j) + "_offset_periods", offset, 4);
        placed = placed && std::abs(offset) <= 0.5;
      }
      report.count("taps_placed", placed);
    }
  } else if (options.has("start-drift-ps") || options.has("tap-offsets")) {
    throw std::runtime_error("--start-drift-ps and --tap-offsets need --settled-before");
  }

  // Settling of the DCO's phase error about its last-32-cycle mean. It has
  // settled when it stays inside the band through that whole window.
  bool settled = false;
  if (options.has("band-ps")) {
    if (!stepped) throw std::runtime_error("--band-ps needs --step-time");
    const double band = options.number("band-ps") * 1e-12;
    if (!(band > 0)) throw std::runtime_error("--band-ps must be positive");
    if (phase.error.size() < window_cycles + 1)
      throw std::runtime_error("settling needs 33 reference cycles after the grid's start");
    double final_mean = 0;
    for (std::size_t k = phase.error.size() - window_cycles; k < phase.error.size(); ++k)
      final_mean += phase.error[k] / window_cycles;
    Signal distance;
    for (const double error : phase.error) distance.push_back(error - final_mean);

    const std::size_t at = step - start;
    const int cycles_to_settle = settle_cycles(distance, at, band);
    settled = cycles_to_settle >= 0 && at + cycles_to_settle + window_cycles <= distance.size();
    report.figure("error_final_ps", final_mean * 1e12);
    report.count("settled", settled);
    if (cycles_to_settle >= 0) report.count("settle_cycles", cycles_to_settle);
  }

  // Frequency and lock over the last 32 reference cycles
  if (options.has("lock")) {
    if (!options.has("band-ps")) throw std::runtime_error("--lock needs --band-ps, because lock includes settling");
    const double target = ratio / reference_period;
    const double frequency = mean_frequency(clock, window_begin, window_end);
    const double frequency_error = (frequency / target - 1) * 1e6;
    report.figure("freq_last32_hz", frequency, 10);
    report.figure("freq_error_ppm", frequency_error, 5);

    const Lock lock = lock_state(time, wave.column(options.text("lock")), threshold);
    report.count("lock_rose", lock.rose);
    if (lock.rose) report.count("lock_rise_cycle", static_cast<long>(first_cycle_after(cycles, lock.rise_time)));
    report.count("lock_held", lock.held);
    if (!options.has("taps")) throw std::runtime_error("--lock needs --taps, because lock excludes slips");
    const bool locked = lock.held && std::abs(frequency_error) <= lock_ppm_limit && slips == 0 && settled;
    report.count("locked", locked);
  }

  // Supply power
  if (options.has("supply")) {
    double begin = window_begin;
    double end = window_end;
    if (options.has("power-window")) {
      const auto window = options.numbers("power-window");
      if (window.size() != 2) throw std::runtime_error("--power-window takes two times");
      begin = window[0];
      end = window[1];
    }
    const double current = mean_over(time, wave.column(options.text("supply")), begin, end);
    report.figure("power_mw", -current * vdd * 1e3);
  }

  // Deterministic jitter of the DCO from this noiseless run
  if (options.has("jitter-cycles")) {
    const std::size_t span = whole_count(options, "jitter-cycles", 2, 100000);
    if (span + start >= cycles.size()) throw std::runtime_error("the jitter window starts before the grid");
    const double first = static_cast<double>(cycles.size() - 1 - span - start) * ratio;
    const double last = static_cast<double>(cycles.size() - 1 - start) * ratio;
    if (last > static_cast<double>(phase.edge_errors.size()) - 1)
      throw std::runtime_error("the clock stops inside the jitter window");
    const Signal window(phase.edge_errors.begin() + static_cast<long>(std::ceil(first)),
                        phase.edge_errors.begin() + static_cast<long>(std::floor(last)) + 1);
    report.figure("jitter_det_ps", jitter_rms(window, 1 / phase.grid_period, jitter_low, jitter_high) * 1e12);
    report.figure("jitter_bin_hz", 1 / (phase.grid_period * static_cast<double>(window.size())));
  }

  if (options.has("table")) write_table(options.text("table"), cycles, taps, clocked ? &phase : nullptr, codes);
  return report.text();
}

}  // namespace

int loopmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& error) {
  if (arguments.empty() || arguments[0] == "--help") {
    (arguments.empty() ? error : out) << usage;
    return arguments.empty() ? 2 : 0;
  }

  // Figures go out only when every one of them was formed
  try {
    out << measure_loop(Options(arguments));
    return 0;
  } catch (const std::exception& failure) {
    error << "loopmeas: " << failure.what() << "\n";
    return 1;
  }
}

}  // namespace measure
