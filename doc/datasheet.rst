ostiq datasheet
===============

ostiq is a 4 GHz quadrature fractional-N PLL for IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, −40 to 125 °C). It takes a 150 MHz reference and gives four clocks at 0°, 90°, 180° and 270° between 3.92 and 4.08 GHz for the quarter-rate transmitter of a 16 Gb/s serial link. The loop is a type-II charge-pump PLL with a third-order passive filter and a bandwidth of about 2 MHz. The oscillator is a current-reuse quadrature LC VCO with a 4-bit capacitor bank, and a MASH 1-1-1 sets the division ratio N = 26.13 to 27.2 every reference cycle. A band search at start-up is the only calibration.

The IP is delivered as hand-written SPICE subcircuits for the analog part (top cell ``ostiq`` in ``circuits/ostiq.spice``), a drawn prescaler (``layout/prescaler.py``), and synthesisable SystemVerilog for the controller (``pll_ctrl`` in ``rtl/``), which has been taken through the kit's OpenROAD flow.

Block diagram
-------------

::

   ref 150 MHz --> PFD --up/dn--> charge pump --> loop filter --vctrl--> QVCO --I,Q--> 4 output buffers --> clk0/90/180/270
                    ^  | late          ^ hold                            ^ band[3:0]  |I         |Q
                    |  div             | vmid                            |      tap buffer  tap buffer
                    |                  |                                 |           v          v
                    +---- TSPC MMD <--clk-- CML /2/3 prescaler <---------+------- (I)     dummy prescaler (Q)
                          ^ p[3:0] (latched inside the MMD)
     pll_ctrl: registers, band search, lock detector, sequencer, MASH 1-1-1
     bias generator: icp, ivco, ipre, itap, ibuf, vmid, en

Pins
----

The integrator connects the pins below. The analog top and ``pll_ctrl`` are joined inside the IP by ``div`` (as ``clk_div``), ``late``, ``p[3:0]``, ``band[3:0]`` (as ``b0`` to ``b3``), ``hold`` and ``en``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Block
     - Function
   * - ref
     - in
     - analog top, and ``clk_ref`` of ``pll_ctrl``
     - 150 MHz reference, CMOS levels
   * - clk0, clk90, clk180, clk270
     - out
     - analog top
     - four output clocks, each sized for the clock pins of four flip-flops and 20 fF of wire
   * - rst_n
     - in
     - pll_ctrl
     - asynchronous reset, low active, released through two flip-flops in each clock domain
   * - addr[2:0], wdata[7:0], wr
     - in
     - pll_ctrl
     - register bus on ``ref``, one cycle a write
   * - rdata[7:0]
     - out
     - pll_ctrl
     - read data
   * - vdd, vss
     - supply
     - both
     - 1.2 V ±5 %

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Access
     - Function
   * - 0, 1, 2
     - FRAC_LO, FRAC_MID, FRAC_HI
     - 7:0
     - RW
     - FRAC[23:0], staged until a commit
   * - 3
     - NINT
     - 4:0
     - RW
     - staged; a write outside 26 to 27 is refused and sets STATUS.range_error
   * - 4
     - CTRL
     - 0 enable, 1 band override, 2 dither, 3 commit
     - RW, commit reads 0
     - a commit applies FRAC, NINT and dither together and starts a band search
   * - 5
     - BAND_OVR
     - 3:0
     - RW
     - band used while band override is set
   * - 6
     - STATUS
     - 0 lock, 1 cal_fail, 2 range_error, 7:4 state
     - RO, write 1 to bit 2 to clear
     - states: 0 off, 1 starting, 2 searching, 3 settling, 4 waiting for lock, 5 locked, 6 failed
   * - 7
     - BAND
     - 3:0
     - RO
     - band in use

The output frequency is (NINT + FRAC/2^24) × 150 MHz. Writes are accepted from the third ``ref`` edge after ``rst_n`` rises.

Operating modes
---------------

