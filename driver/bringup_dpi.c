/* DPI side of the bring-up top's bus master (simulation only) */
#define _XOPEN_SOURCE 600

#include "pll_driver.h"

#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

/* Polling time-out: 40 us of the 250 MHz reference */
#define TIMEOUT_CYCLES 10000u

/* Edges after por falls before the first access, for the block's reset synchroniser */
#define RESET_RELEASE_CYCLES 8u

/* Edges a strobe may wait for pready; the bus answers on the second */
#define RESPONSE_CYCLES 4u

/* driver coroutine stack */
#define STACK_WORDS 16384

#ifdef __cplusplus
extern "C" {
#endif
void bringup_edge(int straps, char restart, char pready, char perr, int prdata, char *pwrite, char *pread,
                  char *paddr, int *pwdata, char *done, char *result);
#ifdef __cplusplus
}
#endif

enum strobe {
    STROBE_NONE,
    STROBE_READ,
    STROBE_WRITE
};

/* The driver's state is the library's own, so a deck holds one bringup instance. */
static struct {
    ucontext_t simulator;
    ucontext_t driver;
    int running;
    unsigned straps;
    unsigned cycle;
    int trace;

    /* the strobe of this edge */
    int strobe;
    unsigned address;
    unsigned data;

    /* the response seen at this edge */
    int pready;
    int perr;
    unsigned prdata;

    int done;
    int result;
} shim;

static long stack[STACK_WORDS];

static void yield_edge(void)
{
    swapcontext(&shim.driver, &shim.simulator);
}

/* Issue a strobe and wait for its response; the first edge after it cannot carry one. */
static int bus_access(int strobe, unsigned address, unsigned data, uint16_t *read_data)
{
    unsigned waited;

    shim.strobe = strobe;
    shim.address = address;
    shim.data = data;
    yield_edge();
    shim.strobe = STROBE_NONE;
    if (shim.pready) {
        return PLL_BUS_FAULT;
    }
    for (waited = 1; waited < RESPONSE_CYCLES; waited++) {
        yield_edge();
        if (shim.pready) {
            if (read_data != NULL) {
                *read_data = (uint16_t)shim.prdata;
            }
            return shim.perr ? PLL_BUS_REFUSED : PLL_BUS_OK;
        }
    }
    return PLL_BUS_TIMEOUT;
}

static void report_access(const char *kind, unsigned address, unsigned data, int status)
{
    static const char *const names[] = {"ok", "refused", "no response", "fault"};

    if (shim.trace) {
        printf("bringup: cycle %u %s 0x%X 0x%04X %s\n", shim.cycle, kind, address, data, names[status & 3]);
        fflush(stdout);
    }
}

static int bus_read(void *context, unsigned address, uint16_t *data)
{
    int status;

    (void)context;
    *data = 0;
    status = bus_access(STROBE_READ, address, 0, data);
    report_access("read", address, *data, status);
    return status;
}

static int bus_write(void *context, unsigned address, uint16_t data)
{
    int status;

    (void)context;
    status = bus_access(STROBE_WRITE, address, data, NULL);
    report_access("write", address, data, status);
    return status;
}

static int bus_wait(void *context, unsigned cycles)
{
    (void)context;
    while (cycles-- > 0) {
        yield_edge();
    }
    return PLL_BUS_OK;
}

static unsigned field(unsigned word, unsigned shift, unsigned width)
{
    return (word >> shift) & ((1u << width) - 1u);
}

/* What the driver does after its start, from straps 23:21 */
enum sequence {
    SEQUENCE_NONE,
    SEQUENCE_NEW_N,
    SEQUENCE_STOP_IN_BAND
};

/* The new N of SEQUENCE_NEW_N */
#define NEW_N 12u

/* Reference cycles between the lock flag and the new N */
#define HOLD_CYCLES 256u

/* Reference cycles from the first STATUS read that shows the band search to the stop, and from
   the stop to the next start */
#define BAND_CYCLES 256u
#define STOPPED_CYCLES 16u

/* STATUS state of the band search */
#define STATE_BAND 4u

static void report_step(const char *step, unsigned n, unsigned scenario)
{
    printf("bringup: N %u scenario %u: %s at cycle %u\n", n, scenario, step, shim.cycle);
    fflush(stdout);
}

/* Poll STATUS until the sequencer's state is STATE; a flag or a state past it first is a bad state */
static int wait_state(const struct pll_bus *bus, unsigned state, unsigned timeout_cycles, struct pll_trace *trace)
{
    unsigned elapsed = 0;
    unsigned now;
    uint16_t status = 0;
    int error;

    for (;;) {
        error = pll_read(bus, PLL_STATUS, &status, trace);
        elapsed += PLL_ACCESS_CYCLES;
        trace->status = status;
        trace->cycles = elapsed;
        if (error != PLL_OK) {
            return error;
        }
        now = field(status, PLL_STATUS_STATE_SHIFT, 4);
        if (now == state) {
            return PLL_OK;
        }
        if ((status & (PLL_STATUS_LOCK | PLL_STATUS_CAL_FAIL)) != 0 || now > state) {
            trace->address = PLL_STATUS;
            return PLL_ERR_STATE;
        }
        if (elapsed + PLL_POLL_CYCLES + PLL_ACCESS_CYCLES > timeout_cycles) {
            trace->address = PLL_STATUS;
            return PLL_ERR_LOCK_TIMEOUT;
        }
        bus_wait(NULL, PLL_POLL_CYCLES);
        elapsed += PLL_POLL_CYCLES;
    }
}

/* A start stopped within the band search and started again */
static int stop_in_band(const struct pll_bus *bus, const struct pll_config *config, unsigned scenario,
                        struct pll_codes *codes, struct pll_trace *trace)
{
    int outcome;
    int error;

