# Settling read at one instant

The settle and wake posts first read the envelope over the one carrier period centred 60 ns
after the 8 dB bit's edge, and 250 ns after EN. A state that was in band at that instant and
drifted out of it later, for instance a well or gate node still moving on a slower time
constant, passed.

envelope::worst_db now reads every whole carrier period from the instant to the next event:
the other edge of B3 in settle, and the end of the record in wake and wake_late (20 ns after
the instant). It returns the largest excursion with its sign. The reference is the mean
amplitude of the same deck's static core over the same span. The measurement tests hold an
envelope that leaves its band 5 ns after the instant (read as -2.5 dB where the single
period reads 0 dB), and excursions of +1 and -2 dB in both orders.

At tt on the schematic the new windows read 0.0024 dB for settle (0.001 dB at the instant
alone) and 0.014 dB for wake_late.
