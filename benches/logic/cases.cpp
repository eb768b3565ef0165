// Logic bench cases
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "harness.h"

using namespace logic_bench;
using shrike::kBand;
using shrike::kCtrl;
using shrike::kDiv;
using shrike::kIcp;
using shrike::kStatus;

namespace {

// A gate driven by the ring closes within a few output periods, so every analog change
// must wait at least this long after gate_en falls
constexpr double kGateClosing = 15e-9;

const Parameters* parameters = nullptr;

int band_now(const Case& c) { return static_cast<int>(c.trace(Signal::band).value()); }

// Band changes of the search from enable until the kept band is applied
std::vector<shrike::Change> band_changes(const Case& c, double from, double to)
{
    std::vector<shrike::Change> result;
    for (const shrike::Change& change : c.trace(Signal::band).changes()) {
        if (change.time > from && change.time <= to) result.push_back(change);
    }
    return result;
}

bool visited(const std::vector<shrike::Change>& changes, int band)
{
    for (const shrike::Change& change : changes) {
        if (static_cast<int>(change.value) == band) return true;
    }
    return false;
}

// Cold start and checks common to every cold start
void cold_start(Case& c, int n)
{
    int nearest = c.nearest_band(n);
    c.note(format("cold start at N = %d on %s, nearest band at the preset %d (%+.2f%%)", n, c.p.name.c_str(),
                  nearest, c.band_error(nearest, n) * 100));
    c.power_up();
    c.enable(n);
    double enabled = c.now();
    double T = c.period();

    // Analog enables within a few reference cycles
    double bias = c.wait_for(Signal::bias_en, 1, 20 * T, "bias_en after enable");
    c.check(c.at(Signal::reg_en, bias) == 1, "reg_en not raised with bias_en");
    c.check(c.at(Signal::preset, bias) == 1 && c.at(Signal::hold, bias) == 1,
            "preset and hold not held while the search runs");

    // Lock, then the gate
    double locked = c.loop.run_until_signal(Signal::locked, 1, enabled + 60e-6);
    if (std::isnan(locked)) {
        uint32_t status = c.status();
        c.require(false, format("no lock within 60 us of enable, STATUS 0x%02x, band %d at %+.2f%% of N fref", status,
                                band_now(c), c.band_error(band_now(c), n) * 100));
    }
    double open = c.wait_for(Signal::gate_en, 1, 1e-6, "gate_en after locked");
    double released = c.trace(Signal::preset).next_fall(enabled);
    c.check(released < locked, "preset still closed when locked rose");
    c.note(format("preset released %.2f us, locked %.2f us, gate open %.2f us after enable",
                  (released - enabled) * 1e6, (locked - enabled) * 1e6, (open - enabled) * 1e6));

    // Binary steps of 16 + 64 cycles after a 2 us wake, then final counts of 16 + 256 cycles
    std::vector<shrike::Change> steps = band_changes(c, enabled, released);
    c.require(!steps.empty(), "no band change during the search");
    double first = steps.front().time - enabled;
    c.check(first > 2e-6 + 80 * T && first < 2e-6 + 80 * T + 0.4e-6,
            format("first search decision %s after enable, expected 2 us + 80 cycles", us(first).c_str()));
    double last_binary = steps.front().time + 4 * 80 * T;
    for (const shrike::Change& step : steps) {
        bool binary = step.time < last_binary + 40 * T;
        double origin = binary ? steps.front().time : last_binary;
        double grid = (binary ? 80 : 272) * T;
        double cycles = (step.time - origin) / grid;
        c.check(std::fabs(cycles - std::round(cycles)) < 0.02,
                format("band change at %s is off the %d-cycle step grid", us(step.time).c_str(),
                       binary ? 80 : 272));
    }
    c.check(steps.size() >= 5 && steps.size() <= 7,
            format("%zu band changes in the search, expected 5 to 7", steps.size()));

    // Lock point, STATUS and BAND
    std::string where;
    c.check(c.gate_opened_only_in_lock(0, where), where);
    LockPoint point = c.settle_point(20e-6);
    c.check_lock_point(point, n, Icp(), "cold start");
    uint32_t status = c.status();
    c.check(status == kLocked, format("STATUS reads 0x%02x in lock, expected 0x01", status));
    uint32_t band = c.loop.apb_read(kBand);
    c.check(static_cast<int>(band) == point.band, format("BAND reads %u, band in use %d", band, point.band));
    c.check(c.trace(Signal::gate_en).count_changes(open, c.now()) == 0, "gate_en fell in lock");
}

// The final code and its neighbour are both counted, and the only band in reach is kept
void only_band(Case& c, int n, int kept, int neighbour, double error, double others)
{
    double scale = n * c.p.f_ref * (1 + error) / c.preset_frequency(kept);
    c.scale_tuning(scale);
    for (int band = 0; band < 32; ++band) {
        if (band != kept) c.scale_band(band, others);
    }
    double second = INFINITY;
    for (int band = 0; band < 32; ++band) {
        if (band != kept) second = std::min(second, std::fabs(c.band_error(band, n)));
    }
    c.note(format("band %d at %+.1f%% of N fref, every other band at least %.1f%% off", kept, error * 100,
                  second * 100));
    c.require(second > 0.06, "another band is within 6% of N fref");
    c.power_up();
    c.enable(n);
    double enabled = c.now();
    c.wait_for(Signal::gate_en, 1, 60e-6, "gate open");
    std::vector<shrike::Change> steps = band_changes(c, enabled, c.now());
    c.check(visited(steps, neighbour), format("neighbour band %d never counted", neighbour));
    LockPoint point = c.settle_point(10e-6);
    c.check(point.band == kept, format("band %d kept, expected %d", point.band, kept));
    c.check_lock_point(point, n, Icp(), "search");
    uint32_t status = c.status();
    c.check((status & kCalFailed) == 0, "cal_failed set");
}

// Feedback forced at a fixed frequency through the whole search
void forced_search(Case& c, double frequency, const std::vector<int>& expected)
{
    c.power_up();
    c.loop.force_feedback(frequency);
    c.enable(18);
    double enabled = c.now();
    c.loop.run_for(2e-6 + 5 * 80 * c.period() + 1e-6);
    std::vector<shrike::Change> steps = band_changes(c, enabled, c.now());
    std::string seen;
    for (const shrike::Change& step : steps) seen += " " + std::to_string(step.value);
    c.note(format("fb at %.1f MHz, bands after each step:%s", frequency * 1e-6, seen.c_str()));
    c.require(!steps.empty(), "no search decision");
    c.check(static_cast<int>(steps.front().value) == expected.front(),
            format("first decision gives band %u, expected %d", steps.front().value, expected.front()));
    for (size_t i = 1; i < expected.size(); ++i) {
        c.check(i < steps.size() && static_cast<int>(steps[i].value) == expected[i],
                format("step %zu gives band %s, expected %d", i,
                       i < steps.size() ? std::to_string(steps[i].value).c_str() : "none", expected[i]));
    }
}

// Reference lost at a phase of the sequence, stopped high or low, then returned. A slowdown
// above 1 stands for a pump that pulls the ring down while the reference is missing.
enum class Phase { search, acquire, lock };

void reference_loss(Case& c, Phase phase, bool high, double loss, double slowdown = 1)
{
    int n = 18;
    double T = c.period();
    if (phase == Phase::lock) {
        c.lock(n);
        c.loop.run_for(5e-6);
    } else {
        c.power_up();
        c.enable(n);
        if (phase == Phase::search) {
            // Stop in the middle of the second step's count
            double step = c.wait_for(Signal::band, 8, 6e-6, "first search decision");
            c.loop.run_until(step + 48 * T);
        } else {
            c.wait_for(Signal::preset, 0, 30e-6, "acquisition start");
            c.loop.run_for(1e-6);
            c.require(c.trace(Signal::locked).value() == 0, "already locked 1 us into acquisition");
        }
    }
    bool was_open = c.trace(Signal::gate_en).value() != 0;
    int band = band_now(c);
    double stop = c.now();
    c.check(c.trace(Signal::ref_lost).count_changes(0, stop) == 0, "ref_lost raised before the loss");

    // Loss
    c.loop.stop_reference(high);
    if (slowdown > 1) c.loop.force_feedback(c.p.f_ref / slowdown);
    c.loop.run_for(loss / 2);
    uint32_t during = c.status();
    c.loop.run_for(loss / 2);
    double back = c.now();
    double missing = c.last_reference_rise(back) + T;
    double flag = c.trace(Signal::ref_lost).next_rise(stop);
    c.require(!std::isnan(flag), "ref_lost never raised");
    double cycles = (flag - missing) / T;
    c.note(format("reference stopped %s, ref_lost %.2f periods after the first missing edge", high ? "high" : "low",
                  cycles));
    c.check(cycles > 0 && cycles <= 4, format("ref_lost %.2f periods after the first missing edge", cycles));
    double deadline = missing + 4 * T;
    c.check(c.at(Signal::gate_en, deadline) == 0, "gate_en high 4 periods after the first missing edge");
    if (was_open) {
        double closed = c.trace(Signal::gate_en).next_fall(stop);
        c.note(format("gate_en low %.2f periods after the first missing edge", (closed - missing) / T));
    }
    c.check(c.at(Signal::hold, deadline) == 1 && c.trace(Signal::hold).count_changes(deadline, back) == 0,
            "hold not asserted through the loss");
    c.check(c.trace(Signal::gate_en).count_changes(deadline, back) == 0, "gate_en moved during the loss");
    c.check((during & kRefLost) != 0 && (during & kLocked) == 0,
            format("STATUS reads 0x%02x during the loss, expected ref_lost set and locked clear", during));
    c.check(c.trace(Signal::band).count_changes(stop, back) == 0, "band changed during the loss");

    // Return: the flag holds until the sequencer acknowledges it. The sequencer sees it through two
    // flops and answers on the next edge, so it cannot clear before the third reference rise.
    c.loop.resume_reference();
    if (slowdown > 1) c.loop.release_feedback();
    double cleared = c.wait_for(Signal::ref_lost, 0, 2e-6, "ref_lost cleared after the return");
    int rises = c.rises(Signal::ref_clk, back, cleared);
    c.check(rises >= 3, format("ref_lost cleared after %d reference rises", rises));
    double open = c.wait_for(Signal::gate_en, 1, 100e-6, "gate open after the return");
    c.note(format("gate open %.2f us after the return", (open - back) * 1e6));
    if (phase == Phase::search) {
        double next = c.trace(Signal::band).next_change(back) - back;
        c.note(format("next search decision %.2f us after the return", next * 1e6));
        c.check(next >= 80 * T && next <= 80 * T + 1e-6,
                format("next search decision %s after the return, the step is not repeated in full", us(next).c_str()));
    }
    std::string where;
    c.check(c.gate_opened_only_in_lock(stop, where), where);
    if (phase != Phase::search) {
        c.check(c.trace(Signal::band).count_changes(stop, open) == 0, "band changed between the loss and relock");
        c.check(band_now(c) == band, "relocked on another band");
    }

    // No false freq_error from the window that spans the loss
    LockPoint point = c.settle_point(20e-6);
    c.check_lock_point(point, n, Icp(), "after the return");
    uint32_t status = c.status();
    c.check((status & (kFreqError | kCalFailed)) == 0,
            format("STATUS reads 0x%02x after relock, freq_error or cal_failed set", status));
    c.check((status & kRefLost) != 0, "STATUS.ref_lost not kept after the return");
    c.clear_status(kRefLost);
    c.check((c.status() & kRefLost) == 0, "STATUS.ref_lost not cleared by writing 1");
}

// Run to just after the given count of reference rising edges from now
void wait_reference_rises(Case& c, int count)
{
    double T = c.period();
    for (int edge = 0; edge < count; ++edge) {
        if (c.trace(Signal::ref_clk).value() != 0) c.wait_for(Signal::ref_clk, 0, 2 * T, "reference low");
        c.wait_for(Signal::ref_clk, 1, 2 * T, "reference rise");
    }
}

// Reference stopped outside lock at N = 18: in the wake, 1 us after the CTRL write, or in the
// first search step, 30 cycles into the wake's end, with band 16 at the preset
enum class Early { wake, first_step };

// Stops on a grid: the reference is first moved by a twelfth of a period at a time, which walks
// its edges over a whole pclk period (pclk runs within 73 ppm of the reference), and each shift is
// stopped after 12 successive rising edges, which walks them over fb_clk periods
constexpr int kLossShifts = 12;
constexpr int kLossEdges = 12;

struct EarlyStop {
    double cycles;
    double fb_phase;
};

EarlyStop early_loss(Case& c, Early state, int shift, int edges)
{
    double T = c.period();
    c.use_cells("");
    c.power_up();
    c.loop.align_reference(c.now() + (1 + static_cast<double>(shift) / kLossShifts) * T);
    c.enable(18);
    double enabled = c.now();
    double base = enabled + (state == Early::wake ? 1e-6 : 2e-6 + 30 * T);
    c.loop.run_until(base);

    // Stop low just after the given count of rising edges from the base
    wait_reference_rises(c, edges + 1);
    double stop = c.now();
    c.loop.stop_reference(false);
    c.loop.run_for(12 * T);
    double last = c.last_reference_rise(c.now());
    double missing = last + T;

    // The stop lies in the state named
    c.check(c.trace(Signal::ref_lost).count_changes(0, stop) == 0, "ref_lost raised before the loss");
    c.check(c.at(Signal::bias_en, stop) == 1 && c.at(Signal::preset, stop) == 1 && c.at(Signal::hold, stop) == 1,
            "analog blocks off or the loop running at the stop");
    c.check(c.trace(Signal::band).count_changes(enabled, c.now()) == 0,
            format("band moved from 16 before %s", us(c.now() - enabled).c_str()));
    if (state == Early::wake) {
        c.check(stop - enabled < 2e-6, format("stop %s after enable, past the wake", us(stop - enabled).c_str()));
    } else {
        c.check(stop - enabled > 2e-6 + 16 * T, format("stop %s after enable, before the first step's count",
                                                        us(stop - enabled).c_str()));
    }

    // Phase of the last reference edge in its fb_clk period
    double before = c.trace(Signal::fb_clk).last_rise(last);
    double after = c.trace(Signal::fb_clk).next_rise(last);
    c.require(!std::isnan(before) && !std::isnan(after), "fb_clk not running at the stop");

    double flag = c.trace(Signal::ref_lost).next_rise(stop);
    c.require(!std::isnan(flag), format("ref_lost never raised after shift %d, edge %d", shift, edges));
    return {(flag - missing) / T, (last - before) / (after - before)};
}

void early_loss_sweep(Case& c, Early state, const std::string& corner)
{
    const char* name = state == Early::wake ? "wake" : "search";
    std::vector<EarlyStop> stops;
    for (int shift = 0; shift < kLossShifts; ++shift) {
        for (int edges = 0; edges < kLossEdges; ++edges) stops.push_back(early_loss(c, state, shift, edges));
    }

    double worst = 0;
    double best = INFINITY;
    std::vector<double> phases;
    for (const EarlyStop& stop : stops) {
        worst = std::max(worst, stop.cycles);
        best = std::min(best, stop.cycles);
        phases.push_back(stop.fb_phase);
    }
    std::sort(phases.begin(), phases.end());
    double gap = phases.front() + 1 - phases.back();
    for (size_t i = 1; i < phases.size(); ++i) gap = std::max(gap, phases[i] - phases[i - 1]);
    c.note(format("%s on %s: ref_lost %.2f to %.2f periods after the first missing edge over %d stops, "
                  "largest gap between stop phases %.2f of an fb_clk period",
                  name, c.p.name.c_str(), best, worst, kLossShifts * kLossEdges, gap));
    std::printf("refloss %s %s %.3f\n", name, corner.c_str(), worst);
    std::fflush(stdout);
    c.check(best > 0 && worst <= 4, format("ref_lost %.2f to %.2f periods after the first missing edge", best, worst));
    c.check(gap <= 0.25, format("the stops leave %.2f of an fb_clk period unswept", gap));

    // The last stop returns and locks
    double back = c.now();
    c.loop.resume_reference();
    c.wait_for(Signal::ref_lost, 0, 2e-6, "ref_lost cleared after the return");
    double open = c.wait_for(Signal::gate_en, 1, 100e-6, "gate open after the return");
    c.note(format("gate open %.2f us after the return", (open - back) * 1e6));
    std::string where;
    c.check(c.gate_opened_only_in_lock(back, where), where);
    LockPoint point = c.settle_point(10e-6);
    c.check_lock_point(point, 18, Icp(), "after the return");
}

// A lock point equal to the cold start's, or a tie between two bands within one count of N fref
void same_lock_point(Case& c, const LockPoint& point, const LockPoint& cold, int n)
{
    if (point.band != cold.band) {
        double kept = std::fabs(c.band_error(point.band, n));
        double other = std::fabs(c.band_error(cold.band, n));
        bool tie = std::fabs(kept - other) <= 1.0 / 64;
        c.check(tie, format("band %d kept, a cold start keeps band %d", point.band, cold.band));
        if (tie) c.note(format("band %d kept, a cold start keeps band %d, a tie within one count", point.band,
                               cold.band));
        return;
    }
    c.check(point.icp == cold.icp, format("pump code %d, a cold start sets %d", point.icp, cold.icp));
    c.check(std::fabs(point.vctrl - cold.vctrl) < 2e-3,
            format("vctrl %.4f V, a cold start settles at %.4f V", point.vctrl, cold.vctrl));
}

// Gate closes and the pump parks before the change applied by a register write in lock
void write_margin(Case& c, double written)
{
    double closed = c.trace(Signal::gate_en).next_fall(written - 1e-6);
    c.require(!std::isnan(closed), "gate_en never fell after the write");
    double change = INFINITY;
    const char* first = "none";
    for (Signal signal : {Signal::n, Signal::icp, Signal::band}) {
        double time = c.first_change(signal, written - 1e-6);
        if (!std::isnan(time) && time < change) {
            change = time;
            first = shrike::signal_name(signal);
        }
    }
    c.require(std::isfinite(change), "neither n, icp nor band changed after the write");
    double margin = change - closed;
    c.note(format("gate_en fell %s before %s changed", ns(margin).c_str(), first));
    c.check(margin >= kGateClosing, format("%s changed %s after gate_en fell", first, ns(margin).c_str()));
    c.check(c.at(Signal::hold, change - 1e-12) == 1, format("pump not parked when %s changed", first));
}

// Every change of n, pump code or band after a time comes with the gate closed for kGateClosing
void changes_behind_closed_gate(Case& c, double from)
{
    for (Signal signal : {Signal::n, Signal::icp, Signal::band}) {
        for (const shrike::Change& change : c.trace(signal).changes()) {
            if (change.time <= from) continue;
            double closed = c.trace(Signal::gate_en).last_fall(change.time);
            bool shut = c.at(Signal::gate_en, change.time) == 0 &&
                        (std::isnan(closed) || closed <= from || change.time - closed >= kGateClosing);
            c.check(shut, format("%s changed at %s with the gate open or just closed", shrike::signal_name(signal),
                                 us(change.time).c_str()));
        }
    }
}

void write_in_lock(Case& c, uint32_t address, uint32_t value, const ColdStart& expected)
{
    c.lock(18);
    c.loop.run_for(10e-6);
    double written = c.now();
    c.loop.apb_write(address, value);
    c.wait_for(Signal::gate_en, 0, 1e-6, "gate closed after the write");
    c.loop.run_for(1e-6);
    write_margin(c, written);
    double open = c.wait_for(Signal::gate_en, 1, 80e-6, "gate open after the write");
    changes_behind_closed_gate(c, written);
    c.note(format("relocked with the gate open %.2f us after the write", (open - written) * 1e6));
    std::string where;
    c.check(c.gate_opened_only_in_lock(written, where), where);

    LockPoint point = c.settle_point(20e-6);
    same_lock_point(c, point, cold_start_point(*parameters, expected), expected.n);
    c.check_lock_point(point, expected.n, expected.icp, "after the write");
    c.check((c.status() & kFreqError) == 0, "freq_error set by the write");
}

// Poll STATUS until a bit is seen, clearing it; NaN past the deadline
double poll_status(Case& c, uint32_t bit, double within, double every = 0.5e-6)
{
    double deadline = c.now() + within;
    while (c.now() < deadline) {
        if (c.status() & bit) {
            double seen = c.now();
            c.clear_status(bit);
            return seen;
        }
        c.loop.run_for(every);
    }
    return NAN;
}

// Delayed reset of rtl/shrike_reset_delay.sv, 84 cells at the figures of the delay cell's
// simulation model: asserting on the falling delay, releasing on the rising one
struct Cells {
    const char* corner;
    double asserts;
    double releases;
};

constexpr Cells kFastCells{"fast", 84 * 0.244e-9, 84 * 0.240e-9};
constexpr Cells kSlowCells{"slow", 84 * 0.599e-9, 84 * 0.567e-9};

// fb_clk counted from the host clock is flagged 12 host cycles after its last edge at most:
// two flops, the compare, 8 cycles without a change and the flag's own flop
constexpr double kHostFlag = 12 * 20e-9 + 1e-9;

// The reference is flagged 4 host cycles after its last edge at most: the falling edge that
// first samples it, two more samples that see no change, and the flag one cycle later
constexpr double kHostReferenceFlag = 4 * 20e-9 + 1e-9;

// gate_en at once, then gate_clr and the analog controls together after the chain's delay
double reset_sequence(Case& c, const Cells& cells, double asserted)
{
    double closed = c.trace(Signal::gate_en).next_fall(asserted - 1e-12);
    c.require(!std::isnan(closed), "gate_en never fell");
    c.check(closed - asserted < 0.1e-9, format("gate_en fell %s after rst_n", ns(closed - asserted).c_str()));
    c.check(c.at(Signal::gate_clr, asserted) == 0, "gate_clr already high when rst_n fell");
    double cleared = c.trace(Signal::gate_clr).next_rise(asserted - 1e-12);
    c.require(!std::isnan(cleared), "gate_clr never rose");
    c.note(format("%s cells: gate_en fell %s and gate_clr rose %s after rst_n", cells.corner,
                  ns(closed - asserted).c_str(), ns(cleared - asserted).c_str()));
    c.check(std::fabs(cleared - asserted - cells.asserts) < 0.5e-9,
            format("gate_clr rose %s after rst_n, the chain gives %s", ns(cleared - asserted).c_str(),
                   ns(cells.asserts).c_str()));
    c.check(cleared - closed >= kGateClosing, format("gate_clr rose %s after gate_en fell",
                                                     ns(cleared - closed).c_str()));
    for (Signal signal : {Signal::band, Signal::bias_en, Signal::reg_en, Signal::icp, Signal::preset}) {
        double moved = c.first_change(signal, asserted - 1e-12);
        const char* name = shrike::signal_name(signal);
        if (std::isnan(moved)) {
            c.check(false, format("%s never took its reset", name));
            continue;
        }
        c.check(moved >= cleared - 1e-12 && moved - closed >= kGateClosing,
                format("%s moved %s after gate_en fell, gate_clr %s", name, ns(moved - closed).c_str(),
                       ns(cleared - closed).c_str()));
        c.check(moved - closed <= 100e-9, format("%s took its reset %s late", name, ns(moved - closed).c_str()));
    }
    c.check(band_now(c) == 16 && c.trace(Signal::icp).value() == 1 && c.trace(Signal::preset).value() == 1,
            "band, pump code or preset not at its reset value");
    return closed;
}

void reset_in_lock(Case& c, const Cells& cells)
{
    c.use_cells(cells.corner);
    c.lock(18);
    c.loop.run_for(5e-6);
    double asserted = c.now();
    c.loop.drive_rst_n(false);
    c.loop.run_for(1e-6);
    double closed = reset_sequence(c, cells, asserted);

    // Released, the part stays off until enabled
    c.loop.drive_rst_n(true);
    c.loop.run_for(10e-6);
    c.check(c.trace(Signal::bias_en).value() == 0 && c.trace(Signal::gate_clr).value() == 1,
            "analog blocks on or gate_clr low after the reset");
    c.check(c.trace(Signal::gate_en).count_changes(closed, c.now()) == 0, "gate_en rose after the reset");
    uint32_t status = c.status();
    uint32_t ctrl = c.loop.apb_read(kCtrl);
    c.check(status == 0 && ctrl == 0, format("STATUS 0x%02x and CTRL 0x%02x after the reset", status, ctrl));
}

// An 8 ns pulse on rst_n runs the whole sequence, then the host enables again at once
void reset_pulse(Case& c, const Cells& cells)
{
    c.use_cells(cells.corner);
    c.lock(18);
    c.loop.run_for(5e-6);
    double asserted = c.now();
    c.loop.drive_rst_n(false);
    c.loop.run_for(8e-9);
    c.loop.drive_rst_n(true);
    c.loop.run_for(1e-6);
    double closed = reset_sequence(c, cells, asserted);
    c.check(c.trace(Signal::gate_en).count_changes(closed, c.now()) == 0, "gate_en rose after the pulse");
    uint32_t status = c.status();
    uint32_t ctrl = c.loop.apb_read(kCtrl);
    c.check(status == 0 && ctrl == 0, format("STATUS 0x%02x and CTRL 0x%02x after the pulse", status, ctrl));

    double enabled = c.now();
    c.enable(18);
    double open = c.wait_for(Signal::gate_en, 1, 80e-6, "gate open after the pulse");
    double released = c.trace(Signal::gate_clr).next_fall(asserted);
    c.note(format("enabled %.2f us after the pulse, gate_clr fell %.2f us and gate_en rose %.2f us after it",
                  (enabled - asserted) * 1e6, (released - enabled) * 1e6, (open - enabled) * 1e6));
    c.check(released > enabled && released < open, "gate_clr did not fall between the enable and the open gate");
    c.check(open - asserted > cells.asserts + cells.releases, "gate_en rose before the delayed reset released");
    std::string where;
    c.check(c.gate_opened_only_in_lock(asserted, where), where);
    LockPoint point = c.settle_point(20e-6);
    c.check_lock_point(point, 18, Icp(), "after the pulse");
}

// Flags of the host-clock check while a clock is stopped, from the stop to now
void check_stopped(Case& c, double stop, bool reference, bool ring)
{
    double now = c.now();
    double last_fb = c.trace(Signal::fb_clk).last_rise(now);
    double last_ref = c.last_reference_rise(now);
    double deadline = std::min(ring ? last_fb + kHostFlag : INFINITY,
                               reference ? last_ref + kHostReferenceFlag : INFINITY);
    double last_stopped = std::min(ring ? last_fb : INFINITY, reference ? last_ref : INFINITY);
    double closed = c.trace(Signal::gate_en).next_fall(stop);
    c.require(!std::isnan(closed), "gate_en never fell");
    c.note(format("gate_en fell %s after the stop", ns(closed - stop).c_str()));
    c.check(closed <= deadline, format("gate_en fell %s after the stop, %s after the last edge",
                                       ns(closed - stop).c_str(), ns(closed - last_stopped).c_str()));
    c.check(c.trace(Signal::gate_en).count_changes(closed, now) == 0, "gate_en moved while stopped");
    c.check(c.trace(Signal::locked).value() == 0, "locked high while stopped");
    c.check(c.trace(Signal::hold).value() == 1, "pump not parked while stopped");
    c.check(c.trace(Signal::band).count_changes(stop, now) == 0, "band changed while stopped");

    double flagged = c.trace(Signal::ref_lost).next_rise(stop);
    if (reference) {
        c.require(!std::isnan(flagged), "ref_lost never raised");
        c.note(format("ref_lost raised %s after the last reference rise", ns(flagged - last_ref).c_str()));
        c.check(flagged <= last_ref + kHostReferenceFlag, format("ref_lost raised %s after the last reference rise",
                                                                 ns(flagged - last_ref).c_str()));
        c.check(c.trace(Signal::ref_lost).count_changes(flagged, now) == 0, "ref_lost fell while stopped");
    } else {
        c.check(std::isnan(flagged), "ref_lost raised with the reference running");
    }

    // A stopped ring gets gate_clr once gate_en has been low for the gate to close
    double last_edge = c.trace(Signal::fb_clk).last_change(now);
    double cleared = c.trace(Signal::gate_clr).next_rise(stop);
    if (ring) {
        c.require(!std::isnan(cleared), "gate_clr never rose with the ring stopped");
        c.note(format("gate_clr rose %s after gate_en fell, %s after the last fb_clk edge",
                      ns(cleared - closed).c_str(), ns(cleared - last_edge).c_str()));
        c.check(cleared > last_edge && cleared - closed >= kGateClosing && cleared <= last_fb + kHostFlag + 20e-9,
                format("gate_clr rose %s after gate_en fell and %s after the last fb_clk edge",
                       ns(cleared - closed).c_str(), ns(cleared - last_edge).c_str()));
        c.check(c.trace(Signal::gate_clr).count_changes(cleared, now) == 0, "gate_clr fell with the ring stopped");
    } else {
        c.check(std::isnan(cleared), "gate_clr raised with the ring running");
    }

    uint32_t status = c.status();
    uint32_t expected = reference ? kRefLost : 0;
    c.check((status & (kLocked | kRefLost)) == expected,
            format("STATUS reads 0x%02x while stopped, expected locked clear and ref_lost %s", status,
                   reference ? "set" : "clear"));
}

// Relock on the same band once every clock runs again, the gate open only in lock
void check_return(Case& c, double stop, double back, int band, bool reference, bool ring)
{
    double open = c.wait_for(Signal::gate_en, 1, 100e-6, "gate open after the return");
    c.note(format("gate open %.2f us after the return", (open - back) * 1e6));
    std::string where;
    c.check(c.gate_opened_only_in_lock(stop, where), where);
    if (ring) {
        c.check(c.at(Signal::gate_clr, back) == 1, "gate_clr released before the ring ran again");
        c.note(format("gate_clr fell %s after the return", ns(c.trace(Signal::gate_clr).next_fall(back) - back).c_str()));
    }
    c.check(c.trace(Signal::gate_clr).value() == 0, "gate_clr high in lock");
    c.check(c.trace(Signal::ref_lost).value() == 0, "ref_lost still high after the return");
    c.check(band_now(c) == band, format("relocked on band %d, the loss left band %d", band_now(c), band));
    LockPoint point = c.settle_point(20e-6);
    c.check_lock_point(point, 18, Icp(), "after the return");
    uint32_t status = c.status();
    c.check((status & kLocked) != 0, format("STATUS reads 0x%02x after the return, locked clear", status));
    c.check(((status & kRefLost) != 0) == reference,
            format("STATUS reads 0x%02x after the return, expected ref_lost %s", status, reference ? "set" : "clear"));
    c.check((status & kCalFailed) == 0, format("STATUS reads 0x%02x after the return, cal_failed set", status));

    // A stopped ring may end a lock window with a count error first, which is a true freq_error
    c.check(ring || (status & kFreqError) == 0,
            format("STATUS reads 0x%02x after the return, freq_error set", status));
    c.clear_status(kRefLost | kFreqError);
    c.check(c.status() == kLocked, "STATUS not 0x01 after clearing");
}

// A reference that stops again a few edges after ref_lost clears, with the filter leaking
void intermittent_reference(Case& c, int edges)
{
    double T = c.period();
    LockPoint before = c.lock(18);
    c.loop.set_leakage(-50e-9);
    c.loop.run_for(5e-6);
    double first = c.now();
    c.loop.stop_reference(false);
    c.loop.run_for(5e-6);
    double back = c.now();
    c.loop.resume_reference();
    double cleared = c.wait_for(Signal::ref_lost, 0, 2e-6, "ref_lost cleared after the return");

    // Stop after the given count of rising edges since the flag cleared
    wait_reference_rises(c, edges);
    c.loop.stop_reference(false);
    c.loop.run_for(4 * T);
    int passed = c.rises(Signal::ref_clk, cleared, c.now());
    double missing = c.last_reference_rise(c.now()) + T;
    c.note(format("ref_lost cleared %.2f us after the return, %d rising edges before the second stop",
                  (cleared - back) * 1e6, passed));
    c.require(passed == edges, format("%d reference rises after ref_lost cleared, expected %d", passed, edges));

    // Flagged again, parked and held over
    c.loop.run_for(25e-6);
    double flag = c.trace(Signal::ref_lost).next_rise(cleared);
    c.require(!std::isnan(flag), "ref_lost not raised by the second stop");
    double cycles = (flag - missing) / T;
    c.note(format("second stop: ref_lost %.2f periods after the first missing edge", cycles));
    c.check(cycles <= 4, format("ref_lost %.2f periods after the first missing edge", cycles));
    c.check(c.trace(Signal::ref_lost).count_changes(flag, c.now()) == 0, "ref_lost fell during the second stop");
    c.check(c.at(Signal::gate_en, missing + 4 * T) == 0 && c.trace(Signal::gate_en).count_changes(missing + 4 * T,
                                                                                               c.now()) == 0,
            "gate open during the second stop");
    c.check(c.at(Signal::hold, missing + 4 * T) == 1 && c.trace(Signal::hold).count_changes(missing + 4 * T,
                                                                                           c.now()) == 0,
            "pump not parked through the second stop");
    double held = c.trace(Signal::preset).next_rise(flag);
    c.require(!std::isnan(held), "no holdover during the second stop");
    int fb_cycles = c.feedback_rises(flag, held);
    c.note(format("preset closed %d fb_clk cycles after ref_lost, vctrl %.4f V, %.4f V in lock, preset %.4f V",
                  fb_cycles, c.loop.vctrl(), before.vctrl, c.p.preset_v));
    c.check(fb_cycles >= 1020 && fb_cycles <= 1030, format("preset closed after %d fb_clk cycles", fb_cycles));
    double low = std::min(before.vctrl, c.p.preset_v) - 10e-3;
    double high = std::max(before.vctrl, c.p.preset_v) + 10e-3;
    c.check(c.loop.vctrl() > low && c.loop.vctrl() < high,
            format("vctrl %.4f V after the holdover, %.4f V in lock and %.4f V at the preset", c.loop.vctrl(),
                   before.vctrl, c.p.preset_v));
    c.clear_status(kRefLost);
    c.check((c.status() & kRefLost) != 0, "STATUS.ref_lost cleared while the reference is still missing");

    double returned = c.now();
    c.loop.resume_reference();
    check_return(c, first, returned, before.band, true, false);
}

// The control window, which the search keeps vctrl in by choosing the band at the preset
constexpr double kWindowLow = 0.65;
constexpr double kWindowHigh = 0.90;

// The band check after a freq_error in lock: the preset settles for the wake time (100 cycles)
// and the held band is counted over 256 cycles
constexpr int kCheckCycles = 100 + 256;

// A ring 50% faster in lock at N = 18 and fast_hot, which the loop could follow on its band only
// with vctrl below the window (0.59 V). The held band fails its count at the preset and a new
// search follows.
void ring_step_search(Case& c, const Cells& cells)
{
    c.use_cells(cells.corner);
    LockPoint before = c.lock(18);
    before = c.settle_point(10e-6);
    double step = c.now();
    c.scale_tuning(1.5);
    c.note(format("%s cells: locked on band %d at vctrl %.3f V, ring 50%% faster at %.2f us", cells.corner,
                  before.band, before.vctrl, step * 1e6));

    // Gate closed, then the held band counted at the preset
    double closed = c.wait_for(Signal::gate_en, 0, 20e-6, "gate closed after the ring step");
    double preset = c.wait_for(Signal::preset, 1, 1e-6, "preset closed for the band check");
    double search = c.wait_for(Signal::band, 16, 10e-6, "search after the band check");
    int cycles = static_cast<int>(std::lround((search - preset) * c.p.f_ref));
    c.note(format("gate closed %.2f us after the step, band %d counted at the preset for %d cycles, then searched",
                  (closed - step) * 1e6, before.band, cycles));
    c.check(c.trace(Signal::band).count_changes(step, search - 1e-12) == 0, "band changed before its check");
    c.check(c.trace(Signal::hold).count_changes(preset, search) == 0, "pump released during the band check");
    c.check(std::abs(cycles - kCheckCycles) <= 2, format("band check took %d cycles, expected %d", cycles,
                                                           kCheckCycles));
    c.check((c.status() & kFreqError) != 0, "freq_error not set by the ring step");

    // New lock inside the window
    double open = c.wait_for(Signal::gate_en, 1, 60e-6, "gate open after the new search");
    std::string where;
    c.check(c.gate_opened_only_in_lock(step, where), where);
    LockPoint after = c.settle_point(20e-6);
    c.note(format("gate open %.2f us after the step on band %d, vctrl %.3f V", (open - step) * 1e6, after.band,
                  after.vctrl));
    c.check_lock_point(after, 18, Icp(), "after the ring step");
    c.check(after.band != before.band, format("relocked on the held band %d", before.band));
    c.check(after.vctrl > kWindowLow && after.vctrl < kWindowHigh,
            format("vctrl %.3f V after the ring step, outside %.2f to %.2f V", after.vctrl, kWindowLow,
                   kWindowHigh));
}

// Cases

// A case runs on the tt parameter file unless it names another corner's
struct Entry {
    Entry(std::string name_, std::function<void(Case&)> run_, std::string corner_ = {})
        : name(std::move(name_)), run(std::move(run_)), corner(std::move(corner_))
    {
    }

