// Bring-up HAL on the loop model
#pragma once

#include <cstdint>
#include <functional>
#include <vector>

#include "loop.h"

namespace shrike {

struct HalWrite {
    double time;
    uint32_t address;
    uint32_t data;
};

// Route the C HAL (sw/shrike_hal.h) to this loop, forgetting earlier actions and writes
void hal_attach(Loop* loop);

// Run an action on the loop when simulated time reaches the given time, in seconds
void hal_at(double time, std::function<void(Loop&)> action);

// Every register write through the HAL since hal_attach
const std::vector<HalWrite>& hal_writes();

}  // namespace shrike
