// Model unit tests
#include <cmath>
#include <cstdio>
#include <functional>
#include <random>
#include <string>
#include <vector>

#include "filter.h"
#include "fm_noise.h"
#include "loop.h"
#include "phase.h"
#include "regulator.h"
#include "ring.h"
#include "spectrum.h"

using namespace shrike;

namespace {

int failures = 0;
int checks = 0;

void expect(bool condition, const std::string& what)
{
    ++checks;
    if (!condition) ++failures;
    std::printf("  %s: %s\n", condition ? "ok" : "FAIL", what.c_str());
}

void expect_near(double value, double wanted, double tolerance, const std::string& what)
{
    char text[256];
    std::snprintf(text, sizeof text, "%s = %.12g, expected %.12g within %.3g", what.c_str(), value, wanted, tolerance);
    expect(std::fabs(value - wanted) <= tolerance, text);
}

void expect_error(const std::function<void()>& action, const std::string& fragment, const std::string& what)
{
    std::string message = "no error";
    try {
        action();
    } catch (const ModelError& error) {
        message = error.what();
    }
    expect(message.find(fragment) != std::string::npos, what + " (message: " + message + ")");
}

// Ring at 1 GHz / (1 + 0.04 band) at 0.775 V, with a gain of 4 /V about that point
Parameters synthetic()
{
    Parameters p;
    p.f_ref = 50e6;
    p.vdd = 1.2;
    p.pfd_reset_delay = 200e-12;
    p.icp_unit_up = 1e-6;
    p.icp_unit_dn = 1e-6;
    p.icp_leak = 0;
    p.filter_r = 4e3;
    p.filter_c = 100e-12;
    p.filter_cp = 2e-12;
    p.preset_v = 0.775;
    p.preset_r = 2e3;
    p.reg_tau = 1e-9;
    p.reg_offset = 0;
    p.divider_delay = 0.5e-9;
    p.tune_vreg = {0.6, 0.9};
    for (int band = 0; band < 32; ++band) {
        double f = 1e9 / (1 + 0.04 * band);
        p.tune_band[band] = {f * (1 + 4 * (0.6 - 0.775)), f * (1 + 4 * (0.9 - 0.775))};
    }
    return p;
}

// Reference fourth-order Runge-Kutta integration of dx/dt = f(t, x) for two or three states
std::vector<double> runge_kutta(const std::function<std::vector<double>(double, const std::vector<double>&)>& f,
                                std::vector<double> x, double t_end, int steps)
{
    double h = t_end / steps;
    auto add = [](const std::vector<double>& a, const std::vector<double>& b, double scale) {
        std::vector<double> sum(a);
        for (size_t i = 0; i < a.size(); ++i) sum[i] += scale * b[i];
        return sum;
    };
    for (int i = 0; i < steps; ++i) {
        double t = i * h;
        std::vector<double> k1 = f(t, x);
        std::vector<double> k2 = f(t + h / 2, add(x, k1, h / 2));
        std::vector<double> k3 = f(t + h / 2, add(x, k2, h / 2));
        std::vector<double> k4 = f(t + h, add(x, k3, h));
        for (size_t j = 0; j < x.size(); ++j) x[j] += h / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
    }
    return x;
}

void filter_step()
{
    std::printf("filter: current step into R-C-Cp from rest\n");
    double R = 4e3, C = 100e-12, Cp = 2e-12, I = 10e-6;
    Filter filter(R, C, Cp, 0.775, 2e3);
    Waveform vctrl, vc;
    filter.solve(I, false, vctrl, vc);

    // Laplace: vctrl = I / (s^2 Ctot) (1 + s R C) / (1 + s tau2)
    double Ctot = C + Cp;
    double tau2 = R * C * Cp / Ctot;
    for (double t : {0.5e-9, 2e-9, 7.84e-9, 30e-9, 200e-9}) {
        double rise = 1 - std::exp(-t / tau2);
        double vctrl_wanted = I / Ctot * (t + (R * C - tau2) * rise);
        double vc_wanted = I / Ctot * (t - tau2 * rise);
        char name[64];
        std::snprintf(name, sizeof name, "vctrl at %g ns", t * 1e9);
        expect_near(vctrl.at(t), vctrl_wanted, 1e-9 * vctrl_wanted + 1e-15, name);
        std::snprintf(name, sizeof name, "vc at %g ns", t * 1e9);
        expect_near(vc.at(t), vc_wanted, 1e-9 * vc_wanted + 1e-15, name);
    }

    // Charge on both capacitors equals the integrated current
    double t = 50e-9;
    expect_near(Cp * vctrl.at(t) + C * vc.at(t), I * t, 1e-24, "charge after 50 ns");
}

void filter_preset()
{
    std::printf("filter: preset path against Runge-Kutta\n");
    double R = 4e3, C = 100e-12, Cp = 2e-12, Vp = 0.775, Rp = 2e3, I = -3e-6;
    Filter filter(R, C, Cp, Vp, Rp);
    filter.vctrl = 0.2;
    filter.vc = 0.1;
    Waveform vctrl, vc;
    filter.solve(I, true, vctrl, vc);

    auto f = [&](double, const std::vector<double>& x) {
        return std::vector<double>{(I - (x[0] - x[1]) / R) / Cp, ((x[0] - x[1]) / R + (Vp - x[1]) / Rp) / C};
    };
    for (double t : {3e-9, 40e-9, 400e-9}) {
        std::vector<double> x = runge_kutta(f, {0.2, 0.1}, t, 200000);
        char name[64];
        std::snprintf(name, sizeof name, "vctrl at %g ns", t * 1e9);
        expect_near(vctrl.at(t), x[0], 1e-9, name);
        std::snprintf(name, sizeof name, "vc at %g ns", t * 1e9);
        expect_near(vc.at(t), x[1], 1e-9, name);
    }
    expect_near(vc.at(1e-3), Vp + I * Rp, 1e-12, "vc settles at preset_v + Icp preset_r");
    expect_near(vctrl.at(1e-3), Vp + I * (Rp + R), 1e-12, "vctrl settles at vc + Icp R");
}

void regulator_follows()
{
    std::printf("regulator: one pole driven by the filter, against Runge-Kutta\n");
    double R = 4e3, C = 100e-12, Cp = 2e-12, I = 20e-6, tau = 0.9e-9, offset = 0.004;
    Filter filter(R, C, Cp, 0.775, 2e3);
    filter.vctrl = 0.78;
    filter.vc = 0.77;
    Regulator regulator(tau, offset);
    regulator.vreg = 0.5;
    Waveform vctrl, vc;
    filter.solve(I, false, vctrl, vc);

    auto f = [&](double, const std::vector<double>& x) {
        double current = (x[0] - x[1]) / R;
        return std::vector<double>{(I - current) / Cp, current / C, (x[0] + offset - x[2]) / tau};
    };
    for (double t : {0.3e-9, 2e-9, 15e-9}) {
        std::vector<double> x = runge_kutta(f, {0.78, 0.77, 0.5}, t, 100000);
        char name[64];
        std::snprintf(name, sizeof name, "vreg at %g ns", t * 1e9);
        expect_near(regulator.at(t, vctrl, true), x[2], 1e-10, name);
    }
    expect_near(regulator.at(5e-9, vctrl, false), 0.5 * std::exp(-5e-9 / tau), 1e-15, "vreg decays while off");

    // A filter mode at exactly -1 / reg_tau must stay finite
    Waveform resonant;
    resonant.terms = 1;
    resonant.rate[0] = -1 / tau;
    resonant.gain[0] = 0.1;
    regulator.vreg = 0;
    double t = 2e-9;
    expect_near(regulator.at(t, resonant, true) - offset * (1 - std::exp(-t / tau)), 0.1 * t / tau * std::exp(-t / tau),
                1e-12, "vreg for a mode at the regulator's own pole");
}

void ring_edges()
{
    std::printf("ring: edge time at constant and ramped vreg\n");
    Parameters p = synthetic();
    Ring ring(p.tune_vreg, p.tune_band);
    ring.select(5);
    double f = ring.frequency(0.8);
    double f_wanted = 1e9 / 1.2 * (1 + 4 * (0.8 - 0.775));
    expect_near(f, f_wanted, 1e-3, "f(band 5, 0.8 V)");

    double phase_end;
    double hit = ring.crossing([](double) { return 0.8; }, 0, 30e-9, 0.0, 18.0, 0.5e-9, phase_end);
    expect_near(hit, 18 / f_wanted, 1e-16, "18th edge at constant vreg");
    expect_near(phase_end, 30e-9 * f_wanted, 1e-9, "phase after 30 ns");

    // vreg = 0.7 + k s gives f = a + b s, so the phase is a s + b s^2 / 2
    double k = 2e6;
    double a = ring.frequency(0.7);
    double b = ring.frequency(0.8) - ring.frequency(0.7);
    b *= k / 0.1;
    double s_wanted = (-a + std::sqrt(a * a + 2 * b * 12)) / b;
    hit = ring.crossing([k](double s) { return 0.7 + k * s; }, 0, 30e-9, 0.0, 12.0, 0.5e-9, phase_end);
    expect_near(hit, s_wanted, 1e-16, "12th edge with vreg rising 2 mV/ns");

    expect_error([&] { Ring partial(p.tune_vreg, {{3, {1e8, 2e8}}}); partial.select(4); }, "band 4",
                 "a band missing from the table is refused");
}

// Loop with fixed controls at vreg = 0.8 V and the pump parked
Loop& parked_loop(Loop& loop, int n)
{
    Controls controls;
    controls.band = 5;
    controls.icp = 10;
    controls.n = n;
    controls.hold = true;
    loop.fix_controls(controls);
    loop.set_filter(0.8, 0.8);
    loop.settle_regulator();
    return loop;
}

void pfd_on_time()
{
    std::printf("pfd: on-time for a reference edge 1 ns before the feedback edge, and swapped\n");
    Parameters p = synthetic();
    for (bool reference_first : {true, false}) {
        Loop loop(p);
        parked_loop(loop, 16);
        loop.align_reference(reference_first ? 0.0 : 1e-9);
        loop.align_feedback(reference_first ? 1e-9 : 0.0);
        loop.run_until(5e-9);
        const Trace& up = loop.trace(Signal::up);
        const Trace& dn = loop.trace(Signal::dn);
        double up_width = up.next_fall(-1) - up.next_rise(-1);
        double dn_width = dn.next_fall(-1) - dn.next_rise(-1);
        double lead = 1e-9 + p.pfd_reset_delay;
        std::string order = reference_first ? "reference first" : "feedback first";
        expect_near(up_width, reference_first ? lead : p.pfd_reset_delay, 1e-15, "up width, " + order);
        expect_near(dn_width, reference_first ? p.pfd_reset_delay : lead, 1e-15, "dn width, " + order);
        expect(up.count_changes(-1, 5e-9) == 2 && dn.count_changes(-1, 5e-9) == 2, "one pulse each, " + order);
    }
}

void feedback_count()
{
    std::printf("divider: fb_clk count over 10 us for a known ring frequency\n");
    Parameters p = synthetic();
    double f_ring = 1e9 / 1.2 * (1 + 4 * (0.8 - 0.775));
    for (int n : {12, 18}) {
        Loop loop(p);
        parked_loop(loop, n);
        loop.run_until(11e-6);
        int count = 0;
        for (double t : loop.feedback_edges()) count += t >= 1e-6 && t < 11e-6;
        double wanted = 10e-6 * f_ring / n;
        expect(std::fabs(count - wanted) < 1, "N = " + std::to_string(n) + ": " + std::to_string(count) +
                                                  " fb_clk edges in 10 us, expected " + std::to_string(wanted));
        const std::vector<double>& edges = loop.feedback_edges();
        expect_near(edges[edges.size() - 1] - edges[edges.size() - 2], n / f_ring, 1e-15, "fb_clk period");
        expect_near(loop.trace(Signal::fb_clk).last_fall(edges.back()) - edges[edges.size() - 2], (n / 2) / f_ring,
                    1e-15, "fb_clk high for N/2 ring cycles");
        expect(loop.frame_errors() == 0, "every frame holds exactly N ring edges");
        expect_near(static_cast<double>(loop.ring_edges()), std::floor(11e-6 * f_ring), 1.0, "ring edges counted");
    }
}

void closed_loop()
{
    std::printf("loop: fixed controls settle to lock from a 2 ns phase error\n");
    Parameters p = synthetic();
    Loop loop(p);
    Controls controls;
    controls.band = 5;
    controls.icp = 12;
    controls.n = 18;
    loop.fix_controls(controls);
    loop.set_filter(0.775, 0.775);
    loop.settle_regulator();
    loop.align_reference(0);
    loop.align_feedback(2e-9);
    loop.run_until(8e-6);

    std::vector<double> offsets = loop.offsets();
    double worst = 0;
    for (size_t i = offsets.size() - 64; i < offsets.size(); ++i) worst = std::max(worst, std::fabs(offsets[i]));
    expect(worst < 5e-12, "worst offset over the last 64 cycles " + std::to_string(worst * 1e12) + " ps");

    // Locked at 900 MHz: vreg where band 5 runs at 18 f_ref
    double vreg_lock = 0.775 + (900e6 * 1.2 / 1e9 - 1) / 4;
    expect_near(loop.vreg(), vreg_lock, 1e-4, "vreg in lock");
    const std::vector<ReferenceEdge>& edges = loop.reference_edges();
    long cycles = edges.back().ring_edges - edges[edges.size() - 65].ring_edges;
    expect(cycles == 64 * 18, "ring edges over the last 64 reference cycles: " + std::to_string(cycles));

    // A first edge 2 ns late at the reference must drive vctrl up first
    expect(edges[1].vctrl > edges[0].vctrl, "reference first charges vctrl");
}

void reference_controls()
{
    std::printf("reference: stop at either level, return, frequency change and seeded jitter\n");
    Parameters p = synthetic();
    for (bool high : {false, true}) {
        Loop loop(p);
        parked_loop(loop, 16);
        loop.run_until(1.005e-6);
        loop.stop_reference(high);
        loop.run_until(2e-6);
        const Trace& ref = loop.trace(Signal::ref_clk);
        std::string level = high ? "high" : "low";
        double last = ref.last_change(2e-6);
        expect(ref.value() == (high ? 1u : 0u), "reference stopped " + level);
        expect_near(last, high ? 1.01e-6 : 1e-6, 1e-15, "held from its last edge to the " + level + " level");
        loop.resume_reference();
        loop.run_until(2.1e-6);
        double rise = ref.next_rise(2e-6 - 1e-15);
        expect_near(rise, high ? 2.01e-6 : 2e-6, 1e-15, "first rising edge after the return, stopped " + level);
    }

    Loop loop(p);
    parked_loop(loop, 16);
    loop.run_until(1e-6);
    loop.set_reference_frequency(100e6);
    loop.run_until(2e-6);
    const std::vector<ReferenceEdge>& edges = loop.reference_edges();
    expect_near(edges.back().time - edges[edges.size() - 2].time, 10e-9, 1e-18, "period after a change to 100 MHz");

    std::vector<double> first, second;
    for (std::vector<double>* times : {&first, &second}) {
        Loop noisy(p);
        parked_loop(noisy, 16);
        noisy.set_reference_jitter(2e-12, 7);
        noisy.run_until(40e-6 + 5e-9);
        for (const ReferenceEdge& edge : noisy.reference_edges()) times->push_back(edge.time);
    }
    double sum = 0;
    for (size_t k = 1; k < first.size(); ++k) {
        double error = first[k] - (10e-9 + 20e-9 * static_cast<double>(k));
        sum += error * error;
    }
    double rms = std::sqrt(sum / (first.size() - 1));
    expect_near(rms, 2e-12, 0.2e-12, "rms jitter of 2000 reference edges");
    expect(first == second, "the same seed gives the same edges");
}

void disturbances()
{
    std::printf("disturbances: fixed feedback source, ring slip, band and table scaling\n");
    Parameters p = synthetic();
    for (double f : {52e6, 48e6, 50e6 / 3}) {
        Loop loop(p);
        parked_loop(loop, 16);
        loop.run_until(1e-6);
        loop.force_feedback(f);
        loop.run_until(11e-6 + 1e-12);
        int count = 0;
        for (double t : loop.feedback_edges()) count += t > 1e-6 && t <= 11e-6;
        expect(std::fabs(count - 10e-6 * f) < 1.5, "fb_clk forced to " + std::to_string(f / 1e6) + " MHz gives " +
                                                      std::to_string(count) + " edges in 10 us");
    }

    Loop loop(p);
    parked_loop(loop, 16);
    loop.run_until(1e-6);
    double f = loop.ring_frequency();
    loop.slip_ring(0.99);
    expect_near(loop.ring_frequency(), 0.99 * f, 1e-3, "ring slipped by 1%");
    loop.scale_tuning(1.5);
    expect_near(loop.ring_frequency(), 1.5 * 0.99 * f, 1e-3, "tuning table scaled by 1.5 on top");
    loop.scale_band(5, 0.5);
    expect_near(loop.ring_frequency(), 0.5 * 1.5 * 0.99 * f, 1e-3, "band 5 scaled by 0.5");
    loop.scale_band(6, 3.0);
    expect_near(loop.ring_frequency(), 0.5 * 1.5 * 0.99 * f, 1e-3, "scaling band 6 leaves band 5");

    // Frequency of the divided clock follows the slip
    loop.slip_ring(1.0);
    loop.scale_tuning(1.0);
    loop.scale_band(5, 1.0);
    loop.run_until(2e-6);
    loop.slip_ring(1.01);
    loop.run_until(12e-6);
    const std::vector<double>& edges = loop.feedback_edges();
    expect_near(edges.back() - edges[edges.size() - 2], 16 / (1.01 * f), 1e-15, "fb_clk period with a 1% fast ring");

    loop.release_feedback();
    loop.set_leakage(1e-9);
    Controls controls;
    controls.band = 5;
    controls.n = 16;
    controls.hold = true;
    loop.fix_controls(controls);
    double v0 = loop.vc();
    loop.run_for(1e-6);
    double tau2 = 4e3 * 100e-12 * 2e-12 / 102e-12;
    expect_near(loop.vc() - v0, 1e-9 / 102e-12 * (1e-6 - tau2), 1e-10, "1 nA of leakage charges the capacitor");
}

void pump_code(const Parameters& p, int n, int band, int base, int scale, int offset)
{
    Loop loop(p);
    loop.run_until(100e-9);
    loop.drive_rst_n(true);
    loop.run_for(200e-9);
    loop.apb_write(kDiv, n);
    loop.apb_write(kIcp, base | scale << 8 | offset << 16);
    loop.apb_write(kBand, band);
    loop.apb_write(kCtrl, 0x1 | 0x4);
    loop.run_for(6e-6);
    int product = base + ((scale * n * (offset + band)) >> 10);
    int wanted = std::min(63, std::max(1, product));
    char name[128];
    std::snprintf(name, sizeof name, "icp_o for N = %d, band %d, base %d, scale %d, offset %d", n, band, base, scale,
                  offset);
    expect(static_cast<int>(loop.trace(Signal::icp).value()) == wanted,
           std::string(name) + " = " + std::to_string(loop.trace(Signal::icp).value()) + ", expected " +
               std::to_string(wanted));
}

void logic_pump_code()
{
    std::printf("logic: pump-code product through APB writes and band_override\n");
    Parameters p = synthetic();
    pump_code(p, 12, 16, 0, 13, 56);
    pump_code(p, 18, 5, 0, 13, 56);
    pump_code(p, 12, 9, 3, 40, 20);
    pump_code(p, 18, 9, 3, 40, 20);
    pump_code(p, 18, 31, 0, 255, 63);
    pump_code(p, 12, 0, 0, 0, 0);
}

void logic_registers()
{
    std::printf("logic: register access through the host\n");
    Parameters p = synthetic();
    Loop loop(p);
    loop.run_until(100e-9);
    loop.drive_rst_n(true);
    loop.run_for(200e-9);
    expect(loop.apb_read(kDiv) == 16, "DIV reads 16 after reset");
    loop.apb_write(kDiv, 13);
    expect(loop.apb_read(kDiv) == 13, "DIV reads back 13");
    loop.apb_write(kDiv, 19);
    expect(loop.apb_read(kDiv) == 13, "DIV refuses 19");
    expect((loop.apb_read(kStatus) & 0x10) != 0, "STATUS.cfg_error set by the refused write");
    loop.apb_read(0x14);
    expect(loop.apb_error(), "an unmapped address gives pslverr");
}

void parameter_file()
{
    std::printf("parameters: strict reader\n");
    const std::string good =
        "# units\n"
        "f_ref = 50e6\nvdd = 1.2\npfd_reset_delay = 210e-12\nicp_unit_up = 1e-6\nicp_unit_dn = 1e-6\n"
        "icp_leak = 0\nfilter_r = 4e3\nfilter_c = 100e-12\nfilter_cp = 2e-12\npreset_v = 0.77\n"
        "preset_r = 2e3\nreg_tau = 1e-9\nreg_offset = 0\ndivider_delay = 0.5e-9\n"
        "tune_vreg = 0.65 0.775 0.9\ntune_band = 5 450e6 926e6 1511e6\ntune_band = 6 428e6 883e6 1442e6\n";
    Parameters p = parse_parameters(good, "good");
    expect(p.filter_r == 4e3 && p.tune_band.size() == 2 && p.tune_band[6][1] == 883e6, "a complete file reads");

    auto replace = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    expect_error([&] { parse_parameters(replace("reg_tau = 1e-9\n", ""), "f"); }, "missing key 'reg_tau'",
                 "a missing key is named");
    expect_error([&] { parse_parameters(good + "filter_l = 1e-9\n", "f"); }, "line 19: unknown key 'filter_l'",
                 "an unknown key is named with its line");
    expect_error([&] { parse_parameters(good + "filter_c = 90e-12\n", "f"); },
                 "line 19: key 'filter_c' repeated (first on line 9)", "a repeated key is named with both lines");
    expect_error([&] { parse_parameters(replace("filter_r = 4e3", "filter_r = 4k"), "f"); },
                 "line 8: key 'filter_r': '4k' is not a number", "an unparsable value is named");
    expect_error([&] { parse_parameters(replace("vdd = 1.2", "vdd 1.2"), "f"); }, "line 3: expected 'key = value'",
                 "a garbled line is named by number");
    expect_error([&] { parse_parameters(good + "tune_band = 5 1 2 3\n", "f"); }, "band 5 repeated",
                 "a repeated band is named");
    expect_error([&] { parse_parameters(replace("6 428e6 883e6 1442e6", "6 428e6 883e6"), "f"); },
                 "line 18: key 'tune_band'", "a short band row is named");
    expect_error([&] { parse_parameters(replace("filter_c = 100e-12", "filter_c = -1"), "f"); },
                 "key 'filter_c' must be positive", "a negative capacitor is refused");
    expect_error([&] { parse_parameters(replace("vdd = 1.2", "vdd = 1.2 1.3"), "f"); }, "key 'vdd' takes one value",
                 "two values for a scalar are refused");
    expect_error([&] { read_parameters("/nonexistent/model.params"); }, "cannot open", "a missing file is refused");

    // Measured marks
    Parameters marked = parse_parameters(good + "tune_measured = 5 0 1 1\n", "marked");
    expect(marked.tune_measured.size() == 1 && marked.tune_measured[5] == std::vector<bool>{false, true, true},
           "measured marks read for one band");
    expect(p.tune_measured.empty(), "a file without marks has none");
    expect_error([&] { parse_parameters(good + "tune_measured = 5 0 1\n", "f"); }, "line 19: key 'tune_measured'",
                 "a short mark line is named");
    expect_error([&] { parse_parameters(good + "tune_measured = 5 0 1 2\n", "f"); }, "must be 0 or 1",
                 "a mark other than 0 or 1 is refused");
    expect_error([&] { parse_parameters(good + "tune_measured = 7 1 1 1\n", "f"); }, "band 7 has no tune_band row",
                 "marks for a band without a row are refused");
    expect_error([&] { parse_parameters(good + "tune_measured = 5 0 0 0\n", "f"); }, "no measured point",
                 "a band without a measured point is refused");
    expect_error([&] { parse_parameters(good + "tune_measured = 5 1 1 1\ntune_measured = 5 0 1 1\n", "f"); },
                 "band 5 repeated (first on line 19)", "a repeated mark line is named");
}

void measured_points()
{
    std::printf("ring: a segment with an end not measured stops the run\n");
    std::vector<double> vreg = {0.65, 0.75, 0.85, 0.95};
    std::map<int, std::vector<double>> table = {{5, {4e8, 6e8, 8e8, 1e9}}, {6, {3e8, 5e8, 7e8, 9e8}}};
    std::map<int, std::vector<bool>> marks = {{5, {false, true, true, false}}};
    Ring ring(vreg, table, marks);
    ring.select(5);
    expect_near(ring.frequency(0.8), 7e8, 1e-3, "inside the measured points band 5 runs from the table");
    expect_near(ring.frequency(0.75), 6e8, 1e-3, "on a measured point the neighbour not measured has no weight");
    expect_near(ring.frequency(0.85), 8e8, 1e-3, "on the upper measured point as well");
    expect_error([&] { ring.frequency(0.86); }, "band 5 at vreg 0.86 V, on tune_vreg point 3 (0.95 V)",
                 "above the measured points the run stops on point 3");
    expect_error([&] { ring.frequency(0.7499); }, "on tune_vreg point 0 (0.65 V), which the tuning table",
                 "below them it stops on point 0");
    expect_error([&] { ring.frequency(0.5); }, "on tune_vreg point 0", "an extrapolation from point 0 stops too");
    ring.select(6);
    expect_near(ring.frequency(0.9), 8e8, 1e-3, "a band without marks runs over the whole table");

    // A band measured at the preset alone runs only while the preset is high
    Ring counted(vreg, table, {{5, {false, true, false, false}}});
    counted.select(5);
    counted.preset_high = true;
    expect_near(counted.frequency(0.76), 6.2e8, 1e-3, "with the preset high band 5 runs beside its one point");
    counted.preset_high = false;
    expect_error([&] { counted.frequency(0.75); }, "band 5 at vreg 0.75 V with the filter's preset low, which the "
                 "tuning table holds at the preset alone", "with the preset low it stops, even on its point");

    // Drift: each table is checked while its weight is not zero
    std::map<int, std::vector<bool>> hot_marks = {{6, {true, true, false, false}}};
    ring.drift(vreg, table, hot_marks, 0.5);
    expect_near(ring.frequency(0.7), 4e8, 1e-3, "band 6 drifts on measured points of the second table");
    expect_error([&] { ring.frequency(0.8); }, "point 2 (0.85 V), which the second tuning table marks",
                 "a drift onto a point of the second table not measured stops");
    ring.select(5);
    ring.drift(vreg, table, {}, 0.999);
    expect_error([&] { ring.frequency(0.9); }, "point 3 (0.95 V), which the tuning table",
                 "the first table is checked while it keeps some weight");
    ring.drift(vreg, table, {}, 1.0);
    expect_near(ring.frequency(0.9), 9e8, 1e-3, "at weight 1 the second table alone is used");
}


void missing_band()
{
    std::printf("loop: a band outside the tuning table stops the run\n");
    Parameters p = synthetic();
    p.tune_band.erase(7);
    Loop loop(p);
    Controls controls;
    controls.band = 7;
    expect_error([&] { loop.fix_controls(controls); }, "band 7", "band 7 refused when the ring is powered");
}

// Hand loop with fc = 2 MHz and f_ref = 50 MHz. With wc = 2 pi fc the values are picked so that
// wc R C = 4, wc tau2 = 1/4 (C = 15 Cp), wc reg_tau = 0.1 and wc T/2 = 0.04 pi (7.2 deg). Then
//   |G(j wc)| = Icp Kvco sqrt(17) / (N (C + Cp) wc^2 (sqrt(17) / 4) sqrt(1.01)) = 1
// for Kvco = N (C + Cp) wc^2 sqrt(1.01) / (4 Icp), and
//   PM = atan 4 - atan 0.25 - atan 0.1 - 7.2 deg = 49.0169 deg.
// N = 16, pump code 20 of 1 uA, Cp = 10 pF, band 3 runs at 800 MHz at vreg = 0.75 V.
Parameters hand_loop()
{
    const double pi = 3.14159265358979323846;
    double wc = 2 * pi * 2e6;
    Parameters p = synthetic();
    p.name = "hand loop";
    p.filter_cp = 10e-12;
    p.filter_c = 150e-12;
    p.filter_r = 4 / (wc * p.filter_c);
    p.reg_tau = 0.1 / wc;
    double Kvco = 16 * 160e-12 * wc * wc * std::sqrt(1.01) / (4 * 20e-6);
    p.tune_vreg = {0.6, 0.9};
    p.tune_band.clear();
    p.tune_band[3] = {800e6 - 0.15 * Kvco, 800e6 + 0.15 * Kvco};

    // Noise keys
    p.temperature = 300;
    p.ring_noise_f = 800e6;
    p.ring_fm_white = 500;
    p.ring_fm_flicker = 1e8;
    p.reg_noise_white = 3e-17;
    p.reg_noise_flicker = 3e-12;
    p.pump_noise_white = 1e-25;
    p.pump_noise_flicker = 1e-20;
    p.ref_noise = -150;
    return p;
}

void phase_margin()
{
    std::printf("phase: crossover and margin of the hand loop\n");
    const double pi = 3.14159265358979323846;
    Parameters p = hand_loop();
    PhaseModel model(p, 3, 20, 0.75);
    expect(model.N == 16, "N = 16 from the table at 0.75 V");
    expect_near(model.Icp, 20e-6, 1e-15, "Icp = code (icp_unit_up + icp_unit_dn) / 2");
    double fc = model.crossover();
    double pm = model.phase_margin();
    double pm_wanted = (std::atan(4.0) - std::atan(0.25) - std::atan(0.1)) * 180 / pi - 7.2;
    expect_near(pm_wanted, 49.0169, 1e-4, "hand margin");
    expect_near(fc, 2e6, 2e6 * 1e-3, "fc");
    expect_near(pm, pm_wanted, std::fabs(pm_wanted) * 1e-3, "PM in degrees");
    expect_near(180 + std::arg(model.open_loop(fc)) * 180 / pi, pm, 1e-6, "PM from the phase of G itself");

    // A longer regulator pole takes its share from the margin
    p.reg_tau *= 3;
    PhaseModel slower(p, 3, 20, 0.75);
    expect(slower.phase_margin() < pm - 5 && slower.crossover() < fc, "reg_tau tripled lowers fc and PM");

    // Off a lock point
    expect_error([&] { PhaseModel off(hand_loop(), 3, 20, 0.735); }, "not a lock point",
                 "a vreg away from a multiple of f_ref is refused");
}

void phase_noise_transfer()
{
    std::printf("phase: noise transfer at offsets with a known answer\n");
    const double pi = 3.14159265358979323846;
    Parameters p = hand_loop();
    PhaseModel model(p, 3, 20, 0.75);

    // In band the reference and the pump reach the output as N^2 and (2 pi N / Icp)^2
    PhaseNoise low = model.noise(100);
    expect_near(10 * std::log10(low.ref), -150 + 20 * std::log10(16.0), 0.01, "reference in band, dBc/Hz");
    double S_i = 20 * (1e-25 + 1e-20 / 100) * p.pfd_reset_delay * p.f_ref;
    double pump = 0.5 * S_i * std::pow(2 * pi * 16 / 20e-6, 2);
    expect_near(10 * std::log10(low.pump), 10 * std::log10(pump), 0.01, "pump in band, dBc/Hz");

    // Far out the loop has let go, so the ring is free-running and the rest is open-loop
    double f = 100e6;
    double w = 2 * pi * f;
    PhaseNoise high = model.noise(f);
    double ring = 0.5 * (500 + 1e8 / f) / (f * f);
    expect_near(10 * std::log10(high.ring), 10 * std::log10(ring), 0.01, "ring at 100 MHz, dBc/Hz");
    double vco = std::pow(model.Kvco / f, 2) / (1 + std::pow(w * model.reg_tau, 2));
    double divider = std::pow(150.0 / 160.0, 2) / (1 + std::pow(w * model.tau2, 2));
    double resistor = 0.5 * 4 * 1.380649e-23 * 300 * model.R * divider * vco;
    expect_near(10 * std::log10(high.resistor), 10 * std::log10(resistor), 0.01, "resistor at 100 MHz, dBc/Hz");
    double regulator = 0.5 * (3e-17 + 3e-12 / f) * vco;
    expect_near(10 * std::log10(high.regulator), 10 * std::log10(regulator), 0.01, "regulator at 100 MHz, dBc/Hz");

    // The ring's own S_f scales with (f_out / ring_noise_f)^2
    p.ring_noise_f = 400e6;
    PhaseModel scaled(p, 3, 20, 0.75);
    expect_near(scaled.noise(f).ring / high.ring, 4.0, 1e-9, "ring noise taken at half the frequency counts 4 times");
}

void jitter_integral()
{
    std::printf("phase: jitter integral\n");
    const double pi = 3.14159265358979323846;

    // Flat S over 10 kHz to 25 MHz, and S0 (f0 / f)^2
    double flat = integrate_log([](double) { return 1e-12; }, 10e3, 25e6, 2048);
    expect_near(flat, 1e-12 * (25e6 - 10e3), 1e-12 * 25e6 * 1e-9, "integral of a flat S");
    double falling = integrate_log([](double f) { return 1e-10 * std::pow(1e6 / f, 2); }, 10e3, 25e6, 2048);
    double falling_wanted = 1e-10 * 1e12 * (1 / 10e3 - 1 / 25e6);
    expect_near(falling, falling_wanted, falling_wanted * 1e-6, "integral of S0 (f0 / f)^2");

    // -120 dBc/Hz flat at 900 MHz
    double jitter = jitter_from_integral(flat, 900e6);
    expect_near(jitter, std::sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * pi * 900e6), 1e-18, "jitter of flat S");
    expect_near(jitter_from_integral(4 * flat, 900e6), 2 * jitter, 1e-18, "four times S gives twice the jitter");

