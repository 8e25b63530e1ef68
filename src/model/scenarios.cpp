#include "scenarios.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "analysis.hpp"
#include "dco.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace model {

namespace {

const double ps = 1e-12;

const char* usage =
    "usage: sscg_model SCENARIO --params FILE [options]\n"
    "scenarios: replay tenstep whole lockphase step transfer jitter bits relock (the loop core)\n"
    "           cold coldplace dropout spread monitor (the digital top)\n"
    "  --seed N              noise seed (1)\n"
    "  --kp LSB, --ki LSB    tracking gains in fine LSB per unit of tap sum (3.5, 0.015625)\n"
    "  --kp-hz HZ, --ki-hz HZ  the same in DCO hertz, scaled by the fine step the calibration measures\n"
    "  --kp-track N, --ki-track N  the same as the logic's registers, in 1/16 and 1/4096 LSB\n"
    "  --iir N               IIR shift (3)\n"
    "  --dither N            modulator dither shift (25)\n"
    "  --threshold N         threshold dither with spreading off: 0 none, 1, 2, 3 over T/12, T/6, T/3 (2 on the digital top, 0 on the core)\n"
    "  --stagger 0|1         taps 1 and 3 on the falling DCO edge (0)\n"
    "  --fir 0|1             FIR mode (1)\n"
    "  --compensate 0|1      release of taps 1 to 3 corrected by whole DCO cycles (0, as built)\n"
    "  --offsets A,B,C       whole DCO cycles added to taps 1 to 3 by the corrected release (0,0,0)\n"
    "  --quick 0|1           jitter: noiseless runs only (0)\n"
    "  --coarse N --fine N   preload codes (nearest to 1.6 GHz)\n"
    "  --start-phase CYCLES  DCO phase at time zero (0)\n"
    "  --offset-ppm PPM      DCO frequency offset (0)\n"
    "  --step-ps PS          reference step of the step and tenstep scenarios (100)\n"
    "  --step-cycle N        tenstep: reference edge that the step starts on (8)\n"
    "  --step-cycles N       tenstep: cycles over which the correction is taken (10)\n"
    "  --drift-cycles N      tenstep: the correction less the drift of the N cycles up to the step (none)\n"
    "  --transistor-ps PS    tenstep: the transistor run's step correction, for step_agreement_pct\n"
    "  --frequency-hz HZ     tenstep: measured DCO frequency at the preload codes\n"
    "  --fine-gain-hz HZ     tenstep: measured fine gain at the preload codes, Hz per LSB\n"
    "  --phase FILE          tenstep: the transistor run's phase table, whose tap errors before the step\n"
    "                        set the start phase and frequency offset\n"
    "  --start-edge-ps PS    tenstep: a clk_int rising edge of the transistor run before the first code change,\n"
    "                        which sets the start phase\n"
    "  --reference-delay-ps PS  tenstep, whole, lockphase: the transistor run's reference came PS later than\n"
    "                        the model's, so the start edge stands PS earlier against the model's reference\n"
    "  --tap0-edge-ps PS     tenstep: tap 0's first output edge in the transistor run, on the start edge's\n"
    "                        clock; tap 0's first count is moved by the whole DCO cycle, if any, that puts\n"
    "                        the model's first edge nearest to it\n"
    "  --tap0-release-ps PS  tenstep, whole, lockphase: tap 0's first count starts on the first DCO edge PS\n"
    "                        after the ref edge that releases it, as the transistor run's hold0 gives it\n"
    "  --release-spread-ps PS  lockphase: each delay is tried with tap 0's release PS earlier and later, and\n"
    "                        counts by the worse of the two\n"
    "  --table FILE          tenstep: per-cycle table numbered as the loop bench's, tap errors, decisions,\n"
    "                        tap sum, fine code and the DCO's own lag\n"
    "  --cycles N            whole: run length in reference cycles (600)\n"
    "  --start-band-ps PS, --start-drift-ps PS  lockphase: the loop bench's start rule (30, 1)\n"
    "  --spread 0|1          jitter: that mode alone, without the per-source runs\n"
    "  --spectrum PREFIX     jitter: phase noise by source, 100 kHz to 100 MHz, in PREFIX-spread_on.txt and _off\n"
    "  --noise 0|1           device noise in the transfer scenario (0)\n"
    "  --phase FILE          replay: recorded phase table (runs/loop-tt/phase.txt)\n"
    "  --fit 0|1             fit the replay's start phase and offset (1)\n"
    "  --logic core|digital  loop scenarios on the core (core) or on the digital top in bypass\n"
    "  --starts N            transfer on the digital top: every case from N start cycles (1)\n"
    "  --trace FILE          digital scenarios: cycle table of a run\n"
    "  --only CASE           digital scenarios: that case alone\n";

class Options {
 public:
  Options(const std::vector<std::string>& arguments) {
    static const std::vector<std::string> known = {
        "params", "seed", "kp", "ki", "kp-hz", "ki-hz", "iir", "dither", "threshold", "stagger", "fir", "coarse", "fine",
        "start-phase", "offset-ppm", "step-ps", "noise", "phase", "fit", "compensate", "offsets", "quick",
        "kp-track", "ki-track", "step-cycle", "step-cycles", "frequency-hz", "fine-gain-hz", "spread",
        "start-edge-ps", "cycles", "trace", "spectrum", "only", "logic", "starts", "drift-cycles", "transistor-ps",
        "table", "reference-delay-ps", "start-band-ps", "start-drift-ps", "tap0-edge-ps", "tap0-release-ps",
        "release-spread-ps"};
    for (std::size_t i = 1; i < arguments.size(); i += 2) {
      const std::string& flag = arguments[i];
      if (flag.rfind("--", 0) != 0) throw std::runtime_error("unexpected '" + flag + "'");
      const std::string name = flag.substr(2);
      if (std::find(known.begin(), known.end(), name) == known.end()) throw std::runtime_error("unknown option " + flag);
      if (i + 1 >= arguments.size()) throw std::runtime_error(flag + " needs a value");
      if (values_.count(name)) throw std::runtime_error(flag + " given twice");
      values_[name] = arguments[i + 1];
    }
  }
  bool has(const std::string& name) const { return values_.count(name) != 0; }
  std::string text(const std::string& name) const {
    if (!has(name)) throw std::runtime_error("--" + name + " is required");
    return values_.at(name);
  }
  double number(const std::string& name, double fallback) const {
    if (!has(name)) return fallback;
    const std::string& word = values_.at(name);
    std::size_t used = 0;
    double value = NAN;
    try {
      value = std::stod(word, &used);
    } catch (const std::exception&) {
    }
    if (used != word.size() || !std::isfinite(value)) throw std::runtime_error("--" + name + ": '" + word + "' is not a number");
    return value;
  }

 private:
  std::map<std::string, std::string> values_;
};

class Report {
 public:
  explicit Report(std::ostream& out) : out_(out) {}
  void figure(const std::string& name, double value, int digits = 4) {
    if (!std::isfinite(value)) {
      not_finite_ = true;
      out_ << name << " = nan\n";
      return;
    }
    out_ << name << " = " << std::setprecision(digits) << std::fixed << value << "\n";
    out_.unsetf(std::ios::floatfield);
  }
  void text(const std::string& name, const std::string& value) { out_ << name << " = " << value << "\n"; }
  void note(const std::string& value) { out_ << "note = " << value << "\n"; }
  bool failed() const { return failed_; }
  bool not_finite() const { return not_finite_; }
  void fail() { failed_ = true; }

