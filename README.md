# Souva

Souva is one DQ bit and its DQS strobe of an LPDDR-style memory interface on
IHP SG13G2 (1.2 V core, 0.4 V VDDQ). It carries 1.6 Gb/s on one lane from a
16-bit word at 200 MHz to the pad and back to a word. The driver is a
double-terminated low-swing voltage-mode stage whose pull-up and pull-down
are segmented NMOS legs from VDDQ, with no series resistor, so width alone
sets the output impedance. The receiver is a PMOS-input preamplifier against
a ladder VREF with two StrongARM slicers, one on each strobe edge, each
followed by a 1:4 deserialiser. The strobe is gated inside its preamble and
delayed by a thermometer-coded switched-capacitor line.

Every analog block is a hand-written ngspice subcircuit on the kit's
sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh and cap_cmim. The training logic is
synthesisable SystemVerilog in `rtl/`. It calibrates each driver side against
a 50 ohm bench resistor through the slice's own receiver, scans the strobe
delay and VREF for the middle of the eye and locks the receive rotation. The
real-number model in `model/` stands for the analog slice at byte width. Its
parameters come from block simulations at the same corner, and the codes that
the logic finds on it are the ones the transistor lane runs at. The receiver
front end is drawn by a KLayout script on the kit's PCells and simulated from
its extracted layout. Half speed, idle with retained codes and the OpenROAD
flow are not built yet (see `signoff/pending`).

## Block diagram

```
 word[15:0] -> gearbox_tx (16:8, 200 MHz) -> ser8 (8:4, 4:2, DDR 2:1 on both ck800 edges) -> predrv -> drv
   -> pad -> package -> channel: 15 cm coupled microstrip, DQ between two switching neighbours,
      DQS_t and DQS_c on their own pair -> package -> pad -> odt + rxfe (preamp vs vref, slicer on
      DQS rise, slicer on DQS fall) -> deser4 x2 -> rxd[7:0], rclk -> rx_fifo -> gearbox_rx (rotation
      0 to 15 bits) -> word[15:0]
 DQS: ser8 DQS mux -> predrv -> drv (true and complement) -> ... -> dqs_rx -> dqs_gate -> dly
   -> clkbuf -> slicer clocks clk_r, clk_f, and rx_div (divide by 4, reset while the gate is shut)
 logic: regs, zqcal, eyescan, trainer, prbs_gen, prbs_check, rx_burst, vref_settle
```

A transfer starts two word clocks after the receiving slice asks for it. The
sender drives a static-low strobe preamble for one word clock, one strobed
lead byte, the data, one strobed flush byte and a driven-low postamble of two
word clocks. The lead and flush bytes give the strobe, whose path is several
UI longer than the data's, edges ahead of the first bit and behind the last.
The receiver raises gate_en two word clocks after its request, the gate opens
(7 + gate_delay) ck800 half cycles later, in the middle of the preamble, and
gate_en falls with the sender's dqs_en.

## Real-number model

The model (`model/souva_slice.sv`) carries the whole byte, DQ lines 0 to 7
and the DQS pair. Every line has a driver built from the measured legs at the
partner's codes, its own rising and falling step responses with the crosstalk
of the lines beside it, and a receiver with the measured DQ delay, offsets,
resolve and wake time and both slicers, clocked by the one strobe path. The
channel is measured as three coupled lines, so lines 1 to 6 take the middle
line's steps with the crosstalk of both neighbours, and lines 0 and 7 take
the same steps with the crosstalk of their one neighbour. The logic trains on
line 3, which is also the line compared with the transistor lane. The other
seven lines carry bench data, PRBS7 of their own seeds in the lane
testbench, and each line is evaluated only at its own slicers' decisions.

| Port | Width | Contents |
|---|---|---|
| txd | 8 | line 3's byte from the logic |
| lines_txd | 64 | the bench's bytes for the other lines, line i in bits 8i+7..8i |
| rxd | 8 | line 3's deserialised byte, at rclk |
| lines_rxd | 64 | every line's deserialised byte, line i in bits 8i+7..8i |
| link_out, link_in | 25 | to and from the partner slice: pd_code, pu_code, odt_en, drive, DQS and lines 7 to 0 |