**Start-up.** Write FRAC and NINT, then set CTRL.enable and CTRL.commit. The sequencer raises ``en``, which starts the bias generator and the QVCO, and waits 64 reference cycles (STATUS state 1). Note that the 100 kΩ filters on the VCO's gate biases need about 3 µs to charge after vdd rises, so the supply should be up that long before enable.

**Band search.** With ``hold`` asserted the pump is off and vctrl is tied to vmid (0.552 V at typical), within 10 mV after 128 reference cycles from either end of the window. The search then counts ``div`` over 256 reference cycles for each step of a binary search over the 16 bands, with 16 cycles of settling between steps, and keeps the nearer of the two bands on either side of the target (state 2). A band whose count is more than 3 from the target raises STATUS.cal_fail, as does a divider that gives no count within 64 cycles.

**Locked.** The loop is closed (state 3, then 4). Lock is declared after 512 reference cycles with ``late`` low and the running ``div`` minus ``ref`` count within ±1, and STATUS.lock is set (state 5). Cold start to lock takes 12.3 to 13.0 µs over the corners in the model, band search included (CI run of 2026-12-26).

**Loss of lock.** Four late cycles in 64, or a running count beyond ±2, clear STATUS.lock and start a new search. With no lock in 1024 cycles the sequencer steps one band towards the sign of the running count and tries twice before it sets cal_fail (state 6).

**Late cycles.** ``late`` is set when UP or DN is still high 3.5 to 4 prescaler periods after its edge, which is a phase offset of 1.65 to 2.12 ns over the corners and crossings and above the in-lock range of 0.1 to 1.4 ns. Every late cycle restarts the 512-cycle lock count. So a loop whose ``late`` is set in 5 % of its cycles does not declare lock, and after three waits of 1024 cycles it ends in state 6 with cal_fail set and ``hold`` asserted, with the VCO about 11 MHz off the target. It stays in that state after ``late`` stops until you write CTRL with commit set, which starts a new search. If ``late`` stops before the third wait ends, lock follows on a later retry without a write. From a held lock, the same 5 % cleared lock after 247 cycles in the bench's case and started a new search (logic bench, case ``sparse_late``).

**Hold.** ``hold`` is asserted by the sequencer during every search. The pump's output switches are then off and the filter is tied to vmid through about 35 Ω.

**Band override.** With CTRL.band_override set, the band in BAND_OVR is used and no search runs. This is meant for bring-up and characterisation.

A commit of a new word stages FRAC, NINT and dither into the ``div`` clock domain through a request and acknowledge handshake, so the MASH never sees a mix of old and new bytes, and every commit starts a search.

Performance
-----------

