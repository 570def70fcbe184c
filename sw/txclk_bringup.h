#ifndef TXCLK_BRINGUP_H
#define TXCLK_BRINGUP_H

#include <stdint.h>

#include "txclk_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

/* each callback returns 0, or non-zero for a bus error (pslverr) */
typedef int (*txclk_read_fn)(uint32_t addr, uint16_t *value);
typedef int (*txclk_write_fn)(uint32_t addr, uint16_t value);

/* each failure its own code; the sequencer's ERROR by its cause, the polls' time-outs by wait */
enum txclk_result {
  TXCLK_OK = 0,
  TXCLK_ERR_ARGUMENT = 1,
  TXCLK_ERR_BUS = 2,
  TXCLK_ERR_ID = 3,
  TXCLK_ERR_TIMEOUT = 4,          /* no lock within the polls */
  TXCLK_ERR_BAND = 5,             /* ERROR: no band holds the target */
  TXCLK_ERR_NO_REFERENCE = 6,     /* the polls ran out with the reference lost */
  TXCLK_ERR_LOSS_OF_LOCK = 7,     /* lock lost while waiting (STATUS.lol) */
  TXCLK_ERR_COUNT = 8,            /* ERROR: the count windows kept being discarded */
  TXCLK_ERR_ACQUIRE_TIMEOUT = 9,  /* ERROR: no lock within ACQUIRE's windows */
  TXCLK_ERR_HOLDOVER_TIMEOUT = 10,/* ERROR: the reference stayed lost past HOLDOVER */
  TXCLK_ERR_RESTART_TIMEOUT = 11, /* ratio change: the old lock did not drop within the polls */
  TXCLK_ERR_OFF_TIMEOUT = 12      /* power-down: OFF not reached within the polls */
};

int txclk_power_up(txclk_read_fn read, txclk_write_fn write, unsigned divide, int bypass,
                   unsigned polls);
int txclk_set_ratio(txclk_read_fn read, txclk_write_fn write, unsigned divide, unsigned polls);
int txclk_set_bypass(txclk_read_fn read, txclk_write_fn write, int bypass);
int txclk_recover(txclk_read_fn read, txclk_write_fn write, unsigned polls);
int txclk_power_down(txclk_read_fn read, txclk_write_fn write, unsigned polls);
int txclk_wait_lock(txclk_read_fn read, txclk_write_fn write, unsigned polls);

#ifdef __cplusplus
}
#endif

#endif
