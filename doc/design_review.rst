Design review
=============

The architecture was reviewed by reading, before any design work. The reviewers saw only the
requirements and the architecture, and worked concrete cases through it by hand. Each fault
they could show is listed below with its fix and the run that covers it. Cases S1 to S4 came
from a second reading of the same architecture and are handled the same way. Cases V1 to V11
came from the review of the first circuit (its netlists, benches, measurement code and a
clean-clone CI run) and are the items of the second round of work.

Results of R1 to V14 are from ``signoff run`` on signoff/ovastep.toml and signoff/atten.toml in
one clean-clone CI run (``make test``, 2026-12-23, commit f4c0d6b, SIGNOFF PASS on both) at tt,
ss_cold, ss_hot and ff_hot, unless a row says otherwise; the whole macro then simulated the
attenuator as its extraction (build/layout/atten_sim.spice), the driver and bias as
schematics, and the routed sequencer with the kit cells extracted from their layouts.

Cases W1 to W5 came from the review of the signed-off macro and X2 and X4 from the reading
of the plan beyond the specification (../shared/design-review.md keeps the cases; X1, X3 and
X5 belong to the differential mode, whose results are from the clean-clone CI run at commit
f6c25bd and `make diff-corners`, the balun on its schematic). Cases Y1 to Y6 were found while
building them. Their results are from the clean-clone CI run of 2026-12-24 at commit
e54bfc5 (``make test``, four configurations, SIGNOFF PASS on the attenuator, driver and bias
alone, SIGNOFF OPEN on the whole macro for its own row output_match), in which the whole macro
simulates all three analog blocks from their drawn layouts, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 15 13

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - Sleep at ff_hot (1.98 V, 85 C) with CLK running: a clocked input stage costs 4.4 to 6.1 uA from clock-pin energy before leakage
     - breaks powerdown_current
     - In sleep only the latch clock gate (dlclkp) sees CLK, enabled by EN or not idle. D is sampled only in the gated domain and the reset synchroniser sits behind the gate.
     - current.ipd_ua at every corner at 85 C
     - Met: current.ipd_ua 1.17 uA at tt and 3.25 uA at ff_hot, 85 C
   * - R2
     - The kit's cell netlists carry no junction areas or wiring, so the clock share reads about 40% low, and a bench driver on VDDD adds about 1 uA
     - bench does not measure its row
     - The sequencer's cells are simulated from their layouts extracted with capacitance ([[cell]] with parasitics = "c"), each net carries a wire estimate, and every bench driver sits on its own supply (vdrv)
     - current bench netlist
     - Read in benches/current.sp and signoff/ovastep.toml: met
   * - R3
     - With the clock gated while EN is low, the EN-falling sequence gets no edges and BIAS_EN stays high. Power-up with no reset leaves latches unknown
     - breaks powerdown_current and function
     - The gate enable is EN or not idle, with idle the reset state. Benches hold RST_N low for the first two cycles
     - current and func end asleep; logic bench
     - Met: current and func end asleep; logic.failures 0 and logic.unknown_outputs 0
   * - R4
     - The bias start-up sees zero current while EN is low and drives into the power-down switch, 20 to 45 uA at ff_hot
     - breaks powerdown_current
     - BIAS_EN low disables the start-up circuit and holds its sense node at VDDA
     - start.sleep_ua; current.ipd_ua
     - Met: start.sleep_ua in the start bench; current.ipd_ua as R1
   * - R5
     - Settling measured against the run's own last sample passes a bias that never starts (a dead driver still passes about -7 dB through RF)
     - rows pass without measuring
     - References come from the same deck: the start bench compares with an awake bias whose current must exceed a 0.25 mA floor, and wake, func and settle compare with cores held in the final state. A flat-zero envelope fails the measurement
     - start, wake, func, settle; tests/measure
     - In place: start settles in 26 to 69 ns against the awake reference; the flat-zero and truncated-file cases fail in tests/measure (203 tests pass)
   * - R6
     - A code change during the OR step applies 1000 to 0111 in one step, about 1.7 dB of overshoot
     - risks function and the no-overshoot rule
     - One rule at every edge: if D has a bit that B lacks, B becomes B or D, else B becomes D
     - func with a change during an update; logic bench
     - Met: func.err_db at most 0.42 dB (ff_hot); logic.failures 0, with a change during an update in the logic bench
   * - R7
     - A self-biased inverter under a current-source header has no headroom at ss_cold, and gm collapses
     - breaks gain, then input_match, op1db and function
     - Split gates: the PMOS gate is AC coupled and biased from a replica, the supply header is a switch only (31 mV at tt), and a level-shift current through RF keeps the drain below the NMOS gate
     - sparam.gain0_db at ss_cold; the driver's Vds margin
     - Met: sparam.gain0_db 4.65 dB at ss_cold; the driver's Vds margin is the committed headroom bench, 0.126 V worst (ff_hot)
   * - R8
     - Series-switch Ron rises about 1.5 times from tt to ss_hot while the ports do not, so 8 ohm switches spread state 15 by 0.7 dB over corners
     - risks accuracy
     - Series switches of 1.71 ohm at tt (2.29 ohm at ss_hot, a ratio of 1.34), with a MIM across each Rp sized for the switch's 0.17 pF Coff
     - sparam.att_err_db at ss_hot and ss_cold
     - Met: accuracy 0.140 dB at ss_hot and 0.163 dB at ss_cold
   * - R9
     - The planted fault "R_g ten times too large" is caught only if the nominal R_g C_g exceeds 5 to 6.5 ns
     - planted fault not caught
     - The slip is the unit (meg for k); the 8 dB section's R_g C_g is 5.5 ns. The gate resistors are res_high_po set by length, so the patch scales the lengths
     - [[fault]] on settling
     - Superseded by V11: the slip moved into layout/atten.tcl once the benches simulated the extraction
   * - R10
     - Wake: 31 + 156 + 60 ns leaves 2.5 ns, and a counter behind a gate opened by registered EN loses another edge
     - risks wake and function
     - BIAS_EN rises with EN, the gate opens from EN itself, and B takes D at the fifth rising edge after EN
     - wake at both EN phases; logic bench
     - Met: wake 0.0275 dB and wake_late 0.0295 dB worst
   * - R11
     - 20 pF coupling caps cost 0.42 dB as a pair at cap low, against a 0.3 dB share
     - eats gain margin
     - 14 pieces of 30 x 30 um MIM on each side, 25.5 pF (22.5 pF at cap low)
     - sparam.gain0_db at ff_hot
     - Met: gain 3.12 dB at ff_hot
   * - R12
     - An off shunt switch with a floating gate turns on near 2 Vth of swing, +6.4 dBm at ff_hot
     - stretch row (gates nothing)
     - Shunt arms are stacks of two body-floated devices, each with its own R_g and R_b
     - attp1db at every corner
     - Lower bound: no 1 dB compression up to +22 dBm at any corner (atten_p1db); above it the kit's well-diode cards stop the run
   * - R13
     - In band the loop gain is about 0.55, so a crossover search over 0.4 to 2.5 GHz finds nothing; the real crossover is near 100 MHz
     - row unmeasurable
     - stab sweeps 1 MHz to 20 GHz with the real caps and source in states 0 and 15 and takes the worst margin over all crossovers, 180 where there is none
     - stab.pm_deg
     - Met: stability 135.4 deg worst (ss_cold)
   * - S1
     - A radio that stops CLK together with EN leaves BIAS_EN high, about 10 mA through sleep
     - breaks powerdown_current in use
     - CLK must give two more rising edges after the one that drops EN (README port table). The current bench stops a second macro's clock right after them, held by the row powerdown_clock_stopped
     - current.ipd_stop_ua at every corner at 85 C
     - Met: powerdown_clock_stopped 2.71 uA at ff_hot, 85 C
   * - S2
     - Capacitance-only extraction drops the p-well to deep n-well junctions, about 0.7 pF on the RF path
     - risks accuracy, gain, S11 and settling on silicon
     - The extracted attenuator must keep the kit's well diodes with drawn areas and fail where one is missing
     - the drawn attenuator
     - Met in the whole macro: scripts/extracted.tcl adds each switch's pw2dn and ps2dn at their drawn areas and stops where a well is missing (tests/measure/extracted.test), and every bench of signoff/ovastep.toml simulates it. signoff/atten.toml simulates Magic's plates (tool row atten_well_diodes)
   * - S3
     - Capacitance-only extraction hides about 0.5 ohm of wiring in each series branch, 0.16 dB of relative error
     - risks accuracy
     - Extract resistance on the RF and shunt-ground paths, or add resistors from the drawn wires
     - the drawn attenuator
     - Met: 53 wire resistors from the drawn geometry are in the whole macro's netlist; accuracy 0.441 dB worst (ff_hot)
   * - S4
     - The current bench simulates the synthesised sequencer, not the routed one, whose clock tree may put a buffer ahead of the clock gates
     - risks powerdown_current
     - Simulate the flow's routed netlist in the current bench and keep clock-tree buffers off the path ahead of the gates
     - the flow bench; the build checks that CLK reaches the dlclkp alone
     - Met: the current, func and wake benches simulate the routed view; powerdown_current 3.25 uA worst (ff_hot), flow setup slack 15.33 ns and hold slack 0.098 ns, no buffer on CLK ahead of the gate
   * - V1
     - VDDA at 1.98 V and VDDD at 1.62 V, ff, 85 C: B = 1111 in sleep holds the gate-driver inputs at the VDDD level, so their PMOS leak, 12.7 uA asleep
     - breaks powerdown_current in use
     - B[3:0] and BIAS_EN pass the kit's low-to-high level shifters into VDDA. The current bench feeds VDDD and its input drivers from vddd, and the locked row holds at vddd 1.62 and 1.98 V at every corner
     - current.ipd_ua with vddd apart
     - Met: powerdown_current 3.25 uA worst at ff_hot, 85 C over VDDD 1.62 and 1.98 V
   * - V2
     - Compression steps of 10 ns read OP1dB 0.34 dB high at ss_cold, because the driver's self-bias nodes lag each step
     - row reads high
     - 40 ns steps. Doubling them to 80 ns moves OP1dB by 0.034 dB at ss_cold (doc/notes/compress-step-length.md)
     - compress.op1db_dbm
     - Met: op1db -1.55 dBm at ss_cold
   * - V3
     - settle and wake read one carrier period at 60 and 250 ns, so a state that drifts out of band later passes
     - row can pass a failing circuit
     - envelope::worst_db takes the worst period from the instant to the next edge or the record's end. Its tests include an envelope that leaves the band after the instant and one excursion of each sign in both orders
     - settle, wake, wake_late; tests/measure
     - Met: the tests of envelope::worst_db pass; settling 0.0016 dB and wake_late 0.0295 dB worst
   * - V4
     - The RTL had a parameter that turned off the rising-attenuation-first rule, a fault switch in the product
     - product holds a fault switch
     - The parameter is gone. The one-step update is to be a patch on a copy, with the logic bench
     - logic_bench with tests/faults/seq_one_step.patch
     - Met: the parameter is gone; the one-step patch tests/faults/seq_one_step.patch is caught by logic_bench
   * - V5
     - Accuracy under mismatch at ss_cold: worst of 10 samples 0.535 dB against 0.6
     - margin of 0.065 dB before drawing
     - The pads set the spread (the kit's pad mismatch falls with the root of their area), so they were made larger, with narrow shunt stripes
     - accuracy_mismatch at tt and ss_cold
     - Met on the extracted attenuator: worst of 10 samples 0.215 dB at ss_cold and 0.202 dB at tt
   * - V6
     - The stretch row printed nothing, since the attenuator stays within 1 dB up to +22 dBm
     - stretch row unmeasured
     - attp1db starts at +10 dBm and prints the top step as a lower bound (compressed = 0) where it does not compress
     - attp1db in signoff/atten.toml
     - Met as a lower bound: no 1 dB compression up to +22 dBm at any corner (signoff/atten.toml)
   * - V7
     - RST_N held low in sleep with CLK running kept the clock gate open, about 10 uA at ff, 85 C
     - breaks powerdown_current in use
     - The gate enable is EN or (RST_N and not idle)
     - current.ipd_reset_ua (own row powerdown_reset_held)
     - Met: powerdown_reset_held 2.95 uA at ff_hot, 85 C
   * - V8
     - The kit's res_generic_po card is the body alone. Each poly contact adds rcp1, which took the 1 dB pad from 5.8 to about 18 ohm
     - breaks accuracy on silicon while CI passes
     - Every pad is an array of stripes, each carrying r = rcp1/N at each head, with N from the kit generator's rule N(w) = floor((w + 0.01)/0.34), and sized with its heads (doc/notes/atten-pad-heads.md). The layout script counts the contacts it draws
     - accuracy at every corner
     - Met on the drawn attenuator: accuracy 0.441 dB worst (ff_hot); the layout counts N(w) contacts on each of the 68 stripes
   * - V9
     - A scalar step per bit cannot follow the attenuator's input reflection against the driver's output impedance
     - breaks model (0.2 dB)
     - Each section as a two-port in both states, the driver as a source with a complex output impedance. The sections also change each other through their shared ground return, so each adds a first-order term for every other set section (doc/notes/model.md)
     - model.err_db at every corner; [[fault]] top_bits_swapped on model
     - Met: model 0.021 dB worst (ff_hot); the swapped-bits fault is caught by model
   * - V10
     - CI took 24.6 minutes with wake at 17 and func at 14.5 minutes a corner, and more runs are coming
     - misses the 30-minute aim
     - The configurations run side by side, wake is split into one deck a phase (wake and wake_late), and attp1db starts at +10 dBm
     - the CI run's time
     - Met: 23.8 minutes on 8 cores for the whole CI run
   * - V11
     - The settling fault planted in the schematic no longer reaches the benches once they simulate the extracted layout
     - planted fault not caught
     - The slip is planted in layout/atten.tcl (8 dB gate resistors ten times too long), redrawn and re-extracted. The second circuit fault is the driver's RF ten times too narrow, caught by input_match
     - [[fault]] on settling; [[fault]] on input_match
     - Caught: the layout slip by settling in signoff/ovastep.toml and by lvs in signoff/atten.toml; the driver's RF fault by input_match
   * - V12
     - At tt, current, func, wake and wake_late did not finish within their time-outs once the whole macro simulated the extracted well diodes (82-minute CI run)
     - rows give no figure, CI fails
     - The kit's pw2dn and ps2dn cards put about 1e-12 ohm of rs behind an internal node; scripts/extracted.tcl writes them from the kit without that line. func and wake take noopiter against a false operating point with the 1 dB shunt bodies at 0.64 V, and current integrates with Gear (doc/notes/bench-integration.md)
     - every CI run; tests/measure/extracted.test
     - Met: the whole CI run took 23.8 minutes; in single runs sparam at ff_hot moved by 0.0008 dB with the cards changed
   * - V13
     - Driver headroom at the crossings: 0.066 V at ff, 1.62 V, 85 C with low passives and 0.092 V at ff with high passives
     - own row missed outside the locked corners
     - MP 700 um with M6 25 um, MN 240 um, MLS 70 um, a third header piece (doc/notes/driver-headroom-crossings.md, five attempts)
     - make crossings; driver_headroom at every corner
     - Met at every crossing (0.101 V worst) and corner (0.126 V worst); accuracy at two crossings then missed by 0.0015 and 0.021 dB (closed by V14)
   * - V14
     - Accuracy at the low-passive crossings: 0.6015 dB at ss with low passives and 0.621 dB at ff, 1.62 V, 85 C with low passives; function 0.615 dB there
     - own row missed outside the locked corners
     - The driver's 15 to 32 ohm output turns the res corner's shift of the 8 dB pad's input resistance into gain error, and that pad's series arm carried 9% contact heads (rcp1 moves -58%/+47%). The 8 dB Rs is redrawn as 8 stripes of 4.10 x 33.94 um, 5.6% heads (doc/notes/atten-series-heads-crossings.md, five netlist variants and the drawn one)
     - make crossings; accuracy, accuracy_mismatch and atten_accuracy at every corner
     - Met at every crossing (make crossings at c2af620, extracted attenuator, schematic driver and bias): accuracy 0.556 dB worst, function 0.553 dB; atten_accuracy at ff_hot rises from 0.479 to 0.5475 dB (CI run)
   * - W1
     - Accuracy under mismatch at ff_hot, then the worst nominal corner: 10 samples reached 0.496 dB, and CI ran mismatch only at tt and ss_cold
     - unjudged margin of 0.1 dB
     - accuracy_mismatch is locked at every corner (signoff/ovastep.limits.toml copied from the lock)
     - accuracy_mismatch, 10 samples at every corner
     - Met: worst of 10 samples 0.386, 0.403, 0.399 and 0.531 dB at tt, ss_cold, ss_hot and ff_hot
   * - W2
     - The start bench could not show start-up under mismatch: copies stopped at the 0.25 mA floor, lost a measure or read settle_ns = 10000, because each copy was compared with another instance's current
     - row missing, bench unfit under mismatch
     - benches/start_body.inc compares each copy with its own awake operating point (the same deck with EN held high, .param awake), with a floor of 0.1 mA; own row startup_mismatch with 10 fixed-seed samples at ss_cold and ff_hot
     - startup_mismatch
     - Met: startup_mismatch 27.8 ns at ss_cold and 20.2 ns at ff_hot over 10 samples each, against 150 ns
   * - W3
     - The driver's output was 15 to 32 ohm, S22 -7.6 dB at ff_hot, and the attenuator was centred off its 50 ohm optimum to cancel it
     - thin margin, load sensitivity
     - Driver reworked in three recorded attempts (RF about 180 ohm, MN and MP at longer channels, MLS at L = 0.18, doc/notes/driver-output-match.md); the attenuator centred alone in 50 ohm, then for the macro (atten-centring-50ohm.md, atten-centring-macro.md); own row output_match at most -10 dB
     - output_match, atten_accuracy, accuracy
     - output_match missed: -8.82 dB at ss_cold, -9.20 dB at ss_hot, -9.88 dB at tt, -10.48 dB at ff_hot; in signoff/pending after three recorded attempts. atten_accuracy 0.514 dB worst (ff_hot) alone, accuracy 0.396 dB worst (ff_hot)
   * - W4
     - The driver and bias were schematics: coupling-cap plates, the stage current's wiring and the 28:1 mirror were in no netlist
     - signed-off figures that silicon will not show
     - Both drawn by Magic scripts (layout/driver.tcl, layout/bias.tcl) with the replica and its header in the driver; the whole macro simulates the bias's capacitance extraction and the driver's resistance extraction, reduced (scripts/driver_sim.tcl)
     - signoff/driver.toml, signoff/bias.toml; every row of signoff/ovastep.toml
     - Met: signoff/driver.toml and signoff/bias.toml SIGNOFF PASS (DRC clean, LVS match; driver_gain 6.41 dB worst, bias_startup 28.0 ns worst); every row of signoff/ovastep.toml simulated on the three extracted blocks. A three by three bank of stacked pairs has 129 fF from its plates to the substrate (doc/notes/driver-layout.md)
   * - W5
     - The circuit fault driver_rf_narrow sat in a block about to be drawn, where a schematic slip reaches only LVS
     - planted fault not caught by its row
     - RF ten times too narrow is planted in layout/driver.tcl and the schematic together (driver_rf_narrow_extracted) and in the script alone for the block (driver_rf_narrow_layout); the second circuit fault is in the top netlist, the bias current net misspelt where the core connects the driver (top_bias_net)
     - [[fault]] entries on input_match, lvs and gain
     - Caught: driver_rf_narrow_extracted by input_match and top_bias_net by gain in signoff/ovastep.toml (5 of 5 faults), driver_rf_narrow_layout by lvs in signoff/driver.toml
   * - X2
     - None of the named reworks keeps OP1dB and headroom: a cascode needs a third Vdsat, a series output resistance costs OP1dB
     - breaks op1db, driver_headroom, supply_current
     - No cascode and no series resistance; longer channels and more feedback resistance within the headroom (driver-output-match.md, attempts 1 to 3)
     - output_match, op1db, driver_headroom, supply_current
     - op1db -1.46 dBm at ss_cold, driver_headroom 0.117 V worst (ss_hot), supply_current 10.25 mA at tt; output_match still missed (W3)
   * - X4
     - Comparing each copy with its own operating point alone left the 0.25 mA floor 3% under the nominal at ss_cold
     - the new row would fail on its floor
     - Floor at 0.1 mA
     - startup_mismatch
     - Met as W2
   * - Y1
     - Magic's sky130A tech leaves resistor bodies out of its parasitic capacitance, so the attenuator's pads had no capacitance to the substrate in the simulated extraction
     - figures better than silicon
     - scripts/extracted.tcl adds each pad stripe's body to VSS with the kit's poly area and perimeter capacitance (doc/notes/atten-centring-50ohm.md)
     - every bench of signoff/ovastep.toml and signoff/atten.toml
     - In place in build/layout/atten_sim.spice and atten_heads.spice
   * - Y2
     - The bypass switches' gate drivers kicked the RF line through R_g when a bit changed: function 0.687 dB at ss_cold
     - breaks function
     - Bypass R_g lengthened from 7.07 to 12.72 um in the schematics and layout/atten.tcl (doc/notes/atten-gate-injection.md)
     - function at every corner
     - Function 0.480 dB at ss_cold on the driver's capacitance extraction (doc/notes/atten-gate-injection.md); missed again with the wiring resistance (Y6)
   * - Y3
     - Magic extracts each of the driver's 350 fingers as a device, which made the whole-macro transients four to six times slower, and its resistance extraction (some 11,000 resistors) slower again
     - rows miss CI's time
     - scripts/driver_sim.tcl merges each device's fingers and reduces each net's resistors exactly to the devices' terminals; tested in tests/measure/driver_sim.test, and checked on the driver alone within 0.08 dB of gain and 0.13 dB of S11 of the full extraction (doc/notes/driver-wiring-resistance.md)
     - the CI run's time
     - Met: func at tt took 12 min 57 s on the reduced netlist (one run beside two others) and 12 min 10 s on the merged capacitance netlist in the last full run before it; the whole CI run took 32.0 minutes
   * - Y4
     - The drawn driver's wiring resistance (2.44 ohm between the drains, 1.2 ohm under MN's sources) cost the macro 1.3 dB of gain, left accuracy_mismatch 0.02 dB under its limit at ss_hot and missed driver_headroom (0.095 V at ss_hot and ff_hot)
     - thin margin; own row missed
     - The 8 dB section's shunt MIMs from 5.5 to 8.5 um; MLS from 95 to 80 um, which raises the drain some 25 mV (doc/notes/driver-wiring-resistance.md)
     - accuracy_mismatch and driver_headroom at every corner
     - Met: accuracy_mismatch 0.531 dB worst (ff_hot); driver_headroom 0.117 V worst (ss_hot, MN)
   * - Y5
     - At the crossings on the three extracted blocks: accuracy 0.630 dB at ff, 1.98 V, -40 C and driver_headroom 0.055 V for MP at ff, 1.62 V, 85 C with low passives
     - own figures missed outside the locked corners
     - Not repaired: the levers are the driver's drain join along MP's whole row and the spread between the two accuracy crossings (doc/notes/driver-wiring-resistance.md)
     - make crossings (doc/crossings.md); signoff/pending, crossings
     - Open
   * - Y6
     - With the wiring resistance in the whole macro, the same kick read 0.680 dB at ss_cold and 0.497 dB at ss_hot in function, and R_g could not grow past the plan's 10 ns
     - breaks function
     - The gate drivers' edges that set a bit are slower but under 1 ns at ss_cold: GB pull-down 0.8 um, G pull-up 1.5 um (doc/notes/atten-gate-edges.md)
     - function at every corner
     - Met: function 0.184, 0.250, 0.194 and 0.399 dB at tt, ss_cold, ss_hot and ff_hot; settling 0.0024 dB and wake 0.063 dB worst
   * - X1
     - An AC-coupled balun input cannot terminate the attenuator (24 pF is |Gamma| = 0.17 at 0.4 GHz), and a cap large enough puts 436 fF on RFOUT
     - breaks differential accuracy and the single-ended load budget
     - DC termination: Rt of two res_generic_po stripes (33 ohm at tt) behind a body-floated switch MT of 110 um in its own deep n-well; the splitter behind a 350 fF CS (doc/notes/balun-design.md)
     - diff_accuracy, diff_accuracy_mismatch, balun_sleep_load at every corner
     - Met: diff_accuracy 0.405 dB worst (ss_hot), 0.514 dB under mismatch; sleeping load 93.8 fF worst (ss_hot) against 100 fF
   * - X3
     - The accuracy budget could not close with the termination as a bound
     - differential accuracy budget
     - Judged by simulation with Rt, MT and the splitter in place; Rt + Ron is 41, 47, 55 and 34 ohm at tt, ss_cold, ss_hot and ff_hot, its length set by ss_hot
     - diff_accuracy and diff_accuracy_mismatch
     - Met as X1; ff_hot reads 0.227 dB against 0.421 dB single-ended
   * - X5
     - Differential transients at every corner would add about 100 core-minutes to CI
     - misses the CI time aim
     - The current bench ties DIFF high; one dfunc deck holds a single-ended wake, sleep and a differential wake with codes, at tt and ff_hot in CI and at every corner in `make diff-corners`; the own power-down rows judged at VDDD's two ends like the locked row (four runs fewer); wake and wake_late in one deck
     - the CI run's time
     - Not met: 51.2 minutes and 248 CPU-minutes (the last 13 minutes shared with `make diff-corners`); the longest transients ran last, and now run first
   * - Z1
     - A single resistor-loaded pair could not give diff_op1db at ss_cold within the current: the driver already compresses at 0.27 V on RFOUT, so the splitter needs a gain of about 2.7 that stays linear at 0.25 V a side into 0.3 pF
     - breaks diff_op1db
     - Two stages: the pair at a low level, then complementary common-source stages a side (doc/notes/balun-design.md)
     - diff_op1db at every corner
     - Met: 0.531 V at ss_cold (6% margin)
   * - Z2
     - The first stage fed from IBAL spread 3.7:1 over the corners and put the pair in triode at ff_hot
     - breaks balance and gain at ff_hot
     - The first stage runs on a resistor reference (0.72 to 1.34 of tt); the second stage keeps the constant-gm current through IBAL
     - diff_amplitude, diff_phase, diff_gain
     - Met: amplitude 0.300 dB and phase 1.81 degrees worst under mismatch
   * - Z3
     - The attenuator's gate drivers kick the RF line for one carrier period when bits are set; the differential output reads it as 0.82 to 2.50 dB of overshoot, and the single-ended output reads 0.03 to 0.83 dB at tt depending on the edge's phase on the carrier
     - breaks diff_function; function met only at the bench's own phase
     - Three attempts on the gate drivers in scratch copies (doc/notes/diff-function-kick.md): a slower GB pull-down halves the single-ended kick but leaves 0.56 dB differential; the series switches' gate charge needs the attenuator redrawn
     - diff_function; signoff/pending (diff_function, function_phase)
     - Open
   * - Z4
     - BAL_EN is a register, so it rises at the first clock edge after EN, not with BIAS_EN, four periods before the code is loaded
     - the balun must start within the hold
     - The balun starts in 32 to 51 ns; the logic bench checks BAL_EN through every EN sequence (groups mode_wake to mode_model)
     - logic_bench, diff_wake, mode_change
     - Met: diff_wake 0.179 dB and mode_change 0.070 dB worst over the four corners (doc/diff-corners.md)
   * - Z5
     - The planted long gates (atten_gate_long_extracted) stopped the settle run at ss_cold with a timestep error on its last step once the sleeping balun was in the deck, so the fault read as an error, not as a failed row
     - planted fault not caught
     - The settle bench stops at 186 ns instead of 185 ns
     - the faults of signoff/ovastep.toml
     - Met: the clean-clone CI run at 91e8d0e caught it by settling at every corner (4.57 to 5.24 dB)
   * - Z6
     - With VDDA up and VDDD down, the level shifters drive BIAS_EN, BAL_EN and B high: the macro wakes
     - breaks sleep
     - None in the circuit; VDDD must be up whenever VDDA is
     - none; the benches raise both supplies together
     - Open
