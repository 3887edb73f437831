Design notes
============

Each note records a failure met while designing, its cause and the fix.
Figures are from schematic runs of the first cut.

Delay unit and bias
-------------------

Runt pulse on p_n
   The first NAND3 gave a p_n pulse of 14 ps. A starved edge takes about
   twice an inverter delay, so mid started to fall before the slow edge on
   in had opened the NMOS stack. The stack was widened to W=4, the PMOS
   devices on in and en were made minimum width, and the W=4 PMOS on mid now
   sets the pulse width.

Shallow pulse
   With a W=3 stack p_n only fell to 0.49 V at typical. The stack and the
   PMOS on mid went to W=4.

Trim DAC in triode at ss_cold
   A starving PMOS of W=8 L=0.5 needed about 1.4 V of V_SG for the code 15
   current at ss_cold, which left about 0.25 V on vbp. The PMOS starving
   devices became pfet_01v8_lvt W=12 L=0.35 (4.2 um2), which keeps vbp at
   0.40 V or more.

Supply share with the wrong sign
   On a fixed current the stage delay falls as vdd rises (+8.5% at 1.62 V,
   -5% at 1.98 V), because the switches and the starving devices get more
   drive. Adding current through a resistor from vdd made the drift worse
   (+17% and -11%). The bias now subtracts a current that follows vdd from
   the reference, which leaves +3.7% at 1.62 V and +1.7% at 1.98 V.

Short fast trim range
   The delay goes roughly as I^-0.6, not as 1/I, because the switches are
   only partly on during the slow starved input ramps, and the starving PMOS
   leaves saturation at high current. I15/I8 of 1.40 gave only 13% faster at
   code 15. The DAC became a base of 2 units with binary legs of 1, 2, 4 and
   8 units (I15/I8 of 1.70), which gives 23.8% at typical and 17.3% at
   ss_cold, still short of 25%. The row stays open.

Switch beside the rail
   A unit with the switch at the rail and the starving device next to the
   output ran five times slower and was dropped.

Benches
-------

Ring runs dominate the burst bench
   A ring run costs about 0.4 s of CPU time a simulated nanosecond, set by
   the switching activity rather than by the time step (10, 20 and 50 ps
   maximum steps gave 47 s each for 120 ns). The runs now stop once the
   prescaler has given six edges, about 52 ring periods after test rises,
   and the second point of the trim line is taken at code 4 or 12, whose
   ring is quicker than at code 0.

Tank resonance with the package wire
   The tank bench gives f_o of 4.18 GHz at typical with the 1 nH package
   wire between the out pad and the DC block, where the plan expected
   3.83 GHz without it. The trim target follows the bench with the wire.
