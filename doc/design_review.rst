Design review of the architecture
=================================

The architecture was reviewed before any design work, by reading and hand analysis
against the kit's model files. The table keeps each finding with its failing
case, its severity, what was done, and the run that covers it. A second
reading of the architecture later added cases R1 to R5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Z_X and phase margin budgeted with the compensation capacitor alone.
       The error current charges all of C_AB (both Miller capacitors, the
       gates of Mo1, Mo2 and the Z copies), which gave 16 to 26 ohm at tt.
     - critical
     - Z_X bought with the follower's gm (Mi, Mf at about 10 mS), C_AB
       counted in full, nulling resistors on both Miller capacitors.
       Schematic at tt: 12.4 ohm.
     - rows zx, phase_margin, bandwidth
   * - F2
     - Mi runs at V_A - V_S while the diode Mf runs at its V_GS, so the pair's
       V_DS differ by -0.34 to +0.76 V over corners, which makes 3 to 15 mV of
       systematic offset.
     - critical
     - Identical cascodes Mic and Mfc on both devices, with a gate bias Vcg
       made from the tail node through a replica diode and a resistor, so
       both V_DS are held at about 0.2 V at every Y.
     - rows offset and offset_systematic (no mismatch), Y at 0.8, 0.95, 1.1 V
   * - F3
     - Fixed cascodes cannot hold the Z copies' drains at V_X at ss_cold
       (27 to 42 uA of error at 0.85 mA).
     - critical
     - Each copy drain is regulated to X by a small amplifier that drives
       its folding-mirror gate (ccii_zmirror); a Miller capacitor from the
       copy drain to those gates keeps each regulation loop near 70 deg.
     - rows zcopy at both ends of Y and Z, function
   * - F4
     - The LVT pfet copy pair Mo1:Mm1 matches three times worse than planned
       (10.89 mV um).
     - critical
     - Mo1 and Mm1 sized from the kit's coefficient for about 5 uA of sigma
       at 0.85 mA (288 um2 each); their gate capacitance is in C_AB.
     - rows zcopy (30 samples), zx
   * - F5
     - Plain mirrors for Mb1, Mb7 and Mb2 at unequal drain voltages put about
       17 uA of error straight into Z at I_X = 0.
     - major
     - Mb1 and Mb7 cascoded from one pfet rail, in one array of equal
       fingers; Mb2 and the B sink Mb3 are fingers of one long nfet rail.
       The plain rail lost 62 uA of tail current at Y = 0.8 V, so the tail
       now mirrors a replica at the tail's own V_DS, fed from the pfet
       array (7.5 to 9 uA of error left, no mismatch). With mismatch the
       error is still about 19 uA sigma, set by the small replica devices,
       and the row is open.
     - row zcopy at I_X = 0 with mismatch
   * - F6
     - A Monticelli class-AB stage with two-diode stacks on both sides does
       not fit 1.62 V at ss, -40 C.
     - critical
     - Each pair gate is set by a replica loop that stacks one V_GS and
       one saturated device per side. The gate is pulled by a resistor,
       not a current sink, so vabp can reach 20 mV at ss_cold. Mo1 idles
       at 0.49 mA at tt, -14% at ss_cold and +9% at ff_hot.
     - project row iq_output_stage (within 30% of tt), rows zx and
       phase_margin at ss_cold
   * - F7
     - An nfet or a standard pfet switch at VTREF is off at ss_cold.
     - major
     - Transmission gate with a wide LVT pfet whose well is switched to
       VTREF when closed. Switch alone: 26.6 ohm at tt, 44.2 ohm at ss_cold.
     - row test_gain (the bench prints ron_ohm)
   * - F8
     - Statistical rows had less margin than 30 samples resolve.
     - major
     - True sigma budgeted at (limit - systematic)/(3 x 1.26).
     - rows offset and zcopy; ``make mismatch`` (300 samples at tt, in the
       recorded runs): offset sigma 1.63 mV, Z error sigma 17 uA
   * - R1
     - The loop margin falls when X sinks current, because Mo2 is then
       driven only through the A-to-B link.
     - major
     - The loop bench runs I_X at -0.8, 0 and +0.8 mA and Y at 0.8 and 1.1 V
       and prints the lowest margin. Cc2 was enlarged to 2.4 pF for the
       sinking case.
     - row phase_margin
   * - R2
     - No bench showed the stability of the Z-mirror regulation loops.
     - major
     - Each regulation loop leaves ccii_zmirror through a port pair that
       ccii_core shorts, so a Tian probe can be inserted. The loop bench
       measures both regulation loops as well as the conveyor loop.
     - project rows zmirror_n_margin, zmirror_p_margin
   * - R3
     - Mi's headroom is worst at I_X = +0.8 mA at ss_cold, Y = 1.1 V.
     - major
     - Simulated there (zcopy bench, no mismatch): Mi stays saturated, but
       its cascode Mic was 31 mV short of its V_dsat. Mic and Mfc are now
       160 um wide and Rq drops about 0.12 V, which leaves Mic 34 mV at
       ss_cold and Mi at least 38 mV at ff_hot.
     - project row cascode_headroom, row function at ss_cold
   * - R4
     - Z_X and bandwidth can be met on the schematic alone.
     - major
     - ccii_core is drawn and every bench of the models configuration
       simulates it as extracted, so zx and bw are extracted rows at every
       corner. The core's own analog configuration checks DRC, LVS and
       zx_core.
     - rows zx, bandwidth; core configuration
   * - R5
     - With VTREF open or at VSS in normal mode, a well tied to VTREF would
       forward-bias the switch drain and take about 0.8 mA from X.
     - major
     - The switch well is tied to the higher of VDD and VTREF while open.
     - project row zcopy_vtref_low (VTREF at 0 V)

