Design notes
============

Each failure met while designing, with its cause and the fix. Figures are
from ngspice runs of the cell or of the whole conveyor at the corner named,
on the schematics.

Follower and output stage
-------------------------

Tail and bias devices without a model
   A 1310 um wide nfet_01v8_lvt stopped ngspice with "could not find a valid
   modelname". The kit's bins end at W = 1010 um. Mb2, Mb1 and Mb7 are now
   two equal instances each, which also suits the common array.

Power-down clamp without a model
   pfet_01v8_lvt has no bin below L = 0.35 um, so the A clamp Mca is drawn
   at L = 0.35 um.

Low follower gm
   The first pair (W = 160 um, L = 0.5 um) ran in strong inversion at
   gm/I_D = 9.4 and gave 5.9 mS and a Z_X of 25.6 ohm at 10 MHz (tt). At
   W = 320 um, L = 0.35 um it gives 10.2 mS and about 11 ohm, and the larger
   area also lowers the offset's sigma.

Input pair near triode
   With the first 2 um Rq the cascode bias left only 75 mV across Mi and Mf,
   so the pair sat at the triode edge and Z_X at low frequency was 1.5 ohm.
   Rq was lengthened to 7 um (about 0.2 V at 20 uA), which brought the low
   frequency Z_X to 0.5 ohm.

Loop margin while X sinks current
   At I_X = -0.8 mA the first compensation (two equal 0.8 pF Miller
   capacitors) left 24 deg of margin, because Mo1 is nearly off and the
   signal reaches Mo2 only through the A-to-B link. A larger capacitor at B
   (2.4 pF) with 8 um nulling resistors brought the worst case to 54 deg at
   tt, while the margin at I_X = 0 stays near 70 deg.

Tail current lost at low Y
   With the tail Mb2 on the plain vbn rail, I_Z + I_X was 75 uA at Y = 0.8 V
   and 9 uA at Y = 1.1 V (tt, no mismatch). The tail node sits at 0.19 V at
   Y = 0.8 V against the 0.56 V of the rail's diode, and Mb2 lost 62 uA.
   That current is taken from Mf, and the difference to Mb7 flows out of X.
   The tail now mirrors a replica branch (Mbr, Mir, Mb2r) whose input device
   has its gate on Y, so the replica tail sits at the same V_DS as Mb2, and
   the replica current comes from the same pfet array as Mb1 and Mb7. The
   error is now 7.5 to 9 uA over the Y range. The first replica used 20 um
   fingers against the array's 10 um and left 15 uA; equal fingers fixed it.

Bias ratio mismatch reaches Z
   With mismatch, I_Z + I_X at I_X = 0 still spreads by about 19 uA (sigma,
   tt). The balance at X needs I(Mb1) + I(Mb7) to equal the tail plus the B
   sink, and the small replica devices set that ratio (Mbr and Mb2r have 160
   and 80 um2). A follower with a mirror load (Mf's drain into a pfet mirror
   that returns its current to A, XS a gate only) removes the term exactly
   and brought the nominal error below 1 uA, but the loop lost its margin
   (-35 to +25 deg at tt over the compensations tried), because X no longer
   sees the damping of the Mf diode and the gm into A doubles. The diode
   follower was kept, and the balance servo below took over this term.

Bias balance moved with drain voltages
   The first source arrays were LVT pfets 0 to 50 mV above V_dsat (gds/I_D
   0.45 to 0.65 /V), and their L = 0.5 um cascodes passed 10 to 30 mV of
   drain swing to the sources. I_Z + I_X at I_X = 0 was -23 to -30 uA at
   ff_hot (-40 uA worst), the offset there 4.7 mV, and Mb1 was in triode at
   ff_hot with I_X = -0.8 mA. A pfet_01v8 unit (10/2 um at 5 uA) has 20 to
   55 mV less V_dsat and about a quarter of the gds/I_D (0.085 against
   0.29 /V at tt), so Mb1, Mb7, Mbc and Mbr are regular-Vt now, on their own
   rail vbpr, which Mpd sets from one vbn unit and Mkick pulls down at
   start-up. The tail, the B sink and Mb2r are nfet_01v8, which lifts vbt by
   about 0.11 V and keeps Mir saturated at ff_hot with Y = 1.1 V.

Series-unit balance references
   A reference of series rows of array units (7 rows of 7 pfet units, 10 rows
   of 5 tail units) has the area for 0.2 mV of V_T match at 5 uA, but in the
   kit's models a stack does not carry its ideal share of a unit's current.
   Against one unit the nfet stack carried 0.873, 0.903 and 0.860 of it at
   tt, ss_cold and ff_hot, and the pfet stack 0.953, 0.929 and 0.968, so the
   tail's ratio to the sources moved by 5% over corners (-123 to -171 uA at
   X, tt). The stacks were dropped.

Balance servo
   A ratio mirror whose reference matches its array within 0.14 mV (nfet)
   needs that area at the array's own density, which is hundreds of uA for
   a 1.3 mA tail. Instead, Mb7's current now meets Mf's at node D, which
   joins XS through Rd, and a slow servo (Msa, Msb, Mservo, Cs) tops Mb7 up
   until no DC current crosses Rd. What reaches X at I_X = 0 is then the
   servo's input offset over Rd, whatever the replica's error, and that
   error moves into the offset instead (I(Mf) - I(Mi) over gm). Mservo
   carries about 50 uA and Mb7 gave up 10 units for it. In 30 samples the
   voltage across Rd has a sigma of 1.07 mV at tt and 1.12 mV at ff_hot,
   which is 3.1 and 3.8 uA at X, and zcopy's sigma is 7.0 to 9.7 uA over
   the three corners against 17 uA before.

Sense resistor against loop margin
   Rd sits in Mf's diode path. At 5 kohm with 1 pF across it, the main loop
   fell to 45.5 deg at tt and 26.2 deg at ss_cold, and 6 pF only brought
   ss_cold back to 40 deg. With D shorted to XS the margins were 55 and
   46 deg. At about 350 ohm (2 by 1 um) they are 56.9 and 39.7 deg, so the
   servo's offset must stay near 1 mV: the input pair has 80 um2 per device
   and the pfet load is degenerated by about 60 kohm. With a current
   injected at D, the servo's loop gain is about 25 at 1 kHz and its
   sensitivity peaks at 1.08 to 1.12 near 4 MHz at the three corners.

