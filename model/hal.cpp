// Bring-up HAL on the loop model
#include "hal.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>

#include "shrike_hal.h"

namespace shrike {

namespace {

Loop* bound = nullptr;
std::multimap<double, std::function<void(Loop&)>> actions;
std::vector<HalWrite> writes;

Loop& loop()
{
    // Abort rather than throw, since the caller is C
    if (!bound) {
        std::fprintf(stderr, "shrike_hal: used before hal_attach\n");
        std::abort();
    }
    return *bound;
}

// Run to the time, applying every action that falls due on the way
void advance(double time)
{
    while (!actions.empty() && actions.begin()->first <= time) {
        auto next = actions.begin();
        std::function<void(Loop&)> action = next->second;
        if (next->first > loop().now()) loop().run_until(next->first);
        actions.erase(next);
        action(loop());
    }
    if (time > loop().now()) loop().run_until(time);
}

}  // namespace

void hal_attach(Loop* target)
{
    bound = target;
    actions.clear();
    writes.clear();
}

void hal_at(double time, std::function<void(Loop&)> action) { actions.emplace(time, std::move(action)); }

const std::vector<HalWrite>& hal_writes() { return writes; }

}  // namespace shrike

// C interface
extern "C" {

uint32_t shrike_hal_read(uint32_t address)
{
    shrike::advance(shrike::loop().now());
    return shrike::loop().apb_read(address);
}

void shrike_hal_write(uint32_t address, uint32_t value)
{
    shrike::advance(shrike::loop().now());
    shrike::writes.push_back({shrike::loop().now(), address, value});
    shrike::loop().apb_write(address, value);
}

void shrike_hal_wait_us(uint32_t microseconds) { shrike::advance(shrike::loop().now() + microseconds * 1e-6); }

uint64_t shrike_hal_time_ns(void) { return static_cast<uint64_t>(std::floor(shrike::loop().now() * 1e9)); }

}