 private:
  std::ostream& out_;
  bool failed_ = false;
  bool not_finite_ = false;
};

struct Context {
  const Options& options;
  const Params& params;
  const DcoTuning& tuning;
  const Loop& loop;
  Report& report;
  int coarse = 0;
  int fine = 0;
  double fine_step = 0;   // as the calibration measures it, for the gains and the feed
};

void write_trace(const Context& c, const LoopResult& result);

// Settings common to every run
LoopConfig base(const Context& c) {
  LoopConfig config;
  const Options& o = c.options;
  config.seed = static_cast<std::uint64_t>(o.number("seed", 1));
  config.start_phase = o.number("start-phase", 0);
  config.offset_ppm = o.number("offset-ppm", 0);
  config.stagger = o.number("stagger", 0) != 0;
  config.compensated_release = o.number("compensate", 0) != 0;
  if (o.has("offsets")) {
    std::istringstream words(o.text("offsets"));
    std::string word;
    for (int k = 1; k < 4; ++k) {
      if (!std::getline(words, word, ',')) throw std::runtime_error("--offsets takes three whole numbers");
      config.release_offsets[k] = static_cast<int>(std::stoi(word));
    }
    if (!config.compensated_release) throw std::runtime_error("--offsets needs --compensate 1");
  }
  config.feed_step_hz = c.fine_step;
  if (o.has("tap0-release-ps")) config.tap0_release = o.number("tap0-release-ps", 0) * ps;

  LogicSettings& logic = config.logic;
  logic.coarse_preload = c.coarse;
  logic.integral_preload = static_cast<std::uint32_t>(c.fine) << 12;
  logic.fir_mode = o.number("fir", 1) != 0;
  logic.iir_shift = static_cast<int>(o.number("iir", 3));
  logic.dither_shift = static_cast<int>(o.number("dither", 25));
  // The core scenarios replay transistor runs whose logic had no threshold dither
  const double threshold_default = o.has("logic") && o.text("logic") == "digital" ? 2 : 0;
  logic.threshold_width = static_cast<int>(o.number("threshold", threshold_default));
  if (o.has("kp-hz") + o.has("kp") + o.has("kp-track") > 1 || o.has("ki-hz") + o.has("ki") + o.has("ki-track") > 1)
    throw std::runtime_error("give each gain one way only");
  logic.kp_track = static_cast<int>(std::lround(o.has("kp-hz") ? 16 * o.number("kp-hz", 0) / c.fine_step
                                                : o.has("kp-track") ? o.number("kp-track", 0)
                                                                    : 16 * o.number("kp", 3.5)));
  logic.ki_track = static_cast<int>(std::lround(o.has("ki-hz") ? 4096 * o.number("ki-hz", 0) / c.fine_step
                                                : o.has("ki-track") ? o.number("ki-track", 0)
                                                                    : 4096 * o.number("ki", 1.0 / 64)));
  if (logic.kp_track < 1 || logic.kp_track > 1023 || logic.ki_track < 0 || logic.ki_track > 1023)
    throw std::runtime_error("gains outside the logic's kp and ki ranges");
  if (logic.iir_shift < 0 || logic.iir_shift > 7 || logic.dither_shift < 8 || logic.dither_shift > 25)
    throw std::runtime_error("IIR shift or dither shift outside its range");
  if (logic.threshold_width < 0 || logic.threshold_width > 3 || o.number("threshold", threshold_default) != logic.threshold_width)
    throw std::runtime_error("--threshold takes a whole number from 0 to 3");

  // The same loop on the digital top in bypass: the preloads and gains written as registers, the
  // gain scale 1 (span preload equal to the gain reference), the tracking gear from the start, and
  // the feed gain in force set to the model's 60 MHz x 64 / fine step once the top has scaled it
  const std::string logic_name = o.has("logic") ? o.text("logic") : "core";
  if (logic_name == "digital") {
    if (config.compensated_release) throw std::runtime_error("the digital top corrects the release itself");
    config.digital = true;
    const std::uint32_t integral = logic.integral_preload;
    const int mode_word = (logic.fir_mode ? 2 : 0) | 0x4 | 0x100;
    const double at = 50e-9;
    config.host_writes = {{at, 0x06, logic.kp_track},      {at, 0x07, logic.ki_track},
                          {at, 0x0a, logic.iir_shift | logic.threshold_width << 4 | logic.dither_shift << 8},
                          {at, 0x0c, logic.coarse_preload}, {at, 0x0d, static_cast<int>(integral & 0xffff)},
                          {at, 0x0e, static_cast<int>(integral >> 16)}, {at, 0x01, mode_word}};
    config.host_writes.push_back({at, 0x00, 1});
    config.feed_trim_value = 64 * reference_frequency / c.fine_step;
  } else if (logic_name != "core") {
    throw std::runtime_error("--logic takes core or digital");
  }
  return config;
}

void print_settings(const Context& c, const LoopConfig& config) {
  Report& r = c.report;
  r.text("params", c.params.origin());
  r.figure("preload_coarse", c.coarse, 0);
  r.figure("preload_fine", c.fine, 0);
  r.figure("fine_step_khz", c.fine_step / 1e3, 3);
  r.figure("feed_gain_64ths", 64 * reference_frequency / c.fine_step, 1);
  r.figure("kp_track_sixteenths", config.logic.kp_track, 0);
  r.figure("ki_track_4096ths", config.logic.ki_track, 0);
  r.figure("iir_shift", config.logic.iir_shift, 0);
  r.figure("dither_shift", config.logic.dither_shift, 0);
  r.figure("threshold_width", config.logic.threshold_width, 0);
  r.figure("stagger", config.stagger, 0);
  r.figure("compensated_release", config.compensated_release, 0);
  if (config.compensated_release)
    r.text("release_offsets_cycles", std::to_string(config.release_offsets[1]) + "," +
                                         std::to_string(config.release_offsets[2]) + "," +
                                         std::to_string(config.release_offsets[3]));
  r.figure("fir_mode", config.logic.fir_mode, 0);
}

std::string placeholder_tag(const Params& params, const NoiseSwitches& noise) {
  bool placeholder = false;
  if (noise.dco_white && params.placeholder("dco_white_fm")) placeholder = true;
  if (noise.dco_flicker && params.placeholder("dco_flicker_fm")) placeholder = true;
  if (noise.refbuf && params.placeholder("refbuf_jitter_fs")) placeholder = true;
  if (noise.saff && params.placeholder("saff_jitter_fs")) placeholder = true;
  if (noise.divider && params.placeholder("divider_jitter_fs")) placeholder = true;
  return placeholder ? "_placeholder" : "";
}

// Replay of the recorded transistor run

struct Recorded {
  std::vector<int> cycle;
  std::vector<std::vector<double>> errors;   // ps, NaN where the tap had no edge
  std::vector<int> fine;
};

// The loop bench's table: columns found by name, so the older table with a mean column and the
// newer one with the DCO phase columns both read
Recorded read_phase_table(const std::string& path, std::size_t fewest_rows) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot open the phase table");
  Recorded recorded;
  std::string line;
  std::getline(file, line);
  std::vector<std::string> header;
  {
    std::istringstream words(line);
    for (std::string word; words >> word;) header.push_back(word);
  }
  auto column = [&](const std::string& name) {
    const auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end()) throw std::runtime_error(path + ": no " + name + " column");
    return static_cast<std::size_t>(found - header.begin());
  };
  const std::size_t cycle_column = column("cycle"), fine_column = column("fine");
  std::size_t error_column[4];
  for (int k = 0; k < 4; ++k) error_column[k] = column("e" + std::to_string(k) + "_ps");

  auto number = [&](const std::string& word) {
    if (word == "nan") return static_cast<double>(NAN);
    std::size_t used = 0;
    double value = NAN;
    try {
      value = std::stod(word, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (used != word.size() || !std::isfinite(value)) throw std::runtime_error(path + ": '" + word + "' is not a number");
    return value;
  };
  while (std::getline(file, line)) {
    std::istringstream words(line);
    std::vector<std::string> w;
    for (std::string word; words >> word;) w.push_back(word);
    if (w.size() != header.size()) throw std::runtime_error(path + ": a row without " + std::to_string(header.size()) + " columns");
    const double cycle = number(w[cycle_column]), fine = number(w[fine_column]);
    if (cycle != static_cast<double>(recorded.cycle.size()) || !(fine >= 0 && fine <= 1023 && fine == std::floor(fine)))
      throw std::runtime_error(path + ": a row out of order or a fine code out of range");
    recorded.cycle.push_back(static_cast<int>(cycle));
    std::vector<double> e;
    for (int k = 0; k < 4; ++k) e.push_back(number(w[error_column[k]]));
    recorded.errors.push_back(e);
    recorded.fine.push_back(static_cast<int>(fine));
  }
  if (recorded.cycle.size() < fewest_rows) throw std::runtime_error(path + ": too few rows");
  return recorded;
}

// The transistor table's cycle c is the model's reference edge c + 1, because
// loopmeas drops the first edge, whose window starts before the record.
const int table_shift = 1;

LoopConfig replay_config(const Context& c, int cycles) {
  LoopConfig config = base(c);
  config.cycles = cycles;
  config.step_ps = 100;
  config.step_cycle = 8;
  return config;
}

double fit_cost(const Loop& loop, LoopConfig config, const Recorded& recorded, double phase, double ppm, int last_row) {
  config.start_phase = phase;
  config.offset_ppm = ppm;
  const LoopResult result = loop.run(config);
  double cost = 0;
  for (int row = 0; row <= last_row; ++row)
    for (int k = 0; k < 4; ++k) {
      const double seen = recorded.errors[row][k];
      if (std::isnan(seen)) continue;
      const double model = result.cycles[row + table_shift].tap_edge[k] / ps;
      cost += std::isnan(model) ? 1e6 : (model - seen) * (model - seen);
    }
  return cost;
}

// Start phase and frequency offset that bring the model's tap errors nearest the table's over
// rows 0 to last_row: a coarse grid, then two finer ones about the best point
void fit_start(const Loop& loop, const LoopConfig& config, const Recorded& recorded, int last_row, double& phase,
               double& ppm) {
  double best = INFINITY;
  double phase_step = 1.0 / 32, ppm_step = 25;
  double phase_low = 0, phase_high = 1 - phase_step / 2, ppm_low = -1000, ppm_high = 1000;
  for (int round = 0; round < 3; ++round) {
    double best_phase = phase, best_ppm = ppm;
    for (double x = phase_low; x <= phase_high + 1e-12; x += phase_step)
      for (double y = ppm_low; y <= ppm_high + 1e-9; y += ppm_step) {
        const double cost = fit_cost(loop, config, recorded, x, y, last_row);
        if (cost < best) best = cost, best_phase = x, best_ppm = y;
      }
    phase = best_phase;
    ppm = best_ppm;
    phase_low = phase - 2 * phase_step, phase_high = phase + 2 * phase_step;
    ppm_low = ppm - 2 * ppm_step, ppm_high = ppm + 2 * ppm_step;
    phase_step /= 8;
    ppm_step /= 8;
  }
}

int replay(const Context& c) {
  Report& r = c.report;
  const Recorded recorded = read_phase_table(c.options.has("phase") ? c.options.text("phase") : "runs/loop-tt/phase.txt", 20);

  // The rows before the loop's first update (fine still at the preload)
  int last_row = 0;
  while (last_row + 1 < static_cast<int>(recorded.fine.size()) && recorded.fine[last_row + 1] == recorded.fine[0]) ++last_row;

  double phase = c.options.number("start-phase", 0), ppm = c.options.number("offset-ppm", 0);
  if (c.options.number("fit", 1) != 0)
    fit_start(c.loop, replay_config(c, last_row + table_shift + 2), recorded, last_row, phase, ppm);

  const int rows = static_cast<int>(recorded.fine.size());
  LoopConfig config = replay_config(c, rows + table_shift + 1);
  config.start_phase = phase;
  config.offset_ppm = ppm;
  print_settings(c, config);
  const LoopResult result = c.loop.run(config);

  int match = 0, first_miss = -1, worst = 0;
  for (int row = 0; row < rows; ++row) {
    const int model = result.cycles[row + table_shift].fine;
    if (model == recorded.fine[row]) ++match;
    else if (first_miss < 0) first_miss = row;
    worst = std::max(worst, std::abs(model - recorded.fine[row]));
  }
  double fit_sum = 0;
  int fit_count = 0;
  for (int row = 0; row <= last_row; ++row)
    for (int k = 0; k < 4; ++k)
      if (!std::isnan(recorded.errors[row][k])) {
        const double d = result.cycles[row + table_shift].tap_edge[k] / ps - recorded.errors[row][k];
        fit_sum += d * d;
        ++fit_count;
      }

  r.figure("replay_start_phase_cycles", phase, 5);
  r.figure("replay_offset_ppm", ppm, 2);
  r.figure("replay_fit_rows", last_row + 1, 0);
  r.figure("replay_fit_tap_errors", fit_count, 0);
  r.figure("replay_fit_rms_ps", std::sqrt(fit_sum / std::max(1, fit_count)), 2);
  r.text("replay_cycles", std::to_string(match) + " of " + std::to_string(rows));
  r.figure("replay_fine_match", match, 0);
  r.figure("replay_first_mismatch_cycle", first_miss, 0);
  r.figure("replay_worst_fine_difference_lsb", worst, 0);

  // The SAFF threshold is the bench's; the replay is repeated with others to
  // show how far the loop's decisions depend on it
  for (int threshold = -25; threshold <= 5; threshold += 5) {
    LoopConfig other = config;
    other.saff_threshold_ps = threshold;
    const LoopResult swept = c.loop.run(other);
    int same = 0;
    for (int row = 0; row < rows; ++row) same += swept.cycles[row + table_shift].fine == recorded.fine[row];
    r.figure("replay_fine_match_threshold_" + std::string(threshold < 0 ? "minus" : "plus") +
                 std::to_string(std::abs(threshold)) + "ps",
             same, 0);
  }

  // Cycle by cycle, for the record
  for (int row = 0; row < rows; ++row) {
    const CycleRecord& m = result.cycles[row + table_shift];
    std::ostringstream line;
    line << std::fixed << std::setprecision(1) << row;
    for (int k = 0; k < 4; ++k) line << " " << m.tap_edge[k] / ps << "/" << recorded.errors[row][k];
    line << " fine " << m.fine << "/" << recorded.fine[row];
    r.text("replay_row", line.str());
  }
  return 0;
}

// Ten cycles from lock with a reference step, started as the transistor run

// Cycle table of a tenstep run in the loop bench's numbering (its row c is the model's edge c + 1).
// fine is the code the DCO holds at the reference edge, early and tap_sum what the logic took at that
// cycle's clk_logic edge, and dco_ps the DCO's own lag against its ideal grid.
void write_step_table(const std::string& path, const LoopResult& result) {
  std::ofstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot write the table");
  file << "cycle ref_s e0_ps e1_ps e2_ps e3_ps early tap_sum fine dco_ps\n";
  file << std::setprecision(12);
  for (std::size_t n = table_shift; n < result.cycles.size(); ++n) {
    const CycleRecord& record = result.cycles[n];
    file << n - table_shift << " " << record.ref_edge;
    for (double error : record.tap_edge) file << " " << error / ps;
    file << " " << record.early[0] << record.early[1] << record.early[2] << record.early[3] << " " << record.tap_sum
         << " " << record.fine << " " << record.dco_error / ps << "\n";
  }
  if (!file) throw std::runtime_error(path + ": write failed");
}

// The start of a transistor run of the loop bench: a start phase from one of its clk_int edges,
// or start phase and frequency offset fitted on its tap errors before the step
struct Start {
  int fitted = 0;
  double fit_rms = NAN;
};

Start start_as_transistors(const Context& c, LoopConfig& config, int step_cycle, std::size_t fewest_rows) {
  const Options& o = c.options;
  Start start;
  if (o.has("start-edge-ps")) {
    if (o.has("start-phase")) throw std::runtime_error("--start-edge-ps and --start-phase exclude each other");
    // The model's DCO edges are the clk_int edges that the dividers count
    const double edge = (o.number("start-edge-ps", 0) - o.number("reference-delay-ps", 0)) * ps;
    if (!(edge >= 0) || edge >= step_cycle * reference_period)
      throw std::runtime_error("--start-edge-ps less the reference delay must lie between time zero and the step");
    const double phase = -c.tuning.frequency(c.coarse, c.fine) * (1 + config.offset_ppm * 1e-6) * edge;
    config.start_phase = phase - std::floor(phase);
  }
  else if (o.has("reference-delay-ps")) {
    throw std::runtime_error("--reference-delay-ps needs --start-edge-ps");
  }
  if (o.has("phase")) {
    if (o.has("start-edge-ps") || o.has("start-phase") || o.has("offset-ppm"))
      throw std::runtime_error("--phase excludes --start-edge-ps, --start-phase and --offset-ppm");
    const Recorded recorded = read_phase_table(o.text("phase"), fewest_rows);
    const int last_row = step_cycle - table_shift - 1;
    for (int row = 0; row <= last_row; ++row)
      for (double error : recorded.errors[row]) start.fitted += !std::isnan(error);
    if (start.fitted < 4) throw std::runtime_error(o.text("phase") + ": fewer than four tap errors before the step");
    LoopConfig fit = config;
    fit.cycles = last_row + table_shift + 2;
    fit.step_cycle = step_cycle;
    double phase = 0, ppm = 0;
    fit_start(c.loop, fit, recorded, last_row, phase, ppm);
    config.start_phase = phase;
    config.offset_ppm = ppm;
    start.fit_rms = std::sqrt(fit_cost(c.loop, fit, recorded, phase, ppm, last_row) / start.fitted);
  }
  return start;
}

// A start that does not repeat the transistor taps before the step compares two different runs
const double fit_rms_limit_ps = 5;

void check_start(Report& r, const Start& start) {
  if (start.fitted > 0 && !(start.fit_rms <= fit_rms_limit_ps)) {
    r.note("the fitted start misses the transistor tap errors by more than 5 ps rms, so the runs are not alike");
    r.fail();
  }
}

void print_start(Report& r, const LoopConfig& config, const Start& start) {
  r.figure("start_phase_cycles", config.start_phase, 4);
  r.figure("offset_ppm", config.offset_ppm, 2);
  if (start.fitted > 0) {
    r.figure("fit_tap_errors", start.fitted, 0);
    r.figure("fit_rms_ps", start.fit_rms, 2);
  }
}

int tenstep(const Context& c) {
  Report& r = c.report;
  const Options& o = c.options;
  const double step_ps = o.number("step-ps", 100);
  const int step_cycle = static_cast<int>(o.number("step-cycle", 8));
  const int span = static_cast<int>(o.number("step-cycles", 10));
  const int drift_cycles = static_cast<int>(o.number("drift-cycles", 0));
  if (step_cycle < 2 || step_cycle > 1000 || span < 1 || span > 1000) throw std::runtime_error("step cycle or span out of range");
  if (o.has("drift-cycles") && (drift_cycles < 2 || drift_cycles > step_cycle - 1))
    throw std::runtime_error("--drift-cycles takes 2 up to one less than the step cycle");

  // The transistor run lasts step + span + 2 cycles from ref_in's first edge
  LoopConfig config = base(c);
  config.step_ps = step_ps;
  config.step_cycle = step_cycle;
  const Start start = start_as_transistors(c, config, step_cycle, step_cycle + span - table_shift + 1);
  config.cycles = step_cycle + span + 2;
  if (o.has("tap0-edge-ps")) {
    if (!o.has("start-edge-ps")) throw std::runtime_error("--tap0-edge-ps needs --start-edge-ps");
    config.tap0_first_edge = (o.number("tap0-edge-ps", 0) - o.number("reference-delay-ps", 0)) * ps;
    if (!(config.tap0_first_edge > 0) || config.tap0_first_edge >= step_cycle * reference_period)
      throw std::runtime_error("--tap0-edge-ps less the reference delay must lie between time zero and the step");
  }
  config.record_edges_from = 0;
  print_settings(c, config);
  const LoopResult result = c.loop.run(config);
  if (o.has("table")) write_step_table(o.text("table"), result);

  std::vector<double> reference;
  for (const auto& record : result.cycles) reference.push_back(record.ref_edge);
  const double first = result.cycles[0].ideal_time;
  const double record_end = first + config.cycles * reference_period;
  const double step_time = first + (step_cycle - 0.25) * reference_period;
  const StepAnswer answer = step_answer(reference, result.edges, 0, record_end, step_time,
                                        26 + 11184811.0 / 16777216, span, drift_cycles);

  int fine_sum = 0;
  for (int n = 1; n <= span; ++n) fine_sum += result.cycles[step_cycle + n].fine - result.cycles[step_cycle].fine;
  r.note("DCO's own phase against a grid from the reference edge before the step, as the loop bench's meter takes it");
  print_start(r, config, start);
  check_start(r, start);
  if (o.has("tap0-edge-ps")) r.figure("tap0_release_shift_cycles", result.release_corrections[0], 0);
  r.figure("step_ps", step_ps, 1);
  r.figure("step_cycles", span, 0);
  if (drift_cycles == 0) {
    r.figure("fine_correction_lsb", fine_sum, 0);
    r.figure("step_correction_ps", answer.correction / ps, 3);
  } else {
    // Fine code less its line through the drift window, as the meter takes it
    std::vector<double> recent;
    for (int n = step_cycle - drift_cycles; n <= step_cycle; ++n) recent.push_back(result.cycles[n].fine);
    double mean_index = 0, mean_code = 0;
    for (std::size_t k = 0; k < recent.size(); ++k) {
      mean_index += static_cast<double>(k) / recent.size();
      mean_code += recent[k] / recent.size();
    }
    double products = 0, squares = 0;
    for (std::size_t k = 0; k < recent.size(); ++k) {
      products += (k - mean_index) * (recent[k] - mean_code);
      squares += (k - mean_index) * (k - mean_index);
    }
    const double code_drift = products / squares;
    const double at_step = mean_code + code_drift * (drift_cycles - mean_index);
    double sum = 0;
    for (int n = 1; n <= span; ++n) sum += result.cycles[step_cycle + n].fine - (at_step + code_drift * n);
    r.figure("drift_cycles", drift_cycles, 0);
    r.figure("fine_drift_lsb_per_cycle", code_drift, 5);
    r.figure("fine_correction_raw_lsb", fine_sum, 0);
    r.figure("fine_correction_lsb", sum, 3);
    r.figure("step_drift_ps_per_cycle", answer.drift / ps, 3);
    r.figure("step_correction_raw_ps", answer.raw / ps, 3);
    r.figure("step_correction_ps", answer.correction / ps, 3);
  }
  if (o.has("transistor-ps")) {
    const double transistor = o.number("transistor-ps", 0);
    r.figure("transistor_step_correction_ps", transistor, 3);
    r.figure("step_agreement_pct", agreement_percent(answer.correction / ps, transistor), 2);
  }
  return 0;
}

// The whole transistor run started alike, with the step and without: the reference edge from
// which the product's lock detector stays high to the end


int whole(const Context& c) {
  Report& r = c.report;
  const Options& o = c.options;
  const int step_cycle = static_cast<int>(o.number("step-cycle", 8));
  const int cycles = static_cast<int>(o.number("cycles", 600));
  const int hold = 64;
  if (step_cycle < 2 || cycles < step_cycle + 2 * hold || cycles > 100000) throw std::runtime_error("step cycle or length out of range");

  LoopConfig config = base(c);
  config.step_ps = o.number("step-ps", 100);
  config.step_cycle = step_cycle;
  const Start start = start_as_transistors(c, config, step_cycle, step_cycle);
  config.cycles = cycles;
  print_settings(c, config);
  print_start(r, config, start);
  check_start(r, start);
  r.note("lock_rise_cycle counts ref_in edges from the first; lock must then stay high to the end, at least 64 cycles");
  r.figure("cycles", cycles, 0);

  for (const bool stepped : {true, false}) {
    LoopConfig run = config;
    if (!stepped) run.step_ps = 0;
    const LoopResult result = c.loop.run(run);
    std::vector<int> lock;
    for (const auto& record : result.cycles) lock.push_back(record.lock);
    const int rise = lock_rise_cycle(lock, hold);
    const std::string name = stepped ? "step" : "no_step";
    r.figure("lock_rise_cycle_" + name, rise < 0 ? NAN : rise, 0);
    r.figure("lock_rise_us_" + name, rise < 0 ? NAN : (result.cycles[rise].ideal_time) * 1e6, 3);
    if (stepped) r.figure("lock_rise_cycle", rise < 0 ? NAN : rise, 0);
  }
  return 0;
}

// Reference delay that starts a transistor run in lock. In lock the bang-bang loop wanders by
// some tens of ps over tens of cycles, so whether the DCO's own phase is steady over the few
// cycles before the step depends on where in that wander the step falls. Delays over one DCO
// period are tried in 10 ps steps, each run as the loop bench's ten-cycle run, and the delay is
// the one whose worst drift within 30 ps either side is least, so that a model some tens of ps
// off the transistors still starts where the drift is small. Worsts are compared to 0.05 ps a
// cycle, and of equal ones the middle of the longest run is taken.
int lockphase(const Context& c) {
  Report& r = c.report;
  const Options& o = c.options;
  const double step_ps = o.number("step-ps", 300);
  const int step_cycle = static_cast<int>(o.number("step-cycle", 16));
  const int span = static_cast<int>(o.number("step-cycles", 10));
  const int drift_cycles = static_cast<int>(o.number("drift-cycles", 6));
  const double band_ps = o.number("start-band-ps", 30), drift_ps = o.number("start-drift-ps", 1);
  const double spacing_ps = 10, reach_ps = 30, rounding = 0.05;
  if (!o.has("start-edge-ps")) throw std::runtime_error("lockphase starts from --start-edge-ps");
  if (step_cycle < 4 || step_cycle > 1000 || span < 1 || span > 1000 || drift_cycles < 2 || drift_cycles > step_cycle - 1)
    throw std::runtime_error("step cycle, span or drift window out of range");
  if (!(band_ps > 0) || !(drift_ps > 0)) throw std::runtime_error("the start band and drift must be positive");

  LoopConfig config = base(c);
  config.step_ps = step_ps;
  config.step_cycle = step_cycle;
  start_as_transistors(c, config, step_cycle, step_cycle);
  config.cycles = step_cycle + span + 2;
  config.record_edges_from = 0;
  print_settings(c, config);
  print_start(r, config, Start{});
  const double frequency = c.tuning.frequency(c.coarse, c.fine) * (1 + config.offset_ppm * 1e-6);

  // One run a delay against the model's reference, on which the start edge already stands
  struct Trial {
    double delay_ps, drift_ps, spread_ps, correction_ps, worst_ps = 0, rounded_ps = 0;
  };
  std::vector<Trial> trials;
  const int steps = static_cast<int>(std::lround(1 / 1.6e9 / ps / spacing_ps / 2));
  // A release known to within the spread is tried at both ends, and the worse drift counts
  const double release_spread_ps = o.number("release-spread-ps", 0);
  if (o.has("release-spread-ps") && (!o.has("tap0-release-ps") || !(release_spread_ps >= 0)))
    throw std::runtime_error("--release-spread-ps takes a spread of zero or more about --tap0-release-ps");
  std::vector<double> releases = {config.tap0_release};
  if (release_spread_ps > 0) releases = {config.tap0_release - release_spread_ps * ps, config.tap0_release + release_spread_ps * ps};
  for (int k = -steps; k <= steps; ++k) {
    const double delay = k * spacing_ps;
    Trial trial{delay, 0, 0, 0};
    for (const double release : releases) {
      LoopConfig run = config;
      const double phase = config.start_phase + frequency * delay * ps;
      run.start_phase = phase - std::floor(phase);
      run.tap0_release = release;
      const LoopResult result = c.loop.run(run);
      std::vector<double> reference;
      for (const auto& record : result.cycles) reference.push_back(record.ref_edge);
      const double first = result.cycles[0].ideal_time;
      const StepAnswer answer = step_answer(reference, result.edges, 0, first + run.cycles * reference_period,
                                            first + (step_cycle - 0.25) * reference_period, 26 + 11184811.0 / 16777216,
                                            span, drift_cycles);
      double mean = 0, spread = 0;
      for (int n = step_cycle - drift_cycles; n <= step_cycle; ++n) mean += result.cycles[n + table_shift].dco_error / (drift_cycles + 1);
      for (int n = step_cycle - drift_cycles; n <= step_cycle; ++n)
        spread = std::max(spread, std::fabs(result.cycles[n + table_shift].dco_error - mean));
      if (release == releases.front() || std::fabs(answer.drift / ps) > std::fabs(trial.drift_ps)) {
        trial.drift_ps = answer.drift / ps;
        trial.correction_ps = answer.correction / ps;
      }
      trial.spread_ps = std::max(trial.spread_ps, spread / ps);
    }
    trials.push_back(trial);
  }

  // Worst drift within reach, out of the start rule where the spread is
  const int near = static_cast<int>(reach_ps / spacing_ps);
  for (std::size_t k = 0; k < trials.size(); ++k) {
    double worst = 0;
    for (int j = -near; j <= near; ++j) {
      const long i = static_cast<long>(k) + j;
      if (i < 0 || i >= static_cast<long>(trials.size())) {
        worst = INFINITY;
        continue;
      }
      const Trial& t = trials[static_cast<std::size_t>(i)];
      worst = std::max(worst, t.spread_ps <= band_ps ? std::fabs(t.drift_ps) : INFINITY);
    }
    trials[k].worst_ps = worst;
    trials[k].rounded_ps = std::isfinite(worst) ? std::round(worst / rounding) * rounding : INFINITY;
  }
  double least = INFINITY;
  for (const Trial& t : trials) least = std::min(least, t.rounded_ps);
  std::size_t best_first = 0, best_length = 0;
  for (std::size_t k = 0; k < trials.size();) {
    std::size_t end = k;
    while (end < trials.size() && trials[end].rounded_ps == least) ++end;
    if (end - k > best_length) {
      best_first = k;
      best_length = end - k;
    }
    k = end > k ? end : k + 1;
  }
  const Trial& chosen = trials[best_first + (best_length - 1) / 2];

  if (o.has("table")) {
    std::ofstream file(o.text("table"));
    file << "delay_ps drift_ps_per_cycle spread_ps step_correction_ps worst_ps_per_cycle\n";
    for (const Trial& t : trials) file << t.delay_ps << " " << t.drift_ps << " " << t.spread_ps << " " << t.correction_ps << " " << t.worst_ps << "\n";
    if (!file) throw std::runtime_error(o.text("table") + ": cannot write the table");
  }
  r.note("drift and spread of the DCO's own phase over the drift window, as the loop bench's meter takes them");
  r.figure("trials", trials.size(), 0);
  r.figure("reference_delay_ps", chosen.delay_ps, 1);
  r.figure("start_drift_ps_per_cycle", chosen.drift_ps, 3);
  r.figure("start_spread_ps", chosen.spread_ps, 3);
  r.figure("worst_drift_near_ps_per_cycle", chosen.worst_ps, 3);
  r.figure("plateau_ps", best_length * spacing_ps, 0);
  r.figure("step_correction_ps", chosen.correction_ps, 3);
  if (!(chosen.worst_ps <= drift_ps)) {
    r.note("no delay keeps the drift within the start rule 30 ps either side");
    r.fail();
  }
  return 0;
}

// Step response of the DCO's own phase

int step(const Context& c) {
  Report& r = c.report;
  const int settle = 1500, after = 300, before = 200, runs = 8;
  const double step_ps = c.options.number("step-ps", 100);
  std::vector<double> response(after, 0.0);
  LoopConfig config = base(c);
  print_settings(c, config);
  for (int run = 0; run < runs; ++run) {
    config.cycles = settle + after;
    config.start_phase = run / double(runs);
    config.step_ps = step_ps;
    config.step_cycle = settle;
    const LoopResult result = c.loop.run(config);
    double mean = 0;
    for (int n = settle - before; n < settle; ++n) mean += result.cycles[n].dco_error / before;
    for (int i = 0; i < after; ++i) response[i] += (result.cycles[settle + i].dco_error - mean) / ps / runs;
  }
  double final_value = 0;
  for (int i = after - 100; i < after; ++i) final_value += response[i] / 100;
  int tau = -1;
  for (int i = 0; i < after && tau < 0; ++i)
    if (response[i] >= 0.632 * step_ps) tau = i;
  double peak = 0;
  for (double value : response) peak = std::max(peak, value);

  r.note("mean of 8 noiseless runs at start phases k/8, spreading off");
  r.figure("step_ps", step_ps, 1);
  for (int i : {1, 2, 3, 5, 10, 20, 40, 80, 160})
    r.figure("step_dco_phase_" + std::to_string(i) + "_cycles_ps", response[i], 2);
  r.figure("step_correction_10_cycles_ps", response[10] - response[0], 2);
  r.figure("step_final_ps", final_value, 2);
  r.figure("step_overshoot_percent", (peak / step_ps - 1) * 100, 1);
  r.figure("step_63_percent_cycles", tau, 0);
  if (tau > 0) r.figure("step_bandwidth_mhz", 1 / (2 * 3.14159265358979 * tau * reference_period) / 1e6, 3);
  return 0;
}

// Phase transfer

const std::vector<double> sweep_mhz = {0.105, 0.195, 0.3,   0.405, 0.495, 0.555, 0.615, 0.705, 0.795,
                                       0.9,   1.005, 1.2,   1.5,   1.995, 3.0,   4.005, 4.995};
const int transfer_settle = 1500;
const int transfer_window = 2 * triangle_cycles;

// The loop's own wander is not tied to the stimulus, so the ratio is averaged
// over four runs with the sine a quarter period apart and the DCO started at
// four phases, and only the part that follows the stimulus adds up.
struct TapStatistics {
  double products = 0;   // successive half tap sums' products and their squares, over the measured cycles
  double power = 0;
  long cycles = 0;
  double block_products = 0, block_power = 0;   // the same of 12-cycle block sums
};

double transfer_point(const Context& c, LoopConfig config, double frequency, double amplitude_ps,
                      TapStatistics* trims = nullptr) {
  const int runs = 4;
  config.cycles = transfer_settle + transfer_window;
  config.sine_ps = amplitude_ps;
  config.sine_hz = frequency;
  config.sine_cycle = transfer_settle / 2;
  std::complex<double> sum = 0;
  for (int run = 0; run < runs; ++run) {
    config.sine_phase = run * 3.14159265358979323846 / 2;
    config.start_phase = c.options.number("start-phase", 0) + run / double(runs);
    const LoopResult result = c.loop.run(config);
    if (run == 0) write_trace(c, result);
    if (trims) {
      for (std::size_t n = transfer_settle + 1; n < result.cycles.size(); ++n, ++trims->cycles) {
        const int h = result.cycles[n].tap_sum / 2;
        trims->products += h * (result.cycles[n - 1].tap_sum / 2);
        trims->power += h * h;
      }
      double last = 0;
      for (std::size_t n = transfer_settle; n + 12 <= result.cycles.size(); n += 12) {
        double block = 0;
        for (std::size_t m = n; m < n + 12; ++m) block += result.cycles[m].tap_sum;
        if (n > transfer_settle) trims->block_products += block * last;
        trims->block_power += block * block;
        last = block;
      }
    }
    std::vector<double> x, s, t;
    for (const auto& record : result.cycles) {
      x.push_back(record.dco_error);
      s.push_back(record.stimulus);
      t.push_back(record.ideal_time);
    }
    const auto dco = tone(x, t, frequency, transfer_settle, x.size());
    const auto reference = tone(s, t, frequency, transfer_settle, s.size());
    sum += dco / reference;
  }
  return std::abs(sum) / runs;
}

std::vector<TransferPoint> transfer_sweep(const Context& c, const LoopConfig& config, double amplitude_ps,
                                          const std::vector<double>& frequencies_mhz, TapStatistics* trims = nullptr) {
  std::vector<TransferPoint> sweep;
  for (double mhz : frequencies_mhz)
    sweep.push_back({mhz * 1e6, transfer_point(c, config, mhz * 1e6, amplitude_ps, trims)});
  return sweep;
}

int transfer(const Context& c) {
  Report& r = c.report;
  LoopConfig config = base(c);
  print_settings(c, config);
  const bool noise = c.options.number("noise", 0) != 0;
  if (noise) config.noise = NoiseSwitches{true, true, true, true, true};
  const std::string tag = noise ? placeholder_tag(c.params, config.noise) : "";
  r.note(noise ? "device noise on" : "noiseless runs, the detector's own pattern only");

  // Start cycles: the host's writes moved by 0 to starts - 1 reference cycles
  const double starts_option = c.options.number("starts", 1);
  if (!(starts_option >= 1 && starts_option <= 64 && starts_option == std::floor(starts_option)))
    throw std::runtime_error("--starts takes a whole number from 1 to 64");
  const int starts = static_cast<int>(starts_option);
  if (starts > 1 && !config.digital) throw std::runtime_error("--starts needs --logic digital");
  const std::vector<HostWrite> writes = config.host_writes;

  if (starts > 1) r.note("every case from " + std::to_string(starts) + " start cycles, the host writes moved by 0 to " +
                         std::to_string(starts - 1) + " reference cycles");

  double low = INFINITY, high = -INFINITY, peaking = -INFINITY;
  std::vector<double> cases;
  for (bool spread : {false, true})
    for (double amplitude : {5.0, 20.0}) {
      if (c.options.has("only") && c.options.text("only") != (spread ? "on" : "off")) continue;
      config.spread = spread;
      const std::string name = std::string(spread ? "spread_on_model_triangle" : "spread_off") + "_" +
                               std::to_string(static_cast<int>(amplitude)) + "ps";
      if (spread) r.note("triangle driven by the model in the spread_on cases");
      double case_low = INFINITY, case_high = -INFINITY, case_peaking = -INFINITY;
      for (int start = 0; start < starts; ++start) {
        config.host_writes = writes;
        for (auto& write : config.host_writes) write.time += start * reference_period;
        const std::string suffix = starts > 1 ? "_start_" + std::to_string(start) : "";
        TapStatistics trims;
        const auto sweep = transfer_sweep(c, config, amplitude, sweep_mhz, &trims);
        r.figure("tap_correlation_" + name + suffix, trims.products / trims.power, 3);
        r.figure("block_correlation_" + name + suffix, trims.block_products / trims.block_power, 3);
        for (const auto& point : sweep) {
          std::ostringstream label;
          label << "transfer_" << name << suffix << "_" << std::fixed << std::setprecision(3) << point.frequency / 1e6
                << "mhz_db";
          r.figure(label.str(), 20 * std::log10(point.magnitude), 2);
        }
        const double bw = bandwidth(sweep) / 1e6, pk = peaking_db(sweep);
        r.figure("bandwidth_" + name + suffix + tag + "_mhz", bw, 3);
        r.figure("peaking_" + name + suffix + tag + "_db", pk, 2);
        cases.push_back(bw);
        if (std::isnan(bw)) case_low = NAN;
        if (!std::isnan(case_low)) case_low = std::min(case_low, bw);
        case_high = std::max(case_high, bw);
        case_peaking = std::isnan(pk) || std::isnan(case_peaking) ? NAN : std::max(case_peaking, pk);
      }
      if (starts > 1) {
        r.figure("bandwidth_" + name + "_low" + tag + "_mhz", case_low, 3);
        r.figure("bandwidth_" + name + "_high" + tag + "_mhz", case_high, 3);
        r.figure("peaking_" + name + "_worst" + tag + "_db", case_peaking, 2);
      }
      if (!std::isnan(low)) low = std::isnan(case_low) ? NAN : std::min(low, case_low);
      high = std::max(high, case_high);
      peaking = std::isnan(case_peaking) || std::isnan(peaking) ? NAN : std::max(peaking, case_peaking);
    }
  r.note("bandwidth_mhz is the lowest of the four cases, the one nearest the floor");
  r.figure("bandwidth" + tag + "_mhz", low, 3);
  r.figure("bandwidth_low" + tag + "_mhz", low, 3);
  r.figure("bandwidth_high" + tag + "_mhz", high, 3);
  r.note("bandwidth_worst_mhz is the case nearest an end of the specification's 0.5 to 2 MHz, by ratio");
  r.figure("bandwidth_worst" + tag + "_mhz", worst_bandwidth(cases, 0.5, 2.0), 3);
  r.figure("peaking" + tag + "_db", peaking, 2);
  return 0;
}

// Integrated jitter, 1 to 100 MHz, from the DCO's own edges

const int jitter_settle = 1500;
const int jitter_record = 20000;

double jitter_run(const Context& c, LoopConfig config, std::vector<double>* bands = nullptr, int record = jitter_record,
                  std::vector<SpectrumPoint>* spectrum = nullptr, int* exchanges = nullptr) {
  config.cycles = jitter_settle + record + 2;
  config.record_edges_from = jitter_settle;
  config.record_edges_to = jitter_settle + record;
  const LoopResult result = c.loop.run(config);
  if (exchanges) *exchanges = result.bit_swaps;
  const auto errors = edge_errors(result, jitter_settle);
  if (spectrum) *spectrum = phase_noise(errors, result.nominal_frequency, result.nominal_frequency, 100e3, 100e6, 10);
  if (bands) {
    const double edges[] = {1e6, 2e6, 5e6, 10e6, 20e6, 100e6};
    for (int i = 0; i < 5; ++i) bands->push_back(band_rms(errors, result.nominal_frequency, edges[i], edges[i + 1]));
  }
  return band_rms(errors, result.nominal_frequency, 1e6, 100e6);
}

// Phase noise of each run of the jitter scenario, one column a run, L(f) in dBc/Hz; each source alone
// also carries the loop's own pattern, which is the deterministic column
void write_spectra(const std::string& file,
                   const std::vector<std::pair<std::string, std::vector<SpectrumPoint>>>& spectra) {
  std::ofstream out(file);
  if (!out) throw std::runtime_error("cannot write " + file);
  out << "frequency_hz";
  for (const auto& run : spectra) out << " " << run.first << "_dbc_hz";
  out << "\n";
  const std::size_t rows = spectra.front().second.size();
  for (const auto& run : spectra)
    if (run.second.size() != rows) throw std::runtime_error("spectra of unequal length");
  for (std::size_t i = 0; i < rows; ++i) {
    out << spectra.front().second[i].frequency;
    for (const auto& run : spectra) out << " " << run.second[i].dbc_hz;
    out << "\n";
  }
  if (!out) throw std::runtime_error("cannot write " + file);
}

int jitter(const Context& c) {
  Report& r = c.report;
  LoopConfig config = base(c);
  print_settings(c, config);
  const Params& p = c.params;
  r.note("deterministic figures come from noiseless runs and are not random jitter");
  const bool one_mode = c.options.has("spread");
  for (bool spread : {false, true}) {
    if (one_mode && spread != (c.options.number("spread", 0) != 0)) continue;
    config.spread = spread;
    const std::string mode = spread ? "spread_on" : "spread_off";
    if (spread) r.note("triangle driven by the model in the spread_on figures");

    config.noise = NoiseSwitches{};
    std::vector<double> bands;
    std::vector<std::pair<std::string, std::vector<SpectrumPoint>>> spectra;
    const bool spectrum = c.options.has("spectrum");
    spectra.emplace_back("deterministic", std::vector<SpectrumPoint>{});
    int exchanges = 0;
    const double deterministic =
        jitter_run(c, config, &bands, jitter_record, spectrum ? &spectra.back().second : nullptr, &exchanges);
    r.figure("jitter_deterministic_" + mode + "_ps", deterministic / ps, 3);
    r.figure("probe_exchanges_deterministic_" + mode, exchanges, 0);
    const char* band_names[] = {"1_2", "2_5", "5_10", "10_20", "20_100"};
    for (int i = 0; i < 5; ++i)
      r.figure("jitter_deterministic_" + mode + "_" + band_names[i] + "mhz_ps", bands[i] / ps, 3);
    if (c.options.number("quick", 0) != 0) continue;

    struct Source {
      const char* name;
      NoiseSwitches switches;
    };
    const Source sources[] = {{"dco_white", {true, false, false, false, false}},
                              {"dco_flicker", {false, true, false, false, false}},
                              {"refbuf", {false, false, true, false, false}},
                              {"saff", {false, false, false, true, false}},
                              {"divider", {false, false, false, false, true}}};
    for (const auto& source : sources) {
      if (one_mode) break;
      config.noise = source.switches;
      spectra.emplace_back(source.name, std::vector<SpectrumPoint>{});
      const double alone = jitter_run(c, config, nullptr, jitter_record, spectrum ? &spectra.back().second : nullptr);
      const std::string tag = placeholder_tag(p, source.switches);
      r.figure("jitter_with_" + std::string(source.name) + "_" + mode + tag + "_ps", alone / ps, 3);
      const double excess = alone * alone - deterministic * deterministic;
      r.figure("jitter_share_" + std::string(source.name) + "_" + mode + tag + "_ps",
               (excess >= 0 ? 1 : -1) * std::sqrt(std::abs(excess)) / ps, 3);
    }
    config.noise = NoiseSwitches{true, true, true, true, true};
    spectra.emplace_back("total", std::vector<SpectrumPoint>{});
    const double total = jitter_run(c, config, nullptr, jitter_record, spectrum ? &spectra.back().second : nullptr, &exchanges);
    r.figure("jitter_total_" + mode + placeholder_tag(p, config.noise) + "_ps", total / ps, 3);
    r.figure("probe_exchanges_total_" + mode, exchanges, 0);
    if (spectrum) write_spectra(c.options.text("spectrum") + "-" + mode + ".txt", spectra);
  }
  return 0;
}

// Model checks

int bits(const Context& c) {
  Report& r = c.report;
  LoopConfig config = base(c);
  print_settings(c, config);
  long violations = 0, captures = 0, swaps = 0;
  for (bool spread : {false, true}) {
    config.spread = spread;
    config.cycles = 3000;
    const LoopResult result = c.loop.run(config);
    violations += result.bit_violations;
    captures += result.bit_captures;
    swaps += result.bit_swaps;
  }
  r.note("spreading off and on, 3000 cycles each, triangle driven by the model when on");
  r.figure("bit_use_captures", captures, 0);
  r.figure("bit_use_violations", violations, 0);
  r.figure("bit_use_probe_swaps", swaps, 0);
  if (captures < 4 * 2 * 2900) r.fail();
  return violations == 0 ? 0 : 1;
}

// The spectrum takes the first 2^k DCO edges, so 20,000 cycles give 164 us and a scatter of the
// estimate between start phases of 2 to 3 % rms, which alone makes a spread over eight states of
// 6 to 8 %. Four times the record halves that scatter.
const int relock_jitter_record = 80000;

int relock(const Context& c) {
  Report& r = c.report;
  LoopConfig config = base(c);
  print_settings(c, config);
  std::vector<double> bandwidths, jitters;
  for (unsigned state = 0; state < 8; ++state) {
    config.force_line_cycle = 3;
    config.force_line_bits = state;
    const double bw = bandwidth(transfer_sweep(c, config, 20, sweep_mhz)) / 1e6;
    const double j = jitter_run(c, config, nullptr, relock_jitter_record) / ps;
    LoopConfig short_run = config;
    short_run.cycles = 100;
    const LoopResult release = c.loop.run(short_run);
    r.text("relock_state_" + std::to_string(state) + "_corrections_cycles",
           std::to_string(release.release_corrections[1]) + "," + std::to_string(release.release_corrections[2]) + "," +
               std::to_string(release.release_corrections[3]));
    r.figure("relock_state_" + std::to_string(state) + "_bandwidth_spread_off_20ps_mhz", bw, 3);
    r.figure("relock_state_" + std::to_string(state) + "_jitter_deterministic_spread_off_ps", j, 3);
    bandwidths.push_back(bw);
    jitters.push_back(j);
  }
  auto spread = [](const std::vector<double>& v) {
    double low = INFINITY, high = -INFINITY, sum = 0;
    for (double x : v) low = std::min(low, x), high = std::max(high, x), sum += x;
    return (high - low) / (sum / v.size()) * 100;
  };
  r.note("line[0] forced after the three clk_logic edges that start the release, bits 0 to 2 of the state");
  r.figure("relock_bandwidth_spread_percent", spread(bandwidths), 2);
  r.figure("relock_jitter_spread_percent", spread(jitters), 2);
  return 0;
}


// Digital top

// The gain registers hold the gains at the gain reference span of 15 counts, the fine range that a
// 150-cycle gate counts at this fine step
const int gain_reference_span = 15;
const double gain_reference_step_hz = gain_reference_span * 16 * reference_frequency / (150 * 1023.0);

enum Address { control = 0x00, mode = 0x01, kp_track = 0x06, ki_track = 0x07, filter = 0x0a };

// Reset values of those registers in sscg_digital
const int reset_kp_track = 86, reset_ki_track = 76, reset_filter = 0x0824, reset_mode = 0x113;

// Register values for the options, as a host writes them
struct Registers {
  int kp = 0, ki = 0, iir = 0, dither = 0, threshold = 0;
  bool fir = true;
};

Registers registers(const Context& c) {
  const Options& o = c.options;
  Registers r;
  if (o.has("kp-hz") + o.has("kp") + o.has("kp-track") > 1 || o.has("ki-hz") + o.has("ki") + o.has("ki-track") > 1)
    throw std::runtime_error("give each gain one way only");
  r.kp = static_cast<int>(std::lround(o.has("kp-hz") ? 16 * o.number("kp-hz", 0) / gain_reference_step_hz
                                      : o.has("kp-track") ? o.number("kp-track", 0)
                                                          : 16 * o.number("kp", 3.5)));
  r.ki = static_cast<int>(std::lround(o.has("ki-hz") ? 4096 * o.number("ki-hz", 0) / gain_reference_step_hz
                                      : o.has("ki-track") ? o.number("ki-track", 0)
                                                          : 4096 * o.number("ki", 1.0 / 64)));
  r.iir = static_cast<int>(o.number("iir", 3));
  r.dither = static_cast<int>(o.number("dither", 25));
  r.threshold = static_cast<int>(o.number("threshold", 2));
  r.fir = o.number("fir", 1) != 0;
  if (r.kp < 1 || r.kp > 1023 || r.ki < 0 || r.ki > 1023) throw std::runtime_error("gains outside the logic's kp and ki ranges");
  if (r.iir < 0 || r.iir > 7 || r.dither < 8 || r.dither > 25) throw std::runtime_error("IIR shift or dither shift outside its range");
  if (r.threshold < 0 || r.threshold > 3 || o.number("threshold", 2) != r.threshold)
    throw std::runtime_error("--threshold takes a whole number from 0 to 3");
  return r;
}

// A cold start of the digital top: reset released at time zero with the enable up, the DCO running
// after the bias and DCO start-up, and the settings written and applied from 50 ns on
LoopConfig digital_base(const Context& c, bool spread) {
  const Options& o = c.options;
  if (o.number("compensate", 0) != 0) throw std::runtime_error("the digital top corrects the release itself");
  LoopConfig config;
  config.digital = true;
  config.stagger = o.number("stagger", 0) != 0;
  config.dco_start = (c.params.get("bias_startup_ns") + c.params.get("dco_startup_ns")) * 1e-9;
  const Registers r = registers(c);
  const int mode_word = (spread ? 1 : 0) | (r.fir ? 2 : 0) | 0x10 | 0x100;
  const int filter_word = r.iir | r.threshold << 4 | r.dither << 8;
  const double at = 50e-9;

  // Only the registers that differ from the logic's reset values are written, so that with the
  // chosen settings and spreading on the product runs from reset alone
  config.host_writes.clear();
  if (r.kp != reset_kp_track) config.host_writes.push_back({at, kp_track, r.kp});
  if (r.ki != reset_ki_track) config.host_writes.push_back({at, ki_track, r.ki});
  if (filter_word != reset_filter) config.host_writes.push_back({at, filter, filter_word});
  if (mode_word != reset_mode) config.host_writes.push_back({at, mode, mode_word});
  if (!config.host_writes.empty()) config.host_writes.push_back({at, control, 1});
  return config;
}

void print_registers(const Context& c, const LoopConfig& config) {
  Report& r = c.report;
  const Registers g = registers(c);
  r.text("params", c.params.origin());
  r.text("logic", "sscg_digital");
  r.figure("register_kp_track", g.kp, 0);
  r.figure("register_ki_track", g.ki, 0);
  r.figure("register_iir_shift", g.iir, 0);
  r.figure("register_dither_shift", g.dither, 0);
  r.figure("register_threshold_width", g.threshold, 0);
  r.figure("fir_mode", g.fir, 0);
  r.figure("stagger", config.stagger, 0);
  r.figure("dco_start_ns", config.dco_start * 1e9, 1);
  r.figure("register_writes", static_cast<double>(config.host_writes.size()), 0);
}

// Cycle table of a digital run, for --trace FILE
void write_trace(const Context& c, const LoopResult& result) {
  if (!c.options.has("trace")) return;
  std::ofstream file(c.options.text("trace"));
  if (!file) throw std::runtime_error(c.options.text("trace") + ": cannot write the trace");
  file << "cycle time_us present lock loop_ready gate fine tap_sum fraction dco_error_ps early\n";
  for (std::size_t n = 0; n < result.cycles.size(); ++n) {
    const CycleRecord& record = result.cycles[n];
    file << n << " " << record.ideal_time * 1e6 << " " << record.present << " " << record.lock << " " << record.loop_ready
         << " " << record.monitor_gate << " " << record.fine << " " << record.tap_sum << " " << record.fraction << " "
         << record.dco_error / ps << " " << record.early[0] << record.early[1] << record.early[2] << record.early[3] << "\n";
  }
}

std::vector<int> lock_record(const LoopResult& result) {
  std::vector<int> lock;
  for (const auto& record : result.cycles) lock.push_back(record.lock);
  return lock;
}

// Cold lock including the band search, from reset release, the first reference edge from which
// lock stays high to the end of the run
const int cold_cycles = 6000;
const int cold_hold = 600;

double cold_lock_time(const LoopResult& result) {
  const int rise = lock_rise_cycle(lock_record(result), cold_hold);
  return rise < 0 ? NAN : result.cycles[rise].ideal_time;
}

// The worst of the sixteen cold starts (eight start phases, spreading on and off) with every DCO
// frequency moved by offset_ppm; each case's figures are printed when named is set
double cold_worst(const Context& c, double offset_ppm, bool named) {
  Report& r = c.report;
  double worst = -INFINITY;
  for (const bool spread : {true, false})
    for (int phase = 0; phase < 8; ++phase) {
      LoopConfig config = digital_base(c, spread);
      config.offset_ppm = offset_ppm;
      config.start_phase = phase / 8.0;
      config.dco_start += phase * reference_period / 8;
      config.cycles = cold_cycles;
      if (c.options.has("only") && c.options.text("only") != (spread ? "on" : "off")) continue;
      const LoopResult result = c.loop.run(config);
      const double time = cold_lock_time(result);
      const std::string name = std::string(spread ? "spread_on" : "spread_off") + "_phase_" + std::to_string(phase);
      if (result.cal_fail) r.note("cal_fail set in " + name + " at " + std::to_string(offset_ppm) + " ppm"), r.fail();
      worst = std::isnan(time) || std::isnan(worst) ? NAN : std::max(worst, time);
      if (!named) continue;
      if (phase == 0) write_trace(c, result);
      r.figure("cold_lock_" + name + "_us", time * 1e6, 3);
      r.figure("cold_band_" + name, result.band, 0);
      r.figure("cold_loop_start_" + name + "_us",
               result.loop_ready_cycle < 0 ? NAN : result.cycles[result.loop_ready_cycle].ideal_time * 1e6, 3);
    }
  return worst;
}

int cold(const Context& c) {
  Report& r = c.report;
  print_registers(c, digital_base(c, true));
  const double worst = cold_worst(c, c.options.number("offset-ppm", 0), true);
  r.note("from reset release with the enable up, DCO start-up included; lock held to the end of 100 us");
  r.figure("cold_lock_us", worst * 1e6, 3);
  return 0;
}

// Cold lock over the DCO's place within a count of the calibration's gates: every DCO frequency
// moved from -5000 to +5000 ppm in 100 ppm steps, which spans more than one count of the 64-cycle
// search gate (0.94 %) and of the 150-cycle fine-range gates (0.4 %)
const int place_steps = 100;
const double place_spread_ppm = 5000;
const double cold_limit = 25e-6;

int coldplace(const Context& c) {
  Report& r = c.report;
  print_registers(c, digital_base(c, true));
  double worst = -INFINITY, worst_offset = NAN;
  int over = 0;
  for (int step = 0; step <= place_steps; ++step) {
    const double offset = -place_spread_ppm + 2 * place_spread_ppm * step / place_steps;
    const double time = cold_worst(c, offset, false);
    r.figure("cold_place_" + std::to_string(static_cast<int>(std::lround(offset))) + "_ppm_us", time * 1e6, 3);
    if (std::isnan(time) || time > cold_limit) ++over;
    if (!std::isnan(worst) && (std::isnan(time) || time > worst)) worst_offset = offset;
    worst = std::isnan(time) || std::isnan(worst) ? NAN : std::max(worst, time);
  }
  r.note("worst of sixteen cold starts at each DCO place, from reset release, DCO start-up included");
  r.figure("cold_place_tables", place_steps + 1, 0);
  r.figure("cold_place_over_25us", over, 0);
  r.figure("cold_place_worst_offset_ppm", worst_offset, 0);
  r.figure("cold_place_worst_us", worst * 1e6, 3);
  return 0;
}

// Relock after a reference dropout with the codes held, timed from the reference's return by the
// relock rule of the model's documentation. The clk domain stops with the reference, so the
// modulator and the triangle resume where they stopped, and the grid after the return leaves the
// missing cycles out.
const double dropout_length = 10e-6;
const int relock_record = 1200;

// Phases and lock of cycles [from, to), the grid moved back by skipped cycles of DCO phase
PhaseRecord phase_record(const LoopResult& result, int from, int to, double skipped) {
  PhaseRecord record;
  for (int n = from; n < to; ++n) {
    record.dco_phase.push_back(result.cycles[n].dco_phase);
    record.grid_phase.push_back(result.cycles[n].ideal_phase - skipped);
    record.lock.push_back(result.cycles[n].lock);
  }
  return record;
}

int dropout(const Context& c) {
  Report& r = c.report;
  const RelockRule rule;
  std::vector<double> times;
  bool first = true;
  for (const bool spread : {false, true})
    for (int phase = 0; phase < 4; ++phase) {
      const std::string name = std::string(spread ? "spread_on" : "spread_off") + "_phase_" + std::to_string(phase);
      if (c.options.has("only") && c.options.text("only") != name) continue;
      LoopConfig config = digital_base(c, spread);
      if (first) print_registers(c, config), first = false;
      config.start_phase = phase / 4.0;
      const int stop = 4500 + 500 * phase;
      config.reference_stop = 2e-9 + (stop - 0.5) * reference_period;
      config.reference_restart = config.reference_stop + dropout_length;
      const int back = static_cast<int>(std::ceil((config.reference_restart - 2e-9) / reference_period));
      config.cycles = back + relock_record;

      const LoopResult result = c.loop.run(config);
      write_trace(c, result);
      int missing = 0;
      for (const auto& record : result.cycles) missing += !record.present;
      const double skipped = result.cycles[back].ideal_phase - result.cycles[stop].ideal_phase;
      const PhaseRecord before = phase_record(result, stop - rule.hold, stop, 0);
      const PhaseRecord after = phase_record(result, back, back + relock_record, skipped);

      // For reference, the same rule on the same run without the dropout, from the cycle it would have stopped on
      LoopConfig still = config;
      still.reference_stop = still.reference_restart = NAN;
      still.cycles = stop + relock_record;
      const LoopResult undisturbed = c.loop.run(still);
      const int steady = relock_cycle(phase_record(undisturbed, stop - rule.hold, stop, 0),
                                      phase_record(undisturbed, stop, stop + relock_record, 0),
                                      undisturbed.nominal_frequency, rule);
      if (c.options.has("trace")) {
        std::ofstream file(c.options.text("trace") + ".relock");
        file << "cycle_after_return error_ps lock tap_sum fine\n" << std::fixed << std::setprecision(2);
        for (int m = 0; m < relock_record; ++m)
          file << m << " " << (after.grid_phase[m] - after.dco_phase[m]) / result.nominal_frequency / ps << " "
               << after.lock[m] << " " << result.cycles[back + m].tap_sum << " " << result.cycles[back + m].fine << "\n";
      }
      double time = NAN;
      if (!result.cycles[stop - 1].lock)
        r.note("lock was not up before the dropout in " + name);
      else if (missing != back - stop || !result.cycles[back].present || result.cycles[back - 1].present)
        r.note("the dropout is not " + std::to_string(back - stop) + " cycles in " + name);
      else {
        const int settled = relock_cycle(before, after, result.nominal_frequency, rule);
        if (settled >= 0) time = settled * reference_period;
      }
      r.figure("relock_" + name + "_us", time * 1e6, 3);
      const int rise = lock_rise_cycle(after.lock, rule.hold);
      r.figure("relock_lock_only_" + name + "_us", rise < 0 ? NAN : rise * reference_period * 1e6, 3);
      // Not a row, so a run that never settles prints none rather than nan
      std::ostringstream without;
      without << std::fixed << std::setprecision(3) << steady * reference_period * 1e6;
      r.text("relock_without_dropout_" + name + "_us", steady < 0 ? "none" : without.str());
      times.push_back(time);
    }
  r.note("10 us reference dropout after cold lock; timed from the reference's return to lock held 600 cycles, "
         "the 32-cycle frequency within 100 ppm and the 32-cycle DCO phase back in its band from before, plus 10 ps");
  r.figure("relock_us", latest_time(times) * 1e6, 3);
  return 0;
}

// Triangle tracking over ten periods from the first top after lock, with the feed gain 20 % low
// and high once calibrated, against the ideal triangle; peak power reduction of the calibrated run
// The triangle starts with the loop, up to about 1,130 cycles after reset once the DCO's start-up is
// counted, and the first top after lock comes a period later, so the lead is 3,600 cycles
const int triangle_periods = 10;
const int triangle_lead = 3600;

int spread(const Context& c) {
  Report& r = c.report;
  double worst = -INFINITY;
  bool first = true;
  for (const double scale : {0.8, 1.2, 1.0}) {
    LoopConfig config = digital_base(c, true);
    if (first) print_registers(c, config), first = false;
    config.feed_trim_scale = scale;
    config.cycles = triangle_lead + triangle_periods * triangle_cycles + 64;
    const LoopResult result = c.loop.run(config);
    if (scale == 0.8) write_trace(c, result);
    std::vector<double> fraction, phase;
    for (const auto& record : result.cycles) {
      fraction.push_back(record.fraction);
      phase.push_back(record.dco_phase);
    }
    // The first clk edge finds the logic still in reset, so the fraction is the top's from there
    fraction[0] = fraction[1];
    std::size_t start = 0;
    const auto ideal = ideal_triangle_phase(fraction, start);
    const auto lock = lock_record(result);
    int rise = static_cast<int>(lock.size());
    while (rise > 0 && lock[rise - 1]) --rise;
    std::size_t from = start - 1;
    while (from < static_cast<std::size_t>(rise)) from += triangle_cycles;
    const std::size_t to = from + triangle_periods * triangle_cycles;
    const std::string name = scale == 1 ? "calibrated" : scale < 1 ? "feed_low_20pct" : "feed_high_20pct";
    if (to >= phase.size()) {
      r.note("lock did not hold from a top early enough for ten periods in " + name);
      r.figure("triangle_error_" + name + "_ppm", NAN);
      worst = NAN;
      continue;
    }
    const double error = triangle_error_ppm(phase, ideal, from, to + 1, 32);
    r.figure("triangle_error_" + name + "_ppm", error, 1);
    r.figure("triangle_from_cycle_" + name, from, 0);
    if (scale == 1) {
      const std::vector<double> carrier(phase.begin() + from, phase.begin() + to);
      r.figure("ppr_db", peak_power_reduction_db(carrier, reference_frequency, 100e3), 2);
    } else {
      worst = std::isnan(worst) ? NAN : std::max(worst, error);
    }
  }
  r.note("32-cycle averages over ten periods from the first top with lock held to the end");
  r.figure("triangle_error_ppm", worst, 1);
  return 0;
}

// Monitor reading of the locked DCO, spreading off, over the default 2048-cycle gate, against the
// DCO's own mean frequency over the gate's reference cycles
int monitor(const Context& c) {
  Report& r = c.report;
  double worst = 0;
  bool first = true;
  for (int phase = 0; phase < 4; ++phase) {
    LoopConfig config = digital_base(c, false);
    if (first) print_registers(c, config), first = false;
    config.start_phase = phase / 4.0;
    config.host_writes.push_back({30e-6 + phase * 0.37e-6, control, 2});
    config.cycles = 1800 + 2048 + 300;
    const LoopResult result = c.loop.run(config);
    if (phase == 0) write_trace(c, result);
    // The host's gate is the last one; the calibration's come before it
    int close = config.cycles;
    while (close > 0 && !result.cycles[close - 1].monitor_gate) --close;
    int open = close;
    while (open > 0 && result.cycles[open - 1].monitor_gate) --open;
    if (close == 0) open = -1;
    const std::string name = "phase_" + std::to_string(phase);
    double error = NAN;
    if (open < 0 || close - open != 2048 || result.monitor_count <= 0 || (result.monitor_status & 0x30))
      r.note("no clean 2048-cycle gate in " + name + ": cycles " + std::to_string(open) + " to " + std::to_string(close) +
             ", count " + std::to_string(result.monitor_count) + ", status " + std::to_string(result.monitor_status));
    else if (!result.cycles[open - 1].loop_ready)
      r.note("the loop was not running when the gate opened in " + name);
    else {
      const double reading = result.monitor_count * 16 * reference_frequency / 2048;
      const double dco = (result.cycles[close].dco_phase - result.cycles[open].dco_phase) / (2048 * reference_period);
      error = (reading / dco - 1) * 100;
      r.figure("monitor_count_" + name, result.monitor_count, 0);
      r.figure("monitor_dco_" + name + "_mhz", dco / 1e6, 4);
    }
    r.figure("monitor_error_" + name + "_pct", error, 4);
    worst = std::isnan(error) || std::isnan(worst) ? NAN : std::max(worst, std::abs(error));
  }
  r.figure("monitor_error_pct", worst, 4);
  return 0;
}

}  // namespace

