# Alconvey

Alconvey is a CCII− current conveyor IP for a laboratory-instrument chip on SKY130, built from 1.8 V devices. Y is a high-impedance voltage input, X follows Y with a very low impedance (|Z_X| ≤ 25 Ω at 10 MHz) so that it can drive low-impedance active filters, and Z delivers the X current with the opposite sign (I_Z = −I_X, both positive out of the pin). The topology follows Michal, Klisnick, Sou, Redon and Sedláček, "Current Conveyor with Very Low Output Impedance Voltage Buffer for Laboratory Instrumentation" (Sections II and III): a matched follower pair Mi and Mf whose error amplifier drives a common-source class-AB output stage at X, with the Z current sensed at the output-stage gates.

This is the first cut: every block is transistors from the kit, simulated as schematics with estimated wire loads. Nothing is drawn yet.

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
  X, Z ---[ ccii_testsw: 500 ohm res_high_po, switch to VTREF ]--- VTREF
```

`ccii_core` (follower, output stage and Z mirrors) and the top cell `alconvey` are hand-written SPICE in `cells/`. The leaf cells are xschem schematics in `cells/`, netlisted by the Makefile into `build/cells/`. All are hand-written. The mode decoder `ccii_mode` is a hand-written SPICE netlist of sky130_fd_sc_hd cells.

## How it works

Mi takes Y and the diode-connected Mf takes XS, which the top cell joins to X at the pin. Both run at about 0.65 mA behind identical cascodes, so their V_DS stay equal over the Y range. Mb7 feeds Mf its own current, so at I_X = 0 the output stage carries equal currents in Mo1 and Mo2. The error current of the pair charges node A, which drives the LVT pfet Mo1, and a floating pair (Mn, Mp) carries the signal from A to B, the gate of Mo2. The gates of Mn and Mp come from two small replica loops. Each loop runs a 1:40 copy of Mo1 or Mo2 in series with a copy of its pair device at an 11 µA reference, and drives the pair gate through a resistor until the copy carries the reference current, so the quiescent current follows IREF. The resistor lets the pfet gate sit within a few tens of millivolts of VSS, which it needs at the slow cold corner. Two Miller capacitors with nulling resistors close the loop. The tail of the pair mirrors a replica branch that sits at the tail's own voltage, so the tail current does not change with Y. Mb7 and Mf meet at a node that joins XS through a 350 Ω resistor, and a slow servo adds to Mb7 until no DC current crosses it, so the balance at X does not rest on how well the replica matches the bias arrays.

The Z mirrors copy Mo1 and Mo2 at their gates (Mm1, Mm4), so the X swing is not reduced. Each copy's drain is held at V_X by a small amplifier that drives the gates of its folding mirror, and the two folds meet in cascodes at Z. The bias generator mirrors IREF into four rails. The test switches are transmission gates behind matched 500 Ω res_high_po loads, with the pfet well switched to VTREF only while closed, so VTREF may be open or at VSS in normal mode.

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

## Results

Every figure below comes from the schematics (kit devices with junction areas and estimated wire loads, nothing drawn yet), in one sign-off run of 2026-12-24 (`signoff run signoff/alconvey.toml`, verdict SIGNOFF OPEN). Rows with mismatch give the worst of mean ± 3σ over 30 fixed-seed samples at each point. Only the typical corner was designed for. The slow and fast columns are recorded as they came.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| \|Z_X\| at 10 MHz (zx) | ≤ 25 Ω | 12.4 Ω | 11.1 Ω | 15.9 Ω | met |
| Y→X bandwidth into 3 pF ∥ 1 kΩ (bw) | ≥ 60 MHz | 322 MHz | 396 MHz | 254 MHz | met |
| V_X − V_Y, mismatch, Y 0.8 to 1.1 V (offset) | ±15 mV | −4.9 to 7.2 mV | −6.1 to 6.6 mV | −1.4 to 10.3 mV | met |
| I_Z + I_X, mismatch (zcopy) | ±50 µA | −68 to 61 µA | −72 to 72 µA | −87 to 40 µA | open |
| Loop phase margin, worst of I_X ±0.8 mA and 0, Y 0.8 and 1.1 V (loop) | ≥ 45° | 53.6° | 40.0° | 62.5° | open |
| Start-up settling (startup) | ≤ 2 µs | 0.19 µs | 0.19 µs | 0.23 µs | met |
| Test-mode gain error (tmgain) | ±2 % | −0.03 % | −0.13 % | −0.03 % | met |
| Quiescent supply current (iq) | ≤ 4 mA at tt | 3.83 mA | | | met |
| Whole circuit at 1 MHz, worst \|I_Z + I_X\| (func) | ≤ 50 µA | 33.7 µA | 46.6 µA | 43.1 µA | met |
| Whole circuit at 1 MHz, worst \|V_X − V_Y\| (func) | ≤ 15 mV | 3.2 mV | 3.3 mV | 6.7 mV | met |
| Verilog-A model against transistors (model) | ±20 % | | | | not built |
| Mode logic bench and flow (logic, flow) | 0 failures, slack ≥ 0 | | | | not built |
| Fifth-order Butterworth F0, stretch (filter) | 1.5 MHz ± 3 % | | | | not built |

The project's own rows, from the same run (the cascode headroom row from `signoff sim` runs of the zcopy bench at each corner, with the same netlists):

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Offset without mismatch (offset) | ±4 mV | 0.5 to 1.7 mV | −0.5 to 0.8 mV | 4.0 to 4.7 mV | open |
| Mo1 quiescent current (iq) | 0.523 mA ± 30 % | 0.523 mA | 0.317 mA | 0.594 mA | open |
| I_Z + I_X with VTREF at 0 V, no mismatch (zcopy) | ±50 µA | −15.3 to −1.5 µA | −10.2 to 0.8 µA | −39.6 to −14.0 µA | met |
| nfet-fold regulation loop margin (loop) | ≥ 45° | 75.1° | 37.0° | 74.8° | open |
| pfet-fold regulation loop margin (loop) | ≥ 45° | 80.0° | 77.5° | 78.2° | met |
| Mic cascode V_DS above V_dsat at Y = 1.1 V, I_X = +0.8 mA (zcopy) | ≥ 0 mV | 161 mV | −31.5 mV | 405 mV | open |

The test switch on-resistance printed by tmgain is 26.6 Ω at tt, 44.2 Ω at ss_cold and 19.0 Ω at ff_hot (limit 50 Ω at ss_cold). Every open row is listed in `signoff/pending` with its reason, together with the parts that are not built yet.

## Tools

The project needs the sign-off command `signoff` (installed on the design machine), xschem, ngspice 45, Python 3 with pytest, and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

## Use

    make tt       # netlists, then the whole-circuit bench at the typical corner, with its figures
    make check    # netlists, the project's tests, then signoff run on every configuration in signoff/

`make check` is the test command that CI runs (`.ci/run`). `make mismatch` runs the statistical rows at tt with 300 samples (8 minutes), and its results are kept in `doc/records.rst`. A single bench at one corner, while designing:

    signoff sim signoff/alconvey.toml zx --corner tt

The locked limits are in `signoff/alconvey.limits.toml`, an unchanged copy that `signoff/alconvey.toml` includes. The benches are plain ngspice decks in `benches/`. The design review of the architecture is in `doc/design_review.rst`, and the failures met while designing, with their causes and fixes, are in `doc/design_notes.rst`.
