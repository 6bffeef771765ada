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
| 15:26 on 2026-12-25 | 21e8e9f | 3523 s | 3033 s | 456 s | 398 |
| 16:40 on 2026-12-25 | 90b2a4a | 3787 s | 3260 s | 485 s | 415 (simulator runs) |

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

3. Steps that follow the ring, and a shorter transistor run. Frequency runs of the tuning, line
   and model benches step with the band's period (1 ps in band 0 up to 2.4 ps in band 7 in the
   tuning bench, 2 or 1.25 ps after a band's first run in the model's fit, 1 ps next to 4 GHz and
   after a stall). The band searches of the align, ref_stop and duty benches probe the slowest
   band only when they reach it, and ref_stop's stop runs take 3 ps at tt and ss. The model's fine
   kick and late sweep run shorter, its kick run takes 1.25 ps, and the model bench's runs take
   the normal priority, so a planted fault's runs no longer wait behind the other faults'. The
   loop's transistor run starts at the vc where the free-running top runs at 4 GHz, waits three
   time constants and ends at the relaxation's last sample (47 REF edges against 55), at 1.5 ps
   at tt. The seeds' DN table adds gshunt, which only helps some ff seeds. Result: the run of
   15:26, with every row in its former state and the figures within 1.3 % (the DJ at ss 1.642
   against 1.664 ps) but the model's (G one code higher at ss, bw_min −2.0 to +0.7 %). Its loop
   bench ended 29 minutes into the spec stage, and the last 14 minutes ran the model bench's seeds
   alone. The machine ran faster than at 10:18. The unchanged settling decks took 0.70 to 0.74 of
   their time then, and the unchanged block benches (arbiter, div8, pfd_logic, cp, div8_modes,
   pfd) 0.72 to 0.83 of theirs, against 0.62 to 0.68 for the tuning, line, ref_stop and loop
   benches and the fit's band runs. So of the 28 % fewer core-minutes about 8 points are the
   changes' and the rest the machine's.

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

The run of 15:26 ended 77 s under the hour, less than the machine's own change of speed over a
day, so CI is not yet shown to stay under 60 minutes. The run of 16:40 had the same benches (its
commits after 21e8e9f change documents and a comment) and took 3787 s, 187 s over the hour, with
its settling decks 1.15 to 1.21 times as long as at 15:26. The CI run of the same benches before
attempt 3 took 4220 s on the machine that judged the landing of commit 4eeefdf, 0.83 of the run
of 10:18 here, so on that machine this one would take about an hour. Its simulator runs took 385 core-minutes in
the spec stage. The 30 seeds at each corner took 110 of them. Every setting that removed time
points from their servo runs moved a null by more than 0.1 ps (chgtol, the maximum step, fewer
servo cycles), and the DN table's operating points fell back to gmin stepping in a dc sweep of
the code in binary order and in Gray order (the Gray sweep stopped at its tenth point on vi's node
y, scratch run of 16:27 on 2026-12-25). The loop's settling runs took 47.5
core-minutes. Their length is set by the entry (DR40, DR44), and at ff every step above 2 ps
stalls. At ff TRIM walked four codes instead of two, because the preparation's null sits about 1.9
codes above the loop's, and a preset on the loop's own null would shorten that run by about a
quarter.
