Design failures
===============

Each entry gives what failed, its cause and its fix. Every figure is from a schematic run of the
bench named in the entry, through ``signoff sim`` at one corner while designing, at the typical
corner unless the entry says otherwise. Entries marked open are not fixed yet and stand in
``signoff/pending``.

Counter window one ring cycle late after align
----------------------------------------------

The first closed-loop run had a window of sel opening on the first ring cycle after the launch
edge, and every later window one ring cycle after the reference edge, so the reference never fell
inside sel and the detector saw errors of up to 670 ps. The counter was clocked from ph0. Its
transitions then fell while the early tap was high, and the state that align leaves counted the
launch cycle once more. The counter is clocked from ph3, which places every transition where the
early tap is low and the late tap high. The first window then opens N cycles after the launch edge.

Ring never started in the free-running sweep
--------------------------------------------

The first ring sweep in the analog top, with injection off, gave no ring edges at all. The
transient starts from the operating point, which for a ring is the balanced state, and with
injection off nothing disturbed it. The sweep now holds align for the first reference low half
and lets the first reference edge start the ring, as the closed-loop run does.

Launch lost with the sel taps moved early
-----------------------------------------

Because the tap buffers and the sel gate delay sel by about 270 ps at typical and 560 ps at ss,
the counter taps were moved a quarter period early (early tap ph4, late tap ph0). The first
closed-loop run with them missed the reference in the first three windows and started the pump
427 ps off. A ring stopped with stage one held low settles with ph0 to ph3 at 1, 0, 0, 0 and ph4
to ph7 at 0, 1, 1, 1, so with ph4 as the early tap sel fell as soon as align was released and the
ring ran free before the launching edge. The early tap must be one of ph5 to ph7 and the late tap
one of ph1 to ph3. The counter now takes clk ph2, early tap ph5 and late tap ph1, which keeps sel
open while the ring is stopped and places the window an eighth of a period earlier than planned.
The launch latch (entry "No lock at ss: the launch after align") later removed this constraint,
since it holds sel until stage one rises whatever the early tap shows, and the counter now takes
clk ph1, early tap ph4 and late tap ph0 (entry "The ss window late after the ring's edge").

Loop gain under-estimated from the pump's DC current
----------------------------------------------------

The first model used the pump's DC current (88 uA) and predicted G = 0.28, while the transistor
loop settled with G between 0.33 and 0.45. Short detector pulses deliver more charge than the DC
current gives, from switch charge and the pulse shaping of the detector and level shifters. The
loop bench now measures the pump current as the charge per cycle against a 40 ps skew of the
detector inputs either way (121 uA at typical), which is the gain that the loop sees.

Offset of the detector and pump far outside the trim reach
----------------------------------------------------------

With coincident detector inputs the first pump gave a net discharge equal to about 100 ps of
phase error at trim code 16 and 44 ps at code 31, so no code nulled it. The up and down pulses
reached the switches with unequal widths through the level shifters. The pump's output inverters
are now sized so that 150 ps pulses give equal charge (0.6 ps of offset at typical on the pump
bench), and the loop bench finds a null code near the middle of the range.

Tune runs killed for memory in the whole sign-off run
------------------------------------------------------

The first whole sign-off run lost every tune run to the kernel's out-of-memory killer. Each tune
run holds ten rings in about 1.6 GB, and the tune, loop and model benches of all three corners ran
side by side with four ngspice processes each. The tune bench now runs two bands at a time and
the loop and model benches two decks at a time, about 16 GB at the peak.

No lock at ss: the launch after align, not the sel delay
--------------------------------------------------------

At ss_125C_1v71 the first closed loop never locked, and this was first put down to sel lagging
the ring nodes by about 600 ps. The cause was the launch. After align fell, a hold register
clocked by ph2 kept sel open until the first clk edge of the launched ring, 1102 ps after the
launching edge at ss (936 at tt, 812 at ff), while the ring's first feedback edge returns to the
mux half a ring period (714 ps) after it. Stage one was still held on the reference when that
edge arrived, so the ring restarted about 400 ps late and was never injected. Measured against
the ring's own feedback edge the ss window opened 142 ps before and closed 513 ps after it. The
same release gave the -120 ps launch window and the 628 ps start error at tt. The hold register
is now a set-reset latch, set by align and reset by the first rise of stage one (the raw node
out1_p, port start of the counter), which releases sel two gates after stage one has taken the
edge. The selmargin bench now gives every margin against the ring's own feedback edge too, and
counts the windows in which the ring was not injected.

The injected cycle longer than the others
-----------------------------------------

