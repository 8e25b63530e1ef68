// Jitter spectrum, tone projection and the phase-transfer figures
#pragma once

#include <complex>
#include <vector>

#include "loop.hpp"

namespace model {

void fft(std::vector<std::complex<double>>& data);   // in place, power-of-two size

// rms of a uniformly sampled signal between two frequencies, after removing
// its straight-line trend, from a Hann-windowed spectrum of the first
// power-of-two samples
double band_rms(const std::vector<double>& samples, double sample_rate, double low, double high);

// DCO edge errors against the ideal grid (s), from the recorded edges
std::vector<double> edge_errors(const LoopResult& result, int first_cycle);

// Complex amplitude of a tone over [begin, end) of per-cycle samples
std::complex<double> tone(const std::vector<double>& samples, const std::vector<double>& times, double frequency,
                          std::size_t begin, std::size_t end);

struct TransferPoint {
  double frequency;
  double magnitude;
};

// -3 dB bandwidth (Hz) from a sorted sweep: the first fall through 1/sqrt 2,
// interpolated in log frequency; NaN when the sweep never falls through it
double bandwidth(const std::vector<TransferPoint>& sweep);
double peaking_db(const std::vector<TransferPoint>& sweep);

}  // namespace model
