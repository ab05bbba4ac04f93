# ostiq

ostiq is a 4 GHz quadrature fractional-N PLL for IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, −40 to 125 °C). It clocks the quarter-rate transmitter of a 16 Gb/s serial link with four phases (0°, 90°, 180° and 270°) from a 150 MHz reference, over 3.92 to 4.08 GHz (N = 26.13 to 27.2). The loop is a type-II charge-pump PLL with a third-order passive filter and a bandwidth of about 2 MHz. Its oscillator is a current-reuse quadrature LC VCO in which each stacked PMOS/NMOS core carries an extra NMOS pair, and the two cores are coupled in quadrature through the gates of those pairs. A MASH 1-1-1 sets the division ratio every reference cycle.

Every analog block is a hand-written SPICE subcircuit on kit devices in `circuits/`, simulated with ngspice 45. The calibration and lock logic (`pll_ctrl`, with the MASH) is SystemVerilog in `rtl/`. The phase-domain noise, spur and lock model is Python in `model/`, with a bit-exact twin of the MASH.

```
 ref 150 MHz ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► QVCO ──I,Ī,Q,Q̄──► 4 output buffers ──► clk0/90/180/270
                  ▲ │late            ▲ hold                          ▲ band[3:0]  │I          │Q
                  │ div              │ vmid                          │       tap buffer   tap buffer
                  │                  │                               │            ▼           ▼
                  └──── TSPC MMD ◄──clk── CML ÷2/3 prescaler ◄───────┼──────── (I)       dummy prescaler (Q)
                        ▲ p[3:0] (latched inside the MMD)            │
   pll_ctrl: registers, band search, lock detector, sequencer, MASH 1-1-1
   bias generator: icp, ivco, ipre, itap, ibuf, vmid, en
```

## Results

The datasheet (`doc/datasheet.rst`) is the user guide for integrating ostiq: pins, registers, operating modes, every row with its worst corner and source, band coverage, output clocks, area, power by block, and the plots. The table below is the short form.

The figures below come from the CI run of 2026-12-26 (`.ci/run` on a clean clone of commit 2e6cd0b with an empty HOME, 8 cores, from 04:35 UTC, 5282 s for `make test`; `signoff run` on both configurations), with the varactor gates biased from a replica, at the specification's corners: typical (tt, 1.2 V, 27 °C, coil Q 11), slow (ss, 1.14 V, 125 °C, wcs passives, coil Q 10) and fast (ff, 1.26 V, −40 °C, bcs passives, coil Q 12). Every bench ran in that run. Rows marked schematic come from kit devices with estimated wire loads. Rows marked model come from the phase-domain model fed by schematic block decks at the same corner, so the jitter is an estimate from simulated device noise and sensitivities. Wherever a bench holds the prescaler, it and its twin on core Q are the netlist extracted from the drawn layout (capacitance only); this is marked "extracted prescaler". Rows in bold are not met and stand in `signoff/pending`. The logic bench figures come from the same run.

| Row | Limit | Typical | Slow | Fast | Source, bench |
|---|---|---|---|---|---|
| Lowest band at 0.30 V (band_low) | ≤ 3.92 GHz | 3.674 | 3.650 | 3.682 | schematic, `vco` |
| Highest band at 0.80 V (band_high) | ≥ 4.08 GHz | 4.283 | 4.319 | 4.218 | schematic, `vco` |
| Smallest band overlap (band_overlap) | ≥ 0 MHz | 38.9 | 33.2 | 40.3 | schematic, `vco` |
| Quadrature error, bands 0 and 15, both starts (quadrature_corners) | ≤ 3° | 0.003 | 0.003 | 0.003 | schematic, extracted prescalers, `vco` |
| Quadrature error, worst of 12 mismatch samples, worse half of each read (quadrature_error) | ≤ 3° | 1.07 | | | schematic, extracted prescalers, `quadrature` |
| Integrated jitter, 10 kHz to 100 MHz (jitter) | ≤ 1.5 ps at slow | 1.09 | 1.05 | 1.36 | model, extracted prescaler, `model` |
| Reference spur (reference_spur) | ≤ −40 dBc at slow | −55.7 | −58.0 | −52.1 | model, `model` |
| Phase margin, worst of 3.92, 4.00 and 4.08 GHz in the nearest band (phase_margin) | ≥ 50° | 57.9 | 55.1 | 58.3 | model, `model` |
| Phase margin over 3.92 to 4.08 GHz with every band the search can keep (own row kept_band_margin) | ≥ 50° | 55.8 | 54.6 | 56.5 | model on schematic tuning curves, `band_margin` |
| Targets that a kept band reaches only outside 0.30 to 0.80 V (own row kept_band_reach) | 0 | 0 | 0 | 0 | model on schematic tuning curves, `band_margin` |
| Lock time from cold start (lock_time) | ≤ 20 µs | 12.3 | 13.0 | 12.5 | model and RTL, `model` |
| Fractional spur, stretch (fractional_spur) | ≤ −50 dBc | −65.7 | −64.2 | −63.6 | model, extracted prescaler, `model` |
| Failed lock criteria (lock_typical, lock_corners) | 0 | 0 | 0 | 0 | schematic, extracted prescaler, `loop` |
| Power in lock, buffers included (power) | ≤ 90 mW | 35.7 | | | schematic, extracted prescalers, `loop` ten-cycle run |
| Model against transistors, phase step (step_agreement) | ≤ 20 % | 3.50 | 3.51 | 5.17 | schematic and model, `loop` |
| Logic bench failures, cases, unknown outputs (logic_failures, logic_cases, logic_reset) | 0, ≥ 8, 0 | 0, 16, 0 | | | RTL and plant, `logic` |
| Routed logic: setup and hold slack, slow and fast, 5 % derate (flow_setup_slack, flow_hold_slack) | ≥ 0 ns | 0.432, 0.077 | | | routed logic, `flow` |
| Routed logic: violations after detailed routing, derate (flow_violations, flow_derate) | 0, ≥ 5 % | 0, 5 | | | routed logic, `flow` |
| Largest device voltage on the tanks (own row tank_device_voltage) | ≤ 1.5 V | 1.22 | 1.16 | 1.28 | schematic, `tank_voltages` |
| Quadrature error of band 8 after one kick, worse of the reads from 5 and 7 ns (own row quadrature_quick) | ≤ 3° | 0.0011 | 0.0024 | 0.0023 | schematic, extracted prescalers, `vco_quick` |
| **Supply pushing at 10 MHz (own row vco_pushing)** | ≤ 20 MHz/V | **51.0** | 4.7 | **136.1** | schematic, `vco` |
| Core current, worst band (own row vco_core_current) | ≤ 4 mA | 3.19 | 2.62 | 3.93 | schematic, `vco` |
| Start-up from a 20 µA kick (own row vco_startup) | ≤ 1000 ns | 1.80 | 2.77 | 1.38 | schematic, `vco` |
| vctrl against vmid at each count window, −40 and 125 °C (own row hold_vmid_settle) | ≤ 10 mV | 4.5 | 8.8 | 3.3 | schematic, `hold_quick` |
| `late` errors, divider leading and lagging (own row pfd_late_both_ways) | 0 | 0 | 0 | 0 | schematic, `pfd_quick` |
| `late` errors at ss, 1.14 V, −40 °C (own row pfd_late_slow_cold) | 0 | | 0 | | schematic, `pfd_quick` |
| Count errors with P stepped late in the cycle (own row mmd_word_latch) | 0 | 0 | 0 | 0 | schematic, extracted prescaler, `mmd_quick` |
| Divider chain range, modulus loop closed (row prescaler_fmax, own configuration) | ≥ 4.6 GHz | 6.0 (sweep end) | 4.76 | 6.0 (sweep end) | extracted prescaler, `prescaler` |
| `late` sampler defined with its clock stopped (own row sampler_stopped_defined) | 0 | 0 | 0 | 0 | schematic, `sampler_stopped` |
| Flip-flop clock pin stand-in against the kit flip-flop (own row clock_load_match) | 0.95 to 1.05 | 1.004 | 0.984 | 1.001 | schematic, `clock_load` |

