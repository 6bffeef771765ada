// ----------------------------------------------------------------------
// bringup_stub_host.c: register file standing in for the logic
// ----------------------------------------------------------------------
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "bringup.h"

static unsigned registers[16];
static int      writes;
static int      refuse;

// ------------------------------------------------------------------
// Bus
// ------------------------------------------------------------------
// A refused write sets reg_err in STATUS and changes nothing, as the register block does.
void bus_write(int address, unsigned data)
{
  writes++;
  if (refuse)
    registers[1] |= 0x4000u;
  else
    registers[address & 15] = data;
}

unsigned bus_read(int address)
{
  return registers[address & 15];
}

void bus_wait(int ticks)
{
  (void)ticks;
}

void report(const char *format, ...)
{
  va_list arguments;

  va_start(arguments, format);
  printf("# ");
  vprintf(format, arguments);
  printf("\n");
  va_end(arguments);
}

// ------------------------------------------------------------------
// Commands
// ------------------------------------------------------------------
// target F_REF: the CAL_TARGET code
// write ADDRESS VALUE STATUS CTRL REFUSE: result, bus writes and the register afterwards
int main(int argc, char **argv)
{
  if (argc == 3 && !strcmp(argv[1], "target")) {
    printf("%d\n", varclk_cal_target(atof(argv[2])));
    return 0;
  }
  if (argc == 7 && !strcmp(argv[1], "write")) {
    int address = atoi(argv[2]);
    int result;

    registers[1] = (unsigned)strtoul(argv[4], NULL, 0);
    registers[0] = (unsigned)strtoul(argv[5], NULL, 0);
    refuse = atoi(argv[6]);
    result = varclk_write(address, atol(argv[3]));
    printf("%d %d %u\n", result, writes, registers[address & 15]);
    return 0;
  }
  fprintf(stderr, "usage: target F_REF | write ADDRESS VALUE STATUS CTRL REFUSE\n");
  return 2;
}
