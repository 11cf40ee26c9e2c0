# Design failures

Each note gives what failed, the cause and the fix. All runs are schematic simulations in ngspice through `signoff sim`, and each note names the bench. A design copy is a deck kept under `build/` for one question and not committed.

## Ring and bank

- **Regular-Vt ring too slow.** A bare ring of nfet_01v8 / pfet_01v8 inverters on 1.35 V ran at about 2.57 GHz at ss_cold (core bench), too slow to carry a bank and still reach 2.48 GHz at code 0. The NMOS is the slow device at the cold corner. We moved the inverter NMOS to nfet_01v8_lvt and settled on a p/n width ratio of 2.7, the fastest in a ratio sweep.
- **Fine tuning nearly dead.** With a W = 6 um tuning switch the frequency moved only 6% over the whole control range (core bench). The MIM plate lagged the node through the switch resistance, so the switched capacitor was mostly invisible at 2.44 GHz. We widened the switch to 16 um and used a 5 x 5 um MIM.
- **Control window half used.** A divider of one half put vcg above the switch's live window only for vc above about 1 V. A ratio of 0.75 spreads the live window over 0.1 to 1.2 V of vc.
- **Code 0 too slow at ss_cold.** The off-state junctions of the bank switches and the fine segments on bit 2 loaded every node at every code, and code 0 with vc at 1.2 V reached only 2422 MHz at ss_cold (bandplan bench). We halved the switch widths and kept fine segments on bit 3 only, which raised that point to 2563 MHz.
- **Start-up hold loaded the ring.** Hold devices of 8 and 16 um on a1 and b1 slowed the ring and made the two sides unequal (core bench). They were cut to 2 and 4 um, with matched dummies on the other node.
- **Frequency pushed by the band levels.** With the bank switch gates driven straight from the vdd-level band pins, the LO at tt moved 112 MHz/V with the supply (2451 MHz at 1.75 V, 2440 MHz at 1.85 V, 60 ns runs of a design copy of the lo bench with the rail settled). The switch resistance in series with each unit followed the gate drive. Driving the gates at 1.35 V cut this to about 29 MHz/V, most of which was the rail's own line regulation. The core now buffers each band bit with inverters on vrail, and the switches are nfet_01v8_lvt so that 1.35 V of gate drive still gives a low resistance.

- **Kvco near the limit at the centred code.** With a vc divider of 0.75 the tuning curves were flat above about 0.7 V of vc, so the code that best centred the channel reached 2440 MHz on the steep part of its curve. Kvco there read 596 to 684 MHz/V over the corners (channel bench, schematic), against a limit of 700. A divider of 0.6 spreads the switches' live window over the whole control range.

## Regulator

- **Line regulation at ss.** With the OTA input pair at L = 2 the rail moved 4.0 mV/V at ss_cold and 7.4 mV/V at ss_hot, (loop bench with the supply stepped), and the channel bench read 38 to 40 MHz/V of pushing at both ss corners. The pair's output conductance was the larger of the two at the OTA output. L = 4 raised the OTA gain from about 79 to 118 at ss_cold.
- **Phase margin lost to the longer pair.** The L = 4 pair's input capacitance slowed the feedback divider, and ff_cold fell from 72 to 60 degrees (loop bench). The feed-forward capacitor across the top divider unit went from 0.2 to 0.6 pF.
- **Pass device in triode at ss_hot.** At 1.62 V and 85 C the 400 um pass device needed 0.355 V of Vdsat with 0.27 V across it, so its gain was about 2 and the loop took about 200 ns to settle. Pushing at ss_hot read 149 MHz/V from runs that had not settled. The pass device is now 800 um with the start-up replica kept at 1:20, and the compensation capacitor was cut from 1.25 to 0.45 pF because the pass gate itself now carries 2.4 pF. Pushing at ss_hot became 23 MHz/V (channel bench) and the lowest phase margin 73 degrees (loop bench).

## Buffer

- **Pushing through the buffer input.** With the ring rail held at exactly 1.35 V the LO still moved 11 MHz/V with vdd (design copy of the core with the buffer on an ideal rail). The first stage's gate-drain charge swings with vdd and loads a3 and b3. A 1 x 1 um MIM from each first-stage gate to the other side's first-stage output cancels it, and the figure is now under 1 MHz/V at tt.
- **Skew from the first stage.** The first stage's trip-point mismatch sets most of the buffer's skew. A smaller first stage gave a skew sigma of 7.4 deg on the buffer alone (design copy of the buffer bench, 30 samples). It is now 3/9 um, and the whole LO shows 2.9 deg (mean + 3 sigma) over 30 samples at tt (lo bench).

