/* Tests of the bring-up driver against the register model */
#include "mock_bus.h"

#include <stdio.h>

#define TIMEOUT 10000u

static int failures;
static int checks;

#define CHECK(condition) check((condition), #condition, __FILE__, __LINE__)

static void check(int passed, const char *text, const char *file, int line)
{
    checks++;
    if (!passed) {
        failures++;
        printf("%s:%d: FAILED: %s\n", file, line, text);
    }
}

static int run(struct mock_bus *mock, const struct pll_config *config, struct pll_codes *codes,
               struct pll_trace *trace)
{
    struct pll_bus bus = mock_as_bus(mock);

    return pll_bringup(&bus, config, TIMEOUT, codes, trace);
}

static void test_bad_arguments(void)
{
    static const unsigned bad_n[] = {0, 8, 9, 11, 13, 15, 17, 18, 32};
    struct mock_bus mock;
    struct pll_bus bus;
    struct pll_config config;
    struct pll_codes codes;
    unsigned i;

    mock_init(&mock);
    bus = mock_as_bus(&mock);

    /* divider */
    for (i = 0; i < sizeof bad_n / sizeof bad_n[0]; i++) {
        pll_config_defaults(&config);
        config.n = bad_n[i];
        CHECK(pll_bringup(&bus, &config, TIMEOUT, &codes, NULL) == PLL_ERR_ARGUMENT);
        CHECK(pll_configure(&bus, &config, NULL) == PLL_ERR_ARGUMENT);
        CHECK(pll_start(&bus, &config, NULL) == PLL_ERR_ARGUMENT);
    }

    /* gains, trim, windows, margin, manual codes */
    pll_config_defaults(&config);
    config.k = 0;
    CHECK(pll_configure(&bus, &config, NULL) == PLL_ERR_ARGUMENT);
    pll_config_defaults(&config);
    config.k = 4;
    CHECK(pll_configure(&bus, &config, NULL) == PLL_ERR_ARGUMENT);
    pll_config_defaults(&config);
    config.shift_trk = config.shift_acq;
    CHECK(pll_configure(&bus, &config, NULL) == PLL_ERR_ARGUMENT);
    pll_config_defaults(&config);
    config.trim = 4;
    CHECK(pll_configure(&bus, &config, NULL) == PLL_ERR_ARGUMENT);
    pll_config_defaults(&config);
    config.win_band = 0;
    CHECK(pll_configure(&bus, &config, NULL) == PLL_ERR_ARGUMENT);
    pll_config_defaults(&config);
    config.win_fine_last = 1024;
    CHECK(pll_configure(&bus, &config, NULL) == PLL_ERR_ARGUMENT);
    pll_config_defaults(&config);
    config.margin = 25;
    CHECK(pll_configure(&bus, &config, NULL) == PLL_ERR_ARGUMENT);
    pll_config_defaults(&config);
    config.margin = 0;
    CHECK(pll_configure(&bus, &config, NULL) == PLL_ERR_ARGUMENT);
    pll_config_defaults(&config);
    config.manual_fine = 64;
    CHECK(pll_configure(&bus, &config, NULL) == PLL_ERR_ARGUMENT);

    /* missing pieces */
    pll_config_defaults(&config);
    CHECK(pll_bringup(NULL, &config, TIMEOUT, &codes, NULL) == PLL_ERR_ARGUMENT);
    CHECK(pll_bringup(&bus, NULL, TIMEOUT, &codes, NULL) == PLL_ERR_ARGUMENT);
    CHECK(pll_bringup(&bus, &config, 0, &codes, NULL) == PLL_ERR_ARGUMENT);
    CHECK(pll_bringup(&bus, &config, TIMEOUT, NULL, NULL) == PLL_ERR_ARGUMENT);
    CHECK(pll_wait_lock(&bus, TIMEOUT, 0, NULL) == PLL_ERR_ARGUMENT);
    CHECK(pll_read(&bus, 0x10, NULL, NULL) == PLL_ERR_ARGUMENT);

    /* none of them reached the bus */
    CHECK(mock.accesses == 0);
    CHECK(mock.cycles == 0);
}