In lock the ring cycle that the reference starts was about 58 ps longer than the others, and the
output period spread was 26.4 ps at tt and 38.6 ps at ff. Both input pairs of stage one took the
same reference edge, so the stage lost the advance of its secondary pair, and the reference edge was
steeper than a ring edge. refbuf now ends in two replica ring stages (a dcell with its bank load
each, on the ring's vctrl and band bits): the first gives srefp/srefn for the secondary pair, the
second delays it by about one ring stage to refp/refn for the primary pair. A single replica fed
from the CMOS edge delayed it only 76 ps against a ring stage's 172 ps, because a dcell switches
fast from a full-swing edge, and a second replica fed on its secondary pair from the CMOS edge
gave 136 ps. Feeding srefp to both pairs of the second replica gave 144 to 167 ps at tt and ff,
and the injected cycle came within 8 ps of the steady cycles at every corner (inject bench).

The cycle before injection short
--------------------------------

With the injected cycle mended, the inject bench still gave a period spread of 37.1 ps at tt and
39.1 ps at ss, because the ring cycle ended by the ring's own edge as sel opens was 21 to 31 ps
short. When sel opens, mux1's feedback pass gates turn off, so out4 and out3 lose stage one's
input-gate load (8 to 16 fF) and switch early, and the sel edge kicks them by 20 to 30 mV. Each
mux input now switches a copy of that load onto the feedback node while sel is high, through pass
gates of opposite phase whose kicks cancel, and the copies are held at the reference level while
sel is low so that no charge is shared when sel opens. The spread fell to 15.0, 14.0 and 13.7 ps
at tt, ss and ff (inject bench), at a cost of about 0.7 fF per ring node.

Sampler behind the tap buffers
------------------------------

The detector and the sampler both compared reftap with ph0 through the same two tap buffers, so
their skew (about 14 ps sigma in the detector bench's 12-sample run) was nulled by the trim search
and left as static offset at the mux. The sampler now takes refp and the feedback node out4_n
directly; its input pair compares the two node voltages while both edges rise. A first version
with small inverters on the nodes gave 5.2 ps sigma (bbsampler bench, 12 samples), because ring
edges are slow (230 ps from 20 to 80 %), and its tail first fired 190 ps after the reference
mid-point, on the flat tops; a low-threshold clock inverter now fires it about 100 ps after. An
idle sampler on each of the other seven ring nodes keeps them equally loaded. The tap buffer's
latch was stronger than the input device it fights; it is now about a quarter of it, and the
input inverters grew so that the tap delay did not.

Trim step and centre off
------------------------

The offset bench found a trim step of 6.8 ps against the planned 3.75 ps, because the up switch
is on for about 280 ps, not 150, and the detector and pump favoured up by about 30 ps at code 16.
The trim now steps in half units (about 4.1 ps a code), and 28.5 fixed up units put code 16 at the
typical lock. The bench's feedback edge was first a pulse source, whose edge shape differs from a
ring node's, which gave 28 to 40 ps of false sampler offset; a second refbuf now drives it.

Offset after trim at ff, single-ended sampler
---------------------------------------------

``offset.trimmed_ps`` was 20.5 ps at ff_n40C_1v89 (9 of 12 samples over 15 ps) and 12.7 and
14.0 ps at tt and ss (offset bench, 12 samples). The sampler compared single-ended refp against
out4_n, while the mux switches at the differential crossings, and the gap between the two views
differs between the refbuf pair and the ring pair. A 2/0.3 pair, a 3/0.3 pair and equal RC delays
on both inputs were tried. The offset bench also ran far from lock (band and vctrl keyed to the
rail, rings at 524 to 670 MHz), and there the worst trimmed offsets were 34.3, 36.4 and 22.3 ps at
tt, ss and ff. The sampler is now differential (next entry) and the bench runs at the lock point,
which the corner's own band screen and ring sweep give.

Differential sampler fired late
-------------------------------

The first differential sampler (refp with fbn against refn with fbp) kept the old tail clock, two
inverters after refp, which turned the tail on about 90 ps after the reference crossing. Its null
sat at -18.2 ps and the trimmed offset at 20.2 ps (offset bench, tt, no mismatch). By then refn and
fbn are near 0.1 V and their input devices are off, so the sampler compared refp with fbp alone,
and the two pairs cross at different common modes (0.77 V for the reference pair and 0.70 V for the
feedback pair at tt). A single high-threshold inverter on refn (pfet 12 um, nfet 0.42 um) now
drives the tail, so the tail turns on while all four inputs conduct, and its copy on refp keeps the
two reference nodes equally loaded. Nulls with 6, 10 and 15 um pfets were -13.1, -6.0 and +2.1 ps;
with 12 um they are -1.5, -1.7 and -2.3 ps at tt, ss and ff (no mismatch).

Undecided vote at the sampler's null
------------------------------------

One sample of the offset bench at the N = 5 lock point (tt) stopped because the sampler's output
sat at 0.68 of the rail: the search had placed code 21's lock within about 0.1 ps of that sample's
null, inside the sampler's metastable window. Either vote is right there. The bench now marks such
a run undecided, keeps its charge, and places the next run 0.5 ps early to read a decision, which
then stands for the lock. A unit test covers a code whose lock falls 0.1 ps from the null. The
12-sample ``offset_n5`` runs at every corner then ran every sample (``doc/offset.rst``).

Trim reach short at ss and ff on a re-sized delay cell
------------------------------------------------------

The first 12-sample runs of the corrected offset bench at ss and ff ran on a re-sized delay cell
that was not kept (entry 'Delay cell re-sized for headroom'). There the untrimmed offset had a
sigma of 30.5 and 24.7 ps, the trim reached 58 to 82 ps toward code 31 and 73 to 115 ps toward code
0, and ``trim_reach`` read -1.16 to 1.10 at ss and -1.00 to 1.07 at ff. On the delay cell that was
kept the ss lock point lies at 0.54 V, and run E (README) gives -0.79 to 0.87 at ss and -0.75 to
0.87 at ff, so the row is met with 0.13 or more to spare. The trim's reach is still not centred at
code 16, which leaves less room toward code 31.

Ring upper range with floor-plan wire loads (open)
--------------------------------------------------

With the floor plan's wire (81 um a node at 0.2 fF/um, 16.2 fF), the idle sampler and the
counter's start gates on every node, band 0 at 0.3 V at ss reached 748 MHz at best against the
800 MHz that an extracted ring needs (tune bench). A load PMOS of 12.5 um against a 3 um pull-down
stopped the ring at ss, because the swing collapsed. Pushing speed with a wider load PMOS gave
789 MHz with a gain spread of 5.85, and a crossing pair halved to 2.5 um gave 748 MHz with 4.37,
because the narrower pair no longer carried the gain at high vctrl. The crossing pair is back at
5 um, which keeps the gain spread within 4 at every corner and reaches about 706 MHz at ss. The
mux pass gates and the fixed node loads set the floor on the stage delay.

Tune bench without the sampler cell
-----------------------------------

Once the ring carried idle samplers on its nodes, the tune bench stopped with an unknown subckt,
because its cell list lacked bbsampler. The list now names it.

Loop bandwidth up to 21 MHz at ff, then under 1 MHz at ss
---------------------------------------------------------

Counted over the lock points that the band search can leave (the chosen band and its neighbours
at N = 5, 6 and 7), the 2 pF capacitor gave 4.2 MHz at ss and up to 21 MHz at ff, a ratio of 5
over the corners. Scaling the pump down would have tripled its switch charge in picoseconds of
offset, so the capacitor is 6.2 pF instead and the acquisition current 3 I_cp / 32. The model
bench then gave 0.89 to 2.26 MHz at ss, 2.27 to 3.30 at tt and 2.92 to 4.27 at ff, so the upper
end is met with margin but the low end misses 1 MHz at ss (open), where band 0 locks at 0.32 V on
the flat top of its curve. The spread over the corners (4.8) fits within 1 to 8 MHz: the same
fits with a 4.6 pF capacitor give about 1.2 to 6.1 MHz (model equations on the measured fits, not
a bench run). The capacitor is now three 27.5 um units, 4.59 pF at tt, 5.15 at ss and 4.05 at ff
(``lfilter`` bench), and the model bench gives 1.21 to 3.14 MHz at ss and 4.12 to 6.13 MHz at ff
(single ``model`` runs, schematic). The filter bench's row ``loop_cap`` (3.5 to 5.5 pF) holds the
capacitor inside the range that these fits allow (above 3.1 pF at ff, below 6.2 pF at ss, with
bandwidth going as its inverse).

make lock on a fresh clone
--------------------------

``make lock`` on a fresh clone failed with "No module named 'scipy'", because only ``.ci/run``
built the Python environment. Every make target now depends on a ``venv`` target that builds it
under ``build/``.

Logic bench
-----------

The first register writes after reset were lost, so the loop locked at 500 MHz instead of 600,
because the register block leaves reset two edges after rst_n through its synchroniser; the
bench writes from the fourth cycle. The first count window after div started read 63, because the
div-domain reset synchroniser uses the first two div edges; the bench waits three windows. The
plant first voted 0 when no edge was injected, so a ring that lost injection raised a slip rather
than loss of lock; it now reads the feedback level at each reference edge. With the 6.2 pF loop
capacitor an acquisition cycle moves vctrl 10 to 15 mV instead of 14, and the unreachable-band case
found that 48 cycles of net drive no longer carried vctrl to a compliance end before the logic gave
up; the drive limit is 96 cycles.

Pump noise above its white level
--------------------------------

A white-plus-flicker fit of the pump's .noise spectrum under-estimated its part of the random
jitter by 15 times, because the spectrum rises to 30 times its white level between 1 and 10 MHz,
inside the loop bandwidth. The estimate now uses the measured spectrum.

The ss window late after the ring's edge
----------------------------------------

With the launch fixed and the ring slowed by the floor-plan loads, the selmargin bench at ss ran
the ring in band 0 at 0.32 V and the window opened 29 ps after the ring's own feedback edge, so 3
windows were not injected (``sel_open`` -272 ps against the reference, 88 ps at tt). The opening
gate of the counter takes 197, 240 and 153 ps from ph5 to sel at tt, ss and ff. The counter taps
are now an eighth of a period earlier: clk ph1, early tap ph4, late tap ph0. The launch latch holds
sel from align until stage one rises, so the stopped ring's low ph4 no longer ends the launch
(entry "Launch lost with the sel taps moved early"): the bench gives no ph0 rise under align, and
sel closes 365, 369 and 342 ps after the launching edge at tt, ss and ff, 371, 404 and 398 ps
before the ring's first feedback edge. The late tap's gates in the counter (a 6 um pfet and a 2 um
nfet) load ph0, the detector's feedback input: in a deck of identical tap buffers they delay it by
27, 33 and 23 ps at tt, ss and ff. reftap now carries an idle copy of the same two gates
(``blocks/mdll.sp``), which leaves reftap 0.6 to 1.0 ps behind ph0 in that deck, against a trim
step of 4.1 ps. Selmargin bench, schematic, on this change:

=============================  ======  ======  ======  =====================
Figure                         tt      ss      ff      before (tt, ss, ff)
=============================  ======  ======  ======  =====================
sel_open_margin_ps             280     165     352     88, -272, 181
sel_close_margin_ps            373     465     310     553, 696, 481
sel_fb_open_margin_ps          266     141     351
sel_fb_close_margin_ps         393     498     315
uninjected_windows             0       0       0       0, 3, 0
aligned_ph0_rises              0       0       0
window_count_min, max          7, 7    7, 7    7, 7
launch_sel_close_ps            365     369     342
launch_margin_ps               371     404     398
=============================  ======  ======  ======  =====================

``reftap_minus_ph0_ps`` in windows 1 to 4 is 5, 12, 12, 12 at tt, 20, 12, 11, 11 at ss and 2, 6,
6, 6 at ff; it includes the phase error of a ring held at the model's lock voltage with the pump
off. Within the windows the two tap buffers' delays behind their input crossings now differ
by -1.4, -3.2 and -8.5 ps at tt, ss and ff (ph0 later), against -8.7 and -11.4 ps at tt and ff
before: sel no longer opens within about 100 ps of the feedback edge, whose kick slowed ph0 in the
window cycle.

Start error beyond the band at ss
---------------------------------

The loop bench sets the start error by starting the ring 150 ps early, but band 0 at ss reaches
only 704.6 MHz, so the start voltage lay outside the band and the bench stopped. It now starts
the ring late by the same amount where the band cannot run early.

Lock-time call lost to a name clash
-----------------------------------

The model bench's first runs with the lock-time model stopped in their error handler, because
the deck helper ``logic()`` of the loop bench shadowed the logic bench module of the same name.
The module is loaded as ``logic_bench``, and a test reaches it from the loop bench.

Whole run over CI's time, and a fault lost to a crash
-----------------------------------------------------

The first CI run with the offset bench, the noise estimate and three faults took 6099 s and
failed. Each command bench ran two ngspice runs while signoff ran eight benches side by side, so
16 runs shared eight cores and every run's CPU time rose three to five times (a band sweep of the
analog top took 450 to 1030 s there and 98 s alone). The loop bench swept all eight bands of the
whole top although it uses one, and the fault ``loop_cap_quarter`` reran the model bench, the
costliest, at every corner. In that fault the cold start of the logic did not lock at ss with a
quarter of the capacitor, the model bench exited with an error, and bandwidth_high gave no value,
so the fault counted as not caught. Now every bench runs one ngspice run at a time
(``LOOP_WORKERS`` and ``TUNE_WORKERS`` raise it while designing), the decks of the analog top use
KLU, the loop bench reads the band search from one band screen at vmid and sweeps only the band
it uses (the div count of every band moved to the model bench, which sweeps them all), a cold
start that does not lock leaves ``lock_time_us`` unprinted so that its row fails with the others
printed, and the fault is caught by the filter bench's ``loop_cap`` row.

The whole run still took 3076 s on a later state (run A). The model bench, queued after the 36
offset samples by the order of the specification's rows, started last and swept its eight bands
one after another, and the loop deck ran at a 7 ps step, three times finer than the ring sweep
whose table it is judged against. Now the loop decks run at the sweep's 20 ps step (lock errors
3.3 to 3.9 ps instead of 0.7 to 3.1, period spreads within 2.7 ps of the finer run), the model
bench runs three ngspice runs at a time, and the tune bench runs 35 steps a period with two
settling cycles and shorter runs on the fast rail (its rows within 1 % of the longer runs). The
whole run took 2287 s (run D); the offset samples now set when the model bench can start.