    // Every source four times stronger doubles every jitter of the hand loop
    Parameters p = hand_loop();
    Jitter base = PhaseModel(p, 3, 20, 0.75).jitter(10e3, 25e6);
    p.temperature = 4 * *p.temperature;
    p.ring_fm_white = 4 * *p.ring_fm_white;
    p.ring_fm_flicker = 4 * *p.ring_fm_flicker;
    p.reg_noise_white = 4 * *p.reg_noise_white;
    p.reg_noise_flicker = 4 * *p.reg_noise_flicker;
    p.pump_noise_white = 4 * *p.pump_noise_white;
    p.pump_noise_flicker = 4 * *p.pump_noise_flicker;
    p.ref_noise = *p.ref_noise + 10 * std::log10(4.0);
    Jitter four = PhaseModel(p, 3, 20, 0.75).jitter(10e3, 25e6);
    expect_near(four.total / base.total, 2, 1e-9, "total jitter doubles");
    expect_near(four.ref / base.ref, 2, 1e-9, "reference jitter doubles");
    expect_near(four.pump / base.pump, 2, 1e-9, "pump jitter doubles");
    expect_near(four.resistor / base.resistor, 2, 1e-9, "resistor jitter doubles");
    expect_near(four.regulator / base.regulator, 2, 1e-9, "regulator jitter doubles");
    expect_near(four.ring / base.ring, 2, 1e-9, "ring jitter doubles");
    double sum = std::pow(base.ref, 2) + std::pow(base.pump, 2) + std::pow(base.resistor, 2) +
                 std::pow(base.regulator, 2) + std::pow(base.ring, 2);
    expect_near(base.total, std::sqrt(sum), base.total * 1e-9, "sources add in power");
}

