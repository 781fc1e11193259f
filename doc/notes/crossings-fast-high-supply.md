# Accuracy at fast process and 1.98 V outside the locked corners

The crossing runs (doc/crossings.md, `make crossings` with the sparam, headroom and start
benches, the attenuator as its extracted netlist with heads and well diodes) found two rows
that hold at the locked corners and miss at crossings that the specification's ranges allow:

| Corner | accuracy | driver_headroom |
|---|---|---|
| ff_hot, locked (ff, 1.98 V, 85 C, passives low) | met | met |
| ff_high_cold (ff, 1.98 V, -40 C, passives typical) | 0.851 dB, misses 0.6 | 0.192 V |
| ff_highpass (ff, 1.98 V, 85 C, passives high) | 0.899 dB, misses 0.6 | 0.090 V, misses 0.1 |
| ff_low_hot (ff, 1.62 V, 85 C, passives typical) | 0.185 dB | 0.097 V, misses 0.1 |

The locked ff_hot corner pairs fast transistors with low passives, and that pairing is the
kind one for accuracy: with typical or high passives at 1.98 V the error doubles. The
drawing is not the cause, since the same sparam bench with the schematic attenuator reads
0.667 dB at ff_high_cold and 0.832 dB at ff_highpass. The cause has not been analysed
further. The sections were centred on the locked corners (atten-corner-centring.md), and
the driver's output match against the attenuator's input changes with state, so both the
pads and the driver's output impedance at fast process are suspects.

The headroom misses are 3 to 10 mV, at corners where the stage runs at its highest current.

Neither case is a row yet. Both stand in signoff/pending under crossings until they are
mended and kept as rows. The current, wake and func benches were not run at the crossings.