Acquisition overshoot at ff with the 4.6 pF capacitor
-----------------------------------------------------

With the 4.6 pF capacitor the logic's cold start on the ff fit (model bench, single ``signoff
sim`` run at ff_n40C_1v89 on the circuits of commit a837bc4) locked at N = 5 only after 27.6 us
and not at all at N = 6. Its trace showed vctrl swinging
between 0.95 and 1.14 V for 1800 cycles of acquisition. The logic drove two reference cycles for
each count of error. On 4.05 pF one cycle moves vctrl 15.6 mV up (6.3 uA) or 23 mV down (9.3 uA),
and one cycle then moves the count by 0.96 to 1.7 in the bands that lock at ff (computed from the
fit's ring curves), so each step of two cycles a count overshot by more than it closed. The plant model also took the smaller of the two acquisition
currents for both directions, and the cold start treated a lock later than 20 us as no lock, so
the row had no figure. Fix: one cycle for each count, and twice that after a window that did not
improve, so that a weak acquisition at ss (0.27 counts a cycle) is not taken for vctrl at its
end of range. The plant takes each direction's measured current, and a late lock keeps its time
for the row to judge. With the fits of the model runs of this change the cold start locks at
every N at every corner (figures in the README). The doubling is tested on a synthetic fit whose
drive cycle moves the count by 0.2 to 0.3 (``tests/cases/logic_fit_weak_acquisition.json``):
without it that cold start does not lock; on the three corner fits it changes nothing. The acquisition currents still differ by 40 %
between up (6.3 to 6.8 uA) and down (9.0 to 9.3 uA) against the design's 3 I_cp / 32 each way.
Cause, from one operating-point run at tt outside the project's benches: the up source is one
8.1 um finger at l = 1 on vbp, which four 2 um diode fingers set; at the same gate and drain
voltages the 8.1 um device gives 6.4 uA where four 2 um fingers give 9.1 uA: the kit's models
are binned by width, so a mirror must repeat its unit finger. Not mended yet: the fix is an
up source of unit fingers, and it changes the model bench's fits and the logic's corner fits
with it.

Late start error grows at ss, and the model misses the step (open)
------------------------------------------------------------------

At ss_125C_1v71 band 0 cannot run early at the lock point (0.321 V), so the loop bench starts
the ring 150 ps late. The error at the first compared edge was 384 ps, and over the four
reference cycles before the pump starts it grew 202, 274, 332, 384 ps (loop bench, schematic,
single run). The model, started from the same error, settles smoothly; the transistor error rose
to 430 ps, fell through zero in eight cycles and undershot to -45 ps, so model_agreement was
41.8 %. Two causes, both large-signal, which a model fitted at +-40 ps does not see:

- Injection leaves part of a late error into the next cycle. With the pump off and vctrl held
  where the free ring drifts 150 ps a cycle late, the error at ss grew 215, 298, 366, 431, 497,
  562 ps: 68 to 83 % of it stays, and about 60 % of a 100 ps error; of an early error about
  20 % stays. At tt and ff less than 25 % of any error stays (schematic, the loop bench's carry
  decks on commit d685e4c).
- The pump's charge grows less than in proportion to the error: at ss 119 uA of effective current
  at +-40 ps, 101 uA at 120 ps and 88 uA at 400 ps (detector and pump, trimmed, vctrl held;
  schematic, the same runs).

Attempts: (1) the counter's taps an eighth of a period earlier (the ss loop then locked, the
agreement stayed at 41.8 %); (2) a 120 ps start (one run on a copy of the tree: the error grew to
296 ps, 41.4 %); (3) both effects measured at each corner and put in the model (``model.Table``
for the pump's charge against error and for the carry; ``benches/loop.py``, ``pump_table`` and
``injection_carry``): 21.8 % at ss, 5.4 % at tt and 4.4 % at ff (loop bench on commit d685e4c,
single runs; the whole run's figures are in the README). The rest at ss: the carry of a large
error is measured at 0.366 V, the only held vctrl where the free ring drifts far enough, and is
0.80 there at 430 ps, while the loop run shows about 0.84 at the same error at 0.32 V.

The carry comes from the sel window. It cannot open earlier than the late tap's fall: sel is
enable and the early tap and not the late tap, so the window is at most half a period wide, and
at ss it opens 146 ps before the ring's own feedback edge, after the secondary pair's edge (one
stage earlier) has passed. A trial with the early tap one stage earlier (ph3) and a stronger
bit0 output and enable (selmargin on a copy of the tree, schematic, single runs) moved the opening by 5 to 11 ps at ss and
closed the window 58 to 94 ps sooner at the three corners, on the early tap's fall, a net loss;
the late tap's low half still gated the opening. Next: a window set by the early tap's edge and reset by the late tap's edge,
with enable settled before the early tap rises, so that the window can open more than a stage
before the feedback edge at ss.

Idle sense loads on every ring node
-----------------------------------

Each ring node carried an idle sampler and a copy of the counter's start gates, for symmetry, and
these cost 4.4 % of band 0 at ss. The sampler is now differential, so its inputs load out4_n and
out4_p alike, and the seven idle samplers are gone. The counter's start input (out1_p) is at the
minimum size (nfet and pfet 0.42/0.15), and only out1_n carries a copy of it. Band 0 at 0.3 V at
ss_125C_1v71 rose from 705.2 MHz (run D, at the old 1.425 V rail) to 758.4 MHz at the 1.455 V
rail, and to 761.1 MHz at ss -40 C 1.71 V (tune bench, single runs). The 800 MHz that extraction
needs is not reached (next entry).

Delay cell re-sized for headroom
--------------------------------

Three re-sized delay cells were tried against band 0 at 0.3 V of at least 800 MHz at ss 125 C and
at ss -40 C 1.71 V, with the gain spread within 4 everywhere (``ring_range`` for screening, which
reads about 1 % above the tune bench, then ``tune``; schematic, single runs):

1. The cell scaled by 1.2 against its fixed wire, a standard-vt tail and a 4.5 um secondary pull-up:
   828.9 MHz cold with an estimated spread of 3.6, but band 7 at 1.2 V at ff reached 671.8 MHz,
   because a pull-up that does not follow vctrl compresses the range at the fast corner.
2. Scaled by 1.2 with a 2 um standard-vt tail, a 4.5 um crossing pair and 1 um always-on loads:
   836.2 MHz cold (810.8 at ss 125 C), an estimated spread of 3.9, and band 7 at 1.2 V at ff at
   498.1 MHz, at the end of the band plan.
3. As 2 with a 3 um tail and a 4 um pair (tune bench): 808.9 MHz at ss 125 C and 834.9 MHz at
   ss -40 C, but a gain spread of 6.54 at ss -40 C and, at ff 125 C 1.71 V, band 7 at 1.2 V at
   595.4 MHz with a spread of 8.23.

The cold spread comes from the hand-over between the vctrl load pmos and the tail. At -40 C the
low-vt load sets the delay steeply over the lower range (band 0 falls from 761 to 541 MHz between
0.3 and 0.6 V), and above about 0.9 V its gate drive (1.455 V less vctrl) is under its threshold,
so the top steps come from the tail alone, which as a low-vt device is near its full current there:
the smallest step is band 7 from 1.1 to 1.2 V (11.9 MHz) and the largest band 0 from 0.4 to 0.5 V
(76.6 MHz). The delay cell is unchanged from run D. The band plan must first bring band 7 at 1.2 V
below 500 MHz at ff 125 C 1.71 V (next entry); the tail can then be set for the cold spread, where
attempt 2's 2 um tail did best. The drawn cells took this path: the band plan of entry 'Range low
end moves with temperature' has a 2.6 um standard-vt tail, and the spread at ss -40 C is recorded
by ``make crossings``.

Range low end missed at ff 125 C 1.71 V
---------------------------------------

With the ring at the ff corner's 1.545 V (the regulator no longer lowers the ring's rail with the
pin), band 7 at 1.2 V runs at 545.2 MHz at ff 125 C 1.71 V against the 500 MHz end of the range
(tune bench, single run). The earlier crossing run had the ring at 5/6 of 1.71 V (1.425 V) and gave
443.1 MHz. A faster cell makes it worse. The bank ratio or its units must change. Mended by the
band plan of entry 'Range low end moves with temperature'.

