/* oliphase driver */
#include "oliphase.h"

#include <stddef.h>

#define RESET_CYCLES 4u
#define POLL_CYCLES 8u

/* A write that restarts calibration clears locked one cycle after it lands, so a STATUS read
 * issued right after it still shows the old lock. Every restart waits this long before polling. */
#define START_CYCLES 4u

typedef struct {
  uint16_t control;
  unsigned n;
  bool     locked;
} saved_state;

static uint16_t get(const oliphase_bus *bus, unsigned address)
{
  return bus->read(bus->context, address);
}

static void put(const oliphase_bus *bus, unsigned address, uint16_t value)
{
  bus->write(bus->context, address, value);
}

static bool divider_valid(unsigned n)
{
  return n >= OLIPHASE_N_MIN && n <= OLIPHASE_N_MAX;
}

static bool enabled(uint16_t control)
{
  return (control & OLIPHASE_CONTROL_ENABLE_MASK) != 0;
}

static unsigned field(uint16_t word, uint16_t mask, int shift)
{
  return (unsigned)((word & mask) >> shift);
}

static void save(const oliphase_bus *bus, saved_state *saved)
{
  saved->control = (uint16_t)(get(bus, OLIPHASE_CONTROL) & ~OLIPHASE_CONTROL_START_MASK);
  saved->n = field(get(bus, OLIPHASE_DIVIDER), OLIPHASE_DIVIDER_N_MASK, OLIPHASE_DIVIDER_N_SHIFT);
  saved->locked = (get(bus, OLIPHASE_STATUS) & OLIPHASE_STATUS_LOCKED_MASK) != 0;
}

static uint32_t remaining(uint32_t bound, uint32_t cycles)
{
  return bound > cycles ? bound - cycles : 0u;
}

/* Divider write, checked on read-back. With enable set it restarts calibration. */
static bool write_divider(const oliphase_bus *bus, unsigned n)
{
  uint16_t status;
  unsigned kept;

  put(bus, OLIPHASE_DIVIDER, (uint16_t)n);
  kept = field(get(bus, OLIPHASE_DIVIDER), OLIPHASE_DIVIDER_N_MASK, OLIPHASE_DIVIDER_N_SHIFT);
  status = get(bus, OLIPHASE_STATUS);
  return kept == n && (status & OLIPHASE_STATUS_REFUSED_MASK) == 0;
}

/* Put back what a failed call found. A disabled IP gets enable cleared first, so that the divider
 * write does not start it. An enabled one gets its N again, which restarts calibration, and is
 * relocked when it was locked. */
static oliphase_error restore(const oliphase_bus *bus, const saved_state *saved)
{
  oliphase_status relocked;

  put(bus, OLIPHASE_CONTROL, saved->control);
  put(bus, OLIPHASE_DIVIDER, (uint16_t)saved->n);
  if (!enabled(saved->control) || !saved->locked)
    return OLIPHASE_OK;

  bus->wait(bus->context, START_CYCLES);
  if (oliphase_wait_lock(bus, OLIPHASE_RESTORE_CYCLES, &relocked) != OLIPHASE_OK)
    return OLIPHASE_ERROR_RESTORE;
  return OLIPHASE_OK;
}

/* Wait for the outcome of a calibration that has just been started, and undo the call if it
 * fails. The status keeps the failure's own reading. */
static oliphase_error finish(const oliphase_bus *bus, const saved_state *saved, uint32_t bound,
                             oliphase_status *status)
{
  oliphase_error error;

  bus->wait(bus->context, START_CYCLES);
  error = oliphase_wait_lock(bus, remaining(bound, START_CYCLES), status);
  status->waited += START_CYCLES;
  if (error == OLIPHASE_OK)
    return OLIPHASE_OK;

  if (restore(bus, saved) != OLIPHASE_OK)
    return OLIPHASE_ERROR_RESTORE;
  return error;
}

static void decode(uint16_t word, oliphase_status *status)
{
  status->locked = (word & OLIPHASE_STATUS_LOCKED_MASK) != 0;
  status->cal_fail = (word & OLIPHASE_STATUS_CAL_FAIL_MASK) != 0;
  status->cause = field(word, OLIPHASE_STATUS_CAUSE_MASK, OLIPHASE_STATUS_CAUSE_SHIFT);
  status->refused = (word & OLIPHASE_STATUS_REFUSED_MASK) != 0;
  status->state = field(word, OLIPHASE_STATUS_STATE_MASK, OLIPHASE_STATUS_STATE_SHIFT);
  status->losses = field(word, OLIPHASE_STATUS_LOSSES_MASK, OLIPHASE_STATUS_LOSSES_SHIFT);
}

