/* Bring-up driver of the schooner-clock register block */
#include "pll_driver.h"

#include <stddef.h>

static int bus_valid(const struct pll_bus *bus)
{
    return bus != NULL && bus->read != NULL && bus->write != NULL && bus->wait_cycles != NULL;
}

static void note(struct pll_trace *trace, unsigned address)
{
    if (trace != NULL) {
        trace->address = address;
    }
}

static int bus_error(int status, int refused)
{
    switch (status) {
    case PLL_BUS_OK:
        return PLL_OK;
    case PLL_BUS_REFUSED:
        return refused;
    case PLL_BUS_TIMEOUT:
        return PLL_ERR_BUS_TIMEOUT;
    default:
        return PLL_ERR_BUS;
    }
}

void pll_config_defaults(struct pll_config *config)
{
    if (config == NULL) {
        return;
    }
    config->n = 16;
    config->k = 2;
    config->shift_acq = 8;
    config->shift_trk = 2;
    config->trim = 1;
    config->win_range = 128;
    config->win_band = 256;
    config->win_fine = 256;
    config->win_fine_last = 512;
    config->margin = 7;
    config->manual_range = 1;
    config->manual_band = 16;
    config->manual_fine = 32;
    config->manual = 0;
    config->range_fixed = 0;
    config->drift = 1;
}

static int window_valid(unsigned window)
{
    return window >= 1 && window <= PLL_WINDOW_MASK;
}

int pll_check_config(const struct pll_config *config)
{
    if (config == NULL) {
        return PLL_ERR_ARGUMENT;
    }

    /* divider */
    if (config->n % 2 != 0 || config->n < PLL_N_MIN || config->n > PLL_N_MAX) {
        return PLL_ERR_ARGUMENT;
    }

    /* gains and trim */
    if (config->k == 0 || config->k > PLL_GAIN_K_MASK) {
        return PLL_ERR_ARGUMENT;
    }
    if (config->shift_acq > PLL_GAIN_SHIFT_ACQ_MASK || config->shift_trk > PLL_GAIN_SHIFT_TRK_MASK
        || config->shift_acq <= config->shift_trk) {
        return PLL_ERR_ARGUMENT;
    }
    if (config->trim > PLL_GAIN_TRIM_MASK) {
        return PLL_ERR_ARGUMENT;
    }

    /* windows and margin */
    if (!window_valid(config->win_range) || !window_valid(config->win_band)
        || !window_valid(config->win_fine) || !window_valid(config->win_fine_last)) {
        return PLL_ERR_ARGUMENT;
    }
    if (config->margin == 0 || config->margin > PLL_MARGIN_MAX) {
        return PLL_ERR_ARGUMENT;
    }

    /* manual codes */
    if (config->manual_range > PLL_CODE_RANGE_MASK || config->manual_band > PLL_CODE_BAND_MASK
        || config->manual_fine > PLL_CODE_FINE_MASK) {
        return PLL_ERR_ARGUMENT;
    }
    return PLL_OK;
}

int pll_read(const struct pll_bus *bus, unsigned address, uint16_t *data, struct pll_trace *trace)
{
    int error;

    if (!bus_valid(bus) || data == NULL || address > 0xFu) {
        return PLL_ERR_ARGUMENT;
    }
    error = bus_error(bus->read(bus->context, address, data), PLL_ERR_READ_REFUSED);
    if (error != PLL_OK) {
        note(trace, address);
    }
    return error;
}

int pll_write(const struct pll_bus *bus, unsigned address, uint16_t data, struct pll_trace *trace)
{
    int error;

    if (!bus_valid(bus) || address > 0xFu) {
        return PLL_ERR_ARGUMENT;
    }
    error = bus_error(bus->write(bus->context, address, data), PLL_ERR_WRITE_REFUSED);
    if (error != PLL_OK) {
        note(trace, address);
    }
    return error;
}

/* A write that the block took but that reads back changed is a fault of the block */
static int write_checked(const struct pll_bus *bus, unsigned address, uint16_t data, struct pll_trace *trace)
{
    uint16_t readback = 0;
    int error;

    error = pll_write(bus, address, data, trace);
    if (error != PLL_OK) {
        return error;
    }
    error = pll_read(bus, address, &readback, trace);
    if (error != PLL_OK) {
        return error;
    }
    if (readback != data) {
        note(trace, address);
        return PLL_ERR_READBACK;
    }
    return PLL_OK;
}

int pll_check_id(const struct pll_bus *bus, struct pll_trace *trace)
{
    uint16_t id = 0;
    int error;

    error = pll_read(bus, PLL_ID, &id, trace);
    if (error != PLL_OK) {
        return error;
    }
    if (id != PLL_ID_VALUE) {
        note(trace, PLL_ID);
        return PLL_ERR_ID;
    }
    return PLL_OK;
}

