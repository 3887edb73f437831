Design review
=============

The plan was reviewed before any circuit was designed, by reading and by hand
calculation, and a second reading of the plan and the specification followed.
Each finding below holds a failing case, the fix taken and the run that
shows it. Where the run does not exist yet, the table says so, and the case
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - A kick of 0.15 pC from a 3 to 6 mA switch gives 100 to 180 mVpp with
       N=4, since at Q_T of 1.7 only 17% of a kick is left a cycle later.
     - Kick of 0.5 to 0.65 pC (6.5 to 8 mA peak) at typical and at least
       6 mA at ss_cold, from an nfet_01v8 switch of about 25 um.
     - burst bench, ``swing_n4`` at every corner
   * - DR2
     - serious
     - An undamped 10 pF decap on vdd_tx rings with the 1 nH supply wires
       near 1.1 GHz, and the ringing reaches the antenna through the coil:
       9 to 11 dB of low-band rejection against 12.
     - ``tx_decap`` holds 10 pF at the switch and 40 pF behind a poly
       resistor, which damps the supply resonance. The resistor is 12 ohm,
       not the planned 4 ohm, because the damped bank and the wires still
       rang at 0.48 GHz.
     - burst bench, ``low_band_rejection`` with the bench's bond wires
   * - DR3
     - serious
     - On a fixed current the stage delay follows vdd by about 10% over the
       supply range, and the locked corners pair 1.98 V with the low MIM,
       so fc falls below 3.6 GHz at ff_hot.
     - Part of the starving current tracks vdd, so the delay at one code
       drifts by no more than about 4%.
     - drift deck (not written yet); ``function`` at every corner
   * - DR4
     - serious
     - With en low in test mode the NAND3 gates stop switching, the Miller
       load on in and mid changes, and the ring runs 1 to 10% faster than
       the burst.
     - en stays high in both rings, and kick_en blocks the kicks in
       ``switch_driver``.
     - burst bench, ``ring_prediction`` at every corner
   * - DR5
     - serious
     - A NAND4 merge puts each input at its own stack position (about 40 ps
       end to end), and unit 1 sees the sharp ring_mux edge, not a starved
       one.
     - Merge with every input in the same position, and a lead unit 0
       common to both rings.
     - merge deck (not written yet); ``ring_prediction``
   * - DR6
     - serious
     - A pfet_01v8 vbp diode (about 1.18 V threshold at ss and -40 C) in
       series with the cascoded trim DAC leaves 0.09 to 0.19 V at 1.62 V,
       so the DAC leaves saturation at ss_cold.
     - pfet_01v8_lvt for the vbp diode and the starving PMOS, and a
       low-voltage cascode on the NMOS side.
     - headroom deck (not written yet); ``trim_range_*`` at every corner
   * - DR7
     - serious
     - Counting the rings on transistors over a tester window takes hours a
       corner, and a window that fits in a run is 10 to 19% off.
     - Ring periods come from interpolated ring_div edges over two settled
       periods, and the counts are formed from W = 2^10 x 100 ns.
     - burst bench CPU time; the logic bench (not written yet) proves the
       counting
   * - DR8
     - moderate
     - A binary DAC on a fixed base cannot give both a 30% fast range and a
       step under 5%.
     - Trim given as current ratios, I15/I8 of about 1.40 and I0/I8 of
       about 0.55; the search rounds up, so the residual is 0 to one step.
     - trim bench; ``trim_code`` of the burst bench
   * - DR9
     - moderate
     - If test falls while ring edges are still in units 1 to 3, up to four
       kicks fire with no trigger, and entering test mode a runt kick can
       fire before the enables fall.
     - kick_en falls before the ring is selected and rises at least 3 ns
       after the mux returns to trig.
     - modes deck (not written yet)
   * - DR10
     - moderate
     - Low-band rejection judged from 100 MHz leaves part of the band below
       2 GHz unjudged.
     - Judged from the first non-DC bin of the 10 MHz grid up to 2 GHz.
     - ``tests/test_measure.py``
   * - DR11
     - moderate
     - ring_div falls to about 12 MHz at code 0 and 1.98 V, below the first
       range of 18 MHz.
     - The counting window is sized for 10 to 60 MHz, at least 1,000
       counts.
     - logic bench (not written yet)