Tune bench stopped on a settled ring
------------------------------------

With attempt 3 at ff_n40C_1v89, band 5 at 1.0 V still spread 3.56 ps over its last four periods
after the long run, against the 3.24 ps that the bench allows, so the bench exited. Its 20 periods
ran from 1617.4 to 1621.3 ps with no trend: a settled ring read through the 25 ps step. A band that
is still spread after the long run now runs a third time, as long and at half the step; the limit
is unchanged, and a third spread still stops the bench.

Corner keys of the old rails
----------------------------

The tune bench (``FAST_RAIL`` 1.55 V) and the counter and offset benches (1.55 and 1.45 V) told the
corners apart by the ring rail, and the new rails (1.455, 1.5 and 1.545 V) no longer crossed those
keys, so ff ran the tune bench's slow-rail runs and the counter bench ran ss and ff as tt. The keys
are now 1.52 and 1.48 V, and the offset bench takes its operating point from its own runs.

Regulator reference that follows the pin
----------------------------------------

vreg was 5/6 of vdd18 (a third of the pin behind a filter, divided by 0.4), so the ring ran from
1.425 V at 1.71 V. The reference is now a current-mode bandgap of the kit's pnp devices. Its
design failures, all from single ``ldo`` and ``ldo_pm`` runs or from a copy of the bandgap core on
its own (schematic):

- The core's PMOS sources gave 0.5 uA in place of 5 uA (w=4 l=4 at 1.12 V of gate drive, against a
  threshold near 1.04 V). They are w=16 l=2.
- A PMOS-input amplifier at the divided vbe taps could not lift its output to the core's gate, near
  vdd18 less 1 V, and the loop stalled 10 to 50 mV apart. The amplifier has an NMOS low-vt input at
  the vbe nodes with a PMOS mirror load, whose output sits at the core gate's level.
- A trickle pfet of w=0.42 l=20 fell in a model bin with a negative pclm at ss, and ngspice stopped
  at the BSIM parameter check. Two of l=8 in series replace it.
- The first start-up kick (nfet w=0.5 l=1) overshot the reference to 1.17 V, so vreg reached 1.79 V
  through the filter bypass. The kick is weaker than the amplifier (w=0.42 l=4).
- The w=4 bypass switches put 3.7 mV onto vreg when they opened. They are w=1, with 1.5 pF on vref.
- At ss -40 C 1.71 V the reference was 0.6 % short when the bypass opened (1.3 us), which left a
  4 us tail through the filter. The bypass lasts about 2 us (3 pF of delay capacitor).
- Rejection at the 210 mV dropout was 28.5 dB at ss -40 C 1.71 V with 1.18 nF on vreg. Five pass
  devices made it worse and 10 pF from the pass gate to vdd18 did not help. The pass is l=0.35 and
  vreg carries 2.35 nF (34.3 to 40.5 dB), at twice the area of output capacitor.
- With 2.35 nF the phase margin at 0.5 mA at ff 125 C 1.71 V was 44.5 degrees; the Miller
  capacitor went from 2.7 to 3.7 pF (51.2 degrees).
- At ff 125 C the reference amplifier's offset was 2.4 to 2.9 mV, from the DIBL of an l=1 pair with
  unequal drains and the leakage of an l=0.15 off switch on the core's gate. The pair is l=2, its
  load is at the core's current density and the off switch is w=0.42 l=1 (0.4 mV).
- The ldo bench's light-load tone window (14 to 15 us) read the recovery from the 10 us load step as
  ripple at ff 125 C 1.71 V (26.8 dB). Both tone windows now start 5 us after the last load step.

Still open, not a row: at ss 125 C vreg overshoots to about 1.53 V at start-up and is 24.6 mV from
its final value 2.1 us after en (the loop bench's regulator deck settles within 2 mV 1.86 us after
en there); light-load recovery from a 4.5 mA step takes 2 to 2.3 us.

Trim hold against the slip rule
-------------------------------

