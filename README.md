# Alconvey

Alconvey is a CCII− current conveyor IP for a laboratory-instrument chip on SKY130, built from 1.8 V devices. Y is a high-impedance voltage input, X follows Y with a very low impedance (|Z_X| ≤ 25 Ω at 10 MHz) so that it can drive low-impedance active filters, and Z delivers the X current with the opposite sign (I_Z = −I_X, both positive out of the pin). The topology follows Michal, Klisnick, Sou, Redon and Sedláček, "Current Conveyor with Very Low Output Impedance Voltage Buffer for Laboratory Instrumentation" (Sections II and III): a matched follower pair Mi and Mf whose error amplifier drives a common-source class-AB output stage at X, with the Z current sensed at the output-stage gates.

Every block is transistors from the kit. The core (follower, output stage and Z mirrors) is drawn in Magic by one Tcl script, `layout/ccii_core.tcl`, and every bench of the specification simulates it as extracted from that layout. The bias generator and the test switches are not drawn and are simulated as schematics with estimated wire loads. The mode logic is placed and routed by the stock OpenROAD flow, and every bench simulates its routed netlist.

The datasheet, with every figure over the three corners, its source and the main curves, is `doc/datasheet.md`.

## Block diagram

```
            +---------------+  A  +----------------+
  Y ------->| ccii_follower |---->|  ccii_output   |-----------+----> X
       +--->| Mi Mf, Mb1-7, |  B  | Mo1 Mo2, AB    |           |
       | XS | balance servo |---->| link, Cc1 Cc2  |           |
       |    +---------------+     +----------------+           |
       +----------------------------------------------------- + (joined at the pin)
                    A, B   +----------------+
                   ------->|  ccii_zmirror  |--------------------> Z
                           | Mm1-Mm6, drain |
                           | regulation to X|
                           +----------------+
  IREF --->[ ccii_bias ]--> vbn vbp vbpc vbnc (every block)
  EN TM0 TM1 --->[ ccii_mode ]--> enable enb sw_x sw_xb sw_z sw_zb
  TM0, TM1 -----[ ccii_pulldown: about 1 uA to VSS ]
  X, Z ---[ ccii_testsw: 500 ohm res_high_po, switch to VTREF ]--- VTREF
```

`ccii_core` (follower, output stage and Z mirrors) and the top cell `alconvey` are hand-written SPICE in `cells/`. The leaf cells are xschem schematics in `cells/`, netlisted by the Makefile into `build/cells/`. The drawn core's schematic for LVS is `ccii_core` with its three leaves and without their wire-load capacitors (`build/cells/ccii_core.spice`). The mode decoder `ccii_mode` is RTL, described below.

## How it works

