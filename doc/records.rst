Recorded runs
=============

Runs too long for CI are make targets. Their results are kept here, misses
included.

Extraction against the schematics
---------------------------------

The same ``signoff run signoff/alconvey.toml`` on the schematics (commit
3f22394) and with the core extracted from its layout (commit 8b57e40, merged
fingers), worst over the three CI corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
   * - zx at 10 MHz
     - 18.2 ohm (ff_hot)
     - 20.7 ohm (ff_hot), 15.7 ohm at tt
   * - bandwidth
     - 202 MHz (ff_hot)
     - 196 MHz (ff_hot)
   * - phase margin
     - 65.9 deg (ff_hot)
     - 65.4 deg (ff_hot)
   * - offset, mean -/+ 3 sigma of 30 samples
     - -5.2 to 5.7 mV
     - -5.9 to 5.9 mV

The wiring adds about 2.5 ohm to Z_X, mostly the capacitance of A (the
drains of Mb1c) and B.

Crossings
---------

``make crossings`` runs zx, bw, loop, offset and zcopy without mismatch, and
startup, at ss 1.62 V 85 C, ff 1.62 V 85 C and tt with high and low passives,
from ``crossings/alconvey_crossings.toml``. The run of commit a2cc935 on
2026-12-24 had the core extracted from its layout and met every row at every
crossing (3 minutes on 2 cores):

.. list-table::
   :header-rows: 1

   * - Corner
     - zx
     - bandwidth
     - phase margin
     - startup
     - offset (no mismatch)
     - I_Z + I_X (no mismatch)
   * - ss_hot_low
     - 20.3 ohm
     - 217 MHz
     - 68.2 deg
     - 0.68 us
     - -0.44 to 0.92 mV
     - -7.3 to 6.3 uA
   * - ff_hot_low
     - 21.5 ohm
     - 203 MHz
     - 67.8 deg
     - 0.67 us
     - -1.16 to 0.02 mV
     - -8.7 to 8.2 uA
   * - tt_passives_high
     - 15.6 ohm
     - 277 MHz
     - 69.7 deg
     - 0.69 us
     - -0.43 to 0.66 mV
     - -3.5 to 4.3 uA
   * - tt_passives_low
     - 16.2 ohm
     - 241 MHz
     - 65.0 deg
     - 0.70 us
     - -0.59 to 0.57 mV
     - -4.5 to 4.2 uA

The ff 1.62 V 85 C crossing has the highest Z_X of all runs, 21.5 ohm, which
leaves 3.5 ohm to the limit. An earlier run with the schematic core (commit
3f22394) also met every row, with Z_X 1.9 to 2.6 ohm lower.

Mismatch, 300 samples
---------------------

``make mismatch`` runs the offset and zcopy benches with 300 fixed-seed
samples at tt, ss_cold and ff_hot, with the core extracted from its layout.
Run of commit a2cc935 on 2026-12-24, 63 minutes on 4 cores. Every point met
its limit and the sigma stayed inside the budgets of 2.9 mV and 9 uA:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Sigma over the points
     - Worst mean -/+ 3 sigma
     - Limit
   * - offset
     - tt
     - 2.15 to 2.16 mV
     - -7.03 to 6.99 mV
     - +/-15 mV
   * - offset
     - ss_cold
     - 2.11 to 2.13 mV
     - -6.64 to 7.18 mV
     - +/-15 mV
   * - offset
     - ff_hot
     - 2.26 mV
     - -6.93 to 7.79 mV
     - +/-15 mV
   * - zcopy
     - tt
     - 6.32 to 7.70 uA
     - -25.8 to 26.8 uA
     - +/-50 uA
   * - zcopy
     - ss_cold
     - 6.86 to 8.52 uA
     - -30.5 to 32.1 uA
     - +/-50 uA
   * - zcopy
     - ff_hot
     - 6.10 to 7.11 uA
     - -26.0 to 24.8 uA
     - +/-50 uA

The offset points are Y at 0.8, 0.95 and 1.1 V. The zcopy points are Y at 0.8
and 1.1 V, Z at 0.7 and 1.1 V and I_X at -0.8, 0 and +0.8 mA, and the worst
is at I_X = -0.8 mA, Y = 1.1 V, Z = 0.7 V at tt and ss_cold. The Z error sigma
is 6.1 to 6.9 uA at I_X = 0, so about 4 uA of it grows with the output
current through the output-stage copies.

Model beside the transistors
----------------------------

The model bench (``signoff run signoff/alconvey.toml`` in CI, commit 4b1e937
on 2026-12-24) also runs the bandwidth and Z copy benches on the model and on
the transistors, with the core extracted. Only Z_X at 10 MHz is judged (row
model_zx); the other two figures are recorded here:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Transistors
     - Model
   * - abs(Z_X) at 10 MHz
     - tt
     - 15.68 ohm
     - 14.23 ohm (-9.25 %)
   * - Y to X bandwidth, 3 pF and 1 kohm
     - tt
     - 265.2 MHz
     - 296.8 MHz
   * - Z copy gain -dI_Z/dI_X, I_X from -0.8 to +0.8 mA
     - tt
     - 1.00002
     - 0.99988
   * - abs(Z_X) at 10 MHz
     - ss_cold
     - 11.20 ohm
     - 10.25 ohm (-8.47 %)
   * - Y to X bandwidth
     - ss_cold
     - 346.9 MHz
     - 351.0 MHz
   * - abs(Z_X) at 10 MHz
     - ff_hot
     - 20.70 ohm
     - 18.66 ohm (-9.84 %)
   * - Y to X bandwidth
     - ff_hot
     - 196.0 MHz
     - 258.6 MHz

The model has no capacitance at X beyond its series inductance, so with 3 pF
at X it resonates near 190 MHz, where the transistors' own poles damp the
response. Its bandwidth therefore reads high, by 12 % at tt and by 32 % at
ff_hot, and the model should not be used above a few tens of megahertz.

Stretch filter
--------------

The fifth-order Butterworth ladder from four conveyor models (filter bench,
same run) has its -3 dB point at 1.480 MHz at tt, 1.3 % below 1.5 MHz, against
1.500 MHz for the ideal LC ladder of the same terminations. The row gates
nothing. The design notes (section Stretch filter) explain the design and why
the first ladders, analysed before any was simulated, fell short.

Earlier record: mismatch at tt, 300 samples, first cut
------------------------------------------------------

``make mismatch`` runs the offset and zcopy benches at tt with 300 fixed-seed
mismatch samples (``signoff sim ... --samples 300``) on the schematics. Run of
2026-12-24, 8 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - Row
     - Points
     - Sigma
     - Worst mean -/+ 3 sigma
     - Limit
     - Result
   * - offset
     - Y at 0.8, 0.95, 1.1 V
     - 1.63 to 1.64 mV
     - 6.81 mV (Y = 0.8 V)
     - +/-15 mV
     - met
   * - zcopy
     - Y at 0.8 and 1.1 V, Z at 0.7 and 1.1 V, I_X at -0.8, 0, +0.8 mA
     - 16.6 to 17.2 uA
     - -67.3 uA (I_X = -0.8 mA, Y = 0.8 V, Z = 1.1 V)
     - +/-50 uA
     - missed

The offset sigma is within the 2.9 mV budget. The Z error sigma is about
twice its 9 uA budget, and the spread is nearly the same at every I_X, so most
of it comes from the balance of the follower's bias sources at X rather than
from the Z mirrors.