Review of the first cut
-----------------------

The landed first cut was read again device by device and simulated with
ammeters at the block ports, a threshold sensitivity sweep and what-if copies
of the netlists. Six faults were found. The fixes below are in the circuit,
and the figures come from ``signoff run signoff/alconvey.toml`` and
``signoff run signoff/schematic.toml`` on the schematics (run of commit
3f22394, 2026-12-24), unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - The follower's LVT pfet sources sat at V_dsat behind L = 0.5 um
       cascodes whose drains were hundreds of millivolts apart, and a x36.75
       replica multiplied the error: -40 uA of Z error and 4.7 mV of offset
       at ff_hot without mismatch, Mb1 in triode at I_X = -0.8 mA.
     - critical
     - Regular-V_T source and tail arrays on a local rail (lower V_dsat, a
       quarter of the gds/I_D), and a balance servo: Mb7 and Mf meet at a
       node D that joins XS through a 350 ohm resistor, and a slow amplifier
       tops up D until no DC current crosses it. Without mismatch (VTREF at
       0 V, the zcopy_vtref_low row) the Z
       error is -6.1 to +6.2 uA and the offset at most 1.04 mV over the
       corners.
     - rows zcopy_vtref_low, offset_systematic, zcopy; project row
       servo_margin (90.5 deg worst)
   * - G2
     - The small LVT replica pair Mbr/Mb2r set 15.7 of the 17.7 uA of Z
       error sigma at tt.
     - critical
     - The servo moves the replica's error into the offset instead of Z.
       With 30 samples the Z error is within -29.5 to +30.2 uA (mean +/- 3
       sigma) at every corner and point, and the offset within +/-5.7 mV.
       C_AB is unchanged.
     - row zcopy with 30 samples at every corner; ``make mismatch`` with
       300
   * - G3
     - Both class-AB bias stacks starved at ss_cold: Mo1 idled at 0.317 mA,
       the main loop had 40 deg and the nfet regulation loop of the Z
       mirror 37 deg.
     - critical
     - Each pair gate is set by a replica loop (a 1:40 copy of Mo1 or Mo2
       in series with a copy of its pair device, compared with an 11 uA
       reference) that drives the gate through a 200 kohm resistor, one
       V_GS and one saturated device per side. Mo1 idles at 0.49 mA at tt,
       -10% at ss_cold and +3% at ff_hot. Main loop 65.9 deg worst, Z-mirror
       loops 72.9 deg worst, replica loops 70.7 deg worst.
     - rows phase_margin; project rows iq_output_stage, zmirror_n_margin,
       zmirror_p_margin, classab_p_margin, classab_n_margin
   * - G4
     - The input cascode bias gave Mi the headroom that Mic needed (Mic
       33 mV short at ss_cold, Y = 1.1 V, I_X = +0.8 mA).
     - major
     - Mic and Mfc at 160 um (half the current density) and Rq at about
       0.12 V of drop. Mic keeps 26.6 mV at ss_cold.
     - project row cascode_headroom
   * - G5
     - Mm5/Mm6 at ff_hot (+9 uA at Z = 0.7 V), Mir, Mn and the bias mirrors
       M1, M4, M24 left saturation in normal operation.
     - major
     - Fold cascodes Mc5/Mc6 sized for 1.3 mA and the fold widened; Mir
       saturated by the regular-V_T tail rail; the IREF mirrors moved to
       regular-V_T devices under wider LVT cascodes. The class-AB pair
       devices Mn and Mp stay up to 100 mV inside triode at ss_cold,
       because A - B is only 38 to 89 mV there; this is written beside
       them. Every other analog device keeps at least 8.6 mV (Mb1c,
       ff_hot).
     - project row saturation (operating-point bench, every device of the
       core and bias except switches, MOS capacitors and the listed
       exceptions, Y, I_X and Z at both ends)
   * - G6
     - EN, TM0 and TM1 came from ideal DC sources in the benches.
     - minor
     - Every bench drives them from a 1 kohm source with 2 ns edges. This
       uncovered a start-up fault in the Z mirror (see the design notes),
       fixed with power-down clamps on the fold gates.
     - every bench deck; row function at every corner with EN rising at
       t = 0

