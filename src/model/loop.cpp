#include "loop.hpp"

#include <algorithm>
#include <functional>
#include <cmath>
#include <memory>
#include <stdexcept>

#include "events.hpp"
#include "noise.hpp"
#include "taps.hpp"

namespace model {

namespace {

const double pi = 3.14159265358979323846;
const double ps = 1e-12;
const double fs = 1e-15;

// ref_in's first rising edge and the ramp of each edge, as in the transistor bench. The buffer's
// delays count from the ramp's 50 % point, as its bench measures them.
const double first_reference_edge = 2e-9;
const double reference_ramp = 100e-12;

enum Type { ref_rise, saff_decide, ref_fall, code_change, noise_step, divider_out, release, host_write, pclk_edge, dco_on, dco_off };

std::uint32_t fraction_word(double fraction) { return static_cast<std::uint32_t>(std::lround(fraction * 16777216.0)); }

}  // namespace

double Loop::triangle(int cycle) {
  if (cycle < 0) return 2.0 / 3;
  const int half = triangle_cycles / 2;
  const int position = cycle % triangle_cycles;
  const double depth = 2.0 / 3 - spread_bottom;
  return position < half ? 2.0 / 3 - depth * position / half : spread_bottom + depth * (position - half) / half;
}

double LoopResult::ideal_time_of(double phase) const {
  auto above = std::upper_bound(cycles.begin(), cycles.end(), phase,
                                [](double p, const CycleRecord& c) { return p < c.ideal_phase; });
  if (above == cycles.begin() || above == cycles.end()) return NAN;
  auto below = std::prev(above);
  return below->ideal_time +
         (above->ideal_time - below->ideal_time) * (phase - below->ideal_phase) / (above->ideal_phase - below->ideal_phase);
}

LoopResult Loop::run(const LoopConfig& config) const {
  const Params& p = params_;
  const double code_latency = p.get("code_latency_ps") * ps;
  const double sync = p.get("divider_sync_ps") * ps;
  const double retime = p.get("retime_delay_ps") * ps;
  const double saff_threshold = (std::isnan(config.saff_threshold_ps) ? p.get("saff_threshold_ps") : config.saff_threshold_ps) * ps;
  const double refbuf_delay = p.get("refbuf_delay_ps") * ps;
  const double refbuf_logic_delay = p.get("refbuf_logic_delay_ps") * ps;
  if (p.get("saff_delay_ps") * ps >= reference_period / 2 + refbuf_logic_delay - refbuf_delay - saff_threshold)
    throw std::runtime_error("the SAFF decision does not reach the logic before clk_logic");

  LoopResult result;
  result.nominal_frequency = ratio_top * reference_frequency;
  const double high_time = 13 / result.nominal_frequency;

  // Logic
  LogicPort port;
  LogicSettings settings = config.logic;
  auto feed_of = [&](int cycle) {
    return static_cast<int>(std::lround((triangle(cycle) - 2.0 / 3) * reference_frequency / config.feed_step_hz * 64));
  };
  if (config.spread && !config.digital) {
    if (!(config.feed_step_hz > 0)) throw std::runtime_error("spreading needs the fine step for the feed");
    // As on the digital top, the threshold dither is off while the fraction moves
    settings.threshold_width = 0;
    settings.fraction = fraction_word(triangle(0));
    settings.feed = feed_of(0);
  }
  std::unique_ptr<DigitalPort> top;
  if (config.digital) {
    if (config.force_line_cycle >= 0 || config.compensated_release)
      throw std::runtime_error("the digital top makes its own release");
    top = std::make_unique<DigitalPort>();
    top->reset();
  } else {
    port.reset(settings);
  }
  LogicOutputs logic = top ? top->outputs() : port.outputs();
  int coarse = logic.coarse, fine = logic.fine;
  int mc[4];
  std::copy(logic.mc, logic.mc + 4, mc);

  // DCO and noise
  DcoPhase dco(config.start_phase, tuning_.frequency(coarse, fine));
  dco.set_offset_ppm(config.offset_ppm);
  if (config.dco_start > 0) dco.set_running(0, false);
  std::unique_ptr<DcoNoise> dco_noise;
  if (config.noise.dco_white || config.noise.dco_flicker)
    dco_noise = std::make_unique<DcoNoise>(config.noise.dco_white ? p.get("dco_white_fm") : 0.0,
                                           config.noise.dco_flicker ? p.get("dco_flicker_fm") : 0.0,
                                           reference_period / config.noise_steps_per_cycle, config.seed);
  EdgeJitter refbuf_jitter(config.noise.refbuf ? p.get("refbuf_jitter_fs") * fs : 0.0, config.seed, 1);
  std::vector<EdgeJitter> saff_jitter, divider_jitter;
  for (int k = 0; k < 4; ++k) {
    saff_jitter.emplace_back(config.noise.saff ? p.get("saff_jitter_fs") * fs : 0.0, config.seed, 2 + k);
    divider_jitter.emplace_back(config.noise.divider ? p.get("divider_jitter_fs") * fs : 0.0, config.seed, 6 + k);
  }

  // Taps
  Divider taps[4];
  const double duty = p.get("clk_int_duty");
  for (int k = 0; k < 4; ++k) {
    taps[k].delay = p.get("divider_delay_tap" + std::to_string(k) + "_ps") * ps;
    taps[k].edge_offset = config.stagger && (k == 1 || k == 3) ? duty : 0.0;
  }
  BitUseCheck bits;
  int early[4] = {0, 0, 0, 0};

  // Release bookkeeping: the bit each tap's running count uses, tap 0's counts
  // by the reference cycle they end in, and taps waiting for their correction
  struct Count {
    int cycle;
    double counted;
    int bit;
  };
  std::vector<Count> tap0_counts;
  int bit_in_use[4] = {0, 0, 0, 0};
  bool first_edge[4] = {false, false, false, false};
  int pending_cycle[4] = {-1, -1, -1, -1};
  double pending_counted[4] = {0, 0, 0, 0};
  double fraction_now = settings.fraction / 16777216.0;
  bool tap0_placed = false;

  // Events
  EventQueue queue;
  auto push = [&](double time, int type, int index = 0, int value = 0) { queue.push(time, type, index, value); };

  result.cycles.resize(config.cycles);
  auto absent = [&](int n) {
    const double edge = first_reference_edge + n * reference_period;
    return edge >= config.reference_stop && edge < config.reference_restart;
  };
  const double sine_start = first_reference_edge + config.sine_cycle * reference_period;
  std::function<bool(int)> schedule_cycle = [&](int n) {
    if (n >= config.cycles) return false;
    CycleRecord& record = result.cycles[n];
    std::fill(record.tap_edge, record.tap_edge + 4, NAN);
    record.ideal_time = first_reference_edge + n * reference_period;
    record.stimulus = (n >= config.step_cycle ? config.step_ps * ps : 0.0);
    if (config.sine_ps != 0 && n >= config.sine_cycle)
      record.stimulus +=
          config.sine_ps * ps * std::sin(2 * pi * config.sine_hz * (record.ideal_time - sine_start) + config.sine_phase);
    const double edge = record.ideal_time + record.stimulus;
    record.ref_edge = edge + reference_ramp / 2 + refbuf_delay + refbuf_jitter.draw();
    push(record.ref_edge, ref_rise, n);
    for (int k = 0; k < 4; ++k) push(record.ref_edge + saff_threshold + saff_jitter[k].draw(), saff_decide, k, n);
    if (absent(n)) {
      record.present = false;
      record.ref_edge = NAN;
      record.dco_phase = NAN;
      record.fraction = n > 0 ? result.cycles[n - 1].fraction : settings.fraction / 16777216.0;
      return schedule_cycle(n + 1);
    }
    push(edge + reference_period / 2 + reference_ramp / 2 + refbuf_logic_delay + refbuf_jitter.draw(), ref_fall, n);
    return true;
  };

  if (absent(0)) throw std::runtime_error("the reference must be there at the first edge");
  schedule_cycle(0);
  if (dco_noise) push(0, noise_step);
  if (config.dco_start > 0) push(config.dco_start, dco_on);
  if (config.dco_stop < config.dco_restart) {
    push(config.dco_stop, dco_off);
    push(config.dco_restart, dco_on);
  }

  // Host writes: on pclk for the digital top, which runs until its handshakes are done
  std::size_t next_write = 0;
  if (top) {
    push(config.pclk_period / 2, pclk_edge);
  } else {
    for (std::size_t i = 0; i < config.host_writes.size(); ++i) push(config.host_writes[i].time, host_write, static_cast<int>(i));
  }
  bool trim_scaled = config.feed_trim_scale == 1 && config.feed_trim_value == 0;

  // With the digital top, spreading is the MODE register's bit 0 in the host's writes
  std::vector<HostWrite> writes = config.host_writes;
  if (top && config.spread)
    for (auto& write : writes)
      if (write.address == 0x01) write.data |= 1;

  bool recording = false;
  double next_record = 0;
  double next_prescaler = std::ceil(dco.phase() / 16) * 16;
  int current = 0;

  for (bool done = false; !done;) {
    const Event event = queue.top();

    // DCO edges before the next event: counted divider edges, recorded edges,
    // prescaler. Each one may queue an earlier event, so the queue is read again.
    double when = event.time;
    int what = -1;
    for (int k = 0; k < 4 && dco.running(); ++k) {
      if (taps[k].held || std::isnan(taps[k].target)) continue;
      const double time = dco.time_of(taps[k].target);
      if (time < when) when = time, what = k;
    }
    if (dco.running()) {
      if (recording && dco.time_of(next_record) < when) when = dco.time_of(next_record), what = 4;
      if (dco.time_of(next_prescaler) < when) when = dco.time_of(next_prescaler), what = 5;
    }

    if (what >= 0) {
      dco.advance(when);
      if (what < 4) {
        taps[what].counted = taps[what].target;
        taps[what].target = NAN;
        push(when + taps[what].delay + divider_jitter[what].draw(), divider_out, what);
      } else if (what == 4) {
        result.edges.push_back(when);
        next_record += 1;
      } else {
        if (top) top->clk_mon_edge();
        else port.clk_mon_edge();
        ++result.clk_mon_edges;
        next_prescaler += 16;
      }
      continue;
    }

    queue.pop();
    dco.advance(event.time);

    switch (event.type) {
      case ref_rise: {
        current = event.index;
        CycleRecord& record = result.cycles[current];
        record.fine = fine;
        record.dco_phase = dco.phase() - dco.frequency() * (event.time - record.ideal_time);
        if (taps[0].held && taps[0].release_requested && !taps[0].release_scheduled) {
          push(event.time + retime, release, 0);
          taps[0].release_scheduled = true;
        }
        if (current == config.record_edges_from) {
          recording = true;
          next_record = std::ceil(dco.phase());
          result.first_edge_phase = next_record;
        }
        if (current == config.record_edges_to) recording = false;
        break;
      }

      case saff_decide:
        early[event.index] = saff_decision(event.time, taps[event.index].last_out, high_time);
        result.cycles[event.value].early[event.index] = early[event.index];
        break;

      case ref_fall: {
        const int n = event.index;
        if (top) {
          result.cycles[n].fraction = logic.fraction / 16777216.0;
          logic = top->clock(early);
          if (!trim_scaled && logic.feed_trim != 0) {
            if (config.feed_trim_value != 0) top->set_feed_trim(static_cast<std::uint32_t>(std::lround(config.feed_trim_value)));
            top->scale_feed_trim(config.feed_trim_scale);
            logic = top->outputs();
            trim_scaled = true;
          }
          result.cycles[n].monitor_gate = logic.monitor_gate;
          result.cycles[n].loop_ready = logic.loop_ready;
          if (logic.loop_ready && result.loop_ready_cycle < 0) result.loop_ready_cycle = n;
        } else {
          logic = port.clock(early);
        }
        if (config.force_line_cycle >= 0 && n >= config.force_line_cycle && n < config.force_line_cycle + 3) {
          port.force_delay_line(1, config.force_line_bits >> (n - config.force_line_cycle));
          logic = port.outputs();
        }
        bits.logic_edge(logic.mc[0]);

        // Release correction: once tap k and tap 0 have both risen in the same
        // cycle m, tap k is moved by the whole cycles that bring its offset
        // nearest to -sum(b - f) over the bits of tap 0's last k counts, plus the
        // chosen whole-cycle offset
        for (int k = 1; k < 4; ++k) {
          if (pending_cycle[k] < 0 || pending_cycle[k] > n) continue;
          const int m = pending_cycle[k];
          pending_cycle[k] = -1;
          const Count* same = nullptr;
          double intended = 0;
          int found = 0;
          for (const auto& count : tap0_counts) {
            if (count.cycle == m) same = &count;
            if (count.cycle > m - k && count.cycle <= m) intended -= count.bit - fraction_now, ++found;
          }
          if (!same || found != k) continue;

          // With the FIR mode off every tap counts tap 0's bits, so the intended offset is none
          if (!settings.fir_mode) intended = 0;
          const double actual = pending_counted[k] - same->counted - taps[k].edge_offset;
          const int correction = static_cast<int>(std::lround(intended + config.release_offsets[k] - actual));
          taps[k].target += correction;
          result.release_corrections[k] = correction;
        }
        result.cycles[n].tap_sum = logic.tap_sum;
        result.cycles[n].lock = logic.lock;
        if (logic.overload) ++result.modulator_overloads;
        if (logic.fine != fine || logic.coarse != coarse) push(event.time + code_latency, code_change, logic.coarse, logic.fine);
        fine = logic.fine;
        coarse = logic.coarse;
        std::copy(logic.mc, logic.mc + 4, mc);

        // realign sets the retiming flops at once and is released on their clock
        for (int k = 0; k < 4; ++k) {
          if (logic.realign[k]) {
            if (!taps[k].held || taps[k].release_requested) taps[k].hold();
          } else if (taps[k].held) {
            taps[k].release_requested = true;
          }
        }

        if (config.spread && !top) {
          fraction_now = triangle(n + 1);
          port.set_fraction(fraction_word(triangle(n + 1)));
          port.set_feed(feed_of(n + 1));
        }
        if (!schedule_cycle(n + 1)) done = true;
        break;
      }

      case code_change:
        dco.set_code_frequency(tuning_.frequency(event.index, event.value));
        break;

      case noise_step:
        dco.set_noise_frequency(dco_noise->step());
        push(event.time + dco_noise->dt(), noise_step);
        break;

      case divider_out: {
        const int k = event.index;
        const double counted = taps[k].counted;
        const int cycle = current + static_cast<int>(std::lround((event.time - result.cycles[current].ref_edge) / reference_period));
        if (!taps[k].held) {
          if (k == 0) tap0_counts.push_back({cycle, counted, bit_in_use[0]});
          if (k > 0 && first_edge[k] && config.compensated_release) {
            pending_cycle[k] = cycle;
            pending_counted[k] = counted;
          }
          first_edge[k] = false;
          bit_in_use[k] = mc[k];
        }
        bits.capture(k, settings.fir_mode ? k : 0, mc[k], !taps[k].held);
        taps[k].output_edge(event.time, mc[k]);
        if (k == 0 && top) top->tap0_edge();

        // Table of tap errors against the nearest reference edge
        for (int n = std::max(0, current - 1); n <= std::min(current + 1, config.cycles - 1); ++n) {
          CycleRecord& record = result.cycles[n];
          if (record.ideal_time == 0 && n > 0) continue;
          const double error = event.time - record.ref_edge;
          if (std::abs(error) < reference_period / 2 &&
              (std::isnan(record.tap_edge[k]) || std::abs(error) < std::abs(record.tap_edge[k])))
            record.tap_edge[k] = error;
        }

        if (k == 0)
          for (int j = 1; j < 4; ++j)
            if (taps[j].start_on_tap0_edge()) push(event.time + retime, release, j);
        break;
      }

      case release: {
        const int k = event.index;
        if (!taps[k].held || !taps[k].release_requested) break;
        const bool measured = k == 0 && std::isfinite(config.tap0_release);
        taps[k].release(dco.phase_at(measured ? event.time - retime + config.tap0_release : event.time + sync), mc[k]);
        if (k == 0 && std::isfinite(config.tap0_first_edge) && !tap0_placed) {
          // The codes are still until every tap runs, so the DCO phase at that edge is known now
          const double shift = std::round(dco.phase_at(config.tap0_first_edge - taps[0].delay) - taps[0].target);
          if (std::abs(shift) > 1)
            throw std::runtime_error("tap 0's first edge of the transistor run is " + std::to_string(static_cast<long>(shift)) +
                                     " DCO cycles from the model's, more than the release can differ by");
          taps[0].target += shift;
          result.release_corrections[0] = static_cast<int>(shift);
          tap0_placed = true;
        }
        bit_in_use[k] = mc[k];
        first_edge[k] = true;
        pending_cycle[k] = -1;
        if (k == 0) tap0_counts.clear();
        bits.reset_tap(k, settings.fir_mode ? k : 0);
        bits.capture(k, settings.fir_mode ? k : 0, mc[k], true);
        break;
      }

      case host_write: {
        const HostWrite& write = config.host_writes[event.index];
        if (!port.host_write(write.address, write.data)) ++result.host_writes_refused;
        break;
      }

      case pclk_edge:
        if (next_write < writes.size() && writes[next_write].time <= event.time) {
          const HostWrite& write = writes[next_write++];
          top->pclk_edge(true, write.address, write.data);
        } else {
          top->pclk_edge(false, 0, 0);
        }
        push(event.time + config.pclk_period, pclk_edge);
        break;

      case dco_on:
        dco.set_running(event.time, true);
        next_prescaler = std::ceil(dco.phase() / 16) * 16;
        break;

      case dco_off:
        dco.set_running(event.time, false);
        break;
    }
  }

  // Ideal grid: the DCO phase advances 26 + fraction a reference cycle
  double ideal = 0;
  for (int n = 0; n < config.cycles; ++n) {
    result.cycles[n].ideal_phase = ideal;
    ideal += 26 + (top ? result.cycles[n].fraction : config.spread ? triangle(n) : settings.fraction / 16777216.0);
  }
  for (auto& record : result.cycles)
    record.dco_error = (record.ideal_phase - record.dco_phase) / result.nominal_frequency;

  if (top) {
    result.band = logic.band;
    result.cal_fail = logic.cal_fail;
    result.monitor_count = top->read(0x16) | (static_cast<long>(top->read(0x17) & 3) << 16);
    result.monitor_status = top->read(0x17);
    result.calibration = top->read(0x11);
    result.fine_span = top->read(0x12);
    result.status = top->read(0x10);
  }

  result.bit_violations = bits.violations();
  result.bit_swaps = bits.swaps();
  result.bit_captures = bits.captures();
  return result;
}

}  // namespace model
