// SHRIKE loop model command line
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "loop.h"

using namespace shrike;

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const char* const kUsage =
    "usage: shrike_model step   --params FILE --n N --band B --icp CODE --vctrl V --vc V --phase-error S --cycles K\n"
    "       shrike_model settle --params FILE --n N --band B --icp CODE --vctrl V --vc V --phase-error S --cycles K\n"
    "       shrike_model relock --params FILE --n N [--loss S] [--stop low|high]\n"
    "       shrike_model bench  --params FILE [--n N]\n";

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& required, const std::set<std::string>& optional)
    {
        for (int i = 2; i < argc; ++i) {
            std::string name = argv[i];
            if (name.rfind("--", 0) != 0) throw UsageError("unexpected argument '" + name + "'");
            name = name.substr(2);
            if (!required.count(name) && !optional.count(name)) throw UsageError("unknown option --" + name);
            if (values_.count(name)) throw UsageError("option --" + name + " given twice");
            if (i + 1 >= argc) throw UsageError("option --" + name + " needs a value");
            values_[name] = argv[++i];
        }
        for (const std::string& name : required) {
            if (!values_.count(name)) throw UsageError("missing option --" + name);
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }
    std::string text(const std::string& name) const { return values_.at(name); }

    double number(const std::string& name) const
    {
        const std::string& value = values_.at(name);
        char* end = nullptr;
        double result = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(result)) {
            throw UsageError("option --" + name + ": '" + value + "' is not a number");
        }
        return result;
    }

    int integer(const std::string& name, int low, int high) const
    {
        double value = number(name);
        if (value != std::floor(value) || value < low || value > high) {
            throw UsageError("option --" + name + " must be an integer from " + std::to_string(low) + " to " +
                             std::to_string(high));
        }
        return static_cast<int>(value);
    }

private:
    std::map<std::string, std::string> values_;
};

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// Fixed controls from a given filter state and phase error
int run_fixed(const std::string& mode, const Options& options)
{
    Parameters parameters = read_parameters(options.text("params"));
    int n = options.integer("n", 2, 31);
    int band = options.integer("band", 0, 31);
    int icp = options.integer("icp", 0, 63);
    int cycles = options.integer("cycles", 2, 10000000);
    double vctrl = options.number("vctrl");
    double vc = options.number("vc");
    double phase_error = options.number("phase-error");
    double period = 1 / parameters.f_ref;
    if (std::fabs(phase_error) >= 0.5 * period) throw UsageError("--phase-error must be within half a reference period");
    std::fprintf(stderr, "shrike_model: %s, N = %d, band %d, pump code %d, vctrl %.4f V, vc %.4f V, %g ps, %d cycles\n",
                 mode.c_str(), n, band, icp, vctrl, vc, phase_error * 1e12, cycles);
    auto start = std::chrono::steady_clock::now();

    // Start with the reference edge leading the feedback edge by the phase error
    Loop loop(parameters);
    Controls controls;
    controls.band = band;
    controls.icp = icp;
    controls.n = n;
    loop.fix_controls(controls);
    loop.set_filter(vctrl, vc);
    loop.settle_regulator();
    double first_reference = std::max(0.0, -phase_error);
    loop.align_reference(first_reference);
    loop.align_feedback(first_reference + phase_error);

    // Run to half a period past the last reference edge, so that its feedback edge is in
    double end = first_reference + (cycles - 0.5) * period;
    int step = std::max(1, cycles / 10);
    for (int cycle = step; cycle < cycles; cycle += step) {
        loop.run_until(first_reference + cycle * period);
        std::fprintf(stderr, "shrike_model: cycle %d, vctrl %.5f V\n", cycle, loop.vctrl());
    }
    loop.run_until(end);

    const std::vector<ReferenceEdge>& edges = loop.reference_edges();
    std::vector<double> offsets = loop.offsets();
    if (static_cast<int>(edges.size()) < cycles) throw ModelError("fewer reference edges than cycles");
    std::printf("cycle t_ref_s t_fb_s offset_s vctrl_v vc_v\n");
    for (int i = 0; i < cycles; ++i) {
        double t_fb = edges[i].time + offsets[i];
        std::printf("%d %.15e %.15e %.12e %.9f %.9f\n", i, edges[i].time, t_fb, offsets[i], edges[i].vctrl, edges[i].vc);
    }
    std::printf("vco_cycles = %ld\n", edges[cycles - 1].ring_edges - edges[0].ring_edges);
    if (loop.frame_errors() != 0) throw ModelError("the counter saw frames of the wrong length");
    std::fprintf(stderr, "shrike_model: %s done in %.3f s\n", mode.c_str(), seconds_since(start));
    return 0;
}

