Design failures
===============

Each failure met while ostiq was designed is kept here with its cause, its fix and the run that showed it. Runs named ``signoff sim ... BENCH --corner C`` went through the project's configuration. Runs named by a script or a deck in a work folder (for example ``lg.sh``, ``sweep.py`` or a scratch deck) were exploration runs outside the repository, on the same kit corners. Every figure is from the schematic with estimated wire loads, since no block is drawn yet.

Closing the loop
----------------

The loop was first closed on behavioural blocks, and then each block was swapped for its transistors one at a time. The table keeps the order and the result of each swap.

.. list-table::
   :header-rows: 1

   * - Step
     - Blocks as transistors
     - Run
     - Result
   * - 1
     - none (XSPICE PFD, B-source pump, ideal filter, d_osc VCO, Verilog divider and MASH)
     - behavioural deck, 8 us
     - locked, vctrl 0.55 V, lag 1.68 ns (1 ns of it from the adc_bridge default, see F1)
   * - 2
     - PFD, charge pump, bias, filter stand-in in kit devices
     - settling run, 100 ns
     - runs, slow (F3)
   * - 3
     - PFD, charge pump, bias, real loop filter
     - settling run, 3 us, fake fit (170 MHz/V, 0.7 pF)
     - locked: lag 691 ps, vctrl 0.5501 V, settled in 0.38 us
   * - 4
     - QVCO, tap buffers, prescalers, output buffers and flop loads, MMD stand-in (Verilog)
     - fit run
     - VCO runs, prescaler starts 6 ns late, stand-in unreliable (F5)
   * - 5
     - as 4 with the real MMD
     - fit run, band 7
     - word 10 counts 26, divider delay 118 ps (modulo a VCO period)
   * - 6
     - every analog block (circuits/ostiq.spice), MASH and reference through d_cosim
     - ten-cycle run, typical
     - locked: counts equal 16 + P in all ten cycles (P 10 10 10 10 12 15 7 10 11 10), pump slope 397 uA
   * - 7
     - whole bench, fitted oscillator and divider
     - loop bench, typical, slow, fast
     - lock_faults = 0 at all three corners

Loop bench failures
~~~~~~~~~~~~~~~~~~~

F1. Behavioural deck locked with the divider 1.68 ns behind the reference instead of the expected 0.67 ns.
Cause: adc_bridge and d_cosim both default to 1 ns of delay. Fix: every bridge in the loop decks sets its
delays explicitly (adc_bridge 1 fs, d_cosim 200 ps, which is taken out of the divider delay and the
reference lead). Run: behavioural deck, typical.

F2. The Icarus shim reported "time reversal" when ngspice rejected a time step after the Verilog had
advanced. Cause: d_cosim cannot step back. Effect: an input reaches the Verilog early by at most one
rejected step. Fix: none needed. The bench counts these messages and prints the count, and does not
treat them as a simulation error. Run: fit run with the MMD stand-in.

F3. Settling run too slow: 2.1 us of 8 us in 10 minutes with d_osc at 4 GHz. Causes: one d_osc event every
half VCO period forces a breakpoint, and XSPICE cuts trtol from 7 to 1 once any code model is present.
Fixes: d_osc runs at f/16 and the Verilog divider places the cycle end by interpolating over the last
tick spacing (exact to the change of frequency within 2 ns), ``set xtrtol=7`` restores the default, and
the run length is 3 us (0.38 us settling seen at typical). Result: 3 us in about 8 minutes on a loaded
machine. Run: settling run, typical.

F4. Band choice by switching the band code inside one run gave non-monotonic frequencies (band 8 below
band 7). Cause: the cap bank switch nodes are biased through 20 kOhm rppd, so the tank takes several
nanoseconds to settle after a code change, much longer than the 1 ns allowed. Fix: each band gets its own
run, started at its code. The fit moves towards the target until two adjacent bands bracket 4.000 GHz
and keeps the nearer. Run: scan run, typical.

F5. MMD stand-in in Verilog gave no divider edges in one of two otherwise equal runs. Cause: rejected time
steps reach the co-simulation (F2). Fix: the stand-in was dropped as soon as circuits/mmd.spice appeared.

F6. The slow corner fit run at band 10 counted 27 VCO periods for word 10 in its first divider cycle
and 26 in the next three (a 36 ns rerun of the same deck). Cause: the divider delay put the div edge
within a few picoseconds of a VCO edge, and the vtune steps inside the cycle moved the VCO phase
against the fixed delay, so one VCO edge changed sides. The divider itself was right. Fix: the count
check moves every cycle boundary by the same amount to halfway between VCO edges before counting, and
tests cover edges that sit on a VCO edge. Run: loop bench, slow, fit_band10.

F7. The fast corner ten-cycle run spent over 15 minutes in ngspice's transient operating point after
gmin and source stepping failed. Cause: the start-up kick preset ip and in 0.2 V apart around the
oscillating common mode. The coil shorts the tank at DC, so the preset forced about 59 mA through the
coil and moved the tank 50 mV off its DC level. Fix: the preset is 20 mV around the DC level that the
fit run's operating point gives, about 6 mA in the coil, which still starts the I tank at 0.55 V and
reaches full swing within 1 ns. The operating point then converges by source stepping in seconds. Run:
loop bench, fast, cycles.

F8. The dummy prescaler output was loaded by one sg13g2_inv_1 (under 2 um of gate) while the MMD input
it copies drives the clock inputs of three TSPC stages (about 19 um). Fix: sg13g2_inv_8 and
sg13g2_inv_2 in parallel. Run: review of circuits/ostiq.spice against circuits/mmd.spice.

F9. Under signoff the first probe run failed with "unknown subckt ... sg13g2_inv_2". Cause: a command
bench gets only the kit cells that its listed cells use, and the top and the bench decks used
sg13g2_inv_2 and sg13g2_buf_1, which no block uses. Fix: the top and the decks use kit cells that the
blocks already bring in (sg13g2_inv_1, inv_8, buf_2, dfrbp_1), and loop.py copies any other kit cell
that the top or its decks name from the kit library into the run folder. Run: signoff sim, typical.

F10. In the ten-cycle run the first aligned reference cycle showed -1146 fC at the fast corner where the
pump line predicts about -80 fC, which pulled the fitted pump slope to 565 uA. Cause: the varactor gates
are AC-coupled through about 20 kOhm and their bias moves with the tank swing for some ten nanoseconds
after the kick. That charge is drawn through vctrl but is not pump charge. Fix: the slope is fitted over
the nine cycles after the first. Slopes are then 426, 346 and 285 uA at fast, typical and slow, which
follow Icp over the resistor corners. Run: loop bench, fast, cycles.
F11. The fitted vtune load read 0.14 to 0.35 pF in the loop bench against 0.34 to 0.79 pF in the vco bench. Cause: the loop bench took the charge after a 20 mV vtune step without taking off the DC current that vtune draws from the oscillating QVCO. A first fix that also waited 15 ns after the step, to catch the slow part of the capacitance, made the figure diverge (2.16, 0.78 and -0.73 pF at 0.30, 0.55 and 0.80 V in the vco bench, 3.9 pF in the loop fit at slow), most likely because the DC current drifts over that long a window by more than the 12 fC of step charge (not checked further). Fix: both benches keep the 1.1 ns window and take off the DC current averaged over whole cycles before and after the step, the loop bench with the vco bench's own function. The figure is therefore the fast part of the capacitance, up to about 10 to 20 % below its value at loop frequencies. Runs: loop bench at typical, slow and fast, and the vco bench at the three corners in the CI run that used the 15 ns window.

