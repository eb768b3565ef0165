/* SHRIKE host access */
#ifndef SHRIKE_HAL_H
#define SHRIKE_HAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* APB register access by byte address */
uint32_t shrike_hal_read(uint32_t address);
void shrike_hal_write(uint32_t address, uint32_t value);

/* Time */
void shrike_hal_wait_us(uint32_t microseconds);
uint64_t shrike_hal_time_ns(void);

#ifdef __cplusplus
}
#endif

#endif
