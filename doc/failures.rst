Design failures
===============

Each entry is a failure met while the design was built, with its cause and
its fix. Every circuit figure is from a schematic simulation: the block decks
in ``benches/blocks/`` and the characterisation scripts in ``benches/`` for
the blocks, ``python3 benches/channel.py --measure`` and
``tests/test_channel.py`` for the channel, and
``signoff sim signoff/souva.toml lane --corner C`` for the lane. Logic figures
are from the Icarus benches of ``tests/cases/rtl/`` and ``tb/``, flow
figures from ``flow/flow.py`` on the kit's OpenROAD flow, and model figures
from Icarus runs of ``model/``.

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
   mutual terms were reduced to about 3 %, with no line geometry behind
   either figure. This and the entry above were superseded by the ladder
   taken from a stated microstrip (below).

Loss fitted by cancelling errors
   One skin cell and one dielectric cell met 3 dB at 800 MHz only because
   their errors cancelled: the dielectric loss rose as f squared and the
   conductor loss stopped rising above about 1 GHz. Each section now has
   three R-L skin cells and four R-C dielectric branches a line, fitted to
   the conductor loss of the stated line and to a constant loss tangent.

Coupling of stripline on a microstrip
   Equal inductive and capacitive coupling gave the weak far-end crosstalk
   of stripline. The coupling now comes from a field solve of the stated
   cross-section (inductive 0.194, capacitive 0.080), which gives -19.9 %
   far-end crosstalk. The closed form for coupled microstrip gave 0.168 and
   0.088 and would have understated far-end crosstalk by about 30 %, so it
   is only a cross-check.

Zero-width cell in the field solve
   The mesh grading made a cell of zero width on a span just over two fine
   steps, and the solve returned NaN. The grading keeps at least one step in
   the middle of every span.

Outer lines' mutual capacitance below its dielectric branches
   The laminate lowers the mutual capacitance of the two outer lines from
   0.93 to 0.83 pF/m over the band, so no R-C branch fits it. The mutual
   capacitors are lossless at their 1 GHz value; dielectric branches on them
   changed no S-parameter by more than 0.001.

Step deck singular and slow
   The step-response deck stopped on a singular matrix because the VREF
   decoder's off switches float at DC (``rshunt=1e9`` as in the lane), and
   took 114 CPU s at a fixed 5 ps step. A 10 ps largest step moves the
   crosstalk peaks by less than 0.5 % and brings the deck to about 32 CPU s.

Crosstalk step left standing
   A crosstalk step that did not return to zero shifted the superposed eye.
   The extraction now refuses a crosstalk step that leaves the victim off
   its level.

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

Byte read before the routed logic had settled
   The 8:4 and 4:2 stages were pass-gate muxes steered by the dividers, with
   no register at the input, so each bit was read at its own moment: bits 0
   and 1 of a byte about 0.8 ns after the word-clock edge that launched it,
   bits 6 and 7 of the previous byte until just before that edge. The
   benches changed every logic input a fixed 500 ps after the edge. Fed
   through the routed logic's clock tree, flip-flops and output cells
   (interface bench, ``signoff sim`` on f986b40), the byte reached ser8 0.96
   to 1.02 ns after wclk at slow and 20 or 21 of 48 bits went out wrong at
   1.14 V. dqs_gate took gate_en on the first ck800 edge after it settled,
   one period late at every slow crossing, so the gate opened two half
   cycles late. ser8 now takes the byte and dqs_en into a register on the
   ck800 falling edge half a word after wclk rises, the tree reads bits 0
   to 3 in the half word after it, and the predrivers follow the registered
   tx_en. dqs_gate takes gate_en on the falling edge of wclk ahead of its
   ck800 latches. The data, the strobe and the gate's opening all move half
   a word later, so the gate constants and the trained latency stay. The
   model takes the byte on the falling edge of wclk.

Register too slow for the first bit at slow and cold
   The first register was eight flip-flops, with tx_en and dqs_en, on a
   take pulse one ck800 period long made through a NOR, a latch and a pass
   gate. Bit 0 then reached the DQ mux 80 ps before its ckg edge at slow
   and 57 ps at ss, -40 C, 1.14 V (the crossed deck on 750a286), against the
   mux setup budget of 100 ps, and its DQ edge came 55 to 121 ps after
   DQS. The registered tx_en also reached the bit clock gate's latch as it
   closed at ss, -40 C, which cut the first gated pulse to 270 ps. take now
   comes straight off its latch and stays high for two ck800 periods, bits 0
   to 3 sit in latches that pass the logic's byte while take is low, so they
   are ready long before the tree reads them, and tx_en is taken on the
   falling edge of wclk, so it settles while ck is high, ahead of the gate's
   latch. A latch open in the high phase of ck in front of the gate's latch
   was tried first. It started and stopped the gated clock a ck800 period
   later, so the block deck lost two bits at fast and sent bits 0 and 1 of
   the word in which tx_en fell, which left DQ high after the burst. The
   mux setup is now 215 ps at slow and 180 ps at ss, -40 C, 1.14 V
   (``ser8_stream.cir`` by hand).

Eight gates on one word clock
   With wclk into dqs_gate, the gate table's deck hung eight gates on ser8's
   word clock, whose edges then moved 115 ps from the clock run that the
   offsets are measured against. The eight gates take their word clock from
   a source on the clock run's edges, and ser8's own wclk keeps its load.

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

Pull-up out of code at crossed supplies
   At ss, 105 C, VDD 1.14 V and VDDQ 0.42 V the pull-up needed code 127 and
   still gave 52.0 ohm (56.4 ohm at -40 C). The resistors that held idle leg
   gates low drew current through the enabled legs, which left their gates
   about 10 mV short of VDD and made legs 4 to 6 heavier than binary (a step
   of 2.8 LSB at a major carry), and the pull-up's conductance moves by a
   factor of 2.9 over the crossings. Idle gates are now held by an NMOS on the
   code complement, the pull-up fingers are 0.43 um instead of 0.32 um and the
   base has 36 fingers instead of 58. With 0.44 um fingers the fast crossing
   reached a 2.00 % step. The least spare code is now 11.8 % of the range
   (``benches/codes.py --crossings``).

Widest pull-up leg edge at the budget
   After the pull-up was widened, its widest leg's gate edge was 78.5 ps at
   slow against 80 ps. Its predriver stage went from 9 to 10 um (74.4 ps).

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

VREF kicked by the preamplifier
   A 120 mV pad step moved VREF by 8.7 mV, and the tail turning on moved it
   by 27 mV. With the ladder's 18 ns time constant the receiver woke in
   46.7 ns at typical and 56.4 ns at slow, against 50 ns. The ladder segments
   went from 830 to 415 ohm, the tap switches from 0.5 to 2 um and the
   decoupling capacitor from 25 to 35 um square. The kick is now 3 to 5 % of
   a pad step and the wake 20 to 26 ns (``benches/receiver.py``).

