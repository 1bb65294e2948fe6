Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and again after a second reading of the plan. Each finding below was worked
as a concrete case. The table gives the failing case, its severity, the fix
in the design and the test or run that covers it. The figures of the failing
cases were worked out by hand from the plan, not simulated. Where the part is not built
yet, the row names the key of ``signoff/pending`` that holds it.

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
       dividers stops only the bit-rate clock of the mux tree and the DQS mux.
     - ``benches/blocks/ser8_*.cir`` holds tx_en low and checks that wclk
       keeps running while dq holds. The count of word-clock edges in idle
       on the blocks bench is not yet covered (``blocks_bench``).
   * - 2
     - The model kept only the delay line's table and left out dqs_rx, the
       gate, clkbuf and the preamplifier, so its trained sampling point lands
       30 to 60 ps inside the transition at the slow corner.
     - serious
     - The strobe is measured end to end from the DQS pad to the slicer
       clock, and the data from the DQ pad to the slicer input.
     - The lane finds its delay code from the strobe measured from the pad
       through dqs_rx and the gate in its short run, and through dly and
       clkbuf in its sweep at the corner, and prints the remaining error as
       ``sample_error_ps``. The model side is not yet covered (``model``).
   * - 3
     - A driver tabulated at the trained code gives a pad that never moves
       with the code on the model, so calibration times out.
     - serious
     - Each driver side is tabulated per leg, and the pad current is the sum
       of the legs that the code turns on.
     - ``benches/codes.py`` already finds the lane's codes from per-leg
       currents at the corner. The model and its unit test are not yet
       covered (``model``).
   * - 4
     - A rotation of 0 to 7 bits corrects the receive latency only modulo
       one byte, so a 75-bit latency pairs the bytes of a word wrongly.
     - serious
     - The receive rotation is 0 to 15 bits over the 16-bit word, locked on
       a word-aligned pattern and checked on whole words.
     - Not yet covered (``logic``).
   * - 5
     - On the word-clock grid the DQS gate cannot land inside a 2.5 ns
       preamble.
     - serious
     - gate_en is retimed by ck800 and opened gate_delay half-cycles after
       the word-clock edge.
     - The lane prints ``gate_margin_ps``, the opening's distance to the
       nearer end of the last two strobe periods before the first strobe
       edge, at every corner it runs. Both speeds on the blocks bench are
       not yet covered (``blocks_bench``).
   * - 6
     - Pull-up calibration error reaches 56.3 ohm at three sigma of compare
       offset with a 4 % code step.
     - serious
     - Input-referred offset sigma of at most 2 mV and seven binary bits a
       side, so that one step is at most 2 %.
     - The driver step is printed by ``benches/codes.py``. The 20-sample
       mismatch calibration is not yet covered (``zq_mismatch``).
   * - 7
     - Calibration through the channel sees the far-end termination and
       settles at 25 ohm, or runs to code 0.
     - moderate
     - Both ODTs and the far driver are off during calibration, and the
       bench resistor goes to VDDQ or to ground by phase.
     - Not yet covered (``logic``, ``blocks_bench``).
   * - 8
     - VREF has not settled when calibration starts after reset.
     - moderate
     - The logic waits 256 word clocks after reset and after any VREF change
       of more than one code.
     - Not yet covered (``logic``).
   * - 9
     - A slicer that resolves in 615 ps meets the 625 ps row but is
       precharged before it decides.
     - moderate
     - rxfe is budgeted at 500 ps at the slow corner.
     - ``benches/blocks/rxfe_resolve.cir`` at typical. The blocks bench
       figure at every corner is not yet covered (``blocks_bench``).
   * - 10
     - After idle exit one word clock later in the two-clock cycle, the
       first strobed byte is the second byte of a word, so every later word
       joins halves of two words while the retained rotation stays 8 bits
       off.
     - serious
     - The strobe starts only on a word's first byte, and the receive FIFO
       and byte pairing restart at every gate opening, before rotation lock
       too. Idle exit is tested at odd and even word-clock counts.
     - Not yet covered (``logic``, ``model``).
   * - 11
     - The two slices' word clocks have no defined phase after power-up, so
       slice B's gate constant can be 1.25 or 2.5 ns off and open outside
       the preamble.
     - serious
     - ser8 has a divider reset whose release is retimed by ck800, so slices
       released by one reset divide in phase.
     - The lane's clock run starts the dividers of slice A and slice B from
       different states, releases them by one reset and prints
       ``wclk_skew_ps``. A word clock for each slice in the model is not yet
       covered (``model``).
   * - 12
     - With no postamble the gate shuts on the last strobe edge, rx_div is
       reset while the last edges are still in the delay line, and the last
       byte is lost. With the drivers off first, ODT pulls both strobe pads
       to ground and noise edges pass the open gate.
     - serious
     - A transfer ends with one more strobed word that flushes the receive
       pipeline, then a driven-low postamble in which the gate closes.
       dqs_gate raises rx_rst only about two ck800 periods after it closes,
       and the drivers turn off a word later.
     - The lane ends every transfer so and compares every received bit,
       the last data byte included (``last_byte_ok``). Note that rx_rst's
       hold of 2.3 to 2.9 ns after the gate closes
       (``benches/blocks/dqs_gate_delay.cir`` at typical, schematic) is shorter than the
       strobe still in the delay line at long codes at the slow corner, so
       the last byte relies on the gate closing a word after the last
       strobe edge, as the lane's transfer does.