    std::string name;
    std::function<void(Case&)> run;
    std::string corner;
};

std::vector<Entry> cases()
{
    std::vector<Entry> list;

    // Cold starts on the parameter files of tt and of the slowest and fastest corners
    for (std::string corner : {"", "slow_cold", "fast_hot"}) {
        for (int n : {12, 18}) {
            list.push_back({format("cold_n%d_%s", n, corner.empty() ? "tt" : corner.c_str()),
                            [n](Case& c) { cold_start(c, n); }, corner});
        }
    }

    // Only an end band in reach. The other bands are at least 20% off but keep fb_clk between a
    // third and 1.8 times the reference, where the watchdog raises no false flag.
    list.push_back({"only_band0_n18", [](Case& c) { only_band(c, 18, 0, 1, 0.015, 0.8); }});
    list.push_back({"only_band31_n12", [](Case& c) { only_band(c, 12, 31, 30, -0.015, 1.2); }});

    // Counting the feedback against the reference
    list.push_back({"search_fb_52mhz", [](Case& c) { forced_search(c, 52e6, {24, 28, 30, 31}); }});
    list.push_back({"search_fb_48mhz", [](Case& c) { forced_search(c, 48e6, {8, 4, 2, 1, 0}); }});
    list.push_back({"fb_coincident", [](Case& c) {
        c.power_up();

        // Start the forced feedback on a falling reference edge so that every edge coincides
        c.wait_for(Signal::ref_clk, 1, 30e-9, "reference high");
        c.wait_for(Signal::ref_clk, 0, 30e-9, "reference low");
        c.loop.force_feedback(c.p.f_ref);
        c.loop.apb_write(kCtrl, kEnable | kGateRequest | kBandOverride);
        double enabled = c.now();
        double locked = c.wait_for(Signal::locked, 1, 10e-6, "locked with fb on the reference");
        c.note(format("locked %.2f us after enable", (locked - enabled) * 1e6));
        c.loop.run_for(100e-6);
        c.check(c.trace(Signal::locked).count_changes(locked, c.now()) == 0, "lock lost with fb on the reference");
        uint32_t status = c.status();
        c.check(status == kLocked, format("STATUS reads 0x%02x after 100 us, expected 0x01", status));
    }});

    // Calibration that cannot succeed
    list.push_back({"cal_impossible", [](Case& c) {
        c.scale_tuning(0.5);
        c.note(format("tuning x0.5, fastest band %.0f MHz against 900 MHz", c.preset_frequency(0) * 1e-6));
        c.power_up();
        c.enable(18);
        double enabled = c.now();
        std::vector<double> failures;
        for (int k = 0; k < 3; ++k) {
            double seen = poll_status(c, kCalFailed, 90e-6);
            c.require(!std::isnan(seen), format("cal_failed %d not reported", k + 1));
            failures.push_back(seen);
            if (k == 0) {
                c.check((c.status() & kCalFailed) == 0, "cal_failed not cleared by writing 1");
            }
        }
        c.loop.run_for(15e-6);
        std::vector<double> starts;
        for (const shrike::Change& change : c.trace(Signal::band).changes()) {
            if (change.time > enabled && change.value == 16) starts.push_back(change.time);
        }
        c.require(starts.size() >= 2, format("%zu retries seen, expected at least 2", starts.size()));
        for (size_t k = 0; k < 2; ++k) {
            double wait = starts[k] - failures[k];
            c.note(format("retry %zu starts %.2f us after cal_failed", k + 1, wait * 1e6));
            c.check(std::fabs(wait / 64e-6 - 1) < 0.03, format("retry %zu after %s, expected 64 us", k + 1,
                                                                us(wait).c_str()));
        }
        double spacing = starts[1] - starts[0];
        c.note(format("searches start every %.2f us", spacing * 1e6));
        c.check(c.trace(Signal::gate_en).count_changes(0, c.now()) == 0, "gate_en moved");
        c.check(c.trace(Signal::locked).count_changes(0, c.now()) == 0, "locked moved");
        c.check(c.trace(Signal::preset).value() == 1, "preset released without a calibration");
    }});

    // Reference at twice its frequency, then right
    list.push_back({"ref_double", [](Case& c) {
        c.loop.set_reference_frequency(2 * c.p.f_ref);
        c.power_up();
        c.enable(18);
        c.loop.run_for(100e-6);
        c.check(c.trace(Signal::gate_en).count_changes(0, c.now()) == 0, "gate opened at 100 MHz");
        uint32_t status = c.status();
        c.check((status & kCalFailed) != 0, format("STATUS reads 0x%02x at 100 MHz, cal_failed not set", status));
        double back = c.now();
        c.loop.set_reference_frequency(c.p.f_ref);
        double open = c.wait_for(Signal::gate_en, 1, 100e-6, "gate open after the reference is right");
        c.note(format("gate open %.2f us after the reference is right", (open - back) * 1e6));
        std::string where;
        c.check(c.gate_opened_only_in_lock(0, where), where);
        LockPoint point = c.settle_point(10e-6);
        c.check_lock_point(point, 18, Icp(), "after the return to 50 MHz");
    }});

    // Reference lost during the search, acquisition and lock
    for (auto phase : {std::make_pair("search", Phase::search), std::make_pair("acquire", Phase::acquire),
                       std::make_pair("lock", Phase::lock)}) {
        for (bool high : {true, false}) {
            Phase which = phase.second;
            list.push_back({format("loss_%s_%s", phase.first, high ? "high" : "low"),
                            [which, high](Case& c) { reference_loss(c, which, high, 5e-6); }});
        }
    }

    // Reference lost in the wake and in the first search step, on the files of tt and the slow corners
    for (std::string corner : {"tt", "slow", "slow_cold"}) {
        for (auto state : {std::make_pair("wake", Early::wake), std::make_pair("search", Early::first_step)}) {
            Early which = state.second;
            list.push_back({format("loss_%s_sweep_%s", state.first, corner.c_str()),
                            [which, corner](Case& c) { early_loss_sweep(c, which, corner); },
                            corner == "tt" ? "" : corner});
        }
    }

    // Loss in lock with the feedback period 1.35 times longer
    for (bool high : {true, false}) {
        list.push_back({format("loss_lock_slow_fb_%s", high ? "high" : "low"),
                        [high](Case& c) { reference_loss(c, Phase::lock, high, 5e-6, 1.35); }});
    }

    // A 10 us loss and relock
    list.push_back({"loss_10us_relock", [](Case& c) {
        LockPoint before = c.lock(18);
        c.loop.run_for(10e-6);
        c.loop.stop_reference(false);
        c.loop.run_for(10e-6);
        double back = c.now();
        c.loop.resume_reference();
        double open = c.wait_for(Signal::gate_en, 1, 100e-6, "gate open after the return");
        double relock = open - back;
        c.note(format("relock: gate open %.2f us after a 10 us loss", relock * 1e6));
        c.check(relock <= 20e-6, format("relock took %s, the specification allows 20 us", us(relock).c_str()));
        c.check(band_now(c) == before.band, "relocked on another band");
        c.loop.run_for(20e-6);
        c.check((c.status() & kFreqError) == 0, "freq_error after the relock");
    }});

    // A long loss with filter leakage: holdover closes the preset
    list.push_back({"loss_long_holdover", [](Case& c) {
        double loss = 10e-3;
        LockPoint before = c.lock(18);
        c.loop.set_leakage(-50e-9);
        c.loop.run_for(5e-6);
        double stop = c.now();
        c.loop.stop_reference(false);
        auto wall = std::chrono::steady_clock::now();
        c.loop.run_for(loss);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall).count();
        c.note(format("%.1f ms loss with 50 nA leakage ran in %.1f s", loss * 1e3, seconds));

        double flag = c.trace(Signal::ref_lost).next_rise(stop);
        c.require(!std::isnan(flag), "ref_lost never raised");
        double closed = c.trace(Signal::preset).next_rise(flag);
        c.require(!std::isnan(closed), "preset never closed during the loss");
        int cycles = c.feedback_rises(flag, closed);
        c.note(format("preset closed %d fb_clk cycles (%.2f us) after ref_lost", cycles, (closed - flag) * 1e6));
        c.check(cycles >= 1020 && cycles <= 1030, format("preset closed after %d fb_clk cycles", cycles));
        double expected = c.preset_frequency(before.band);
        double ring = c.loop.ring_frequency();
        c.note(format("ring at %.1f MHz at the end, %.1f MHz at the preset", ring * 1e-6, expected * 1e-6));
        c.check(std::fabs(ring / expected - 1) < 0.02, format("ring at %.1f MHz, preset gives %.1f MHz", ring * 1e-6,
                                                              expected * 1e-6));
        c.check(c.trace(Signal::gate_en).value() == 0, "gate open at the end of the loss");

        double back = c.now();
        c.loop.resume_reference();
        double open = c.wait_for(Signal::gate_en, 1, 100e-6, "gate open after the return");
        c.note(format("gate open %.2f us after the return", (open - back) * 1e6));
        c.check(band_now(c) == before.band, "relocked on another band");
        c.loop.run_for(20e-6);
        c.check((c.status() & kFreqError) == 0, "freq_error after the relock");
    }});

