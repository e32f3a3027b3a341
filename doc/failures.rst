Design failures
===============

Each entry gives what failed, its cause and its fix. Figures are from schematic runs at the
typical corner unless the entry says otherwise.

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
