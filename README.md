# milregmdll

milregmdll is a multiplying delay-locked loop with its own 1.5 V regulator, built on SKY130 as the
core-clock IP of a many-core processor. It multiplies a 100 MHz reference by N = 5, 6 or 7 to give
500, 600 or 700 MHz from a 1.8 V ±5 % supply over -40 to 125 °C. A four-stage pseudo-differential
ring with a dual-delay path runs at N times the reference. Every N ring cycles a counter opens the
injection mux in stage one and the reference edge replaces the ring's own edge, so ring phase noise
is reset each reference cycle. The reference reaches the mux through two replica ring stages, so
the injected edge has a ring edge's shape and stage one's secondary pair gets it one stage early,
as it gets a ring edge. A phase-frequency detector compares the reference with the ring edge that
it replaces, and a charge pump and a single capacitor set the control voltage until the two
coincide. A differential sampler ahead of the tap buffers votes on the same two edges for the
pump's offset trim. The control logic `mdll_ctrl` starts the blocks, searches the band, acquires frequency,
realigns the ring, trims the pump and watches lock.

```
 ref_in -> refbuf (receiver, replica stage -> srefp, replica stage -> refp) -> injmux -> dcell1 .. dcell4 -+
                   |        |                                                ^ sel                        |
                   |        +-> bbsampler (refp, fbn against refn, fbp) -> early  +-- fb (out4_n) <-------+
                   +-> tapbuf -> pfd <- tapbuf <- fb                                                      |
                   |            +-> cpump (level shifters, trim, acquisition) -> lfilter (vctrl, 4.6 pF)   |
 tspc_counter <- taps ph1, ph4, ph0 and stage one (launch latch) <---------------------------------------+
   +-> sel, fbwin, div                                                                                    |
 outbuf <- tapbuf (ph4) <--------------------------------------------------------------------------------+
   +-> clk_out (300 fF)             bias -> cpump, ldo, lfilter (vmid)
 mdll_ctrl (rtl/, reference clock, Gray div counter): band, trim, nsel, align, inj_en, cp_en, preset, acq <- div, early
 ldo: vdd18 -> vreg = 1.5 V from a bandgap (not yet feeding the ring: the loop runs from the bench rail vring)
```

## Results