    // Feedback at a third of the reference raises no false flag
    list.push_back({"search_fb_third", [](Case& c) {
        c.power_up();
        c.loop.force_feedback(c.p.f_ref / 3);
        c.enable(18);
        c.loop.run_for(40e-6);
        c.check(c.trace(Signal::ref_lost).count_changes(0, c.now()) == 0, "ref_lost raised with fb at fref / 3");
        c.check((c.status() & kRefLost) == 0, "STATUS.ref_lost set with fb at fref / 3");

        // The watchdog was armed all along
        c.loop.stop_reference(false);
        c.wait_for(Signal::ref_lost, 1, 40 * c.period(), "ref_lost after a real loss");
    }});

    // Register writes in lock
    list.push_back({"div_write_lock", [](Case& c) {
        write_in_lock(c, kDiv, 12, ColdStart{12, Icp()});

        // N moves at an fb_clk rising edge
        double moved = c.trace(Signal::n).last_change(c.now());
        double edge = c.trace(Signal::fb_clk).last_rise(moved);
        c.check(!std::isnan(edge) && moved - edge < 1e-12,
                format("n changed %s after an fb_clk rise", ns(moved - edge).c_str()));
    }});
    list.push_back({"icp_write_lock", [](Case& c) {
        Icp icp{0, 20, 56};
        write_in_lock(c, kIcp, icp.word(), ColdStart{18, icp});
    }});
    list.push_back({"band_write_lock", [](Case& c) {
        uint32_t ctrl = kEnable | kGateRequest | kBandOverride;
        c.power_up();
        c.loop.apb_write(kBand, 5);
        c.enable(18, ctrl);
        c.wait_for(Signal::gate_en, 1, 60e-6, "gate open with the override at 5");
        c.loop.run_for(10e-6);

        double written = c.now();
        c.loop.apb_write(kBand, 4);
        c.wait_for(Signal::gate_en, 0, 1e-6, "gate closed after the write");
        c.loop.run_for(1e-6);
        write_margin(c, written);
        c.wait_for(Signal::gate_en, 1, 80e-6, "gate open after the write");
        LockPoint point = c.settle_point(20e-6);
        c.check(point.band == 4, format("band %d in use after writing 4 with the override set", point.band));
        same_lock_point(c, point, cold_start_point(*parameters, ColdStart{18, Icp(), 1.0, ctrl, 4}), 18);
    }});