The request to run the mismatch row at every corner was not taken. The
specification asks for one fixed-seed run, and signoff runs a row with
samples at typical.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR12
     - serious
     - The out pad reaches the off-chip DC block through a package wire,
       which the bench left out. At the tank frequency the wire and the DC
       block turn the antenna branch inductive, which lifts the resonance from
       3.74 to 4.18 GHz at typical (tank bench with and without the wire,
       schematic), so a trim target taken without the wire sits about 10%
       below the real f_o.
     - The bench carries 0.5 ohm and 1 nH between the out pad and the DC
       block, and the trim target (4.18 GHz) is taken from the tank's AC run
       with that load. The tank capacitor stays at the specified 1.58 pF, so
       f_o is 3.91 GHz at ss_cold and 4.48 GHz at ff_hot.
     - tank bench; burst bench
   * - DR13
     - moderate
     - A trigger that comes soon after test falls can reach the line while
       kick_en is still low, so the first kicks of a burst are blocked and
       the later ones pass: a truncated burst.
     - In pulse mode in0 follows trig only while kick_en is high, so such a
       trigger gives a whole burst once kick_en rises, or none. The
       datasheet gives the longest kick_en delay after test falls, within
       which a trigger may be late.
     - modes deck with a first burst after test (not written yet)

Review of the first cut
-----------------------

The first whole circuit was read as netlists and as burst waveforms at the
three locked corners and at four more corners of the kit (burst bench,
schematic, trim at 1.8 V and 27 C of each process).

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR14
     - serious
     - The pulse was set at one inverter, about half of t_d, which left no
       gap for the merge and predriver. At ss_cold kicks 1 and 2 left one
       390 ps gate pulse, so N=2 gave one kick (186 mVpp, 1.1 dB of
       low-band rejection).
     - Kick timing budget: each kick a separate gate pulse above VDD/2 for
       30 to 45% of t_d, at least a third of t_d below 0.3 V between kicks,
       widths within 10%. A new pulse gate and a static merge (see Kick path
       in the design notes).
     - burst bench Kick timing rows at every corner; merge deck at codes 0
       and 15
   * - DR15
     - serious
     - The window was the first starved inverter's falling delay, which the
       trim does not hold. At sf all four kicks merged (fc 0.55 GHz), at fs
       and at ss with 1.62 V and 85 C no kick fired.
     - A window set by a poly resistor into the close inverter, which does
       not depend on the N to P ratio or on the trim code.
     - crossed make target (sf and fs, and the crossings of supply,
       temperature and passives)
   * - DR16
     - serious
     - At ff with 1.98 V and -40 C f_SW rose to 4.54 GHz and fc to 4.50 GHz.
       The code 8 delay was 272 ps at ff_hot against 222 ps at typical.
     - Supply and temperature shares in starve_bias, sized to hold t_d at
       code 8 within +-4% over 1.62 to 1.98 V and -40 to 85 C. Met at tt and
       ss_cold; missed at ff_hot after the pulse gate was rebuilt (DR40).
     - drift deck (row drift, every corner and every supply and temperature
       combination); crossed make target
   * - DR17
     - moderate
     - The trim target (4.18 GHz) is typed from one tank run, and nothing
       flags it when the tank moves.
     - A row at typical holds the tank bench's f_o within 1% of the target.
     - tank bench, row tank_target
   * - DR18
     - serious
     - The burst bench at ss_cold needed about 21 minutes of wall time on a
       slower machine of the same kind, against its 20-minute limit.
     - The two rings of each trim step run side by side, one ngspice thread
       each. The bench's limit is 30 minutes, twice its slowest CPU time.
     - CPU and wall times recorded in the design notes
   * - DR19
     - serious
     - The first Kick timing budget asked for 80 ps below 0.3 V at codes 0
       and 15, which code 15 can't give, and the Kick and Switch rows
       disagreed on the switch.
     - Codes 0 and 15 need four separate pulses only. The switch is 18 um,
       which gives 341 mVpp at ss_cold with kicks of about 38% of t_d
       (burst bench, schematic).
     - merge deck; swing_n4
   * - DR20
     - serious
     - A trigger that straddles the rise of kick_en after test falls leaves
       in0 high for as little as 0.1 ns, and 1 to 3 kicks fire.
     - kick_en rises only while trig is low.
     - modes deck, both trigger edges swept across the rise of kick_en
   * - DR21
     - serious
     - The trim search alone took 440 s at ss_cold, and a merge or model
       bench that needed the found code would repeat it.
     - The Kick timing figures come from the burst bench's own N=4 burst.
       The merge deck runs at codes 0 and 15, which need no search.
     - CPU times recorded
   * - DR22
     - serious
     - t_d rose about 0.12%/K on a flat reference (15% from -40 to 85 C).
     - See DR16 and DR40. A share proportional to absolute temperature alone left
       +-7.9% over the five process corners in a fitted model, because the
       line's temperature slope grows with supply and the supply slope it
       needs depends on process. Two shares that follow threshold voltage
       were used instead (design notes, Delay unit and bias).
     - drift deck

