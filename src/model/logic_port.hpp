// The Verilated logic as the model sees it. Only logic_port.cpp touches its ports.
#pragma once

#include <cstdint>
#include <memory>

namespace model {

struct LogicSettings {
  std::uint32_t fraction = 0xaaaaab;
  int dither_shift = 25;
  int threshold_width = 0;
  int feed = 0;
  bool fir_mode = true;
  int coarse_preload = 32;
  std::uint32_t integral_preload = 512u << 12;
  bool gear_preload = false;
  int kp_track = 56;
  int ki_track = 64;
  int kp_acquire = 112;
  int ki_acquire = 256;
  int iir_shift = 3;
};

struct LogicOutputs {
  int mc[4] = {0, 0, 0, 0};
  int realign[4] = {1, 1, 1, 1};
  int coarse = 0;
  int fine = 0;
  bool lock = false;
  bool acquire = false;
  bool running = false;
  int tap_sum = 0;
  int integral_code = 0;
  bool overload = false;
  int probe_due = 0;            // taps whose probe answer the next clk edge samples

  // Digital top only
  bool loop_ready = true;
  bool cal_fail = false;
  bool loss_of_lock = false;
  bool core_lock = false;
  bool monitor_gate = false;
  int band = 0;
  std::uint32_t fraction = 0;   // modulator fraction in force, 2^-24
  std::uint32_t feed_trim = 0;
  std::uint32_t integral = 0;   // the whole integral, 10.12 bits
  bool freeze = false;          // the loop core's asynchronous hold
  bool dropout = false;         // held in clk_mon
};

class LogicPort {
 public:
  LogicPort();
  ~LogicPort();
  LogicPort(const LogicPort&) = delete;
  LogicPort& operator=(const LogicPort&) = delete;

  // Reset asserted and released before the first clk_logic edge
  void reset(const LogicSettings& settings);

  // Settings that the model changes while running (triangle on fraction and feed)
  void set_fraction(std::uint32_t fraction);
  void set_feed(int feed);

  // One rising clk_logic edge with the SAFF decisions (1 = early)
  LogicOutputs clock(const int early[4]);
  LogicOutputs outputs() const;

  // Overwrites the masked bits of the modulator delay line (bit k = line[k]), for the relock check
  void force_delay_line(unsigned mask, unsigned bits);

  // Domains and ports the logic does not have yet; they report whether they were used
  bool clk_mon_edge();
  bool host_write(int address, int data);

 private:
  struct Core;
  std::unique_ptr<Core> core_;
};

// The digital top sscg_digital, with its clk, clk_mon, pclk and tap0 domains
class DigitalPort {
 public:
  DigitalPort();
  ~DigitalPort();
  DigitalPort(const DigitalPort&) = delete;
  DigitalPort& operator=(const DigitalPort&) = delete;

  // rst_n asserted with every clock low, then released; each domain leaves reset on its own clock
  void reset();

  // One rising clk edge with the SAFF decisions (1 = early)
  LogicOutputs clock(const int early[4]);
  LogicOutputs outputs() const;

  void clk_mon_edge();
  void tap0_edge();

  // One pclk cycle, with a register write on its rising edge when write is set
  void pclk_edge(bool write, int address, int data);
  int read(int address);

  // Scales the feed gain in force, for the model's mistrimmed-feed check
  void scale_feed_trim(double factor);
  void set_feed_trim(std::uint32_t value);

 private:
  struct Core;
  std::unique_ptr<Core> core_;
};

}  // namespace model