    // A BAND write with the override clear may rerun the search or be ignored, but never moves
    // the band under an open gate
    list.push_back({"band_write_unused", [](Case& c) {
        c.lock(18);
        c.loop.run_for(10e-6);
        double written = c.now();
        c.loop.apb_write(kBand, 9);
        c.loop.run_for(80e-6);
        changes_behind_closed_gate(c, written);
        c.check(c.trace(Signal::gate_en).value() == 1, "gate closed 80 us after the write");
        LockPoint point = c.settle_point(10e-6);
        same_lock_point(c, point, cold_start_point(*parameters, ColdStart{18, Icp()}), 18);
        uint32_t band = c.loop.apb_read(kBand);
        c.check(static_cast<int>(band) == point.band, format("BAND reads %u, band in use %d", band, point.band));
    }});
    list.push_back({"override_lock", [](Case& c) {
        int override = 4;
        c.power_up();
        c.loop.apb_write(kBand, static_cast<uint32_t>(override));
        c.enable(18);
        c.wait_for(Signal::gate_en, 1, 60e-6, "gate open");
        c.loop.run_for(10e-6);
        c.require(band_now(c) != override, "the search kept the override band");

        double written = c.now();
        c.loop.apb_write(kCtrl, kEnable | kGateRequest | kBandOverride);
        c.wait_for(Signal::gate_en, 0, 1e-6, "gate closed after band_override");
        c.loop.run_for(1e-6);
        write_margin(c, written);
        c.wait_for(Signal::gate_en, 1, 80e-6, "gate open after band_override");
        LockPoint point = c.settle_point(20e-6);
        c.check(point.band == override, format("band %d in use with the override at %d", point.band, override));
        ColdStart cold{18, Icp(), 1.0, kEnable | kGateRequest | kBandOverride, override};
        same_lock_point(c, point, cold_start_point(*parameters, cold), 18);
        c.check(point.icp == Icp().code(18, override), format("pump code %d with the override", point.icp));
    }});

