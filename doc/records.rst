Recorded runs
=============

Runs too long for CI are make targets. Their results are kept here, misses
included.

Fresh machine
-------------

``.ci/run`` on a clean clone of commit a26a95f, 2026-12-24, started as
``env -i PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin
HOME=$(mktemp -d) CI=true bash .ci/run`` after python3-pytest, python3-numpy
and python3-matplotlib had been removed with apt-get, so that Debian's
python3 (/usr/bin/python3, 3.13.5, externally managed) could not import
them. ``.ci/run`` installed the three from Debian's packages, then 139 tests
passed; SIGNOFF PASS for core and schematic, SIGNOFF OPEN for alconvey with
only the pending row zac_10meg failing; exit status 0, 7 minutes 15 seconds
on 8 cores. The CI run of commit 0ca979a, whose figures the documents give,
ran the same way with the packages already present (6 minutes 8 seconds);
the commits between them change documents only.

``make tt`` on a clean clone of commit a26a95f, started as ``env -i
PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin make tt``
(no HOME, PDK_ROOT or FLOW_HOME): netlists, the flow, the model, the layout
and its extraction, then the function bench at tt, 71 seconds, exit status 0,
with I_Z + I_X at most 12.6 uA and V_X - V_Y at most 0.93 mV. Before the
Makefile's defaults (commit a8fb558), the same command stopped in xschem (no
home folder) and then in Magic (which looked for the kit under the home
folder).

Z path at 10 MHz
----------------

The zac bench (whole conveyor, core extracted; AC current out of X with
3 pF, Y at 0.95 V, Z into 250 ohm to 0.9 V, I_X at -0.8, 0 and +0.8 mA)
before the change (``signoff sim``, commit 887d605) and after it (CI run of
commit 0ca979a). The design notes (Z copy lagging at 10 MHz) give the three
attempts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - error at 1.5 MHz
     - ss_cold / tt / ff_hot
     - 1.88 / 1.92 / 2.33 %
     - 0.84 / 0.77 / 1.38 %
   * - error at 10 MHz (row zac_10meg, limit 8 %)
     - ss_cold / tt / ff_hot
     - 17.2 / 19.9 / 24.0 %
     - 7.23 / 8.67 / 10.0 % (pending)
   * - copy lag at 10 MHz
     - ss_cold / tt / ff_hot
     - 9.7 / 11.2 / 13.5 deg
     - 3.2 / 4.4 / 5.3 deg
   * - lowest frequency with 10 % error
     - ss_cold / tt / ff_hot
     - 6.42 / 5.71 / 4.97 MHz
     - 12.4 / 11.1 / 9.99 MHz

The rows that the change moved, worst over the corners, from the CI runs of
commit 4b1e937 (before) and 0ca979a (after):

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - zx at 10 MHz
     - 20.7 ohm (ff_hot)
     - 21.1 ohm (ff_hot)
   * - bandwidth
     - 196 MHz (ff_hot)
     - 194 MHz (ff_hot)
   * - zcopy, mean -/+ 3 sigma of 30 samples
     - -28.4 to 29.7 uA
     - -23.8 to 27.9 uA
   * - phase margin, 3 pF
     - 65.4 deg (ff_hot)
     - 66.2 deg (ff_hot)
   * - supply current at tt (iq)
     - 3.69 mA
     - 3.82 mA
   * - function, I_Z + I_X at 1 MHz
     - 26.4 uA (ss_cold)
     - 25.6 uA (ss_cold)
   * - zmirror_n_margin, zmirror_p_margin (schematic)
     - 72.9, 78.0 deg
     - 53.6, 56.2 deg
   * - drawn core
     - 434 x 299 um
     - 495 x 299 um, 0.148 mm2

Z copy with X moving
--------------------

