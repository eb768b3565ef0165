// SHRIKE loop model
#include "loop.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <deque>
#include <limits>
#include <sstream>

#include "divider.h"
#include "filter.h"
#include "logic.h"
#include "pfd.h"
#include "reference.h"
#include "regulator.h"
#include "ring.h"

namespace shrike {
namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr int kSignals = static_cast<int>(Signal::locked) + 1;

// The host clock runs 73 ppm slow of 50 MHz and starts off the reference grid, so that its
// phase against ref_clk drifts through every value in a long run.
constexpr double kPclkHalfPeriod = 10e-9 * (1 + 73e-6);
constexpr double kPclkFirstRise = 6.1e-9;
constexpr int kApbTimeoutCycles = 256;
constexpr long kStallLimit = 1000000;

// A ring edge is counted when the phase comes within this many cycles of it, to absorb rounding
constexpr double kEdgeTolerance = 1e-9;

const char* const kSignalNames[kSignals] = {"ref_clk", "fb_clk", "rst_n",   "up",      "dn",      "band",
                                            "icp",     "hold",   "preset",  "gate_en", "gate_clr", "bias_en",
                                            "reg_en",  "n",      "cnt_rstb", "ref_lost", "locked"};

std::string at_time(double time)
{
    std::ostringstream text;
    text << "at t = " << time * 1e6 << " us";
    return text.str();
}

}  // namespace

const char* signal_name(Signal signal) { return kSignalNames[static_cast<int>(signal)]; }

// Trace

Trace::Trace(uint32_t initial) { changes_.push_back({-never, initial}); }

// Changes at one instant collapse into one, so a zero-width pulse leaves no trace
void Trace::record(double time, uint32_t value)
{
    if (value == changes_.back().value) return;
    if (time <= changes_.back().time) {
        changes_.pop_back();
        if (value == changes_.back().value) return;
    }
    changes_.push_back({time, value});
}

uint32_t Trace::value() const { return changes_.back().value; }

uint32_t Trace::at(double time) const
{
    auto after = std::upper_bound(changes_.begin(), changes_.end(), time,
                                  [](double t, const Change& change) { return t < change.time; });
    return std::prev(after)->value;
}

double Trace::last_change(double before) const
{
    for (size_t i = changes_.size(); i-- > 1;) {
        if (changes_[i].time <= before) return changes_[i].time;
    }
    return NAN;
}

double Trace::last_rise(double before) const
{
    for (size_t i = changes_.size(); i-- > 1;) {
        if (changes_[i].time <= before && changes_[i].value != 0 && changes_[i - 1].value == 0) return changes_[i].time;
    }
    return NAN;
}

double Trace::last_fall(double before) const
{
    for (size_t i = changes_.size(); i-- > 1;) {
        if (changes_[i].time <= before && changes_[i].value == 0 && changes_[i - 1].value != 0) return changes_[i].time;
    }
    return NAN;
}

double Trace::next_change(double after) const
{
    for (size_t i = 1; i < changes_.size(); ++i) {
        if (changes_[i].time > after) return changes_[i].time;
    }
    return NAN;
}

double Trace::next_rise(double after) const
{
    for (size_t i = 1; i < changes_.size(); ++i) {
        if (changes_[i].time > after && changes_[i].value != 0 && changes_[i - 1].value == 0) return changes_[i].time;
    }
    return NAN;
}

double Trace::next_fall(double after) const
{
    for (size_t i = 1; i < changes_.size(); ++i) {
        if (changes_[i].time > after && changes_[i].value == 0 && changes_[i - 1].value != 0) return changes_[i].time;
    }
    return NAN;
}

int Trace::count_changes(double from, double to) const
{
    int count = 0;
    for (size_t i = 1; i < changes_.size(); ++i) {
        if (changes_[i].time > from && changes_[i].time <= to) ++count;
    }
    return count;
}

// Loop state

