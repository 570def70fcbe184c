#include "txclk_bringup.h"

static int ratio_code(unsigned divide, uint16_t *code)
{
  switch (divide) {
  case 8:  *code = TXCLK_RATIO_8;  return TXCLK_OK;
  case 10: *code = TXCLK_RATIO_10; return TXCLK_OK;
  case 12: *code = TXCLK_RATIO_12; return TXCLK_OK;
  default: return TXCLK_ERR_ARGUMENT;
  }
}

static unsigned state_of(uint16_t status)
{
  return (status & TXCLK_STATUS_STATE_MASK) >> TXCLK_STATUS_STATE_SHIFT;
}

/* the writable CTRL bits only; start reads back as zero */
static int read_ctrl(txclk_read_fn read, uint16_t *ctrl)
{
  if (read(TXCLK_CTRL, ctrl) != 0)
    return TXCLK_ERR_BUS;
  *ctrl &= TXCLK_CTRL_ENABLE | TXCLK_CTRL_BYPASS | TXCLK_CTRL_RATIO_MASK
         | TXCLK_CTRL_MAN_BAND | TXCLK_CTRL_MAN_TRIM;
  return TXCLK_OK;
}

/* an ERROR (band_err marks every one) by the cause the sequencer recorded */
static int error_of(uint16_t status)
{
  switch ((status & TXCLK_STATUS_CAUSE_MASK) >> TXCLK_STATUS_CAUSE_SHIFT) {
  case TXCLK_CAUSE_COUNT:     return TXCLK_ERR_COUNT;
  case TXCLK_CAUSE_ACQUIRE:   return TXCLK_ERR_ACQUIRE_TIMEOUT;
  case TXCLK_CAUSE_REFERENCE: return TXCLK_ERR_HOLDOVER_TIMEOUT;
  default:                    return TXCLK_ERR_BAND;
  }
}

int txclk_wait_lock(txclk_read_fn read, txclk_write_fn write, unsigned polls)
{
  uint16_t status = 0;
  unsigned poll;

  if (read == 0 || write == 0)
    return TXCLK_ERR_ARGUMENT;

  for (poll = 0; poll < polls; poll++) {
    if (read(TXCLK_STATUS, &status) != 0)
      return TXCLK_ERR_BUS;
    // band_err comes by its own synchroniser: the cause is read with the state ERROR
    if ((status & TXCLK_STATUS_BAND_ERR) && state_of(status) == TXCLK_STATE_ERROR)
      return error_of(status);
    // lol is sticky: a lock lost since the flags were last cleared, even if regained
    if (status & TXCLK_STATUS_LOL)
      return TXCLK_ERR_LOSS_OF_LOCK;
    if ((status & TXCLK_STATUS_LOCK) && state_of(status) == TXCLK_STATE_LOCKED)
      return TXCLK_OK;
  }
  return (status & TXCLK_STATUS_LOR) ? TXCLK_ERR_NO_REFERENCE : TXCLK_ERR_TIMEOUT;
}

int txclk_power_up(txclk_read_fn read, txclk_write_fn write, unsigned divide, int bypass,
                   unsigned polls)
{
  uint16_t code;
  uint16_t id = 0;
  uint16_t ctrl;
  int result;

  if (read == 0 || write == 0)
    return TXCLK_ERR_ARGUMENT;
  result = ratio_code(divide, &code);
  if (result != TXCLK_OK)
    return result;

  if (read(TXCLK_ID, &id) != 0)
    return TXCLK_ERR_BUS;
  if (id != TXCLK_ID_VALUE)
    return TXCLK_ERR_ID;

  // clear flags left from an earlier run, then start with the output in bypass
  if (write(TXCLK_STATUS, TXCLK_STATUS_LOL | TXCLK_STATUS_BAND_ERR) != 0)
    return TXCLK_ERR_BUS;
  ctrl = (uint16_t)(TXCLK_CTRL_ENABLE | (code << TXCLK_CTRL_RATIO_SHIFT));
  if (bypass)
    ctrl |= TXCLK_CTRL_BYPASS;
  if (write(TXCLK_CTRL, ctrl) != 0)
    return TXCLK_ERR_BUS;

  return txclk_wait_lock(read, write, polls);
}

