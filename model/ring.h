// Ring oscillator
#pragma once

#include <array>
#include <cmath>
#include <map>
#include <vector>

namespace shrike {

// Frequency f(band, vreg) from the tuning table, and phase as the integral of f dt (in cycles)
class Ring {
public:
    Ring(const std::vector<double>& tune_vreg, const std::map<int, std::vector<double>>& tune_band,
         const std::map<int, std::vector<bool>>& tune_measured = {});

    double phase = 0;
    double tuning_scale = 1;
    double slip = 1;
    std::array<double, 32> band_scale;

    // Frequency noise added to the table's frequency, in Hz
    double noise = 0;

    // The filter's preset, during which a band measured at the preset alone may run
    bool preset_high = false;

    void select(int band);
    bool holds(int band) const { return table_.count(band) != 0; }
    int band() const { return band_; }
    double frequency(double vreg) const;

    // Move the table towards a second one: f = (1 - weight) f_table + weight f_drift
    void drift(const std::vector<double>& tune_vreg, const std::map<int, std::vector<double>>& tune_band,
               const std::map<int, std::vector<bool>>& tune_measured, double weight);

    // Integral of f over [s0, s1] for vreg(s), by Gauss-Legendre panels no longer than panel
    template <class Vreg>
    double cycles(const Vreg& vreg, double s0, double s1, double panel) const;

    // First s in (s0, s1] where phase0 + cycles(s0, s) reaches target, or NaN; phase_end gets the phase at s1
    template <class Vreg>
    double crossing(const Vreg& vreg, double s0, double s1, double phase0, double target, double panel,
                    double& phase_end) const;

private:
    template <class Vreg>
    double gauss(const Vreg& vreg, double s0, double s1) const;

    static double interpolate(const std::vector<double>& v, const std::vector<double>& f, double vreg);

    std::vector<double> vreg_points_;
    std::map<int, std::vector<double>> table_;
    std::map<int, std::vector<bool>> measured_;
    int band_ = -1;
    const std::vector<double>* row_ = nullptr;

    std::vector<double> drift_vreg_;
    std::map<int, std::vector<double>> drift_table_;
    std::map<int, std::vector<bool>> drift_measured_;
    const std::vector<double>* drift_row_ = nullptr;
    double drift_weight_ = 0;
};

template <class Vreg>
double Ring::gauss(const Vreg& vreg, double s0, double s1) const
{
    static const double node[5] = {0.0, -0.5384693101056831, 0.5384693101056831, -0.9061798459386640,
                                   0.9061798459386640};
    static const double weight[5] = {0.5688888888888889, 0.4786286704993665, 0.4786286704993665,
                                     0.2369268850561891, 0.2369268850561891};
    double middle = 0.5 * (s0 + s1);
    double half = 0.5 * (s1 - s0);
    double sum = 0;
    for (int i = 0; i < 5; ++i) sum += weight[i] * frequency(vreg(middle + half * node[i]));
    return half * sum;
}

template <class Vreg>
double Ring::cycles(const Vreg& vreg, double s0, double s1, double panel) const
{
    if (!(s1 > s0)) return 0;
    int panels = static_cast<int>(std::ceil((s1 - s0) / panel));
    double step = (s1 - s0) / panels;
    double sum = 0;
    for (int i = 0; i < panels; ++i) sum += gauss(vreg, s0 + i * step, i + 1 == panels ? s1 : s0 + (i + 1) * step);
    return sum;
}

template <class Vreg>
double Ring::crossing(const Vreg& vreg, double s0, double s1, double phase0, double target, double panel,
                      double& phase_end) const
{
    phase_end = phase0;
    if (!(s1 > s0)) return NAN;
    int panels = static_cast<int>(std::ceil((s1 - s0) / panel));
    double step = (s1 - s0) / panels;
    double found = NAN;
    for (int i = 0; i < panels; ++i) {
        double start = s0 + i * step;
        double end = i + 1 == panels ? s1 : s0 + (i + 1) * step;
        double next = phase_end + gauss(vreg, start, end);
        if (std::isnan(found) && next >= target) {
            // Newton on the panel's own quadrature, kept inside the bracket by bisection
            double low = start, high = end, s = start + (end - start) * (target - phase_end) / (next - phase_end);
            for (int iteration = 0; iteration < 60; ++iteration) {
                double error = phase_end + gauss(vreg, start, s) - target;
                if (error >= 0) high = s; else low = s;
                double slope = frequency(vreg(s));
                double guess = slope > 0 ? s - error / slope : 0.5 * (low + high);
                if (!(guess > low && guess < high)) guess = 0.5 * (low + high);
                if (std::fabs(guess - s) < 1e-18 || high - low < 1e-18) {
                    s = guess;
                    break;
                }
                s = guess;
            }
            found = s;
        }
        phase_end = next;
    }
    return found;
}

}  // namespace shrike
