Crossed corners
===============

The locked corners tie each transistor corner to one supply pair, one
temperature end and one corner of the passives: typical (tt, 1.2 V and
0.4 V, 25 C), slow (ss, 1.14 V and 0.38 V, 105 C, resistors and capacitors
wcs) and fast (ff, 1.26 V and 0.42 V, -40 C, resistors and capacitors bcs).
The specification allows each supply anywhere within 5 % and the junction
anywhere from -40 to 105 C, so a slow transistor can meet a cold junction, a
high VDD can meet a low VDDQ, and the passives can sit at the end opposite
to the transistors. ``benches/crossed.py`` runs the shortest deck of every
block once at each of these crossings and judges its figures against the
block budgets of the Souva architecture (section Blocks). It is run by hand
or by ``make crossed`` and is not part of CI. The locked corners are left as
they are.

Crossings
---------

Every crossing keeps both supplies at an end of their range and the
junction at an end of its range. A supply crossing pairs the low end of one
supply with the high end of the other, and runs at both temperature ends
because the worse end differs from block to block.

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - Resistors and capacitors
     - Temperature (C)
     - VDD (V)
     - VDDQ (V)
   * - ss_cold
     - ss
     - wcs
     - -40
     - 1.14
     - 0.38
   * - ss_cold_low_high
     - ss
     - wcs
     - -40
     - 1.14
     - 0.42
   * - ss_hot_low_high
     - ss
     - wcs
     - 105
     - 1.14
     - 0.42
   * - ss_cold_high_low
     - ss
     - wcs
     - -40
     - 1.26
     - 0.38
   * - ss_hot_high_low
     - ss
     - wcs
     - 105
     - 1.26
     - 0.38
   * - ff_cold_low_high
     - ff
     - bcs
     - -40
     - 1.14
     - 0.42
   * - ff_hot_low_high
     - ff
     - bcs
     - 105
     - 1.14
     - 0.42
   * - ff_cold_high_low
     - ff
     - bcs
     - -40
     - 1.26
     - 0.38
   * - ff_hot_high_low
     - ff
     - bcs
     - 105
     - 1.26
     - 0.38
   * - ss_bcs
     - ss
     - bcs
     - 105
     - 1.14
     - 0.38
   * - ff_wcs
     - ff
     - wcs
     - -40
     - 1.26
     - 0.42

The fast process at 105 C with VDD at 1.14 V is ff_hot_low_high, whose
VDDQ is that of the fast corner.

Decks and budgets
-----------------

Each block is run on the shortest of its decks in ``benches/blocks/``, with
the circuits of ``circuits/`` as schematics (estimated wire loads, no
extraction). Every run has a folder of its own under the folder given with
``--dir``, named by crossing, block and run, holding the deck, the
``header.spice`` of the crossing (models, temperature, VDD and VDDQ), the
circuits and the log.

.. list-table::
   :header-rows: 1

   * - Block
     - Runs
     - Figures judged
   * - ser8
     - ``ser8_stream.cir``
     - DDR mux setup at least 100 ps, DQ to DQS skew at most 20 ps, no bit
       or strobe error in 80 bits
   * - predrv
     - ``predrv_edges.cir``
     - slowest leg gate edge (20 to 80 %) at most 80 ps, overlap of pull-up
       and pull-down at most 30 ps each way
   * - drv
     - ``drv_impedance.cir`` and the code search of ``benches/codes.py``
     - spare codes at least 10 % of the range and one code step at most 2 %
       of 50 ohm, each side
   * - pad
     - ``pad_cap.cir``
     - 180 to 220 fF at 0.1 V
   * - odt
     - ``odt_dc.cir``
     - switch at most 20 % of the total
   * - vref
     - ``vref_ladder.cir``
     - code 16 and the step within half a step (VDDQ/64) of VDDQ/2 and
       VDDQ/32, settling to 1 mV within 64 word clocks (320 ns)
   * - rxfe
     - ``rxfe_resolve.cir``
     - +-20 mV resolved within 500 ps by the slower slicer
   * - deser4
     - ``deser4_setup.cir``
     - setup needed at most 100 ps
   * - rx_div
     - ``rx_div_reset.cir``
     - rclk after the fourth clk_f edge and within one ck800 period of it,
       rclk below VDD/2 while reset is held
   * - dqs_rx
     - ``dqs_rx_dcd.cir``
     - duty-cycle error at most 20 ps
   * - dqs_gate
     - ``dqs_gate_window.cir``
     - eight pulses passed, the gate opening inside the preamble and closing
       after the last strobe edge
   * - dly
     - ``dly_delay.cir`` at codes 0 and 127 in each band
     - range at least 700 ps (full band) and 1.4 ns (half band), mean step
       at most 20 ps and 40 ps
   * - clkbuf
     - ``clkbuf_skew.cir``
     - skew between the slicer clocks at most 10 ps, strobe and calibration

