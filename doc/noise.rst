Random jitter estimate and supply sensitivity
=============================================

``milregmdll.noise`` estimates the random jitter of the output from the ring's impulse
sensitivity function (ISF), the noise that ``.noise`` gives for the delay cell and the pump, and
the regulator's noise on vreg through the ring's rail sensitivity, propagated through the
edge-by-edge loop model. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an estimate, never a simulation of noise, and
every result carries ``kind = "estimate"``. It also measures the ring's frequency against its
rail for the model and the supply-jitter budget.

Functions
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Runs
     - Returns
   * - ``isf(folder, band=, vctrl=, hertz=700e6)``
     - a probe of the period, then one reference and one kicked transient of ``blocks/ring.sp``
     - ``Isf``: kick phases (cycles after the rising edge of out1_p - out1_n), Gamma / q_max in
       rad/C, period, swing, node capacitance, q_max, Gamma, its rms and dc, 16 bias points
   * - ``noise_sources(folder, ring, band=, vctrl=, trim=16)``
     - ``.noise`` of stage one at each bias point, and of the pump at the lock vctrl
     - per bias point the spectrum of the node's short-circuit noise current (A²/Hz), its white
       level at the ring frequency and its flicker coefficient (density above white times f at
       1 kHz, A²); the same for the pump's output current, white at 1 GHz
   * - ``regulator_noise(folder, vring=, load=4e-3)``
     - ``.noise`` of the regulator with the bias cell at the corner
     - vreg's density (V²/Hz) from 1 kHz to 2 GHz, vreg at the operating point, rms over 10 kHz
       to 50 MHz and over 50 to 500 MHz, density at 1 MHz
   * - ``jitter_estimate(params, v_lock, ring, sources, per_volt=, pulse=150e-12)``
     - no simulation: the edge-by-edge model with seeded noise
     - rms in ps over 10 kHz to 50 MHz at N·f_ref, its parts (ring white, ring flicker, pump,
       regulator), the rms period deviation that vreg sets, the ring's per-cycle jitter and its
       accumulation over N cycles, Gamma rms and dc, G
   * - ``supply_sensitivity(folder, band=, vctrl=, hertz=700e6)``
     - one transient of three rings on rails vring - 30, 0, + 30 mV
     - fitted Hz/V and per volt, worst adjacent segment, the table