F12. In two CI runs the typical corner's probe of band 8 hung in ngspice's transient operating point after gmin and source stepping failed (18 CPU-minutes without progress), while the same bench had passed before the start-up rework of the QVCO. Cause: the fit decks gave the operating point no start for the CML latches of the two prescalers and the TSPC cells, whose balanced states do not converge (the divider's own decks preset them). Fix: the fit and ten-cycle decks preset the same latch nodes as the divider's decks. The hung deck then converged by dynamic gmin stepping and finished in under 100 s. Run: loop bench, typical, probe_band8, in the CI clone and again by hand with the presets.

QVCO, capacitor bank and tap buffer
-----------------------------------

.. list-table::
   :header-rows: 1

   * - No.
     - What failed
     - Cause
     - Fix
     - Run
   * - 1
     - The first cut drew 1.0 mA a core against 3 mA, with the tail node at 41 mV (typical)
     - Both cross-coupled pairs were DC-coupled, so the stack needs a PMOS and an NMOS gate-source voltage (about 0.58 V each) out of 1.2 V and leaves nothing for the tail
     - The NMOS pairs are AC-coupled through cap_cmim with their gates at 0.7 vdd from an rppd divider. The tail node now sits at 0.2 to 0.3 V
     - ``t1.sp``, ``op_*.sp``
   * - 2
     - The first cut oscillated at 7.0 GHz in band 8
     - The tank capacitance estimated from the device sizes was about three times too high
     - The coil was raised from 1.2 to 1.5 nH, a fixed cap_cmim was added across each tank, and the bank unit was recomputed from the measured band step
     - ``t1.sp``, ``run.py``
   * - 3
     - Band 0 at vtune 0.30 V started only slowly (0.04 V after 20 ns in one start)
     - The sg13_lv_nmos varactor with rfmode=1 has a Q of 3 to 5 at 4 GHz in every bias state (NQS model with its bulk resistance network)
     - The varactors use the quasi-static model (rfmode=0), with a Q of 40 to 150 at 4 GHz. See open problem 1
     - ``vq.sp``
   * - 4
     - Tuning curves came out inverted and moved from run to run
     - The runs started with ``uic``, so the varactor gate bias (20k with 0.75 pF, 15 ns) was still charging during the measurement
     - The benches start from the operating point with a kick, and the varactor gate resistor was cut to 5k (about 4 ns)
     - ``run.py`` with and without ``uic``
   * - 5
     - Kvco near 4 GHz was 230 MHz/V with the steepest slope near 0.65 V
     - The varactor was too wide and its gate bias too high (0.85 vdd)
     - Varactor 76 to 40 um, gate bias 0.77 vdd. The slope is now 185 and 170 MHz/V in the two halves of the window at typical
     - ``sweep.py`` band 8
   * - 6
     - The core current was 4.13 mA at fast with the real bias block
     - ivco rises about 20 % at fast, which a 37.5x tail turned into more than 4 mA
     - The tail mirror was cut to 33.5x. Fast now draws 3.83 mA
     - ``vco_quick`` fast
   * - 7
     - The loop gain at slow was about 2.0 once the passive tank loss was measured
     - The first coupling pair (128 um) had about 450 fF on its gate, so the lag rppd against it lost about 1 mS a side, and a 600 fF coupling cap left only 0.19 of the other tank on that gate
     - Coupling pair 64 um with a 940 fF coupling cap and a shorter lag rppd, PMOS pair 256 um for gm/Id, main NMOS pair 10 um. The slow loop gain rose to 2.4, see open problem 2
     - ``vco_quick`` slow, ``quick.sh`` variants a and b
   * - 8
     - The coupling ratio fell to 0.59 at slow and -40 C
     - The PMOS gm grows faster than the coupling pair gm in the cold
     - Coupling pair 60 to 64 um, 0.61 now
     - ``quick.sh`` slowcold
   * - 9
     - The tap buffer drew 0.68 mA and gave 0.63 V differential at slow
     - The 24x mirror and a 0.65 vdd gate bias left the tail with little drain voltage at 1.14 V
     - Mirror 32x, gate bias 0.7 vdd
     - ``tap_buffer_quick`` slow
   * - 10
     - The prescaler did not divide at slow, even at 3.5 GHz with 1.1 V differential at its input
     - Inside the prescaler (its latch outputs stayed within 70 mV), not in the tap buffer
     - None on this side. The prescaler file changed later and tap_buffer_quick now passes at slow
     - ``build/work/qvco/tb``
   * - 11
     - The known-answer deck gave 0.39 deg for a 0.1 % detune at typical, against 1.53 deg from Q*eps/m^2
     - The formula takes the small-signal coupling ratio (0.64). The NMOS tail current is steered between the main and the coupling pair, so the large-signal coupling is stronger (an m of about 1.3 fits)
     - None, since the error is smaller than predicted and both signs are right. See open problem 3
     - ``quadrature_detune`` typical and slow

Start-up margin rework
~~~~~~~~~~~~~~~~~~~~~~

The strict loop gain was raised by three changes. The coupling pair is neutralised and its lag resistor shortened, the coil is 2.4 nH instead of 1.5 nH with the bank, the fixed cap and the varactor coupling caps cut to keep the tuning plan, and the coupling pair is 96 um wide. Exploration runs named with a letter (for example ``K``) are cores, banks and coils in ``build/work/qvco2/``, run with ``lg.sh`` (operating point, bias-off tank loss and a 17 ns transient) or ``sweep.py``. The crossing corner ran through ``quick.sh`` with the live cells.

.. list-table::
   :header-rows: 1

   * - No.
     - What failed
     - Cause
     - Fix
     - Run
   * - 12
     - The coupling gate saw only 0.53 of the Q swing at a 36 deg lag, where a plain RC lag would give 0.8
     - The coupling pair drain swings about twice its gate and leads it by about 125 deg, so its Cgd puts a conductance of about 0.9 mS on the gate node behind the lag rppd
     - Caps of about Cgd (6 by 6 um) from the opposite drain to each coupling gate. The lag then rose to 45 to 49 deg, so the lag rppd was cut from 1.25 to 0.6 um. The coupling gate now sees 0.70 to 0.73 of the swing at 40 to 45 deg
     - ``lg.sh`` n4, n5, n5r0.8, A
   * - 13
     - Neutralisation alone gained little (2.36 to 2.41 at slow)
     - The tank loss read with the bias off rose by about 0.3 mS through the new caps and the lag rppd, which now pass current from one tank to the other
     - Shorter lag rppd as above, and the larger coil below
     - ``lg.sh`` n5, a1, a4
   * - 14
     - A 384 um PMOS pair raised gm by 14 % but dropped the coupling ratio to 0.59 at slow and the frequency by 0.27 GHz. At 384/0.18 um it gave the same gm as 256/0.13 um
     - The wider pair adds about 220 fF across the tank, and the coupling gm did not follow
     - PMOS pair kept at 256/0.13 um. The capacitance budget went to the coil instead
     - ``lg.sh`` p384, p384l, A
   * - 15
     - A 0.18 um coupling pair raised its output conductance (1.08 to 1.20 mS) instead of cutting it, and the slow loop gain fell to 2.78
     - The longer pair took a larger share of the tail and sits at a low drain-source voltage
     - Coupling pair kept at 0.13 um
     - ``lg.sh`` H, I
   * - 16
     - With 1.5 nH the coil alone took 2.8 of the 3.5 mS passive loss at slow, so no device change could reach 3
     - The parallel loss of the coil is proportional to its inductance at a fixed Q
     - Coil 2.4 nH. The bank caps and switches were scaled by 1/1.6, the varactor coupling caps cut from 20 to 13 um (later 12 um, see No. 18) so that Kvco falls with the smaller tank capacitance while the vtune capacitance stays, and the fixed cap cut to 30 fF. The shunt winding capacitance was raised from 25 to 35 fF for the larger coil
     - ``lg.sh`` D, E, F, G, K, ``vco_quick`` slow
   * - 17
     - Band 15 at 0.80 V came out at 4.27 GHz at typical
     - The fixed cap left from the first estimate (60 fF) was about 25 fF too large
     - Fixed cap 20 by 1 um
     - ``sweep.py`` typical with K
   * - 18
     - Kvco in band 8 was 194 MHz/V at typical once the fixed cap was trimmed
     - The 13 um varactor coupling caps left the varactor share of the smaller tank about 5 % too large
     - Varactor coupling caps 12.5 um, then 12 um after 12.5 um still gave 190 MHz/V at slow. Kvco is now 177 at typical and 182 at slow
     - ``sweep.py`` typical and slow, band 8 at 0.30 and 0.80 V
   * - 19
     - The bias-off tank loss in an exploration deck came out negative (-2.2 mS at slow with -40 C)
     - The deck read ``v(vdd)`` for the ``alter`` after an AC plot, so the value was complex, the enable source went to 0 V and the bias stayed on
     - Read the supply in the operating-point plot. vco_quick reads it there and is not affected
     - ``lg.sh`` base

Prescaler and MMD
-----------------

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
     - Run that showed it
   * - First prescaler (clock devices as AC-coupled tails, biased from the ibias diode) did not divide with a 0.4 to 0.5 V differential sine at several corners
     - With pseudo-differential clock devices, the sampling and hold halves both conduct near every clock crossing, so a small clock never separates the latch phases
     - Clock pairs with tail devices, then the clock amplifier (below)
     - scratch sweeps at 1 to 6 GHz, every corner
   * - Prescaler with tail sources and a replica-set clock level had 50 mV latch swings and did not divide at typical
     - Load drop, data pair, clock pair and tail in 1.2 V left the tails and clock devices in triode (tail drain near 0.14 V)
     - Wider data devices and tails, larger loads
     - scratch run, typical, 4.5 GHz
   * - Divide by 2 died after a start-up kick at the slow corner
     - The two-latch ring had loop gain below 1 with the clock half steered, so the balanced state was stable
     - Sizes chosen so that the ring free-runs near 2.3 GHz at slow with no clock
     - scratch free-running runs, slow and slow at -40 °C
   * - Divide by 3 failed with a 0.4 V peak-to-peak differential input at 3.5 to 4.5 GHz, every corner
     - 0.2 V of differential clock does not steer a clock pair whose overdrive is near 0.15 V
     - Clock amplifier whose output sits at the clock pairs' DC level
     - scratch sweeps
   * - Divide by 3 failed above 4.1 GHz at the slow corner
     - The q1 nodes carried the 16 µm series pair of each master
     - Series devices 10 µm, loads 1.6 kΩ
     - scratch sweep, slow
   * - The chain counted 22 instead of 23 (P = 7) at 4.08 GHz, typical
     - The path from q1 through the CML-to-CMOS stage, the first TSPC cell and a NAND gate back to the q2 master took about 320 ps, which is too late for the decision window
     - The CML-to-CMOS stage taps master 1, half a cycle earlier. ``mod`` reaches the q2 switch without a gate, and the ``mod`` driver became ``sg13g2_inv_4``
     - scratch chain run, typical
   * - ``mmd_quick`` gave 7 count errors in 14 cycles at the slow corner (odd words one short)
     - The same loop took 402 ps at slow. The parallel devices driven by the complements of ``mod`` and ``p0`` kept q2 low until an inverter had switched, 60 ps after ``mod``
     - Complement devices removed (an open series branch already forces q2 low), CML-to-CMOS tail raised and the output inverters resized. The loop then took 341 ps
     - ``mmd_quick``, slow
   * - Divide by 3 failed at 4.5 GHz on the slow corner after that change
     - ``mod`` and ``p0`` were two 6 µm switches in series under the q1 device
     - One 10 µm switch driven through a transmission gate steered by ``p0``
     - scratch sweep, slow
   * - The chain never produced ``mod`` at 4.5 GHz on the slow corner
     - The path from a first-cell edge through two inverters to the second cell's clock, its modout and back took most of one 444 ps cycle
     - The second cell is clocked straight from the first cell's q1b, which comes from a flip-flop with a 5 µm/4 µm output stage
     - scratch chain run, slow, 4.5 GHz
   * - Mirror ratios were 30 to 70 % above nominal, so the prescaler took 5.2 mA (6.6 mW) at fast
     - The tails were single devices 8 to 16 times wider than the 4 µm diode, and the model gives wide devices more current per µm
     - All mirrors built from 4 µm fingers (``ng``), with the finger counts set to keep the slow-corner currents. The fast corner fell to 4.1 mA with an ideal 50 µA
     - scratch operating points at four corners
   * - A lower-current version (amplifier 0.9 mA, tails 0.39 mA) lost the chain at 4.5 GHz on the slow corner
     - The modulus loop has almost no spare time there
     - Finger counts as above
     - scratch chain runs, slow
   * - Operating point failed in the benches, first at slow, later at slow -40 °C
     - See start-up above
     - ``.ic`` lines in both benches
     - ``prescaler_quick`` slow, scratch runs
   * - ``mmd_quick`` found no ``div`` edge in its first run after the start state changed
     - The first run stopped at 13 ns, but with N = 31 at 3.92 GHz the first edge after 8 ns can come as late as 15.9 ns
     - First run extended to 17 ns
     - ``mmd_quick``, every corner

PFD, charge pump and loop filter
--------------------------------

Each entry gives what failed, the cause, the fix and the run that showed it. Scratch runs used the same kit
corners as signoff (tt 1.2 V 27 C, ss 1.14 V 125 C with res/cap wcs, ff 1.26 V -40 C with res/cap bcs).

Charge pump
~~~~~~~~~~~

1. **Cascode bias too high.** The first cascode gate generators put the bottom devices at 0.31 V (NMOS) and
   0.37 V (PMOS) drain voltage, which left no headroom. DN fell 9 % at out = 0.30 V and UP fell 13 % at
   0.80 V at the slow corner. Cause: the triode device of each generator stack was too narrow (2u/2u NMOS,
   4u/2u PMOS). Fix: 6u/2u and 20u/2u, which set the bottom devices at 0.15 to 0.24 V.
   Shown by the scratch DC sweep of the pump alone at slow.

2. **Icp 19 % low.** With the bottom devices at 0.15 V, Icp fell to 325 uA against a plain diode at the
   ibias port. Cause: the L = 1 um unit devices (5u NMOS, 12u PMOS) were not saturated at 0.15 V, while the
   diode sat at its gate voltage (0.48 V). Fix: the port diode is cascoded with the same gate as the outputs,
   so its drain voltage matches theirs, and the units were widened to 10u (NMOS) and 30u (PMOS).
   Icp is now 8.08 times ibias at every corner. Shown by the scratch DC sweep at typical.

3. **Switch drop.** The first switches (10u NMOS, 24u PMOS) dropped 0.11 to 0.20 V at 400 uA, which ate the
   headroom at the window edges. Cause: on-resistance of 290 to 500 Ohm with the source near mid-supply.
   Fix: 40u NMOS and 80u PMOS switches, with half-size dummies driven by the complementary gate.
   Shown by the scratch operating point (yn, yp against out).

4. **Slow restart after hold.** Hold first pulled the cascode gates of the output branches to the rails.
   After release, UP was 35 % high 15 ns later and took about 30 ns to settle (scratch hold-release run,
   typical, static UP at 0.80 V). Cause: the charge on the large cascode gates (about 0.7 pF for the PMOS)
   was shared with the bias decoupling, whose generator recovers at about 13 mV/ns. Fix: hold now gates
   the switch drivers (output switches off, dump switches on), and only the small offset sink keeps a
   switched cascode gate. The currents are within 1 % 1 ns after release (same run).

5. **Charge into the filter read low in the bench.** With the PFD-driven pump into the loop filter, the
   fitted slopes were 412 uA (UP) and 236 uA (DN) (charge_pump_quick, typical). Cause: the flip-flops
   start in an unknown state, and the first cycle after the operating point gave a DN pulse of several
   nanoseconds into C2, which left cp at 0.21 V, below the output window, for the measured cycle. Fix:
   the slope is measured on a second pump into a held 0.55 V, and the pump into the filter is held at
   vmid until the first cycle is over and is used only for the ripple in lock.

PFD
~~~

6. **Late threshold from a delay-cell chain.** Five sg13g2_dlygate4sd3_1 gave 1.78 ns at typical, 2.58 ns
   at slow and 1.27 ns at fast (+45/-29 %). Once the reset width is taken off, the late threshold would
   leave the 1.5 to 2.2 ns window at both corners (an estimate, not a run). Fix: an RC delay of rppd and cap_cmim, which moves by
   about +-21 % over the corners. Shown by a scratch run of the chain alone.

7. **RC delay driven from the input level.** The first RC delay followed the level of ref and div. The
   bench's divider is high for 2 ns, shorter than the RC delay, so the sample clock never fired and late
   read 0 for a leading divider of 3 ns (pfd_quick scratch run, typical). Cause: the delay needed a high
   time longer than itself, which the MMD output does not promise. Fix: an edge-triggered one-shot. A kit
   flip-flop clocked by the input charges the RC, and resets itself when the RC crosses the inverter
   threshold. An NMOS then empties the capacitor quickly, so the next edge finds it discharged.

8. **Late threshold at the fast corner.** With the one-shot alone the threshold was 1.65 ns at typical,
   1.95 ns at slow and 1.35 ns at fast, so late read 1 at 1.4 and 1.5 ns at fast (pfd_quick, fast,
   late_errors = 4). Cause: the RC moves by about +-21 % and the reset width takes off only 0.35 to
   0.69 ns, which is too little to cancel it. Fix: three sg13g2_dlygate4sd3_1 in the data path of each
   late sampler and 89 fF on the RC. The delay cells move more than the RC, so the two spreads partly
   cancel. The thresholds are now 1.85 ns (typical), 1.95 to 2.05 ns (slow) and 1.65 ns (fast). The
   one-shot is busy for about 5 ns at slow and still follows a 177 MHz divider (scratch run).

Benches and tools
~~~~~~~~~~~~~~~~~

9. signoff refuses a deck that does not instantiate every cell listed for its bench. pfd_quick and
   charge_pump_quick list bias, and charge_pump_quick lists loop_filter. The benches therefore take ibias
   and vmid from the real bias block, load its other outputs with NMOS diodes, and drive the loop filter
   (with a 0.7 pF cap_cmim standing in for the varactors) from the PFD-driven pump.
10. ngspice control vectors do not outlive the next analysis, so the benches keep running sums in ``set``
   variables. A list element such as ``100khz`` is read as a number, and ``$flabs`` was read as ``$f`` followed
   by ``labs`` inside a loop over ``f``. The loop filter bench therefore spells out its five frequencies.
11. ``.param ln=...`` fails in ngspice, because ``ln`` is the logarithm function.
12. **Supply node named like a control parameter.** With the PFD and pump on their own supply nodes,
    pfd_quick measured the same divider offset in every run after the first (dn_ps_zero = -4645 ps in a
    scratch run). Cause: the pump supply node was called ``vddc``, the name of the ``.csparam`` that holds
    vdd. After the first transient, ``$&vddc`` returned the node voltage vector, so ``alter`` and ``let``
    failed without an error. Fix: the supply nodes are ``vddpfd`` and ``vddpump``.
Bias generator and output buffer
--------------------------------

1. **Current drawn with en low.** The first off state drew 131 uA and leaked 5 uA out of the ports
   (bias_quick, typical). Cause: with vref and vr at 0 V, the amplifier input pair passed current from
   pbias, held up only by its weak pull-up, into the load mirror, which pulled pbias down again. Pulling
   the load mirror gate low made it worse (156 uA), because the pair then fed that pull-down directly.
   Fix: a foot switch under the load mirror opens when en is low. Off current is now 0.03 uA at typical.

2. **Port currents 2.4 % high.** The first Rref (w=2u, l=46u) gave 51.2 uA a unit (bias_quick, typical).
   Cause: the resistor was drawn for 6.0k, but the loop then needs 6.1k for 50 uA at 0.3 V. Fix: l=47u,
   which gives 50.1 uA.

3. **Off-state supply current read as 2 uA.** The first bench took the maximum of the supply current with
   en low. Cause: trap integration rings in the capacitive supply current, sample to sample, around a mean
   of 0.03 uA. Fix: the bench takes the mean over the window.

4. **Buffer stuck at 75 % duty.** The first buffer (one 400 uA CML stage with 1k loads, then
   1u/2u self-biased inverters) gave 75 % duty and 120 to 130 ps edges at typical (output_buffer_quick).
   Cause: near its trip point a kit inverter has a small-signal gain of about 1 at 4 GHz (FO4 delay 60 ps
   at typical, 90 ps at slow), and the 0.37 V CML swing never reached the rails. Fix: bigger swing and
   inverters at fan-out 1, see below.

5. **No output at slow.** With 600 uA and 1.2k to 1.5k loads and a tapered chain, typical gave 53 to 55 %
   but the slow corner gave no output edges (output_buffer_quick, slow). Cause: the first inverter saw
   0.5 V peak-to-peak and had a gain below 1 at 4 GHz. Fix: the first inverter was doubled to 3u/6u,
   which drives a stage of its own size.

6. **Second CML stage gave no gain.** A 400 uA first stage in front of the 900 uA stage reached a gain
   of 1.2 at typical and 0.8 at 4 GHz at slow (scratch AC run). Cause: the gates of the second pair loaded
   its 1.2k loads to a 4 GHz pole. Fix: a single CML stage.

7. **Duty cycle on a cliff at ss -40 C.** With one CML stage and a single inverter path, the crossing gave
   46 % for one sizing and 28 %, 62 %, 74 % or 83 % after small changes to the last stages (scratch
   sweep, ss -40 C 1.14 V). Cause: there Vthn + |Vthp| is close to vdd, the inverters near their trip
   points are almost off, and every stage slices a partial swing at its own trip point. Cross-coupled
   inverters between the two paths latched. A PMOS-input level shifter with an NMOS latch locked,
   because the latch beat the PMOS at 0.6 V of drive. Coupling every stage through its own capacitor lost
   too much swing. Fix: larger coupling caps (73 fF at the input, 150 fF after the CML) and the output
   driven from both paths at once. The duty cycle now moves by 1 to 2 % for the same kind of sizing change,
   and it reads 49.2 to 50.5 % at all five corners.

8. **Duty cycle read 1 % off at ss -40 C.** A bench window from 10 to 30 ns gave 47.3 % where the settled
   value was 46.5 % (before fix 7). Cause: the AC coupling settles with a time constant of about 5 ns.
   Fix: the window now runs from 20 to 40 ns.
MASH and co-simulation
----------------------

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
     - Shown by
   * - Setup at 5.0 ns, arrival 5.25 ns, slack -0.47 ns
     - one 24-bit carry chain per stage at the slow library
     - accumulators split into 12-bit halves with a registered carry (one more cycle of latency)
     - yosys/ABC + OpenSTA run above
   * - Testbench output had one line too many
     - vvp prints a ``$finish called`` line
     - ``$finish(0)``
     - first pytest run
   * - Twin never reached +4 in 200,000 cycles at FRAC 5592405
     - that word rarely gives the top level
     - the full-swing test uses FRAC 12345678
     - first pytest run
   * - ngspice stopped with ``Undefined parameter`` on ``sim_args``
     - a ``+name=value`` plusarg inside sim_args is read as a parameter
     - P record name fixed, with a compile-time define
     - first ngspice smoke run
   * - Clock reached the MASH 1 ns late
     - adc_bridge defaults to 1 ns rise and fall delay
     - rise_delay = fall_delay = 1 ps
     - first ngspice smoke run
   * - P record read ``x`` in every cycle
     - rst_n started at 0, so the asynchronous reset saw no edge and no clock edge came while it was low
     - reset asserted at 1 ps, released on the next falling edge
     - first deck run
   * - mash_mismatches = 0 while no comparison ran
     - the expected vector was made before ``linearize``, which switches to a new plot
     - include placed after ``linearize``, and mismatches computed as cycles minus matches
     - first deck run
   * - A missing vvp only warns, and P stays 0
     - d_cosim prints ``Unable to open input file`` and ``mismatched XSPICE/co-simulator`` counts, then runs on
     - none needed: the deck then reports 60 mismatches, and signoff counts those messages as errors
     - deliberate run with a wrong path

Note that ngspice does not expand environment variables in ``sim_args`` and lower-cases the path, so a hand run needs a lower-case absolute path.
Measurement code and VCO benches
--------------------------------

Failures and surprises met while writing benches/measure.py, benches/vco.py and benches/quadrature.sp.

test_crossings_rise_and_fall expected an edge at t = 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version of the test expected a rising crossing at t = 0 for a sine that starts exactly on the
level. crossings() counts a rising edge only when a sample below the level is followed by one at or above
it, so the first edge is one period in. The test was wrong, not the function. Fix: the test now expects
the edges at whole periods from the first period on.

Multi-bit band switches disturb the frequency for several nanoseconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: first full vco.py run with stand-in tap buffer, prescaler and output buffer (dev set-up, typical).
Band changes that flip two or three bits (1 to 2, 3 to 4, 5 to 6) left the period still moving 2 ns after
the switch, and band 4 at 0.55 V read 3790 MHz against about 3768 MHz expected. Single-bit flips settled in
about three cycles. Cause: a bank switch that opens leaves its two plates on the 20 kOhm rppd bias to the
bit line, so the plate voltage, and with it the switch junction capacitance, relaxes with the bit's own RC.
Fix: vco.py no longer switches bands inside a transient. Each band is its own transient from its DC
point, with several transients in one ngspice run. The settling was measured in a separate run that
flipped each bit at 10 ns intervals (band 0 at 0.55 V, real blocks). A switch that opens settles in
about 1.5 ns. One that closes takes about 2 ns for bit 1, 8 ns for bit 2 and more than 10 ns for bit 3
to come within 0.5 MHz.

Open bank switches make the frequency creep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Same run as above. After a bit opens, the frequency keeps rising by about 0.3 MHz/ns for at least 10 ns
(bit 3: 3951.6 to 3954.8 MHz from 2.5 to 10.5 ns after the flip). Starting a band from its DC point does
not remove this, because the plates start at their DC level and then drift while the tank swings. The vco
bench reads each band 3.5 to 9 ns after its start, so a band in lock, microseconds later, can sit a few
MHz higher than the bench reports. It comes from the bank design (20 kOhm plate bias against up to
470 fF) and is still open. The bench is not changed.

vtune draws a DC current while the VCO oscillates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: 45 ns transient, band 7, vtune stepped from 0.30 to 0.32 V at 5 ns. The charge from the vtune source
kept growing after the step, so the first capacitance figures rose without limit (0.62 pF at 1 ns, 1.69 pF
at 39 ns). Cause: about 0.3 to 0.6 uA of DC current flows from vtune into the oscillating QVCO, on top
of a second-harmonic current of 0.8 mA peak. A 2 ns integral of 0.5 uA is 1 fC, which is 5 % of the
16 fC step charge. Fix: vco.py measures the DC current over whole cycles in the windows before and after
each 20 mV ramp and subtracts their mean from the charge. Integrals are taken between rising edges of
the differential tank voltage, so the ripple drops out. A window made of whole samples instead of
interpolated edges misread the DC current by more than 1 uA (i peak times one step over the window).

The vtune capacitance has a slow part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

AC run at the DC point (not oscillating), band 7: the capacitance seen at vtune falls from 1.07 to 0.83 pF
(0.30 V), 0.65 to 0.56 pF (0.55 V) and 0.219 to 0.212 pF (0.80 V) between 100 kHz and 1 GHz. The
varactor gate is AC-coupled through 600 fF and biased through 20 kOhm, which sets a corner of a few MHz.
In the oscillating 45 ns run above, the leak-corrected capacitance at 0.30 V rose from 0.80 pF 1 ns after
the step to about 0.89 pF 20 ns after it. The bench integrates for about 2 ns after the ramp, so
vtune_cap_pf is the fast value and reads up to about 10 % low against the value at loop frequencies.
A longer window was tried and failed (see F11 under Closing the loop), so this stays open.

Common mode taken over a part cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first vco.py run at typical averaged the tank common mode over a fixed 1 ns window. A window that is
not a whole number of cycles leaves part of the second-harmonic common-mode ripple in the level, which
moves the single-ended crossing. quadrature_error_deg read 0.31 and 0.27 degrees at band 0, against 0.02
and 0.01 from quadrature.sp, which averages between differential rising edges. Fix: vco.py now averages
the common mode between the first and last differential rising edge of each window.

Kit flip-flops missing from the command bench netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: first ``signoff sim signoff/ostiq.toml vco --corner typical``. ngspice stopped with "unknown subckt:
xfclk0_0 ... sg13g2_dfrbp_1". For a command bench, $SIGNOFF_NETLIST holds only the kit cells that the
listed blocks use, and no block uses the flip-flop that loads the output buffers. Fix: vco.py copies each
kit cell that its loads need and the netlist lacks (sg13g2_dfrbp_1, sg13g2_inv_1) from the kit library
into kit_cells.spice in the run folder and includes it. The deck bench quadrature.sp needs nothing of the
kind, because signoff adds every kit cell a deck uses.

Two test cases that were wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

test_overlap_order_of_pairs first built its second table with a gap (-20 MHz) where a 10 MHz overlap was
meant, so the test failed against a correct function. test_cap_from_ramp first made the ramp current from
sample masks, which lost half a sample at each end (0.6986 pF against 0.7). Both tests were corrected: the
table now shifts the upper bands by 50 MHz, and the ramp current is interpolated between its corners.

Run folders are emptied by the next run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each ``signoff sim ... vco --corner X`` empties build/signoff/ostiq.sim.vco first, so the waveforms of one
corner are gone once the next corner runs. Copy the folder before starting another corner if its
waveforms are needed.

Frequency still drifts when the windows are read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fast corner, vco bench. Measured over successive 1 ns windows, each band's frequency is still falling by
about 0.2 MHz per 0.5 ns when its first window opens (band 15: 2.0 MHz above the 8 ns value at 2.5 ns,
0.3 MHz at 7 ns). Amplitude is within 0.3 % by then. The drift is small against the 35 MHz overlap and is
left as a known error of about 1 to 2 MHz in bands.csv.

Core current over 4 mA at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: vco bench at fast, 22:55 snapshot of the blocks. core_current_ma printed 4.020, the largest of the
48 band points, against the limit of 4 mA a core. The 23:35 snapshot gave 3.871. The figure is the mean
QVCO supply current over whole cycles, halved for the two cores, and the bench prints the worst point.
The margin to 4 mA is still small after the start-up rework (3.89 mA in band 0 at fast).

Fast corner over the time budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench takes 724 to 739 CPU-s at fast against 544 to 633 CPU-s at slow and typical, with the same
171 ns of transients. The step count is set by the maximum step, so the extra time goes into Newton
iterations. Shorter windows were ruled out, because a 1 ns window is the least that always holds three
rising edges at 3.58 GHz. The bench is left at about 12 CPU-minutes at fast.

Repairs after the first loop
----------------------------

Each entry gives what failed, the cause, the fix and the run that showed it. Runs named ``signoff sim ... BENCH --corner C`` went through the project's configuration on the schematic. Scratch runs were made on copies of the decks under ``build/``.

QVCO
~~~~

1. **Loop gain below 3 with the RF model.** With ``rfmode=1`` on every tank device the tank loss of band 0 at slow rose from 3.21 to 4.32 mS (AC at resonance, bias off), 0.8 mS of it in the PMOS pair. More fingers on the pair made it worse, so it is not gate resistance. Fix: none found within the current limit. The core current is 3.89 mA at fast against 4 mA, and a narrower pair (192 µm) takes 0.38 mS off but also gm. Best figures: loop gain 2.95 at typical and 2.27 at slow (``vco_quick``). Listed.
2. **Levels read inside the bias settling (R3-2).** The varactor, coupling-gate and NMOS-gate biases had 5, 20 and 20 kΩ behind 0.5, 1.2 and 0.17 pF, and the bench read 0.8 ns after each step. Fix: 1.5, 2 and 5 kΩ (about 0.75, 2.2 and 0.9 ns), reads 9 ns after the kick and 3 ns after each step, and a check that fails on more than 1 MHz or 2 % of amplitude of drift in the last nanosecond. Cost: 0.17 mS more tank loss at slow. Run: ``vco`` at typical, largest drift 0.08 MHz.
3. **Settled Kvco above the plan.** Read after the gates settle, Kvco was 230 to 290 MHz/V (model bench, 40 µm varactors), against about 150 MHz/V from the fast reads. Fix: varactors 28/0.5 µm, settled Kvco 181 to 187 MHz/V near 4 GHz. Runs: ``model`` and ``vco`` at typical.
4. **Quadrature spread from the lag resistor (R3-3).** One core's lag rppd changed by 2.9 % gave 0.58° (band 0, typical, differential crossings from 30 ns), and a 1 % change of either capacitor 0.02°. The 1 × 0.6 µm resistor had about 2.8 % sigma. Fix: 2 × 1.47 µm, the same 225 Ω with about 1.2 %. Run: sensitivity runs of the ``quadrature`` deck.
5. **Bias filter capacitors.** NMOS capacitors (20/20 µm) in the new vb and vn filters printed "singular matrix" at every fast operating point before gmin stepping, their gate leakage pulled vb down by 10 mV through the 100 kΩ, and their leakage mismatch between the cores set the quadrature spread (1.92° worst of 12). Fix: 60 × 60 µm cap_cmim, worst of 12 now 1.02°. Runs: ``vco`` at fast and ``quadrature`` at typical.
6. **Supply pushing above 20 MHz/V (R3-4).** With the filters bypassed the pushing was about 230 MHz/V, and the filters take about 160 MHz/V out. The rest (50.8 MHz/V at typical, 131.9 at fast, 6.6 at slow) follows vdd through the tank common mode, the bias block's reference filter and the band-bit levels on the open switches. Fix: none yet. Listed.
7. **Pushing and sine load fitted with one tone.** A straight line and one sine are not orthogonal over a finite window, so the 20 MHz vtune sine leaked into the 10 MHz ripple fit (80.2 MHz/V printed against 52.8). Fix: ``measure.sine_phasor`` fits every tone jointly, with a test. Run: ``vco`` at typical, read again from its waveforms.
8. **vco_quick read band 0 as band 8.** A ``foreach`` left the bits of band 0 set. Fixed. Run: ``vco_quick`` at slow.
9. **Harness cost.** The prescalers and the 16 flip-flops took four fifths of the ``vco`` bench's time (7 s per simulated ns). They are left out of the ``vco`` and ``quadrature`` harness, which moves band 8 by 0.65 MHz and the quadrature by 0.003°. The ``loop`` bench keeps them.

Loop bench
~~~~~~~~~~

10. **Step agreement of 40 to 47 %.** The MASH starts from reset with five cycles of N = 26 against 26.667, which moves the divider by −833 ps in the first 33 ns, so most of the 1 ns step was the MASH's start. Fix: each division cycle's MASH phase step enters the model through its own step response, and both lags are averaged over 16 cycles. The figure is 4.8 to 5.4 % at the three corners. Runs: the loop bench's analysis on its typical, slow and fast run folders.
11. **Model package hidden.** ``benches/model_blocks.py`` puts ``benches/`` first on the import path, so ``from model import pll`` found ``benches/model.py``. Fix: the loop and model benches import the model package before the bench modules. Run: ``make loop`` at typical, which crashed at its end.
12. **vtune load window.** The 20 MHz sine read 0.41, 0.53 and 0.59 pF from windows opening at 5, 10 and 20 ns, because the bias drift after the kick adds to the vtune current. Fix: the window opens at 20 ns with 20 mV of sine. Run: load runs at typical.
13. **CPU time.** The ten-cycle run takes about 26 CPU-minutes since the tank devices use the RF model (about 15 before), and the load run 15 to 18. The bench needs 45 to 60 CPU-minutes a corner against the 30 planned.

Model bench
~~~~~~~~~~~

14. **Noise after an operating point.** ``.noise`` after an ``op`` in the same deck stopped with "Too many iterations without convergence". Fix: noise first in each state, an AC value on the input source and ``rshunt=1e12``. Run: pump static deck at typical.
15. **Divider delay wrapped.** Timing the ``div`` edge from the last prescaler edge gave 646 to 654 ps at fast against 351 to 362 at typical, because the prescaler's own delay is close to one VCO period. Fix: the lag behind the VCO edges is read modulo one period and unwrapped about its mean. Run: ``model`` at fast.
16. **Impulse sensitivity did not cover the cycle.** With kicks walking 1/20 of a cycle, a band 0.13 % off 4.00 GHz left the kicks over 0.11 to 5.52 rad, and the mean ISF came out at 26 % of its rms. Fix: kicks walk 1/17 of a cycle and the mean is taken over a uniform phase grid. Run: ``model`` at typical.
17. **Bias start-up never settled at fast.** Trap rang on the mirror outputs (120.7 and 119.2 µA on alternate points). Fix: gear in the bias deck and the final value taken as the mean of the last tenth. Run: ``model`` at fast.
18. **Singular matrix at the fast operating point.** ``spice.run`` counts the warning as a failure even when gmin stepping then converges. Fix: a ``.nodeset`` on the bias reference in the QVCO deck. Run: ``model`` at fast.
19. **Pump noise 7 to 8 times too high in power.** The three in-lock states were added in power, so the bias and reference-diode noise, which scales the source, the sink and the offset sink together and cancels in lock, counted in full, and flicker was weighted by the duty instead of its square. Fix: ``.noise`` writes each device's contribution, and the devices are combined by kind (``benches/model_noise.py``). At slow the pump part fell from 1.23 to 0.45 ps. Run: ``model`` at slow and typical, compared with a per-device hand estimate.
20. **Edge noise 80 to 290 times too high in power.** The first deck held one buffer at its trip point and took the 10 MHz spot noise over the slope, which is the first stage's flicker amplified by the second. Fix: a transient of the whole PFD and divider edge paths with seeded channel noise on every device, gated off with the device, read as 2σ²/f_ref. Stationary sources first gave 2.8 ps, because off devices charged the TSPC and latch nodes. Run: edge transient at slow and typical (1.06 and 0.45 ps per edge at slow).
21. **Folding by the charge table's kinks.** The piecewise-linear charge curve doubled the folded MASH noise (0.44 against 0.15 ps). Fix: a least-squares cubic of the charge against the lag. Run: the model on the slow corner's figures.
22. **Jitter above the limit at slow.** With the corrected parts the estimate is 1.636 ps at slow against 1.5, and 1.24 ps of it is MASH noise folded by the divider's delay steps against P (380.6 ps at P = 7 to 394.2 at P = 13). Fix: not made yet. Retiming ``div`` is the usual cure. First recorded attempt, listed. Run: ``model`` at slow.
23. **Hold tie sign.** The first hold-tie reading took the sensed current's rise with the forced voltage, but the sense source carries current into the forcing source, so it falls, and the bench refused the figure. Fixed, with a test. Run: ``model`` at slow (620 Ω).

Control logic
~~~~~~~~~~~~~

24. **Railed loop declared locked (DR-1).** With 256 quiet cycles a loop railed 3 or 4.5 MHz short or 3 MHz fast was declared locked, because after pull-in its lag grows by only about 5 ps a cycle, so ``late`` stays low for about 400 cycles with no slip. Fix: lock after 512 cycles. Cost: about 1.7 µs of lock time. Run: logic-bench cases ``railed_short`` and ``railed_fast``.
25. **First writes after reset lost.** The clk_ref reset is released two edges after ``rst_n``, so a write in the next cycle hit registers still in reset. Fix: writes from the third edge, in the bench and in the user guide. Run: ``nint_out_of_range``.
26. **Tie between neighbour bands.** With a tie going to the band below, a 4094 MHz target took a band that tops out 0.3 MHz short and locked falsely. Fix: a tie goes to the band above. Run: ``band_step_sweep`` at 26 MHz overlap, 73 targets.
27. **Stale band after enable toggled.** A search abandoned by clearing enable handed its old band to the next start. Fix: a start restarts the search from any state. Run: ``enable_toggle_mid_search``.

Hold and crossings
~~~~~~~~~~~~~~~~~~

28. **vctrl away from vmid in hold (R3-5).** vctrl was 45 mV from vmid at 128 cycles and needed 320. Cause: 4 kΩ behind vmid and a 200 Ω tie. Fix: a 2 kΩ vmid divider and a 35 Ω tie, 69 to 117 cycles over the corners and crossings. Run: ``hold_quick``.
29. **PFD late threshold at the crossings.** The threshold is an rppd and cap_cmim one-shot against three kit delay cells, which only cancel where passives and transistors move together. It falls to 0.6 ns at ss with bcs passives and rises to 2.75 ns at ss −40 °C. Fix: not made yet, listed. Run: ``make crossings``.
30. **MMD at the fast and hot crossing.** At ff, 1.14 V and 125 °C the weight-8 part of P is lost when the lower bits are set (word 15 counts 23). Fix: not made yet, listed. Run: ``make crossings``.

Divider speed before drawing (R3-6)
-----------------------------------

The need is the top band with vctrl at vdd at slow, 4.36 GHz (scratch run of the QVCO deck, band 15), plus 5 %, which is 4.58 GHz. The chain was judged with word 15 (a division by 3 in every MMD cycle) and the top's loads, counting 31 VCO periods per ``div`` cycle. Scratch runs on copies of ``mmd_quick``, schematic, slow.

31. **Modulus loop too slow.** The chain counted 32 and 31 at 4.5 GHz and 30 at 4.8 GHz. Cause: from the input edge ``en`` arrived 442 ps later at 4.8 GHz (input to clock 21 ps, clock to master 1 71, master 1 to the converter 69, converter to ``out`` 83, ``out`` to ``mb`` 81, ``mb`` to ``mod`` 80, ``mod`` to ``en`` 37), after master 2 had sampled. Fix, first attempt: the dummy prescaler takes its control from its own tie cell (divide by 2), so ``mod`` and ``p0r`` carry one prescaler and 15 fF each, the transmission gate is doubled (4 and 8 µm), the first MMD cell's modulus flip-flop has a doubled output stage and drives an ``sg13g2_inv_8``. The chain then counts 31 at 4.58 and 4.8 GHz.
32. **Wider converter slowed master 1.** Doubling the converter's tail and widening its input pair to 10 µm loaded master 1 and dropped the prescaler's own range at slow from 4.9 to 4.8 GHz. Fix, second attempt: the input pair stays at 6 µm and only the tail is doubled (0.7 mA).
33. **Latches at their limit.** At 5 GHz master 1 reached only +0.33 V of its 0.7 V swing in the short phase of the division by 3, and the clock was ±0.25 V. Lower load resistors (1.1 kΩ) at the same current lowered the swing and the range (4.7 GHz). Doubled latch current stopped the division at 1.14 V, because the clock pairs lost their headroom. Fix, third attempt: the clock amplifier's tail goes from 1.2 to 1.6 mA, and the prescaler divides to 5.1 GHz with its wire loads and to 5.3 GHz without them. At 2 mA its output sat too low for the clock pairs and the division by 3 failed at 5.1 GHz.

With the estimated wire loads removed from the prescaler (the extraction supplies them), the chain counts 31 at 4.58, 4.8 and 5.0 GHz at slow but 30 in one of two cycles at 4.9 GHz, so its margin over 4.58 GHz is about 5 %, against the 25 % aimed for. The next step is known but not made. Gating the modulus at master 1 (``nor(q1, q2·en)``) in place of master 2 (``q1·en``) gives ``en`` one more input period, since ``q2`` follows ``q1`` by one.

34. **Extraction took the rest of the margin.** With the drawn prescaler extracted (capacitance only), the chain counts right at 3.92, 4.08 and 4.58 GHz at slow, but counts 32 for word 15 and 24 for word 7 at 4.7 GHz (4 of 7 cycles one period long), and loses its division edges at 4.8, 4.9 and 5.0 GHz (copies of ``mmd_quick`` at one more frequency each, 2026-12-22). The prescaler alone still divides to 5.0 GHz there (``prescaler`` bench, extracted), so the modulus loop through the MMD, not the latches, sets the limit. The margin over 4.58 GHz is now under 3 %. Not fixed: gating the modulus at master 1 is the step above, and it needs the prescaler redrawn. The margin is listed in ``signoff/pending``.

Drawing and extracting the prescaler
------------------------------------

The prescaler's layout script drew a block with zero DRC errors and an LVS match in the runs of this work; the entries below are what the extracted prescaler showed in the benches around it.

35. **vco bench too slow with the prescalers.** With both extracted prescalers in all 19 runs of the ``vco`` bench, the bench ran over 50 minutes a corner at typical and fast in a CI run on 8 cores, which was stopped for it. Cause: every run simulated both prescalers (67 devices each, with their extracted capacitance), while only the quadrature rows need them. Fix: the four runs that give the quadrature rows hold both prescalers; the frequency, load and pushing runs keep their bias diodes alone, which moved band 8 by 0.65 MHz in an earlier run.
36. **Divider deck lost word 15 at fast.** The ``model`` bench failed at fast in CI: its divider deck read no division cycle of word 15. Cause: the extracted prescaler put the chain's first full edge at 5.83 ns, just before the 6 ns start of the read, so the only cycle of word 15 left began at the first edge read, which is not filed. Fix: the first word holds one cycle more; the ``model`` bench alone at fast then gave every word, and its rows (``signoff sim``, 2026-12-22).
37. **Coupling fault no longer caught.** In the same CI run the planted fault ``coupling_polarity`` (core Q coupled to core I straight) left ``quadrature_quick`` met at every corner: band 8 read 0.001 to 0.003° on the patched copy, where it read 180° before ``vco_quick`` held both prescalers. Not fixed and the cause not found: the deck's kicks start the +90° rotation, and with the prescalers in place the swapped coupling did not turn it within the read. The fault stays, listed as missed in ``signoff/pending``.


Logic flow
----------

38. **Router held by one violation.** The first routed run of ``pll_ctrl`` spent about 2.7 of its 4.3 minutes on a single Metal3 spacing violation, cleared at the 19th iteration of detailed routing. Cause: the ``clk_div`` pin on the east edge sat beside a VDD via stack where the Metal1 rails run out to the power ring. Fix: the pins stay off the left and right edges. Routing then converges in 5 iterations and the flow takes 3.5 minutes, and setup slack falls from 0.78 to 0.43 ns because the ``addr`` to ``rdata`` path now crosses the die. Run: ``make flow``.
39. **Clock tree loads without parasitics.** The timer lists the clock tree's dummy load cells as drivers without parasitics (19 to 51 of them over the runs), because they drive no net. Fix: the flow script accepts only drivers named ``clkload``, and any other unannotated driver stops it. Run: ``make flow``.

CI time
-------

40. **Two threads a simulation.** ngspice evaluates the kit's PSP devices on two OpenMP threads unless told otherwise. Alone, ``vco_quick`` took 100 s on one thread, 73 s on two (142 CPU-seconds) and 61 s on four (231 CPU-seconds). With the corners and mismatch samples of a sign-off run sharing 8 cores, the second thread only adds work, and the last whole CI run took about 104 minutes. Fix: every deck sets ``num_threads=1``. Run: ``vco_quick`` at typical, by hand with ``rusage``.
41. **Loop bench in series.** Alone at typical the ``loop`` bench took 29.6 minutes (2026-12-23): 4.8 for the level runs, 13.2 for the load run, 10.2 for the settling run and 1.4 for the pump and filter, with the 20.2-minute ten-cycle run beside the last three. The ten-cycle run is 82 ns of 8208 equations, 1143 MOSFETs of which the two extracted prescalers hold 412, because the extraction keeps every finger as a device. Fix: the band probes run four at a time, and the pump and filter decks run beside the settling run.

Review of the finished loop
---------------------------

42. **Open bank switches above the kit's limit (R3-7).** With every bit open (band 15) the switch sides sat at vdd with the tank swing coupled onto them, against a gate at 0 V, so the switches saw 1.575 to 1.621 V from side to gate at fast and 1.495 to 1.539 V at typical, against the 1.5 V the kit gives for sg13_lv devices (the lv MOS header of its model library; the model's own safe-operating-area values are 1.6 V, and the process specification allows 1.65 V at 125 °C). Every other device on the tanks kept 0.22 V or more of margin. Fix: each switch side is also pulled to vss through 60 kΩ, so an open switch sits at 0.75 vdd. The open switches then see at most 1.23 V at fast, and the largest voltage on the tanks is 1.28 V, on the closed switches of band 0. Cost: band 15 at 0.55 V falls by 29 MHz at fast (4.189 to 4.161 GHz) and 31 MHz at typical, because the junctions of an open switch have less reverse bias. Run: ``benches/tank_voltages.sp`` at fast and typical, before and after (``signoff sim``, 2026-12-23).
43. **Phase margin at its limit after the bank's fix.** Once the open bank level was lowered and ``div`` retimed, the ``model`` bench at slow put the three operating points in bands 7, 9 and 11 at vctrl near 0.51 to 0.55 V, where the local Kvco is 243 to 283 MHz/V, and the phase margin at 4.08 GHz came out at 50.00° against 50 (crossover 2.69 MHz, above the 2.0 MHz where this filter's phase peaks). Fix: the pump takes three quarters of a bias unit, so Icp falls from about 405 to 300 µA at typical. The model then gives 55.0° at slow with a crossover near 2.1 MHz, and the jitter at slow falls from 1.27 to 1.03 ps because less MASH noise passes. Run: ``model`` at slow before and after (``signoff sim``, 2026-12-23), and the model with the pump's figures scaled by 0.875 and 0.75 on the parameters of the first run.
44. **Divider delay against P (R3-10).** The delay from the VCO edge to ``div`` stepped with P (334 to 344 ps at typical, 367 to 380 ps at slow), and the model folded MASH noise through it into 1.24 ps of the 1.63 ps of jitter at slow, which was over its limit. A single flip-flop on a fixed edge of the MMD's input clock cannot retime the end-of-cycle pulse, because it trails the edge that launches it by 0.5 input periods at fast and 1.3 at slow, so whichever edge is chosen, some corner lands on it. A first attempt (a flop on the first cell's output, then one on the input clock, 0.5 µm devices) counted 31 and 25 in place of 23 and 24 at 4.58 GHz at slow, since its data left the first cell 192 ps after the clock edge and missed setup in the 437 ps input period. Fix: one TSPC flip-flop on the input clock whose first stage takes the pulse only on the edges that raise the first cell's output and holds its state on the others, with the word latches moved onto the retimed pulse. With a 0.75 µm precharge device ``div`` came 22.8 ps late at 4.58 GHz at slow, because one internal node was not precharged within a VCO period, and 1.5 µm left 2.1 ps. The delay then spreads by under 1 ps over P at every corner. Run: ``mmd_quick`` at every corner and ``model`` at slow and typical (``signoff sim``, 2026-12-23).
45. **Probes side by side shared one file.** With the band probes run four at a time, one loop run failed at once with ``unknown subckt ... ostiq_fit``. Cause: every probe rewrote the same top-level file in the run folder while another probe's ngspice was reading it. Fix: each probe and the load run write their own copy. Run: ``loop`` at typical (``signoff sim``, 2026-12-23).
46. **A recovered singular matrix voided the vco bench at slow.** In the CI run of 2026-12-23 the ``vco`` bench failed at slow, because one of its decks logged ``Warning: singular matrix`` at a tap buffer resistor's inner node in each operating point, which the bench took for a failed run. ngspice had solved each operating point by dynamic gmin stepping and finished all five transients. Fix: a singular matrix is excused only where gmin or source stepping then completes, before the transient starts; any other singular matrix, error or failed stepping still voids the run, with tests on three logs. Run: ``vco`` at slow in that CI run, then alone (``signoff sim``).
47. **Coupling fault caught again.** In the CI run of 2026-12-23 the planted ``coupling_polarity`` fault turned ``quadrature_quick`` to 45 to 225° at the three corners, so it is caught again, and its pending row was removed. The design had changed since the miss (retimed ``div``, bank open level, pump current), and none of those changes touches the coupling. The cause of the earlier miss (37) is still not found.

