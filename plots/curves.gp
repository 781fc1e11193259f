# Datasheet plots from the tables of plots/curves.tcl: gnuplot -e "data='DIR'; out='DIR'" plots/curves.gp

set terminal pngcairo size 640,400 font ",9" noenhanced
set grid
set key outside right
source_note = "make plots: signoff sim, extracted attenuator, driver and bias"

# S21 of every state
set output out."/s21_states.png"
set title "S21 of the 16 states at tt\n".source_note
set xlabel "frequency (GHz)"
set ylabel "S21 (dB)"
set xrange [0.1:3]
set arrow 1 from 0.4, graph 0 to 0.4, graph 1 nohead dt 2
set arrow 2 from 2.5, graph 0 to 2.5, graph 1 nohead dt 2
unset key
plot for [k=2:17] data."/s21_tt.dat" using 1:k with lines lw 1.2

# state error at the corners
set output out."/state_error.png"
set title "Largest state error (attenuation minus code) over the 16 states\n".source_note
set ylabel "error (dB)"
set yrange [-0.8:0.8]
set key outside right
set arrow 3 from graph 0, first 0.6 to graph 1, first 0.6 nohead lc rgb "red"
set arrow 4 from graph 0, first -0.6 to graph 1, first -0.6 nohead lc rgb "red"
plot for [c in "tt ss_cold ss_hot ff_hot"] data."/error_".c.".dat" using 1:2 with lines lw 1.5 title c
unset arrow 3
unset arrow 4
set yrange [*:*]

# match
set output out."/match.png"
set title "Worst S11 and S22 over the 16 states\n".source_note
set ylabel "dB"
set arrow 3 from graph 0, first -8 to graph 1, first -8 nohead lc rgb "red"
plot for [c in "tt ff_hot"] data."/match_".c.".dat" using 1:2 with lines lw 1.5 title "S11 ".c, \
     for [c in "tt ff_hot"] data."/match_".c.".dat" using 1:3 with lines dt 3 lw 1.5 title "S22 ".c
unset arrow 1
unset arrow 2
unset arrow 3

# compression in state 0
set output out."/compression.png"
set title "State 0 at 2.45 GHz, 40 ns power steps, tt\n".source_note
set xlabel "available input power (dBm)"
set ylabel "output power (dBm)"
set y2label "gain (dB)"
set y2tics
set xrange [*:*]
plot data."/compress_tt.dat" using 1:2 with linespoints lw 1.5 title "output power", \
     data."/compress_tt.dat" using 1:3 axes x1y2 with linespoints lw 1.5 title "gain"
unset y2tics
unset y2label

# settling after the 8 dB bit
set output out."/settle.png"
set title "Output envelope while B3 rises and falls, tt\n".source_note
set xlabel "time (ns)"
set ylabel "envelope against the B3 = 0 reference (dB)"
plot data."/settle_tt.dat" using 1:2 with lines lw 1.5 title "output", \
     data."/settle_tt.dat" using 1:3 with lines dt 2 title "B3 = 1 reference"

# wake-up
set output out."/wake.png"
set title "Gain after EN against the macro started awake, tt\n".source_note
set ylabel "gain error (dB)"
set yrange [-40:5]
plot data."/wake_tt.dat" using 1:2 with lines lw 1.5 title "EN just after a clock edge"

# differential outputs
set output out."/diff.png"
set title "OUTP and OUTN over the incident wave at RFIN, state 0, tt, 0.3 pF each\n".source_note.", balun schematic"
set xlabel "frequency (GHz)"
set ylabel "dB"
set y2label "phase of -OUTP/OUTN (deg)"
set yrange [*:*]
set y2range [-10:10]
set y2tics
set arrow 1 from 0.4, graph 0 to 0.4, graph 1 nohead dt 2
set arrow 2 from 2.5, graph 0 to 2.5, graph 1 nohead dt 2
plot data."/diff_tt.dat" using 1:2 with lines lw 1.5 title "OUTP", \
     data."/diff_tt.dat" using 1:3 with lines dt 2 lw 1.5 title "OUTN", \
     data."/diff_tt.dat" using 1:4 axes x1y2 with lines lw 1 title "phase"
