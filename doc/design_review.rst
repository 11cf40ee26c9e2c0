Design review
=============

The plan was reviewed before the first cut, and a second review of the plan raised five more cases. This table keeps each finding with its failing case, the fix, and the run or test that now covers it. Every figure below is from a schematic simulation in ngspice through ``signoff sim`` or ``signoff run``; no part of the design is drawn or extracted yet. Runs are named as ``BENCH@CORNER``.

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
     - ``loop`` at all five corners (phase_margin row) and ``tests/test_loop_pm.py`` on a synthetic second-order response of known margin. Phase margin 73.1 deg (ff_cold) to 82.9 deg (ss_hot), crossover 9.9 to 21.3 MHz. The .ac cross-check is not written yet and is on the pending list.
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
     - Not built yet. The band-search logic and its bench are pending (band_bench, band_reset).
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
     - Not built yet. The coverage and skew rows stay pending until the drawn core exists.
   * - R2
     - A plain bit search can stop one band short of a band that covers the channel
     - serious
     - After the last bit, the count errors of the final code and the next higher code are compared and the smaller kept; the channel bench also tunes at the best-covering neighbour
     - ``band_search`` and ``tuning_code`` in ``benches/channel.py``, with ``test_search_keeps_nearer_neighbour`` and ``test_tuning_code_takes_best_margin_in_both_orders``. The logic's own band search is not built yet, and its bench must check that the chosen band covers 2400 to 2480 MHz over vc.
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
     - Not built yet. The rule stands with the pending band-search logic, whose bench must cover both end cases.
