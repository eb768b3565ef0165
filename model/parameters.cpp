// Model parameter file
#include "parameters.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace shrike {
namespace {

enum class Rule { positive, non_negative, any };

struct Scalar {
    const char* key;
    double Parameters::*field;
    Rule rule;
};

const Scalar kScalars[] = {
    {"f_ref", &Parameters::f_ref, Rule::positive},
    {"vdd", &Parameters::vdd, Rule::positive},
    {"pfd_reset_delay", &Parameters::pfd_reset_delay, Rule::non_negative},
    {"icp_unit_up", &Parameters::icp_unit_up, Rule::positive},
    {"icp_unit_dn", &Parameters::icp_unit_dn, Rule::positive},
    {"icp_leak", &Parameters::icp_leak, Rule::any},
    {"filter_r", &Parameters::filter_r, Rule::positive},
    {"filter_c", &Parameters::filter_c, Rule::positive},
    {"filter_cp", &Parameters::filter_cp, Rule::positive},
    {"preset_v", &Parameters::preset_v, Rule::non_negative},
    {"preset_r", &Parameters::preset_r, Rule::positive},
    {"reg_tau", &Parameters::reg_tau, Rule::positive},
    {"reg_offset", &Parameters::reg_offset, Rule::any},
    {"divider_delay", &Parameters::divider_delay, Rule::non_negative},
};

struct NoiseKey {
    const char* key;
    std::optional<double> Parameters::*field;
    Rule rule;
};

const NoiseKey kNoiseKeys[] = {
    {"temperature", &Parameters::temperature, Rule::positive},
    {"ring_noise_f", &Parameters::ring_noise_f, Rule::positive},
    {"ring_fm_white", &Parameters::ring_fm_white, Rule::non_negative},
    {"ring_fm_flicker", &Parameters::ring_fm_flicker, Rule::non_negative},
    {"reg_noise_white", &Parameters::reg_noise_white, Rule::non_negative},
    {"reg_noise_flicker", &Parameters::reg_noise_flicker, Rule::non_negative},
    {"pump_noise_white", &Parameters::pump_noise_white, Rule::non_negative},
    {"pump_noise_flicker", &Parameters::pump_noise_flicker, Rule::non_negative},
    {"ref_noise", &Parameters::ref_noise, Rule::any},
};

std::string trim(const std::string& text)
{
    const char* space = " \t\r";
    size_t first = text.find_first_not_of(space);
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

bool is_key(const std::string& text)
{
    if (text.empty()) return false;
    for (char c : text) {
        if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_')) return false;
    }
    return true;
}

class Reader {
public:
    explicit Reader(const std::string& name) : name_(name) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        std::ostringstream text;
        text << name_ << " line " << line << ": " << message;
        throw ModelError(text.str());
    }

    [[noreturn]] void fail(const std::string& message) const { throw ModelError(name_ + ": " + message); }

    std::vector<double> numbers(int line, const std::string& key, const std::string& text) const
    {
        std::vector<double> values;
        std::istringstream stream(text);
        std::string word;
        while (stream >> word) {
            errno = 0;
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value)) {
                fail(line, "key '" + key + "': '" + word + "' is not a number");
            }
            values.push_back(value);
        }
        if (values.empty()) fail(line, "key '" + key + "' has no value");
        return values;
    }

private:
    std::string name_;
};

void check_rule(const Reader& reader, int line, const std::string& key, double value, Rule rule)
{
    if (rule == Rule::positive && !(value > 0)) reader.fail(line, "key '" + key + "' must be positive");
    if (rule == Rule::non_negative && !(value >= 0)) reader.fail(line, "key '" + key + "' must not be negative");
}

}  // namespace