The decks include ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` (the ring decks also
``blocks/ring.sp``), take ``{vdd}`` and ``{vring}`` from the corner, and run at most two ngspice
processes, one thread each. With the ring as committed a corner costs under 2 CPU-minutes (ISF
80 s, noise 5 s, supply 20 s); sampler loads on the ring nodes make its transients two to three
times slower. The regulator's deck costs under 1 CPU-second.

The model bench calls them at the lock point that it has chosen:

.. code-block:: python

   folder = corner.folder / "noise"
   ring = noise.isf(folder, band=blocks.band, vctrl=blocks.v_lock, hertz=N_LOOP * F_REF)
   sources = noise.noise_sources(folder, ring, band=blocks.band, vctrl=blocks.v_lock, trim=blocks.trim)
   supply = noise.supply_sensitivity(folder, band=blocks.band, vctrl=blocks.v_lock, hertz=N_LOOP * F_REF)
   sources["regulator"] = noise.regulator_noise(folder, vring=corner.vring)
   estimate = noise.jitter_estimate(blocks.params(N_LOOP, blocks.band), blocks.v_lock, ring, sources,
                                    per_volt=supply["per_volt"])
   figures["rj_rms_ps"] = estimate["rms_ps"]
   figures["rj_regulator_ps"] = estimate["regulator_ps"]

The supply sweep and then the regulator's deck run beside the two ISF runs, so the bench keeps
three ngspice processes at most.

ISF
---

The ring runs free (sel low, reference inputs at vss as on the dummy muxes, vctrl held through
100 ohm, taps loaded with 20 fF). A first run of 20 cycles gives the period. Two runs of 12
settling cycles and 24 kicks follow, at 200 steps a period with trap. The kicked run drives
2 fC trapezoids (5 ps edges, 10 ps top) into out1_p, one every 4 + 1/24 periods, so the
kicks step through the cycle. A kick's phase is counted on the kicked ring, which runs behind
the reference by the shifts of the kicks before. The reference run carries the same source at zero current, so the
two runs share their breakpoints.

The shift of each kick is the change of the mean edge-time difference between the runs, read
from 1.5 periods after the kick to the next kick. Then

.. math::

   \frac{\Gamma(\phi)}{q_{max}} = -\frac{2\pi\,\Delta t}{T\,\Delta q}

An earlier edge is a phase advance and a positive Gamma. q_max = C_node · swing, where C_node
is the mean of the charge over voltage step of the kicks that land on the high and on the low
level; the two differ by nearly two, and only the dimensionless Gamma depends on this choice.

Noise sources
-------------

.. list-table::
   :header-rows: 1

   * - Source
     - Deck
     - Held
   * - delay cell
     - injmux, dcell and both capbanks of stage one, as in the ring
     - mux inputs at the dcell input voltages of the bias point; outputs at their voltages through
       1 ohm sense resistors; vctrl, band bits and rail through resistors
   * - pump
     - cpump and bias, UP and DN both on, trim code of the loop
     - vctrl at the lock point through a 1 ohm sense resistor

Every bench resistor is ``noisy=0``: the held inputs' noise is the previous stage's output noise,
counted at that node, and vctrl's noise is the pump's. ``.noise`` runs without KLU from 1 kHz to
10 GHz (pump 1 GHz), 10 points a decade. The white level is the density at the ring frequency
(pump: 1 GHz); the slow part is the density above it, used as measured, since neither spectrum
is a clean 1/f (the pump's rises to 30 times its white level between 1 and 10 MHz).

Propagation
-----------

Per node, with g = Gamma / q_max, and S_w and S_s(f) the white level and slow part interpolated
over phase (cyclostationary noise):

.. list-table::
   :header-rows: 1

   * - Term
     - Value
   * - white phase diffusion (rad²/s)
     - D = ½ ⟨g² S_w⟩ over the cycle
   * - ring period jitter, one cycle
     - σ = √(8 D T₀) / ω₀, eight ring nodes, independent
   * - slow period deviation, density at f
     - 8 ⟨g √S_s(f)⟩² (T₀ / ω₀)², as one source whose strength follows the bias
   * - pump charge, one detector pulse
     - white √(S_w τ / 2); slow part density τ² S_s(f); τ = 150 ps
   * - vctrl to ring period
     - (g′/g) T₀ / C per coulomb
   * - vreg to ring period, one value a period
     - r = −s T₀ v̄, v̄ the mean of vreg over the period; s the ring's rail sensitivity

The model steps once a reference cycle k, with a the period deviation that vctrl sets, d the
flicker deviation, u the white period jitter and r the regulator's deviation of ring period j,
w their walk from the injected edge, q the pump charge:

.. math::

   w_{k,m} = \sum_{j<m} \left(u_{k,j} + r_{k,j}\right), \quad w_{k,0} = 0

   x_{k,m} = m\,(a_k + d_k) + w_{k,m}, \quad m = 0 \ldots N-1

   e_k = N\,(a_k + d_k) + w_{k,N}

   a_{k+1} = a_k - \frac{G}{N} e_k + \frac{g'}{g}\frac{T_0}{C} q_k

with G from the model at the lock point. The reference edge replaces the ring's N-th edge, so the
walk restarts each reference cycle. Slow parts are seeded sequences shaped to their density
(log-log between the analysis points, 1/f below 1 kHz) at f_ref; the regulator's is shaped at
N·f_ref, one value a ring period. The output sequence x, 2^18 reference cycles at N·f_ref, goes
through a Welch spectrum (Hann, 2^18 points), which is summed from 10 kHz to 50 MHz. Each part
runs alone with the same seeds, and all together for the total: ``rms_ps`` is the joint run, not
a root sum of squares, and the parts add in power within a few per cent because they are
independent.

Regulator
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - deck
     - ldo with the bias cell sinking its ibias as in the analog top (the pump's bias output into
       vdd18 through 0 V), en at vdd, a current-source load of 4 mA (the vreg domain in lock,
       noiseless), the regulator's own output capacitance only, vdd through a noiseless 0.5 ohm
   * - analysis
     - ``.op`` and ``.noise v(vreg) vdd`` from 1 kHz to 2 GHz, 20 points a decade, without KLU;
       the run fails if vreg at the operating point lies more than 5 % from the corner's vring
   * - rail sensitivity s
     - ``supply_sensitivity``'s per volt at the lock point (relative frequency per volt)

A ring period shortens by s times the integral of vreg over it, so the period deviation is
vreg's mean over the period (a sinc) sampled once a period, with the images above N·f_ref/2
folded down as far as the table reaches:

.. math::

   S_r(f) = (s\,T_0)^2 \sum_{f'} S_v(f')\,\mathrm{sinc}^2(f' T_0),
   \quad f' = f,\; k N f_{ref} \pm f

The walk carries r like the white jitter: injection removes what lies within the window and
leaves the window's mean error, and the detector and pump act on e as on every other part, so
the loop's own high-pass (1 − z⁻¹) / (1 − (1 − G) z⁻¹) removes vreg's slow part. For a slow
vreg this is the closed form of the design review (D6),

.. math::

   \sigma \approx \frac{N-1}{2}\,|s|\,T_0
   \sqrt{\int_{10\,kHz}^{50\,MHz} S_v(f)\,\frac{f^2}{f^2 + f_c^2}\,df},
   \quad f_c = \frac{G f_{ref}}{2\pi}

The unit tests hold the model to it with synthetic inputs (1273 µV over 10 kHz to 50 MHz,
1.8 per volt, N = 7; ps rms):

.. list-table::
   :header-rows: 1

   * - vreg density
     - model, f_c 1 MHz
     - closed form
     - model, f_c 3 MHz
     - closed form
   * - flat to 5 MHz
     - 8.46
     - 8.37
     - 6.12
     - 6.07
   * - flat to 50 MHz
     - 9.09
     - 9.67
     - 9.11
     - 9.37
   * - shaped as the regulator at ss
     - 6.17
     - 6.12
     - 4.47
     - 4.38

The design review gives 6.2 and 4.4 ps for the last row. Flat to 50 MHz the closed form reads
3 to 6 % high, because the window's mean of a fast vreg is less than three periods' worth; the
same rms spread flat gives about 9.1 ps where the regulator's own shape gives 4.5 to 6.2,
because most of its noise lies below 1 MHz, where the loop removes it.

.. list-table:: vreg noise of the ldo cell in cells/ldo.sp (``signoff sim signoff/milregmdll.toml ldo_noise --corner C``, schematic, bias cell, 10 kHz to 50 MHz)
   :header-rows: 1

   * - Corner
     - vreg at 4 mA
     - at 4 mA
     - at 10 mA (row ``ldo_noise``)
     - density at 1 MHz, 4 mA
   * - tt_027C_1v80
     - 1.5058 V
     - 92.3 µV
     - 98.9 µV
     - 37.3 nV/√Hz
   * - ss_125C_1v71
     - 1.4996 V
     - 102.4 µV
     - 108.1 µV
     - 42.9 nV/√Hz
   * - ff_n40C_1v89
     - 1.4991 V
     - 85.2 µV
     - 91.0 µV
     - 31.2 nV/√Hz

The cell before the redesign of design review D6 gave 1242, 1294 and 1196 µV at 4 mA (583 nV/√Hz
at 1 MHz at tt) and a regulator part of 4.42 ps at ss; Design failures, 'Regulator noise ten
times its budget', gives the cause and the fix.

.. list-table:: Model bench at ss_125C_1v71 (``signoff sim signoff/milregmdll.toml model --corner ss_125C_1v71 -j 2`` on the regulator of commit bea4524; model fitted to the extracted delay line, other cells schematic; an estimate)
   :header-rows: 1

   * - Figure
     - Value
   * - rj_rms_ps (joint run)
     - 0.565 ps
   * - rj_regulator_ps
     - 0.419 ps
   * - rj_ring_white_ps, rj_ring_flicker_ps, rj_pump_ps
     - 0.373, 0.010, 0.065 ps
   * - rj_rail_period_ps (each period's deviation, 1 kHz to N·f_ref/2, images folded)
     - 0.336 ps
   * - vreg_noise_uv, vreg_noise_high_uv (10 kHz to 50 MHz, 50 to 500 MHz)
     - 102.2, 0.98 µV
   * - vreg_sensitivity_per_v at the lock point
     - 1.47

The regulator's part is still the largest, but the total lies far inside the 6 ps stretch row.
The whole run's figures are in the README.

Left out
--------

- the reference and its buffer, the detector, tap buffers and the counter, and vreg's noise
  through their delays (only the ring's period follows vreg)
- the bias's noise except through the pump and the regulator, and its correlation between the
  two (each deck carries its own bias cell, taken as independent)
- the supply's own noise on vdd18, and the rail's wiring between the regulator and the ring
- the ring's rail sensitivity over frequency: the static per volt weights vreg evenly over the
  period (no supply ISF), and vreg's images beyond the noise table (2 GHz) are dropped
- the regulator's load other than 4 mA: its noise at other loads is not run
- correlation between nodes, and the ISF of nodes other than out1_p (taken equal by symmetry)
- partial injection: the reference edge is taken to replace the ring's edge fully (at ss a large
  late error is only partly removed; Design failures, 'Late start error grows at ss')
- loads that the analog top adds outside ``blocks/ring.sp`` (the counter's start input on out1_p)
- the pump's noise outside its detector pulse, and the noise bandwidth of its sources within it
- noise at harmonics of the ring weighted by the ISF's Fourier terms: white noise is taken at the
  ring frequency
