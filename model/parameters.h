// Model parameter file
#pragma once

#include <initializer_list>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace shrike {

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Parameters {
    double f_ref = 0;
    double vdd = 0;
    double pfd_reset_delay = 0;
    double icp_unit_up = 0;
    double icp_unit_dn = 0;
    double icp_leak = 0;
    double filter_r = 0;
    double filter_c = 0;
    double filter_cp = 0;
    double preset_v = 0;
    double preset_r = 0;
    double reg_tau = 0;
    double reg_offset = 0;
    double divider_delay = 0;
    std::vector<double> tune_vreg;
    std::map<int, std::vector<double>> tune_band;

    // Bands listed here run only on segments whose ends are measured (true), see measured_segment
    std::map<int, std::vector<bool>> tune_measured;

    // Noise keys, which only the noise commands need
    std::optional<double> temperature;
    std::optional<double> ring_noise_f;
    std::optional<double> ring_fm_white;
    std::optional<double> ring_fm_flicker;
    std::optional<double> reg_noise_white;
    std::optional<double> reg_noise_flicker;
    std::optional<double> pump_noise_white;
    std::optional<double> pump_noise_flicker;
    std::optional<double> ref_noise;

    // File the parameters came from, for messages
    std::string name;
};

// Throw a ModelError naming every noise key of the list that the file lacks
void require_noise_keys(const Parameters& parameters, std::initializer_list<const char*> keys, const std::string& user);

// Throw a ModelError when vreg in band puts weight on a tuning point that tune_measured marks as not
// measured. A band with one measured point is one that the logic only counts during the search, so it
// may run on its other points while the filter's preset is high and on none once it is low. second
// names the drift's second table in the message.
void check_measured(const std::vector<double>& tune_vreg, const std::map<int, std::vector<bool>>& tune_measured,
                    int band, double vreg, bool preset_high, bool second);

Parameters read_parameters(const std::string& path);
Parameters parse_parameters(const std::string& text, const std::string& name);

}  // namespace shrike