struct ApbTransfer {
    long id;
    bool write;
    uint32_t address;
    uint32_t data;
};

struct Loop::State {
    State(const Parameters& parameters, const std::string& cell_corner);

    Parameters p;
    Parameters start;
    Filter filter;
    Regulator regulator;
    Ring ring;
    Pfd pfd;
    Reference reference;
    Divider divider;
    Logic logic;

    double now = 0;
    double icp_leak;
    bool fixed = false;
    Controls controls;
    LogicOutputs outputs;

    // Pins into the logic
    bool rst_n = false;
    bool fb_pin = false;
    bool pclk = false;
    double pclk_next = kPclkFirstRise;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    uint32_t paddr = 0;
    uint32_t pwdata = 0;

    // Host transfers
    enum class Phase { idle, setup, access } apb_phase = Phase::idle;
    std::deque<ApbTransfer> apb_queue;
    long apb_issued = 0;
    long apb_completed = 0;
    uint32_t apb_result = 0;
    bool apb_error = false;

    // Fixed feedback source
    bool forced = false;
    bool forced_level = false;
    double forced_half_period = 0;
    double forced_next = never;

    double sync_at = never;
    long ring_edges = 0;
    long stalled = 0;

    std::array<Trace, kSignals> traces;
    std::vector<ReferenceEdge> reference_edges;
    std::vector<double> feedback_edges;

    // Node voltages of the present segment
    Waveform vctrl_wave;
    Waveform vc_wave;

    Trace& trace(Signal signal) { return traces[static_cast<int>(signal)]; }

    double pump_current() const;
    bool regulator_on() const { return controls.bias_en && controls.reg_en; }
    double next_event();
    bool advance(double horizon);
    void fire(double time);
    bool step(double limit);

    void update_logic();
    void apply_outputs(const LogicOutputs& out);
    void apply_controls(const Controls& next);
    void check_band();
    void set_fb(bool level);
    void reference_edge();
    void pclk_edge();
    void record_pfd();
    void sync_frame();
    long transfer(bool write, uint32_t address, uint32_t data);
};

Loop::State::State(const Parameters& parameters, const std::string& cell_corner)
    : p(parameters),
      start(parameters),
      filter(p.filter_r, p.filter_c, p.filter_cp, p.preset_v, p.preset_r),
      regulator(p.reg_tau, p.reg_offset),
      ring(p.tune_vreg, p.tune_band, p.tune_measured),
      pfd(p.pfd_reset_delay),
      reference(p.f_ref),
      divider(p.divider_delay),
      logic(cell_corner),
      icp_leak(p.icp_leak)
{
    controls.cnt_rstb = false;
    controls.bias_en = false;
    controls.reg_en = false;
    reference.align(0.5 / p.f_ref);
    trace(Signal::band) = Trace(controls.band);
    trace(Signal::icp) = Trace(controls.icp);
    trace(Signal::n) = Trace(controls.n);
    update_logic();
}

// Pump: Icp = code * icp_unit while up or dn is on, parked by hold, plus icp_leak
double Loop::State::pump_current() const
{
    double current = icp_leak;
    if (controls.bias_en && !controls.hold) {
        if (pfd.up) current += controls.icp * p.icp_unit_up;
        if (pfd.dn) current -= controls.icp * p.icp_unit_dn;
    }
    return current;
}

double Loop::State::next_event()
{
    double time = std::min({reference.next(), pfd.reset_at, divider.next_output(), sync_at});
    if (forced) time = std::min(time, forced_next);
    if (!fixed) {
        time = std::min(time, pclk_next);
        time = std::min(time, std::max(logic.next_event(), now));
    }
    return time;
}

