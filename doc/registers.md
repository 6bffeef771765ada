<!-- ------------------------------------------------------------------
     registers.md: logic ports, registers and sequencer
     ------------------------------------------------------------------ -->

# varclk control logic: ports and registers

## 1. Design

The control logic (`rtl/varclk_logic.sv` and the modules below it) brings the loop up, keeps it locked
and recovers it after a loss of lock or of reference. It runs on `clk_div4`, REF divided by 4 from
REF's falling edge, so every code and control output changes in the middle of a REF period, away
from the injected rising edge. The trim pins are clocked by REF's falling edge itself, so that TRIM
can dither them within a tick, and outside that dither they change only at the fall that raises
`clk_div4`. A second clock domain runs on `div_clk` (the ring divided by 8). It
holds the frequency counter, the `miss` qualifier, the watchdog and the sticky `ref_lost` flag.
Signals cross between the domains through two-flop synchronisers, and the count crosses only after
its window has closed and the counter has stopped.

`por_n` is an asynchronous reset. It puts every output in its safe state without any clock, and
each domain leaves reset on its own clock.

## 2. Ports

The ports of `varclk_logic` are listed below. Levels are active high unless the name ends in `_n`.

| port | dir | width | description |
|---|---|---|---|
| por_n | in | 1 | asynchronous reset, active low |
| ref_clk | in | 1 | REF; the logic uses its falling edge |
| div_clk | in | 1 | ring divided by 8, from div8 |
| miss | in | 1 | PFD: the last window closed with no REF rising edge |
| late | in | 1 | PFD: REF came before fb in the last window |
| inwin | in | 1 | PFD: REF and fb within the window W in the last window |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 16 | write data |
| reg_we | in | 1 | write enable, sampled on the rising edge of clk_div4 |
| reg_rdata | out | 16 | read data, a combinational function of reg_addr |
| clk_div4 | out | 1 | REF/4, the clock of the register port |
| band | out | 3 | line band, 0 fastest, 7 slowest |
| gain | out | 6 | pump gain code G |
| trim | out | 6 | pump DN trim t, two's complement; two codes alternate within each tick during TRIM's half-step decision |
| hold | out | 1 | parks the pump and blocks kicks |
| preset | out | 2 | loop filter preset: 0 released, 1 vlo, 2 vmid, 3 vhi |
| kick_req | out | 2 | kick request to the PFD, [1] UP, [0] DN; one pulse per rising edge |
| kick_fine | out | 1 | the PFD's kick pulses are short (about 0.4 ns) instead of one REF period; set a tick before a request and held through it |
| div_rst_n | out | 1 | div8 reset, active low |
| inj_en | out | 1 | div8 injection enable |
| align | out | 1 | div8 ALIGN request |
| locked | out | 1 | lock flag |

The safe state under `por_n` low is given in the next table. The codes take their reset values.

| output | value under reset |
|---|---|
| inj_en, align, kick_req, kick_fine, div_rst_n, locked | 0 |
| hold | 1 |
| preset | 2 (vmid) |
| band, gain, trim | 7, 32, 0 |

## 3. Register map

Registers are 16 bits wide. A write takes effect on the rising edge of `clk_div4` while `reg_we` is
high, so the host should change `reg_addr`, `reg_wdata` and `reg_we` on the falling edge. The map is
given in the following table.

| addr | name | access | reset | range | description |
|---|---|---|---|---|---|
| 0 | CTRL | RW | 0x0000 | section 4 | run, entry point, overrides, error clear |
| 1 | STATUS | RO | 0x0000 | section 4 | sequencer state, lock and error flags |
| 2 | BAND | RW | 7 | 0 to 7 | band for override or entry 1; reads the band in use |
| 3 | GAIN | RW | 32 | 1 to 63 | G for override or entry 1; reads the G in use |
| 4 | TRIM | RW | 0 | -32 to 31 | trim for override or entry 1; reads the trim in use (the lower code while TRIM dithers) |
| 5 | CAL_TARGET | RW | 2212 | 1 to 65535 | g_target x 8192 (2212 serves 500 MHz) |
| 6 | COUNT | RO | 0 | | last valid div_clk count |
| 7 | SETTLE | RW | 64 | 1 to 65535 | SETTLE length in clk_div4 ticks |
| 8 | LOCK_N | RW | 16 | 1 to 255 | consecutive inwin samples for lock |
| 9 | TRIM_N | RW | 15 | odd, 1 to 63 | samples in each late majority of TRIM |
| 10 to 15 | | | | | not used, read 0 |