Input cascode headroom
   At ss_cold, Y = 1.1 V, I_X = +0.8 mA, A sits at 0.66 V and Mic was 31 mV
   into triode while Mi had 90 mV to spare. Rq at 4.5 um (about 0.11 V)
   gave Mic 25 mV, but it left Mi and Mf only 9 to 13 mV at ff_hot and
   cost 1.6 ohm of Z_X at tt. Mic and Mfc are now 160 um wide (half the
   current density) with Rq at 12 um on 10 uA: Mic keeps 34 mV at ss_cold,
   Mi and Mf at least 31 mV at ff_hot. Z_X at tt was 13.1 ohm against 12.3
   with the L = 2 um tail, and is 12.7 ohm with the present one.

Narrow rail sink
   Mrail at W = 5 um carried 4.80 uA against 10.32 uA at 10 um, and Ib fell
   by 7%. It stays at one 10 um finger.

Balance error at 1 MHz
   With the servo in place and the tail at L = 2 um, the whole circuit at
   1 MHz missed the function row at ss_cold (64.5 uA against 46.6 uA for the
   first cut, 41.0 uA at tt). The error peaks while X sinks current just
   after Y's low peak. The tail's V_DS follows Y, and vbt's replica loop
   must move the tail's gate as fast. The error tracked that loop's speed:
   49.7 uA with the replica at 40 uA and 33.7 uA at 60 uA, and 65.8 uA with
   a wider, slower tail. A much slower servo took it only to 56 uA, and a
   30 ohm Rd to 62 uA. The tail arrays at L = 1 um (same W/L) have a quarter
   of the gate on vbt, and the error is now 10.3, 16.5 and 10.6 uA at tt,
   ss_cold and ff_hot, with Mb2 still 37 mV above V_dsat at ss_cold and
   Y = 0.8 V.

Class-AB bias stacks at ss cold
   The Monticelli stacks (two diodes and a source per side) needed 1.57 of
   1.62 V on the pfet side at ss_cold. Its source fell into triode, vabp
   sat at 49 mV, and Mo1 idled at 0.317 mA against 0.523 mA at tt. When X
   sank 0.8 mA, Mo1 was nearly off, the main loop kept 40 deg and the
   nfet-fold regulation loop 37 deg. Each pair gate now comes from a
   replica loop. The replica (Mo1r with Mpr, Mo2r with Mnr) stacks one
   V_GS and one saturated device, its current is compared with an 11 uA
   reference in diode mirrors, and twice the difference flows through a
   200 kohm resistor that sets the gate. A resistor pulls vabp down
   because vabp must reach about 20 mV at ss_cold, where no current sink
   stays saturated. Mo1 now idles at 0.49 mA at tt, 0.42 mA at ss_cold
   and 0.53 mA at ff_hot.

Replica loop with two high-impedance nodes
   The first replica loop took its error at Mpr's drain (gain about 85)
   and drove the resistor through a common-source stage, which gave a
   second high-impedance node. About 9 pF would have been needed at the
   error node, and with 0.85 pF the main loop's margin fell to 20 deg at
   tt. The error is now taken in diode mirrors, so the gate node is the
   loop's only high-impedance node. Its 1.9 pF MOS capacitor sets the
   dominant pole and holds the gate at AC ground. An AC break at the Mpr
   and Mnr gates gives 70 to 90 deg at tt, ss_cold and ff_hot.

Size of Mp against the two loops
   Mp sets how much of the link current reaches B at high frequency and
   how far Mo1 falls while X sinks. At 88/0.5 um, Mo1 kept 0.1 mA, but the
   main loop crossed at 240 MHz and kept 33 deg at ss_cold. At 20/1 um the
   main loop had 54 deg, but Mo1 fell to 3 uA and the nfet-fold
   regulation loop of the Z mirror to -76 deg, since Mm1 copies Mo1. At
   44/0.5 um Mo1 keeps about 90 uA at ss_cold and the fold loop 75 deg.

Nulling resistor at B
   With Mp at 44/0.5 um and the 1.8 kohm Rz2, the main loop kept 36 to
   38 deg at ss_cold while X sinks 0.8 mA. At 0.45 kohm the worst case is
   66 to 72 deg over the three corners. A single 1.2 pF Cc2 unit instead
   lowered Z_X by only 4% at tt and left 50.5 deg, so both units stay.

Gate capacitor tied to A
   Tying the replica loop's capacitor between vabp and A, so that Mp's
   gate follows A at high frequency, cut the A-to-B link there. While X
   sank current the main loop then crossed at 43 MHz with 1 to 25 deg.

Pair headroom at ss cold
   At ss_cold, V_SG(Mo1) + V_GS(Mo2) is 1.53 V at 0.42 mA, so A - B is
   90 mV at I_X = 0 and both pair devices sit about 10 mV short of
   saturation. With I_X = +0.8 mA, A - B is 40 mV and Mn is 100 mV short,
   and with I_X = -0.8 mA Mp is 40 mV short. Mn at 80/0.5 um with Mp at
   60/0.5 um gained only 10 to 20 mV. Saturation at I_X = 0 needs about
   0.3 mA at ss_cold, which is outside the 30% window around tt, so these
   stay as exceptions noted beside the devices.

Side effects on the follower rows
   The higher quiescent current at ss_cold keeps Mo2 near 0.17 mA while X
   sources 0.8 mA, so A sits 7 mV lower there and the input cascode Mic
   loses 6 mV (cascode_headroom at -38 mV). At ff_hot with I_X = -0.8 mA, A
   sits 12 mV higher and the nominal I_Z + I_X moves from -39.6 to
   -41.5 uA, because Mb1 is deeper in triode. Mpr at 12/0.5 um would
   recover it (-37.1 uA), but vabp would then sit only 9 mV above VSS at
   ss_cold, inside the replica's 3-sigma mismatch. The class-AB devices
   themselves add at most 0.22 uA (rss of one-sigma V_T shifts, tt) to the
   Z error.

Power-down and re-enable
   In power-down, Mup and Mun hold the pair gates at the rails and the
   resistors are switched off, so Mp and Mn stay off between the A and B
   clamps. The startup bench's power-down supply current is 26, 23 and
   33 uA at tt, ss_cold and ff_hot, against 85 uA, 2.86 mA and 58 uA with
   the Monticelli stacks. Re-enable now settles in 0.44, 0.83 and 0.28 us
   (0.19, 0.19 and 0.23 us before), because vabp and vabn return through
   the 200 kohm resistors onto 1.9 pF.

Test path
---------

EN and en are one node
   SPICE folds case, so a net called en beside the EN pin shorts the
   buffered enable to the pin. The buffered enable is called enable in
   ccii_mode and in alconvey.

Pull-down model failure at ss cold
   nfet_01v8 at W = 0.42 um, L = 20 um stops ngspice at ss and -40 C with
   "Pclm not positive". The TM pull-downs use W = 0.5 um.