// Move the analog state to the horizon, or to the first ring target on the way; true for a target
bool Loop::State::advance(double horizon)
{
    double span = std::max(0.0, horizon - now);
    filter.solve(pump_current(), controls.preset, vctrl_wave, vc_wave);
    bool on = regulator_on();
    auto vreg_at = [&](double s) { return regulator.at(s, vctrl_wave, on); };

    // Keep quadrature panels well inside the fastest time constant
    double panel = p.reg_tau;
    for (int k = 0; k < vctrl_wave.terms; ++k) panel = std::min(panel, 1 / std::fabs(vctrl_wave.rate[k]));
    panel *= 0.5;

    double target = divider.next_target();
    double phase_end = ring.phase;
    double hit = NAN;
    if (target <= ring.phase) {
        hit = 0;
    } else if (span > 0) {
        try {
            if (target != never) {
                hit = ring.crossing(vreg_at, 0, span, ring.phase, target, panel, phase_end);
            } else {
                phase_end = ring.phase + ring.cycles(vreg_at, 0, span, panel);
            }
        } catch (const ModelError& error) {
            throw ModelError(at_time(now) + " " + error.what());
        }
    }

    double s = std::isnan(hit) ? span : hit;
    double phase = std::isnan(hit) ? phase_end : target;
    filter.vctrl = vctrl_wave.at(s);
    filter.vc = vc_wave.at(s);
    regulator.vreg = vreg_at(s);
    double origin = divider.edge_origin;
    ring_edges += static_cast<long>(std::floor(phase - origin + kEdgeTolerance) -
                                    std::floor(ring.phase - origin + kEdgeTolerance));
    ring.phase = phase;
    now = std::isnan(hit) ? std::max(now, horizon) : now + s;

    if (std::isnan(hit)) return false;
    if (controls.n < 2) throw ModelError(at_time(now) + " the counter is loaded with N = " + std::to_string(controls.n));
    divider.reach(now, target, controls.n, ring_edges);
    return true;
}

void Loop::State::fire(double time)
{
    if (pfd.reset_at == time) {
        pfd.reset();
        record_pfd();
    } else if (divider.rise_at == time) {
        divider.rise_at = never;
        divider.level = true;
        if (!forced) set_fb(true);
    } else if (divider.fall_at == time) {
        divider.fall_at = never;
        divider.level = false;
        if (!forced) set_fb(false);
    } else if (forced && forced_next == time) {
        forced_level = !forced_level;
        forced_next += forced_half_period;
        set_fb(forced_level);
    } else if (sync_at == time) {
        sync_frame();
    } else if (reference.next() == time) {
        reference_edge();
    } else if (!fixed && pclk_next == time) {
        pclk_edge();
    } else {
        update_logic();
    }
}

bool Loop::State::step(double limit)
{
    double time = next_event();
    double before = now;
    if (advance(std::min(time, limit))) return true;
    if (time > limit) return false;

    // Stop a run whose events no longer move time, such as a logic event that is never consumed
    stalled = now > before ? 0 : stalled + 1;
    if (stalled > kStallLimit) throw ModelError(at_time(now) + " the events stopped advancing time");
    fire(time);
    return true;
}

// Logic

void Loop::State::update_logic()
{
    if (fixed) return;
    logic.in.ref_clk = reference.level;
    logic.in.fb_clk = fb_pin;
    logic.in.pclk = pclk;
    logic.in.rst_n = rst_n;
    logic.in.psel = psel;
    logic.in.penable = penable;
    logic.in.pwrite = pwrite;
    logic.in.paddr = paddr;
    logic.in.pwdata = pwdata;
    outputs = logic.eval(now);
    apply_outputs(outputs);
}

void Loop::State::apply_outputs(const LogicOutputs& out)
{
    trace(Signal::gate_en).record(now, out.gate_en);
    trace(Signal::gate_clr).record(now, out.gate_clr);
    trace(Signal::ref_lost).record(now, out.ref_lost);
    trace(Signal::locked).record(now, out.locked);

    Controls next;
    next.band = static_cast<int>(out.band);
    next.icp = static_cast<int>(out.icp);
    next.n = static_cast<int>(out.n);
    next.hold = out.hold;
    next.preset = out.preset;
    next.bias_en = out.bias_en;
    next.reg_en = out.reg_en;
    next.cnt_rstb = out.cnt_rstb;
    apply_controls(next);
}

