/* SHRIKE bring-up */
#include "shrike_bringup.h"

#include <stdarg.h>
#include <stdio.h>

#include "shrike_hal.h"

#define LINE_LENGTH 160

static void say(const struct shrike_pll *pll, const char *format, ...)
{
    char line[LINE_LENGTH];
    uint64_t now = shrike_hal_time_ns();
    int used;
    va_list arguments;

    if (pll->log == NULL) {
        return;
    }
    used = snprintf(line, sizeof line, "[%4lu.%02lu us] ", (unsigned long)(now / 1000u),
                    (unsigned long)(now % 1000u / 10u));
    if (used < 0 || (size_t)used >= sizeof line) {
        return;
    }
    va_start(arguments, format);
    vsnprintf(line + used, sizeof line - (size_t)used, format, arguments);
    va_end(arguments);
    pll->log(pll->log_context, line);
}

static unsigned microseconds(uint64_t nanoseconds)
{
    return (unsigned)((nanoseconds + 500u) / 1000u);
}

static uint32_t read_status(void)
{
    return shrike_hal_read(SHRIKE_STATUS);
}

static void clear_status(uint32_t bits)
{
    shrike_hal_write(SHRIKE_STATUS, bits & SHRIKE_STATUS_STICKY);
}

unsigned shrike_pump_code(const struct shrike_icp *icp, unsigned n, unsigned band)
{
    unsigned long code = icp->base + ((unsigned long)icp->scale * n * (icp->offset + band) >> 10);

    if (code < 1u) {
        code = 1u;
    }
    if (code > 63u) {
        code = 63u;
    }
    return (unsigned)code;
}

uint32_t shrike_icp_word(const struct shrike_icp *icp)
{
    return (icp->base & SHRIKE_ICP_BASE_MASK) << SHRIKE_ICP_BASE_SHIFT |
           (icp->scale & SHRIKE_ICP_SCALE_MASK) << SHRIKE_ICP_SCALE_SHIFT |
           (icp->offset & SHRIKE_ICP_OFFSET_MASK) << SHRIKE_ICP_OFFSET_SHIFT;
}

const char *shrike_result_name(int result)
{
    switch (result) {
    case SHRIKE_OK:
        return "ok";
    case SHRIKE_ERR_ARGUMENT:
        return "bad argument";
    case SHRIKE_ERR_REGISTER:
        return "register error";
    case SHRIKE_ERR_TIMEOUT:
        return "timeout";
    default:
        return "unknown";
    }
}

const char *shrike_state_name(enum shrike_state state)
{
    switch (state) {
    case SHRIKE_STATE_OFF:
        return "off";
    case SHRIKE_STATE_RUNNING:
        return "running";
    case SHRIKE_STATE_NO_REFERENCE:
        return "no reference";
    case SHRIKE_STATE_FAILED:
        return "failed";
    default:
        return "unknown";
    }
}

void shrike_init(struct shrike_pll *pll, shrike_log_fn log, void *log_context)
{
    pll->log = log;
    pll->log_context = log_context;
    pll->icp.base = SHRIKE_ICP_BASE_RESET;
    pll->icp.scale = SHRIKE_ICP_SCALE_RESET;
    pll->icp.offset = SHRIKE_ICP_OFFSET_RESET;
    pll->state = SHRIKE_STATE_OFF;
    pll->n = 0;
    pll->band = 0;
    pll->pump_code = 0;
    pll->lock_ns = 0;
    pll->lost_at_ns = 0;
    pll->cal_failures = 0;
    pll->freq_errors = 0;
    pll->reference_losses = 0;
}

/* Poll STATUS until locked, reporting every sticky event on the way. The hardware retries a
   failed calibration every 64 us and reruns the search after a failed acquisition, so both
   are cleared and the wait goes on until the timeout. */
