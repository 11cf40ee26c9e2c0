Design review
=============

The plan was reviewed before the first cut, a second review of the plan raised five more cases, a review of the first cut raised the findings of the next two tables, and two reviews of the forward well bias raised those of the fifth. The sixth holds the cases of the drawn core's wiring. The last table holds cases found while the model, the band search and the loop's double injection were built. Each row keeps the failing case, the fix, and the run or test that now covers it. Figures in the first two tables are from schematic simulations of the first cut in ngspice through ``signoff sim`` or ``signoff run``. Figures in the last three tables name their view: the drawn ring core is extracted (C only) and simulated with the schematic regulator and buffers. Runs are named as ``BENCH@CORNER``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 42

   * - #
     - failing case
     - severity
     - fix
     - covering run or test, and what it showed
   * - 1
     - Ring spread larger than planned, so code 0 is too slow at ss and code 15 too fast at ff
     - serious
     - Band plan measured on the ring core at every corner; lvt inverter NMOS; 2 um MIM units
     - ``bandplan`` at all five corners: code 0 at vc 1.2 V reaches 2579 MHz at ss_cold and code 15 at vc 0.1 V reaches 2286 MHz at ff_hot. ``channel`` at all five corners (coverage row, last sign-off run): margin 66 MHz (ss_cold) to 154 MHz (tt).
   * - 2
     - Series tuning PMOS dead above about 0.5 V of vc, so Kvco is zero at the planned centre
     - serious
     - pfet_01v8_lvt switch, vc divider of 0.6, search voltage of 0.35 V and the typical point taken from the band plan
     - ``channel`` at all five corners (kvco row, last sign-off run): 429 to 547 MHz/V at 2440 MHz.
   * - 3
     - Kvco scales with the fine fraction of node capacitance across the corners
     - serious
     - Fine segments carried by bit 3 of the bank, Kvco target of 200 to 600 MHz/V
     - ``channel`` kvco row as in 2; ``bandplan`` gives a fine range of 11% (ss_cold) to 18% (ss_hot) at the codes that serve the channel.
   * - 4
     - Nothing selects antiphase, so the two sides can run in phase
     - serious
     - Start-up hold of a1 low and b1 high in the core; the startup figure demands a3/b3 at 180 +- 10 deg; a second run starts in phase
     - ``startup`` at all five corners, both runs. The printed figure is the later of the two runs. Cold enable took 25 ns (ff_hot) to 60 ns (ss_cold) against 400 ns. In the in-phase run a3 and b3 left the in-phase mode and held antiphase within 5 to 8 ns at every corner (design runs of the bench before the pass device was widened; the sign-off run prints only the later of the two times).
   * - 5
     - ``.ac`` at the ring's metastable point judges the regulator at a load it never sees
     - serious
     - Phase margin from a 5 mV vref step with the ring running, by FFT of the rail
     - ``loop`` at all five corners (phase_margin row) and ``tests/test_loop_pm.py`` on a synthetic second-order response of known margin. Phase margin 73.1 deg (ff_cold) to 82.9 deg (ss_hot), crossover 9.9 to 21.3 MHz (first cut). The row's figure is now the double-injection ``.ac`` at the operating point, and the step figure is printed as an estimate that judges nothing (case M3).
   * - 6
     - Large rail decoupling makes the OTA slew the pass gate for about 530 ns after start-up
     - serious
     - 14.4 pF on vrail; start-up path drives the pass gate to a replica Vsg and releases with hysteresis
     - ``startup`` and ``loop`` as in 4 and 5.
   * - 7
     - Pushing from line regulation, because the ring moves about 1.9 f per volt of rail
     - serious
     - OTA mirror referred to vdd, long-L input pair for loop gain, band levels on vrail
     - ``channel`` at all five corners (pushing row). 0.1 MHz/V (ff_cold) to 23.5 MHz/V (ss_hot) against 30 MHz/V. Before the OTA pair was lengthened and the pass device widened, ss_hot and ss_cold read 40 and 39 MHz/V. The rail's line regulation is not yet printed beside the pushing figure.
   * - 8
     - Push steps of +-50 mV leave the specified supply range
     - serious
     - Steps inward only (1.62 to 1.67, 1.75 to 1.85, 1.93 to 1.98 V)
     - ``push_supplies`` in ``benches/channel.py`` and ``test_push_supplies`` and ``test_tune_pushing_at_low_supply`` in ``tests/test_channel.py``.
   * - 9
     - A resistor from output to input biases the buffer at the output's mean, not at the trip point
     - serious
     - First stages biased from a shorted replica inverter, weak cross-coupling between the sides, four inverters a side
     - ``lo`` at all five corners and with 30 mismatch samples at tt (duty_p, duty_n and skew rows). Over 30 samples at tt, duty_p spans 48.2 to 51.2% and duty_n 47.6 to 51.4% (mean +- 3 sigma) against 46 to 54%, and skew -2.6 to 2.9 deg against 8 deg. The nominal duty over the corners is 48.4% (ff_cold) to 50.5% (ss_hot). The crossing runs at slow and cold and at fast and hot with 1.62 V have not been run yet.
   * - 10
     - OTA tail headroom at ss_cold and 1.62 V
     - moderate
     - lvt input pair; tail Vds of at least 150 mV as a design target
     - ``loop`` and ``channel`` at ss_cold. The loop bench's operating point put 0.29 V across the tail at ss_cold. At ss_cold the loop keeps 76.6 deg and pushing is 10.1 MHz/V, so regulation holds there at 1.62 V. At ss_hot the 400 um pass device was in triode and has been widened to 800 um (see the failure notes).
   * - 11
     - The band search has no out-of-range result
     - moderate
     - Flags for a saturated search and for no count before a time-out
     - ``rtl/band_search.sv`` raises out_of_band and dead; ``band`` (band_bench row) checks both at every parameter set, with 0 failures in the whole sign-off run of 07799b0, and a dead LO leaves the band at 8 with done low
   * - 12
     - Code 8 cannot sit at 2.44 GHz at tt; the centring budget was too large
     - moderate
     - Typical code and vc from the band plan
     - ``lo@tt`` (lo_typical row) at code 6 and vc 0.44 V: 2439.4 MHz. The extracted core is not drawn yet.
   * - 13
     - CI time over budget
     - serious
     - One channel search bench, bisection over band bits, runs from ``.ic`` near the running state, counts of periods
     - The README records the CPU-minutes of the whole ``signoff run``. The last whole run took 76 CPU-minutes, 11.9 minutes on 8 cores.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - failing case
     - severity
     - fix
     - covering run or test, and state
   * - R1
     - Coverage and skew are judged on the schematic core, while the specification wants the extracted core
     - serious
     - Once the core is drawn, ``lo`` and ``channel`` must include the core extracted in the same run with the schematic buffers and regulator, and fail if it is missing
     - Built. ``signoff/cobring.toml`` lists ``cobring_core`` with its layout and C-only parasitics, so ``lo``, ``channel``, ``loop`` and ``startup`` run the core extracted in the same run, and ``signoff/core.toml`` judges coverage_core on it. Coverage is met on the extracted core at every corner since the forward well bias (cases W1 to W6).
   * - R2
     - A plain bit search can stop one band short of a band that covers the channel
     - serious
     - After the last bit, the count errors of the final code and the next higher code are compared and the smaller kept; the channel bench also tunes at the best-covering neighbour
     - ``band_search`` in ``benches/tuning.py`` (shared by the channel and core benches) and ``tuning_code`` in ``benches/channel.py``, with ``test_band_search_takes_the_next_code_only_when_nearer``, ``test_search_keeps_nearer_neighbour`` and ``test_tuning_code_takes_best_margin_in_both_orders``. The logic's band search keeps the nearer of the final and the next higher code from counts taken at those codes, and ``band`` checks that the band it keeps for 2440 MHz covers 2400 to 2480 MHz over vc at every parameter set (43.3 to 77.6 MHz of margin in the model, whole sign-off run of 07799b0).
   * - R3
     - The vc divider loads the PLL loop filter, and the benches hide it behind a stiff source
     - serious
     - vc is a buffered input of 100 kOhm to vss; its source must be a buffer of at most 1 kOhm output resistance (1% of the divider)
     - Port table of the README. No bench models a loop filter without a buffer.
   * - R4
     - Duty and skew at the slow corners are measured far below 2.44 GHz
     - serious
     - ``lo`` uses the band plan's code and vc for each corner and fails when the frequency is outside 2400 to 2480 MHz
     - ``lo`` at all five corners: 2439.4 (tt) to 2443.1 MHz (ff_cold).
   * - R5
     - The band search flags a usable end band as out of range
     - moderate
     - At code 0 or 15 the flag is raised only when the count error exceeds the pull that vc has from the search voltage
     - ``band`` runs code 0 and code 15 within and beyond the pull at every parameter set, and flags only those beyond it (0 failures in the whole sign-off run of 07799b0)

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - failing case
     - severity
     - fix
     - covering run or test, and what it showed
   * - C1
     - Benches read their band code, vc and running Vsg from a table picked by vdd and temperature, so tt at 1.62 V took ss_cold's row, the rail overshot and ``channel`` read 433 MHz/V of pushing from a drifting run
     - serious
     - The table is gone. ``lo``, ``channel`` and ``noise`` run settling passes at a 4 ps step, a band search and a vc solve in their own run; ``startup`` and ``loop`` run at one fixed code and vc (6, 0.44 V) at every corner. Every frequency, duty and skew figure checks two windows (1 mV, 1 MHz) and prints its residues; pushing is taken in one run with the supply stepped inward and back, settled to 0.05 MHz
     - ``lo@ff_hot`` at 1.62 V (extracted core): 2434.3 MHz at code 15 and vc 0.218 V, duty 49.6/49.6%, skew -0.05 deg, 6.18 mA, residues 0.03 MHz and 0.004 mV. Schematic crossing runs of ``channel`` at ff_hot_lv, tt_lv and ss_cold_hv and of ``lo`` at tt_lv and ss_cold_hv all tuned themselves (see the crossings note)
   * - C2
     - Coverage at ss_cold rested on code 0 with 66 MHz of margin on the schematic, less than drawn wiring adds
     - serious
     - Layout compaction (split straps, narrow spine and ring wires, dummies off the plates), inverter NMOS 16 um and cross-coupled pair 2 um, which left ss_cold at -400.4 MHz; then a forward bias of the delay cells' n-well that follows the PMOS threshold, and bank units of 2 x 2.8 um (see the last table)
     - ``core`` at every corner (``signoff sim signoff/core.toml core``, extracted, commit b4715da): margin 55.3 (tt), 89.1 (ss_hot), 66.0 (ss_cold), 85.1 (ff_hot) and 48.2 MHz (ff_cold). ss_cold takes code 1, and code 0 reaches 2598.9 MHz at vc 1.2 V
   * - C3
     - Mismatch beyond tt was thin and CI did not see it: duty_n spanned 47.0 to 53.3% at ss_hot and 46.9 to 49.9% at ff_cold
     - serious
     - Buffer first stages biased from the mean of their own third-stage outputs; ``make mismatch`` runs 30 samples of ``lo`` at tt, ss_hot and ff_cold; a sample outside 2400 to 2480 MHz is tuned back in its own run
     - See the mismatch note for the 30-sample figures. ``lo`` with five samples (schematic core): duty 48.9 to 51.1% at ss_hot and 48.9 to 49.9% at ff_cold, skew -4.8 to 5.8 deg at ss_hot
   * - C4
     - The bank was not monotonic at the 7 to 8 carry (-17 MHz at ff_hot)
     - serious
     - Bit 3's fine segments follow vcg only while bit 3 is set and sit at vrail otherwise
     - ``bandplan`` on the extracted core prints ``min_step_mhz`` at the search voltage of 0.35 V, see the band plan
   * - C5
     - After hand-over the rail reached about 1.48 V, and lo_p sat high for about 20 ns before the ring ran
     - serious
     - Soft start of the OTA reference through 16 kOhm, mirror tied to the pass gate during start-up, 11 kOhm divider units; buffers enabled by run
     - ``startup`` at all five corners (schematic): overshoot 0.03 to 1.28% against 3%, both outputs under 0.01% of vdd before run, ``t_freq_1pct_ns`` 44 to 132 ns. ``startup@tt`` on the extracted core: 0.42% and 86.6 ns
   * - C6
     - The phase-noise estimate's stage term beat the physical bound of a ring: the stage was held at its balanced point, where its devices carry a crowbar current, and ss_cold read far below tt
     - moderate
     - The stage is held at twelve points along an edge and weighted by the ring's measured impulse sensitivity; the ring is fed by the regulator on vdd; the bound 7.33 kT/P (f0/df)^2 for the ring's measured power is printed, and the deck stops if the stage term beats it; a seeded transient-noise run cross-checks the jitter per stage (``make noise-transient``)
     - ``noise`` at all five corners (phase_noise stretch row): -95.0 to -97.0 dBc/Hz, the stage term 3.2 to 6.3 dB above the bound, ss_cold 1.8 dB below tt. The regulator's noise on the rail sets the total, 22 to 27 dB above the ring's own term. The transient cross-check agrees with ``.noise`` within 0.6 dB at tt and ss_cold. See the phase-noise note