The kept-band rows also run at the crossings where the varactors' threshold moves furthest. The same run gave 57.9° at ff, 1.14 V, 125 °C, 56.8° at ff, 1.26 V, 125 °C and 53.6° at ss, 1.14 V, −40 °C (own rows kept_band_margin_fast_hot and kept_band_margin_slow_cold, at least 50°), with no target reached outside the window there (kept_band_reach_fast_hot and kept_band_reach_slow_cold). The least margin at every point lies where a band's Kvco peaks (267 to 309 MHz/V), which lifts the crossover to 2.15 to 2.56 MHz.

Other figures of the same run:

| Figure | Typical | Slow | Fast | Source, bench |
|---|---|---|---|---|
| Kvco near 4.0 GHz, chord over 0.30 to 0.80 V (MHz/V) | 183.6 (band 9) | 185.0 (band 9) | 177.7 (band 10) | schematic, `vco` |
| vtune load at 0.30, 0.55, 0.80 V, settled steps (pF) | 0.84, 0.51, 0.29 | 0.79, 0.44, 0.24 | 0.89, 0.58, 0.32 | schematic, `vco` |
| Spread of the divider delay over P = 7 to 15 (ps) | 0.52 | 0.91 | 0.29 | extracted prescaler, `model` divider deck |
| Operating band, fitted Kvco (MHz/V), vtune load at 50 MHz (pF) | 9, 186.8, 0.54 | 9, 194.0, 0.54 | 10, 194.3, 0.59 | schematic, `loop` level and load runs |
| Settling time (µs) and static divider lag (ps) | 0.54, 722 | 0.70, 705 | 0.44, 691 | schematic, extracted prescaler, `loop` settling run |
| Icp in the ten-cycle run and its pump slope (µA) | 304 / 272 | 255 / 226 | 364 / 322 | schematic, `loop` ten-cycle run |
| Power in lock (mW) | 35.7 | 27.6 | 45.4 | schematic, extracted prescalers, `loop` ten-cycle run |
| Output clocks: duty cycle, skew of clk90/180/270, rise and fall 20 to 80 % | 50.10 to 50.11 %, 0.00 to 0.01 ps, 23.1 and 18.7 ps | 50.02 to 50.05 %, 0.02 to 0.04 ps, 34.1 and 28.6 ps | 50.16 %, 0.00 to 0.01 ps, 17.0 and 13.4 ps | schematic, `loop` ten-cycle run, without mismatch |

The tuning curves at typical (`doc/tuning_curves.png`), the phase noise by source at slow (`doc/phase_noise.png`), the lock transient of the settling run at typical with the model's response beside it (`doc/lock_transient.png`) and the bands that the search can keep at the six points of `band_margin` (`doc/kept_band_curves.png`) were drawn by `doc/plots.py` from that CI run. `make loop` draws the first and the third from its own typical runs, and `python3 doc/plots.py kept-bands RUN LABEL` the last from a run folder that holds the six points.

## Getting started

You need ngspice 45, Icarus Verilog, Yosys with `read_slang`, GNU make, Python 3.11 and the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off tool `signoff`, which the project uses to judge every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Install the pinned Python packages once:

```
make deps
```

Run the closed loop and the VCO bench at the typical corner and write the plots in `doc/`:

```
make loop
```

Each stage reports when it starts and ends, the bench's progress is shown while it runs, and the rows' verdicts are printed at the end. A row that fails does not stop the stages. The target fails only when a stage prints no figure at all or the plots cannot be drawn. It takes about 40 minutes on a quiet machine.

Run the tests (pytest, then `signoff run` on each configuration in `signoff/`, then the pending list):

```
make test
```

`.ci/run` checks the tools, installs the Python packages and runs `make test`. The two configurations run side by side, and each line of their output is marked with the configuration's name.

Take the logic through the kit's OpenROAD flow alone (about 4 minutes on two cores; `FLOW_HOME` must point at the OpenROAD flow scripts):