void noise_keys()
{
    std::printf("parameters: noise keys\n");
    const std::string good =
        "f_ref = 50e6\nvdd = 1.2\npfd_reset_delay = 210e-12\nicp_unit_up = 1e-6\nicp_unit_dn = 1e-6\n"
        "icp_leak = 0\nfilter_r = 4e3\nfilter_c = 100e-12\nfilter_cp = 2e-12\npreset_v = 0.77\n"
        "preset_r = 2e3\nreg_tau = 1e-9\nreg_offset = 0\ndivider_delay = 0.5e-9\n"
        "tune_vreg = 0.65 0.775 0.9\ntune_band = 5 450e6 926e6 1511e6\n";
    const std::string noise =
        "temperature = 300\nring_noise_f = 900e6\nring_fm_white = 600\nring_fm_flicker = 1e8\n"
        "reg_noise_white = 3e-17\nreg_noise_flicker = 3e-12\npump_noise_white = 1e-25\n"
        "pump_noise_flicker = 1e-20\nref_noise = -150\n";

    Parameters plain = parse_parameters(good, "plain");
    expect(!plain.temperature && !plain.ref_noise, "a file without noise keys reads");
    Parameters full = parse_parameters(good + noise, "full");
    expect(*full.ring_fm_white == 600 && *full.ref_noise == -150, "noise keys read");

    auto without = [&](const std::string& line) {
        std::string text = good + noise;
        text.erase(text.find(line), line.size());
        return parse_parameters(text, "short");
    };
    expect_error([&] { PhaseModel(without("ref_noise = -150\n"), 5, 13, 0.77).noise(1e6); }, "missing key 'ref_noise'",
                 "noise without ref_noise names it");
    expect_error([&] { PhaseModel(plain, 5, 13, 0.77).noise(1e6); }, "'temperature', 'ring_noise_f'",
                 "noise from a file without noise keys names them all");
    expect_error([&] { require_noise_keys(without("ring_fm_flicker = 1e8\n"), {"ring_fm_white", "ring_fm_flicker"}, "x"); },
                 "short: missing key 'ring_fm_flicker'", "a missing ring key is named with its file");
    expect_error([&] { parse_parameters(good + "ring_fm_white 600\n", "f"); }, "line 17: expected 'key = value'",
                 "a garbled noise line is named by number");
    expect_error([&] { parse_parameters(good + "ref_noise = -150dBc\n", "f"); },
                 "line 17: key 'ref_noise': '-150dBc' is not a number", "a noise value with a unit is refused");
    expect_error([&] { parse_parameters(good + noise + "temperature = 400\n", "f"); }, "key 'temperature' repeated",
                 "a repeated noise key is named");
    expect_error([&] { parse_parameters(good + "ring_fm_white = -1\n", "f"); }, "key 'ring_fm_white' must not be negative",
                 "a negative density is refused");

    // The event-driven loop runs from the plain file
    Loop loop(plain);
    loop.run_until(1e-6);
    expect(loop.now() >= 1e-6, "the event-driven loop runs without noise keys");
}

