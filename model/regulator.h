// Regulator
#pragma once

#include "waveform.h"

namespace shrike {

// One pole: reg_tau dvreg/dt = vctrl + reg_offset - vreg while enabled, and -vreg while off
class Regulator {
public:
    Regulator(double reg_tau, double reg_offset);

    double vreg = 0;

    double at(double s, const Waveform& vctrl, bool enabled) const;

    double reg_tau, reg_offset;
};

}  // namespace shrike