Sign-off run time, second pass
------------------------------

48. **QVCO benches over their CPU share.** The ``vco`` bench took 22.4 CPU-minutes at typical and a ``quadrature`` sample 7.4, the largest share of the CI run. Both used ngspice's default Sparse solver, and the deck read its lag from 30 ns, although reading the same runs at 1 ns steps put it within 0.004° of that value from 10 ns on (typical, samples 1, 2 and 8). The tank steps follow trap's truncation tolerance, not the maximum step. A looser tolerance lowered every frequency (band 1 by 0.9 MHz at 14 and 1.4 MHz at 25) but moved the lag by under 0.005°, and at 25 the sine run read 8.9 MHz/V of pushing at slow against 6.05. Fix: both use KLU, which moved the frequencies by under 0.1 MHz. The deck reads from 10 to 12.5 ns with a tolerance of 25, and the bench gives 25 to its reversed starts only and keeps 7 for its band and sine runs. The bench then took 14.3 CPU-minutes at typical and a sample 1.7, with every figure within 0.06 MHz, 0.005° and 1.8 % of the CI run. Run: ``quadrature`` with ``--samples 2`` and ``vco`` at typical, slow and fast (``signoff sim``, 2026-12-23, on a loaded machine).
49. **Model bench CPU time.** The ``model`` bench took 19.3 CPU-minutes and 11 minutes at typical. About 70 % of that was QVCO transients, and two thirds of their time went to the two extracted prescalers behind the tap buffers. Fix: each QVCO transient runs as its own process, four at a time with the longest decks queued first, and the operating point and impulse sensitivity runs use the ``vco`` bench's prescaler stand-in. The scale runs and the tank noise analysis keep the prescalers, because without them the band table falls about 1 MHz and the cold-start lock time at typical steps from 12.2 to 13.2 µs. The bench then took 12.1 CPU-minutes at typical, and every row moved by at most 0.05° and 0.5 %. The planted ``r1_short`` still fails the phase margin at slow (40.6°). Run: ``model`` at every corner, and on a patched copy at slow (``signoff sim``, two processes).
50. **Late threshold read in one sweep.** ``pfd_quick`` ran 33 transients, one for each offset. Reading all of them in one transient moved the slow thresholds from 2.05/1.95 ns to 2.15/1.85 ns with the offsets rising, and to 1.85/2.05 ns with them falling, while typical and fast did not change. Cause: at slow the flag depends on the previous cycle over about 0.3 ns of offset, because the one-shot is still busy. Fix: zero offset keeps a two-cycle run of its own for the reset pulse and the powers, and the other 32 offsets share one transient in rising order. ``late_errors`` stays 0 at every corner, the pulse widths move by under 0.6 ps and the CPU falls from about 515 to 160 s. Note that the slow lag threshold now lies 0.05 ns inside the own row's 2.2 ns. Run: ``pfd_quick`` at every corner (``signoff sim``).
51. **Divider miscount in a cheaper deck.** A version of ``mmd_quick`` with one paused transient a frequency and 25 steps a VCO period counted 35 for word 15 and 24 for word 7 at 4.58 GHz at slow. The chain has under 3 % of margin there (34), so its count depends on the integration. Fix: none, the deck is unchanged. Run: ``mmd_quick`` at slow and fast.
52. **Prescaler steps.** The prescaler's own bench ran each 100 MHz step at 50 time steps an input cycle. At 25 the output edges moved by 1.1 ps at most, and every step gave the same verdict at every corner (fmax 5.8, 5.0 and 6.6 GHz). The step then costs 23 CPU-seconds against 38. Run: ``prescaler`` at every corner (``signoff sim``).
53. **Operating point of the loop's level runs.** At typical, gmin stepping failed on the loop bench's QVCO and divider netlist before source stepping found the point, which took 54 of the 114 seconds of a 3.8 ns level run. Fix: the level and load runs go straight to source stepping, which reaches the same point within 0.3 mV at every corner and takes 7 to 13 seconds. The ten-cycle run keeps gmin stepping, because source stepping left the PFD's late latch and the pump's DN gate in the other state there. That deck and the level decks use KLU, which gave the same operating point and took about a fifth off a 2 ns trial. Alone at typical the bench then took 25.3 minutes and 51.3 CPU-minutes, with lock_faults 0, 33.36 mW and a step agreement of 3.57 %. Run: short decks by hand at every corner, then ``loop`` at typical (``signoff sim``).