A write is refused when its value is out of range, when it addresses STATUS, COUNT or an unused
address, when it sets a reserved bit of CTRL, or when it writes BAND, GAIN or TRIM while the lock flag
is high and that code is not overridden. An even TRIM_N is refused, so a late majority never ties.
A refused write changes nothing and sets `reg_err` in STATUS. The lock flag reaches the write check
through a two-flop synchroniser, because `ref_lost` clears it from the div_clk domain. TRIM is written as a 16-bit two's complement number and read back sign-extended.

## 4. Control and status fields

CTRL holds the fields below. Bit 2 is a command and always reads 0.

| bits | name | description |
|---|---|---|
| 0 | run | 1 starts the sequencer; 0 returns it to RESET |
| 1 | entry | 0 full bring-up from BAND; 1 enter at ALIGN with BAND, GAIN and TRIM. This skips the FLL and releases vc from the vmid preset, so the loop locks only where the ring at vmid runs close to 8 x REF; at ss, in the band that the band search picks, it fails to lock (`window` on the pending list) |
| 2 | clear | writing 1 clears the sticky errors, reg_err, the LOL count and the loss record |
| 3 | override_band | band output from BAND; setting it loads BAND with the band in use |
| 4 | override_gain | gain output from GAIN; setting it loads GAIN with the G in use |
| 5 | override_trim | trim output from TRIM, reached one LSB a tick in a closed loop; setting it loads TRIM with the trim in use |
| 6 | override_preset | preset output from preset_value |
| 7 | override_hold | hold output from hold_value |
| 8 | override_inj | inj_en output from inj_value |
| 10:9 | preset_value | preset code while override_preset is set |
| 11 | hold_value | hold while override_hold is set |
| 12 | inj_value | inj_en while override_inj is set |
| 15:13 | | reserved, must be 0 |

STATUS holds the fields below. The error flags are sticky until cleared through CTRL.

| bits | name | description |
|---|---|---|
| 3:0 | state | 0 RESET, 1 PRESET, 2 BAND, 3 FLL, 4 GAINCAL, 5 ALIGN, 6 CLOSE, 7 SETTLE, 8 TRIM, 9 LOCKED |
| 4 | locked | lock flag |
| 5 | calibrated | band, G and trim have been found (set at the first lock, or by entry 1) |
| 6 | band_err | no band holds the target count |
| 7 | cal_err | calibrated G outside 1 to 63 |
| 8 | trim_err | the trim reached -32 or 31 |
| 9 | lock_err | FLL, TRIM or lock qualification did not finish in time |
| 10 | ref_lost | loss of reference, retimed to clk_div4 |
| 12:11 | lol_count | losses of lock, saturating at 3 |
| 13 | lor_seen | a loss of reference has occurred |
| 14 | reg_err | a write was refused |
| 15 | | reads 0 |

## 5. Sequencer

After `run` is set the sequencer moves through the states below. Counts are taken on `div_clk`
over a window of M REF cycles, so a count of M means the ring runs at exactly 8 x REF.