Review of the rebuilt kick path, bias shares and kick_en latch
--------------------------------------------------------------

The plan for the rebuilt kick path, the bias shares and the kick_en latch was
read before they were built, by hand and with short ngspice runs on the
first-cut netlists and on realizations sized for the reading.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR23
     - serious
     - A short test pulse never charged the RC hold-off. With test high for
       1 ns and no trigger, kick_en rose 0.21 ns after test fell and the
       gate crossed VDD/2 three times (tt, first cut).
     - A 4 um pfet charges the hold-off node while test is high; the
       resistor alone discharges it.
     - modes deck, test pulses of 0.5 to 8 ns at codes 8 and 0, row
       modes_stray_kicks
   * - DR24
     - moderate
     - With the high resistor corner kick_en rose 8.65 ns after test fell at
       ss_cold, not 7.6 ns as documented.
     - The modes deck measures the rise at each corner (9.83 ns at ss_cold)
       and centres its sweep on it. The README asks for trig low for 11 ns
       after test falls.
     - modes deck, figure kick_en_delay_ns
   * - DR25
     - serious
     - Both window edges were timed from the slow starved ramp on in. With
       the planned side pair the window share of t_d ran from 0.41 to 0.63
       over the corners, and kicks were lost at ss_cold and sf.
     - The window was rebuilt from a poly resistor into the close inverter,
       fed from a sharp copy of in (design notes, Kick path). The matched
       side pairs proposed in the reading were not built.
     - burst bench Kick timing rows; crossed make target
   * - DR26
     - moderate
     - Unit 1 was faster than units 2 to 4, which put pulse-mode f_SW off
       the ring prediction.
     - line_start got a MOS load that stands in for the wire load on o1 to
       o4, which brought unit 1 within 0.2 ps at ss_cold. A second lead unit
       did not help.
     - burst bench, ring_prediction
   * - DR27
     - moderate
     - A temperature share added at the reference node raises the cascode
       gates of the DAC through R2 and could push code 15 out of saturation
       at ss_cold.
     - The shares as built keep the reference-leg current between 7.5 and
       8.7 uA, so the drop on R2 barely moves.
     - headroom deck at tt, ss_cold and ff_hot, codes 0 and 15
   * - DR28
     - moderate
     - The added devices and a fine trigger sweep push CPU time past the
       budget.
     - The modes deck runs one chip a run (160 to 240 s of CPU a corner),
       and the two rings of each trim step run side by side.
     - CPU times in the design notes

Review of the kick path as built
--------------------------------