MMD at the crossings
--------------------

54. **Last MMD cell lost its division by 3 at ff, 1.14 V and 125 °C.** At the crossing ``fast_hot_low`` every cycle with P of 8 or more counted 8 short (12 errors), while the same deck at 27 °C counted right. In ``mmd_last``, q1 falls just after each f2 edge, and n1 shares its charge with the floating-low node a. The dip that f2 takes at an f1 edge where it should stay high lifts a to about 0.4 V, where xn3 leaks enough at 125 °C to drain the precharged node b to 0.39 V, so ``q2b`` steps on the dip and the division by 3 is lost. Fix: a keeper in ``mmd_tspc2``, a 0.3/0.13 µm PMOS from vdd to b gated by qb, which gives 24 µA at b = 1 V against 14 µA of leakage and holds b at 1.00 V or above. The dip itself is still there and its source in ``xc2`` is inferred, not shown. Run: ``mmd_quick`` met at typical, slow and fast and at all four crossings, with delays within 0.03 ps of before, and ``model`` at slow, where the divider delay spread over P stays at 0.93 ps and the jitter reads 1.041 ps.

Supply pushing, second and third attempts
-----------------------------------------

These follow the first attempt (6, QVCO). Neither change was taken into the design.

55. **Pushing split by path (R3-4).** With each supply on its own source, 10 MHz of ripple gave 29.8 MHz/V through the tank supply and 28.4 MHz/V through the bias block's core currents at typical, and 91.5 and 54.2 MHz/V at fast. Summed as phasors with the small paths (bank inverters, band-bit level, buffers, each under 7 MHz/V), they reproduce the bench within 1 %. Above their corner the vb and vn filters form capacitive dividers with the coupling capacitors, which put 0.065 of the common-mode ripple on vb and 0.29 on vn. At fast the direct common-mode term (−68 MHz/V static) comes from the NMOS troughs going into triode, and it fell to −27 MHz/V with 7 % less core current. Runs: the ``vco`` bench's sine deck split by supply, static and with ripple, at typical and fast (a worktree copy, 2026-12-23).
56. **Tail gate filter (second attempt).** A 100 kΩ rppd and a 1.35 pF cap_cmim between the mirror diode and the tail device took out the bias path's quadrature part (typical −47.0+23.8j MHz/V became −45.9+3.5j). The pushing still read 46.1 MHz/V at typical and 118.1 at fast, because the common-mode ripple on the tail node now couples through the tail's Cgd onto its high-impedance gate, which raised the tank path from 29.8 to 44.1 MHz/V at typical. The oscillating core also drew about 3 % more current, 4.02 mA at fast against the 4 mA limit. Runs: ``vco`` at typical and fast, stopped by the bench's 30-minute limit on one core and read from the 16 and 12 runs that finished.
57. **Stiffer tail, vb and vn (third attempt).** The tail filter capacitor was raised to 5.4 pF and the tail ratio cut from 33.5 to 32.5, and the vb and vn filters were given 15 pF with 31 kΩ, which keeps their time constant. The pushing read 14.2 MHz/V at typical with every other typical ``vco`` figure met, but 50.9 MHz/V at fast, where the direct common-mode term of the voltage-limited core remains. The typical figure is partly a fortunate sum, since the bias and injection terms now over-cancel the direct term. The cost is about 33,000 µm² of cap_cmim and no power. Slow, ``tank_voltages``, the mismatch run and the loop were not run, so the change was not adopted. Runs: ``vco`` at typical and fast (worktree copy, ``signoff sim``).