Each row of the specification is given with its limit, its worst figure over the corners at which the specification sets it, the corner where that occurs, the source of the figure and the run that made it. Corners: typical (tt, 1.2 V, 27 °C, coil Q 11), slow (ss, 1.14 V, 125 °C, wcs passives, coil Q 10) and fast (ff, 1.26 V, −40 °C, bcs passives, coil Q 12). "Schematic" is kit devices with estimated wire loads, "extracted" is the prescaler and its twin as extracted from the drawn layout (capacitance only), and "model" is the phase-domain model fed by block decks at the same corner. Rows in bold are not met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
     - Run
   * - Lowest band at 0.30 V (band_low)
     - ≤ 3.92 GHz
     - 3.682 GHz
     - fast
     - schematic
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``vco``
   * - Highest band at 0.80 V (band_high)
     - ≥ 4.08 GHz
     - 4.218 GHz
     - fast
     - schematic
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``vco``
   * - Smallest overlap of adjacent bands (band_overlap)
     - ≥ 0 MHz
     - 33.2 MHz
     - slow
     - schematic
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``vco``
   * - Quadrature error, bands 0 and 15, both starts (quadrature_corners)
     - ≤ 3°
     - 0.003°
     - every corner
     - schematic, extracted prescalers
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``vco``
   * - Quadrature error, worst of 12 mismatch samples (quadrature_error)
     - ≤ 3°
     - 1.07°, worse half of each read
     - typical
     - schematic, extracted prescalers
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``quadrature``
   * - Integrated jitter, 10 kHz to 100 MHz (jitter)
     - ≤ 1.5 ps at slow
     - 1.05 ps
     - slow
     - model, extracted prescaler
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``model``
   * - Reference spur (reference_spur)
     - ≤ −40 dBc at slow
     - −58.0 dBc
     - slow
     - model, extracted prescaler
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``model``
   * - Phase margin over 3.92 to 4.08 GHz with every band that the search can keep, at the corners and at ff, 125 °C, 1.14 and 1.26 V and ss, 1.14 V, −40 °C (phase_margin, and the own rows kept_band_margin, kept_band_margin_fast_hot and kept_band_margin_slow_cold)
     - ≥ 50°
     - 53.6°, at 4.049 GHz in band 11 (309 MHz/V)
     - ss, 1.14 V, −40 °C
     - model on schematic tuning curves
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``band_margin``; the three targets of ``phase_margin`` in the nearest band give 55.1° at slow (``model``)
   * - Targets that a band the search can keep reaches only outside 0.30 to 0.80 V (own rows kept_band_reach, kept_band_reach_fast_hot, kept_band_reach_slow_cold)
     - 0
     - 0
     - every corner and crossing run
     - model on schematic tuning curves
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``band_margin``
   * - Lock from cold start, band search included (lock_time)
     - ≤ 20 µs
     - 13.0 µs
     - slow
     - model and RTL
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``model``
   * - Fractional spur, word near an integer (fractional_spur, stretch)
     - ≤ −50 dBc
     - −63.6 dBc
     - fast
     - model, extracted prescaler
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``model``
   * - Power in lock, buffers included (power)
     - ≤ 90 mW at typical
     - 35.7 mW
     - typical
     - schematic, extracted prescalers
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``loop``
   * - Model against transistors, phase step (step_agreement)
     - ≤ 20 %
     - 5.17 %
     - fast
     - schematic and model
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``loop``
   * - Failed lock criteria (lock_typical, lock_corners)
     - 0
     - 0
     - every corner
     - schematic, extracted prescaler
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``loop``
   * - Logic bench failures, cases, unknown outputs (logic_failures, logic_cases, logic_reset)
     - 0, ≥ 8, 0
     - 0, 16, 0
     - no corner
     - RTL around the model's plant
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``logic``
   * - Worst setup and hold slack, slow and fast, 5 % derate (flow_setup_slack, flow_hold_slack)
     - ≥ 0 ns
     - 0.432 ns setup, 0.077 ns hold
     - slow library
     - routed logic
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``flow``
   * - Violations after detailed routing, derate (flow_violations, flow_derate)
     - 0, ≥ 5 %
     - 0, 5 %
     - no corner
     - routed logic
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``flow``
   * - Divider chain range, modulus loop closed (prescaler_fmax)
     - ≥ 4.6 GHz
     - 4.76 GHz
     - slow
     - extracted
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``prescaler`` in 20 MHz steps

In the CI run of 2026-12-23 two bench runs were voided by a singular-matrix warning in an operating point that ngspice had solved by gmin stepping, the ``vco`` bench at slow and the ``loop`` bench at typical. The check was mended, and those figures come from ``signoff sim`` runs of the same benches on the mended commit. The fractional spur is a stretch row and gates nothing.

Band coverage
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 at 0.30 V
     - Band 15 at 0.80 V
     - Smallest overlap
     - Band holding 4.000 GHz, Kvco
   * - typical
     - 3.674 GHz
     - 4.283 GHz
     - 38.9 MHz
     - 9, 187 MHz/V
   * - slow
     - 3.650 GHz
     - 4.319 GHz
     - 33.2 MHz
     - 9, 194 MHz/V
   * - fast
     - 3.682 GHz
     - 4.218 GHz
     - 40.3 MHz
     - 10, 194 MHz/V

The band figures are from the ``vco`` bench (schematic) and the Kvco at 4.000 GHz from the ``loop`` bench's level and load runs, both from the CI run of 2026-12-26 (clean clone of 2e6cd0b). The tuning curves at typical are below (``doc/tuning_curves.png``, drawn by ``doc/plots.py`` from the same run).

.. image:: tuning_curves.png

