Shrelo step at 10 nA: paired 20 % light steps through the readout, the first two pairs
.param base=10 tstop=70u
.include benches/step_column.spice
.end