What is left at fast is the core supply moving the tank common mode while the core is voltage-limited. A regulated core supply would need about 15 dB of rejection at 10 MHz on 7 to 8 mA and 0.1 to 0.15 V of dropout at slow, where the loop gain is already 2.27, plus either an error amplifier faster than 10 MHz (about 0.3 to 1 mW) or tens of pF of decoupling. Amplitude control that keeps the fast corner out of deep voltage limiting would need about 15 % less current there (estimated from one static run) and its own loop. Either would be combined with the third attempt's filters.

Late flag in VCO periods (R4-1)
-------------------------------

The RC one-shot's threshold moved with passives and transistors apart, so the late sample is now counted in periods of the dummy prescaler's output (``pclk``, half the VCO frequency). Scratch runs used copies of the ``pfd_quick`` deck with the sample clock and UP probed, at the same kit corners.

58. **One register leaves a whole period of spread.** The first counter was a four-stage shift register of kit flip-flops on the rising edge of ``pclk``, armed by the reference edge, with a copy of the reset path (a NAND and a delay cell) before the sampler. The threshold then spans one prescaler period with the phase of ``pclk`` against the edge, 1.60 to 2.07 ns at typical with a 3.919 GHz clock (sample time less the reset path, 16 cycles), and with a 4.106 GHz clock late read 1 at a lag of 1.5 ns in 2 of 8 phases at fast and at a lead of 1.5 ns in 2 of 8 at typical. The copy of the reset path matched it within about 55 ps over the corners, so the spread, not the corners, broke the row. Fix: a second register on the falling edge, and the sample fires once both are full, 3.5 to 4 periods after the edge. Run: ``pfd_quick`` at three corners and a scratch run of the sample times (``signoff sim``, 2026-12-24).
59. **Kit flip-flops cannot shift at 2.04 GHz at slow.** With two registers the sample at slow came a whole period late with the fast clock (thresholds from 2.60 ns against at most 2.25 with the slow clock). A flip-flop took 0.31 ns from clock to Q, and the next stage, clocked 0.18 ns later, went metastable. Fix: TSPC flip-flops of the MMD's design halve the clock first, and four two-stage registers of kit flip-flops run at half rate. Run: scratch run of the registers at slow with a 4.088 GHz clock.
60. **Half-rate clocks bunched.** Clocks taken from both edges of one TSPC toggle came 0.12 to 0.51 ns apart in place of 0.245 ns, because its output falls slower than it rises, and the ``sg13g2_buf_2`` and ``sg13g2_inv_2`` that fed two TSPC clocks swung only 0.02 to 0.96 V at slow, so the falling-edge toggle divided by 3 at times. Fix: each edge of ``pclk`` gets a toggle and a TSPC copy one period behind it, all four clocks rise through the same TSPC edge and buffer, and the inputs are ``sg13g2_buf_8`` and ``sg13g2_inv_8``. The clocks then come 225 to 277 ps apart at slow. Run: scratch run at slow.
61. **Sample close to 2.2 ns at slow.** With the NAND4 and the reset path's delay cell before the sampler, UP's end against the sample clock read 1.95 to 2.32 ns at slow, and only the sampler's setup time kept the 2.2 ns flags right. Fix: the delay cell is left out. The window is then 1.76 to 2.17 ns at the three corners and 1.75 to 2.19 ns at the four crossings, with no late error. Run: ``pfd_quick`` at every corner and ``make crossings`` (2026-12-24).
62. **Deck too slow with the prescaler clock.** A pulse source for ``pclk`` cut every time step short at its corners, and 37 cycles took over 10 CPU-minutes. ngspice also stops a control-language list at about 1000 words (``set: too many args``), which cut the divider wave of 148 cycles short. Fix: a sine squared by two kit buffers drives ``pclk``, the offsets run in two transients, and the phases are swept only at the row's bounds (eight cycles each) while the in-lock offsets run one cycle each. The deck then takes about 8 CPU-minutes a corner against 2.7 before, since the PFD now holds four TSPC flip-flops and 20 kit flip-flops. Run: ``pfd_quick`` at typical.
63. **Pump bench held to the old current.** At the crossing ss, 1.14 V, −40 °C the pump deck failed six checks (up and down currents of 254 to 259 µA against a floor of 300 µA), a floor set when the pump took a whole bias unit, before it took three quarters. Fix: each current is held to eight reference units within 10 %, since the unit follows the bias block's rppd over the corners. Run: ``make crossings`` (2026-12-23).
64. **Pump deck's held operating point at the slow and cold crossing.** With the prescaler clock on the PFD, ``charge_pump_quick`` at ss, 1.14 V, −40 °C first ran over its 30-minute limit, and with 60 minutes its held operating point failed (gmin and source stepping, every node NaN), while the same point converged with the RC one-shot PFD. Its other analyses ran and met the deck's checks. The likely cause is the sine that drives ``pclk``, whose DC value is mid-rail, so every clock buffer and TSPC node of the late sampler sits at its switching point in a DC analysis. Run: ``make crossings`` (2026-12-24). Later a phase of −90° started the sine at 0 V, and with it the first static operating point (out at 0.30 V) still failed, so mid-rail was not the cause. The cause is the one of note 75, the late sampler's floating TSPC nodes. Fix: the deck puts 1 TΩ from each node to ground (``rshunt``). Every static operating point then solved by dynamic gmin stepping, and the deck met its checks at the slow and cold crossing in 766 s (a copy of the deck's static part by hand, and ``make crossings``, 2026-12-24). The sine keeps its phase of −90°.
65. **Prescaler bench over its time limit under load.** In a CI run of 2026-12-24 on commit f47fec4, which shared the 8 cores with other simulations and a release run, the ``prescaler`` bench at fast had not finished its sweep after 30 minutes (it had reached the 6.4 GHz step, of 32 steps to 6.6 GHz), so its configuration gave SIGNOFF FAIL. It had taken 27 minutes in the CI run before. Fix: the bench has 60 minutes, and ``pfd_quick``, now about 8 CPU-minutes a corner, has 45. In the next CI run the machine's load reached 32 on its 8 cores in the first half hour, with both configurations at ``-j 8``, and the loop bench's fit alone took 22 minutes at typical, against about 2 alone. That run was stopped. Fix: CI runs the prescaler's corners one after another (each still runs three steps at once), the loop bench has 180 minutes and the prescaler bench 120. The CI run of 2026-12-24 on commit 7825d72 then passed in 5745 s, with the load at 14 to 19 in its first hour.