static void test_normal_lock(void)
{
    struct mock_bus mock;
    struct pll_config config;
    struct pll_codes codes;
    struct pll_trace trace = {0, 0, 0};

    mock_init(&mock);
    pll_config_defaults(&config);
    config.n = 12;
    config.k = 3;
    config.shift_acq = 9;
    config.shift_trk = 3;
    config.trim = 2;
    config.drift = 0;
    CHECK(run(&mock, &config, &codes, &trace) == PLL_OK);

    /* registers as configured */
    CHECK(mock.regs[PLL_DIVIDE] == 12);
    CHECK(mock.regs[PLL_GAIN] == (3 | (9 << 2) | (3 << 6) | (2 << 10)));
    CHECK(mock.regs[PLL_MARGIN] == 7);
    CHECK(mock.regs[PLL_CTRL] == PLL_CTRL_START);
    CHECK(mock.starts == 1);

    /* lock within the time-out, codes read back */
    CHECK(mock.locked);
    CHECK(trace.cycles >= 3000 && trace.cycles < 3000 + PLL_POLL_CYCLES + 2 * PLL_ACCESS_CYCLES);
    CHECK(codes.range == 1 && codes.band == 17 && codes.fine == 29);
}

static void test_scenario_range_fixed(void)
{
    struct mock_bus mock;
    struct pll_config config;
    struct pll_codes codes;

    mock_init(&mock);
    pll_config_defaults(&config);
    config.manual_range = 3;
    config.range_fixed = 1;
    mock.fail_after = 2000;
    CHECK(run(&mock, &config, &codes, NULL) == PLL_ERR_CAL_FAIL);
    CHECK(mock.regs[PLL_CTRL] == (PLL_CTRL_START | PLL_CTRL_RANGE_FIXED | PLL_CTRL_DRIFT));
    CHECK((mock.regs[PLL_MANUAL] & PLL_CODE_RANGE_MASK) == 3);

    /* CODES read after the fail */
    CHECK(codes.range == 3 && codes.band == 31 && codes.fine == 60);
}

static void test_lock_timeout(void)
{
    struct mock_bus mock;
    struct pll_config config;
    struct pll_codes codes;
    struct pll_trace trace = {0, 0, 0};
    unsigned started;

    mock_init(&mock);
    mock.lock_after = MOCK_NEVER;
    pll_config_defaults(&config);
    CHECK(run(&mock, &config, &codes, &trace) == PLL_ERR_LOCK_TIMEOUT);

    /* given up within the time-out, and not long before it */
    started = mock.started_at;
    CHECK(trace.cycles <= TIMEOUT);
    CHECK(trace.cycles > TIMEOUT - PLL_POLL_CYCLES - PLL_ACCESS_CYCLES);
    CHECK(mock.cycles - started <= TIMEOUT + PLL_ACCESS_CYCLES);
    CHECK(trace.address == PLL_STATUS);
    CHECK((trace.status & PLL_STATUS_BUSY) != 0);
}

static void test_bus_timeout(void)
{
    struct mock_bus mock;
    struct pll_config config;
    struct pll_codes codes;
    struct pll_trace trace = {0, 0, 0};

    /* silent from the first access */
    mock_init(&mock);
    mock.silent_from = 1;
    pll_config_defaults(&config);
    CHECK(run(&mock, &config, &codes, &trace) == PLL_ERR_BUS_TIMEOUT);
    CHECK(trace.address == PLL_ID);
    CHECK(mock.accesses == 1);

    /* silent while polling */
    mock_init(&mock);
    mock.lock_after = MOCK_NEVER;
    mock.silent_from = 40;
    CHECK(run(&mock, &config, &codes, &trace) == PLL_ERR_BUS_TIMEOUT);
    CHECK(trace.address == PLL_STATUS);
    CHECK(mock.accesses == 40);
}

static void test_refused(void)
{
    struct mock_bus mock;
    struct pll_bus bus;
    struct pll_config config;
    struct pll_codes codes;
    struct pll_trace trace = {0, 0, 0};
    uint16_t data = 0;

    /* a refused configuration write stops the bring-up */
    mock_init(&mock);
    mock.refuse_address = PLL_GAIN;
    pll_config_defaults(&config);
    CHECK(run(&mock, &config, &codes, &trace) == PLL_ERR_WRITE_REFUSED);
    CHECK(trace.address == PLL_GAIN);
    CHECK(mock.starts == 0);

    /* illegal values that bypass the argument check */
    mock_init(&mock);
    bus = mock_as_bus(&mock);
    CHECK(pll_write(&bus, PLL_DIVIDE, 13, &trace) == PLL_ERR_WRITE_REFUSED);
    CHECK(mock.regs[PLL_DIVIDE] == 16);
    CHECK(pll_write(&bus, PLL_CTRL, PLL_CTRL_START | PLL_CTRL_STOP, NULL) == PLL_ERR_WRITE_REFUSED);
    CHECK(pll_write(&bus, PLL_STATUS, 0, NULL) == PLL_ERR_WRITE_REFUSED);
    CHECK(pll_write(&bus, PLL_ID, 0, &trace) == PLL_ERR_WRITE_REFUSED);
    CHECK(trace.address == PLL_ID);
    CHECK(mock.writes == 0);

    /* unmapped read */
    CHECK(pll_read(&bus, 0xB, &data, &trace) == PLL_ERR_READ_REFUSED);
    CHECK(trace.address == 0xB);
}

