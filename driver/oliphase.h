/* oliphase driver: register map and calls */
#ifndef OLIPHASE_H
#define OLIPHASE_H

#include <stdbool.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Addresses */
#define OLIPHASE_CONTROL    0x0u
#define OLIPHASE_DIVIDER    0x1u
#define OLIPHASE_STATUS     0x2u
#define OLIPHASE_BAND       0x3u
#define OLIPHASE_CODE       0x4u
#define OLIPHASE_GAIN       0x5u
#define OLIPHASE_KP         0x6u
#define OLIPHASE_KI         0x7u
#define OLIPHASE_BAND_SET   0x8u
#define OLIPHASE_CODE_SET   0x9u
#define OLIPHASE_GAIN_SET   0xAu
#define OLIPHASE_KP_SET     0xBu
#define OLIPHASE_KI_SET     0xCu
#define OLIPHASE_LOCK_TIME  0xDu
#define OLIPHASE_LOCK_GAIN  0xEu
#define OLIPHASE_COUNT      0xFu
#define OLIPHASE_REGISTERS  16u

/* Reset values */
#define OLIPHASE_CONTROL_RESET    0x0780u
#define OLIPHASE_DIVIDER_RESET    0x0010u
#define OLIPHASE_STATUS_RESET     0x0000u
#define OLIPHASE_BAND_RESET       0x0008u
#define OLIPHASE_CODE_RESET       0x0200u
#define OLIPHASE_GAIN_RESET       0x0000u
#define OLIPHASE_KP_RESET         0x0000u
#define OLIPHASE_KI_RESET         0x0000u
#define OLIPHASE_BAND_SET_RESET   0x0008u
#define OLIPHASE_CODE_SET_RESET   0x0200u
#define OLIPHASE_GAIN_SET_RESET   0x0CCDu
#define OLIPHASE_KP_SET_RESET     0x035Cu
#define OLIPHASE_KI_SET_RESET     0x0673u
#define OLIPHASE_LOCK_TIME_RESET  0x0000u
#define OLIPHASE_LOCK_GAIN_RESET  0x1000u
#define OLIPHASE_COUNT_RESET      0x0000u

/* Bits that a write can change (start included, though it reads 0) */
#define OLIPHASE_CONTROL_WRITABLE   0x0FFFu
#define OLIPHASE_DIVIDER_WRITABLE   0x001Fu
#define OLIPHASE_BAND_SET_WRITABLE  0x000Fu
#define OLIPHASE_CODE_SET_WRITABLE  0x03FFu
#define OLIPHASE_GAIN_SET_WRITABLE  0xFFFFu
#define OLIPHASE_KP_SET_WRITABLE    0x3FFFu
#define OLIPHASE_KI_SET_WRITABLE    0xFFFFu

/* CONTROL fields */
#define OLIPHASE_CONTROL_ENABLE_SHIFT         0
#define OLIPHASE_CONTROL_ENABLE_MASK          0x0001u
#define OLIPHASE_CONTROL_START_SHIFT          1
#define OLIPHASE_CONTROL_START_MASK           0x0002u
#define OLIPHASE_CONTROL_BAND_OVERRIDE_SHIFT  2
#define OLIPHASE_CONTROL_BAND_OVERRIDE_MASK   0x0004u
#define OLIPHASE_CONTROL_CODE_OVERRIDE_SHIFT  3
#define OLIPHASE_CONTROL_CODE_OVERRIDE_MASK   0x0008u
#define OLIPHASE_CONTROL_GAIN_OVERRIDE_SHIFT  4
#define OLIPHASE_CONTROL_GAIN_OVERRIDE_MASK   0x0010u
#define OLIPHASE_CONTROL_OPEN_LOOP_SHIFT      5
#define OLIPHASE_CONTROL_OPEN_LOOP_MASK       0x0020u
#define OLIPHASE_CONTROL_ORDER_SHIFT          6
#define OLIPHASE_CONTROL_ORDER_MASK           0x00C0u
#define OLIPHASE_CONTROL_LOCK_GAIN_SHIFT      8
#define OLIPHASE_CONTROL_LOCK_GAIN_MASK       0x0100u
#define OLIPHASE_CONTROL_JUMP_SHIFT           9
#define OLIPHASE_CONTROL_JUMP_MASK            0x0200u
#define OLIPHASE_CONTROL_DITHER_SHIFT         10
#define OLIPHASE_CONTROL_DITHER_MASK          0x0C00u

/* DIVIDER fields */
#define OLIPHASE_DIVIDER_N_SHIFT  0
#define OLIPHASE_DIVIDER_N_MASK   0x001Fu
#define OLIPHASE_N_MIN            8u
#define OLIPHASE_N_MAX            16u

/* STATUS fields */
#define OLIPHASE_STATUS_LOCKED_SHIFT    0
#define OLIPHASE_STATUS_LOCKED_MASK     0x0001u
#define OLIPHASE_STATUS_CAL_FAIL_SHIFT  1
#define OLIPHASE_STATUS_CAL_FAIL_MASK   0x0002u
#define OLIPHASE_STATUS_CAUSE_SHIFT     2
#define OLIPHASE_STATUS_CAUSE_MASK      0x001Cu
#define OLIPHASE_STATUS_REFUSED_SHIFT   5
#define OLIPHASE_STATUS_REFUSED_MASK    0x0020u
#define OLIPHASE_STATUS_STATE_SHIFT     6
#define OLIPHASE_STATUS_STATE_MASK      0x03C0u
#define OLIPHASE_STATUS_LOSSES_SHIFT    10
#define OLIPHASE_STATUS_LOSSES_MASK     0x1C00u

