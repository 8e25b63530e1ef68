// Tests of the logic bench's measurements on inputs with known answers
#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "logic_bench.hpp"

using namespace model::bench;

namespace {

void check(bool condition, const std::string& what) {
  if (!condition) throw std::runtime_error(what);
}

void throws(const std::function<void()>& body, const std::string& what) {
  try {
    body();
  } catch (const std::runtime_error&) {
    return;
  }
  throw std::runtime_error(what + " was accepted");
}

bool same(double value, double expected) { return std::abs(value - expected) < 1e-15; }

// Four taps over cycles 0 to 39 with the bits 0, 1, 1 repeating. Tap k is placed whole[k] DCO
// cycles from where the FIR puts it; sign -1 builds it with the bit sum's sign swapped.
const double stagger[4] = {0, 0.52, 0, 0.52};
const int fir_lag[4] = {0, 1, 2, 3};

std::vector<TapEdge> taps(const int whole[4], int sign = 1, bool fir = true) {
  std::vector<TapEdge> edges;
  std::vector<int> bits;
  double phase = 100;
  for (long n = 0; n < 40; ++n) {
    const int bit = n % 3 == 0 ? 0 : 1;
    bits.push_back(bit);
    phase += 26 + bit;
    edges.push_back({0, n, phase, bit});
    for (int k = 1; k < 4; ++k) {
      int sum = 0;
      for (int j = 0; j < k && fir; ++j) sum += n - j >= 0 ? bits[n - j] : 0;
      edges.push_back({k, n, phase + stagger[k] + whole[k] - sign * sum, fir && n >= k ? bits[n - k] : bit});
    }
  }
  return edges;
}

void spacing_known() {
  const int whole[4] = {0, 1, 1, 2};
  const Spacing s = tap_spacing(taps(whole), 5, 35, stagger, fir_lag);
  for (int k = 1; k < 4; ++k) {
    check(s.whole[k] == whole[k], "tap " + std::to_string(k) + " reads " + std::to_string(s.whole[k]));
    check(!s.moved[k], "tap " + std::to_string(k) + " reads as moved");
  }
  check(s.cycles == 27, "cycles used " + std::to_string(s.cycles));

  // One whole cycle more on tap 3 and none on tap 1 are told apart
  const int other[4] = {0, 0, 1, 3};
  const Spacing t = tap_spacing(taps(other), 5, 35, stagger, fir_lag);
  check(t.whole[1] == 0 && t.whole[3] == 3, "a whole-cycle change is not seen");

  // FIR mode off: every tap counts tap 0's bits and sits on tap 0's edge
  const int none[4] = {0, 0, 0, 0};
  const int no_lag[4] = {0, 0, 0, 0};
  const Spacing u = tap_spacing(taps(none, 1, false), 5, 35, stagger, no_lag);
  for (int k = 1; k < 4; ++k) check(u.whole[k] == 0 && !u.moved[k], "FIR mode off reads tap " + std::to_string(k) + " off");
}

void spacing_swapped() {
  // The bit sum's sign swapped makes taps 1 and 2 move with the bits. Three bits of the period-3
  // pattern always add up to 2, so tap 3 stays put but reads 2 + 2 * 2 cycles.
  const int whole[4] = {0, 1, 1, 2};
  const Spacing s = tap_spacing(taps(whole, -1), 5, 35, stagger, fir_lag);
  check(s.moved[1] && s.moved[2], "a swapped sign reads as a steady spacing");
  check(!s.moved[3] && s.whole[3] == 6, "tap 3 with a swapped sign reads " + std::to_string(s.whole[3]));

  // FIR lags on taps that count tap 0's bits make them move too
  const int none[4] = {0, 0, 0, 0};
  const Spacing t = tap_spacing(taps(none, 1, false), 5, 35, stagger, fir_lag);
  check(t.moved[1], "the FIR lag on taps without it reads as steady");

  // A staggered tap measured as if it counted rising edges is not whole
  const double unstaggered[4] = {0, 0, 0, 0};
  throws([&] { tap_spacing(taps(whole), 5, 35, unstaggered, fir_lag); }, "a tap on the other DCO edge");
}

// Tap k exchanges its bits of cycles n and m, as the lock detector's probe makes it, so its
// edges from n to m - 1 move by the change of the bit at n. With move false they stay.
void probe_exchange(std::vector<TapEdge>& edges, int k, long n, long m, bool move = true) {
  TapEdge& one = edges[4 * n + k];
  TapEdge& two = edges[4 * m + k];
  check(one.bit != two.bit, "the exchanged bits are equal");
  std::swap(one.bit, two.bit);
  if (move)
    for (long j = n; j < m; ++j) edges[4 * j + k].phase += one.bit - two.bit;
}

void spacing_probe() {
  const int whole[4] = {0, 1, 1, 2};
  auto edges = taps(whole);
  probe_exchange(edges, 2, 20, 21);
  Spacing s = tap_spacing(edges, 5, 35, stagger, fir_lag);
  check(!s.moved[2] && s.whole[2] == 1 && s.swaps[2] == 1, "a probe's swap reads as moved or is not counted");
  check(s.swaps[1] == 0 && s.swaps[3] == 0, "a swap counted on a tap without one");

  // Tap 1's bits of cycles 20 and 21 are 1 and 1, so its first 1 after a 0 goes to cycle 22's 0
  edges = taps(whole);
  probe_exchange(edges, 1, 20, 22);
  s = tap_spacing(edges, 5, 35, stagger, fir_lag);
  check(!s.moved[1] && s.whole[1] == 1 && s.swaps[1] == 1, "an exchange two counts apart reads as moved or is not counted");

  // The last count of the range, whose partner lies after it
  edges = taps(whole);
  probe_exchange(edges, 2, 34, 35);
  s = tap_spacing(edges, 5, 35, stagger, fir_lag);
  check(!s.moved[2] && s.swaps[2] == 1, "a swap at the end of the range reads as moved");

  // A swap whose edge does not move, or an edge that moves without a swap, is a moved tap
  edges = taps(whole);
  probe_exchange(edges, 2, 20, 21, false);
  check(tap_spacing(edges, 5, 35, stagger, fir_lag).moved[2], "swapped bits without the move read as steady");
  edges = taps(whole);
  edges[4 * 20 + 2].phase += 1;
  check(tap_spacing(edges, 5, 35, stagger, fir_lag).moved[2], "a one-cycle move without a swap reads as steady");

  // Two swaps closer than the probes can be
  edges = taps(whole);
  probe_exchange(edges, 2, 20, 21);
  probe_exchange(edges, 2, 23, 24);
  s = tap_spacing(edges, 5, 35, stagger, fir_lag);
  check(s.moved[2], "two swaps three counts apart read as steady");
}

void spacing_garbled() {
  const int whole[4] = {0, 1, 1, 2};
  auto edges = taps(whole);
  throws([&] { tap_spacing(edges, 5, 5, stagger, fir_lag); }, "an empty range");
  throws([&] { tap_spacing(edges, 5, 8, stagger, fir_lag); }, "a range shorter than the lags");
  throws([&] { tap_spacing(edges, 30, 45, stagger, fir_lag); }, "a range past the edges");

  auto missing = edges;
  missing.erase(missing.begin() + 4 * 20 + 2);
  throws([&] { tap_spacing(missing, 5, 35, stagger, fir_lag); }, "a missing edge");

  auto doubled = edges;
  doubled.push_back(edges[4 * 20 + 2]);
  throws([&] { tap_spacing(doubled, 5, 35, stagger, fir_lag); }, "a doubled edge");

  auto not_finite = edges;
  not_finite[4 * 20 + 1].phase = NAN;
  throws([&] { tap_spacing(not_finite, 5, 35, stagger, fir_lag); }, "a phase that is not finite");

  auto bad_bit = edges;
  bad_bit[4 * 20].bit = 2;
  throws([&] { tap_spacing(bad_bit, 5, 35, stagger, fir_lag); }, "a bit of 2");

  auto bad_tap = edges;
  bad_tap[4 * 20 + 3].tap = 4;
  throws([&] { tap_spacing(bad_tap, 5, 35, stagger, fir_lag); }, "a tap 4");
}

// Lock low from 0, up at 1 us, down at 3 us, up again at 3.5 us
const std::vector<Transition> lock = {{0, false}, {1e-6, true}, {3e-6, false}, {3.5e-6, true}};

void timing_known() {
  check(!level_at(lock, 0.5e-6) && level_at(lock, 2e-6) && !level_at(lock, 3.2e-6) && level_at(lock, 4e-6), "level_at");
  check(level_at(lock, 1e-6), "the level at a change is the new one");
  check(same(fall_after(lock, 2e-6), 3e-6), "fall after 2 us");
  check(same(fall_after(lock, 2e-6) - 2e-6, 1e-6), "fall 1 us after 2 us");
  check(same(rise_after(lock, 0), 1e-6), "first rise");
  check(same(rise_after(lock, 3e-6), 3.5e-6), "rise after the fall");
  check(same(held_rise_after(lock, 0, 5e-6), 3.5e-6), "held rise is the later of two rises");
  check(same(held_rise_after(lock, 3.2e-6, 5e-6), 3.5e-6), "held rise from 3.2 us");
  check(same(held_rise_after(lock, 0, 2e-6), 1e-6), "held rise to 2 us");
}

void timing_swapped() {
  // A rise is never taken for a fall, or a fall for a rise
  const std::vector<Transition> rising = {{0, false}, {1e-6, true}};
  const std::vector<Transition> falling = {{0, true}, {1e-6, false}};
  check(std::isnan(fall_after(rising, 0)), "a rise read as a fall");
  check(std::isnan(rise_after(falling, 0)), "a fall read as a rise");
  check(same(fall_after(falling, 0), 1e-6) && same(rise_after(rising, 0), 1e-6), "single edges");

  // Low at the end, or no rise after from, gives no held rise
  check(std::isnan(held_rise_after(lock, 0, 3.2e-6)), "a rise that fell again read as held");
  check(std::isnan(held_rise_after(falling, 0, 2e-6)), "a fall read as a held rise");
  check(std::isnan(held_rise_after(lock, 3.6e-6, 5e-6)), "a rise before from read as after it");
  check(std::isnan(fall_after(lock, 3e-6)), "a fall at from read as after it");
}

void timing_garbled() {
  throws([] { level_at({}, 0); }, "an empty trace");
  throws([] { fall_after({{0, true}, {2e-6, false}, {1e-6, true}}, 0); }, "times that go back");
  throws([] { rise_after({{0, false}, {1e-6, false}}, 0); }, "two entries with one level");
  throws([] { held_rise_after({{0, false}, {NAN, true}}, 0, 1); }, "a time that is not finite");
}

void slips_known() {
  const std::vector<int> edges = {1, 1, 0, 2, 1, 1, 3, 1};
  const std::vector<bool> all(8, true);
  check(slipped_cycles(edges, all, 0, 8) == 3, "slips over the record");
  check(slipped_cycles(edges, all, 3, 7) == 2, "slips over cycles 3 to 6");
  check(slipped_cycles(edges, all, -5, 100) == 3, "slips over a range past both ends");
  std::vector<bool> held = all;
  held[6] = false;
  check(slipped_cycles(edges, held, 0, 8) == 2, "a held divider's cycles and their neighbours are not slips");
}

void slips_swapped() {
  // One cycle fast and the next slow are two slips, not none
  check(slipped_cycles({1, 2, 0, 1}, std::vector<bool>(4, true), 0, 4) == 2, "a fast and a slow cycle cancel");
  check(slipped_cycles({1, 1, 1, 1}, std::vector<bool>(4, true), 0, 4) == 0, "steady cycles read as slips");
}

void slips_garbled() {
  throws([] { slipped_cycles({1, 1, 1}, std::vector<bool>(4, true), 0, 4); }, "records of unequal length");
  throws([] { slipped_cycles({1, -1, 1, 1}, std::vector<bool>(4, true), 0, 4); }, "a negative count");
}

// DCO phase at 2000 reference edges, 50 ppm fast, on a fraction that ramps from 2/3 to 0.5333
std::vector<double> ramp() {
  std::vector<double> fraction;
  for (int n = 0; n < 2001; ++n) fraction.push_back(2.0 / 3 - (2.0 / 3 - 8.0 / 15) * n / 2000);
  return fraction;
}

std::vector<double> phase_of(const std::vector<double>& fraction, double ppm) {
  std::vector<double> phase = {0.25};
  for (std::size_t n = 0; n + 1 < fraction.size(); ++n) phase.push_back(phase.back() + (26 + fraction[n]) * (1 + ppm * 1e-6));
  return phase;
}

void frequency_known() {
  const auto fraction = ramp();
  const double fast = frequency_error_ppm(phase_of(fraction, 50), fraction, 0, 2000);
  const double slow = frequency_error_ppm(phase_of(fraction, -50), fraction, 0, 2000);
  const double exact = frequency_error_ppm(phase_of(fraction, 0), fraction, 100, 1900);
  check(std::abs(fast - 50) < 1e-6, "50 ppm fast reads " + std::to_string(fast));
  check(std::abs(slow + 50) < 1e-6, "50 ppm slow reads " + std::to_string(slow));
  check(std::abs(exact) < 1e-6, "the ramp itself reads " + std::to_string(exact));

  // Against a fixed 2/3 the same ramp reads thousands of ppm slow
  const std::vector<double> fixed(2001, 2.0 / 3);
  check(frequency_error_ppm(phase_of(fraction, 0), fixed, 0, 2000) < -2000, "the ramp against a fixed fraction");
}

void frequency_garbled() {
  const auto fraction = ramp();
  const auto phase = phase_of(fraction, 0);
  throws([&] { frequency_error_ppm(phase, fraction, 10, 10); }, "an empty range");
  throws([&] { frequency_error_ppm(phase, fraction, 0, 2001); }, "a range past the record");
  throws([&] { frequency_error_ppm(phase, fraction, -1, 100); }, "a range before the record");
  auto broken = phase;
  broken[100] = NAN;
  throws([&] { frequency_error_ppm(broken, fraction, 100, 200); }, "a phase that is not finite");
  auto wrong = fraction;
  wrong[150] = 26.6;
  throws([&] { frequency_error_ppm(phase, wrong, 100, 200); }, "a ratio given as a fraction");
}

// A code that changes at 10, 20 and 30 ns; clk edges every 16 ns from 0 to 64 ns, stopped to
// 200 ns and running again from there
const std::vector<CodeChange> code = {{0, 5}, {10e-9, 6}, {20e-9, 7}, {30e-9, 6}};
const std::vector<double> edges = {0, 16e-9, 32e-9, 48e-9, 64e-9, 200e-9, 216e-9, 232e-9};

void codes_known() {
  check(changes_within(code, 0, 40e-9) == 3, "three changes over 0 to 40 ns");
  check(changes_within(code, 15e-9, 25e-9) == 1, "one change over 15 to 25 ns");
  check(changes_within(code, 10e-9, 30e-9) == 1, "changes at the ends are outside");
  check(changes_within(code, 31e-9, 100e-9) == 0, "none after the last");
  check(changes_within({{0, 3}}, 0, 1) == 0, "a code that never changes");
  check(same(edge_after(edges, 20e-9, 1), 32e-9) && same(edge_after(edges, 20e-9, 2), 48e-9), "edges after 20 ns");
  check(same(edge_after(edges, 16e-9, 1), 32e-9), "an edge at the time is not after it");
  check(same(edge_after(edges, 70e-9, 1), 200e-9), "the edge after a stop");
  check(std::isnan(edge_after(edges, 220e-9, 2)), "a second edge past the end");
}

void freeze_known() {
  // At 150 ns the clock is stopped (86 ns since its last edge) and its next edge is 50 ns away
  check(rises_while_running({{0, false}, {150e-9, true}}, edges, 16e-9, 4e-9).empty(), "a rise with clk stopped");
  check(rises_while_running({{0, false}, {150e-9, true}, {300e-9, false}}, edges, 16e-9, 4e-9).empty(), "a rise and a fall");
  check(rises_while_running({{0, false}, {300e-9, true}}, edges, 16e-9, 4e-9).empty(), "a rise after the last edge");
  check(rises_while_running({{0, false}, {250e-9, true}}, edges, 16e-9, 4e-9).size() == 1, "a rise 18 ns after the last edge");

  // Between two running edges, 3 ns before a returning edge, or at it
  const auto running = rises_while_running({{0, false}, {40e-9, true}}, edges, 16e-9, 4e-9);
  check(running.size() == 1 && same(running[0], 40e-9), "a rise between running edges");
  check(rises_while_running({{0, false}, {197e-9, true}}, edges, 16e-9, 4e-9).size() == 1, "a rise 3 ns before the return");
  check(rises_while_running({{0, false}, {200e-9, true}}, edges, 16e-9, 4e-9).size() == 1, "a rise on the returning edge");
  check(rises_while_running({{0, false}, {195e-9, true}}, edges, 16e-9, 4e-9).empty(), "a rise 5 ns before the return");

  // Only rises count: a fall with clk running is the release through the synchroniser
  check(rises_while_running({{0, true}, {40e-9, false}}, edges, 16e-9, 4e-9).empty(), "a fall read as a rise");
}

void freeze_garbled() {
  throws([] { changes_within({}, 0, 1); }, "an empty code trace");
  throws([] { changes_within({{0, 1}, {2e-9, 2}, {1e-9, 3}}, 0, 1); }, "code times that go back");
  throws([] { changes_within({{0, 1}, {1e-9, 1}}, 0, 1); }, "two entries with one code");
  throws([] { changes_within({{0, 1}, {NAN, 2}}, 0, 1); }, "a code time that is not finite");
  throws([] { changes_within(code, 0, NAN); }, "an interval that does not end");
  throws([] { edge_after({0, 2e-9, 1e-9}, 0, 1); }, "edges that go back");
  throws([] { edge_after(edges, 0, 0); }, "a count of 0");
  throws([] { rises_while_running({{0, false}, {1e-9, true}}, {0, NAN}, 16e-9, 4e-9); }, "an edge that is not finite");
  throws([] { rises_while_running({{0, false}, {1e-9, false}}, edges, 16e-9, 4e-9); }, "two entries with one level");
  throws([] { rises_while_running({{0, false}}, edges, 0, 4e-9); }, "a period of 0");
  throws([] { rises_while_running({{0, false}}, edges, 16e-9, -1e-9); }, "a negative margin");
}

}  // namespace

