.subckt benchbias ib1 ibpr ibsf ibdiff ibon iboff ibg vdd vss
* bench bias currents, out of the same supply, fixed at every corner
i1 vdd ib1 10n
ipr ibpr vss 10n
isf vdd ibsf 4n
ig ibg vss 20n
* I_diff and the comparator loads at twice their first values, with their ratios kept: the drawn
* pixel's wiring on vdiff and the comparator outputs made events 1.6 us slower at 1 nA
idiff vdd ibdiff 20n
ion vdd ibon 16.8n
ioff vdd iboff 25.8n
.ends
