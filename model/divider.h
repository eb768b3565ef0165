// Feedback divider
#pragma once

#include <cmath>
#include <limits>

namespace shrike {

// Counts ring edges (phase = edge_origin + k) and gives fb_clk a rising edge divider_delay after
// every N-th one and a falling edge after the (N/2)-th, with N taken at the frame boundary
struct Divider {
    explicit Divider(double divider_delay) : divider_delay(divider_delay) {}

    static constexpr double never = std::numeric_limits<double>::infinity();

    double divider_delay;
    bool counting = false;
    bool level = false;
    int n_frame = 0;
    double edge_origin = 0;
    double frame_start = 0;
    double frame_target = never;
    double fall_target = never;
    double rise_at = never;
    double fall_at = never;
    long edges_at_start = 0;
    long frames = 0;
    long frame_errors = 0;

    double next_target() const { return counting ? std::fmin(frame_target, fall_target) : never; }
    double next_output() const { return std::fmin(rise_at, fall_at); }

    // Begin a frame at a ring edge at phase start, with ring_edges counted so far
    void begin_frame(double start, int n, long ring_edges)
    {
        frame_start = start;
        edges_at_start = ring_edges;
        n_frame = n;
        frame_target = start + n;
        fall_target = start + n / 2;
    }

    // Release from reset: the next ring edge is the first one counted
    void release(double phase, int n, long ring_edges)
    {
        counting = true;
        double next_edge = edge_origin + std::floor(phase - edge_origin) + 1;
        begin_frame(next_edge - 1, n, ring_edges);
    }

    void hold()
    {
        counting = false;
        level = false;
        frame_target = fall_target = never;
        rise_at = fall_at = never;
    }

    // The ring reaches a target at time; n is the N loaded for the next frame
    void reach(double time, double target, int n, long ring_edges)
    {
        if (target == fall_target) {
            fall_target = never;
            fall_at = time + divider_delay;
            return;
        }

        // Compare with the edges that the phase integration counted on its own
        if (ring_edges - edges_at_start != n_frame) ++frame_errors;
        ++frames;
        rise_at = time + divider_delay;
        begin_frame(target, n, ring_edges);
    }
};

}  // namespace shrike
