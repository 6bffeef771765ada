# varclk

varclk is a 4 GHz multiplying DLL (MDLL) that generates the forwarded transmit clock of a
die-to-die link: it multiplies a 400 to 600 MHz reference by N = 8 into 3.2 to 4.8 GHz and drives a
150 fF pad, on the ASAP7 predictive low-threshold FinFET models (nmos_lvt, pmos_lvt) at 0.7 V ±5 %,
−20 to 110 °C, pre-layout. A linear voltage-to-current converter, after the regulated
current-controlled oscillator with linear V-to-I tuning of *A Low Jitter High Linearity Voltage
Controlled Oscillator* (Section 3.2.2), drives a current-starved delay line, so the line's gain stays
flat over its control range and the corners. Once per reference period the line's mux swaps the
ring's 8th edge for the reference's, so the ring's jitter is dropped; the loop is first order and a
single capacitor is its filter.

## Block diagram

```
            +-------------------------------------------------------------+
REF ---+--->| line: NAND-NAND mux (output NAND starved) -> 5 starved       |--tap4--> obuf --> CLKOUT (150 fF)
       |    | inverters, band[2:0] switched MOS loads                     |--fb----+
       |    +------^-----------------------------^------------------------+        |
       |           | sel (window around the      | vbp, vbn       tap1 |        |
       |           |  ring's 8th edge)           |                     v        |
       |    +------+------+                +-----+------+         +---------+   |
       |    | div8 (TSPC) |<--- tap1 ------| rbias      |         |         |   |
       |    | align       |                +--^------+--+         |         |   |
       |    +-------------+                   | iline | icp_ref   |         |   |
       |                                      |       v           |         |   |
       |    +--------------+  up/dn  +--------+--+    +---------+ |         |   |
       +--->| pfd (gated   |-------->| cp  G, t  |--->| lf      |-+-> vc -> vi (linear V-to-I)
  fb ------>|  by sel)     |         | hold      | vc | C_loop  |
            +--------------+         +-----------+    +---------+
```

The blocks, their ports and the signals between them: `doc/interfaces.md`. The plan and its
budgets: the project's architecture document; the review of that plan and its state here:
`doc/review.md`.

## Results

<!-- RESULTS: written by tools/results_table.py from a sign-off run's report.json -->
From the CI run of 21:38 on 2026-12-21 (`bash .ci/run` in a clean clone of commit 548c0b3 beside a copy of shared/, empty HOME; 1969 s on 8 cores): verdict `OPEN`. Each figure is the worst over the corners the row
binds (tt, ss, ff unless the row names fewer); `pending` rows are on `signoff/pending`.

