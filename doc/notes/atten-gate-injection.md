# Function row missed on a switching kick

The first whole-macro run with the drawn driver and the re-centred attenuator missed the
function row at ss_cold: 0.687 dB against 0.6 (`signoff run signoff/ovastep.toml`, `make test`
in the working tree). The settled gains were all within 0.27 dB. The miss was an excursion of
one carrier period at the first clock edge after EN falls, when B goes from 1010 to 1111: the
gain read -9.23 dB for 0.4 ns between -9.92 dB before and the rise of attenuation after.

A short deck that stepped B0 and B2 through the level shifters while a copy held state 10
showed where it comes from. The output steps by about -9 mV within 0.1 ns of the gate-driver
edge and then decays over a few ns. When a gate-driver output moves 1.8 V, the current into
R_g is 1.8 V / R_g at once, and with the switch's gate capacitance still uncharged nearly all
of it passes through Cgs and Cgd into the RF rails. The bypass R_g of 7.07 um (about 6.6 kohm)
put some 0.27 mA into the 25 ohm of the rail at the 4 dB section. At the func bench's -20 dBm
the output in state 10 is about 20 mV peak, so a 1.6 mV kick in phase with the carrier reads
0.7 dB. The size of the reading depends on the carrier's phase at the edge, which is why it
showed at one corner only (0.06 dB at tt, 0.29 dB at ss_hot in the same run).

The kick scales with 1/R_g, so every bypass R_g was lengthened from 7.07 to 12.72 um. Its
R_g C_g is now about 9.5 ns, under the 10 ns that settling allows, and the shunt stacks' R_g
were already 29 to 110 um. Afterwards (`signoff sim signoff/ovastep.toml func --corner
tt,ss_cold,ss_hot,ff_hot`, extracted attenuator, driver and bias): function 0.232, 0.480,
0.319 and 0.434 dB, with the ss_cold excursion down to 0.480 dB; settling 0.0011 to 0.0021 dB
and wake 0.019 to 0.050 dB. signoff/atten.toml still passes, and its gate-resistor faults were
refreshed for the new length.