```
make flow
```

Run the whole chip on transistors from the settling run's start at the typical corner (`FULL_US` microseconds, 2 by default). This takes hours, and it is not part of CI:

```
make loop-full
```
 To run one block deck at one corner, use `make quick BENCH=pfd_quick CORNER=slow`, and for the kept-band bench at a crossing `signoff sim signoff/ostiq.toml band_margin --corner slow --at temp=-40` (about 15 CPU-minutes). `make crossings` runs every block's shortest deck at the corner crossings, outside CI. `make chain-margin` runs the divider chain at ss, 1.14 V, 125 °C with bcs passives with the prescaler extracted with wire resistance, a supply rail model and the railed tank's swing, in 20 MHz steps to the first miss (about 27 CPU-minutes, outside CI).

## Blocks

| Block | File | Ports |
|---|---|---|
| VCO core | `circuits/vco_core.spice` | tp tn gp gn vtune ibias vdd vss |
| Capacitor bank | `circuits/cap_bank.spice` | tp tn b0 b1 b2 b3 vdd vss |
| QVCO | `circuits/qvco.spice` | ip in qp qn vtune b0 b1 b2 b3 ivco0 ivco1 vdd vss |
| Coil pi model | `circuits/coil.spice` | a b |
| Tap buffer | `circuits/tap_buffer.spice` | inp inn outp outn ibias vdd vss |
| PFD | `circuits/pfd.spice` | ref div pclk up upb dn dnb late vdd vss |
| Charge pump | `circuits/charge_pump.spice` | up upb dn dnb out hold vmid ibias vdd vss |
| Loop filter | `circuits/loop_filter.spice` | cp vctrl vss |
| Prescaler | `circuits/prescaler.spice` | inp inn p0 mod out ibias vdd vss |
| MMD | `circuits/mmd.spice` | in p0 p1 p2 p3 mod p0r div vdd vss |
| Bias | `circuits/bias.spice` | en icp ivco0 ivco1 ipre0 ipre1 itap0 itap1 ibuf0 ibuf1 ibuf2 ibuf3 vmid vdd vss |
| Output buffer | `circuits/output_buffer.spice` | inp inn out ibias vdd vss |
| Top | `circuits/ostiq.spice` | ref clk0 clk90 clk180 clk270 div late p0 p1 p2 p3 b0 b1 b2 b3 hold en vdd vss |
| MASH 1-1-1 | `rtl/mash111.sv` | clk_div rst_n frac[23:0] nint[4:0] dither_en y[3:0] p[3:0] |
| Control logic | `rtl/pll_ctrl.sv` with `band_search.sv`, `lock_detector.sv`, `sequencer.sv`, `registers.sv` | clk_ref clk_div rst_n late addr[2:0] wdata[7:0] wr rdata[7:0] band[3:0] hold en p[3:0] |

### Oscillator

Each core of the QVCO is a PMOS cross-coupled pair (256/0.13 µm) stacked on two NMOS pairs that share one tail, so one current serves both the PMOS and the NMOS negative resistance. The main NMOS pair (10 µm) is cross-coupled within the core. The extra NMOS pair (96 µm) is the coupling pair, and its gates take the other core: core I takes Q straight and core Q takes I crossed. An rppd in series with each coupling gate works against the pair's gate capacitance for a lag of about 40°, so the +90° rotation (qp lags ip) wins from either start. Small cap_cmim neutralise the coupling pair's Cgd, so the coupling gate sees about 0.7 of the other tank's swing. Both NMOS pairs are AC-coupled with their gates at 0.7·vdd, which leaves the tail about 0.25 V of headroom at 1.14 V. The lag resistors are 2 × 1.47 µm (225 Ω), because their mismatch dominates the quadrature error and the first 1 × 0.6 µm resistor had about 2.8 % of sigma against 1.2 % now.

The tail mirrors the bias block's `ivco` current 33.5 times, so the core current does not follow the thresholds (about 3.2 mA a core at typical). The coil is a 2.4 nH differential pi model with Q = `{coil_q}` at 4 GHz and 35 fF to ground at each end, kept outside the drawn circuit in `circuits/coil.spice`. The four varactors are sg13_lv_nmos devices (28/0.5 µm) AC-coupled from the tank. Their gates sit one replica Vgs above a tap near vmid: a diode-connected sg13_lv_nmos with the varactor's 2 µm fingers and 0.5 µm length carries about 5.7 µA mirrored from `ivco`, with its source on a divider at 0.47·vdd. vb therefore follows the varactor's threshold, and the steepest point of every band near 4 GHz lies 13 to 31 mV below vmid at the three corners and at ff, 125 °C (1.14 and 1.26 V) and ss, 1.14 V, −40 °C, with 240 to 310 MHz/V over the 50 mV step there (`band_margin`, CI run of 2026-12-26). The 4-bit binary bank is cap_cmim with sg13_lv_nmos switches. A bit at 1 switches its capacitor out, so the frequency rises with the band code. The sides of an open switch are held at 0.75·vdd rather than vdd, because at vdd the tank swing put up to 1.62 V between side and gate at fast, above the kit's 1.5 V for sg13_lv devices. No device on the tanks now sees more than 1.28 V (`tank_voltages`, fast).

Every device on the tanks (the PMOS and NMOS pairs, the coupling pair, the varactors, the bank switches and the input pairs of the tap and output buffers) is simulated with the kit's RF model (`rfmode=1`), which adds the channel's non-quasi-static loss and the gate and junction resistances. At the slow corner it raises the tank loss of band 0 from 3.21 to 4.32 mS, most of it in the PMOS pair. The gate biases of the AC-coupled nodes settle within a few nanoseconds (1.5 kΩ on the varactor gates, 2 kΩ on the coupling gates and 5 kΩ on the NMOS pair), so the benches can read settled figures. The bias voltages themselves (vb from the replica and vn at 0.7·vdd) pass through 100 kΩ and 60 × 60 µm cap_cmim filters with a corner near 250 kHz, which take the varactor bias out of the supply pushing above the loop bandwidth. Note that these filters need about 3 µs to charge after vdd rises.