static int wait_lock(struct shrike_pll *pll, uint64_t since, const char *event)
{
    uint64_t start = shrike_hal_time_ns();
    uint64_t deadline = start + (uint64_t)SHRIKE_LOCK_TIMEOUT_US * 1000u;
    int missing = 0;

    say(pll, "wait for STATUS.locked, timeout %u us", SHRIKE_LOCK_TIMEOUT_US);
    for (;;) {
        uint32_t status = read_status();

        if (status & SHRIKE_STATUS_CAL_FAILED) {
            unsigned band = shrike_hal_read(SHRIKE_BAND) & SHRIKE_BAND_MASK;
            pll->cal_failures++;
            say(pll, "cal_failed %u: best band %u is more than 6%% from N fref, the hardware retries in 64 us",
                pll->cal_failures, band);
            clear_status(SHRIKE_STATUS_CAL_FAILED);
        }

        if (status & SHRIKE_STATUS_FREQ_ERROR) {
            pll->freq_errors++;
            say(pll, "freq_error %u: the hardware relocks or searches again", pll->freq_errors);
            clear_status(SHRIKE_STATUS_FREQ_ERROR);
        }

        /* A lost reference keeps setting the flag, so clearing it shows when it returns */
        if (status & SHRIKE_STATUS_REF_LOST) {
            if (!missing) {
                say(pll, "ref_lost while waiting for lock");
            }
            missing = 1;
            clear_status(SHRIKE_STATUS_REF_LOST);
        } else if (missing) {
            say(pll, "reference back");
            missing = 0;
        }

        if ((status & SHRIKE_STATUS_LOCKED) && !(status & SHRIKE_STATUS_REF_LOST)) {
            pll->lock_ns = shrike_hal_time_ns() - since;
            pll->band = shrike_hal_read(SHRIKE_BAND) & SHRIKE_BAND_MASK;
            pll->pump_code = shrike_pump_code(&pll->icp, pll->n, pll->band);
            say(pll, "locked %u us after %s: N = %u, band %u, pump code %u", microseconds(pll->lock_ns), event,
                pll->n, pll->band, pll->pump_code);
            return SHRIKE_OK;
        }

        if (shrike_hal_time_ns() >= deadline) {
            say(pll, "timeout: no lock %u us after %s, STATUS 0x%02lx", microseconds(shrike_hal_time_ns() - since),
                event, (unsigned long)status);
            return SHRIKE_ERR_TIMEOUT;
        }
        shrike_hal_wait_us(SHRIKE_POLL_US);
    }
}

static void open_gate(struct shrike_pll *pll)
{
    uint32_t status;

    shrike_hal_write(SHRIKE_CTRL, SHRIKE_CTRL_ENABLE | SHRIKE_CTRL_GATE_REQUEST);
    status = read_status();
    say(pll, "gate_request raised, STATUS 0x%02lx", (unsigned long)status);
    pll->state = SHRIKE_STATE_RUNNING;
}

/* Leave the block disabled with the gate closed */
static int give_up(struct shrike_pll *pll, int result)
{
    shrike_hal_write(SHRIKE_CTRL, 0);
    pll->state = SHRIKE_STATE_FAILED;
    say(pll, "bring-up stopped (%s): CTRL cleared, gate closed", shrike_result_name(result));
    return result;
}

static int check_n(const struct shrike_pll *pll, unsigned n)
{
    if (n < SHRIKE_N_MIN || n > SHRIKE_N_MAX) {
        say(pll, "N = %u is outside %u to %u, nothing written", n, SHRIKE_N_MIN, SHRIKE_N_MAX);
        return SHRIKE_ERR_ARGUMENT;
    }
    return SHRIKE_OK;
}

static int program_div(struct shrike_pll *pll, unsigned n)
{
    uint32_t div;
    uint32_t status;

    shrike_hal_write(SHRIKE_DIV, n);
    div = shrike_hal_read(SHRIKE_DIV) & SHRIKE_DIV_N_MASK;
    status = read_status();
    if (div != n || (status & SHRIKE_STATUS_CFG_ERROR)) {
        say(pll, "DIV reads %lu after writing %u, STATUS 0x%02lx", (unsigned long)div, n, (unsigned long)status);
        return SHRIKE_ERR_REGISTER;
    }
    pll->n = n;
    say(pll, "DIV = %u (%u MHz from 50 MHz)", n, n * 50u);
    return SHRIKE_OK;
}

int shrike_bringup(struct shrike_pll *pll, unsigned n)
{
    uint32_t word = shrike_icp_word(&pll->icp);
    uint32_t readback;
    uint32_t status;
    uint64_t enabled;
    int result;

    say(pll, "bring-up at N = %u", n);
    result = check_n(pll, n);
    if (result != SHRIKE_OK) {
        return result;
    }

    /* Disable, which closes the gate and parks the pump, then clear the sticky flags */
    shrike_hal_write(SHRIKE_CTRL, 0);
    shrike_hal_wait_us(SHRIKE_DISABLE_US);
    clear_status(SHRIKE_STATUS_STICKY);
    status = read_status();
    pll->state = SHRIKE_STATE_OFF;
    say(pll, "reset: CTRL = 0, sticky flags cleared, STATUS 0x%02lx", (unsigned long)status);

    /* Program DIV and ICP */
    result = program_div(pll, n);
    if (result != SHRIKE_OK) {
        return give_up(pll, result);
    }
    shrike_hal_write(SHRIKE_ICP, word);
    readback = shrike_hal_read(SHRIKE_ICP);
    if (readback != word) {
        say(pll, "ICP reads 0x%06lx after writing 0x%06lx", (unsigned long)readback, (unsigned long)word);
        return give_up(pll, SHRIKE_ERR_REGISTER);
    }
    say(pll, "ICP = 0x%06lx (base %u, scale %u, band offset %u)", (unsigned long)word, pll->icp.base,
        pll->icp.scale, pll->icp.offset);

    /* Enable with the gate held closed until lock */
    shrike_hal_write(SHRIKE_CTRL, SHRIKE_CTRL_ENABLE);
    enabled = shrike_hal_time_ns();
    say(pll, "enable: CTRL = 0x%02x, gate_request low", SHRIKE_CTRL_ENABLE);

    result = wait_lock(pll, enabled, "enable");
    if (result != SHRIKE_OK) {
        return give_up(pll, result);
    }
    open_gate(pll);
    return SHRIKE_OK;
}

