ovastep start: bias start-up after enable and after supply ramps, loaded by the driver
.include spice/ovastep.spice
.include benches/start_body.inc