Parameters parse_parameters(const std::string& text, const std::string& name)
{
    Reader reader(name);
    Parameters parameters;
    std::map<std::string, int> seen;
    std::map<int, int> band_lines;
    std::vector<std::pair<int, std::vector<double>>> band_rows;
    std::map<int, int> measured_lines;
    std::vector<std::pair<int, std::vector<double>>> measured_rows;
    int vreg_line = 0;

    // Read every line
    std::istringstream stream(text);
    std::string raw;
    int line = 0;
    while (std::getline(stream, raw)) {
        ++line;
        std::string body = trim(raw);
        if (body.empty() || body[0] == '#') continue;

        size_t equals = body.find('=');
        if (equals == std::string::npos) reader.fail(line, "expected 'key = value', got '" + body + "'");
        std::string key = trim(body.substr(0, equals));
        if (!is_key(key)) reader.fail(line, "expected 'key = value', got '" + body + "'");
        std::vector<double> values = reader.numbers(line, key, body.substr(equals + 1));

        // Band rows and measured marks may repeat, one line per band
        auto band_line = [&](std::map<int, int>& lines, std::vector<std::pair<int, std::vector<double>>>& rows) {
            double band = values[0];
            if (band != std::floor(band) || band < 0 || band > 31) {
                reader.fail(line, "key '" + key + "': band index must be 0 to 31");
            }
            int index = static_cast<int>(band);
            auto first = lines.find(index);
            if (first != lines.end()) {
                reader.fail(line, "key '" + key + "': band " + std::to_string(index) + " repeated (first on line " +
                                      std::to_string(first->second) + ")");
            }
            lines[index] = line;
            rows.push_back({line, values});
        };
        if (key == "tune_band") {
            band_line(band_lines, band_rows);
            seen.emplace(key, line);
            continue;
        }
        if (key == "tune_measured") {
            band_line(measured_lines, measured_rows);
            continue;
        }

        auto first = seen.find(key);
        if (first != seen.end()) {
            reader.fail(line, "key '" + key + "' repeated (first on line " + std::to_string(first->second) + ")");
        }

        if (key == "tune_vreg") {
            if (values.size() < 2) reader.fail(line, "key 'tune_vreg' needs at least two points");
            for (size_t i = 1; i < values.size(); ++i) {
                if (!(values[i] > values[i - 1])) reader.fail(line, "key 'tune_vreg' must be ascending");
            }
            parameters.tune_vreg = values;
            vreg_line = line;
            seen[key] = line;
            continue;
        }

        const Scalar* scalar = nullptr;
        for (const Scalar& candidate : kScalars) {
            if (key == candidate.key) scalar = &candidate;
        }
        const NoiseKey* noise = nullptr;
        for (const NoiseKey& candidate : kNoiseKeys) {
            if (key == candidate.key) noise = &candidate;
        }
        if (!scalar && !noise) reader.fail(line, "unknown key '" + key + "'");
        if (values.size() != 1) {
            reader.fail(line, "key '" + key + "' takes one value, got " + std::to_string(values.size()));
        }
        check_rule(reader, line, key, values[0], scalar ? scalar->rule : noise->rule);
        if (scalar) {
            parameters.*(scalar->field) = values[0];
        } else {
            parameters.*(noise->field) = values[0];
        }
        seen[key] = line;
    }

    // Report every missing key
    std::string missing;
    for (const Scalar& scalar : kScalars) {
        if (!seen.count(scalar.key)) missing += std::string(missing.empty() ? "" : ", ") + "'" + scalar.key + "'";
    }
    for (const char* key : {"tune_vreg", "tune_band"}) {
        if (!seen.count(key)) missing += std::string(missing.empty() ? "" : ", ") + "'" + key + "'";
    }
    if (!missing.empty()) reader.fail("missing key " + missing);

    // Check each band row against the voltage points
    for (const auto& [row_line, values] : band_rows) {
        if (values.size() != parameters.tune_vreg.size() + 1) {
            reader.fail(row_line, "key 'tune_band': expected the band and " +
                                      std::to_string(parameters.tune_vreg.size()) + " frequencies (tune_vreg on line " +
                                      std::to_string(vreg_line) + "), got " + std::to_string(values.size() - 1));
        }
        std::vector<double> frequencies(values.begin() + 1, values.end());
        for (double frequency : frequencies) {
            if (!(frequency >= 0)) reader.fail(row_line, "key 'tune_band': frequency must not be negative");
        }
        parameters.tune_band[static_cast<int>(values[0])] = frequencies;
    }

    // Check each measured mark against its band row
    for (const auto& [mark_line, values] : measured_rows) {
        int band = static_cast<int>(values[0]);
        if (!parameters.tune_band.count(band)) {
            reader.fail(mark_line, "key 'tune_measured': band " + std::to_string(band) + " has no tune_band row");
        }
        if (values.size() != parameters.tune_vreg.size() + 1) {
            reader.fail(mark_line, "key 'tune_measured': expected the band and " +
                                       std::to_string(parameters.tune_vreg.size()) + " marks, got " +
                                       std::to_string(values.size() - 1));
        }
        std::vector<bool> marks;
        for (size_t i = 1; i < values.size(); ++i) {
            if (values[i] != 0 && values[i] != 1) reader.fail(mark_line, "key 'tune_measured': a mark must be 0 or 1");
            marks.push_back(values[i] == 1);
        }
        if (std::find(marks.begin(), marks.end(), true) == marks.end()) {
            reader.fail(mark_line, "key 'tune_measured': band " + std::to_string(band) + " has no measured point");
        }
        parameters.tune_measured[band] = marks;
    }
    parameters.name = name;
    return parameters;
}