The first trim hold in mdll_ctrl made ``drift_loses_lock`` end in slip at trim 26 instead of loss
of lock at 31. In the noise-free drift a move is sometimes met by a window back, so the hold
engaged during the drift, a leftover retry flag doubled the release run, and the catch-up after
that hold gave four successive one-sided windows. A move that follows on from the last now resets
the release run, and the window that ends a hold starts no slip count; the case again ends lost at
trim 31 after 1506 cycles (logic bench, RTL around the plant model).

First checks of the drawn cells
-------------------------------

Each cell failed its first DRC or LVS run (``signoff run`` of the drawn delay line's configuration,
drc, lvs and pex only, while drawing).

- dcell: one finger of each secondary pull-up had a floating gate, because the poly bar began
  0.155 um above the diffusion where the finger's own poly stops 0.13 um above it; the bar starts
  0.10 um above. The drawn nwell left notches against the generated pfet wells (nwell.2a); it now
  reaches down to them. The substrate tap sat 0.2 um from the nfet gate contacts (0.235 needed);
  it was lowered, and its implant then stood 0.065 um below the cell, which grew the area figure,
  so the tap was raised again inside the outline.
- injmux: the sel and selb lines in the end columns were 0.13 um apart on metal1, the n tap was
  too near the nwell edge, and the pfet gate contacts too near the turned devices beside them; the
  rows were moved apart. That left the select halves' li links short of their gate contacts, and
  LVS lost the sel gates; the links now start from each row's own y.
- capbank: DRC and LVS passed at once, but the generated p+ implant of the vss tap stood up to
  0.085 um outside the cell; the tap moved inside and the switch row 0.1 um up.

Extracted ring too slow at ss
-----------------------------

The ring of the drawn dcell, injmux and capbank (capacitance only) runs in band 0 at 0.3 V at
595.4 MHz at ss_125C_1v71 against 700, where the schematic with the floor plan's wire gave 782.8
(dline bench, ``signoff sim``). That is 0.67 of the bare schematic ring (887.4 MHz with no wire
between cells), within the 0.45 to 0.8 expected of an extracted ring; the 800 MHz target of the
schematic (``ring.headroom``) was not reached, and the floor plan's estimate (81 um a node) did not
cover the cells' own wire. Extracted wire a net: 7.6 fF on each dcell output, 6.5 fF on the bank's node
(of it 4.9 fF to the bottom plates), 1.35 and 1.4 fF on the mux's ring inputs, 1.8 fF on each mux
output and 1.5 fF on each dcell input gate. Lumping the same loads on the schematic ring gives 599.7
MHz, so the lumps stand for the extraction. With them, the ring's speed is far more sensitive to the
gate nets that the pass gates drive than to the ring nodes: 4.3 to 2.5 fF on each of those nets
gives 593 to 635 MHz, while removing the banks gives only 612 MHz.

Attempts (dline or tune bench at ss_125C_1v71, schematic with the lumped loads unless named):

1. The cells as drawn: 595.4 MHz (extracted).
2. Widths scaled: dcell alone 1.3 and 1.6 times, 630 and 638 MHz; injmux alone 1.6 and 2.2 times,
   625 and 622 MHz; both 1.6 times, 712 MHz. With both scaled, the gate nets at 3 fF and the ring
   nodes at 34 fF (dcell 1.6 times, injmux pass gates 2 times, refbuf drivers 1.6 times), tune gives
   732.7 MHz at ss and band 7 at 1.2 V at 490.1 MHz at ff (limit 500), gain spread 3.03 to 3.48.
   These sizes are not in the product yet, so the schematic keeps the drawn sizes; the scaled
   netlists are not committed.
3. Both cells drawn again at the sizes of attempt 2, in scratch scripts outside the product, with
   the mux outputs above the dcell inputs for abutment and local-interconnect straps on the
   diffusions: DRC and LVS clean against the widened schematic, 5.9 fF on each dcell output and
   1.07 fF on each mux output. The dline bench on them (signoff sim, extracted, the bank as drawn)
   gives 798.2 MHz at ss, 1053.4 at tt and 1414.6 at ff.

Fix: attempt 3 is the product (``cells/dcell.sp``, ``cells/injmux.sp``, ``cells/refbuf.sp`` and
``layout/dcell.tcl``, ``layout/injmux.tcl``). The wider tile moved the floor plan's routes between
cells from 68 to 78 um a node (15.6 fF, Ring floor plan). A design run with wire resistance
extracted as well (parasitics rc, dline bench at ss) gave 681.7 MHz; shorting the resistors of
one group of nets at a time put 47 MHz of dcell's loss on its rails, so metal1 now runs down
dcell's source strips with an mcon every 0.36 um (DRC and LVS clean; 0.4 fF more on each output).
With that the dline bench gives 785.9 MHz at ss with capacitance only and 693.8 MHz with
resistance as well (signoff sim, extracted); the rest of the resistive loss, 31 MHz on dcell's
rails and 25 MHz on the mux's ring inputs, is open (``dline.rc_speed``). Tune at ss and ff before
the straps (signoff sim, extracted): band 0 at 0.3 V at ss 778.6 MHz, band 7 at 1.2 V at ff
491.5 MHz against 500. The wider mux made the sel window late (next entry).


Sel window late with the wider mux
----------------------------------

With the mux of attempt 3 (pass gates twice as wide) the selmargin bench on the extracted delay
line opened sel 69.9 ps before the reference edge at tt and 165.6 ps after it at ss (limit 100
before), with 2 and 3 uninjected windows, where the narrower mux gave 261.3 at tt (run F). The
pass gates and the select inverter put about twice the load on sel, and the counter's sel
pull-up, two 6 um pfets in series, was sized for the first mux. At ss the loop bench then locked
with a period spread of 107.1 ps against 30.

Attempts (signoff sim, selmargin at ss_125C_1v71, extracted delay line, other cells schematic):

1. The sel and early-tap stages of the counter twice as wide, with the reference tap's dummy of the
   late-tap gates to match: sel opens 215.3 ps before the reference at tt, 307.2 at ff and 51.7 at
   ss, with 2 windows uninjected at ss.
2. The sel pull-up three times the first size (18 um), dummy to match: 248.7 at tt, 338.9 at ff,
   112.1 at ss; 1 window uninjected at ss (52.8 ps against 50 in window 4). The loop bench at ss
   then meets every row (period spread 26.3 ps, model within 11.2 %). This is the product.
3. Four times the first size (24 um), with the dummy left at 12 um: 99.7 at ss and 3 windows, a
   run whose taps were not equally loaded; not taken further. Early-tap stage three times as wide
   as well (with the dummy at 12 um): 43.0 at ss, since ph4 itself is then later.

Cause of what is left: at ss the window opens after the secondary reference's edge, which runs one
stage ahead of the reference, so injection only partly removes a late error, and with vctrl held
the error grows from 25 to 53 ps over four windows. Opening the window a tap earlier (ph3 and ph7)
would clear it, but moves the counter's clock and its dummy loads; ``sel_injected`` stayed pending
at ss.

Later, with the tune and loop benches on rings alone (entry 'Rings on one rail read slow') the
loop's lock point at ss moved, and window 4's reference tap came 44.1 ps before ph0 against 50
(``signoff sim signoff/milregmdll.toml selmargin --corner ss_125C_1v71``, extracted delay line,
other cells schematic); run I then met ``sel_injected`` at every corner. The cause above is not
mended and the margin is thin; design review D5 kept it open. Mended by the tap plan of entry
'Sel window after the secondary reference at ss'.


No lock at N = 5 at ff with the wider cells
-------------------------------------------

