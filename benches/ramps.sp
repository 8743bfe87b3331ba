ibazo ramps: ON and OFF thresholds on slow exponential photocurrent ramps
.param iph=100p
.include cells/pixel.spice
.include cells/masters.spice
.include benches/fixture.spice
.include benches/ramp_set.spice
.end
