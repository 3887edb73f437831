Design notes
============

Each note records a failure met while designing, its cause and the fix.
Figures are from schematic runs. The notes under Kick path come from a
single N=4 burst of the whole chip at a fixed code (code 8 unless a note says
otherwise, no trim search), run with ``signoff sim`` on a scratch
configuration that adds the sf and fs corners; the other notes are from the
first cut.

Kick path
---------

Window from the first inverter
   The first cut took the pulse from the first starved inverter's falling
   delay, so its width followed the strength of NMOS against PMOS. At
   ss_cold kicks 1 and 2 merged into one 390 ps gate pulse, at sf all four
   merged into one 850 ps pulse, and at fs the p_n pulses bottomed at 0.7 to
   1.0 V and no kick fired (burst bench).

Side pair on the slow input ramp
   A side pair of starved inverters (an NMOS-starved stage then a
   PMOS-starved one) fed from in, closing a NAND with a buffered copy of in,
   gave 4 separate gate pulses at tt, sf and fs, but its share of t_d moved
   from 0.28 (sf) to 0.35 (fs), and with weak switches it gave p_n pulses
   that bottomed at 0.45 V. Both edges are timed from the slow starved ramp
   on in (about 340 ps from 10 to 90%), whose share of each delay does not
   scale with load.

Side pair on a sharp edge
   Fed from the buffered in_n, the side pair held the gate pulse at 37 to 38%
   of t_d at tt, sf and fs, but its delay rose 39% at ss_cold and fell 19% at
   ff_hot, because its small switches set the delay rather than the starving
   current. With proportional switches the delay still rose 32% at ss_cold.
   With a large MOS load it tracked the current (0.94 at ss_cold), but then
   it followed the bias current, not t_d.

Merge chain that eats short pulses
   A merge of NAND2 stages followed by two inverters, each with a fanout near
   two, passed no p_n pulse shorter than about 120 ps at ss_cold and 100 ps
   at tt (switch-driver bench with 40 ps input edges), because sky130's
   pfet_01v8 gives 103 uA/um at ss_cold against 183 uA/um at tt and every
   rising edge took 60 to 90 ps. The chain became three NAND2 levels with the
   last one driving the switch, each sized near a fanout of one, with
   two-finger drains, and it now passes 100 ps at ss_cold.

Shallow p_n at ss_cold
   A p_n pulse narrower than about 115 ps at ss_cold did not reach ground,
   and the merge dropped it, while at tt pulses down to 70 ps were clean. The
   pulse NAND got a 20 um pfet and a 10 um nfet stack, so p_n rises as fast
   as it falls, and the window was set so that p_n is about 122 ps wide at
   ss_cold and 107 ps at tt.

Window from a poly resistor
   Every starved window either followed the N to P ratio or the bias current.
   The window is now the delay of a res_high_po_0p69 resistor (10 um) into
   the gate of the close inverter, driven from the first sharp copy of in,
   with two inverters on the opening side to balance the close inverter. The
   resistor is 7% higher at ss_cold and 9% lower at ff_hot, which about
   matches the merge's extra narrowing at ss_cold. Gate pulses: 40.6 to 42.1%
   of t_d at tt, 39.0 to 42.1% at ss_cold, 33.7 to 35.6% at sf, 44.6 to 48.2%
   at fs and 40.7 to 43.2% at ff_hot (code 12, t_d of 192 ps), and four
   separate pulses at code 15 at every one of these corners. The window no
   longer scales with the trim code, which the Kick timing budget does not
   need, because the trim brings t_d to about 240 ps at every corner. A
   0.35 um resistor of 5.9 um gave the same widths, and was widened for
   matching.

Window against the drawn switch driver
   The drawn switch driver eats 20 to 25 ps of a p_k_n pulse at tt and
   about 60 ps at ss_cold, where pulses under about 130 ps come out as
   runts. With the opening delayed by two inverters the static part of the
   window was about minus one inverter delay, and the p_k_n width at
   ss_cold was only 1.06 times that at tt. On the drawn line and driver a
   resistor of 11 um gave 42 to 48% of t_d at tt (codes 8 and 10) and runts
   at ss_cold, and 11.5 um gave 45 to 53% at tt and 34 to 44% at ss_cold,
   so no length held tt and ss_cold together (scratch kick bench). The
   two inverters were removed and the NAND now opens on open, so the static
   part is the close inverter, which grows where gates are slow. With the
   schematic line and the drawn driver a 5.5 um resistor gave 40.3 to
   41.7% at tt, 37.9 to 40.2% at ss_cold and 32.2 to 32.6% at ff_hot (code
   8, 7 and 8, scratch kick bench).

Merge skew at code 15 on the drawn core
   With the drawn line and driver the p_k_n pulses at ss_cold are about
   153 ps wide at every code, 80% of the 190 ps t_d at code 15. The merge
   then has not recovered when the next kick arrives, so kicks 2 to 4 reach
   the gate 9 to 21 ps early and widen from 102 to 126 ps, and merge_skew
   read 20.6 ps with the 19-finger reference (merge deck, drawn core). With
   21 fingers it reads 9.06 ps at ss_cold, 3.68 ps at tt and 2.41 ps at
   ff_hot (clean-clone sign-off run), and 8.35, 2.94 and 2.49 ps after the
   bias retune of the drift note. The window does not shrink with t_d,
   which is the open fault of the fixed window.