static void test_bad_state(void)
{
    struct mock_bus mock;
    struct pll_bus bus;
    struct pll_config config;
    struct pll_codes codes;
    struct pll_trace trace = {0, 0, 0};

    pll_config_defaults(&config);

    /* calibration fail */
    mock_init(&mock);
    mock.fail_after = 500;
    CHECK(run(&mock, &config, &codes, &trace) == PLL_ERR_CAL_FAIL);
    CHECK(trace.address == PLL_STATUS);

    /* STATUS with lock and cal_fail together */
    mock_init(&mock);
    mock.status_forcing = 1;
    mock.status_forced = PLL_STATUS_LOCK | PLL_STATUS_CAL_FAIL;
    CHECK(run(&mock, &config, &codes, NULL) == PLL_ERR_STATE);

    /* STATUS idle after a start */
    mock_init(&mock);
    mock.status_forcing = 1;
    mock.status_forced = 0;
    CHECK(run(&mock, &config, &codes, NULL) == PLL_ERR_STATE);

    /* STATUS already showing cal_fail when polling starts */
    mock_init(&mock);
    mock.status_forcing = 1;
    mock.status_forced = PLL_STATUS_CAL_FAIL | PLL_STATUS_BUSY;
    CHECK(run(&mock, &config, &codes, NULL) == PLL_ERR_CAL_FAIL);

    /* loss of lock */
    mock_init(&mock);
    mock.status_forcing = 1;
    mock.status_forced = PLL_STATUS_LOSS_OF_LOCK | PLL_STATUS_BUSY;
    CHECK(run(&mock, &config, &codes, NULL) == PLL_ERR_LOSS_OF_LOCK);

    /* wrong ID */
    mock_init(&mock);
    mock.id = 0x1234;
    CHECK(run(&mock, &config, &codes, &trace) == PLL_ERR_ID);
    CHECK(trace.address == PLL_ID);
    CHECK(mock.writes == 0);

    /* a write taken but not kept */
    mock_init(&mock);
    mock.drop_address = PLL_MARGIN;
    config.margin = 9;
    CHECK(run(&mock, &config, &codes, &trace) == PLL_ERR_READBACK);
    CHECK(trace.address == PLL_MARGIN);

    /* polling without a start */
    mock_init(&mock);
    bus = mock_as_bus(&mock);
    CHECK(pll_wait_lock(&bus, TIMEOUT, PLL_POLL_CYCLES, NULL) == PLL_ERR_STATE);
}

/* The block restarts its search on a DIVIDE write while running, as the sequencer does */
struct restarting_bus {
    struct mock_bus mock;
    struct pll_bus inner;
    unsigned restarts;
};

static int restarting_read(void *context, unsigned address, uint16_t *data)
{
    struct restarting_bus *restarting = (struct restarting_bus *)context;

    return restarting->inner.read(restarting->inner.context, address, data);
}

static int restarting_write(void *context, unsigned address, uint16_t data)
{
    struct restarting_bus *restarting = (struct restarting_bus *)context;
    struct mock_bus *mock = &restarting->mock;
    int status;

    status = restarting->inner.write(restarting->inner.context, address, data);
    if (status == PLL_BUS_OK && address == PLL_DIVIDE && (mock->busy || mock->locked)) {
        mock->busy = 1;
        mock->locked = 0;
        mock->started_at = mock->cycles;
        restarting->restarts++;
    }
    return status;
}

static int restarting_wait(void *context, unsigned cycles)
{
    struct restarting_bus *restarting = (struct restarting_bus *)context;

    return restarting->inner.wait_cycles(restarting->inner.context, cycles);
}

static struct pll_bus restarting_init(struct restarting_bus *restarting)
{
    struct pll_bus bus;

    mock_init(&restarting->mock);
    restarting->inner = mock_as_bus(&restarting->mock);
    restarting->restarts = 0;
    bus.context = restarting;
    bus.read = restarting_read;
    bus.write = restarting_write;
    bus.wait_cycles = restarting_wait;
    return bus;
}