## Benches

- **Pushing read from unsettled runs.** The first channel search measured pushing from runs of about 6 ns after `.ic`. The regulator had not settled, and the figure read 866 MHz/V at tt. A 60 ns run gave the settled value.
- **`meas` with a threshold parameter.** The supply parameter `vdd` is not a vector inside `.control`, so thresholds are taken from `@vsup[dc]` and passed to `meas` with `$&`.
- **Rail far from its running point after `.ic`.** With only vrail set by `.ic`, the operating point holds the ring's nodes and draws a different current than the running ring, so the pass gate starts at the wrong Vsg. The rail then swung by 14 mV (tt) to 57 mV (ss_hot) and took more than 50 ns to settle, and a run of 3 ns read the frequency up to 45 MHz high. The decks now set the pass gate to its running Vsg for the corner (found by an operating point of a temperature probe) and measure after 60 periods, when the slower vcg and buffer-bias nodes have settled too.
- **Band search at 0.65 V.** Holding vc at 0.65 V during the bit search picked bands that reach 2440 MHz only at the top of their curves (at tt, code 8 stops at 2424 MHz). The search now holds vc at 0.35 V, near mid-band in frequency, and the tuning code is the one of the searched code and its neighbours that covers the channel best.
- **ngspice control expressions.** In a `.control` block the ternary operator returned its first branch whatever the condition, and `if name` on a vector holding zero was taken as true. Corner choices in the decks are written as `if value > limit` blocks.
- **Start-up bench found the same edge twice.** `$&` writes six digits, so a search from `td` at an edge could return that edge again, and the draft stopped after 13 periods. The lo_p search starts 10 ps after the last edge.
- **Stale values in the start-up search.** A failed `meas` left its vector at the previous value. Every per-period result is preset to -1 and checked, and a lost edge ends the run with no figure.
- **Loop record taken before the rail settled.** A 100 ns settle gave a false 102 degrees at ss_hot. The deck now fails when the rail moves more than 0.1 mV in the 30 ns before the step, and starts the pass gate at its running Vsg.
- **`lo` window too short at ss.** At ss_hot and ss_cold the buffer outputs start toggling about 10 ns after the run starts, so the 68th rising edge of lo_p fell after the 33 ns window and the deck gave no figure. The window is now 40 ns.
- **Start-up bench lost its vectors.** Once the deck ran an operating point to read the corner's Vsg, vectors made with `let` went into that analysis's plot and were gone after the first transient, so the run gave no figure. The deck now makes them in the constants plot.
- **`.noise` results dropped by `.save`.** The noise spectra must be named in `.save`, and `.noise` needs an input source with an AC value of its own.

## Open

The first two were seen in the waveforms of the start-up bench at tt (`doc/plots/startup_tt.png`, a 150 ns design copy of the deck), the third in the loop bench. None is fixed yet, and none breaks a row of the specification.

- **Rail overshoot after hand-over.** vrail reaches about 1.2 V when the start-up path lets go at 1.1 V, then overshoots to about 1.48 V near 65 ns and settles within 1% only after about 100 ns. The ring runs up to 15% fast meanwhile. We have not confirmed the cause. The likely one is that the replica drive leaves the pass gate lower than the ring needs at a partial rail. Releasing the start-up path nearer 1.3 V or scaling the replica current to the ring's current at that rail are the candidate fixes.
- **One output high before the ring runs.** The buffers are enabled with en, about 20 ns before the rail comes up, and their latch settles with lo_p high and lo_n low until the ring starts. The mixer sees one switch closed for that time.
- **Rail offset after the pass device was widened.** The loop bench reads vrail 1.0 to 2.6 mV above 1.35 V over the corners (0.1 to 0.2%), against about 0.7 mV before. The 800 um pass device now runs at a Vsg of 0.42 to 0.75 V. We have not confirmed the cause; the likely one is the 5T OTA's systematic offset, now that the mirror's Vsg no longer matches the pass device's, and resizing the mirror would then remove it.