| state | hold | inj_en | preset | action | next |
|---|---|---|---|---|---|
| RESET | 1 | 0 | vmid | div8 in reset; waits for run with no error flag | PRESET, or ALIGN with entry 1 |
| PRESET | 1 | 0 | vmid | 16 ticks for vc and the ring to settle | BAND |
| BAND | 1 | 0 | vlo, vhi | from band 7 towards band 0, count at vlo and at vhi (M = 1024); picks the band whose span holds M with the largest margin; stops once a band is too fast at vlo | FLL, or RESET with band_err |
| FLL | 1, 0 in kicks | 0 | released | count (M = 1024 in search; at relock M = 64 until the count is within 2 of 64, then M = 128); one full kick of G = 8 beyond 12.5 % error, otherwise a fine round of short kicks (kick_fine) described below; exits at \|count - M\| <= M/256 in search and M/128 at relock; 64 rounds at most | GAINCAL before calibration, else ALIGN; RESET with lock_err |
| GAINCAL | 1, 0 in kicks | 0 | released | G = 3; count, UP kick, count, DN kick, count (M = 4096); G = round(1.5 x CAL_TARGET / delta) with delta the mean of the two steps | FLL, or RESET with cal_err |
| ALIGN | 1 | 0, then 1 | released | align for 1 tick (three REF falls reach div8 while it is high); align falls and inj_en rises together; hold stays a tick longer | CLOSE |
| CLOSE | 0 | 1 | released | loop closed | SETTLE |
| SETTLE | 0 | 1 | released | waits SETTLE ticks at a first lock, an eighth of SETTLE (at least one tick) at a relock | TRIM |
| TRIM | 0 | 1 | released | late majority over TRIM_N samples steps the trim one LSB (late: -1); a step reaches the pump one tick after its decision and late is synchronised over two ticks, so the four ticks after a step are not sampled; at the first reversal of the majority a half-step decision picks one of the two codes around it (described below), or it stops at a rail (trim_err); then four unsampled ticks and LOCK_N consecutive inwin samples within 4 x LOCK_N + 64 ticks | LOCKED; RESET with lock_err |
| LOCKED | 0 | 1 | released | lock flag high; loss of lock when inwin fails 4 of the last 8 samples | FLL; BAND at the third loss |

A fine round is sized in units of one short kick at G = 1. The counts per unit come from the last
fine round that moved the count the right way, in this FLL or an earlier one, rescaled to the
present M. The round's units are the error over twice the counts per unit, rounded, so a round aims
at half the error. A round that overshot (the error changed sign) takes half the units of the round
before, and one that did not move the count the right way takes twice as many, because leakage can
drift the count faster than one unit moves it. With no measurement yet a round is one unit. A round
is at most four kicks, of G = 1, 2, 4, 8 or 16, because each kick takes two ticks. GAINCAL and the
coarse kick use full kicks, because a one-period kick at G moves the count by exactly g(G) x M.

TRIM ends on a half-step decision. At the first reversal of the late majority the sequencer holds
the lower of the two codes around it, and the trim pins dither between that code and the one above.
They hold the upper code for the two REF periods of each tick while `clk_div4` is low and the lower
code for the two while it is high, so the pump sees the two codes' mean. After four unsampled ticks
one more majority of TRIM_N samples reads the loop at that mean. A late majority keeps the lower
code and any other keeps the upper one, so the trim ends on the code nearer the null. The late that
the logic samples comes from the last REF edge of each tick, which follows one edge at each code
since the last change, where the ripple of the loop's skew at the dither's rate crosses its mean.
With TRIM_N = 3 the half-step decision comes seven ticks after the reversal and lock qualification
samples from the twelfth tick. The half-step decision does not count towards TRIM's limit on
decisions, and TRIM reads the lower code while the pins dither.

After a relock the trim is kept, so TRIM goes straight to lock qualification. SETTLE must cover at
least five loop time constants, so that TRIM's first decision reads the settled loop. Band and G change only
while `hold` is high. The trim steps one LSB a tick while the loop is closed. After a change of G
the sequencer waits two ticks before it kicks. A kick is a request held for one tick, and the PFD
turns it into one pulse one REF period long. The G of the calibration is never clamped, so a result
outside 1 to 63 is `cal_err`.

## 6. Loss of reference

`miss` is sampled on the rising edge of `div_clk` once the first windows after `inj_en` have closed.
It must be stable at that edge. In the plant model the window closes, and `miss` changes, with the
falling edge of `div_clk`, half a period earlier, so no synchroniser is used. Two missed windows in a row set `ref_lost` at the
second sample, before the next window opens. A watchdog sets it as well when `div_clk` sees no
change of a REF/16 beat for 32 cycles, in every state. The beat is slow enough for the slowest
`div_clk` of band search to sample it.