The driver impedance at the deck's own codes (pull-up 51, pull-down 56) and
the ODT resistance are listed without a limit, because calibration moves the
driver codes at every corner and the ODT has a nominal value only. The dly
runs give the range and the mean step only. Monotonicity and the largest
single step need the full code sweep of the lane bench (``benches/strobe.py``),
which was not run at the crossings.

The script runs at most two ngspice processes at once and exits with 1 when
a run fails to simulate or a figure is missing or unreadable in its log, and
with 2 when every run finished but a figure is outside its budget. A figure
that ngspice prints as ``failed`` counts as unreadable. One pass over all
crossings is 187 runs and took 1,800 to 3,100 CPU seconds of ngspice.

Results
-------

The table gives every figure at every crossing, schematics with estimated
wire loads. The rows of ser8 come from
``python3 benches/crossed.py --blocks ser8 --jobs 2`` on this tree
(2026-12-23, 11 runs, 1,484 CPU seconds of ngspice), after ser8 took its
inputs into a register half a word after the word clock rises. The rows of
vref, rxfe, dly and clkbuf come from
``python3 benches/crossed.py --blocks rxfe vref dly clkbuf --jobs 1`` on the
tree at commit 728cf26 (2026-12-21, 77 runs, 1,521 CPU seconds of
ngspice), after the VREF ladder, the clkbuf select and the delay deck's stop
time changed. The other rows come from the whole pass
``python3 benches/crossed.py --jobs 2`` of 2026-12-20 07:00 UTC on the tree
at commit b07b035 (3,056 CPU seconds of ngspice), whose blocks have not
changed since but for dqs_gate, whose deck gives no figure at any crossing
(below). Times are in ps unless the budget says otherwise, and
"(fail)" marks a figure outside its budget. An empty cell with "no run" is a
run that did not finish or whose log could not be read. Figures without a
budget are listed for reference.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Budget
     - ss_cold
     - ss_cold_low_high
     - ss_hot_low_high
     - ss_cold_high_low
     - ss_hot_high_low
     - ff_cold_low_high
     - ff_hot_low_high
     - ff_cold_high_low
     - ff_hot_high_low
     - ss_bcs
     - ff_wcs
   * - ser8
     - mux_setup
     - >= 100 ps
     - 180
     - 180
     - 210
     - 310
     - 295
     - 380
     - 390
     - 435
     - 430
     - 210
     - 435
   * - ser8
     - dq_dqs_skew
     - <= 20 ps
     - 9.59
     - 9.59
     - 5.81
     - 9.13
     - 5.86
     - 3.55
     - 2.25
     - 3.3
     - 1.07
     - 5.81
     - 3.3
   * - ser8
     - bit_errors
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ser8
     - strobe_errors
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ser8
     - dqs_dqsb_skew
     -  ps
     - 13.77
     - 13.77
     - 9.36
     - 12.09
     - 8.6
     - 5.82
     - 2.84
     - 4.98
     - 3.25
     - 9.36
     - 4.98
   * - ser8
     - launch
     -  ps
     - 113.8
     - 113.8
     - 99.54
     - 216.1
     - 186.9
     - 288.9
     - 279.3
     - 341.4
     - 323.9
     - 99.54
     - 341.4
   * - predrv
     - leg_gate_edge
     - <= 80 ps
     - 66.86
     - 66.57
     - 73.96
     - 54.62
     - 63.34
     - 49.88
     - 55.38
     - 43.19
     - 49.35
     - 75.19
     - 42.38
   * - predrv
     - overlap_up
     - <= 30 ps
     - -57.11
     - -57.08
     - -55.56
     - -37.8
     - -37.38
     - -46.9
     - -43.5
     - -33.28
     - -31.31
     - -55.54
     - -33.27
   * - predrv
     - overlap_down
     - <= 30 ps
     - -56.04
     - -56.12
     - -54.02
     - -35.93
     - -34.82
     - -45.38
     - -39.31
     - -30.73
     - -26.27
     - -53.74
     - -30.8
   * - drv
     - pu_spare
     - >= 10 %
     - 30.71
     - 11.81
     - 21.26
     - 31.5
     - 36.22
     - 37.8
     - 39.37
     - 12.6
     - 18.9
     - 34.65
     - 17.32
   * - drv
     - pd_spare
     - >= 10 %
     - 39.37
     - 34.65
     - 22.05
     - 40.16
     - 44.88
     - 37.01
     - 48.82
     - 25.2
     - 39.37
     - 25.98
     - 26.77
   * - drv
     - pu_step
     - <= 2 %
     - 0.8142
     - 0.6811
     - 0.7426
     - 1.334
     - 1.23
     - 1.204
     - 1.172
     - 1.971
     - 1.69
     - 0.8442
     - 1.743
   * - drv
     - pd_step
     - <= 2 %
     - 0.9446
     - 0.8906
     - 0.7841
     - 1.255
     - 1.006
     - 1.322
     - 1.067
     - 1.642
     - 1.267
     - 0.8128
     - 1.588
   * - drv
     - pu_deck_codes
     -  ohm
     - 77.62
     - 92.62
     - 85.21
     - 47.51
     - 51.04
     - 52.48
     - 53.53
     - 32.67
     - 37.4
     - 74.09
     - 36.01
   * - drv
     - pd_deck_codes
     -  ohm
     - 63.02
     - 66.3
     - 76.16
     - 47.83
     - 58.61
     - 45.51
     - 56.07
     - 36.53
     - 47.12
     - 72.92
     - 37.66
   * - pad
     - pad_cap
     - 180 to 220 fF
     - 215.5
     - 215.5
     - 215.9
     - 215.3
     - 215.7
     - 182.1
     - 182.4
     - 181.9
     - 182.2
     - 182.8
     - 215
   * - odt
     - odt_resistance
     -  ohm
     - 54.17
     - 54.17
     - 56.32
     - 52.93
     - 55.05
     - 45.91
     - 47.85
     - 45.11
     - 47
     - 48.58
     - 52.67
   * - odt
     - switch_share
     - <= 20 %
     - 13.06
     - 13.06
     - 15.76
     - 11.02
     - 13.8
     - 13.91
     - 17.06
     - 12.38
     - 15.56
     - 18.31
     - 10.59
   * - vref
     - code16
     - code 16, within half a step of VDDQ/2 mV
     - 190
     - 210
     - 210
     - 190
     - 190
     - 210
     - 210
     - 190
     - 190
     - 190
     - 210
   * - vref
     - step
     - VDDQ/32 within half a step mV
     - 11.88
     - 13.12
     - 13.13
     - 11.88
     - 11.88
     - 13.12
     - 13.13
     - 11.87
     - 11.88
     - 11.88
     - 13.12
   * - vref
     - settle
     - <= 320 ns
     - 64.51
     - 67.54
     - 59.02
     - 58.45
     - 50.79
     - 38.67
     - 35.56
     - 34.15
     - 31.28
     - 37.72
     - 58.14
   * - rxfe
     - resolve
     - <= 500 ps
     - 368.3
     - 368.1
     - 384.3
     - 284.3
     - 318.8
     - 247.2
     - 271.8
     - 209.4
     - 258.9
     - 388.7
     - 198.8
   * - deser4
     - setup
     - <= 100 ps
     - 98.93
     - 98.93
     - 83.68
     - 62.42
     - 69.04
     - 50.95
     - 52.89
     - 41.53
     - 44.72
     - 83.68
     - 41.53
   * - rx_div
     - rclk_delay_max
     - <= 1250 ps
     - 216.2
     - 216.2
     - 227.4
     - 168.2
     - 184.9
     - 138.2
     - 144.1
     - 113.2
     - 122.3
     - 227.4
     - 113.2
   * - rx_div
     - rclk_delay_min
     - >= 0 ps
     - 216.2
     - 216.2
     - 227.4
     - 168.2
     - 184.9
     - 138.2
     - 144.1
     - 113.2
     - 122.3
     - 227.4
     - 113.2
   * - rx_div
     - rclk_in_reset
     - highest rclk while held V
     - 0.0009359
     - 0.0009359
     - 0.0009497
     - 0.001066
     - 0.001083
     - 0.001206
     - 0.001274
     - 0.001363
     - 0.001449
     - 0.0009497
     - 0.001363
   * - dqs_rx
     - duty_error
     - <= 20 ps
     - 3.055
     - 3.782
     - 2.803
     - 1.05
     - 0.8111
     - 1.179
     - 0.9697
     - 1.567
     - 1.889
     - 2.212
     - 0.875
   * - dqs_rx
     - delay
     -  ps
     - 344.5
     - 329.4
     - 356.1
     - 290.9
     - 322.2
     - 238.5
     - 253.7
     - 221.3
     - 241.1
     - 371.9
     - 210.5
   * - dqs_gate
     - pulses
     - = 8
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
   * - dqs_gate
     - open_in_preamble
     - >= 0 ns
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
   * - dqs_gate
     - close_after_last
     - >= 0 ns
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
   * - dqs_gate
     - min_pulse
     -  ps
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
     - no run
   * - dly
     - range_full
     - >= 700 ps
     - 2120
     - 2120
     - 2027
     - 1619
     - 1652
     - 986.2
     - 981.3
     - 788
     - 827
     - 1653
     - 974.6
   * - dly
     - mean_step_full
     - <= 20 ps
     - 16.72
     - 16.72
     - 16.06
     - 12.83
     - 13.12
     - 7.847
     - 7.847
     - 6.287
     - 6.626
     - 13.1
     - 7.771
   * - dly
     - range_half
     - >= 1400 ps
     - 4116
     - 4116
     - 3849
     - 3126
     - 3116
     - 1902
     - 1840
     - 1527
     - 1556
     - 3138
     - 1876
   * - dly
     - mean_step_half
     - <= 40 ps
     - 32.43
     - 32.43
     - 30.77
     - 24.74
     - 25.13
     - 15.27
     - 14.92
     - 12.29
     - 12.63
     - 25.29
     - 15.02
   * - clkbuf
     - skew_strobe
     - <= 10 ps
     - 2.222
     - 2.222
     - 1.006
     - 2.121
     - 1.857
     - 1.896
     - 2.645
     - 0.381
     - 2.393
     - 1.006
     - 0.381
   * - clkbuf
     - skew_calibration
     - <= 10 ps
     - 0.7073
     - 0.7073
     - 0.1166
     - 1.693
     - 2.295
     - 1.507
     - 0.4659
     - 0.03489
     - 0.6687
     - 0.1166
     - 0.03489

