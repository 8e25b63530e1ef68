// DCO frequency of the codes and its phase, integrated exactly between changes
#pragma once

#include <cmath>
#include <map>

#include "params.hpp"

namespace model {

// The gain calibration's two step gates, in reference cycles, and the prescaler ahead of the counter
constexpr int step_gate_cycles = 150;
constexpr int prescaler_ratio = 16;

class DcoTuning {
 public:
  explicit DcoTuning(const Params& params);

  double frequency(int coarse, int fine) const;   // Hz
  double fine_step(int coarse, int fine) const;   // Hz per LSB about that code

  // The measured fine curve's band when the target is in its middle half, else the band whose
  // mid-range frequency is nearest; and the fine code nearest the target there
  void nearest_codes(double target, int& coarse, int& fine) const;

  // Makes the band straight through a measured point with a measured fine gain, as a
  // transistor run's preload trial sees it
  void pin(int coarse, int fine, double frequency, double gain);

  // Fine step as the gain calibration measures it: prescaler edges counted over a gate at fine 0
  // and at fine 1023, their difference over the 1023 codes
  int gate_count(int coarse, int fine, double gate_time) const;
  double calibrated_fine_step(int coarse, double reference_frequency) const;

 private:
  double table_[64][3];
  int curve_coarse_;
  std::map<int, double> curve_;
};

// Phase in DCO cycles. Between two calls the frequency is constant, so the
// phase is a straight line and each edge time is found exactly.
class DcoPhase {
 public:
  DcoPhase(double start_phase, double frequency) : phase_(start_phase), code_frequency_(frequency) {}

  double time() const { return time_; }
  double phase() const { return phase_; }
  double frequency() const { return running_ ? code_frequency_ * scale_ + noise_frequency_ : 0.0; }
  bool running() const { return running_; }

  void advance(double time) {
    phase_ += frequency() * (time - time_);
    time_ = time;
  }
  double phase_at(double time) const { return phase_ + frequency() * (time - time_); }
  double time_of(double phase) const { return running_ ? time_ + (phase - phase_) / frequency() : INFINITY; }

  // A stopped DCO holds its phase
  void set_running(double time, bool running) {
    advance(time);
    running_ = running;
  }

  void set_code_frequency(double frequency) { code_frequency_ = frequency; }
  void set_noise_frequency(double frequency) { noise_frequency_ = frequency; }
  void set_offset_ppm(double ppm) { scale_ = 1 + ppm * 1e-6; }

 private:
  double time_ = 0;
  double phase_;
  double code_frequency_;
  double noise_frequency_ = 0;
  double scale_ = 1;
  bool running_ = true;
};

}  // namespace model
