#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace measure {

namespace {

const double undefined = std::numeric_limits<double>::quiet_NaN();

}  // namespace

Signal crossings(const Signal& time, const Signal& signal, double threshold, Direction direction) {
  Signal edges;
  for (std::size_t i = 1; i < signal.size(); ++i) {
    const double before = signal[i - 1];
    const double after = signal[i];
    const bool crossed = direction == Direction::rising ? before < threshold && after >= threshold
                                                        : before > threshold && after <= threshold;
    if (crossed)
      edges.push_back(time[i - 1] + (threshold - before) * (time[i] - time[i - 1]) / (after - before));
  }
  return edges;
}

double value_at(const Signal& time, const Signal& signal, double instant) {
  if (instant < time.front() || instant > time.back())
    throw std::runtime_error("instant " + std::to_string(instant) + " s lies outside the record");

  const std::size_t i = std::upper_bound(time.begin(), time.end(), instant) - time.begin();
  if (i == time.size()) return signal.back();
  const double fraction = (instant - time[i - 1]) / (time[i] - time[i - 1]);
  return signal[i - 1] + fraction * (signal[i] - signal[i - 1]);
}

double mean_over(const Signal& time, const Signal& signal, double begin, double end) {
  if (!(begin < end) || begin < time.front() || end > time.back())
    throw std::runtime_error("averaging window lies outside the record or is empty");

  // Trapezoids over the samples inside, with interpolated ends
  double previous_time = begin;
  double previous_value = value_at(time, signal, begin);
  double area = 0;
  const std::size_t first = std::upper_bound(time.begin(), time.end(), begin) - time.begin();
  for (std::size_t i = first; i < time.size() && time[i] < end; ++i) {
    area += 0.5 * (previous_value + signal[i]) * (time[i] - previous_time);
    previous_time = time[i];
    previous_value = signal[i];
  }
  area += 0.5 * (previous_value + value_at(time, signal, end)) * (end - previous_time);
  return area / (end - begin);
}

std::vector<Cycle> reference_cycles(const Signal& reference_edges, double record_begin, double record_end) {
  const Signal& edges = reference_edges;
  if (edges.size() < 2)
    throw std::runtime_error("fewer than two reference rising edges");

  // The end windows borrow the neighbouring period, and a window cut by the
  // record's ends is dropped so that a missing edge is never a truncation.
  std::vector<Cycle> cycles;
  for (std::size_t k = 0; k < edges.size(); ++k) {
    const double before = k > 0 ? edges[k] - edges[k - 1] : edges[1] - edges[0];
    const double after = k + 1 < edges.size() ? edges[k + 1] - edges[k] : before;
    const Cycle cycle{edges[k], edges[k] - before / 2, edges[k] + after / 2};
    if (cycle.begin >= record_begin && cycle.end <= record_end) cycles.push_back(cycle);
  }
  return cycles;
}

std::size_t first_cycle_after(const std::vector<Cycle>& cycles, double instant) {
  std::size_t k = 0;
  while (k < cycles.size() && cycles[k].edge < instant) ++k;
  return k;
}

Signal phase_errors(const std::vector<Cycle>& cycles, const Signal& tap_edges) {
  Signal errors;
  for (const auto& cycle : cycles) {
    double nearest = undefined;
    auto edge = std::lower_bound(tap_edges.begin(), tap_edges.end(), cycle.begin);
    for (; edge != tap_edges.end() && *edge < cycle.end; ++edge) {
      const double error = *edge - cycle.edge;
      if (std::isnan(nearest) || std::abs(error) < std::abs(nearest)) nearest = error;
    }
    errors.push_back(nearest);
  }
  return errors;
}

Signal tap_average(const std::vector<Signal>& errors) {
  Signal mean(errors.front().size(), 0.0);
  for (const auto& tap : errors)
    for (std::size_t k = 0; k < mean.size(); ++k) mean[k] += tap[k] / errors.size();
  return mean;
}

int count_slips(const std::vector<Cycle>& cycles, const Signal& tap_edges) {
  // A tap that never released has slipped in every cycle
  if (tap_edges.empty()) return static_cast<int>(cycles.size());

  int slips = 0;
  for (const auto& cycle : cycles) {
    if (cycle.end <= tap_edges.front()) continue;
    const auto first = std::lower_bound(tap_edges.begin(), tap_edges.end(), cycle.begin);
    const auto last = std::lower_bound(tap_edges.begin(), tap_edges.end(), cycle.end);
    if (last - first != 1) ++slips;
  }
  return slips;
}

int settle_cycles(const Signal& mean_error, std::size_t start, double band) {
  if (start >= mean_error.size())
    throw std::runtime_error("no reference cycle after the settling start");

  std::size_t settled = start;
  for (std::size_t k = start; k < mean_error.size(); ++k)
    if (!(std::abs(mean_error[k]) <= band)) settled = k + 1;
  if (settled == mean_error.size()) return -1;
  return static_cast<int>(settled - start);
}

Signal settling_error(const Signal& mean_error, std::size_t span, std::size_t tail) {
  // The modulator's pattern rides on the tap average, so we average over span
  // cycles and judge the distance from the mean of the last tail cycles
  if (span == 0 || tail == 0 || mean_error.size() < std::max(span, tail))
    throw std::runtime_error("too few reference cycles to judge settling");

  double final_mean = 0;
  for (std::size_t k = mean_error.size() - tail; k < mean_error.size(); ++k) final_mean += mean_error[k];
  final_mean /= static_cast<double>(tail);

  Signal distance(mean_error.size(), undefined);
  for (std::size_t k = span - 1; k < mean_error.size(); ++k) {
    double sum = 0;
    for (std::size_t j = k + 1 - span; j <= k; ++j) sum += mean_error[j];
    distance[k] = sum / static_cast<double>(span) - final_mean;
  }
  return distance;
}

double mean_frequency(const Signal& clock_edges, double begin, double end) {
  // Whole clock periods between the first and last edges in the window,
  // which avoids the one-count error of counting edges over the window
  const auto first = std::lower_bound(clock_edges.begin(), clock_edges.end(), begin);
  const auto last = std::upper_bound(clock_edges.begin(), clock_edges.end(), end);
  if (last - first < 2) return undefined;
  const double periods = static_cast<double>(last - first - 1);
  return periods / (*(last - 1) - *first);
}

Lock lock_state(const Signal& time, const Signal& flag, double threshold) {
  const Signal rises = crossings(time, flag, threshold, Direction::rising);
  const Signal falls = crossings(time, flag, threshold, Direction::falling);
  if (rises.empty()) return {false, undefined, false};

  const double rise = rises.back();
  const bool held = falls.empty() || falls.back() < rise;
  return {true, rise, held};
}

long code_at(const Signal& time, const std::vector<Signal>& bits, double threshold, double instant) {
  long code = 0;
  for (std::size_t i = 0; i < bits.size(); ++i)
    if (value_at(time, bits[i], instant) > threshold) code |= 1L << i;
  return code;
}

}  // namespace measure
