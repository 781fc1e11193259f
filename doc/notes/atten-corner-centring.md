# Accuracy missed at ff_hot with the driver as source

The first whole-circuit sign-off run missed the accuracy row at ff_hot by 0.002 dB: 0.602 dB
in state 15 at 1 GHz, against 0.194 dB at tt and 0.14 dB at both ss corners (sparam, schematic
netlists, signoff run of the first cut). The attenuator alone in 50 ohm read only 0.24 dB at
ff_hot.

Every set bit attenuated less than its code at ff_hot, by about 0.15 dB for each of the 1, 2
and 4 dB sections and 0.4 dB for the 8 dB section, nearly flat over the band. Low resistors
pull every pad's impedance about 13% below 50 ohm, so the attenuator's input reflection moves
between the reference state and the attenuating states. The driver's output is a poor 50 ohm
source (S22 about -6 dB at ff_hot), and that mismatch turns the change of input reflection
into a gain error that the 50 ohm budget did not carry. At tt the same effect was -0.07 to
-0.12 dB a section, and at ss_cold it changed sign.

We kept the driver as it is and centred the spread. Each section's Rs was raised and its Rp
lowered so that the pad attenuates 0.05, 0.05, 0.02 and 0.15 dB more (1, 2, 4 and 8 dB),
computed from the ideal pi pad with the stack Ron held. With `signoff sim` on the sparam bench
the worst state error then read 0.137 dB at tt, 0.22 at ss_hot, 0.40 at ss_cold and 0.35 at
ff_hot, and the ten mismatch samples at tt 0.12 to 0.30 dB. A better driver output match
would shrink the spread itself and is the next step if the corners tighten.

The attenuator has since been centred in 50 ohm on its own, without this tilt; see
atten-centring-50ohm.md. With the reworked driver it leans against the source again through
the shunt pads' head share (atten-centring-macro.md).
