// Bring-up harness on the Verilated logic

#include <cmath>
#include <cstdio>
#include <deque>
#include <functional>
#include <limits>
#include <memory>
#include <string>
#include <vector>

#include <verilated.h>

#include "Vtonal_sweep_logic.h"
#include "bringup.hpp"

namespace {

using tonal_sweep::Error;
using tonal_sweep::Settings;

// behavioural loop, the same equations as the logic bench
constexpr double ref_period = 8.0;
constexpr double vmid = 1.25;
constexpr double vco_gain = 0.145;
constexpr double band_step = 0.025;
constexpr double band4_ghz = 3.5;
constexpr double window_ns = 1.2;
constexpr double integral_gain = 0.03;
constexpr double proportional_gain = 0.15;
constexpr double bus_half_period = 10.0;
constexpr double never = std::numeric_limits<double>::infinity();
constexpr double scale = 16777216.0;
constexpr double spread_delay_ns = 4000.0;

double limit(double value, double low, double high) {
  return value < low ? low : (value > high ? high : value);
}

int passed = 0;
int failed = 0;
int cases = 0;

void check(const std::string& name, bool ok, const std::string& detail) {
  if (ok) {
    ++passed;
    std::printf("pass  %s  %s\n", name.c_str(), detail.c_str());
  } else {
    ++failed;
    std::printf("FAIL  %s: %s\n", name.c_str(), detail.c_str());
  }
  std::fflush(stdout);
}

void begin_case(const std::string& name) {
  ++cases;
  std::printf("case %d: %s\n", cases, name.c_str());
  std::fflush(stdout);
}

template <typename... Values>
std::string format(const char* pattern, Values... values) {
  char text[256];
  std::snprintf(text, sizeof text, pattern, values...);
  return text;
}

// The logic with its oscillator, divider, detector and pump, on its own time
// wheel in ns, and the register bus driven from its pins.
class Loop final : public tonal_sweep::Bus {
public:
  explicit Loop(VerilatedContext* context) : top(std::make_unique<Vtonal_sweep_logic>(context)) {
    top->ref_clk = 0;
    top->fdiv = 0;
    top->outside = 0;
    top->reset = 0;
    top->bus_clk = 0;
    top->bus_write = 0;
    top->bus_address = 0;
    top->bus_write_data = 0;
    top->eval();
  }

  ~Loop() override { top->final(); }

  // register bus, 50 MHz, inputs changed 1 ns after the rising edge
  std::uint32_t read32(std::uint8_t address) override {
    run_to_bus_rise();
    run_for(1.0);
    top->bus_address = address;
    top->eval();
    run_for(1.0);
    return top->bus_read_data;
  }

  void write32(std::uint8_t address, std::uint32_t data) override {
    run_to_bus_rise();
    run_for(1.0);
    top->bus_write = 1;
    top->bus_address = address;
    top->bus_write_data = data;
    top->eval();
    if (on_write) on_write(address, data);
    run_to_bus_rise();
    run_for(1.0);
    top->bus_write = 0;
    top->eval();
  }

  void wait_us(std::uint32_t microseconds) override { run_for(1000.0 * microseconds); }

  // The divider runs from the oscillator through reset, so its first edge
  // comes while the logic is still held and falls after the release.
  void restart(double offset, bool start_reference = true) {
    ref_running = false;
    divider_running = false;
    run_for(20.0);
    vco_offset = offset;
    outside_forced = false;
    outside = false;
    top->outside = 0;
    hold_pump();
    actions.clear();
    on_write = nullptr;
    top->reset = 1;
    top->eval();
    run_for(18.0);
    start_divider();
    run_for(2.0);
    top->reset = 0;
    top->eval();
    run_for(1.0);
    if (start_reference) start_ref();
    for (int i = 0; i < 3; ++i) run_to_bus_rise();
    run_for(1.0);
    clear_monitors();
  }

  void run_for(double ns) { run_until(now + ns); }

  void run_until(double target) {
    for (;;) {
      double next = std::min(std::min(ref_next, fdiv_next), bus_next);
      const bool action_due = !actions.empty() && action_time() <= next;
      if (action_due) next = action_time();
      if (next > target) break;
      now = next;
      if (action_due) {
        run_action();
      } else if (ref_next == now) {
        ref_event();
      } else if (fdiv_next == now) {
        fdiv_event();
      } else {
        bus_event();
      }
    }
    now = target;
  }