int txclk_set_ratio(txclk_read_fn read, txclk_write_fn write, unsigned divide, unsigned polls)
{
  uint16_t code;
  uint16_t ctrl;
  int result;

  if (read == 0 || write == 0)
    return TXCLK_ERR_ARGUMENT;
  result = ratio_code(divide, &code);
  if (result != TXCLK_OK)
    return result;

  result = read_ctrl(read, &ctrl);
  if (result != TXCLK_OK)
    return result;
  if (!(ctrl & TXCLK_CTRL_ENABLE))
    return TXCLK_ERR_ARGUMENT;

  // the same ratio restarts nothing, so there is no lock to see drop
  if (((ctrl & TXCLK_CTRL_RATIO_MASK) >> TXCLK_CTRL_RATIO_SHIFT) == code)
    return txclk_wait_lock(read, write, polls);

  ctrl = (uint16_t)((ctrl & ~TXCLK_CTRL_RATIO_MASK) | (code << TXCLK_CTRL_RATIO_SHIFT));
  if (write(TXCLK_CTRL, ctrl) != 0)
    return TXCLK_ERR_BUS;

  // the search restarts; the lock flag from before the write must be gone first
  uint16_t status = 0;
  unsigned poll;
  for (poll = 0; poll < polls; poll++) {
    if (read(TXCLK_STATUS, &status) != 0)
      return TXCLK_ERR_BUS;
    if (state_of(status) != TXCLK_STATE_LOCKED)
      break;
  }
  if (poll == polls)
    return TXCLK_ERR_RESTART_TIMEOUT;

  return txclk_wait_lock(read, write, polls - poll);
}

int txclk_set_bypass(txclk_read_fn read, txclk_write_fn write, int bypass)
{
  uint16_t ctrl;
  int result;

  if (read == 0 || write == 0)
    return TXCLK_ERR_ARGUMENT;
  result = read_ctrl(read, &ctrl);
  if (result != TXCLK_OK)
    return result;
  if (bypass)
    ctrl |= TXCLK_CTRL_BYPASS;
  else
    ctrl &= (uint16_t)~TXCLK_CTRL_BYPASS;
  if (write(TXCLK_CTRL, ctrl) != 0)
    return TXCLK_ERR_BUS;
  return TXCLK_OK;
}

int txclk_recover(txclk_read_fn read, txclk_write_fn write, unsigned polls)
{
  uint16_t status = 0;
  uint16_t ctrl;
  unsigned poll;
  int result;

  if (read == 0 || write == 0)
    return TXCLK_ERR_ARGUMENT;

  // holdover: wait for the reference; the loop relocks on its own
  for (poll = 0; poll < polls; poll++) {
    if (read(TXCLK_STATUS, &status) != 0)
      return TXCLK_ERR_BUS;
    if (!(status & TXCLK_STATUS_LOR))
      break;
  }
  if (poll == polls)
    return TXCLK_ERR_NO_REFERENCE;

  // an error or a loss of lock: clear the flags and start the calibration again
  if (state_of(status) == TXCLK_STATE_ERROR || (status & TXCLK_STATUS_BAND_ERR)) {
    if (write(TXCLK_STATUS, TXCLK_STATUS_LOL | TXCLK_STATUS_BAND_ERR) != 0)
      return TXCLK_ERR_BUS;
    result = read_ctrl(read, &ctrl);
    if (result != TXCLK_OK)
      return result;
    if (write(TXCLK_CTRL, (uint16_t)(ctrl | TXCLK_CTRL_START)) != 0)
      return TXCLK_ERR_BUS;
  } else if (status & TXCLK_STATUS_LOL) {
    if (write(TXCLK_STATUS, TXCLK_STATUS_LOL) != 0)
      return TXCLK_ERR_BUS;
  }

  return txclk_wait_lock(read, write, polls - poll);
}

int txclk_power_down(txclk_read_fn read, txclk_write_fn write, unsigned polls)
{
  uint16_t status = 0;
  uint16_t ctrl;
  unsigned poll;
  int result;

  if (read == 0 || write == 0)
    return TXCLK_ERR_ARGUMENT;
  result = read_ctrl(read, &ctrl);
  if (result != TXCLK_OK)
    return result;
  ctrl |= TXCLK_CTRL_BYPASS;
  if (write(TXCLK_CTRL, ctrl) != 0)
    return TXCLK_ERR_BUS;
  if (write(TXCLK_CTRL, (uint16_t)(ctrl & ~TXCLK_CTRL_ENABLE)) != 0)
    return TXCLK_ERR_BUS;

  for (poll = 0; poll < polls; poll++) {
    if (read(TXCLK_STATUS, &status) != 0)
      return TXCLK_ERR_BUS;
    if (state_of(status) == TXCLK_STATE_OFF)
      return TXCLK_OK;
  }
  return TXCLK_ERR_OFF_TIMEOUT;
}
