// ----------------------------------------------------------------------
// bringup.c: varclk bring-up code over the register port
// ----------------------------------------------------------------------
#include <math.h>
#include <stdio.h>

#include "bringup.h"

// ------------------------------------------------------------------
// Register map
// ------------------------------------------------------------------
enum {
  CTRL       = 0,
  STATUS     = 1,
  BAND       = 2,
  GAIN       = 3,
  TRIM       = 4,
  CAL_TARGET = 5,
  COUNT      = 6,
  SETTLE     = 7,
  LOCK_N     = 8,
  TRIM_N     = 9,
  REGISTERS  = 16,
};

#define CTRL_RUN            0x0001u
#define CTRL_CLEAR          0x0004u
#define CTRL_OVERRIDE_BAND  0x0008u
#define CTRL_OVERRIDE_GAIN  0x0010u
#define CTRL_OVERRIDE_TRIM  0x0020u
#define CTRL_RESERVED       0xe000u

#define STATUS_STATE        0x000fu
#define STATUS_LOCKED       0x0010u
#define STATUS_CALIBRATED   0x0020u
#define STATUS_BAND_ERR     0x0040u
#define STATUS_CAL_ERR      0x0080u
#define STATUS_TRIM_ERR     0x0100u
#define STATUS_LOCK_ERR     0x0200u
#define STATUS_REF_LOST     0x0400u
#define STATUS_LOL_COUNT    0x1800u
#define STATUS_LOR_SEEN     0x2000u
#define STATUS_REG_ERR      0x4000u

#define STATUS_HALTING      (STATUS_BAND_ERR | STATUS_CAL_ERR | STATUS_TRIM_ERR | STATUS_LOCK_ERR)
#define STATUS_FLAGS        (STATUS_HALTING | STATUS_REF_LOST | STATUS_LOL_COUNT | STATUS_LOR_SEEN \
                             | STATUS_REG_ERR)
#define LOL_COUNT(status)   (((status) & STATUS_LOL_COUNT) >> 11)

enum {
  STATE_RESET   = 0,
  STATE_PRESET  = 1,
  STATE_BAND    = 2,
  STATE_FLL     = 3,
  STATE_GAINCAL = 4,
  STATE_ALIGN   = 5,
  STATE_CLOSE   = 6,
  STATE_SETTLE  = 7,
  STATE_TRIM    = 8,
  STATE_LOCKED  = 9,
};

static const char *const register_names[REGISTERS] = {
  "CTRL", "STATUS", "BAND", "GAIN", "TRIM", "CAL_TARGET", "COUNT", "SETTLE", "LOCK_N", "TRIM_N",
};

static const char *const state_names[16] = {
  "RESET", "PRESET", "BAND", "FLL", "GAINCAL", "ALIGN", "CLOSE", "SETTLE", "TRIM", "LOCKED",
};

static const struct {
  unsigned    mask;
  const char *name;
} status_flags[] = {
  { STATUS_BAND_ERR, "band_err" },
  { STATUS_CAL_ERR,  "cal_err"  },
  { STATUS_TRIM_ERR, "trim_err" },
  { STATUS_LOCK_ERR, "lock_err" },
  { STATUS_REF_LOST, "ref_lost" },
  { STATUS_LOR_SEEN, "lor_seen" },
  { STATUS_REG_ERR,  "reg_err"  },
};

// ------------------------------------------------------------------
// Timing, in clk_div4 ticks
// ------------------------------------------------------------------
#define POWER_UP_TICKS      8
#define POLL_TICKS          2
#define BRING_UP_TIMEOUT    40000
#define LOCK_CONFIRM_TICKS  64
#define LOSS_TIMEOUT        4000
#define RELOCK_TIMEOUT      4000

// loop bandwidth that CAL_TARGET is written for
#define BANDWIDTH           25.0e6
#define F_REF_LOW           400.0e6
#define F_REF_HIGH          600.0e6

// ------------------------------------------------------------------
// Bus with a tick count
// ------------------------------------------------------------------
// Timeouts count the ticks the code itself has spent on the bus. While REF is stopped the register
// clock stops too, so a stalled read still counts one tick.
static long ticks_spent;

static unsigned read_register(int address)
{
  ticks_spent += 1;
  return bus_read(address);
}

static void write_register(int address, unsigned data)
{
  ticks_spent += 2;
  bus_write(address, data);
}

static void wait_ticks(int ticks)
{
  ticks_spent += ticks;
  bus_wait(ticks);
}

static unsigned poll_status(void)
{
  wait_ticks(POLL_TICKS);
  return read_register(STATUS);
}

