// ----------------------------------------------------------------------
// bringup_host.c: DPI coroutine host of the bring-up code
// ----------------------------------------------------------------------
#include <stdarg.h>
#include <stdio.h>
#include <string.h>
#include <ucontext.h>

#include "bringup.h"

// ------------------------------------------------------------------
// Routines and bus operations, as numbered in varclk_bringup.svh
// ------------------------------------------------------------------
enum { ROUTINE_BRING_UP = 0, ROUTINE_SUPERVISE = 1, ROUTINE_WRITE = 2 };
enum { OPERATION_DONE = 0, OPERATION_WRITE = 1, OPERATION_READ = 2, OPERATION_WAIT = 3 };

static ucontext_t host_context;
static ucontext_t firmware_context;
static char       firmware_stack[256 * 1024] __attribute__((aligned(16)));

static char   scenario_name[128];
static int    routine;
static double routine_f_ref;
static int    routine_address;
static int    routine_value;
static int    running;

static int      operation;
static int      operation_address;
static int      operation_data;
static unsigned read_data;

// ------------------------------------------------------------------
// Bus: each operation hands control back to the testbench
// ------------------------------------------------------------------
static void hand_over(int kind, int address, int data)
{
  operation         = kind;
  operation_address = address;
  operation_data    = data;
  swapcontext(&firmware_context, &host_context);
}

void bus_write(int address, unsigned data)
{
  hand_over(OPERATION_WRITE, address, (int)data);
}

unsigned bus_read(int address)
{
  hand_over(OPERATION_READ, address, 0);
  return read_data;
}

void bus_wait(int ticks)
{
  hand_over(OPERATION_WAIT, 0, ticks);
}

void report(const char *format, ...)
{
  va_list arguments;

  va_start(arguments, format);
  printf("# [%s] bringup: ", scenario_name);
  vprintf(format, arguments);
  printf("\n");
  va_end(arguments);
  fflush(stdout);
}

// ------------------------------------------------------------------
// Coroutine
// ------------------------------------------------------------------
static void firmware_main(void)
{
  int result;

  switch (routine) {
  case ROUTINE_BRING_UP:  result = varclk_bring_up(routine_f_ref); break;
  case ROUTINE_SUPERVISE: result = varclk_supervise(); break;
  case ROUTINE_WRITE:     result = varclk_write(routine_address, routine_value); break;
  default:
    report("no routine %d", routine);
    result = VARCLK_ERR_ADDRESS;
  }
  running           = 0;
  operation         = OPERATION_DONE;
  operation_address = 0;
  operation_data    = result;
}

// ------------------------------------------------------------------
// DPI
// ------------------------------------------------------------------
// A routine that has not finished is dropped by the next start.
int bringup_start(const char *scenario, int which, double f_ref, int address, int value)
{
  snprintf(scenario_name, sizeof scenario_name, "%s", scenario);
  routine         = which;
  routine_f_ref   = f_ref;
  routine_address = address;
  routine_value   = value;

  getcontext(&firmware_context);
  firmware_context.uc_stack.ss_sp   = firmware_stack;
  firmware_context.uc_stack.ss_size = sizeof firmware_stack;
  firmware_context.uc_link          = &host_context;
  makecontext(&firmware_context, firmware_main, 0);
  running = 1;
  return 0;
}

// runs the routine to its next bus operation; a read's data comes back on the next call
int bringup_resume(int data, int *address, int *value)
{
  if (running) {
    read_data = (unsigned)data & 0xffffu;
    swapcontext(&host_context, &firmware_context);
  }
  *address = operation_address;
  *value   = operation_data;
  return operation;
}
