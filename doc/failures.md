# Design failures

Each note gives what failed, the cause and the fix. Runs are ngspice simulations through `signoff sim`, on the schematic unless a note says extracted, and each note names the bench. A design copy is a deck kept under `build/` for one question and not committed.

## Ring and bank

- **Regular-Vt ring too slow.** A bare ring of nfet_01v8 / pfet_01v8 inverters on 1.35 V ran at about 2.57 GHz at ss_cold (core bench), too slow to carry a bank and still reach 2.48 GHz at code 0. The NMOS is the slow device at the cold corner. We moved the inverter NMOS to nfet_01v8_lvt and settled on a p/n width ratio of 2.7, the fastest in a ratio sweep.
- **Fine tuning nearly dead.** With a W = 6 um tuning switch the frequency moved only 6% over the whole control range (core bench). The MIM plate lagged the node through the switch resistance, so the switched capacitor was mostly invisible at 2.44 GHz. We widened the switch to 16 um and used a 5 x 5 um MIM.
- **Control window half used.** A divider of one half put vcg above the switch's live window only for vc above about 1 V. A ratio of 0.75 spreads the live window over 0.1 to 1.2 V of vc.
- **Code 0 too slow at ss_cold.** The off-state junctions of the bank switches and the fine segments on bit 2 loaded every node at every code, and code 0 with vc at 1.2 V reached only 2422 MHz at ss_cold (bandplan bench). We halved the switch widths and kept fine segments on bit 3 only, which raised that point to 2563 MHz.
- **Start-up hold loaded the ring.** Hold devices of 8 and 16 um on a1 and b1 slowed the ring and made the two sides unequal (core bench). They were cut to 2 and 4 um, with matched dummies on the other node.
- **Frequency pushed by the band levels.** With the bank switch gates driven straight from the vdd-level band pins, the LO at tt moved 112 MHz/V with the supply (2451 MHz at 1.75 V, 2440 MHz at 1.85 V, 60 ns runs of a design copy of the lo bench with the rail settled). The switch resistance in series with each unit followed the gate drive. Driving the gates at 1.35 V cut this to about 29 MHz/V, most of which was the rail's own line regulation. The core now buffers each band bit with inverters on vrail, and the switches are nfet_01v8_lvt so that 1.35 V of gate drive still gives a low resistance.

- **Kvco near the limit at the centred code.** With a vc divider of 0.75 the tuning curves were flat above about 0.7 V of vc, so the code that best centred the channel reached 2440 MHz on the steep part of its curve. Kvco there read 596 to 684 MHz/V over the corners (channel bench, schematic), against a limit of 700. A divider of 0.6 spreads the switches' live window over the whole control range.

- **Bit 3 worth less than bits 0 to 2.** The step from code 7 to code 8 was 48 MHz at tt and -17 MHz at ff_hot at vc 0.65 V (bandplan bench). Bit 3's fine segments had their gates on vcg at every code. With bit 3 clear its plate floats and swings with the node, and a segment switch left on then loads the node through its channel instead of adding capacitance in steps. The segment gates now follow vcg only while bit 3 is set and sit at vrail otherwise. Every adjacent step is positive at every corner at 0.35 V (26 to 42 MHz, extracted core, see the band plan).
- **Drawn core far slower than the schematic.** The first layout put about 38 fF of wiring on each ring node against estimates of 4 to 6 fF, and code 0 at ss_cold fell from 2546 to 1945 MHz at vc 1.2 V (core bench, extracted). Splitting each device's source and drain straps onto opposite halves of the fingers, a narrower met4 spine that starts at its own node, 0.3 um ring wires and dummies moved off bit 3's plate brought it to 31 fF and 2038 MHz. That was still short of 2480 MHz, see the next note.
- **Dummy units with no DC path.** Dummy MIM units left floating gave nets with no DC path, the operating point failed and one run passed 10 minutes (core bench, extracted). They are shorted and tied to the substrate by a small tap.
- **DRC after layout changes.** Splitting the straps put mcons outside li on short fingers (ct.4), and moving the ring wires brought them within 1.2 um of MIM bottom plates (capm.2b_a, capm.11). The strap reach is clamped to the li length, and the wires kept their places at the narrower width.
- **Cross-coupled pair and NMOS width.** After the layout's wiring was added, ss_hot missed the channel at code 0 (-43 MHz margin, core bench, extracted). Inverter NMOS of 16 um in five fingers and a cross-coupled pair of 2 um raised code 0 at ss_hot from 2437 to 2547 MHz. Six even fingers were slightly slower than five.