Review of the finished specification
------------------------------------

The landed IP was run again from a clean clone, as a new user would, and
the extracted core was simulated with changed loads and conditions. Three
faults that CI did not show were found. The figures below come from the CI
run of commit 0ca979a (``.ci/run`` on a clean clone with an empty HOME,
2026-12-24) unless the line says otherwise; ``doc/records.rst`` holds the
runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - On a machine whose python3 is Debian's, externally managed and
       without pytest, ``.ci/run`` stopped at ``pip install`` before any
       test, and nothing installed numpy and matplotlib for the plots.
       ``make tt`` without FLOW_HOME stopped with "FLOW_HOME is not set".
     - critical
     - ``.ci/run`` installs python3-pytest, python3-numpy and
       python3-matplotlib from Debian's packages when python3 cannot import
       them, and puts Debian's python3 first on PATH when another
       interpreter is ahead of it; no pip. The Makefile gives PDK_ROOT, PDK
       and FLOW_HOME the defaults of ``.ci/run`` and exports them, and a
       home folder under build/ when the shell has none: with only PATH
       set, xschem stopped at once and Magic looked for the kit under the
       home folder.
     - ``.ci/run`` on a clean clone with an empty HOME, and ``make tt`` on a
       clean clone with only PATH set (records, Fresh machine)
   * - H2
     - The loop bench with 10 pF at X gave 56.2, 53.6 and 51.9 deg at
       ss_cold, tt and ff_hot, and 30 pF gave 33.7 deg at tt, while the
       datasheet stated 3 pF only.
     - major
     - The load at X is a parameter of the loop bench (3 pF by default).
       The project row phase_margin_10p holds 45 deg with 10 pF at every
       corner: 53.1 deg worst (ff_hot) with the new Z path. The datasheet
       gives the margin against 3 to 50 pF at three corners (``make
       pmload``): 46.4 deg with 15 pF at ff_hot, the worst corner.
     - project row phase_margin_10p; ``make pmload``
   * - H3
     - The Z copy's vector error at 10 MHz was 17.2, 19.9 and 24.0 % at
       ss_cold, tt and ff_hot (zac bench, run of commit 887d605), because
       the fold gates waited on the 10 uA regulation amplifiers; the model's
       copy was flat in frequency.
     - critical
     - Mm2/Mm3 as 360/1 um regular-Vt pfets (3.4 times less gate at the same
       Vt sigma), the regulation amplifiers at 40 uA tails with Cn at
       3.9 pF: 7.23, 8.67 and 10.0 % (ss_cold, tt, ff_hot), error at 1.5 MHz
       1.38 % worst, zmirror margins 53.6 and 56.2 deg, zcopy 27.9 uA worst,
       supply current 3.819 mA at tt. Not met at tt and ff_hot after three
       recorded attempts: about 6 to 9 % is the follower's error current,
       which reaches X through Rd and never the mirrors (design notes, Z copy
       lagging at 10 MHz). The row stays pending with these figures. The
       model has the mirrors' response, fitted from the open-joint run, and
       the follower's current at X: 8.24 % against 8.67 % at tt.
     - project rows zac_1m5 (met) and zac_10meg (pending); model bench
       figures model_zac_* beside transistor_zac_*