int run_model(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& error) {
  if (arguments.empty() || arguments[0] == "--help") {
    (arguments.empty() ? error : out) << usage;
    return arguments.empty() ? 2 : 0;
  }
  try {
    const Options options(arguments);
    const Params params = Params::read(options.text("params"));
    require_keys(params);
    DcoTuning tuning(params);
    if (options.has("frequency-hz") || options.has("fine-gain-hz")) {
      if (!options.has("frequency-hz") || !options.has("fine-gain-hz") || !options.has("coarse") || !options.has("fine"))
        throw std::runtime_error("--frequency-hz and --fine-gain-hz go together, with --coarse and --fine");
      tuning.pin(static_cast<int>(options.number("coarse", 0)), static_cast<int>(options.number("fine", 0)),
                 options.number("frequency-hz", 0), options.number("fine-gain-hz", 0));
    }
    const Loop loop(params, tuning);
    Report report(out);
    Context context{options, params, tuning, loop, report};

    int coarse = 0, fine = 0;
    tuning.nearest_codes(ratio_top * reference_frequency, coarse, fine);
    for (const char* name : {"coarse", "fine", "kp-track", "ki-track", "step-cycle", "step-cycles", "iir", "dither", "threshold", "seed", "cycles"})
      if (options.has(name) && options.number(name, 0) != std::floor(options.number(name, 0)))
        throw std::runtime_error(std::string("--") + name + " takes a whole number");
    context.coarse = static_cast<int>(options.number("coarse", coarse));
    context.fine = static_cast<int>(options.number("fine", fine));
    if (context.coarse < 0 || context.coarse > 63 || context.fine < 0 || context.fine > 1023)
      throw std::runtime_error("preload codes out of range");
    context.fine_step = tuning.calibrated_fine_step(context.coarse, reference_frequency);

    const auto start = std::chrono::steady_clock::now();
    const std::string& scenario = arguments[0];
    if (options.has("logic") && options.text("logic") == "digital" &&
        (scenario == "replay" || scenario == "tenstep" || scenario == "whole" || scenario == "lockphase" ||
         scenario == "relock"))
      throw std::runtime_error("the " + scenario + " scenario runs on the core alone");
    report.text("scenario", scenario);
    report.text("run", "model");
    int status = 0;
    if (scenario == "replay") status = replay(context);
    else if (scenario == "step") status = step(context);
    else if (scenario == "tenstep") status = tenstep(context);
    else if (scenario == "whole") status = whole(context);
    else if (scenario == "lockphase") status = lockphase(context);
    else if (scenario == "transfer") status = transfer(context);
    else if (scenario == "jitter") status = jitter(context);
    else if (scenario == "bits") status = bits(context);
    else if (scenario == "relock") status = relock(context);
    else if (scenario == "cold") status = cold(context);
    else if (scenario == "coldplace") status = coldplace(context);
    else if (scenario == "dropout") status = dropout(context);
    else if (scenario == "spread") status = spread(context);
    else if (scenario == "monitor") status = monitor(context);
    else throw std::runtime_error("unknown scenario '" + scenario + "'");
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    report.figure("run_time_s", seconds, 1);
    // A failed check exits 1; a run that ended with every figure printed but some not finite exits 3,
    // so that a caller can tell a figure the run could not form from a run that failed
    if (report.failed()) {
      error << "sscg_model: a check could not run\n";
      return 1;
    }
    if (status != 0) return status;
    if (report.not_finite()) {
      error << "sscg_model: a figure is not finite\n";
      return 3;
    }
    return 0;
  } catch (const std::exception& failure) {
    error << "sscg_model: " << failure.what() << "\n";
    return 1;
  }
}

}  // namespace model