void welch_spectrum()
{
    std::printf("spectrum: Welch average of white noise and of a sine\n");
    const double pi = 3.14159265358979323846;
    double fs = 800e6;
    std::mt19937_64 generator(11);
    std::normal_distribution<double> normal(0.0, 1.0);
    std::vector<double> white(1 << 18);
    for (double& x : white) x = 0.3 * normal(generator);
    Spectrum spectrum = welch(white, fs, 4096);
    double mean = 0;
    for (size_t k = 8; k < 2048; ++k) mean += spectrum.density[k];
    mean /= 2040;
    expect_near(mean / (2 * 0.09 / fs), 1, 0.03, "white density against 2 sigma^2 / fs");
    expect(spectrum.segments == 127, "segments at half overlap: " + std::to_string(spectrum.segments));

    // Sine at bin 100 with amplitude 2: its power A^2 / 2 sits within a few bins
    std::vector<double> sine(1 << 15);
    for (size_t i = 0; i < sine.size(); ++i) sine[i] = 2 * std::sin(2 * pi * 100 * static_cast<double>(i) / 4096 + 0.3);
    Spectrum tone = welch(sine, fs, 4096);
    double power = 0;
    for (size_t k = 96; k <= 104; ++k) power += tone.density[k] * tone.resolution;
    expect_near(power, 2.0, 0.02, "sine power from the density");
    expect(tone.density[100] > 1e3 * tone.density[110], "the sine sits at its own bin");
    expect_error([&] { welch(sine, fs, 3000); }, "power of two", "a segment that is not a power of two is refused");
}

