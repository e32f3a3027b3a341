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

Every figure comes from the schematic (no layout is drawn yet), from the loop model fitted to it,
or from the RTL around the plant model, as the Source column says. All were made by run (E):
`.ci/run` (`make check`: unit tests, then `signoff run` of the whole configuration) on a clean
clone of commit defc3b3, with an empty HOME and the shared lock beside it, on 2026-12-23. It ended
`SIGNOFF OPEN` in 2132 s on this machine's 8 cores, with 467 unit tests passed, 35 of 41 spec items
met and the three planted faults caught. The open items are the supply-jitter row and the five
flow rows, whose benches are not built. Later commits change only documents, the plots, the
results-table script and its tests, and `signoff/pending`. The table below is written by
`scripts/results_table.py` from run (E)'s `spec/values.csv`; a row's Status is `pending` where
`signoff/pending` lists it, and `met` otherwise, since run (E) ended `SIGNOFF OPEN`. Rows that are
not met, and every part of the specification not built yet, stand with their reasons in
`signoff/pending`.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Figure | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 500 MHz | 328.1 | 272.8 | 418.5 | tune.f_low_mhz | schematic | met |
| range_high | at least 700 MHz | 1007 | 758.4 | 1346 | tune.f_high_mhz | schematic | met |
| band_overlap | at least 10 % | 88.8 | 83.3 | 92 | tune.overlap_min_pct | schematic | met |
| monotonic | at most 0 | 0 | 0 | 0 | tune.wrong_steps | schematic | met |
| gain_spread | at most 4 | 3.761 | 3.308 | 3.771 | tune.gain_spread | schematic | met |
| period_spread | at most 30 ps | 12.99 | 12.99 | 11.92 | loop.period_spread_ps | schematic | met |
| lock_typical | at most 50 ps | 0.9285 |  |  | loop.lock_error_ps | schematic | met |
| lock_corners | at most 50 ps | 0.9285 | 0.308 | 3.541 | loop.lock_error_ps | schematic | met |
| lock_start | at least 100 ps | 161.4 | 168.7 | 168.3 | loop.start_error_ps | schematic | met |
| lock_settled | at most 5 mV | 0.04916 | 0.1202 | 0.2586 | loop.vctrl_drift_mv | schematic | met |
| offset_trimmed | at most 15 ps | 10.81 | 9.461 | 8.844 | offset.trimmed_ps | schematic | met |
| trim_reach | at least -1, at most 1 | -0.8812 to 0.8578 | -0.7882 to 0.8688 | -0.7467 to 0.871 | offset.untrimmed_share | schematic | met |
| supply_jitter | at most 40 ps | not measured | not measured | not measured | ripple.tie_pp_ps |  | pending |
| supply_jitter_stretch | at most 20 ps | not measured | not measured | not measured | ripple.tie_pp_ps |  | stretch, gates nothing |
| random_jitter | at most 8 ps |  | 0.5364 |  | model.rj_rms_ps | model fitted to the schematic | met |
| random_jitter_stretch | at most 6 ps |  | 0.5364 |  | model.rj_rms_ps | model fitted to the schematic | stretch, gates nothing |
| lock_time | at most 20 us | 11.63 | 11.65 | 12.55 | model.lock_time_us | model fitted to the schematic | met |
| bandwidth_low | at least 1 MHz | 3.352 | 1.205 | 4.186 | model.bw_min_mhz | model fitted to the schematic | met |
| bandwidth_high | at most 8 MHz | 4.89 | 3.306 | 6.547 | model.bw_max_mhz | model fitted to the schematic | met |
| model_agreement | at most 20 % | 3.561 | 2.992 | 3.975 | loop.step_error_pct | schematic and model | met |
| power | at most 12 mW | 6.803 |  |  | loop.power_mw | schematic | met |
| vreg_low | at least 1.455 V | 1.506 | 1.493 | 1.5 | ldo.vreg_min_v | schematic | met |
| vreg_high | at most 1.545 V | 1.51 | 1.512 | 1.502 | ldo.vreg_max_v | schematic | met |
| logic_failures | at most 0 | 0 |  |  | logic.failures | RTL and plant model | met |
| logic_cases | at least 6 | 27 |  |  | logic.cases | RTL and plant model | met |
| logic_reset | at most 0 | 0 |  |  | logic.unknown_outputs | RTL and plant model | met |
| flow_setup | at least 0 ns | not measured |  |  | flow.setup_slack_ns |  | pending |
| flow_hold | at least 0 ns | not measured |  |  | flow.hold_slack_ns |  | pending |
| flow_route | at most 0 | not measured |  |  | flow.route_violations |  | pending |
| flow_derate | at least 5 % | not measured |  |  | flow.derate_pct |  | pending |
| flow_period | at most 10 ns | not measured |  |  | flow.period_ns |  | pending |
| div_count | at most 0 | 0 | 0 | 0 | model.div_count_error | schematic | met |
| loop_cap | at least 3.5, at most 5.5 pF | 4.589 | 5.152 | 4.056 | lfilter.c_loop_pf | schematic | met |
| ldo_rejection | at least 30 dB | 40.01 | 34.61 | 40.52 | ldo.rejection_db | schematic | met |
| ldo_margin_light | at least 45 deg | 60.89 | 62.83 | 58.26 | ldo_pm.pm_light_deg | schematic | met |
| ldo_margin_heavy | at least 45 deg | 80.84 | 85.14 | 79.39 | ldo_pm.pm_heavy_deg | schematic | met |
| sel_open | at least 100 ps | 277.7 | 207.1 | 332.6 | selmargin.sel_open_margin_ps | schematic | met |
| sel_close | at least 100 ps | 371.3 | 453.3 | 324.5 | selmargin.sel_close_margin_ps | schematic | met |
| sel_injected | at most 0 | 0 | 0 | 0 | selmargin.uninjected_windows | schematic | met |
| align_stop | at most 0 | 0 | 0 | 0 | selmargin.aligned_ph0_rises | schematic | met |
| window_count_low | at least 7 | 7 | 7 | 7 | selmargin.window_count_min | schematic | met |
| window_count_high | at most 7 | 7 | 7 | 7 | selmargin.window_count_max | schematic | met |
| trim_hold | at most 8 | 6 |  |  | logic.trim_moves | RTL and plant model | met |