In run G (the whole run of the wider cells) the model bench's cold start at ff_n40C_1v89 did not
lock at N = 5, so ``lock_time`` has no value there. The wider dcell is faster at every control
voltage, and the bank was not grown with it. This was first read as the pump reaching its
compliance, from a tune bench whose ten rings shared one rail and read band 7 at 1.2 V at
489.7 MHz. With each ring on its own rail (entry 'Rings on one rail read slow') band 7 at 1.2 V
runs at 510.3 MHz, so no band reaches 500 MHz inside 0.3 to 1.2 V and the cause is range (design
review D1); the loop bench's own sweep of the analog top gives 508.6 MHz there. Not mended yet:
the band plan is redone with the range-over-temperature repairs, in the bank's schematic and
layout together (``range_low`` and ``lock_time`` pending at ff).


Offset after trim above 15 ps with the wider cells
--------------------------------------------------

In run G the offset bench left some samples above 15 ps after trim: up to 16.81 ps at tt and
16.76 ps at ss (13.97 at ff), where the first drawing's worst was 14.96 ps (run F); all on the
extracted delay line, other cells schematic. The trim was not the cause: the sampler's own null
sets the trimmed offset (entry 'Sampler null from the edge shapes of its two pairs', design
review D3).


Offset sample stopped by its time-out
-------------------------------------

In run G sample 12 of the offset bench at ff was stopped after the bench's 10 minutes: a sample
of the wider cells takes 5 to 7.6 CPU minutes, and the whole run shares eight cores among more
runs than that. The time-out was first raised to 20 minutes. The lean offset bench (design review
D4, ``doc/offset.rst``) takes 1.0 to 2.0 CPU minutes a sample in run I (53.0 minutes for its 36
samples) against its time-out of 8, and no sample of run I stopped.


Rings on one rail read slow
---------------------------

The tune bench ran the ten rings of a band in one deck behind one 0.5 ohm rail. At ff they draw
about 43 mA, so vreg sagged about 21 mV and every ring read 2 to 4 % slow: band 7 at 1.2 V read
489.7 MHz at ff_n40C_1v89 and met ``range_low``, where the ring on its own rail runs at
510.3 MHz (design review D1). Every bench that needs a ring's frequency now builds its rings with
``milregmdll/ringdeck.py``, one ring a deck, each on its own rail with the regulator's output
capacitance and its mean rail printed. ``range_low`` at ff is pending until the band plan is
redone.


Regulator noise ten times its budget
------------------------------------

``.noise`` of the ldo cell gave 1242, 1294 and 1196 µV rms on vreg from 10 kHz to 50 MHz at tt,
ss and ff (4 mA), and 1340 µV at 10 mA at tt, against a budget of 150 µV (design review D6):
94 % came from the error amplifier's nmos mirror, whose noise the 40 kohm source degeneration
of the input pair magnified. Through the ring's rail sensitivity this gave 4.4 ps rms of the
random-jitter estimate at ss. Fixes, all in ``cells/ldo.sp``:

- an undegenerated input pair of low-vt pfets near weak inversion (160/1), and a long nmos mirror
  (16/8) with 7.5 kohm degeneration, so that the pair's gain sets the noise;
- the reference's filter and the feedback divider in res_high_po. The first quiet reference used
  res_xhigh_po, whose body in the kit's models is a behavioural resistor that ``.noise`` leaves
  silent, so its figure was too good; the divider is compensated with mim capacitors against
  kT/C;
- a filter on the bias of the tail and the second-stage load, since the bias cell's current noise
  reached vreg through them; it is small so that charging it at start-up does not starve ibias,
  and a switch bypasses it while early is high;
- a pass device of eight 1000/0.35 pfets, so that 10 mA (the ring alone draws 7.45 mA in band 0 at
  0.3 V at ff) stays in saturation in the 0.19 V dropout at 1.71 V; the benches and rows run to
  10 mA.

Row ``ldo_noise`` (at most 150 µV, at 10 mA): 98.9, 108.1 and 91.0 µV at tt, ss and ff
(``signoff sim signoff/milregmdll.toml ldo_noise``, schematic), 113 µV at ff 125 C 1.71 V in a
design run; the regulator's part of the estimate fell to 0.42 ps at ss (``doc/noise.rst``).


Regulator start-up slowed by the quiet loop
-------------------------------------------

The low-noise regulator (entry above) settled 1.75 us after en at tt and not within the ldo
bench's 2.4 us window at ss and at ff 125 C 1.71 V (design runs of the ldo bench), and that time
feeds the lock time. Its 28 pF Miller capacitor wound
up while the reference climbed, and the 3 kHz reference filter and the bias filter each had to
charge first. The cell now has a start-up gear: while early is high the loop runs on one branch of
the Miller capacitor alone, four times faster, and a follower holds the idle branch's plate on the
gear branch's so that it joins without a step; a fourth output source charges the reference
filter, the reference kick is weaker, and a low-vt switch bypasses the filter. A gear inverter of
minimum length drew crowbar current on early's slow edge; it is long now. The loop bench's
regulator deck settles in 0.62 to 1.39 us (``regulator_settle``); at ff vreg peaks at 1.602 V for
about 0.1 us during start-up (a design run of the ldo bench).


Hold released before a drift
----------------------------

The trim hold of design review M4 released a held move after a fixed run of one-sided windows.
With the nearer-code rule (design review D3) a drift toward the held code at 0.94 ps/us with the
ss fit failed at 3 of 12 seeds (the trim moved before the drift: the hold let go on chance
windows). The release run now matures: 2 windows for a
young hold, 10 once it has stood 16 windows, 16 and 32 after a retry met back
(``rtl/mdll_ctrl.sv``). The 0.94 ps/us drift passes at all twelve seeds at ss (case
``drift_after_hold_seeds``) and ``trim_hold`` makes 3 moves in 10,000 cycles (``doc/logic.rst``).


Drift after a hold too fast to follow (open)
--------------------------------------------

The logic bench's ``drift_after_hold`` at 3.75 ps/us with the ss fit ends with the trim 3.78 to
4.10 codes behind the null over twelve seeds (limit 2), and the loop then restarts on slip. The
held code's windows are one-sided by chance at a midway null (probability 0.27 a window at ss), so
no release run short enough to follow 0.32 codes a window also keeps the hold that ``trim_hold``
needs. Attempts: 1, the nearer-code hold alone (lag 2.18 codes at the bench's seed); 2, the
maturing release run above (the product); 3, near-miss escalation and a score-based release in a
model of the rule, which worsened ff and tt. The case stays in the bench as a listed miss
(``doc/logic.rst``; pending ``logic.listed_misses``).


Unsettled windows in the lean benches
-------------------------------------

Sizing the benches by a count of cycles (``doc/bench_time.rst``) showed three ways a short window
reads wrong:

- The counted sweeps held vctrl through the 100 ohm of the other decks, which takes about two
  more periods to settle after a step, so a window of seven cycles read part of the step. The hold
  now drives vctrl through 10 ohm and settles within the period.
- Gain runs that changed the skew from cycle to cycle in one run read the pump's charge 1 to 2 %
  larger than runs of one skew each, since a cycle keeps some of the previous cycle's charge; the
  loop bench keeps one skew a run, and the offset bench steps its placements in small steps and
  reads a lock only where the charge is small.
- In the offset bench codes cannot share a train: turning the trim gates on shares their charge
  with the up mirrors' gate (vbp rises 75 mV), and the replica loop has not restored it 30 ns
  later, so the six cycles after a change read -15.2 to 11.6 fC where a fresh train reads
  8.07 fC. Each code has a train of its own.


Sampler null from the edge shapes of its two pairs
--------------------------------------------------

With the nearer-code rule in the search the trimmed offset still followed the sampler's null,
-8.07, -6.45 and -6.60 ps on average at tt, ss and ff (sigma 4.19, 4.05, 4.86; offset bench, 12
samples, commit c9e3567), and one sample at tt kept 15.88 ps. The sampler decides 45 to 140 ps
after the reference crossing, when the refn and fbn devices are off, so it compares refp with fbp
alone and reads the gap between the two pairs' crossing common modes, about 0.3 ps a millivolt;
refbuf's output stage takes srefp on both its pairs, so its edge is sharper (17.1 against
13.1 mV/ps at tt) and crosses about 50 mV higher than a ring node's. The bench's feedback node, a
second refbuf's output, shared the reference's shape and understated the null: with a ring
stage fed by a replayed ring the present circuits gave -16.8 ps at tt and -15.4 at ff (without
mismatch; design runs on a draft of the deck with plain pwl sources, not run again on the
committed bench).