`ref_lost` is sticky. It forces `hold` high, `inj_en` and `kick_req` low and the lock flag low after
the clk_div4 flops, because `clk_div4` stops with REF. It reaches the sequencer through two
clk_div4 flops. Once calibrated, the sequencer then relocks through FLL (M = 128), ALIGN and CLOSE
with the same band, G and trim. Before that it restarts BAND. FLL and BAND clear `ref_lost` before
they count, two ticks after they are entered so that the output flops already hold the loop. A
count whose window saw `ref_lost` is discarded, and a new count window closes an open one first.

A REF gap shorter than the watchdog stretches the count window, because the window is timed in
clk_div4 ticks. The div_clk side therefore records the longest interval between changes of the
REF/16 beat in each window, and the window is discarded when that interval is more than twice the
window's mean (longest x ticks > 4 x count). A discarded window in FLL is counted again, and in
GAINCAL it restarts BAND.

## 7. Verification

The testbench `tests/logic/varclk_logic_tb.sv` closes the loop around the real-number plant model
(`model/varclk_plant.sv`) in Verilator and runs through the bench `logic`, which reads its counts of
failures and scenarios. The model's parameters are loaded at run time from the file that the
plusarg `+params=FILE` names (`model/params/tt.txt`, `ss.txt`, `ff.txt`), and a missing, repeated,
unknown or unreadable entry stops the run. The bench builds the testbench once and runs it with each
corner's parameters side by side, so every scenario runs at tt, ss and ff. A scenario listed in
`tests/logic/misses.txt` that fails is reported as a listed miss and its checks are not counted as
failures. Each such miss is also on the pending list.

The same testbench makes the model's measurements for the model and loop benches. Run with
`+measure=NAME` it makes one measurement and prints `measure KEY = VALUE` lines: the step response at
lock after a bring-up with the logic's own calibration (`bandwidth`) or after an entry at ALIGN with
given codes (`step`), the bring-up code (`bringup`), a relock after REF stopped low or high for 2 us
(`relock_low`, `relock_high`) and the trim code of a bring-up at 500 MHz (`trim`). A step response
is written as vc 0.4 T after each REF rising edge.

Each scenario starts from `por_n`, except those that go on from the one before (override after lock,
relock, fine kicks). Those marked entry 1 enter at ALIGN with the codes of the 500 MHz bring-up,
SETTLE 32, LOCK_N 16 and TRIM_N 3, and vc placed at its lock value. The scenarios and what each
checks are listed in the following table.