Well switches leaking at ff_hot
   At L = 0.35 um the well devices of the test switch drew 1.45 uA from VDD
   into VTREF held at 0 V, and an open VTREF floated to 1.75 V. At L = 1 um
   the current is 19 nA and the open-VTREF leakage 5 nA.

Switch leakage with the supply off
   With VDD at 0 V and VTREF driven to 0.95 V, the open 320 um LVT switch
   leaks up to 33 uA at ff_hot, because without a supply its gate cannot rise
   above VTREF. Series switches would fix it at about twice the on
   resistance. It is not fixed.

Z mirrors
---------

Fold cascodes at the triode edge
   On vbpc, the Z-side pfet cascodes left Mm2 and Mm3 at V_SD = 0.236 V
   against a V_dsat of 0.228 V at 0.85 mA, and the Z output resistance fell
   to about 30 kohm (-8 to +15 uA of error at -0.8 mA). A local cascode bias
   (MB1 to MB3) gives them 0.34 V, and the error is -2 to +5 uA.

Fold mirror in triode at ff_hot
   With X sourcing 0.8 mA, the Z copy Mm1 carries about 1.3 mA, and at ff_hot
   the nfet fold Mm5/Mm6 (200/1 um) kept 0.21 V of V_DS against a V_dsat of
   0.243 V, because its cascodes Mc5/Mc6 were sized for 0.85 mA. The Z
   output conductance rose to 26 uS. The cascodes went to 600/0.5 um and the
   fold to 240/1 um, which leaves 11 mV in hand there (operating-point bench,
   schematic). The extra capacitance at sense_p and at the fold gates cost
   the nfet regulation loop about 7 deg at ss_cold.

Z error after enable
   Once the benches drove EN through a real edge with the supply already up,
   the whole circuit at ff_hot still had 1.84 mA of Z error 2 us after
   enable. While disabled, the pfet fold gate rp_gate floated near 0 V, so
   Mm3 came up fully on, and the 10 uA regulation amplifier needed about
   2.5 us to slew the 20 pF of fold gates up to 1.45 V. Power-down clamps now
   hold rp_gate at VDD and rn_gate at VSS, so both folds start off and Z
   floats while disabled. The error at 2 us is 42.6 uA (func, ff_hot).

Regulation loop margin
   Growing Mm2 and Mm3 to 800/1.5 um for matching dropped the pfet loop's
   margin to 52 deg at +0.8 mA. Its Miller capacitor was raised from 1.8 to
   3.55 pF, which restored 66 deg. (Mm2 and Mm3 are now 360/1 um regular-Vt
   pfets; see the Z copy at 10 MHz.)

Z copy lagging at 10 MHz
   The review's bench of the copy over frequency (zac, whole conveyor, core
   extracted) gave a vector error |I_Z/I_X + 1| at 10 MHz of 19.9, 17.2 and
   24.0 % at tt, ss_cold and ff_hot, against a project limit of 8 %. With
   ammeters in the schematic core at tt, it has two shares. The mirrors:
   the fold gates wait on the 10 uA regulation amplifiers, which cost
   12.5 % at I_X = -0.8 mA. The other share never reaches the mirrors:
   the follower's error current leaves D through Rd into XS and so into
   the X pin, 5.8 to 8.5 % of I_X in quadrature at tt and up to 10 % at
   ff_hot. It is the current that charges the gates at A and B, so its ratio
   to the output current is about omega C_AB / g_mo (6.05 pF and 4.87 mS in
   the model's fit at tt, 7.8 % at 10 MHz), an f/f_T of the output stage.

   Attempt 1: Mm2 and Mm3 from 800/1.5 um LVT to 360/1 um regular-Vt
   pfets, the same Vt sigma with 3.4 times less gate on rp_gate. Schematic
   core: 10.96, 9.78 and 12.77 %.

   Attempt 2: attempt 1 with both regulation amplifiers four times wider
   (40 uA tails, every branch scaled), and Cn from 30 to 44 um (3.9 pF),
   because at 30 um the nfet loop kept only 41.5 deg at ff_hot. Schematic
   core: 6.65, 5.51 and 7.93 %; extracted core: 8.67, 7.23 and 10.01 %. The
   regulation loops keep 53.6 and 56.2 deg, zcopy's worst mean +/- 3 sigma
   is 27.9 uA, and the supply current at tt is 3.819 mA. This is the design.
   Cn at 36 to 50 um, Cpa/Cpb at 25 to 35 um, and 300 ohm to 3 kohm in
   series with them gave 6.5 to 8.2 % at ff_hot on the schematic, none
   better; 3 kohm made the loops unstable.

   Attempt 3: Rd split into two 700 ohm halves, one to XS and one to
   sense_p, so that the mirrors would carry half of the follower's current
   and the pin the other half. Above the regulation loop's crossover sense_p
   is not held: it moved 46 to 89 V/A against X's 10 to 13, so the second
   half carried the wrong current and the error rose to 19.4, 12.2 and
   25.7 % (schematic, on attempt 2 with 30 uA tails). Dropped. Ideal copies
   of the Miller capacitor currents into the sense nodes moved the error by
   -0.1 to +3.6 %: those currents are not the missing share, and real
   copies (Rz and Cc units from A and B into the sense nodes) on the first
   Z path raised the error to 37.7 % at tt, because they load sense nodes
   that are not held at 10 MHz.

   The row zac_10meg stays pending at the best figures of attempt 2. Below
   8 % at ff_hot needs the output stage's gate charge cut (shorter Mo1, Mo2
   and their copies, which spends the zcopy mismatch budget) or an active
   copy of the follower's error current into Z, which changes the
   follower's loop.

Where the copy error comes from
   With ammeters in the schematic core (tt, I_X = 0), the copy error splits
   into what the output stage supplies but the pin never sees, and what the
   folds add. In zac at 10 MHz the follower draws -1.0-8.2j % of I_X from
   XS through Rd, the Miller capacitors +0.7+1.9j % (their current returns
   through the follower, so the two partly cancel), and the nfet fold
   over-copies +2.4+1.5j %. With Y driven and X into 3.3 kohm at 1.5 MHz
   (zswing), the follower draws +23j % and the Miller capacitors +11j %,
   while the sense nodes' own capacitance (Cn, Cpa/Cpb, the copies' drains)
   already takes -22.5j % back out of the copy; the net is -6.1+13.7j %.
   The real part there is the balance servo, which still answers at
   1.5 MHz: it pushes 4.2 % (tt) and 6.2 % (ss_cold) of I_X into D in phase,
   and that current leaves through Rd into X. Under the 10 MHz sine of zsine
   the X swing and the follower's lag nearly cancel in quadrature, and what
   is left is in phase (+6.2 % of the fundamental at tt): the tail node S
   moves with Y, and the tail current changes by 6+7j % of I_X at 10 MHz
   because the replica that holds it constant (vbt) tracks only to a few
   MHz. That change can only come out of Mf, so it crosses Rd into X.

