# varclk

varclk is a 4 GHz multiplying DLL (MDLL) that generates the forwarded transmit clock of a
die-to-die link. It multiplies a 400 to 600 MHz reference by N = 8 into 3.2 to 4.8 GHz and drives a
150 fF pad, on the ASAP7 predictive low-threshold FinFET models (nmos_lvt, pmos_lvt) at 0.7 V ±5 %
and −20 to 110 °C, pre-layout. A linear voltage-to-current converter, after the regulated
current-controlled oscillator with linear V-to-I tuning of *A Low Jitter High Linearity Voltage
Controlled Oscillator* (Section 3.2.2), drives a current-starved delay line, so the line's gain stays
flat over its control range and the corners. Once per reference period the line's mux passes REF's
rising edge in place of the ring's 8th edge, which drops the ring's accumulated jitter. The loop is
first order and a single capacitor is its filter.

## 1. Block diagram

The loop and its logic are shown below. The PFD compares REF and the ring's own edge, each taken
through a replica of the mux path it stands for (`refr`, `fb`).

```
            +----------------------------------------------------------------+
REF ---+--->| line: REF receiver, NAND-NAND mux (output NAND starved),       |--tap4--> obuf --> CLKOUT
       |    | 5 starved inverters, band[2:0] loads; replicas refr, fb; fbd    |            (150 fF pad)
       |    +----^--------^-----------------^-----------+---+---+-------------+
       |         | sel    | selr            | vbp, vbn  |   |   | tap1, fbd
       |    +----+--------+-----+     +-----+------+    |   |   v
       +--->| div8 (TSPC): window |<---| rbias      |    |   | +-------------+
            | sel, selr, align    |    +--^------+--+    |   | |             |
            +----------+----------+       | iline| icp_ref |   | |             |
                       | div_clk, sel     |      v      refr  fb|             |
            +----------v----------+  up/dn +------+  vc  +----+  |             |
            | pfd: refr by selr,  |------->| cp   |----->| lf |--+--> vc --> vi (linear V-to-I)
            | fb by sel; late,    |        | G, t |      +----+
            | inwin, miss, kicks  |        | hold |
            +----------+----------+        +------+
                       |
            +----------v-----------------------------------------------------------+
            | logic (SystemVerilog, REF/4): sequencer, band search, FLL, loop-gain |
            | calibration, ALIGN, trim, lock, loss of lock and of REF, registers   |
            +----------------------------------------------------------------------+
```

The blocks' ports and the signals between them are in `doc/interfaces.md`, the registers in
`doc/registers.md`, and the state of every design-review finding in `doc/design_review.rst`.


## 2. Results

The figures below were printed by the benches of the sign-off run of 03:47 on 2026-12-22
(`bash .ci/run` in a clean clone of commit 9191256 beside a copy of shared/, empty HOME, 8 cores),
taken from each bench's log at 05:19 while the loop bench at ff was still running, so the run's
verdict is not given here. Every figure comes from a transistor bench on the schematic, except those
of the `logic` bench, which come from the RTL around the real-number model. The rows that judge
them are in `signoff/varclk.toml` and the locked limits, and what is not met is on
`signoff/pending`.

