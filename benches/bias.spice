.subckt benchbias ib1 ibpr ibsf ibdiff ibon iboff ibg vdd vss
* bench bias currents, out of the same supply, fixed at every corner
i1 vdd ib1 10n
ipr ibpr vss 10n
isf vdd ibsf 4n
ig ibg vss 20n
* I_diff and the comparator loads at twice their first values, with their ratios kept: the drawn
* pixel's wiring on vdiff and the comparator outputs made events 1.6 us slower at 1 nA
idiff vdd ibdiff 20n
* The comparator loads were set once at tt on the extracted pixel, so that the static ON and OFF
* thresholds at 1 nA (light bench, 0.01 % per us) both read 5.2 %, and stay fixed at every corner.
ion vdd ibon 17.0n
ioff vdd iboff 23.2n
.ends
