// Seeded noise: DCO frequency noise and white per-edge jitter
#pragma once

#include <cstdint>
#include <vector>

namespace model {

// xoshiro256** with a splitmix64 seed, so runs repeat on any compiler
class Random {
 public:
  Random(std::uint64_t seed, std::uint64_t stream);
  double uniform();   // (0, 1)
  double normal();

 private:
  std::uint64_t next();
  std::uint64_t state_[4];
  bool has_spare_ = false;
  double spare_ = 0;
};

// Frequency deviation of the DCO, held over steps of dt. Phase noise is
// S_phi(f) = white / f^2 + flicker / f^3 (rad^2/Hz, one-sided), so the frequency
// noise is white (Hz^2/Hz) plus flicker / f. White FM: independent values of
// variance white / (2 dt). Flicker FM: first-order processes at two corners a
// decade from 10 kHz to 100 MHz, each of variance flicker ln(sqrt 10).
class DcoNoise {
 public:
  DcoNoise(double white, double flicker, double dt, std::uint64_t seed);
  double step();   // Hz, for the next dt
  double dt() const { return dt_; }

 private:
  double dt_;
  double white_sigma_;
  std::vector<double> decay_, drive_, state_;
  Random white_random_, flicker_random_;
};

class EdgeJitter {
 public:
  EdgeJitter(double rms_seconds, std::uint64_t seed, std::uint64_t stream)
      : rms_(rms_seconds), random_(seed, stream) {}
  double draw() { return rms_ > 0 ? rms_ * random_.normal() : 0.0; }

 private:
  double rms_;
  Random random_;
};

}  // namespace model
