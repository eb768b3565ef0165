// Logic bench harness
#include "harness.h"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <map>
#include <sstream>

namespace logic_bench {

std::string format(const char* pattern, ...)
{
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

std::string us(double seconds) { return format("%.3f us", seconds * 1e6); }

std::string ns(double seconds) { return format("%.2f ns", seconds * 1e9); }

uint32_t Icp::word() const
{
    return static_cast<uint32_t>(base) | static_cast<uint32_t>(scale) << 8 | static_cast<uint32_t>(offset) << 16;
}

// Pump code = clamp(icp_base + (icp_scale * n * (band_offset + band)) >> 10, 1, 63)
int Icp::code(int n, int band) const
{
    long sum = base + ((static_cast<long>(scale) * n * (offset + band)) >> 10);
    return static_cast<int>(std::clamp(sum, 1L, 63L));
}

Case::Case(const Parameters& parameters) : p(parameters), loop(parameters) { band_scale_.fill(1.0); }

void Case::use_cells(const std::string& corner)
{
    loop = Loop(p, corner);
    loop.scale_tuning(tuning_scale_);
    for (int band = 0; band < 32; ++band) loop.scale_band(band, band_scale_[band]);
}

// Tuning

void Case::scale_tuning(double factor)
{
    tuning_scale_ = factor;
    loop.scale_tuning(factor);
}

void Case::scale_band(int band, double factor)
{
    band_scale_.at(band) = factor;
    loop.scale_band(band, factor);
}

// Ring frequency at the filter's preset, interpolated in the tuning table as the model does
double Case::preset_frequency(int band) const
{
    auto row = p.tune_band.find(band);
    if (row == p.tune_band.end()) return NAN;
    const std::vector<double>& v = p.tune_vreg;
    const std::vector<double>& f = row->second;
    double vreg = p.preset_v + p.reg_offset;
    size_t upper = std::upper_bound(v.begin() + 1, v.end() - 1, vreg) - v.begin();
    size_t lower = upper - 1;
    double table = f[lower] + (f[upper] - f[lower]) * (vreg - v[lower]) / (v[upper] - v[lower]);
    return std::max(0.0, table) * tuning_scale_ * band_scale_[band];
}

double Case::band_error(int band, int n) const { return preset_frequency(band) / (n * p.f_ref) - 1; }

int Case::nearest_band(int n) const
{
    int best = -1;
    for (const auto& row : p.tune_band) {
        if (best < 0 || std::fabs(band_error(row.first, n)) < std::fabs(band_error(best, n))) best = row.first;
    }
    return best;
}

// Checks

void Case::check(bool ok, const std::string& what)
{
    if (!ok) misses.push_back(what);
}

void Case::require(bool ok, const std::string& what)
{
    if (ok) return;
    misses.push_back(what);
    throw Stop(what);
}

void Case::note(const std::string& text) const
{
    std::printf("  %s\n", text.c_str());
    std::fflush(stdout);
}

// Host

void Case::power_up()
{
    loop.run_until(100e-9);
    loop.drive_rst_n(true);
    loop.run_for(100e-9);
}

void Case::enable(int n, uint32_t ctrl, const Icp* icp)
{
    if (icp) loop.apb_write(shrike::kIcp, icp->word());
    loop.apb_write(shrike::kDiv, static_cast<uint32_t>(n));
    loop.apb_write(shrike::kCtrl, ctrl);
}

uint32_t Case::status()
{
    uint32_t value = loop.apb_read(shrike::kStatus);
    require(!loop.apb_error(), "STATUS read answered with pslverr");
    return value;
}

void Case::clear_status(uint32_t bits) { loop.apb_write(shrike::kStatus, bits); }

double Case::wait_for(Signal signal, uint32_t value, double within, const std::string& what)
{
    double time = loop.run_until_signal(signal, value, now() + within);
    require(!std::isnan(time), what + " not within " + us(within));
    return time;
}

LockPoint Case::lock(int n, const Icp& icp, double within)
{
    power_up();
    bool written = icp.word() != Icp().word();
    enable(n, kEnable | kGateRequest, written ? &icp : nullptr);
    double enabled = now();
    double open = wait_for(Signal::gate_en, 1, within, format("gate open at N = %d", n));

    LockPoint point;
    point.band = static_cast<int>(trace(Signal::band).value());
    point.icp = static_cast<int>(trace(Signal::icp).value());
    point.vctrl = loop.vctrl();
    point.gate_open = open - enabled;
    return point;
}

LockPoint Case::settle_point(double duration)
{
    loop.run_for(duration);
    LockPoint point;
    point.band = static_cast<int>(trace(Signal::band).value());
    point.icp = static_cast<int>(trace(Signal::icp).value());
    point.vctrl = loop.vctrl();
    return point;
}

// The search keeps the band nearest N fref at the preset. A count over 64 cycles resolves one part
// in 64, so a band within that of the nearest one is taken as a tie.
void Case::check_lock_point(const LockPoint& point, int n, const Icp& icp, const std::string& when)
{
    int best = nearest_band(n);
    double kept = band_error(point.band, n);
    double closest = band_error(best, n);
    check(std::fabs(kept) <= std::fabs(closest) + 1.0 / 64,
          format("%s kept band %d (%+.2f%%) but band %d is nearer (%+.2f%%)", when.c_str(), point.band, kept * 100,
                 best, closest * 100));
    check(std::fabs(kept) <= 0.06, format("%s kept band %d is %+.2f%% from N fref", when.c_str(), point.band,
                                          kept * 100));
    int code = icp.code(n, point.band);
    check(point.icp == code, format("%s pump code %d, formula gives %d for N = %d, band %d", when.c_str(), point.icp,
                                    code, n, point.band));
}

// Traces

double Case::first_change(Signal signal, double after) const { return trace(signal).next_change(after); }

double Case::last_reference_rise(double before) const { return trace(Signal::ref_clk).last_rise(before); }

int Case::feedback_rises(double from, double to) const
{
    const std::vector<double>& edges = loop.feedback_edges();
    auto begin = std::upper_bound(edges.begin(), edges.end(), from);
    auto end = std::upper_bound(edges.begin(), edges.end(), to);
    return static_cast<int>(end - begin);
}

int Case::rises(Signal signal, double from, double to) const
{
    int count = 0;
    const std::vector<shrike::Change>& changes = trace(signal).changes();
    for (size_t i = 1; i < changes.size(); ++i) {
        bool rise = changes[i].value != 0 && changes[i - 1].value == 0;
        if (rise && changes[i].time > from && changes[i].time <= to) ++count;
    }
    return count;
}

// gate_en rises only while locked is high, and falls no later than locked
bool Case::gate_opened_only_in_lock(double from, std::string& where) const
{
    for (const shrike::Change& change : trace(Signal::gate_en).changes()) {
        if (change.time < from || change.value == 0) continue;
        if (at(Signal::locked, change.time) == 0) {
            where = "gate_en rose at " + us(change.time) + " with locked low";
            return false;
        }
    }
    for (const shrike::Change& change : trace(Signal::locked).changes()) {
        if (change.time < from || change.value != 0) continue;
        if (at(Signal::gate_en, change.time) != 0) {
            where = "gate_en still high when locked fell at " + us(change.time);
            return false;
        }
    }
    return true;
}

// Cold starts

LockPoint cold_start_point(const Parameters& parameters, const ColdStart& start)
{
    static std::map<std::string, LockPoint> known;
    std::string key = format("%d %u %g %u %d", start.n, start.icp.word(), start.tuning_scale, start.ctrl,
                             start.override_band);
    auto found = known.find(key);
    if (found != known.end()) return found->second;

    Case run(parameters);
    run.scale_tuning(start.tuning_scale);
    run.power_up();
    if (start.override_band >= 0) run.loop.apb_write(shrike::kBand, static_cast<uint32_t>(start.override_band));
    run.enable(start.n, start.ctrl, &start.icp);
    double enabled = run.now();
    double open = run.loop.run_until_signal(Signal::gate_en, 1, enabled + 80e-6);
    if (std::isnan(open)) throw Stop(format("the reference cold start at N = %d did not lock", start.n));
    LockPoint point = run.settle_point(20e-6);
    point.gate_open = open - enabled;
    known[key] = point;
    return point;
}

}  // namespace logic_bench