  void at(double time, std::function<void()> action) { actions.push_back({time, std::move(action)}); }

  void start_ref() {
    ref_running = true;
    if (ref_next == never) ref_next = now;
  }

  void stop_ref() { ref_running = false; }

  void start_divider() {
    divider_running = true;
    if (fdiv_next == never) fdiv_next = now;
  }

  void stop_divider() { divider_running = false; }

  void force_outside(bool value) {
    outside_forced = true;
    outside_value = value;
  }

  double band_ghz(int band) const { return band4_ghz * (1.0 + vco_offset) * (1.0 - band_step * (band - 4.0)); }

  // band whose vmid frequency lies nearest a divider setting
  int nearest_band(double fraction) const {
    const double target = 2.0 * (13.0 + fraction) / ref_period;
    int best = 0;
    for (int band = 1; band < 8; ++band)
      if (std::fabs(band_ghz(band) - target) < std::fabs(band_ghz(best) - target)) best = band;
    return best;
  }

  void clear_monitors() {
    enable_with_cal = 0;
    enable_unlocked = 0;
    enable_unlocked_run = 0;
    enable_cycles = 0;
    lock_falls = 0;
    lock_at = -1.0;
  }

  std::unique_ptr<Vtonal_sweep_logic> top;
  double now = 0.0;
  double control = vmid;
  std::function<void(std::uint8_t, std::uint32_t)> on_write;

  // monitors on the reference
  int enable_with_cal = 0;
  int enable_unlocked = 0;
  int enable_unlocked_run = 0;
  int enable_cycles = 0;
  int lock_falls = 0;
  double lock_at = -1.0;
  bool lock_last = false;

  // moduli and their times at each divider edge while logging
  bool logging = false;
  std::vector<int> moduli;
  std::vector<double> modulus_times;

private:
  struct Action {
    double time;
    std::function<void()> run;
  };

  double action_time() const {
    double earliest = never;
    for (const Action& action : actions) earliest = std::min(earliest, action.time);
    return earliest;
  }

  void run_action() {
    for (auto it = actions.begin(); it != actions.end(); ++it) {
      if (it->time == now) {
        std::function<void()> run = std::move(it->run);
        actions.erase(it);
        run();
        return;
      }
    }
  }

  void run_to_bus_rise() { run_until(top->bus_clk ? bus_next + bus_half_period : bus_next); }

  double vco_ghz(int band, double volts) const {
    return band_ghz(band) + vco_gain * (limit(volts, 0.3, 2.2) - vmid);
  }

  // pump held at vmid, detector restarted
  void hold_pump() {
    control = vmid;
    kick = 0.0;
    error_new = false;
    ref_edges.clear();
    fdiv_edges.clear();
  }

  void ref_rise() {
    if (top->cal) {
      hold_pump();
      return;
    }
    if (!fdiv_edges.empty()) {
      error_ns = fdiv_edges.front() - now;
      fdiv_edges.pop_front();
      error_new = true;
    } else {
      ref_edges.push_back(now);
      if (ref_edges.size() > 64) ref_edges.pop_front();
    }
  }

  // pump update and window flag, half a cycle after the reference edge
  void ref_fall() {
    if (top->cal) {
      hold_pump();
      outside = outside_forced ? outside_value : false;
      return;
    }
    double phase_error = 0.0;
    if (error_new) phase_error = error_ns;
    else if (!ref_edges.empty()) phase_error = now - ref_edges.front();
    else if (!fdiv_edges.empty()) phase_error = fdiv_edges.front() - now;
    error_new = false;
    control = limit(control + integral_gain * phase_error, 0.3, 2.2);
    kick = limit(proportional_gain * phase_error, -2.0, 2.0);
    outside = outside_forced ? outside_value : std::fabs(phase_error) > window_ns;
  }

  void fdiv_rise() {
    if (top->cal) {
      hold_pump();
      return;
    }
    if (!ref_edges.empty()) {
      error_ns = now - ref_edges.front();
      ref_edges.pop_front();
      error_new = true;
    } else {
      fdiv_edges.push_back(now);
      if (fdiv_edges.size() > 64) fdiv_edges.pop_front();
      // no reference edges: the detector holds the pump down
      if (fdiv_edges.size() > 2) control = limit(control - integral_gain * ref_period, 0.3, 2.2);
    }
  }