### Divider

The feedback divider is a Vaucher chain of four ÷2/3 cells, N = 16 + 8·p3 + 4·p2 + 2·p1 + p0. The first cell is the CML prescaler, with an AC-coupled clock amplifier, four CML latches and its own CML-to-CMOS stage. A tap buffer on each tank drives the prescaler from core I and an identical dummy prescaler from core Q, so both tanks see the same cells. The dummy holds divide by 2 from its own tie cell, so the main chain's modulus loop carries one prescaler. The other three cells are TSPC. The last cell's q1 rises eight VCO periods before the end of each cycle. A TSPC flip-flop clocked by the prescaler's output retimes it, taking it only on the edges that raise the first cell's output, so the `div` edge follows a prescaler edge by a fixed delay whatever P is (the spread over P is under 1 ps at every corner, against 10 to 13 ps before). The retimed pulse is buffered to `div` and closes four kit latches on p0 to p3. The MASH can therefore change P at any time in the cycle, and the word present at a `div` edge sets the length of the next cycle.

### Prescaler layout

The prescaler is the one drawn block of ostiq. `layout/prescaler.py` draws it with `klayout.db` and the kit's own PCells (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, ptap1 and ntap1) and the kit's inverters, and `make layout` writes `build/layout/prescaler.gds`. The NMOS stand in two rows: the mirror and the tail sources along the vss strap, and the latches, the clock amplifier, the converter and the modulus gate above them. The loads and the PMOS hang from the vdd strap. Between the rows run Metal3 channels with one track a net, and every strip drops straight onto its track, with two cuts at each level where the strip is tall enough, and the gates of the upper row take two rows of poly contacts, since each cut and contact adds 9 to 15 Ω in the clock's path. The vdd strap is stacked to Metal4 and the vss strap to Metal5. Each latch keeps its n side, its clock pair and its p side in that order, so its two signal paths mirror each other, and each load sits above its own half. The MIM capacitors (input coupling and the replica's decoupling) and the long rppd of the input bias lie above the vdd strap.

![Prescaler layout](doc/prescaler_layout.png)

The picture was drawn by `make doc/prescaler_layout.png` (`layout/prescaler.py --png`) from the layout signed off below.

| Figure | Typical | Slow | Fast | Source, run |
|---|---|---|---|---|
| Area, bounding box (`prescaler.area_um2`) | 4145.1 µm² | | | layout, `signoff run signoff/prescaler.toml` in the CI run of 2026-12-25 on eb1c560 |
| DRC errors (kit KLayout deck), LVS | 0, devices and ports match | | | layout, same run |
| Highest input frequency at which the chain counts every cycle right (row `prescaler_fmax`, at least 4.6 GHz) | 6.0 GHz (sweep end) | 4.76 GHz | 6.0 GHz (sweep end) | extracted layout, `prescaler` bench in 20 MHz steps, same run |

That run ended in `SIGNOFF PASS`. Before the masters were sped up, the bench timed a free-running divide by 3 (5.8, 5.0 and 6.6 GHz), which the modulus loop through the MMD does not reach. The extraction is capacitance only (`parasitics = "c"`), so wire resistance is not in these figures.

### Phase detector, pump and filter

The PFD uses two sg13g2_dfrbp_1 with a NAND and a kit delay cell in the reset path. `late` is the OR of two kit flip-flops, one sampling UP after the reference edge and one sampling DN after the divider edge, so a leading and a lagging divider both show. The sample time is counted in periods of the dummy prescaler's output (`pclk`, half the VCO frequency), which neither passives nor transistors move. Four TSPC flip-flops halve `pclk` into four clocks that rise on its successive edges, and the sample fires once a two-stage register on each of them is full, 3.5 to 4 prescaler periods after the edge. An RC one-shot and a chain of kit delay cells both spread too far over the corners and crossings (Design failures, PFD and Late flag in VCO periods).

The charge pump is a cascoded current-steering pump with Icp = 8.07·`icp` and a constant sink of a tenth of that, so in lock the PFD sits on the UP side across the MASH's phase swing. The bias block gives the pump three quarters of a unit (37.5 µA at typical, so Icp is about 300 µA), which puts the crossover near 2.1 MHz. With a whole unit (405 µA) the crossover was 2.7 MHz and the phase margin at slow fell to 50.0° once the bank's open level was lowered. `hold` turns the output switches off and ties the filter to `vmid` through about 35 Ω, and the stiff `vmid` takes the charge of C1 through R1, so vctrl is within 10 mV of vmid 128 reference cycles after hold is asserted from either end of the window. The loop filter is rppd and cap_cmim:

| Element | Value | Size |
|---|---|---|
| R1 | 5.0 kΩ | rppd w=2u l=38.4u |
| C1 | 90 pF | four cap_cmim of 122.5 µm square |
| C2 | 3 pF | cap_cmim 44.7 µm square |
| R3 | 7.5 kΩ | rppd w=1u l=28.9u |
| C3 | 0.75 pF | cap_cmim 22.3 µm square |

### Bias and outputs

The bias block forces a quarter of vdd across a 6.1 kΩ rppd and hands out cascoded PMOS mirror currents of 50 µA units (100 µA on `ivco0` and `ivco1`, 37.5 µA on `icp`). Every current is k·vdd/R, so Icp·R1 moves only with vdd while the absolute currents move with the rppd corner (−16 % at slow, +20 % at fast). `en` low cuts every branch, and a start-up circuit restarts it. `vmid` (11/24 of vdd, 0.552 V at typical) comes from a 2 kΩ rppd divider with about 0.5 kΩ of output impedance, which draws 0.6 mA.

Each output buffer AC-couples the tank into one CML stage (900 µA tail, 1 kΩ loads), converts to CMOS through self-biased inverters in two paths and drives the clock pins of four kit flip-flops and 20 fF of wire. The two paths drive shorted halves of the output driver, which holds the duty cycle within 50 ± 1 % at the corners.