// Cold start from reset, enable and lock
double cold_start(Loop& loop, int n, double timeout)
{
    loop.run_until(100e-9);
    loop.drive_rst_n(true);
    loop.run_for(100e-9);
    loop.apb_write(kDiv, static_cast<uint32_t>(n));
    loop.apb_write(kCtrl, 0x3);
    double enabled = loop.now();
    std::printf("shrike_model: enabled at %.3f us, N = %d\n", enabled * 1e6, n);
    double open = loop.run_until_signal(Signal::gate_en, 1, enabled + timeout);
    if (std::isnan(open)) throw ModelError("no lock and open gate within " + std::to_string(timeout * 1e6) + " us of enable");
    return open - enabled;
}

// Time of the reference edge after which every offset stays within tolerance for hold edges
double settled_time(const Loop& loop, double from, double tolerance, int hold)
{
    const std::vector<ReferenceEdge>& edges = loop.reference_edges();
    std::vector<double> offsets = loop.offsets();
    size_t first = 0;
    while (first < edges.size() && edges[first].time < from) ++first;
    size_t settled = first;
    for (size_t i = first; i + 1 < edges.size(); ++i) {
        if (!(std::fabs(offsets[i]) <= tolerance)) settled = i + 1;
    }
    if (edges.size() < settled + hold + 1) return NAN;
    return edges[settled].time;
}

int run_relock(const Options& options)
{
    Parameters parameters = read_parameters(options.text("params"));
    int n = options.integer("n", 12, 18);
    double loss = options.has("loss") ? options.number("loss") : 10e-6;
    std::string stop = options.has("stop") ? options.text("stop") : "low";
    if (stop != "low" && stop != "high") throw UsageError("--stop must be low or high");
    auto start = std::chrono::steady_clock::now();

    Loop loop(parameters);
    double lock = cold_start(loop, n, 300e-6);
    std::printf("shrike_model: locked with the gate open %.3f us after enable\n", lock * 1e6);
    loop.run_for(10e-6);

    // Lose the reference
    double lost = loop.now();
    loop.stop_reference(stop == "high");
    std::printf("shrike_model: reference stopped %s at %.3f us for %.3f us\n", stop.c_str(), lost * 1e6, loss * 1e6);
    loop.run_for(loss);
    if (loop.trace(Signal::gate_en).value() != 0) throw ModelError("the gate is still open while the reference is lost");
    double back = loop.now();
    loop.resume_reference();

    // Relock and settle
    double open = loop.run_until_signal(Signal::gate_en, 1, back + 100e-6);
    if (std::isnan(open)) throw ModelError("no relock within 100 us of the reference's return");
    double locked = loop.trace(Signal::locked).next_rise(back);
    loop.run_for(20e-6);
    double tolerance = 100e-12;
    double settled = settled_time(loop, back, tolerance, 64);
    std::printf("shrike_model: relocked, run ends at %.3f us, %.2f s wall\n", loop.now() * 1e6, seconds_since(start));

    std::printf("lock_us = %.4f\n", lock * 1e6);
    std::printf("relock_locked_us = %.4f\n", (locked - back) * 1e6);
    std::printf("relock_gate_us = %.4f\n", (open - back) * 1e6);
    std::printf("relock_settled_us = %.4f\n", (settled - back) * 1e6);
    if (std::isnan(locked) || std::isnan(settled)) throw ModelError("relock figures are incomplete");
    return 0;
}

int run_bench(const Options& options)
{
    Parameters parameters = read_parameters(options.text("params"));
    int n = options.has("n") ? options.integer("n", 12, 18) : 18;
    double span = 20e-6;
    std::printf("shrike_model: cold start with the logic, N = %d, %.0f us\n", n, span * 1e6);

    auto start = std::chrono::steady_clock::now();
    Loop loop(parameters);
    loop.run_until(100e-9);
    loop.drive_rst_n(true);
    loop.run_for(100e-9);
    loop.apb_write(kDiv, static_cast<uint32_t>(n));
    loop.apb_write(kCtrl, 0x3);
    loop.run_until(span);
    double wall = seconds_since(start);

    std::printf("reference_cycles_per_s = %.0f\n", loop.reference_edges().size() / wall);
    std::printf("wall_20us_s = %.4f\n", wall);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::set<std::string> fixed = {"params", "n", "band", "icp", "vctrl", "vc", "phase-error", "cycles"};
    try {
        if (argc < 2) throw UsageError("no mode given");
        std::string mode = argv[1];
        if (mode == "step" || mode == "settle") return run_fixed(mode, Options(argc, argv, fixed, {}));
        if (mode == "relock") return run_relock(Options(argc, argv, {"params", "n"}, {"loss", "stop"}));
        if (mode == "bench") return run_bench(Options(argc, argv, {"params"}, {"n"}));
        throw UsageError("unknown mode '" + mode + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "shrike_model: %s\n%s", error.what(), kUsage);
        return 2;
    } catch (const ModelError& error) {
        std::fprintf(stderr, "shrike_model: error: %s\n", error.what());
        return 1;
    }
}
