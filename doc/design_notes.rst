Design notes
============

Each failure met while designing, with its cause and the fix. Figures are
from ngspice runs of the cell or of the whole conveyor at the corner named.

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
   frequency Z_X to 0.5 ohm and the 10 MHz figure from 11.6 to 10.7 ohm.

Loop margin while X sinks current
   At I_X = -0.8 mA the first compensation (two equal 0.8 pF Miller
   capacitors) left 24 deg of margin, because Mo1 is nearly off and the
   signal reaches Mo2 only through the A-to-B link. A larger capacitor at B
   with 8 um nulling resistors brought the worst case to 46 deg at tt
   (Y = 0.8 V), while the margin at I_X = 0 stays near 70 deg.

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
