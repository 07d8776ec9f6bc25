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
startup, at ss 1.62 V 85 C, ff 1.62 V 85 C and tt with high and low passives.
It was run on the whole circuit with the schematic core (commit 3f22394);
every row was met:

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
     - 17.8 ohm
     - 230 MHz
     - 69.2 deg
     - 0.57 us
     - -0.46 to 0.91 mV
     - -7.4 to 6.3 uA
   * - ff_hot_low
     - 18.9 ohm
     - 213 MHz
     - 68.6 deg
     - 0.48 us
     - -1.15 to 0.03 mV
     - -8.8 to 8.2 uA
   * - tt_passives_high
     - 13.7 ohm
     - 301 MHz
     - 70.6 deg
     - 0.47 us
     - -0.43 to 0.66 mV
     - -3.6 to 4.3 uA
   * - tt_passives_low
     - 14.2 ohm
     - 253 MHz
     - 65.5 deg
     - 0.34 us
     - -0.59 to 0.57 mV
     - -4.6 to 4.2 uA

The crossings have not yet been run with the extracted core.

Mismatch, 300 samples
---------------------

``make mismatch`` now runs the offset and zcopy benches with 300 fixed-seed
samples at tt, ss_cold and ff_hot. It has not yet been run on the present
circuit: a run on the schematics was stopped part way when the models
configuration moved to the extracted core, and its tt figures (offset
within -7.3 to 7.0 mV, zcopy within -25.2 to 27.1 uA, mean -/+ 3 sigma) are
not a record of the whole target. The 30-sample figures of every corner are
in the README.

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