int pll_stop(const struct pll_bus *bus, struct pll_trace *trace)
{
    return pll_write(bus, PLL_CTRL, (uint16_t)PLL_CTRL_STOP, trace);
}

int pll_configure(const struct pll_bus *bus, const struct pll_config *config, struct pll_trace *trace)
{
    unsigned gain;
    unsigned manual;
    int error;

    error = pll_check_config(config);
    if (error != PLL_OK || !bus_valid(bus)) {
        return PLL_ERR_ARGUMENT;
    }

    /* divider */
    error = write_checked(bus, PLL_DIVIDE, (uint16_t)config->n, trace);
    if (error != PLL_OK) {
        return error;
    }

    /* count windows */
    error = write_checked(bus, PLL_WIN_RANGE, (uint16_t)config->win_range, trace);
    if (error == PLL_OK) {
        error = write_checked(bus, PLL_WIN_BAND, (uint16_t)config->win_band, trace);
    }
    if (error == PLL_OK) {
        error = write_checked(bus, PLL_WIN_FINE, (uint16_t)config->win_fine, trace);
    }
    if (error == PLL_OK) {
        error = write_checked(bus, PLL_WIN_FINE_LAST, (uint16_t)config->win_fine_last, trace);
    }
    if (error != PLL_OK) {
        return error;
    }

    /* gains and trim */
    gain = (config->k << PLL_GAIN_K_SHIFT) | (config->shift_acq << PLL_GAIN_SHIFT_ACQ_SHIFT)
        | (config->shift_trk << PLL_GAIN_SHIFT_TRK_SHIFT) | (config->trim << PLL_GAIN_TRIM_SHIFT);
    error = write_checked(bus, PLL_GAIN, (uint16_t)gain, trace);
    if (error != PLL_OK) {
        return error;
    }

    /* fine accept margin */
    error = write_checked(bus, PLL_MARGIN, (uint16_t)config->margin, trace);
    if (error != PLL_OK) {
        return error;
    }

    /* manual codes */
    manual = (config->manual_range << PLL_CODE_RANGE_SHIFT) | (config->manual_band << PLL_CODE_BAND_SHIFT)
        | (config->manual_fine << PLL_CODE_FINE_SHIFT);
    return write_checked(bus, PLL_MANUAL, (uint16_t)manual, trace);
}

int pll_start(const struct pll_bus *bus, const struct pll_config *config, struct pll_trace *trace)
{
    unsigned ctrl = PLL_CTRL_START;

    if (pll_check_config(config) != PLL_OK || !bus_valid(bus)) {
        return PLL_ERR_ARGUMENT;
    }
    if (config->manual) {
        ctrl |= PLL_CTRL_MANUAL;
    }
    if (config->range_fixed) {
        ctrl |= PLL_CTRL_RANGE_FIXED;
    }
    if (config->drift) {
        ctrl |= PLL_CTRL_DRIFT;
    }
    return pll_write(bus, PLL_CTRL, (uint16_t)ctrl, trace);
}

/* Judge one STATUS word read after a start: done, failed, or still calibrating */
static int judge_status(uint16_t status, int *done)
{
    int lock = (status & PLL_STATUS_LOCK) != 0;
    int cal_fail = (status & PLL_STATUS_CAL_FAIL) != 0;

    *done = 1;
    if (lock && cal_fail) {
        return PLL_ERR_STATE;
    }
    if (cal_fail) {
        return PLL_ERR_CAL_FAIL;
    }
    if (status & PLL_STATUS_LOSS_OF_LOCK) {
        return PLL_ERR_LOSS_OF_LOCK;
    }
    if (lock) {
        return PLL_OK;
    }

    /* Neither busy nor finished: the sequencer was stopped or never started. */
    if (!(status & PLL_STATUS_BUSY)) {
        return PLL_ERR_STATE;
    }
    *done = 0;
    return PLL_OK;
}

int pll_wait_lock(const struct pll_bus *bus, unsigned timeout_cycles, unsigned poll_cycles,
                  struct pll_trace *trace)
{
    unsigned elapsed = 0;
    uint16_t status = 0;
    int done = 0;
    int error;