Offset above the project's 2 mV budget
   Exploration runs with the kit's mismatch, one group of devices at a time,
   put most of the input-referred offset in the slicers, then in the
   preamplifier's loads and its pair. The loads were enlarged to 2.5 by
   10.8 um (1.2 kohm, gain 3.55), which costs 8 ps of DQ delay and 7 fF of
   pin. Doubling the cross-coupled PMOS and 0.4 um slicer input pairs made
   the offset worse. The seeded decks of those runs are not committed, so
   their figures are not given here; the offset sigma will come from the
   mismatch bench (``rx_offset_bench`` in ``signoff/pending``).

Receiver decks slow to their operating point
   Gmin stepping took 3,126 iterations because the deser4 and rx_div latch
   nodes float at DC. ``rshunt=1e9``, as in the lane, cuts it to 321.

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

DQS receiver duty cycle at a crossed corner
   The receiver's duty-cycle error reached 22.8 ps at ff, 105 C, VDD 1.26 V
   and VDDQ 0.38 V, and 19.0 ps at ss and -40 C, against 20 ps, because the
   amplifier's high level follows the PMOS threshold (0.86 V cold at ss,
   0.75 V hot at ff) while the next inverter switches near 0.55 V. Two mirror
   amplifiers with swapped inputs share one tail, followed by two inverter
   stages with cross-coupled pairs. The worst error over the three corners
   and eleven crossings is 3.8 ps, for 278 ps of delay instead of 173 ps and
   374 uA instead of 290 uA at typical (``benches/crossed.py``).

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

Divider reset released with strobe edges in flight
   rx_rst was held 2.3 to 2.9 ns after the gate closed at full speed, shorter
   than the strobe still in the delay line at long codes at slow. Ten half
   cycles of hold cleared the last edge by 1.52 ns, and only 1.20 ns once the
   delay line was rebuilt. Twelve half cycles (thirteen for even codes) clear
   it by 2.45 ns at slow at full speed and 6.76 ns at half speed
   (``benches/gate.py clearance``).

Gate constant at the top code
   The gate opened (3 + gate_delay) half cycles after the word-clock edge,
   so the middle of the preamble needed gate_delay 7 at every corner. Four
   more latches ahead of the gate_delay stages open it (7 + gate_delay) half
   cycles after the edge, and the constants are gate_delay 3 at full speed and
   2 at half speed, with codes on both sides.

Gate table deck slow to its operating point
   Latch outputs that float at DC took 11 to 37 s of gmin and source
   stepping, and neither .nodeset nor .ic with uic held them. .ic without uic
   settles the opening deck in about 8 s.

One ck800 source for eight gates
   Eight gate instances on one 50 ohm clock source moved the clock edge by
   31.5 ps. Each gate in the table deck has a source of its own.

Window deck started open
   The operating point left the gate open and rx_rst low for 33 ns. The deck
   sets the closed state with .ic.

Slower first edge of the new strobe receiver
   The strobe receiver built on two mirror amplifiers takes 0.37 ns on its
   first edge at typical (0.46 ns at slow) against 0.20 ns before, which cut
   the early gate margin at slow and full speed from 1.01 to 0.835 ns. It is
   still above 0.6 ns.

Falling slicer clock moved by the word clock
   clkbuf selects the strobe or wclk in an AND-OR-invert whose pull-up has
   the wclk PMOS in parallel with the cal PMOS. In data mode (cal low) the
   select node therefore rises through one PMOS while wclk is high and two
   while it is low, and the falling edge of clk_r, on which the fall slicer
   decides, is 46.6 ps later with wclk high (clkbuf alone, 30 fF loads,
   typical). Every characterisation deck ties wclk low. In the lane wclk
   toggles every two strobe periods, so every other pair of fall-slicer
   clocks comes 46 ps late (272.6 against 226.7 ps from the delay line's
   output, lane deck at a 10 ps step), 23 ps on average. wclk now passes a
   NAND with cal and an inverter before the select, so XMPS3 stays on in
   data mode. The lane's strobe delay from slice B's pads to clk_r then
   agrees with the model's table within 0.44 ps at fast (lane bench, 10 ps
   step), against 23.2 ps on the falling edge at typical before.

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

Rise and fall apart by 97 ps
   Every unit hung on a node that idles low, so each step added pmos pull-up
   time to the rising strobe and nmos pull-down time to the falling one. At
   typical the two were trimmed equal, but at slow and fast the nmos is
   relatively weaker and the mismatch grew with the code to 112 ps (full band)
   and 245 ps (half band) at code 127, slow (dly and clkbuf from an inverter,
   exploration deck). Half the units now sit on nodes that idle high, switched
   to vdd through a pmos driven by the inverted code, and the codes alternate
   between the two halves of the chain. This brought the mismatch to 85 ps
   (full) and 56 ps (half) at slow from the pads. The remaining part is not
   fixed (see open items).

Twin on a transmission-gate rail
   A first balanced line hung the band twins and fixed capacitors of each node
   on a rail behind one transmission gate. At 1.14 V and 105 C both devices of
   the gate are near threshold at mid-swing, the rail lagged its node, and in
   the half band at code 127 the line did not settle within a half period: the
   delay reached 10 ns and rise and fall drifted 168 ps apart (exploration
   deck, slow). The twins went back to one switch each in series with the unit
   switch.

Loaded nodes back to back
   With every stage loaded, each loaded stage saw the slow edge of the one
   before, and the half band at slow stretched to 13.8 ns at code 127. Every
   loaded node is again followed by an unloaded stage, and one extra unloaded
   stage turns the polarity between the two halves.

Half band 1.82 times the step
   The twin reached ground through its band switch and the unit switch, and
   the unit switch carried both charges, so at the fast corner part of the
   twin's charge arrived after the node's crossing. Wider unit switches
   (0.8 um nmos, 1.8 um pmos) and a 6.6 fF unit give 1.94 times at fast:
   range 789 ps full and 1528 ps half at fast (schematic).

Code switched while its node moved
   The first sweep switched each unit a quarter period after the strobe's
   falling edge passed its node. At slow the node was still 10 % from its rail
   then, and the sweep's check stopped it. Units now switch at 0.8 of the
   period after the rising edge, checked against 25 % of the supply.

Half band swept at a shorter period
   To make the half band's two sweep decks cheaper, the codes were stepped
   every 1.25, 1.5 and 1.875 ns instead of the band's 2.5 ns (every code of
   the half band in one deck at each corner). At slow the heavily loaded
   nodes swallowed the shorter strobe pulses (34, 60 and 128 clock edges out
   of 131), and at typical the delays moved by up to 326, 60 and 10.6 ps
   from the 2.5 ns sweep, as the nodes no longer settled between edges. The
   half band is swept at its own period.