- **Slow PMOS at ss_cold.** On the drawn core, code 0 at ss_cold with vc at 1.2 V reached only 2080 MHz against 2480 MHz (core bench, extracted), after compaction and rebalancing. The regular-Vt inverter PMOS is the corner-sensitive device on a 1.35 V rail: at full gate drive it carries 48 uA/um at ss_cold and 102 uA/um at ff_hot, against 265 and 339 uA/um for the lvt NMOS (operating points of single devices). Widening the ring enough would have cost about 70% more ring current. The delay cells' n-well is now forward-biased by 5/6 of a diode-connected PMOS's Vsg, which follows the PMOS threshold, so the bias is largest at the slow, cold corner. The bank units grew from 2 x 2 to 2 x 2.8 um to pull code 15 back below 2400 MHz at ff_hot. The core's margin at ss_cold went from -400.4 to 66.0 MHz (core bench, extracted, with the final diode source and well ties), see the band plan.
- **Sources and well tap on one strip.** The first drawing of the well bias moved the axis tie to the new net, but the PMOS sources strap onto that same met1, so LVS found fourteen PMOS sources and a gate on the well's net instead of vrail. The axis strip is now met1 on vrail only. Each delay half has an n-tap between the cross-coupled pair and the tuning switch, and a review then showed that one small tap a half left up to 1.85 kOhm of well between the farthest PMOS and its tap, more than the bias source itself, which brought back the latch-up case of the next note. An li-only n-tap strip now runs along the outer edge of each PMOS row, broken only around the tuning switches and joined to the taps, and both sides' met3 well lines run to the bias.
- **Well held through a divider.** The first well bias set the well from 5/6 of a pfet_01v8 diode's Vsg through a 30 kOhm over 6 kOhm divider, so the well saw 7 to 15 kOhm. The ring's first edges after `.ic` kicked the well 57 mV low for about 10 ns (a core bench deck at tt run for 80 ns), and 12 of the 31 `lo` runs at tt did not settle within 80 periods (the nominal run still moved 2.2 MHz and the rail 0.4 mV between windows). `channel` could not settle after its supply steps (3.3 MHz at tt and 6.6 MHz at ss_cold between windows). A review of that version also found the latch-up margin cut about a hundredfold, because current pulled out of the well met the divider instead of a tap. The well now hangs directly from a 40/0.35 um diode-connected pfet_01v8_lvt with 8 kOhm to vss, which runs at about 0.1 mA and sources any current pulled out of the well. `lo` at tt settles in 32 periods, and `channel` measures pushing at tt (15.5 MHz/V) and ss_cold (18.5 MHz/V).
- **DRC on the well ties.** The first met3 well line at 2.0 um from the axis put its via pad 0.2 um from the vc divider's vss line (met3.2), and the first well strip merged into the per-half taps with licons overlapping where they met (licon.1 to licon.3). The line moved to 1.9 um, and the taps now join the strip through tap and li only, with no licon in the joint.
- **Supply and gates hidden from the C-only view.** A resistance extraction of the core ran the ring 41 to 47% slow (core bench on a copy of the core configuration with `parasitics = "rc"`). The whole ring took its vrail through one 0.29 um met1 line fed at one end through one cut a level, and each gate hung from a poly bar contacted at one end. The supply now runs in met3 straps over the rows, fed from both ends (see the layout note), and the mean drop at the PMOS sources fell from 92 to 123 mV to about 16 mV (`layout/rc_paths.py` on the resistance view).
- **Supply rework slowed the C-only view.** The new straps, the output buses over the diffusion and the tie strips added about 4.2 fF to each ring node, and a3 and b3 about 8.9 fF with their wires to the block edge (C-only extraction). The ring ran 3.3% slower at tt and ss_cold (`core_typical`, extracted), and the coverage margin at ss_cold fell from 66.0 to 35.5 MHz with code 0 (core bench). Kept, since every corner still covers the channel.
- **Strapped gate bars cost too much capacitance.** A licon on every finger with li and met1 along the bar, at both ends of the fingers, cut the drivers-to-gates resistance from a median of 1329 to 371 Ohm on the resistance view, but added 7.1 fF to each ring node, and the C-only view ran at 2228.4 MHz at tt (`core_typical` at code 5 and vc 0.23 V, extracted) against 2338.4 MHz without the straps and 2417.5 MHz on the previous drawing. One end alone added 2.3 fF (2297.7 MHz), which the ss_cold margin of 35.5 MHz cannot carry either. The far bars couple to the well and p+ ties and to the next node's output bus. Not kept. The ring must be re-sized for the added wiring before its gates can be strapped.
- **a3 and b3 on met5.** Taking a3 and b3 to the block edge on 1.6 um of met5 instead of met3 put 2.55 fF more on them (C-only extraction), because the wide met5 runs over the periphery's met4 columns. They stay on met3.
- **Well line shorted to vss.** Moving the met3 well line to 3.2 um from the axis put its via pad onto the vc divider's vss link at 2.7 um, and LVS found the whole well net on vss. The divider and well-load links now sit at 2.1 um.
- **Resistance-view runs time out.** One ring transient on the resistance view took more than the core bench's 900 s limit with the machine loaded, where the C-only one takes about a minute. The bench takes the limit as an option, and the resistance-view configuration (`layout/core_rc.toml`) sets two hours.
- **Sign-off run shared with design runs.** A whole run of `.ci/run` on commit bce6ed6, made while crossing and resistance-view runs shared the machine at lower priority, stopped `channel` at ss_cold at `signoff`'s 30-minute limit (about 17 CPU-minutes a corner alone), and the spec check ended in an error. The sign-off runs are now made on a machine that runs nothing else at normal priority; the run of b92b414 passed that bench at every corner.