Window with a starved share
   A vbp-starved lvt PMOS switched onto the window by in_n, in parallel
   with a 6 um resistor, shortened the code 15 window at ss_cold and
   brought merge_skew to 5.64 ps (merge deck, drawn line). It was not kept,
   because the kicks at the found code at ss_cold fell to about 33 to 36% of
   t_d and the code 15 gate pulses there peaked at 1.23 to 1.43 V. Sourced
   from open rather than vdd, the share had about 0.3 V less gate drive on
   the slow open edge at ss_cold and only added capacitance to the window,
   so the p_n pulses grew to 200 to 235 ps. With the share the resistor
   loses part of its corner compensation, since the share is a larger part
   of the window charge where the resistor is high, and a 7 um resistor put
   tt over 45%.

Merge cliff and vdd_tx bounce
   At ss_cold the merge passes no p_n pulse shorter than about 135 ps (a
   3 um window resistor gave no gate pulse at all), which bounds how far
   the window can shrink at code 15. Stiff bond wires on vdd_tx and vss_tx,
   in a diagnostic run, took the ss_cold skew from 9.07 to 5.49 ps, so about
   3.5 ps of it is vdd_tx bounce at code 15, where the kicks are off the
   tank period. The three attempts are recorded in ``doc/attempts`` and the
   row stands as out of reach with this switch driver.

Merge with equal rise and fall
   A merge sized by a search over the six stage widths changed the width of a
   100 ps input pulse by no more than 5 ps at tt, ss_cold, ff_hot, sf and fs
   (switch-driver bench), and passed 85 ps at ss_cold. In the whole chip the
   gate pulses at ss_cold then had to be as wide as the p_n pulses, and
   p_n pulses under about 110 ps at ss_cold did not reach ground, so the
   gate came out at 47 to 53% of t_d there whenever it was wide enough to
   fire. The narrowing merge was kept; it trims about 30 ps off a deep
   125 ps p_n pulse at ss_cold and about 8 ps at tt.

kick_en too slow for the first kicks
   With kick_en driving 48 um of gates in the merge, at ss_cold a trigger
   that rose up to 460 ps before kick_en gave 2 or 3 kicks, because kick_en
   reached the merge after in0 had launched the burst (modes deck). An
   inverter pair inside switch_driver now buffers kick_en, so the latch sees
   3 um, and every swept trigger gives four kicks or none at ss_cold.

First kick at ss_cold
   At ss_cold kick 1 is 4 to 5 ps ahead of the others at the first merge
   stage and 10% wider at the gate. vss_tx bounces during the burst while the
   p_k_n inputs are referred to vss, so only the first kick sees a quiet
   ground. A 2 pF MOS decoupler on vdd_tx inside the switch driver changed
   nothing. This is open (merge skew of 4.3 ps against 4 ps at ss_cold).

Switch of 18 um
   With kicks of about 40% of t_d the 14 um switch gave 229 mVpp at ss_cold.
   The switch is 18 um in four fingers, which gives 324 mVpp at ss_cold and
   503 mVpp at tt in the same bursts.

Resistor window on a slow die with nominal passives
   On ss transistors with nominal res_high_po and MIM at 1.62 V the 4 um
   window resistor gave p_k_n pulses of about 139 ps, and the switch driver
   turned them into runts that peaked at 1.33 V on the switch gate, 26.0 to
   30.6% of t_d wide. The burst bench read 139.3 mVpp at -40 C and 181.3 mVpp
   at 27 C (drawn core, code 14). The window's RC part, about 100 ps, moves
   by 14% with the resistor corner, while at ss, 1.62 V and -40 C the switch
   driver gives a full-swing gate pulse only once it is about 95 ps wide, 39%
   of t_d. The gate_pulse bench shows that limit whatever the merge's sizing
   (93 ps at full swing from 140 ps inputs, a 1.46 V runt from 130 ps, with
   the first, second or last NAND 1.5 times wider). The locked ss_cold corner
   pairs ss with high resistors, which widened the window just enough. The
   corner ss_cold_nom now holds that die in the sign-off.

Starved windows that missed
   Each was tried with its devices added to the extracted line as netlist
   devices, on a scratch kick bench at a fixed code at fourteen corners. A
   vbp-starved pull-up switched by in_n had no resistor corner, but it
   followed the PMOS alone and grew with supply at -40 C: fs read 47 to 48%
   of t_d, and ss and ff at 1.98 V and -40 C 46 to 48%. A vbn-starved fall
   into an inverter followed the NMOS alone, and sf read 44 to 46%. A
   transmission gate in place of the resistor was 1.8 times slower at
   ss_cold than at tt, like a static gate. A copy of two line stages with a
   lighter load followed the starving current, so it came out 11% shorter at
   ss_cold than at tt, where the merge needs it longer. A resistor in
   parallel with the starved pair carried most of the charge, and the kicks
   were runts at every ss corner.

