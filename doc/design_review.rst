Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and again after a second reading of the plan. A third review read the first
transistor lane and its bench scripts, and a fourth the trained lane. Each
finding below was worked as a concrete case. The table gives the failing
case, its severity, the fix in the design and the test or run that covers
it. The figures of findings 1 to 12 were worked out by hand from the plan,
and those of findings 13 to 36 come from runs of the logic on the model and
schematic runs of the lane. Findings 37 to 39 come from the drawn receiver,
extracted. Findings 40 to 42 come from a review of the byte-wide lane with
the drawn receiver, which planted slips in the measurement code and ran the
benches again, findings 43 and 44 from the half-speed lane and the estimated
eye built after it, and findings 45 to 51 from runs of the logic through the
kit's OpenROAD flow and on the model. Findings 52 to 56 come from a second
review of the byte-wide lane, which probed the trainer's error paths and the
strobe path after a pause, findings 57 to 60 from the idle state built
after it, finding 61 from the routed logic driving the serialiser, and
finding 62 from dqs_gate at power-up and from driver codes held over
temperature and supply. Where the part is not built yet, the row names the
key of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Idle stopped ck800, so the word clock that samples the idle exit
       request stopped too and the slice could never leave idle.
     - serious
     - ck800 and the ser8 dividers run in idle. A glitch-free gate below the
       dividers stops only the bit-rate clock of the mux tree and the DQS
       mux.
     - ``benches/blocks/ser8_*.cir`` holds tx_en low and checks that wclk
       keeps running while dq holds. The model derives each slice's word
       clock from ck800 (``tests/test_model.py``). The lane bench's idle
       deck takes one whole slice from a transfer into idle at every
       corner and counts the word clock's rising edges over six word
       periods (``idle_wclk``) while dq holds (``idle_dq``).
   * - 2
     - The model kept only the delay line's table and left out dqs_rx, the
       gate, clkbuf and the preamplifier, so its trained sampling point lands
       30 to 60 ps inside the transition at the slow corner.
     - serious
     - The strobe is measured end to end from the DQS pad, after the channel,
       to the slicer clock at all 128 codes, and the data from the DQ pad
       to the slicer input (both ``benches/strobe.py``). The model uses
       both.
     - The lane trains on the model and prints ``sample_offset_rise_ps`` and
       ``sample_offset_fall_ps``, the transistors' sampling points against
       the middle of the eye at the slicer input, beside the rows
       ``model_height_error`` and ``model_width_error``; the PRBS rows at
       every corner run at the trained codes.
   * - 3
     - A driver tabulated at the trained code gives a pad that never moves
       with the code on the model, so calibration times out.
     - serious
     - Each driver side is tabulated per leg, and the model sums the currents
       of the legs that the code turns on.
     - ``tests/test_model.py`` holds the summed legs against hand-computed
       pads in both phases. Training on the model calibrates at each corner's
       fresh tables in the blocks bench, and the rows ``zq_pullup`` and
       ``zq_pulldown`` measure the transistor driver at the codes found. The
       row ``driver_legs_drift`` holds the tables to the committed typical
       set.
   * - 4
     - A rotation of 0 to 7 bits corrects the receive latency only modulo one
       byte, so a 75-bit latency pairs the bytes of a word wrongly.
     - serious
     - The receive rotation is 0 to 15 bits over the 16-bit word, locked on a
       word-aligned pattern and checked on whole words.
     - ``tests/test_rtl.py`` rebuilds words at latencies -3 to 75 bits, and
       the logic bench's 75-bit case checks whole words on the model
       (``logic_failures``).
   * - 5
     - On the word-clock grid the DQS gate cannot land inside a 2.5 ns
       preamble.
     - serious
     - gate_en is retimed by ck800 and the gate opens (11 + gate_delay) half
       cycles after the word-clock edge, one constant a speed: gate word 2
       with gate_delay 3 at full speed and 2 at half speed.
     - The blocks bench measures the opening against both ends of the
       preamble at the logic's constants, at both speeds and every corner
       (rows ``gate_early_full`` to ``gate_late_half``, at least 600 ps).
   * - 6
     - Pull-up calibration error reaches 56.3 ohm at three sigma of compare
       offset with a 4 % code step.
     - serious
     - Input-referred offset sigma of at most 2 mV and seven binary bits a
       side, so that one step is at most 2 %.
     - The row ``driver_step`` holds the step to 2 % at the fast corner and
       its crossed supplies. The offset sigma and the 20-sample mismatch
       calibration are not yet covered (``rx_offset_bench``,
       ``zq_mismatch``).
   * - 7
     - Calibration through the channel sees the far-end termination and
       settles at 25 ohm, or runs to code 0.
     - moderate
     - Both ODTs and the far driver are off during calibration, and the bench
       resistor goes to VDDQ or to ground by phase.
     - The logic's zqcal drives odt_en, zq_en and zq_hi so, the model's pad
       is a DC node with the bench resistor in calibration, the logic bench's
       open-resistor case ends in the time-out with the old codes, and the zq
       rows measure the transistor driver at the codes calibrated on the
       model.
   * - 8
     - VREF has not settled when calibration starts after reset.
     - moderate
     - The logic waits 256 word clocks after reset and after any VREF change
       of more than one code, and VREF settles before zq_en rises.
     - The logic bench resets the slices in the middle of the VREF sweep,
       asks for user words at once and holds slice B's request to at least
       256 word clocks after the reset's release. It then calibrates and must
       reach the codes of a clean start (finding 28).
   * - 9
     - A slicer that resolves in 615 ps meets the 625 ps row but is
       precharged before it decides.
     - moderate
     - rxfe is budgeted at 500 ps at the slow corner.
     - The blocks bench's ``rx_resolve_ps`` at every corner, held to 500 ps
       by the row ``rx_resolve_goal`` and to 625 ps by ``rx_resolve``.
   * - 10
     - After idle exit one word clock later in the two-clock cycle, the first
       strobed byte is the second byte of a word, so every later word joins
       halves of two words while the retained rotation stays 8 bits off.
     - serious
     - The strobe starts only on a word's first byte (the lead byte), and the
       receive FIFO and byte pairing restart at every gate opening, before
       rotation lock too.
     - The logic bench opens the gate on odd and even word-clock counts, and
       ``tests/test_rtl.py`` leaves idle at even and odd counts. Training at
       both speeds leaves idle on an even and an odd count and prints the
       worse exit count and the codes changed (rows ``idle_exit`` and
       ``idle_codes``).
   * - 11
     - The two slices' word clocks have no defined phase after power-up, so
       slice B's gate constant can be 1.25 or 2.5 ns off and open outside the
       preamble.
     - serious
     - ser8 has a divider reset whose release is retimed by ck800, so slices
       released by one reset divide in phase.
     - The blocks and lane benches start two serialisers from different
       divider states and print ``wclk_skew_ps``, and the logic bench runs
       two model slices whose word clocks start from different divider
       states.
   * - 12
     - With no postamble the gate shuts on the last strobe edge, rx_div is
       reset while the last edges are still in the delay line, and the last
       byte is lost. With the drivers off first, ODT pulls both strobe pads
       to ground and noise edges pass the open gate.
     - serious
     - A transfer ends with one strobed flush byte, then a driven-low
       postamble of two words. gate_en falls with the sender's dqs_en, the
       gate closes before the drivers turn off, and dqs_gate raises rx_rst
       twelve half cycles after it closes.
     - The rows ``rx_rst_clear_full`` and ``rx_rst_clear_half`` hold the
       reset's release after the longest strobe path at code 127, and the
       lane checks that the last data byte arrives (``last_byte_ok``).
   * - 13
     - The lane's code search passed the data's lag behind the strobe where
       the data's lead was wanted, and its test used the same sign, so at
       typical the code sampled about 50 ps early while ``sample_error_ps``
       printed 3.8 ps.
     - serious
     - The script's code search is gone. The codes are those that the logic
       finds on the model, and the lane measures where the transistors sample
       against the middle of the eye at the slicer input.
     - ``tests/test_lane.py`` holds the sampling-point measurement to a known
       60 ps late and 100 ps early sample with the slicers in both orders,
       and the lane prints it at every corner.
   * - 14
     - At ss, 105 C, VDD 1.14 V and VDDQ 0.42 V the pull-up needs code 127
       and still gives 52.0 ohm, with no spare code.
     - serious
     - Idle leg gates are held by NMOS, the pull-up fingers are wider and the
       base smaller, so both sides reach 50 ohm with at least 11.8 % of the
       range spare at every corner and crossing.
     - The rows ``driver_spare`` and ``driver_step`` run the driver bench at
       both supply ends and both temperature ends at every corner.
   * - 15
     - The strobe's rise and fall delays differ by 97 ps at code 127 in the
       full band at slow, and by 237 ps in the half band, so each slicer is
       pushed off the middle of its bits.
     - serious
     - Half the units sit on nodes that idle high and switch to VDD through
       PMOS, alternating with the low half, which brings the difference to 85
       ps (full band) and 56 ps (half band) at slow.
     - The rows ``dqs_rise_fall_full`` and ``dqs_rise_fall_half`` (20 ps),
       from all 128 codes of both bands, are not met after three attempts
       (``signoff/pending``).
   * - 16
     - dly's half band reaches 1353 ps at fast against the 1.4 ns row,
       because the band twin gives 1.82 times the step.
     - moderate
     - Wider unit switches and a 6.6 fF unit give 1.94 times the step at
       fast.
     - The row ``dqs_range_half`` from all 128 codes at every corner (1464 ps
       at fast).
   * - 17
     - rx_rst is released 2.3 to 2.9 ns after the gate closes at full speed,
       shorter than the strobe still in the line at long codes at slow.
     - serious
     - Twelve half cycles of hold after the gate closes.
     - The rows ``rx_rst_clear_full`` and ``rx_rst_clear_half``, and
       ``benches/gate.py clearance`` at code 127 (2.45 ns clear at slow and
       full speed).
   * - 18
     - The lane used gate_delay 7, its top code, at every corner, and its
       gate margin extrapolated 625 ps a code while odd codes add about 40
       ps.
     - moderate
     - Four more latches open the gate later, so the constants lie in the
       middle of the code range.
     - The gate margins are simulated at the logic's constants on the blocks
       bench, never extrapolated (rows ``gate_early_full`` to
       ``gate_late_half``).
   * - 19
     - The DQ path delay from the pad to the slicer input was a fixed 80 ps
       in the code choice.
     - moderate
     - It is measured at the corner behind slice A's driver and the channel
       (the strobe path deck) and the model uses it.
     - The blocks bench prints ``dq_delay_ps`` from ``benches/strobe.py``
       at every corner.
   * - 20
     - The DQ pin is 433 fF at typical while the receiver decks loaded the
       input with no pin capacitance.
     - moderate
     - The receiver decks and the step-response deck load the pad with slice
       B's whole pin: pads, off drivers, ODT and the preamplifier.
     - The blocks bench prints ``dq_pin_ff`` (443 fF at typical).
   * - 21
     - Eye height was taken at the phase of largest opening, about 0.2 UI
       after the middle of the eye width, where the strobe does not sample.
     - moderate
     - The height is taken at the middle of the eye width, for the
       transistors and the model alike.
     - ``tests/test_measure.py`` holds the height at the middle of a known
       eye whose largest opening lies elsewhere.
   * - 22
     - deser4's budget was read as 100 ps less the flop's setup (84 ps at
       slow), not as the project's time from the slowest slicer decision, and
       dqs_rx's duty-cycle error reached 19 of its 20 ps at ss, -40 C and
       1.14 V.
     - moderate
     - The slack is measured with the slicer in front of deser4, and dqs_rx
       was rebuilt on the crossing of two mirror amplifiers.
     - The row ``deser_slack`` (at least 100 ps, 232 ps at slow) and the
       crossed-corner table in ``doc/corners.rst``.
   * - 23
     - The channel's loss came from one skin cell and one dielectric cell
       whose errors cancelled, and its coupling was that of stripline, so
       far-end crosstalk was much weaker than on microstrip and the eye with
       switching neighbours optimistic.
     - serious
     - The channel's RLGC comes from a stated coupled microstrip with a field
       solve of its cross-section (``doc/channel.rst``): -19.9 % far-end
       crosstalk.
     - ``tests/test_channel.py`` holds each loss term to its own law from 100
       MHz to 4 GHz, the ladder to the exact S21, the pulse to the FFT and
       the crosstalk to the exact line, and the eye rows run on this channel.