Phase margin with the kept band
-------------------------------

The band search keeps the nearer of the two bands either side of the target by their counts of 256 reference cycles, and a count reads one high or low with the window's phase, so near the midpoint between two bands either can be kept. The ``band_margin`` bench finds every band that the search can keep for each target from 3.92 to 4.08 GHz in 1 MHz steps, reads those bands at fixed vctrl in 50 mV steps from settled bias, and gives the model's phase margin at each band's local Kvco, with the pump current at the lock voltage, the vtune load, the filter and the delays measured at the same point. A target that its kept band reaches only outside the pump's 0.30 to 0.80 V window counts as a miss. The varactor gates are biased one replica Vgs above vmid, so the steep part of each band stays about vmid over process, supply and temperature, and every kept band reaches its targets inside the window at all six points.

.. list-table::
   :header-rows: 1

   * - Point
     - Least margin
     - Target, band, vctrl
     - Kvco there
     - Kvco over the kept bands
     - Bands kept
   * - typical
     - 55.8°
     - 4.051 GHz, 11, 0.485 V
     - 285 MHz/V
     - 168 to 287 MHz/V
     - 7 to 11
   * - slow
     - 54.6°
     - 4.073 GHz, 11, 0.489 V
     - 289 MHz/V
     - 112 to 289 MHz/V
     - 7 to 11
   * - fast
     - 56.5°
     - 4.052 GHz, 12, 0.519 V
     - 294 MHz/V
     - 185 to 300 MHz/V
     - 7 to 13
   * - ff, 1.14 V, 125 °C, bcs passives
     - 57.9°
     - 4.053 GHz, 11, 0.498 V
     - 278 MHz/V
     - 163 to 279 MHz/V
     - 7 to 12
   * - ff, 1.26 V, 125 °C, bcs passives
     - 56.8°
     - 4.064 GHz, 12, 0.557 V
     - 267 MHz/V
     - 159 to 267 MHz/V
     - 7 to 13
   * - ss, 1.14 V, −40 °C, wcs passives
     - 53.6°
     - 4.049 GHz, 11, 0.451 V
     - 309 MHz/V
     - 134 to 314 MHz/V
     - 7 to 11

The figures come from the model on schematic tuning curves, ``band_margin`` in the CI run of 2026-12-26 (clean clone of 2e6cd0b), with no miss at any point. The least margin lies at the top of a band's Kvco curve, where the crossover rises to 2.15 to 2.56 MHz. The curves that the bench read are below (``doc/kept_band_curves.png``, drawn by ``doc/plots.py kept-bands`` from the same run).

.. image:: kept_band_curves.png

Output clocks
-------------

The clocks are read at the flip-flop clock pins of the ten-cycle transistor run of the ``loop`` bench, in lock at 4.000 GHz, with four ``sg13g2_dfrbp_1`` and 20 fF of wire on each output. Skew is the delay of each rising edge after the rising edge of clk0, less its ideal share of a quarter period. Rise and fall are 20 to 80 % of vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty cycle, four clocks
     - Skew of clk90, clk180, clk270
     - Rise, 20 to 80 %
     - Fall, 80 to 20 %
     - Run
   * - typical
     - 50.10 to 50.11 %
     - 0.01, 0.01, 0.00 ps
     - 23.1 ps
     - 18.7 ps
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``loop``
   * - slow
     - 50.02 to 50.05 %
     - 0.02, 0.04, 0.02 ps
     - 34.1 ps
     - 28.6 ps
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``loop``
   * - fast
     - 50.16 %
     - 0.00, 0.01, 0.00 ps
     - 17.0 ps
     - 13.4 ps
     - CI run of 2026-12-26 (clean clone of 2e6cd0b), ``loop``