/* Relock after an event with the registers kept, then a whole bring-up if that fails */
static int relock(struct shrike_pll *pll, uint64_t since, const char *event)
{
    int result = wait_lock(pll, since, event);

    if (result == SHRIKE_OK) {
        open_gate(pll);
        return SHRIKE_OK;
    }
    say(pll, "no relock, bring-up runs again");
    return shrike_bringup(pll, pll->n);
}

int shrike_set_div(struct shrike_pll *pll, unsigned n)
{
    uint64_t written;
    uint64_t deadline;
    int result;

    if (pll->state != SHRIKE_STATE_RUNNING) {
        return shrike_bringup(pll, n);
    }
    result = check_n(pll, n);
    if (result != SHRIKE_OK) {
        return result;
    }

    /* Drop the gate request first, so that the gate reopens only when this routine asks */
    say(pll, "DIV change from N = %u to %u: gate_request dropped", pll->n, n);
    shrike_hal_write(SHRIKE_CTRL, SHRIKE_CTRL_ENABLE);
    result = program_div(pll, n);
    if (result != SHRIKE_OK) {
        return give_up(pll, result);
    }
    written = shrike_hal_time_ns();

    /* STATUS.locked still shows the old lock until the write reaches the sequencer */
    deadline = written + (uint64_t)SHRIKE_UNLOCK_US * 1000u;
    while (read_status() & SHRIKE_STATUS_LOCKED) {
        if (shrike_hal_time_ns() >= deadline) {
            say(pll, "STATUS.locked still set %u us after the DIV write", SHRIKE_UNLOCK_US);
            return give_up(pll, SHRIKE_ERR_TIMEOUT);
        }
        shrike_hal_wait_us(SHRIKE_POLL_US);
    }
    say(pll, "lock released, the hardware searches at N = %u", n);

    return relock(pll, written, "the DIV write");
}

int shrike_service(struct shrike_pll *pll)
{
    uint32_t status;

    if (pll->state == SHRIKE_STATE_RUNNING) {
        status = read_status();

        /* Keep the gate closed through the loss and after the return until this routine has seen the lock */
        if (status & SHRIKE_STATUS_REF_LOST) {
            shrike_hal_write(SHRIKE_CTRL, SHRIKE_CTRL_ENABLE);
            pll->reference_losses++;
            pll->lost_at_ns = shrike_hal_time_ns();
            pll->state = SHRIKE_STATE_NO_REFERENCE;
            say(pll, "ref_lost: STATUS 0x%02lx, gate_request dropped, waiting for the reference",
                (unsigned long)status);
            return SHRIKE_OK;
        }

        if ((status & SHRIKE_STATUS_FREQ_ERROR) || !(status & SHRIKE_STATUS_LOCKED)) {
            uint64_t seen = shrike_hal_time_ns();
            shrike_hal_write(SHRIKE_CTRL, SHRIKE_CTRL_ENABLE);
            if (status & SHRIKE_STATUS_FREQ_ERROR) {
                pll->freq_errors++;
                clear_status(SHRIKE_STATUS_FREQ_ERROR);
            }
            say(pll, "%s in lock: STATUS 0x%02lx, gate_request dropped",
                (status & SHRIKE_STATUS_FREQ_ERROR) ? "freq_error" : "lock lost", (unsigned long)status);
            return relock(pll, seen, "the lock was lost");
        }
        return SHRIKE_OK;
    }

    if (pll->state == SHRIKE_STATE_NO_REFERENCE) {
        clear_status(SHRIKE_STATUS_REF_LOST);
        status = read_status();
        if (status & SHRIKE_STATUS_REF_LOST) {
            return SHRIKE_OK;
        }
        say(pll, "reference back %u us after ref_lost, STATUS 0x%02lx", microseconds(shrike_hal_time_ns() -
            pll->lost_at_ns), (unsigned long)status);
        return relock(pll, shrike_hal_time_ns(), "the reference returned");
    }
    return SHRIKE_OK;
}