  // The model reads the logic's outputs before the edge, as the bench's
  // processes do before the logic's flops update.
  void ref_event() {
    if (!top->ref_clk) {
      if (!ref_running) {
        ref_next = never;
        return;
      }
      ref_rise();
      top->ref_clk = 1;
      top->eval();
      monitor_ref();
      ref_next = now + ref_period / 2.0;
    } else {
      top->ref_clk = 0;
      top->eval();
      ref_fall();
      top->outside = outside;
      top->eval();
      ref_next = now + ref_period / 2.0;
    }
  }

  // divider on the modulus written one edge earlier
  void fdiv_event() {
    if (!top->fdiv) {
      if (!divider_running) {
        fdiv_next = never;
        return;
      }
      const int modulus = top->m;
      fdiv_rise();
      const double period = limit(2.0 * modulus / vco_ghz(top->band, control) - kick, 1.0, 20.0);
      kick = 0.0;
      top->fdiv = 1;
      top->eval();
      if (top->clk_en && top->cal) ++enable_with_cal;
      if (logging) {
        moduli.push_back(modulus);
        modulus_times.push_back(now);
      }
      fdiv_half = period / 2.0;
      fdiv_next = now + fdiv_half;
    } else {
      top->fdiv = 0;
      top->eval();
      fdiv_next = now + fdiv_half;
    }
  }

  void bus_event() {
    top->bus_clk = !top->bus_clk;
    top->eval();
    bus_next = now + bus_half_period;
  }

  void monitor_ref() {
    const bool clk_en = top->clk_en;
    const bool lock = top->lock;
    if (clk_en && top->cal) ++enable_with_cal;
    if (clk_en) ++enable_cycles;
    enable_unlocked_run = clk_en && !lock ? enable_unlocked_run + 1 : 0;
    if (enable_unlocked_run > 1) ++enable_unlocked;
    if (lock_last && !lock) ++lock_falls;
    if (lock && clk_en && lock_at < 0.0) lock_at = now;
    lock_last = lock;
  }

  // clocks
  bool ref_running = false;
  bool divider_running = false;
  double ref_next = never;
  double fdiv_next = never;
  double fdiv_half = 0.0;
  double bus_next = bus_half_period;

  // oscillator, detector and pump
  double vco_offset = 0.0;
  double kick = 0.0;
  double error_ns = 0.0;
  bool error_new = false;
  bool outside = false;
  bool outside_forced = false;
  bool outside_value = false;
  std::deque<double> ref_edges;
  std::deque<double> fdiv_edges;

