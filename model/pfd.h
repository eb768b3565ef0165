// Phase-frequency detector
#pragma once

#include <limits>

namespace shrike {

// Tri-state PFD: up sets on a reference rising edge, dn on a feedback rising edge, and both
// clear pfd_reset_delay after the second of the two arrives
struct Pfd {
    explicit Pfd(double pfd_reset_delay) : pfd_reset_delay(pfd_reset_delay) {}

    double pfd_reset_delay;
    bool up = false;
    bool dn = false;
    double reset_at = std::numeric_limits<double>::infinity();

    bool resetting() const { return reset_at != std::numeric_limits<double>::infinity(); }

    // An edge that arrives while the flops are held in reset is lost
    void reference_edge(double time)
    {
        if (resetting()) return;
        up = true;
        if (dn) reset_at = time + pfd_reset_delay;
    }

    void feedback_edge(double time)
    {
        if (resetting()) return;
        dn = true;
        if (up) reset_at = time + pfd_reset_delay;
    }

    void reset()
    {
        up = false;
        dn = false;
        reset_at = std::numeric_limits<double>::infinity();
    }
};

}  // namespace shrike
