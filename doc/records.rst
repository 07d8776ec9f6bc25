Recorded runs
=============

Runs too long for CI are make targets. Their results are kept here, misses
included.

Mismatch at tt, 300 samples
---------------------------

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