Divider chain above the railed oscillator
-----------------------------------------

The ``prescaler`` bench now closes the modulus loop as the top does. The extracted prescaler drives the MMD, whose first cell returns ``mod`` and ``p0r``, and a two-flop counter clocked by ``div`` steps P through 15, 7, 8 and 14 through kit gates and buffers. Each of eight division cycles must last 16 + P input periods within a quarter period, and the input steps by 100 MHz from 3.5 GHz to the first failure. Runs named ``steps.py`` ran chosen steps of that bench in a work folder on copies of the prescaler, on the schematic or on an extraction as stated, at the kit corners of sign-off and of the crossings. The decision points are given from the rising edge of ``en`` to the end of the clock phase that takes it, in input periods (T).

66. **The drawn prescaler missed its division by 3 at 4.6 GHz.** On the prescaler as it was drawn, the chain counted right from 3.5 to 4.5 GHz at slow and counted 24 for 23, 22 for 23 and 30 for 31 at 4.6 GHz. The spot steps at typical (3.5 to 5.5 GHz) and at fast (3.5 to 6.5 GHz) counted right. Cause: master 2 holds 0 through every cycle and has to flip within the one clock phase in which ``en`` arrives. At 4.5 GHz ``en`` rose 0.85 T before the end of that phase and ``m2`` reached only +0.08 V, and at 4.6 GHz it stayed negative. The loop from the clock edge to ``en`` took 380 ps at slow (76 ps to master 1, 44 to the converter, 94 to ``out``, 69 to the first cell's modulus flop, 82 to ``mod`` and 15 to ``en``) and 211 ps at fast. Run: the new bench by hand on the extraction of that layout at slow, and ``steps.py`` at typical and fast (2026-12-24).

67. **Modulus gated at master 1.** The step of note 34, master 1 sampling nor(q1, q2·en) and master 2 sampling q1, was tried in three forms on the schematic at slow. With the ``en`` switch under the q2p device alone, the prescaler stopped at once, because with ``en`` low and q2 high the q2n device has to carry the whole sampling current with its gate low, which leaves the clock pair no headroom. With ``en`` steering the q2p current through an NMOS to m1p and a PMOS to m1n, it locked with q1 and q2 both high. With a bypass beside the q2n device driven by nand(``mod``, p0), it divided, and with the faster master 1 of note 70 and an 8 µm converter mirror it counted right from 4.6 to 4.8 GHz at slow. It then counted one period too many at typical at 3.5 GHz and at fast at 4.5 and 5.5 GHz. Cause: ``mod`` lasts one output period plus 50 ps at fast, because its falling edge passes two TSPC stages and its rising edge one, and the division by 3 itself stretches that output period. With the decision one input period later, ``en`` is still high in the next state that takes it, three periods on (m1 at −0.10 V where +0.4 V was due). Not taken. Runs: ``steps.py`` at slow, typical and fast.

68. **Modulus gated at slave 2.** q2 = m2·en, half a period later than master 2. On the schematic it counted right at slow to 4.8 GHz but one period too many at fast at 3.5 GHz, where ``en`` rose 0.24 T after the output edge, inside the phase in which slave 2 takes m2 = 1. The division came one output period early and ``en`` still covered the next one. The decision must come more than about 0.9 T after ``en`` rises at slow and less than about 1.95 T after it at fast, and since the loop takes 380 ps at slow against 211 ps at fast, a fixed later decision that helps slow pushes fast into the next window. Not taken. Runs: ``steps.py`` at slow and fast.

69. **Short output pulse lost after a division by 3.** With master 2 gated as drawn, the schematic counted 33 for 31 and 25 for 23 at 4.7 and 4.8 GHz at slow (4.9 GHz counted right), and the slave-2 form of note 68 did the same at 4.7 GHz. Cause: after two low cycles master 1 climbs to only +0.1 V by the end of its one high window, ``out`` falls only to 0.33 V, and the MMD's first cell misses the pulse. An 8 µm converter mirror in place of 6 µm, which moves its threshold, or a faster master 1 each counted right at 4.7 GHz. Runs: ``steps.py`` at slow.

70. **Faster masters.** Both master latches take 16 units (0.6 mA at typical, 0.47 mA at slow) into 1.1 kΩ loads in place of 12 units into 1.5 kΩ, which keeps the swing and cuts the time constant by about a third. The slaves are unchanged. On the schematic the chain then counted right at slow from 4.6 to 5.0 GHz (5.1 GHz missed), at typical from 3.5 to 6.0 GHz and at fast from 3.5 to 7.0 GHz (spot steps). Master 2 alone at 16 units lost the short pulse of note 69 again at 4.7 GHz. Drawn and extracted, the chain counted right to 4.6 GHz at slow, with ``en`` at 0.68 V at the end of master 2's phase at 4.7 GHz, and to 4.5 GHz at ss, 125 °C with bcs passives, and to 6.3 GHz at typical. The prescaler draws 4.6 mA at typical, about 0.3 mA more. Runs: ``steps.py``, and ``signoff sim signoff/prescaler.toml prescaler`` at slow and typical (2026-12-24).

71. **Extraction took 0.4 GHz at slow.** Each latch net carried 9 to 16 fF of wiring, and the Metal3 tracks of the two sides of one signal ran side by side along the row, so ckp to ckn had 10.1 fF, q2p to q2n 6.2 fF, m1p to m1n 4.5 fF and q1p to q1n 4.2 fF, which the differential swing counts twice. Halving the wiring of the latch nets in a copy of the extracted netlist brought 4.7 GHz at slow back. Fix: channel A puts a net that is quiet in a division by 2 (q2, p0, p0b, vin) or another signal between the two sides of each pair. Those couplings fall to 1.3, 1.6, 1.9 and 1.0 fF, with the same area. The chain then counted right to 4.7 GHz at slow and to 4.6 GHz at ss, 125 °C with bcs passives. Runs: ``steps.py`` on both extractions, DRC and LVS clean.

72. **Trials not taken.** ``sg13g2_inv_4`` in place of ``sg13g2_inv_8`` for the MMD's modulus outputs counted 24 for 23 at 4.6 GHz and lost cycles at 4.7 and 4.8 GHz. A 6 µm pull-down in the first cell's modulus flop did worse, with word 8 counting 26. An inverter after the converter, with its inputs swapped to keep the polarity, made the edge that clocks the MMD slower (174 ps from master 1 falling to ``out`` rising, against 118 ps). Runs: ``steps.py`` at slow, extracted and schematic.

73. **Operating point at ss and −40 °C.** With the redrawn prescaler, ``mmd_quick`` and its copy ``mmd_railed`` lost their transient operating point at the slow and cold crossing, where gmin and source stepping failed and the bias block's nodes went to nan. The same netlist solves at every other corner and crossing, the earlier extraction solved there and the former schematic did not, so the failure follows the order of the matrix rather than the circuit. KLU solves it, and ``mmd_railed``, the ``prescaler`` bench, ``mmd_quick`` and ``prescaler_quick`` use KLU. With it ``mmd_quick`` (0 count errors) and ``prescaler_quick`` (both divisions right) met at that crossing (``signoff sim benches/crossings.toml``, 2026-12-24, after the branch was taken in). Runs: ``signoff sim benches/crossings.toml mmd_quick --corner slow_cold`` and operating points of its deck by hand (2026-12-24).

74. **Bench cost.** Eight cycles take 273 input cycles a step against 84 for the free divide by 3, so a step costs about 80 CPU-seconds against 23. KLU took a tenth off a step with the same counts. The sweep ends at 6.0 GHz, 1.6 GHz above the highest railed oscillator, which saves about 20 steps at fast. In the sign-off run of 2026-12-24 (``signoff run -j 1 signoff/prescaler.toml``, the corners one after another with three steps at a time) the bench took 19.7, 33.6 and 35.4 CPU-minutes at slow, typical and fast, against about 28 for all three before, and the run ended in ``SIGNOFF PASS``.

The highest oscillator frequency is band 15 with vtune at vdd (``vco_railed``, the ``vco_quick`` harness with both extracted prescalers, frequency over 12 cycles from 14 ns, drift under 0.05 MHz/ns). The chain is the ``prescaler`` bench at the three corners and ``mmd_railed`` (``mmd_quick`` at one set frequency, with KLU) at the crossings. Both hold the extracted prescaler with capacitance only, so wire resistance is not in the margins.

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest oscillator frequency
     - Chain counts right to
     - First miss
     - Margin
   * - typical
     - 4.295 GHz
     - 6.0 GHz, the sweep's end (``prescaler``)
     - none
     - at least 39.7 %
   * - slow
     - 4.325 GHz
     - 4.7 GHz (``prescaler``)
     - 4.8 GHz
     - 8.7 %
   * - fast
     - 4.236 GHz
     - 6.0 GHz, the sweep's end (``prescaler``)
     - none
     - at least 41.6 %
   * - ss, 1.14 V, −40 °C, wcs passives
     - 4.318 GHz
     - 5.1 GHz (``mmd_railed``)
     - 5.2 GHz
     - 18.1 %
   * - ff, 1.14 V, 125 °C, bcs passives
     - 4.270 GHz
     - 5.5 GHz (``mmd_railed``)
     - not run above
     - at least 28.8 %
   * - ss, 1.14 V, 125 °C, bcs passives
     - 4.422 GHz
     - 4.6 GHz (``mmd_railed``)
     - 4.7 GHz
     - 4.0 %
   * - ff, 1.26 V, −40 °C, wcs passives
     - 4.165 GHz
     - 5.5 GHz (``mmd_railed``)
     - not run above
     - at least 32.1 %

The oscillator figures come from the schematic QVCO with both extracted prescalers, and the chain figures from the extracted prescaler with the MMD, tap buffer and bias as schematics. Runs: ``signoff sim benches/crossings.toml vco_railed`` and ``mmd_railed --at fin=...`` at each corner and crossing, and the sign-off run above (2026-12-24). ``mmd_railed`` also counted right at 4.6 GHz at typical and fast and at 4.7 GHz at slow. The margin at ss, 125 °C with bcs passives is the smallest, and it lies between 4.0 and 6.3 %.

Operating points with the late sampler
--------------------------------------

75. **Whole-chip operating point at slow and fast.** In a CI run on commit f47fec4 (2026-12-24) the ``loop`` bench's ten-cycle run, which holds every block on transistors, stopped at its operating point. At fast gmin stepping, source stepping and the transient operating point all failed. At slow a singular matrix at a held-off PMOS of a halving flip-flop (``xtr2.xp3``) came before true gmin stepping failed, and the log check voids such a run even though source stepping then completed. Cause: the late sampler's TSPC flip-flops leave nodes with no DC path while their clock is static (``a`` and ``n1`` with the clock high and the input low), and the two toggles, whose input is their own output, have no single DC answer. In a run with no presets the toggles' outputs sat at 0.72 and 0.74 V. Fix: the ten-cycle and whole-transistor runs preset the four flip-flops' precharged nodes at vdd and their outputs and the two arm flip-flops at 0, a state that holds at either level of the prescaler clock. The deck also puts 1 TΩ from each node to ground (``rshunt``), which gives the floating nodes a DC path. Gmin stepping still fails at all three corners, and source stepping completes with no singular matrix. Runs: operating points of the CI run's decks at typical, slow and fast by hand with the presets alone (a singular matrix remained at fast), with ``rshunt`` alone (toggles mid-rail) and with both, and the ``loop`` bench at fast (``signoff sim``, 2026-12-24).

Bench cost and the late sampler's own cell
------------------------------------------

These came up while each bench was brought towards its CPU budget (Architecture, Verification) and the late sampler was moved into a cell of its own. Runs named ``signoff sim`` ran one bench at one corner on one core.

76. **late read before its own sample.** The first ten-cycle run with ``late`` judged (``loop`` at typical, 2026-12-25) failed cycle 0, where ``late`` read high at a lag of 495 ps. The read came 2.8 ns after the cycle's later edge, from the sample time of 1.72 to 2.04 ns that the sampler's comments gave. The sample clocks in fact fire 2.42, 2.83 and 3.14 ns after their edge at fast, typical and slow, because the flip-flops' clock-to-Q and the NAND4 come on top of the 3.5 to 4 prescaler periods, and the flag follows about 0.4 ns later (it fell 3.21 ns after the divider edge in that run). The read therefore took the flag that the pump's start-up pulse had set at 4.2 ns. Fix: ``late`` is read 4.3 ns after the later edge, and the next cycle's first sample clock is taken as 2.4 ns after its edge. The same waveform then reads low in all nine judged cycles. Runs: the sampler alone with a 2 GHz clock at the three corners (a scratch deck from the run's own netlist), and the ``loop`` bench's ten-cycle waveform judged again.
77. **Prescaler steps from the drive's peak.** The ``prescaler`` bench at slow missed 4.78 GHz in its first judged pass (26.01 input periods for word 7, 23 expected) and counted right in its second, so it gave 4.76 GHz. The drive started at the sine's peak, so the coupling capacitors of the tap buffer and of the prescaler input (about 1 ns and 2.4 ns) started half a swing off their mean and had not settled after 24 input cycles. Fix: the drive starts at its mean and the divider starts from a preset run of the corner's own operating point. 4.78 GHz then counted right in all nine whole cycles of a 273-cycle run, and the figure is 4.78 GHz. Run: ``signoff sim signoff/prescaler.toml prescaler`` at slow (extracted, 2026-12-25).
78. **Prescaler operating point from guesses alone.** With the drive at its mean the clock pairs are balanced, and at slow and 4.76 GHz the operating point failed from ``.nodeset`` guesses on the latches (gmin and source stepping, then a time step too small). Holding the clock amplifier's gates, each latch's off side, ``nb``, ``out`` and the MMD's stored nodes at the rails in a preset run, whose solution every step then starts from, solved it. Slow converges by dynamic gmin stepping, and fast still needs source stepping as before. Runs: the same bench at slow and fast.
79. **Oscillator reads on unsettled bias filters.** When the oscillation starts, the tank common mode steps and charges the AC-coupled gate nodes, and through their resistors the 100 kΩ vn and vb filters, which take about 0.8 µs to return. Reads at 10 to 14 ns had vn 25 to 30 mV above its tap. ``vco_quick`` read 3.97222 GHz at band 8 against 3.97496 GHz from presets, and the ``quadrature`` lags were 0.010 to 0.027° off. Fix: ``quadrature``, ``vco_quick`` and ``tank_voltages`` preset those nodes from each run's own operating point less the step that a 2.9 ns start-up probe measures, read from 4 to 5 ns, and fail when vn or vb is more than 2 mV off its tap over the read. Runs: the three decks at typical and slow (schematic, 2026-12-25).
80. **Quick deck voided the coupling fault.** With the lag of ``vco_quick`` compared between 3 ns and 5 ns and the run stopped when it moved more than 0.05°, the patched copy of the coupling fault stopped with an error, which is no catch. The reversed coupling leaves the lag wandering (−89.97° from 5 ns, 179.96° from 7 ns). Fix: the deck reads the lag from 5 ns and from 7 ns and gives the worse error of the two, and ``quadrature`` does the same with its two halves in place of voiding a sample. The patched copy then read 179.97° and the design 0.0035° at typical. Runs: ``signoff sim`` of ``vco_quick`` on the project and on a patched copy at typical, and ``quadrature`` with two samples at typical (0.05 to 0.61°), 2026-12-25.
81. **Wire resistance and the prescaler's rail take the chain's margin (R5-4).** At ss, 1.14 V, 125 °C with bcs passives, with the prescaler extracted with wire resistance, the prescaler and MMD fed through a modelled rail and the tap buffer driven at the railed tank's 0.735 V, the chain counted right to 4.44 GHz and missed at 4.46 GHz (word 14 counted 32 for 30). That is 0.4 % above the railed oscillator's 4.422 GHz. With ideal supplies the same extraction counts right to 4.50 GHz and misses at 4.54 GHz, where the capacitance-only extraction counts right at 4.6 GHz, so the wire resistance of the clock net (60 to 100 Ω from the input stage to the latch gates) and of the tail nodes takes most of it. The prescaler's own rail takes the rest, with an average drop of about 6.2 mV at 3.96 mA: the MMD's rail alone leaves 4.46 GHz right and the prescaler's alone does not, and a damped 19 pF more on that rail does not bring it back. Not repaired yet. The options are wider or doubled clock, latch and tail tracks (which gives back some of the coupling that note 71 took out), a stiffer prescaler rail with decoupling in the top (at most about 1.8 % back), more current in the CML stages of both prescalers, or a lower top band, which fast cannot spare (its railed top is 4.165 GHz, 2.1 % above 4.08 GHz). Runs: ``make chain-margin`` (2026-12-25, 26.5 CPU-minutes) and its step deck by hand at 4.46, 4.50, 4.54 and 4.60 GHz.
82. **Pump deck's static sweep first at slow.** With the DC sweep of the pump output as the first analysis of ``charge_pump_quick``, its first point at 0.30 V did not converge at slow (gmin stepping, source stepping and the transient operating point failed, with trouble at the bias block's enable), and the static figures came out empty. Fix: the 0.30 V operating point is solved first, as the deck did before, and the sweep starts from it. The rerun at slow met the deck's checks (``signoff sim``, schematic, 2026-12-25). The deck now runs its ten divider offsets in one transient and took 6.6 CPU-minutes at typical and 7.0 at slow against 12.2 before, still over its budget of 2, because the PFD and the late sampler hold 884 transistors stepped every 10 ps through about 120 ns.
83. **Model bench's pump deck carried an idle sampler.** The ``model`` bench took 18.3 CPU-minutes at typical and 19.1 at fast against a budget of 6. The pump deck took 3.9 of them, about three quarters of which went to the late sampler, whose clock is stopped there. Fix: the pump deck takes only the sampler's instances on ref, div, UP and DN, as the settling run does, and the pump, divider and QVCO transients use KLU (the tank noise analysis stays on the default solver, because KLU breaks ``.noise``). The pump deck then took 1.1 to 1.2 CPU-minutes with its charges within 0.8 fC, and the bench 12.3 at typical and 13.8 at fast, with the five model figures within 0.001 ps, 0.02 dB, 0.01°, 0 µs and 0.03 dB. Runs: ``model`` at typical and fast (``signoff sim``, one ngspice run at a time, schematic, 2026-12-25).
84. **Divider delay follows the word edges.** The divider deck of the ``model`` bench starts its drive at the sine's peak, so the AC-coupled inputs still settle at the first edges it reads, and P = 15 comes out 0.4 ps below the other words. A start at the mean settles from the first edge, but then word edges 0.6 to 0.7 ns before a ``div`` edge move it by up to 1.2 ps, so the table carries about ±0.5 ps from where the deck puts its word edges. Not changed. Changing the word on ``div``'s own clock, as the loop does, would cure both and shorten the run. Run: the divider deck by hand at typical (2026-12-25).
85. **PFD deck read sample clocks that had moved.** ``pfd_quick`` read ``v(xdut.refd)`` and ``v(xdut.divd)`` after the sampler became a cell of its own, where those nets sit under ``xsampler``, and reading a missing vector voids a run. Fix: the deck reads them from the sampler's instance. Found by reading, and the old deck was not run.
86. **Prescaler-clocked PFD deck lost its time step.** With the sampler clocked by the tap buffer and the dummy prescaler at a 20 ps maximum step, the fast sweep stopped at 4.03 ns at typical and −40 °C (``vpump#branch``), and both sweeps stopped near 0.15 ns at ss, 1.14 V, −40 °C (``xtapq.tail``). On the first nanosecond at that crossing 5 ps and 10 ps passed, Gear at 20 ps passed and a 1 TΩ shunt did not help. Fix: a 10 ps step. The deck then took 16.3 CPU-minutes at typical and 16.5 at that crossing, against 7.5 with the sine clock, and it is over its budget of 2 (``signoff sim``, schematic with the extracted prescaler, 2026-12-25).
87. **Duty deck printed under an unexpanded name.** ``pred_duty`` printed its figures as ``duty_$name_…``, because ngspice's ``echo`` does not expand a control variable inside a word. Fix: one ``echo`` line for each run. After it the deck printed ``duty_fast_mean_pct`` 56.46 and ``duty_slow_mean_pct`` 55.42 at slow (``signoff sim benches/crossings.toml pred_duty --corner slow``, 2026-12-25).
88. **Late window past its bound with the prescaler's own duty.** With ``pred`` at 53.5 % duty at the sampler's pin at ss, 1.14 V, −40 °C, the window's top is 2.208 ns against the 2.2 ns bound (lag window 1.861 to 2.208 ns, lead 1.813 to 2.171 ns), where the sine clock gave 2.19 ns. Both PFD rows still pass there, because the flag at 2.2 ns was set in 8 of 8 cycles within the deck's setup allowance. Repaired as note 91 describes. Other repairs considered: the falling-edge clocks could come from a complementary prescaler output in place of the inverter ``xbckn``, or the pin could get a duty corrector. Runs: ``pred_duty`` at slow (56.5 and 55.4 %) and at that crossing (53.5 and 53.3 %), and ``pfd_quick`` at typical and at that crossing (``signoff sim``, 2026-12-25).
89. **vco bench reads on unsettled bias filters.** The ``vco`` bench chains its three vtune levels in one run per band from an unpreset start, and its reads had vn 24 to 26 mV above its divider tap, while each vtune step moved vb by −9.2 mV (to 0.30 V) and +5.7 mV (to 0.80 V). A version that reads every band and level in its own run from presets of that level (bands 0 and 15 probed, the others interpolated) and fails a read with vn or vb more than 2 mV off its tap read every band 1.1 to 3.5 MHz higher (band_high 4.28874 against 4.28524 GHz, overlap 40.84 against 39.69 MHz, vtune capacitance 3 % lower), with no verdict changed. It cost 21.3 CPU-minutes at typical against 18.9, because vn still climbs for 1.5 to 4 ns after the kick and the reads must open at 5 ns, and its worst filter offset was 1.71 mV against the 2 mV check at typical, with slow and fast not run. It was not taken, so the bench's band table still reads a few MHz low. Presetting each gate node against vn, so that no charge flows into vn's 5.4 pF after the kick, is the next step. Runs: ``vco`` at typical before and after (``signoff sim``, one worker, schematic, 2026-12-25).
90. **vtune load at 50 MHz.** The load run now drives vtune with one 50 MHz cycle over 20 ns in place of one 20 MHz cycle over 50 ns. At typical the same deck gave 0.5503 pF at 50 MHz and 0.5512 pF at 20 MHz, and the frequency shift from the early window to the load window was −1.93 MHz over 20 to 40 ns against −1.36 MHz over 20 to 70 ns, because the bias filters are still settling. The 0.57 MHz moves the fitted vctrl by about 3 mV. Runs: the ``loop`` bench's load run at typical (``signoff sim``, 2026-12-25) and a copy of its deck with the 20 MHz sine.
91. **Late window lowered by a buffer on UP and DN.** The window of note 88 was moved down by putting one ``sg13g2_buf_1`` between UP (DN) and its sample flip-flop, so the flag now switches at the buffer's delay less of lag. ``pfd_quick`` now times each cycle's threshold from the end of UP or DN at the flip-flop's input, which is the point the flip-flop sees. At ss, 1.14 V, −40 °C the window moved from 1.813 to 2.208 ns to 1.719 to 2.115 ns. A first version with two buffers in series moved it by about 175 ps there (1.636 to 2.033 ns), but left the bottom at 1.563 ns at slow, 63 ps above the 1.5 ns below which ``late`` must stay low, and in-lock lags reach about 1.4 ns. One buffer was taken, because it leaves about 76 ps at the top and 147 ps at the bottom. With it, the window over the three corners (typical and slow also at −40 °C, which at slow is the slow and cold crossing) and the other three crossings lies within 1.647 to 2.124 ns, with ``late_errors`` 0 in every run. Runs: ``pfd_quick`` at typical, slow and fast and ``make crossings`` of ``pfd_quick`` at the fast and hot crossing and both passives crossings, first with two buffers and then with one, and ``sampler_stopped`` at typical with each (no floating node), all ``signoff sim``, schematic with the extracted prescaler, 2026-12-25. The ``loop`` bench was not rerun by hand with the buffer. Its ten-cycle run was first read in the CI run on e947431 (2026-12-25), which read ``late`` low in every judged cycle at the three corners with ``lock_faults`` 0.

92. **Doubled load stacks do not move the chain (R5-4).** The Via1 to Via3 stack under each load head of the prescaler was doubled, one more stack at 0.41 µm pitch, since a single stack put about 50 Ω in series with each load. The layout passed DRC and LVS (4145.1 µm²). At ss, 1.14 V, 125 °C with bcs passives, extracted with wire resistance and on the same rail model, the chain still counted right to 4.44 GHz and missed at 4.46 GHz, with word 14 again counting 32 for 30, and the rails read 1.1337 V at the prescaler and 1.1378 V at the MMD. Not taken. ``make chain-margin`` on that layout voided its drive calibration at 4.6 GHz, where dynamic and true gmin stepping met a singular matrix and source stepping then completed, so the drive was scaled from that run's own reading (0.716 V for 0.735 V) and the steps at 4.44, 4.46, 4.48 and 4.50 GHz were run by hand from the bench's step deck with gmin stepping off (3.3 CPU-minutes each). Two variants drawn before it were run after it, and notes 93 and 94 give them. Runs: ``signoff run signoff/prescaler.toml --only drc,lvs`` and ``make chain-margin`` on that layout, and the step deck by hand (2026-12-25).

93. **Doubled cuts and gate contacts (R5-4).** Magic's extraction puts 9 Ω on each cut from Via1 to Via4 and 15 Ω on each poly contact, and from the clock amplifier's drains to the latch gates ``ckp`` read 46 to 58 Ω and ``ckn`` 48 to 59 Ω (a solve of the extracted resistor network), about 28 Ω of it in each latch's gate drop, 12 Ω in the amplifier's drain drops and 15 Ω along the Metal3 track. Every drop from a strip at least 1 µm tall now takes a second cut at each level, 0.41 µm along the drop, every landing on a Metal2 or Metal4 stub takes a second Via2 or Via3 along its track where no other wire is near, the gates of row N1 take a second row of poly contacts and a second cut to Metal2, and the straps are stacked to Metal4 (vdd) and Metal5 (vss). The clock then reads 30 to 42 Ω and 32 to 43 Ω. The area stays 4145.1 µm², and DRC and LVS pass. At ss, 1.14 V, 125 °C with bcs passives, on the same rail model and drive, the chain counts right to 4.54 GHz and misses at 4.56 GHz, where word 14 counts 32 for 30 and word 15 33 for 31: 2.7 % above the railed oscillator's 4.422 GHz, against 0.4 % before. Taken. With capacitance only, the ``prescaler`` bench at slow counts right to 4.76 GHz, against 4.78 GHz before, because the doubled cuts add capacitance. On this layout the chain margin deck's drive calibration, and in the CI run on 60d2c81 the ``prescaler`` bench's preset at fast, met a singular matrix in dynamic and in true gmin stepping, which voids the run, and source stepping then solved it. Both decks now go from a failed direct solve straight to source stepping (``gminsteps=0``), as the loop's fit deck already does, and the ``prescaler`` bench at fast then counted right to 6.0 GHz, the sweep's end. Runs: ``signoff run signoff/prescaler.toml --only drc,lvs``, the step deck by hand at 4.46 to 4.60 GHz with gmin stepping off (2.8 to 3.0 CPU-minutes a step), ``make chain-margin`` (2026-12-25, 13:18 to 14:47 UTC beside a CI run, 50.9 CPU-minutes: ``margin_pct`` 2.66, the prescaler's rail at 1.1338 V on average and 1.1212 V at its lowest, the divider at 4.46 mA), and ``signoff sim signoff/prescaler.toml prescaler`` at slow and, after the change of solver path, at fast (2026-12-25).

