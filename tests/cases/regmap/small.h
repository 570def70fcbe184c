#ifndef SMALL_H
#define SMALL_H

/* register offsets on paddr<3:0>, 8-bit registers */
#define TXCLK_CFG  0x0u  /* settings */
#define TXCLK_VER  0x4u  /* R, reset TXCLK_VER_VALUE: version */

#define TXCLK_VER_VALUE 0x5Au

/* CFG */
#define TXCLK_CFG_ON         (1u << 0)  /* RW, reset 1: power on */
#define TXCLK_CFG_MODE_SHIFT 2
#define TXCLK_CFG_MODE_MASK  (3u << TXCLK_CFG_MODE_SHIFT)  /* RW1C, reset 0: mode */

#define TXCLK_MODE_SLOW 0u  /* slow clock */
#define TXCLK_MODE_FAST 2u  /* fast clock */

#endif
