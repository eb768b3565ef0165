// Regulator
#include "regulator.h"

#include <cmath>

namespace shrike {

Regulator::Regulator(double reg_tau, double reg_offset) : reg_tau(reg_tau), reg_offset(reg_offset) {}

double Regulator::at(double s, const Waveform& vctrl, bool enabled) const
{
    double mu = 1 / reg_tau;
    double decay = std::exp(-mu * s);
    if (!enabled) return vreg * decay;

    // Response of the pole to each term of vctrl + reg_offset
    double rise = -std::expm1(-mu * s);
    double v = vreg * decay + (vctrl.a + reg_offset) * rise + vctrl.b * (s - reg_tau * rise);
    for (int k = 0; k < vctrl.terms; ++k) {
        // (exp(rate s) - exp(-mu s)) / (1 + rate reg_tau), kept finite where rate is near -mu
        double d = vctrl.rate[k] + mu;
        double x = d * s;
        double response;
        if (std::fabs(x) > 0.5) {
            response = mu * (std::exp(vctrl.rate[k] * s) - decay) / d;
        } else if (x != 0) {
            response = mu * s * decay * std::expm1(x) / x;
        } else {
            response = mu * s * decay;
        }
        v += vctrl.gain[k] * response;
    }
    return v;
}

}  // namespace shrike
