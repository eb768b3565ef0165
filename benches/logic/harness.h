// Logic bench harness
#pragma once

#include <array>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.h"
#include "parameters.h"

namespace logic_bench {

using shrike::Loop;
using shrike::Parameters;
using shrike::Signal;

// Register fields
constexpr uint32_t kEnable = 1u << 0;
constexpr uint32_t kGateRequest = 1u << 1;
constexpr uint32_t kBandOverride = 1u << 2;
constexpr uint32_t kLocked = 1u << 0;
constexpr uint32_t kRefLost = 1u << 1;
constexpr uint32_t kFreqError = 1u << 2;
constexpr uint32_t kCalFailed = 1u << 3;
constexpr uint32_t kCfgError = 1u << 4;

// ICP register fields at reset
constexpr int kIcpBase = 11;
constexpr int kIcpScale = 14;
constexpr int kBandOffset = 17;

// A failed requirement that ends the case
struct Stop : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Icp {
    int base = kIcpBase;
    int scale = kIcpScale;
    int offset = kBandOffset;

    uint32_t word() const;
    int code(int n, int band) const;
};

// Operating point after lock
struct LockPoint {
    int band = -1;
    int icp = -1;
    double vctrl = 0;
    double gate_open = 0;
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string us(double seconds);
std::string ns(double seconds);

class Case {
public:
    explicit Case(const Parameters& parameters);

    Parameters p;
    Loop loop;
    std::vector<std::string> misses;

    double period() const { return 1 / p.f_ref; }

    // A new loop whose logic has the delay cells at a corner (fast, typical or slow), before anything runs
    void use_cells(const std::string& corner);
    double now() const { return loop.now(); }

    // Tuning changes, mirrored so that the bench knows the ring's speed at the preset
    void scale_tuning(double factor);
    void scale_band(int band, double factor);
    double preset_frequency(int band) const;
    int nearest_band(int n) const;
    double band_error(int band, int n) const;

    // Checks
    void check(bool ok, const std::string& what);
    void require(bool ok, const std::string& what);
    void note(const std::string& text) const;

    // Host
    void power_up();
    void enable(int n, uint32_t ctrl = kEnable | kGateRequest, const Icp* icp = nullptr);
    uint32_t status();
    void clear_status(uint32_t bits);
    double wait_for(Signal signal, uint32_t value, double within, const std::string& what);
    LockPoint lock(int n, const Icp& icp = Icp(), double within = 80e-6);
    LockPoint settle_point(double duration);
    void check_lock_point(const LockPoint& point, int n, const Icp& icp, const std::string& when);

    // Trace helpers
    const shrike::Trace& trace(Signal signal) const { return loop.trace(signal); }
    uint32_t at(Signal signal, double time) const { return loop.trace(signal).at(time); }
    double first_change(Signal signal, double after) const;
    double last_reference_rise(double before) const;
    int feedback_rises(double from, double to) const;
    int rises(Signal signal, double from, double to) const;
    bool gate_opened_only_in_lock(double from, std::string& where) const;

private:
    double tuning_scale_ = 1;
    std::array<double, 32> band_scale_;
};

// The lock point that a cold start finds at N with the given ICP word and tuning
struct ColdStart {
    int n;
    Icp icp;
    double tuning_scale = 1;
    uint32_t ctrl = kEnable | kGateRequest;
    int override_band = -1;
};

LockPoint cold_start_point(const Parameters& parameters, const ColdStart& start);

}  // namespace logic_bench
