#include "loopmeas.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "measure.hpp"
#include "wrdata.hpp"

namespace measure {

namespace {

const double undefined = std::numeric_limits<double>::quiet_NaN();
const double target_default = 80.0 / 3.0 * 60e6;
const std::size_t frequency_cycles = 32;
const std::size_t step_cycles = 10;
const double lock_ppm_limit = 100;

// The codes change on the reference's falling edge, so 1 ns before the
// rising edge they have long settled and have not yet reacted to it.
const double fine_sample_lead = 1e-9;

const char* const usage =
    "usage: loopmeas --wave FILE --ref COLUMN --taps COLUMN,... --vdd VOLTS [options]\n"
    "  --vth VOLTS            logic threshold (default vdd/2)\n"
    "  --clk COLUMN[,COLUMN]  DCO clock, or two tank columns crossing through zero\n"
    "  --target HZ            output frequency target (default 26.667 x 60 MHz)\n"
    "  --lock COLUMN          lock flag\n"
    "  --supply COLUMN        supply current, negative when sourcing\n"
    "  --power-window T1,T2   power window (default the last 32 reference cycles)\n"
    "  --step-time SECONDS    phase step\n"
    "  --band-ps PS           settling band of the tap-averaged phase error, averaged over\n"
    "                         --settle-span cycles (default 3), about its last-32-cycle mean\n"
    "  --fine COLUMN,...      fine code bits, LSB first\n"
    "  --table FILE           phase-error table per reference cycle\n";

const std::set<std::string> known_options = {
    "wave", "ref", "taps", "vdd", "vth", "clk", "target", "lock", "supply",
    "power-window", "step-time", "band-ps", "settle-span", "fine", "table"};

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
  void figure(const std::string& name, double value, int digits = 6) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    text_ << name << " = " << (std::isnan(value) ? "nan" : buffer) << "\n";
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

void write_table(const std::string& path, const std::vector<Cycle>& cycles,
                 const std::vector<Signal>& errors, const Signal& mean_error,
                 const std::vector<long>& codes) {
  std::ofstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot write");
  file.precision(12);

  file << "cycle time_s";
  for (std::size_t j = 0; j < errors.size(); ++j) file << " e" << j << "_ps";
  file << " mean_ps" << (codes.empty() ? "" : " fine") << "\n";

  for (std::size_t k = 0; k < cycles.size(); ++k) {
    file << k << " " << cycles[k].edge;
    for (const auto& tap : errors) file << " " << tap[k] * 1e12;
    file << " " << mean_error[k] * 1e12;
    if (!codes.empty()) file << " " << codes[k];
    file << "\n";
  }
  if (!file) throw std::runtime_error(path + ": write failed");
}

std::string measure_loop(const Options& options) {
  Report report;
  const Waveform wave = read_wrdata(options.text("wave"));
  const Signal& time = wave.time();
  const double vdd = options.number("vdd");
  const double threshold = options.has("vth") ? options.number("vth") : vdd / 2;

  // Reference cycles
  const Signal reference = crossings(time, wave.column(options.text("ref")), threshold, Direction::rising);
  const std::vector<Cycle> cycles = reference_cycles(reference, time.front(), time.back());
  if (cycles.empty()) throw std::runtime_error("no whole reference cycle in the record");
  report.count("ref_cycles", static_cast<long>(cycles.size()));

  // Tap phase errors and slips
  std::vector<Signal> errors;
  int slips = 0;
  for (const auto& name : options.list("taps")) {
    const Signal edges = crossings(time, wave.column(name), threshold, Direction::rising);
    errors.push_back(phase_errors(cycles, edges));
    slips += count_slips(cycles, edges);
  }
  const Signal mean_error = tap_average(errors);
  report.count("slips", slips);

  // Window of the last 32 reference cycles
  const bool window_needed = options.has("clk") || (options.has("supply") && !options.has("power-window"));
  if (window_needed && cycles.size() < frequency_cycles + 1)
    throw std::runtime_error("the last-32-cycle window needs 33 reference cycles, found " +
                             std::to_string(cycles.size()));
  const double window_begin = window_needed ? cycles[cycles.size() - frequency_cycles - 1].edge : 0;
  const double window_end = cycles.back().edge;

  // Output frequency
  double frequency_error = undefined;
  if (options.has("clk")) {
    const double target = options.has("target") ? options.number("target") : target_default;
    const Signal clock = clock_edges(wave, options.list("clk"), threshold);
    const double frequency = mean_frequency(clock, window_begin, window_end);
    frequency_error = (frequency / target - 1) * 1e6;
    report.figure("freq_last32_hz", frequency, 10);
    report.figure("freq_error_ppm", frequency_error, 5);
  }

  // Lock flag
  Lock lock{false, undefined, false};
  if (options.has("lock")) {
    lock = lock_state(time, wave.column(options.text("lock")), threshold);
    if (lock.rose)
      report.count("lock_rise_cycle", static_cast<long>(first_cycle_after(cycles, lock.rise_time)));
    else
      report.figure("lock_rise_cycle", undefined);
    report.count("lock_held", lock.held);
  }

  if (options.has("clk") && options.has("lock")) {
    const bool locked = lock.held && std::abs(frequency_error) <= lock_ppm_limit && slips == 0;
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

  // Fine code before each reference edge
  std::vector<long> codes;
  if (options.has("fine")) {
    std::vector<Signal> bits;
    for (const auto& name : options.list("fine")) bits.push_back(wave.column(name));
    if (bits.size() > 30) throw std::runtime_error("--fine has more than 30 bits");
    for (const auto& cycle : cycles)
      codes.push_back(code_at(time, bits, threshold, cycle.edge - fine_sample_lead));
  }

  // Response to the phase step
  if (options.has("step-time")) {
    const std::size_t step = first_cycle_after(cycles, options.number("step-time"));
    if (step + step_cycles >= cycles.size())
      throw std::runtime_error("fewer than ten reference cycles after the step");
    report.figure("step_correction_ps", (mean_error[step] - mean_error[step + step_cycles]) * 1e12);

    if (!codes.empty()) {
      long sum = 0;
      for (std::size_t n = 1; n <= step_cycles; ++n) sum += codes[step + n] - codes[step];
      report.count("step_fine_lsb", sum);
    }

    if (options.has("band-ps")) {
      const double span = options.has("settle-span") ? options.number("settle-span") : 3;
      if (!(span >= 1 && span <= 32 && span == std::floor(span)))
        throw std::runtime_error("--settle-span takes a whole number of cycles from 1 to 32");
      const Signal distance = settling_error(mean_error, static_cast<std::size_t>(span), frequency_cycles);
      const int settled = settle_cycles(distance, step, options.number("band-ps") * 1e-12);
      if (settled < 0)
        report.figure("settle_cycles", undefined);
      else
        report.count("settle_cycles", settled);
    }
  } else if (options.has("band-ps")) {
    throw std::runtime_error("--band-ps needs --step-time");
  }

  if (options.has("table")) write_table(options.text("table"), cycles, errors, mean_error, codes);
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