The four outputs agree to 0.01 ps in their edges, because the schematic has no mismatch, so the skew shows only what the symmetric design leaves. With mismatch the tanks alone give up to 1.07° of quadrature error (0.74 ps at 4 GHz) over 12 samples at typical, and the output buffers' own mismatch is not simulated.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - CML prescaler, drawn (``prescaler.area_um2``), two instances
     - 4145 µm² each
     - layout, ``signoff run signoff/prescaler.toml`` in the CI run of 2026-12-23
   * - ``pll_ctrl``, routed (2445 cells, 419 flip-flops, 43 % utilisation)
     - 0.126 mm² die, 0.044 mm² of cells
     - ``make flow`` of 2026-12-23
   * - Loop filter (C1 90 pF, C2, C3, R1, R3)
     - about 0.065 mm²
     - estimate from the summed cap_cmim area (0.063 mm²), not drawn
   * - QVCO cores, bank, varactors, tap and output buffers, PFD, pump, MMD and bias
     - about 0.06 mm²
     - estimate, twice the summed cap_cmim and gate area of the schematics, not drawn
   * - Two coils (2.4 nH differential)
     - not estimated
     - pi models outside the drawn circuit

Power
-----

The analog total is measured in lock. The split by block is an estimate from each block's bias currents at typical, and the logic's figure comes from the flow's power analysis. The analog total and the logic together come to about 43 mW at typical, against the specification's 90 mW.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at typical
     - Source
   * - Whole analog top in lock, buffers included
     - 35.7 mW
     - schematic, extracted prescalers, ``loop`` ten-cycle run, CI run of 2026-12-26
   * - QVCO, two cores
     - 7.7 mW
     - 3.19 mA a core from the ``vco`` bench, the varactor bias included, estimate
   * - Prescaler and its twin
     - about 10 mW
     - tail currents (1.6 mA clock amplifier, 4 × 0.45 mA latches, 0.7 mA converter), estimate
   * - Two tap buffers
     - 3.8 mW
     - 1.6 mA tails, estimate
   * - Four output buffers
     - about 6 mW
     - 0.9 mA tails and the CMOS stages at 4 GHz, estimate
   * - PFD with its late sampler
     - 1.6 mW
     - schematic, ``pfd_quick`` at zero offset with a 4.000 GHz prescaler clock, ``signoff sim`` at typical of 2026-12-24
   * - MMD, pump, bias and vmid
     - about 4 mW
     - estimate, the rest of the measured total
   * - ``pll_ctrl``
     - 7.5 mW
     - ``make flow`` of 2026-12-23, typical library, both clocks at their constraint rates (150 and 200 MHz), activity 0.1 on data and inputs

Lock transient
--------------

The settling run of the ``loop`` bench at typical starts 40 mV below lock with 1 ns of phase error. Its oscillator and divider are behavioural, fitted to the transistor runs at the same corner, and its PFD, pump, filter and bias are transistors. The model started from the same state is drawn beside it (``doc/lock_transient.png``, ``doc/plots.py``). The plot was drawn from the ``loop`` bench at typical in the CI run of 2026-12-26 (clean clone of 2e6cd0b).

.. image:: lock_transient.png

Phase noise
-----------

The phase noise by source at the slow corner, from 1 kHz to 1 GHz, comes from the model fed by the block decks of the ``model`` bench (``doc/phase_noise.png``, ``doc/plots.py phase-noise``). It is an estimate from simulated device noise and sensitivities. The plot was drawn from the CI run of 2026-12-26 (clean clone of 2e6cd0b, 1.05 ps at slow). In band the pump's noise sets the level, and the MASH's own noise takes over near the loop bandwidth.

.. image:: phase_noise.png

Crossings
---------

The blocks' shortest decks were run again at the four crossings of the specification's ranges (``make crossings``, schematic blocks with the extracted prescaler, the bias, filter, hold and output buffer on 2026-12-24 at 02:26 UTC the tap buffer, prescaler, MMD, QVCO and pump from 06:32 to 07:39 UTC, and the PFD on 2026-12-25 from 10:01 to 10:45 UTC), with every block and deck as it is now except the prescaler's doubled cuts and gate contacts (Design failures, note 93) and the varactors' replica bias (note 95), which came after them and were not run at the crossings. Every deck passes at all four, except the QVCO's loop gain, which stays below 3 at three crossings (``signoff/pending``). The PFD's late window, with the sampler clocked by the dummy prescaler and the buffer on UP and DN, lies within 1.65 to 2.12 ns with no late error at the three corners and the four crossings (``pfd_quick``, 2026-12-25, Design failures, note 91). The slow and cold crossing, where it came nearest 2.2 ns before that buffer, is judged in CI as the row ``pfd_late_slow_cold``. The divider chain counts right above the railed oscillator at every crossing, by 4.0 % at the least (ss, 1.14 V, 125 °C with bcs passives). The README gives the table.

