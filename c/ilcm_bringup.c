/* ilcm bring-up over the register bus */

#include "ilcm_bringup.h"

#include <stdarg.h>
#include <stdio.h>

#include "ilcm_registers.h"

#define DEFAULT_POLL_CYCLES 64u
#define DEFAULT_POLL_LIMIT 64u
#define MAX_BAND (ILCM_BAND_BAND_MASK >> ILCM_BAND_BAND_SHIFT)
#define MAX_CODE (ILCM_CODE_CODE_MASK >> ILCM_CODE_CODE_SHIFT)
#define MAX_TRIM (ILCM_TRIM_TRIM_MASK >> ILCM_TRIM_TRIM_SHIFT)
#define MAX_LATENCY (ILCM_LATENCY_LATENCY_MASK >> ILCM_LATENCY_LATENCY_SHIFT)
#define MAX_SLOW_K (ILCM_SLOW_K_SLOW_K_MASK >> ILCM_SLOW_K_SLOW_K_SHIFT)

/* One message for the whole library: bring-up runs once, from one thread. */
static char message[ILCM_MESSAGE_SIZE] = "no error";

static int fail(int status, const char *format, ...)
{
    va_list arguments;

    va_start(arguments, format);
    vsnprintf(message, sizeof message, format, arguments);
    va_end(arguments);
    return status;
}

static int succeed(void)
{
    snprintf(message, sizeof message, "no error");
    return ILCM_OK;
}

const char *ilcm_last_message(void)
{
    return message;
}

const char *ilcm_status_name(int status)
{
    switch (status) {
    case ILCM_OK:          return "ILCM_OK";
    case ILCM_BAD_BUS:     return "ILCM_BAD_BUS";
    case ILCM_BAD_BAND:    return "ILCM_BAD_BAND";
    case ILCM_BAD_CODE:    return "ILCM_BAD_CODE";
    case ILCM_BAD_TRIM:    return "ILCM_BAD_TRIM";
    case ILCM_BAD_LATENCY: return "ILCM_BAD_LATENCY";
    case ILCM_BAD_SLOW_K:  return "ILCM_BAD_SLOW_K";
    case ILCM_READBACK:    return "ILCM_READBACK";
    case ILCM_TIMEOUT:     return "ILCM_TIMEOUT";
    case ILCM_CAL_FAIL:    return "ILCM_CAL_FAIL";
    default:               return "unknown status";
    }
}

/* checks */

static int check_bus(const struct ilcm_bus *bus)
{
    if (bus == NULL || bus->read == NULL || bus->write == NULL || bus->wait == NULL)
        return fail(ILCM_BAD_BUS, "bus has no read, write or wait function");
    return ILCM_OK;
}

static int check_settings(const struct ilcm_settings *settings)
{
    if (settings == NULL)
        return fail(ILCM_BAD_LATENCY, "no settings: the latency must be given");
    if (settings->latency == 0)
        return fail(ILCM_BAD_LATENCY, "latency 0: the fast gear needs 1 to %u decisions a step", MAX_LATENCY);
    if (settings->latency > MAX_LATENCY)
        return fail(ILCM_BAD_LATENCY, "latency %u is over %u", settings->latency, MAX_LATENCY);
    if (settings->slow_k > MAX_SLOW_K)
        return fail(ILCM_BAD_SLOW_K, "slow_k %u is over %u", settings->slow_k, MAX_SLOW_K);
    return ILCM_OK;
}

static int check_calibration(const struct ilcm_calibration *stored)
{
    if (stored == NULL)
        return fail(ILCM_BAD_BAND, "no stored calibration");
    if (stored->band > MAX_BAND)
        return fail(ILCM_BAD_BAND, "band %u is over %u", stored->band, MAX_BAND);
    if (stored->code > MAX_CODE)
        return fail(ILCM_BAD_CODE, "code %u is over %u", stored->code, MAX_CODE);
    if (stored->trim > MAX_TRIM)
        return fail(ILCM_BAD_TRIM, "trim %u is over %u", stored->trim, MAX_TRIM);
    return ILCM_OK;
}

/* register access */

