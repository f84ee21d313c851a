Shrelo step: paired 20 % light steps at 1 nA through the readout
.param base=1 tstop=165u
.include benches/step_column.spice
.end