void Loop::State::apply_controls(const Controls& next)
{
    Controls previous = controls;
    controls = next;
    ring.preset_high = next.preset;
    trace(Signal::band).record(now, next.band);
    trace(Signal::icp).record(now, next.icp);
    trace(Signal::n).record(now, next.n);
    trace(Signal::hold).record(now, next.hold);
    trace(Signal::preset).record(now, next.preset);
    trace(Signal::bias_en).record(now, next.bias_en);
    trace(Signal::reg_en).record(now, next.reg_en);
    trace(Signal::cnt_rstb).record(now, next.cnt_rstb);
    check_band();

    // Hold or release the counter
    if (!next.cnt_rstb && (previous.cnt_rstb || divider.counting || divider.level)) {
        divider.hold();
        sync_at = never;
        if (!forced) set_fb(false);
    } else if (next.cnt_rstb && !previous.cnt_rstb) {
        divider.release(ring.phase, next.n, ring_edges);
    }
}

// Select the band, which must be in the table once the ring has a supply
void Loop::State::check_band()
{
    if (controls.band == ring.band()) return;
    if (ring.holds(controls.band)) {
        ring.select(controls.band);
    } else if (regulator_on()) {
        throw ModelError(at_time(now) + " the ring runs in band " + std::to_string(controls.band) +
                         ", which the tuning table does not hold");
    }
}

void Loop::State::set_fb(bool level)
{
    if (fb_pin == level) return;
    fb_pin = level;
    trace(Signal::fb_clk).record(now, level);
    if (level) {
        feedback_edges.push_back(now);
        pfd.feedback_edge(now);
        record_pfd();
    }
    update_logic();
}

void Loop::State::reference_edge()
{
    if (!reference.level) {
        reference_edges.push_back({now, filter.vctrl, filter.vc, regulator.vreg, ring.phase, ring_edges});
        pfd.reference_edge(now);
        record_pfd();
    }
    reference.edge();
    trace(Signal::ref_clk).record(now, reference.level);
    update_logic();
}

void Loop::State::record_pfd()
{
    trace(Signal::up).record(now, pfd.up);
    trace(Signal::dn).record(now, pfd.dn);
}

// The counter's frame boundary placed by align_feedback
void Loop::State::sync_frame()
{
    sync_at = never;
    divider.edge_origin = ring.phase - std::floor(ring.phase);
    divider.counting = true;
    divider.begin_frame(ring.phase, controls.n, ring_edges);
}

// Host: set up after a falling pclk edge, access after the next, complete at a rising edge with pready
void Loop::State::pclk_edge()
{
    pclk_next += kPclkHalfPeriod;
    if (!pclk) {
        if (apb_phase == Phase::access && outputs.pready) {
            apb_result = outputs.prdata;
            apb_error = outputs.pslverr;
            apb_completed = apb_queue.front().id;
            apb_queue.pop_front();
            apb_phase = Phase::idle;
        }
        pclk = true;
        update_logic();
        return;
    }

    pclk = false;
    update_logic();
    if (apb_phase == Phase::setup) {
        penable = true;
        apb_phase = Phase::access;
    } else if (apb_phase == Phase::idle && !apb_queue.empty()) {
        const ApbTransfer& next = apb_queue.front();
        psel = true;
        penable = false;
        pwrite = next.write;
        paddr = next.address;
        pwdata = next.write ? next.data : 0;
        apb_phase = Phase::setup;
    } else if (apb_phase == Phase::idle) {
        psel = false;
        penable = false;
    }
    update_logic();
}

