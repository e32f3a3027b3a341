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
 tspc_counter <- taps ph0, ph3, ph7 and stage one (launch latch) <---------------------------------------+
   +-> sel, fbwin, div                                                                                    |
 outbuf <- tapbuf (ph4) <--------------------------------------------------------------------------------+
   +-> clk_out (300 fF)             bias -> cpump, ldo, lfilter (vmid)
 mdll_ctrl (rtl/, reference clock, Gray div counter): band, trim, nsel, align, inj_en, cp_en, preset, acq <- div, early
 ldo: vdd18 -> vreg = 1.5 V from a bandgap (not yet feeding the ring: the loop runs from the bench rail vring)
```

## Results

dcell, injmux and capbank are drawn and extracted (capacitance only), and every bench that uses them
simulates their extracted netlists; the other cells are still schematic. The table comes from run
(N): `.ci/run` (`make check`: unit tests, then `signoff run` of the drawn delay line's configuration
and of the whole configuration) on a clean clone of commit 172e57b, with an empty HOME and the
shared lock beside it, on 2026-12-25, on eight cores with nothing else running. It ended `SIGNOFF
PASS` for the drawn delay line and `SIGNOFF OPEN` for the whole design, exit status 0, in 2471 s,
with 630 unit tests passed, 42 of 49 rows met and all four planted faults caught. The commits after
172e57b change documents and `signoff/pending`, and make `ldo_rearm` read 0 where vreg never leaves
the window (it read a negative time there). Run (N)'s circuits are those of run (M) (commit 6560cdb)
but the regulator's start-up delay, and every row of the two runs reads the same but
ldo_margin_heavy at ss (74.64 against 74.63 deg, after the operating-point hint in the ldo_pm deck)
and the new rows ldo_rearm and ldo_rearm_short. Run (M)'s circuits are those of run (L) (commit
483c286, the band plan of design review D1, D2 and D5), and every row of the two runs reads the same
but lock_time, logic_cases and trim_hold, which follow the logic, and the new row cold_start. Of the
figures below that name run (L), the noise estimate's parts, the power at ff and the loop's lock
point at tt were compared with run (M)'s logs and are the same; the others were not compared. Run
(K) is the same run on commit 7607f1a, before the band plan.

Run (N) carries the regulator's re-arm (design review C2): every fall of en empties the start-up
delay, and the ldo_rearm bench takes en low for 3 us and for 20 ns with the pin held. Run (M)
carried the launch in the start (design review C1): the ring powers up latched in common
mode, so the start now passes the align pulse of the stop state before the band search, the
`coldstart` bench powers the analog top up from zero with the RTL's own sequence (row cold_start),
and the logic bench's plant holds the ring stopped until an align. Open rows, each in
`signoff/pending` with its reason: offset_trimmed at ss and ff (the sampler's null spread over
mismatch on the band plan's cells; three attempts), supply_jitter (the ripple bench) and the five
flow rows. The whole run's bench CPU, 286.8 CPU-minutes, is above the 180 that lets it end on two
cores (pending `ci.cpu`). The table is written by `scripts/results_table.py` from run (N)'s folder;
a row's Status is `pending` where `signoff/pending` lists it, and `met` otherwise.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Figure | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 500 MHz | 259.4 | 216 | 335.7 | tune.f_low_mhz | extracted delay line, other cells schematic | met |
| range_high | at least 700 MHz | 1032 | 777.3 | 1386 | tune.f_high_mhz | extracted delay line, other cells schematic | met |
| band_overlap | at least 10 % | 86.4 | 80.6 | 89.7 | tune.overlap_min_pct | extracted delay line, other cells schematic | met |
| monotonic | at most 0 | 0 | 0 | 0 | tune.wrong_steps | extracted delay line, other cells schematic | met |
| gain_spread | at most 4 | 3.282 | 3.352 | 3.075 | tune.gain_spread | extracted delay line, other cells schematic | met |
| range_low_crossings | at most 500 MHz | 316.5 | 216 | 452.5 | ends.f_low_mhz | extracted delay line, other cells schematic | met |
| range_high_crossings | at least 700 MHz | 963.8 | 777.3 | 1185 | ends.f_high_mhz | extracted delay line, other cells schematic | met |
| period_spread | at most 30 ps | 11.99 | 10.99 | 19.49 | loop.period_spread_ps | extracted delay line, other cells schematic | met |
| lock_typical | at most 50 ps | 3.422 |  |  | loop.lock_error_ps | extracted delay line, other cells schematic | met |
| lock_corners | at most 50 ps | 3.422 | 3.904 | 1.485 | loop.lock_error_ps | extracted delay line, other cells schematic | met |
| lock_start | at least 100 ps | 169.5 | 180.3 | 162.3 | loop.start_error_ps | extracted delay line, other cells schematic | met |
| lock_settled | at most 5 mV | 0.05201 | 0.195 | 0.01756 | loop.vctrl_drift_mv | extracted delay line, other cells schematic | met |
| offset_trimmed | at most 15 ps | 13.12 | 21.92 | 17.44 | offset.trimmed_ps | extracted delay line, other cells schematic | pending |
| trim_reach | at least -1, at most 1 | -0.5484 to 0.7016 | -0.5071 to 0.7216 | -0.5754 to 0.7509 | offset.untrimmed_share | extracted delay line, other cells schematic | met |
| supply_jitter | at most 40 ps | not measured | not measured | not measured | ripple.tie_pp_ps |  | pending |
| supply_jitter_stretch | at most 20 ps | not measured | not measured | not measured | ripple.tie_pp_ps |  | stretch, gates nothing |
| random_jitter | at most 8 ps |  | 0.565 |  | model.rj_rms_ps | model fitted to the extracted delay line, other cells schematic | met |
| random_jitter_stretch | at most 6 ps |  | 0.565 |  | model.rj_rms_ps | model fitted to the extracted delay line, other cells schematic | stretch, gates nothing |
| lock_time | at most 20 us | 12.16 | 12.89 | 12.94 | model.lock_time_us | model fitted to the extracted delay line, other cells schematic | met |
| bandwidth_low | at least 1 MHz | 3.248 | 2.007 | 4.707 | model.bw_min_mhz | model fitted to the extracted delay line, other cells schematic | met |
| bandwidth_high | at most 8 MHz | 5.003 | 3.866 | 7.553 | model.bw_max_mhz | model fitted to the extracted delay line, other cells schematic | met |
| model_agreement | at most 20 % | 8.448 | 9.482 | 10.34 | loop.step_error_pct | extracted delay line, other cells schematic and model | met |
| power | at most 12 mW | 9.957 |  |  | loop.power_mw | extracted delay line, other cells schematic | met |
| vreg_low | at least 1.455 V | 1.494 | 1.472 | 1.495 | ldo.vreg_min_v | schematic | met |
| vreg_high | at most 1.545 V | 1.507 | 1.505 | 1.499 | ldo.vreg_max_v | schematic | met |
| logic_failures | at most 0 | 0 |  |  | logic.failures | RTL and plant model | met |
| logic_cases | at least 6 | 33 |  |  | logic.cases | RTL and plant model | met |
| logic_reset | at most 0 | 0 |  |  | logic.unknown_outputs | RTL and plant model | met |
| flow_setup | at least 0 ns | not measured |  |  | flow.setup_slack_ns |  | pending |
| flow_hold | at least 0 ns | not measured |  |  | flow.hold_slack_ns |  | pending |
| flow_route | at most 0 | not measured |  |  | flow.route_violations |  | pending |
| flow_derate | at least 5 % | not measured |  |  | flow.derate_pct |  | pending |
| flow_period | at most 10 ns | not measured |  |  | flow.period_ns |  | pending |
| div_count | at most 0 | 0 | 0 | 0 | model.div_count_error | extracted delay line, other cells schematic | met |
| loop_cap | at least 3.5, at most 5.5 pF | 4.589 | 5.152 | 4.056 | lfilter.c_loop_pf | schematic | met |
| lock_point_low | at least 0.4 V | 0.7451 | 0.5703 | 0.7559 | model.vlock_min_v | extracted delay line, other cells schematic | met |
| lock_point_high | at most 1.1 V | 0.7872 | 0.8294 | 0.8784 | model.vlock_max_v | extracted delay line, other cells schematic | met |
| ldo_rejection | at least 30 dB | 37.68 | 35.84 | 34.81 | ldo.rejection_db | schematic | met |
| ldo_margin_light | at least 45 deg | 56.05 | 58.96 | 53.76 | ldo_pm.pm_light_deg | schematic | met |
| ldo_margin_heavy | at least 45 deg | 71.32 | 74.64 | 69.86 | ldo_pm.pm_heavy_deg | schematic | met |
| ldo_noise | at most 150 uV | 98.93 | 108.1 | 91 | ldo_noise.noise_uv_rms | schematic | met |
| sel_open | at least 100 ps | 472.5 | 361 | 530.2 | selmargin.sel_open_margin_ps | extracted delay line, other cells schematic | met |
| sel_close | at least 100 ps | 229.9 | 315.4 | 168.8 | selmargin.sel_close_margin_ps | extracted delay line, other cells schematic | met |
| sel_injected | at most 0 | 0 | 0 | 0 | selmargin.uninjected_windows | extracted delay line, other cells schematic | met |
| align_stop | at most 0 | 0 | 0 | 0 | selmargin.aligned_ph0_rises | extracted delay line, other cells schematic | met |
| window_count_low | at least 7 | 7 | 7 | 7 | selmargin.window_count_min | extracted delay line, other cells schematic | met |
| window_count_high | at most 7 | 7 | 7 | 7 | selmargin.window_count_max | extracted delay line, other cells schematic | met |
| trim_hold | at most 8 | 4 |  |  | logic.trim_moves | RTL and plant model | met |
| cold_start | at least 20 | 83 | 68 | 109 | coldstart.window_edges | extracted delay line, other cells schematic | met |
| ldo_rearm | at most 2 us | 0.5362 | 0.8889 | 0.4756 | ldo_rearm.rearm_us | schematic | met |
| ldo_rearm_short | at most 2 us | 0.1986 | 0.265 | 1.508 | ldo_rearm.rearm_short_us | schematic | met |

The rows from div_count on are the project's own, from the design review and the architecture's
budgets. The planted faults were each caught in run (N): the quarter loop capacitor by loop_cap,
the band bit set from the wrong sign by logic_failures, the slipped Miller capacitor of the
regulator by ldo_margin_light, and the bank switch drawn at half width by LVS of the drawn delay
line. Random jitter is an estimate from .noise of the delay cell, the pump and the regulator and
the impulse sensitivity of the ring, propagated through the loop model (`doc/noise.rst`); ngspice's
devices are silent in transient. Of the 0.565 ps at ss, 0.405 ps is the regulator's (vreg noise
102.2 uV over 10 kHz to 50 MHz at 4 mA, rail sensitivity 1.44 per volt at the lock point); the
estimate is 0.514 and 0.469 ps at tt and ff. The loop's power at ff_n40C_1v89 is 12.77 mW, above
the 12 mW that the row sets at tt (9.96 mW), with the logic's 1.0 mW budget in both.

### Drawn delay line

| Cell | Size (um) | area_um2 | wiring_fF | Extracted wire on its ring nets (fF) |
|---|---|---|---|---|
| dcell | 20.00 x 9.01 | 180.2 | 41.83 | outp, outn 6.60; inp, inn 1.59; sinp, sinn 0.95 |
| injmux | 20.00 x 10.05 | 201.0 | 61.42 | fbp, fbn 1.51; sfbp, sfbn 1.44; outp, outn 1.07; soutp, soutn 1.04 |
| capbank | 10.52 x 21.30 | 224.08 | 26.30 | node 11.78, of it 9.63 to the bottom plates |

`CELL.area_um2` and `CELL.wiring_fF` (the sum over all of a cell's nets) are run (L)'s, from
`signoff run signoff/dline.toml`, where each cell has no DRC error in the kit's KLayout deck and in
Magic's full rules and matches its schematic in netgen; the per-net figures are sums over the
extracted netlist of a design run of the same configuration on commit 6377c3c, whose cells are
drawn as in run (L) (`doc/layout.rst`). The dline row, ring_fast (band 0 at 0.3 V, injection off,
tap buffers and sampler schematic), gives 1032.2 MHz at tt, 777.6 at ss and 1386.9 at ff against
at least 700. With wire resistance extracted as well the first drawing's ring gave 693.8 MHz at
ss (a design run outside CI on the cells before the band plan, not run again since), so the margin
at ss rests on capacitance-only extraction (pending `dline.rc_speed`). `doc/extracted_speed.rst`
holds the ratio of extracted to schematic ring speed of the cells as drawn, 0.819 to 0.951 over
every band, control voltage and corner (run L against a schematic tune of the same commit). The
schematic carries only the floor plan's routes between cells, 81 um a node for the taller bank
(`doc/floorplan.rst`). Pictures, ports and the layout fault are in `doc/layout.rst`.

### Loop on the extracted cells

The loop locks at tt in band 1 at vctrl 0.745 V with trim code 13, an effective pump current of
115 uA and a loop gain of 0.212 per cycle; at ss in band 0 at 0.571 V (gain 0.118, code 13); at ff
in band 4 at 0.756 V (gain 0.279, code 12) (run L). Bandwidth is 3.25 to 5.00 MHz at tt, 2.01 to
3.87 at ss and 4.71 to 7.55 at ff, inside 1 to 8 MHz, and the lock points of N = 5, 6 and 7 lie
within 0.570 to 0.878 V. The loop, bandwidth and lock point come from the extracted tuning curves
that the model and loop benches measure at each corner, with each ring on its own rail
(`milregmdll/ringdeck.py`). Power at tt is 9.96 mW (8.96 mW analog and the logic's 1.0 mW
budget). The largest deviation of the mean period by window position is 6.05, 5.08 and 9.19 ps
at tt, ss and ff (`loop.period_pattern_ps`), with sel opening 472.5, 361.0 and 530.2 ps before the
reference edge (selmargin). The regulator settles within 2 mV 1.25 us (tt), 1.39 us (ss) and
0.62 us (ff) after en in the loop bench's regulator deck; it does not feed the ring yet (pending
`regulator.feeds_ring`).

The corner crossings (`make crossings`) and the loop at N = 5 and 6 (`make loop-n`) ran on the
circuits of commit 0afc21d (extracted delay line, other cells schematic), outside the whole run:

| Figure | ss -40 C 1.71 V | ff 125 C 1.71 V |
|---|---|---|
| tune f_low, f_high (MHz) | 129.9, 798.8 | 452.5, 1185.3 |
| tune gain_spread (at most 4) | 6.045, missed | 4.934, missed |
| tune band_overlap (%) | 89.5 | 79.0 |
| selmargin sel_open, sel_close (ps) | 168.5, 276.5 | 542.8, 188.7 |
| selmargin uninjected windows | 0 | 0 |
| loop band, vctrl (V) | 0, 0.424 | 5, 0.796 |
| loop lock error, period spread (ps) | 2.24, 22.57 | 1.48, 7.79 |
| loop period_pattern_ps | 13.64 | 3.67 |
| loop power (mW) | 9.92 | 13.55 |
| ldo vreg (V), rejection (dB) | 1.480 to 1.505, 33.4 | 1.502 to 1.509, 34.1 |
| ldo_pm light, heavy (deg) | 60.6, 71.5 | 49.0, 74.7 |
| coldstart window_edges (at least 20) | 46 | 125 |
| ldo_rearm after 3 us, 20 ns low (us, at most 2) | 0.742, 0.375 | 0.532, 0.254 |
| loop bandwidth (at most 8 MHz) | not measured | at the limit at N = 5; fails at 1.89 V |

The coldstart row is from `signoff sim` design runs of that bench alone at the two crossings on
commit 35dbe48 (the RTL that launches the ring in the start, extracted delay line, other cells
schematic). The ldo_rearm row is from design runs of that bench on commit d79c596 (schematic). The
bandwidth row is from closed-loop transistor runs at N = 5 outside `make crossings` (trim 16, ring
rail 1.545 V), read from the start error's decay; the model bench, which gives bandwidth_high, was
not run at the crossings. The gain spread misses at both crossings, and the bandwidth on fast
devices at 125 C (pending `corners.crossings`). At N = 5 and 6 the period spread at ff is 38.9 and
30.3 ps against 30 (pending `loop_n.period_spread`, `doc/loop_n5_n6.rst`); every other figure of
those runs is met.

### Sampler and offset trim

The sampler compares refp with fbn against refn with fbp and decides after the reference crossing,
so its null follows the shapes of the two pairs' edges. The offset bench's feedback node is now a
ring stage whose mux replays a ring at each sample's lock point, and there the sampler's null was
-16.8 ps at tt (a design run on a draft of that deck, schematic and extracted, no mismatch); its tail clock is now a low-vt pfet whose load on refp and refn and earlier trip
balance the null at zero skew (design review D3, Design failures, 'Sampler null from the edge
shapes of its two pairs'). On the band plan's cells the null's spread over mismatch rose and its
mean at ff moved, and offset_trimmed misses at ss and ff (pending; Design failures, 'Sampler null
still sets the trimmed offset on the band plan'). Sampler null mean and sigma over 12 samples:
the earlier bench, design runs on commit c9e3567; run K's cells before the band plan; run L
(extracted delay line, other cells schematic; `doc/offset.rst`):

| Corner | Null, earlier bench (ps) | Null, run K (ps) | Worst trimmed, run K (ps) | Null, run L (ps) | Worst trimmed, run L (ps) |
|---|---|---|---|---|---|
| tt_027C_1v80 | -8.07, 4.19 | -1.10, 5.88 | 9.25 | -0.92, 6.76 | 13.12 |
| ss_125C_1v71 | -6.45, 4.05 | -2.55, 6.65 | 13.97 | -3.17, 8.13 | 21.92 |
| ff_n40C_1v89 | -6.60, 4.86 | -1.50, 5.03 | 8.19 | -7.24, 7.13 | 17.44 |

The trim search and `mdll_ctrl` keep the code of the final pair nearer the null. At N = 5
(`make offset-n5`, 12 samples, commit 7b49b49, the cells before the band plan; not run since) the worst trimmed offset is 14.40 ps at tt and
13.86 at ss; three sigma of the untrimmed share is -1.13 to 0.97 and -1.18 to 1.07, beyond the
trim's reach (pending `offset.n5_reach`), and ff has no N = 5 lock point (D1).

### Regulator

The error amplifier was redesigned for noise (design review D6): an undegenerated low-vt input pair,
a long degenerated mirror, the reference filter and divider in res_high_po, a filtered bias and a
pass sized for 10 mA, with a start-up gear for the slower loop (Design failures, 'Regulator noise
ten times its budget'). vreg noise over 10 kHz to 50 MHz at 10 mA is 98.9, 108.1 and 91.0 uV at tt,
ss and ff (row ldo_noise, at most 150); vreg stays within 1.472 to 1.507 V from 0.5 to 10 mA, with
34.8 to 37.7 dB of rejection at 20 MHz and phase margins of 53.8 to 59.0 degrees light and 69.9 to
74.6 heavy (run N, schematic; the same in run L). Every fall of en empties the start-up delay, so
the reference filter's bypass and the gear run again after a power-down of any length (Design
failures, 'Regulator bypass not re-armed after a short power-down'): with the pin held, vreg is back
inside 1.455 to 1.545 V within 0.48 to 0.89 us of en returning after 3 us low, and within 0.20 to
1.51 us after the logic's shortest reset of 20 ns (rows ldo_rearm and ldo_rearm_short, run N,
schematic). After that short reset at ff vreg rises to 1.83 V for 0.45 us, as the reference's
restart overshoot reaches vref through the bypass (a design run of ldo_rearm on commit d79c596,
schematic).

Bench time in runs (N), (M), (L) and (K), from `scripts/bench_cpu.py`: CPU minutes of each bench's
ngspice runs, summed over the corners and samples.

| Bench | tune | ends | offset | loop | model | selmargin | ldo, ldo_noise, ldo_pm, ldo_rearm, lfilter | coldstart | whole run |
|---|---|---|---|---|---|---|---|---|---|
| Run (N) | 12.8 | 2.5 | 96.3 | 46.7 | 78.4 | 18.5 | 5.1 | 26.5 | 286.8 |
| Run (M) | 13.1 | 2.2 | 96.8 | 47.4 | 75.2 | 17.6 | 4.2 | 24.4 | 281.1 |
| Run (L) | 15.5 | 3.0 | 94.3 | 47.8 | 75.2 | 17.7 | 4.1 |  | 257.5 |
| Run (K) | 9.2 |  | 68.9 | 30.9 | 48.6 | 11.2 | 3.9 |  | 172.7 |

Run (N) took 2471 s on eight cores and 286.8 CPU minutes (ldo_rearm 0.5 of them), and run (M) 2401 s
and 281.1, above the 180 that let the run end within 120 minutes on two cores (pending `ci.cpu`);
the coldstart bench adds 24.4 of run (M)'s (7.6 to 8.7 a corner side by side with the others, 5.2 to
6.6 three at a time in design runs on commit 35dbe48), and more than half of its time steps lie in
the 2 us start wait, where every reference edge still moves the reference path
(`doc/bench_time.rst`). The same `.ci/run` on a clean clone of commit 6560cdb held to two cores
(`taskset -c 0,1`, empty HOME) ended with exit status 0 in 6384 s, 13.6 minutes inside the 120, with
204.3 CPU minutes (coldstart 15.7) and the same rows as run (M), and the offset bench's 96.8 are
above the 60 that design review D4 sets for it (pending `offset.cpu`). The band plan's slower low
end lengthens every window that a bench sizes by a count of cycles (run one after the other on this
machine, a deck of the band plan takes 1.16 to 1.24 times the CPU of run K's), and eight runs side
by side raise the CPU of a deck further: the model's sweep of band 7 at tt took 143.7 CPU-s in run
(L) and 83.6 beside fewer other runs.

![lock transient](doc/lock_transient.png)

`doc/lock_transient.png` is written by `scripts/plot_lock.py` from the `lock.csv` of `make lock`
on a clean clone of commit 6560cdb, run (M)'s commit (tt, extracted delay line, other cells
schematic). It shows the per-cycle detector error of the transistor run from the first cycle
with the pump on, the model started from the same error, and vctrl before each reference edge.

![tuning curves](doc/tuning_curves.png)

`doc/tuning_curves.png` is written by `scripts/plot_tuning.py` from the tune runs of run (L): every
band at every corner against vctrl (extracted delay line, each ring on its own rail).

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
if it is missing and runs `make check`. On clean clones with an empty HOME and only PATH, PDK_ROOT,
PDK and PYTHON_EXE set, `make check` ran as run (N) (exit status 0, above), and `make lock` on
commit 265bd74 ended with exit status 0 in 1191 s.

| Target | Does |
|---|---|
| `make layout` | the GDS of dcell, injmux and capbank from `layout/*.tcl` in batch Magic, under `build/layout/` |
| `make layout-png` | the pictures `doc/layout_*.png` from that GDS (`scripts/plot_layout.py`, in the kit's Python with the klayout module) |
| `make loop-n` | closed transistor loop at N = 5 and 6 at every corner, outside the whole run; writes `doc/loop_n5_n6.rst` |
| `make tune` | tuning curves at the typical corner |
| `make offset-n5` | offset bench at the N = 5 lock point at every corner, 12 samples, outside the whole run (`doc/offset.rst`) |
| `make crossings` | tune, selmargin, the closed loop, ldo, ldo_pm, ldo_rearm and coldstart at ss -40 C and ff 125 C, both at 1.71 V, by `signoff sim --at` with signoff's own corner headers (vring stays the corner's), outside the whole run; `scripts/crossing.py` prints each crossing's rows and fails on a failed bench or a missing file |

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
other, clocked from refn. The counter is clocked from ph0 and forms sel from ph3 and ph7, an eighth
of a period ahead of the feedback edge's taps; it holds bit1 under align, since ph0 sits high while
the ring is stopped. reftap carries a copy of the counter's clock gates, so the detector's two
inputs are equally loaded.

## Control logic

`mdll_ctrl` (`rtl/`) is synthesisable SystemVerilog on the reference clock, with a Gray-coded
div counter in the div domain and two-flop synchronisers. `doc/logic.rst` gives its ports, its
sequence and the fit format of its bench. The ring powers up latched in common mode (both outputs
of stages one and three high, of two and four low) and runs only once align has held stage one to
the reference, so the start passes the align pulse of the stop state, whose fall launches the ring
before the band search, after every reset. The `coldstart` bench powers the analog top up from
zero with the RTL's own sequence and counts the ring's edges in the first 16 cycles of the first
band-search window (row cold_start, at least 20), and the logic bench's plant holds the ring
stopped until an align. Its register block:

| Addr | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0x0 | n | [2:0] | 5 | N (5, 6 or 7); a new N restarts at band search |
| 0x1 | control | [0] hold, [1] restart, [2] clear | 0 | park, restart at band search, clear sticky flags |
| 0x2 | status | [0] lock, [1] band_err, [2] lost, [3] slip, [7:4] state | 0 | |
| 0x3 | band | [2:0] | 0 | band in use |
| 0x4 | trim | [4:0] | 16 | trim code in use |
| 0x5, 0x6 | count | [8:0] | 0 | div edges in the last 64-cycle window |
| 0x7 | votes | [5:0] | 0 | early votes in the last 32-vote window |
| 0x8 | restarts | [7:0] | 0 | restarts at band search, saturating; the cold start is not one |
| 0x9 | windows | [7:0] | 0 | count windows finished |

The `logic` bench runs it in Icarus under cocotb around the edge-by-edge plant model
(`milregmdll/plant.py`, built on `milregmdll/model.py`), self-checking, and the reset test fails on
any unknown output. Its corner fits `tests/cases/logic_fit_tt.json`, `_ss` and `_ff` are the model
bench's fits on commit 375adaa (the band plan's circuits, extracted delay line, other cells
schematic), written by `scripts/save_fits.py`; each file's note names its run. Three cases fail
and are kept as listed misses (pending `logic.listed_misses`, `doc/logic.rst`): the drift after a
hold at 3.75 ps/us, the slow drift after a hold at two of its six noise seeds (Design failures,
'Drift after a hold with the lower jitter of the band plan'), and the nearer code at tt with the
null two thirds of a step above a code, where both windows of the search's final pair are
one-sided and the tie keeps the search's code.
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