X-node charge in the copy
   The copy carried the current that charges the X node itself (the
   Miller capacitors, the output drains, the amplifiers' inputs, the test
   load, wiring). A capacitor on X cannot take it back out, because its own
   current comes from the output stage and is copied too. Three ways were
   tried, the last on the extracted core with the other changes of this
   section in place (zac at 10 MHz, zswing at 1.5 MHz, zsine positive peak;
   tt, ss_cold, ff_hot):

   Sense-node replicas: two MIM units on each of sense_p and sense_n to
   VSS, which the regulation loops hold at V_X, so the copies charge them
   as Mo1 and Mo2 charge X. 22.6 um units gave 8.01/7.81/9.12 %,
   9.86/10.74/11.62 % and 124/140/112 uA; 0.87 pF more a node took zswing
   to 4.76/5.93/6.23 % but zac to 8.61/8.89/9.63 % and zsine to
   130/143/123 uA. Above the loops' crossover the sense nodes are not held,
   so the replicas take part of the copy at 10 MHz, and the loops' lag on
   the replica current leaves a real error of 1 to 4 % at 1.5 MHz.

   Capacitors from the regulation amplifiers' tails (which follow X) into
   the fold outputs: no loop in the way, but they load the tails, and zac
   at 10 MHz rose from 7.1 to 8.3 % at tt (schematic).

   C_X itself is 4.29, 4.75 and 3.86 pF (tt, ss_cold, ff_hot; the model
   bench's open-joint run on the drawn core). The Miller capacitors Cc1 and
   Cc2 (about 3.5 pF of MIM) move with the capacitor corner, the output
   drains, Mf's gate and the amplifiers' inputs with the process corner, and
   the wiring (about 0.5 pF) with the capacitor corner. The replica units
   are MIM, so they track the Miller share and not the rest. The crossing
   at tt with low passives leaves 8.43 % in zswing against 4.57 % at tt;
   low resistors also raise the servo's second pole (Rsf), and which of the
   two sets that figure was not isolated.

   A follower of X (Mxb, 10/0.5 um LVT on a 40 uA sink) driving 3.5 pF into
   each fold output (out_n, out_p): the charge comes from the supply, the
   fold outputs are cascode sources with no loop behind them, and zac with
   X held sees nothing but the extra load on those nodes.
   9.92/8.60/11.41 %, 4.85/5.69/6.42 % and 75/99/57 uA (ideal elements
   added to the extracted core). The 10 MHz copy loses 1.4 to 1.6 points,
   because 3.5 pF on a cascode source of about 120 ohm takes a share of the
   fold current, but the full-scale sine is cut by a third, because the
   replica follows X at 10 MHz and at full swing. This is the design: it
   meets zswing, and zsine at two corners, while zac_10meg misses with or
   without it.

Servo answering at 1.5 MHz
   The servo's in-phase current set a real error of -6 to -9 % at 1.5 MHz.
   A second pole (Rsf, 400 kohm of res_high_po, into Csf, 1 pF, ahead of
   Mservo's gate) with the integrator capacitor cut from 30 to 20 um keeps
   the servo's margin at 62.8 deg or more (zloop, schematic) and takes the follower's
   in-phase share at 1.5 MHz to -0.1 to +1.9 % (ss_cold to ff_hot). What
   real part is left, -1.1 to -4.2 %, is the loops' own lag on the replica
   current at the sense nodes. On the schematic the copy settles after enable a little faster
   than before (2.40 against 2.63 us at ss_cold), because the smaller
   integrator raises the servo's crossover. On the extracted core it
   settles later at tt and ss_cold (2.26 and 2.99 us against 1.50 and
   2.38 us); that was not traced.

   Below the second pole the servo still answers, so with X swinging into
   3.3 kohm the copy error peaks between 200 kHz and 1 MHz: 8.33, 11.5 and
   6.21 % near 450 kHz (tt, ss_cold, ff_hot, extracted core), against 6.6 %
   at tt before. A larger Csf (31 um) took the peak to 6.7 and 9.0 % (tt,
   ss_cold, schematic) but the settling after enable to 3.7 and 4.0 us, so
   it stays at 22 um and the peak is listed as open.

Follower's error current into Z
   The share that the follower draws from XS is the current that charges
   A and B, about s C_AB V_A, so the copy lags the pin by C_AB/g_mo (1.2 ns
   at tt). Three attempts, schematic core, worst of the three bias points,
   against 6.52, 5.45 and 7.69 % (tt, ss_cold, ff_hot) before:

   Attempt 1: a 0.6 pF MIM from A into a 5 uA nfet diode, mirrored eight
   times into sense_p, with a matched cascoded pfet source for its DC. The
   copy of s C V_A lagged 28 deg at 10 MHz (the diode node's pole near
   18 MHz), so it added an in-phase over-copy: 5.68, 5.47 and 5.97 %, and
   the zsine peak rose from 104 to 152 uA at tt. More diode current
   (20 uA, three times mirrored) kept the same lag. Dropped.

   Attempt 2: Mo1's gate behind a resistor Ro1, so that the copy Mm1 sees
   A ahead of Mo1 by Ro1 times Mo1's gate capacitance. That lead is class
   AB and costs no current or matching. It also delays the main loop:
   400 ohm (with 200 ohm on Mo2) gave 5.11 % at tt and 5.49 % at ff_hot,
   but the loop kept only 35 deg with 10 pF at X. A shorter nulling
   resistor Rz1 (L 4 um, 1.2 kohm) wins back 5 to 8 deg, and Ro1 of 186 ohm
   (res_high_po 5.73 x 2 um) holds 47.6 deg with 10 pF (schematic; 49.1 deg worst on the drawn core, and 42.7 deg worst with 15 pF at X instead of 46.4 deg, make pmload). With the other
   changes of this note and the regulation amplifiers at half size: 5.99,
   5.91 and 6.75 %. This is the design.

   Attempt 3: attempts 1 and 2 together gave no more than attempt 2
   (5.50 % at tt with Ro1 of 300 ohm), and Mo1, Mm1 and Mo1r at L 0.8 um
   (same W/L) gave 5.56 and 6.17 % (tt, ff_hot) but zcopy's mean + 3 sigma
   rose from 32.3 to 35.3 uA at tt (schematic, 30 samples).

   The row was met later by the faster tail replica and the X-charge
   capacitors on the fold diodes (section Noise, supply current, headroom
   and steps), and Ro1 went down to 93 ohm for the loop margin into 10 pF.

Full-scale sine at 10 MHz
   The zsine bench (Y sin(0.95 V, 0.15 V, 10 MHz) from 50 ohm, X into
   187 ohm and 3 pF, Z held) peaked at +127.7/-39.1, +145.8/-70.0 and
   +110.8/-50.7 uA (tt, ss_cold, ff_hot) against 75 uA. On the schematic at
   tt the error's fundamental was +6.2 % of I_X in phase, with 33 uA of
   second and 15 uA of third harmonic. Three attempts:

   Attempt 1: the capacitor-and-mirror copy of the follower's error current
   (see above) rotated the fundamental onto the second harmonic's peak:
   152 uA at tt (schematic). Dropped.

   Attempt 2: the sense-node replicas of the X node's charge, with Ro1,
   the servo's second pole and the smaller amplifiers: 124, 140 and 112 uA
   on the extracted core, and 130, 143 and 123 uA with replicas large
   enough for zswing. The replicas work through the regulation loops, which
   do not hold the sense nodes at 10 MHz.

   Attempt 3: the follower-driven replica into the fold outputs, which
   follows X at 10 MHz and full swing: 77.1, 100.6 and 67.1 uA (extracted
   core, commit 3a16fd2), and the second harmonic at tt fell from 35 to
   17 uA (schematic). Mo1, Mm1 and Mo1r at L 0.8 um would take another 4 uA
   off at tt but cost zcopy its margin. This is the design.

   What is left is mostly in phase. The tail node S follows Y, and at
   10 MHz the tail current changes by 6+7j % of I_X (schematic, tt), because
   the replica that holds it constant (vbt) drives 5.6 pF of tail gates and
   tracks only to a few megahertz. Mi's current is held by the loop, so the
   change comes out of Mf and crosses Rd into X. A faster tail replica,
   taken up for the noise floor, later met the row (section Noise, supply
   current, headroom and steps).

Regulation amplifiers at half size
   The amplifiers' mirrors (40/1 and 20/1 um) put poles near 80 MHz into
   loops that cross at 17 to 21 MHz. Every device but the tails at half W
   and half L (same W/L, same current) raised the nfet and pfet loops'
   margins from 55 and 61 deg to 63 and 70 deg at tt, and the zsine peak
   fell from 103 to 93 uA. Cutting Cn or Cpa/Cpb with that margin lowered
   the folds' in-phase over-copy but also the sense nodes' capacitance,
   which already takes part of X's charge out of the copy, so zswing rose
   by 2 to 4 points. Both stay as they were. zcopy's mean + 3 sigma at tt moved from
   31.7 to 32.3 uA (schematic, 30 samples), from the smaller mirrors'
   offset.

Noise, supply current, headroom and steps
-----------------------------------------

Figures in this section are from ``signoff sim`` on the schematics unless
they say "extracted", which means the core drawn for this change, with the
runs listed in the records (section Noise, supply current, headroom and
steps). Three figures stand for tt, ss_cold and ff_hot.

Tail replica and the noise floor
   The noise bench (``.noise`` at X referred to Y, Y from 50 ohm, X into
   1 kohm to 0.95 V, Z held) gave 458, 69.1 and 32.7 nV/rtHz at 1 kHz,
   100 kHz and 1 MHz at tt, 89.8 uV from 1 kHz to 10 MHz. At 1 MHz the tail
   replica's source Mb2r gave 87 % of the noise power (31.1 nV/rtHz referred
   to Y, 1/f and thermal about equal) and the replica's pfet Mbr 10 %
   (10.6 nV/rtHz); the tail devices Mb2a and Mb2b gave 0.7 % each. Mb2r's
   current noise is mirrored 44 times into the tail, and since the loop
   holds Mi's current, all of it comes out of Mf and sets V_X - V_Y to
   delta I / g_m. Against the 10 nV/rtHz of the project row:

   Attempt 1: an RC filter between the replica and the tail gates (ideal
   300 kohm and 20 pF, a 21 kHz corner): 23.4 nV/rtHz at 1 MHz. The tail
   then no longer follows Y, and with X swinging into 3.3 kohm the copy
   erred by 31, 114 and 114 % at 100 kHz, 450 kHz and 1.5 MHz. The filter
   also undid a cancellation that the replica had made: Mbr is a copy of
   the pfet rail like Mb1, so the rail's own noise reached the tail and A
   alike. Filtered, Mrail (13.3 nV/rtHz), Mpd and the bias generator's
   diodes showed up. Dropped.

   Attempt 2: the replica at 1:22 (Mbr, Mbrc, Mir and Mb2r twice as wide,
   60 uA): 23.5 nV/rtHz at tt.

   Attempt 3: the replica at 1:11 (four times as wide, 120 uA, 90 uA more
   supply): 17.1, 15.1 and 19.5 nV/rtHz at 1 MHz (extracted), 236, 222 and
   258 nV/rtHz at 1 kHz, 35.7, 33.0 and 39.4 nV/rtHz at 100 kHz, and 49.1,
   42.8 and 56.4 uV from 1 kHz to 10 MHz. Mb2r still gives 80 % at 1 MHz
   (12.3 nV/rtHz of 1/f and 8.9 of thermal noise), Mbr 10 % and Mb2a and
   Mb2b 2.5 % each. This is the design.

   The replica's share of the noise power goes with its ratio at a fixed
   tail current, for thermal and 1/f noise alike, so 10 nV/rtHz at 1 MHz
   needs a ratio near 1:3, about 440 uA in the replica, which the 4 mA
   supply does not leave. The row stays pending. The 1:11 replica costs
   nothing in the tracking rows: its node's pole is four times higher, the
   systematic offset is unchanged (0.57 mV worst at tt) and the mismatch
   offset fell from -8.4 to 8.7 mV to -4.2 to 4.1 mV (extracted, tt, 30
   samples), because Mir and Mb2r are larger.

The tail at 1 to 10 MHz and the X-charge capacitors
   The faster replica holds the tail current while Y moves. With ammeters in
   the zswing bench at 1.78 MHz (tt), the tail's current change fell from
   0.07+0.34j to 0.03+0.08j of I_X, and the current that Rd carries into X
   from -0.03-0.29j to 0.02+0.01j. The X-charge capacitors had been sized
   to cancel that current too, so on the fold outputs they now over-copied:
   29.7 % at 1.5 MHz. The copy path itself leads by +0.29j there (the sense
   nodes' capacitance) against -0.14j of X's own charging current. Moved to
   the fold diodes (fold_n, fold_p), the follower's current reaches Z with
   the opposite sign. Unit sides of 16, 18, 21 and 25 um gave 6.3, 5.2, 3.9
   and 4.3 % at 1.5 MHz and 36, 44, 53 and 59 uA under the 10 MHz sine (tt);
   18 um is the design. Extracted, zac at 10 MHz went from 9.90, 8.39 and
   11.39 % to 4.78, 4.36 and 5.34 %, the sine's peak from 77.1, 100.6 and
   67.1 uA to 56.8, 57.5 and 51.5 uA, and zswing's mid-band peak (450 kHz)
   from 8.33, 11.5 and 6.21 % to under 4.2 %. Both former pending rows are
   met.

Supply current with mismatch
   The iq bench with 30 samples at tt gave a mean of 3.873 mA and a sigma of
   0.128 mA (schematic), mean + 3 sigma 4.26 mA. The supply current's
   sensitivity to a 1 mV gate offset of each device, times the kit's
   sigma(V_T), put 77 % of the variance in the n-side replica loop (Mo2r,
   Mnr, Mdn, Mxn and Mrn), 4 % in the p side and 16 % in the bias
   generator's vbn and vbp diodes (M18, M16, M6). The n loop sets B, so it
   sets most of the quiescent current. Sigma against the n-side replica
   (old follower, tt):

   .. list-table::
      :header-rows: 1

      * - n replica, ratio
        - replica (uA)
        - Mo1 (mA)
        - mean (mA)
        - sigma (mA)
        - mean + 3 sigma (mA)
      * - 2.7/0.8, 1:40
        - 10.5
        - 0.488
        - 3.872
        - 0.128
        - 4.256
      * - 5.4/0.8, 1:20
        - 20.4
        - 0.407
        - 3.572
        - 0.080
        - 3.811
      * - 10.8/0.8, 1:10
        - 42.9
        - 0.431
        - 3.723
        - 0.065
        - 3.920
      * - 1:10, mirrors at L = 2 um
        - 43.3
        - 0.442
        - 3.768
        - 0.059
        - 3.944

   The 1:20 replica lowered zac at 10 MHz too little on the old follower, so
   the design takes the 1:10 replica with Mdn, Mxn, Mdp and Mxp at L = 2 um
   (which also removes a 14 % drain-voltage error in the copy) and the
   error mirrors Mln and Mvn at L = 2 um, so the loop crosses below the pole
   of the larger Mdn and Mxn (classab_n_margin 68 to 72 deg). The 1:11 tail
   replica then added 90 uA (mean + 3 sigma 4.01 mA), so Mrn went from 40 to
   38 um (Mo1 at 0.42 mA at tt) and the X buffer's sink Mxs from 40 to 30 uA,
   which is still above the 25 uA that the smaller X-charge capacitors draw
   at 10 MHz and 0.15 V. What is left is mostly the bias generator, which is
   not drawn yet.

Fold and cascode headroom at the hot low-supply crossings
   At ff, 1.62 V, 85 C the pfet fold cascodes Mc3 and Mc2 were 47.9 and
   44.4 mV out of saturation, because the regular-Vt mirrors Mm2 and Mm3
   (360/1, V_dsat 0.22 to 0.28 V) and the cascodes shared 1.62 V less the
   pin voltage. Mm2 and Mm3 at 720/1 (V_dsat 0.14 to 0.18 V) with MB1 at
   7/2 (pc_bias 0.14 V higher) gave 45 to 52 mV but 1.1 points more zac at
   10 MHz at ss_cold, from the larger gates on rp. At 720/0.7 with MB1 at
   7.5/2 every fold device keeps 58 mV or more at the seven corners. The
   fold pair's sigma rises by about 1.3 times (zcopy's mean - 3 sigma at
   ss_cold -36.5 against -35.4 uA, schematic). LVT mirrors at the same size
   had a higher V_dsat, and 1000 um needs parallel instances because the
   kit's model bins stop near 1010 um.

   With the fold fixed, the A-side cascode Mb1c was the worst device at ff,
   1.62 V, 85 C: -41.6 mV with X sinking 0.8 mA, where Mo1 runs at its
   class-AB minimum and A rises to 1.23 V. Mb1 and Mb1c then share only
   0.39 V and need 0.37 V. A wider Mb1c alone made it worse, since its V_SG
   fell faster than its V_dsat, and a lower vbpc took room from Mb1c. The
   fix is Mb1c at 1200/0.5 (with Mb7c at 900/0.5 and Mbrc at 180/0.5 at the
   same density) and vbpc 60 mV higher (R1 in the bias generator from 25.3
   to 19 um, 6.2 kohm), which splits the room between Mb1 and Mb1c. The
   saturation row's worst point is now 11.1 mV at ff, 1.62 V, 85 C and
   15.2 mV at ff_hot; raising vbpc further starves Mb7a and the replica's
   Mbr, so about 50 mV would need Mb1 itself wider.

Steps into 10 pF
   The step bench (20 mV at Y from 50 ohm, 1 ns edges, 10 pF at X, I_X at
   -0.8, 0 and +0.8 mA) overshot 36.9 % at tt with 4.0 dB of closed-loop
   peaking, against a loop margin of 48 deg. The ratio
   F = H_Y (1 + T) / T of the closed loop from Y and the loop gain from the
   loop bench, at +0.8 mA, rose from 4 deg at 10 MHz to 24 deg and 1.5 dB at
   100 MHz: a zero in the Y path. Y moves the tail node, so Mf's current
   changes and leaves D through Rd straight into X, a feedforward of about
   g_m/2 beside the output stage. The output stage outruns it only by
   2 C_L/C_c, about 6 with 10 pF. The loop bench, driven in the X-XS joint,
   does not see it. A smaller Cd (3.94 dB) and Mir's gate on a fixed
   voltage (3.93 dB) changed nothing.

   Attempt 1: a resistor from Y to Mi's gate alone (500 ohm to 2 kohm) made
   it worse (5.4 to 6.4 dB) and cost 5 to 12 deg, because the feedback also
   passes Mi as a common-gate stage and Mi's gate then floats.

   Attempt 2: the same resistor with a capacitor from the gate to VSS, a
   pole that keeps the gate grounded at high frequency: 100 ohm and 8 pF
   gave 1.26 dB and 19.0 % at tt, 150 ohm 13.5 % and 90 MHz of bandwidth,
   200 ohm 8.9 % and 76 MHz.

   Attempt 3: Ryg of 186 ohm and Cyg, an 8 pF LVT MOS capacitor (7.1 to
   7.4 pF over the Y range at every corner), with Ro1 shortened from 2 to
   1 um and Rz2 lengthened from 2 to 3 um for the margin at ff_hot with
   X sinking 0.8 mA (45.7 to 48.5 deg there; 4 um cost ss_cold 4 deg).
   Ryg at 2.4 um (223 ohm) after the other changes of this section:
   9.6, 2.9 and 18.7 % extracted, with phase_margin_10p at 49.7, 47.0 and
   48.4 deg. This is the design. It costs bandwidth: 74.6, 69.1 and
   78.8 MHz (extracted) against 60 MHz, from 174 to 336 MHz before, and Y
   now looks into 223 ohm and 8 pF at high frequency.

Bias generator
--------------

Plain mirrors settled too slowly
   20 to 40 uA cannot slew 30 pF of rail gates by 0.7 V in well under
   0.5 us within the current budget. Each main rail has a slew boost that
   compares one rail unit with a trip current and switches off near the
   final value. It stays off in steady state, in all 30 mismatch samples at
   tt.

Weak vbp boost at ss cold
   The first vbp boost was a pfet with its source on vbp, and body effect
   took its drive near the final value (820 ns at ss_cold). It is now an nfet
   pull-down driven through an inverter stage.

vbp undershoot
   The boost turned off late and vbp undershot by about 50 mV, recovering in
   0.4 us. The trip went from 8 to 5 uA and the vbp diode current from 20 to
   30 uA.

Rails moving with the supply
   The nfet unit moved from 10.25 to 10.85 uA over 1.62 to 1.98 V, because
   the V_DS of the vbp sink and the vbn feeder followed VDD. Every mirror is
   now cascoded from its own gate, and the unit stays within 9.77 to
   9.92 uA.

IREF cascode headroom
   The first IREF cascode left only 0.08 V on an L = 2 um diode, since the
   LVT threshold at L = 0.5 um is too close. The IREF diode and its copies
   moved to L = 4 um.

IREF mirrors in triode
   The IREF diode M1 and its copies M4 and M24 share their gate with the
   cascodes above them, so each sits at V_GS(M1) - V_GS(M2). With LVT devices
   on both levels that was 51 to 65 mV short of V_dsat at every corner. The
   lower devices are now regular-V_T nfet_01v8 (same size), whose higher
   threshold opens the gap, and the cascodes are twice as wide, which puts
   them in weak inversion. The smallest margin of the three is now 42 mV
   (ff_hot).

Core layout
-----------

Fold mirror rows off centre
   Mm2 and Mm3 at 18 fingers each gave nine drain stripes a device in the
   two rows of their array, and ABBA over nine stripes puts the centroids of
   the two devices 0.9 stripe pitches apart. At 20 fingers of 18 um (the same
   360/1 um) each row holds ten stripes, and the second row is the first
   with the devices swapped, so the pair is common-centroid again.

Gate resistor too short for the poly rule
   Ro1 at 0.5 um (res_high_po 5.73) failed Magic's P+poly.1a check
   ("xhrpoly resistor width < 0.35um") at its place beside the Mo1 row.
   At 1 um it passes; the loop's margin into 10 pF is 1.4 deg lower at tt
   than with 0.5 um, which the step row still meets.

Trunk on a gate tap
   With Mb1c at 120 fingers the P1 trunk at stripe 30 and the vbpc gate
   trunk at finger 30 sat half a pitch apart on metal3, so P1, P7 and Pr
   shorted to vbpc and the extraction no longer matched the schematic
   (67 nets against 68). The P1 trunks moved to stripes 4, 28 and 56 and
   the gate trunk to finger 36.

MOS capacitor in the saturation row
   Cyg, an nfet with drain, source and body on VSS, has V_DS = 0, so the
   saturation row read -0.48 to -0.59 V at every corner once it was in the
   follower. It is listed among the row's exceptions as a MOS capacitor,
   like Mcp and Mcn (the exception key is the instance name, xcyg).

Generated cells with the same name
   Two different pfets (10/0.5 um by 65 and 20/0.5 um by 25) got the same
   name from the device generator, so Mc2 and Mc3 were drawn as Mb7c. That
   gave many DRC errors and shorted VDD to X, XS and Z. Every generated cell
   is renamed as soon as it is made.

Dummies kept by LVS
   A dummy with source and drain shorted but its gate on another net is kept
   as an extra device. Only a dummy whose gate, source and drain share one net
   is dropped, so the dummy gates are tied to their own stripe or to the guard
   ring.

Off-grid finger
   Mb3c at 9.375 um per finger put its gate pad off the 5 nm grid, and the
   contact cut on that pad was lost in the GDS. Mb3c is ten fingers in the
   schematic now, with the same total width.

Diffusion too far from a tap
   Multi-row arrays inside one guard ring, and 40 um fingers in Mc2, Mc3,
   Mm2 and Mm3, left diffusion more than 15 um from a tap. The arrays are
   blocks of at most two 10 um rows, and those four devices have twice the
   fingers at the same total width.

Stacked guard rings
   Rings of stacked cells that shared an edge put contacts too close at the
   corners, and a 0.1 um offset merged them into over-long contacts. The
   rings are now 0.27 um apart and bridged in metal1, and the generator's
   top and bottom contact coverage is 60%.

MIM via spacing
   The top-plate via sat 0.8 um from the bottom plate, against the kit's
   rule. It is now 2 um away.

Narrow devices
   Devices with 1 um fingers failed metal2 enclosure and spacing where the
   gate wire passes a source or drain riser. Bars and vias are at least
   0.26 um, two bars on one finger are packed at 0.4 um pitch, and the first
   net's bar stays away from the gate side.

Well tie shorted to a trunk
   Mpr's well tie crossed Mo1's sense_p trunk on its way up and shorted ar
   to sense_p in LVS. The well is now tied to the source by a via where the
   source bar crosses the ring, which needs no riser (Mp uses the same tie).

Meandered resistor
   Magic does not extract the kit's meandered high-poly resistor as a
   device, so LVS cannot match it. The 220 um loads Rp and Rn are drawn as
   five 44 um segments in one guard ring, and Rsa and Rsb as two 25 um
   segments, which LVS merges back into one resistor each.

Extracted core too slow for CI
   Magic extracts every finger as its own transistor, about 1,100 in the
   core, and ngspice took about 34 s to set up each run against 1.5 s for
   the schematic. The models configuration took 199 CPU minutes, about
   100 minutes on two cores. The fingers of each transistor are now merged
   back into one instance before simulation (parallel fingers with the same
   nets, model, length and finger width, split into equal instances above
   1000 um because the kit's bins end there). One operating point takes
   2.5 s, the Z error moved by 2 nA and Z_X by 0.1%, and the configuration
   takes 25 CPU minutes.


Model
-----

Simulator settings in the model bench
   The model bench runs ngspice itself. Without signoff's start-up settings
   (``ngbehavior=hsa`` among them) the transistors' Z_X at 10 MHz read
   15.77 ohm against 15.68 ohm in the zx bench at tt. The bench now writes
   the same settings into its run folder as ``.spiceinit``.

Z held during the loop runs
   The first open-loop runs held Z at 0.9 V with a source. C_AB then read
   5.89 pF against 6.07 pF with Z into 250 ohm as in the zx bench, and the
   model's Z_X at 10 MHz was 11.9% below the transistors' at tt instead of
   9.3%, because the Z mirror's sense nodes load A and B. The loop runs now
   load Z as the zx bench does, and only the Z copy is read with Z held
   (the load resistor is set to 1 mohm for that run).

Flat copy gain in the model
   The model's beta was flat in frequency, so a model of the conveyor copied
   I_X into Z with no error at 10 MHz, against 8.67 % for the transistors at
   tt (zac). Two terms were missing. The mirrors' own response, read from
   the open-joint run with X held (Z current over X current at 2, 5, 10
   and 20 MHz), is a zero with a pole pair, beta (1 + s tz) / (1 + s tp1 +
   s^2 tp2); at tt it is 6.1 % off unity at 10 MHz, mostly in magnitude,
   and the fit stays within 0.35 % of the runs at every corner. The second
   term is the follower's error current, which reaches X through Rd and not
   the output stage (see the Z copy at 10 MHz): the model takes it as
   s C_AB / g_mo of I_X from its own loop parameters, 7.8 % at 10 MHz at tt.
   With both the model gives 8.24 % against 8.67 % at tt.

X node's charge in the model
   C_XZ first came from the open joint with A and B held and X driven, and
   read -7.7 pF (schematic, tt, with the sense-node replicas of the time),
   which made the model's zswing error 24 % at 1.5 MHz against 4.4 % on
   the transistors. With the joint open the follower's XS side draws
   nothing, while with X and Y moving together it draws current through Rd
   that the output stage supplies, and the regulation loops move the sense
   nodes and their compensation capacitors with X. C_XZ is now read with the
   loop closed, X unloaded and Y driven at 1 MHz. It depends on frequency
   (the balance servo), so the model follows the copy near 1.5 MHz and not
   below 1 MHz.

Planted fault on one side only
   A second Cc1 unit added to the extracted netlist alone was refused by
   signoff, because the netlist no longer matched the schematic, so no
   bench ran. A circuit fault that must move a simulated figure changes the
   schematic and the layout together (tests/faults/miller_b_on_a.patch
   moves both B-side Miller units to A1 in both). Two Cc1 units in both
   moved C_AB from 6.07 to 7.23 pF and Z_X at 10 MHz from 15.7 to 18.1 ohm
   at tt, which no row catches, so the planted fault moves the B units.

Build
-----

Make with only PATH set
   ``make tt`` in a shell with only PATH set stopped at once in xschem,
   which needs a home folder, and then in Magic, whose start-up file looks
   for the kit under the home folder unless PDK_ROOT is in the environment.
   The Makefile now exports PDK_ROOT, PDK and FLOW_HOME with the defaults of
   ``.ci/run``, and a home folder under build/ when the shell has none.

Plots stopped by a pending row
   ``signoff sim`` exits 1 when a row is missed, so ``make plots`` stopped
   once the zac bench joined it, because zac_10meg is missed (and pending).
   The target now stops when its log shows a miss of any other row, and
   the plot script fails on a missing or short curve.

Mode logic
----------

Routed netlist asked for alone
   Asking the stock flow for its ``6_final.cdl`` target stopped with
   STA-0340 (cannot open ``6_final.sdc``), because that target loads the
   final SDC without depending on it. The flow script now asks for
   ``finish`` first and then for the CDL.

LVS of the routed block
   The flow's ``make lvs`` stopped in KLayout while reading the routed CDL
   joined with the platform's cell netlist ("Pin count mismatch between
   circuit definition and circuit call: 6 expected, got 7"). The routed
   netlist is compared with the RTL by running the same testbench on both
   in Icarus instead.

Reference table in the testbench
   Icarus 13 rejects packed and unpacked array parameters ("sorry: ... not
   supported yet"), so the testbench's reference table is a function with
   a case statement.

Stretch filter
--------------

No lossless floating inductor from two conveyors
   The series inductors of the ladder are each simulated by two CCII-
   conveyors. A search over every network of two ideal CCII- with up to
   three resistors, one grounded or floating capacitor and three inner
   nodes found lossless floating inductors of negative value only. The
   positive ones all carry a resistor across the inductance, because each
   CCII- inverts its copy once more than a gyrator needs. We use the one
   whose integrating capacitor floats to the far port (L = R_loss R_sense C,
   with R_loss across it), keep the loss at Q = 10, and prewarp every L and
   C of the ladder so that the lossy ladder with ideal conveyors has its
   -3 dB point at 1.5 MHz (scale 1.12).

Z capacitance of the conveyor at the integrating node
   The integrating node carries B's Z capacitance and A's Y capacitance to
   ground (1.35 pF at tt), which steals part of the current meant for the
   floating capacitor. The first ladder, at 500 ohm terminations with
   Q = 30, R_sense of 200 or 500 ohm and no correction, put F0 at 1.16 to
   1.24 MHz in a nodal analysis with the model's equations and its tt
   parameters. The error grows with R_loss, so the fix is
   a low termination (200 ohm), a low Q, and a floating capacitor reduced by
   the model's C_Z + C_Y. F0 is then 1.480 MHz on the model at tt.

The copy's share of X's swing in the ladder
   Each conveyor's copy also carries s C_XZ V_X. In B this acts as C_XZ
   across R_sense and adds C_XZ/C to the inductor's loss. In A it is drawn
   from node b in proportion to the integrating node's swing, which is about
   Q times the inductor voltage, just as the C_Z + C_Y share is. With C_XZ
   at 1.76 pF (schematic, tt) and the scale found on ideal conveyors, F0 fell
   to 1.452 MHz. Taking the first-order term out of the floating capacitor
   and raising R_loss to match brought it only to 1.455 MHz, because node b's
   share does not depend on the floating capacitor. The scale is therefore
   found on the ladder of model conveyors (follower gain, Z_X with C_X, the
   copy with H(s), C_AB/gmo and C_XZ, the pin capacitances and g_z), solved
   as chain matrices. F0 is then 1.4993 MHz on the model of the drawn core
   at tt (scale 1.169, CI run of commit a131ada).