    if (!bus_valid(bus) || timeout_cycles == 0 || poll_cycles == 0) {
        return PLL_ERR_ARGUMENT;
    }
    for (;;) {
        /* status */
        error = pll_read(bus, PLL_STATUS, &status, trace);
        elapsed += PLL_ACCESS_CYCLES;
        if (trace != NULL) {
            trace->status = status;
            trace->cycles = elapsed;
        }
        if (error != PLL_OK) {
            return error;
        }
        error = judge_status(status, &done);
        if (done) {
            if (error != PLL_OK) {
                note(trace, PLL_STATUS);
            }
            return error;
        }

        /* time-out */
        if (elapsed + poll_cycles + PLL_ACCESS_CYCLES > timeout_cycles) {
            note(trace, PLL_STATUS);
            return PLL_ERR_LOCK_TIMEOUT;
        }
        error = bus_error(bus->wait_cycles(bus->context, poll_cycles), PLL_ERR_BUS);
        if (error != PLL_OK) {
            note(trace, PLL_STATUS);
            return error;
        }
        elapsed += poll_cycles;
    }
}

int pll_read_codes(const struct pll_bus *bus, struct pll_codes *codes, struct pll_trace *trace)
{
    uint16_t word = 0;
    int error;

    if (codes == NULL) {
        return PLL_ERR_ARGUMENT;
    }
    error = pll_read(bus, PLL_CODES, &word, trace);
    if (error != PLL_OK) {
        return error;
    }
    codes->range = (word >> PLL_CODE_RANGE_SHIFT) & PLL_CODE_RANGE_MASK;
    codes->band = (word >> PLL_CODE_BAND_SHIFT) & PLL_CODE_BAND_MASK;
    codes->fine = (word >> PLL_CODE_FINE_SHIFT) & PLL_CODE_FINE_MASK;
    return PLL_OK;
}

int pll_bringup(const struct pll_bus *bus, const struct pll_config *config, unsigned timeout_cycles,
                struct pll_codes *codes, struct pll_trace *trace)
{
    int outcome;
    int error;

    if (pll_check_config(config) != PLL_OK || !bus_valid(bus) || codes == NULL || timeout_cycles == 0) {
        return PLL_ERR_ARGUMENT;
    }

    /* identify */
    error = pll_check_id(bus, trace);
    if (error != PLL_OK) {
        return error;
    }

    /* configure from reset */
    error = pll_stop(bus, trace);
    if (error != PLL_OK) {
        return error;
    }
    error = pll_configure(bus, config, trace);
    if (error != PLL_OK) {
        return error;
    }

    /* calibrate */
    error = pll_start(bus, config, trace);
    if (error != PLL_OK) {
        return error;
    }
    outcome = pll_wait_lock(bus, timeout_cycles, PLL_POLL_CYCLES, trace);
    if (outcome != PLL_OK && outcome != PLL_ERR_CAL_FAIL && outcome != PLL_ERR_LOCK_TIMEOUT) {
        return outcome;
    }

    /* On a calibration fail CODES shows the last probed codes, and after a time-out the codes reached. */
    error = pll_read_codes(bus, codes, trace);
    if (error != PLL_OK) {
        return error;
    }
    return outcome;
}

/* A new N while running restarts the search from the range step; lock drops with no loss-of-lock */
int pll_change_divide(const struct pll_bus *bus, unsigned n, unsigned timeout_cycles, struct pll_codes *codes,
                      struct pll_trace *trace)
{
    int outcome;
    int error;

    if (n % 2 != 0 || n < PLL_N_MIN || n > PLL_N_MAX || !bus_valid(bus) || codes == NULL || timeout_cycles == 0) {
        return PLL_ERR_ARGUMENT;
    }

    /* divider */
    error = write_checked(bus, PLL_DIVIDE, (uint16_t)n, trace);
    if (error != PLL_OK) {
        return error;
    }

    /* lock again */
    outcome = pll_wait_lock(bus, timeout_cycles, PLL_POLL_CYCLES, trace);
    if (outcome != PLL_OK && outcome != PLL_ERR_CAL_FAIL && outcome != PLL_ERR_LOCK_TIMEOUT) {
        return outcome;
    }
    error = pll_read_codes(bus, codes, trace);
    if (error != PLL_OK) {
        return error;
    }
    return outcome;
}

const char *pll_error_name(int error)
{
    switch (error) {
    case PLL_OK:
        return "ok";
    case PLL_ERR_ARGUMENT:
        return "bad argument";
    case PLL_ERR_BUS_TIMEOUT:
        return "bus time-out";
    case PLL_ERR_BUS:
        return "bus fault";
    case PLL_ERR_WRITE_REFUSED:
        return "write refused";
    case PLL_ERR_READ_REFUSED:
        return "read refused";
    case PLL_ERR_ID:
        return "wrong ID";
    case PLL_ERR_LOCK_TIMEOUT:
        return "lock time-out";
    case PLL_ERR_CAL_FAIL:
        return "calibration failed";
    case PLL_ERR_LOSS_OF_LOCK:
        return "loss of lock";
    case PLL_ERR_STATE:
        return "bad state";
    case PLL_ERR_READBACK:
        return "readback differs";
    default:
        return "unknown error";
    }
}