Every figure comes from the schematic (no layout is drawn yet) or from the loop model fitted to it,
as the table says, and was made by run (D): `.ci/run` (`make check`: unit tests, then
`signoff run` of the whole configuration) on a clean clone of commit 336658b, with an empty HOME
and the shared lock beside it, on 2026-12-22. It ended `SIGNOFF OPEN` in 2287 s on this machine's
8 cores, with 400 unit tests passed. Run (C), the same command on commit 3fd6e09, whose tune
bench ran 50 steps a period and three settling cycles, gave the same figures in every row but the
tune rows and ended in 2536 s. Later commits change only documents, the plots, the crossing script with its make target and
tests, `signoff/pending`, and the tune bench's second run of a band whose last periods have not
settled, a path that run (D) did not take (its code stopped the bench there). Rows that are not met, and every part of the specification
not built yet, stand with their reasons in `signoff/pending`.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Source, bench | Status |
|---|---|---|---|---|---|---|
| range_low | at most 500 MHz | 318.8 | 252.3 | 430.6 | schematic, tune | met |
| range_high | at least 700 MHz | 967.9 | 705.2 | 1335.7 | schematic, tune | met |
| band_overlap | at least 10 % | 89.6 | 84.9 | 92.3 | schematic, tune | met |
| monotonic, wrong steps | 0 | 0 | 0 | 0 | schematic, tune | met |
| gain_spread | at most 4 | 3.71 | 3.57 | 3.36 | schematic, tune | met |
| lock_typical, lock_corners, detector error, last 10 cycles | at most 50 ps | 3.30 | 3.76 | 3.87 | schematic, loop | met |
| lock_start, error at the first compared edge | at least 100 ps | 162.4 | 423.8 | 170.6 | schematic, loop | met; at ss grown from a set 150 ps (pending `loop.ss_start`) |
| lock_settled, vctrl drift, last 10 cycles | at most 5 mV | 0.082 | 0.175 | 0.122 | schematic, loop | met |
| period_spread, last 20 cycles | at most 30 ps | 8.2 | 9.5 | 9.2 | schematic, loop | met |
| power at 700 MHz, analog plus the logic's 1.0 mW budget | at most 12 mW | 7.17 | 8.41 | 9.62 | schematic, loop | met (judged at tt) |
| model_agreement, phase step | at most 20 % | 5.4 | 21.8 | 4.4 | schematic and model, loop | pending (ss) |
| bandwidth_low, every lock point the band search can leave | at least 1 MHz | 3.15 | 1.21 | 4.12 | model, model | met |
| bandwidth_high (same) | at most 8 MHz | 4.65 | 3.14 | 6.13 | model, model | met |
| lock_time, cold start, worst of N = 5, 6, 7 | at most 20 us | 10.9 | 12.47 | 12.39 | model with the RTL logic, model | met |
| random_jitter, 10 kHz to 50 MHz at 700 MHz (estimate) | at most 8 ps (stretch 6) | 0.43 | 0.51 | 0.37 | model, model | met (judged at ss) |
| offset_trimmed, worst of 12 samples | at most 15 ps | 34.3 | 36.4 | 22.3 | schematic, offset | pending |
| trim_reach, 3 sigma of untrimmed over reach | -1 to 1 | -1.28 | -1.58 | -0.96 | schematic, offset | pending |
| logic_failures, logic_cases, logic_reset | 0, at least 6, 0 | 0, 23, 0 | | | RTL and plant model, logic | met |
| supply_jitter; flow rows | | | | | | not built, pending |
| div_count, injection off, every band | 0 | 0 | 0 | 0 | schematic, model | met |
| loop_cap, loop capacitor | 3.5 to 5.5 pF | 4.59 | 5.15 | 4.06 | schematic, lfilter | met |
| sel_open, against the reference edge | at least 100 ps | 280 | 165 | 352 | schematic, selmargin | met |
| sel_close | at least 100 ps | 373 | 465 | 310 | schematic, selmargin | met |
| sel_injected, uninjected windows | 0 | 0 | 0 | 0 | schematic, selmargin | met |
| align_stop; window count at N = 7 | 0; 7 | 0; 7 | 0; 7 | 0; 7 | schematic, selmargin | met |
| ldo_rejection, 20 MHz tone | at least 30 dB | 33.8 | 32.7 | 34.5 | schematic, ldo | met |
| ldo phase margin, 0.5 and 5 mA | at least 45 deg | 61.7, 75.4 | 63.7, 77.0 | 59.3, 74.0 | schematic, ldo_pm | met |

The three planted faults (`tests/faults/`) were each caught in run (D): the quarter loop
capacitor by loop_cap, the band bit set from the wrong sign by logic_failures, and the slipped
Miller capacitor of the regulator by ldo_margin_light. The rows from div_count on are the
project's own, from the design review and the architecture's budgets. Random jitter is an
estimate from .noise of the delay cell and pump and the impulse sensitivity of the ring,
propagated through the loop model (`doc/noise.rst`); ngspice's devices are silent in transient.

The loop bench compares the transistors' phase step with the model fitted at the corner: the
band's ring table, the pump's charge against detector error up to +-400 ps (detector and pump,
trimmed, vctrl held at the lock point), and the error that injection leaves into the next cycle,
read from four decks of the analog top with the pump off and vctrl held where the free ring
drifts 40 and 150 ps a cycle late and early. The model starts from the transistors' first
compared error and vctrl, and takes their settled error as its offset, for the carry as well. At ss injection leaves 60 to 83 % of a late error, and the model comes
within 21.8 % (Design failures, 'Late start error grows at ss'). The loop decks run at the ring
sweep's 20 ps step, so that the ring runs at its table's frequency; against the 7 ps step of the
earlier whole runs, lock errors read 3.3 to 3.9 ps instead of 0.7 to 3.1 and period spreads
moved by at most 2.7 ps.