The rows from div_count on are the project's own, from the design review and the architecture's
budgets. The three planted faults (`tests/faults/`) were each caught in run (E): the quarter loop
capacitor by loop_cap, the band bit set from the wrong sign by logic_failures, and the slipped
Miller capacitor of the regulator by ldo_margin_light. Random jitter is an estimate from .noise of
the delay cell and pump and the impulse sensitivity of the ring, propagated through the loop model
(`doc/noise.rst`); ngspice's devices are silent in transient. The offset rows hold every one of 12
fixed-seed mismatch samples at each corner, at each sample's own lock point (`doc/offset.rst`).

The regulator now holds vreg at 1.5 V from a bandgap of the kit's pnp devices, so the corners' ring
rail is 1.455, 1.5 and 1.545 V and the loop bench's regulator deck starts it from en: it settles
within 2 mV 1.14, 1.84 and 1.39 us after en at tt, ss and ff (run E). The regulator does not feed
the ring yet (pending `regulator.feeds_ring`).

At typical the loop locks in band 1 at vctrl 0.785 V with trim code 14, an effective pump current
of 116 uA on 4.59 pF and a loop gain of 0.230 per cycle. At ss it locks in band 0 at 0.542 V, where
the bench starts the ring early as at the other corners, and at ff in band 6 at 0.752 V (run E). The
ring nodes carry only the loads that balance a real one, so band 0 at 0.3 V reaches 758.4 MHz at
ss with the floor plan's wire loads (`doc/floorplan.rst`), up from 705.2 MHz, but short of the
800 MHz that an extracted ring needs (pending `ring.headroom`). The period spread rose from 8 to 10
ps in run D to 12 to 13 ps, within its 30 ps; the cause was not looked into. The loop bench compares the transistors' phase step with the model
fitted at the corner, with the pump's charge against detector error up to +-400 ps and the error
that injection leaves into the next cycle, both measured at the corner; the model comes within 3.0
to 4.0 % at every corner.

At the corner crossings (`make crossings`, schematic, outside the whole run, vring the corner's)
ff 125 C 1.71 V meets every tune, selmargin, loop and regulator row but range_low (band 7 at 1.2 V
runs at 545.2 MHz at the 1.545 V rail). At ss -40 C 1.71 V the regulator rows are met and the loop
locks (3.52 ps), but band 0 at 0.3 V reaches 761.1 MHz, the gain spread is 6.47, sel opens only
12.5 ps before the reference edge and the period spread is 58.5 ps (pending `corners.crossings`).
At N = 5 and 6 the closed transistor loop meets every loop row at every corner
(`doc/loop_n5_n6.rst`, runs of `make loop-n` on the circuits and benches of run E).

Bench time in run (E), from `scripts/bench_cpu.py`: CPU minutes of each bench's ngspice runs,
summed over the corners and samples.

| Bench | tune | offset | loop | model | selmargin | ldo, ldo_pm, lfilter, logic |
|---|---|---|---|---|---|---|
| Minutes | 33.6 | 131.1 | 39.1 | 44.3 | 8.3 | 3.4 |

signoff runs eight jobs at a time in the order of the specification's rows: tune, loop, the 36
offset samples, then the model bench. An offset sample takes 3.5 to 4.4 minutes, of which about two
minutes find its lock point (band screen and one band sweep of the analog top) and the rest is 8 to
13 runs of the offset deck (10 in most samples). The whole run took 2132 s (36 minutes) against the 30 minutes budgeted
for it (pending `ci.time`); run (D) took 2287 s.

![lock transient](doc/lock_transient.png)

`doc/lock_transient.png` is written by `scripts/plot_lock.py` from the `lock.csv` of the tt loop
run in run (E) (schematic). It shows the per-cycle detector error of the transistor run from the
first cycle with the pump on, the model started from the same error, and vctrl before each
reference edge.

![tuning curves](doc/tuning_curves.png)

`doc/tuning_curves.png` is written by `scripts/plot_tuning.py` from the tune runs of run (E):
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
if it is missing and runs `make check`. On clean clones with an empty HOME, `make check` ran as
run (E), and `make lock` on commit 6e1248c ended with exit status 0 in 697 s.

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

The leaf cells have the ports of the plan's block table. refbuf's two replica stages follow the
ring's vctrl and band, injmux takes `srefp srefn` for stage one's secondary pair, tspc_counter's
`start` is stage one's raw node out1_p, which releases sel after align through a set-reset latch,
and the ring brings out `out1_p`, `out4_n` and `out4_p`. A ring node carries a sense load only where it or its partner node has a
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