Review of the trained lane
--------------------------

The lane trained on the model at three corners was read and run again, each
part by a reviewer who had not built it. The findings below are the ones
that the strobe and data characterisation covers; their figures come from
schematic runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The trained sampling point lay 34 / 33 ps (typical), 71 / 55 ps
       (slow) and 68 / 53 ps (fast) after the middle of the eye at the
       slicer input (rise / fall slicer), because the strobe table came from
       ideal pad ramps and 30 fF clock loads, the DQ delay from ideal edges,
       and the lane ran at a 25 ps step. A stage-by-stage budget at typical
       found the rest: clkbuf's word-clock input moved every other pair of
       falling slicer clocks by 46 ps, the model's strobe steps were timed
       from one driver input, and the slicers decide 50 to 80 ps after
       their clock, which the model took as zero.
     - serious
     - The strobe path deck drives slice B's DQS pads from slice A's own
       driver through packages and channel into the whole receive half,
       and gives the DQ delay too; the line sweep's steps are moved onto it
       at codes 0 and 127. wclk is gated by cal in clkbuf. The strobe steps
       and dqs_skew are timed from both driver inputs and both serialiser
       outputs. Each slicer's aperture and threshold are measured at the
       corner and the model samples at the decision instant. The lane runs
       at 10 ps. The DQ delay is the shift of the middle of the PRBS7 edges'
       crossings from the pad to the slicer input, and the eye scan places a
       partial eye with a UI of at most 108 codes, the line's shortest span.
     - Rows ``sample_offset`` (20 ps, decision instant against the middle
       of the eye at the slicer input), ``strobe_lane_error`` (5 ps, the
       lane's strobe against the table at the trained code) and
       ``strobe_table_error`` (3 ps, the table against a 5 ps path deck).
       Known answers in ``tests/test_path.py``, ``tests/test_steps.py`` and
       ``tests/test_blocks.py``, and the fast corner's pass map in
       ``tests/test_rtl.py``. Rows not met are in ``signoff/pending``.
   * - 25
     - The strobe's rise and fall reach the slicer clock up to 85 ps apart
       (slow, full band, code 127). The gate's output stage adds 21 to
       27 ps and the idle-high half of the line 39 to 70 ps.
     - serious
     - Not mended after three attempts (``doc/failures.rst``): twins on a
       transmission-gate rail, units alternating between the line's halves
       (kept), and a gate output stage with equal stacks or a wider NMOS on
       the idle-high stages (neither kept). A line whose slicer clocks come
       from matched edges follows the specification's other parts.
     - Rows ``dqs_rise_fall_full`` and ``dqs_rise_fall_half``, pending with
       their best figures.
   * - 26
     - Six one-line slips in the strobe and lane measurement code passed
       every test near them.
     - serious
     - Known-answer tests on made-up waveforms, with rise unequal to fall,
       settling periods unlike the settled ones, known currents and bits,
       and worst values in both orders. Each slip applied to a copy of the
       tree fails the tests named beside it (run of the six slips on the
       final tree, none committed):

       - rise and fall swapped in ``measure_sweep``:
         ``test_sweep_known_delay_of_each_code_and_edge``;
       - the rise table built from the falling pad-to-gate delay:
         ``test_table_composes_path_and_line_per_edge``,
         ``test_compose_keeps_rise_and_fall_apart``;
       - the settling periods counted in ``measure_path``:
         ``test_path_known_delays_per_edge_code_and_node``,
         ``test_path_half_band``;
       - the pull-down's sign flipped in the model parameters:
         ``test_model_parameters_known_answer``;
       - energy per bit halved: ``test_evaluate_known_lane``,
         ``test_evaluate_sums_segments``;
       - the rx_rst margin's sign flipped:
         ``test_rx_rst_margin_from_the_longest_strobe_path``.
     - ``tests/test_strobe.py``, ``tests/test_path.py``,
       ``tests/test_lane.py`` and ``tests/test_blocks.py`` in the unit run.
   * - 27
     - VREF at the preamplifier wandered 8.8 mV peak to peak at slow under
       200 mV of PRBS7 on the pad, kicked by the 80 um input pair into a
       ladder of about 10.8 ns.
     - moderate
     - The ladder segments, tap switches and decoupling are ten times
       stronger (18 pF), which keeps the time constant (9.7 ns at typical)
       and draws 0.33 mA from VDDQ.
     - Row ``vref_ripple`` (2 mV) on ``benches/blocks/vref_ripple.cir`` at
       every corner: 1.06, 1.34 and 1.63 mV at slow, typical and fast
       (schematic, the deck run alone at each corner); known answers in
       ``tests/test_vref_ripple.py``.
   * - 28
     - The trainer used the host's BURST_WORDS for its own bursts, so its
       phase limits held only near eight words. Training ended in the eye
       scan's time-out (error 8) at 11, 12 and 15 words.
     - serious
     - Training bursts have lengths of their own (``SCAN_WORDS`` 10 and
       ``LOCK_WORDS`` 8 in ``souva_top``), and the trainer's limits follow
       from them. User bursts keep BURST_WORDS.
     - Logic bench case ``burst_lengths``: training and user words at 2 and
       15 words. On the logic of commit 754a969 the case ends with
       train_error 8 at 15 words.
   * - 29
     - The transistor lane compared slice B's bytes at the best of every bit
       offset, so a slip between the latency that the logic locked on the
       model and the transistors passed.
     - moderate
     - The lane compares at the locked latency and prints the slip, the
       best offset's distance from it.
     - ``test_evaluate_compares_at_the_locked_latency``; rows ``prbs_errors``
       at every corner. The hand runs of commit c9ad89b (schematic) lock 4,
       3 and 5 bits (typical, slow, fast), and the transistors' best offset
       is the same.
   * - 30
     - The parameter drift row held each array to its largest entry, so 5 %
       of the strobe table was 150 to 200 ps.
     - moderate
     - Timing entries are held within 10 ps each and driver entries within
       5 % each (1 nA at least); other arrays keep 5 % of their largest
       entry.
     - Rows ``params_timing_drift``, ``params_driver_drift`` and
       ``params_drift`` at typical, ``driver_legs_drift``; known answers in
       ``tests/test_blocks.py``.
   * - 31
     - The logic bench's reset in the VREF sweep passed with the logic's wait
       after reset removed. Calibration moves VREF to code 16, which restarts
       the wait by itself, so finding 8 was not covered.
     - moderate
     - After the reset the bench writes the trained codes but VREF, which
       stays at its reset code 8, and asks for user words at once. The
       model's ladder settles within the eight-clock reset, so the words
       arrive whole either way, and the case holds the burst's start to the
       wait instead.
     - Case ``reset_vref`` (``logic_failures``).
       ``tests/test_icarus.py`` applies ``tests/faults/vref_reset_wait.patch``,
       which leaves reset with VREF ready, to a copy of the logic and
       expects the case's one failure (request 12 word clocks after the
       release, 257 without the patch).
   * - 32
     - Only training bursts waited for VREF. A user burst asked for after
       reset, or after a VREF_CODE write of more than one code, started at
       once on a ladder still settling.
     - moderate
     - rx_burst accepts no burst, a user's or the trainer's, while the
       settling monitor holds vref_ready low.
     - The training case writes VREF_CODE away and back and asks for user
       words at once. The request must come at least 256 word clocks after
       the code reaches the slice (258 at typical), and the words must
       arrive whole. ``reset_vref`` checks the same after a reset.
   * - 33
     - The reset run's assertion errors, from the logic or the model, were
       counted by no row, so a reset log with two ERROR lines gave
       ``failures`` 0 and ``reset_unknown_outputs`` 0.
     - moderate
     - The logic bench prints ``reset_assertion_errors``, the reset run's
       assertion errors and one more if the run does not reach its end.
     - Row ``reset_assertions`` (at most 0) and canned reset logs in
       ``tests/test_icarus.py``.
   * - 34
     - Nothing held trained VREF to the middle of the vertical eye on the
       model. The training case checked only the strobe delay.
     - moderate
     - After training the bench steps each slice's VREF_CODE through all 32
       codes at the trained delay, one code and 64 word clocks a point as in
       the eye scan, with two user bursts a code. The codes whose words all
       arrive form a run around the trained code.
     - The training case holds each slice's trained code to within one code
       of the run's middle (code 7 in a run of 2 to 12 for both slices at
       typical). Trained codes of 10 and 4, written by hand on a copy of the
       bench, failed by 3.0 and -3.0 codes.
   * - 35
     - The planted slip ``fault_circuit_model`` (the widest pull-up leg at
       half its width) makes the pull-up non-monotonic, 40.2 ohm at code 63
       and 55.6 ohm at code 64 at typical. Of the driver bench's rows it
       failed ``driver_legs_drift`` at typical and ``driver_spare`` at slow
       with VDD 1.14 V (the pull-up at code 118 or 127). Calibration on the
       faulted model still reached 49.4 to 50.8 ohm at every corner, so no
       row of the model saw it.
     - moderate
     - The driver bench builds the model's driver from its fresh leg tables
       at every corner, runs the logic's calibration alone on it and counts
       the code steps of the summed legs that do not lower the impedance at
       VDDQ/2.
     - Rows ``model_zq_pullup`` and ``model_zq_pulldown`` (44 to 56 ohm)
       and ``model_nonmonotonic`` (0), which the slip fails at every corner
       with one step. Known answers in ``tests/test_driver.py``.
   * - 36
     - When the eye scan ended, the slice's VREF and delay codes went back to
       the registers' old ones for one word clock (VREF 8 and delay 0 after
       reset), because the scan's active output fell before the registers
       took its codes.
     - moderate
     - The eye scan's active output falls a word clock after done.
     - An assertion in ``souva_top`` that the slice's codes equal the
       registers' after the hand-over, counted by the logic bench and the
       training runs (``assertion_errors``). On the old eye scan it fires
       twice in a training run at the lane's fast parameters, and training
       takes 257 word clocks more.
   * - 37
     - The receiver's estimated wire loads (5 fF on each preamplifier output,
       none inside the slicers and latches) were far from the drawn block. The
       first extraction coupled complementary nets by 4 to 16 fF and resolved
       in 759 ps at slow against 376 ps on the schematic, and the final one
       still carries 27 to 30 fF on each preamplifier output and 5 to 9 fF on
       each slicer and latch node.
     - serious
     - Nets whose spans do not overlap share a track, complementary wires are
       at least 1 um apart, and the rows sit closer (``doc/failures.rst``,
       receiver front end layout). The lane, the blocks bench and the offset
       bench simulate the extracted receiver.
     - ``rx_resolve`` of ``signoff/rxfe.toml`` (454 ps at slow, extracted,
       against 376 ps on the schematic), ``rx_resolve`` and
       ``rx_resolve_goal`` of the blocks bench, and the lane's eye and
       sampling-point rows, all on the extracted receiver.
   * - 38
     - The drawn receiver has a systematic offset of its own, -0.93 mV on the
       rise slicer and -0.45 mV on the fall slicer at typical, where the
       schematic had none. The model's calibration, which compares through the
       rise slicer, then ends one pull-down code away (55 against 54).
     - minor
     - The committed typical parameter set is taken from the extracted
       receiver (``make typical-params``), so the logic bench trains on the
       drawn block's offsets.
     - ``params_drift`` and ``params_timing_drift`` at typical (0 against the
       new set), and the known calibration codes of
       ``tests/test_driver.py``.
   * - 39
     - A row with ``samples`` and no ``corners`` is judged at the typical
       corner alone, so the specification's offset row ``rx_offset`` would
       never see the slow or fast corner's mismatch.
     - moderate
     - A row of the project's own, ``rx_offset_extremes``, holds the same
       figure to 20 mV over the same 20 samples at slow and fast, which the
       sigma rows run anyway.
     - ``rx_offset_extremes``, ``rx_threshold_rise_sigma`` and
       ``rx_threshold_fall_sigma`` (2 mV, the project's budget) at every
       corner.
   * - 40
     - The worst figures that the lane and blocks benches printed were picked
       inline with ``max(abs(...))`` and had no test. With abs() dropped,
       fast's -21.7 ps sampling offset read 3.4 ps and the row
       ``sample_offset`` turned from missed to met, and any negative strobe
       error met ``strobe_lane_error``.
     - serious
     - Every printed figure of the lane bench comes from
       ``lane.lane_figures`` and ``blocks.block_figures``, which pick the
       worst with ``blocks.worst`` (largest magnitude, sign kept). The
       driver bench's worse side comes from ``driver.side_figures``.
     - ``tests/test_figures.py`` and ``tests/test_driver.py``: unequal values
       of both signs in both orders ({3.4, -21.7} ps gives 21.7), and each
       scale. Dropping any abs() or the magnitude key fails named tests.
   * - 41
     - In the offset bench, ``ladder - threshold`` in place of
       ``ladder + threshold`` moved the worst offset from 10.57 to 11.89 mV,
       and every test passed, since the tests put the thresholds at zero or
       the eye's centre on the trained code.
     - serious
     - None needed in the bench. A known answer with thresholds off zero
       and the eye off the trained code was added.
     - ``test_residual_adds_the_threshold_to_the_trained_level`` in
       ``tests/test_rx_offset.py`` (+4 and -1 mV, the centre 3 mV above
       code 8, gives 4 mV; the slip gives 7 mV).
   * - 42
     - The blocks and lane benches characterised the same blocks at every
       corner, about 50 of CI's 229 CPU minutes, and ``make lane`` kept 1.27
       of 8 cores busy because the line sweep, the aperture run and the lane
       deck each ran as one deck.
     - serious
     - One bench, ``lane``, characterises both bands, trains at both speeds,
       prints every block figure and runs the lane. The line sweep of each
       band runs as four code ranges, the receiver's threshold and static
       runs go beside its timing chain, and the lane deck starts as soon as
       full-speed training ends, beside the half-speed training, the gate
       margins, the impedance and the trained-code path deck.
     - The lane bench prints ``wall_minutes`` and ``cpu_minutes`` and writes
       each stage's span and each deck's CPU seconds to ``cost.txt`` in its
       run folder. The README's cost table compares it side by side with
       the two benches that it replaces.
   * - 43
     - The half-speed mode was trained on the model only, and its band of the
       delay line and its gate constant never carried data on transistors.
     - serious
     - The ``lane_half`` bench characterises the half band alone at typical,
       trains at half speed on that model and sends PRBS7 at 0.8 Gb/s through
       the transistor lane at the codes found, with band set.
     - Rows ``prbs_errors_half`` and ``prbs_bits_half`` (typical, locked).
   * - 44
     - The eye width at 1e-12 had no estimate, so the margin left by a lane
       that carries 132 error-free bits was unknown.
     - moderate
     - ``budget/bathtub.py`` builds the model's own pulse responses, finds the
       worst-case pattern of the victim and both neighbours, and adds 5 ps rms
       random jitter at a transition density of 0.5. The lane bench prints
       the width at the trained VREF and decision instant as an estimate.
     - Stretch row ``eye_width_1e12`` at every corner;
       ``tests/test_bathtub.py`` holds hand-worked pulses, zero jitter and
       damaged inputs.
   * - 45
     - The logic reset synchronously, and the kit's only flip-flop has a
       reset pin, so the flow tied every pin off with a cell of its own: 966
       tie cells beside 1,001 flip-flops and 9,115 cells in all (the flow on
       the logic of 656a163).
     - moderate
     - Every flip-flop is reset asynchronously, released two word clocks
       after rst falls by a synchroniser on wclk (``rtl/reset_sync.sv``).
       The eye scan's pass store, the FIFO's bytes and the VREF monitor's
       last code are written before they are read and have no reset. Each of
       those 165 flip-flops still ties its reset pin off, so the flow puts in
       168 tie cells among 7,450 cells.
     - The flow bench prints ``cells``, ``flip_flops`` and ``tie_cells``.
       The logic bench's reset case holds every output of both slices known
       from one word clock into reset (``reset_unknown``).
   * - 46
     - rclk runs only while the gate is open, so a two-stage synchroniser on
       rclk would hold the FIFO's write side through the first two rclk
       edges of every burst and lose its lead byte.
     - serious
     - One stage releases the rclk side. restart falls while rx_div is held
       and rclk is stopped, so the stage never sees it change near an edge.
       The stage also keeps the first rclk edge of a burst, whose byte is the
       previous burst's last, out of the FIFO, which dropped that byte on
       the wclk side before.
     - ``tests/test_rtl.py`` runs the FIFO between unrelated clocks and with
       rclk too fast. The logic bench and training at both speeds print the
       same checks, codes and word clocks as before the change.
   * - 47
     - A configuration like the kit's gcd example repaired one corner and
       left setup at slow 2 ns short, let clock leaves drive up to 22 sinks
       against the fanout limit of 8, and routed on tracks off the cells'
       grid with 2,863 violations after 29 CPU minutes (a trial at
       2650491).
     - serious
     - ``flow/config.mk`` repairs the slow and fast corners in one run with
       a hold margin of 0.1 ns, builds the tree with clusters of 8 and
       buffers every 100 um, and lays tracks at 0.48 um in x and 0.42 um in
       y on Metal1 to Metal5 with a layer adjustment of 0.3.
     - ``route_violations`` (0), ``setup_slack`` (+0.297 ns at slow) and
       ``hold_slack`` (+0.121 ns at fast), on the platform's nominal RC
       extraction with the 5 % derate.
   * - 48
     - The flow's finish report gives the worst slack over both corners
       together, so the worse corner could not be named, and a per-corner
       figure could not be checked against it.
     - minor
     - A step after the final report writes each corner's worst setup and
       hold slack (``flow/corners.tcl``). The script takes the worse corner
       and fails where it differs from the finish report's worst setup slack
       or worst hold path.
     - ``tests/test_flow.py`` picks the worse corner for both signs in both
       orders and fails on a disagreement, a missing file or section and a
       garbled line.
   * - 49
     - Clock groups between rclk and wclk would leave the FIFO's Gray
       pointers and bytes, and restart's path into the rclk side, without a
       bound.
     - moderate
     - The crossing is bounded to one period each way, clock latency
       ignored, with no hold check (``flow/constraint.sdc``).
     - ``setup_slack``. The flow's report shows the crossing's worst path at
       +1.71 ns (FIFO byte to the marker position, slow).
   * - 50
     - The synchroniser releases the logic two word clocks after rst falls,
       so a register write or a training start in those two word clocks is
       lost.
     - moderate
     - The testbench lowers rst two word clocks earlier and waits for the
       release (``RESET_RELEASE`` in ``tb/lane.sv``), so the logic leaves
       reset on the same edge as before.
     - The logic bench (11 cases) and training at both speeds, with every
       check, code and word-clock count as before.
   * - 51
     - The first routed run of the logic with its own resets missed setup by
       0.03 ns at slow, from the transmitter's state through a burst's
       acceptance and word count to the words that the burst expects.
     - moderate
     - The word count follows the burst's registered kind, and the words
       expected are taken a word clock into the burst.
     - ``setup_slack`` (+0.297 ns at slow, now in the eye scan's run
       scan). The logic bench and training give the same results.
   * - 52
     - A failed lock or check left a mixed set of codes. The eye scan wrote
       VREF and delay when it ended and the trainer the latency at the lock,
       and errors 9 to 12 restored nothing. Slice B from VREF 8, delay 0 and
       latency 0 with every byte flipped in the lock ended with error 9,
       holding VREF 7 and delay 56 with latency 0, and 16 of 16 user words
       came out wrong.
     - moderate
     - souva_top holds the codes found and drives the slice port and the
       receive path with them while training runs. The registers take all
       five together on the trainer's commit, after a clean check or a
       calibration alone, and any other error drops them. A search
       time-out (error 2 or 3) keeps both previous driver codes and training
       goes on.
     - Logic bench cases ``vref_timeout`` to ``check_timeout`` and
       ``prbs_errors`` check each code in its register and at the slice
       against the start. On the logic before the fix ``lock_missing``,
       ``check_timeout`` and ``eye_first_sweep`` fail.
   * - 53
     - The first delay sweep ran at the register's VREF. From codes 0, 13
       and 16 training ended in error 5 after 10,741 to 11,921 word clocks,
       and since error 5 kept the code, every retraining failed the same way.
     - moderate
     - The first delay sweep runs at VREF code 8 (VDDQ/4, the reset value)
       whatever the register holds.
     - Case ``retrain_vref`` retrains slice B from codes 0, 13, 16 and 31 to
       error 0 and the training case's codes. It fails 12 of 24 checks on
       the logic before the fix.
   * - 54
     - Only error codes 2 and 11 were raised by any bench.
     - moderate
     - A logic bench case for each code. Codes 1, 2, 3, 5, 6, 7, 9 and 11
       come from host VREF writes, an open bench resistor and inverted or
       flipped received bits. Codes 4, 8, 10 and 12 are phase limits behind
       zqcal's own time-outs and the fixed length of training bursts, so the
       bench reaches them by forcing zqcal's ``vref_ready`` or rx_burst's
       ``allowed`` low.
     - Cases ``vref_timeout``, ``zq_open``, ``zq_pull_up_open``,
       ``zq_timeout``, ``eye_first_sweep``, ``eye_vref_sweep``,
       ``eye_second_sweep``, ``eye_timeout``, ``lock_missing``,
       ``lock_timeout``, ``prbs_errors`` and ``check_timeout``, each checking
       train_error, its ERROR_FLAGS bit and the codes kept.
   * - 55
     - The sender and the receiver each read their own BURST_WORDS. Sender 15
       against receiver 2 delivered 6 of 30 words, sender 2 against receiver
       15 left the gate open on an undriven strobe, and no status bit was
       raised.
     - minor
     - The register table in the README states that both slices of a lane
       must hold the same BURST_WORDS.
     - No bench runs a mismatch.
   * - 56
     - At slow, full band, code 127, the first strobe pulse after a pause
       was 586 ps wide after the gate and 297 ps at clk_r (288 ps after
       100 ns of idle), against 541 ps for the third pulse and 469 ps of
       slicer resolve time. It fell on the lead byte, and no row held the
       window of the first pulse that samples a data bit.
     - moderate
     - No node carries the pause. The first pulse leaves the channel 35 ps
       short after the driven-low preamble, and at code 127 and slow the
       line multiplies a change of pulse width about five times, because
       its loaded nodes need 290 to 350 ps to settle within 2 % of their
       rails (Design failures, The first strobe pulse). The circuit is
       unchanged. The path deck at the trained code idles and starts as the
       lane does and gives the window of the slicer on the first strobe
       edge that samples a data bit.
     - Row ``first_pulse_margin`` (at least 0 ps at slow).
       ``tests/test_strobe.py`` holds the windows and the sampling edge
       against known answers, a lost pulse and missing or garbled probes.
   * - 57
     - Idle asked of slice B 7 word clocks into a burst turned its receiver
       off at once: 6 of 8 words wrong and 96 unknown bytes at rclk in the
       model.
     - serious
     - The power module (``rtl/power.sv``) enters idle only when neither
       side of the slice has a transfer under way, so after the postamble.
     - Logic bench cases ``idle_burst`` (idle asked of the receiving and of
       the sending slice, all 8 words, nothing driven in idle, codes kept)
       and ``idle_exit_entry`` (exit during entry).
   * - 58
     - An idle slice A sent a whole burst when slice B asked for one (tx_en
       high on 42 idle word clocks), and nothing told the asking slice that
       its partner was idle.
     - moderate
     - gearbox_tx starts no burst in idle. An idle or entering slice raises
       ``quiet``, and its partner refuses a user request with POWER bit 5
       rather than hold it, because the receiver opens its gate a fixed
       time after its own request.
     - Logic bench case ``idle_partner`` (refusal and no gate opening; a
       request forced onto the idle slice sends nothing and sets POWER
       bit 6).
   * - 59
     - Idle asked for in slice B's eye scan was accepted: training ended in
       error 8 after 34,938 word clocks with 32 unknown bytes at rclk, and a
       training start in idle ran.
     - moderate
     - An idle request during training is refused (MODE bit 0 cleared,
       POWER bit 3), and so is a training start in idle or during entry
       (POWER bit 4).
     - Logic bench case ``idle_training`` (a refused start, a user burst
       after idle, then a retraining with idle asked in its eye scan that
       ends with error 0 and the training case's codes).
   * - 60
     - The model woke only the preamplifier after idle, though rx_en also
       switches dqs_rx, and kept deser4's bytes through idle, which its
       dynamic latches lose.
     - moderate
     - The model reads ``dqs_wake`` (dqs_rx's wake measured by the lane
       bench's receiver characterisation), reports and drops strobe edges
       that arrive before it, makes the deserialiser bytes unknown when
       rx_en falls, and reports a byte or strobe given to ser8 with tx_en
       low.
     - ``tests/test_model.py`` and ``tests/test_receiver.py`` (the wake deck
       against known answers); row ``params_timing_drift`` compares the
       fresh ``dqs_wake`` with the committed set.
   * - 61
     - ser8 read bits before the routed logic's byte settled: 20 of 48 bits
       wrong, the gate two half cycles late, at slow.
     - serious
     - Input register half a word after wclk, gate_en taken on wclk's falling
       edge.
     - Interface bench rows.
   * - 62
     - dqs_gate's hold latch can power up open, leaving rx_div unreset until
       the first preamble; held codes can miss 44 to 56 ohm after temperature
       or supply moves.
     - minor
     - Documented; MODE bit 2 recalibrates.
     - Logic case ``calibrate_only``; no power-up bench.