static void test_change_divide(void)
{
    static const unsigned bad_n[] = {0, 8, 13, 18};
    struct restarting_bus restarting;
    struct pll_bus bus;
    struct pll_config config;
    struct pll_codes codes = {0, 0, 0};
    struct pll_trace trace = {0, 0, 0};
    unsigned accesses;
    unsigned changed_at;
    unsigned i;

    /* locked, then N = 12: the search runs again and locks */
    bus = restarting_init(&restarting);
    pll_config_defaults(&config);
    CHECK(pll_bringup(&bus, &config, TIMEOUT, &codes, &trace) == PLL_OK);
    changed_at = restarting.mock.cycles;
    restarting.mock.lock_after = 2000;
    CHECK(pll_change_divide(&bus, 12, TIMEOUT, &codes, &trace) == PLL_OK);
    CHECK(restarting.mock.regs[PLL_DIVIDE] == 12);
    CHECK(restarting.restarts == 1);
    CHECK(restarting.mock.locked);
    CHECK(restarting.mock.cycles - changed_at >= 2000);
    CHECK(trace.cycles >= 2000 && trace.cycles < 2000 + PLL_POLL_CYCLES + 2 * PLL_ACCESS_CYCLES);
    CHECK(codes.range == 1 && codes.band == 17 && codes.fine == 29);

    /* illegal N, refused before any access */
    accesses = restarting.mock.accesses;
    for (i = 0; i < sizeof bad_n / sizeof bad_n[0]; i++) {
        CHECK(pll_change_divide(&bus, bad_n[i], TIMEOUT, &codes, NULL) == PLL_ERR_ARGUMENT);
    }
    CHECK(pll_change_divide(&bus, 12, 0, &codes, NULL) == PLL_ERR_ARGUMENT);
    CHECK(pll_change_divide(&bus, 12, TIMEOUT, NULL, NULL) == PLL_ERR_ARGUMENT);
    CHECK(restarting.mock.accesses == accesses);

    /* refused write: nothing restarts */
    bus = restarting_init(&restarting);
    CHECK(pll_bringup(&bus, &config, TIMEOUT, &codes, NULL) == PLL_OK);
    restarting.mock.refuse_address = PLL_DIVIDE;
    CHECK(pll_change_divide(&bus, 12, TIMEOUT, &codes, &trace) == PLL_ERR_WRITE_REFUSED);
    CHECK(trace.address == PLL_DIVIDE);
    CHECK(restarting.restarts == 0);

    /* no lock again within the time-out */
    bus = restarting_init(&restarting);
    CHECK(pll_bringup(&bus, &config, TIMEOUT, &codes, NULL) == PLL_OK);
    restarting.mock.lock_after = MOCK_NEVER;
    CHECK(pll_change_divide(&bus, 14, TIMEOUT, &codes, &trace) == PLL_ERR_LOCK_TIMEOUT);
    CHECK(trace.address == PLL_STATUS);
    CHECK(restarting.mock.regs[PLL_DIVIDE] == 14);

    /* loss-of-lock while waiting */
    bus = restarting_init(&restarting);
    CHECK(pll_bringup(&bus, &config, TIMEOUT, &codes, NULL) == PLL_OK);
    restarting.mock.status_forcing = 1;
    restarting.mock.status_forced = PLL_STATUS_LOSS_OF_LOCK | PLL_STATUS_BUSY;
    CHECK(pll_change_divide(&bus, 12, TIMEOUT, &codes, NULL) == PLL_ERR_LOSS_OF_LOCK);
}

static void test_distinct_errors(void)
{
    static const int errors[] = {
        PLL_OK, PLL_ERR_ARGUMENT, PLL_ERR_BUS_TIMEOUT, PLL_ERR_BUS, PLL_ERR_WRITE_REFUSED,
        PLL_ERR_READ_REFUSED, PLL_ERR_ID, PLL_ERR_LOCK_TIMEOUT, PLL_ERR_CAL_FAIL,
        PLL_ERR_LOSS_OF_LOCK, PLL_ERR_STATE, PLL_ERR_READBACK
    };
    unsigned count = sizeof errors / sizeof errors[0];
    unsigned i;
    unsigned j;

    for (i = 0; i < count; i++) {
        for (j = i + 1; j < count; j++) {
            CHECK(errors[i] != errors[j]);
        }
        CHECK(pll_error_name(errors[i]) != pll_error_name(12345));
    }
}

int main(void)
{
    test_bad_arguments();
    test_normal_lock();
    test_scenario_range_fixed();
    test_lock_timeout();
    test_bus_timeout();
    test_refused();
    test_bad_state();
    test_change_divide();
    test_distinct_errors();

    printf("driver tests: %d checks, %d failed\n", checks, failures);
    return failures == 0 && checks > 0 ? 0 : 1;
}
