// Loop filter
#pragma once

#include "waveform.h"

namespace shrike {

// Series R-C from vctrl to ground with Cp across it, and the preset switch from preset_v to the capacitor
class Filter {
public:
    Filter(double R, double C, double Cp, double preset_v, double preset_r);

    double vctrl = 0;
    double vc = 0;

    // Closed-form node voltages for a constant pump current Icp from the present state
    void solve(double Icp, bool preset, Waveform& vctrl_out, Waveform& vc_out) const;

    double R, C, Cp, preset_v, preset_r;
};

}  // namespace shrike