Review of the Z-path change
---------------------------

The landed core was simulated again with ammeters and with X moving as a
circuit moves it: driven by Y into resistive loads, and under a full-scale
10 MHz sine. The figures of the fixes to J1, J3, J5 and J8 are from the
extracted core of commit 3a16fd2 at tt, ss_cold and ff_hot (``signoff
sim``), and those to J2, J4, J7 and J9, with the later figures of J1 and
J3, from the core drawn for the next change (the records, section Noise,
supply current, headroom and steps), unless the line says otherwise. Case
J6 waits for the test loads to be drawn and is listed in
``signoff/pending``, as is the unmet noise row of J9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - J1
     - The follower's error current leaves D through Rd into XS and so
       reaches X without passing Mo1 or Mo2: +1.3+10.1j % of I_X at tt and
       +2.2+12.0j % at ff_hot (zac's conditions). zac at 10 MHz gave 8.67,
       7.23 and 10.0 % against 8 %.
     - critical
     - Mo1's gate behind Ro1 (186 ohm), so its copy Mm1 sees A earlier and
       copies the follower's share back in; a larger Ro1 costs the loop
       too much with 10 pF at X (35 deg at 400 ohm). The regulation
       amplifiers at half size (loop margins 62 and 64 deg) and Mo2/Mm4
       centred (J5). The Mo2 path's in-phase over-copy was not taken out:
       smaller Cpa/Cpb lowered it but cost the pfet loop its margin and the
       sense node capacitance that cancels part of X's charge (design
       notes). Not met: 9.90, 8.39 and 11.39 % with the X-charge
       replica of J8, which loads the fold outputs. Three recorded
       attempts (design notes, Follower's error current into Z). Met
       later, when the tail replica of J9 stopped the tail current from
       leaving through Rd and the X-charge capacitors moved to the fold
       diodes: 4.78, 4.36 and 5.34 %.
     - project row zac_10meg (met), zac_1m5 (met), phase_margin_10p
   * - J3
     - A 10 MHz sine of +/-0.82 mA at X left a one-sided peak |I_Z + I_X|
       of 110 to 146 uA; the copy settled slowly after enable.
     - major
     - The X-charge replica of J8 follows X at full swing and takes the
       peak to 77, 101 and 67 uA. What is left is in phase: the follower's
       tail current moves with Y at 10 MHz and leaves through Rd, and the
       class-AB stage rectifies the rest (design notes). The faster tail
       replica of J9 took the tail's share out: 56.8, 57.5 and 51.5 uA
       later. The copy settles within 5 uA in 2.29, 2.62 and 2.43 us after
       EN.
     - project row zsine_10meg (met); settling in the records and the
       datasheet
   * - J5
     - Mo2 and Mm4 were one row of 18 fingers with odd counts, centroids
       2.06 um apart and no dummies.
     - major
     - Eight fingers each, drawn ABBA with a VSS dummy at each end like
       Mo1/Mm1; A and B drawn shorter (424 to 301 fF and 172 to 114 fF of
       wiring).
     - layout, LVS of the core (signoff/core.toml)
   * - J8
     - The copy carried the current that charges the X node itself:
       20.0, 21.6 and 20.5 % at 1.5 MHz with X into 3.3 kohm.
     - critical
     - A follower of X (Mxb on a 40 uA sink) drives 3.5 pF into each fold
       output, so the X node's charge reaches Z from the supply and cancels
       there. Replicas on the sense nodes were tried first and cost the
       10 MHz copy more. The balance servo gets a second pole near 0.4 MHz,
       so it no longer answers the swing in phase. 4.57, 5.43 and 6.07 %.
       The model has C_X and the copy's share C_XZ. With the faster tail
       replica of J9 the capacitors moved to the fold diodes (1.3 pF each):
       5.34, 4.07 and 2.23 %.
     - project row zswing_1m5 (met); model bench figures model_zswing_*
   * - J2
     - At ff, 1.62 V, 85 C the pfet fold cascodes Mc3 and Mc2 were 47.5 and
       44.4 mV out of saturation, 9 of 12 bias points below zero, and the
       A-side cascode Mb1c was 41.6 mV out behind them with X sinking
       0.8 mA. No run at the crossings showed it.
     - major
     - Mm2/Mm3 at 720/0.7 (V_dsat 0.14 to 0.18 V) and MB1 at 7.5/2, which
       re-centres pc_bias; every fold device keeps 58 mV or more. Mb1c,
       Mb7c and Mbrc one and a half times wider and vbpc 60 mV higher
       (R1 6.2 kohm) share the room between Mb1 and Mb1c: 11.1 mV at the
       worst point. About 50 mV there would need Mb1 wider.
     - project row saturation at the seven corners (``make crossings``,
       crossings/schematic_crossings.toml)
   * - J4
     - A 20 mV step at Y into 10 pF overshot 37 % at tt (4.0 dB of
       closed-loop peaking) with 48 deg of loop margin.
     - major
     - The Y path has a zero near 150 to 250 MHz: Y moves the tail node, and
       Mf's current reaches X through Rd beside the output stage. Ryg
       (223 ohm) and Cyg (8 pF MOS capacitor) put a pole on Mi's gate and
       keep it grounded at high frequency; Ro1 at 93 ohm and Rz2 at 3 um
       for the margin. 9.6, 2.9 and 18.7 %; the bandwidth falls to 69 to
       79 MHz (60 MHz limit). Three recorded attempts (design notes, Steps
       into 10 pF).
     - project row step_10p (met), ``make pmload`` (overshoot against load)
   * - J7
     - The supply current with 30 mismatch samples at tt had a mean of
       3.82 to 3.87 mA and 3 to 5 samples above 4 mA.
     - critical
     - The n-side class-AB replica at 1:10 with L = 2 um mirrors, which
       halves the sigma (0.128 to 0.059 mA), and Mrn at 38 um and the X
       buffer at 30 uA to pay for the tail replica of J9.
     - project row iq_mismatch (30 samples, mean + 3 sigma, tt)
   * - J9
     - The tail replica set the noise floor: 32.7 nV/rtHz at 1 MHz referred
       to Y, 87 % of it from Mb2r mirrored 44 times.
     - major
     - The replica at 1:11 (120 uA): 17.1, 15.1 and 19.5 nV/rtHz, Mb2r still
       80 %. A filter on the tail gates stops the tail from following Y, and
       10 nV/rtHz would need a 1:3 replica (about 440 uA). Three recorded
       attempts (design notes, Tail replica and the noise floor); the row
       stays pending. The faster replica also met zac_10meg and
       zsine_10meg (J1, J3).
     - project row noise_1meg (pending), noise bench figures at 1 kHz and
       100 kHz, the noise curve in the datasheet
   * - D1
     - The datasheet gave Y as 0.19 pF, omitted the source at Y for
       bandwidth and the capacitance on IREF for start-up, and interpolated
       45 deg to 11.8 pF.
     - major
     - Corrected to the runs' conditions.
     - datasheet Pins, Operating conditions
