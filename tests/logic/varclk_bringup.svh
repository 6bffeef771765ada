// ----------------------------------------------------------------------
// varclk_bringup.svh: bring-up code scenarios through DPI
// ----------------------------------------------------------------------

  // ------------------------------------------------------------------
  // Bring-up code, a coroutine in C
  // ------------------------------------------------------------------
  import "DPI-C" function int bringup_start(input string scenario, input int which,
                                            input real f_ref, input int address, input int value);
  import "DPI-C" function int bringup_resume(input int data, output int address,
                                             output int value);

  localparam int ROUTINE_BRING_UP  = 0;
  localparam int ROUTINE_SUPERVISE = 1;
  localparam int ROUTINE_WRITE     = 2;

  localparam int OPERATION_DONE  = 0;
  localparam int OPERATION_WRITE = 1;
  localparam int OPERATION_READ  = 2;
  localparam int OPERATION_WAIT  = 3;

  localparam int RESULT_OK          = 0;
  localparam int RESULT_ERR_ADDRESS = -1;
  localparam int RESULT_ERR_RANGE   = -2;
  localparam int RESULT_ERR_LOCKED  = -3;
  localparam int RESULT_NONE        = -100;

  // bus operations a routine may take, far above a bring-up at 400 MHz
  localparam int FIRMWARE_OPERATIONS = 50000;

  localparam real REF_STOP = 2000.0 * NS;
  localparam int  CASES    = 17;

  int  firmware_writes = 0;
  real firmware_stall = 0.0;

  // one call a bus operation, each a tick or more of clk_div4
  task automatic run_firmware(input int which, input real f_ref, input int address,
                              input int value, output int result);
    int          operation;
    int          bus_address;
    int          bus_data;
    logic [15:0] read_data = '0;
    real         started;
    bit          done = 1'b0;

    firmware_writes = 0;
    firmware_stall = 0.0;
    result = RESULT_NONE;
    void'(bringup_start(scenario, which, f_ref, address, value));
    for (int i = 0; i < FIRMWARE_OPERATIONS && !done; i++) begin
      operation = bringup_resume(int'(read_data), bus_address, bus_data);
      started = $realtime;
      case (operation)
        OPERATION_WRITE: begin
          write_reg(bus_address[3:0], bus_data[15:0]);
          firmware_writes++;
        end
        OPERATION_READ: read_reg(bus_address[3:0], read_data);
        OPERATION_WAIT: ticks(bus_data);
        OPERATION_DONE: begin
          result = bus_data;
          done = 1'b1;
        end
        default: begin
          check(1'b0, $sformatf("bus operation %0d from the bring-up code", operation));
          done = 1'b1;
        end
      endcase
      if ($realtime - started > firmware_stall) firmware_stall = $realtime - started;
    end
    check(done, $sformatf("the bring-up code did not return within %0d bus operations",
                          FIRMWARE_OPERATIONS));
  endtask

  // ------------------------------------------------------------------
  // Bring-up, loss of reference and relock
  // ------------------------------------------------------------------
  task automatic bringup_code(input real f_ref);
    int         result;
    int         fll_before;
    logic [2:0] band_before;
    logic [5:0] gain_before, trim_before;
    logic [15:0] target;

    begin_scenario($sformatf("bring-up code at %0d MHz", $rtoi(f_ref / 1.0e6)), f_ref);
    target = 16'($rtoi(8192.0 * (1.0 - $exp(-2.0 * 3.14159265 * 25.0e6 / f_ref)) + 0.5));
    run_firmware(ROUTINE_BRING_UP, f_ref, 0, 0, result);
    check(result == RESULT_OK, $sformatf("the bring-up code returned %0d", result));
    check(dut.u_regs.cal_target == target,
          $sformatf("CAL_TARGET %0d, not %0d", dut.u_regs.cal_target, target));
    check(state == S_LOCKED && locked && status[ST_LOCKED], "not locked after the bring-up code");
    check(status[ST_CAL], "calibrated not set");
    check(status[14:6] == 9'd0, $sformatf("error flags %b", status[14:6]));

    if (result == RESULT_OK && locked) begin
      band_before = band;
      gain_before = gain;
      trim_before = trim;
      fll_before = entries[S_FLL];
      lock_drops = 0;

      // REF stopped low while the code supervises the lock; its polling stalls with clk_div4
      fork
        run_firmware(ROUTINE_SUPERVISE, f_ref, 0, 0, result);
        begin
          ticks(16);
          @(negedge ref_clk);
          stop_low = 1'b1;
          #(REF_STOP);
          stop_low = 1'b0;
        end
      join
      check(result == RESULT_OK,
            $sformatf("the code did not report a loss of reference and a relock (returned %0d)",
                      result));
      check(firmware_stall >= REF_STOP - 12.0 * ref_period,
            $sformatf("longest bus operation %0.2f us, shorter than the stop",
                      firmware_stall / (1000.0 * NS)));
      check(lock_drops == 1 && entries[S_FLL] > fll_before,
            "lock flag not dropped once, or no relock through FLL");
      check(state == S_LOCKED && locked && status[ST_LOCKED], "not locked again");
      check(band == band_before && gain == gain_before && trim == trim_before,
            "codes changed by the relock");
      check(status[14:6] == 9'd0, $sformatf("flags %b after the code's clear", status[14:6]));
      note($sformatf("REF stopped %0.1f us, longest bus operation %0.2f us",
                     REF_STOP / (1000.0 * NS), firmware_stall / (1000.0 * NS)));
    end
    end_scenario();
  endtask

  // ------------------------------------------------------------------
  // Bad writes through the code's API
  // ------------------------------------------------------------------
  task automatic bringup_bad_writes();
    bit          reached;
    int          result;
    logic [15:0] snapshot [10];
    logic [15:0] after_value;
    int          bad_address [CASES];
    int          bad_value [CASES];
    int          expected [CASES];

    bad_address = '{A_BAND, A_GAIN, A_GAIN, A_TRIM, A_TRIM, A_TRIM_N, A_TRIM_N, A_TRIM_N,
                    A_LOCK_N, A_LOCK_N, A_SETTLE, A_CAL_TARGET, A_CTRL, A_STATUS, 12,
                    A_BAND, A_TRIM};
    bad_value   = '{8, 0, 64, 32, -33, 4, 0, 65, 0, 256, 0, 0, 'h2001, 0, 1, 3, 1};
    expected    = '{RESULT_ERR_RANGE, RESULT_ERR_RANGE, RESULT_ERR_RANGE, RESULT_ERR_RANGE,
                    RESULT_ERR_RANGE, RESULT_ERR_RANGE, RESULT_ERR_RANGE, RESULT_ERR_RANGE,
                    RESULT_ERR_RANGE, RESULT_ERR_RANGE, RESULT_ERR_RANGE, RESULT_ERR_RANGE,
                    RESULT_ERR_RANGE, RESULT_ERR_ADDRESS, RESULT_ERR_ADDRESS,
                    RESULT_ERR_LOCKED, RESULT_ERR_LOCKED};

    enter_at_align("bring-up code bad writes", 1'b1, reached);
    if (reached) begin
      for (int a = 0; a < 10; a++) read_reg(4'(a), snapshot[a]);
      for (int k = 0; k < CASES; k++) begin
        run_firmware(ROUTINE_WRITE, 0.0, bad_address[k], bad_value[k], result);
        check(result == expected[k], $sformatf("write of %0d to %0d returned %0d, not %0d",
                                               bad_value[k], bad_address[k], result,
                                               expected[k]));
        check(firmware_writes == 0, $sformatf("write of %0d to %0d reached the bus",
                                              bad_value[k], bad_address[k]));
      end
      for (int a = 0; a < 10; a++) begin
        if (a != A_COUNT) begin
          read_reg(4'(a), after_value);
          check(after_value == snapshot[a],
                $sformatf("register %0d changed from %h to %h", a, snapshot[a], after_value));
        end
      end
      check(!status[ST_REG_ERR], "reg_err raised by the bad writes");
      check(locked && state == S_LOCKED, "lock lost by the bad writes");

      // a good write takes the same path to the bus
      run_firmware(ROUTINE_WRITE, 0.0, A_SETTLE, 40, result);
      read_reg(A_SETTLE, after_value);
      check(result == RESULT_OK && firmware_writes == 1 && after_value == 16'd40,
            $sformatf("good write of SETTLE 40 returned %0d with %0d writes, reads %0d",
                      result, firmware_writes, after_value));
      check(!status[ST_REG_ERR], "reg_err raised by the good write");
    end
    end_scenario();
  endtask
