Merge skew, third attempt: a shorter fixed window, and where the skew comes from
================================================================================

Change
   The window resistor alone was shortened, with no share, on the
   extracted line at ss_cold (merge deck).

Result
   With 3.6 um merge_skew read 6.92 ps at ss_cold, and the kicks at the
   found code fell to 32.6 to 35.5% of t_d. With 3 um the p_n pulses were
   about 130 ps and the switch gate did not rise at all. With the fixed
   4 um window and stiff bond wires on vdd_tx and vss_tx, a diagnostic run
   only, the skew fell from 9.07 to 5.49 ps.

Why the row is out of reach with this switch driver
   Two parts of the skew lie in switch_driver, not in the pulse gate. The
   merge passes no p_n pulse shorter than about 135 ps at ss_cold, so the
   window can't shrink enough at code 15 to give the merge time to recover,
   and about 3.5 ps of the skew is vdd_tx bounce at code 15, where the
   kicks are off the tank period. Closing the row needs a merge with less
   latency and a shorter shortest pulse, and a stiffer vdd_tx.