long Loop::State::transfer(bool write, uint32_t address, uint32_t data)
{
    if (fixed) throw ModelError("APB transfer while the logic is bypassed by fixed controls");
    long id = ++apb_issued;
    apb_queue.push_back({id, write, address, data});
    double deadline = now + kApbTimeoutCycles * 2 * kPclkHalfPeriod * static_cast<double>(apb_queue.size());
    while (apb_completed < id) {
        if (!step(deadline)) {
            std::ostringstream text;
            text << at_time(now) << " APB " << (write ? "write" : "read") << " of 0x" << std::hex << address
                 << " did not complete within " << std::dec << kApbTimeoutCycles << " pclk cycles";
            throw ModelError(text.str());
        }
    }
    return id;
}

// Loop

Loop::Loop(const Parameters& parameters, const std::string& cell_corner)
    : state_(new State(parameters, cell_corner))
{
}

Loop::~Loop() = default;

Loop::Loop(Loop&&) noexcept = default;

Loop& Loop::operator=(Loop&&) noexcept = default;

double Loop::now() const { return state_->now; }

void Loop::run_until(double time)
{
    while (state_->step(time)) {
    }
}

void Loop::run_for(double duration) { run_until(state_->now + duration); }

double Loop::run_until_signal(Signal signal, uint32_t value, double deadline)
{
    State& s = *state_;
    while (s.trace(signal).value() != value) {
        if (!s.step(deadline)) return NAN;
    }
    return s.now;
}

void Loop::drive_rst_n(bool level)
{
    state_->rst_n = level;
    state_->trace(Signal::rst_n).record(state_->now, level);
    state_->update_logic();
}

void Loop::apb_write(uint32_t address, uint32_t data) { state_->transfer(true, address, data); }

uint32_t Loop::apb_read(uint32_t address)
{
    state_->transfer(false, address, 0);
    return state_->apb_result;
}

bool Loop::apb_error() const { return state_->apb_error; }

void Loop::stop_reference(bool high)
{
    State& s = *state_;
    s.reference.stop(high);
}

void Loop::resume_reference()
{
    State& s = *state_;
    s.reference.resume(s.now);
}

void Loop::set_reference_frequency(double frequency)
{
    if (!(frequency > 0)) throw ModelError("reference frequency must be positive");
    state_->reference.set_frequency(frequency);
}

void Loop::set_reference_jitter(double rms, uint64_t seed)
{
    if (!(rms >= 0)) throw ModelError("reference jitter must not be negative");
    state_->reference.set_jitter(rms, seed);
}

void Loop::force_feedback(double frequency)
{
    if (!(frequency > 0)) throw ModelError("forced feedback frequency must be positive");
    State& s = *state_;
    s.forced = true;
    s.forced_half_period = 0.5 / frequency;
    s.forced_level = s.fb_pin;
    s.forced_next = s.now + s.forced_half_period;
}

void Loop::release_feedback()
{
    State& s = *state_;
    if (!s.forced) return;
    s.forced = false;
    s.forced_next = never;
    s.set_fb(s.divider.level);
}

void Loop::slip_ring(double factor) { state_->ring.slip = factor; }

void Loop::scale_tuning(double factor) { state_->ring.tuning_scale = factor; }

void Loop::scale_band(int band, double factor)
{
    if (band < 0 || band > 31) throw ModelError("band " + std::to_string(band) + " is not 0 to 31");
    state_->ring.band_scale[band] = factor;
}

void Loop::set_leakage(double current) { state_->icp_leak = current; }

void Loop::set_ring_noise(double frequency) { state_->ring.noise = frequency; }