At typical the loop locks in band 1 at vctrl 0.730 V with trim code 13, an effective pump current
of 115 uA on 4.59 pF and a loop gain of 0.200 per cycle; the regulator settles 1.72 us after en.
The ring reaches 705.2 MHz at ss in band 0 at 0.3 V with the floor plan's wire loads
(`doc/floorplan.rst`), short of the 800 MHz that an extracted ring needs; the ring rows are
schematic figures and an extracted ring is expected to run slower. At N = 5 and 6 the closed
transistor loop meets every loop row at every corner (`doc/loop_n5_n6.rst`, runs of `make loop-n`
on commit d685e4c, whose circuits and loop bench run (D) shares). At the corner crossings
(`make crossings`, schematic, outside the whole run) ff 125 C 1.71 V meets every tune, selmargin
and loop row, while at ss -40 C 1.71 V band 0 reaches only 685.6 MHz, the gain spread is 6.99 and
the loop cannot lock (pending `corners.crossings` and `ring.headroom`).

Bench time in run (D), from `scripts/bench_cpu.py`: minutes of each bench's ngspice runs, summed
over the corners and samples; CPU time where the bench records it (tune, loop, model, selmargin),
else each deck's time from start to log on one thread (offset).

| Bench | tune | offset | loop | model | selmargin | ldo, ldo_pm, lfilter, logic |
|---|---|---|---|---|---|---|
| Minutes | 51.9 | 102.9 | 51.4 | 69.6 | 14.8 | under 2 |

signoff runs eight jobs at a time in the order of the specification's rows: tune, loop, the 36
offset samples, then the model bench, which runs three ngspice runs at a time because it starts
last and sets the end of the run. The whole run took 2287 s (38 minutes) against the 30 minutes budgeted for it (pending `ci.time`); run (A) took 3076 s with the loop decks at 7 ps and the model bench on one run at a time, and run (C) 2536 s with the longer tune runs.

![lock transient](doc/lock_transient.png)

`doc/lock_transient.png` is written by `scripts/plot_lock.py` from the `lock.csv` of the tt loop
run in run (D) (schematic). It shows the per-cycle detector error of the transistor run from the first
cycle with the pump on, the model started from the same error, and vctrl before each reference
edge.

![tuning curves](doc/tuning_curves.png)

`doc/tuning_curves.png` is written by `scripts/plot_tuning.py` from the tune runs of run (D):
every band at every corner against vctrl (schematic).

## Commands

The main job closes the loop on transistors at the typical corner and plots the lock transient
(per-cycle detector error and vctrl) to `doc/lock_transient.png`:

    make lock

The test command runs the unit tests and then the whole sign-off run:

    make check