## Regulator

- **Line regulation at ss.** With the OTA input pair at L = 2 the rail moved 4.0 mV/V at ss_cold and 7.4 mV/V at ss_hot, (loop bench with the supply stepped), and the channel bench read 38 to 40 MHz/V of pushing at both ss corners. The pair's output conductance was the larger of the two at the OTA output. L = 4 raised the OTA gain from about 79 to 118 at ss_cold.
- **Phase margin lost to the longer pair.** The L = 4 pair's input capacitance slowed the feedback divider, and ff_cold fell from 72 to 60 degrees (loop bench). The feed-forward capacitor across the top divider unit went from 0.2 to 0.6 pF.
- **Pass device in triode at ss_hot.** At 1.62 V and 85 C the 400 um pass device needed 0.355 V of Vdsat with 0.27 V across it, so its gain was about 2 and the loop took about 200 ns to settle. Pushing at ss_hot read 149 MHz/V from runs that had not settled. The pass device is now 800 um with the start-up replica kept at 1:20, and the compensation capacitor was cut from 1.25 to 0.45 pF because the pass gate itself now carries 2.4 pF. Pushing at ss_hot became 23 MHz/V (channel bench) and the lowest phase margin 73 degrees (loop bench).

- **Rail overshoot at hand-over.** After the start-up path let go, the OTA slewed the pass gate and the rail overshot to about 1.48 V (10%), settling within 1% only after about 100 ns (startup bench). The OTA's reference input now starts tied to fb and rises to vref through 16 kOhm after hand-over, so the rail follows a ramp. The overshoot is now 0.03 to 1.28% over the corners.
- **Soft start too slow at ss_cold.** A switch in series with the ramp resistor barely conducted at 0.9 V with 1.62 V of gate drive, and the rail was still at 1.27 V after 300 ns (startup bench). The series switch was removed and the tracking switch made lvt.
- **Ramp behind a lagging fb.** A 33 kOhm divider, loaded by the Miller-inflated input of the long pair, left fb 0.1 to 0.2 V behind the rail at hand-over, giving 2.9% overshoot at tt (startup bench). The divider is now three 11 kOhm units, for about 27 uA more.
- **Mirror wind-up.** With the pair starved during start-up, the OTA mirror node was kicked to about 2.05 V, above vdd, and after release the OTA could only sink current (2.9% overshoot at tt, startup bench). A PMOS ties the mirror node to the pass gate during start-up, which cut the overshoot to 0.47%.
- **Pass gate behind the replica at ss_cold.** Once the OTA no longer helped during start-up, the 4 um replica switch left the 2.9 pF pass gate about 60 ns behind (startup bench). It is now 16 um.
- **No model for a short lvt PMOS.** `pfet_01v8_lvt` has no model at L = 0.15 um and ngspice stops with 'could not find a valid modelname'. The tracking switch uses L = 0.35 um.

