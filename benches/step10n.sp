Shrelo step at 10 nA: paired 20 % light steps through the readout, the first two pairs
.param base=10 tstop=70u
* At 10 nA and slow the operating point found no solution by gmin or source stepping and fell back
* to a transient one, from which the transient did not converge. Started near the charged state of
* the power-on preset, it converges by gmin stepping.
.nodeset v(xbias.por)={vdd}
.include benches/step_column.spice
.end