The kick path as built was read against the specification and run on the
whole-chip rig at its found code over the locked corners and crossed corners
of process, supply, temperature and passives, with fixed-seed mismatch
samples at tt and ss_cold. The locked corners meet the Kick timing rows. The
findings below are open unless the Fix column says otherwise, and each stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR29
     - serious
     - The window is fixed in time and the merge narrows pulses by about
       10 ps at tt and 34 ps at ss_cold. ss with low passives at 1.62 V and
       -40 C fired no kick; ss with typical passives at 1.62 V and 85 C gave
       27 to 28% of t_d; fs gave 45 to 50% and ff with high passives at
       1.62 V and -40 C 52 to 56%.
     - Open. A window built from stages that track t_d and a merge with
       equal rise and fall delays were proposed. A merge with equal rise and
       fall was built and tried, but p_n pulses under 110 ps do not reach
       ground at ss_cold, which left the gate at 47 to 53% there.
     - crossed make target; a kick deck at the found code over the crossed
       corners
   * - DR30
     - serious
     - At code 15 ff with high passives gave one merged gate pulse, and ss at
       1.62 V with low or typical passives gave no pulse at code 0 or 15.
     - Open, as DR29.
     - merge deck at the crossed corners
   * - DR31
     - moderate
     - At ss_cold and code 15 the four p_k_n to gate delays spread 6.1 ps,
       against 4 ps. About 1.3 ps of it is the bounce of vss_tx against
       vss, and the rest kicks 3 and 4 arriving early.
     - Open. A faster reset of the odd and even nodes and a predriver
       return apart from the switch source were proposed.
     - merge deck, row merge_skew
   * - DR32
     - serious
     - In 13 of 16 fixed-seed mismatch samples at ss_cold the width spread
       was over 10%. A window resistor 3% short took 9 ps off one kick, and
       10 mV of offset at the close inverter 6 ps.
     - The resistor became 0.69 um wide (four times the area) and the close
       inverter 14/7 um. Still open: 16 samples of one N=4 burst then gave a
       spread over 10% in 6 samples at ss_cold (code 7, worst 18.5%) and in
       2 at tt (code 8, worst 12.9%).
     - a scratch kick bench with 16 mismatch samples; a project deck is not
       written
   * - DR33
     - moderate
     - A rise of pw_ext while the line is still high after an N=2 burst
       fires units 3 and 4 together, with no trigger edge (366 mVpp at tt).
     - Open. pw_ext must be static while trig is high and for 3 ns after
       it falls, which the README states; gating en34 with trig was
       proposed.
     - a modes deck case toggling pw_ext with trig high (not written)
   * - DR34
     - moderate
     - Burst energy is 13.9 pJ at tt against about 5.5 pJ in the budget,
       2.3 pJ more than the first cut, which leaves 67 uW under the 400 uW
       power row.
     - The budget is restated from the burst bench. Shrinking the pulse
       gates is left for later.
     - burst bench, energy_pj and power_uw
   * - DR35
     - moderate
     - p_k_n enter the vdd_tx domain with no level shift. With vdd at
       1.62 V and vdd_tx at 1.98 V the gate widths are 49 to 52% at tt, and
       vdd_tx draws 181 uA at rest at ff, 85 C.
     - vdd and vdd_tx must be the same supply within 50 mV, which the
       README states.
     - a burst with unequal supplies (not written)

Review of the bias shares and the kick_en latch as built
--------------------------------------------------------

The bias shares and the kick_en latch as built were read against the
specification and run with the project's benches and small decks of the
built netlists. Each finding stands in ``signoff/pending`` unless the Fix
column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR40
     - serious
     - With the rebuilt pulse gate the drift row misses at ff_hot: +5.3% at
       1.98 V and -40 C and +4.4% at 1.98 V and 85 C. Both shares go as 1/R,
       and one open-loop supply share could not hold ff_hot and ss_cold
       together in a trial retune.
     - Open. The shares still carry the sizes found on the first-cut pulse
       gate; the sign-off run gives +5.44% at 1.98 V and -40 C, -4.99% at
       1.62 V and 85 C and +4.20% at 1.98 V and 85 C at ff_hot. Four
       retunes of the two shares missed by 0.2 to 2.1 points, and the deck's
       single VDD/2 crossing moves by up to 3% (design notes, Kinked ramps).
     - drift deck, row drift, at every locked corner
   * - DR41
     - serious
     - The core supply bounces 87 mVpp at tt and 136 to 162 mVpp at ff,
       1.98 V and -40 C during the edges that the drift deck times, against
       a 20 mV budget, and the line follows its own supply. The crossed drift
       at ff_high_cold read -6.75%.
     - Open. A damped 50 pF decoupler on vdd (a second tx_decap) was tried:
       it moved t_d at ff, 1.8 V and 27 C by 3.5%, so the shares must be
       tuned together with it, which has not been done.
     - a core-bounce figure in the burst bench; crossed drift at
       ff_high_cold
   * - DR42
     - moderate
     - The latch commits early in the slow rise of kick_en, so a trigger
       just before kick_en crosses VDD/2 gets a burst up to 1.3 ns late at
       ss_cold, and a bisection at tt held kick_en metastable for more than
       1.9 ns, with one kick in a window about 3 fs wide. The modes deck's
       58 ps steps miss both.
     - kick_en now drives only an inverter pair in switch_driver. Arming the
       latch on the falling edge of trig was proposed and is open. The
       README states the late burst.
     - modes deck with the trigger-to-first-kick latency (not written)
   * - DR43
     - moderate
     - At code 15, 1.98 V and 85 C the bias draws 47.7 uA at ff and 50.3 uA
       at ff with high passives, against a 50 uA budget. The vbn leg takes
       23.4 uA.
     - Open. Scaling down the vbn leg was proposed.
     - a bias-current figure in the headroom deck (not written)

Review of the core decoupler, the drift measure and the trim row
----------------------------------------------------------------