int main() {
  const std::vector<std::pair<std::string, std::function<void()>>> tests = {
      {"tap spacing of known offsets", spacing_known},
      {"tap spacing with a swapped sign or edge", spacing_swapped},
      {"tap spacing across a probe", spacing_probe},
      {"tap spacing of garbled edges", spacing_garbled},
      {"lock timing of a known trace", timing_known},
      {"lock timing with swapped edges", timing_swapped},
      {"lock timing of garbled traces", timing_garbled},
      {"slips of known counts", slips_known},
      {"slips one way and the other", slips_swapped},
      {"slips of garbled records", slips_garbled},
      {"frequency of a known DCO", frequency_known},
      {"frequency of garbled records", frequency_garbled},
      {"held codes of a known trace", codes_known},
      {"asynchronous hold against known clk edges", freeze_known},
      {"held codes and hold of garbled records", freeze_garbled},
  };
  int failed = 0;
  for (const auto& [name, body] : tests) {
    try {
      body();
      std::cout << "pass: " << name << "\n";
    } catch (const std::exception& error) {
      std::cout << "FAIL: " << name << ": " << error.what() << "\n";
      ++failed;
    }
  }
  std::cout << tests.size() - failed << " passed, " << failed << " failed\n";
  return failed == 0 ? 0 : 1;
}