Floating plates at the wrong level
   An off unit's plate has no dc path but the simulator's shunt resistance,
   so the operating point left pmos-switched plates at 0.89 V and
   nmos-switched plates at 0.51 V at the fast corner instead of their leakage
   levels (vdd and ground). The sweep sets them with .ic. The path deck starts
   from a supply ramp, which leaves them elsewhere, so the line alone and the
   whole path are compared at code 127 only, where every plate is driven
   (0.8, 2.9 and 0.6 ps apart at typical, slow and fast).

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

Transfer timing of the lane taken from a byte a word late
   The first timing run of the blocks bench changed the serialiser's byte in
   the middle of a word, and the serialiser's pass-gate tree let the late
   change through, so the launch read 0.11 ns, bit 6 of the word before.
   The run now applies each byte 0.5 ns after a word-clock edge placed by a
   clock run, as the logic does, and sends a byte with bit 0 alone high: the
   launch is 1.36 ns at typical.

Gate word counted from two origins
   ``benches/gate.py`` counts the gate word from a request three words ahead
   of the preamble, and the logic from its burst request two words ahead. The
   blocks bench converts between the two, and the logic resets to gate word 2
   so that both put the gate opening at the same place in the preamble.

Receiver woken too late
   With the VREF ladder mended the receiver wakes in 20 to 26 ns, while the
   lane raised rx_en only 15 ns ahead of its data. The lane now asks for the
   transfer at word 3, so the data starts more than 30 ns after rx_en.

CI over its budget
   The whole of ``.ci/run`` took about 180 CPU minutes and 44 minutes on
   8 cores against 150 and 30. Every blocks and lane run trained slice A's
   receiver as well as slice B's, although the lane only sends from A to B;
   four logic cases trained the lane again before checking something else;
   the lane's neighbours were transistor copies of predrv and drv (208 PSP
   devices) where the specification asks for bench sources with the
   driver's impedance and edges; and Newton's default tolerances (1 pA,
   1 uV) took 10 % more iterations than the benches' figures need. Slice A
   now calibrates alone (MODE bit 2), the later logic cases load the codes
   of the training case, the neighbours are sources behind 50 ohm with the
   pad's measured edges, the step deck's quiet neighbour is 50 ohm to
   ground, and the bench tolerances are 1 nA and 10 uV (a full-band delay
   sweep moves by 0.05 ps at most). The budget is still missed: four
   clean-clone runs took 157, 165, 192 and 166 CPU minutes and 30, 31, 35
   and 30 minutes, the last two on the same code with the least work. The machine's speed moves by a
   third between runs and under load: the blocks bench takes 19.8 CPU
   minutes at typical beside one other bench and 24 to 30 in CI, and one
   sweep deck took 258 s and an hour later 339 s. The strobe table (three
   quarters of the blocks bench) and the lane's 128-bit deck are what is
   left to make cheaper.

   Next attempts. The strobe decks use KLU (10 to 15 % less time, the same
   delays to 0.01 ps). Every ngspice and Icarus run takes a slot, one a
   core (``benches/slots.py``), as sixteen simulators on eight cores took
   10 % more CPU time each than eight; three slots are kept for the lane
   while it runs, and the unit tests run beside ``signoff run``. Tried and
   dropped: the path deck at code 127 alone with a line deck at code 0 (the
   line deck took more than it saved: 58 and 28 s against 72 s for the old
   path deck, typical full band, each beside two or three other decks); the
   half band swept at a shorter period (see the delay line); the lane's
   full-band sweep in two runs (30 s more CPU time a corner for 100 s less
   wait); six slots instead of eight (151 CPU minutes both ways, 32 minutes
   against 22, and two driver runs timed out waiting for a slot). The run
   of cbaff99 (eight slots, the lane's kept slots open to all once no lane
   runs) took 144 CPU minutes and 23 minutes, and the next two, of 1f4a0d4
   and e3eb23c with the same benches, 162 and 24, and 168 and 26: every
   bench moved alike. The budget is met in one run of three, so the work
   itself is still 10 to 15 % too much for this machine's spread.

Sampling point 34 ps late at typical
   At typical the lane's slicer clocks land 37.2 / 36.1 ps (rise / fall)
   after the middle of the eye at the slicer input, with the eye's middle
   found to 1/1250 UI. The bench's 64 phases read 34.4 / 33.2 ps. Stage by
   stage against the strobe table's own conditions at the trained code, the
   parts are dqs_rx behind the driver and channel (10.6 / 11.1 ps), the real
   slicer clock loads against 30 fF (18.9 / 15.6 ps), wclk in clkbuf (0 /
   23.0 ps), the lane's 25 ps step against 10 ps (6.4 / 5.9 ps), the DQ path
   behind the channel (-11.5 ps) and the model's own placement of the pair
   with its strobe arrival (13.9 / -7.9 ps). The rest, under 1 ps, lies in
   the gate, the delay line and the table's own sweep: at an equal step the
   delay line agrees with the table within 0.4 ps, and the off units'
   plates idle at the same levels in the lane as in the sweep. Not mended
   yet: the strobe and DQ paths are still characterised with ideal edges,
   30 fF clock loads and wclk low. The strobe path deck of
   ``benches/strobe.py`` now drives slice B's DQS pads from slice A's own
   predrivers and drivers at the calibrated codes through packages and
   channel, into slice B's whole receive half, at a 10 ps step; the same
   deck gives the DQ delay behind the driver and channel. The line sweep
   still gives the per-code steps, moved onto the path deck's end-to-end
   delay at codes 0 and 127 with a correction linear in the code. The lane
   runs at 10 ps, the model samples at each slicer's aperture after its
   clock, and the strobe steps are timed from both driver inputs (entries
   below).

Logic
-----

PRBS checker over the clock period
   The bit-serial checker took 8.7 ns against the 5 ns word clock (ABC with
   the slow library at 1.08 V and 125 C, ideal clocks, no wires) because its
   8-bit loop was one chain. It predicts the byte in parallel, locks at a
   byte boundary after 16 correct predictions and registers its count:
   4.26 ns.

Word-error sum and eye choice over the clock period
   The word-error sum took 7.1 ns and the eye choice 6.2 ns in the same run.
   The compare is registered and the choice spread over three cycles.

Gate shut after the drivers were off
   The gate's closing was tied to the gate word, so gate word 4 or more shut
   the gate after the sender's drivers were off. The closing is fixed to the
   end of the strobe whatever the gate word.

Calibration phase too long for the model
   The 256-clock VREF wait fell inside the pull-down phase, which then held
   the bench resistor for about 6,400 word clocks. VREF settles before zq_en
   rises, and the phase takes 6,145.

Eye scan lost at 75 bits of latency
   A latency that carries across bursts put a seed restart inside the eye
   scan's checked stream. Eye-scan bursts continue the PRBS from burst to
   burst, lock and check bursts ask for the seed, and the lock needs the
   marker at the same bit in two bursts running. Before, the lock found 22
   bits instead of 74.