The damped decoupler on vdd, the drift deck timed on the spacing of p1_n to
p4_n and the row on the trim's carry steps were read against the
specification and run on the schematic core with the drawn tank (signoff sim
and hand decks built from its netlists). Gate leakage of the decoupler could
not be judged, because the kit's models leave the gate current off.

.. list-table::
   :header-rows: 1
   :widths: 8 10 42 24 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR44
     - serious
     - At ss_cold a trigger whose rising edge comes 214 to 230 ps before
       kick_en crosses VDD/2 gives two or three kicks, in a window about
       16 ps wide (176 to 190 ps without the decoupler). The decoupler moves
       the window onto the modes deck's 58 ps grid, which now reads one
       partial burst at ss_cold.
     - Open, with the late burst of DR42. Capturing kick_en on the rising
       edge of trig, so that a late decision gives a late whole burst, was
       proposed.
     - modes deck, row modes_partial_bursts
   * - DR45
     - moderate
     - Codes 0, 7, 8 and 15 leave bits 0 to 2 equal, so the trim rows could
       not tell trim1 from trim2: with the two swapped every trim figure was
       unchanged while t_d rose 31% from code 3 to code 4.
     - The trim deck also times codes 1 to 4 and holds the least fall of
       t_d where a bit takes over from the bits below it (0 to 1, 1 to 2,
       3 to 4 and 7 to 8).
     - trim deck, row trim_carry_step
   * - DR46
     - minor
     - The trim deck still timed o1 to o3 at VDD/2 on the kinked ramps, which
       read a step of 2.3% where the kick spacing gives 6.2% (ff_hot, codes 9
       to 10).
     - The trim deck times the falls of p1_n and p4_n, as the drift deck
       does.
     - trim deck
   * - DR47
     - minor
     - The drift peaks between the sampled temperatures: +3.77% at ff, 1.98 V
       and 35 C, and +3.55% at ss, 1.62 V and 35 C, where the row saw +3.14%
       and +2.22% at the same supplies.
     - The drift row also samples 27 C.
     - drift deck, row drift
   * - DR48
     - minor
     - The decoupler raised the merge skew at ss_cold from 5.78 to 6.19 ps.
     - Open with the merge skew row.
     - merge deck, row merge_skew

Review of the pulse gate that opens on open
-------------------------------------------

The pulse gate that opens on open, with a 5.4 um window resistor, was read
against the specification and run with the schematic line and both the
schematic and the drawn switch driver. The drawn delay line was still being
redrawn, so no finding below comes from it, and the resistor went to 4 um
while the reading ran.

.. list-table::
   :header-rows: 1
   :widths: 8 10 42 24 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR49
     - serious
     - At ss_cold and code 15 the 5.4 um window gave p_n pulses of 144 to
       146 ps against a t_d of 170 ps, the gate stayed at 0.60 to 0.75 V
       between kicks, and merge_code15 read 3 pulses with the schematic
       driver and 2 with the drawn one.
     - The resistor went to 4 um. On the drawn core merge_code15 reads 4 at
       every locked corner, but the window still does not shrink with t_d,
       and at code 15 and ss_cold the gate is high for 53 to 66% of t_d.
     - merge deck, rows merge_code15 and merge_skew
   * - DR50
     - serious
     - With 4 um, the schematic line and the drawn driver gave runts at
       ss_cold (gate peak 1.07 V, 19 to 22% of t_d at code 7).
     - The drawn line's pulse gate carries 5 to 11 fF more on open, window
       and p_n than its schematic, and on the drawn core 4 um gives 40.2 to
       42.6% at ss_cold at the found code.
     - burst bench, Kick timing rows
   * - DR51
     - moderate
     - The schematic switch driver loses 25 to 35 ps less of each pulse than
       the drawn one, so schematic runs no longer predict the kick: with the
       schematic driver the burst read 45.2% at tt and 46.5% at ss_cold.
     - Open. Estimated wire loads in the switch driver's schematic were
       proposed. The sign-off simulates the drawn cell.
     - switch_driver configuration, row gate_width
   * - DR52
     - moderate
     - Merge skew rose at tt from 2.77 to 4.07 ps with the schematic driver
       and from 5.61 to 7.53 ps with the drawn one, because the wider p_n
       pulses leave the merge less time to recover at code 15. At ff, 1.62 V
       and 85 C it read 16.2 ps.
     - Open with the merge skew row.
     - merge deck, row merge_skew
   * - DR53
     - moderate
     - Over 16 fixed-seed mismatch samples on the drawn driver at ss_cold, 5
       spread more than 10% in gate width (worst 12.7%). The windows vary by
       0.9% sigma; the drawn merge multiplies the spread about threefold.
     - Open in kick.mismatch.
     - scratch kick bench with samples