/* Single-field registers */
#define OLIPHASE_BAND_BAND_SHIFT            0
#define OLIPHASE_BAND_BAND_MASK             0x000Fu
#define OLIPHASE_CODE_CODE_SHIFT            0
#define OLIPHASE_CODE_CODE_MASK             0x03FFu
#define OLIPHASE_GAIN_GAIN_SHIFT            0
#define OLIPHASE_GAIN_GAIN_MASK             0xFFFFu
#define OLIPHASE_KP_KP_SHIFT                0
#define OLIPHASE_KP_KP_MASK                 0x3FFFu
#define OLIPHASE_KI_KI_SHIFT                0
#define OLIPHASE_KI_KI_MASK                 0xFFFFu
#define OLIPHASE_BAND_SET_BAND_SHIFT        0
#define OLIPHASE_BAND_SET_BAND_MASK         0x000Fu
#define OLIPHASE_CODE_SET_CODE_SHIFT        0
#define OLIPHASE_CODE_SET_CODE_MASK         0x03FFu
#define OLIPHASE_GAIN_SET_GAIN_SHIFT        0
#define OLIPHASE_GAIN_SET_GAIN_MASK         0xFFFFu
#define OLIPHASE_KP_SET_KP_SHIFT            0
#define OLIPHASE_KP_SET_KP_MASK             0x3FFFu
#define OLIPHASE_KI_SET_KI_SHIFT            0
#define OLIPHASE_KI_SET_KI_MASK             0xFFFFu
#define OLIPHASE_LOCK_TIME_CYCLES_SHIFT     0
#define OLIPHASE_LOCK_TIME_CYCLES_MASK      0xFFFFu
#define OLIPHASE_LOCK_GAIN_RATIO_SHIFT      0
#define OLIPHASE_LOCK_GAIN_RATIO_MASK       0xFFFFu
#define OLIPHASE_COUNT_COUNT_SHIFT          0
#define OLIPHASE_COUNT_COUNT_MASK           0x01FFu

/* STATUS.cause */
#define OLIPHASE_CAUSE_NONE      0u
#define OLIPHASE_CAUSE_NO_CLOCK  1u
#define OLIPHASE_CAUSE_NO_BAND   2u
#define OLIPHASE_CAUSE_GAIN      3u
#define OLIPHASE_CAUSE_NO_LOCK   4u

/* STATUS.state */
#define OLIPHASE_STATE_IDLE    0u
#define OLIPHASE_STATE_LOCKED  8u
#define OLIPHASE_STATE_FAILED  9u

/* Bound that the driver itself uses to relock after a failed call. The sequencer gives up by
 * itself within about 3000 cycles, so this bound always ends in its own verdict. */
#define OLIPHASE_RESTORE_CYCLES  4096u

typedef enum {
  OLIPHASE_OK = 0,
  OLIPHASE_ERROR_ARGUMENT,     /* N outside 8 to 16 or a null pointer, nothing was written */
  OLIPHASE_ERROR_STATE,        /* power-up while enabled, or calibrate or relock while disabled */
  OLIPHASE_ERROR_REFUSED,      /* the register block did not keep a divider write */
  OLIPHASE_ERROR_TIMEOUT,      /* no lock within the bound, the previous state is back */
  OLIPHASE_ERROR_CALIBRATION,  /* the IP set cal_fail, cause in the status, previous state back */
  OLIPHASE_ERROR_RESTORE       /* the call failed and the previous lock did not come back */
} oliphase_error;

/* Platform access. Every call works on the IP's own reference clock. */
typedef struct {
  uint16_t (*read)(void *context, unsigned address);
  void (*write)(void *context, unsigned address, uint16_t value);
  void (*wait)(void *context, uint32_t cycles);
  void (*reset)(void *context, bool asserted);
  void *context;
} oliphase_bus;

typedef struct {
  bool     locked;
  bool     cal_fail;
  unsigned cause;
  bool     refused;
  unsigned state;
  unsigned losses;
  unsigned n;
  unsigned band;
  unsigned code;
  unsigned lock_time;
  uint32_t waited;    /* reference cycles of the last wait for lock */
} oliphase_status;

oliphase_error oliphase_power_up(const oliphase_bus *bus, unsigned n, uint32_t bound,
                                 oliphase_status *status);
/* With enable set, an accepted N restarts calibration at once; oliphase_relock also waits */
oliphase_error oliphase_set_divider(const oliphase_bus *bus, unsigned n);
oliphase_error oliphase_calibrate(const oliphase_bus *bus, uint32_t bound, oliphase_status *status);
oliphase_error oliphase_wait_lock(const oliphase_bus *bus, uint32_t bound, oliphase_status *status);
oliphase_error oliphase_relock(const oliphase_bus *bus, unsigned n, uint32_t bound,
                               oliphase_status *status);
oliphase_error oliphase_read_status(const oliphase_bus *bus, oliphase_status *status);
const char *oliphase_error_name(oliphase_error error);
const char *oliphase_cause_name(unsigned cause);

#ifdef __cplusplus
}
#endif

#endif