## Buffer

- **Pushing through the buffer input.** With the ring rail held at exactly 1.35 V the LO still moved 11 MHz/V with vdd (design copy of the core with the buffer on an ideal rail). The first stage's gate-drain charge swings with vdd and loads a3 and b3. A 1 x 1 um MIM from each first-stage gate to the other side's first-stage output cancels it, and the figure is now under 1 MHz/V at tt.
- **Skew from the first stage.** The first stage's trip-point mismatch sets most of the buffer's skew. A smaller first stage gave a skew sigma of 7.4 deg on the buffer alone (design copy of the buffer bench, 30 samples). It is now 3/9 um, and the whole LO shows 2.9 deg (mean + 3 sigma) over 30 samples at tt (lo bench).

- **Duty off centre at ff_cold.** With the replica bias the nominal duty at ff_cold was 48.4% and 30 samples spanned 46.9 to 49.9% (lo bench). Each first-stage gate is now biased through 100 kOhm from the mean of its own third-stage output, which corrects the first three stages at every corner. Five samples give 48.9 to 49.9% at ff_cold and 48.9 to 51.1% at ss_hot (lo bench, schematic core).
- **One output high before the ring ran.** The buffers followed en and their latch held lo_p high for about 20 ns before the ring started. They are now enabled by the regulator's run signal, and both outputs stay below 0.01% of vdd until run (startup bench).
- **Buffer duty still moving after 40 periods.** A larger buffer variant moved its duty by 0.10 point between the last two windows (buffer bench). The bench now runs 80 periods.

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