### MASH

`rtl/mash111.sv` is a MASH 1-1-1 with 24-bit accumulators, each split into two 12-bit halves with a registered carry, because one 24-bit carry chain missed 5.0 ns in a synthesis estimate on the slow library, and a 23-bit LFSR dither (x^23 + x^18 + 1) at the LSB of the first accumulator. Its output y runs from −3 to +4, and P = NINT + y − 16. `model/mash.py` is its bit-exact Python twin. The MASH takes its word only from the clk_div-domain register that `pll_ctrl` loads through its handshake.

### Control logic

`rtl/pll_ctrl.sv` holds the registers, the band search, the lock detector, the sequencer and the MASH. `clk_ref` runs at 150 MHz and `clk_div` is the MMD output (at most 177 MHz). Reset is asserted at once in both domains and released through two flops of each clock, so the registers accept writes from the third `clk_ref` edge after `rst_n` rises.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| clk_ref | in | 1 | | 150 MHz reference |
| clk_div | in | 1 | | MMD output |
| rst_n | in | 1 | asynchronous | reset, low active |
| late | in | 1 | asynchronous | PFD late flag, two flops into clk_ref |
| addr, wdata, wr | in | 3, 8, 1 | clk_ref | register bus, one cycle a write |
| rdata | out | 8 | clk_ref | read data |
| band | out | 4 | clk_ref | capacitor bank code |
| hold | out | 1 | clk_ref | pump off, filter tied to vmid |
| en | out | 1 | clk_ref | bias enable |
| p | out | 4 | clk_div | divider word P = NINT + y − 16 |

| Address | Register | Bits | Access | Function |
|---|---|---|---|---|
| 0, 1, 2 | FRAC_LO, FRAC_MID, FRAC_HI | 7:0 | RW | FRAC[23:0], staged |
| 3 | NINT | 4:0 | RW | staged; a write outside 26 to 27 is refused and sets STATUS.range_error |
| 4 | CTRL | 0 enable, 1 band override, 2 dither, 3 commit | RW, commit reads 0 | commit applies FRAC, NINT and dither together and starts a band search |
| 5 | BAND_OVR | 3:0 | RW | band used while band override is set |
| 6 | STATUS | 0 lock, 1 cal_fail, 2 range_error, 7:4 state | RO, write 1 to bit 2 to clear | |
| 7 | BAND | 3:0 | RO | band in use |

The states read in STATUS are 0 off, 1 starting, 2 searching, 3 settling, 4 waiting for lock, 5 locked and 6 failed. After enable the sequencer waits 64 reference cycles for the bias and the QVCO, then runs the band search with `hold` asserted. The search waits 128 cycles for vctrl to reach vmid, then counts `clk_div` over 256 reference cycles for each step of a binary search, with 16 cycles of settling between steps. It keeps the band whose count lies nearer the target of the two bands on either side of it, and raises cal_fail when the kept count is more than 3 from the target. The count crosses into `clk_div` through two flops and comes back after its window. A count that does not come back within 64 cycles reads as zero, so a stopped divider ends the search with cal_fail. The loop is then closed, and lock is declared after 512 cycles with `late` low and the running `clk_div` minus `clk_ref` count within ±1. Lock is lost after 4 late cycles in 64 or a running count beyond ±2, and a new search follows. With no lock in 1024 cycles the sequencer steps one band towards the sign of the running count and tries twice before it flags cal_fail. A commit stages the new word into `clk_div` through a request and acknowledge handshake, so the MASH never sees a mix of old and new bytes, and every commit starts a search.

## Verification

CI runs `signoff run signoff/prescaler.toml` and `signoff run signoff/ostiq.toml` side by side. The second runs each bench below at the typical, slow and fast corners of the specification (tt 1.2 V 27 °C, ss 1.14 V 125 °C, ff 1.26 V −40 °C, coil Q 11, 10 and 12) and holds every figure to its row. The block figures come from the schematic with estimated wire loads, and the model rows come from the phase-domain model fed by those block figures. The prescaler is the exception: every bench that holds it (`vco`, `quadrature`, `vco_quick`, `loop`, `model`, `mmd_quick`, `prescaler_quick`, `tap_buffer_quick` and `prescaler`) simulates the netlist extracted from its layout, with its capacitance, for the main prescaler and its twin on core Q alike. The first configuration, of kind analog, also checks the drawn prescaler with the kit's DRC and LVS decks.