void Loop::drift(const Parameters& target, double weight)
{
    State& s = *state_;
    if (!(weight >= 0 && weight <= 1)) throw ModelError("drift weight must be 0 to 1");
    auto blend = [weight](double from, double to) { return from + weight * (to - from); };

    // Move the ring table, pump currents, regulator and filter resistor
    s.ring.drift(target.tune_vreg, target.tune_band, target.tune_measured, weight);
    s.p.icp_unit_up = blend(s.start.icp_unit_up, target.icp_unit_up);
    s.p.icp_unit_dn = blend(s.start.icp_unit_dn, target.icp_unit_dn);
    s.icp_leak = blend(s.start.icp_leak, target.icp_leak);
    s.p.reg_tau = s.regulator.reg_tau = blend(s.start.reg_tau, target.reg_tau);
    s.p.reg_offset = s.regulator.reg_offset = blend(s.start.reg_offset, target.reg_offset);
    s.p.filter_r = s.filter.R = blend(s.start.filter_r, target.filter_r);
}

void Loop::fix_controls(const Controls& controls)
{
    State& s = *state_;
    s.fixed = true;
    s.apply_controls(controls);
}

void Loop::set_filter(double vctrl, double vc)
{
    state_->filter.vctrl = vctrl;
    state_->filter.vc = vc;
}

void Loop::settle_regulator()
{
    State& s = *state_;
    s.regulator.vreg = s.regulator_on() ? s.filter.vctrl + s.p.reg_offset : 0.0;
}

void Loop::align_reference(double time)
{
    State& s = *state_;
    if (time < s.now) throw ModelError("align_reference: time is in the past");
    if (s.reference.level) {
        s.reference.level = false;
        s.trace(Signal::ref_clk).record(s.now, 0);
        s.update_logic();
    }
    s.reference.align(time);
}

// Make the next fb_clk rising edge come at time, by placing the counter's frame boundary divider_delay before it
void Loop::align_feedback(double time)
{
    State& s = *state_;
    if (time < s.now) throw ModelError("align_feedback: time is in the past");
    if (!s.forced) s.set_fb(false);
    s.divider.hold();
    s.divider.rise_at = time;
    double boundary = time - s.p.divider_delay;
    if (boundary > s.now) {
        s.sync_at = boundary;
        return;
    }

    // The boundary is already past: extrapolate the phase back at the present frequency
    double start = s.ring.phase - s.ring.frequency(s.regulator.vreg) * (s.now - boundary);
    s.divider.edge_origin = start - std::floor(start);
    s.divider.counting = true;
    s.divider.begin_frame(start, s.controls.n, s.ring_edges);
}

double Loop::vctrl() const { return state_->filter.vctrl; }

double Loop::vc() const { return state_->filter.vc; }

double Loop::vreg() const { return state_->regulator.vreg; }

double Loop::ring_frequency() const { return state_->ring.frequency(state_->regulator.vreg); }

double Loop::ring_phase() const { return state_->ring.phase; }

long Loop::ring_edges() const { return state_->ring_edges; }

long Loop::frame_errors() const { return state_->divider.frame_errors; }

const Trace& Loop::trace(Signal signal) const { return state_->traces[static_cast<int>(signal)]; }

const std::vector<ReferenceEdge>& Loop::reference_edges() const { return state_->reference_edges; }

const std::vector<double>& Loop::feedback_edges() const { return state_->feedback_edges; }

// fb - ref for every reference rising edge, NaN where no feedback edge is within half a period
std::vector<double> Loop::offsets() const
{
    const std::vector<ReferenceEdge>& refs = state_->reference_edges;
    const std::vector<double>& fbs = state_->feedback_edges;
    std::vector<double> result;
    result.reserve(refs.size());
    for (size_t i = 0; i < refs.size(); ++i) {
        double half = 0.5 / state_->p.f_ref;
        if (i + 1 < refs.size()) half = 0.5 * (refs[i + 1].time - refs[i].time);
        double t = refs[i].time;
        auto after = std::lower_bound(fbs.begin(), fbs.end(), t);
        double best = NAN;
        if (after != fbs.end()) best = *after - t;
        if (after != fbs.begin() && (std::isnan(best) || t - *std::prev(after) <= best)) best = *std::prev(after) - t;
        result.push_back(std::fabs(best) <= half ? best : NAN);
    }
    return result;
}

}  // namespace shrike
