# milregmdll

milregmdll is a multiplying delay-locked loop with its own 1.5 V regulator, built on SKY130 as the
core-clock IP of a many-core processor. It multiplies a 100 MHz reference by N = 5, 6 or 7 to give
500, 600 or 700 MHz from a 1.8 V ±5 % supply over -40 to 125 °C. A four-stage pseudo-differential
ring with a dual-delay path runs at N times the reference. Every N ring cycles a counter opens the
injection mux in stage one and the reference edge replaces the ring's own edge, so ring phase noise
is reset each reference cycle. A phase-frequency detector compares the reference with the ring edge
that it replaces, and a charge pump and a single capacitor set the control voltage until the two
coincide.

```
 ref_in -> refbuf -+------------------------------> injmux -> dcell1 -> dcell2 -> dcell3 -> dcell4 -+
                   |                                 ^ sel                                          |
                   |                                 +-- fb (mux feedback node) <------------------+
                   +-> tapbuf -> pfd <- tapbuf <- fb                                               |
                   |              +-> cpump (level shifters, trim) -> lfilter (vctrl) -> dcells, capbank x8
                   +-> bbsampler <-------------- fb                                                |
 tspc_counter <- tapbufs (clk ph2, early ph5, late ph1) <----------------------------------------+
   +-> sel, fbwin, div                                                                              |
 outbuf <- tapbuf (ph4) <-------------------------------------------------------------------------+
   +-> clk_out (300 fF)             bias -> cpump, ldo, lfilter (vmid)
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

`make check` needs `signoff`, the project's sign-off tool, installed on the machine, together with
ngspice and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that every miss is listed in `signoff/pending`, and CI accepts it at this
stage of the work. `.ci/run` installs the Python packages (numpy, scipy, pytest, cocotb,
matplotlib) in `build/venv` and runs `make check`.

## Analog top

`blocks/mdll.sp` holds every analog block but the regulator, which has its own bench until it
feeds the ring. The benches drive the logic inputs through 1 kohm from sources with real edges.

| Port | Direction | Level | Function |
|---|---|---|---|
| ref_in | in | vdd18 | 100 MHz reference |
| clk_out | out | vdd18 | output clock, 300 fF load |
| early | out | vreg | sampler vote, feedback edge before the reference |
| div | out | vreg | ring divided by N, for the band search |
| b0, b1, b2 | in | vdd18 | band code, 0 fastest |
| t0 .. t4 | in | vdd18 | pump trim code, 16 nominal |
| nsel0, nsel1 | in | vdd18 | N = 5 + code (3 gives 7) |
| align | in | vdd18 | holds sel open and the count in its window state |
| inj_en | in | vdd18 | injection and detector window on; moved only while align is high |
| cp_en | in | vdd18 | detector drives the pump |
| preset | in | vdd18 | vctrl to vmid |
| acq_up, acq_dn | in | vdd18 | acquisition current I_cp / 32 |
| en | in | vdd18 | bias enable |
| vctrl | inout | analog | control voltage, 0.3 to 1.2 V |
| ibias_ldo | out | analog | 10 uA sink for the regulator |
| vreg | supply | 1.5 V | ring rail (the bench rail vring until the regulator feeds it) |
| vdd18, vss | supply | 1.8 V | pin supply and ground |

The counter is clocked from ph2 and forms sel from ph5 and ph1, an eighth of a period earlier
than the plan's ph3, ph6 and ph2, because the tap buffers and the sel gate delay sel by about
270 ps at typical (counter and selmargin benches, schematic, run while designing). tspc_counter carries an inj_en port that the plan's port table lacks: with
inj_en low, sel and fbwin stay low while div keeps counting, so the band search sees a free
ring. See `doc/failures.rst` and `doc/design_review.rst`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each leaf block |
| `blocks/` | levels above the leaves: `ring` and the analog top `mdll` |
| `benches/` | ngspice decks and the Python command benches `tune` and `loop` |
| `milregmdll/` | Python: ngspice runs and raw files, measurements, the loop model |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | design review, design failures, plots |
| `scripts/` | plot and report helpers |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
