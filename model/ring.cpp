// Ring oscillator
#include "ring.h"

#include <algorithm>
#include <string>

#include "parameters.h"

namespace shrike {

Ring::Ring(const std::vector<double>& tune_vreg, const std::map<int, std::vector<double>>& tune_band)
    : vreg_points_(tune_vreg), table_(tune_band)
{
    band_scale.fill(1.0);
}

void Ring::select(int band)
{
    auto row = table_.find(band);
    if (row == table_.end()) {
        throw ModelError("the ring runs in band " + std::to_string(band) + ", which the tuning table does not hold");
    }
    band_ = band;
    row_ = &row->second;
}

double Ring::frequency(double vreg) const
{
    // Interpolate linearly in vreg, extrapolate the end segments
    const std::vector<double>& v = vreg_points_;
    if (!row_) return 0;
    const std::vector<double>& f = *row_;
    size_t upper = std::upper_bound(v.begin() + 1, v.end() - 1, vreg) - v.begin();
    size_t lower = upper - 1;
    double table = f[lower] + (f[upper] - f[lower]) * (vreg - v[lower]) / (v[upper] - v[lower]);
    return std::max(0.0, table) * tuning_scale * band_scale[band_] * slip;
}

}  // namespace shrike