The model's assertions report, for every line, a byte that is unknown while
tx_en is high or at an rclk edge, and a pad voltage that is not a number. They
also report partner codes that are unknown while the partner drives, codes
and control inputs that are unknown after reset, and a calibration phase that
runs past 6,208 word clocks. Calibration runs on line 3's pad, the one with
the bench resistor, and its codes drive every line.

## Results

The figures below come from the schematic (no block is drawn yet), from
`bash .ci/run` on a clean clone of commit 926c838 on 2026-12-21, whose
`signoff run signoff/souva.toml` runs each command bench once a corner. The
hand runs of the lane and blocks benches named below gave the same figures.

### Lane

At each corner the lane bench characterises the blocks, writes the model's
parameters, trains the logic on the model in Icarus, and then sends 128 bits
of PRBS7 on DQ with PRBS7 neighbours of other seeds, through pads, packages
and the channel, to slice B's receive half at the codes that the logic found.
The neighbours are bench sources behind 50 ohm, the driver's calibrated
impedance, with the 20 to 80 % edges of slice A's own pad, switching at the
victim's pad edges. The lane runs at a 10 ps time step.
Every byte that slice B deserialises is compared with the bits sent at the
latency that the logic locked on the model, so that a bit slip between the
model and the transistors counts as errors. About 130 bits at a corner prove
no error rate: they show a working lane.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 bits compared | 132 | 133 | 131 | at least 127 |
| PRBS7 errors | 0 | 0 | 0 | 0 |
| eye height at slice B's pad, middle of the eye width (mV) | 135.8 | 137.9 | 135.4 | at least 60 |
| eye width at slice B's pad (UI) | 0.719 | 0.656 | 0.781 | at least 0.5 |
| latency locked on the model / the transistors' best offset from it (bits) | 4 / 0 | 3 / 0 | 5 / 0 | |
| model eye height / width against the lane (%) | 0.93 / 0.00 | 1.13 / 4.76 | 1.49 / 8.00 | at most 20 |
| energy, both slices' supplies, data words (pJ/bit) | 4.30 | 3.56 | 5.17 | at most 14 (typical) |
| trained decision instant after the middle of the eye at the slicer input, rise / fall slicer (ps) | 11.3 / -4.2 | 13.4 / -18.1 | 4.4 / -20.8 | 20 either way (project), not met at fast |
| lane's strobe, DQS pads to clk_r, against the model's table at the trained code, rise / fall (ps) | -0.17 / -0.18 | -4.68 / -3.78 | 1.18 / 0.36 | 5 either way (project) |
| word-clock skew between slices after reset (ps) | 0.00 | 0.00 | 0.00 | |

The eye is measured at slice B's DQ pad against the trained VREF over every
bit but the first and last four, and its height is taken at the middle of its
width, where a centred strobe samples. The model's eye is simulated in Icarus
on the same bit patterns. The energy is drawn from the vdd and vddq sources of
slice A and slice B over the data words; the neighbours' sources are left
out. A slicer's decision instant is its clock edge plus its aperture, the
time after the edge at which a data edge at its input still sets the
decision (table below).

The eye scan judges each delay code on an unseeded burst of ten words, at
least 128 bits and so a whole PRBS7 period, and places the middle of the
codes that pass. The two slicers share one delay code, and the strobe path's
rise and fall delays differ by 18, 37 and 21 ps at the trained codes
(typical, slow, fast), so even a perfectly placed code leaves each slicer 8,
16 and 13 ps from the middle of its own eye. The code step (10, 15 and 6 ps)
and the model's error (within 0.8 codes) take the rest, and at fast the
fall slicer decides 20.8 ps early (`doc/failures.rst`, third attempt).

The plots below come from `benches/lane.py --plot` run by hand at each corner
on commit c9ad89b (schematic), whose lane figures equal the CI run's.

![typical eye](doc/eye_typical.png)
![slow eye](doc/eye_slow.png)
![fast eye](doc/eye_fast.png)

