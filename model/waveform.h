// Node voltage between events
#pragma once

#include <cmath>

namespace shrike {

// v(s) = a + b s + sum of gain[k] exp(rate[k] s), with s the time since the segment began
struct Waveform {
    double a = 0;
    double b = 0;
    int terms = 0;
    double rate[2] = {0, 0};
    double gain[2] = {0, 0};

    double at(double s) const
    {
        double v = a + b * s;
        for (int k = 0; k < terms; ++k) v += gain[k] * std::exp(rate[k] * s);
        return v;
    }
};

}  // namespace shrike