  std::vector<Action> actions;
};

// one driver run, with the times of its enable and spreading writes
struct Run {
  tonal_sweep::Result result;
  double started = 0.0;
  double returned = 0.0;
  double enabled = -1.0;
  double spread = -1.0;
};

Run start(Loop& loop, const Settings& settings,
          std::function<void(Loop&, double)> after_enable = nullptr,
          std::function<void(Loop&, double)> after_spread = nullptr) {
  Run run;
  loop.on_write = [&](std::uint8_t address, std::uint32_t data) {
    if (address != tonal_sweep::reg::ctrl) return;
    if ((data & tonal_sweep::ctrl::enable) && run.enabled < 0.0) {
      run.enabled = loop.now;
      if (after_enable) after_enable(loop, loop.now);
    }
    if ((data & tonal_sweep::ctrl::ssc_en) && run.spread < 0.0) {
      run.spread = loop.now;
      loop.moduli.clear();
      loop.modulus_times.clear();
      loop.logging = true;
      if (after_spread) after_spread(loop, loop.now);
    }
  };
  loop.clear_monitors();
  run.started = loop.now;
  run.result = tonal_sweep::start(loop, settings);
  run.returned = loop.now;
  loop.on_write = nullptr;
  std::printf("start returned %s (%d) after %.2f us, STATUS %08x, lock polled at %u us\n",
              tonal_sweep::error_name(run.result.error), static_cast<int>(run.result.error),
              (run.returned - run.started) / 1000.0, run.result.status, run.result.lock_us);
  std::fflush(stdout);
  return run;
}

void expect_error(const std::string& label, const Run& run, Error expected) {
  check("start returns " + std::string(tonal_sweep::error_name(expected)) + " " + label,
        run.result.error == expected,
        format("returned %s (%d)", tonal_sweep::error_name(run.result.error), static_cast<int>(run.result.error)));
}

void common_checks(const std::string& label, const Loop& loop) {
  check("clk_en never with cal " + label, loop.enable_with_cal == 0, format("%d samples", loop.enable_with_cal));
  check("clk_en only in lock " + label, loop.enable_unlocked == 0, format("%d samples", loop.enable_unlocked));
}

// output closed and pump held, as after any failed start
void held_checks(const std::string& label, const Loop& loop, std::uint32_t ctrl) {
  check("output closed and pump held " + label,
        !loop.top->clk_en && loop.top->cal && loop.enable_cycles == 0 && !(ctrl & tonal_sweep::ctrl::ssc_en),
        format("clk_en %d cal %d, %d cycles with clk_en, CTRL %02x", loop.top->clk_en, loop.top->cal,
               loop.enable_cycles, ctrl));
}

// first logged edge after a time
std::size_t edge_after(const Loop& loop, double time) {
  std::size_t index = 0;
  while (index < loop.modulus_times.size() && loop.modulus_times[index] <= time) ++index;
  return index;
}

double mean_y(const std::vector<int>& moduli, std::size_t first, std::size_t count) {
  double sum = 0.0;
  for (std::size_t k = first; k < first + count; ++k) sum += moduli[k] - 13.0;
  return sum / count;
}

// ---------------------------------------------------------------- cases

void case_normal(Loop& loop) {
  begin_case("start with spreading");
  loop.restart(0.0);
  const Run run = start(loop, Settings());
  expect_error("with spreading", run, Error::ok);
  const double lock_us = (loop.lock_at - run.enabled) / 1000.0;
  check("lock within 20 us of enable", loop.lock_at > run.enabled && lock_us < 20.0,
        format("lock pin %.2f us after the enable write, polled at %u us", lock_us, run.result.lock_us));
  const std::uint32_t status = loop.read32(tonal_sweep::reg::status);
  const int expected = loop.nearest_band(1.0 - 587.0 * 1000.0 / scale);
  check("STATUS after start",
        (status & 0x3FF) == (0x003u | static_cast<std::uint32_t>(expected) << 4) && run.result.band == expected,
        format("STATUS %08x, band %d, nearest %d", status, run.result.band, expected));
  check("outputs in lock", loop.top->clk_en && loop.top->lock && !loop.top->cal,
        format("clk_en %d lock %d cal %d", loop.top->clk_en, loop.top->lock, loop.top->cal));
  const std::uint32_t ctrl = loop.read32(tonal_sweep::reg::ctrl);
  check("spreading on", ctrl == 0x03 && run.spread > 0.0, format("CTRL %02x", ctrl));
  loop.run_for(10000.0);
  loop.logging = false;

  // The triangle starts 4 us after lock, so the mean is taken over one period from then.
  const std::size_t first = edge_after(loop, loop.lock_at + spread_delay_ns + 100.0);
  const bool enough = first + 4000 <= loop.moduli.size();
  const double mean = enough ? mean_y(loop.moduli, first, 4000) : 0.0;
  check("mean modulus over a triangle", enough && std::fabs(mean - 0.96501) < 1.5e-3,
        format("mean y %.5f against 0.96501 over 4000 of %zu edges", mean, loop.moduli.size()));
  check("lock held while spreading", loop.lock_falls == 0 && loop.top->lock,
        format("%d lock losses", loop.lock_falls));
  check("health check in lock", tonal_sweep::check(loop) == Error::ok,
        tonal_sweep::error_name(tonal_sweep::check(loop)));
  common_checks("with spreading", loop);
}

void case_no_spreading(Loop& loop) {
  begin_case("start with spreading off");
  loop.restart(0.0);
  Settings settings;
  settings.spreading = false;
  const Run run = start(loop, settings);
  expect_error("without spreading", run, Error::ok);
  const std::uint32_t ctrl = loop.read32(tonal_sweep::reg::ctrl);
  check("spreading left off", ctrl == 0x01 && run.spread < 0.0, format("CTRL %02x", ctrl));
  loop.moduli.clear();
  loop.logging = true;
  loop.run_for(33000.0);
  loop.logging = false;
  const bool enough = loop.moduli.size() >= 4000;
  const double mean = enough ? mean_y(loop.moduli, 0, 4000) : 0.0;
  check("mean modulus at F = 1.0", enough && std::fabs(mean - 1.0) < 1e-3,
        format("mean y %.5f over %zu edges", mean, loop.moduli.size()));
  common_checks("without spreading", loop);
}

void case_out_of_reach(Loop& loop) {
  begin_case("calibration that cannot succeed");
  loop.restart(0.12);
  const Run run = start(loop, Settings());
  expect_error("out of reach", run, Error::calibration_failed);
  const std::uint32_t ctrl = loop.read32(tonal_sweep::reg::ctrl);
  check("STATUS shows the failed search",
        (run.result.status & 0x7) == 0x4 && loop.top->cal_fail && !loop.top->cal_done,
        format("STATUS %08x", run.result.status));
  check("failure seen before the lock time-out", run.returned - run.enabled < 20000.0,
        format("%.2f us after enable", (run.returned - run.enabled) / 1000.0));
  held_checks("out of reach", loop, ctrl);
  common_checks("out of reach", loop);
}

void case_divider_stop(Loop& loop) {
  begin_case("divider stopped during the search");
  loop.restart(0.0);
  const Run run = start(loop, Settings(), [](Loop& l, double t) { l.at(t + 3000.0, [&l] { l.stop_divider(); }); });
  expect_error("without fdiv", run, Error::calibration_failed);
  const std::uint32_t ctrl = loop.read32(tonal_sweep::reg::ctrl);
  check("window time-out, no reference loss", (run.result.status & 0x107) == 0x4,
        format("STATUS %08x", run.result.status));
  held_checks("without fdiv", loop, ctrl);
  loop.start_divider();
  loop.run_for(100.0);
  common_checks("without fdiv", loop);
}

void case_no_lock(Loop& loop) {
  begin_case("detector flag stuck outside the window");
  loop.restart(0.0);
  loop.force_outside(true);
  const Run run = start(loop, Settings());
  expect_error("without lock", run, Error::lock_timeout);
  const std::uint32_t ctrl = loop.read32(tonal_sweep::reg::ctrl);
  const double waited = (run.returned - run.enabled) / 1000.0;
  check("time-out after the band search", (run.result.status & 0x7) == 0x2 && waited >= 40.0 && waited < 45.0,
        format("STATUS %08x, %.2f us after enable", run.result.status, waited));
  check("output closed without lock", !loop.top->clk_en && loop.enable_cycles == 0 && !(ctrl & 0x2),
        format("clk_en %d, %d cycles with clk_en, CTRL %02x", loop.top->clk_en, loop.enable_cycles, ctrl));
  common_checks("without lock", loop);
}

void case_reference_stop_search(Loop& loop) {
  begin_case("reference stopped during the search");
  loop.restart(0.0);
  const Run run = start(loop, Settings(), [](Loop& l, double t) { l.at(t + 3000.0, [&l] { l.stop_ref(); }); });
  expect_error("reference stopped", run, Error::reference_lost);
  const std::uint32_t ctrl = loop.read32(tonal_sweep::reg::ctrl);
  check("STATUS shows the loss", (run.result.status & 0x101) == 0x100, format("STATUS %08x", run.result.status));
  held_checks("reference stopped", loop, ctrl);
  loop.start_ref();
  loop.run_for(100.0);
  common_checks("reference stopped", loop);
}

void case_reference_absent(Loop& loop) {
  begin_case("reference absent from reset");
  loop.restart(0.0, false);
  const Run run = start(loop, Settings());
  expect_error("reference absent", run, Error::calibration_timeout);
  const std::uint32_t ctrl = loop.read32(tonal_sweep::reg::ctrl);
  check("no search result", (run.result.status & 0x7) == 0x0, format("STATUS %08x", run.result.status));
  held_checks("reference absent", loop, ctrl);
  loop.start_ref();
  loop.run_for(100.0);
  common_checks("reference absent", loop);
}

void case_refused(Loop& loop) {
  begin_case("offset and depth past the limit");
  loop.restart(0.0);
  Settings settings;
  settings.nfrac = 406;
  const Run run = start(loop, settings);
  expect_error("past the limit", run, Error::setting_refused);
  const std::uint32_t ctrl = loop.read32(tonal_sweep::reg::ctrl);
  const std::uint32_t nfrac = loop.read32(tonal_sweep::reg::nfrac);
  check("loop left off with NFRAC unchanged", ctrl == 0 && nfrac == 0 && run.enabled < 0.0,
        format("CTRL %02x NFRAC %u", ctrl, nfrac));
  held_checks("past the limit", loop, ctrl);
}

// Written in the other order, NFRAC would meet the default depth and be refused.
void case_limit_offset(Loop& loop) {
  begin_case("offset at the limit with no depth");
  loop.restart(0.0);
  Settings settings;
  settings.nfrac = 1174405;
  settings.ssc = 2000u << 20;
  settings.spreading = false;
  settings.hold_check_us = 5;
  const Run run = start(loop, settings);
  expect_error("at the limit", run, Error::ok);
  const std::uint32_t nfrac = loop.read32(tonal_sweep::reg::nfrac);
  const std::uint32_t ssc = loop.read32(tonal_sweep::reg::ssc);
  check("offset taken with the depth cleared", nfrac == 1174405 && ssc == (2000u << 20),
        format("NFRAC %u SSC %08x", nfrac, ssc));
  const int expected = loop.nearest_band(1.0 - 1174405.0 / scale);
  check("band for N = 27.86", run.result.band == expected, format("band %d, nearest %d", run.result.band, expected));
  common_checks("at the limit", loop);
}

void case_reset_held(Loop& loop) {
  begin_case("logic held in reset");
  loop.restart(0.0);
  loop.top->reset = 1;
  loop.top->eval();
  const Run run = start(loop, Settings());
  expect_error("in reset", run, Error::bus_fault);
  check("nothing enabled", run.enabled < 0.0 && !loop.top->clk_en && loop.top->cal,
        format("clk_en %d cal %d", loop.top->clk_en, loop.top->cal));
  loop.top->reset = 0;
  loop.top->eval();
}

void case_lock_lost_spreading(Loop& loop) {
  begin_case("lock lost after spreading starts");
  loop.restart(0.0);
  const Run run = start(loop, Settings(), nullptr,
                        [](Loop& l, double t) { l.at(t + 8000.0, [&l] { l.force_outside(true); }); });
  expect_error("lock lost", run, Error::lock_lost);
  check("loss seen in STATUS", (run.result.status & 0x201) == 0x200 && !loop.top->clk_en,
        format("STATUS %08x clk_en %d", run.result.status, loop.top->clk_en));
  common_checks("lock lost", loop);
}

void case_reference_stop_locked(Loop& loop) {
  begin_case("health check with the reference stopped in lock");
  loop.restart(0.0);
  Settings settings;
  settings.hold_check_us = 5;
  const Run run = start(loop, settings);
  expect_error("before the stop", run, Error::ok);
  loop.stop_ref();
  loop.run_for(2000.0);
  Error health = tonal_sweep::check(loop);
  check("check reports the reference lost", health == Error::reference_lost,
        format("%s, clk_en %d cal %d", tonal_sweep::error_name(health), loop.top->clk_en, loop.top->cal));
  loop.start_ref();
  loop.run_for(5000.0);
  health = tonal_sweep::check(loop);
  check("check reports the sticky loss after relock", health == Error::lock_lost && loop.top->lock,
        format("%s, lock %d", tonal_sweep::error_name(health), loop.top->lock));
  tonal_sweep::clear_lost_lock(loop);
  health = tonal_sweep::check(loop);
  check("check clean once the loss is cleared", health == Error::ok, tonal_sweep::error_name(health));
  common_checks("reference stopped in lock", loop);
}

void case_override(Loop& loop) {
  begin_case("band override");
  loop.restart(-0.025);
  Settings settings;
  settings.override_band = 3;
  settings.hold_check_us = 5;
  const Run run = start(loop, settings);
  expect_error("with override", run, Error::ok);
  const std::uint32_t ctrl = loop.read32(tonal_sweep::reg::ctrl);
  check("override band without a search", run.result.band == 3 && !(run.result.status & 0x2) && ctrl == 0x07,
        format("band %d STATUS %08x CTRL %02x", run.result.band, run.result.status, ctrl));
  common_checks("with override", loop);
}

}  // namespace

int main(int argc, char** argv) {
  auto context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  Loop loop(context.get());

  case_normal(loop);
  case_no_spreading(loop);
  case_out_of_reach(loop);
  case_divider_stop(loop);
  case_no_lock(loop);
  case_reference_stop_search(loop);
  case_reference_absent(loop);
  case_refused(loop);
  case_limit_offset(loop);
  case_reset_held(loop);
  case_lock_lost_spreading(loop);
  case_reference_stop_locked(loop);
  case_override(loop);

  std::printf("%d cases\n", cases);
  std::printf("%d passed, %d failed\n", passed, failed);
  return 0;
}