static int write_checked(const struct ilcm_bus *bus, unsigned address, uint16_t value, const char *name)
{
    uint16_t seen;

    bus->write(bus->context, address, value);
    seen = bus->read(bus->context, address);
    if (seen != value)
        return fail(ILCM_READBACK, "%s reads back 0x%04x after writing 0x%04x", name, seen, value);
    return ILCM_OK;
}

static int write_tracking(const struct ilcm_bus *bus, const struct ilcm_settings *settings)
{
    int status;

    status = write_checked(bus, ILCM_LATENCY_ADDR, (uint16_t)settings->latency, "LATENCY");
    if (status == ILCM_OK && settings->slow_k != 0)
        status = write_checked(bus, ILCM_SLOW_K_ADDR, (uint16_t)settings->slow_k, "SLOW_K");
    return status;
}

/* sequences */

int ilcm_wait_for_lock(const struct ilcm_bus *bus, const struct ilcm_settings *settings)
{
    unsigned cycles = settings && settings->poll_cycles ? settings->poll_cycles : DEFAULT_POLL_CYCLES;
    unsigned limit = settings && settings->poll_limit ? settings->poll_limit : DEFAULT_POLL_LIMIT;
    uint16_t status = 0;
    unsigned poll;

    if (check_bus(bus) != ILCM_OK)
        return ILCM_BAD_BUS;

    for (poll = 0; poll < limit; poll++) {
        bus->wait(bus->context, cycles);
        status = bus->read(bus->context, ILCM_STATUS_ADDR);
        if (status & ILCM_STATUS_CAL_FAIL_MASK)
            return fail(ILCM_CAL_FAIL, "cal_fail after %u cycles (STATUS 0x%04x)", (poll + 1) * cycles, status);
        if ((status & ILCM_STATUS_LOCKED_MASK) && !(status & ILCM_STATUS_LOCK_LOST_MASK))
            return succeed();
    }
    return fail(ILCM_TIMEOUT, "not locked after %u polls of %u cycles (state %u)", limit, cycles,
                (unsigned)(status & ILCM_STATUS_STATE_MASK) >> ILCM_STATUS_STATE_SHIFT);
}

int ilcm_cold_start(const struct ilcm_bus *bus, const struct ilcm_settings *settings,
                    struct ilcm_calibration *found)
{
    int status;

    if ((status = check_bus(bus)) != ILCM_OK || (status = check_settings(settings)) != ILCM_OK)
        return status;
    if ((status = write_tracking(bus, settings)) != ILCM_OK)
        return status;

    bus->write(bus->context, ILCM_CTRL_ADDR, ILCM_CTRL_START_MASK | ILCM_CTRL_CENTRE_MASK);
    if ((status = ilcm_wait_for_lock(bus, settings)) != ILCM_OK)
        return status;

    if (found != NULL) {
        found->band = (bus->read(bus->context, ILCM_BAND_ADDR) & ILCM_BAND_BAND_MASK) >> ILCM_BAND_BAND_SHIFT;
        found->code = (bus->read(bus->context, ILCM_CODE_ADDR) & ILCM_CODE_CODE_MASK) >> ILCM_CODE_CODE_SHIFT;
        found->trim = (bus->read(bus->context, ILCM_TRIM_ADDR) & ILCM_TRIM_TRIM_MASK) >> ILCM_TRIM_TRIM_SHIFT;
    }
    return succeed();
}

int ilcm_warm_start(const struct ilcm_bus *bus, const struct ilcm_settings *settings,
                    const struct ilcm_calibration *stored)
{
    int status;

    if ((status = check_bus(bus)) != ILCM_OK || (status = check_settings(settings)) != ILCM_OK
        || (status = check_calibration(stored)) != ILCM_OK)
        return status;
    if ((status = write_tracking(bus, settings)) != ILCM_OK
        || (status = write_checked(bus, ILCM_BAND_ADDR, (uint16_t)stored->band, "BAND")) != ILCM_OK
        || (status = write_checked(bus, ILCM_CODE_ADDR, (uint16_t)stored->code, "CODE")) != ILCM_OK
        || (status = write_checked(bus, ILCM_TRIM_ADDR, (uint16_t)stored->trim, "TRIM")) != ILCM_OK)
        return status;

    bus->write(bus->context, ILCM_CTRL_ADDR, ILCM_CTRL_START_MASK | ILCM_CTRL_WARM_MASK);
    return ilcm_wait_for_lock(bus, settings);
}