    // Reset in lock and an 8 ns reset pulse, with the delay cells at the kit's fast and slow figures
    for (const Cells& cells : {kFastCells, kSlowCells}) {
        list.push_back({format("reset_in_lock_%s", cells.corner), [cells](Case& c) { reset_in_lock(c, cells); }});
        list.push_back({format("reset_pulse_8ns_%s", cells.corner), [cells](Case& c) { reset_pulse(c, cells); }});
    }

    // DIV at its reset value
    list.push_back({"div_reset_value", [](Case& c) {
        c.power_up();
        c.loop.apb_write(kCtrl, kEnable | kGateRequest);
        c.wait_for(Signal::gate_en, 1, 80e-6, "gate open without a DIV write");
        LockPoint point = c.settle_point(20e-6);
        uint32_t div = c.loop.apb_read(kDiv);
        int edges = c.feedback_rises(c.now() - 64 * c.period(), c.now());
        double ratio = c.loop.ring_frequency() / c.p.f_ref;
        c.note(format("DIV reads %u, n = %u, %d fb_clk rises in 64 reference periods, ring at %.3f fref", div,
                      c.trace(Signal::n).value(), edges, ratio));
        c.check(div == 16 && c.trace(Signal::n).value() == 16, format("DIV reads %u, n is %u", div,
                                                                       c.trace(Signal::n).value()));
        c.check(std::abs(edges - 64) <= 1, format("%d fb_clk rises in 64 reference periods", edges));
        c.check(std::fabs(ratio / 16 - 1) < 0.005, format("ring at %.3f fref, expected 16", ratio));
        c.check_lock_point(point, 16, Icp(), "without a DIV write");
    }});