void frequency_noise()
{
    std::printf("ring noise: white and flicker frequency noise generator\n");
    double dt = 1.25e-9;
    FrequencyNoise white(600, 0, dt, 1e3, 100e6, 5);
    double sum = 0;
    int count = 400000;
    for (int i = 0; i < count; ++i) sum += std::pow(white.next(), 2);
    expect_near(sum / count / (600 / (2 * dt)), 1, 0.01, "white variance S_f / (2 dt)");

    FrequencyNoise flicker(0, 1e8, dt, 100, 100e6, 5);
    double worst = 0;
    for (double f = 4e3; f <= 25e6; f *= 1.1) {
        worst = std::max(worst, std::fabs(10 * std::log10(flicker.flicker_density(f) * f / 1e8)));
    }
    expect(worst < 0.1, "flicker processes within 0.1 dB of flicker / fm from 4 kHz to 25 MHz: " + std::to_string(worst));

    FrequencyNoise first(600, 1e8, dt, 1e3, 100e6, 9), second(600, 1e8, dt, 1e3, 100e6, 9), other(600, 1e8, dt, 1e3, 100e6, 10);
    bool same = true, differs = false;
    for (int i = 0; i < 1000; ++i) {
        double a = first.next(), b = second.next(), c = other.next();
        same = same && a == b;
        differs = differs || a != c;
    }
    expect(same && differs, "the same seed repeats, another seed differs");
}