static const char *state_name(unsigned status)
{
  const char *name = state_names[status & STATUS_STATE];
  return name ? name : "unused";
}

static int trim_value(unsigned data)
{
  return (data & 0x8000u) ? (int)data - 0x10000 : (int)data;
}

// ------------------------------------------------------------------
// Flags
// ------------------------------------------------------------------
// Every flag is reported once, as it is first met, and again after a clear has dropped it.
static void report_flags(unsigned status, unsigned *seen)
{
  unsigned raised = status & STATUS_FLAGS & ~*seen;
  unsigned count  = LOL_COUNT(status);

  for (unsigned i = 0; i < sizeof status_flags / sizeof status_flags[0]; i++)
    if (raised & status_flags[i].mask)
      report("flag %s raised (STATUS 0x%04x, state %s)", status_flags[i].name, status,
             state_name(status));
  if (count != LOL_COUNT(*seen))
    report("lol_count %u (STATUS 0x%04x, state %s)", count, status, state_name(status));
  *seen = (*seen & ~STATUS_FLAGS) | (status & STATUS_FLAGS);
}

static void flag_names(unsigned status, char *text, int size)
{
  int used = 0;

  text[0] = '\0';
  for (unsigned i = 0; i < sizeof status_flags / sizeof status_flags[0]; i++)
    if ((status & status_flags[i].mask) && used < size)
      used += snprintf(text + used, size - used, "%s%s", used ? ", " : "", status_flags[i].name);
  if (LOL_COUNT(status) && used < size)
    used += snprintf(text + used, size - used, "%slol_count %u", used ? ", " : "",
                     LOL_COUNT(status));
  if (!used)
    snprintf(text, size, "none");
}

// ------------------------------------------------------------------
// CAL_TARGET
// ------------------------------------------------------------------
// g_target x 8192 for a loop bandwidth of 25 MHz at this reference
int varclk_cal_target(double f_ref)
{
  double target = 8192.0 * (1.0 - exp(-2.0 * M_PI * BANDWIDTH / f_ref));
  return (int)floor(target + 0.5);
}

// ------------------------------------------------------------------
// Write API
// ------------------------------------------------------------------
int varclk_check_write(int address, long value, unsigned status, unsigned ctrl,
                       char *reason, int size)
{
  const char *name = address >= 0 && address < REGISTERS ? register_names[address] : NULL;
  int locked = (status & STATUS_LOCKED) != 0;
  unsigned override = 0;
  long low = 1, high = 65535;

  if (!name) {
    snprintf(reason, size, "address %d is not a register", address);
    return VARCLK_ERR_ADDRESS;
  }
  if (address == STATUS || address == COUNT) {
    snprintf(reason, size, "%s is read-only (write of %ld)", name, value);
    return VARCLK_ERR_ADDRESS;
  }

  // range of each register
  switch (address) {
  case CTRL:
    if (value < 0 || value > 0xffff || ((unsigned)value & CTRL_RESERVED)) {
      snprintf(reason, size, "CTRL 0x%lx sets bits outside 12:0", value);
      return VARCLK_ERR_RANGE;
    }
    return VARCLK_OK;
  case BAND:   low = 0;   high = 7;   override = CTRL_OVERRIDE_BAND; break;
  case GAIN:   low = 1;   high = 63;  override = CTRL_OVERRIDE_GAIN; break;
  case TRIM:   low = -32; high = 31;  override = CTRL_OVERRIDE_TRIM; break;
  case LOCK_N: high = 255; break;
  case TRIM_N:
    high = 63;
    if (value >= low && value <= high && value % 2 == 0) {
      snprintf(reason, size, "TRIM_N %ld is even, TRIM_N must be odd, 1 to 63", value);
      return VARCLK_ERR_RANGE;
    }
    break;
  default: break;
  }
  if (value < low || value > high) {
    snprintf(reason, size, "%s %ld out of range %ld to %ld", name, value, low, high);
    return VARCLK_ERR_RANGE;
  }

  // the sequencer owns BAND, GAIN and TRIM while locked, unless they are overridden
  if (override && locked && !(ctrl & override)) {
    snprintf(reason, size, "%s %ld while the lock flag is high and %s is not overridden",
             name, value, name);
    return VARCLK_ERR_LOCKED;
  }
  return VARCLK_OK;
}