Review of the starved-pair window
---------------------------------

The starved-pair window and the 16 um first merge stage were read against
the specification before they were drawn, by hand and with scratch kick runs
on their first sizing, with the window devices as netlist devices (bare, then
with their junctions and an estimate of wire on the new nodes), the modes
and merge decks, and 16-sample mismatch runs. The first row is the fault
that the change mends.

.. list-table::
   :header-rows: 1
   :widths: 8 10 42 24 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR63
     - serious
     - ss transistors with nominal resistors and MIM at 1.62 V: the resistor
       window gave switch-gate runts of 26.0 to 30.6% of t_d and 139.3 mVpp
       at -40 C, 181.3 mVpp at 27 C.
     - Starved-pair window, 16 um first merge stage.
     - corner ss_cold_nom, rows swing_n4 and swing_n4_ss_nom_27c
   * - DR64
     - serious
     - With the schematic's junctions and about 6 fF of wire on wfall and
       wpair, the first sizing went over 45%: 45.0 to 46.8% at tt and 47.8 to
       49.9% at ss_cold. Each fF on wfall or wpair widens the window by about
       1.5 ps.
     - The pair was sized on the extracted line, with MN14 at 89.6 um and
       MP15 at 120.4 um. The scratch kick bench gives 30.6 to 43.6% at the
       locked corners.
     - burst bench, Kick timing rows
   * - DR65
     - serious
     - The first sizing gave one partial burst at ss_cold_nom in the modes
       deck, while the mode rows had been held to the locked corners.
     - The mode rows run at ss_cold_nom too. The drawn pair gives no partial
       burst there. The latch's own window stays open in modes.latch.
     - modes deck at ss_cold_nom
   * - DR66
     - serious
     - MN14 sits in triode at ss_cold from code 11 to 15 (81 to 110 mV across
       it), so the vbn half follows its switch more than vbn. fs at 1.62 V
       and -40 C read 42.2 to 44.4% on the first sizing, over 45% once the
       junctions were added.
     - Not taken as such. MN15 went to 20.4 um, and the drawn pair gives
       42.6 to 44.9% at fs, 1.62 V and -40 C (code 10). MN14 and MP15 carry
       no bias current, so the headroom row does not list them.
     - scratch kick bench
   * - DR67
     - moderate
     - 6 of 16 fixed-seed mismatch samples spread over 10% at ss_cold_nom
       (worst 19.8%) and 2 of 16 at ss_cold (worst 16.1%) on the first
       sizing, against 9 of 16 for the resistor window at ss_cold. The
       switch driver doubles the window's spread.
     - Open in kick.mismatch. The drawn pair gives 4 of 16 (worst 16.8%) and
       3 of 16 (worst 14.6%).
     - scratch kick bench with samples
   * - DR68
     - moderate
     - The first figures came from a 16.8 um first merge stage, not the
       16 um drawn.
     - Every figure now recorded comes from the drawn cells.
     - burst, merge and kick benches on the drawn core
   * - DR69
     - moderate
     - Power at tt rose from 347 to about 375 uW of the 400 uW limit on the
       first sizing, and the burst energy by about 1.4 pJ. The drawn pair
       with the retuned bias reads 390 uW and 16.6 pJ (clean-clone .ci/run
       of 25d2a57).
     - Not taken here. The leaner delay unit is later work.
     - power row
   * - DR70
     - moderate
     - The drawn line gains 26 transistors a unit, about 32% more, which
       slows every bench, and the new corner runs the burst bench at two
       temperatures.
     - Not taken here. cpu.burst stays listed with the new times.
     - CPU time of the whole .ci/run, recorded
   * - DR71
     - minor
     - Core supply bounce at tt rose from 23.3 to 28.3 mVpp during a burst,
       against a 20 mV budget.
     - Open in bias.core_bounce.
     - scratch kick bench

Review of the port documents
----------------------------

The ports of the README were read for power-up and for the source on iref.
No bench of the project covers either.

.. list-table::
   :header-rows: 1
   :widths: 8 10 42 24 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR72
     - moderate
     - The README was silent on power-up and on the source on iref. A fast
       supply ramp, or trig high through power-up, fires kicks with no
       trigger; a reference that follows the supply moves f_SW.
     - README, Ports.
     - no bench