Sign-off
--------

The CI run of 2026-12-26 (``.ci/run`` on a clean clone of commit 2e6cd0b with an empty HOME, 8 cores, from 04:35 UTC, 5282 s for ``make test``) gave ``SIGNOFF PASS`` for the drawn prescaler and ``SIGNOFF OPEN`` for the PLL: 36 of its 37 rows passed in 4555 s, the three faults were caught in 686 s, and the only missed row is the own row ``vco_pushing`` (136.07 MHz/V at fast against 20), which stands in ``signoff/pending``. That commit holds the varactor gates biased from a replica (Design failures, note 95) and the ``band_margin`` bench with its six rows. The run before it, on b178a25, with the same circuits and benches but the ``vco`` bench's default time-out, met every other row and caught the three faults, but ended in ``SIGNOFF FAIL`` because the ``vco`` bench at fast passed 30 minutes (note 98). The run on eb1c560 (2026-12-25, from 14:10 UTC, 3441 s), before the replica bias, gave ``SIGNOFF PASS`` for the prescaler and ``SIGNOFF OPEN`` for the PLL with 30 of its 31 rows met and ``vco_pushing`` the one missed. The runs before them are described below.

The CI run of 2026-12-24 (``.ci/run`` on a clean clone of commit 7825d72, 5745 s) gave ``SIGNOFF PASS`` for the drawn prescaler and ``SIGNOFF OPEN`` for the PLL: 28 of its 29 rows passed, the three faults were caught, and the only missed row is the own row ``vco_pushing`` (134.67 MHz/V at fast against 20), which stands in ``signoff/pending``. The release run of the PLL's configuration (``signoff run --release -j 8 signoff/ostiq.toml`` on a clean clone of commit 00caa75, which holds the circuits, benches and logic of 7825d72, alone on the 8 cores, 2026-12-24, from 14:34 to 16:03 UTC) printed ``SIGNOFF FAIL ostiq (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals``. Its spec check met 28 of 29 rows in 4315 s, the one missed being ``vco_pushing`` (134.67 MHz/V at fast against 20), and its faults check caught 3 of 3 in 1010 s. Every row's figure repeats the CI run's to the last digit printed. ``vco_pushing`` has three recorded attempts (Design failures, QVCO note 6 and notes 55 to 57) and stands in ``signoff/pending`` with its best figure; a release fails on it until it is met. The parts and review findings that are not built yet are listed in ``signoff/pending``, and the README gives the run's times. The CI run of commit 8178ab2, which holds the same circuits, benches and logic (2026-12-24, from 18:03 UTC, 5487 s), gave the same verdicts: ``SIGNOFF PASS`` for the prescaler, and ``SIGNOFF OPEN`` for the PLL with 28 of 29 rows met, ``vco_pushing`` at 134.67 MHz/V at fast the one missed, and 3 of 3 faults caught.

After the late flag was counted in prescaler periods and the masters were sped up, the release run of the prescaler's configuration (``signoff run --release -j 2 signoff/prescaler.toml`` on a clean clone of commit 3d70e92, 2026-12-24, beside other simulations on the same 8 cores) gave ``SIGNOFF PASS prescaler``: lock, extraction, LVS, DRC, the layout fault, and ``prescaler_fmax`` at 6.0 GHz (the sweep's end), 4.7 and 6.0 GHz at typical, slow and fast with the modulus loop closed. Its bench took 1458 s of wall time for the three corners. An earlier release run on commit f47fec4, with the free-running bench, had given ``SIGNOFF FAIL prescaler`` because the bench at fast ran over its 30-minute limit under load.

Verification cost
-----------------

