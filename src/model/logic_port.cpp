#include "logic_port.hpp"

#include <cmath>

#include "Vsscg_digital.h"
#include "Vsscg_digital___024root.h"
#include "Vsscg_logic.h"
#include "Vsscg_logic___024root.h"
#include "verilated.h"

namespace model {

// Building a VerilatedContext starts and joins threads, which costs milliseconds,
// so every port of a process shares one and builds only its own model.
VerilatedContext& shared_context() {
  static VerilatedContext context;
  return context;
}

struct LogicPort::Core {
  Vsscg_logic top{&shared_context()};
};

LogicPort::LogicPort() : core_(std::make_unique<Core>()) {}
LogicPort::~LogicPort() { core_->top.final(); }

void LogicPort::reset(const LogicSettings& s) {
  auto& top = core_->top;
  top.clk = 0;
  top.rst_n = 0;
  top.early = 0;
  top.start = 1;
  top.realign_request = 0;
  top.freeze = 0;
  top.slip = 0;
  top.fir_mode = s.fir_mode;
  top.fraction = s.fraction & 0xffffff;
  top.dither_shift = s.dither_shift & 0x1f;
  top.threshold_width = s.threshold_width & 0x3;
  top.feed = static_cast<std::uint16_t>(s.feed);
  top.coarse_preload = s.coarse_preload & 0x3f;
  top.integral_preload = s.integral_preload & 0x3fffff;
  top.gear_preload = s.gear_preload;
  top.kp_track = s.kp_track & 0x3ff;
  top.ki_track = s.ki_track & 0x3ff;
  top.kp_acquire = s.kp_acquire & 0x3ff;
  top.ki_acquire = s.ki_acquire & 0x3ff;
  top.iir_shift = s.iir_shift & 0x7;
  top.eval();
  top.rst_n = 1;
  top.eval();
}

void LogicPort::set_fraction(std::uint32_t fraction) { core_->top.fraction = fraction & 0xffffff; }
void LogicPort::set_feed(int feed) { core_->top.feed = static_cast<std::uint16_t>(feed); }

LogicOutputs LogicPort::clock(const int early[4]) {
  auto& top = core_->top;
  top.early = (early[0] ? 1 : 0) | (early[1] ? 2 : 0) | (early[2] ? 4 : 0) | (early[3] ? 8 : 0);
  top.clk = 1;
  top.eval();
  top.clk = 0;
  top.eval();
  return outputs();
}

LogicOutputs LogicPort::outputs() const {
  const auto& top = core_->top;
  LogicOutputs out;
  for (int k = 0; k < 4; ++k) {
    out.mc[k] = (top.mc >> k) & 1;
    out.realign[k] = (top.realign >> k) & 1;
  }
  out.coarse = top.coarse;
  out.fine = top.fine;
  out.lock = top.lock;
  out.acquire = top.acquire;
  out.running = top.running;
  out.tap_sum = (top.tap_sum & 0x8) ? static_cast<int>(top.tap_sum) - 16 : static_cast<int>(top.tap_sum);
  out.integral_code = top.integral_code;
  out.overload = top.modulator_overload;
  out.probe_due = top.rootp->sscg_logic__DOT__u_lock_detector__DOT__answer_due;
  return out;
}

void LogicPort::force_delay_line(unsigned mask, unsigned bits) {
  auto& top = core_->top;
  auto& line = top.rootp->sscg_logic__DOT__u_tap_control__DOT__line;
  line = ((line & ~mask) | (bits & mask)) & 0xf;
  top.eval();
}

bool LogicPort::clk_mon_edge() { return false; }
bool LogicPort::host_write(int, int) { return false; }

// Digital top

struct DigitalPort::Core {
  Vsscg_digital top{&shared_context()};
};

DigitalPort::DigitalPort() : core_(std::make_unique<Core>()) {}
DigitalPort::~DigitalPort() { core_->top.final(); }

void DigitalPort::reset() {
  auto& top = core_->top;
  top.clk = 0;
  top.clk_mon = 0;
  top.pclk = 0;
  top.tap0 = 0;
  top.early = 0;
  top.addr = 0;
  top.wdata = 0;
  top.write = 0;

  // A falling edge of rst_n, so every asynchronous reset acts before the first clock
  top.rst_n = 1;
  top.eval();
  top.rst_n = 0;
  top.eval();
  top.rst_n = 1;
  top.eval();
}

LogicOutputs DigitalPort::clock(const int early[4]) {
  auto& top = core_->top;
  top.early = (early[0] ? 1 : 0) | (early[1] ? 2 : 0) | (early[2] ? 4 : 0) | (early[3] ? 8 : 0);
  top.clk = 1;
  top.eval();
  top.clk = 0;
  top.eval();
  return outputs();
}

LogicOutputs DigitalPort::outputs() const {
  const auto& top = core_->top;
  const auto& root = *top.rootp;
  LogicOutputs out;
  for (int k = 0; k < 4; ++k) {
    out.mc[k] = (top.mc >> k) & 1;
    out.realign[k] = (top.realign >> k) & 1;
  }
  out.coarse = top.coarse;
  out.fine = top.fine;
  out.lock = top.lock;
  out.loss_of_lock = top.loss_of_lock;
  out.cal_fail = top.cal_fail;
  const int sum = root.sscg_digital__DOT__tap_sum;
  out.tap_sum = (sum & 0x8) ? sum - 16 : sum;
  out.integral_code = root.sscg_digital__DOT__u_logic__DOT__integral_code;
  out.overload = root.sscg_digital__DOT__overload;
  out.probe_due = root.sscg_digital__DOT__u_logic__DOT__u_lock_detector__DOT__answer_due;
  out.loop_ready = root.sscg_digital__DOT__loop_ready;
  out.running = out.loop_ready;
  out.core_lock = root.sscg_digital__DOT__core_lock;
  out.monitor_gate = root.sscg_digital__DOT__monitor_gate;
  out.band = root.sscg_digital__DOT__band;
  out.fraction = (root.sscg_digital__DOT__ratio - root.sscg_digital__DOT__offset) & 0xffffff;
  out.feed_trim = root.sscg_digital__DOT__feed_trim;
  out.integral = root.sscg_digital__DOT__u_logic__DOT__integral;
  out.freeze = root.sscg_digital__DOT__u_logic__DOT__freeze;
  out.dropout = root.sscg_digital__DOT__dropout;
  return out;
}

void DigitalPort::clk_mon_edge() {
  auto& top = core_->top;
  top.clk_mon = 1;
  top.eval();
  top.clk_mon = 0;
  top.eval();
}

void DigitalPort::tap0_edge() {
  auto& top = core_->top;
  top.tap0 = 1;
  top.eval();
  top.tap0 = 0;
  top.eval();
}

void DigitalPort::pclk_edge(bool write, int address, int data) {
  auto& top = core_->top;
  top.addr = address & 0x3f;
  top.wdata = data & 0xffff;
  top.write = write;
  top.eval();
  top.pclk = 1;
  top.eval();
  top.pclk = 0;
  top.write = 0;
  top.eval();
}

int DigitalPort::read(int address) {
  auto& top = core_->top;
  top.addr = address & 0x3f;
  top.eval();
  return top.rdata;
}

void DigitalPort::set_feed_trim(std::uint32_t value) {
  auto& top = core_->top;
  top.rootp->sscg_digital__DOT__feed_trim = value & 0xfffff;
  top.eval();
}

void DigitalPort::scale_feed_trim(double factor) {
  auto& top = core_->top;
  auto& trim = top.rootp->sscg_digital__DOT__feed_trim;
  trim = static_cast<std::uint32_t>(std::lround(trim * factor)) & 0xfffff;
  top.eval();
}

}  // namespace model