Both build their own Python environment in `build/venv` on first use (numpy, scipy, matplotlib,
pytest, cocotb from the package registry), so a fresh clone with an empty HOME needs nothing
else. They need `signoff`, the project's sign-off tool, installed on the machine, together with
ngspice, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`, and CI
accepts it at this stage of the work. `.ci/run` installs Icarus Verilog from the system's packages
if it is missing and runs `make check`.

| Target | Does |
|---|---|
| `make loop-n` | closed transistor loop at N = 5 and 6 at every corner, outside the whole run; writes `doc/loop_n5_n6.rst` |
| `make tune` | tuning curves at the typical corner |
| `make offset-n5` | offset bench at the N = 5 lock point at every corner, 12 samples, outside the whole run (`doc/offset.rst`) |
| `make crossings` | tune, selmargin, the closed loop, ldo and ldo_pm at ss -40 C and ff 125 C, both at 1.71 V, by `signoff sim --at` with signoff's own corner headers (vring stays the corner's), outside the whole run; `scripts/crossing.py` prints each crossing's rows and fails on a failed bench or a missing file |

## Analog top

`blocks/mdll.sp` holds every analog block but the regulator, which has its own bench until it
feeds the ring. The benches drive the logic inputs through 1 kohm from sources with real edges.

| Port | Direction | Level | Function |
|---|---|---|---|
| ref_in | in | vdd18 | 100 MHz reference |
| clk_out | out | vdd18 | output clock, 300 fF load |
| early | out | vreg | sampler vote, feedback edge before the reference at the mux |
| div | out | vreg | ring divided by N, for the band search |
| b0, b1, b2 | in | vdd18 | band code, 0 fastest |
| t0 .. t4 | in | vdd18 | pump trim code, 16 nominal, about 4.1 ps a code |
| nsel0, nsel1 | in | vdd18 | 00 for N = 5, nsel0 for 6, nsel1 for 7 |
| align | in | vdd18 | holds sel open and the count in its window state |
| inj_en | in | vdd18 | injection and detector window on; moved only while align is high |
| cp_en | in | vdd18 | detector drives the pump |
| preset | in | vdd18 | vctrl to vmid |
| acq_up, acq_dn | in | vdd18 | acquisition current 3 I_cp / 32, 10 to 15 mV a cycle |
| en | in | vdd18 | bias enable |
| vctrl | inout | analog | control voltage, 0.3 to 1.2 V |
| ibias_ldo | out | analog | 10 uA sink for the regulator |
| vreg | supply | 1.5 V | ring rail (the bench rail vring until the regulator feeds it) |
| vdd18, vss | supply | 1.8 V | pin supply and ground |

Ports that the plan's block table lacks: refbuf has `ref_in refp refn srefp srefn vctrl b0 b1 b2
vreg vss` (its two replica stages follow the ring's vctrl and band), injmux takes `srefp srefn` for
stage one's secondary pair, tspc_counter takes `inj_en` and `start` (stage one's raw node out1_p,
which releases sel after align through a set-reset latch), and the ring brings out `out1_p`,
`out4_n` and `out4_p`. A ring node carries a sense load only where it or its partner node has a
real one: the sampler's inputs on out4_n and out4_p, and the counter's start input (minimum size)
on out1_p with its copy on out1_n (`doc/floorplan.rst`). The sampler is `bbsampler refp refn fbp
fbn early vreg vss`, with refp and fbn on one side of its sense amplifier and refn and fbp on the
other, clocked from refn. The counter is clocked from ph1 and forms sel from ph4 and ph0; reftap
carries a dummy of the counter's late-tap gates, so the detector's two inputs are equally loaded.

## Control logic

`mdll_ctrl` (`rtl/`) is synthesisable SystemVerilog on the reference clock, with a Gray-coded
div counter in the div domain and two-flop synchronisers. `doc/logic.rst` gives its ports, its
sequence and the fit format of its bench. Its register block:

| Addr | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0x0 | n | [2:0] | 5 | N (5, 6 or 7); a new N restarts at band search |
| 0x1 | control | [0] hold, [1] restart, [2] clear | 0 | park, restart at band search, clear sticky flags |
| 0x2 | status | [0] lock, [1] band_err, [2] lost, [3] slip, [7:4] state | 0 | |
| 0x3 | band | [2:0] | 0 | band in use |
| 0x4 | trim | [4:0] | 16 | trim code in use |
| 0x5, 0x6 | count | [8:0] | 0 | div edges in the last 64-cycle window |
| 0x7 | votes | [5:0] | 0 | early votes in the last 32-vote window |
| 0x8 | restarts | [7:0] | 0 | restarts at band search, saturating |
| 0x9 | windows | [7:0] | 0 | count windows finished |

The `logic` bench runs it in Icarus under cocotb around the edge-by-edge plant model
(`milregmdll/plant.py`, built on `milregmdll/model.py`), self-checking, and the reset test fails on
any unknown output. Its corner fits `tests/cases/logic_fit_tt.json`, `_ss` and `_ff` are the model
bench's fits (schematic), written by `scripts/save_fits.py`; each file's note names its run.
`logic_fit_weak_acquisition.json` is synthetic and says so, for a unit test of the acquisition.
In lock the trim holds a code once a move has been met by a window back, so that it does not dither
between two codes when the null lies between them (`doc/logic.rst`, 'Trim hold in lock'); the row
`trim_hold` counts the moves in 10,000 cycles with the ss fit and the null halfway between codes.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each leaf block |
| `blocks/` | levels above the leaves: `ring` and the analog top `mdll` |
| `rtl/` | the control logic `mdll_ctrl` |
| `benches/` | ngspice decks, the Python command benches (`tune`, `model`, `loop`, `selmargin`, `offset`, `logic`) and the cocotb bench `benches/logic/` |
| `milregmdll/` | Python: ngspice runs and raw files, measurements, the analog-top decks and block characterisation that the benches share (`top.py`), the loop model, the plant for the logic bench, the noise estimate |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | design review, design failures, floor plan, logic, offset bench, noise method, plots |
| `scripts/` | plot and report helpers, the crossing reader and the results table |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
