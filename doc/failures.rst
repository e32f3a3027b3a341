Design failures
===============

Each entry gives what failed, its cause and its fix. Figures of fixed entries are from
schematic runs of the decks named in the entry (through ``signoff sim``, or the loop bench's own
decks run by hand on the same corner files), made while the fault was open, at the typical corner
unless the entry says otherwise. Figures of the open entries are from the clean-clone CI run of
commit a100c3c (schematic), except the tap buffer and sel delays, which come from the ring,
counter and selmargin benches run while designing (schematic).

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

No lock at ss (open)
--------------------

At ss_125C_1v71 the closed loop does not lock. The tap buffers (about 430 ps) and the sel gate
put sel about 600 ps behind the ring nodes, so with the early tap ph5 every window opens after the
reference edge (``sel_open`` -495 ps) and the reference is never injected. The early tap cannot
move to ph4, which a stopped ring holds low. A faster path from the ring nodes to sel, or faster
tap buffers, is needed. The row stands in ``signoff/pending``.

First windows after align miss the reference (open)
---------------------------------------------------

The counter's hold register keeps sel open until the first clk edge of the launched ring, about
940 ps after the launching edge at typical (``launch_sel_close_ps`` of the selmargin bench), longer than half a ring period. The ring's first cycle
is stretched and the first window after align comes late (``sel_open`` -120 ps at typical). At
typical and ff the loop still locks once the error has drifted into a window, but the first
compared error is 628 and 266 ps instead of the 150 ps that the bench sets, and the run is no
clean phase step for the model comparison. It stands in ``signoff/pending``.

The injected cycle differs from the free-running ones (open)
------------------------------------------------------------

In lock at typical the ph0 period that contains the injected edge is about 58 ps longer and the
one before it about 20 ps shorter than the other five (1481 and 1403 against 1422 ps), and the
output period spread is 26.4 ps at typical and 38.6 ps at ff against 30.
During injection both input pairs of stage one take the reference at once, so the stage loses the
lead of its secondary pair. The plan's budget for this mux asymmetry is 8 ps.
