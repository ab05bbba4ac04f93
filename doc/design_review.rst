Design review
=============

The plan of ostiq was reviewed before design work by readers who had only the requirements and the plan, and who worked concrete cases through it. A second reading of the plan and the specification added the cases R2-1 and R2-2, a reading of the first closed loop added R3-1 to R3-10, a reading of the finished loop added R4-1 to R4-9, a reading of the crossings repair added R5-1 to R5-5, and runs of the tuning curves at the crossings added R6-1. The table keeps each finding with the case that fails, its severity, the fix that is now in the design or the plan, and the test or run that covers it. Where that test belongs to a part that is not built yet, the entry says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - One count in a 64-cycle window is 62.5 MHz, so a loop railed 6 MHz short reads within ±1 count and is declared locked. Loss needs three counts, so a retune that rails is never seen.
     - serious
     - Lock is judged by phase (the PFD's ``late`` flag) and by a running clk_div minus clk_ref count that is never cleared while the loop stays closed. Lock needs 512 quiet reference cycles, not 256, because a loop railed 3 MHz short keeps ``late`` low for about 400 cycles after pull-in and slips no cycle in that time.
     - Logic bench cases ``railed_short`` (3, 4.5 and 6 MHz short, no lock in 5000 cycles), ``retune_80mhz`` (loss, search and relock) and ``drift_loss_relock``. A loop railed less than about 2.3 MHz short can still be declared locked and is lost after two cycle slips (about 53 µs at 1 MHz); this residual case is kept in the datasheet's limitations.
   * - DR-2
     - The band search keeps band k when band k+1 counts 256.19 against a 256 threshold, and band k tops out below the target, so vctrl leaves its window.
     - serious
     - After the binary search the neighbour band is counted and the nearer count kept. Bands overlap by at least 32 MHz. With no lock in 1024 cycles the sequencer steps one band towards the sign of the running count.
     - Band overlap is measured by the ``vco`` bench at every corner (row ``band_overlap``). The logic-bench case ``band_step_sweep`` sweeps 73 targets in 1 MHz steps across two band steps of a table with 26 MHz overlap, and every searched band reaches its target. The model bench gives the cold-start lock time at every corner with the logic's own search (row ``lock_time``).
   * - DR-3
     - Gate coupling with no phase shift admits both the +90° and the −90° mode, and a bench started one way never sees the reversed one, which swaps clk90 and clk270.
     - serious
     - An rppd in series with each coupling gate lags the coupling by about 40° with the sign that favours +90°.
     - The ``vco`` bench at every corner and the ``quadrature`` deck start the lowest and highest band in both rotations and measure the error against +90° (rows ``quadrature_corners`` and ``quadrature_error``).
   * - DR-4
     - At a coupling ratio of 0.3 the error Q·ε/m² is 3.2 to 3.8° per sigma, so the worst of 12 samples exceeds 3°.
     - serious
     - Coupling ratio of at least 0.6, and the bank, varactors and coupling pair sized for ε ≤ 0.05 % one sigma.
     - The ``quadrature`` deck over 12 mismatch samples, and the known-answer deck ``benches/quadrature_detune.sp`` with one core detuned by 0.1 %.
   * - DR-5
     - A prescaler on core I against a fixed dummy on core Q leaves 2 to 10 fF of load difference after extraction, worth 0.5 to 2.6° each fF.
     - serious
     - Only identical cells touch the tanks: a tap buffer on each core, the prescaler behind the one on I and a second prescaler instance behind the one on Q, and output buffers that load I, Ī, Q and Q̄ alike.
     - The ``vco`` and ``quadrature`` benches load both tanks with the real tap buffers, both prescalers as extracted from the drawn layout (capacitance), and the output buffers. The ``quadrature`` deck at typical without mismatch gave an error of 0.0010 to 0.0049° with both prescalers as schematics and 0.0005 to 0.0016° with both extracted (``signoff sim`` runs of 2026-12-22); the ``vco`` bench at slow gave 0 to 0.002° with both extracted, against 0.005° in the CI run before the prescalers were in its harness. Over the 12 mismatch samples at typical the worst error is 1.90° with both prescalers extracted (CI run of 2026-12-22 on the commit that keeps them in the ``vco`` bench's quadrature runs), against 1.02° in the earlier CI run with their bias diodes alone; the two sets of samples need not be the same draws, since the prescalers' own devices now take part in the mismatch.
   * - DR-6
     - Four varactors put 0.5 to 0.9 pF on vctrl beside C3, so the R3·C3 pole falls and the worst phase margin drops to 45 to 49° while a model without the load reports 56°.
     - serious
     - The ``vco`` bench measures the vtune capacitance at 0.30, 0.55 and 0.80 V at every corner, and the behavioural oscillator of the settling run carries it.
     - ``vtune_cap_pf`` of the ``vco`` bench, the settling run of the ``loop`` bench, and the model's phase margin at every corner (row ``phase_margin``). The pytest case with 0.9 pF at 195 MHz/V gives 54.7° against 61.8° without the load, on the planned filter. The planted circuit fault ``r1_short`` (R1 drawn at a third of its length) moves the fitted R1 from 5.00 to 1.69 kΩ, the crossover from 2.94 to 1.0 MHz and the phase margin from 51.3° to 38.0° at typical (``model`` bench on a patched copy, before the last changes of the noise decks), so the row ``phase_margin`` fails.
   * - DR-7
     - The bare current-reuse stack has 0.32× the typical gm at slow, −40 °C and 1.14 V, so a core without a bias does not start cold, and it draws over 4 mA at fast and −40 °C.
     - serious
     - The core current is mirrored from the bias generator's ``ivco`` port, within ±30 % over corners, with a small-signal loop gain of at least 3.
     - The ``vco`` bench at every corner reports the core current and start-up time. The crossing run at slow, −40 °C and 1.14 V is recorded in the datasheet.
   * - DR-8
     - With no oscillation the clk_div count window never closes, so the search hangs with no cal_fail, and a synchronous reset in the clk_div domain never acts.
     - serious
     - A count that does not return within 64 reference cycles reads as zero, zero in every band raises cal_fail, and reset is asserted asynchronously and released through two flops in each domain.
     - Logic bench cases ``divider_stopped`` (clk_div dead from the start gives cal_fail from the search, clk_div stopped in the second window gives cal_fail after the sequencer's two retries) and ``reset_mid_window``, and the reset check ``unknown_outputs`` on every edge of both clocks (row ``logic_reset``).
   * - DR-9
     - The Vaucher chain reads p3 first and p0 last, so a word that lands late mixes old and new bits, and 8 to 7 divides by 31.
     - serious
     - The MMD latches p0 to p3 together on its own end-of-cycle pulse and hands the latched p0 to the prescaler.
     - The ``mmd_quick`` deck at the slow corner steps P through 15, 7, 8 and 14 late in the cycle at 3.92 and 4.08 GHz and counts VCO periods per cycle. The ten-cycle transistor run of the ``loop`` bench includes a step from 15 to 7.
   * - DR-10
     - The CI time table counted some shared work once, so the real total was 206 to 269 CPU-minutes.
     - minor
     - The ``loop`` bench characterises only its operating band and runs its two loop runs in parallel, band curves use three vctrl points, and the ten-cycle run uses 50 steps a VCO cycle.
     - The README records the wall time of the whole CI run and the CPU time of each bench.
   * - DR-11
     - NINT outside 26 to 27 drives clk_div to 240 to 260 MHz during a search, beyond its 5.0 ns constraint.
     - minor
     - The registers refuse NINT outside 26 to 27 and flag it.
     - Logic bench case ``nint_out_of_range`` (writes of 25, 28, 0, 19, 31 and 255 refused and flagged, 26 and 27 accepted).
   * - R2-1
     - A retune from 4.000 to 4.040 GHz at 170 MHz/V asks for 0.94 V on vctrl, outside the window, while the phase error stays near 0.6 ns so ``late`` stays low and lock stays asserted. Writing the top FRAC byte before NINT briefly requests 26.004 instead of 27.004.
     - serious
     - The NINT and FRAC bytes are staged and applied together on one commit write, passed to the clk_div domain by a handshake, and every commit starts a band search.
     - Logic bench case ``retune_staged`` (4.000 to 4.040 GHz and 4.040 to 4.0506 GHz, FRAC bytes written before NINT while the clk_div word stays unchanged, then one commit, one word step, a search and relock).
   * - R2-2
     - With the loop closed in a band 5 MHz above the target, the divider edge gains 8.3 ps a cycle. DN is cleared by the next reference edge, so a sample 2 ns after the reference edge reads low for about 560 cycles, and lock is declared with the clocks 1250 ppm fast.
     - serious
     - The PFD samples UP 2 ns after the reference edge and DN 2 ns after the divider edge, and ``late`` is the OR of the two samples.
     - The ``pfd_quick`` deck offsets the divider both ways and checks ``late`` (own row ``pfd_late_both_ways``). Logic bench case ``railed_fast`` (3 and 5 MHz fast, no lock in 5000 cycles).
   * - R3-1
     - The varactors used the kit's quasi-static model. With the RF model on the varactors alone (slow, band 8, 0.55 V) the tank loss rose from 2.71 to 2.96 mS and the loop gain fell from 3.26 to 3.06.
     - serious
     - Every device on the tanks is simulated with ``rfmode=1`` (PMOS and NMOS pairs, coupling pair, varactors, bank switches, tap and output buffer inputs). At slow the tank loss of band 0 is 4.32 mS against 3.21 mS with the quasi-static model, most of it in the PMOS pair. The loop gain is 2.95 at typical and 2.27 at slow (``vco_quick``), below the plan's 3, and the core current cannot rise because the fast corner draws 3.89 mA. The QVCO starts within 3 ns at every corner, and the shortfall stands in ``signoff/pending``.
     - The ``vco`` bench at every corner (band ends, start-up, core current), ``vco_quick`` and the crossing runs.
   * - R3-2
     - Kvco, the locked vctrl and the vtune load were read 0.6 to 0.8 ns after each vtune step, inside the gate-bias settling, and the ten-cycle pump slopes read 12 to 16 % below Icp.
     - serious
     - The gate biases were made faster (1.5 kΩ on the varactors, 2 kΩ on the coupling gates, 5 kΩ on the NMOS pair), and the ``vco`` bench reads each level 3 ns after its step and 9 ns after the kick, and fails when the last nanosecond still moves by 1 MHz. The vtune load is taken from settled 20 mV steps and from a 20 MHz sine read by correlation over whole cycles (0.49 pF both ways at typical). The loop bench makes each level its own run and adds a 70 ns load run. Settled Kvco is 181 to 187 MHz/V with 28 µm varactors, and the band overlap is 40 to 47 MHz at every corner, above the 32 MHz of two counts. The pump slope still reads 0.88 to 0.91 of Icp, and the 100 kΩ filters of vb and vn are not seen to settle in the loop bench. Both stand in ``signoff/pending``.
     - The ``vco`` bench (row ``band_overlap``), the ``loop`` and ``model`` benches.
   * - R3-3
     - Quadrature was timed at single-ended crossings 7 to 8.5 ns after the kick, and the worst of 12 samples (1.99°) was five times what the planned mismatch implies.
     - serious
     - Differential zero crossings after 30 ns. A sensitivity run (band 0, typical) found the 1 × 0.6 µm lag rppd dominant (0.58° for its 2.9 % sigma, against 0.02° for a 1 % change of either capacitor), so it is now 2 × 1.47 µm with the same 225 Ω. The NMOS capacitors first used in the bias filters also spread the quadrature by their leakage, so the filters use cap_cmim. The worst of 12 samples is 1.02°.
     - The ``quadrature`` deck, 12 samples at typical (row ``quadrature_error``), each sample's figure printed.
   * - R3-4
     - The varactor and NMOS gate biases were dividers of vdd, about 115 MHz/V of pushing (estimate).
     - serious
     - Both biases pass through 100 kΩ and 60 × 60 µm cap_cmim filters (about 250 kHz), which took about 160 MHz/V out. The pushing at 10 MHz is 50.7 MHz/V at typical, 6.6 at slow and 132.0 at fast (CI run of 2026-12-22), against the aim of 20. What is left follows vdd through the tank common mode, the bias block and the band-bit levels. The own row stands in ``signoff/pending``.
     - ``pushing_mhz_per_v`` of the ``vco`` bench at every corner (own row ``vco_pushing``).
   * - R3-5
     - vmid had 3.9 kΩ behind it, and in hold C1 settled through R1 with a time constant near 0.8 µs. vctrl was 45 mV from vmid 128 cycles after hold and needed 320 cycles.
     - serious
     - vmid comes from a 2 kΩ rppd divider (0.5 kΩ seen at vmid, 0.7 mW more) and the pump's hold tie is about 35 Ω. vctrl is within 10 mV of vmid after 69 cycles at typical, 98 at slow and 117 at the slow and cold crossing, so the band search waits 128 cycles after hold is first asserted and 16 cycles between steps. The plant of the logic bench ties the pump node to vmid through the measured tie resistance.
     - The ``hold_quick`` deck at −40 and 125 °C at every corner (own row ``hold_vmid_settle``), and the logic-bench case ``search_after_rail``.
   * - R3-6
     - The divider chain passes at 4.5 GHz and fails at 4.6 GHz at slow on the schematic, and the dummy prescaler shares the main chain's control drive.
     - serious
     - The dummy prescaler holds divide by 2 from its own tie cell, so ``mod`` and ``p0r`` carry the main prescaler alone. The modulus path is faster (transmission gate doubled, first MMD cell's modulus flip-flop and inverter stronger), and the clock amplifier runs at 1.6 mA. The chain counted right to 4.8 GHz at slow on the schematic, about 5 % above the 4.58 GHz needed (top band, vctrl at vdd, plus 5 %), short of the 25 % aimed for. With the extracted prescaler it counts right at 4.58 GHz and misses at 4.7 GHz, under 3 % of margin.
     - ``mmd_quick`` at 3.92, 4.08 and 4.58 GHz with the top's loads (row ``mmd_word_latch``), and the ``prescaler`` bench of the prescaler's own configuration (row ``prescaler_fmax``), both on the extracted prescaler. The margin stands in ``signoff/pending`` with its three recorded attempts.
   * - R3-7
     - Open bank switches sit with their sides near vdd plus most of the tank swing against a grounded gate, an estimated 1.6 to 1.7 V peak at fast, above the kit's limit for sg13_lv devices.
     - serious
     - The case held: the open switches saw 1.575 to 1.621 V from side to gate at fast and up to 1.539 V at typical, against the 1.5 V of the lv MOS header in the kit's model library. Each switch side is now also pulled to vss through 60 kΩ, so an open switch sits at 0.75 vdd. Band 15 at 0.55 V fell by 29 MHz at fast and 31 MHz at typical.
     - ``tank_voltages`` deck, bands 0 and 15, 38 devices, at every corner (own row ``tank_device_voltage``, at most 1.5 V). After the fix the largest is 1.28 V at fast (closed switches of band 0) and 1.22 V at typical (``signoff sim``, 2026-12-23).
   * - R3-8
     - The loop is closed at 4.000 GHz in CI only, so lock near the ends of the vctrl window is never seen.
     - lesser
     - The loop was closed at 3.92 and 4.08 GHz at slow and fast, each in the band whose window end lies nearest the target (chosen from the ``vco`` bench's band table at that corner). Every run locked with no failed criterion, and the pump stayed inside its window: at fast and 4.08 GHz vctrl settled at 0.799 V, the window's top, with UP and DN matched within 1.1 % (364.6 against 364.0 µA) and a static divider lag of 839 ps, inside the 0 to 2 ns that the lock criterion allows. The lag grows with vctrl, from 628 ps at 0.43 V. At slow the first runs settled at 0.55 and 0.70 V, because the band table they were chosen from was simulated before the bank's open level was lowered, which moved the bands down by 6 to 17 MHz. At slow 0.70 V is as near the top end as 4.08 GHz can be placed, since band 10 tops out at 4.094 GHz and band 9 at 4.050 GHz. The low end was then run at slow and 3.92 GHz in band 8, which the level runs put at 0.282 V, below the window. It locked with no failed criterion at vctrl 0.271 V, with a static lag of 513 ps, UP and DN within 3.6 % (256.3 against 247.2 µA), a step agreement of 9.1 % and a pump slope of 0.76 of Icp, against 0.88 at mid-window, because the sink nears its headroom there (``loop`` at slow with LOOP_NINT=26, LOOP_FRAC=2236962 and LOOP_BAND=8, ``signoff sim``, 2026-12-23, schematic).
     - ``loop`` bench outside CI with its operating point moved (``LOOP_NINT``, ``LOOP_FRAC`` and ``LOOP_BAND``), ``signoff sim``, 2026-12-23: slow 3.92 GHz band 7 (vctrl 0.549 V, settled in 0.25 µs), slow 4.08 GHz band 10 (0.704 V, 0.36 µs), fast 3.92 GHz band 8 (0.429 V, 0.46 µs), fast 4.08 GHz band 11 (0.799 V, 0.26 µs). All had the bank's new open level. Only the last had the retimed ``div`` and the lower pump current, and the others had the old pump current (339 µA at slow, 483 µA at fast).
   * - R3-9
     - The settling run starts 40 mV and 1 ns from lock, so acquisition from the window's edge is never seen.
     - lesser
     - The loop was started from vctrl at 0.30 V, the window's lower edge, with half a reference period (3.33 ns) of phase error, at typical. It locked with no failed criterion and no cycle slip: the lag fell steadily from about 4 ns, vctrl overshot to 0.90 V at 67 ns and came back to 0.537 V, and the lag settled within 50 ps of its final value after 0.70 µs. The linear model started from the same state (``model.pll.step_response``, no MASH steps and no pump limits) settles in 0.56 µs, and after 0.5 µs the two lags differ by at most 336 ps, about one VCO period of MASH steps. The bench's own step-agreement figure is not measured for this start, because its MASH steps need whole division cycles, which the VCO does not give while it starts 45 MHz low.
     - ``loop`` bench outside CI with ``LOOP_START_V=0.30``, ``LOOP_PHASE_ERROR_NS=3.333`` and a 6 µs settling run (``signoff sim``, typical, 2026-12-23), before the retimed ``div`` and the lower pump current.
   * - R3-10
     - ``div`` reaches the PFD through the chain's P-dependent delay, which folds MASH noise into the jitter.
     - serious
     - The case held: the delay from the VCO edge to ``div`` stepped by 10.5 ps over P at typical (334 to 344 ps) and 13 ps at slow, and the model folded 1.24 ps of MASH noise into the 1.63 ps of jitter at slow, well over 3 dB of the fractional spur (−46.4 dBc at slow). ``div`` is now retimed inside the MMD by a TSPC flip-flop clocked by the prescaler's output, which takes the last cell's end-of-cycle pulse only on the edges that raise the first cell's output and holds its state on the others, because that pulse trails its launching edge by 0.5 to 1.3 input periods over the corners. The word latches close on the retimed pulse.
     - The ``model`` bench's divider deck: the delay over P spreads by 0.49 ps at typical and 0.97 ps at slow, the folding part of the jitter falls to 0.24 ps, the jitter at slow to 1.27 ps and the fractional spur to −63.7 dBc (before the pump current was lowered; 1.03 ps and −66.1 dBc after). ``mmd_quick`` counts right at 3.92, 4.08 and 4.58 GHz at every corner (``signoff sim``, 2026-12-23).
   * - R4-1
     - At the crossings ss, 125 °C with bcs passives and ff, 1.14 V, 125 °C the late flag switches at 0.6 and 1.15 ns (``make crossings``, schematic, 2026-12-22). In lock UP stays high for the offset share (about 0.69 ns) plus the reset pulse, and the MASH moves the divider edge by up to about ±2.3 VCO periods, so late is set in about 86 % and 5.5 % of locked cycles there (MASH twin with dither, 4.000 GHz, estimate). The lock detector restarts its count on any late cycle, so lock is never declared and the sequencer ends in cal_fail with the loop locked.
     - serious
     - The case held. The sample is now counted in periods of the dummy prescaler's output. Four TSPC flip-flops halve it into four clocks that rise on its successive edges, and the sample fires once a two-stage register on each is full, 3.5 to 4 prescaler periods after the edge, then passes a NAND and an inverter that stand for the reset path's gates. Counting on one edge of the prescaler clock left a whole period of spread, and kit flip-flops could not shift at 2.04 GHz at slow (Design failures, late flag in VCO periods).
     - ``pfd_quick`` steps the divider through the in-lock range (lags of 0.1 to 1.4 ns) and the row's bounds at eight phases of the prescaler clock, at 4.09 GHz for the offsets that must leave ``late`` low and 3.86 GHz for those that must set it. At the three corners and the four crossings ``late_errors`` is 0, and the window (UP's or DN's end against the sample clock) lies within 1.75 to 2.19 ns (``signoff sim`` and ``make crossings``, schematic, 2026-12-24). The slow and cold crossing, where the window came nearest 2.2 ns, is the CI row ``pfd_late_slow_cold``. The logic bench's case ``sparse_late`` sets late in a seeded 5 % of cycles and checks what the lock detector and sequencer then do, which the datasheet states.
   * - R4-2
     - The ``prescaler`` bench holds ``mod`` high from a DC source, so ``prescaler_fmax`` (5.0 GHz at slow) times a free-running divide by 3 and never the modulus loop through the MMD's first cell, which limits the chain. With the extracted prescaler the chain counts right at 4.58 GHz at slow and miscounts at 4.7 GHz, and at ss, 125 °C with bcs passives the top band sits about 2 % above slow (estimate). A divider that drops periods reads the oscillator slow, and the loop sticks at the rail.
     - serious
     - The case held: with the loop closed, the drawn prescaler counted 24 for 23 at 4.6 GHz at slow, because master 2 must flip within the one clock phase in which ``en`` arrives. The ``prescaler`` bench now closes the modulus loop as the top does (the MMD drives ``mod`` and ``p0r``, P steps through 15, 7, 8 and 14, and each of eight cycles is judged against 16 + P), and both master latches take 16 units into 1.1 kΩ in place of 12 into 1.5 kΩ, about 0.3 mA more at typical. The layout's channel A was reordered so that the two sides of each latch pair no longer run side by side. Gating the modulus at master 1 or at slave 2 was tried and not taken (Design failures, divider chain above the railed oscillator).
     - ``signoff run signoff/prescaler.toml`` (extracted prescaler, 2026-12-24): SIGNOFF PASS, ``prescaler_fmax`` 6.0 GHz (the sweep's end), 4.7 and 6.0 GHz at typical, slow and fast. The highest oscillator frequency (band 15, vctrl at vdd, ``vco_railed``) against the chain (``mmd_railed``, the ``mmd_quick`` deck at one set frequency) at every crossing, outside CI: the smallest margin is 4.0 % at ss, 1.14 V, 125 °C with bcs passives (4.422 GHz against 4.6 GHz), and 8.7 % at slow (``signoff sim benches/crossings.toml``, 2026-12-24). The table is in Design failures. The schematic margin of about 25 % that finding R3-6 asks for is not reached, and it stands in ``signoff/pending`` (``prescaler-speed-margin``).
   * - R4-3
     - The edge-jitter deck of the ``model`` bench still clocks the last MMD cell from a clean source and takes ``div`` from ``mod2``, while ``div`` now comes from the prescaler's output through the retiming flop and its buffers.
     - lesser
     - Rebuild the deck from the present MMD with the tap buffer and the prescaler. Not built yet.
     - The ``model`` bench's divider part of the jitter. It stands in ``signoff/pending`` (``review-R4-3``).
   * - R4-4
     - The 100 kΩ filters on vb and vn need about 3 µs after ``en``, while the first count window of the band search opens 1.28 µs after it.
     - lesser
     - Let the sequencer wait for the filters, charge them fast at start-up, or count their settling in ``lock_time_us``. Not built yet.
     - The logic bench's cold start and the ``model`` bench's lock time. It stands in ``signoff/pending`` (``loop-bias-filter-settling``).
   * - R4-5
     - The model's phase margin leaves out the PFD's sampling delay (about ωc·Tref/2, 2.2° near 1.8 MHz), and the ten-cycle run's pump slope reads 0.88 of Icp with no cause found.
     - lesser
     - Add the sampling delay, and find the cause of the slope or carry the measured slope into the model. Not built yet.
     - The model's margin at every corner. It stands in ``signoff/pending`` (``review-R4-5`` and ``pump-slope``).
   * - R4-6
     - ``CTRL.dither`` resets to 0, while the jitter and the fractional spur assume dither on. With dither off the model gives about −54 to −56 dBc of fractional spur, against −62 to −67 dBc with it.
     - lesser
     - Make the reset value what the datasheet's figures assume, or give both. Not settled yet.
     - The datasheet's conditions and the ``model`` bench. It stands in ``signoff/pending`` (``review-R4-6``).
   * - R4-7
     - The coupling fault missed in the CI run of 2026-12-22 (0.001 to 0.003° on the patched copy) with no cause found, and the decks that hold the QVCO include ``circuits/qvco.spice`` by a path relative to the run.
     - lesser
     - Find the cause and make the catch independent of where the run starts, with ``qvco`` kept unlisted as a cell. Not done yet.
     - The fault run of ``signoff/ostiq.toml``. It stands in ``signoff/pending`` (``review-R4-7``).
   * - R4-8
     - The output clocks' skew (0.00 to 0.04 ps) and duty cycle come from a run without mismatch, while the quadrature run gives 1.90° (about 1.3 ps).
     - lesser
     - Give the skew and duty cycle at the output pins over the mismatch samples. Not measured yet.
     - The quadrature samples read at the output pins. It stands in ``signoff/pending`` (``review-R4-8``).
   * - R4-9
     - The size comments in ``circuits/charge_pump.spice`` still give 400 µA, a 40 µA offset and a 50 µA unit from before the pump took three quarters of a bias unit.
     - lesser
     - The pump's comments now give its currents at typical (38 µA unit, 300 µA sink and source, 30 µA offset) and the switch drops and dump levels from an operating point at typical, and the PFD's new devices carry their reasons.
     - Reading ``circuits/charge_pump.spice`` and ``circuits/pfd.spice`` against an operating point of the pump's static deck at typical (2026-12-24). The blocks of the divider chain are covered with R4-2.
   * - R5-1
     - No loop run read ``late``. With the prescaler clock stopped the sampler's halving stages left ``cr`` and ``cr2`` undriven near 0.61 V and ``osr`` armed, so ``late`` kept its last value. ``pfd_quick`` judged the window with a sine squared by kit buffers, and its top at ss, 1.14 V, −40 °C was 2.19 ns against the 2.2 ns bound.
     - serious
     - The sampler is a cell of its own (``late_sampler``), wired to ref, div, UP, DN and the dummy prescaler's output. Every node of its TSPC stages has a weak keeper, and a flip-flop clocked by ref clears and holds the flag low when no sample came in a whole reference period. The ten-cycle run saves ``late`` and reads it 4.3 ns after each cycle's later edge. A cycle whose lag is under 1.5 ns must read low and one beyond 2.2 ns high, and each miss counts in ``lock_faults``. The cycle after the forced division by 31 lags about 1.8 ns, between the two bounds, so it is printed and not judged. The settling run holds the sampler's input loads, the pump decks hold its clock low, and the model's pump deck holds its input loads. ``pfd_quick`` clocks the sampler from the tap buffer and the dummy prescaler loaded as in the top, whose duty at the pin is 56.5 % at slow and 53.5 % at ss, 1.14 V, −40 °C. With that duty the window's top was 2.208 ns, 8 ps past its bound (Design failures, note 88). One ``sg13g2_buf_1`` between UP (DN) and its sample flip-flop moved the window down, and it now lies within 1.65 to 2.12 ns with no late error at the three corners and the four crossings (Design failures, note 91).
     - The ``loop`` bench's ten-cycle run at every corner, the own row ``sampler_stopped_defined`` (clock stopped low and high at every corner), and ``pfd_quick`` on the prescaler's own waveform (rows ``pfd_late_both_ways`` and ``pfd_late_slow_cold``). ``pfd_quick`` run by hand at typical, slow and fast, and at the other three crossings by ``make crossings`` (``signoff sim``, schematic with the extracted prescaler, 2026-12-25). In the CI run on e947431 (2026-12-25) the ten-cycle run read ``late`` low in every judged cycle at the three corners with ``lock_faults`` 0, and the rows ``sampler_stopped_defined``, ``pfd_late_both_ways`` and ``pfd_late_slow_cold`` were met.
   * - R5-2
     - At the 1024-cycle timeout the sequencer steps one band towards the sign of the running count, which is only −1 to +1 in a loop that is locked but kept from lock by ``late``. In the logic bench's sparse-late case band 7, where 4.000 GHz lies, went to band 6, which tops out at 3984.7 MHz.
     - serious
     - Decide the step from the control voltage, with a window monitor on vctrl read at the timeout. Not built yet.
     - The sparse-late case keeping its band, and the railed cases still stepping the right way. It stands in ``signoff/pending`` (``sequencer-timeout-band-step``).
   * - R5-3
     - In FAILED the loop is open with hold asserted, so the VCO sits about 11 MHz off on its kept band until CTRL is written, and four late cycles in 64 reopen a locked loop for a whole search.
     - serious
     - Keep the loop closed on the best band in FAILED with ``cal_fail`` as a status bit, and search again after a long timeout. Not built yet.
     - Logic cases for a failed search that later locks and for sporadic late in LOCKED. It stands in ``signoff/pending`` (``sequencer-cal-fail-held``).
   * - R5-4
     - The 4.0 % margin of the divider chain above the railed oscillator at ss, 1.14 V, 125 °C with bcs passives came from a capacitance-only extraction, ideal supplies, a fixed 0.5 V drive and 100 MHz steps.
     - serious
     - The run was made with those conditions removed, and on the first layout the margin was 0.4 % (4.44 GHz counted right against 4.422 GHz, first miss 4.46 GHz). Wire resistance takes the chain to 4.50 GHz with ideal supplies, and the prescaler's rail drop takes the rest (Design failures, note 81). A second via stack under each load head of the prescaler left the chain at 4.44 GHz (Design failures, note 92). Doubled cuts and gate contacts with stacked straps cut the clock's wire resistance from 46 to 59 Ω to 30 to 43 Ω and brought the chain to 4.54 GHz, 2.7 % above the railed oscillator, and were taken (note 93). Faster masters and converter miscounted (note 94). The margin is still short of R3-6's 25 %, and a stiffer rail, wider tracks or a lower top band is not built yet.
     - ``make chain-margin`` (2026-12-25, before and after the cuts were doubled): the prescaler extracted with wire resistance, a rail model on the prescaler and MMD supplies, the tap buffer driven at the swing that ``vco_railed`` measures at that crossing, and 20 MHz steps from 4.4 GHz to the first miss. It stands in ``signoff/pending`` (``prescaler-speed-margin``).
   * - R5-5
     - The late sampler draws about 1.3 mA at fvco/2 and fvco/4 on the PFD's supply, and with a fractional word the reference edge walks across the prescaler clock's phase, so a supply-borne change in the reference-to-UP delay becomes a timing error at the fractional offset. Every bench has ideal supplies.
     - serious until measured
     - Put the sampler on its own decoupled rail, or measure the reference-to-UP delay over eight prescaler phases with a rail model and carry it into the fractional spur. Not done yet.
     - That measurement at slow and fast. It stands in ``signoff/pending`` (``review-R5-5``).
   * - R6-1
     - At ff, 125 °C and ss, 1.14 V, −40 °C the kept band locked on a flat end of its tuning curve (35 to 45°).
     - serious
     - Varactor gates biased from a replica.
     - Rows ``kept_band_margin`` and ``kept_band_reach`` with their crossings.

Register staging
----------------

The registers stage FRAC[23:0] and NINT and apply all four bytes together when the commit bit of CTRL is written. The clk_div domain takes the new word through a request and acknowledge handshake, so the MASH never sees a mix of old and new bytes. Every commit starts a band search, because a retune of more than about 40 MHz can leave vctrl outside 0.30 to 0.80 V while the phase error stays small.
