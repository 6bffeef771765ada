<!-- ------------------------------------------------------------------
     ci_time.md: attempts on CI's time
     ------------------------------------------------------------------ -->

# CI's time: attempts

CI must end within 60 minutes on 8 cores. The spec stage runs every bench at tt, ss and ff, and
the faults stage then reruns each planted fault's row at the three corners. Both stages are bound
by the machine: signoff starts every bench at once, and every simulator process takes one of the
eight core slots of `benches/common.py`.

## 1. Runs

The following table gives the clean-clone CI runs (`bash .ci/run` in a clean clone beside a copy
of shared/, empty HOME, this machine's 8 cores) after each attempt.

| run | commit | whole | spec | faults | bench core-minutes |
|---|---|---|---|---|---|
| 16:07 on 2026-12-24 | 2430ce3 | 7138 s | 5192 s | 1917 s | not noted |
| 04:27 on 2026-12-25 | 2ad653d | 5573 s | 3980 s | 1555 s | 509 |
| 08:53 on 2026-12-25 | 75f181d | 4677 s | 3952 s | 688 s | 507 |
| 10:18 on 2026-12-25 | e74c625 | 5066 s | 4301 s | 716 s | 554 |

## 2. Attempts

1. Pools and priorities. Each simulator process takes one of the machine's core slots, the loop
   bench's runs first and the model bench's last, and signoff starts every bench at once. The
   model bench leaves out the noise estimate and the seeds when the calibration fails. Result: the
   run of 04:27. The pump fault still ran the seeds at tt and ff, where its G stayed inside 12 to
   52, and the spec stage was bound by its 509 core-minutes.
2. Less work. The loop's settling run, transistor run and model step go side by side. The pump
   fault (`cp_unit_large`) takes G out of its window at every corner. The block benches lost 31 %
   of their work and the seeds 25 %, both measured on a quiet machine. Result: the run of 08:53.
   The loop bench took 26.6 to 34.2 minutes a corner against 35.2 to 52.5, and the faults 688 s
   against 1555 s. The spec stage stayed at 3952 s, because under a load of eight each run took 30
   to 50 % more CPU than on a quiet machine (a servo run of the seeds 20 to 25 s against 10.5 to
   23.6 s), so its benches still used 507 core-minutes.

## 3. The machine's own speed

The machine's speed changed during the day. One servo deck of seed 1 at tt (code -2) took 10.48 s
alone at 07:40 on 2026-12-25 and 15.54 s alone at 10:17, and the nominal line's free-running deck
5.56 s and 7.62 s (scratch runs, not benches, with nothing else running). The CI run of 08:53 fell
in the slow part, so part of its 30 to 50 % more CPU a run is the machine's and not the load's, and
its time is not a fair measure of the work that attempt 2 removed. The run of 10:18 had the same
benches (its commits after 75f181d change documents only) and gave the same 139 figures, in 5066 s,
with its loop preparation runs about 1.5 times as long as in the run of 08:53 (null_pfd at tt
148 s against 95 s).

## 4. What is left

The spec stage must lose about 120 core-minutes. In the run of 08:53 the model bench used 215
(its 30 seeds 151 over the three corners, its fit 51), the loop 147 (its transistor runs at a
1.25 ps step and its settling runs, ff's at 2 ps because coarser steps stall on vi's node y), and
the block benches and the logic 145. Eight copies of one servo deck side by side took 1.17 times as
long as one alone (scratch run of 10:14 on 2026-12-25, not a bench), so fewer slots would not do
more work an hour.