| Bench | Kind | What it does | Figures |
|---|---|---|---|
| `vco` | command (`benches/vco.py`) | QVCO with the bias block, tap buffers and four output buffers on their clock wires (`benches/qvco_harness.inc`, shared with the `quadrature` deck). The four runs that give the quadrature rows also hold both extracted prescalers at divide by 2 with the MMD's first clock inputs as their load (`benches/prescaler_loads.inc`); the other runs keep only the prescalers' bias diodes (`benches/prescaler_stand_in.inc`). 16 bands at vtune 0.30, 0.55 and 0.80 V, each read 9 ns after the kick and 3 ns after each step, with a check that the last nanosecond before each read moved by less than 1 MHz. Bands 0 and 15 started in both rotations, the vtune load from settled 20 mV steps and from a 20 MHz sine, and the pushing from 30 mV of 10 MHz ripple on both supplies | band_low_ghz, band_high_ghz, band_overlap_mhz, quadrature_error_deg, vtune_cap_pf, kvco_mhz_per_v, startup_ns, core_current_ma, pushing_mhz_per_v |
| `quadrature` | deck, 12 mismatch samples at typical | the `vco` bench's harness with both extracted prescalers; bands 0 and 15 at vtune 0.55 V, each started in both rotations from bias nodes preset at the run's own operating point, differential zero crossings over two halves from 4 ns, the worse half's error against +90°, a run voided when vn or vb sits more than 2 mV off its tap | error_deg |
| `vco_quick` | deck | band 8 at 0.55 V from one kick with both prescalers behind the tap buffers and the bias nodes preset, tank loss, loop gain, and quadrature as the worse of the reads from 5 and 7 ns | quadrature_error_deg (own row `quadrature_quick`) and loop_gain |
| `loop` | command (`benches/loop.py`) | level runs of bands 7 to 10 at 0.55 V side by side, then of the band nearest 4.000 GHz at 0.30 and 0.80 V, a load run at the fitted vctrl (vtune load by a 50 MHz sine over 20 ns, settled frequency) beside the ten-cycle run (every analog block as transistors, started in lock, 50 steps a VCO cycle, a forced P step from 15 to 7, `late` read after every cycle, the output clocks read at clock pins loaded by a two-gate stand-in for a kit flip-flop's clock pin), then the settling run (behavioural oscillator with the fitted f(vtune) and vtune load, behavioural divider, transistor PFD, pump, filter and bias with the late sampler's input loads, MASH through `d_cosim`, from a preset vctrl and a phase error to 2.25 µs, which must hold the settling time and its 1 µs window). The model is then run with the figures the bench fitted itself | lock_faults, power_mw, step_agreement_pct, settle_us, vctrl_lock_v, static_offset_ps, kvco_mhz_per_v, vtune_load_pf, pump_slope_ua, icp_ua, band, and the duty cycle, skew and 20 to 80 % edges of each output clock |
| `model` | command (`benches/model.py`) | block decks at the corner (bias start-up, band scale and bank steps, operating points at 3.92, 4.00 and 4.08 GHz, impulse sensitivity and device noise of the QVCO, pump states, lag sweep and lock cycle, pump noise by device, edge jitter, divider delay against P, filter fit), then the model and the cold start of `pll_ctrl` around the plant | jitter_ps, ref_spur_dbc, phase_margin_deg, lock_time_us, frac_spur_dbc and their parts |
| `band_margin` | command (`benches/band_margin.py`), at the three corners and at ff, 125 °C, 1.14 and 1.26 V and ss, 1.14 V, −40 °C | for each target from 3.92 to 4.08 GHz in 1 MHz steps, every band that the band search can keep (`model/band_search.py` follows `rtl/band_search.sv` with each count its floor or one more), read on the `model` bench's QVCO deck at fixed vctrl in 50 mV steps from vmid (each read its own transient from bias presets, frequency from 5 to 6 ns, vtune load from a 20 mV step) until the band passes the targets it may be kept for or leaves the pump's window; then the model's phase margin at the band's local Kvco (monotone cubic through the levels), with the pump current at the lock voltage, the filter fit and the PFD and divider delays measured at the same point | phase_margin_deg (rows `kept_band_margin`, `kept_band_margin_fast_hot`, `kept_band_margin_slow_cold`), kept_band_misses (rows `kept_band_reach` and its two crossings), the worst target, band, vctrl and Kvco |
| `logic` | command (`benches/logic.py`), no corners | `pll_ctrl` in Icarus with cocotb around the plant of `model/plant.py`, 15 cases, every output checked for X and Z on every edge of both clocks | failures, cases, unknown_outputs |
| `tank_voltages` | deck | the `vco` bench's harness in band 0 (every switch closed) and band 15 (every switch open) at vtune 0.55 V, the largest |Vgs|, |Vgd| and |Vds| of the 38 devices on the tanks over eight settled cycles | device_voltage_v (own row `tank_device_voltage`) and each device's figures |
| `flow` | command (`flow/run.py`), no corners | `pll_ctrl` through the stock OpenROAD flow scripts for ihp-sg13g2 (`flow/pll_ctrl.sdc`: `clk_ref` at 6.667 ns, `clk_div` at 5.0 ns, asynchronous to each other), then OpenSTA on the routed netlist and its SPEF with the slow and then the fast library, 5 % derate | setup_slack_ns, hold_slack_ns, route_violations, derate_pct, area_um2, cell_count, power_mw |
| `hold_quick` | deck, at −40 and 125 °C at every corner | bias, pump in hold and loop filter with the vtune load, started from 0.30 and 0.80 V | hold_error_mv (own row `hold_vmid_settle`) |
| `pfd_quick` | deck | divider leading and lagging the reference by several offsets, PFD loaded by the pump, the late sampler clocked by the dummy prescaler behind a tap buffer as in the top | late_errors (own row `pfd_late_both_ways`) and pulse widths |
| `sampler_stopped` | deck | the late sampler with its clock running, then stopped low and high, then running again; every net's level and `late` | stop_errors (own row `sampler_stopped_defined`) |
| `clock_load` | deck | charge drawn from a 4 GHz clock by a kit flip-flop's clock pin and by the two-gate stand-in that loads the loop bench's clocks | clock_cap_ratio (own row `clock_load_match`) |
| `mmd_quick` | deck | transistor prescaler and MMD with the top's loads at 3.92, 4.08 and 4.58 GHz (the top band with vctrl at vdd at slow, plus 5 %) with P stepped 15, 7, 8, 14 late in the cycle | mmd_count_errors (own row `mmd_word_latch`), delay |
| `prescaler` | command (`benches/prescaler.py`), in `signoff/prescaler.toml` | extracted prescaler driven by the tap buffer, with the modulus loop closed through the MMD as in the top (both schematics, read by the bench as its fixtures), P stepped 15, 7, 8, 14 by a counter on `div`, every step started from a preset run of the corner's own operating point, input stepped from 4.6 GHz by 200 MHz to the first miss (or 6.0 GHz) and then down by 20 MHz, each of four division cycles judged against 16 + P input periods within a quarter period | fmax_ghz (row `prescaler_fmax`) |

`lock_faults` counts the failed criteria of both loop runs, as defined in `benches/loop_checks.py`: the settled phase and the settled frequency of the settling run, the VCO period count of each of the ten transistor cycles against 16 + P of that cycle, and a pump correction of the right sign (the net charge per reference cycle, integrated by ngspice through a 0 V source in series with the pump output, must rise with the divider lag with a slope within a factor of two of the Icp measured in the same run).

