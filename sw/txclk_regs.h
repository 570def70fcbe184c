#ifndef TXCLK_REGS_H
#define TXCLK_REGS_H

#include <stdint.h>

/* The register map. tools/regmap.py reads this header into the datasheet: a register's comment
   gives its meaning, a field's comment its access (RW, R, W: reads 0, RW1C: write 1 to clear),
   its value after presetn and its meaning, and a value's comment its meaning. A register with
   no field defines is one field as wide as the register. */

/* register offsets on paddr<4:0>, 16-bit registers */
#define TXCLK_CTRL   0x00u  /* settings */
#define TXCLK_STATUS 0x04u  /* flags and sequencer state */
#define TXCLK_BAND   0x08u  /* oscillator band */
#define TXCLK_TRIM   0x0Cu  /* pump gain trim */
#define TXCLK_COUNT  0x10u  /* last count window */
#define TXCLK_ID     0x14u  /* R, reset TXCLK_ID_VALUE: identification */

#define TXCLK_ID_VALUE 0x7C01u

/* CTRL */
#define TXCLK_CTRL_ENABLE      (1u << 0)  /* RW, reset 0: power up and run the sequencer */
#define TXCLK_CTRL_START       (1u << 1)  /* W, reset 0: restart the calibration */
#define TXCLK_CTRL_BYPASS      (1u << 2)  /* RW, reset 1: output from the reference even in lock */
#define TXCLK_CTRL_RATIO_SHIFT 3
#define TXCLK_CTRL_RATIO_MASK  (3u << TXCLK_CTRL_RATIO_SHIFT)  /* RW, reset 0: divide ratio, 3 refused */
#define TXCLK_CTRL_MAN_BAND    (1u << 5)  /* RW, reset 0: drive BAND.manual, no band search */
#define TXCLK_CTRL_MAN_TRIM    (1u << 6)  /* RW, reset 0: drive TRIM.manual, no gain trim */

#define TXCLK_RATIO_8  0u  /* N = 8, 320 MHz */
#define TXCLK_RATIO_10 1u  /* N = 10, 400 MHz */
#define TXCLK_RATIO_12 2u  /* N = 12, 480 MHz */

/* STATUS: lol and band_err are sticky and clear on writing 1 */
#define TXCLK_STATUS_LOCK        (1u << 0)  /* R, reset 0: in lock, low while lor */
#define TXCLK_STATUS_LOL         (1u << 1)  /* RW1C, reset 0: lock was lost (sticky) */
#define TXCLK_STATUS_LOR         (1u << 2)  /* R, reset 0: reference lost (live, from the fb domain) */
#define TXCLK_STATUS_BAND_ERR    (1u << 3)  /* RW1C, reset 0: ERROR was entered (sticky) */
#define TXCLK_STATUS_STATE_SHIFT 4
#define TXCLK_STATUS_STATE_MASK  (7u << TXCLK_STATUS_STATE_SHIFT)  /* R, reset 0: sequencer state */
#define TXCLK_STATUS_CAUSE_SHIFT 7
#define TXCLK_STATUS_CAUSE_MASK  (3u << TXCLK_STATUS_CAUSE_SHIFT)  /* R, reset 0: why ERROR was last entered */

#define TXCLK_STATE_OFF         0u  /* powered down */
#define TXCLK_STATE_BIAS_WAIT   1u  /* 2.5 us for bias and vtoi, fast settle on */
#define TXCLK_STATE_BAND_SEARCH 2u  /* successive approximation of the band */
#define TXCLK_STATE_TRIM        3u  /* counts at the lo and hi presets, pump trim */
#define TXCLK_STATE_ACQUIRE     4u  /* loop closed, waiting for lock */
#define TXCLK_STATE_LOCKED      5u  /* in lock */
#define TXCLK_STATE_HOLDOVER    6u  /* band, trim and vctrl held without a reference */
#define TXCLK_STATE_ERROR       7u  /* stopped with band_err set and the cause recorded */

/* STATUS.cause: why the sequencer last entered ERROR (band_err marks every ERROR) */
#define TXCLK_CAUSE_BAND      0u  /* no band holds the target with its reserve, or no slope */
#define TXCLK_CAUSE_COUNT     1u  /* 8 count windows discarded in a row (search or trim) */
#define TXCLK_CAUSE_ACQUIRE   2u  /* no lock within ACQUIRE's 40 windows */
#define TXCLK_CAUSE_REFERENCE 3u  /* reference lost through HOLDOVER, or 8 holdovers */

/* BAND and TRIM: the code in use below, the manual code in the upper byte */
#define TXCLK_BAND_IN_USE_MASK  0x000Fu  /* R, reset 0: band code driven, 8 once refo runs */
#define TXCLK_BAND_MANUAL_SHIFT 8
#define TXCLK_BAND_MANUAL_MASK  (0xFu << TXCLK_BAND_MANUAL_SHIFT)  /* RW, reset 8: band code with CTRL.man_band */
#define TXCLK_TRIM_IN_USE_MASK  0x000Fu  /* R, reset 0: trim code driven, 8 once refo runs */
#define TXCLK_TRIM_MANUAL_SHIFT 8
#define TXCLK_TRIM_MANUAL_MASK  (0xFu << TXCLK_TRIM_MANUAL_SHIFT)  /* RW, reset 8: trim code with CTRL.man_trim */

/* COUNT: the last count window's fb edges */
#define TXCLK_COUNT_MASK 0x01FFu  /* R, reset 0: fb edges in the last count window */

#endif
