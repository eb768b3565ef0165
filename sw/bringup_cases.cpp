// Bring-up routine against the loop model
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "hal.h"
#include "loop.h"
#include "parameters.h"
#include "shrike_bringup.h"
#include "shrike_hal.h"

using shrike::Loop;
using shrike::Signal;

namespace {

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...)
{
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

void print_line(void* context, const char* line)
{
    static_cast<std::vector<std::string>*>(context)->push_back(line);
    std::printf("  fw %s\n", line);
    std::fflush(stdout);
}

struct Case {
    explicit Case(const shrike::Parameters& parameters) : p(parameters), loop(parameters) {}

    shrike::Parameters p;
    Loop loop;
    shrike_pll pll{};
    std::vector<std::string> log;
    std::vector<std::string> misses;

    double period() const { return 1 / p.f_ref; }

    void check(bool ok, const std::string& what)
    {
        if (!ok) misses.push_back(what);
    }

    void note(const std::string& text) const
    {
        std::printf("  %s\n", text.c_str());
        std::fflush(stdout);
    }

    void figure(const char* name, double value, const char* pattern = "%g") const
    {
        std::printf("%s = %s\n", name, format(pattern, value).c_str());
    }

    // Release the chip's reset, as the board does at power-up, and hand the loop to the HAL
    void power_up()
    {
        loop.run_until(100e-9);
        loop.drive_rst_n(true);
        loop.run_for(100e-9);
        shrike::hal_attach(&loop);
        shrike_init(&pll, print_line, &log);
        note("harness: reset released, routine starts");
    }

    // The firmware's main loop, calling the service routine every poll period
    void service(double duration, const std::function<bool()>& done = nullptr)
    {
        double end = loop.now() + duration;
        while (loop.now() < end) {
            shrike_service(&pll);
            if (done && done()) return;
            shrike_hal_wait_us(SHRIKE_POLL_US);
        }
    }

    bool logged(const std::string& text) const
    {
        for (const std::string& line : log) {
            if (line.find(text) != std::string::npos) return true;
        }
        return false;
    }

    // Time of the last CTRL write that raised gate_request, NaN when there is none
    double last_gate_request(double before) const
    {
        double time = NAN;
        for (const shrike::HalWrite& write : shrike::hal_writes()) {
            if (write.time <= before && write.address == SHRIKE_CTRL && (write.data & SHRIKE_CTRL_GATE_REQUEST)) {
                time = write.time;
            }
        }
        return time;
    }

    // Time of the first CTRL write that set enable, NaN when there is none
    double enable_time() const
    {
        for (const shrike::HalWrite& write : shrike::hal_writes()) {
            if (write.address == SHRIKE_CTRL && (write.data & SHRIKE_CTRL_ENABLE)) return write.time;
        }
        return NAN;
    }

    // Ring cycles per reference period over 200 periods
    double ring_per_reference()
    {
        double span = 200 * period();
        long first = loop.ring_edges();
        loop.run_for(span);
        return static_cast<double>(loop.ring_edges() - first) / 200;
    }

    // The state that a routine in lock must leave
    void check_running(unsigned n, const char* when)
    {
        uint32_t status = loop.apb_read(SHRIKE_STATUS);
        uint32_t band = loop.apb_read(SHRIKE_BAND);
        uint32_t n_pin = loop.trace(Signal::n).value();
        uint32_t icp_pin = loop.trace(Signal::icp).value();
        bool gate = loop.trace(Signal::gate_en).value() != 0;
        bool locked = loop.trace(Signal::locked).value() != 0;
        double ratio = ring_per_reference();

        check(pll.state == SHRIKE_STATE_RUNNING,
              format("%s: routine state %s, expected running", when, shrike_state_name(pll.state)));
        check(pll.n == n, format("%s: routine reports N = %u, expected %u", when, pll.n, n));
        check(n_pin == n, format("%s: counter divides by %u, expected %u", when, n_pin, n));
        check(std::fabs(ratio - n) < 0.01, format("%s: ring runs at %.3f fref, expected %u", when, ratio, n));
        check(gate && locked, format("%s: gate_en %d, locked %d, expected both high", when, gate, locked));
        check(status == SHRIKE_STATUS_LOCKED, format("%s: STATUS reads 0x%02x, expected 0x01", when, status));
        check(band == pll.band && loop.trace(Signal::band).value() == band,
              format("%s: BAND reads %u, band in use %u, routine reports %u", when, band,
                     loop.trace(Signal::band).value(), pll.band));
        check(icp_pin == pll.pump_code,
              format("%s: pump code %u, routine reports %u", when, icp_pin, pll.pump_code));

        note(format("harness: %s, N = %u, band %u, pump code %u, ring at %.3f fref, STATUS 0x%02x", when, n_pin,
                    band, icp_pin, ratio, status));
        figure("n", n_pin, "%.0f");
        figure("band", band, "%.0f");
        figure("pump_code", icp_pin, "%.0f");
        figure("ring_per_reference", ratio, "%.3f");
        figure("gate_en", gate, "%.0f");
        figure("status", status, "%.0f");
    }

    // gate_en rises only after the routine's gate request and while locked is high, and the routine
    // raises gate_request only in lock
    void check_gate_follows_request(double from, const char* when)
    {
        for (const shrike::HalWrite& write : shrike::hal_writes()) {
            if (write.time < from || write.address != SHRIKE_CTRL || !(write.data & SHRIKE_CTRL_GATE_REQUEST)) continue;
            check(loop.trace(Signal::locked).at(write.time) != 0,
                  format("%s: gate_request raised at %.3f us with locked low", when, write.time * 1e6));
        }
        for (const shrike::Change& change : loop.trace(Signal::gate_en).changes()) {
            if (change.time < from || change.value == 0) continue;
            double request = last_gate_request(change.time);
            check(!std::isnan(request) && request >= from,
                  format("%s: gate_en rose at %.3f us before the routine raised gate_request", when,
                         change.time * 1e6));
            check(loop.trace(Signal::locked).at(change.time) != 0,
                  format("%s: gate_en rose at %.3f us with locked low", when, change.time * 1e6));
        }
    }
};

// Cold bring-up at N, checked against the N the test expects
void cold(Case& c, unsigned n, unsigned expected)
{
    c.power_up();
    int result = shrike_bringup(&c.pll, n);
    c.check(result == SHRIKE_OK, format("bring-up returned %s", shrike_result_name(result)));
    double enabled = c.enable_time();
    c.figure("hardware_lock_us", (c.loop.trace(Signal::locked).next_rise(enabled) - enabled) * 1e6, "%.2f");
    c.figure("lock_us", c.pll.lock_ns * 1e-3, "%.2f");
    c.service(10e-6);
    c.check_gate_follows_request(0, "cold start");
    c.check_running(expected, "after bring-up");
    c.check(c.pll.cal_failures == 0 && c.pll.freq_errors == 0,
            format("%u cal_failed and %u freq_error reported", c.pll.cal_failures, c.pll.freq_errors));
}

// Reference stopped low for 10 us in lock at N = 18
void reference_loss(Case& c)
{
    c.power_up();
    int result = shrike_bringup(&c.pll, 18);
    c.check(result == SHRIKE_OK, format("bring-up returned %s", shrike_result_name(result)));
    c.service(5e-6);
    unsigned band = c.pll.band;

    // Stop and restart the reference between the routine's polls
    double stop = c.loop.now() + 0.5e-6;
    double back = stop + 10e-6;
    shrike::hal_at(stop, [](Loop& loop) {
        loop.stop_reference(false);
        std::printf("  harness: reference stopped low at %.3f us\n", loop.now() * 1e6);
    });
    shrike::hal_at(back, [](Loop& loop) {
        loop.resume_reference();
        std::printf("  harness: reference back at %.3f us\n", loop.now() * 1e6);
    });
    c.service(back - c.loop.now() + 100e-6, [&c, back]() {
        return c.loop.now() > back && c.pll.state == SHRIKE_STATE_RUNNING && c.pll.reference_losses > 0;
    });
    c.service(5e-6);

    // Loss seen and the gate kept closed until the routine asks again
    double flag = c.loop.trace(Signal::ref_lost).next_rise(stop);
    c.check(c.pll.reference_losses == 1, format("routine reports %u reference losses, expected 1",
                                                 c.pll.reference_losses));
    c.check(c.logged("ref_lost: STATUS") && c.logged("reference back") &&
                c.logged("after the reference returned"),
            "routine printed no ref_lost, return or relock line");
    c.check(!std::isnan(flag) && c.loop.trace(Signal::gate_en).at(flag) == 0 &&
                c.loop.trace(Signal::gate_en).count_changes(flag, back) == 0,
            "gate_en not low from ref_lost to the return");
    double open = c.loop.trace(Signal::gate_en).next_rise(back);
    double relocked = c.loop.trace(Signal::locked).next_rise(back);
    c.check(!std::isnan(open), "gate never reopened after the return");
    c.check_gate_follows_request(back, "after the return");
    c.check(c.pll.band == band, format("relocked on band %u, locked on band %u before the loss", c.pll.band, band));
    c.note(format("harness: ref_lost pin %.2f periods after the stop, locked %.2f us and gate open %.2f us after "
                  "the return", (flag - stop) * c.p.f_ref, (relocked - back) * 1e6, (open - back) * 1e6));
    c.figure("ref_lost_periods", (flag - stop) * c.p.f_ref, "%.2f");
    c.figure("relock_us", (relocked - back) * 1e6, "%.2f");
    c.figure("gate_open_us", (open - back) * 1e6, "%.2f");
    c.check_running(18, "after the return");
}

// Ring 30% slower in lock at N = 18, which the loop cannot follow on its band. Where a band is
// within 6% at the preset the logic searches again and relocks inside the control window, and
// where none is (slow_cold) the routine stops with the gate closed.
void ring_step(Case& c)
{
    c.power_up();
    int result = shrike_bringup(&c.pll, 18);
    c.check(result == SHRIKE_OK, format("bring-up returned %s", shrike_result_name(result)));
    c.service(5e-6);
    unsigned band = c.pll.band;
    double before = c.loop.vctrl();

    double step = c.loop.now() + 0.5e-6;
    shrike::hal_at(step, [](Loop& loop) {
        loop.slip_ring(0.7);
        std::printf("  harness: ring 30%% slower at %.3f us\n", loop.now() * 1e6);
    });
    c.service(250e-6, [&c, step]() {
        return c.loop.now() > step && c.pll.freq_errors > 0 &&
               (c.pll.state == SHRIKE_STATE_RUNNING || c.pll.state == SHRIKE_STATE_FAILED);
    });
    c.service(5e-6);

    double fell = c.loop.trace(Signal::locked).next_fall(step);
    double open = c.loop.trace(Signal::gate_en).next_rise(step);
    bool relocked = c.pll.state == SHRIKE_STATE_RUNNING;
    c.check(c.pll.freq_errors >= 1, "routine reports no freq_error");
    c.check(c.logged("in lock: STATUS"), "routine printed no loss of lock line");
    c.check(!std::isnan(fell) && c.loop.trace(Signal::gate_en).at(fell) == 0, "gate_en high when locked fell");
    c.check_gate_follows_request(step, "after the ring step");
    c.note(format("harness: locked fell %.2f us after the step, gate open again %.2f us after it, band %u to %u, "
                  "vctrl %.3f to %.3f V", (fell - step) * 1e6, (open - step) * 1e6, band,
                  c.loop.trace(Signal::band).value(), before, c.loop.vctrl()));
    c.figure("relocked", relocked, "%.0f");
    c.figure("freq_errors", c.pll.freq_errors, "%.0f");
    c.figure("cal_failed", c.pll.cal_failures, "%.0f");
    c.figure("unlock_us", (fell - step) * 1e6, "%.2f");
    if (relocked) {
        double vctrl = c.loop.vctrl();
        c.check(c.logged("after the lock was lost"), "routine printed no relock line");
        c.check(!std::isnan(open), "gate never reopened after the step");
        c.check(vctrl > 0.65 && vctrl < 0.90, format("vctrl %.3f V after the relock, outside 0.65 to 0.90 V", vctrl));
        c.figure("gate_open_us", (open - step) * 1e6, "%.2f");
        c.figure("vctrl_v", vctrl, "%.3f");
        c.check_running(18, "after the ring step");
        return;
    }

    // No band in reach: cal_failed reported and the block left off with the gate closed
    c.check(c.pll.state == SHRIKE_STATE_FAILED, format("routine state %s, expected running or failed",
                                                       shrike_state_name(c.pll.state)));
    c.check(c.pll.cal_failures >= 1, "routine stopped with no cal_failed reported");
    c.check(c.logged("bring-up stopped (timeout)"), "routine printed no stop line");
    c.check(std::isnan(open), format("gate reopened %.2f us after the step with no band in reach",
                                     (open - step) * 1e6));
    c.check(c.loop.trace(Signal::gate_en).value() == 0 && c.loop.trace(Signal::bias_en).value() == 0,
            "gate open or analog blocks on after the routine stopped");
}

// Every band at half speed, so no band comes within 6% of 900 MHz
void cal_impossible(Case& c)
{
    c.loop.scale_tuning(0.5);
    c.power_up();
    int result = shrike_bringup(&c.pll, 18);
    double ended = c.loop.now();
    c.check(result == SHRIKE_ERR_TIMEOUT, format("bring-up returned %s, expected timeout",
                                                  shrike_result_name(result)));
    c.check(c.pll.cal_failures >= 2, format("%u cal_failed reported, expected at least 2", c.pll.cal_failures));
    c.check(c.logged("the hardware retries in 64 us") && c.logged("timeout: no lock"),
            "routine printed no cal_failed or timeout line");

    // Each retry restarts the search from band 16
    double enabled = c.enable_time();
    int retries = 0;
    for (const shrike::Change& change : c.loop.trace(Signal::band).changes()) {
        if (change.time > enabled && change.time <= ended && change.value == 16) ++retries;
    }
    c.loop.run_for(5e-6);
    uint32_t ctrl = c.loop.apb_read(SHRIKE_CTRL);
    c.check(retries >= 2, format("%d retries started, expected at least 2", retries));
    c.check(c.loop.trace(Signal::gate_en).count_changes(0, c.loop.now()) == 0, "gate_en moved");
    c.check(c.pll.state == SHRIKE_STATE_FAILED, format("routine state %s, expected failed",
                                                       shrike_state_name(c.pll.state)));
    c.check(ctrl == 0 && c.loop.trace(Signal::bias_en).value() == 0,
            format("CTRL reads 0x%02x, bias_en %u after the timeout, expected the block disabled", ctrl,
                   c.loop.trace(Signal::bias_en).value()));
    c.note(format("harness: %u cal_failed, %d retries, CTRL 0x%02x, bias_en %u, gate never opened",
                  c.pll.cal_failures, retries, ctrl, c.loop.trace(Signal::bias_en).value()));
    c.figure("cal_failed", c.pll.cal_failures, "%.0f");
    c.figure("retries", retries, "%.0f");
    c.figure("stopped_us", (ended - enabled) * 1e6, "%.1f");
}

// DIV from 12 to 18 in lock
void div_change(Case& c)
{
    c.power_up();
    int result = shrike_bringup(&c.pll, 12);
    c.check(result == SHRIKE_OK, format("bring-up returned %s", shrike_result_name(result)));
    c.service(10e-6);
    unsigned band = c.pll.band;
    double called = c.loop.now();
    result = shrike_set_div(&c.pll, 18);
    c.check(result == SHRIKE_OK, format("DIV change returned %s", shrike_result_name(result)));
    c.service(10e-6);

    // N changes only with the gate closed
    double written = NAN;
    for (const shrike::HalWrite& write : shrike::hal_writes()) {
        if (write.address == SHRIKE_DIV && write.data == 18) written = write.time;
    }
    c.check(!std::isnan(written) && written >= called, "no DIV write of 18 after the call");
    double changed = c.loop.trace(Signal::n).next_change(called);
    double closed = c.loop.trace(Signal::gate_en).next_fall(called);
    c.check(!std::isnan(changed) && c.loop.trace(Signal::gate_en).at(changed) == 0,
            "the counter's N changed with the gate open");
    c.check_gate_follows_request(called, "after the DIV change");
    c.check(c.pll.band != band, format("band %u kept at N = 18, the band of N = 12", band));
    c.note(format("harness: gate closed %.2f us after the call, N changed %.2f us after the DIV write, band %u to %u",
                  (closed - called) * 1e6, (changed - written) * 1e6, band, c.pll.band));
    c.figure("hardware_relock_us", (c.loop.trace(Signal::locked).next_rise(written) - written) * 1e6, "%.2f");
    c.figure("relock_us", c.pll.lock_ns * 1e-3, "%.2f");
    c.check_running(18, "after the DIV change");
}

int usage()
{
    std::fprintf(stderr, "usage: bringup_cases --params FILE CASE [--expect-n N]\n"
                         "       cases: n12 n18 reference_loss ring_step cal_impossible div_change\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string params;
    std::string name;
    unsigned expected = 0;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--params" && i + 1 < argc) {
            params = argv[++i];
        } else if (argument == "--expect-n" && i + 1 < argc) {
            expected = static_cast<unsigned>(std::atoi(argv[++i]));
        } else if (name.empty() && argument.rfind("--", 0) != 0) {
            name = argument;
        } else {
            return usage();
        }
    }
    if (params.empty() || name.empty()) return usage();

    std::map<std::string, std::function<void(Case&)>> cases = {
        {"n12", [expected](Case& c) { cold(c, 12, expected ? expected : 12); }},
        {"n18", [expected](Case& c) { cold(c, 18, expected ? expected : 18); }},
        {"reference_loss", reference_loss},
        {"cal_impossible", cal_impossible},
        {"div_change", div_change},
        {"ring_step", ring_step},
    };
    auto found = cases.find(name);
    if (found == cases.end()) return usage();

    try {
        Case c(shrike::read_parameters(params));
        std::printf("bringup: case %s on %s\n", name.c_str(), params.c_str());
        found->second(c);
        if (c.misses.empty()) {
            std::printf("case %s PASS\n", name.c_str());
            return 0;
        }
        std::string text;
        for (const std::string& miss : c.misses) text += (text.empty() ? "" : "; ") + miss;
        std::printf("case %s FAIL: %s\n", name.c_str(), text.c_str());
        return 1;
    } catch (const std::exception& error) {
        std::printf("case %s FAIL: %s\n", name.c_str(), error.what());
        return 1;
    }
}
