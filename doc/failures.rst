Design failures
===============

Each entry is a failure met while the design was built, with its cause and
its fix. Every figure is from a schematic simulation: the block decks in
``benches/blocks/`` for the blocks, ``python3 benches/channel.py --measure``
and ``tests/test_channel.py`` for the channel, and
``signoff sim signoff/souva.toml lane --corner C`` for the lane.

Channel
-------

Loss flattened above 2 GHz
   The first ladder met 3 dB at 800 MHz, but its loss levelled off at
   4.4 dB above 2 GHz because one skin cell saturates. The dielectric pole
   was moved to 3.2 GHz and the skin time constant to 0.45 ns, so the loss
   now follows the square-root-plus-linear law within 0.17 dB rms to
   3.2 GHz.

Pulse peak time did not match the FFT
   The pulse top is flat within 0.3 %, so the ladder's small ripple decides
   where the maximum lands, 36 to 56 ps from the exact line's. The test holds
   the half-height edges instead, which agree within 1 ps, and still holds
   the peak height.

AC measure rejected in batch mode
   ngspice-45 refused ``.meas ac`` on ``vdb()`` and a one-point sweep. The
   deck saves ``v(b_dq)`` over a three-point sweep and converts to dB in
   Python.

Crosstalk too strong
   The first coupling gave 5.5 % far-end crosstalk with 50 ps edges. The
   mutual terms were reduced to about 3 %.

Serialiser
----------

Slow gated clock
   The gated bit clock was first a NOR driving about 40 fF. It rose 270 ps
   after ck800 with a 480/770 ps duty cycle, which stretched the bits. A NAND
   with the latched tx_en and sized inverters replaced it.

Skew between ckg and ckgb
   ckgb made by inverting ckg lagged by 60 to 80 ps, and dqsb left dqs by
   50 ps. Both phases now come from the NAND through matched stages (an
   inverter on one side and an always-on pass gate on the other), within
   6 ps.

DQ lagging DQS on falling edges
   The dq mux was fed by small inverters and the dqs mux from the rail, so DQ
   fell 47 ps after DQS. The data drivers were enlarged and the constant
   strobe levels are fed through devices of the same strength.

DQ to DQS skew at the slow corner
   Output inverters of 1.2/2 um gave 20.3 ps at slow. 1.0/2.4 um gives 5.9 ps
   at slow and 6.5 ps at typical.

Word clocks already in phase before reset
   The first bench started the synchroniser in a random state, so both
   slices began in reset and the alignment test proved nothing. The bench
   sets the divider states apart with ``.ic``.

Driver and predriver
--------------------

Shared data PMOS too slow
   The first predriver fed every leg from one shared data PMOS through a code
   PMOS per leg. The shared node dropped to about 0.3 V every cycle, and the
   leg edges were 105 to 117 ps at slow. A code switch and a data PMOS for
   each leg give 73 ps, at the cost of 74 MOSFETs instead of 58.

Minimum-size leg drivers too slow
   Wire, rhigh and junction capacitance dominate the small legs' gate load,
   so 0.15 um PMOS gave 171 ps edges at typical. A 2 um floor on the small
   legs brought them under 80 ps at slow.

Pull-up and pull-down overlapped
   NAND2 gating with an extra inverter on the pull-down path overlapped the
   sides by 61 ps at slow, and skewing the NANDs slowed the edges to 130 ps.
   A cross-coupled NAND3 pair breaks before it makes and leaves gaps of 27 to
   56 ps.

Termination and pad capacitance off target
   The first ODT measured 57 ohm because the rppd head resistance was left
   out, and the first pad 215 fF because the clamps and wire add 32 fF. The
   resistor was widened to 13.6 um and the cmim cut to 10.5 um square.

Driver code range off centre
   A pull-up base of 56 fingers left 13.4 % spare code at slow and 16.5 % at
   fast. 58 fingers leaves 15 % at each end.

Receiver front end
------------------

Slicer resolved late
   The first slicer resolved in 490 ps at slow. Its outputs rose together to
   0.45 V before regenerating, and the minimum NOR latches tripped only near
   0.7 V. A larger tail and input pair and NORs sized for their critical edge
   give 388 ps.

Preamplifier current varied threefold
   The tail gate was driven straight from en_b, so the tail sat in triode and
   the gain fell to 1.87 at slow. A diode-connected PMOS mirror fixes the
   current for one extra device.

Offset of about 4 mV
   The kit's mismatch includes 2 nm of channel length whatever the area, and
   at minimum length behind a gain of 2.4 that alone gave 1.8 mV at the pad.
   Slicer input pairs of 0.3 um and a wider preamplifier with a gain of 3.3
   bring a 16-seed estimate to 2.3 mV, still above the 2 mV goal.

Longer cross-pair PMOS
   0.2 um cross-pair PMOS raised their offset share from 1.35 to 2.1 mV and
   the slow resolve time to 505 ps, so they stay at 0.13 um.

