// SHRIKE loop model
#pragma once

#include <cstdint>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "parameters.h"

namespace shrike {

// Register byte addresses
constexpr uint32_t kCtrl = 0x00;
constexpr uint32_t kDiv = 0x04;
constexpr uint32_t kIcp = 0x08;
constexpr uint32_t kBand = 0x0C;
constexpr uint32_t kStatus = 0x10;

enum class Signal {
    ref_clk,
    fb_clk,
    rst_n,
    up,
    dn,
    band,
    icp,
    hold,
    preset,
    gate_en,
    gate_clr,
    bias_en,
    reg_en,
    n,
    cnt_rstb,
    ref_lost,
    locked,
};

const char* signal_name(Signal signal);

struct Change {
    double time;
    uint32_t value;
};

// Value of one signal against time, from its value before the run began
class Trace {
public:
    explicit Trace(uint32_t initial = 0);
    void record(double time, uint32_t value);

    uint32_t value() const;
    uint32_t at(double time) const;
    bool high_at(double time) const { return at(time) != 0; }

    // Times of changes, NaN when there is none
    double last_change(double before) const;
    double last_rise(double before) const;
    double last_fall(double before) const;
    double next_change(double after) const;
    double next_rise(double after) const;
    double next_fall(double after) const;
    int count_changes(double from, double to) const;

    const std::vector<Change>& changes() const { return changes_; }

private:
    std::vector<Change> changes_;
};

// Analog controls when the logic is bypassed
struct Controls {
    int band = 16;
    int icp = 1;
    int n = 16;
    bool hold = false;
    bool preset = false;
    bool bias_en = true;
    bool reg_en = true;
    bool cnt_rstb = true;
};

// State sampled at a reference rising edge, before the edge acts
struct ReferenceEdge {
    double time;
    double vctrl;
    double vc;
    double vreg;
    double ring_phase;
    long ring_edges;
};

class Loop {
public:
    // cell_corner sets the logic's delay cells to fast, typical or slow timing, empty for typical
    explicit Loop(const Parameters& parameters, const std::string& cell_corner = "");
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;
    Loop(Loop&&) noexcept;
    Loop& operator=(Loop&&) noexcept;

    // Time
    double now() const;
    void run_until(double time);
    void run_for(double duration);
    double run_until_signal(Signal signal, uint32_t value, double deadline);

    // Host
    void drive_rst_n(bool level);
    void apb_write(uint32_t address, uint32_t data);
    uint32_t apb_read(uint32_t address);
    bool apb_error() const;

    // Reference
    void stop_reference(bool high);
    void resume_reference();
    void set_reference_frequency(double frequency);
    void set_reference_jitter(double rms, uint64_t seed);

    // Disturbances
    void force_feedback(double frequency);
    void release_feedback();
    void slip_ring(double factor);
    void scale_tuning(double factor);
    void scale_band(int band, double factor);
    void set_leakage(double current);
    void set_ring_noise(double frequency);

    // Temperature drift: the ring, pump, regulator and filter resistor move by weight (0 to 1)
    // from the parameters the loop started with to those of target
    void drift(const Parameters& target, double weight);

    // Loop bench starts
    void fix_controls(const Controls& controls);
    void set_filter(double vctrl, double vc);
    void settle_regulator();
    void align_reference(double time);
    void align_feedback(double time);

    // Observation
    double vctrl() const;
    double vc() const;
    double vreg() const;
    double ring_frequency() const;
    double ring_phase() const;
    long ring_edges() const;
    long frame_errors() const;
    const Trace& trace(Signal signal) const;
    const std::vector<ReferenceEdge>& reference_edges() const;
    const std::vector<double>& feedback_edges() const;
    std::vector<double> offsets() const;

    struct State;

private:
    std::unique_ptr<State> state_;
};

}  // namespace shrike
