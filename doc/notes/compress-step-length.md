# Compression steps too short

The first compression bench stepped the tone in 10 ns steps and read OP1dB as -1.42 dBm at
ss_cold. Longer steps read lower: -1.69 dBm with 30 ns and -1.76 dBm with 90 ns steps. Under a
large tone the driver's self-bias nodes (the NMOS gate through RF and the PMOS gate through
its res_high_po feed) shift with the rectified swing, and they take some tens of ns to
follow each step, so the last part of a short step still carries the previous level's bias.

The bench now holds each step for 40 ns, from -20 and -16 dBm (the small-signal gain) and
then from -12 to +8 dBm in 2 dB steps. Doubling the steps to 80 ns moves the figure by
0.034 dB at ss_cold (schematic, `signoff sim signoff/ovastep.toml compress --corner ss_cold`
with the deck's step parameter and the post's step length set to 40 and 80 ns):

| Step | OP1dB at ss_cold |
|---|---|
| 40 ns | -1.658 dBm |
| 80 ns | -1.692 dBm |

The true margin at ss_cold is therefore about 0.3 dB, not the 0.58 dB that the 10 ns steps
showed.