int varclk_write(int address, long value)
{
  char reason[128];
  unsigned status, ctrl = 0;
  int result;

  status = read_register(STATUS);
  if (address == BAND || address == GAIN || address == TRIM)
    ctrl = read_register(CTRL);
  result = varclk_check_write(address, value, status, ctrl, reason, sizeof reason);
  if (result != VARCLK_OK) {
    report("error %d: %s, not written", result, reason);
    return result;
  }

  // reg_err is sticky, so a refusal can only be told when it was low before the write
  write_register(address, (unsigned)value & 0xffffu);
  if (status & STATUS_REG_ERR) {
    report("reg_err was already set, the write of %ld to %s is not verified", value,
           register_names[address]);
    return VARCLK_OK;
  }
  status = read_register(STATUS);
  if (status & STATUS_REG_ERR) {
    report("error %d: reg_err, the hardware refused %s %ld (STATUS 0x%04x)", VARCLK_ERR_REFUSED,
           register_names[address], value, status);
    return VARCLK_ERR_REFUSED;
  }
  return VARCLK_OK;
}

// ------------------------------------------------------------------
// Sequencer steps
// ------------------------------------------------------------------
static void report_codes(const char *what)
{
  unsigned band = read_register(BAND);
  unsigned gain = read_register(GAIN);
  int trim = trim_value(read_register(TRIM));

  report("%s at tick %ld: band %u, G %u, trim %d", what, ticks_spent, band, gain, trim);
}

// what the state just left has found
static void report_step(int left, unsigned status)
{
  int entered = status & STATUS_STATE;

  if (left == STATE_BAND && entered != STATE_RESET)
    report("band search done: band %u", read_register(BAND));
  if (left == STATE_FLL && entered != STATE_RESET)
    report("FLL done: count %u", read_register(COUNT));
  if (left == STATE_GAINCAL && entered != STATE_RESET)
    report("gain calibration done");
  if (left == STATE_TRIM && entered != STATE_RESET)
    report("trim done: trim %d", trim_value(read_register(TRIM)));
  report("state %s at tick %ld", state_name(status), ticks_spent);

  // GAIN reads the G in use, the calibrated one only once the loop closes
  if (entered >= STATE_ALIGN && entered <= STATE_TRIM
      && (left < STATE_ALIGN || left > STATE_TRIM))
    report_codes("loop closing");
}

// polls until LOCKED with the flag high, gathering the STATUS bits met
static int wait_for_lock(long timeout, unsigned *seen, int *state, unsigned *met)
{
  long start = ticks_spent;
  unsigned status;
  char names[96];

  while (ticks_spent - start < timeout) {
    status = poll_status();
    report_flags(status, seen);
    if (met)
      *met |= status;
    if ((int)(status & STATUS_STATE) != *state) {
      report_step(*state, status);
      *state = status & STATUS_STATE;
    }
    if (*state == STATE_LOCKED && (status & STATUS_LOCKED))
      return VARCLK_OK;
    if (*state == STATE_RESET && (status & STATUS_HALTING)) {
      flag_names(status & STATUS_HALTING, names, sizeof names);
      report("error %d: the sequencer halted in RESET on %s", VARCLK_ERR_HALTED, names);
      return VARCLK_ERR_HALTED;
    }
  }
  report("error %d: no lock within %ld ticks, state %s", VARCLK_ERR_TIMEOUT, timeout,
         state_name((unsigned)*state));
  return VARCLK_ERR_TIMEOUT;
}


// ------------------------------------------------------------------
// Bring-up
// ------------------------------------------------------------------
int varclk_bring_up(double f_ref)
{
  unsigned status, seen = 0;
  int state = STATE_RESET;
  int target, result;
  char names[96];

  ticks_spent = 0;

  // power-up
  wait_ticks(POWER_UP_TICKS);
  status = read_register(STATUS);
  report("power-up: STATUS 0x%04x, CTRL 0x%04x, BAND %u, GAIN %u, TRIM %d", status,
         read_register(CTRL), read_register(BAND), read_register(GAIN),
         trim_value(read_register(TRIM)));
  report_flags(status, &seen);
  if (status != 0) {
    report("error %d: STATUS 0x%04x after power-up, not RESET with no flag", VARCLK_ERR_RESET,
           status);
    return VARCLK_ERR_RESET;
  }

  // CAL_TARGET for the reference
  if (!(f_ref >= F_REF_LOW && f_ref <= F_REF_HIGH)) {
    report("error %d: REF %.1f MHz outside 400 to 600 MHz", VARCLK_ERR_RANGE, f_ref / 1.0e6);
    return VARCLK_ERR_RANGE;
  }
  target = varclk_cal_target(f_ref);
  result = varclk_write(CAL_TARGET, target);
  if (result != VARCLK_OK)
    return result;
  report("CAL_TARGET %d for REF %.1f MHz and a 25 MHz bandwidth", target, f_ref / 1.0e6);

  // run, full bring-up from BAND
  result = varclk_write(CTRL, CTRL_RUN);
  if (result != VARCLK_OK)
    return result;
  report("run set at tick %ld", ticks_spent);

  // band search, FLL, calibration, trim, lock
  result = wait_for_lock(BRING_UP_TIMEOUT, &seen, &state, NULL);
  if (result != VARCLK_OK)
    return result;
  status = read_register(STATUS);
  report_codes("locked");
  if (!(status & STATUS_CALIBRATED)) {
    report("error %d: locked but not calibrated (STATUS 0x%04x)", VARCLK_ERR_FLAGS, status);
    return VARCLK_ERR_FLAGS;
  }
  if (status & STATUS_FLAGS) {
    flag_names(status, names, sizeof names);
    report("error %d: locked with %s (STATUS 0x%04x)", VARCLK_ERR_FLAGS, names, status);
    return VARCLK_ERR_FLAGS;
  }

  // lock held
  wait_ticks(LOCK_CONFIRM_TICKS);
  status = read_register(STATUS);
  report_flags(status, &seen);
  if ((status & STATUS_STATE) != STATE_LOCKED || !(status & STATUS_LOCKED)) {
    report("error %d: lock not held for %d ticks (STATUS 0x%04x)", VARCLK_ERR_FLAGS,
           LOCK_CONFIRM_TICKS, status);
    return VARCLK_ERR_FLAGS;
  }
  report("lock held for %d ticks, bring-up done in %ld ticks", LOCK_CONFIRM_TICKS, ticks_spent);
  return VARCLK_OK;
}

