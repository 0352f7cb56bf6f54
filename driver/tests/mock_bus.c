/* Register model of the schooner-clock block for the driver tests */
#include "mock_bus.h"

#include <string.h>

void mock_init(struct mock_bus *mock)
{
    memset(mock, 0, sizeof *mock);
    mock->regs[PLL_CTRL] = PLL_CTRL_DRIFT;
    mock->regs[PLL_DIVIDE] = 16;
    mock->regs[PLL_WIN_RANGE] = 128;
    mock->regs[PLL_WIN_BAND] = 256;
    mock->regs[PLL_WIN_FINE] = 256;
    mock->regs[PLL_WIN_FINE_LAST] = 512;
    mock->regs[PLL_GAIN] = 2 | (8 << 2) | (2 << 6) | (1 << 10);
    mock->regs[PLL_MARGIN] = 7;
    mock->regs[PLL_MANUAL] = 1 | (16 << 2) | (32 << 7);
    mock->lock_after = 3000;
    mock->fail_after = MOCK_NEVER;
    mock->silent_from = MOCK_NEVER;
    mock->refuse_address = MOCK_NEVER;
    mock->drop_address = MOCK_NEVER;
    mock->id = PLL_ID_VALUE;
}

/* sequencer */
static void advance(struct mock_bus *mock, unsigned cycles)
{
    unsigned since;

    mock->cycles += cycles;
    if (!mock->busy) {
        return;
    }
    since = mock->cycles - mock->started_at;
    if (mock->fail_after != MOCK_NEVER && since >= mock->fail_after) {
        mock->busy = 0;
        mock->failed = 1;
        mock->regs[PLL_CODES] = 3 | (31 << 2) | (60 << 7);
    } else if (mock->lock_after != MOCK_NEVER && since >= mock->lock_after) {
        mock->busy = 0;
        mock->locked = 1;
        mock->regs[PLL_CODES] = 1 | (17 << 2) | (29 << 7);
    }
}

static uint16_t status_word(const struct mock_bus *mock)
{
    if (mock->status_forcing) {
        return mock->status_forced;
    }
    return (uint16_t)((mock->locked ? PLL_STATUS_LOCK : 0u) | (mock->failed ? PLL_STATUS_CAL_FAIL : 0u)
                      | (mock->busy ? PLL_STATUS_BUSY : 0u));
}

static int legal(unsigned address, uint16_t data)
{
    unsigned shift_acq = (data >> PLL_GAIN_SHIFT_ACQ_SHIFT) & PLL_GAIN_SHIFT_ACQ_MASK;
    unsigned shift_trk = (data >> PLL_GAIN_SHIFT_TRK_SHIFT) & PLL_GAIN_SHIFT_TRK_MASK;

    switch (address) {
    case PLL_CTRL:
        return (data & (PLL_CTRL_START | PLL_CTRL_STOP)) != (PLL_CTRL_START | PLL_CTRL_STOP);
    case PLL_DIVIDE:
        return data % 2 == 0 && data >= PLL_N_MIN && data <= PLL_N_MAX;
    case PLL_WIN_RANGE:
    case PLL_WIN_BAND:
    case PLL_WIN_FINE:
    case PLL_WIN_FINE_LAST:
        return (data & PLL_WINDOW_MASK) != 0;
    case PLL_GAIN:
        return (data & PLL_GAIN_K_MASK) != 0 && shift_acq > shift_trk;
    case PLL_MARGIN:
        return (data & PLL_MARGIN_MASK) != 0 && (data & PLL_MARGIN_MASK) <= PLL_MARGIN_MAX;
    case PLL_MANUAL:
        return 1;
    default:
        return 0;
    }
}

static int mock_read(void *context, unsigned address, uint16_t *data)
{
    struct mock_bus *mock = (struct mock_bus *)context;

    mock->accesses++;
    if (mock->accesses >= mock->silent_from) {
        advance(mock, 8);
        return PLL_BUS_TIMEOUT;
    }
    advance(mock, PLL_ACCESS_CYCLES);
    switch (address) {
    case PLL_CTRL:
        *data = mock->regs[PLL_CTRL] & (uint16_t)~(PLL_CTRL_START | PLL_CTRL_STOP);
        return PLL_BUS_OK;
    case PLL_STATUS:
        *data = status_word(mock);
        return PLL_BUS_OK;
    case PLL_ID:
        *data = mock->id;
        return PLL_BUS_OK;
    default:
        if (address > PLL_CODES) {
            return PLL_BUS_REFUSED;
        }
        *data = mock->regs[address];
        return PLL_BUS_OK;
    }
}

static int mock_write(void *context, unsigned address, uint16_t data)
{
    struct mock_bus *mock = (struct mock_bus *)context;

    mock->accesses++;
    if (mock->accesses >= mock->silent_from) {
        advance(mock, 8);
        return PLL_BUS_TIMEOUT;
    }
    advance(mock, PLL_ACCESS_CYCLES);
    if (address == mock->refuse_address || !legal(address, data)) {
        return PLL_BUS_REFUSED;
    }
    mock->writes++;
    if (address == mock->drop_address) {
        return PLL_BUS_OK;
    }
    mock->regs[address] = data;

    /* control */
    if (address == PLL_CTRL && (data & PLL_CTRL_STOP)) {
        mock->busy = 0;
        mock->locked = 0;
        mock->failed = 0;
    }
    if (address == PLL_CTRL && (data & PLL_CTRL_START)) {
        mock->busy = 1;
        mock->locked = 0;
        mock->failed = 0;
        mock->started_at = mock->cycles;
        mock->starts++;
    }
    return PLL_BUS_OK;
}

static int mock_wait(void *context, unsigned cycles)
{
    advance((struct mock_bus *)context, cycles);
    return PLL_BUS_OK;
}

struct pll_bus mock_as_bus(struct mock_bus *mock)
{
    struct pll_bus bus;

    bus.context = mock;
    bus.read = mock_read;
    bus.write = mock_write;
    bus.wait_cycles = mock_wait;
    return bus;
}
