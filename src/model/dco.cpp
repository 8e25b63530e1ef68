#include "dco.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace model {

DcoTuning::DcoTuning(const Params& params) {
  for (int k = 0; k < 64; ++k) {
    const std::string prefix = "f_c" + std::to_string(k) + "_";
    table_[k][0] = params.get(prefix + "0") * 1e9;
    table_[k][1] = params.get(prefix + "512") * 1e9;
    table_[k][2] = params.get(prefix + "1023") * 1e9;
  }
  curve_coarse_ = static_cast<int>(params.get("fine_curve_coarse"));
  if (curve_coarse_ < 0 || curve_coarse_ > 63) throw std::runtime_error("fine_curve_coarse is not a coarse code");
  for (const auto& name : params.names_with_prefix("fine_curve_")) {
    if (name == "fine_curve_coarse") continue;
    std::size_t used = 0;
    const std::string digits = name.substr(11);
    int code = -1;
    try {
      code = std::stoi(digits, &used);
    } catch (const std::exception&) {
    }
    if (used != digits.size() || code < 0 || code > 1023)
      throw std::runtime_error(params.origin() + ": " + name + " does not name a fine code");
    curve_[code] = params.get(name) * 1e9;
  }

  // The curve reaches the band's ends through the table
  curve_.emplace(0, table_[curve_coarse_][0]);
  curve_.emplace(1023, table_[curve_coarse_][2]);
  double previous = 0;
  for (const auto& [code, value] : curve_) {
    if (value <= previous) throw std::runtime_error(params.origin() + ": the fine curve does not rise with the code");
    previous = value;
  }
}

double DcoTuning::frequency(int coarse, int fine) const {
  if (coarse < 0 || coarse > 63 || fine < 0 || fine > 1023) throw std::runtime_error("code out of range");

  // Piecewise linear on the measured curve
  if (coarse == curve_coarse_) {
    auto above = curve_.lower_bound(fine);
    if (above->first == fine) return above->second;
    auto below = std::prev(above);
    return below->second + (above->second - below->second) * (fine - below->first) / (above->first - below->first);
  }

  // Quadratic through the band's three points
  const double x0 = 0, x1 = 512, x2 = 1023, x = fine;
  const auto& f = table_[coarse];
  return f[0] * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)) + f[1] * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2)) +
         f[2] * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
}

double DcoTuning::fine_step(int coarse, int fine) const {
  const int low = std::max(0, fine - 8), high = std::min(1023, fine + 8);
  return (frequency(coarse, high) - frequency(coarse, low)) / (high - low);
}

// The nearest whole count, the one a gate gives most often: a gate of x prescaler periods holds
// floor(x) or floor(x) + 1 edges, the second with probability frac(x)
int DcoTuning::gate_count(int coarse, int fine, double gate_time) const {
  return static_cast<int>(std::lround(frequency(coarse, fine) / prescaler_ratio * gate_time));
}

double DcoTuning::calibrated_fine_step(int coarse, double reference_frequency) const {
  const double gate_time = step_gate_cycles / reference_frequency;
  const int span = gate_count(coarse, 1023, gate_time) - gate_count(coarse, 0, gate_time);
  if (span < 1) throw std::runtime_error("no fine range in counts at coarse " + std::to_string(coarse));
  return span * prescaler_ratio / gate_time / 1023;
}

void DcoTuning::pin(int coarse, int fine, double frequency, double gain) {
  if (coarse < 0 || coarse > 63 || fine < 0 || fine > 1023) throw std::runtime_error("pinned code out of range");
  if (!(frequency > 0) || !(gain > 0) || !std::isfinite(frequency) || !std::isfinite(gain))
    throw std::runtime_error("the pinned frequency and fine gain must be positive");
  curve_coarse_ = coarse;
  curve_.clear();
  curve_[0] = frequency - fine * gain;
  curve_[fine] = frequency;
  curve_[1023] = frequency + (1023 - fine) * gain;
  table_[coarse][0] = curve_[0];
  table_[coarse][1] = frequency + (512 - fine) * gain;
  table_[coarse][2] = curve_[1023];
}

void DcoTuning::nearest_codes(double target, int& coarse, int& fine) const {
  auto best_fine = [&](int band) {
    int best = 0;
    for (int code = 0; code < 1024; ++code)
      if (std::abs(frequency(band, code) - target) < std::abs(frequency(band, best) - target)) best = code;
    return best;
  };

  // The measured band when the target sits in the middle half of its fine range
  coarse = curve_coarse_;
  fine = best_fine(coarse);
  if (fine >= 256 && fine <= 768) return;

  coarse = 0;
  for (int k = 0; k < 64; ++k)
    if (std::abs(table_[k][1] - target) < std::abs(table_[coarse][1] - target)) coarse = k;
  fine = best_fine(coarse);
}

}  // namespace model