The Z copy before the change (extracted core of commit d24634b) and after it
(extracted core of commit 3a16fd2), each from ``signoff sim
signoff/alconvey.toml zac zswing zsine --corner C``. zswing drives Y and
loads X with 3.3 kohm to 0.95 V, Z held at 0.95 V; zsine drives Y with
sin(0.95 V, 0.15 V, 10 MHz) into 187 ohm and 3 pF at X, Z held at 0.9 V, and
its settling time is from EN rising until |I_Z + I_X| stays within 5 uA of
its value just before the sine starts (I_X = 0). The design notes (Z
mirrors) give every attempt.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Before: tt / ss_cold / ff_hot
     - After: tt / ss_cold / ff_hot
   * - zac at 1.5 MHz (3 %)
     - 0.77 / 0.84 / 1.38 %
     - 0.97 / 1.28 / 1.47 %
   * - zac at 10 MHz (8 %)
     - 8.67 / 7.23 / 10.0 %
     - 9.90 / 8.39 / 11.39 % (pending)
   * - zswing at 1.5 MHz (8 %)
     - 19.96 / 21.59 / 20.51 %
     - 4.57 / 5.43 / 6.07 %
   * - zswing at 800 kHz
     - 11.06 / 11.85 / 11.16 %
     - 6.87 / 9.14 / 6.09 %
   * - zswing at 100 kHz
     - 2.00 / 2.01 / 1.93 %
     - 2.95 / 3.13 / 2.59 %
   * - zsine peak |I_Z + I_X| (75 uA)
     - +127.9/-39.4, +145.4/-70.5, +110.9/-50.9 uA
     - +77.1/-55.1, +100.6/-46.5, +59.2/-67.1 uA (pending at tt and
       ss_cold)
   * - settling after EN
     - 1.50 / 2.38 / 2.51 us
     - 2.26 / 2.99 / 2.49 us

The settling times before the change were measured by the same bench on the
same commit. The copy now settles later at tt and ss_cold on the extracted
core, although on the schematic the smaller servo integrator made it
settle earlier (2.40 against 2.63 us at ss_cold); the cause on the
extracted core was not isolated, and the settling was not shortened. At the
crossings (``make crossings`` on commit 3a16fd2, extracted core, no
mismatch; every other row of that target was met at every crossing, the
smallest loop margin with 10 pF being 45.06 deg at tt -40 C):

.. list-table::
   :header-rows: 1

   * - Crossing
     - zac 1.5 MHz
     - zac 10 MHz
     - zswing 1.5 MHz
     - zsine peak
     - settling
   * - ss 1.62 V 85 C
     - 1.79 %
     - 11.27 %
     - 5.30 %
     - 95.4 uA
     - 2.26 us
   * - ff 1.62 V 85 C
     - 2.11 %
     - 11.88 %
     - 2.81 %
     - 76.4 uA
     - 2.37 us
   * - ff 1.98 V -40 C
     - 0.85 %
     - 8.72 %
     - 5.29 %
     - 65.7 uA
     - 2.16 us
   * - tt -40 C
     - 0.84 %
     - 8.68 %
     - 6.76 %
     - 81.1 uA
     - 1.76 us
   * - tt, passives high
     - 0.94 %
     - 9.76 %
     - 4.65 %
     - 75.4 uA
     - 2.59 us
   * - tt, passives low
     - 1.21 %
     - 10.16 %
     - 8.43 % (over 8 %, listed)
     - 77.2 uA
     - 1.50 us

Before the change the review gave zac at 10 MHz as 10.3, 10.6, 7.4 and
7.3 % at the first four crossings.

Supply current with mismatch (``signoff sim`` of the iq bench with 30
fixed-seed samples at tt, extracted core of commit 3a16fd2, through a
temporary configuration with a 30-sample row): nominal 3.879 mA, samples
3.653 to 4.083 mA, mean 3.873 mA, sigma 0.118 mA, mean + 3 sigma 4.23 mA,
5 of 30 samples above 4 mA. The nominal row is met; the spread is review
case J7, open in ``signoff/pending``.

Noise, supply current, headroom and steps
-----------------------------------------

The change of the tail replica (1:11), the X-charge capacitors on the fold
diodes, the Y-side pole, the n-side class-AB replica at 1:10, the wider
pfet fold and the A-side cascodes, before and after, from the CI runs of
commits a131ada and 5cd98a6 (extracted core, ``signoff run``; the second
took 9 minutes 11 seconds on 8 cores). The noise and step rows are new, so
their "before" figures are from ``signoff sim signoff/alconvey.toml noise``
and ``step`` on the schematics of commit b317517 (the circuit of a131ada).