`step_agreement_pct` compares the settling run with the model started from the same state. The settling run gives the divider lag L(k) at every reference edge, and its final lag Lf is the mean over the last microsecond. The model (`model.pll.step_response`) starts from the run's first lag and from the −40 mV preset on every filter capacitor, with the bench's own Kvco, vtune load and divider delay and the pump and filter figures measured in the same run, and each division cycle's MASH phase step enters it through the same response. Both deviations from the final lag are averaged over 16 reference cycles, and the figure is the largest difference between them over the whole 3 µs run, as a percentage of the initial deviation. Doubling Icp in the model gives 38.5 % on the test trajectories (`tests/test_step_agreement.py`).

The planted faults and the checks that catch them:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/coupling_polarity.patch` | core Q coupled to core I straight instead of crossed | row `quadrature_quick` (45 to 225° on the patched copy at the three corners, CI run of 2026-12-23). It was missed in the CI run of 2026-12-22, where the patched copy still read 0.001 to 0.003°, and the cause of that miss is not found |
| `tests/faults/r1_short.patch` | R1 drawn at a third of its length | row `phase_margin` (30.9 to 40.7° on the patched copy at the three corners, CI run of 2026-12-23) |
| `tests/faults/band_neighbour.patch` | the band search keeps the highest band below the target without the neighbour check | row `logic_failures` (2 failed cases on the patched copy, CI run of 2026-12-23) |
| `tests/faults/prescaler_hold_gate.patch` (in `signoff/prescaler.toml`, built by `make -B layout`) | a hold device of master 1 drawn with its gate on its own drain, as a copied line left unedited would give | check `lvs` |

The other decks (`tap_buffer_quick`, `prescaler_quick`, `charge_pump_quick`, `loop_filter_quick`, `bias_quick`, `output_buffer_quick`, `mash_cosim_quick`, and `benches/quadrature_detune.sp`) are design decks for one block. `signoff run` does not run them because no row uses them. Run them with `make quick BENCH=NAME CORNER=C`. `make logic` runs the logic bench alone and `make logic-lint` reads every `rtl/*.sv` into Yosys with `read_slang` and fails on any inferred latch.

The last whole CI run on this machine's 8 cores (`.ci/run` on a clean clone of commit 2e6cd0b with an empty HOME, 2026-12-26, from 04:35 UTC) took 88 minutes (5282 s for `make test`) and 648.6 CPU-minutes, over the 30 minutes that the specification aims at, so `ci-time` stands in `signoff/pending`. pytest passed 522 tests. The prescaler's configuration gave SIGNOFF PASS, and the PLL's gave SIGNOFF OPEN: 36 of 37 rows in 4555 s with `vco_pushing` (136.07 MHz/V at fast) the one missed, and the three faults caught in 686 s. The CI log prints the CPU minutes of each bench run, and the datasheet (Verification cost) gives them against each bench's budget. The six `band_margin` runs took 100.4 CPU-minutes, and every bench that the change did not touch took 40 to 50 % more CPU time than in the run on eb1c560 a day before (the `prescaler` bench 8.5 against 6.1 CPU-minutes at fast), so the machine ran slower. The `loop` corners took 45.1, 63.1 and 72.9 CPU-minutes at slow, typical and fast, and the one at fast set the end. The run before it, on b178a25, holds the same circuits and benches but for the `vco` bench's time-out. It met every other row and caught the three faults, but ended in SIGNOFF FAIL because the `vco` bench at fast passed signoff's default 30 minutes (Design failures, note 98). The run on eb1c560 (2026-12-25, from 14:10 UTC), before the kept-band bench and the replica bias, took 57.4 minutes and 362.9 CPU-minutes. What cut the earlier runs from 121.5 minutes and 752 CPU-minutes on 766f535: the settling run holds the late sampler's input loads in place of the idle sampler, the vtune load is read from one 50 MHz cycle, the loop's clocks are loaded by a two-gate stand-in, the prescaler bench starts each step from a preset and searches from the limit in 200 and then 20 MHz steps, the oscillator decks start from bias presets, the model's pump deck holds only the sampler's input loads, and the MMD and pump decks run in one transient (Design failures, notes 76 to 90).

### Phase-domain model

The model in `model/` is a linear type-II loop: G(s) = Icp·Kvco·Zt(s)·e^(−sτ)/(N·s), where Zt is the filter's transimpedance with the vtune load and the vctrl wire added to C3 and τ is the PFD delay plus the divider delay. The phase margin is the worst of the three operating points. Phase noise is summed by source through the loop's transfer functions: the QVCO (impulse sensitivity from 20 charge kicks in one transient and device noise from `.noise` at eight points of the cycle, flicker included), the pump (`.noise` by device at its in-lock states, combined so that the bias noise shared by UP, DN and the offset sink cancels), the filter resistors, the PFD and divider edges (a transient with seeded channel noise on every device of the edge paths, taken as white), the MASH quantization from the bit-exact twin with dither, the folding of that quantization by the pump's measured charge curve and the divider's delay against P, and the reference. The jitter is therefore an estimate from simulated device noise and sensitivities. It is never taken from a noiseless transient. The reference is assumed to be a 150 MHz source with −130 dBc/Hz at 10 kHz falling at 10 dB a decade onto a −150 dBc/Hz floor.

The reference spur is the 150 MHz harmonic of the in-lock pump current over one reference cycle, into the filter with the vtune load, then narrowband FM through Kvco. The fractional spur runs a word near an integer through the bit-exact MASH and a per-cycle loop with the measured charge curve and divider delays. The lock time runs the cold-start case of the logic bench with the corner's block figures and adds the bias and QVCO start-up.

### Crossings

`make crossings` runs each block's shortest deck once at the crossings of the specification's ranges (`benches/crossings.toml`, outside CI): slow and cold (ss, 1.14 V, −40 °C, wcs passives, coil Q 10), fast and hot at low supply (ff, 1.14 V, 125 °C, bcs passives, coil Q 10), and passives against transistors (ss, 1.14 V, 125 °C with bcs passives and coil Q 12, and ff, 1.26 V, −40 °C with wcs passives and coil Q 10). It writes `build/crossings/table.md`. The runs below are from the schematic. The bias, filter, hold and output buffer rows are from 2026-12-24 02:26 UTC, the tap buffer, prescaler, MMD, QVCO and pump rows from 2026-12-24 06:32 to 07:39 UTC, and the PFD row from 2026-12-25 10:01 to 10:45 UTC, with the blocks and decks as they are now except the prescaler's doubled cuts and gate contacts (Design failures, note 93) and the varactors' replica bias (note 95), which came after them and were not run at the crossings. `band_margin` runs the QVCO with the replica bias at three of the crossings in CI.

| Block | Slow and cold | Fast and hot, 1.14 V | ss with bcs passives | ff with wcs passives |
|---|---|---|---|---|
| Bias (`bias_quick`) | icp 32.2 µA, start-up 198 ns | icp 40.5 µA, start-up 141 ns | icp 38.1 µA, start-up 159 ns | icp 37.1 µA, start-up 201 ns |
| Charge pump (`charge_pump_quick`) | up 259 µA, mismatch 1.9 %, met | up 332 µA, mismatch 3.2 %, met | up 309 µA, mismatch 2.9 %, met | up 302 µA, mismatch 2.1 %, met |
| Loop filter (`loop_filter_quick`) | zero 295 kHz | zero 427 kHz | zero 427 kHz | zero 295 kHz |
| Hold (`hold_quick`) | 8.8 mV, met | 3.1 mV, met | 3.9 mV, met | 6.2 mV, met |
| PFD (`pfd_quick`, 2026-12-25, the sampler on the dummy prescaler's clock) | window 1.72 to 2.11 ns, 0 errors, met | window 1.68 to 2.11 ns, 0 errors, met | window 1.66 to 2.12 ns, 0 errors, met | window 1.73 to 2.06 ns, 0 errors, met |
| Output buffer | duty 49.2 % | duty 50.5 % | duty 49.9 % | duty 50.3 % |
| Tap buffer and prescaler | divides by 2 and 3 at 4.5 GHz | same | same | same |
| MMD (`mmd_quick`, with the keeper in its last cell) | 0 errors | 0 errors | 0 errors | 0 errors |
| QVCO (`vco_quick`) | loop gain 2.83, quadrature 0.0003° | loop gain 2.68, 0.004° | loop gain 2.67, 0.001° | loop gain 3.11, 0.002° |

The PFD's late window came nearest 2.2 ns at the slow and cold crossing, which CI judges as the row `pfd_late_slow_cold`, until a buffer on UP and DN lowered it by about 90 ps there (Design failures, note 91). The MMD lost its weight-8 division at the fast and hot crossing (12 errors in 21 cycles) until a keeper was added to its last cell (Design failures, note 54), and it now counts right at all four. The MMD, prescaler and pump decks' operating points at the slow and cold crossing needed KLU or a DC path for the late sampler's floating nodes (Design failures, notes 64, 73 and 75). The divider chain above the railed oscillator at every crossing is in Design failures (divider chain above the railed oscillator). The QVCO starts within about 1 ns at every crossing, but its small-signal loop gain is below the plan's 3 at three of them.

### Known limitations

- The QVCO's small-signal loop gain is 2.96 at typical and 2.29 at slow (`vco_quick`, CI run of 2026-12-26), against the plan's 3, since the RF model adds tank loss and the core current cannot rise at the fast corner (3.93 mA against the 4 mA limit). It starts within 3 ns at every corner and crossing run.
- The supply pushing at 10 MHz is 51.0 MHz/V at typical and 136.1 MHz/V at fast (CI run of 2026-12-26), against the 20 MHz/V that the own row `vco_pushing` asks for.
- The `vco` and `quadrature` benches leave the flip-flops on the clock outputs out of the harness. The `vco` bench holds both extracted prescalers only in its four quadrature runs. With them in all 19 runs it took 1071 s at slow with two workers in a development run, and over 50 minutes a corner at typical and fast in a CI run that was stopped for it, against 11 to 21 CPU-minutes a corner without them. Leaving them out moved band 8 by 0.65 MHz in an earlier run (typical, schematic).
- The loop bench reads the QVCO after its gate biases have settled, but the 100 kΩ filters of vb and vn (0.55 µs) are not seen to settle after start-up.
- The pump slope in the ten-cycle run reads 0.88 to 0.91 of the Icp measured in the same run, and the cause is not found.
- The coil is assumed to keep Q = `{coil_q}` at 2.4 nH with 35 fF to ground at each end.
- With wire resistance extracted, the prescaler and MMD on a modelled supply rail and the tap buffer driven at the railed tank's swing, the divider chain counts right only 2.7 % above the highest oscillator frequency (band 15, vctrl at vdd) at ss, 1.14 V, 125 °C with bcs passives (4.54 GHz against 4.422 GHz, `make chain-margin`, 2026-12-25), against the schematic margin of about 25 % that finding R3-6 asks for. With capacitance only the chain counts right to 4.76 GHz at slow, 10.1 % above the railed oscillator there (`prescaler` bench in 20 MHz steps, `signoff sim`, 2026-12-25). Doubled cuts and gate contacts in the prescaler brought the first figure up from 0.4 %, and the rest of the repair is not built yet (Design failures, notes 81 and 92 to 94).
- Lock is declared after 512 quiet reference cycles, so a loop railed less than about 2.3 MHz short can still be declared locked. The running count then loses it after two cycle slips.
- The known-answer deck `benches/quadrature_detune.sp` gives 0.39° for a 0.1 % detune at typical, about a quarter of Q·ε/m² with the small-signal coupling ratio of 0.64. The sign is right in both directions. It was not rerun after the repairs.

## Pending

`signoff/pending` lists every row that is not met and every part of the specification that is not built yet, each with its reason. CI prints it after `signoff run`.

## Documents

- `doc/design_review.rst` keeps the findings of the design review with their tests.
- `doc/failures.rst` keeps every design failure with its cause and fix, and the order in which the loop was swapped from behavioural blocks to transistors.
