/* Register model of the schooner-clock block for the driver tests */
#ifndef MOCK_BUS_H
#define MOCK_BUS_H

#include "../pll_driver.h"

#define MOCK_NEVER 0xFFFFFFFFu

struct mock_bus {
    uint16_t regs[16];
    int busy;
    int locked;
    int failed;
    unsigned started_at;

    /* reference cycles and accesses so far */
    unsigned cycles;
    unsigned accesses;
    unsigned writes;
    unsigned starts;

    /* behaviour */
    unsigned lock_after;
    unsigned fail_after;
    unsigned silent_from;
    unsigned refuse_address;
    unsigned drop_address;
    uint16_t status_forced;
    int status_forcing;
    uint16_t id;
};

void mock_init(struct mock_bus *mock);
struct pll_bus mock_as_bus(struct mock_bus *mock);

#endif