    // Clocks lost where only the host clock sees them
    list.push_back({"no_reference_from_enable", [](Case& c) {
        c.loop.stop_reference(false);
        c.power_up();
        double stop = c.now();
        c.enable(18);
        double enabled = c.now();
        c.loop.run_for(5e-6);
        double flagged = c.trace(Signal::ref_lost).next_rise(stop);
        c.require(!std::isnan(flagged), "ref_lost never raised");
        c.note(format("ref_lost raised %s after the enable", ns(flagged - enabled).c_str()));
        c.check(flagged - enabled <= kHostReferenceFlag, format("ref_lost raised %s after the enable",
                                                                 ns(flagged - enabled).c_str()));
        uint32_t status = c.status();
        c.check(status == kRefLost, format("STATUS reads 0x%02x with no reference, expected 0x02", status));
        c.check(c.trace(Signal::gate_en).count_changes(0, c.now()) == 0 && c.trace(Signal::bias_en).value() == 0,
                "gate or analog blocks moved with no reference");

        double back = c.now();
        c.loop.resume_reference();
        double cleared = c.wait_for(Signal::ref_lost, 0, 2e-6, "ref_lost cleared after the reference came");
        c.note(format("ref_lost cleared %s after the reference came", ns(cleared - back).c_str()));
        double open = c.wait_for(Signal::gate_en, 1, 80e-6, "gate open after the reference came");
        c.note(format("gate open %.2f us after the reference came", (open - back) * 1e6));
        std::string where;
        c.check(c.gate_opened_only_in_lock(0, where), where);
        LockPoint point = c.settle_point(20e-6);
        c.check_lock_point(point, 18, Icp(), "after the reference came");
        status = c.status();
        c.check(status == (kLocked | kRefLost), format("STATUS reads 0x%02x in lock, expected 0x03", status));
        c.clear_status(kRefLost);
        c.check(c.status() == kLocked, "STATUS.ref_lost not cleared by writing 1");
    }});
    list.push_back({"ring_stop_lock", [](Case& c) {
        c.lock(18);
        c.loop.run_for(5e-6);
        int band = band_now(c);
        double stop = c.now();
        c.loop.slip_ring(0);
        c.loop.run_for(5e-6);
        check_stopped(c, stop, false, true);
        double back = c.now();
        c.loop.slip_ring(1);
        check_return(c, stop, back, band, false, true);
    }});
    list.push_back({"ring_and_reference_stop", [](Case& c) {
        c.lock(18);
        c.loop.run_for(5e-6);
        int band = band_now(c);
        double stop = c.now();
        c.loop.slip_ring(0);
        c.loop.stop_reference(false);
        c.loop.run_for(5e-6);
        check_stopped(c, stop, true, true);
        double back = c.now();
        c.loop.slip_ring(1);
        c.loop.resume_reference();
        check_return(c, stop, back, band, true, true);
    }});

