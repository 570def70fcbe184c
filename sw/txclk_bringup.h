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

enum txclk_result {
  TXCLK_OK = 0,
  TXCLK_ERR_ARGUMENT = 1,
  TXCLK_ERR_BUS = 2,
  TXCLK_ERR_ID = 3,
  TXCLK_ERR_TIMEOUT = 4,
  TXCLK_ERR_BAND = 5,
  TXCLK_ERR_NO_REFERENCE = 6,
  TXCLK_ERR_LOSS_OF_LOCK = 7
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
