<!-- ------------------------------------------------------------------
     phase_error_trimmed.md: attempts on the trimmed static phase error
     ------------------------------------------------------------------ -->

# phase_error_trimmed: attempts

The row `phase_error_trimmed` holds the static phase error after trim to 4 ps at every corner,
worst of the corner's mismatch seeds, with the trim code that the model selects. The model bench
measures it on each seed's own netlist. The seed's line is run free at the nominal lock point, and
its frequency over the nominal netlist's scales the fitted f table, from which the logic's band
rule and the lock vc follow. The pump's DN at every code and its UP are operating points at that
vc. The null is the skew fb - ref at the PFD's pins where the pump's charge over a REF period,
leakage included, is zero. A servo transient of the PFD, pump, vi and rbias with vc held finds it,
because fb's edge in each cycle is moved by the charge of the cycle before, as the loop moves it.
The servo settles only on a crossing where the charge rises with the skew, which is the crossing
the loop locks at. Each trim code is a run of its own from its operating point.

## 1. Cause

The trim makes up the pump's DN/UP mismatch, and the model knows it from the seed's DN table. Under
mismatch the null at code 0 also holds an offset between the UP and DN paths of the PFD and the
pump's switches, which the model's PFD did not have, and the charge that one trim code moves
differs from the fitted reset plus tail by up to a factor of two between seeds. The model then
places its own null at its late flip with the wrong code.

## 2. Attempts

The attempts ran at tt on the first seeds in development runs (folder `/tmp/spo_dev`, fitted
parameters and netlists of the model bench's tt run of 02:18, the seed's nominal-line lock as
above). The third was also run at every corner, as its item says.

1. The model picks from the seed's DN table and DN/UP alone (the issue's method). Seeds 1 to 4:
   codes -1, -5, +3, +1, nulls +0.59, +8.21, +1.28, +9.80 ps. Missed.
2. The model's PFD gets a DN path offset (`PFD_DN_SKEW`), set for each seed so that the model's
   code-0 null equals the measured one. Seeds 1 to 3 (the line's ratio then taken at two vc
   points): codes -5, -15, +4, nulls -4.73, +0.08, +2.94 ps. Missed at seed 1, whose code moved
   the null 1.85 ps a code against the 0.8 ps of the fitted reset plus tail.
3. As 2, and where the first pick lies 4 codes or more from 0, the null is also measured at half
   that code. The model's reset plus tail is then set from the seed's own shift of the null
   between code 0 and the half code, and the model picks again, as TRIM would walk on with the
   seed's own step. The half code keeps the probe's null between the code-0 null and the target,
   because a first pick at the full code put ss seed 6 past the PFD's capture range. The bench's per-seed stage was then run alone on the fits and model builds of the model
   bench's runs of 03:21 (tt) and 03:30 (ss, ff), because those runs stopped on a seed or at the
   bench's 40-minute time-out under a machine load of 10 to 15. Worst |null| at the model's code
   over the seeds whose nulls were found: tt 2.72 ps (26 of 30 seeds), ss 5.76 ps (29 of 30),
   ff 4.47 ps (22 of 30), with tt seed 10 from a rerun after its probe's shift was found under
   the servo's noise (the first pick then stands). Kept, and missed at ss and ff.
4. As 3, landed in the model bench, with three changes for the seeds that gave no figure. A servo
   that has not settled after its three cycles runs on once from where its last charge points,
   when that lies inside the PFD's capture range (40 ps). A seed without a code-0 null is picked
   for with no path offset and no second pick, and its null is measured at that code. A seed
   whose null is still not found, or that has no lock point, counts as 50 ps, where the servo
   stops, so that the row fails with it and the bench still prints its other figures. Development
   runs of 15:12 on 2026-12-24 (`signoff sim signoff/varclk.toml model --corner C --out
   build/sim_C`, all three corners side by side, a pool of three each), worst |null| after the
   model's code: tt 21.98 ps (30 of 30 seeds; 2.72 ps over the 27 with a code-0 null), ss 5.76
   ps (30 of 30), ff 50 ps (25 of 30 found, worst found 23.06 ps). Missed at every corner. The
   seeds picked for without a path offset land 10.8 to 23.1 ps off (tt 22, 24, 29; ff 24, 27),
   and the run-on found no further code-0 null. 52 to 62 core-seconds a seed. The clean-clone CI
   run of 16:19 on 2026-12-24 (commit d6a8c92) printed the same figures.

## 3. Reading

The null moves by a seed's own amount a code, and not in proportion to the DN table. One code moved
the null by 4.1 ps at ff seed 1 and two codes by 5.3 ps at ss seed 28, against about 0.8 ps a code
in the fit, so a pick from a DC table and one width a seed can't hold 4 ps. The model's pick stands
in for TRIM's walk on the transistors, which ends where the null crosses the seed's own late flip.
The model's late flip is the fitted one, so the figure leaves out the seed's arbiter offset. The
late level at the trimmed null is printed for each seed.

The seeds that give no null are the seeds with the weakest DN (DN/UP − 1 of −7.7 to −9.9 % at
code 0). The following table lists them in the runs of attempt 4.

| cause | tt | ss | ff |
|---|---|---|---|
| charge at code 0 still positive where the PFD's early side stops seeing fb (-25 to -40 ps), or the servo left the window | 22, 24, 29 | 22 | 7, 22, 24, 27, 29 |
| the same at the model's code | | | 7, 22, 29 |
| the seed's line 1.42 to 1.46 times the nominal frequency, no band holds 4 GHz | | | 8, 11 |

The raw nulls that were found reach 26.24 ps at tt, 24.66 ps at ss and 25.77 ps at ff, so the
early side of the PFD's window (about 30 ps) is where the untrimmed null of the worst seeds lies.
The trim's repair (a later issue: a unary trim, DR34, and the replicas, DR32) must bring the
null's spread and the step a code under control; the row stays pending until then.