- **Benches tied to a table of corners.** The decks read their band code, vc and the pass gate's Vsg from a table picked by vdd and temperature, so at tt and 1.62 V they took ss_cold's row. The rail then overshot to about 1.43 V and `channel` measured during that drift (433 MHz/V of pushing at tt and 1.62 V). Every bench now finds its state in its own run: settling passes at a coarse step, a band search and a vc solve, and a settling check on every figure.
- **Secant on the gate drift diverged.** A secant on the pass gate's drift in 6.5 ns passes diverged (2127 to 2570 MHz), because the kick of the ring's start swamps the regulator's error in so short a pass (lo bench). The first point gets one 40 ns pass at a 4 ps step instead.
- **Slow trials taken for dead rings.** The settling passes' test for a ring that runs too slowly marked slow ss trials as not running (lo bench). The pass window now spans the whole pass.
- **Lost measure from a clamped vcg.** At ff_cold vcg was clamped near 0 and its average could fall below zero, which read as a lost measure (lo bench). Sentinels are now -1000, and each secant step is limited to 0.1 V.
- **Pushing quantized by meas.** `meas` keeps about six digits, which is 0.1 to 1 ps of edge time beyond 100 ns, and pushing came in steps of 0.075 MHz (channel bench). Windows are now measured as trig/targ durations.
- **Regulator ringing taken for settling.** The rail rings for about 65 ns after a 50 mV supply step, and two windows agreed at a turn of that ringing (channel bench). Two agreeing checks in a row are now needed.
- **Drift between the two supplies.** A slow drift of 0.26 MHz between the first and last supply moved pushing at tt between 12.8 and 19.8 MHz/V (channel bench). The supply steps back after the inward step, and the two outer windows are averaged.
- **noise plot names.** The search's transient runs renamed the noise plots, so a fixed plot name failed (noise bench). The deck uses `setplot previous`.
- **Divide by zero at the vc limit.** With vc held at 0.1 V, lo's vc solve divided by zero on a faster core (lo bench). The solve is guarded, and a point that runs out of control range moves to the next code toward the channel.
- **Core bench crashed on a dead ring.** A ring that did not oscillate ended the core bench with an error instead of a failing figure, and its settling check allowed 0.3% (about 7 MHz) between windows. A dead ring now gives 0 MHz and a failing margin, and the windows must agree to 1 MHz.

