# Alconvey datasheet

Alconvey is a CCII− current conveyor on SKY130, built from 1.8 V devices, for driving low-impedance active filters at MHz frequencies in a laboratory-instrument chip. X follows Y with |Z_X| ≤ 25 Ω at 10 MHz, and Z delivers the X current with the opposite sign (I_Z = −I_X, both positive out of the pin). Nothing is trimmed, so every figure below is untrimmed.

The core (follower, class-AB output stage and Z mirrors) is drawn and extracted. The bias generator, the test-load switches and the TM pull-downs are transistor schematics, and the mode decoder is the routed netlist of its RTL. A Verilog-A model (`model/alconvey.va`) is available for system simulation.

## Pins

`.subckt alconvey VDD VSS Y X Z IREF EN TM0 TM1 VTREF`

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | supply and ground |
| Y | input | 0.8 to 1.1 V | voltage input, high impedance at DC, about 8 pF behind 223 Ω (Ryg and Cyg at Mi's gate) |
| X | inout | 0.8 to 1.1 V, ±0.8 mA | follower output, low impedance |
| Z | output | 0.7 to 1.1 V, ±0.8 mA | current output, I_Z = −I_X (about 1.2 pF) |
| IREF | input | 20 µA into the pin | reference current from the bench |
| EN | input | VSS or VDD | high to run, low to power down (X and Z float) |
| TM0, TM1 | input | VSS or VDD | test mode, weak pull-downs (about 1 µA) select normal mode when open |
| VTREF | input | 0.95 V in test mode | reference for the test loads, may be open or at VSS in normal mode |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | −40 to 85 °C |
| Y and X | 0.8 to 1.1 V |
| Z | 0.7 to 1.1 V |
| I_X, I_Z | ±0.8 mA |
| Source at Y | 50 Ω for the bandwidth row; a source of higher resistance forms a lower pole with the 8 pF at Y |
| Load at X | 3 pF for every characteristic below, with any resistive load that keeps I_X in range. The loop keeps 45° of phase margin with 10 pF at X at every corner (47.0° worst, ss_cold, project row phase_margin_10p). Above 10 pF the margin can fall below 45°, and with 15 pF it is 41.1 to 42.9° (`make pmload`, commit a89924f). 20 mV steps into 10 pF overshoot at most 18.7 % (see the curve) |
| IREF | 20 µA from a current source; the start-up figures are taken with no capacitance on IREF beyond the pin's own. IREF is held at VSS while EN is low, so capacitance on the pin adds its charging time by IREF after EN rises |

The characteristics are given at three corners: ss_cold (ss, 1.62 V, −40 °C, passives high), tt (tt, 1.8 V, 27 °C) and ff_hot (ff, 1.98 V, 85 °C, passives low).

## Modes

| EN | TM1 TM0 | Mode | X load | Z load |
|---|---|---|---|---|
| 0 | any | off | open | open |
| 1 | 0 0 | normal | open | open |
| 1 | 0 1 | X load | 500 Ω to VTREF | open |
| 1 | 1 0 | Z load | open | 500 Ω to VTREF |
| 1 | 1 1 | gain test | 500 Ω to VTREF | 500 Ω to VTREF |

In the gain test the tester forces Y at two levels and reads the current gain as the ratio of the two load voltages, −ΔV_Z/ΔV_X. The two loads are matched res_high_po resistors, so the reading agrees with the normal-mode current gain within the test-gain row below.

## Characteristics

Min and max are taken over ss_cold, tt and ff_hot and, where a row has several bias points, over the points. Rows with mismatch give the mean ∓ 3σ of 30 fixed-seed samples at each point; `doc/records.rst` has the same rows with 300 samples. The source says what was simulated: "extracted core" is the whole conveyor with the core extracted from its layout and the other cells as schematics, "schematic" is the leaf schematics, "model" is the Verilog-A model with its parameters taken from the extracted core at the same corner, and "RTL, routed netlist" is the mode logic. A row marked "not met" is on the project's pending list with its best figure and the reason in the design notes.

<!-- characteristics: written by doc/datasheet.py -->
`.ci/run` on a clean clone of commit 5cd98a6 on 2026-12-25 with an empty HOME

| Parameter | Limit | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| \|Z_X\| at 10 MHz, Y at 0.95 V, I_X = 0, 3 pF load | ≤ 25 | 11.8 | 15.5 | 19.3 | ohm | extracted core |
| Y to X -3 dB bandwidth into 3 pF and 1 kOhm to 0.95 V | ≥ 60 | 69.1 | 74.6 | 78.8 | MHz | extracted core |
| V_X - V_Y at I_X = 0, mean -/+ 3 sigma, at each Y point | -15 to 15 | -5.48 | -5.21 to 4.84 | 6.57 | mV | extracted core |
| I_Z + I_X, mean -/+ 3 sigma, at each end of the Y and Z ranges and I_X at -0.8, 0 and +0.8 mA | -50 to 50 | -33 | -28.8 to 26.4 | 30.1 | uA | extracted core |
| Loop phase margin into 3 pF, Middlebrook loop-gain bench | ≥ 45 | 62.3 | 65.8 | 65.8 | deg | extracted core |
| Supply current within 10% of final after supply ramp and after enable, the later of the two | ≤ 2 | 0.796 | 0.81 | 0.885 | us | extracted core |
| Test-mode gain reading against the normal-mode current gain | -2 to 2 | -0.0604 | -0.015 | 0.0231 | % | extracted core |
| Quiescent supply current, normal mode, I_X = 0 | ≤ 4 |  | 3.74 |  | mA | extracted core |
| Whole circuit at 1 MHz, worst \|I_Z + I_X\| | ≤ 50 | 8.62 | 8.62 | 41.8 | uA | extracted core |
| Whole circuit at 1 MHz, worst \|V_X - V_Y\| | ≤ 15 | 3.24 | 3.52 | 5.18 | mV | extracted core |
| Verilog-A model against transistors, \|Z_X\| at 10 MHz | -20 to 20 | -0.4 | -0.4 | 0.96 | % | model |
| Self-checking bench and reset test in Icarus, failed checks | ≤ 0 |  | 0 |  |  | RTL, routed netlist |
| Worst setup slack at the slow and fast library corners, 5% derate | ≥ 0 |  | 3.15 |  | ns | RTL, routed netlist |
| Worst hold slack at the slow and fast library corners, 5% derate | ≥ 0 |  | 0.85 |  | ns | RTL, routed netlist |
| Routing, DRC and antenna violations and unrouted nets after the flow | ≤ 0 |  | 0 |  |  | RTL, routed netlist |
| Fifth-order Butterworth ladder from four conveyors, -3 dB frequency (stretch) | 1.455 to 1.545 |  | 1.5 |  | MHz | model |
| V_X - V_Y at I_X = 0 without mismatch, the systematic share of the offset budget | -4 to 4 | -0.638 | -0.282 to 0.827 | 2.27 | mV | extracted core |
| I_Z + I_X in normal mode with VTREF at 0 V, without mismatch | -50 to 50 | -5.5 | -3.62 to 1.99 | 2.97 | uA | extracted core |
| Loop phase margin with 10 pF at X instead of 3 pF, worst of Y at 0.8 and 1.1 V and I_X at -0.8, 0 and +0.8 mA | ≥ 45 | 47 | 49.7 | 49.7 | deg | extracted core |
| Vector error \|I_Z/I_X + 1\| of the Z copy at 1.5 MHz, worst of I_X at -0.8, 0 and +0.8 mA | ≤ 3 | 0.758 | 0.758 | 1.47 | % | extracted core |
| Vector error \|I_Z/I_X + 1\| of the Z copy at 10 MHz, worst of I_X at -0.8, 0 and +0.8 mA | ≤ 8 | 4.36 | 4.78 | 5.34 | % | extracted core |
| Vector error \|I_Z/I_X + 1\| at 1.5 MHz with Y driven and X into 3.3 kOhm to 0.95 V, Z held at 0.95 V | ≤ 8 | 2.23 | 4.07 | 5.34 | % | extracted core |
| Peak \|I_Z + I_X\| over the last two periods of a 10 MHz sine of +/-0.15 V at Y, X into 187 Ohm to 0.95 V with 3 pF, Z held at 0.9 V | ≤ 75 | 51.5 | 56.8 | 57.5 | uA | extracted core |
| Quiescent supply current in normal mode at I_X = 0, mean + 3 sigma of 30 mismatch samples | ≤ 4 | 3.57 |  | 3.89 | mA | extracted core |
| Voltage noise at X referred to Y at 1 MHz, Y from 50 Ohm, X into 1 kOhm to 0.95 V, Z held (not met: in signoff/pending) | ≤ 10 | 15.1 | 17.1 | 19.5 | nV/rtHz | extracted core |
| Overshoot of X for 20 mV steps at Y with 10 pF at X, worst of both edges and I_X at -0.8, 0 and +0.8 mA | ≤ 20 | 2.9 | 9.63 | 18.7 | % | extracted core |
| \|Z_X\| at 10 MHz with the core extracted from its layout, Y at 0.95 V, I_X = 0, 3 pF load | ≤ 25 | 11.8 | 15.4 | 19.2 | ohm | extracted core |
| Phase margin of the nfet-fold drain regulation loop, I_X at -0.8, 0 and +0.8 mA, Y at 0.8 and 1.1 V | ≥ 45 | 53.8 | 59.7 | 59.7 | deg | schematic |
| Phase margin of the pfet-fold drain regulation loop, I_X at -0.8, 0 and +0.8 mA, Y at 0.8 and 1.1 V | ≥ 45 | 63.2 | 69.6 | 69.6 | deg | schematic |
| Phase margin of the replica loop that sets the pfet gate of the class-AB pair, I_X at -0.8, 0 and +0.8 mA, Y at 0.8 and 1.1 V | ≥ 45 | 73.7 | 73.7 | 81.7 | deg | schematic |
| Phase margin of the replica loop that sets the nfet gate of the class-AB pair, I_X at -0.8, 0 and +0.8 mA, Y at 0.8 and 1.1 V | ≥ 45 | 68.2 | 69.3 | 71.6 | deg | schematic |
| Phase margin of the follower's balance servo, I_X at -0.8, 0 and +0.8 mA, Y at 0.8 and 1.1 V | ≥ 45 | 63.8 | 71.3 | 77.1 | deg | schematic |
| Smallest V_DS - V_dsat over the core and bias devices that must stay saturated (switches and slew boosts excepted), over the Y, X and Z ranges | ≥ 0 | 15.2 | 35.5 | 36.7 | mV | schematic |
| V_DS of the input cascode Mic above its V_dsat, at Y = 1.1 V and I_X = +0.8 mA | ≥ 0 | 28.6 | 251 | 504 | mV | schematic |
| Mo1 quiescent current within 30% of its typical 0.490 mA, so it follows IREF | 0.343 to 0.637 | 0.373 | 0.421 | 0.462 | mA | schematic |
<!-- end of characteristics -->

The crossings of the ranges (ss and ff at 1.62 V and 85 °C, ff at 1.98 V and −40 °C, tt at −40 °C, tt with high and low passives) were run outside CI on the extracted core of commit a89924f, the circuit of the CI run (`make crossings`). Every row held there except the noise row, pending at the CI corners too (14.9 to 19.5 nV/√Hz), and the 10 MHz sine at ss, 1.62 V, 85 °C (82.6 µA, listed in the pending file). The leaf schematics' saturation, headroom and loop rows held at the four crossings that the CI corners miss. Their figures are in `doc/records.rst`.

## Curves

The curves are drawn by `doc/plots.py`: those at tt from the bench runs of `make plots` on commit 5cd98a6, and the phase margin and step overshoot against load at three corners from `make pmload` on commit a89924f (the same circuit).

![|Z_X| against frequency](datasheet_zx.png)

|Z_X| rises as an inductance of about 0.23 µH above 1 MHz, because the follower's error current charges the capacitance at the output-stage gates (about 6 pF). The model follows the transistors to within 10 % up to 30 MHz.

![Y to X response](datasheet_bw.png)

From 50 Ω at Y, into 3 pF and 1 kΩ, the transistors fall through −3 dB at about 75 MHz at tt, set by the pole that Ryg and Cyg put on Mi's gate (about 223 Ω and 8 pF). The pole cancels a zero of Y's second path to X, through the tail node, Mf and the resistor from Mf's node to XS, which would otherwise make steps into 10 pF ring. The model has no such pole and reads 165 to 198 MHz, so it is meant for frequencies up to a few tens of megahertz.

![Z copy error](datasheet_zcopy.png)

Without mismatch the Z copy error stays within −3.3 to +1.9 µA over the whole I_X range at the ends of the Y and Z ranges (zsweep at tt). Mismatch adds a spread of about 7 µA (1σ), which sets the zcopy row.

![Z copy error over frequency](datasheet_zac.png)

The Z copy over frequency (zac bench: AC current out of X with 3 pF at X, Y at 0.95 V, Z into 250 Ω to 0.9 V, at I_X = −0.8, 0 and +0.8 mA):

| Figure | ss_cold | tt | ff_hot | Project limit |
|---|---|---|---|---|
| Vector error \|I_Z/I_X + 1\| at 1.5 MHz | 1.07 % | 0.76 % | 1.47 % | ≤ 3 % |
| Vector error at 10 MHz | 4.36 % | 4.78 % | 5.34 % | ≤ 8 % |
| Phase lag of the copy at 10 MHz | 1.3° | 1.9° | 2.6° | |

These are from the whole conveyor with the core extracted (CI run of commit 5cd98a6). The tail replica holds the tail current while Y moves, so little of the follower's error current reaches X through Rd, and Mo1's gate resistor lets the copy lead by part of the rest.

![Z copy error with X swinging](datasheet_zswing.png)

With Y driven and X into 3.3 kΩ to 0.95 V (the load that a filter resistor presents, zswing bench, Z held at 0.95 V), X moves and the copy must not carry the current that charges the X node itself. The copies' drain nodes, held at V_X, take that charge out of the copy, and a follower of X drives small capacitors into the fold diodes for the balance:

| Figure | ss_cold | tt | ff_hot | Project limit |
|---|---|---|---|---|
| Vector error at 1.5 MHz | 5.34 % | 4.07 % | 2.23 % | ≤ 8 % |
| Vector error at 450 kHz | 3.50 % | 2.66 % | 1.57 % | |
| Vector error at 100 kHz | 1.44 % | 1.29 % | 1.16 % | |

These are from the CI run of commit 5cd98a6 (the 450 kHz and 100 kHz figures from the same runs' logs).

Under a full-scale sine the copy error is one-sided (zsine bench: Y sin(0.95 V, 0.15 V, 10 MHz) from 50 Ω, X into 187 Ω and 3 pF, about ±0.83 mA, Z held at 0.9 V), and the copy settles after enable:

| Figure | ss_cold | tt | ff_hot | Project limit |
|---|---|---|---|---|
| Peak \|I_Z + I_X\| over two periods, positive / negative | +57.5 / −32.5 µA | +56.8 / −47.9 µA | +45.0 / −51.5 µA | ≤ 75 µA |
| Time from EN rising until \|I_Z + I_X\| stays within 5 µA of final | 2.62 µs | 2.29 µs | 2.43 µs | |

At ss, 1.62 V, 85 °C the peak reaches 82.6 µA (`make crossings`, commit a89924f).

![Phase margin against load at X](datasheet_pm_load.png)

The loop's phase margin falls with the capacitance at X, most at I_X = −0.8 mA, where the crossover moves onto the output pole (`make pmload`, commit a89924f). The points are the runs, at 3, 5, 7, 10, 15, 20, 30, 40 and 50 pF; the lines between them were not simulated. A 20 mV step at Y overshoots 2.9, 9.6 and 18.7 % into 10 pF (ss_cold, tt, ff_hot, project row step_10p) and 9.9, 18.7 and 27.4 % into 15 pF, less than the margin alone would give, because the Y-side pole takes out the zero of Y's second path to X. A probe, pad or cable of more than about 10 pF at X wants an isolating series resistor between the X pin and that load.

![Input noise against frequency](datasheet_noise.png)

The voltage noise at X referred to Y (noise bench: `.noise` with Y from 50 Ω, X into 1 kΩ to 0.95 V, Z held, extracted core, CI run of commit 5cd98a6):

| Figure | ss_cold | tt | ff_hot | Project limit |
|---|---|---|---|---|
| at 1 kHz | 222 nV/√Hz | 236 nV/√Hz | 258 nV/√Hz | |
| at 100 kHz | 33.0 nV/√Hz | 35.7 nV/√Hz | 39.4 nV/√Hz | |
| at 1 MHz | 15.1 nV/√Hz | 17.1 nV/√Hz | 19.5 nV/√Hz | ≤ 10 nV/√Hz, not met (pending) |
| integrated from 1 kHz to 10 MHz | 42.9 µV | 49.1 µV | 56.5 µV | |

The tail's replica source Mb2r gives 80 % of the noise power at 1 MHz (1/f and thermal noise), its pfet source Mbr 10 % and the tail devices themselves 5 %. The follower's loop holds Mi's current, so every change of the tail current leaves through Mf and appears at X referred to Y as δI/g_m.

The supply current at tt is 3.74 mA without mismatch and 3.73 ± 0.055 mA (1σ of 30 samples, mean + 3σ 3.89 mA, project row iq_mismatch); at ff_hot it is 3.97 ± 0.050 mA (`signoff sim`, commit 5cd98a6, for the record).

## Model

The model gives V_X = G0·V_Y + V_os − I_o·Z_X(s), with Z_X(s) = 2·(g_AB + s·C_AB)/(gm·gmo) and the output-stage current I_o = I_X + s·C_X·V_X, and I_Z = −β·H(s)·[(1 − s·C_AB/gmo)·I_o − s·(C_X − C_XZ)·V_X] + I_os − g_z·(V_Z − V_Z0), with the Z mirrors' response H(s) = (1 + s·tz)/(1 + s·tp1 + s²·tp2), plus the Y and Z pin capacitances. The factor (1 − s·C_AB/gmo) is the follower's error current, which reaches X without passing the output stage, C_X is the X node's own capacitance and C_XZ the share of its charging current that the copy still carries after the X-charge capacitors (−0.80 pF at tt: slightly too little). At tt the model gives 6.00 % against 4.78 % for the transistors on the zac bench at 10 MHz, and 2.60 % against 4.07 % on the zswing bench at 1.5 MHz; below 1 MHz it misses the balance servo's share, and it has no Y-side pole. Its parameters come from small-signal and DC runs of the extracted core at each corner (`benches/model.py`), never from the figures it is judged on. The README's Model section lists how each parameter is measured and their values at the three corners.

## Application example: fifth-order Butterworth low-pass

![Butterworth ladder from four conveyors](datasheet_filter.png)

A doubly terminated fifth-order Butterworth ladder (C–L–C–L–C, 200 Ω terminations) at 1.5 MHz is built from four conveyor models. Each series inductor is a floating simulated inductor of two conveyors: conveyor B senses the near port, drives a 200 Ω resistor into the far port and charges an integrating node, which a floating MIM capacitor ties to the far port, and conveyor A follows that node and drives a 3.2 kΩ resistor into the near port. This gives L = R_loss·R_sense·C with R_loss across it (Q = 10 at 1.5 MHz), so every ladder element is prewarped (by 1.169 at tt) on a ladder of model conveyors to put the lossy ladder's −3 dB point back at 1.5 MHz (1.4995 MHz at tt, CI run of commit 5cd98a6). Resistors are res_high_po and capacitors cap_mim_m3_1, sized at the corner from the kit's models. Above 2 MHz the response falls more slowly than the ideal ladder's, because the resistor across each inductor bypasses it.

## Layout

![ccii_core layout](ccii_core_layout.png)

The drawn core is 557 × 303 µm. Mi and Mf form one common-centroid cell, the output devices are interdigitated with their Z copies, and X (force) and XS (sense) run as separate wires joined only at the top cell's X pin. The drawn core passes DRC with zero errors and matches its schematic in LVS.