Deserialiser
------------

First input stage too slow
   With every flop at 0.4/0.8 um, a late falling d could not pull the first
   master node up through its PMOS stack before the clock shut it, and setup
   was 78 ps at typical. Doubling the first master alone gives 59 ps at
   typical and 84 ps at slow.

One shared load edge does not fit
   The two deserialisers shift 625 ps apart, and any rclk edge sits a flop
   delay after a strobe edge, so no single edge loads both at least 300 ps
   from their shifts. Each register now loads on its own opposite phase.

Strobe receiver, gate and clock buffer
--------------------------------------

DQS receiver output stuck high
   The first tail PMOS of 8 um was fully on, so the tail node sat at 1.0 V
   and the 2 um mirror could not sink the pair current. A 2 um tail of about
   290 uA with 5 um mirror devices fixed it.

DQS receiver duty cycle of 75 ps
   The mirror output falls slower than it rises, and the first inverter
   switched near 0.4 V. Moving its threshold to about 0.55 V brings the error
   under 3 ps at every corner.

Odd gate delays from a bypassed latch
   The odd half-cycle was first a latch that could be bypassed, and the steps
   came out 0.36 and 0.87 ns instead of 0.625 ns, because the bypass adds the
   chain's data delay while the clocked path restarts at its edge. Every code
   now ends in a clocked latch, one for even codes and two for odd codes.

Gate steps alternate
   Latches opened by ck800 and by its complement alternate the steps by
   70 ps. A 6/3 um complement inverter cuts this to 39 ps, which remains.

Clock buffer duty cycle sensitive to one width
   The pass gate of the phase splitter fights the cross pair, so an AOI NMOS
   of 2 um gave -13 ps and 3 um gave +42 ps. 2.2 um was chosen.

Strobe path deck without an operating point
   gmin and source stepping both failed at the fast corner. The path deck
   starts from zero with a 1 ns supply ramp.

Divider boundary moved with the corner
   rx_rst rose while clk_r was still high from start-up, so the first word
   boundary differed between corners. The path deck reads only after the
   path has parked.

Delay line
----------

Supply net read as a parameter
   ngspice reads every node past the 100th on an instance line as a
   parameter, so a supply net named ``vdd`` became ``{vdd}`` and the chain
   was left unpowered with no error printed. Instances of dly use a supply
   net of another name, and so does the receive half of the slice.

Operating point failed
   The switched-capacitor nodes float at DC. The block decks set
   ``.option rshunt=1e12``. The whole lane needs ``rshunt=1e9`` to find its
   operating point.

Switch on the node side
   A stage node driving a switch and then a capacitor to ground passes a high
   level weakly, so the first rising edge after a long static state came
   225 ps late. The capacitor now hangs from the node and is grounded
   through the switch.

Units on nodes that sit high
   Units on both node polarities were pulled below ground on the first
   falling edge and clamped, so the first edge came 310 ps late at code 0.
   Units sit only on nodes that idle low.

Too many units on a node
   Sixteen units on each of eight nodes gave time constants near 450 ps and
   rise and fall steps 17 % apart. Eight units on each of sixteen nodes, with
   trimmed NMOS widths, balance them at typical.

Lane
----

Gate open from power-up
   In the first lane run the DQS gate never closed. With rx_en high from the
   start, dqs_rx sees both strobe pads at ground before the drivers turn on
   and puts out a high level, and the gate holds its enable while the strobe
   is high, so it kept whatever state the operating point gave. The lane now
   holds rx_en low for the first word clocks, which forces dqs_rx low and
   lets the gate's latches flush to closed, and raises it early enough for
   the preamplifier to wake before data.

Lane operating point
   With ``rshunt=1e12`` the lane's operating point failed in gmin and source
   stepping. ``rshunt=1e9`` converges, and a 1 Gohm leak changes no node that
   holds charge for less than a microsecond.

Strobe delay read a period short
   The first sweep of dly and clkbuf took the first slicer clock edge after
   the third strobe edge. At the slow corner the path is longer than a
   strobe period, so that edge belonged to an earlier strobe edge, and the
   table read 1.25 ns short at some codes and not at others. The delay code
   then came from an interpolation across the wrap. The sweep now lets the
   line settle with its input low and times the first edge, and the table
   reads 2.33 to 4.23 ns at slow.

Bytes counted from a start-up glitch
   At the slow corner rclk gave one edge during the supply ramp, long before
   the gate opened. The bench dropped that edge as the first, unread byte and
   then compared a byte of idle zeros, so the first run at slow reported five
   errors in bits that were received correctly. The bench now counts rclk
   edges from the gate's opening, as the receive FIFO does, and the same
   waveforms give no error.

Strobe sweeps overwrote each other's waveforms
   The sweep runs three codes at a time in one folder, and every deck wrote
   the same file name before the bench renamed it, so one run of ``.ci/run``
   stopped at typical when a thread renamed another's file. Each deck now
   writes a file of its own name.