    // A reference that stops again 0 to 3 edges after ref_lost clears
    for (int edges = 0; edges <= 3; ++edges) {
        list.push_back({format("ref_again_%d_edges", edges), [edges](Case& c) { intermittent_reference(c, edges); }});
    }

    // Frequency monitor in lock
    list.push_back({"slip_1pct", [](Case& c) {
        c.lock(18);
        c.loop.run_for(10e-6);
        double slip = c.now();
        c.loop.force_feedback(0.99 * c.p.f_ref);
        double closed = c.wait_for(Signal::gate_en, 0, 20e-6, "gate closed after a 1% slip");
        c.note(format("gate closed %.2f us after fb fell 1%% slow", (closed - slip) * 1e6));
        c.check(closed - slip <= 10 * 64 * c.period(), format("gate closed %s after the slip, over 10 windows",
                                                              us(closed - slip).c_str()));
        c.loop.run_for(1e-6);
        c.check((c.status() & kFreqError) != 0, "freq_error not set by a 1% slip");

        // Long after lock, the held band passes its count at the preset and the loop relocks on it
        double released = c.wait_for(Signal::hold, 0, kCheckCycles * c.period() + 2e-6,
                                     "pump released for the relock");
        double preset = c.trace(Signal::preset).next_rise(closed);
        c.check(!std::isnan(preset) && preset < released, "band not counted at the preset before the relock");
        c.check(c.trace(Signal::band).count_changes(slip, released) == 0, "band changed before the relock");
        c.check(c.trace(Signal::preset).value() == 0, "preset closed for the relock");
    }});
    list.push_back({"slip_tracked", [](Case& c) {
        c.lock(18);
        LockPoint before = c.settle_point(10e-6);
        double slip = c.now();
        c.loop.slip_ring(0.99);
        LockPoint after = c.settle_point(50e-6);
        c.note(format("vctrl moved %+.2f mV to take up a 1%% slower ring", (after.vctrl - before.vctrl) * 1e3));
        c.check(after.vctrl - before.vctrl > 1e-3, "vctrl did not rise to take up the slower ring");
        c.check(c.trace(Signal::gate_en).count_changes(slip, c.now()) == 0, "gate closed on a tracked ring step");
        c.check((c.status() & kFreqError) == 0, "freq_error on a tracked ring step");
    }});

    // A relock that lands 3% off is not lock
    list.push_back({"relock_3pct", [](Case& c) {
        c.lock(18);
        c.loop.run_for(5e-6);
        c.loop.stop_reference(false);
        c.loop.force_feedback(1.03 * c.p.f_ref);
        c.loop.run_for(5e-6);
        double back = c.now();
        c.loop.resume_reference();
        double error = poll_status(c, kFreqError, 45e-6);
        c.check(c.trace(Signal::locked).count_changes(back, c.now()) == 0, "locked rose with fb 3% off");
        c.check(c.trace(Signal::gate_en).count_changes(back, c.now()) == 0, "gate opened with fb 3% off");
        c.require(!std::isnan(error), "no freq_error within 45 us of a relock 3% off");
        c.note(format("freq_error %.2f us after the return", (error - back) * 1e6));
        c.check(error - back > 38e-6, format("freq_error %s after the return, before the 40 us timeout",
                                             us(error - back).c_str()));
        double search = c.trace(Signal::band).next_change(back);
        c.check(!std::isnan(search) && c.at(Signal::band, search) == 16 && search < error,
                "no full search after the failed relock");
    }});

    // A freq_error within 40 us of a relock falls back to a full search
    list.push_back({"freq_error_after_relock", [](Case& c) {
        c.lock(18);
        c.loop.run_for(5e-6);
        c.loop.stop_reference(false);
        c.loop.run_for(5e-6);
        double back = c.now();
        c.loop.resume_reference();
        double open = c.wait_for(Signal::gate_en, 1, 40e-6, "gate open after the return");
        c.loop.run_for(5e-6);
        double slip = c.now();
        c.loop.force_feedback(0.99 * c.p.f_ref);
        double closed = c.wait_for(Signal::gate_en, 0, 20e-6, "gate closed after a 1% slip");
        c.note(format("relocked %.2f us after the return, slip %.2f us later, gate closed after %.2f us",
                      (open - back) * 1e6, (slip - open) * 1e6, (closed - slip) * 1e6));
        double search = c.wait_for(Signal::band, 16, 2e-6, "full search after the failed relock");
        c.check(c.at(Signal::preset, search + 2 * c.period()) == 1, "preset not closed for the search");
        c.loop.run_for(1e-6);
        c.check((c.status() & kFreqError) != 0, "freq_error not set");
    }});

    // STATUS.locked is live. A 30% ring step throws the loop out of lock with the loop still
    // closed, so vctrl does not run away as it would with the feedback forced.
    list.push_back({"locked_live", [](Case& c) {
        c.lock(18);
        c.loop.run_for(5e-6);
        uint32_t locked = c.status();
        c.loop.slip_ring(0.7);
        c.wait_for(Signal::locked, 0, 20e-6, "lock lost after a 30% ring step");
        c.loop.run_for(0.5e-6);
        uint32_t lost = c.status();
        c.wait_for(Signal::gate_en, 1, 150e-6, "gate open again");
        c.loop.run_for(1e-6);
        uint32_t again = c.status();
        c.note(format("STATUS 0x%02x in lock, 0x%02x after the unlock, 0x%02x relocked", locked, lost, again));
        c.check((locked & kLocked) != 0, "STATUS.locked clear in lock");
        c.check((lost & kLocked) == 0 && (lost & kFreqError) != 0, "STATUS.locked still set after the unlock");
        c.check((again & kLocked) != 0, "STATUS.locked clear after relock");
        c.clear_status(kFreqError);
        c.check((c.status() & kFreqError) == 0, "freq_error not cleared by writing 1");
    }});

    // A ring step beyond the control window, with the delay cells at both ends
    for (const Cells* cells : {&kFastCells, &kSlowCells}) {
        list.push_back({format("ring_step_search_%s_cells", cells->corner),
                        [cells](Case& c) { ring_step_search(c, *cells); }, "fast_hot"});
    }

    // A 30% slower ring at slow_cold has no band within 6% at the preset, so the search
    // reports cal_failed and the loop never runs outside the window
    list.push_back({"ring_step_out_of_reach", [](Case& c) {
        c.lock(18);
        c.loop.run_for(10e-6);
        double step = c.now();
        c.scale_tuning(0.7);
        c.note(format("ring 30%% slower, fastest band %.0f MHz at the preset against 900 MHz",
                      c.preset_frequency(0) * 1e-6));
        double closed = c.wait_for(Signal::gate_en, 0, 20e-6, "gate closed after the ring step");
        double failed = poll_status(c, kCalFailed, 60e-6);
        c.require(!std::isnan(failed), "no cal_failed within 60 us of the ring step");
        c.note(format("gate closed %.2f us and cal_failed %.2f us after the step", (closed - step) * 1e6,
                      (failed - step) * 1e6));
        c.loop.run_for(80e-6);
        c.check(c.trace(Signal::gate_en).count_changes(closed, c.now()) == 0, "gate reopened");
        c.check(c.trace(Signal::locked).value() == 0, "locked with no band in reach");
        c.check(c.trace(Signal::preset).value() == 1 && c.trace(Signal::hold).value() == 1,
                "pump released with no band in reach");
        c.check(c.loop.vctrl() > kWindowLow && c.loop.vctrl() < kWindowHigh,
                format("vctrl %.3f V, outside %.2f to %.2f V", c.loop.vctrl(), kWindowLow, kWindowHigh));
    }, "slow_cold"});

    // Pump code clamp and acquisition timeout
    list.push_back({"icp_scale_zero", [](Case& c) {
        Icp icp{0, 0, 56};
        c.power_up();
        double reset = c.now();
        c.enable(18, kEnable | kGateRequest, &icp);
        double released = c.wait_for(Signal::preset, 0, 30e-6, "acquisition start");
        c.check(c.at(Signal::icp, released) == 1, format("pump code %u with icp_scale 0, expected 1",
                                                         c.at(Signal::icp, released)));
        c.loop.run_for(60e-6);
        for (const shrike::Change& change : c.trace(Signal::icp).changes()) {
            if (change.time >= reset) c.check(change.value != 0, "pump code 0 at " + us(change.time));
        }
    }});
    list.push_back({"acquire_timeout", [](Case& c) {
        c.power_up();
        c.enable(18);
        double start = c.wait_for(Signal::preset, 0, 30e-6, "acquisition start");
        c.loop.force_feedback(1.1 * c.p.f_ref);
        double rerun = c.wait_for(Signal::preset, 1, 45e-6, "search rerun after a failed acquisition");
        c.note(format("search rerun %.2f us after the acquisition started", (rerun - start) * 1e6));
        c.check(std::fabs((rerun - start) / 40e-6 - 1) < 0.02, format("acquisition gave up after %s, expected 40 us",
                                                                      us(rerun - start).c_str()));
        c.loop.run_for(1e-6);
        c.check((c.status() & kFreqError) != 0, "freq_error not set by the acquisition timeout");
        c.check(c.trace(Signal::gate_en).count_changes(0, c.now()) == 0, "gate opened");
        c.check(c.trace(Signal::band).value() == 16, "search not rerun from band 16");
    }});

