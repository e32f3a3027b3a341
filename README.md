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
coincide. A sampler ahead of every tap buffer votes on the same two edges for the pump's offset
trim. The control logic `mdll_ctrl` starts the blocks, searches the band, acquires frequency,
realigns the ring, trims the pump and watches lock.

```
 ref_in -> refbuf (receiver, replica stage -> srefp, replica stage -> refp) -> injmux -> dcell1 .. dcell4 -+
                   |        |                                                ^ sel                        |
                   |        +-> bbsampler (refp against fb) -> early         +-- fb (out4_n) <------------+
                   +-> tapbuf -> pfd <- tapbuf <- fb                                                      |
                   |            +-> cpump (level shifters, trim, acquisition) -> lfilter (vctrl, 6.2 pF)   |
 tspc_counter <- taps ph2, ph5, ph1 and stage one (launch latch) <---------------------------------------+
   +-> sel, fbwin, div                                                                                    |
 outbuf <- tapbuf (ph4) <--------------------------------------------------------------------------------+
   +-> clk_out (300 fF)             bias -> cpump, ldo, lfilter (vmid)
 mdll_ctrl (rtl/, reference clock, Gray div counter): band, trim, nsel, align, inj_en, cp_en, preset, acq <- div, early
 ldo: vdd18 -> vreg = 5/6 vdd18 (not yet feeding the ring: the loop runs from the bench rail vring)
```

## Results

The loop locks on transistors at the typical corner: every leaf block is a first-cut transistor
circuit on the kit's devices, and the closed-loop run at N = 7 starts from preset band and trim
codes with a phase error and settles to under 1 ps of detector error. Every figure below comes from
the schematic (no layout is drawn yet) in the clean-clone CI run of commit a100c3c (`make check`,
2026-12-21). Rows that are not met, and every part of the specification not built yet, are listed
with their reasons in `signoff/pending`.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench | Status |
|---|---|---|---|---|---|---|
| lock_typical, detector error, last 10 cycles | at most 50 ps | 0.79 ps | | | loop | met |
| lock_corners | at most 50 ps | 0.79 ps | no lock | 1.33 ps | loop | pending |
| lock_start, error at the first compared edge | at least 100 ps | 628 ps | no lock | 266 ps | loop | pending (launch windows miss) |
| lock_settled, vctrl drift, last 10 cycles | at most 5 mV | 0.029 mV | no lock | 0.012 mV | loop | pending |
| period_spread, last 20 cycles | at most 30 ps | 26.4 ps | no lock | 38.6 ps | loop | pending |
| power at 700 MHz (analog measured plus 1.0 mW logic budget) | at most 12 mW | 6.01 mW | | | loop | met |
| model_agreement | at most 20 % | 35.7 % | no lock | 111 % | loop | pending |
| range_low | at most 500 MHz | 339.6 | 263.2 | 473.3 | tune | met |
| range_high | at least 700 MHz | 1162.3 | 837.9 | 1628.7 | tune | met |
| band_overlap | at least 10 % | 73.4 | 60.9 | 80.1 | tune | met |
| monotonic, wrong steps | 0 | 0 | 0 | 0 | tune | met |
| gain_spread | at most 4 | 3.66 | 3.38 | 3.55 | tune | met |
| bandwidth_low (model, every lock point at N = 5, 6, 7) | at least 1 MHz | 4.53 | 3.08 | 7.58 | model | met |
| bandwidth_high (same) | at most 8 MHz | 10.1 | 6.79 | 15.5 | model | pending |
| div_count, injection off, every band | 0 | 0 | no value | 0 | loop | pending at ss |
| sel_open, least over the windows after align | at least 100 ps | -120 | -495 | -50 | selmargin | pending |
| sel_close | at least 100 ps | 509 | 1056 | 456 | selmargin | met |
| align_stop, feedback edges under align | 0 | 0 | 0 | 0 | selmargin | met |
| window count at N = 7 | 7 | 7 | 7 | 7 | selmargin | met |
| ldo_rejection, 20 MHz tone | at least 30 dB | 33.8 | 32.7 | 34.5 | ldo | met |
| ldo phase margin, 0.5 and 5 mA | at least 45 deg | 61.7, 75.4 | 63.7, 77.0 | 59.3, 74.0 | ldo_pm | met |

The rows from div_count on are the project's own, from the design review and the architecture's
budgets. Offset, supply jitter, random jitter, lock time, the logic bench and the flow are not
built yet. At typical the loop locks in band 3 at vctrl 0.671 V with trim code 14, an effective
pump current of 115 uA and a loop gain of 0.30 per cycle (4.8 MHz from G f_ref / 2 pi).
The ring rows are schematic figures; an extracted ring is expected to run slower.

![lock transient](doc/lock_transient.png)

`doc/lock_transient.png` is written by `scripts/plot_lock.py` from the `lock.csv` of the `loop`
bench at tt_027C_1v80 in the same CI run (schematic). It shows the per-cycle detector error of the
transistor run from the first cycle with the pump on, the model started from the same error, and
vctrl before each reference edge. The first windows after align miss the reference, so the run
starts 628 ps off rather than at the 150 ps that the bench sets (see `doc/failures.rst`).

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
`out4_n` and `out4_p`. Every ring node carries the same sense loads: an idle sampler input where
the real one is not, and the counter's start gates. The counter is clocked from ph2 and forms sel
from ph5 and ph1.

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
any unknown output. Its corner fits in `tests/cases/logic_fit_*.json` are written by
`scripts/save_fits.py` from the model bench's fits, or say in their note that they are synthetic.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each leaf block |
| `blocks/` | levels above the leaves: `ring` and the analog top `mdll` |
| `rtl/` | the control logic `mdll_ctrl` |
| `benches/` | ngspice decks, the Python command benches (`tune`, `loop`, `selmargin`, `logic`) and the cocotb bench `benches/logic/` |
| `milregmdll/` | Python: ngspice runs and raw files, measurements, the loop model, the plant for the logic bench, the noise estimate |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | design review, design failures, floor plan, logic, noise method, plots |
| `scripts/` | plot and report helpers |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
