#include "noise.hpp"

#include <cmath>

namespace model {

namespace {

std::uint64_t splitmix(std::uint64_t& x) {
  std::uint64_t z = (x += 0x9e3779b97f4a7c15ULL);
  z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
  z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
  return z ^ (z >> 31);
}

std::uint64_t rotate(std::uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

const double pi = 3.14159265358979323846;

}  // namespace

Random::Random(std::uint64_t seed, std::uint64_t stream) {
  std::uint64_t x = seed * 0x100000001b3ULL ^ (stream + 1) * 0xd6e8feb86659fd93ULL;
  for (auto& word : state_) word = splitmix(x);
}

std::uint64_t Random::next() {
  const std::uint64_t result = rotate(state_[1] * 5, 7) * 9;
  const std::uint64_t t = state_[1] << 17;
  state_[2] ^= state_[0];
  state_[3] ^= state_[1];
  state_[1] ^= state_[2];
  state_[0] ^= state_[3];
  state_[2] ^= t;
  state_[3] = rotate(state_[3], 45);
  return result;
}

double Random::uniform() { return (static_cast<double>(next() >> 11) + 0.5) * (1.0 / 9007199254740992.0); }

double Random::normal() {
  if (has_spare_) {
    has_spare_ = false;
    return spare_;
  }
  const double radius = std::sqrt(-2 * std::log(uniform()));
  const double angle = 2 * pi * uniform();
  spare_ = radius * std::sin(angle);
  has_spare_ = true;
  return radius * std::cos(angle);
}

DcoNoise::DcoNoise(double white, double flicker, double dt, std::uint64_t seed)
    : dt_(dt), white_sigma_(std::sqrt(white / (2 * dt))), white_random_(seed, 11), flicker_random_(seed, 12) {
  if (flicker > 0) {
    const double variance = flicker * std::log(std::sqrt(10.0));
    for (int j = 0; j <= 8; ++j) {
      const double corner = 1e4 * std::pow(10.0, j / 2.0);
      const double decay = std::exp(-2 * pi * corner * dt);
      decay_.push_back(decay);
      drive_.push_back(std::sqrt(variance * (1 - decay * decay)));
      state_.push_back(std::sqrt(variance) * flicker_random_.normal());
    }
  }
}

double DcoNoise::step() {
  double value = white_sigma_ > 0 ? white_sigma_ * white_random_.normal() : 0.0;
  for (std::size_t j = 0; j < state_.size(); ++j) {
    state_[j] = decay_[j] * state_[j] + drive_[j] * flicker_random_.normal();
    value += state_[j];
  }
  return value;
}

}  // namespace model