Cases for the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - failing case
     - severity
     - fix
     - covering run or test, and what it showed
   * - P1
     - Listing the drawn core as the leaf drops its sub-blocks, and under a layout fault only nets labelled in the top cell can be reached
     - serious
     - ``cells/cobring_core.spice`` includes its delay cell and bank, ``noise`` includes the delay cell it drives directly, and a1, b1, a2, b2 and vcg are labelled in the top cell
     - LVS of ``signoff/core.toml`` matches; every bench of the whole LO runs on the extracted core in the sign-off run
   * - P2
     - A planted circuit fault that stops the LO makes the bench exit, and a crash is no catch
     - serious
     - Faults move a figure while the bench completes; benches print a failing figure for a failure they can measure
     - ``long_divider_unit`` makes the regulator's top divider unit 10% long, which raises the rail by 43 to 45 mV (design run at tt), and the model's error goes to 6.77 to 9.76% over the corners with the bench completing, against 0.62 to 1.21% without it (whole run of 7d4e782). ``narrow_bank_switch`` moved the ``core`` margin at ff_hot from 97.8 to -453.3 MHz and counted; it was retired once the model fault came, to keep four planted faults (two in circuits, one in the layout, one in the logic). ``small_bank_unit`` fails LVS. ``small_feedforward_cap`` in ``signoff/cobring.toml`` lowers the double-injection margin at tt from 44.9 to 34.3 deg with the bench completing (main run and fault phase of the whole run of 481a94c, extracted core), but phase_margin fails without it, so it catches nothing and stands in the pending list (case M3). The loop bench moves its step later until the rail has settled, so a faulted slow corner still measures. ``core`` prints 0 MHz for a dead ring (``tests/test_core.py``), and ``lo`` printed 2079 MHz at ss_cold where the channel is out of reach
   * - P3
     - CI time with settled benches, the model and the faults
     - serious
     - Coarse-step settling passes, the layout and core faults in ``signoff/core.toml``, main run and fault phase timed apart
     - Not met. The whole run of ``.ci/run`` on commit 481a94c took 108.5 minutes and 601.6 CPU-minutes on an otherwise idle machine (README), that of 7d4e782 99.3 minutes and 532.8 CPU-minutes with the same simulations, and that of b92b414 81.5 minutes and 448.6 CPU-minutes on a machine shared at low priority with design runs. Before that, the run of commit 369e68b (idle machine) took 56.2 minutes on 8 cores and 322 CPU-minutes, with both configurations at once: ``signoff/cobring.toml`` 2119 s of main run and 1238 s of fault phase, ``signoff/core.toml`` 860 s and 4 s. The model bench, fitted in one ngspice process, took about 8 CPU-minutes a corner when it was checked against two whole-LO runs; it now runs six, each 0.5 to 1.8 CPU-minutes, and its planted fault reruns it at every corner. The README records both configurations
   * - P4
     - The band bench with no corners cannot see each corner's fit, and a search that clears every bit never counts code 0
     - serious
     - The band bench drives the logic with the five corners' parameter sets in ``tests/cases/model_*.fit``, written by ``make model-sets`` from the model bench's fits, and checks each choice against that set's own table from the model. After the last bit the logic counts the final code and the next higher one, and the flags and the nearer-code rule use only those counts. The model bench also runs the search on its fresh fit at every corner
     - ``band`` (band_bench row): 0 failures over 50 cases of six parameter sets, among them ss_cold's 2480 MHz target, where every trial is slow and the search ends at code 0 with code 0's own count, and the end bands within and beyond the pull at every set. The planted ``farther_code_kept`` reverses the nearer-code comparison and gives 29 failures with the bench completing (design run of the faulted copy). ``model`` prints the search's code and its coverage on the fresh fit
   * - P5
     - Pushing could pass or fail on settling residue alone
     - serious
     - Pushing in one run, supply stepped inward after a settled window and back, each part settled to 0.05 MHz, residues printed
     - ``channel`` at every corner (pushing row); the schematic crossing runs left at most 0.048 MHz of residue