| row | result | state |
|---|---|---|
| `range_low` | 2.94751 GHz (at most 3.2) at ff | met |
| `range_high` | 5.65622 GHz (at least 4.8) at ss | met |
| `band_overlap` | 27.2 % (at least 10) at ff | met |
| `gain_flatness` | 16.6969 % (at most 15) at ss | pending: 16.7 % at ss (limit 15) |
| `bandwidth_min` | not measured: its bench is not built yet | pending: the model is not built yet (a later issue) |
| `bandwidth_max` | not measured: its bench is not built yet | pending: the model is not built yet (a later issue) |
| `phase_error_trimmed` | not measured: its bench is not built yet | pending: the model is not built yet (it picks each seed's trim code) |
| `random_jitter` | not measured: its bench is not built yet | pending: the model's noise estimate is not built yet |
| `bringup_lock` | not measured: its bench is not built yet | pending: the bring-up code and the model are not built yet |
| `lock` | not measured: the bench does not print it yet | pending: loop.locked needs the co-simulated logic, not built yet (the bench prints phase_locked only) |
| `lock_typical` | 1 (at least 1) at tt | met |
| `deterministic_jitter` | 26.465 ps (at most 6) at ss | pending: 20.9 ps at ss (limit 6), trial CI run of 21 |
| `power` | 0.7756 mW (at most 10) at tt | met |
| `model_agreement` | not measured: the bench does not print it yet | pending: loop.step_error_pct needs the model, not built yet |
| `logic_failures` | not measured: its bench is not built yet | pending: the logic and its bench are not built yet |
| `logic_scenarios` | not measured: its bench is not built yet | pending: the logic and its bench are not built yet |
| `flow_period` | not measured: its bench is not built yet | pending: the logic's OpenROAD flow is not built yet |
| `flow_setup_slack` | not measured: its bench is not built yet | pending: the logic's OpenROAD flow is not built yet |
| `flow_hold_slack` | not measured: its bench is not built yet | pending: the logic's OpenROAD flow is not built yet |
| `flow_violations` | not measured: its bench is not built yet | pending: the logic's OpenROAD flow is not built yet |
| `vi_slope` | 2.44458 % (at most 5) at ss | met |
| `vi_power` | 0.323603 mW (at most 0.4) at ff | met |
| `line_slope` | 14.6093 % (at most 7) at ss | pending: df/dI 9.7 to 14.6 % (own limit 7) |
| `line_unstarved` | 43.7163 % (at most 12) at ss | pending: 38 to 44 % of T/2 (own limit 12) |
| `line_power` | 0.079973 mW (at most 0.5) at ff | met |
| `rbias_match` | 1.67274 % (at most 3) at tt | met |
| `rbias_power` | 0.10075 mW (at most 0.4) at ff | met |
| `pfd_reset` | 27.1013 ps (at least 25, at most 40) at ff | met |
| `pfd_no_dead_zone` | 0.979726 (at least 0.5, at most 1.5) at ss | met |
| `pfd_offset` | 0.00112161 ps (at most 0.5) at ss | met |
| `pfd_window` | 13.5 ps (at least 10, at most 30) at ff | met |
| `pfd_power` | 19.1905 uW (at most 60) at ff | met |
| `cp_current_flat` | 2.46417 % (at most 5) at ss | met |
| `cp_leakage` | 0.109065 nA (at most 0.2) at ss | met |
| `cp_trim_lsb` | 0.765697 % (at most 1) at ff | met |
| `cp_power` | 49.2868 uW (at most 60) at ff | met |
| `lf_preset` | 4.14471 mV (at most 10) at ff | met |
| `div8_count` | 0 (at most 0) at tt | met |
| `obuf_power` | 0.4931 mW (at most 0.8) at ss | met |
| `align_first_window` | 0 (at most 0) at tt | met |
| `ref_stop_runs` | 0 (at most 0) at tt | met |

The transistor loop at tt in that run: phase_locked 1, dj_pp_ps 11.9, power 0.78 mW (band and lock vc
chosen by the bench); the lock transient: `doc/plots/lock_tt.png` (from an earlier `make demo` run at tt
of the loop helper, obuf then on tap3). Tuning curves at tt: `doc/plots/tuning_tt.png`.
<!-- /RESULTS -->

## Set-up on a fresh machine, and the two commands

The machine is the project's `chip` kind: ngspice 45, xschem, the ASAP7 kit under `$PDK_ROOT`
and `signoff` are on it. Everything else the project uses is installed by `.ci/run`, which then
runs the tests; both commands below do their own set-up:

    bash .ci/run                  # set-up, then `make test`: the tests, the whole sign-off run, the pending list
    make demo                     # the main job: the transistor loop at the typical corner, and doc/plots/lock_tt.png

`make test` is the test command (it needs the set-up of `.ci/run` first: `python3 -m pip install -r
tools/requirements.txt`). `make demo` needs matplotlib for its plot (`tools/requirements-plots.txt`).
`make netlists` regenerates `netlist/*.spice` from `xschem/*.sch`.

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`), the project's sign-off:
`signoff run signoff/varclk.toml` runs every bench at the three corners and judges every row of the
specification (the locked `signoff/varclk.limits.toml`) and the project's own block rows
(`signoff/varclk.toml`). Its last line is its verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI
prints: what is not met yet, with its best figure, and what is not built yet.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | leaf cells as xschem schematics, and the project's two ASAP7 device symbols |
| `netlist/` | the leaves' netlists, generated by `make netlists` (`tools/netlist.py`) |
| `spice/` | the hand-written top `mdll.spice`, and behavioural stand-ins of every block |
| `benches/` | the command benches, one script `benches/measure.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests; `tests/faults/` the planted faults |
| `doc/` | interfaces, review table, failures, attempts, plots |