- **Buffer gate thrown to -43 V by a secant.** In a whole CI run, tt mismatch sample 25 of `lo` had not finished after 30 minutes. Two passes with nearly equal drifts of the buffer gate ga gave a secant step to about -43 V, which the deck then set by `.ic`, and ngspice made no progress after the operating point of that pass (lo bench, reproduced on that sample's deck with the sign-off run's ngspice settings). The buffer gates now move at most 0.1 V a pass and stay between ground and the supply, as the channel bench's already moved. With that limit, 30 of 30 tt samples gave figures (lo bench, before the next fix).
- **Unsettled lo samples at ff_cold.** In `make mismatch`, 8 of 30 samples at ff_cold stopped with "the run has not settled after 80 periods", with the frequency residue following the rail residue. The decks set the divider's tap to rail / 1.5 by `.ic`, but the units' mismatch puts the tap a few mV elsewhere, and the 0.6 pF feed-forward capacitor lets a forced tap go only over tens of ns, which the regulator follows. Sample 4 gave no figure with the tap forced and settled in 48 periods without it (lo bench, that sample's deck). The tap is now left to the operating point in `lo`, `channel` and `startup`. The same sample also drove gb to 1.357 V, above the 1.35 V clamp that the first fix had put on the buffer gates, so the clamp is the supply. With both fixes, `make mismatch` gave figures for 30 of 30 samples at tt, ss_hot and ff_cold (commit 4c2ac28).

- **Regulator fault that stops its bench.** The planted fault that shrinks the regulator's feed-forward capacitor to 4 x 4 um dropped the phase margin at ff_cold to 52.0 deg, but at ss_cold the rail still moved 0.31 mV before the step and the loop bench could not measure, so the fault did not count (whole CI run of d30426f). The loop bench now moves its step 200 ns later, up to twice, while the rail still moves, and with the fault ss_cold then measures 57.3 deg at a step of 480 ns while ff_cold fails at 52.0 deg (loop bench, design runs of the faulted copy). In the next whole CI run (commit 7340fa4) the fault counted (faults 1 of 1).

- **Phase margin judged by a step estimate.** The phase_margin row names the loop broken at the sense line by double injection, but the figure it read, the loop bench's pm_deg, came from the closed-loop response to a 5 mV reference step with the ring running, recast as T = H / (1 - H). That estimate read 67.4 to 80.6 deg and passed at every corner (whole CI run of 7d4e782), while the double injection at the operating point, printed beside it, read 44.9 deg at tt (loop bench, extracted core, run of cd054b6). The two methods disagreed, and the row was taken as met on the one it does not name. pm_deg is now the double injection, the step estimate is printed as pm_step_deg and judges nothing, and the row stands open in `signoff/pending`. The phase-margin figures in the notes above are step estimates.

- **Buffer-gate passes that cycle.** At ss_hot, 4 of 30 `lo` samples (12, 15, 16 and 21) ran all eight settling passes at every point, 74 simulations against 20 for the others. The buffer gate's drift over a 6.5 ns pass is not monotonic in its start value there, so the secant's slope came out positive and the start stepped back and forth by the 0.1 V limit (0.705, 0.805, 0.905 V with the drift negative at each). The measured runs still settled and gave figures, so only time was lost. A secant slope of the wrong sign now falls back to a plain step along the drift, and the ss_hot samples take 20 to 22 simulations (`make mismatch`, commit 0267f7f).

- **Rail sagging in lo's first pass.** With the well-biased core, `lo` at ss_cold_rc_low stopped with "the ring runs too slowly for a settling pass" (crossing run of commit b4715da). Its first pass starts the pass gate at a guessed Vsg of 0.6 V, the faster ring's current at its typical point pulled the rail to about 1.02 V within 5 ns, and a3 no longer crossed mid-rail cleanly. At ff_hot the same guess put the rail 0.24 V high. A pass whose rail ends more than 50 mV off now only moves the gate by half that error and starts the next pass, and `lo` tunes into the channel at ss_cold, ss_cold_rc_low and ff_hot. Starting with the long pass instead did not help, because 40 ns from that guess left the rail far from 1.35 V and the passes then held it there.

## Model and logic

- **Bank bits that do not add.** The first model added a delay for each bank bit and a fine-tuning delay tabulated against vc, all independent of the code. At the typical corner the whole LO ran 2.1% faster than that model at code 6 and vc 0.80 V (model bench, design run, extracted core). In the band plan's data code 7 is 5% slower than the sum of its three bits, because a unit behind its switch delivers only part of its charge within a fast edge. The model now takes every switched capacitor as t_d = t_node + S (1 - t_switch / t_d), with one time constant for all switches, and the bit-3 segments as a ratio of the fine table. With 18 fit points the check points agree within 0.26 to 1.76% at the five corners (`make model-sets`, working tree).
- **Fit that chased its own points.** A fit that picked the switch time constant by the worst error over its own points, with a segment table of its own, had nearly as many unknowns as points. In a study on the bandplan bench's data (commit 5b3cfc2, 13 of its 48 points fitted) it missed code 7 at vc 1.2 V by 38% at ss_cold. The fit now minimises the rms error, with four knots and one segment ratio (10 unknowns, 18 points).
- **String parameters in Icarus.** Icarus 13 could not pass a `parameter string` on to an instance ("Unable to bind variable"), `case` on a string mismatched, and `$sscanf` with `%f` read "1x7" as 1. The model takes its file name as an untyped parameter, looks names up by index, and reads each value as a whole field, so a garbled number stops it (`tests/test_model.py`).
- **Model pulses paired in sequence.** The first probe of the model waited for each edge in turn, and because lo_n's pulse ends after the next lo_p rise it skipped a period, reading half the frequency and a negative duty. The probe now records every edge and pairs them as the transistor decks do.
- **Probe current not saved.** The loop deck's `.save` list held only the nodes it measured, so the double-injection run found no probe current and the loop bench failed at tt. The probe's branch current is now saved.
- **Noise estimate that beat the ring's bound.** The noise bench held one stage at its balanced point, where its devices carry a crowbar current and not the edge current, and fed its rail ideally. Its stage term at tt sat at the bound of 7.33 kT/P for the ring's power and ss_cold read 6.8 dB below tt (noise bench, commit 353d90a). Its B-source "noiseless copies" of the rail and well also passed their nodes' noise on in `.noise`. The stage is now held at twelve points along an edge, weighted by the ring's measured impulse sensitivity, and fed by the regulator on vdd; the deck stops if the stage term beats the bound. The stage term now sits 3.2 to 6.3 dB above the bound, and the regulator's noise sets the total (see the phase-noise note).
- **Fit points read while the tuning node still moved.** The ring's first edges kick vcg about 20 mV off 0.6 vc, and it comes back with a time constant of 12 to 20 ns, which the 1 MHz window test did not see. At tt, code 0 and vc 0.1 V read 2865.4 MHz against 2870.9 MHz once settled (model bench, design copy of its deck). Each fit point now also needs vcg's drift below 0.2 mV/ns, a drifting point starts again from a secant on the drift, and the next point starts where the last settled. The core and bandplan benches start vcg the same old way and read a few MHz low.
- **Regulator off in the noise bench's operating point.** With a constant-current load standing for the ring, the regulator's operating point at ss_cold settled with the regulator off and its output at -0.65 V, and without a nodeset the deck's first operating point fell back to a transient solve that had not ended after 10 minutes (noise bench, design runs). The load now has a conductance, and a `.nodeset` starts the regulator's logic and pass gate on.
- **Committed parameter sets left on the old drawing.** The five sets in `tests/cases/model_CORNER.fit`, which chip simulations run, were written from the fits of 07799b0 and not rewritten after the supply rework slowed the ring by about 3.3%. The model bench judged only its fresh fit, so model_frequency passed while the committed sets ran 3.04 (ff_hot) to 4.44% (ss_hot) fast against the whole LO at the check points and at codes 0 and 15 at both ends of vc (model bench, extracted core, `make model-sets` on the tree of 705d89f). The bench now holds the corner's committed set to the whole LO at those six points besides its fresh fit, and the sets were refitted on the present core: 0.62 to 1.21% at those points and at most 1.80% (ff_cold, code 8 at 0.1 V) over every code at both ends of vc (`make model-check` on 705d89f).
- **Refit that stopped before copying.** `make model-sets` on the tree of 705d89f ran the model bench at the five corners, but signoff's exit status for the missed model_frequency row (the old committed sets, 3.04 to 4.44%) stopped make before the new fits were copied into `tests/cases/`. The copy now runs whatever the row's verdict, and fails only when a corner has no fit.

## Open

- **Rail offset after the pass device was widened.** The loop bench reads vrail 1.0 to 2.6 mV above 1.35 V over the corners (0.1 to 0.2%), against about 0.7 mV before. The 800 um pass device now runs at a Vsg of 0.42 to 0.75 V. We have not confirmed the cause; the likely one is the 5T OTA's systematic offset, now that the mirror's Vsg no longer matches the pass device's, and resizing the mirror would then remove it.
- **Buffer gates settle far apart.** The two halves of the buffer are alike, yet their duty-feedback gates settle about 0.7 V apart at tt (ga 0.56 V and gb 1.26 V in the `lo` bench's passes), and one ff_cold sample drove gb to 1.357 V. Duty and skew still hold at every corner and over the mismatch samples. The likely cause is that the two cross-coupled latches force the outputs to be complementary, so both duty loops regulate the same quantity and the common mode of the two gates is left to second-order effects. We have not confirmed it; a shared common-mode reference for the two gates would then remove it.
- **Two whole-LO runs of one point that differ by 0.25%.** The model bench and `model_sweep` both run the whole LO at codes 0 and 15 at both ends of vc, from different starting states. Nineteen of the twenty pairs agree within 0.09%, but tt's code 0 at vc 1.2 V read 3061.54 MHz after 100 periods in the model bench and 3054.00 MHz after 40 in `model_sweep`, whose windows differed by 0.977 MHz against the 1 MHz limit (`make model-check` on 705d89f). The channel deck's settling test passes a frequency still creeping up by nearly 1 MHz a window; the likely cause is a slow state such as the tuning node, which that deck does not test for drift. It moves the model's error there by 0.25 points, inside the row's margin, and is not mended.
- **Regulator phase margin below 55 deg.** With the loop broken at the sense line by double injection at the operating point, the margin is 44.9 deg at tt, and the row fails (loop bench, extracted core, run of cd054b6). Not mended: the compensation has not been redesigned for it, and the bench applies neither the running ring nor its running load, which the row also names.