Cases for the well bias
-----------------------

Forward-biasing the delay cells' n-well changed the architecture, so the change went through two more reviews: one of the first, divider-fed generator and one of the diode that replaced it. Both worked concrete cases in their own ngspice decks on the extracted core with the schematic buffers as load. The PNP figures scale the kit's ``sky130_fd_pr__pnp_05v5_W3p40L3p40`` by p+ area, because the kit's FET models contain no parasitic bipolars and extraction is capacitance only, so they are estimates. No complete latch-up loop was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - failing case
     - severity
     - fix
     - covering run or test, and what it showed
   * - W1
     - The divider-fed generator held the well through 7 to 15 kOhm, so current pulled out of the well raised the forward bias: at ss_hot, 20 to 100 uA gave 0.66 to 0.75 V and 0.11 to 1.25 mA into the substrate
     - serious
     - The well hangs directly from a 40/0.35 um diode-connected pfet_01v8_lvt with 8 kOhm to vss, which sources what is pulled out
     - Design runs of the second review: 0.9 to 1.1 kOhm; at ss_hot 100 uA gives 0.564 V and 4.7 uA into the substrate, 300 uA gives 0.678 V and 155 uA. At 1 mA the bias reaches 0.81 to 0.92 V and the substrate current exceeds the pulled current, so the margin is larger but is not that of a tap on vrail
   * - W2
     - One 0.34 x 3 um tap a delay half left up to 1.85 kOhm of well (2387 Ohm/sq at ss_hot) between the farthest inverter PMOS and its tap, and side a's well line reached the bias only through the well
     - serious
     - An li-only n-tap strip along the outer edge of each PMOS row, broken only around the tuning switches and joined to the taps; both sides' met3 well lines run to the bias
     - DRC, LVS and extraction of ``signoff/core.toml`` pass. The review's one-dimensional well model was not rerun on the strip
   * - W3
     - The ring's first edges after ``.ic`` kicked the divider-fed well 57 mV low, and ``lo`` and ``channel`` could not settle at tt and ss_cold
     - serious
     - The diode source of W1
     - ``lo@tt`` settles in 32 periods; ``channel`` measures pushing of 15.5 MHz/V at tt and 18.5 MHz/V at ss_cold (extracted core, runs before the strip of W2)
   * - W4
     - Forward junction current of the ring PMOS into the well at hot corners, mismatch of the single diode, latching of the stronger cross-coupled pair, the tuning switch's window, the bias's noise
     - none found
     - None
     - Design runs of the reviews: the running core puts at most 3.6 uA into the well (ss at 85 C with resistors low), which moves the bias by 2 mV or less; sigma of the bias 2.5 to 2.7 mV over 20 seeds at ss_cold and ss_hot; no static hysteresis of a delay cell at tt, ss_hot, ss_cold or ff_hot; the tuning curves flatten above vc of about 0.9 V with and without the bias; the divider-fed well's noise gave -125 dBc/Hz at 10 MHz (tt), and the diode's noise was not assessed, because ``.noise`` gave an implausible 58 uV/sqrt(Hz) for it
   * - W5
     - The schematic's single 40 um diode gives 12 to 19 mV more forward bias than the drawn 16 fingers of 2.5 um
     - minor
     - Not changed. The schematic serves LVS, and every bench simulates the extracted core
     - Design runs of the second review: ss_cold code 0 at vc 1.2 V runs 2615 MHz drawn against 2631 MHz with the schematic diode
   * - W6
     - Supply current at tt rose with the faster ring
     - minor
     - None needed
     - ``lo@tt``: 5.80 mA at code 5 against 5.03 mA before the change and 7 mA allowed