.. list-table::
   :header-rows: 1

   * - Row
     - Before (ss_cold, tt, ff_hot)
     - After (ss_cold, tt, ff_hot)
   * - zx at 10 MHz
     - 11.1, 15.8, 20.9 ohm
     - 11.8, 15.5, 19.3 ohm
   * - bandwidth
     - 311, 230, 174 MHz
     - 69.1, 74.6, 78.8 MHz
   * - phase margin, 3 pF and 10 pF
     - 65.8, 65.7, 62.7 deg; 52.0, 49.1, 49.4 deg
     - 64.5, 65.8, 62.3 deg; 47.0, 49.7, 48.4 deg
   * - step_10p (schematic before)
     - 36.2, 36.9, 34.8 %
     - 2.9, 9.6, 18.7 %
   * - zac at 10 MHz
     - 8.39, 9.90, 11.39 %
     - 4.36, 4.78, 5.34 %
   * - zswing at 1.5 MHz
     - 5.43, 4.57, 6.07 %
     - 5.34, 4.07, 2.23 %
   * - zsine peak
     - 100.6, 77.1, 67.1 uA
     - 57.5, 56.8, 51.5 uA
   * - settling of the copy after EN
     - 2.99, 2.26, 2.49 us
     - 2.62, 2.29, 2.43 us
   * - noise at 1 MHz (schematic before)
     - 28.9, 32.7, 37.3 nV/rtHz
     - 15.1, 17.1, 19.5 nV/rtHz
   * - offset, mean -/+ 3 sigma
     - -8.41 to 8.66 mV (worst)
     - -5.48 to 6.57 mV (worst)
   * - zcopy, mean -/+ 3 sigma
     - -25.2 to 21.7 uA (worst)
     - -33.0 to 30.1 uA (worst)
   * - func, \|I_Z + I_X\|
     - 36.1 uA (ss_cold, worst)
     - 41.8, 8.6, 16.9 uA
   * - startup
     - 0.84 us (worst)
     - 0.80, 0.81, 0.88 us

The supply current at tt with 30 samples (project row iq_mismatch) is
3.730 mA mean, 0.055 mA sigma, 3.895 mA mean + 3 sigma in the CI run of
5cd98a6, against 3.873 mA, 0.118 mA and 4.23 mA before (5 of 30 samples
above 4 mA). At ff_hot, for the record, ``signoff sim signoff/alconvey.toml
iq --corner ff_hot --samples 30`` on the same commit gives 3.967 mA mean,
0.050 mA sigma, 4.116 mA mean + 3 sigma. The sigma against the size of the
n-side replica is in the design notes (Supply current with mismatch), from
``signoff sim signoff/alconvey.toml iq --corner tt --schematic --samples
30`` on the candidates in a separate clone.

The noise at 1 kHz, 100 kHz and integrated from 1 kHz to 10 MHz is 222,
236 and 258 nV/rtHz, 33.0, 35.7 and 39.4 nV/rtHz, and 42.9, 49.1 and
56.5 uV (ss_cold, tt, ff_hot, CI run of 5cd98a6); before, at tt on the
schematics, 458 nV/rtHz, 69.1 nV/rtHz and 89.8 uV. ``make crossings`` and
``make pmload`` on commit a89924f, whose circuit the CI run has, are in the
sections Crossings and Phase margin against load.

Phase margin against load
-------------------------