### Codes found by the logic on the model

Slice A calibrates its driver alone (MODE bit 2), as the lane sends from A to
B; slice B then trains in full: VREF wait, calibration, eye scan, word lock
and the final PRBS check. The word clocks count slice B's training.

| Code | typical | slow | fast |
|---|---|---|---|
| pu_code / pd_code | 43 / 54 | 83 / 94 | 21 / 33 |
| vref_code | 7 | 7 | 6 |
| dly_units (thermometer count) | 57 | 14 | 91 |
| receive latency locked (bits) | 4 | 3 | 5 |
| gate word / gate_delay (logic constants) | 2 / 3 | 2 / 3 | 2 / 3 |
| training (word clocks) | 27,509 | 27,941 | 28,541 |

### Blocks

From the blocks bench (`benches/blocks.py`) at each corner, schematic. The
strobe table comes from the lane-driven path deck of `benches/strobe.py`:
slice A's own predrivers and drivers at the calibrated codes drive slice B's
DQS pads through packages and channel, into slice B's whole receive half,
so that clkbuf drives both slicers, rx_div and both deser4 with their
wires. The line sweep gives the per-code steps, moved onto the path deck's
end-to-end delay at codes 0 and 127. The same deck sends the lane's PRBS7
on DQ at VREF code 7, and the DQ path is the shift of the middle of its
edges' crossings from the pad to the slicer input, which places the eye's
middle. The delay-line rows cover all 128 codes of both bands.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| pull-up / pull-down at VDDQ/2, codes from the model (ohm) | 50.38 / 50.37 | 49.81 / 49.99 | 50.54 / 50.80 | 44 to 56 |
| DQS delay steps that add no delay | 0 | 0 | 0 | 0 |
| full band: largest step / range (ps) | 11.7 / 1273 | 19.3 / 2010 | 7.9 / 789 | at most 20 / at least 700 |
| half band: largest step / range (ps) | 21.7 / 2401 | 35.9 / 3880 | 13.5 / 1477 | at most 40 / at least 1400 |
| strobe rise against fall, worst code, full / half band (ps) | 30.4 / 43.0 | 83.6 / 51.8 | 32.6 / 47.4 | 20 (project), not met |
| table against the 5 ps path deck at the trained code, rise / fall (ps) | -1.14 / -0.93 | 1.59 / 1.99 | 0.64 / 0.77 | 3 either way (project) |
| slicer aperture, rise / fall slicer (ps) | 56.9 / 63.5 | 71.7 / 81.7 | 47.8 / 52.2 | |
| slicer resolve, 20 mV either side of VREF (ps) | 284 | 390 | 211 | at most 625 (500 project) |
| gate opening after the preamble window's start / before the first strobe edge, full speed (ps) | 1027 / 1105 | 835 / 1206 | 1157 / 1041 | at least 600 (project) |
| the same at half speed (ps) | 2236 / 2396 | 2029 / 2514 | 2376 / 2322 | at least 600 (project) |
| rx_rst release after the longest strobe path, full / half speed (ps) | 3712 / 9562 | 1893 / 6779 | 4876 / 11350 | at least 0 (project) |
| slowest slicer decision to the deser4 edge (ps) | 338 | 234 | 407 | at least 100 (project) |
| DQ pin (fF) / DQ path, pad to slicer input behind the driver and channel, middle of the PRBS7 edges (ps) | 447 / 85.9 | 451 / 100.8 | 447 / 68.5 | |
| model parameters against the committed typical set: timing entries (ps) / driver entries (%) / other arrays (%) | 0.00 / 0.00 / 0.00 | | | at most 10 / 5 / 5 (project) |
| training on the model, full / half speed (word clocks) | 27,509 / 27,509 | 27,941 / 27,941 | 28,541 / 28,541 | at most 50,000 |

The driver bench (`benches/driver.py`) runs the leg sweep and code search at
every corner with each supply at both ends and both temperature ends. The
least code range left beyond the 50 ohm codes is 11.8 % (ss, -40 C, VDD
1.14 V, VDDQ 0.42 V) against the project's 10 %, and the largest code step at
the fast corner is under 2 % of 50 ohm.

