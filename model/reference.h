// Reference clock
#pragma once

#include <cstdint>
#include <limits>
#include <random>

namespace shrike {

// Square wave at f_ref with optional white phase noise on every edge, which can stop at
// either level, return and change frequency
struct Reference {
    explicit Reference(double f_ref) : half_period(0.5 / f_ref) {}

    double half_period;
    bool level = false;
    bool running = true;
    bool stop_requested = false;
    bool stop_level = false;
    double anchor = 0;
    long edges_since_anchor = 0;
    double next_edge = 0;
    double jitter_rms = 0;
    std::mt19937_64 generator{1};
    std::normal_distribution<double> normal{0.0, 1.0};

    double next() const { return running ? next_edge : std::numeric_limits<double>::infinity(); }

    // Edges sit on a grid from the anchor, so that a long run does not accumulate rounding
    void schedule_from(double time)
    {
        anchor = time;
        edges_since_anchor = 0;
        schedule_next();
    }

    void schedule_next()
    {
        double ideal = anchor + edges_since_anchor * half_period;
        next_edge = ideal + (jitter_rms > 0 ? jitter_rms * normal(generator) : 0.0);
    }

    // Place the next rising edge
    void align(double time)
    {
        level = false;
        running = true;
        stop_requested = false;
        schedule_from(time);
    }

    // Toggle at the scheduled edge and return the new level
    bool edge()
    {
        level = !level;
        if (stop_requested && level == stop_level) {
            running = false;
            stop_requested = false;
        } else {
            ++edges_since_anchor;
            schedule_next();
        }
        return level;
    }

    // Stop after the next edge that reaches the level, or at once when already there
    void stop(bool high)
    {
        if (!running) return;
        if (level == high) {
            running = false;
        } else {
            stop_requested = true;
            stop_level = high;
        }
    }

    // Resume with the first edge now: rising when stopped low, falling when stopped high
    void resume(double now)
    {
        if (running) return;
        running = true;
        schedule_from(now);
    }

    // The scheduled edge keeps its time and the ones after it take the new period
    void set_frequency(double frequency)
    {
        anchor += edges_since_anchor * half_period;
        edges_since_anchor = 0;
        half_period = 0.5 / frequency;
    }

    void set_jitter(double rms, uint64_t seed)
    {
        jitter_rms = rms;
        generator.seed(seed);
        normal.reset();
    }
};

}  // namespace shrike