void require_noise_keys(const Parameters& parameters, std::initializer_list<const char*> keys, const std::string& user)
{
    std::string missing;
    for (const char* key : keys) {
        const NoiseKey* noise = nullptr;
        for (const NoiseKey& candidate : kNoiseKeys) {
            if (std::string(key) == candidate.key) noise = &candidate;
        }
        if (!noise) throw ModelError(std::string("no noise key '") + key + "'");
        if (!(parameters.*(noise->field))) missing += std::string(missing.empty() ? "" : ", ") + "'" + key + "'";
    }
    if (!missing.empty()) throw ModelError(parameters.name + ": missing key " + missing + ", which " + user + " needs");
}

void check_measured(const std::vector<double>& tune_vreg, const std::map<int, std::vector<bool>>& tune_measured,
                    int band, double vreg, bool preset_high, bool second)
{
    auto marks = tune_measured.find(band);
    if (marks == tune_measured.end()) return;
    std::string table = std::string(second ? "second " : "") + "tuning table";

    // A band measured at the preset alone
    if (std::count(marks->second.begin(), marks->second.end(), true) == 1) {
        if (preset_high) return;
        std::ostringstream text;
        text.precision(6);
        text << "the ring runs in band " << band << " at vreg " << vreg << " V with the filter's preset low, which the "
             << table << " holds at the preset alone";
        throw ModelError(text.str());
    }

    // The segment that the interpolation takes, extrapolated at both ends
    const std::vector<double>& v = tune_vreg;
    size_t upper = std::upper_bound(v.begin() + 1, v.end() - 1, vreg) - v.begin();
    size_t lower = upper - 1;
    double share = (vreg - v[lower]) / (v[upper] - v[lower]);
    size_t point = v.size();
    if (share != 1 && !marks->second[lower]) point = lower;
    else if (share != 0 && !marks->second[upper]) point = upper;
    if (point == v.size()) return;
    std::ostringstream text;
    text.precision(6);
    text << "the ring runs in band " << band << " at vreg " << vreg << " V, on tune_vreg point " << point << " ("
         << v[point] << " V), which the " << table << " marks as not measured";
    throw ModelError(text.str());
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw ModelError(path + ": cannot open the parameter file");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_parameters(text.str(), path);
}

}  // namespace shrike