Attempts:

1. The sampler: seven topologies and resizings (a 4x input quad cut its device sigma from 2.9 to
   1.8 ps but not the mean), and chopping its inputs, which does not cancel a shape difference
   that travels with the signal (-7.9 and -6.8 ps chopped).
2. The search: the code nearer the null in the bench and the logic (design review D3), worth up to
   half a step.
3. The reference's edge: a refbuf of three and four ring stages with a ring node's loads matched
   the slope within 4 % but not the crossing (57 to 66 mV high at tt, and a chain of muxed
   stages alternated 0.44, 0.97 and 0.62 V); a ring stage fed from refbuf's outputs did not
   converge to a ring node's edge either (64 mV low at tt, nulls -26.5, -15.7 and -30.1 ps); a
   clock from the early reference pair fired before the crossing; a low-vt nfet clock with a
   driver fired 91 ps late (null -41 ps); RC delays on the sampler's inputs moved the null
   little at tt and ff.
4. The product: the tail clock's pfet and its dummy low-vt 9.5/0.35 (12/0.15 regular before). Its
   gate load slows refp and refn and its earlier trip moves the decision, so the null balances at
   zero skew: +1.01, -1.89 and -0.86 ps without mismatch at tt, ss and ff (a 12 um low-vt pfet
   gave +9.0, +8.3 and +6.2, an 8 um one -2.95 at tt). The 12 samples give a null of -1.10, -2.55
   and -1.50 ps on average (sigma 5.88, 6.65, 5.03: the deck now carries the feedback stage's own
   mismatch) and a worst trimmed offset of 9.25, 13.97 and 8.19 ps.

The shapes still differ (crossing about 0.72 V against 0.77 V, slope about 16 against 13.4 mV/ps
at tt), so the balance is sized, not matched, and was set at N = 7; ``make offset-n5`` holds it at
N = 5 (``doc/offset.rst``). The low-vt pfet has no model at l = 0.15 in the kit; 0.35 is its
shortest length.


Range low end moves with temperature
------------------------------------

At ff 125 C 1.71 V band 7 at 1.2 V ran at 655.2 MHz against at most 500, 28 % faster than at
ff -40 C (511.0), because the bank set only 1.34 of the range (band 0 over band 7 at equal vctrl)
and vctrl alone had to carry process and temperature (``signoff sim`` of the ends bench on the
drawn cells of run K, design review D2). The vctrl loads were not the cause: with standard-vt
loads, off above about 0.7 V, band 7 at 1.2 V at ff 125 C still ran at 621 MHz. At high vctrl the
crossing pair sets the delay, and it weakens when hot.

Design runs screened each attempt on one ring on its own rail at tt, ss and ff and at both
crossings (schematic devices with the first drawing's extracted wiring, bands 0 and 7, vctrl 0.3
to 1.2 V):

1. Standard-vt loads, or low-vt loads at l = 1: the hot band 7 stayed at 621 to 624 MHz, and
   band 0 at ss fell to 614 and 624 MHz.
2. A bank of 3 x 3 um units (ratio 1.6 to 2.0): band 7 at 1.2 V at ff 125 C 506 MHz, but the gain
   spread 4.21 at tt, because the curve within a band kept its spread of 2.4.
3. Longer loads (l 0.5 to 1) with that bank: flatter within a band only with a slower band 0
   (ss -40 C at 0.3 V, 620 to 694 MHz against 700).
4. The product: a standard-vt crossing tail of 2.6 um, which flattens the curve within a band to
   about 2.0, loads of 16/0.35 low-vt, and units of 3.2 x 3.2 um with switches of 1.25, 2.5 and
   5 um (bank ratio 1.75 at 0.3 V to 1.99 at 1.2 V at tt). Drawn and extracted, it meets the
   range at every corner and at both crossings (ends bench; band 7 at 1.2 V at ff 125 C
   452.5 MHz, band 0 at 0.3 V no lower than 777.3 MHz at ss 125 C) with the gain spread at 3.29,
   3.35 and 3.07 (tune, tt, ss and ff).

The curve is still steeper at -40 C on slow devices (band 7 at 1.2 V at ss -40 C runs at
129.9 MHz), so the gain spread at the crossings is larger than at the corners (``make crossings``).


Capacitor bank of larger units against the metal rules
------------------------------------------------------

The first drawing of the 3.2 um units kept the 0.3 um gap between the two columns and broke the
0.4 um metal3 spacing that plates wider than 3 um need (m3.3cd in the kit's KLayout deck,
met3.3d in Magic); the gap is 0.4 um. Cutting the generator's top gate contacts from the wider
switches also cut the odd gates' end caps to 0.11 um (poly.8); the end caps are kept whole. The
switches, 8.75 um in all, no longer fit on their sides below the units and stand upright in
fingers of 1.25 um, one a unit.


Sel window after the secondary reference at ss
----------------------------------------------

On the drawn cells the period spread at ss rose from 13.0 ps (run E, schematic) to 26.1 ps, with
the same mean period by position in every window: 1443.6, 1426.5, 1425.4, 1417.5, 1419.5,
1430.0 and 1437.6 ps, a pattern of 15.0 ps (loop bench at ss on the circuits of run K, design
review D5). The counter was clocked from ph1 and formed sel from ph4 and ph0; its enable reached
the early-tap stage only about 25 ps before ph4, so sel opened about 133 ps before the feedback
edge, after the secondary reference's edge, and closed after out3_n's fall, which delayed the
secondary input in the injected cycle. vctrl ripple and the rail current's change over the window
account for about 1 ps each.

Fix: the counter clocked from ph0, sel opened by ph3 and closed by ph7, an eighth of a period
earlier; ph0 sits high while align stops the ring, so the counter holds bit1 under align and bit0
comes N - 1 clock edges after the launch. reftap's dummy copies the counter's clock gates on ph0.
With this the ss loop gave a period spread of 12.84 ps and a pattern of 6.00 ps (design run before
the next entry's fix).


Stray sel pulse from a wider enable pull-up
-------------------------------------------

Doubling the counter's enable pull-up (to open sel after ph3 without waiting on enable) slowed
enable's fall through its 0.42 um pull-down, so enable fell 93 to 116 ps after the next early-tap
rise; in the loop bench's first carry deck at ss this made a full second sel pulse (peak 1.19 V),
where selmargin and the closed loop showed only 0.10 V. Enable must fall before the early tap
rises: bit0's enable pull-down is 1.68 um, its fall leads by 140 to 163 ps, and the same carry deck
shows no pulse (peak 0.058 V).


Drift after a hold with the lower jitter of the band plan (open)
----------------------------------------------------------------

With the logic bench's fits taken from the band plan's model bench (``signoff sim`` of the model
at each corner on commit 375adaa), ``drift_after_hold`` at 0.94 ps/us and
``drift_after_hold_seeds`` failed: at seeds 11 and 5 the trim moved off its hold just before the
drift, so it was not held for the 1500 cycles the case asks. The lag behind the drift itself stayed
within 0.88 to 1.56 codes. Cause: the fits' jitter fell (1.04 to 0.79 ps at ss), and with the
held code half a step from a midway null a window is one-sided toward the held move by chance in
72 % of windows against 27 % before, so the release run of 10 comes about once in 92 windows.
Following 0.94 ps/us within 2 codes needs a release run of about 16 windows or fewer, and that run
also comes by chance at this jitter. Attempts, all in the bench's harness at ss over seeds 1 to 24:
1, the fits as they are (7 of 24 seeds fail); 2, a level-1 release run of 16 (3 fail, one at a lag
of 2.00); 3, a run of 13 (3 fail). Neither variant was taken; the two cases stay in the bench as
listed misses (``doc/logic.rst``; pending ``logic.listed_misses``). A trim step nearer the jitter
with the reach kept (about 2 ps at ff, an estimate, not a design run) would lower the chance runs.


Sampler null still sets the trimmed offset on the band plan (open)
------------------------------------------------------------------

On the band plan's cells sample 1 of the offset bench at ss trimmed to 15.38 ps (null +13.95 ps;
``signoff sim`` of the offset bench on commit 375adaa, four samples a corner). Cause, from that
sample's train deck with one cell's mismatch zeroed at a time (a copy of the kit's model whose
mismatch term is multiplied by zero but still drawn, so the draws keep their order; the run
folder's ``.spiceinit`` must be in the working directory, or ngspice takes another compatibility
mode and the null reads 2.6 ps): the sampler's input quad moves the null by -6.8 ps (its fbp device
alone -6.0), the whole sampler by about -10.7, refbuf by -4.1 and the feedback stage by -3.7; the
latch, the clock, the tap buffers and the detector move it by nothing. The sampler decides 90 to
160 ps after the reference crossing, when refn and fbn are below threshold and refp and fbp are
near their tops (1.5 to 2.5 mV/ps against 6 at the crossing), so mismatch of devices and of the
two halves' edges turns into skew at 0.5 to 1 ps a millivolt.