Window from a starved pair
   The window now closes after one vbn-starved fall and one vbp-starved
   rise. open lets the 89.6 um MN14 pull wfall down through MN15, wfall lets
   the 120.4 um lvt MP15 charge wpair through MP16, and wpair charges the
   close inverter's gate through a 1 um res_high_po (R1). The resistor
   corner acts on about 20 ps of the window. Both starving devices follow
   the trimmed currents, and the switches and the close inverter add a
   static part that widens the window where gates are slow. The merge's
   first NAND pfets went from 14 to 16 um, which lets a narrower p_k_n pulse
   through at ss. Sized on the schematic devices, the pair gave 39 to 42% of
   t_d at tt and ss_cold, but extracted junctions and wire on wfall, wpair,
   wsn and wsp widened it by 15% at tt and 18% at ss_cold, and the starving
   devices were redrawn about 40% wider. On the drawn line the p_k_n pulses
   are 117 ps at tt, 151 ps at ss_cold and 92 ps at ff_hot, and the kicks
   read as below (scratch kick bench, drawn core, codes near the trim's).
   The delay line grew from 6155 to 10208 um2.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code
        - Kick widths (% of t_d)
        - Vpp (mV)
      * - tt
        - 12
        - 38.6 to 40.0
        - 431
      * - ss_cold
        - 11
        - 40.9 to 43.6
        - 318
      * - ff_hot
        - 12
        - 30.6 to 31.1
        - 430
      * - ss, nominal passives, 1.62 V, -40 C
        - 14
        - 38.9 to 41.7
        - 294
      * - ss, nominal passives, 1.62 V, 27 C
        - 14
        - 39.0 to 40.9
        - 270
      * - ss, high passives, 1.62 V, 27 C
        - 11
        - 41.0 to 42.9
        - 292
      * - ss, low passives, 1.62 V, -40 C
        - 15
        - 35.2 to 38.2
        - 237
      * - ss, 1.62 V, 85 C
        - 14
        - 39.6 to 41.5
        - 263
      * - ss, 1.98 V, -40 C
        - 14
        - 36.8 to 38.2
        - 495
      * - ff, 1.62 V, 85 C
        - 10
        - 37.8 to 39.2
        - 354
      * - ff, 1.98 V, -40 C
        - 10
        - 39.6 to 40.2
        - 754
      * - ff, high passives, 1.98 V, 85 C
        - 7
        - 34.3 to 34.9
        - 488
      * - sf, 1.8 V, 27 C
        - 14
        - 36.5 to 38.1
        - 431
      * - fs, 1.8 V, 27 C
        - 10
        - 39.7 to 40.9
        - 409

   The window shrinks with temperature at 1.98 V (39.6% at ff, -40 C
   against 30.6% at ff_hot), because the bias adds current at 85 C that
   the pair follows more closely than the line does, so ff_hot holds the
   narrowest kick. The widest is the first kick at ss_cold, where only it
   meets a quiet ground.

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
   code 15. A base of 2 units with binary legs of 1, 2, 4 and 8 units
   (I15/I8 of 1.70) gave 23.8% at typical and 17.3% at ss_cold, still short
   of 25%, and code 0 at three to four times the code 8 delay. The fix is
   the source resistor described below.

Switch beside the rail
   A unit with the switch at the rail and the starving device next to the
   output ran five times slower and was dropped.

A linear DAC on a delay that goes as I^-0.6
   Raising the DAC base alone fixed the slow range but cut the fast range to
   14% at ss_cold. A resistor of about 20 kohm in the source of the vbp diode
   makes the units' current grow faster than the DAC current, and with a
   base of 10 units the unit bench gives 27.6% faster at typical, 25.3% at
   ss_cold and 31.0% at ff_hot, with code 0 at about twice the code 8 delay.
   In the whole chip at the ss_cold corner, with the high resistor corner,
   the fast range is lower (trim bench). An lvt PMOS switch made the range
   worse at ss_cold, because its fixed threshold adds a delay that goes as
   1/I. With the uneven DAC steps removed (below) the whole chip gives
   29.8% at typical, 26.1% at ss_cold and 33.5% at ff_hot (trim bench).

Drift at 1.98 V after the steeper law
   The steeper current law strengthened the supply share, and the drift at
   1.98 V reached +8.6%. Doubling the supply-share resistor to 560 kohm
   brought it back to +2.3%. Supply and temperature taken together still
   reach +6.6% at 1.98 V and 85 C.

No kick at ss_cold
   The NAND3 of in, mid and en saw two slow starved edges that overlap only
   briefly, so at ss_cold p_n fell only to 0.42 V, and the merge in
   switch_driver did not respond at all. in and mid now pass through small
   inverter pairs before the NAND, whose stack is W=8, so p_n falls to about
   0.1 V at ss_cold. A dummy gate on mid replaces the load that the NAND used
   to put there, which keeps the pulse near 120 ps and the rising and
   falling stage delays within 1.5% of each other.

Rising and falling delays differ
   The rings run on rising and falling edges alike, while a burst fires on
   rising edges only, so a stage whose falling delay is 3% longer than its
   rising delay puts the ring prediction 1.5% off. The load on mid is now
   close to the load on out.

Uneven trim steps
   The DAC legs were single devices of 1.47, 2.94, 5.88 and 11.76 um, and the
   narrow legs carry less current per micron than the wide ones, so the step
   from code 7 to code 8 was 2.1 LSB. f_SW jumped by 12% there, the search
   had to take code 8, and fc at typical came out at 4.44 GHz (burst bench,
   schematic, tt). Every leg, the base and the reference are now built from
   fingers of 1.47 um (nf of 1, 2, 4 and 8, 10 for the base, 18 for the
   reference), and the sixteen steps agree within 0.1% in a DC sweep of
   starve_bias.

Bias lines that follow the switching rate
   The starving gates couple every edge onto vbn and vbp through their
   overlap capacitance, and the diode legs are too weak to hold the lines,
   so the bias settles where the switching rate puts it. Units 0 to 2 ran
   16 ps faster in sum in the ring of 2 than in the ring of 4, and a burst
   ran faster than either, which put the ring prediction 3.1% off at
   typical. Thirty 10 x 10 um MOS capacitors on each line bring it to about
   1% in the same whole-chip run.

A share proportional to absolute temperature leaves +-8% of drift
   The line's temperature slope grows with supply, and the supply
   correction it needs depends on process, so a share that adds the same
   current at every supply can't cancel both. In a model fitted to the
   transients (within 0.7 points) the best such share with a supply share
   left +-7.9% over tt, ss, ff, sf and fs. Two threshold stacks fed from vdd
   replace it: one subtracted from the reference below two NMOS thresholds,
   one added below an lvt PMOS and two NMOS thresholds. Both follow
   threshold, supply and temperature together, with no loop.

Fast trim range at ss_cold after the shares
   The shares raised the code 15 current at ss_cold and the fast range fell
   to 25.6%. A 19-finger reference leg lowers the DAC current by about 5% and
   restores 26.9% (trim bench, schematic).

Drift deck lost its first delay
   Each tran in a .control block writes a plot of its own, and reset applies
   .temp again. The deck keeps each delay in a variable and sets the
   temperature after reset.

Headroom deck reported a diode
   The vbp diode showed 74 mV of V_DS - V_dsat at ff_hot, but a diode can't
   leave saturation. The deck lists only devices whose drain is set
   elsewhere.

Kinked ramps after the pulse gate rebuild
   Since the pulse gate was rebuilt, the rising ramps of o1 and o3 flatten,
   and briefly reverse, near mid-supply while the next unit's pulse gate
   fires, so a single crossing at VDD/2 moves by up to 3% of t_d between
   neighbouring operating points (tt, 1.95 against 1.98 V: 235.7 against
   228.0 ps). Taken as the median interval over 20 to 80% of VDD, the code 8
   drift varies smoothly, and the present bias reads 4.3% at worst (ff, 85 C,
   1.62 V). The supply slope that holds t_d differs by about 10% between the
   slow-NMOS corners (ss, fs) and the fast-NMOS ones (ff, sf), which shares
   set by thresholds can't follow: four retunes of the two shares missed the
   row by 0.2 to 2.1 points, and a model of a third share gave about 3.5%.
   Neither the deck's measure nor the bias is changed yet.

Drift timed on the kick spacing
   The drift deck now takes t_d as a third of the interval from the fall of
   p1_n to the fall of p4_n, which is the spacing that the merge passes to
   the switch, so the kinked line ramps no longer move it. On the same bias
   the worst point at ff_hot went from +5.44% (o1 to o3 at VDD/2) to -4.54%
   at 85 C and 1.62 V (drift deck, schematic). The shares are set by poly
   resistors, whose low corner at ff_hot makes both shares strong there,
   while ss_cold with high resistors wants them stronger.

Core supply bounce
   The core supply bounced 87 mVpp at tt and up to 162 mVpp at ff, 1.98 V
   and -40 C during a burst through its 1 nH bond wire, and the line follows
   its own supply. A second tx_decap (about 50 pF, damped by its series
   poly resistor) now decouples vdd to vss at the top level. With it the
   code 8 drift lies within -0.60 to +0.33% at tt, -2.99 to +2.21% at
   ss_cold and -3.32 to +3.10% at ff_hot (drift deck, schematic), with no
   change to the shares.

Fast trim range on the drawn line
   On the drawn core the fast trim range at ss_cold fell to 24.83% (full
   sign-off run on the drawn core). The reference leg went from 19 to 21
   fingers, which lowers every leg's current by about 10% and gives 26.75%
   at ss_cold and 29.60% at tt (trim deck, drawn core); t_d at code 8 rose
   about 12%, so the trim settles about two codes higher.

Drift at 27 C
   Sampled at 27 C as well, the drift at ss_cold and 1.62 V reads 4.80% at
   code 8 (19-finger reference, drawn core), against 1.78% at -40 C and
   3.25% at 85 C. With the 21-finger reference it reads 5.23% at code 11,
   near the code the trim settles on, while the worst point at ff_hot is
   2.83%. The supply slope of t_d differs with the process (7.4% from 1.62
   to 1.98 V at ss, -2.0% at ff, 4.2% at tt, all at 27 C) and peaks near
   27 C, which one supply share set by a poly resistor can't follow.

   Both shares were first made stronger (MN2 21 um, MP5 15 um), so that
   the lvt share, which is still off at 1.62 V at ss, would carry the
   difference between the processes. It overcorrected the temperature
   slope (-6.16 to 3.87% at ss_cold, -4.62 to 6.51% at ff_hot). Single
   changes of about 8% to MN2, MP5, R4, R3 and R2 were then run at the
   three corners, and a linear fit of the eighteen drift points picked
   MN2 of 17.92 um, R4 of 352 um and R2 of 43.5 um. That bias gives -1.30
   to 2.58% at tt, -2.79 to 3.98% at ss_cold and -3.45 to 3.75% at ff_hot
   (drift deck at code 11, drawn core). Two further fitted candidates that
   also moved R1, MP4 and the subtracting diodes went over at ff_hot (5.05
   and 4.36%), and the fit puts the floor of these two shares near 3.7%,
   so the row holds with little margin. t_d at code 11 rose about 4%, the
   fast trim range at ss_cold went from 26.75 to 27.11% (trim deck), and the
   bias now draws 45.6 uA from vdd with the reference at ff with high
   passives, code 15, 1.98 V and 85 C (41.6 uA at ff_hot), where it drew
   50.3 uA before the reference leg went to 21 fingers (operating point of
   starve_bias alone).

Drift after the starved-pair window
   With the starved-pair window the drift at ss_cold, 1.62 V and 27 C read
   4.02%, 0.04 points over its value with the resistor window (clean-clone
   .ci/run of d0cb7f9, drift deck, drawn core). With the sources of the
   window pairs on an ideal supply it read 3.86%, so about 0.16 points come
   from the pairs' current through the core bond wires; two and four copies
   of the core decoupler made it worse (4.07 and 4.08%), and 5 pF on vbn and
   vbp moved it by 0.01 point. Single changes of about 5% to MN2, R4, R2, R1,
   MP5 and R3 were run at the eighteen points of tt, ss_cold and ff_hot, and
   a linear fit picked R4 of 289 um and MP5 of 8.5 um: -1.15 to 2.21% at tt,
   -2.52 to 3.68% at ss_cold, -3.53 to 3.79% at ff_hot and -2.15 to 1.65%
   at ss_cold_nom (signoff sim of the drift deck, drawn core). The worst
   point is now ff_hot at 1.98 V and -40 C, which none of the six parts
   lowers without raising another. t_d at code 11 rose about 1%, and the
   fast trim range at ss_cold reads 27.04% (trim deck).

Burst centre of the fast die at low supply
   On the ff die with low passives the tank with the bench load resonates
   near 4.45 GHz, and the trim, held from 1.8 V and 27 C, lets f_SW rise by
   about 3.7% at 1.62 V and 85 C. The row function_ff_low_supply runs the
   burst bench there. On the bias before the starved-pair window (beb52be)
   the ff die's code 12 ran its ring at 4.195 GHz at 1.8 V and 27 C, and
   the row read 4.43 GHz with f_SW of 4.364 GHz in pulse mode. With the
   starved-pair window and the retuned shares (c06726e) code 12 runs at
   4.113 GHz and the row reads 4.38 GHz, f_SW 4.296 GHz (signoff sim of the
   burst bench at ff_hot and 1.62 V, drawn core). No part was changed for
   this row. The margin rests on where code 12 falls on this die: a die
   whose code lands half a step, about 2.5%, above the target would read
   near the old figure there (an estimate from the two runs, not a run).

Unit 1 faster than the others
   In the rebuilt line unit 1 was 11 ps faster than units 2 to 4 at ss_cold
   (221.4 against 232 ps), which a second lead unit did not change. Its
   input, line_start, carried no wire load while o1 to o4 carry 10 fF
   between blocks. A 1.8 x 1 um MOS load on line_start brings unit 1 within
   0.2 ps at ss_cold and 3 ps at tt, and the ring prediction at tt went from
   1.45% to 0.54% (burst bench, schematic).

Switch driver
-------------

Merge with parallel PMOS inputs
   Four input pfets in parallel under a kick_en head, with the input nfets to
   a shared weak foot, left the merged node at 0.32 V, because one 2 um pfet
   fought three conducting nfets, and a weaker foot stretched the release.
   Each input now drives its own inverter, and the four inverter outputs
   drive four parallel nfets of a NOR, so every input sits in the same
   position.

Runt pulse through a 2/2 input
   At ss_cold a 115 ps pulse on p_k_n came through an input inverter of
   pfet W=2 and nfet W=2 as a runt and died in the merge. The input became
   pfet W=3 and nfet W=1, still 4 um of gate, and the delay line's dummy
   loads follow it.

Slow merge recovery
   A weak pull-up on the merged node, used to stretch the pulse, did not
   recover within one stage delay, so the first kick of a burst fired 20 to
   30 ps after the others. The pull-up became 2.75 um, and the gate pulse
   width is set by a weak nfet in the second inverter instead.

Switch of 25 um
   With the gate swinging rail to rail, 25 um gave 12 mA and 0.87 pC a kick
   at typical, well over the budget. The switch is 13.2 um in four fingers.

First kick late
   The shared merge and predriver nodes are not back at rest one stage delay
   after a kick, so the first kick of a burst fires later than the others:
   about 9 ps at typical, which makes f_SW taken from the gate crossings
   1.3% high.

Kicks that run together at ss_cold
   At ss_cold the input inverters see pulses that bottom at 0.2 to 0.3 V,
   their outputs rise slowly, and the merge node takes about 290 ps to fall,
   reset and release, longer than the 250 ps between kicks. The gate stays
   high for about 400 ps after the first kick, so a burst gives one or two
   kicks. A second design in which each input pulls the merge node down
   through its own two-nfet stack, with a pull-up switched on only after the
   kick, brought the first-kick error to +1.4 ps at typical and +3.0 ps at
   ff_hot, but also failed at ss_cold, and it was not taken. The whole kick
   path was then redesigned (see Kick path).

Low-band rejection set by the supply ring
   The highest bin below 2 GHz sat at 0.48 GHz at every corner, where the
   vdd_tx wires ring with the damped decap bank, and the rejection was
   12.2 dB at typical and 10.8 dB at ff_hot. The damping resistor went from
   4 to 12 ohm, which gives 14.0 dB at typical and 12.8 dB at ff_hot in the
   same bursts. At ss_cold it gives 9.9 dB, where the merged kicks are the
   larger cause.

Ring closure and prescaler
--------------------------

TSPC state lost at a low clock rate
   At ff_hot the first TSPC stage failed below about 5 MHz, because leakage
   of the clock pfet lifted a floating low node by 0.45 V in 30 ns. A weak
   nfet from that node to the evaluation foot, gated by the second-stage
   node, holds it.

Crowbar current with the clock stopped
   In pulse mode pre_in is held low, and the floating stage outputs settled
   at mid-rail at ss_cold, drawing 4.7 uA. Weak keepers on the output and
   second-stage nodes make every stage static at either clock level. A first
   keeper shared its foot with another and made a DC path of 55 to 118 uA,
   so each keeper got its own clock-gated foot.

Weak prescaler feed
   With the keepers' extra clock load an inv_1 feed no longer swung the
   first stage fully above about 1.8 GHz at ss_cold. The feed became an
   and2_2 on in0, which also unloads the closure node (t_c at typical fell
   from 263 to 236 ps).

Metastable operating point
   The keepers form latches, and ngspice can find their metastable point as
   the operating point (one stage at 0.64 V and 2 uA at ss_cold). It
   resolves within about 40 ns of transient, so idle currents are read
   after that.

Mode control
------------

Trigger cut short at the end of the hold-off
   in0 was trig gated by kick_en, so a trigger that straddled the rise of
   kick_en left a narrow in0 pulse that the line carried part way. kick_en
   now comes from a set-reset latch of two NOR2 cells that sets only while
   trig is low, so a trigger that is high when the hold-off ends is ignored
   whole.

Hold-off lost after a short test pulse
   The hold-off resistor charged its node as slowly as it discharged it.
   With 0.5 ns of test, kick_en rose 0.21 ns after test fell and ring edges
   still in the line fired 14 kicks at tt (modes deck on the first cut). A
   4 um pfet now charges the node within 0.3 ns while test is high. A 1 um
   pfet left the hold-off about 1 ns short.

Latch decision ahead of the rise of kick_en
   With a kit reset latch behind and2b gates, the decision came 330 to
   390 ps before kick_en rose at tt, and at ss_cold earlier than a sweep of
   +-t_d could reach. Two NOR2 gates and a set gate one stage from trig
   bring it to about 250 ps (tt) and 300 ps (ss_cold), and the sweep covers
   +-2 t_d.

Partial burst at ss_cold_nom
   After the temperature share was retuned, the modes deck at ss_cold_nom
   read 3 kicks for a trigger that rose 246 ps before kick_en (clean-clone
   .ci/run of 25d2a57); tt, ss_cold and ff_hot read none. The deck steps
   the trigger by a quarter of the code 8 stage delay, and a step now lands
   in the latch's commit window, which is about 16 ps wide at ss_cold. The
   cause is the latch, which commits during the slow rise of kick_en;
   arming it on the falling edge of trig is not built, and the row is
   listed.

CPU time of the modes deck
   Nine chips in one transient took 460 s at tt, because every chip took the
   smallest time step of any. One chip a run takes 160 to 240 s a corner.

Benches
-------

Ring runs dominate the burst bench
   With the final delay unit a ring run costs about 0.5 s of CPU time a
   simulated nanosecond, and the burst bench took 834 s at typical, over
   its budget of 10 minutes. A larger largest time step made the runs
   slower (117 s against 90 s for one ring at 20 ps), while trtol=10 gave
   80 s with the same period to six digits. The runs now stop 50 estimated
   ring periods after test rises, enough for six prescaler edges, and the
   second point of the trim line is code 12, whose ring is quicker than
   code 4 or code 0.

CPU time of the benches
   Measured with ``signoff sim`` on one thread at typical, user time: burst
   549 s, trim 47 s, skew about 5 s a sample (150 s for the 30 samples of
   its row), tank under 2 s. The burst bench took 526 s at ff_hot and 675 s
   at ss_cold, where its two extra ring runs at the corner are slowest, so
   ss_cold is still over the budget.

Tank resonance with the package wire
   The tank bench gives f_o of 4.18 GHz at typical with the 1 nH package
   wire between the out pad and the DC block, where the plan expected
   3.83 GHz without it. The trim target follows the bench with the wire.

Trim rounded up to the next code
   With the drift held, rounding the trim up no longer protects ff_hot, where
   the tank resonance is 4.48 GHz. Code 9 was the lowest at or above
   4.18 GHz at ff with 1.8 V and 27 C (4.43 GHz, against 4.11 GHz at code 8),
   and fc at ff_hot came out at 4.40 GHz, on its limit (burst bench,
   schematic). The trim procedure now takes the code nearer the target on a
   log scale, which bounds the residual to half a step either way.

CPU time of the rebuilt benches
   Measured with ``signoff sim`` while other simulations shared the machine:
   burst 457 s of wall time and 583 s of CPU at tt, 527 s and 708 s at
   ff_hot; the two ring runs of a trim step now run side by side. The
   burst bench's limit is 30 minutes. The modes deck takes 160 to 240 s of
   CPU a corner on one thread.

Ring runs repeated at the longest length
   On the drawn core with the 21-finger reference the first ring run of the
   trim and the corner's rings were too short for six ring_div edges, so
   each was run again at 250 ns, and the burst bench at ss_cold did not
   finish in 30 minutes (2768 s of CPU time by then). The nominal ring
   period now follows the drawn core, the first run and the corner's rings
   start with 10 to 15% of margin, the trim's line runs through codes 11
   and 15, where the trim now settles, and the five corner runs share two
   threads. The bench then took 1388 s of CPU time and 15.6 minutes at tt,
   and 2073 s and 20.8 minutes at ss_cold, with the same figures as before
   (burst bench, drawn core). Its limit is 70 minutes.

CPU time on the drawn core
   Measured with ``/usr/bin/time`` around ``signoff sim``, one ngspice
   thread a run, while at most two other benches shared the machine. The
   skew, drift, headroom and tank benches take under two minutes a corner
   and were not timed one by one; ff_hot was not timed apart from the
   sign-off run.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - CPU (s)
        - Wall (min)
        - Limit (min)
      * - burst
        - tt
        - 1388
        - 15.6
        - 70
      * - burst
        - ss_cold
        - 2073
        - 20.8
        - 70
      * - trim
        - tt
        - 238
        - 4.1
        - 15
      * - trim
        - ss_cold
        - 302
        - 5.1
        - 15
      * - modes
        - ss_cold
        - 387
        - 6.5
        - 25
      * - merge
        - ss_cold
        - 95
        - 1.6
        - 4

   The whole ``.ci/run`` took 32.8 minutes of wall time on 8 cores in a
   fresh clone.

CPU time after the bias retune
   On a later machine, with the retuned bias and several benches at once,
   the same benches took two to two and a half times the CPU of the table
   above: burst at ss_cold 4890 s (50.7 minutes of wall time), trim 572 s
   at tt, 495 s at ss_cold and 552 s at ff_hot, and merge 218 s at ss_cold
   on the unchanged design. One ring run of 148 ns at code 15, alone with
   two other ngspice processes, took 538 s, where ring runs of 100 to
   170 ns took 2.5 to 6.6 minutes before. The limits are twice the slowest
   of these: burst 170 minutes, trim 25 and merge 10. The modes deck was
   not timed again, and its limit of 35 minutes is its earlier 387 s at
   ss_cold scaled the same way. The whole ``.ci/run`` then took 52.6
   minutes of wall time on 8 cores in a fresh clone of commit cb21eb2, of
   which the haitone spec check took 2505 s.

Trim deck killed for memory
   The trim deck held eight chips in one transient, about 5.8 GB, and in a
   clean-clone ``.ci/run`` of d0cb7f9 the kernel killed its ngspice at tt
   while other benches ran. The deck now runs one chip and steps the code
   in a loop with alterparam and reset, in 0.75 GB, with the same figures.

CPU time with the starved-pair window
   The starved-pair window adds six devices of many fingers to each unit,
   and the new corner runs the burst bench at two temperatures. The whole
   ``.ci/run`` of 25d2a57 took 67.1 minutes of wall time and 23216 s of
   CPU on 8 cores in a fresh clone, of which the haitone spec check took
   3857 s. Its burst bench at ss_cold_nom took 53 minutes of wall time with
   two ngspice threads, so at most 106 CPU minutes, and the bench's limit
   went from 170 to 220 minutes. The benches were not timed alone on one
   thread. The clean-clone ``.ci/run`` of 3f806ab, which lists the partial
   burst at ss_cold_nom, ended with exit 0 after 62.2 minutes of wall time
   and 21165 s of CPU on 8 cores. The run of a10b9b6, with the trim deck's
   codes in one loop, ended with exit 0 after 56.1 minutes of wall time and
   19090 s of CPU, still over the CPU time budget (cpu.burst). The run of
   5081988, which adds the burst run of the ff_hot die at 1.62 V, ended with
   exit 0 after 55.2 minutes of wall time and 20859 s of CPU.

Layout
------

Tank off its target after extraction
   The drawn tank capacitor added 82 fF at out, 71 fF of it from the
   generator cell, where Magic counts the metal4 top-plate strap over the
   metal3 bottom plate. The tank bench's f_o fell from 4.175 to 4.063 GHz at
   tt, 2.8% under the trim target. The four units went from 13.9 to
   13.54 um, which gives 1.577 pF extracted at tt and f_o of 4.177 GHz.

First delay line 55% slower than its schematic
   The first drawn unit was 55.8 x 60.5 um, with a channel of 29 metal3
   tracks and in and out running the whole width. mid carried about 28 fF
   and each o_k about 35 fF of wire, as much as the gate load, and the
   extracted stage delay at code 8 was about 365 ps at tt against 235 ps on
   the schematic (line_step bench), beyond what the trim can recover. The
   unit is being redrawn compactly.

First switch driver lost the kick at ss_cold
   With a guard ring round every device the first drawn switch driver put
   about 13 fF of wire on each merge node (162 fF in all). The merge then
   ate 27 ps of a p_k_n pulse at tt against 16.5 ps on the schematic, and at
   ss_cold a 119 ps pulse came out as runts that peaked near 0.7 V
   (gate_pulse bench); in the whole chip no kick fired at ss_cold, and the
   window had to grow to about 140 ps of p_k_n there to give 36 to 38% of
   t_d (scratch kick bench, extracted driver). The driver is being redrawn
   without per-device rings.

Drawing slips caught on the way
   Six units placed at the origin and then moved left one unit in the GDS
   (LVS saw 18 of 83 nfets), because Magic refuses to place a cell on an
   exact copy of itself; each unit is now placed at its own origin. A rerun
   that loaded the previous run's saved views kept old wiring and shorted
   vdd to vss; the script now deletes its views first. Magic reuses its
   generated device cell names from run to run, so two drawn cells gave one
   name to different devices; each cell's devices now carry its own prefix.
   A Magic ``gds write`` to a path it can't write, or a ``paint`` of an
   unknown layer, raises no Tcl error, so each script checks that its GDS
   exists.

Crossed corners
---------------

The first ``make -j6 crossed`` ran the burst, trim, merge and tank benches
at the eight crossed corners of benches/crossed.toml on the schematic core
with the pulse gate that opened on open_late and a 10 um window resistor. Figures of the burst bench are at the
code that the trim procedure found at 1.8 V and 27 C of the corner's process
and passives. A row marked missed is one the locked corners hold.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 10 16 14 24

   * - Corner
     - Code
     - fc (GHz)
     - Vpp (mV)
     - Kick widths (% of t_d)
     - Merge, codes 0 and 15
     - Missed
   * - sf, 1.8 V, 27 C
     - 9
     - 4.19
     - 493
     - 37.0 to 37.7
     - 4 and 4, 2.4 ps
     -
   * - fs, 1.8 V, 27 C
     - 7
     - 4.23
     - 508
     - 42.7 to 44.8
     - 4 and 4, 3.0 ps
     -
   * - ss, 1.98 V, -40 C
     - 9
     - 4.14
     - 557
     - 36.5 to 37.6
     - 4 and 4, 3.1 ps
     -
   * - ss, 1.62 V, 85 C
     - 9
     - 4.12
     - 214
     - 28.3 to 29.8
     - 0 and 4
     - kick width under 30%; no kick at code 0; swing 214 mVpp, under the
       240 mVpp aim
   * - ff, 1.62 V, 85 C
     - 6
     - 4.31
     - 416
     - 41.1 to 43.0
     - 4 and 4, 6.1 ps
     - merge skew
   * - ff, 1.98 V, -40 C
     - 6
     - 4.16
     - 824
     - 40.3 to 41.0
     - 4 and 4, 1.6 ps
     - power 494 uW (the row is held at typical only)
   * - ss, 1.62 V, -40 C, low passives
     - 12
     - 16.6
     - 40
     - no kick
     - 0 and 0
     - no kick fires; t_d at code 8 is 300 ps
   * - ff, 1.98 V, 85 C, high passives
     - 4
     - 3.88
     - 616
     - 45.6 to 46.5
     - 4 and 1
     - kick width over 45%; one merged pulse at code 15; power 550 uW

The trim ranges held at every crossed corner (26.4 to 34.0% fast, 87.6 to
130.1% slow), and the tank resonance followed the MIM corner only (4.17 to
4.18 GHz with nominal passives, 4.48 GHz low, 3.91 GHz high). The failures
are the fixed kick window of the design review's DR29 and DR30; they stand in
``signoff/pending`` as kick.crossed.

``make crossed`` then ran the same benches on the drawn core, with the
delay line, switch driver and tank capacitor extracted, at the commit whose
clean-clone sign-off the README records. The burst benches of sf and fs at
1.8 V and 27 C first ran at low priority and passed their 70-minute limit
after the trim, so they were run again on their own at normal priority.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 10 16 14 24

   * - Corner
     - Code
     - fc (GHz)
     - Vpp (mV)
     - Kick widths (% of t_d)
     - Merge, codes 0 and 15
     - Missed
   * - sf, 1.8 V, 27 C
     - 13
     - 4.31
     - 450
     - 38.8 to 40.6
     - 4 and 4, 2.3 ps
     -
   * - fs, 1.8 V, 27 C
     - 9
     - 4.11
     - 404
     - 40.6 to 41.6
     - 4 and 4, 4.0 ps
     -
   * - ss, 1.98 V, -40 C
     - 13
     - 4.26
     - 505
     - 38.1 to 39.5
     - 4 and 4, 3.8 ps
     - power 408 uW (the row is held at typical only)
   * - ss, 1.62 V, 85 C
     - 13
     - 4.10
     - 207
     - 32.6 to 35.1
     - 4 and 4, 2.1 ps
     - swing 207 mVpp, under the 240 mVpp aim
   * - ff, 1.62 V, 85 C
     - 9
     - 4.33
     - 380
     - 41.9 to 43.1
     - 4 and 4, 8.1 ps
     - merge skew
   * - ff, 1.98 V, -40 C
     - 9
     - 4.33
     - 789
     - 42.1 to 42.8
     - 4 and 4, 3.0 ps
     - power 490 uW (the row is held at typical only)
   * - ss, 1.62 V, -40 C, low passives
     - none
     -
     -
     - no kick
     - 0 and 0
     - code 15 gives f_SW 3.92 GHz at 1.8 V and 27 C, under the 4.18 GHz target, so the trim stops; no kick fires at codes 0 and 15
   * - ff, 1.98 V, 85 C, high passives
     - 7
     - 4.13
     - 576
     - 45.0 to 45.9
     - 4 and 4, 15.6 ps
     - kick width over 45%; merge skew; power 521 uW

The trim ranges held at every crossed corner (25.9 to 33.3% fast), and the
tank resonance followed the MIM corner only (4.17 GHz with nominal
passives, 6.5% above the target with low passives, 6.3% below with high).
The window that opens on open brought ss at 1.62 V and 85 C inside the Kick
timing budget with four kicks at codes 0 and 15, and ff with high passives
no longer merges at code 15. The 21-finger reference leg, which holds the
fast trim range at ss_cold, leaves ss with low passives short of the target
at code 15 (3.92 GHz), and there the p_k_n pulses still fire no kick. These
stand in ``signoff/pending`` as kick.crossed and trim.crossed.

After the shares were retuned (see Drift at 27 C), the drift deck alone was
run at the crossed processes and passives with ``signoff sim
benches/crossed.toml drift``, each over its own grid of 1.62 and 1.98 V and
-40, 27 and 85 C at code 11 on the drawn core. The other crossed benches
were not run again on that bias.

.. list-table::
   :header-rows: 1

   * - Process and passives
     - Drift of t_d (%)
     - Worst point
   * - sf, nominal passives
     - -2.67 to 3.58
     - 1.98 V, -40 C
   * - fs, nominal passives
     - -2.72 to 3.66
     - 1.62 V, 27 C
   * - ss, low passives
     - -3.24 to 4.99 (missed)
     - 1.98 V, -40 C
   * - ff, high passives
     - -2.64 to 3.20
     - 1.62 V, 27 C

Three more crossed runs on the retuned bias, each alone in its own folder
with ``signoff sim benches/crossed.toml``, drawn core. At ff with high
passives, 1.98 V and 85 C the trim took code 7, and the burst gave fc of
4.03 GHz, 581 mVpp and kicks of 43.8 to 44.5% of t_d, now inside the Kick
timing budget (45.0 to 45.9% before the retune), with 522 uW. At ss with
low passives the trim found f_SW of 3.11 GHz at code 11 and 3.73 GHz at
code 15, under the 4.18 GHz target, and stopped there (3.92 GHz before the
retune); its trim deck at 1.62 V and -40 C gives 29.4% fast range. At ff,
1.62 V and 85 C the merge deck gives four pulses at codes 0 and 15 and
7.45 ps of merge skew (8.1 ps before). The burst took 4249 s of CPU and
42.8 minutes of wall time at ff with high passives.

After the temperature share was retuned for the starved-pair window (R4
289 um, MP5 8.5 um), the drift deck alone was run at the crossed corners
(``signoff sim benches/crossed.toml drift`` over its six supply and
temperature points, drawn core). ss with low passives reads 5.07% at
1.98 V and -40 C (4.99% before); sf reads -2.82 to 3.56%, fs -2.74 to
3.44%, ff with high passives -2.63 to 3.24%, and ss and ff with nominal
passives stay within -2.15 to 1.67%. The burst, trim, merge and tank
benches of ``make crossed`` were not run again on this bias.