<!-- RESULTS: figures of the sign-off run, per bench and corner -->
| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| tuning | f_low_ghz | 2.40936 | 1.88809 | 2.90506 |
| tuning | f_high_ghz | 7.28965 | 5.68415 | 8.89271 |
| tuning | overlap_min_pct | 32.1924 | 36.9432 | 29.813 |
| tuning | gain_dev_pct | 13.9259 | 15.6572 | 10.9604 |
| line | dfdi_dev_pct | 10.5097 | 13.3927 | 8.80859 |
| line | unstarved_share_pct | 38.7451 | 41.2447 | 35.4018 |
| line | power_mw | 0.103624 | 0.0764558 | 0.182711 |
| line | rbias_match_pct | 1.66773 | 0.497671 | 1.55037 |
| line | rbias_power_mw | 0.0690585 | 0.0474061 | 0.100479 |
| line | match_ps | -0.295 | -0.306 | -0.261 |
| line | fbd_min_t | 0.4988 | 0.4947 | 0.5009 |
| line | fbd_max_t | 0.5437 | 0.5490 | 0.5405 |
| vi | slope_dev_pct | 1.8774 | 2.44458 | 0.855193 |
| vi | power_mw | 0.224245 | 0.153747 | 0.323603 |
| pfd | reset_ps | 31.639 | 37.552 | 26.339 |
| pfd | gain_1ps | 0.999065 | 0.959168 | 1.00245 |
| pfd | gain_10ps | 0.994648 | 0.942477 | 0.999643 |
| pfd | offset_ps | 0.0995691 | 0.117959 | 0.089991 |
| pfd | window_early_ps | 9.375 | 6.875 | 10.875 |
| pfd | window_late_ps | 9.875 | 7.375 | 10.625 |
| pfd | late_offset_ps | -0.125 | -0.125 | -0.125 |
| pfd | power_uw | 17.8497 | 15.7926 | 21.868 |
| pfd | logic_errors | 0 | 0 | 0 |
| pfd | kick_dev_pct | 0.182201 | 0.274125 | 0.143614 |
| cp | icp_dev_pct | 0.669791 | 1.42156 | 0.411063 |
| cp | icp_dev_top_pct | 1.23564 | 3.45431 | 0.723289 |
| cp | leak_na | 0.00679322 | 0.106914 | 0.00503605 |
| cp | trim_step_min_pct | 0.75757 | 0.746075 | 0.764059 |
| cp | trim_step_max_pct | 0.789852 | 0.799663 | 0.779077 |
| cp | trim_settle_ns | 0.519 | 0.493 | 0.519 |
| cp | power_uw | 24.0913 | 17.3666 | 34.8225 |
| cp | preset_err_mv | 4.04665 | 2.17656 | 4.14474 |
| div8 | count_errors | 0 | 0 | 0 |
| div8 | mode_errors | 0 | 0 | 0 |
| align | misses | 0 | 0 | 0 |
| align | sel_n5_margin_pct | 20.5 | 15.87 | 21.83 |
| align | sel_ref_margin_pct | 21.94 | 19.43 | 23.51 |
| align | fbd_closes | 0 | 0 | 0 |
| ref_stop | failed_runs | 0 | 0 | 0 |
| ref_stop | runts | 0 | 0 | 0 |
| ref_stop | vc_miss_mv | 21.7103 | 12.7472 | 30.4865 |
| ref_stop | vc_hold_mv | 44.4598 | 29.1618 | 63.149 |
| duty | duty_dev_pct | 2.061 | 2.283 | 2.734 |
| duty | obuf_power_mw | 0.4865 | 0.4928 | 0.4803 |
| loop | g_code | 26 | 40 | 16 |
| loop | locked | 1 | 1 | not finished |
| loop | phase_locked | 1 | 1 | not finished |
| loop | dj_pp_ps | 4.148 | 3.810 | not finished |
| loop | power_mw | 0.7975 | 0.6759 | not finished |
| logic | failures | 0 |  |  |
| logic | scenarios | 17 |  |  |
<!-- /RESULTS -->

The transistor loop under its co-simulated logic in that run, at tt: band 3, G 26, CLOSE at 107.6 ns,
the trim stepped once (1 to 2) and reversed, the lock flag rose at 187.6 ns, and over the 20 judged
cycles refr − fb stayed at −1.4 ps, DJ 4.15 ps peak-to-peak, power 0.80 mW (3898 s of one core for
the transient). At ss: band 1, G 40, the trim walked 1 to 4 before it reversed, the lock flag rose at 267.6 ns, refr − fb −0.7 ps, DJ 3.81 ps (the specification allows 6), power 0.68 mW (4537 s of one core). The lock transient at tt is `doc/plots/lock_tt.png`, drawn from a plain ngspice
rerun of the tt loop deck of the same bench (lock flag at 187.6 ns, DJ 4.12 ps). Tuning curves at tt
are in `doc/plots/tuning_tt.png` (from the line before this issue's replicas).

## 3. Set-up and the two commands

The machine is the project's `chip` kind: ngspice 45, xschem, Verilator, Icarus, the ASAP7 kit under
`$PDK_ROOT` and `signoff` are on it. Everything else the project uses is installed by the commands
below, and each does its own set-up on a fresh machine.

    bash .ci/run     # set-up, then `make test`: the project's tests, the pending list, the whole sign-off run
    make demo        # the main job: the transistor loop under its logic at tt, and doc/plots/lock_tt.png

`make test` is the test command. It needs the Python packages of `tools/requirements.txt`, which
`.ci/run` installs. `make demo` installs matplotlib for its plot when it is missing, runs the loop
bench at tt, prints its figures and draws the lock transient, and exits 0 whenever the simulation
itself completed (a missed row is reported). `make netlists` regenerates `netlist/*.spice` from
`xschem/*.sch`.

## 4. Sign-off

The project needs the sign-off command `signoff` (`signoff help`), which is its sign-off.
`signoff run signoff/varclk.toml` runs every bench at the three corners and judges every row of
the specification (the locked `signoff/varclk.limits.toml`) and the project's own block rows
(`signoff/varclk.toml`). Its last line is its verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI
prints. That list gives what is not met yet, with its best figure, and what is not built yet.

## 5. Layout of the project

The folders are listed in the following table.

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, and the project's two ASAP7 device symbols |
| `netlist/` | the leaves' netlists, generated by `make netlists` (`tools/netlist.py`) |
| `spice/` | the hand-written top `mdll.spice`, and behavioural stand-ins of the pump, filter and buffer |
| `rtl/` | the logic in SystemVerilog |
| `model/` | real-number SystemVerilog models of the blocks and their parameters per corner |
| `benches/` | the command benches behind `benches/measure.py`, and the logic's co-simulation wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, the logic's testbench, and the planted faults (`tests/faults/`) |
| `doc/` | interfaces, registers, design review, failures, attempts, plots |
