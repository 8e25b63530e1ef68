#include "logic_port.hpp"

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

}  // namespace model