    // Pump code product at both ends of N
    for (int n : {12, 18}) {
        list.push_back({format("pump_code_n%d", n), [n](Case& c) {
            Icp icp{2, 30, 15};
            LockPoint point = c.lock(n, icp);
            c.check_lock_point(point, n, icp, "with ICP written");
            c.note(format("band %d, pump code %d", point.band, point.icp));
        }});
    }
    list.push_back({"pump_code_clamp", [](Case& c) {
        Icp icp{10, 255, 63};
        c.power_up();
        c.enable(18, kEnable | kGateRequest, &icp);
        double released = c.wait_for(Signal::preset, 0, 30e-6, "acquisition start");
        c.check(c.at(Signal::icp, released) == 63, format("pump code %u, expected the clamp at 63",
                                                          c.at(Signal::icp, released)));
    }});

    // DIV outside 12 to 18
    list.push_back({"div_range", [](Case& c) {
        c.lock(18);
        double start = c.now();
        for (uint32_t value : {11u, 19u, 0u, 31u}) {
            c.loop.apb_write(kDiv, value);
            uint32_t div = c.loop.apb_read(kDiv);
            uint32_t status = c.status();
            c.check(div == 18, format("DIV reads %u after a write of %u", div, value));
            c.check((status & kCfgError) != 0, format("cfg_error not set by DIV = %u", value));
            c.clear_status(kCfgError);
            c.check((c.status() & kCfgError) == 0, "cfg_error not cleared by writing 1");
        }
        c.loop.run_for(5e-6);
        c.check(c.trace(Signal::gate_en).count_changes(start, c.now()) == 0, "gate moved on a refused write");
        c.check(c.trace(Signal::n).value() == 18, "N moved on a refused write");
    }});

    // Register reset values and decoding
    list.push_back({"registers", [](Case& c) {
        c.power_up();
        struct Expect {
            uint32_t address;
            uint32_t value;
        };
        for (Expect expect : {Expect{kCtrl, 0}, Expect{kDiv, 16}, Expect{kIcp, Icp().word()}, Expect{kBand, 16},
                              Expect{kStatus, 0}}) {
            uint32_t value = c.loop.apb_read(expect.address);
            c.check(!c.loop.apb_error(), format("pslverr on 0x%02x", expect.address));
            c.check(value == expect.value, format("0x%02x reads 0x%08x after reset, expected 0x%08x", expect.address,
                                                  value, expect.value));
        }
        c.loop.apb_read(0x14);
        c.check(c.loop.apb_error(), "no pslverr on a read of 0x14");
        c.loop.apb_write(0x1C, 1);
        c.check(c.loop.apb_error(), "no pslverr on a write of 0x1c");
        c.loop.apb_write(kCtrl, 0x18);
        uint32_t ctrl = c.loop.apb_read(kCtrl);
        c.check(ctrl == 0x18, format("CTRL reads 0x%02x after a write of 0x18", ctrl));
        c.loop.run_for(5e-6);
        c.check(c.trace(Signal::bias_en).value() == 0, "analog blocks on without enable");
    }});

    // The gate follows gate_request in lock
    list.push_back({"gate_request", [](Case& c) {
        c.power_up();
        c.enable(18, kEnable);
        double locked = c.wait_for(Signal::locked, 1, 60e-6, "locked");
        c.loop.run_for(20e-6);
        c.check(c.trace(Signal::gate_en).count_changes(0, c.now()) == 0, "gate opened without gate_request");
        double asked = c.now();
        c.loop.apb_write(kCtrl, kEnable | kGateRequest);
        double open = c.wait_for(Signal::gate_en, 1, 1e-6, "gate open after gate_request");
        c.note(format("gate open %.0f ns after gate_request", (open - asked) * 1e9));
        c.loop.apb_write(kCtrl, kEnable);
        c.wait_for(Signal::gate_en, 0, 1e-6, "gate closed after gate_request cleared");
        c.check(c.trace(Signal::locked).count_changes(locked, c.now()) == 0, "lock dropped by gate_request");
    }});

    return list;
}

std::string one_line(std::string text)
{
    for (char& character : text) {
        if (character == '\n' || character == '\r') character = ' ';
    }
    return text;
}

void usage()
{
    std::fprintf(stderr, "usage: logic_cases --params FILE [--corner NAME=FILE ...] [--only NAME,NAME] "
                         "[--skip NAME,NAME] [--list]\n");
}

std::set<std::string> split(const std::string& text)
{
    std::set<std::string> names;
    std::stringstream stream(text);
    std::string name;
    while (std::getline(stream, name, ',')) {
        if (!name.empty()) names.insert(name);
    }
    return names;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string path;
    std::map<std::string, std::string> corner_paths;
    std::set<std::string> only;
    std::set<std::string> skip;
    bool list_only = false;
    for (int i = 1; i < argc; ++i) {
        std::string option = argv[i];
        if (option == "--list") {
            list_only = true;
        } else if (i + 1 < argc && option == "--params") {
            path = argv[++i];
        } else if (i + 1 < argc && option == "--corner") {
            std::string given = argv[++i];
            size_t equals = given.find('=');
            if (equals == 0 || equals == std::string::npos || equals + 1 == given.size() ||
                corner_paths.count(given.substr(0, equals))) {
                usage();
                return 2;
            }
            corner_paths[given.substr(0, equals)] = given.substr(equals + 1);
        } else if (i + 1 < argc && option == "--only") {
            only = split(argv[++i]);
        } else if (i + 1 < argc && option == "--skip") {
            skip = split(argv[++i]);
        } else {
            usage();
            return 2;
        }
    }

    std::vector<Entry> all = cases();
    std::set<std::string> names;
    for (const Entry& entry : all) names.insert(entry.name);
    for (const std::set<std::string>* chosen : {&only, &skip}) {
        for (const std::string& name : *chosen) {
            if (!names.count(name)) {
                std::fprintf(stderr, "logic_cases: no case named %s\n", name.c_str());
                return 2;
            }
        }
    }
    if (list_only) {
        for (const Entry& entry : all) std::printf("%s\n", entry.name.c_str());
        return 0;
    }
    if (path.empty()) {
        usage();
        return 2;
    }

    // Parameters of tt and of every corner that a case names
    Parameters loaded;
    std::map<std::string, Parameters> corners;
    try {
        loaded = shrike::read_parameters(path);
        for (const Entry& entry : all) {
            if (entry.corner.empty() || corners.count(entry.corner)) continue;
            auto given = corner_paths.find(entry.corner);
            if (given == corner_paths.end()) {
                throw std::runtime_error("case " + entry.name + " needs --corner " + entry.corner + "=FILE");
            }
            corners[entry.corner] = shrike::read_parameters(given->second);
        }
        for (const auto& given : corner_paths) {
            if (!corners.count(given.first)) throw std::runtime_error("no case runs at corner " + given.first);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_cases: %s\n", error.what());
        return 2;
    }
    parameters = &loaded;

    // Run every case on a loop of its own
    std::printf("logic bench: model parameters %s\n", path.c_str());
    for (const auto& corner : corners) {
        std::printf("logic bench: model parameters at %s %s\n", corner.first.c_str(), corner.second.name.c_str());
    }
    std::fflush(stdout);
    for (const Entry& entry : all) {
        if ((!only.empty() && !only.count(entry.name)) || skip.count(entry.name)) continue;
        auto start = std::chrono::steady_clock::now();
        std::unique_ptr<Case> c;
        std::string stopped;
        try {
            c = std::make_unique<Case>(entry.corner.empty() ? loaded : corners.at(entry.corner));
            entry.run(*c);
        } catch (const Stop& stop) {
            stopped = stop.what();
        } catch (const std::exception& error) {
            stopped = std::string("the model stopped: ") + error.what();
        }

        // Hold every case to the analog controls moving only behind a closed gate
        if (c && stopped.rfind("the model stopped", 0) != 0) changes_behind_closed_gate(*c, 0);
        std::vector<std::string> misses;
        if (c) misses = c->misses;
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::printf("  %s ran in %.1f s\n", entry.name.c_str(), seconds);
        if (!stopped.empty() && std::find(misses.begin(), misses.end(), stopped) == misses.end()) {
            misses.push_back(stopped);
        }
        if (misses.empty()) {
            std::printf("case %s PASS\n", entry.name.c_str());
        } else {
            std::string reason;
            for (const std::string& miss : misses) reason += (reason.empty() ? "" : "; ") + miss;
            std::printf("case %s FAIL: %s\n", entry.name.c_str(), one_line(reason).c_str());
        }
        std::fflush(stdout);
    }
    return 0;
}
