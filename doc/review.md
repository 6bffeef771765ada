# varclk review table

One row per finding of the design review of the plan (DR1 to DR10), with its state in this
project and the bench, row or test that shows it. States: **closed** (the showing run exists and
passes), **built** (the fix and its bench exist; what the bench shows is in the pending list where
it misses), **open** (the fix waits for a later part: the logic, the model, the bring-up code).
Figures name the run that made them; the README's table is the last sign-off run's.

| finding | fix in the design | shown by | state |
|---|---|---|---|
| DR1 capture window | PFD flip-flops cleared at sel's fall (`pfd`); loop bench enters 10 mV from lock (`loop`); FLL before every close (logic) | row `lock` at every corner (needs the co-simulated logic); logic scenario "close after FLL"; model assertion that REF lies inside sel after CLOSE | open: PFD clear and the 10 mV entry are built; the logic, its scenario and the model are later parts |
| DR2 CLOSE at a random phase | ALIGN in `div8`: sel forced high, released on the tap edge that REF's rising edge makes | bench `align`, row `align_first_window` (five ring phases) | closed: 0 misses at tt, ss, ff (trial CI run of 21:00) |
| DR3 band 0 at the slow corner | per-corner targets; switched MOS band loads; the line is the first gate | rows `range_low`, `range_high`, `band_overlap` (bench `tuning`) at every corner | closed: band 0's top 5.66 GHz at ss, band 7's bottom 2.95 GHz at ff, overlap ≥ 27 % (trial CI run of 21:00) |
| DR4 converter headroom | control range 0.10 to 0.35 V; converter input near weak inversion | bench `vi` (row `vi_slope`), row `gain_flatness` | built: vi slope within 2.4 % at every corner over 0.10 to 0.35 V; `gain_flatness` misses at ss (16.7 %), pending (trial CI run of 21:00) |
| DR5 gain flatness spent before the converter | slope budgets: vi ±5 %, line df/dI ±7 %, unstarved share ≤ 12 % of T/2, mux output NAND starved | rows `vi_slope`, `line_slope`, `line_unstarved`, `gain_flatness` | built: `vi_slope` met; the line's fixed delay is 38 to 44 % of T/2, so `line_slope`, `line_unstarved` and `gain_flatness` (at ss) miss and are pending with their attempts (trial CI run of 21:00) |
| DR6 loop-gain numbers and calibration | consistent nominal numbers; 6-bit G; leakage on vc ≤ 0.2 nA; calibration in the logic | rows `bandwidth_min`, `bandwidth_max`, goal `bandwidth_ratio` (model); logic scenario with G out of range; row `cp_leakage` | open: `cp_leakage` met (0.11 nA at ss, trial CI run of 21:00); the pump gain came out short (G = 63 at tt, 99 wanted at ss: doc/failures.md); the model and the logic are later parts |
| DR7 band search rejected valid bands | count at both ends of the central 80 %, pick the largest margin (logic) | model bring-up at 400, 500, 600 MHz at every corner; logic scenario "no valid band" | open: the logic and the model are later parts |
| DR8 loss of reference | sel is a one-shot from taps; `miss` from the PFD; hold and inj_en forced in the line domain (logic) | bench `ref_stop`, row `ref_stop_runs`; model `relock`; bring-up's loss-of-reference step | open: bench `ref_stop` shows 0 stalls at tt, ss, ff (trial CI run of 21:00); the logic, the model and the bring-up are later parts |
| DR9 step response measured the stimulus | τ from vc's relaxation, the step's cycle left out, trim frozen | rows `bandwidth_min/max`, `model_agreement` | open: needs the model |
| DR10 simulation plan did not fit CI | loop bench entered by the bench at ALIGN, about 0.25 µs; one transient a seed; wire-load report outside CI; CPU budget a bench | CI's time in `.ci/run`'s log (under 60 minutes on 8 cores) | closed: 1969 s (33 minutes) on 8 cores in the CI run of 21:38 |