At each corner's own supplies the driver bench also builds the model's driver
from the fresh leg tables and runs the logic's calibration alone (MODE bit 2)
on the model in Icarus (`tb/zq_tb.sv`). The model's other parameters are the
committed typical set, with VREF's step scaled to the corner's VDDQ because
the ladder divides VDDQ. The impedances are read from the leg tables at
VDDQ/2 at the codes that the logic found, so these figures come from the
model on schematic leg tables. They were printed by `signoff sim
signoff/souva.toml driver --corner X`, run by hand at each corner on commit
d19c551.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| codes calibrated on the model, pull-up / pull-down | 43 / 54 | 83 / 94 | 21 / 33 | |
| model's pull-up / pull-down at VDDQ/2 at those codes (ohm) | 50.38 / 50.37 | 49.81 / 49.99 | 50.54 / 50.80 | 44 to 56 (project) |
| code steps of the model's summed legs that do not lower the impedance, worse side | 0 | 0 | 0 | 0 (project) |

With `fault_circuit_model` applied to a copy of the same commit, the runs
give one such step at every corner, the pull-up's from code 63 to code 64
(40.2 to 55.6 ohm at typical), while calibration on the faulted model still
reaches 49.4 to 50.8 ohm (the same command on the faulted copy at each
corner).

The channel is described in `doc/channel.rst` (3.27 dB at 800 MHz over 15 cm
of coupled microstrip, -19.9 % far-end crosstalk), and the crossed corners in
`doc/corners.rst`.

![channel loss](doc/channel_loss.png)

### Logic

The logic bench (`tb/logic_tb.sv`, `python3 benches/icarus.py logic`) runs
two slices of logic on two model slices at the committed typical parameters.
The training case runs first and prints the codes it found; latency_75,
prbs_errors, gate_parity, divider_states and byte_lines load those codes
through the registers instead of training the lane again, and latency_75 and
prbs_errors then train slice B once more for what they check. The checks
passed are those of the CI run named under Results, with 0 failures in 11
cases.

| Case | What it checks | Checks passed |
|---|---|---|
| training | slice A calibrates alone, then both slices train at full speed to error-free whole words, words both ways, user words after a VREF jump held back for the VREF wait, sampling point near the middle of the eye, trained VREF within one code of the middle of the codes that pass | 15 of 15 |
| burst_lengths | slice B trains at BURST_WORDS 2 and then 15, each followed by error-free user words in bursts of that length, while training bursts keep their own lengths | 8 of 8 |
| zq_open | an open bench resistor ends calibration in its time-out and error code, the previous codes kept | 6 of 6 |
| calibrate_only | a training start with MODE bit 2 set calibrates the driver alone, within one code of the training case's, and keeps the receiver's codes | 7 of 7 |
| latency_75 | 75 bits of extra receive latency give whole words | 4 of 4 |
| reset_vref | user words asked for straight after a reset in the middle of the VREF sweep are held back for the VREF wait, and calibration then reaches a clean start's codes | 5 of 5 |
| prbs_errors | seven flipped bits are counted exactly | 3 of 3 |
| registers | register write, read and override reach the slice ports | 27 of 27 |
| gate_parity | gate openings on odd and even word-clock counts give whole words | 8 of 8 |
| divider_states | two slices whose dividers start apart divide in phase after one reset | 3 of 3 |
| byte_lines | in four user bursts from A to B, every bit that slice B receives on lines 0 to 2 and 4 to 7 after a burst's first byte is the PRBS7 that slice A sent on that line, at one offset for all seven lines | 13 of 13 |
| reset | no output of either logic top is unknown from one word clock into reset through a user transfer after it; the run's assertion errors are counted apart (row reset_assertions, 0) | 1 of 1 |