void drift()
{
    std::printf("loop: drift of the ring, pump, regulator and resistor to a second parameter set\n");
    Parameters p = synthetic();
    Parameters hot = synthetic();
    for (auto& [band, row] : hot.tune_band) {
        for (double& f : row) f *= 1.3;
    }
    hot.icp_unit_up = 2e-6;
    hot.reg_offset = 0.01;
    Loop loop(p);
    parked_loop(loop, 16);
    loop.run_until(1e-6);
    double f = loop.ring_frequency();
    loop.drift(hot, 0.5);
    expect_near(loop.ring_frequency(), 1.15 * f, 1e-3, "halfway the ring runs at the mean of both tables");
    loop.drift(hot, 1.0);
    expect_near(loop.ring_frequency(), 1.3 * f, 1e-3, "at the end it runs from the second table");
    loop.settle_regulator();
    expect_near(loop.vreg(), 0.8 + 0.01, 1e-12, "the regulator takes the second offset");
    hot.tune_band.erase(5);
    expect_error([&] { loop.drift(hot, 1.0); }, "band 5", "a second table without the running band is refused");
}

void measured_lock_point()
{
    std::printf("phase: a lock point on a segment not measured is refused\n");
    Parameters p = hand_loop();
    p.tune_vreg = {0.6, 0.75, 0.9};
    double f = p.tune_band[3][0];
    p.tune_band[3] = {f, 800e6, 2 * 800e6 - f};
    p.tune_measured[3] = {true, true, false};
    PhaseModel below(p, 3, 20, 0.749);
    expect(below.N == 16, "a lock point on the measured segment is taken");
    expect_error([&] { PhaseModel above(p, 3, 20, 0.751); }, "tune_vreg point 2 (0.9 V)",
                 "a lock point on the segment with point 2 not measured is refused");
}

}  // namespace

int main()
{
    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"filter_step", filter_step},         {"filter_preset", filter_preset}, {"regulator_follows", regulator_follows},
        {"ring_edges", ring_edges},           {"pfd_on_time", pfd_on_time},     {"feedback_count", feedback_count},
        {"closed_loop", closed_loop},         {"reference_controls", reference_controls},
        {"disturbances", disturbances},       {"missing_band", missing_band},   {"parameter_file", parameter_file},
        {"logic_registers", logic_registers}, {"logic_pump_code", logic_pump_code},
        {"phase_margin", phase_margin},       {"phase_noise_transfer", phase_noise_transfer},
        {"jitter_integral", jitter_integral}, {"noise_keys", noise_keys},   {"welch_spectrum", welch_spectrum},
        {"frequency_noise", frequency_noise}, {"drift", drift},
        {"measured_points", measured_points}, {"measured_lock_point", measured_lock_point},
    };
    for (const auto& [name, test] : tests) {
        std::printf("[%s]\n", name);
        std::fflush(stdout);
        try {
            test();
        } catch (const std::exception& error) {
            expect(false, std::string("unexpected error: ") + error.what());
        }
        std::fflush(stdout);
    }
    std::printf("model_check: %d checks, %d failed\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