oliphase_error oliphase_read_status(const oliphase_bus *bus, oliphase_status *status)
{
  if (bus == NULL || status == NULL)
    return OLIPHASE_ERROR_ARGUMENT;

  decode(get(bus, OLIPHASE_STATUS), status);
  status->n = field(get(bus, OLIPHASE_DIVIDER), OLIPHASE_DIVIDER_N_MASK,
                    OLIPHASE_DIVIDER_N_SHIFT);
  status->band = field(get(bus, OLIPHASE_BAND), OLIPHASE_BAND_BAND_MASK,
                       OLIPHASE_BAND_BAND_SHIFT);
  status->code = field(get(bus, OLIPHASE_CODE), OLIPHASE_CODE_CODE_MASK,
                       OLIPHASE_CODE_CODE_SHIFT);
  status->lock_time = get(bus, OLIPHASE_LOCK_TIME);
  return OLIPHASE_OK;
}

oliphase_error oliphase_wait_lock(const oliphase_bus *bus, uint32_t bound, oliphase_status *status)
{
  uint16_t word;
  uint32_t waited = 0;
  uint32_t step;
  const uint16_t done = OLIPHASE_STATUS_LOCKED_MASK | OLIPHASE_STATUS_CAL_FAIL_MASK;

  if (bus == NULL || status == NULL)
    return OLIPHASE_ERROR_ARGUMENT;

  /* Reads are not counted, so the bound is the time spent waiting */
  word = get(bus, OLIPHASE_STATUS);
  while ((word & done) == 0 && waited < bound) {
    step = bound - waited < POLL_CYCLES ? bound - waited : POLL_CYCLES;
    bus->wait(bus->context, step);
    waited += step;
    word = get(bus, OLIPHASE_STATUS);
  }

  /* the verdict is the polled word, the rest is read once */
  oliphase_read_status(bus, status);
  decode(word, status);
  status->waited = waited;
  if (status->locked)
    return OLIPHASE_OK;
  return status->cal_fail ? OLIPHASE_ERROR_CALIBRATION : OLIPHASE_ERROR_TIMEOUT;
}

oliphase_error oliphase_set_divider(const oliphase_bus *bus, unsigned n)
{
  if (bus == NULL || !divider_valid(n))
    return OLIPHASE_ERROR_ARGUMENT;
  return write_divider(bus, n) ? OLIPHASE_OK : OLIPHASE_ERROR_REFUSED;
}

oliphase_error oliphase_power_up(const oliphase_bus *bus, unsigned n, uint32_t bound,
                                 oliphase_status *status)
{
  saved_state saved;

  if (bus == NULL || status == NULL || !divider_valid(n))
    return OLIPHASE_ERROR_ARGUMENT;

  bus->reset(bus->context, false);
  bus->wait(bus->context, RESET_CYCLES);
  save(bus, &saved);
  if (enabled(saved.control))
    return OLIPHASE_ERROR_STATE;

  if (!write_divider(bus, n)) {
    restore(bus, &saved);
    return OLIPHASE_ERROR_REFUSED;
  }

  put(bus, OLIPHASE_CONTROL, (uint16_t)(saved.control | OLIPHASE_CONTROL_ENABLE_MASK));
  return finish(bus, &saved, bound, status);
}

oliphase_error oliphase_calibrate(const oliphase_bus *bus, uint32_t bound, oliphase_status *status)
{
  saved_state saved;

  if (bus == NULL || status == NULL)
    return OLIPHASE_ERROR_ARGUMENT;

  save(bus, &saved);
  if (!enabled(saved.control))
    return OLIPHASE_ERROR_STATE;

  put(bus, OLIPHASE_CONTROL, (uint16_t)(saved.control | OLIPHASE_CONTROL_START_MASK));
  return finish(bus, &saved, bound, status);
}

oliphase_error oliphase_relock(const oliphase_bus *bus, unsigned n, uint32_t bound,
                               oliphase_status *status)
{
  saved_state saved;

  if (bus == NULL || status == NULL || !divider_valid(n))
    return OLIPHASE_ERROR_ARGUMENT;

  save(bus, &saved);
  if (!enabled(saved.control))
    return OLIPHASE_ERROR_STATE;

  if (!write_divider(bus, n)) {
    restore(bus, &saved);
    return OLIPHASE_ERROR_REFUSED;
  }
  return finish(bus, &saved, bound, status);
}

const char *oliphase_error_name(oliphase_error error)
{
  switch (error) {
  case OLIPHASE_OK:                return "ok";
  case OLIPHASE_ERROR_ARGUMENT:    return "argument";
  case OLIPHASE_ERROR_STATE:       return "state";
  case OLIPHASE_ERROR_REFUSED:     return "refused";
  case OLIPHASE_ERROR_TIMEOUT:     return "timeout";
  case OLIPHASE_ERROR_CALIBRATION: return "calibration";
  case OLIPHASE_ERROR_RESTORE:     return "restore";
  }
  return "unknown";
}

const char *oliphase_cause_name(unsigned cause)
{
  switch (cause) {
  case OLIPHASE_CAUSE_NONE:     return "none";
  case OLIPHASE_CAUSE_NO_CLOCK: return "no_clock";
  case OLIPHASE_CAUSE_NO_BAND:  return "no_band";
  case OLIPHASE_CAUSE_GAIN:     return "gain";
  case OLIPHASE_CAUSE_NO_LOCK:  return "no_lock";
  }
  return "unknown";
}
