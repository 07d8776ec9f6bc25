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
     - Not built yet: once ccii_core is drawn, zx and bw run on the
       extracted core at every corner, in its own analog configuration.
     - pending list
   * - R5
     - With VTREF open or at VSS in normal mode, a well tied to VTREF would
       forward-bias the switch drain and take about 0.8 mA from X.
     - major
     - The switch well is tied to the higher of VDD and VTREF while open.
     - project row zcopy_vtref_low (VTREF at 0 V)
   * - G1
     - The follower's bias balance moved with drain voltages: LVT sources
       near V_dsat behind L = 0.5 um cascodes gave -40 uA at X and 4.7 mV of
       offset at ff_hot without mismatch, and Mb1 was in triode there at
       I_X = -0.8 mA.
     - critical
     - Regular-Vt source and tail arrays (lower V_dsat, a quarter of the
       gds/I_D), and a servo that sets the balance at X. Schematic, no
       mismatch: I_Z + I_X within -7.2 to +8.4 uA, offset 0.95 mV worst.
     - rows zcopy, offset_systematic
   * - G2
     - The small replica pair set the Z error's spread (15.7 of 17.7 uA
       sigma at tt).
     - critical
     - Mb7 and Mf meet at a node joined to XS by a 350 ohm resistor, and a
       slow servo tops up Mb7 until no DC current crosses it, so the
       replica's error moves into the offset. 30 samples: the servo's
       offset over Rd is 3.1 uA sigma at tt and 3.8 uA at ff_hot, zcopy
       sigma 7.0 to 9.7 uA over the corners (17 before), offset sigma
       1.7 to 1.8 mV.
     - row zcopy with 30 samples at every corner
   * - G4
     - Mic's headroom at ss_cold, see R3.
     - major
     - See R3. Z_X at tt is 12.7 ohm against 12.3 before.
     - project row cascode_headroom
   * - G5 (follower)
     - Mir out of saturation at ff_hot with Y = 1.1 V.
     - major
     - The nfet_01v8 tail rail lifts vbt, and Mir keeps about 35 mV. Every
       follower device is saturated at Y 0.8 and 1.1 V and I_X of -0.8, 0
       and +0.8 mA at every corner, apart from the power-down switches and
       the start-up devices Msense and Mkn, which sit in triode once the
       rail is up. The least margin is Mb1c's 16 mV at ff_hot with
       I_X = -0.8 mA.
     - operating-point runs (not yet a row)
