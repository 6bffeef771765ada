// ----------------------------------------------------------------------
// bringup.h: varclk bring-up code and its register bus
// ----------------------------------------------------------------------
#ifndef BRINGUP_H
#define BRINGUP_H

// Verilator compiles the C files given to it as C++.
#ifdef __cplusplus
extern "C" {
#endif

// ------------------------------------------------------------------
// Return codes
// ------------------------------------------------------------------
enum varclk_result {
  VARCLK_OK           =  0,
  VARCLK_LOSS_OF_LOCK =  1,    // a loss of lock, not of reference, was seen and recovered
  VARCLK_ERR_ADDRESS  = -1,
  VARCLK_ERR_RANGE    = -2,
  VARCLK_ERR_LOCKED   = -3,
  VARCLK_ERR_REFUSED  = -4,
  VARCLK_ERR_TIMEOUT  = -5,
  VARCLK_ERR_HALTED   = -6,
  VARCLK_ERR_FLAGS    = -7,
  VARCLK_ERR_RESET    = -8,
};

// ------------------------------------------------------------------
// Bus and log, provided by the host
// ------------------------------------------------------------------
// A read takes one clk_div4 tick and a write two, as the register port does.
void     bus_write(int address, unsigned data);
unsigned bus_read(int address);
void     bus_wait(int ticks);
void     report(const char *format, ...);

// ------------------------------------------------------------------
// Bring-up code
// ------------------------------------------------------------------
int varclk_cal_target(double f_ref);
int varclk_check_write(int address, long value, unsigned status, unsigned ctrl,
                       char *reason, int size);
int varclk_write(int address, long value);
int varclk_bring_up(double f_ref);
int varclk_supervise(void);

// ------------------------------------------------------------------
// DPI, provided by the host
// ------------------------------------------------------------------
int bringup_start(const char *scenario, int which, double f_ref, int address, int value);
int bringup_resume(int data, int *address, int *value);

#ifdef __cplusplus
}
#endif

#endif
