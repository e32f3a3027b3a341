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

dcell, injmux and capbank are drawn and extracted (capacitance only), and every bench that uses
them simulates their extracted netlists; the other cells are still schematic. All figures below
come from run (G): `.ci/run` (`make check`: unit tests, then `signoff run` of the drawn delay line's
configuration and of the whole configuration) on a clean clone of commit 8594c4f, with an empty
HOME and the shared lock beside it, on 2026-12-23. It ended `SIGNOFF PASS` for the drawn delay line
and `SIGNOFF FAIL` for the whole design, exit status 2, in 3905 s, with 477 unit tests passed and
all four planted faults caught. The whole design failed on rows that were not yet on the pending
list: lock_time at ff, offset_trimmed at tt and ss, and one offset sample at ff stopped by the
bench's 10-minute time-out (offset_trimmed and trim_reach there). The commits after 8594c4f put
lock_time and offset_trimmed on the pending list and raise that time-out to 20 minutes; they change
no circuit. A whole run of 1ad81b6 (run H) was still running when this README was written, so no
whole run has shown the final commit green.

The delay cell and the mux were drawn a second time at wider sizes, after the first drawing ran
at 595.4 MHz at ss against 700 (`doc/failures.rst`, 'Extracted ring too slow at ss'); the loop
now locks at N = 7 at every corner on the extracted cells. Two rows stay open from that repair:
at ss one sel window of four is counted uninjected (`sel_injected`; 'Sel window late with the
wider mux'), and at ff the model's cold start at N = 5 does not lock, because band 7 reaches
500 MHz only beyond the pump's compliance (`lock_time`; 'No lock at N = 5 at ff with the wider
cells'). Some offset samples also keep more than 15 ps after trim at tt and ss (`offset_trimmed`,
not analysed yet). The table is written by `scripts/results_table.py` from run (G)'s folder; a row's
Status is `pending` where `signoff/pending` lists it, with its reason, and `met` otherwise. The
Status of trim_reach was set by hand, since its sample 12 at ff errored in run (G) and the row is
not pending.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Figure | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 500 MHz | 387.7 | 328.9 | 489.7 | tune.f_low_mhz | extracted delay line, other cells schematic | met |
| range_high | at least 700 MHz | 1018 | 775.1 | 1359 | tune.f_high_mhz | extracted delay line, other cells schematic | met |
| band_overlap | at least 10 % | 92.7 | 89.1 | 94.7 | tune.overlap_min_pct | extracted delay line, other cells schematic | met |
| monotonic | at most 0 | 0 | 0 | 0 | tune.wrong_steps | extracted delay line, other cells schematic | met |
| gain_spread | at most 4 | 3.232 | 2.932 | 3.204 | tune.gain_spread | extracted delay line, other cells schematic | met |
| period_spread | at most 30 ps | 17.48 | 26.34 | 13.87 | loop.period_spread_ps | extracted delay line, other cells schematic | met |
| lock_typical | at most 50 ps | 0.6864 |  |  | loop.lock_error_ps | extracted delay line, other cells schematic | met |
| lock_corners | at most 50 ps | 0.6864 | 1.065 | 1.379 | loop.lock_error_ps | extracted delay line, other cells schematic | met |
| lock_start | at least 100 ps | 136.9 | 140.5 | 149.6 | loop.start_error_ps | extracted delay line, other cells schematic | met |
| lock_settled | at most 5 mV | 0.06349 | 0.07 | 0.07881 | loop.vctrl_drift_mv | extracted delay line, other cells schematic | met |
| offset_trimmed | at most 15 ps | 3.447 to 16.81 (log) | 3.422 to 16.76 (log) | 0.06494 to 13.97 (log) | offset.trimmed_ps | extracted delay line, other cells schematic | pending |
| trim_reach | at least -1, at most 1 | -0.6595 to 0.3817 (log) | -0.7025 to 0.4178 (log) | -0.5481 to 0.1924 (log) | offset.untrimmed_share | extracted delay line, other cells schematic | errored at ff (sample 12 stopped by the time-out) |
| supply_jitter | at most 40 ps | not measured | not measured | not measured | ripple.tie_pp_ps |  | pending |
| supply_jitter_stretch | at most 20 ps | not measured | not measured | not measured | ripple.tie_pp_ps |  | stretch, gates nothing |
| random_jitter | at most 8 ps |  | 0.3775 |  | model.rj_rms_ps | model fitted to the extracted delay line, other cells schematic | met |
| random_jitter_stretch | at most 6 ps |  | 0.3775 |  | model.rj_rms_ps | model fitted to the extracted delay line, other cells schematic | stretch, gates nothing |
| lock_time | at most 20 us | 10.96 (log) | 11.63 (log) | not measured | model.lock_time_us | model fitted to the extracted delay line, other cells schematic | pending |
| bandwidth_low | at least 1 MHz | 3.418 | 1.667 | 4.883 | model.bw_min_mhz | model fitted to the extracted delay line, other cells schematic | met |
| bandwidth_high | at most 8 MHz | 4.429 | 3.272 | 6.266 | model.bw_max_mhz | model fitted to the extracted delay line, other cells schematic | met |
| model_agreement | at most 20 % | 9.883 | 11.15 | 6.248 | loop.step_error_pct | extracted delay line, other cells schematic and model | met |
| power | at most 12 mW | 9.061 |  |  | loop.power_mw | extracted delay line, other cells schematic | met |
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
| div_count | at most 0 | 0 | 0 | 0 | model.div_count_error | extracted delay line, other cells schematic | met |
| loop_cap | at least 3.5, at most 5.5 pF | 4.589 | 5.152 | 4.056 | lfilter.c_loop_pf | schematic | met |
| ldo_rejection | at least 30 dB | 40.01 | 34.61 | 40.52 | ldo.rejection_db | schematic | met |
| ldo_margin_light | at least 45 deg | 60.89 | 62.83 | 58.26 | ldo_pm.pm_light_deg | schematic | met |
| ldo_margin_heavy | at least 45 deg | 80.84 | 85.14 | 79.39 | ldo_pm.pm_heavy_deg | schematic | met |
| sel_open | at least 100 ps | 248.7 | 112.1 | 338.9 | selmargin.sel_open_margin_ps | extracted delay line, other cells schematic | met |
| sel_close | at least 100 ps | 456.8 | 555.9 | 369.9 | selmargin.sel_close_margin_ps | extracted delay line, other cells schematic | met |
| sel_injected | at most 0 | 0 | 1 | 0 | selmargin.uninjected_windows | extracted delay line, other cells schematic | pending |
| align_stop | at most 0 | 0 | 0 | 0 | selmargin.aligned_ph0_rises | extracted delay line, other cells schematic | met |
| window_count_low | at least 7 | 7 | 7 | 7 | selmargin.window_count_min | extracted delay line, other cells schematic | met |
| window_count_high | at most 7 | 7 | 7 | 7 | selmargin.window_count_max | extracted delay line, other cells schematic | met |
| trim_hold | at most 8 | 6 |  |  | logic.trim_moves | RTL and plant model | met |