Every figure that was read is within its budget. ``dqs_gate_window.cir``
could not be judged at any crossing (below). The closest figures are the
setup of deser4 at ss_cold (98.9 ps of 100 ps, where the deck steps the data
lead by about 6 ps), the slowest predriver gate edge at ss_bcs (75.2 ps of
80 ps) and the pull-up code spare of the driver at ss_cold_low_high (11.8 %
of at least 10 %). The deser4 setup at ss_cold is 15 ps longer than at
ss_hot_low_high, which has the supply and passives of the slow corner, so
the cold end and not the hot end sets its margin.

Failures and fixes
------------------

DQS receiver duty cycle
   The first dqs_rx, a single PMOS-input mirror amplifier followed by an
   inverter that switches near 0.55 V, gave a duty-cycle error of 22.8 ps at
   ff_hot_high_low and 19.0 ps at ss_cold, against 2.6 ps at the slow
   corner, in runs of ``dqs_rx_dcd.cir`` at the three corners and the
   eleven crossings on 2026-12-20 near 04:30 UTC (schematic). The
   amplifier's high level is the tail node, one PMOS gate-source voltage
   above the low pad, so it moved from 0.86 V at ss_cold to 0.75 V at
   ff_hot_high_low while the inverter threshold stayed put, and the rising
   and falling delays moved apart with temperature. With half the pad swing
   and slower edges the same circuit reached 93 ps. dqs_rx now has two
   mirror amplifiers with swapped inputs that share the tail, and two
   inverter stages with cross-coupled pairs, so the output switches on the
   crossing of the two amplifiers and not on one output against a fixed
   threshold. The worst duty-cycle error over the three locked corners and
   the eleven crossings is 3.8 ps (ss_cold_low_high), and 5.8 ps with half
   the swing. The receiver is slower (278 ps instead of 173 ps at typical)
   and draws 374 uA instead of 290 uA at typical.