Stale word count in the first check burst
   The latency was written one word clock before the burst began, so every
   training ended with error 11. The count is taken one word clock into the
   burst.

First word of every burst lost
   The strobe path (2 to 4.5 ns at full speed, up to about 7 ns at half
   speed) is several UI longer than the data path, so the first strobe edge
   sampled past the first bits, and 21 of 24 user words arrived on the link
   bench. The sender now sends one strobed lead byte between the static
   preamble and the data, and the postamble moves a word clock later. All 24
   arrive at both speeds.

Zero lead byte in training bursts
   With 75 bits of extra latency the lead byte's zeros fell inside the eye
   scan's continuous PRBS, and training stopped with error 5. In PRBS bursts
   the lead byte carries the sequence, and seeded bursts start one byte
   before the seed.

Eye scan broken by the postamble at 75 bits of latency
   With 75 extra bits of receive latency on the model, slice B's VREF sweep
   found no passing code (error 6). The strobe reaches the slicers about
   4 UI after the data, so the last strobe edges of a burst sampled the first
   postamble byte, which was zero, and the pipeline carried those bits into
   the middle of the next burst's checked stream. The eye scan also judged
   each point on bits left from the previous one, so code 0 failed after
   code 127 and a partial eye looked whole. In PRBS bursts the first
   postamble byte now continues the sequence and the next lead byte repeats
   it, each eye-scan point is judged on its second burst, and the eye-scan
   time-out is 26,624 word clocks. Training at full speed takes about 2,240
   word clocks more (25,205 at typical). The link bench now applies its
   extra latency to the sampled bits, so it catches the first fault too.

Chance pass taken as the eye at the fast corner
   At fast the delay line spans about 1.26 UI, and training on the model ended
   with error 11 at delay code 36: inside the transition one code (36) passed
   its burst by chance, and the run scan took that run as the earliest whole
   eye, which wins over the transition rule. Slice A did the same at fast and
   at typical. In the delay sweeps, a run of passes shorter than six codes
   that touches neither end of the range now counts as failing. Training at
   fast lands at code 107 (the model's own burst scan puts the middle near
   106) and at typical at code 74, both with error 0.

Strobe path characterised without the channel
   The first lane trained on the model sampled 130 ps after the middle of
   the eye at the slicer input and made one error in 136 bits at typical.
   The strobe table drove slice B's DQS pads through the packages alone, so
   dqs_rx saw sharper edges than after the 15 cm line and the table read
   93 ps short from pad to gated strobe. The path deck now drives the pads
   through the channel, and the lane samples 32 ps late at typical.

Strobe pads undriven while the gate was open
   gate_en fell in the second postamble word, and the gate, which closes
   about 6.5 ns after gate_en, was still open 0.81 ns after the sender's
   drivers turned off (every burst of a model training run). gate_en now
   falls with the sender's dqs_en, so the gate closes between the last strobe
   edge and the drivers turning off.

Reset wait not covered by its case
   The logic bench's reset in the VREF sweep reached a clean start's codes
   with the wait after reset removed, because calibration's move to VREF code
   16 restarts the wait by itself. The model's ladder settles within the
   eight-clock reset (9.7 ns time constant at typical), so no slicer decision
   can show the wait. The case now asks for user words straight after the
   reset and holds their burst to the wait.

User bursts on a settling ladder
   Only the trainer and the eye scan waited for vref_ready, so a user burst
   asked for after a VREF jump started 4 word clocks after the code reached
   the slice, and one after a reset as soon as the preamplifier was awake.
   rx_burst now takes no burst while VREF settles. Training at typical and
   slow took the same word clocks, because every training burst already
   waited; at fast it took 257 more (next entry).