The rows from div_count on are the project's own, from the design review and the architecture's
budgets. The planted faults were each caught in run (G): the quarter loop capacitor by loop_cap,
the band bit set from the wrong sign by logic_failures, the slipped Miller capacitor of the
regulator by ldo_margin_light, and the bank switch drawn at half width by LVS of the drawn delay
line. Random jitter is an estimate from .noise of the delay cell and pump and the impulse
sensitivity of the ring, propagated through the loop model (`doc/noise.rst`); ngspice's devices are
silent in transient.

### Drawn delay line

| Cell | Size (um) | area_um2 | wiring_fF | Extracted wire on its ring nets (fF) |
|---|---|---|---|---|
| dcell | 20.00 x 8.21 | 164.2 | 38.25 | outp, outn 6.27; inp, inn 1.48; sinp, sinn 0.85 |
| injmux | 20.00 x 10.05 | 201.0 | 61.42 | fbp, fbn 1.51; sfbp, sfbn 1.45; outp, outn 1.07; soutp, soutn 1.04 |
| capbank | 8.02 x 16.00 | 128.32 | 16.92 | node 6.5, of it 4.9 to the bottom plates |

`CELL.area_um2` and `CELL.wiring_fF` (the sum over all of a cell's nets) are run (G)'s, from
`signoff run signoff/dline.toml`, where each cell has no DRC error in the kit's KLayout deck and in
Magic's full rules and matches its schematic in netgen; the per-net figures are sums over the
extracted netlist of the same configuration. The dline row, ring_fast (band 0 at 0.3 V,
injection off, tap buffers and sampler schematic), gives 1036.1 MHz at tt, 785.9 at ss and 1390.7 at ff against at least 700.
With wire resistance extracted as well (a design run outside CI, parasitics rc) the ring gives
693.8 MHz at ss, so the margin at ss rests on capacitance-only extraction (pending
`dline.rc_speed`). `doc/extracted_speed.rst` holds the ratio of extracted to schematic ring speed
of the first drawing (0.76 to 0.85, run F); it was not run again for the wider cells. The
schematic carries only the floor plan's routes between cells, now 78 um a node for the wider
tile (`doc/floorplan.rst`). Pictures, ports and the layout fault are in `doc/layout.rst`.

### Loop on the extracted cells

The loop locks at tt in band 2 at vctrl 0.769 V with trim code 13, an effective pump current of
115 uA and a loop gain of 0.219 per cycle; at ss in band 0 at 0.596 V (gain 0.113); at ff in band 7
at 0.844 V (gain 0.322), all at trim code 13 (run G). Bandwidth is 3.42 to 4.43 MHz at tt, 1.67 to
3.27 at ss and 4.88 to 6.27 at ff, inside 1 to 8 MHz. The pump current and capacitor are
unchanged; the loop, bandwidth and lock point come from the extracted tuning curves that the model
and loop benches measure at each corner. Power at tt is 9.06 mW (8.06 mW analog and the logic's
1.0 mW budget), up from 8.21 with the first drawing. The regulator settles within 2 mV 1.14 us
(tt), 1.84 us (ss) and 1.39 us (ff) after en in the loop bench's regulator deck; it does not feed
the ring yet (pending `regulator.feeds_ring`). The counter's sel pull-up is three times its first
size, for the wider mux's select load.

The corner crossings (`make crossings`) and the loop at N = 5 and 6 (`make loop-n`) were run on the
schematic cells before they were drawn (run E's circuits), not on the extracted ones
(`corners.crossings` in `signoff/pending`, `doc/loop_n5_n6.rst`).

Bench time in run (G), from `scripts/bench_cpu.py`: CPU minutes of each bench's ngspice runs,
summed over the corners and samples.

| Bench | tune | offset | loop | model | selmargin | ldo, ldo_pm, lfilter, logic |
|---|---|---|---|---|---|---|
| Minutes | 83.9 | 212.6 | 51.9 | 76.7 | 16.3 | 4.6 |

Run (G) took 3905 s, against the 30 minutes budgeted (pending `ci.time`); `make lock` ran beside it for its first 24 minutes.

![lock transient](doc/lock_transient.png)

`doc/lock_transient.png` is written by `scripts/plot_lock.py` from the `lock.csv` of `make lock`
on a clean clone of commit 8594c4f, whose circuits are run (G)'s (tt, extracted delay line). It shows the per-cycle detector error of the transistor run
from the first cycle with the pump on, the model started from the same error, and vctrl before each
reference edge.

![tuning curves](doc/tuning_curves.png)

`doc/tuning_curves.png` is written by `scripts/plot_tuning.py` from the tune runs of run (G): every
band at every corner against vctrl (extracted delay line).

## Commands

The main job closes the loop on transistors at the typical corner and plots the lock transient
(per-cycle detector error and vctrl) to `doc/lock_transient.png`:

    make lock

The test command runs the unit tests and then the sign-off runs of the drawn delay line and of the
whole design:

    make check

Both build their own Python environment in `build/venv` on first use (numpy, scipy, matplotlib,
pytest, cocotb from the package registry), so a fresh clone with an empty HOME needs nothing
else. They need `signoff`, the project's sign-off tool, installed on the machine, together with
ngspice, Icarus Verilog, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`; both draw
the delay line's cells first (`make layout`). Only a last line of `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`, and CI
accepts it at this stage of the work. `.ci/run` installs Icarus Verilog from the system's packages
if it is missing and runs `make check`. On clean clones with an empty HOME, `make check` ran as
run (G) (exit status 2, above), and `make lock` on commit 8594c4f (the circuits of run H), with only PATH, PDK_ROOT and
PDK set, ended with exit status 0 in 1429 s, on cores shared with another whole run.

| Target | Does |
|---|---|
| `make layout` | the GDS of dcell, injmux and capbank from `layout/*.tcl` in batch Magic, under `build/layout/` |
| `make layout-png` | the pictures `doc/layout_*.png` from that GDS (`scripts/plot_layout.py`, in the kit's Python with the klayout module) |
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
bench's fits of run (D) (schematic), written by `scripts/save_fits.py`; each file's note names its run.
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
| `layout/` | Magic Tcl scripts that draw dcell, injmux and capbank from the kit's device generators |
| `benches/` | ngspice decks, the Python command benches (`tune`, `model`, `loop`, `selmargin`, `offset`, `logic`) and the cocotb bench `benches/logic/` |
| `milregmdll/` | Python: ngspice runs and raw files, measurements, the analog-top decks and block characterisation that the benches share (`top.py`), the loop model, the plant for the logic bench, the noise estimate |
| `signoff/` | sign-off configurations (`milregmdll.toml`, the whole design; `dline.toml`, the drawn delay line), the locked limits, the pending list |
| `doc/` | design review, design failures, floor plan, drawn delay line and its extracted speed, logic, offset bench, noise method, plots |
| `scripts/` | plot and report helpers, the crossing reader and the results table |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