The logic bench's Icarus CPU time was measured with the trees of c9ad89b and
of the byte-wide model run side by side on one machine, together with a third
tree that has the byte-wide model but the lane testbench's earlier generator
of the neighbour lines. They took 270.3, 264.8 and 337.0 CPU seconds, so the
byte-wide tree takes 0.98 times the time of c9ad89b. The model alone costs
1.25 times as much, and the testbench now takes each neighbour's byte from one
stored period of its PRBS7 instead of stepping the register bit by bit, which
saves about the same. Training on the model gives the same codes and word
clocks as at c9ad89b (pu 43, pd 54, VREF 7, delay 57, latency 4, 27,509 word
clocks at full and at half speed), and every case but byte_lines prints the
same lines.

Training bursts have lengths of their own. The eye scan's are ten words, so
that each delay code is judged on a whole PRBS7 period, and the lock's and
the check's are eight, because they restart at the seed and a longer burst
repeats the lock marker. BURST_WORDS (2 to 15, 8 after reset) sets the length
of user bursts only, and the trainer's phase limits follow from the training
bursts.

A reset run in Icarus counts the outputs of the logic top that are unknown
after reset, and the assertion errors of the logic and the model in that run.
The logic synthesises with Yosys (`make synth`, about 5,250 cells).

### Rows judged in CI

Every row of `signoff/souva.toml` and its locked limits, as the sign-off run
of commit 926c838 on a clean clone printed it (its own table, worst figure
over the corners, schematic). The spec check passed 44 of 55 rows, every row
that is not met stands in `signoff/pending`, and the faults
`fault_circuit_model` and `fault_logic` were caught (2 of 2). The run's last
line was:

```
SIGNOFF OPEN souva (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s, every data-path block in transistors, typical corner | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| PRBS7 bits compared at 1.6 Gb/s, typical corner | at least 127 | 132 | bits | typical | 132 | 132 | met on the schematic |
| PRBS7 errors at 1.6 Gb/s, every data-path block in transistors | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| PRBS7 bits compared at 1.6 Gb/s | at least 127 | 131 | bits | fast | 131 | 133 | met on the schematic |
| PRBS7 errors at 0.8 Gb/s, every data-path block in transistors | at most 0 |  | bits |  |  |  | not measured |
| PRBS7 bits compared at 0.8 Gb/s | at least 127 |  | bits |  |  |  | not measured |
| eye height at the receiver pad, neighbours switching | at least 60 | 135.39 | mV | fast | 135.39 | 137.87 | met on the schematic |
| eye width at the receiver pad, neighbours switching | at least 0.5 | 0.656 | UI | slow | 0.656 | 0.781 | met on the schematic |
| energy of all blocks with their clock buffers, bench aggressors excluded | at most 14 | 4.304 | pJ/bit | typical | 4.304 | 4.304 | met on the schematic |
| model eye height against the transistor lane | at most 20 | 1.49 | % | fast | 0.93 | 1.49 | met on the schematic |
| model eye width against the transistor lane | at most 20 | 8 | % | fast | 0 | 8 | met on the schematic |
| pull-up impedance at VDDQ/2 after calibration | at least 44, at most 56 | 50.54 | ohm | fast | 49.81 | 50.54 | met on the schematic |
| pull-down impedance at VDDQ/2 after calibration | at least 44, at most 56 | 50.8 | ohm | fast | 49.99 | 50.8 | met on the schematic |
| DQS delay code steps that do not add delay, both bands | at most 0 | 0 | steps | typical | 0 | 0 | met on the schematic |
| largest DQS delay step, full-speed band | at most 20 | 19.32 | ps | slow | 7.92 | 19.32 | met on the schematic |
| DQS delay range, full-speed band | at least 700 | 789.4 | ps | fast | 789.4 | 2009.7 | met on the schematic |
| largest DQS delay step, half-speed band | at most 40 | 35.93 | ps | slow | 13.47 | 35.93 | met on the schematic |
| DQS delay range, half-speed band | at least 1400 | 1477.4 | ps | fast | 1477.4 | 3879.7 | met on the schematic |
| both slicers resolve 20 mV either side of VREF, from the strobe edge | at most 625 | 389.7 | ps | slow | 210.8 | 389.7 | met on the schematic |
| receiver offset after VREF training, worse slicer | at most 20 |  | mV |  |  |  | not measured |
| training at 1.6 Gb/s, on the model | at most 50000 | 28541 | word clocks | fast | 27509 | 28541 | met on the schematic |
| training at 0.8 Gb/s, on the model | at most 50000 | 28541 | word clocks | fast | 27509 | 28541 | met on the schematic |
| idle exit to the first correct word, worse speed, on the model | at most 32 |  | word clocks |  |  |  | not measured |
| trained codes changed by idle entry and exit, on the model | at most 0 |  | codes |  |  |  | not measured |
| estimated eye width at 1e-12 with 5 ps rms random jitter, on the model | at least 0.3 |  | UI |  |  |  | not measured (stretch) |
| failed checks of the logic bench closed around the model | at most 0 | 0 | checks | typical | 0 | 0 | met |
| logic bench cases run to the end | at least 6 | 11 | cases | typical | 11 | 11 | met |
| logic outputs unknown after reset in Icarus | at most 0 | 0 | outputs | typical | 0 | 0 | met |
| worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| router violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| largest difference of any timing entry (strobe and gate tables, DQ delay, launch, resolve) between the model's fresh parameters and the committed typical set | at most 10 | 0 | ps | typical | 0 | 0 | met on the schematic |
| largest difference of a driver table entry from the committed typical set, in percent of that entry (1 nA at least) | at most 5 | 0 | % | typical | 0 | 0 | met on the schematic |
| assertion errors of the logic and the model in the reset run in Icarus | at most 0 | 0 | errors | typical | 0 | 0 | met |
| largest difference of the model's other fresh parameters (step responses, receiver levels) from the committed typical set, in percent of each array's largest entry | at most 5 | 0 | % | typical | 0 | 0 | met on the schematic |
| gate opening after the start of the last two strobe periods before the first strobe edge, full speed, at the logic's gate constant | at least 600 | 835.4 | ps | slow | 835.4 | 1156.5 | met on the schematic |
| gate opening before the first strobe edge, full speed, at the logic's gate constant | at least 600 | 1040.6 | ps | fast | 1040.6 | 1206.2 | met on the schematic |
| gate opening after the start of the last two strobe periods before the first strobe edge, half speed, at the logic's gate constant | at least 600 | 2028.8 | ps | slow | 2028.8 | 2375.9 | met on the schematic |
| gate opening before the first strobe edge, half speed, at the logic's gate constant | at least 600 | 2322.2 | ps | fast | 2322.2 | 2513.7 | met on the schematic |
| strobe rise and fall delays from the pad to the slicer clock apart, worst code, full-speed band | at most 20 | 83.6 | ps | slow | 30.4 | 83.6 | missed on the schematic |
| strobe rise and fall delays from the pad to the slicer clock apart, worst code, half-speed band | at most 20 | 51.8 | ps | slow | 43 | 51.8 | missed on the schematic |
| both slicers resolve 20 mV either side of VREF inside the shortest evaluation phase | at most 500 | 389.7 | ps | slow | 210.8 | 389.7 | met on the schematic |
| time from the slowest slicer decision to the deser4 edge that captures it | at least 100 | 233.9 | ps | slow | 233.9 | 406.5 | met on the schematic |
| rx_div's reset after the gate closes, less the longest strobe path at code 127, full speed | at least 0 | 1892.8 | ps | slow | 1892.8 | 4876.3 | met on the schematic |
| rx_div's reset after the gate closes, less the longest strobe path at code 127, half speed | at least 0 | 6779.1 | ps | slow | 6779.1 | 11350 | met on the schematic |
| trained sampling point from the middle of the eye at the slicer input, either way, worse slicer | at most 20 | 20.8 | ps | fast | 11.3 | 20.8 | missed on the schematic |
| lane's strobe delay from the DQS pads to the slicer clock against the model's table at the trained code, worse edge | at most 5 | 4.68 | ps | slow | 0.18 | 4.68 | met on the schematic |
| model's strobe table at the trained code against the lane-driven path deck at a 5 ps step, worse edge | at most 3 | 1.99 | ps | slow | 0.77 | 1.99 | met on the schematic |
| largest difference between the driver's fresh leg tables, the model's driver, and the committed typical set, in percent of each entry (1 nA at least) | at most 5 | 0 | % | typical | 0 | 0 | met on the schematic |
| code range left beyond the codes nearest 50 ohm, worse side, at crossed supplies and both temperature ends | at least 10 | 11.81 | % | slow temp=-40 vdd=1.14 vddq=0.42 | 11.81 | 45.67 | met on the schematic |
| largest code step next to the code nearest 50 ohm, as a share of 50 ohm, worse side | at most 2 | 1.971 | % | fast temp=-40 vdd=1.26 vddq=0.38 | 1.172 | 1.971 | met on the schematic |
| model's pull-up at VDDQ/2 from the fresh leg tables, at the code that the logic calibrates on the model | at least 44, at most 56 | 50.54 | ohm | fast | 49.81 | 50.54 | met on the schematic |
| model's pull-down at VDDQ/2 from the fresh leg tables, at the code that the logic calibrates on the model | at least 44, at most 56 | 50.8 | ohm | fast | 49.99 | 50.8 | met on the schematic |
| code steps of the model's summed legs that do not lower the impedance at VDDQ/2, worse side | at most 0 | 0 | steps | typical | 0 | 0 | met on the schematic |
| DQS receiver duty-cycle error at 800 MHz, each supply end against the other and both temperature ends | at most 20 | 3.7653 | ps | slow temp=-40 vdd=1.14 vddq=0.42 | 0.17831 | 3.7653 | met on the schematic |
| VREF peak to peak at the preamplifier input over one PRBS7 period of 200 mV at 1.6 Gb/s on the pad, code 8 | at most 2 | 1.6296 | mV | fast | 1.0555 | 1.6296 | met on the schematic |

## Open items

Besides the rows in `signoff/pending`, these are known and not mended yet.

| Item | Figure |
|---|---|
| strobe rise against fall | 83.6 ps at slow, full band, code 127, and 51.8 ps in the half band, after three attempts (`doc/failures.rst`), against 20 ps |
| first strobe pulse at slow | at slow, full band, code 127, the first strobe pulse after a pause narrows from about 580 ps at the gated strobe to 280 ps at the line's last loaded stage (path deck, schematic), so the line is close to swallowing it |
| sampling point | one delay code serves both slicers, so the strobe path's rise against fall (18 to 37 ps at the trained codes) puts the fall slicer 20.8 ps early at fast, after three attempts (`doc/failures.rst`) |
| training budget | 27,509 word clocks at typical and 28,541 at fast with the eye scan's two bursts a point of ten words, against about 28,200 planned and 50,000 allowed |
| CI cost | 179 CPU minutes and 26 minutes on 8 cores for the whole of `.ci/run` (926c838), inside the aim of 30 minutes in that run; the machine's speed moves by a third between runs, so the benches are compared side by side below |

### CPU minutes

Each bench's own count of its CPU time and its simulators' (`cpu_minutes`,
and the Icarus CPU time for the logic bench), from runs of the bench at
typical on this tree and on commit 2650491's, started together on one machine
and run side by side, against the ratios planned for the verification. The
blocks and lane benches ran on the tree of a656683, whose blocks and
transistor decks are this commit's, and the logic bench on the tree of
c67c978, whose logic differs from this commit's only in the eye scan's
hand-over of its codes.

| Bench (typical) | 2650491 | this tree | ratio | planned ratio |
|---|---|---|---|---|
| blocks (CPU minutes) | 18.87 | 28.83 | 1.53 | 1.09 (78 to 85 over three corners) |
| lane (CPU minutes) | 16.98 | 24.61 | 1.45 | 1.27 (71 to 90, finer time step) |
| logic (no corner, Icarus CPU seconds) | 172.7 | 261.1 | 1.51 | 2.0 (5 to 10, with the byte-wide model) |

The blocks bench is 1.40 times its planned ratio. The lane-driven path
decks (slice A's predrivers and drivers, the channel and slice B's whole
receive half, about 1,000 transistors against 570) take 2.5 times the old
ideal-ramp decks, the 5 ps path deck at the trained code adds about 250 CPU
seconds, and the receiver's threshold and aperture runs about 130 and 200
(hand runs of 728cf26). The lane bench carries the same characterisation of
the full band, runs its transistor deck at 10 ps instead of 25 ps, and
trains on eye-scan bursts of ten words instead of eight. The logic bench has
two cases more (burst_lengths trains slice B twice), and the byte-wide model
costs no more than the model of three lines (Logic, above).

The whole of `.ci/run` on a clean clone of 926c838 took 179 CPU minutes
(`/usr/bin/time`, 10,678 s user and 44 s system) and 26 minutes, with 427
unit tests beside the sign-off run. In that run the blocks bench took 28.6,
29.1 and 29.6 CPU minutes at typical, slow and fast, the lane bench 23.6,
23.0 and 23.9, and the logic bench 266 Icarus CPU seconds. The run of
04c7d0d an hour earlier, with the same benches but for the eye scan's
hand-over, took 147 CPU minutes and 22 minutes.

## Running

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make lane` | the lane at the typical corner: characterises the blocks, trains the logic on the model, sends PRBS7 through pads and channel at the trained codes, prints the figures and writes `doc/eye_typical.png` |
| `make blocks` | every block at `CORNER`, the model's parameters, training at both speeds and the transistor driver at the codes found |
| `make logic` | the logic bench closed around the model at the committed typical parameters |
| `make typical-params` | the committed typical parameter set `tests/cases/model_typical`, from the blocks bench |
| `make layout`, `make extract` | the receiver front end's GDS in `build/layout/` from `layout/rxfe.py`, and its extracted netlist in `build/extracted/`, which the benches take when run by hand |
| `make layout-png` | `doc/rxfe_layout.png` from the same script |
| `make zq-mismatch` | calibration on the transistor receiver at 20 mismatch samples of the fast corner, written to `doc/zq_mismatch.rst`, outside CI |
| `make crossed` | every block's shortest deck at the crossed corners (`doc/corners.rst`), outside CI |
| `make channel`, `make steps` | the channel ladder from the line's geometry, its loss plot, and the step responses at `CORNER` |
| `bash .ci/run` | installs what the tests use, then `make test`: synthesis of the logic, the pending list, then the unit tests beside `signoff run` on every configuration in `signoff/` |