Mi takes Y and the diode-connected Mf takes XS, which the top cell joins to X at the pin. Both run at about 0.65 mA behind identical cascodes, so their V_DS stay equal over the Y range. Mb7 feeds Mf its own current, so at I_X = 0 the output stage carries equal currents in Mo1 and Mo2. The error current of the pair charges node A, which drives the LVT pfet Mo1, and a floating pair (Mn, Mp) carries the signal from A to B, the gate of Mo2. The gates of Mn and Mp come from two small replica loops. Each loop runs a scaled copy of Mo1 or Mo2 in series with a copy of its pair device at a reference current (1:40 at 11 µA on the pfet side, 1:10 at 39 µA on the nfet side, whose larger copy keeps the supply current's spread with mismatch to 0.055 mA, 1σ at tt), and drives the pair gate through a resistor until the copy carries the reference current, so the quiescent current follows IREF. The resistor lets the pfet gate sit within a few tens of millivolts of VSS, which it needs at the slow cold corner. Two Miller capacitors with nulling resistors close the loop. The tail of the pair mirrors a 1:11 replica branch that sits at the tail's own voltage, so the tail current does not change with Y up to about 10 MHz; the replica's size is also what sets the input noise. Mi takes Y through a 223 Ω resistor with an 8 pF MOS capacitor at its gate, a pole near 100 MHz that cancels the zero of Y's second path to X (through the tail node, Mf and the resistor from Mf's node to XS), so steps into 10 pF do not ring. Mb7 and Mf meet at a node that joins XS through a 350 Ω resistor, and a slow servo adds to Mb7 until no DC current crosses it, so the balance at X does not rest on how well the replica matches the bias arrays.

The Z mirrors copy Mo1 and Mo2 at their gates (Mm1, Mm4), so the X swing is not reduced. Each copy's drain is held at V_X by a small amplifier (40 µA tail) that drives the gates of its folding mirror, and the two folds meet in cascodes at Z. The amplifiers' loops cross at about 20 MHz (zloop bench, schematic), so the copy follows to about 10 MHz (see the datasheet's Z copy over frequency). Two currents reach the X pin without passing Mo1 or Mo2, or pass them without reaching the pin, and the copy is corrected for both. The follower's own error current charges A and B and returns to X through Rd, so the output-stage current lags the pin current by about C_AB/g_mo; the fast tail replica keeps the tail's share of it small, and Mo1's gate sits behind a 93 Ω resistor (Ro1), so its copy Mm1 sees A slightly earlier. The output stage also charges the X node's own capacitance (Miller capacitors, drains, wiring), which never leaves the pin, while the copies' drain nodes, held at V_X, take more than that charge out of the copy. A source follower of X (Mxb) drives 1.3 pF into each fold's diode side, which returns the difference to Z with the right sign. The balance servo has a second pole near 0.4 MHz, so it answers a swing at X only below about 1 MHz. The bias generator mirrors IREF into four rails. The test switches are transmission gates behind matched 500 Ω res_high_po loads, with the pfet well switched to VTREF only while closed, so VTREF may be open or at VSS in normal mode.

## Ports

`.subckt alconvey VDD VSS Y X Z IREF EN TM0 TM1 VTREF`

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply, one ground |
| Y | input | 0.8 to 1.1 V | voltage input |
| X | inout | 0.8 to 1.1 V, ±0.8 mA | follower output, low impedance |
| Z | output | 0.7 to 1.1 V, ±0.8 mA | current output, I_Z = −I_X |
| IREF | input | 20 µA into the pin | bench reference current |
| EN | input | VSS or VDD | high to run; low powers down, X and Z float |
| TM0, TM1 | input | VSS or VDD | test mode, weak pull-downs select normal mode when open |
| VTREF | input | 0.95 V in test mode | reference for the test loads; may be open or at VSS in normal mode |

| TM1 TM0 | Mode | X load | Z load |
|---|---|---|---|
| 0 0 | normal | open | open |
| 0 1 | X load | 500 Ω to VTREF | open |
| 1 0 | Z load | open | 500 Ω to VTREF |
| 1 1 | gain test | 500 Ω to VTREF | 500 Ω to VTREF |

## Mode logic

`ccii_mode` is written in SystemVerilog (`rtl/ccii_mode.sv`). It passes EN to the bias and the core as enable and enb, and decodes TM1 and TM0 into the two load switches and their complements. Each switch is gated by EN, so with EN low every load is open and the bias is off, whatever the mode pins read.

The stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) takes the RTL to a routed block in about 45 s (`make flow`, settings in `flow/config.mk` and `flow/ccii_mode.sdc`). The decoder has no clock, so a virtual 10 ns clock gives each port a budget of 2 ns. The SDC puts the conveyor's gate loads on the outputs, so the flow sizes the drivers itself (buf_16 on enable and enb):

| Output | Load |
|---|---|
| enable, enb | 1 pF of power-down gates |
| sw_x, sw_xb, sw_z, sw_zb | 0.1 pF of switch gates |

The flow times and repairs two library corners, ss at −40 °C and 1.60 V and ff at −40 °C and 1.95 V, with a 5 % derate, and `flow/flow.py` reads the worst setup and hold slack over both and the routing violations from its reports.

`make netlist` runs the flow and turns OpenROAD's routed CDL netlist (tap cells and power pins included) into `build/cells/ccii_mode.spice`, with its ports in the order that `alconvey` instantiates. Every bench of the whole circuit therefore runs the logic as routed. The TM pull-downs are transistors, so they stay out of the flow in a small schematic leaf of their own, `ccii_pulldown` (three L = 20 µm nfets in series per pin, about 1 µA with the pin driven high).

The testbench `benches/ccii_mode_tb.sv` runs in Icarus on the RTL and on the flow's gate-level netlist with the kit's Verilog models (`make logic`). It walks every pin combination and every ordered pair of input states against a reference table. Its reset test holds EN low with each mode pin at 0, 1, X and Z, goes through every transition between those states and from every mode, and fails on any X or Z output. Open mode pins must read as normal mode through the pull-downs. The flow's own LVS (`make lvs`) fails as installed, so the routed netlist is compared with the RTL by this simulation instead.

## Layout

![ccii_core layout](doc/ccii_core_layout.png)

The core is 557 × 303 µm (picture from `make picture`, metal and device layers). Mi and Mf are one common-centroid cell of two rows (ABBA over BAAB, dummies at both ends) with their cascodes Mic and Mfc split ABBA beside them. Mo1 is interdigitated with its Z copy Mm1 and Mo2 with Mm4, the sources Mb1 and Mb7 share one array of equal fingers, the tail Mb2 shares one array with the B sink Mb3 and the replica Mb2r, and the fold mirrors Mm5/Mm6 and Mm2/Mm3 are interdigitated. Every device has its own guard ring, and a p+ and an n-well strip run between the nfet and pfet halves. X and XS are separate wires and pins, joined only at the top cell's X pin. The MIM top plates sit on the high-impedance side (A1, B1, the regulation and servo nodes) and on the fold diodes fold_n and fold_p, because the bottom plate carries nearly all of a unit's capacitance to the substrate.

Mo1 and Mm1 share one row but not one gate. Their fingers are strapped in runs of one device, Mm1's runs are joined on A by a metal2 bar below the row and Mo1's on ag by a bar above it, and Ro1 stands beside the row between the two bars, so ag has no channel track. The X-charge capacitors are two 18 µm MIM units on fold_n right after Mc6 and two on fold_p right after Mc3. Ryg and the MOS capacitor Cyg stand beside Mir in the small-nfet band, and the Mi gates take their own net yg from them. Their bottom plates are on xbuf, which has one track in CA and one in CC joined by a metal3 link below the Cxp units. The follower Mxb and its bias Mxs stand in the small-nfet band just after MRP2, so Mxb's gate takes X from the track that MRP2 already uses. The servo's filter (Rsf in eight 50 µm segments and Csf) follows Cs at the end of the pfet band.

Magic extracts every finger as its own transistor. The models configuration simulates that netlist with each transistor's fingers merged back into one instance (`make extracted`, `layout/merge_fingers.py`), because ngspice sets up a thousand single-finger instances about ten times slower. The merge keeps every capacitor, and at tt Z_X differs by 0.1% from the unmerged netlist.

## Model

`model/alconvey.va` is a small-signal Verilog-A model of the conveyor for system simulation (module `alconvey_ccii`, terminals `y x z vss`, voltages referred to vss). It follows the small-signal analysis of the paper's Section II:

    V_X = G0·V_Y + V_os − I_o·Z_X(s),   Z_X(s) = 2·(g_AB + s·C_AB) / (gm·gmo),   I_o = I_X + s·C_X·V_X
    I_Z = −β·H(s)·[(1 − s·C_AB/gmo)·I_o − s·(C_X − C_XZ)·V_X] + I_os − g_z·(V_Z − V_Z0),   H(s) = (1 + s·tz) / (1 + s·tp1 + s²·tp2)

with I_X and I_Z positive out of the pin, plus a capacitance at Y and one at Z. I_o is the output-stage current, which also charges the X node's own capacitance C_X (the Miller capacitors, the output drains, the test switch and wiring), so C_X loads the follower as the real node does. H(s) is the response of the drain-regulated Z mirrors, including the lead that Mo1's gate resistor gives the copy (the open-joint run drives A, which Mm1 sees directly and Mo1 through Ro1), and (1 − s·C_AB/gmo) takes out the follower's error current, which charges A and B and returns to X through the follower's diode path without passing the output stage, so the mirrors never copy it. The X-charge replica (a follower of X driving the fold outputs) takes most of the X node's charge back out of the copy, and C_XZ is what is left: with I_X = 0 the copy still carries I_Z ≈ −s·C_XZ·V_X. A positive C_XZ means the copy carries too much. For example, at tt and 1.5 MHz with X swinging into 3.3 kΩ, a C_XZ of 1.8 pF alone gives a copy error of 5.6 %. The follower's error current (gm/2)·V_X charges the admittance of A and B, whose voltage moves the output stage, so Z_X is a small resistance 2·g_AB/(gm·gmo) in series with an inductance 2·C_AB/(gm·gmo). The transistors show this form: |Z_X| rises ten to eleven times from 1 to 10 MHz.

The parameters come from runs of the extracted core at each corner (`benches/model.py`). The X–XS joint is shorted for DC through a large inductor, so the operating point is the closed loop's, and in AC both sides are held at ground through large capacitors. At 1 MHz, XS and then A are driven one at a time.

| Parameter | Meaning | Run |
|---|---|---|
| gm | twice the follower's error current into A per volt at XS | XS driven, A read, at 1 MHz |
| gmo | X short-circuit current per volt at A, both output devices through the A-to-B link | same run |
| gab, cab | real part, and imaginary part over ω, of the admittance of A with B | 1 A into A, at 1 MHz |
| gain, offset | slope of V_X over Y = 0.9 to 1.0 V, and V_X − G0·V_Y at 0.95 V | closed loop, DC |
| beta | −I_Z/I_X of the output-stage current, Z held | XS driven, at 10 kHz |
| tz, tp1, tp2 | the mirrors' response H(s), least squares on −I_Z/I_X over beta | XS driven, X and Z held, at 2, 5, 10 and 20 MHz |
| iz_offset, vz0 | I_Z at I_X = 0 with Z held at 0.9 V | closed loop, DC |
| gz, cz | Z admittance at 10 kHz and 1 MHz | closed loop, Z driven |
| cy | Y admittance over ω | closed loop, Y driven, at 1 MHz |
| cx | X current over ω, A, B and XS held at AC ground so the output stage carries no signal | open joint, X driven, at 1 MHz |
| cxz | −I_Z/(β·H·V_X) over ω with no X current, Z held | closed loop, X unloaded, Y driven, at 1 MHz |

C_XZ cannot come from the open joint. There the follower's XS side is held and draws nothing, while in the closed loop X and Y move together and the XS side draws current through Rd, which the output stage supplies and the mirrors copy. C_XZ also depends on frequency, because the balance servo nulls the Rd current at low frequency, so the model holds the 1 MHz value: it follows the copy with X swinging near 1.5 MHz but not below 1 MHz, where the servo shapes the error.

The `model` bench runs these, then runs the zx, bw, zac, zswing and zcopy decks once on the transistors and once on the model, which stands in for the `alconvey` subcircuit with the same ports. It prints `zx_err_pct` (model over transistors minus one at 10 MHz), the fitted parameters with the misfit of H(s) at each fit frequency, and for the record the bandwidth, the Z copy over frequency, the Z copy with X swinging (`model_zswing_*` and `transistor_zswing_*`, at 100 kHz, 800 kHz and 1.5 MHz) and the Z copy gain of both. Another bench can take the parameters from `parameters()` and the card from `model_card()` in `benches/model.py`, as the stretch filter does. From the model bench of the CI run of commit 5cd98a6 (extracted core, each corner):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| \|Z_X\| at 10 MHz, transistors and model | 15.46, 15.4 Ω | 11.75, 11.76 Ω | 19.31, 19.5 Ω |
| zx_err_pct | −0.40 % | 0.03 % | 0.96 % |
| gm, gmo | 11.0, 4.71 mS | 12.4, 5.69 mS | 9.69, 4.45 mS |
| C_AB, g_AB | 6.30 pF, 13.8 µS | 6.56 pF, 9.32 µS | 6.61 pF, 30.6 µS |
| tz, tp1, tp2 | 6.35 ns, 5.10 ns, 4.88 ns² | 6.98 ns, 5.72 ns, 4.96 ns² | 5.80 ns, 4.63 ns, 5.12 ns² |
| C_X, C_XZ | 4.31, −0.80 pF | 4.77, −1.14 pF | 3.88, −0.22 pF |
| Y→X bandwidth, transistors and model | 74.6, 179 MHz | 69.1, 198 MHz | 78.8, 165 MHz |
| Z copy error at 10 MHz (zac), transistors and model | 4.78, 6.00 % | 4.36, 5.47 % | 5.34, 6.84 % |
| Z copy error with X swinging (zswing) at 1.5 MHz, transistors and model | 4.07, 2.60 % | 5.34, 3.45 % | 2.23, 1.01 % |
| same at 800 kHz | 3.08, 1.38 % | 4.14, 1.83 % | 1.73, 0.52 % |
| same at 100 kHz | 1.30, 0.18 % | 1.44, 0.24 % | 1.16, 0.07 % |

The model follows |Z_X| within 1 % at 10 MHz. A negative C_XZ means that the copy carries a little less than the X node's charge: the X-charge capacitors on the fold diodes are sized for the swing at 1.5 MHz. The model has no balance servo, so it misses most of the zswing error below 1 MHz, and it has no Y-side pole (Ryg and Cyg), so its Y→X bandwidth reads two to three times the transistors'. Z_X is a plain R–L, so C_X and the bench's 3 pF resonate with L_X above 100 MHz. The model is meant for frequencies up to a few tens of megahertz, and only zx_err_pct is held to a limit.

## Results

`.ci/run` on a clean clone of commit 5cd98a6 on 2026-12-25, with an empty HOME, gave SIGNOFF PASS for `signoff/core.toml` (the drawn core: zero DRC errors, LVS match, zx_core) and `signoff/schematic.toml` (the project's rows that read device parameters), and SIGNOFF OPEN for `signoff/alconvey.toml` (every row of the specification and the project's own), whose one failing row noise_1meg is on the pending list; 160 tests passed, exit status 0, 9 minutes 11 seconds on 8 cores. The main figures, worst over tt, ss_cold and ff_hot, from that run:

| Row | Limit | Worst | Source |
|---|---|---|---|
| \|Z_X\| at 10 MHz (zx) | ≤ 25 Ω | 19.3 Ω (ff_hot) | extracted core |
| Y→X bandwidth from 50 Ω into 3 pF ∥ 1 kΩ (bw) | ≥ 60 MHz | 69.1 MHz (ss_cold) | extracted core |
| V_X − V_Y, mean ∓ 3σ of 30 samples (offset) | ±15 mV | −5.48 to 6.57 mV | extracted core |
| I_Z + I_X, mean ∓ 3σ of 30 samples (zcopy) | ±50 µA | −33.0 to 30.1 µA | extracted core |
| Loop phase margin (loop) | ≥ 45° | 62.3° (ff_hot) | extracted core |
| Loop phase margin with 10 pF at X (project row phase_margin_10p) | ≥ 45° | 47.0° (ss_cold) | extracted core |
| Overshoot of 20 mV steps with 10 pF at X (project row step_10p) | ≤ 20 % | 18.7 % (ff_hot) | extracted core |
| Start-up settling (startup) | ≤ 2 µs | 0.885 µs (ff_hot) | extracted core |
| Test-mode gain error (tmgain) | ±2 % | −0.060 % (ss_cold) | extracted core |
| Quiescent supply current (iq) | ≤ 4 mA at tt | 3.74 mA | extracted core |
| Same, mean + 3σ of 30 samples (project row iq_mismatch) | ≤ 4 mA at tt | 3.89 mA | extracted core |
| Whole circuit at 1 MHz, \|I_Z + I_X\| and \|V_X − V_Y\| (func) | ≤ 50 µA, ≤ 15 mV | 41.8 µA (ss_cold), 5.18 mV | extracted core |
| Z copy vector error at 1.5 MHz (project row zac_1m5) | ≤ 3 % | 1.47 % (ff_hot) | extracted core |
| Z copy vector error at 10 MHz (project row zac_10meg) | ≤ 8 % | 5.34 % (ff_hot) | extracted core |
| Z copy with Y driven and X into 3.3 kΩ, 1.5 MHz (project row zswing_1m5) | ≤ 8 % | 5.34 % (ss_cold) | extracted core |
| Peak Z copy error under a 10 MHz sine of ±0.82 mA (project row zsine_10meg) | ≤ 75 µA | 57.5 µA (ss_cold) | extracted core |
| Input noise at 1 MHz, referred to Y (project row noise_1meg) | ≤ 10 nV/√Hz | 19.5 nV/√Hz (ff_hot), 17.1 (tt), 15.1 (ss_cold): not met, pending | extracted core |
| Model against transistors, \|Z_X\| at 10 MHz (model) | ±20 % | 0.96 % (ff_hot) | model |
| Mode logic failures, setup and hold slack, violations (logic, flow) | 0, ≥ 0, ≥ 0, 0 | 0, 3.15 ns, 0.85 ns, 0 | RTL, routed netlist |
| Butterworth ladder F0, stretch (filter) | 1.5 MHz ± 3 % | 1.4995 MHz (tt) | model |

One row is not met and stands in `signoff/pending`. The input noise comes from the tail's replica branch, whose current noise the tail mirrors eleven times, and the loop puts all of the tail's noise into V_X − V_Y. Its noise power goes with the mirror ratio, so 10 nV/√Hz would need a replica of about 440 µA, which the 4 mA supply does not leave (design notes, Noise, supply current, headroom and steps). With mismatch the supply current at tt is 3.73 ± 0.055 mA (1σ of 30 samples). At the crossings of the ranges (`make crossings`, `doc/records.rst`) every row holds except the noise and the 10 MHz sine at ss, 1.62 V, 85 °C (82.6 µA, listed in `signoff/pending`). Above 10 pF at X the loop's margin can fall below 45°, and steps into 10 pF overshoot at most 18.7 % because Mi's gate sits behind a pole that cancels Y's second path to X (datasheet, curves). The datasheet has every row at each corner with its source, and `doc/records.rst` holds the longer runs.

## Tools

The project needs the sign-off command `signoff` (installed on the design machine), xschem, ngspice 45, OpenVAF (for the Verilog-A model), Magic, Netgen, KLayout (with its Python module for the picture), Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (with Yosys, its slang front end and OpenROAD), Python 3 with pytest, numpy and matplotlib (`.ci/run` installs Debian's python3-pytest, python3-numpy and python3-matplotlib when python3 lacks them, never with pip), and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

## Use

    make tt       # netlists, then the whole-circuit bench at the typical corner, with its figures
    make check    # netlists, the project's tests, then signoff run on every configuration in signoff/

`make check` is the test command that CI runs (`.ci/run`). `make flow` prints the mode logic's slack and violations from its flow run, and `make logic` runs its testbench on the RTL and on the routed netlist. `make model` compiles the Verilog-A model into `build/alconvey.osdi`, `make layout` draws the core into `build/gds/`, and `make extracted` writes its merged netlist. `make plots` runs the model, the stretch filter, a Z-error sweep, the Z copy over frequency and the Z copy with X swinging at tt and draws the datasheet's curves into `doc/`, and `make pmload` runs the loop bench at loads of 3 to 50 pF at X at every CI corner and draws the phase margin against load. `make mismatch` runs the statistical rows at every CI corner with 300 samples, and `make crossings` runs the whole circuit's short benches at the crossings of the ranges from `crossings/alconvey_crossings.toml`; their results are kept in `doc/records.rst`. A single bench at one corner, while designing:

    signoff sim signoff/alconvey.toml zx --corner tt

The locked limits are in `signoff/alconvey.limits.toml`, an unchanged copy that `signoff/alconvey.toml` includes. The benches are plain ngspice decks in `benches/`. The design review of the architecture is in `doc/design_review.rst`, and the failures met while designing, with their causes and fixes, are in `doc/design_notes.rst`.
