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
 tspc_counter <- tapbufs (ph0, ph2, ph6) <-------------------------------------------------------+
   +-> sel, fbwin, div                                                                              |
 outbuf <- tapbuf (ph4) <-------------------------------------------------------------------------+
   +-> clk_out (300 fF)             bias -> cpump, ldo, lfilter (vmid)
 ldo: vdd18 -> vreg = 5/6 vdd18 (not yet feeding the ring: the loop runs from the bench rail vring)
```

## Results

Every figure comes from the schematic (no layout is drawn yet) and names the bench and corner
that made it. Rows not met are listed with their reasons in `signoff/pending`.

RESULTS_TABLE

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