``make pmload`` on commit a89924f, 2026-12-25: the loop bench and the step
bench at each load (worst of Y at 0.8 and 1.1 V and I_X at -0.8, 0 and
+0.8 mA for the margin, of both edges and the three I_X for the 20 mV
step's overshoot), core extracted, 7 minutes on 3 cores. Each cell gives the
margin and the overshoot. The Y-side pole keeps the overshoot below what the
margin alone gives, while the lower output-stage current and Rz2 at 3 um
took the margin with 15 pF from 47.8, 43.1 and 42.7 deg (commit a131ada) to
41.4, 42.9 and 41.1 deg (ss_cold, tt, ff_hot). The sweep has no run between
10 and 15 pF, so it does not place the load at which 45 deg is lost.

.. list-table::
   :header-rows: 1

   * - Load at X
     - ss_cold
     - tt
     - ff_hot
   * - 3 pF
     - 64.5 deg, 1.2 %
     - 65.8 deg, 2.9 %
     - 62.3 deg, 7.4 %
   * - 5 pF
     - 57.5 deg, 1.3 %
     - 60.5 deg, 3.2 %
     - 57.9 deg, 9.3 %
   * - 7 pF
     - 52.4 deg, 1.8 %
     - 55.5 deg, 4.2 %
     - 53.8 deg, 12.7 %
   * - 10 pF
     - 47.0 deg, 2.9 %
     - 49.7 deg, 9.6 %
     - 48.4 deg, 18.7 %
   * - 15 pF
     - 41.4 deg, 9.9 %
     - 42.9 deg, 18.7 %
     - 41.1 deg, 27.4 %
   * - 20 pF
     - 38.0 deg, 16.0 %
     - 37.9 deg, 26.0 %
     - 35.3 deg, 34.6 %
   * - 30 pF
     - 34.4 deg, 25.0 %
     - 30.9 deg, 36.9 %
     - 26.9 deg, 45.3 %
   * - 40 pF
     - 33.0 deg, 31.4 %
     - 25.7 deg, 44.7 %
     - 21.1 deg, 53.1 %
   * - 50 pF
     - 32.2 deg, 36.7 %
     - 21.5 deg, 50.6 %
     - 16.9 deg, 58.9 %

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

``make crossings`` on commit a89924f, 2026-12-25 (8 minutes on 4 cores),
runs zx, bw, loop, offset, zcopy, startup, zac, zswing, zsine, noise and
step on the extracted core at six crossings of the ranges
(``crossings/alconvey_crossings.toml``), and the leaf schematics' device
rows at the four crossings that the CI corners miss
(``crossings/schematic_crossings.toml``). Every row is met except noise_1meg
at every crossing (pending) and zsine_10meg at ss 1.62 V 85 C (listed in
``signoff/pending``):

.. list-table::
   :header-rows: 1

   * - Corner
     - zx
     - bw
     - pm 3 pF, 10 pF
     - zac 10 MHz
     - zswing 1.5 MHz
     - zsine
     - step 10 pF
     - noise 1 MHz
   * - ss 1.62 V 85 C
     - 20.6 ohm
     - 70.4 MHz
     - 64.6, 49.5 deg
     - 6.47 %
     - 2.71 %
     - 82.6 uA (missed)
     - 14.1 %
     - 19.5 nV/rtHz
   * - ff 1.62 V 85 C
     - 20.9 ohm
     - 69.0 MHz
     - 64.7, 50.5 deg
     - 6.12 %
     - 3.95 %
     - 64.4 uA
     - 13.3 %
     - 19.2 nV/rtHz
   * - ff 1.98 V -40 C
     - 11.0 ohm
     - 77.7 MHz
     - 64.4, 47.6 deg
     - 3.38 %
     - 5.17 %
     - 39.3 uA
     - 5.3 %
     - 14.9 nV/rtHz
   * - tt -40 C
     - 11.2 ohm
     - 78.0 MHz
     - 63.3, 46.9 deg
     - 3.69 %
     - 4.42 %
     - 45.0 uA
     - 5.7 %
     - 15.1 nV/rtHz
   * - tt, passives high
     - 15.6 ohm
     - 66.5 MHz
     - 64.8, 48.3 deg
     - 4.96 %
     - 6.18 %
     - 58.7 uA
     - 5.6 %
     - 16.8 nV/rtHz
   * - tt, passives low
     - 15.7 ohm
     - 83.9 MHz
     - 62.1, 47.1 deg
     - 4.85 %
     - 1.49 %
     - 52.3 uA
     - 16.4 %
     - 17.6 nV/rtHz

Startup settles in 0.75 to 0.81 us, the systematic offset stays within
1.0 mV and I_Z + I_X without mismatch within 5.1 uA at every crossing. On
the leaf schematics the saturation row's worst point is 26.3, 11.1, 41.4 and
43.2 mV (ss 1.62 V 85 C, ff 1.62 V 85 C, ff 1.98 V -40 C, tt -40 C; Mb1c at
ff 1.62 V 85 C), the cascode headroom of Mic at least 37.6 mV, and the five
small loops keep 58.6 deg or more.

Earlier runs of the same target follow. Before the noise and step benches,
``make crossings`` ran zx, bw, loop, offset and zcopy without mismatch, and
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

The model bench (``signoff run signoff/alconvey.toml`` in the CI run of
commit a131ada, 2026-12-25) also runs the bandwidth, Z copy, zac and zswing
benches on the model and on the transistors, with the core extracted. Only
Z_X at 10 MHz is judged (row model_zx); the other figures are recorded here.
The model's Z copy has the mirrors' response fitted from the open-joint run
at 2, 5, 10 and 20 MHz (never from zac), the follower's error current at X
from its loop parameters, C_X from the open-joint run with A, B and XS held,
and C_XZ from the closed loop with X unloaded at 1 MHz (never from zswing).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - abs(Z_X) at 10 MHz, transistors / model
     - 11.12 / 10.27 ohm (-7.65 %)
     - 15.80 / 14.30 ohm (-9.48 %)
     - 20.89 / 18.77 ohm (-10.13 %)
   * - Y to X bandwidth, 3 pF and 1 kohm, transistors / model
     - 311.1 / 219.9 MHz
     - 229.7 / 191.9 MHz
     - 173.7 / 172.7 MHz
   * - Z copy gain -dI_Z/dI_X, transistors / model
     - 0.99920 / 0.99917
     - 0.99941 / 0.99947
     - 0.99921 / 0.99960
   * - zac error at 1.5 MHz, transistors / model
     - 1.28 / 0.85 %
     - 0.97 / 1.04 %
     - 1.47 / 1.23 %
   * - zac error at 10 MHz, transistors / model
     - 8.39 / 7.44 %
     - 9.90 / 8.36 %
     - 11.39 / 9.58 %
   * - zac copy lag at 10 MHz, transistors / model
     - 4.8 / 3.9 deg
     - 5.6 / 4.5 deg
     - 6.5 / 5.2 deg
   * - zswing error at 1.5 MHz, transistors / model
     - 5.43 / 6.37 %
     - 4.57 / 5.36 %
     - 6.07 / 7.44 %
   * - zswing error at 800 kHz, transistors / model
     - 9.14 / 3.40 %
     - 6.87 / 2.86 %
     - 6.09 / 3.97 %
   * - zswing error at 100 kHz, transistors / model
     - 3.13 / 0.43 %
     - 2.95 / 0.36 %
     - 2.59 / 0.50 %
   * - C_X, C_XZ
     - 4.75, 2.21 pF
     - 4.29, 1.95 pF
     - 3.86, 2.69 pF
   * - mirror response tz, tp1, tp2
     - 7.57 ns, 7.10 ns, 4.41 ns2
     - 6.77 ns, 6.28 ns, 3.41 ns2
     - 5.85 ns, 5.39 ns, 3.87 ns2

The largest misfit of the mirrors' response at the four fit frequencies is
0.47 % at tt. The model has no balance servo, so below 1 MHz it misses most
of the copy error with X swinging. With C_X its series inductance resonates
with the 3 pF load above 100 MHz, so its bandwidth reads low at tt and
ss_cold; it should not be used above a few tens of megahertz.

Stretch filter
--------------

The fifth-order Butterworth ladder from four conveyor models (filter bench,
CI run of commit a131ada, the model with C_X and C_XZ from the drawn core of
that commit) has its -3 dB point at 1.4993 MHz at tt, against 1.4999 MHz for
the ideal LC ladder of the same terminations. Its elements are prewarped on
a ladder of model conveyors (scale 1.169, floating capacitor 43.8 pF, loss
resistor 3.24 kohm). Before the model had C_X (CI run of commit 0ca979a) it
was 1.488 MHz, and with the model's flat copy (CI run of commit 4b1e937)
1.480 MHz. The row gates nothing. The design notes (section Stretch filter)
explain the design and why the first ladders, analysed before any was
simulated, fell short.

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
