# Alconvey

Alconvey is a CCII− current conveyor IP for a laboratory-instrument chip on SKY130, built from 1.8 V devices. Y is a high-impedance voltage input, X follows Y with a very low impedance (|Z_X| ≤ 25 Ω at 10 MHz) so that it can drive low-impedance active filters, and Z delivers the X current with the opposite sign (I_Z = −I_X, both positive out of the pin). The topology follows Michal, Klisnick, Sou, Redon and Sedláček, "Current Conveyor with Very Low Output Impedance Voltage Buffer for Laboratory Instrumentation" (Sections II and III): a matched follower pair Mi and Mf whose error amplifier drives a common-source class-AB output stage at X, with the Z current sensed at the output-stage gates.

This is the first cut: every block is transistors from the kit, simulated as schematics with estimated wire loads. Nothing is drawn yet.

## Block diagram

```
            +---------------+  A  +----------------+
  Y ------->| ccii_follower |---->|  ccii_output   |-----------+----> X
       +--->| Mi Mf, Mb1-7  |  B  | Mo1 Mo2, AB    |           |
       | XS +---------------+---->| link, Cc1 Cc2  |           |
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

`ccii_core` (follower, output stage and Z mirrors) and the top cell `alconvey` are hand-written SPICE in `cells/`. The leaf cells are xschem schematics in `cells/`, netlisted by the Makefile into `build/cells/`, except the mode decoder `ccii_mode`, which is a hand-written SPICE netlist of sky130_fd_sc_hd cells.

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

RESULTS_TABLE

## Tools

The project needs the sign-off command `signoff` (installed on the design machine), xschem, ngspice 45, Python 3 with pytest, and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

## Use

    make tt       # netlists, then the whole-circuit bench at the typical corner, with its figures
    make check    # netlists, the project's tests, then signoff run on every configuration in signoff/

`make check` is the test command that CI runs (`.ci/run`). A single bench at one corner, while designing:

    signoff sim signoff/alconvey.toml zx --corner tt

The locked limits are in `signoff/alconvey.limits.toml`, an unchanged copy that `signoff/alconvey.toml` includes. The benches are plain ngspice decks in `benches/`. The design review of the plan is in `doc/design_review.rst`, and the failures met while designing, with their causes and fixes, are in `doc/design_notes.rst`.
