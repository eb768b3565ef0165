/* SHRIKE bring-up */
#ifndef SHRIKE_BRINGUP_H
#define SHRIKE_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register addresses */
#define SHRIKE_CTRL   0x00u
#define SHRIKE_DIV    0x04u
#define SHRIKE_ICP    0x08u
#define SHRIKE_BAND   0x0Cu
#define SHRIKE_STATUS 0x10u

/* CTRL */
#define SHRIKE_CTRL_ENABLE            (1u << 0)
#define SHRIKE_CTRL_GATE_REQUEST      (1u << 1)
#define SHRIKE_CTRL_BAND_OVERRIDE     (1u << 2)
#define SHRIKE_CTRL_LOCK_WINDOW_SHIFT 3u
#define SHRIKE_CTRL_LOCK_WINDOW_MASK  (3u << SHRIKE_CTRL_LOCK_WINDOW_SHIFT)

/* DIV */
#define SHRIKE_DIV_N_MASK 0x1Fu
#define SHRIKE_N_MIN      12u
#define SHRIKE_N_MAX      18u

/* ICP */
#define SHRIKE_ICP_BASE_SHIFT   0u
#define SHRIKE_ICP_BASE_MASK    0x3Fu
#define SHRIKE_ICP_SCALE_SHIFT  8u
#define SHRIKE_ICP_SCALE_MASK   0xFFu
#define SHRIKE_ICP_OFFSET_SHIFT 16u
#define SHRIKE_ICP_OFFSET_MASK  0x3Fu

/* ICP reset values, the fitted pump code rule */
#define SHRIKE_ICP_BASE_RESET   11u
#define SHRIKE_ICP_SCALE_RESET  14u
#define SHRIKE_ICP_OFFSET_RESET 17u

/* BAND */
#define SHRIKE_BAND_MASK 0x1Fu

/* STATUS, bits 1 to 4 sticky and cleared by writing 1 */
#define SHRIKE_STATUS_LOCKED     (1u << 0)
#define SHRIKE_STATUS_REF_LOST   (1u << 1)
#define SHRIKE_STATUS_FREQ_ERROR (1u << 2)
#define SHRIKE_STATUS_CAL_FAILED (1u << 3)
#define SHRIKE_STATUS_CFG_ERROR  (1u << 4)
#define SHRIKE_STATUS_STICKY     0x1Eu

/* Timing in microseconds */
#define SHRIKE_POLL_US          1u
#define SHRIKE_DISABLE_US       2u
#define SHRIKE_UNLOCK_US        5u
#define SHRIKE_LOCK_TIMEOUT_US  200u

enum shrike_result {
    SHRIKE_OK = 0,
    SHRIKE_ERR_ARGUMENT,
    SHRIKE_ERR_REGISTER,
    SHRIKE_ERR_TIMEOUT
};

enum shrike_state {
    SHRIKE_STATE_OFF,
    SHRIKE_STATE_RUNNING,
    SHRIKE_STATE_NO_REFERENCE,
    SHRIKE_STATE_FAILED
};

typedef void (*shrike_log_fn)(void *context, const char *line);

struct shrike_icp {
    unsigned base;
    unsigned scale;
    unsigned offset;
};

struct shrike_pll {
    shrike_log_fn log;
    void *log_context;
    struct shrike_icp icp;

    enum shrike_state state;
    unsigned n;
    unsigned band;
    unsigned pump_code;
    uint64_t lock_ns;
    uint64_t lost_at_ns;
    unsigned cal_failures;
    unsigned freq_errors;
    unsigned reference_losses;
};

void shrike_init(struct shrike_pll *pll, shrike_log_fn log, void *log_context);
int shrike_bringup(struct shrike_pll *pll, unsigned n);
int shrike_set_div(struct shrike_pll *pll, unsigned n);
int shrike_service(struct shrike_pll *pll);

unsigned shrike_pump_code(const struct shrike_icp *icp, unsigned n, unsigned band);
uint32_t shrike_icp_word(const struct shrike_icp *icp);
const char *shrike_result_name(int result);
const char *shrike_state_name(enum shrike_state state);

#ifdef __cplusplus
}
#endif

#endif