| scenario | stimulus | checked |
|---|---|---|
| bring-up at 400, 450, 500, 550, 600 MHz | run from RESET, CAL_TARGET for a 25 MHz bandwidth, reset values otherwise | lock, calibrated, no error, G in 1 to 63, frequency error at ALIGN below 1/128 + 2/1024, lock held 256 ticks |
| bring-up code at 400, 500, 600 MHz | the C bring-up code run from RESET, then REF low 2 us | code returns success, CAL_TARGET for a 25 MHz bandwidth, lock, calibrated, no flag; the code reports the loss and the relock, a bus operation stalls for the stop, one drop of the flag, relock through FLL with the same codes, no flag after the code's clear |
| bring-up code bad writes | entry 1, 17 writes out of range, to read-only or unused addresses, or of BAND and TRIM while locked, through the code's API | each returns its error and reaches no bus cycle, no register changed, reg_err low, a good write goes through |
| override after lock stays locked | after the 500 MHz bring-up, CTRL sets the band, gain and trim overrides, then clears them | codes unchanged, no reg_err, no FLL, lock held 256 ticks each way |
| relock at 400 to 600 MHz with the reset values | after each bring-up, REF low 2 us with leakage moving vc 40 mV | relock within 2 us of REF's return, same codes, no error, frequency error at ALIGN, lock held |
| fine kicks under half the exit window at 400 to 600 MHz | the FLL kicks of that bring-up and relock | each G = 1 fine kick moves the count by less than 4.5 at M = 1024 and 1.5 at M = 128 (half the exit windows) |
| 40 ns REF gap in GAINCAL's middle count, in the last FLL count | REF low 40 ns inside the window, shorter than the watchdog | ref_lost not raised, lock, no error, frequency error at ALIGN, G within 2 of the clean bring-up |
| trim that starts on its null | entry 1 at trim 0 with no leakage, DN offset or arbiter offset | lock with no error, trim within one LSB of 0 |
| TRIM keeps the code nearer one half | entry 1, late forced to 1 in 3 (or 2 in 3) samples at one code, always late above it and never below; while the trim dithers, late in the mean of the two codes' fractions (2 in 3, or 1 in 3) | trim ends on that code, the half-step decision keeping it from either side of the reversal |
| TRIM ends on the nearer code | entry 1 with no leakage and no arbiter offset, a DN offset that puts the null a quarter or three quarters of a step above or below code 0, trim from 3 or -3 (eight cases) | lock with no error, trim on the code nearer the null |
| no valid band | 8 x REF 30 % above the fastest entry of the line's table, then 30 % below the slowest | band_err, held in RESET, no FLL; raised again after clear |
| calibration that can't succeed | CAL_TARGET 65535, then 1 | cal_err for G above 63 and below 1, G not clamped, loop never closed |
| trim at its rail | entry 1, late held high | trim_err, trim saturated at -32 |
| lock timeout | entry 1, inwin held low | lock_err, held, lock flag never raised |
| loss of lock | entry 1, inwin low for 10 ticks, three times | flag low, LOL count, relock through FLL with the same codes; BAND after the third |
| long loss of reference | entry 1, REF low 2 us, leakage moving vc 40 mV | held within two missed windows, relock through FLL at M = 128 with the same codes, ref_lost cleared |
| two-edge dropout | entry 1, two REF pulses missing | loss seen, held within two missed windows, flag low in between, locked after |
| REF stopped high | entry 1, REF high 1 us | held within two missed windows, relock, flag low in between |
| REF lost in BAND | REF low 1 us during band search | band search restarts, lock on the same band |
| REF lost in GAINCAL | REF low 1 us during the middle count | back to BAND, lock with G within 2 of the clean bring-up |
| 20 ps REF step at lock | entry 1, one REF edge 20 ps late | no loss of lock in 256 ticks |
| writes and overrides while locked | entry 1, 14 bad writes, good writes, G and trim overrides | reg_err and nothing changed for each bad write, lock kept, overrides applied and released |
| TRIM waits for the late majority to reverse | entry 1, late held towards mid-range for 8 decisions while the plant's inwin is high from TRIM's start, then released | TRIM kept and flag low while late is held, one LSB a decision, the trim ending on the held code or one LSB back towards the plant's null, LOCKED no sooner than LOCK_N ticks after the release, lock held |
| trim preset off the null with inwin high | entry 1, trim 6 LSB off the bring-up's code, late and inwin from the plant | inwin high at TRIM's start, trim moved 5 to 7 LSB towards the null (it ends within one LSB of the bring-up's code), LOCKED no sooner than LOCK_N ticks after the last step, no error, lock held |

Monitors run through every scenario: hold stays high from ALIGN's entry until a tick after align
falls and inj_en rises as align falls; REF/4 outputs change only while REF is low; ref_lost forces
hold, inj_en, kick_req and the lock flag at once; the trim moves one LSB at a time in a closed loop;
band and G change only while the loop is held unless overridden; the plant's own assertions (REF's
edge inside sel after CLOSE among them) do not fire.

The bring-up code (`model/bringup.c`) runs in the same testbench through DPI as a coroutine. Each
call from the testbench resumes it until its next register write, read or wait, which the testbench
then makes on the register port. A read or write waits for `clk_div4`, so the code stalls while REF
is stopped. Its write API refuses out-of-range values and writes of BAND, GAIN or TRIM while locked
and not overridden before any bus cycle, and it reads STATUS after each write to report `reg_err`.
The test `tests/test_bringup.py` checks its CAL_TARGET codes and write checks against a register
file in C.

The reset test `tests/test_logic_reset.py` runs the RTL in Icarus and fails on any unknown output
under `por_n` with no clock, at power-up and after running.
