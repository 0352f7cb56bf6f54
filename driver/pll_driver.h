/* Bring-up driver of the schooner-clock register block */
#ifndef PLL_DRIVER_H
#define PLL_DRIVER_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register word addresses */
#define PLL_CTRL          0x0u
#define PLL_DIVIDE        0x1u
#define PLL_WIN_RANGE     0x2u
#define PLL_WIN_BAND      0x3u
#define PLL_WIN_FINE      0x4u
#define PLL_WIN_FINE_LAST 0x5u
#define PLL_GAIN          0x6u
#define PLL_MARGIN        0x7u
#define PLL_MANUAL        0x8u
#define PLL_STATUS        0x9u
#define PLL_CODES         0xAu
#define PLL_ID            0xFu

#define PLL_ID_VALUE      0x5C10u

/* CTRL */
#define PLL_CTRL_START       (1u << 0)
#define PLL_CTRL_STOP        (1u << 1)
#define PLL_CTRL_MANUAL      (1u << 2)
#define PLL_CTRL_RANGE_FIXED (1u << 3)
#define PLL_CTRL_DRIFT       (1u << 4)

/* DIVIDE */
#define PLL_DIVIDE_N_MASK 0x1Fu
#define PLL_N_MIN         10u
#define PLL_N_MAX         16u

/* WIN_* */
#define PLL_WINDOW_MASK 0x3FFu

/* GAIN */
#define PLL_GAIN_K_SHIFT         0
#define PLL_GAIN_K_MASK          0x3u
#define PLL_GAIN_SHIFT_ACQ_SHIFT 2
#define PLL_GAIN_SHIFT_ACQ_MASK  0xFu
#define PLL_GAIN_SHIFT_TRK_SHIFT 6
#define PLL_GAIN_SHIFT_TRK_MASK  0xFu
#define PLL_GAIN_TRIM_SHIFT      10
#define PLL_GAIN_TRIM_MASK       0x3u

/* MARGIN */
#define PLL_MARGIN_MASK 0x3Fu
#define PLL_MARGIN_MAX  24u

/* MANUAL and CODES share one layout */
#define PLL_CODE_RANGE_SHIFT 0
#define PLL_CODE_RANGE_MASK  0x3u
#define PLL_CODE_BAND_SHIFT  2
#define PLL_CODE_BAND_MASK   0x1Fu
#define PLL_CODE_FINE_SHIFT  7
#define PLL_CODE_FINE_MASK   0x3Fu

/* STATUS */
#define PLL_STATUS_LOCK         (1u << 0)
#define PLL_STATUS_LOSS_OF_LOCK (1u << 1)
#define PLL_STATUS_CAL_FAIL     (1u << 2)
#define PLL_STATUS_BUSY         (1u << 3)
#define PLL_STATUS_TRACKING     (1u << 4)
#define PLL_STATUS_STATE_SHIFT  5
#define PLL_STATUS_STATE_MASK   0xFu

/* Reference cycles of one bus access: the strobe, then the response */
#define PLL_ACCESS_CYCLES 2u

/* Reference cycles between two reads of STATUS while waiting for lock */
#define PLL_POLL_CYCLES 16u

/* Results of the driver's calls; every failure has its own code */
enum pll_error {
    PLL_OK = 0,
    PLL_ERR_ARGUMENT = -1,
    PLL_ERR_BUS_TIMEOUT = -2,
    PLL_ERR_BUS = -3,
    PLL_ERR_WRITE_REFUSED = -4,
    PLL_ERR_READ_REFUSED = -5,
    PLL_ERR_ID = -6,
    PLL_ERR_LOCK_TIMEOUT = -7,
    PLL_ERR_CAL_FAIL = -8,
    PLL_ERR_LOSS_OF_LOCK = -9,
    PLL_ERR_STATE = -10,
    PLL_ERR_READBACK = -11
};

/* Outcome of one bus access, as the bus callbacks return it */
enum pll_bus_status {
    PLL_BUS_OK = 0,
    PLL_BUS_REFUSED = 1,
    PLL_BUS_TIMEOUT = 2,
    PLL_BUS_FAULT = 3
};

/* The bus: each access is one strobe and its response; wait_cycles lets reference cycles pass */
struct pll_bus {
    void *context;
    int (*read)(void *context, unsigned address, uint16_t *data);
    int (*write)(void *context, unsigned address, uint16_t data);
    int (*wait_cycles)(void *context, unsigned cycles);
};

struct pll_config {
    unsigned n;
    unsigned k;
    unsigned shift_acq;
    unsigned shift_trk;
    unsigned trim;
    unsigned win_range;
    unsigned win_band;
    unsigned win_fine;
    unsigned win_fine_last;
    unsigned margin;
    unsigned manual_range;
    unsigned manual_band;
    unsigned manual_fine;
    int manual;
    int range_fixed;
    int drift;
};

struct pll_codes {
    unsigned range;
    unsigned band;
    unsigned fine;
};

/* Where a failed call stopped, for the report */
struct pll_trace {
    unsigned address;
    uint16_t status;
    unsigned cycles;
};

void pll_config_defaults(struct pll_config *config);
int pll_check_config(const struct pll_config *config);

int pll_read(const struct pll_bus *bus, unsigned address, uint16_t *data, struct pll_trace *trace);
int pll_write(const struct pll_bus *bus, unsigned address, uint16_t data, struct pll_trace *trace);

int pll_check_id(const struct pll_bus *bus, struct pll_trace *trace);
int pll_stop(const struct pll_bus *bus, struct pll_trace *trace);
int pll_configure(const struct pll_bus *bus, const struct pll_config *config, struct pll_trace *trace);
int pll_start(const struct pll_bus *bus, const struct pll_config *config, struct pll_trace *trace);
int pll_wait_lock(const struct pll_bus *bus, unsigned timeout_cycles, unsigned poll_cycles,
                  struct pll_trace *trace);
int pll_read_codes(const struct pll_bus *bus, struct pll_codes *codes, struct pll_trace *trace);
int pll_bringup(const struct pll_bus *bus, const struct pll_config *config, unsigned timeout_cycles,
                struct pll_codes *codes, struct pll_trace *trace);
int pll_change_divide(const struct pll_bus *bus, unsigned n, unsigned timeout_cycles, struct pll_codes *codes,
                      struct pll_trace *trace);

const char *pll_error_name(int error);

#ifdef __cplusplus
}
#endif

#endif
