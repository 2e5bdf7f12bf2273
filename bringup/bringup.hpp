// Loop bring-up

#pragma once

#include <cstdint>

namespace tonal_sweep {

// register bus of the loop logic, as the host sees it
class Bus {
public:
  virtual ~Bus() = default;
  virtual std::uint32_t read32(std::uint8_t address) = 0;
  virtual void write32(std::uint8_t address, std::uint32_t data) = 0;
  virtual void wait_us(std::uint32_t microseconds) = 0;
};

// register addresses
namespace reg {
constexpr std::uint8_t ctrl = 0x00;
constexpr std::uint8_t band = 0x04;
constexpr std::uint8_t nfrac = 0x08;
constexpr std::uint8_t ssc = 0x0C;
constexpr std::uint8_t qnc = 0x10;
constexpr std::uint8_t status = 0x14;
}  // namespace reg

// CTRL bits
namespace ctrl {
constexpr std::uint32_t enable = 1u << 0;
constexpr std::uint32_t ssc_en = 1u << 1;
constexpr std::uint32_t band_override = 1u << 2;
constexpr std::uint32_t recal_on_loss = 1u << 3;
}  // namespace ctrl

// STATUS bits
namespace status {
constexpr std::uint32_t lock = 1u << 0;
constexpr std::uint32_t cal_done = 1u << 1;
constexpr std::uint32_t cal_fail = 1u << 2;
constexpr std::uint32_t band_shift = 4;
constexpr std::uint32_t band_mask = 7u << band_shift;
constexpr std::uint32_t ref_lost = 1u << 8;
constexpr std::uint32_t lost_lock = 1u << 9;
}  // namespace status

enum class Error : int {
  ok = 0,
  bus_fault = 1,
  setting_refused = 2,
  calibration_failed = 3,
  calibration_timeout = 4,
  lock_timeout = 5,
  reference_lost = 6,
  lock_lost = 7,
};

const char* error_name(Error error);

// defaults: 0.50% down-spread over 2000 cycles a half, trim 18 with cancellation
struct Settings {
  std::uint32_t nfrac = 0;
  std::uint32_t ssc = (2000u << 20) | 587u;
  std::uint32_t qnc = 0x112;
  bool spreading = true;
  bool recal_on_loss = false;
  int override_band = -1;
  std::uint32_t lock_timeout_us = 40;
  std::uint32_t hold_check_us = 40;
  std::uint32_t poll_us = 1;
};

struct Result {
  Error error = Error::ok;
  std::uint32_t status = 0;
  std::uint32_t lock_us = 0;
  int band = -1;
};

Result start(Bus& bus, const Settings& settings = Settings());
Error check(Bus& bus);
void clear_lost_lock(Bus& bus);
void stop(Bus& bus);

}  // namespace tonal_sweep