94. **Faster masters and converter miscount (R5-4).** On the layout of note 93, both masters were given 20 units (0.75 mA) into loads shortened to 1.47 µm to keep the swing, and the converter 24 units, so that master 2 flips sooner in the phase that takes ``en`` and the converter slews into the ``sg13g2_inv_8`` faster. The chain then miscounted at every step run, 4.40, 4.48, 4.56, 4.60, 4.64 and 4.68 GHz, with 31 to 72 input periods for division cycles of 23 to 31, and the area grew to 4421.7 µm². The cause was not analysed, and it was not taken. Runs: DRC and LVS as in note 93, and the step deck by hand with gmin stepping off (2026-12-25).

Phase margin with the kept band
-------------------------------

95. **Kept band locks on a flat end of its tuning curve (R6-1).** The ``model`` bench judges the phase margin at 3.92, 4.00 and 4.08 GHz in the band nearest each by exact frequency, at the three corners only. The ``band_margin`` bench takes every band that the search can keep for each target from 3.92 to 4.08 GHz in 1 MHz steps (each count its floor or one more, the logic's own tie rule) and reads those bands at fixed vctrl in 50 mV steps. With the varactor gates at 0.77·vdd it gave 45.2° at ff, 1.14 V, 125 °C (3930 MHz in band 8 at 0.311 V, 47 MHz/V), 41.5° at ff, 1.26 V, 125 °C (4022 MHz in band 12 at 0.309 V, 33 MHz/V) and 35.1° at ss, 1.14 V, −40 °C (3959 MHz in band 7 at 0.766 V, 17 MHz/V), with 8, 4 and 1 targets reached only outside 0.30 to 0.80 V or not at all. Cause: the varactor's C-V step sits where its Vgs reaches about its threshold, 0.347 V at typical, 0.238 V at ff and 125 °C and 0.428 V at ss and −40 °C (a single varactor at 4 GHz, small signal, vtune swept), so a gate bias of a fixed share of vdd moved the steep region 0.13 V above vmid and 0.1 V below it. One count of the search is 15.4 MHz and reads one high or low with the window's phase, so near the midpoint between two bands the search keeps, in a share of starts, the band that must reach across its flat side. Fix: vb is one Vgs of a replica above a tap near vmid (``circuits/vco_core.spice``). The replica is a diode-connected sg13_lv_nmos with the varactor's 2 µm fingers and 0.5 µm length at about 5.7 µA, a third of a 2/1 µm mirror of ``ivco``, and its source sits on the divider that also gives vn, at 0.47·vdd. Over the three corners and the three crossings its gate follows, to within 20 mV, the bias that keeps the small-signal C-V step where it sits at typical, from which the fixed share of vdd was up to 0.13 V off, and the bench then gave 57.9° at ff, 1.14 V, 125 °C and 53.6° at ss, 1.14 V, −40 °C with no miss. The worst targets now lie at the top of the Kvco curve (279 and 309 MHz/V), where the crossover nears 2.3 MHz. Runs: ``band_margin`` before and after at those crossings, the C-V deck and the bias string by operating point at the corners and crossings (``signoff sim``, schematic, 2026-12-26).
96. **First replica drew 45 µA more a core.** The first replica took a quarter of ``ivco`` (25 µA) through a PMOS mirror to give it 6.25 µA, beside its own divider and the old vn divider. The ``vco`` bench at fast then read a core current of 3.943 mA against 3.89 mA before and the 4 mA of ``vco_core_current``, because the core current is read from the QVCO's supply. A 1/16 NMOS mirror of 0.5 µm width into a 1:1 PMOS mirror tracked worse, since its narrow-width threshold moved the replica current by −27 % at ss, −40 °C and +28 % at ff, 1.26 V, 125 °C. The mirror now takes 2/1 µm (about 16 µA, within −15 and +18 % over the six points), the PMOS mirror gives a third of it, and one string serves both vn and the replica's source, so a core draws about 24 µA more than with the old divider. Runs: ``vco`` at fast, and the bias string by operating point at the six points (``signoff sim``, schematic, 2026-12-26).
97. **Reads of the kept bands.** The reads start from bias presets, as in ``vco_quick``, but vn shares the start-up charge with the coupling and NMOS gates over several nanoseconds. With the steps from a 2.9 ns probe, vn at ss, 1.14 V, −40 °C was still 5 to 13 mV below its tap from 2 to 3.3 ns, and the frequency rose 10 MHz between a read at 2 to 3 ns and one at 3 to 5 ns. Presetting only the gate nodes and leaving vn and vb at their taps was worse (vb −8 mV, vn +13 mV, 24 MHz of drift). The bench now takes the steps from 5.5 to 7 ns of a 7 ns probe of band 8 and reads from 5 to 6 ns, where vn and vb were within 3.5 mV of their taps and the frequency moved under 0.3 MHz from the nanosecond before, and it fails a read beyond 5 mV or 1 MHz. The local slope from the 20 mV capacitance step read −29 to −68 MHz/V at the flat end, because the frequency still falls by about 0.3 MHz a nanosecond, so Kvco comes from a monotone cubic through the 50 mV levels. Read on 0.1 V levels alone, that curve's slope at the lock points moved by 8 % rms and up to 30 % at ff, 1.14 V, 125 °C. A read takes about 0.35 CPU-minutes, and a run 11 to 20 CPU-minutes with 30 to 39 reads. Runs: the probe and read decks by hand at ss, 1.14 V, −40 °C, and ``band_margin`` at the six points (``signoff sim``, schematic, 2026-12-26).
98. **vco bench past its time-out at fast.** In the CI run on b178a25 (2026-12-26, from 03:07 UTC) the ``vco`` bench at fast had not finished after signoff's default 30 minutes, with one of its four ngspice runs two bands from its end, and its seven rows gave no value, so the PLL's configuration ended in ``SIGNOFF FAIL``. Every bench run of that CI took about 40 % more CPU time than in the run on eb1c560 (``vco`` 31.5, 27.7 and 17.6 CPU-minutes at fast, typical and slow against 22.4, 19.5 and 12.7, ``loop`` at fast 66.3 against 48.7), and the six ``band_margin`` runs added 90.8 CPU-minutes, 605 in all. Fix: the ``vco`` bench gets ``minutes = 60``, as ``loop``, ``model`` and ``pfd_quick`` have. Every other row of that run was met, and the three faults were caught.
