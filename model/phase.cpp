// Phase-domain loop model
#include "phase.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

namespace shrike {
namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kBoltzmann = 1.380649e-23;

// A lock point must run within this fraction of an integer multiple of f_ref
constexpr double kLockTolerance = 0.02;

// Intervals of the jitter integral over 10 kHz to 25 MHz, about 600 a decade
constexpr int kJitterIntervals = 2048;

std::complex<double> jw(double f) { return {0.0, 2 * kPi * f}; }

std::string volts(double v)
{
    std::ostringstream text;
    text << v << " V";
    return text.str();
}

// Call visit(f, weight) at the nodes of composite Simpson on ln f
template <class Visit>
void simpson_log(double f1, double f2, int intervals, Visit visit)
{
    if (!(f1 > 0) || !(f2 > f1)) throw ModelError("integration band must have 0 < f1 < f2");
    if (intervals < 2 || intervals % 2 != 0) throw ModelError("Simpson needs an even number of intervals");
    double u1 = std::log(f1);
    double h = (std::log(f2) - u1) / intervals;
    for (int i = 0; i <= intervals; ++i) {
        double f = i == intervals ? f2 : std::exp(u1 + i * h);
        double simpson = (i == 0 || i == intervals) ? 1.0 : (i % 2 ? 4.0 : 2.0);
        // df = f du
        visit(f, simpson * h / 3 * f);
    }
}

}  // namespace

TuningPoint tuning_point(const Parameters& parameters, int band, double vreg)
{
    auto row = parameters.tune_band.find(band);
    if (row == parameters.tune_band.end()) {
        throw ModelError("band " + std::to_string(band) + " is not in the tuning table of " + parameters.name);
    }

    // Take the segment that the event-driven ring uses, extrapolated at both ends
    check_measured(parameters.tune_vreg, parameters.tune_measured, band, vreg, false, false);
    const std::vector<double>& v = parameters.tune_vreg;
    const std::vector<double>& f = row->second;
    size_t upper = std::upper_bound(v.begin() + 1, v.end() - 1, vreg) - v.begin();
    size_t lower = upper - 1;
    TuningPoint point;
    point.Kvco = (f[upper] - f[lower]) / (v[upper] - v[lower]);
    point.f = f[lower] + point.Kvco * (vreg - v[lower]);
    return point;
}

PhaseModel::PhaseModel(const Parameters& parameters, int band, int code, double vreg)
    : p_(parameters), code_(code)
{
    if (code < 1 || code > 63) throw ModelError("pump code " + std::to_string(code) + " is not 1 to 63");
    TuningPoint point = tuning_point(parameters, band, vreg);
    f_ref = parameters.f_ref;
    double ratio = point.f / f_ref;
    N = static_cast<int>(std::lround(ratio));
    if (N < 2 || std::fabs(ratio / N - 1) > kLockTolerance) {
        std::ostringstream text;
        text << "band " << band << " at vreg = " << volts(vreg) << " runs at " << point.f / 1e6
             << " MHz, which is not a lock point (a multiple of f_ref within 2%)";
        throw ModelError(text.str());
    }
    if (!(point.Kvco > 0)) {
        throw ModelError("band " + std::to_string(band) + " has no positive Kvco at vreg = " + volts(vreg));
    }

    // Icp = code (icp_unit_up + icp_unit_dn) / 2, Kvco from the table's slope at the lock point
    f_out = N * f_ref;
    Kvco = point.Kvco;
    Icp = code * (parameters.icp_unit_up + parameters.icp_unit_dn) / 2;

    // tau2 = R C Cp / (C + Cp), sampling delay T / 2
    R = parameters.filter_r;
    C = parameters.filter_c;
    Cp = parameters.filter_cp;
    tau2 = R * C * Cp / (C + Cp);
    reg_tau = parameters.reg_tau;
    delay = 0.5 / f_ref;

    try {
        require_noise_keys(parameters,
                           {"temperature", "ring_noise_f", "ring_fm_white", "ring_fm_flicker", "reg_noise_white",
                            "reg_noise_flicker", "pump_noise_white", "pump_noise_flicker", "ref_noise"},
                           "the phase-domain noise");
    } catch (const ModelError& error) {
        noise_error_ = error.what();
    }
}

// Z(s) = (1 + s R C) / (s (C + Cp) (1 + s tau2))
std::complex<double> PhaseModel::filter(double f) const
{
    std::complex<double> s = jw(f);
    return (1.0 + s * R * C) / (s * (C + Cp) * (1.0 + s * tau2));
}

// H_reg(s) = 1 / (1 + s reg_tau)
std::complex<double> PhaseModel::regulator(double f) const { return 1.0 / (1.0 + jw(f) * reg_tau); }

// G(s) = (Icp / 2 pi) Z(s) H_reg(s) exp(-s T/2) (2 pi Kvco / s) / N
std::complex<double> PhaseModel::open_loop(double f) const
{
    std::complex<double> s = jw(f);
    return Icp * Kvco * filter(f) * regulator(f) * std::exp(-s * delay) / (static_cast<double>(N) * s);
}

