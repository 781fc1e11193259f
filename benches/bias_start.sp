ovastep bias start: the bias alone, loaded by the driver's schematic, EN edge and supply ramps
.include build/netlist/driver.spice
.include benches/start_body.inc