VREF and delay codes thrown back after the eye scan
   The eye scan lowered its active output in the same word clock as done, one
   before the registers took the codes it found, so for one word clock the
   slice's VREF and delay codes went back to the registers' old ones (VREF 8
   after reset, delay 0). At fast, where VREF trains to 6, that was a VREF
   jump of two codes, and once user and training bursts waited for VREF the
   lock waited 257 word clocks more (28,798 against 28,541, training on the
   model at the lane's fast parameters). active now falls a word clock after
   done, and souva_top asserts that the slice's codes equal the registers'
   the word clock after the scan hands them over (two assertion errors at
   fast on the old eye scan, none on the new).

Reset run's assertion errors counted nowhere
   The runner parsed the ERROR lines of the reset run but added them to no
   figure, so a reset in which the logic or the model raised an assertion
   still passed. They are printed as ``reset_assertion_errors`` and judged by
   the row ``reset_assertions``.

Trainer's limits tied to the host's burst length
   Training used BURST_WORDS for its own bursts, and at 11, 12 and 15 words
   the eye scan ran past its fixed limit of 26,624 word clocks (error 8).
   Training bursts now have lengths of their own and the phase limits are
   computed from them, so the host's setting shapes user bursts alone.

Marker repeated in a long seeded burst
   The first version gave every training burst ten words. A seeded burst of
   160 bits sends the lock marker again 127 bits after the first, and with
   75 bits of extra latency the lock took the previous burst's repeat in two
   bursts running (latency 33 instead of 82, check errors, link testbench).
   Lock and check bursts stay at eight words, and only the eye scan's
   unseeded bursts have ten.

Training codes and error codes
------------------------------

Mixed codes after a failed lock
   The eye scan wrote VREF and delay to the registers when it ended, the
   trainer wrote the latency when the lock was found and calibration wrote
   the driver codes at its own end, and no later error put anything back.
   Slice B trained from its reset codes with every received bit inverted in
   the lock ended with error 9 holding pu 43, pd 55, VREF 7 and delay 56 with
   latency 0, and a check time-out left all five codes moved. The codes found
   now drive the slice port and the receive path from souva_top's held copies,
   and the registers take them together only on the trainer's commit, after
   a clean check or a calibration alone. zqcal writes only when both searches
   end in range. The logic bench's error cases find every code as it was at
   the start.

Retraining stuck at a VREF outside the eye
   The first delay sweep ran at the VREF that the register held. From VREF
   codes 0, 13, 16 and 31 a trained slice B ended every retraining with
   error 5 after 10,741 to 11,921 word clocks, and kept the code, so the next
   retraining failed the same way. The first sweep now runs at code 8, the
   reset value, and the same four starts train to VREF 7, delay 55 to 57 and
   latency 4 (case retrain_vref).

Logic through the OpenROAD flow
-------------------------------

Every flip-flop's reset pin tied off
   The logic reset synchronously, and the kit's only flip-flop
   (sg13g2_dfrbpq) has a reset pin, so the flow tied every pin off with a
   tie cell of its own: 966 tie cells among 9,115 cells and 1,001
   flip-flops (the flow on the logic of 656a163). The flip-flops are now
   reset asynchronously through a reset synchroniser in each clock domain,
   and the flow puts in 168 tie cells among 7,450 cells. The 165
   flip-flops without a reset (the eye scan's pass store, the FIFO's bytes
   and the VREF monitor's last code) still tie their pins off.

Reset and clear in one condition refused
   The synthesis frontend refused ``if (rst || restart)`` in a block
   sensitive to ``posedge rst`` ("condition cannot be matched to any signal
   from the event list"). The synchronous clear on restart is a branch of
   its own after the reset.

Half-speed delay code moved by the reset release
   The first testbench for the synchroniser held rst for eight word clocks
   and then waited for the release, so the logic left reset two word clocks
   later than before, and training on the model at half speed placed the
   delay at code 85 instead of 84. The logic before the change does the same
   when its reset is held two word clocks longer, so it is the training's
   phase against the bench that moves the code. The bench now lowers rst two
   word clocks earlier, the logic leaves reset on the same edge as before,
   and every code and word-clock count is as before at both speeds.

Setup missed on a burst's word count
   The first routed run of the logic with its own resets missed setup by
   0.03 ns at slow, on the path from the transmitter's state through the
   acceptance of a burst and its word count to the words that the burst
   expects (rx_burst). The word count now follows the burst's registered
   kind, and the words expected are taken a word clock into the burst.
   With a burst's start clearing only what the burst reads before writing
   it, setup at slow is +0.297 ns, now in the eye scan's run scan.

Flow stopped under the test command's parallel make
   In the clean-clone CI run of aab585f the flow stopped at its first step
   with "No rule to make target ... 2_1_floorplan.sdc", because
   ``make -j2 unit signoff`` passed its job slots through MAKEFLAGS to the
   flow's own make, whose steps must run in order. The flow ran to the end
   under ``signoff sim`` by hand, which no make calls. ``flow/flow.py`` now
   gives the flow's make an environment without MAKEFLAGS, MFLAGS,
   MAKELEVEL and MAKEOVERRIDES, and under ``make -j2`` the flow then passed
   its synthesis and reached placement in a hand run stopped after a minute.

Model
-----

Byte taken on the word-clock edge
   The first serialiser model read txd on the word-clock edge, so a byte left
   a word later than the transistor serialiser sends it. The byte is taken
   0.4 ns after the edge.

Last byte of a burst lost
   rx_div's reset hold was first timed from gate_en falling, and the model
   received 7 of 8 bytes. The hold counts from the gate closing, as in
   dqs_gate.

Step tables misaligned
   The step tables start 200 ps before the driver's edge, and the model took
   them from the edge. The tables carry their lead time, t0.

Model too slow
   30,000 word clocks took 122 s of Icarus. Static functions, one pad
   evaluation a decision, one Newton step a strobe edge and step tails cut
   below 0.2 mV bring it to 26 s.

$isunknown in Icarus 13
   It returns 1 for known vectors. The model tests for unknown bits with a
   reduction XOR.

Strobe path
-----------

Strobe rise and fall apart after the line's halves alternated
   With the units alternating between the line's halves, the strobe's rise
   and fall delays from the pads to clk_r stayed up to 85 ps apart (slow,
   full band, code 127) against 20 ps. The gate's output stage, which rises
   through two PMOS in series and falls through one NMOS, was the first
   suspect. With every stage node of the strobe path deck logged, the split
   at slow, full band, is as follows (rise minus fall, ps, mean of periods
   3 to 5, schematic).

   ================================================  ======  ========
   Stage                                             code 0  code 127
   ================================================  ======  ========
   pads to dqs_rx output                                0.5       0.5
   dqs_gate                                             2.2       2.3
   gated strobe to s1 (first loaded stage of dly)      21.1      27.4
   s1 to s15 (idle-high nodes, PMOS-switched units)    38.9      69.6
   s15 to s17 (two unloaded stages)                    -3.0      -5.7
   s17 to s32 (idle-low nodes, NMOS-switched units)   -15.6     -19.6
   s32 to clk_r                                         4.6       9.6
   pads to clk_r                                       48.7      84.1
   ================================================  ======  ========

   The gated strobe itself is within 2.7 ps, and the 21 to 27 ps after it
   belong to dly's first loaded stage. An output stage with equal stacks
   (dqsb and enq in series, 2.5 um each, below the PMOS pair, with the enqb
   pull-down kept) moved the gated strobe to 17 ps apart and left the stage
   to s1 at 24 ps. Pads to clk_r went from 48.7 to 65.8 ps at code 0 (slow),
   from 30.4 to 41.4 and 17.4 to 28.8 ps at typical, and from 33.5 and 23.8
   to 40.4 and 30.7 ps at fast (codes 0 and 127). At slow, code 127, the
   first strobe pulse of the block died between s15 and s32, and periods 4
   and 5 read 141.6 ps against 91.3 ps before. The gate's output stage is
   kept as it was.

   The cause is in the line. Each pair of stages in the idle-high half adds
   5.5 ps at code 0 and 9 to 12 ps at code 127 (slow), and each pair in the
   idle-low half only -1.5 and -1 ps, so the halves do not cancel. A wider
   NMOS on the eight idle-high loaded stages pulls the full band in, but the
   half band moves down by more than four times as much at code 127, as its
   code slope has the opposite sign (pads to clk_r, ps, path deck).

   ==============================  ==============  ==============  ==============
   NMOS of s1 to s15 drivers       full, slow      full, typical   half, slow
                                   code 0 / 127    code 0 / 127    code 0 / 127
   ==============================  ==============  ==============  ==============
   1.12 um (as built)              48.7 / 84.1     30.4 / 17.4     51.4 / 3.4
   1.16 um                         18.5 / -38.9    10.9 / -23.4    5.2 / -161.8
   1.25 um                         -42 / edges     -28.9 / -106.5  not run
                                   lost
   ==============================  ==============  ==============  ==============

   No single width holds both bands within 20 ps, and the line is unchanged.
   The code-dependent part differs between the bands and the corners
   (+35 ps from code 0 to 127 in the full band and -48 ps in the half band
   at slow, -13 ps in the full band at typical), so a fix must balance the
   unit and twin switches of the two halves themselves.

VREF ladder
-----------

VREF ripple under data
   With 200 mV of PRBS7 at 1.6 Gb/s on slice B's pad and the ladder at
   code 8, VREF at the preamplifier moved 9.6, 12.0 and 14.3 mV peak to peak
   at slow, typical and fast (8.8 mV at slow between samples at the bit
   centres), against 2 mV (``benches/blocks/vref_ripple.cir``). The gate
   charge of the 80 um input pair changes each time the pad crosses VREF, and
   the 1.8 pF decoupling turned it into a step of about 7 mV at slow that
   followed the data and decayed with the ladder's time constant. A lower
   ladder resistance alone leaves that step as it is. With the ladder
   segments, the tap switches and the decoupling all eight times stronger
   (14.7 pF) the fast corner gave 2.02 mV. At ten times (40 um rhigh
   segments, 20 um switches, four 55 um cmim, 18 pF) it gives 1.06, 1.34 and
   1.63 mV, and the time constant stays at 9.7 ns at typical and 12.3 ns at
   slow. The ladder now draws 0.33 mA from VDDQ instead of 32 uA, about
   0.15 pJ a bit more for both slices at 1.6 Gb/s. The preamplifier's wake
   fell from 23.1 to 4.7 ns at typical and from 25.8 to 5.4 ns at slow,
   because its tail no longer kicks VREF far. A buffer was not tried, as it
   would need the same capacitance against a kick at the bit rate and would
   add an offset of its own.

Strobe fall step timed from the wrong driver input
   The step deck times both strobe steps from dqs_t's own driver input,
   whose inverter falls 16.5 ps later than it rises, while the pair crosses
   zero half way between the crossings of its two inputs. The model's strobe
   therefore falls 19.7 ps early against its rises at slice B's pads, where
   the transistor lane's falls come 2.4 ps late. With the strobe table's
   24.1 ps of rise against fall at the trained code, the model's two slicer
   clocks lie 43.8 ps apart against 0.7 ps in the lane (typical, lane deck
   at a 10 ps step). Training centres the two slicers as a pair, so the
   model places its rise slicer 21.5 ps late and its fall slicer 22.3 ps
   early in its own eye. Each strobe step is now timed from the mean of
   the two inputs' crossings, and dqs_skew from the mean of ser_dqs and
   ser_dqsb (``benches/steps.py``, ``benches/blocks.py``).

Slicer aperture left out
   The model decides on the pad where the slicer clock crosses vdd/2, but
   a StrongARM decides on its input later: a full-swing data edge at the
   preamplifier's output still flips the rise slicer's decision when it
   crosses zero 54 to 60 ps after clk_r rises, and the fall slicer's 62 to
   65 ps after clk_r falls (receiver netlist with 100 ps pad edges, typical,
   5 ps steps of the edge). The lane bench times the clock, so its trained
   sampling point reads that much earlier than the instant the slicers
   decide. The receiver bench now measures each slicer's aperture at the
   corner (``benches/receiver.py``, full-swing edges in 5 ps steps after
   each clock): 58.6 and 64.0 ps at typical, 74.3 and 81.6 ps at slow and
   47.4 and 52.7 ps at fast for the rise and fall slicer (aperture deck run
   alone at each corner). The model's strobe table adds it to the clock
   table, and the lane times its sampling points at the clock plus the
   aperture.

Decision instant still late at slow and fast
   With the lane-driven table, the clkbuf fix, the strobe steps from both
   inputs and the apertures, the lane's decision instants lie 11.3 / -4.2 ps
   (typical), 29.0 / -2.3 ps (slow) and 44.8 / 21.2 ps (fast) from the
   middle of the eye at the slicer input, rise / fall slicer, against 20 ps
   (CI run of 728cf26, schematic). Split term by term on the lane waveforms
   and the training's pass map: at fast the eye scan finds no whole eye in
   the line's 790 ps (1.26 UI), estimates a UI of 115 codes where the table
   gives 101, and lands 7 codes (43 ps) late, and the strobe leads the data
   at slice B's pads by 16 ps more in the lane than in the model. At slow the
   model's DQ delay, from isolated edges at VREF code 8, is 15 ps longer
   than the lane's eye-middle shift on PRBS at the trained code, and the
   strobe's 38.5 ps of rise against fall puts the two slicers 20 ps either
   side of one code.

   Second attempt. With one transition and no whole eye in range, the eye
   scan now bounds the UI by 108 codes, the most that the line's shortest
   span (1.18 UI in the half band at fast) allows, instead of the whole
   range, and trains to code 93 at fast instead of 98. The model's DQ delay
   now comes from PRBS7 edges in the path deck (next entry). Hand runs of the
   lane at three corners on commit 1169f05 (schematic) give 21.6 / 6.2 ps
   (typical, code 58), 13.4 / -18.1 ps (slow, code 14) and 16.5 / -8.3 ps
   (fast, code 93), rise / fall slicer, so slow and fast now meet 20 ps and
   typical misses it. At typical the model's pass region runs from code 37
   to 79 and the scan takes 58, one code later than the first attempt's 57,
   which gave 11.3 / -4.2 ps on the same transistors. The lane's strobe
   against the table at slow is now -4.68 ps, inside 5 ps.

   The scan's pass region is not the model's own eye. With the model's
   strobe crossings printed (a probe copy of the model, not committed, at the
   typical parameters of the hand run of 1169f05), the
   model's decisions on 1,016 bits of the lane's PRBS7 pass from code 36 to
   77 with the lane's neighbours and from 35 to 77 with the training's, where
   the scan passes 37 to 79. Each scan point is judged on one burst of eight
   words (at least 96 bits compared), and the neighbours' PRBS7 meets each
   burst at another phase, so the crosstalk at an edge differs from point to
   point; the neighbours' seeds alone moved the probe's first passing code by
   one. Why the scan's edges lie one and two codes later was not found. A
   trial that judged two bursts a point ran past the eye scan's limit of
   26,624 word clocks at all three corners (error 8), so the trainer's phase
   limits must follow the burst count before the scan can judge more bits.

   Third attempt. Training bursts now have lengths of their own, and the
   trainer's phase limits follow from them. An eye-scan burst is ten words,
   so each point is judged on at least 128 bits, a whole PRBS7 period. Lock
   and check bursts stay at eight words, because they restart at the seed and
   a longer one repeats the marker 127 bits on (the 75-bit latency case of
   the link testbench locked at 33 bits instead of 82 with ten). At typical
   the scan's pass region becomes 36 to 78 and training takes code 57.
   Longer bursts change no more: 12 and 15 words give 37 to 78 (probe runs
   on the model at the lane's typical parameters). Hand runs of the lane on
   commit c9ad89b (schematic, 132 / 133 / 131 bits, no errors) give
   11.3 / -4.2 ps (typical, code 57), 13.4 / -18.1 ps (slow, code 14) and
   4.4 / -20.8 ps (fast, code 91), rise / fall slicer. Typical now meets
   20 ps and fast misses it by 0.8 ps. At fast codes 126 and 127 now show
   two errors in 144 bits, so the pass region (58 to 125) is a whole eye and
   its middle, 91.5, is taken as 91, where the transistors' middle lies near
   92.3.

   The row is out of reach with one delay code for both slicers. The strobe
   path's rise and fall delays differ by 18, 37 and 21 ps at the trained
   codes (typical, slow, fast), so the slicers' instants lie 15, 32 and
   25 ps apart in the lane, and a shared code can at best put each 8, 16 and
   13 ps from its eye's middle. That leaves 12, 4 and 7 ps for the code
   step (10, 15 and 6 ps) and the model's error (within 0.8 codes at every
   corner). The cure is a trimmed duty-cycle correction in the strobe path
   or a delay code for each slicer, which the strobe rise and fall rows need
   as well.

DQ delay from isolated edges
   The model's DQ delay from the pad to the slicer input came from one rising
   and one falling edge after each strobe burst, at VREF code 8, and read
   98.6 / 83.8 ps (typical), 108.1 / 128.6 ps (slow) and 71.8 / 69.7 ps (fast)
   (blocks benches of the CI run of 728cf26) where the lane's eye middle
   moves by 86.3, 102.5 and 68.8 ps on PRBS at the trained VREF (lane runs
   of commit 5ceaf74, which has the same circuits). All figures of this entry
   are schematic. Per edge, the lane's PRBS delays spread widely (93 to 158 ps
   for falling edges at slow), and the middle of each direction's spread
   depends on which edges set its ends: with quiet neighbours the path deck
   puts the falling edges' middle 18 ps later than the lane with switching
   ones. The middle of all edges together does not: the path deck now sends
   the lane's PRBS7 on DQ at VREF code 7, and the shift of the middle of
   every edge's crossings from the pad to the slicer input, 85.6, 100.8 and
   68.8 ps at typical, slow and fast (hand runs of the band-0 path deck on
   commit 1169f05), serves both edges. It costs 3 % more CPU time in that deck.

Lane time step too coarse for the strobe
   At the lane's 25 ps step the strobe path deck at code 65 (typical) moved
   by more than 5 ps from one strobe period to the next, and at 15 ps it
   read 2.3 ps longer than at 5 ps. The lane now runs at 10 ps, which cost
   36 % more CPU time than 25 ps on the same deck (1,255 against 925 CPU
   seconds, typical). The table's path deck runs at 10 ps too: it reads
   within 1 ps of a 5 ps step at codes 0 and 127 (typical), and the blocks
   bench checks the table against one 5 ps path deck at the trained code.

Logic bench past its time-out in CI
   The logic bench takes about 9 CPU minutes, but its Icarus runs wait for
   simulator slots behind the lane-driven strobe decks, and in a full run on
   this machine it ended after 19 of its 20 minutes. On the CI machine it
   ran past them, so the logic rows had no figure and the logic fault could
   catch nothing. The logic bench now has 60 minutes, and the driver, duty
   cycle and VREF ripple benches (up to 9 of their 10 minutes in the same
   run) have 30.

Receiver front end layout
-------------------------

Load resistors tied to ground through the substrate
   The upper tie strip and the low ends of the preamplifier loads met the
   rest of vss only through the substrate. Magic joins every substrate tie,
   so the netlists matched, but the sign-off's LVS check reported that the
   load at (1.75, 53.9) reached the rest of its net only through the
   substrate. A Metal3 wire now runs from the lower tie strip's rail up to
   the loads' ground track.

Slicer resolve time doubled by wiring
   The first extraction resolved in 759 ps at slow against 376 ps on the
   schematic (``signoff sim signoff/rxfe.toml resolve``). Complementary nets
   ran side by side on vertical wires 0.3 um apart and on neighbouring
   tracks, which coupled dp to dn by 6.0 fF, x_p to x_n by 6.0 fF, q to q_b
   by 4.4 fF and pre_p to pre_n by 15.9 fF, and the slicer's PMOS row had a
   track of its own for each of its ten nets. Nets whose spans do not overlap
   now share a track (four in that row), complementary wires are at least
   1 um apart, and the rows moved 4.8 um closer, which gave 475 ps.
   Narrowing the Metal2 and Metal3 wires from 0.3 to 0.2 um gave 454 ps.

Short tracks below the Metal2 minimum area
   With 0.2 um tracks, a track between two points 0.2 um apart is 0.12 um2,
   under the 0.144 um2 of M2.d. Every track is now at least 0.8 um long.

Receiver offset bench
---------------------

Both slicers' threshold loops run at once
   The first decision loops moved the pin towards each slicer's threshold on
   levels that alternated between the rise and the fall slicer's decisions.
   The preamplifier keeps about 15 % of the level of half a period earlier,
   so each measured threshold was pulled about 0.5 mV towards the other
   slicer's. The loops now share the coarse approach alone, and the pin
   then follows one slicer's loop at a time in 0.4 mV steps.

Strobe table and lane strobe moved by the drawn receiver
   With the extracted receiver, the strobe table at slow read 3.34 ps after
   the lane-driven path deck at a 5 ps step at the trained code 13, and the
   lane's strobe 6.70 ps before the table, against 1.99 and 4.68 ps with
   the schematic receiver (clean-clone CI run of e990d49). The clock lines
   to both slicers now carry their drawn wiring. Hand runs of the path deck
   on that run's slow netlists gave the cause: at its 10 ps step the deck
   read 1.7 to 2.0 ps later than at 5 ps at codes 0 and 13 (0.6 ps at 7 ps,
   for 1.32 times the CPU, and 0.7 ps with trtol=1, for 1.56 times), and the
   line sweep's steps between the ends added 1.2 ps at code 13. The full
   band's table is now anchored on the path deck at 5 ps, and the half band
   keeps 10 ps. At slow the table then reads 1.47 ps from the 5 ps deck and
   the lane 4.83 ps from the table (``signoff sim`` of the blocks and lane
   benches at slow, by hand).

The first strobe pulse
----------------------

First strobe pulse narrowed in the delay line
   At slow, full band and code 127, the first strobe pulse after a pause
   reaches clk_r about half as wide as the pulses that follow it. The
   table gives the widths in a hand run of the path deck of
   ``benches/strobe.py`` at that code, with the extracted receiver, slice
   A's calibrated codes at slow (pull-up 84, pull-down 94), a 5 ps step and
   every stage node of the line probed, whose first strobe edge reaches the
   predriver inputs 100.5 ns after the supplies start. The same deck with
   the table's 8 ns start stands beside it. Widths are taken between
   crossings of vdd/2 (of zero at the pads), and clk_f's is its low phase.

   ==================================  =============  =============  =============
   Probe                               first pulse,   first pulse,   third pulse,
                                       100 ns (ps)    8 ns (ps)      100 ns (ps)
   ==================================  =============  =============  =============
   DQS pads, differential              589.0          589.3          624.0
   gated strobe                        585.9          586.3          621.8
   s17, end of the idle-high half      460.4          461.1          530.1
   s32, last loaded stage              321.0          326.0          549.1
   clk_r high                          288.5          296.1          540.8
   clk_f low                           298.4          306.0          550.7
   ==================================  =============  =============  =============

   No node carries the pause into the first edges. Stage by stage, the
   first pulse's leading edge (falling at the idle-high nodes, rising at
   the idle-low ones) has the stage delays of the third pulse within 2 ps
   at every node, and the floating plates (band twins, band loads and the
   plate of unit 127) idle at the levels that they return to between
   strobe edges. The loss lies in the trailing edges. At slow and code 127
   a loaded node takes 290 to 350 ps from vdd/2 to within 2 % of its rail,
   so a narrower pulse leaves it further from the rail (the first pulse
   peaks at 1.117 V at s18 and 0.991 V at s32, the third at 1.128 to
   1.140 V). Its trailing edge then crosses vdd/2 early, and the next
   loaded stage receives a narrower pulse still. Against the third pulse,
   the first pulse's trailing edge comes 6.1, 9.2, 11.1, 13.8, 17.4, 22.9,
   31.6 and 36.0 ps earlier at the loaded nodes s18 to s32, and 0.6 to
   5.1 ps earlier at s1 to s15, where the pulse is still 455 to 556 ps
   wide. The idle-low half loses most because the pulse reaches it
   narrowest, not because its units differ.

   The pulse enters the line narrow. Through the driven-low preamble the
   channel settles to its full low level, so the first rising crossing at
   slice B's pads comes 19 ps late and the first falling one 16 ps early
   against the third pulse. The line turns those 35 ps into 252 ps at
   clk_r. A pause of 100 ns instead of 8 ns narrows the first pulse by
   0.3 ps at the pads and by 7.6 ps at clk_r. Two more hand runs of the
   8 ns deck move the source pulses at the predriver inputs.

   ==============================  ====================  ====================
   Source pulses                   gated strobe, first   clk_r high, first
                                   / third (ps)          / third (ps)
   ==============================  ====================  ====================
   as sent                         586.3 / 621.9         296.1 / 540.8
   first pulse 35 ps wider         623.5 / 622.0         512.7 / 541.4
   every pulse 35 ps narrower      548.6 / 581.1         222.6 / 324.3
   ==============================  ====================  ====================

   A first pulse of full width reaches clk_r within 29 ps of the third, and
   a strobe whose every pulse is 41 ps short at the gated strobe loses
   217 ps on each later pulse too. At code 127 and slow the line multiplies
   a change of pulse width about five times, with or without a pause. The
   remaining 29 ps (first falling edges 1 to 2 ps slower at each idle-high
   loaded node, and trailing edges 1 to 2 ps early in the idle-low half)
   has gone by the third pulse.

   The circuit is left as it is. The slicers' windows follow the strobe's
   pulse widths, and the line magnifies any error in them at long codes.
   Slicer clocks taken from edges of one polarity, as in the
   pseudo-differential line planned for after the specification (clk_r from
   the rising edges of one line, clk_f from those of the other), would make
   each window half a period less the lines' skew, whatever the widths, as
   long as every pulse passes. Stronger loaded stages would lower the gain
   but move every strobe table and the code step.

No row on the first pulse that samples data
   The first strobe pulse falls on the lead byte, so no data bit hangs on
   it, but nothing held the window of the first pulse that does sample
   data. The row ``first_pulse_margin`` now holds it at slow, from the path
   deck at the trained code, which idles and starts as the lane does. Its
   ck800, rx_en, tx_en, gate_en and gate code follow the lane's timeline,
   and its first strobe edge reaches the predriver inputs when the lane's
   serialiser sends the lead byte. DQ runs on the strobe's bit grid, so the
   first bit after the lead byte starts eight UI after that edge at the
   predriver inputs, plus the DQ path to the slicer input (the middle of
   the spread of its crossings there). The edge that samples the bit is
   the first whose clk_r crossing plus its slicer's aperture falls inside
   it. A StrongARM here evaluates while its clock input is low, clk_f for
   the rise slicer and clk_r for the fall slicer, and its window runs from
   that input's falling crossing of vdd/2 to its next rising one. The
   resolve time is counted from the other clock's rising crossing, which
   comes 2 to 7 ps after the window opens at slow, so the margin reads that
   much high. The lane bench prints the edge (counted from 1 at the first rising edge, odd for
   the rise slicer) as ``first_pulse_edge``, its window, the window less
   ``rx_resolve_ps`` as ``first_pulse_margin_ps``, and the first rising
   edge's window as ``lead_pulse_window_ps``.

   =========  ====  ===============  ==========  ===========  ==========  ===========
   Corner     Code  Sampling edge    Window      Resolve      Margin      Lead window
                                     (ps)        (ps)         (ps)        (ps)
   =========  ====  ===============  ==========  ===========  ==========  ===========
   typical    56    5, rise slicer   605.2       330.3        274.9       575.9
   slow       13    4, fall slicer   672.0       469.0        203.0       549.7
   fast       89    6, fall slicer   649.9       242.3        407.6       576.5
   =========  ====  ===============  ==========  ===========  ==========  ===========

   The typical and fast figures come from hand runs of the deck on the
   codes of the clean-clone run of c7ef44d, and the slow ones from
   ``signoff sim signoff/souva.toml lane --corner slow``, which gave the
   same figures as the hand run. Against that clean-clone run's lane decks,
   at a 10 ps step, the deck's clk_r high and low phases agree within 6 ps
   on the first period and 7.1 ps on the next three at every corner. The
   pause moves the deck's settled delays at the trained code by at most
   0.22 ps, so ``strobe_table_error_ps`` at slow reads 1.68 ps against
   1.47 ps, and it lengthens the deck from 22 to 51 ns (261 to 296 against
   123 CPU seconds at slow), which still ends before the lane deck.

Idle
----

Idle asked for in the middle of a burst
   MODE bit 0 turned rx_en off on the next word clock, whatever the slice
   was doing. Asked of slice B 7 word clocks into a burst, it left 6 of 8
   words wrong and 96 unknown bytes at rclk in the model (logic bench case
   ``idle_burst`` run on the logic before the power module). The power
   module now waits until neither side of the slice has a transfer under
   way, so the slice enters idle after the postamble and all 8 words
   arrive.

Idle slice sending for its partner
   gearbox_tx knew nothing of idle, so an idle slice A sent a whole burst
   when slice B asked for one, with tx_en high on 42 of its idle word clocks
   (case ``idle_partner``). gearbox_tx now starts no burst in idle, and the
   idle slice raises quiet to its partner, which refuses a user request
   while it sees it.

Idle accepted during training
   Idle asked for in slice B's eye scan turned its receiver off for the rest
   of the training, which ended in the eye scan's time-out (error 8) after
   34,938 word clocks with 32 unknown bytes at rclk, and a training start in
   idle ran as well (case ``idle_training``). Both are now refused, with
   POWER bits 3 and 4, and MODE bit 0 reads 0 after a refused request.

Deserialiser bytes kept through idle
   The model kept deser4's bytes while the strobe was parked, but each latch
   is a clocked inverter without a keeper, so the transistors lose them in a
   long idle. The model now makes them unknown when rx_en falls, and leaves
   the first rclk edge after idle out of its unknown-byte check, because
   rx_fifo's write reset keeps that byte from being read. The model also
   woke only the preamplifier after idle, although rx_en switches dqs_rx as
   well. It now reads dqs_rx's own wake (``dqs_wake``) and reports and drops
   a strobe edge that reaches dqs_rx before it.