Delay deck stops too early at the hot slow end
   ``dly_delay.cir`` at code 0 of the full band failed at ss_hot_low_high.
   The line's delay there is 2.37 ns, so the falling output edge came after
   the transient stopped at 4.35 ns and ngspice reported the fall-delay
   measure out of interval. The deck now runs to
   100 ps + period + 2 (2.5 ns + 16 ps x code) in the full band (6.35 ns at
   code 0), and the full band is judged at ss_hot_low_high.

DQS gate window deck prints its figures twice
   ``dqs_gate_window.cir`` holds a ``.tran`` line and a ``run`` command in
   its control block, so ngspice simulates it twice. The first pass prints
   every figure, and the second prints each ``.meas`` parameter as
   ``failed``, so the log holds two values for one name and no figure of
   the gate is judged here. The deck belongs with the gate timing of
   ``benches/gate.py`` and was not changed for this page.

Delay-line half band at the fast crossings
   A first pass of ``benches/crossed.py`` at 04:27 UTC found the half-band range at 1,353 ps (ff_cold_high_low)
   and 1,343 ps (ff_hot_high_low), short of 1.4 ns. The delay line was
   changed since, and the final run gives 1,527 ps and 1,556 ps.

Not covered
-----------

The crossings run each block alone on its shortest deck. They do not run
the lane, the mismatch samples of the receiver, the full delay-line sweep,
the gate timing table of ``benches/gate.py``, the strobe table of
``benches/strobe.py`` or the other decks of rxfe, deser4 and dqs_gate.
