Merge skew, first attempt: window opened on open
================================================

Change
   The p_n NAND of each delay unit opens on open itself, and the window
   resistor into the close inverter is a 4 um res_high_po_0p69, so the
   static part of the window is the close inverter, which slows where gates
   are slow. The reference leg of starve_bias went from 19 to 21 fingers.

Result
   merge_skew read 20.6 ps at ss_cold with the 19-finger reference and
   9.06 ps with 21 fingers (3.68 ps at tt, 2.41 ps at ff_hot), merge deck on
   the drawn core in the clean-clone sign-off run of commit 47387d7. Four
   separate pulses at codes 0 and 15 at every locked corner.

Why it misses
   The window does not follow the trim code. At ss_cold the p_k_n pulses
   are about 153 ps wide at every code, 80% of the 190 ps t_d at code 15, so
   the merge has not recovered when the next kick arrives and kicks 2 to 4
   reach the gate early.