The CI log gives the CPU minutes of each bench run, counted from the processes of its run folder. The table gives the CI run of 2026-12-26 (clean clone of 2e6cd0b, from 04:35 UTC, with nothing else running) against the budget of each run (Architecture, Verification). The runs of one bench are listed at typical, slow and fast, and the quadrature runs are its 12 mismatch samples at typical. The plan gives ``band_margin`` no budget, and the CI log holds it to 15 CPU-minutes a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run (CPU-min)
     - Measured (CPU-min)
   * - ``loop``
     - 30
     - 63.1, 45.1, 72.9
   * - ``band_margin`` (with ff, 125 °C, 1.14 and 1.26 V, and ss, 1.14 V, −40 °C)
     - 15
     - 14.8, 12.1, 22.7, and 13.7, 18.3, 18.8
   * - ``vco``
     - 8
     - 28.7, 18.9, 33.4
   * - ``model``
     - 6
     - 19.1, 15.7, 20.4
   * - ``quadrature``
     - 1.5 a sample
     - 1.7 to 2.3
   * - ``prescaler``
     - 8
     - 8.3, 3.9, 8.5
   * - ``pfd_quick`` (with ss, 1.14 V, −40 °C)
     - 2
     - 21.2, 19.8, 20.9, and 20.0
   * - ``mmd_quick``
     - 2
     - 6.3, 5.0, 5.8
   * - ``vco_quick``
     - 2
     - 2.9, 2.1, 3.2
   * - ``sampler_stopped``
     - 2
     - 2.6, 2.6, 3.3
   * - ``tank_voltages``
     - 2
     - 1.4, 0.9, 1.5
   * - ``hold_quick`` (−40 and 125 °C)
     - 2
     - 0.1 each
   * - ``clock_load``
     - 2
     - under 0.1
   * - ``logic``
     - 1
     - 1.3
   * - ``flow``
     - 10
     - 8.8
   * - faults (``r1_short``, ``coupling_polarity``, ``band_neighbour``)
     - 15 in all
     - 54.8 (46.7, 6.5, 1.6)

The run took 648.6 CPU-minutes against about 340 for the budgets of its runs (90 of them the six ``band_margin`` runs), and 88 minutes against the 30 that the specification aims at. Every bench that the change did not touch took 40 to 50 % more CPU time than in the run on eb1c560 a day before (the ``prescaler`` bench 8.5 against 6.1 CPU-minutes at fast), and the six ``band_margin`` runs took 100.4. The loop bench at fast set the end of the run. ``signoff/pending`` (``ci-time``) gives the benches over budget and what was tried.

Limitations
-----------

- The supply pushing at 10 MHz is 51.0 MHz/V at typical and 136.1 MHz/V at fast (CI run of 2026-12-26), so supply ripple near the loop bandwidth must be kept low.
- A loop railed less than about 2.3 MHz short can be declared locked. The running count then loses lock after two cycle slips.
- With wire resistance extracted, the prescaler and MMD on a modelled supply rail and the tap buffer driven at the railed tank's swing, the divider chain counts right only 2.7 % above the highest oscillator frequency (band 15, vctrl at vdd) at ss, 1.14 V, 125 °C with bcs passives (4.54 GHz against 4.422 GHz, ``make chain-margin``, 2026-12-25), against the schematic margin of about 25 % that finding R3-6 asks for. With capacitance only the chain counts right to 4.76 GHz at slow, 10.1 % above the railed oscillator there (``prescaler`` bench in 20 MHz steps, ``signoff sim``, 2026-12-25). Doubled cuts and gate contacts in the prescaler brought the first figure up from 0.4 %, and the rest of the repair is not built yet (Design failures, notes 81 and 92 to 94).
- ``CTRL.dither`` resets to 0, while the jitter and fractional spur figures above are taken with dither on. Set it with the first commit. With dither off the model gives about −54 to −56 dBc of fractional spur near an integer, against −62 to −67 dBc with it (figures of the design review of the finished loop, not rerun here).
- Only the prescaler is drawn. Every other block is a schematic with estimated wire loads, and the coils are pi models with Q = 10 to 12.