Attempts: 1, the tail clock pfet at 9.0 um (worst ss 22.72, ff 18.34 ps of 12 samples); 2, an
input quad of 6/0.3 (commit 78a9b40): null sigma 6.34, 7.18 and 7.10 ps at tt, ss and ff, worst
trimmed 12.19, 21.79 and 18.64 ps, the nominal null at ff 6 ps below tt and ss, and out4 about
7.5 fF a side heavier, so it was reverted. Clock pfets of 11.5 to 16 um, a longer clock nfet and a
tail of 8 um moved sample 1's mismatch term from 17.1 ps down to 13.7 ps at most, only by moving the
nominal null by up to 21 ps. Attempt 3 (branch h/samp3, commit 4288d04, not taken): each pair on
its own tail, a 0.42/2 trickle tail beside a 2/0.15 clocked tail each, and precharge gated by refp,
so that a pair that has switched gives its side its tail's current whatever its levels. Nulls
without mismatch of +6.40, +8.51 and -1.86 ps at tt, ss and ff; four samples at ss and ff gave null
means of 13.46 and 3.97 ps and sigmas of 4.51 and 1.82 ps (four samples settle no sigma), and ss
sample 3 trimmed to 19.33 ps. No stack gated by refp, refn, fbp or fbn conducts at the crossing on
the 1.455 V rail at ss (both pairs cross near 0.77 V), so no window centred on the crossing can be
built from the sampler's ports; the trickle tails also draw 23 to 62 uA while the reference is low.
Still open: a way to centre the separate-tail sampler's nulls at every corner, and 12 samples to
settle its sigma.


Period spread at ff at N = 5 and 6 (open)
-----------------------------------------

``make loop-n`` on the band plan (commit 0afc21d, ``doc/loop_n5_n6.rst``) gave a period spread at
ff of 38.9 ps at N = 5 and 30.3 ps at N = 6, against 30; the injected position holds the long
period (1999.3, 1997.1, 1992.6, 1986.2, 2024.8 ps by position at N = 5). With sel opened by ph3 and
closed by ph7 the late tap sits an eighth of a period before the edge, which grows with the period,
while the select path's delay does not: a scratch selmargin at N = 5 gave sel_close 293, 210 and
116 ps at ss, tt and ff, and the loop's pattern follows it (4.6, 13.1 and 24.8 ps); this is a
correlation, not yet shown by moving the window. A scratch copy with the late tap on ph0 did not
move the close, since sel is ph3's and falls as ph7 rises, and broke the loop (spread 101.6 ps at
ff). Not mended: sel's taps chosen by N, or a window set by ph3 and reset by ph0.


Ring latched in common mode at power-up
---------------------------------------

Powered up from zero with no initial condition and driven by the logic's own sequence
(``coldstart`` bench, extracted delay line, other cells schematic, design runs of ``signoff sim``
on commit d33c848, whose RTL is that of commit 069e7d0), the ring never ran. Stages one and three
settled with both outputs near the rail (1.44 to 1.52 V) and stages two and four with both at 0.06
to 0.23 V, and ph0 did not rise once in the first 16 cycles of the first band-search window at tt,
ss and ff, at ss -40 C and at ff 125 C 1.71 V. Four pseudo-differential stages make an even number
of common-mode inversions, so the common-mode state is a latch, and the cross-coupled pairs, each
behind its own vctrl tail, have too little differential gain to leave it while sel is closed. The
start entered stop past its align pulse, so nothing launched the ring before the band search. With
the plant holding the ring stopped until an align (commit d250729) the logic bench failed 24 of 33
cases: every cold start searched down to band 0 on empty windows and ended with band_err. The
benches had not shown it, because every transistor bench launched the ring with align held from
time zero or from an initial condition, and the plant ran the ring from the bias settle time.

Fix (commit 70573fa): the start enters stop at phase 0, so align holds sel open for two reference
cycles and its fall launches the ring before band 4 is set; every reset passes the same pulse, and
the cold start is not counted as a restart. On commit 35dbe48 the bench counted 83, 68 and 109 ph0
rises at tt, ss and ff, 46 at ss -40 C and 125 at ff 125 C 1.71 V (design runs, as above), and the
logic bench gave failures = 0 with three listed misses. A delay cell that cannot hold the
common-mode state was not tried, since the launch leaves the ring, its dual-delay path, the mux and
the bank as they are.


Regulator bypass not re-armed after a short power-down
------------------------------------------------------

With the pin held and en low for 3 us, vreg was still outside 1.455 to 1.545 V at the end of the
``ldo_rearm`` bench's window at tt, ss and ss -40 C 1.71 V (1.410, 1.422 and 0.852 V 6 us after
en returned; 0.46 us at ff; design runs on commit 5cbcc56, bias cell feeding, 750 ohm load). The
bypass delay (1.5 Mohm into 3 pF) emptied only back through its resistor while en was low, so its
node still sat at 0.70 to 0.72 V when en returned and the bypass opened again about 0.4 us later,
before vref had recovered; vref then came back through the 16 Mohm reference filter (about 48 us).
Every regulator bench had started from a cold pin with empty capacitors.

Fix (commit d79c596): an nfet (w=1 l=0.15) gated by enable_n empties the delay within 10 to 20 ns
of en falling, so every return of en gets the whole bypass and the start-up gear; the logic's
shortest en low is 20 ns (two edges of the reset synchroniser). Row ``ldo_rearm`` reads 0.54, 0.89
and 0.48 us at tt, ss and ff, 0.74 at ss -40 C 1.71 V and 0.53 at ff 125 C 1.71 V; row
``ldo_rearm_short`` (en low 20 ns) 0.20, 0.27 and 1.51 us, 0.38 and 0.25 (design runs on commit
d79c596). Copies of the bench with one power-down of 5 ns to 30 us gave at most 1.58 us (ff, 40
ns). At ff the 20 ns reset lifts vreg to 1.83 V for 0.45 us and then drops it to 1.38 V (design run
on commit d79c596): bgout overshoots to 0.88 V as the reference restarts, and the re-armed bypass
passes it to vref. The circuit of commit 5cbcc56 took 2.03 us at ff after the same reset (a design
run of the present bench). The ``ldo_pm`` deck hints the delay node at the pin (``.nodeset``), since
with the added nfet its operating point at ss with 10 mA fell back to a transient start with no loop
gain.