They need ngspice, Icarus Verilog, Yosys, KLayout, the IHP SG13G2 kit under
`PDK_ROOT` and `signoff`, which the machine provides. Every bench takes a
simulator slot (a lock file in `$TMPDIR/souva-slots`, `benches/slots.py`)
for each ngspice or Icarus run, one slot a core, and while a lane bench
runs three of the slots are kept for it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
`signoff run signoff/souva.toml` runs the benches at the typical, slow and
fast corners and holds each figure to the specification's limits in
`signoff/souva.limits.toml`, and to the project's own rows in
`signoff/souva.toml`. `signoff run signoff/rxfe.toml` judges the drawn
receiver front end alone: DRC, LVS against `circuits/rxfe.spice`, the
capacitance extraction and the resolve row of `signoff/rxfe.limits.toml` at
the three corners, and the planted layout slip. Only the last line
`SIGNOFF PASS` is signed off. While any row or part stands in
`signoff/pending`, the run ends `SIGNOFF OPEN`.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and `slice.spice` above them |
| `rtl/` | the training logic, one module a file |
| `model/` | the real-number model and its parameter files |
| `tb/` | the logic bench, the training bench and the calibration bench, on the model |
| `benches/` | the blocks, lane, driver, offset and logic benches, the characterisation scripts, block decks, the channel and packages |
| `layout/` | the receiver front end's layout script |
| `budget/` | the line's geometry, RLGC and S21 |
| `signoff/` | the sign-off configurations of the slice and of the drawn receiver, their locked limits and the pending list |
| `doc/` | channel, crossed corners, design review, design failures and plots |
| `tests/` | unit tests, their cases, the committed typical model parameters and the planted faults |
