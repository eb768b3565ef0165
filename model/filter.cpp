// Loop filter
#include "filter.h"

#include <cmath>

namespace shrike {

Filter::Filter(double R, double C, double Cp, double preset_v, double preset_r)
    : R(R), C(C), Cp(Cp), preset_v(preset_v), preset_r(preset_r)
{
}

void Filter::solve(double Icp, bool preset, Waveform& vctrl_out, Waveform& vc_out) const
{
    double Ctot = C + Cp;

    if (!preset) {
        // Charge Q = Cp vctrl + C vc integrates Icp, and u = vctrl - vc relaxes with tau2 = R C Cp / (C + Cp)
        double tau2 = R * C * Cp / Ctot;
        double Q0 = Cp * vctrl + C * vc;
        double u0 = vctrl - vc;
        double u_final = Icp * tau2 / Cp;
        double du = u0 - u_final;

        vctrl_out = Waveform{};
        vctrl_out.a = (Q0 + C * u_final) / Ctot;
        vctrl_out.b = Icp / Ctot;
        vctrl_out.terms = 1;
        vctrl_out.rate[0] = -1 / tau2;
        vctrl_out.gain[0] = C / Ctot * du;

        vc_out = vctrl_out;
        vc_out.a = (Q0 - Cp * u_final) / Ctot;
        vc_out.gain[0] = -Cp / Ctot * du;
        return;
    }

    // The preset switch pulls the capacitor's own plate to preset_v through preset_r, as the netlist
    // does, so both nodes settle at vc = preset_v + Icp preset_r and vctrl = vc + Icp R along two real modes
    double G = 1 / R;
    double Gp = 1 / preset_r;
    double vc_final = preset_v + Icp * preset_r;
    double vctrl_final = vc_final + Icp * R;
    double trace = -G / Cp - (G + Gp) / C;
    double det = G * Gp / (Cp * C);
    double root = std::sqrt(trace * trace - 4 * det);
    double lambda1 = 0.5 * (trace - root);
    double lambda2 = det / lambda1;

    // Mode k has vc = q_k vctrl with q_k = 1 + lambda_k R Cp
    double q1 = 1 + lambda1 * R * Cp;
    double q2 = 1 + lambda2 * R * Cp;
    double x1 = vctrl - vctrl_final;
    double x2 = vc - vc_final;
    double beta1 = (x2 - q2 * x1) / (q1 - q2);
    double beta2 = x1 - beta1;

    vctrl_out = Waveform{};
    vctrl_out.a = vctrl_final;
    vctrl_out.terms = 2;
    vctrl_out.rate[0] = lambda1;
    vctrl_out.rate[1] = lambda2;
    vctrl_out.gain[0] = beta1;
    vctrl_out.gain[1] = beta2;

    vc_out = vctrl_out;
    vc_out.a = vc_final;
    vc_out.gain[0] = q1 * beta1;
    vc_out.gain[1] = q2 * beta2;
}

}  // namespace shrike