// H(s) = G / (1 + G), from the divided reference phase to the divided output phase
std::complex<double> PhaseModel::closed_loop(double f) const
{
    std::complex<double> G = open_loop(f);
    return G / (1.0 + G);
}

// fc where |G| = 1, by bisection on ln f; |G| falls monotonically because no factor rises faster than f
double PhaseModel::crossover() const
{
    double low = 1.0;
    double high = 100 * f_ref;
    if (!(std::abs(open_loop(low)) > 1) || !(std::abs(open_loop(high)) < 1)) {
        throw ModelError("the open-loop gain does not cross 1 between 1 Hz and 100 f_ref");
    }
    for (int iteration = 0; iteration < 200 && high / low > 1 + 1e-13; ++iteration) {
        double middle = std::sqrt(low * high);
        if (std::abs(open_loop(middle)) > 1) low = middle; else high = middle;
    }
    return std::sqrt(low * high);
}

// PM = atan(wc R C) - atan(wc tau2) - atan(wc reg_tau) - wc T/2, in degrees
double PhaseModel::phase_margin() const
{
    double wc = 2 * kPi * crossover();
    double radians = std::atan(wc * R * C) - std::atan(wc * tau2) - std::atan(wc * reg_tau) - wc * delay;
    return radians * 180 / kPi;
}

// Ring alone: S_f scaled by (f_out / ring_noise_f)^2, S_phi = S_f / fm^2, highpass 1 / (1 + G).
// The free-running phase noise follows Lee and Hajimiri, "Oscillator phase noise: a tutorial".
double PhaseModel::ring_noise(double f) const
{
    require_noise_keys(p_, {"ring_noise_f", "ring_fm_white", "ring_fm_flicker"}, "the ring's phase-domain noise");
    double scale = std::pow(f_out / *p_.ring_noise_f, 2);
    double S_f = (*p_.ring_fm_white + *p_.ring_fm_flicker / f) * scale;
    double E = std::norm(1.0 / (1.0 + open_loop(f)));
    return 0.5 * S_f / (f * f) * E;
}

// Noise transfer of each source to the output phase as in "PLL Phase Noise/Jitter Modeling"
// (lecture slides, noise transfer functions)
PhaseNoise PhaseModel::noise(double f) const
{
    if (!noise_error_.empty()) throw ModelError(noise_error_);
    std::complex<double> s = jw(f);
    std::complex<double> G = open_loop(f);
    double H = std::norm(G / (1.0 + G));

    // From a voltage at vctrl to the output phase: H_reg (2 pi Kvco / s) / (1 + G)
    double V = std::norm(regulator(f) * (2 * kPi * Kvco) / s / (1.0 + G));

    // Scale each one-sided source density, halved to single sideband
    PhaseNoise out;
    double ref_ssb = std::pow(10.0, *p_.ref_noise / 10);
    out.ref = ref_ssb * N * N * H;

    double duty = p_.pfd_reset_delay * f_ref;
    double S_i = code_ * (*p_.pump_noise_white + *p_.pump_noise_flicker / f) * duty;
    out.pump = 0.5 * S_i * std::norm(filter(f)) * V;

    // 4kTR in series with R reaches vctrl through the divider C / (C + Cp) / (1 + s tau2)
    double S_R = 4 * kBoltzmann * *p_.temperature * R;
    double divider = std::norm((C / (C + Cp)) / (1.0 + s * tau2));
    out.resistor = 0.5 * S_R * divider * V;

    double S_v = *p_.reg_noise_white + *p_.reg_noise_flicker / f;
    out.regulator = 0.5 * S_v * V;

    out.ring = ring_noise(f);
    return out;
}

Jitter PhaseModel::jitter(double f_low, double f_high) const
{
    PhaseNoise integral;
    simpson_log(f_low, f_high, kJitterIntervals, [&](double f, double weight) {
        PhaseNoise S = noise(f);
        integral.ref += weight * S.ref;
        integral.pump += weight * S.pump;
        integral.resistor += weight * S.resistor;
        integral.regulator += weight * S.regulator;
        integral.ring += weight * S.ring;
    });
    Jitter out;
    out.ref = jitter_from_integral(integral.ref, f_out);
    out.pump = jitter_from_integral(integral.pump, f_out);
    out.resistor = jitter_from_integral(integral.resistor, f_out);
    out.regulator = jitter_from_integral(integral.regulator, f_out);
    out.ring = jitter_from_integral(integral.ring, f_out);
    out.total = jitter_from_integral(integral.total(), f_out);
    return out;
}

double integrate_log(const std::function<double(double)>& S, double f1, double f2, int intervals)
{
    double sum = 0;
    simpson_log(f1, f2, intervals, [&](double f, double weight) { sum += weight * S(f); });
    return sum;
}

double jitter_from_integral(double integral, double f_out)
{
    if (!(integral >= 0) || !(f_out > 0)) throw ModelError("jitter needs a non-negative integral and f_out > 0");
    return std::sqrt(2 * integral) / (2 * kPi * f_out);
}

}  // namespace shrike
