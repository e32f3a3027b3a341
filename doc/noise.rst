Random jitter estimate and supply sensitivity
=============================================

``milregmdll.noise`` estimates the random jitter of the output from the ring's impulse
sensitivity function (ISF) and the noise that ``.noise`` gives for the delay cell and the pump,
propagated through the edge-by-edge loop model. ngspice has no periodic noise analysis and its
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
   * - ``jitter_estimate(params, v_lock, ring, sources, pulse=150e-12)``
     - no simulation: the edge-by-edge model with seeded noise
     - rms in ps over 10 kHz to 50 MHz at N·f_ref, its parts (ring white, ring flicker, pump), the
       ring's per-cycle jitter and its accumulation over N cycles, Gamma rms and dc, G
   * - ``supply_sensitivity(folder, band=, vctrl=, hertz=700e6)``
     - one transient of three rings on rails vring - 30, 0, + 30 mV
     - fitted Hz/V and per volt, worst adjacent segment, the table

The decks include ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` and ``blocks/ring.sp``, take
``{vdd}`` and ``{vring}`` from the corner, and run at most two ngspice processes, one thread
each. With the ring as committed a corner costs under 2 CPU-minutes (ISF 80 s, noise 5 s,
supply 20 s); sampler loads on the ring nodes make its transients two to three times slower.

The model bench calls them at the lock point that it has chosen:

.. code-block:: python

   folder = corner.folder / "noise"
   ring = noise.isf(folder, band=blocks.band, vctrl=blocks.v_lock, hertz=N_LOOP * F_REF)
   sources = noise.noise_sources(folder, ring, band=blocks.band, vctrl=blocks.v_lock, trim=blocks.trim)
   estimate = noise.jitter_estimate(blocks.params(N_LOOP, blocks.band), blocks.v_lock, ring, sources)
   supply = noise.supply_sensitivity(folder, band=blocks.band, vctrl=blocks.v_lock, hertz=N_LOOP * F_REF)
   figures["rj_rms_ps"] = estimate["rms_ps"]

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

The model steps once a reference cycle k, with a the period deviation that vctrl sets, d the
flicker deviation, w the walk of white period jitter from the injected edge, q the pump charge:

.. math::

   x_{k,m} = m\,(a_k + d_k) + w_{k,m}, \quad m = 0 \ldots N-1, \quad w_{k,0} = 0

   e_k = N\,(a_k + d_k) + w_{k,N}

   a_{k+1} = a_k - \frac{G}{N} e_k + \frac{g'}{g}\frac{T_0}{C} q_k

with G from the model at the lock point. The reference edge replaces the ring's N-th edge, so the
walk restarts each reference cycle. Slow parts are seeded sequences shaped to their density
(log-log between the analysis points, 1/f below 1 kHz) at f_ref. The output sequence x, 2^18
reference cycles at N·f_ref, goes
through a Welch spectrum (Hann, 2^18 points), which is summed from 10 kHz to 50 MHz. Each part
runs alone with the same seeds, and all together for the total.

Left out
--------

- the reference and its buffer, the detector, tap buffers and the counter
- the regulator's noise on vreg, and the bias's noise except through the pump
- correlation between nodes, and the ISF of nodes other than out1_p (taken equal by symmetry)
- partial injection: the reference edge is taken to replace the ring's edge fully (at ss a large
  late error is only partly removed; Design failures, 'Late start error grows at ss')
- loads that the analog top adds outside ``blocks/ring.sp`` (the counter's start input on out1_p)
- the pump's noise outside its detector pulse, and the noise bandwidth of its sources within it
- noise at harmonics of the ring weighted by the ISF's Fourier terms: white noise is taken at the
  ring frequency