// ------------------------------------------------------------------
// Loss and relock
// ------------------------------------------------------------------
// Waits for the lock to be lost, reports the loss and the relock, then clears the record.
int varclk_supervise(void)
{
  unsigned status, start_status, ctrl;
  unsigned seen = 0, met = 0;
  int state, result;
  long start, lost_at;
  char names[96];

  ticks_spent = 0;
  status = read_register(STATUS);
  report_flags(status, &seen);
  if ((status & STATUS_STATE) != STATE_LOCKED || !(status & STATUS_LOCKED)) {
    report("error %d: supervision started unlocked (STATUS 0x%04x)", VARCLK_ERR_FLAGS, status);
    return VARCLK_ERR_FLAGS;
  }

  // locked: wait for the flag to fall or a new loss to be recorded
  start = ticks_spent;
  start_status = status;
  while ((status & STATUS_LOCKED)
         && !((status ^ start_status) & (STATUS_REF_LOST | STATUS_LOR_SEEN | STATUS_LOL_COUNT))) {
    if (ticks_spent - start >= LOSS_TIMEOUT) {
      report("error %d: no loss within %d ticks", VARCLK_ERR_TIMEOUT, LOSS_TIMEOUT);
      return VARCLK_ERR_TIMEOUT;
    }
    status = poll_status();
  }
  lost_at = ticks_spent;
  report("lock lost at tick %ld: STATUS 0x%04x, lock flag %s, state %s", lost_at, status,
         (status & STATUS_LOCKED) ? "high" : "low", state_name(status));
  report_flags(status, &seen);
  met = status;

  // relock with the same codes
  state = status & STATUS_STATE;
  result = wait_for_lock(RELOCK_TIMEOUT, &seen, &state, &met);
  if (result != VARCLK_OK)
    return result;
  report_codes("relocked");
  report("relock %ld ticks after the loss was seen", ticks_spent - lost_at);

  flag_names(met & STATUS_FLAGS, names, sizeof names);
  if (met & (STATUS_REF_LOST | STATUS_LOR_SEEN))
    report("loss of reference, flags met %s", names);
  else
    report("loss of lock, flags met %s", names);

  // clear the record for the next loss
  ctrl = read_register(CTRL);
  result = varclk_write(CTRL, ctrl | CTRL_CLEAR);
  if (result != VARCLK_OK)
    return result;
  status = read_register(STATUS);
  if (status & STATUS_FLAGS) {
    flag_names(status, names, sizeof names);
    report("error %d: %s still set after the clear (STATUS 0x%04x)", VARCLK_ERR_FLAGS, names,
           status);
    return VARCLK_ERR_FLAGS;
  }
  if ((status & STATUS_STATE) != STATE_LOCKED || !(status & STATUS_LOCKED)) {
    report("error %d: not locked after the clear (STATUS 0x%04x)", VARCLK_ERR_FLAGS, status);
    return VARCLK_ERR_FLAGS;
  }
  report("record cleared, STATUS 0x%04x", status);
  return (met & (STATUS_REF_LOST | STATUS_LOR_SEEN)) ? VARCLK_OK : VARCLK_LOSS_OF_LOCK;
}
