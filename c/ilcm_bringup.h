/* ilcm bring-up: calibration and warm start over the register bus */

#ifndef ILCM_BRINGUP_H
#define ILCM_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Bus access supplied by the caller. wait() lets at least `cycles` clk_logic
 * cycles pass and is called between status polls. */
typedef uint16_t (*ilcm_read_fn)(void *context, unsigned address);
typedef void (*ilcm_write_fn)(void *context, unsigned address, uint16_t value);
typedef void (*ilcm_wait_fn)(void *context, unsigned cycles);

struct ilcm_bus {
    ilcm_read_fn read;
    ilcm_write_fn write;
    ilcm_wait_fn wait;
    void *context;
};

/* Tracking settings and polling. A field left at 0 keeps the register's reset
 * value, except latency, which must be given. */
struct ilcm_settings {
    unsigned latency;
    unsigned slow_k;
    unsigned poll_cycles;
    unsigned poll_limit;
};

/* A calibration as stored between power-ups */
struct ilcm_calibration {
    unsigned band;
    unsigned code;
    unsigned trim;
};

enum ilcm_status {
    ILCM_OK = 0,
    ILCM_BAD_BUS = 1,
    ILCM_BAD_BAND = 2,
    ILCM_BAD_CODE = 3,
    ILCM_BAD_TRIM = 4,
    ILCM_BAD_LATENCY = 5,
    ILCM_BAD_SLOW_K = 6,
    ILCM_READBACK = 7,
    ILCM_TIMEOUT = 8,
    ILCM_CAL_FAIL = 9
};

#define ILCM_MESSAGE_SIZE 128

/* Cold start: full calibration from band search on. On success `found` holds the
 * band, code and trim that the logic wrote back, ready to be stored. */
int ilcm_cold_start(const struct ilcm_bus *bus, const struct ilcm_settings *settings,
                    struct ilcm_calibration *found);

/* Warm start from a stored calibration, without band search or centring */
int ilcm_warm_start(const struct ilcm_bus *bus, const struct ilcm_settings *settings,
                    const struct ilcm_calibration *stored);

/* Polls STATUS until locked or cal_fail, at most settings->poll_limit times
 * (defaults without settings) */
int ilcm_wait_for_lock(const struct ilcm_bus *bus, const struct ilcm_settings *settings);

/* Text of the last error, with the offending value where there is one */
const char *ilcm_last_message(void);

const char *ilcm_status_name(int status);

#ifdef __cplusplus
}
#endif

#endif