Cases for the drawn core's wiring
---------------------------------

A reading of the layout script and one resistance extraction of the drawn core raised these cases, which the C-only extraction cannot show. The path resistances are solved over the whole resistor network of the resistance view by ``layout/rc_paths.py`` (``tests/test_rc_paths.py`` holds it to hand-worked networks), with the ring's mean 4.6 mA shared among the inverter sources. "Before" is the drawing of b687bf8 and "after" the drawing of this table's commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - failing case
     - severity
     - fix
     - covering run or test, and state
   * - R13
     - The ring's supply ran through one via stack with one cut a level and a 0.29 um met1 line on the axis, fed at one end: up to 123 mV lost on vrail and 51 mV on vss before the ring, and the feed cuts many times over the kit's current rating
     - serious
     - met3 straps over each PMOS and NMOS row, one via1 and via2 per source strap (two via1 on the NMOS), met4 columns at both ends with via3 arrays, and met5 joining each right column to its left one, so each strap is fed from both ends
     - ``rc_paths`` on the resistance view: the mean drop at the PMOS sources is 15.5 mV in the cell next to the feed and 16.0 mV in the far cell (92.4 to 123.0 mV before), and 13.4 to 13.6 mV at the NMOS sources (39.6 to 50.2 before). The vrail network from the pin to all PMOS sources shorted is 3.4 Ohm (22.2 before); what is left lies in each finger's own contacts and li, common to every cell. The layout note gives each segment's current against the kit's limits
   * - R14
     - Gate bars contacted at one end: drivers to next-stage gate fingers 906 to 1926 Ohm (median 1289)
     - serious
     - Tried: a licon on every finger with li and met1 along the bar, at both ends of the fingers. Not kept, see the state
     - Open. With both ends strapped the resistance view gives 337 to 385 Ohm (median 371), but each ring node gains 7.1 fF and the C-only view runs at 2228.4 MHz at tt against 2338.4 MHz without the straps (``core_typical`` at code 5 and vc 0.23 V), which the coverage margin at ss_cold (35.5 MHz) cannot carry; one end strapped costs 2.3 fF (2297.7 MHz). The drawn core keeps single-ended bars (943 to 1966 Ohm, median 1329). Most of that is the extraction's own: Magic ties each finger's gate terminal to the bar through about the whole finger's poly (956 Ohm for a 3.6 um PMOS finger), where a distributed gate contacted at one end acts as one third of the finger, about 383 Ohm. Strapping the gates needs a ring re-sized for the added wiring
   * - R15
     - No p-tap lay between the forward-biased well and the NMOS rows
     - serious
     - A p+ strip with li and met1 between the well and each NMOS row over the whole core, tied to the outer strip at both ends and to the tuning capacitors' vss plates twice a cell half; the n+ well strip carries met1 along its whole length
     - DRC and LVS of ``signoff/core.toml``. The latch-up estimate of the layout note (an estimate, see Q4)
   * - R16
     - The two sides were drawn with different axis crossings, hold wiring and dummies, and a3 and b3 ended mid-track
     - minor
     - Cross-coupled crossings at mirrored positions about the pair with equal lengths, the four hold gates wired alike, floating end dummies on every inverter row, a3 and b3 drawn to the block's right edge on mirrored tracks. A dummy ring around each bank array was not drawn
     - LVS of ``signoff/core.toml``; the a and b node of each stage carry wiring within 0.2 fF of each other (40.55 and 40.46 fF on a1 and b1, 44.27 and 44.08 fF on a3 and b3, C-only extraction); skew row of ``signoff/cobring.toml``. The exit wire adds 4.8 fF to a3 and b3. The bank arrays keep their four corner dummies
   * - R18
     - A resistance extraction ran the ring 41 to 47% slow
     - serious until explained
     - R13 and R14
     - Open. The supply's part is removed (R13). The gates' part remains (R14): of the drivers-to-gates path, the extraction's lumping of each finger's gate adds about 580 Ohm (PMOS) and 500 Ohm (NMOS) over a distributed gate, about 3 ps or 4% of a 68 ps stage by hand estimate (band plan, resistance view), and the rest is the drawing's own bars. Ring transients on the resistance view of the redrawn core were started at tt (typical point) and at ss_cold and ss_hot (code 0, vc 1.2 V) but did not finish: one run of 31 ns takes most of an hour alone, and the machine was shared with the sign-off run. coverage_core is therefore not shown on the resistance view
   * - R16b
     - Details: the via3 field of each MIM came from floating-point floors, the schematic's junction areas assumed one finger, and the start-up hold (2 um NMOS on a1) cannot hold a1 against x1's 36 um PMOS
     - minor
     - Integer via-field arithmetic with a stated 0.4 um inset (3 x 5 cuts a bank unit kept, since a 4 x 6 field's larger met4 plate adds about 1 fF to each node); ad, as, pd and ps of every drawn multi-finger device from its fingers; the core's comment states that the hold only tips the sides and antiphase rests on the cross-coupled pairs
     - DRC and LVS of ``signoff/core.toml``; ``startup`` at every corner checks antiphase at the buffer outputs from a cold and from an in-phase start (sign-off run of b92b414). ``make startup-mismatch`` at tt was stopped after 12 of its 30 samples: every one reached antiphase full swing, 38.2 to 42.7 ns after a cold enable and 3.5 to 5.2 ns after an in-phase start. The other 18 samples and the waveform run of a1 and b1 during the hold at ss_hot and ff_cold were not made
   * - Q4
     - The latch-up loop cannot be simulated with these tools
     - serious
     - A hand estimate from the kit's sheet resistances and tap distances, the kit's pnp_05v5 and an NPN gain of 1 to 50, checked with a lumped deck
     - The layout note: no corner stays latched once the trigger is removed; the loop turns on at 9.2 to 9.5 mA of substrate current at ss_hot, 16.7 to 17.0 mA at ff_hot and 18.6 to 19.1 mA at ss_cold. At ss_hot a latched state appears for an NPN gain of 10 or more if the substrate resistance is about 1.26 times our estimate on the drawn distances, which the estimate's own pessimism covers only in part. The forward bias is left as it is. An estimate, not a test

Cases found while building the model and the logic
--------------------------------------------------

These came up in design runs while the model, the band search and the loop's double injection were built, not from a review of a plan. Runs are named as above. Design runs of the model bench were made with ``make model-sets`` (all five corners at once) on the working tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - failing case
     - severity
     - fix
     - covering run or test, and what it showed
   * - M1
     - A model whose bank bits and fine tuning add fixed delays missed the whole LO by 2.1% at tt (code 6, vc 0.80 V), because a capacitor behind its switch delivers less of its charge at a fast edge and the bits do not add (code 7 is 5% slower than its three bits at tt)
     - serious
     - Every switched capacitor enters as S (1 - t_switch / t_d), one time constant for all switches, the bit-3 segments as a ratio of the fine table, 18 fit points and an rms fit
     - ``model`` at all five corners (model_frequency row), see the datasheet; ``tests/test_model.py`` recovers a known parameter set from its own points exactly
   * - M2
     - The fit points read the frequency while the tuning node still came back from the ring's first edges (time constant 12 to 20 ns), which the 1 MHz window test does not see: at tt, code 0 and vc 0.1 V read 2865.4 MHz against 2870.9 MHz settled, and code 5 at 0.1 V 2345.8 against 2349.1 MHz. The ``core`` and ``bandplan`` benches start the node the same way
     - moderate
     - Each fit point also needs the node's drift between the windows below 0.2 mV/ns, and a point that drifts starts again from a secant on the drift; the next point starts where the last one settled
     - ``tests/test_model.py`` (a ramping node never counts as settled); ``model`` at all five corners. The ``core`` and ``bandplan`` benches were not changed, so their margins carry a few MHz of this error
   * - M3
     - Double injection gives 44.9 deg at tt; the step estimate's 71.3 deg was judged
     - serious
     - Row reads the double injection; open in the pending list
     - ``loop@tt``: pm_deg 44.90, pm_step_deg 71.29
   * - M4
     - An asynchronous reset that is low from time zero never resets the lo_div domain in simulation while lo_div has no edge, so a testbench that holds rst_n low from the start sees unknown outputs on that side
     - minor
     - The testbenches release and assert rst_n after time zero. In silicon the flops' asynchronous reset acts on the level
     - ``band`` reset test: 0 unknown outputs after reset with and without clocks, after release, after a search and on a second reset
   * - M5
     - A start that is high while reset is released would start a search at once with the LO perhaps not yet running
     - minor
     - A start level held through reset must fall before a rising level counts
     - ``band`` reset test and cases
   * - M6
     - Committed model sets from before the supply rework ran 3.0 to 4.4% fast; the bench judged only its fresh fit
     - serious
     - Bench also holds the committed set; sets refitted
     - ``model`` (model_frequency), ``make model-check``