    if (pll_check_config(config) != PLL_OK) {
        return PLL_ERR_ARGUMENT;
    }

    /* identify, configure, start */
    error = pll_check_id(bus, trace);
    if (error == PLL_OK) {
        error = pll_stop(bus, trace);
    }
    if (error == PLL_OK) {
        error = pll_configure(bus, config, trace);
    }
    if (error == PLL_OK) {
        error = pll_start(bus, config, trace);
    }
    if (error != PLL_OK) {
        return error;
    }

    /* stop within the band search */
    error = wait_state(bus, STATE_BAND, TIMEOUT_CYCLES, trace);
    if (error != PLL_OK) {
        return error;
    }
    bus_wait(NULL, BAND_CYCLES);
    error = pll_stop(bus, trace);
    if (error != PLL_OK) {
        return error;
    }
    report_step("stopped in the band search", config->n, scenario);

    /* start again */
    bus_wait(NULL, STOPPED_CYCLES);
    error = pll_start(bus, config, trace);
    if (error != PLL_OK) {
        return error;
    }
    report_step("started again", config->n, scenario);
    outcome = pll_wait_lock(bus, TIMEOUT_CYCLES, PLL_POLL_CYCLES, trace);
    if (outcome != PLL_OK && outcome != PLL_ERR_CAL_FAIL && outcome != PLL_ERR_LOCK_TIMEOUT) {
        return outcome;
    }
    error = pll_read_codes(bus, codes, trace);
    return error != PLL_OK ? error : outcome;
}

static void driver_main(void)
{
    struct pll_bus bus;
    struct pll_config config;
    struct pll_codes codes = {0, 0, 0};
    struct pll_trace trace = {0, 0, 0};
    unsigned sequence;
    unsigned scenario;
    int error;

    bus.context = NULL;
    bus.read = bus_read;
    bus.write = bus_write;
    bus.wait_cycles = bus_wait;

    /* straps */
    pll_config_defaults(&config);
    config.n = 10 + 2 * field(shim.straps, 4, 2);
    config.k = field(shim.straps, 9, 2);
    config.shift_acq = field(shim.straps, 11, 4);
    config.shift_trk = field(shim.straps, 15, 4);
    config.trim = field(shim.straps, 19, 2);
    if (field(shim.straps, 6, 1)) {
        config.manual_range = field(shim.straps, 7, 2);
        config.range_fixed = 1;
    }
    sequence = field(shim.straps, 21, 3);
    scenario = field(shim.straps, 6, 1) | sequence << 1;

    /* bring-up */
    bus_wait(NULL, RESET_RELEASE_CYCLES);
    if (sequence == SEQUENCE_STOP_IN_BAND) {
        error = stop_in_band(&bus, &config, scenario, &codes, &trace);
    } else if (sequence > SEQUENCE_STOP_IN_BAND) {
        error = PLL_ERR_ARGUMENT;
    } else {
        error = pll_bringup(&bus, &config, TIMEOUT_CYCLES, &codes, &trace);
    }

    /* a new N once locked */
    if (sequence == SEQUENCE_NEW_N && error == PLL_OK) {
        report_step("locked", config.n, scenario);
        bus_wait(NULL, HOLD_CYCLES);
        report_step("writing DIVIDE", config.n, scenario);
        config.n = NEW_N;
        error = pll_change_divide(&bus, config.n, TIMEOUT_CYCLES, &codes, &trace);
    }

    if (error == PLL_OK) {
        shim.result = 1;
    } else if (error == PLL_ERR_CAL_FAIL) {
        shim.result = 2;
    } else {
        shim.result = 3;
    }
    shim.done = 1;

    /* outcome */
    printf("bringup: N %u scenario %u: %s at cycle %u, STATUS 0x%04X, codes range %u band %u fine %u",
           config.n, scenario, pll_error_name(error), shim.cycle, trace.status, codes.range,
           codes.band, codes.fine);
    if (error != PLL_OK && error != PLL_ERR_ARGUMENT) {
        printf(", stopped at address 0x%X", trace.address);
    }
    printf("\n");
    fflush(stdout);
    shim.running = 0;
}

void bringup_edge(int straps, char restart, char pready, char perr, int prdata, char *pwrite, char *pread,
                  char *paddr, int *pwdata, char *done, char *result)
{
    /* A new run starts at the first edge after por falls. */
    if (restart) {
        const char *trace = getenv("BRINGUP_TRACE");

        shim.straps = (unsigned)straps;
        shim.cycle = 0;
        shim.trace = trace != NULL && trace[0] != '\0' && trace[0] != '0';
        shim.strobe = STROBE_NONE;
        shim.done = 0;
        shim.result = 0;
        getcontext(&shim.driver);
        shim.driver.uc_stack.ss_sp = stack;
        shim.driver.uc_stack.ss_size = sizeof stack;
        shim.driver.uc_link = &shim.simulator;
        makecontext(&shim.driver, driver_main, 0);
        shim.running = 1;
    }

    /* one edge of the driver */
    if (shim.running) {
        shim.cycle++;
        shim.pready = pready != 0;
        shim.perr = perr != 0;
        shim.prdata = (unsigned)prdata & 0xFFFFu;
        swapcontext(&shim.simulator, &shim.driver);
    }

    *pwrite = (char)(shim.running && shim.strobe == STROBE_WRITE);
    *pread = (char)(shim.running && shim.strobe == STROBE_READ);
    *paddr = (char)(shim.strobe != STROBE_NONE ? shim.address : 0);
    *pwdata = (int)(shim.strobe == STROBE_WRITE ? shim.data : 0);
    *done = (char)shim.done;
    *result = (char)shim.result;
}
