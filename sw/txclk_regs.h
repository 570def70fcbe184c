#ifndef TXCLK_REGS_H
#define TXCLK_REGS_H

#include <stdint.h>

/* register offsets on paddr<4:0> */
#define TXCLK_CTRL   0x00u
#define TXCLK_STATUS 0x04u
#define TXCLK_BAND   0x08u
#define TXCLK_TRIM   0x0Cu
#define TXCLK_COUNT  0x10u
#define TXCLK_ID     0x14u

#define TXCLK_ID_VALUE 0x7C01u

/* CTRL */
#define TXCLK_CTRL_ENABLE      (1u << 0)
#define TXCLK_CTRL_START       (1u << 1)
#define TXCLK_CTRL_BYPASS      (1u << 2)
#define TXCLK_CTRL_RATIO_SHIFT 3
#define TXCLK_CTRL_RATIO_MASK  (3u << TXCLK_CTRL_RATIO_SHIFT)
#define TXCLK_CTRL_MAN_BAND    (1u << 5)
#define TXCLK_CTRL_MAN_TRIM    (1u << 6)

#define TXCLK_RATIO_8  0u
#define TXCLK_RATIO_10 1u
#define TXCLK_RATIO_12 2u

/* STATUS: lol and band_err are sticky and clear on writing 1 */
#define TXCLK_STATUS_LOCK        (1u << 0)
#define TXCLK_STATUS_LOL         (1u << 1)
#define TXCLK_STATUS_LOR         (1u << 2)
#define TXCLK_STATUS_BAND_ERR    (1u << 3)
#define TXCLK_STATUS_STATE_SHIFT 4
#define TXCLK_STATUS_STATE_MASK  (7u << TXCLK_STATUS_STATE_SHIFT)
#define TXCLK_STATUS_CAUSE_SHIFT 7
#define TXCLK_STATUS_CAUSE_MASK  (3u << TXCLK_STATUS_CAUSE_SHIFT)

#define TXCLK_STATE_OFF         0u
#define TXCLK_STATE_BIAS_WAIT   1u
#define TXCLK_STATE_BAND_SEARCH 2u
#define TXCLK_STATE_TRIM        3u
#define TXCLK_STATE_ACQUIRE     4u
#define TXCLK_STATE_LOCKED      5u
#define TXCLK_STATE_HOLDOVER    6u
#define TXCLK_STATE_ERROR       7u

/* STATUS.cause: why the sequencer last entered ERROR (band_err marks every ERROR) */
#define TXCLK_CAUSE_BAND      0u  /* no band holds the target with its reserve, or no slope */
#define TXCLK_CAUSE_COUNT     1u  /* 8 count windows discarded in a row (search or trim) */
#define TXCLK_CAUSE_ACQUIRE   2u  /* no lock within ACQUIRE's 40 windows */
#define TXCLK_CAUSE_REFERENCE 3u  /* reference lost through HOLDOVER, or 8 holdovers */

/* BAND and TRIM: the code in use below, the manual code in the upper byte */
#define TXCLK_BAND_IN_USE_MASK  0x000Fu
#define TXCLK_BAND_MANUAL_SHIFT 8
#define TXCLK_BAND_MANUAL_MASK  (0xFu << TXCLK_BAND_MANUAL_SHIFT)
#define TXCLK_TRIM_IN_USE_MASK  0x000Fu
#define TXCLK_TRIM_MANUAL_SHIFT 8
#define TXCLK_TRIM_MANUAL_MASK  (0xFu << TXCLK_TRIM_MANUAL_SHIFT)

/* COUNT: the last count window's fb edges */
#define TXCLK_COUNT_MASK 0x01FFu

#endif
