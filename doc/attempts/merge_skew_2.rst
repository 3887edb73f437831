Merge skew, second attempt: a starved share on the window
=========================================================

Change
   In every delay unit a pfet_01v8_lvt of 7 um at the starving length
   (L=0.35, nf=2), gate on vbp and source on vdd, feeds the window node
   through a 3 um pfet_01v8 switch gated by in_n, in parallel with the
   window resistor, which went from 4 to 6 um. The window then charges
   faster where the trim current is higher. The drawn line was changed to
   match (six units alike, one orientation) and passed DRC, LVS and
   line_step (0.169, 0.781 and 0.356% at tt, ss_cold and ff_hot).

Result
   merge_skew read 5.64 ps at ss_cold, 3.34 ps at tt and 2.37 ps at ff_hot
   (merge deck on the drawn line, four pulses at codes 0 and 15 at every
   locked corner). At ss_cold the p_k_n pulse went from about 153 to 136 ps
   at code 15 and from 152 to 174 ps at code 0. The burst at tt gave kicks
   of 41.1 to 42.7% of t_d, 447.5 mVpp and fc 4.27 GHz (burst bench, drawn
   line, code 11).

Why it misses, and why it was not kept
   At ss_cold a p_n pulse under about 135 ps leaves the merge with runts or
   no gate pulse at all, so the code 15 window can't shrink further. At
   code 15 the first two gate pulses at ss_cold peaked at only 1.23 to
   1.43 V, and scratch runs put the kicks at the found code at about 33 to
   36% of t_d, against 39 to 41% with the fixed window, which takes most of
   the margin to the 30% floor and lowers the swing at ss_cold. The change
   was not merged.

Variants run on the way (merge deck at ss_cold, extracted line with the
devices added to its netlist): the share sourced from open gave p_n pulses
of 200 to 235 ps and merged kicks at code 15, since open rises slowly at
ss_cold; a 7 um share with 7 um of resistor gave 7.34 ps but 45.6 to 47.3%
at tt; 10.5 um with 8 um gave 17 ps runts at code 15.
