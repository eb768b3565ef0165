// Ring oscillator
#include "ring.h"

#include <algorithm>
#include <string>

#include "parameters.h"

namespace shrike {

Ring::Ring(const std::vector<double>& tune_vreg, const std::map<int, std::vector<double>>& tune_band,
           const std::map<int, std::vector<bool>>& tune_measured)
    : vreg_points_(tune_vreg), table_(tune_band), measured_(tune_measured)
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

    // A drifting ring must find the band in the second table as well
    drift_row_ = nullptr;
    if (drift_weight_ > 0) {
        auto drift_row = drift_table_.find(band);
        if (drift_row == drift_table_.end()) {
            throw ModelError("the ring drifts in band " + std::to_string(band) +
                             ", which the second tuning table does not hold");
        }
        drift_row_ = &drift_row->second;
    }
}

void Ring::drift(const std::vector<double>& tune_vreg, const std::map<int, std::vector<double>>& tune_band,
                 const std::map<int, std::vector<bool>>& tune_measured, double weight)
{
    if (!(weight >= 0 && weight <= 1)) throw ModelError("drift weight must be 0 to 1");
    drift_vreg_ = tune_vreg;
    drift_table_ = tune_band;
    drift_measured_ = tune_measured;
    drift_weight_ = weight;
    if (band_ >= 0) select(band_);
}

// Interpolate linearly in vreg, extrapolate the end segments
double Ring::interpolate(const std::vector<double>& v, const std::vector<double>& f, double vreg)
{
    size_t upper = std::upper_bound(v.begin() + 1, v.end() - 1, vreg) - v.begin();
    size_t lower = upper - 1;
    return f[lower] + (f[upper] - f[lower]) * (vreg - v[lower]) / (v[upper] - v[lower]);
}

// A table whose weight is not zero must have both ends of its segment measured
double Ring::frequency(double vreg) const
{
    if (!row_) return 0;
    if (!(drift_row_ && drift_weight_ == 1)) check_measured(vreg_points_, measured_, band_, vreg, preset_high, false);
    double table = interpolate(vreg_points_, *row_, vreg);
    if (drift_row_) {
        check_measured(drift_vreg_, drift_measured_, band_, vreg, preset_high, true);
        table += drift_weight_ * (interpolate(drift_vreg_, *drift_row_, vreg) - table);
    }
    return std::max(0.0, table) * tuning_scale * band_scale[band_] * slip + noise;
}

}  // namespace shrike
