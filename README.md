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
its extracted layout. The lane runs at 1.6 Gb/s and in a half-speed mode at
0.8 Gb/s, with the delay line's half band. Idle with retained codes is built
in the logic and run on the model, and a transistor deck shows one slice's
word clock running in idle while its pad holds still, and its idle current.

## Block diagram

```
 word[15:0] -> gearbox_tx (16:8, 200 MHz) -> ser8 (input register, 8:4, 4:2, DDR 2:1 on both ck800 edges) -> predrv -> drv
   -> pad -> package -> channel: 15 cm coupled microstrip, DQ between two switching neighbours,
      DQS_t and DQS_c on their own pair -> package -> pad -> odt + rxfe (preamp vs vref, slicer on
      DQS rise, slicer on DQS fall) -> deser4 x2 -> rxd[7:0], rclk -> rx_fifo -> gearbox_rx (rotation
      0 to 15 bits) -> word[15:0]
 DQS: ser8 DQS mux -> predrv -> drv (true and complement) -> ... -> dqs_rx -> dqs_gate -> dly
   -> clkbuf -> slicer clocks clk_r, clk_f, and rx_div (divide by 4, reset while the gate is shut,
      from the first strobe preamble after power-up)
 logic: regs, zqcal, eyescan, trainer, prbs_gen, prbs_check, rx_burst, vref_settle
```

A transfer starts two word clocks after the receiving slice asks for it. The
sender drives a static-low strobe preamble for one word clock, one strobed
lead byte, the data, one strobed flush byte and a driven-low postamble of two
word clocks. The lead and flush bytes give the strobe, whose path is several
UI longer than the data's, edges ahead of the first bit and behind the last.
The receiver raises gate_en two word clocks after its request, the gate opens
(11 + gate_delay) ck800 half cycles later, in the middle of the preamble, and
gate_en falls with the sender's dqs_en.

ser8 takes txd, tx_en and dqs_en into an input register on the ck800 falling
edge half a word after the wclk edge that launches them, and its pass-gate
tree reads the first half of the byte in the half word after that. The
predrivers turn on with the registered tx_en. dqs_gate takes gate_en on the
falling edge of wclk and then on the next rising edge of ck800. The logic's
outputs may therefore change anywhere in a window around the word-clock edge,
which `flow/constraint.sdc` gives (Logic interface, below).

## Real-number model

The model (`model/souva_slice.sv`) carries the whole byte, DQ lines 0 to 7
and the DQS pair. Every line has a driver built from the measured legs at the
partner's codes, its own rising and falling step responses with the crosstalk
of the lines beside it, and a receiver with the measured DQ delay, offsets,
resolve and wake time and both slicers, clocked by the one strobe path,
whose dqs_rx has a wake of its own (`dqs_wake`, 111 ps at typical against
the preamplifier's 4.58 ns, from the receiver characterisation). The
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

ser8 takes the byte, tx_en and dqs_en into its register half a word after the
word-clock edge, and gates its bit-rate clock with the registered tx_en. The
model reads them on the falling edge of wclk and sends nothing while tx_en is
low. It reports a byte or a strobe given with tx_en low, and a change of any
of them, or of gate_en, after that falling edge. rx_en turns off dqs_rx as well as
the preamplifier, and a strobe edge that reaches dqs_rx while rx_en is low or
within dqs_wake after it rises is reported and lost. Every deser4 latch is a
clocked inverter without a keeper, so the model makes the deserialisers'
bytes unknown when rx_en falls, and it leaves the first rclk edge after idle
out of the unknown-byte check, because rx_fifo never reads that byte.

## Results

The figures below come from `signoff sim signoff/souva.toml` of each bench
at each corner on d2f353a (2026-12-23), whose circuits and benches this tree
keeps: the lane bench once a corner, the half-speed lane at typical, the
interface bench at each corner's supply and temperature ends, and the logic
bench, with the flow by hand. The driver, offset, VREF ripple and dqs_rx
benches, whose blocks d2f353a did not change, are quoted from the
clean-clone run of 7c9c003, and the clean-clone run of 25bf1fc printed the
same worst, least and greatest figures for their rows (Rows judged in CI).
Every block is
simulated from its schematic but the receiver front end (rxfe), which is
simulated from its extracted layout, capacitance only. The eye, resolve and
offset figures are therefore those of the extracted receiver.

### Lane

At each corner the lane bench (`benches/lane.py`) characterises every block
in both bands of the delay line, writes the model's parameters, trains the
logic on the model in Icarus at both speeds and prints the block figures
below. It then sends 128 bits of PRBS7 on DQ with PRBS7 neighbours of other
seeds, through pads, packages and the channel, to slice B's receive half at
the codes that the logic found at full speed. The neighbours are bench
sources behind 50 ohm, the driver's calibrated impedance, with the 20 to
80 % edges of slice A's own pad, switching at the victim's pad edges. The
lane runs at a 10 ps time step. Every byte that slice B deserialises is
compared with the bits sent at the latency that the logic locked on the
model, so that a bit slip between the model and the transistors counts as
errors. About 130 bits at a corner prove no error rate: they show a working
lane.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 bits compared | 132 | 133 | 131 | at least 127 |
| PRBS7 errors | 0 | 0 | 0 | 0 |
| eye height at slice B's pad, middle of the eye width, extracted receiver (mV) | 135.8 | 138.8 | 135.6 | at least 60 |
| eye width at slice B's pad, extracted receiver (UI) | 0.719 | 0.672 | 0.781 | at least 0.5 |
| estimated eye width at 1e-12, model, 5 ps rms random jitter (UI) | 0.585 | 0.546 | 0.585 | at least 0.3 (stretch) |
| latency locked on the model / the transistors' best offset from it (bits) | 4 / 0 | 3 / 0 | 5 / 0 | |
| model eye height / width against the lane (%) | 1.06 / 0.00 | 0.93 / 2.33 | 1.45 / 8.00 | at most 20 |
| energy, both slices' supplies, data words (pJ/bit) | 4.33 | 3.55 | 5.18 | at most 14 (typical) |
| trained decision instant after the middle of the eye at the slicer input, rise / fall slicer (ps) | 14.7 / 0.3 | 15.4 / -15.7 | 3.3 / -21.8 | 20 either way (project), not met at fast |
| lane's strobe, DQS pads to clk_r, against the model's table at the trained code, worse edge (ps) | 1.13 | 4.91 | 4.31 | 5 either way (project) |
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
rise and fall delays differ by 17, 38 and 21 ps at the trained codes
(typical, slow, fast), so even a perfectly placed code leaves each slicer 9,
19 and 10 ps from the middle of its own eye. The code step (10, 15 and 6 ps)
and the model's error take the rest, and at fast the fall slicer decides
21.8 ps early (20.8 ps with the schematic receiver, `doc/failures.rst`,
third attempt). The decision instant also moves with the bit pattern: in
`make lane` at typical on commit 1e5cc2a, whose four lane runs carry four
other stretches of the PRBS7 stream (144 bits compared, no error), the rise
slicer decides 20.8 ps late in its worst run.

The eye plots come from the lane benches (`--plot`) of the clean-clone run
of aab585f, whose lane figures equal those above, with the extracted
receiver. The half-speed eye and the bathtub below come from the same run.

![typical eye](doc/eye_typical.png)
![slow eye](doc/eye_slow.png)
![fast eye](doc/eye_fast.png)

### Half speed

The `lane_half` bench (`benches/lane.py --speed half`, typical) characterises
the half band of the delay line and the half-speed gate alone, times slice
A's transmit half at 0.8 Gb/s, trains the logic at half speed on that
model, and sends PRBS7 through the same transistor lane at 0.8 Gb/s with
band set, at the half band's delay code and the half-speed gate constant.
Its 128 bits run as two lane runs of 64 side by side, each with its own
reset, wake, preamble and postamble, so that a 280 ns deck does not set the
length of the sign-off run. The model's full-band columns repeat the half
band in this bench, and training at half speed reads only the half band.

| Figure, typical, 0.8 Gb/s | Value | Limit |
|---|---|---|
| PRBS7 bits compared / errors | 134 / 0 | at least 127 / 0 |
| eye height / width at slice B's pad, extracted receiver | 159.4 mV / 0.875 UI | |
| model eye height / width against the lane | 0.13 / 0.00 % | |
| trained decision instant after the middle of the eye, rise / fall slicer | 6.8 / 14.3 ps | |
| lane's strobe against the model's half-band table at the trained code, worse edge | 0.16 ps | |
| energy, both slices' supplies, data words | 7.32 pJ/bit | |
| codes: pu / pd, VREF, delay (half band), gate_delay, latency | 43 / 55, 7, 85, 2, 5 bits | |
| training at half speed on the model | 27,485 word clocks | at most 50,000 |

The energy per bit nearly doubles at half speed, because the bias currents
of the receiver, the ladder and the strobe path flow for twice as long a
bit. Training takes exactly as many word clocks at both speeds at every
corner, because every phase of the trainer is counted in word clocks and
none ends early: calibration steps its codes on the comparator, which sees
a static pad, the eye scan judges every delay code of its band and every
VREF code on bursts of fixed length, and lock and check send fixed bursts.
At half speed the same count takes twice as long (275 us against 137 us at
typical).

![half-speed eye](doc/eye_half_typical.png)

### Idle

MODE bit 0 puts a slice in idle between transfers. The logic's power module
sequences entry and exit, and training at each speed ends with an idle exit
on the model, counted in slice B's word clocks from the edge that takes the
exit request to the first correct word (Logic, below).

The idle deck (`benches/idle.py`), a job of the lane bench at every corner,
runs one whole slice at the codes that the logic found on the model, with
ck800 from its bench source. The slice's pads reach the partner's terminated
pads through two packages, and the channel is left out. The slice sends five
bytes of the lane's PRBS7 with its receiver on and its gate shut, as the
logic leaves a sending slice. After the postamble tx_en and rx_en fall on
one word-clock edge, so the bit-rate clock, both driver sides, the
preamplifier tail and dqs_rx stop while ck800, the dividers, the word clock,
VREF and every code run on. From one word clock later the deck counts the
word clock's rising edges over six word periods, takes dq's peak-to-peak
excursion at the slice's pad and averages the current of the slice's own
vdd and vddq sources. The current while sending is averaged the same way
over four data words at the pad that hold as many ones as zeros. The bench
clock, the logic's sources and the partner's supplies are left out, as in
the energy figure.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| idle exit to the first correct word, worse speed (model) | 23 | 23 | 23 | at most 32 word clocks |
| codes changed by idle entry and exit, both speeds (model) | 0 | 0 | 0 | 0 |
| rising word-clock edges over six word periods of idle (one slice, extracted receiver) | 6 | 6 | 6 | exactly 6 (project) |
| dq peak to peak in idle | 0.04 mV | 0.03 mV | 0.03 mV | at most 10 mV (project) |
| idle current, vdd + vddq | 728 (401 + 327) uA | 623 (317 + 306) uA | 842 (460 + 382) uA | |
| current while sending, vdd + vddq | 8,206 (2,594 + 5,612) uA | 7,022 (2,290 + 4,732) uA | 9,487 (2,997 + 6,490) uA | |
| dqs_rx wake, rx_en to the first strobe edge passed within 5 ps of its settled delay | 111 ps | 164 ps | 111 ps | |

The exit count is the same at both speeds and every corner (1 word clock to
rx_en, 10 of wake, the burst taken on the next edge, 11 more to the first
word), since ser8's register sends each byte half a word later. Most of the
idle vddq current is the VREF ladder (0.33 mA). The vdd current is the
running ck800 buffers, dividers, take clock and word clock of ser8, the
gate's ck800 latches and the static current of the code inputs. The wake deck runs 12 copies of dqs_rx whose rx_en rises 52 ps
apart against the strobe, so dqs_wake is an upper bound within 52 ps.

### Estimated eye at 1e-12

`budget/bathtub.py` builds the DQ line's pulse responses from the model's
own rising and falling steps and the crosstalk steps of both neighbours,
exactly as the model sums them, and finds the worst pad levels over every
pattern of the three lines at each sampling phase. Against the trained VREF
this gives the deterministic eye. Gaussian random jitter of 5 ps rms at a
transition density of 0.5 then gives the bathtub, with no voltage noise
beyond the worst-case crosstalk and ISI. The lane bench prints the width of
the opening at 1e-12 that holds the worse slicer's trained decision instant,
as an estimate from the model.

| Estimate, model | typical | slow | fast |
|---|---|---|---|
| worst-case eye width, no jitter (UI) | 0.696 | 0.657 | 0.696 |
| eye width at 1e-12 with 5 ps rms random jitter (UI) | 0.585 | 0.546 | 0.585 |

The worst-case pattern is narrower than any PRBS7 eye, and random jitter
takes 2 x 6.93 x 5 ps, 0.111 UI. The plot is the typical lane bench's, with
the trained decision instant marked.

![bathtub](doc/bathtub_typical.png)

### Codes found by the logic on the model

Slice A calibrates its driver alone (MODE bit 2), as the lane sends from A to
B; slice B then trains in full: VREF wait, calibration, eye scan, word lock
and the final PRBS check. The word clocks count slice B's training.

| Code | typical | slow | fast |
|---|---|---|---|
| pu_code / pd_code | 43 / 55 | 84 / 94 | 21 / 34 |
| vref_code | 7 | 7 | 6 |
| dly_units (thermometer count) | 56 | 13 | 89 |
| receive latency locked (bits) | 4 | 3 | 5 |
| gate word / gate_delay (logic constants) | 2 / 3 | 2 / 3 | 2 / 3 |
| training (word clocks) | 27,485 | 27,965 | 28,517 |

At half speed the logic found the same driver and VREF codes at typical,
delay code 85 in the half band, gate_delay 2 and latency 5 (`lane_half`).

### Blocks

From the lane bench's characterisation (`benches/blocks.py`, which
`benches/lane.py` runs first) at each corner, with the extracted receiver
and every other block a schematic. The
strobe table comes from the lane-driven path deck of `benches/strobe.py`:
slice A's own predrivers and drivers at the calibrated codes drive slice B's
DQS pads through packages and channel, into slice B's whole receive half,
so that clkbuf drives both slicers, rx_div and both deser4 with their
wires. The line sweep gives the per-code steps, moved onto the path deck's
end-to-end delay at codes 0 and 127, at a 5 ps step in the full band and
10 ps in the half band. The same deck sends the lane's PRBS7
on DQ at VREF code 7, and the DQ path is the shift of the middle of its
edges' crossings from the pad to the slicer input, which places the eye's
middle. The delay-line rows cover all 128 codes of both bands.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| pull-up / pull-down at VDDQ/2, codes from the model (ohm) | 50.38 / 49.78 | 49.39 / 49.99 | 50.54 / 50.01 | 44 to 56 |
| DQS delay steps that add no delay | 0 | 0 | 0 | 0 |
| full band: largest step / range (ps) | 11.7 / 1274 | 19.4 / 2010 | 8.0 / 791 | at most 20 / at least 700 |
| half band: largest step / range (ps) | 21.7 / 2400 | 35.9 / 3879 | 13.5 / 1477 | at most 40 / at least 1400 |
| strobe rise against fall, worst code, full / half band (ps) | 28.9 / 41.6 | 81.4 / 49.9 | 32.4 / 46.4 | 20 (project), not met |
| table against the 5 ps path deck at the trained code, worse edge (ps) | 1.05 | 1.69 | 2.43 | 3 either way (project) |
| slicer aperture, rise / fall slicer (ps) | 79.3 / 85.2 | 100.3 / 108.7 | 67.0 / 70.4 | |
| slicer resolve, 20 mV either side of VREF, extracted receiver (ps) | 330 | 469 | 242 | at most 625 (500 project) |
| gate opening after the preamble window's start / before the first strobe edge, full speed (ps) | 1027 / 1105 | 839 / 1204 | 1158 / 1040 | at least 600 (project) |
| the same at half speed (ps) | 2236 / 2396 | 2033 / 2511 | 2377 / 2321 | at least 600 (project) |
| rx_rst release after the longest strobe path, full / half speed (ps) | 3712 / 9563 | 1899 / 6784 | 4882 / 11354 | at least 0 (project) |
| slowest slicer decision to the deser4 edge (ps) | 292 | 154 | 375 | at least 100 (project) |
| DQ pin (fF) / DQ path, pad to slicer input behind the driver and channel, middle of the PRBS7 edges (ps) | 434 / 98.0 | 441 / 115.7 | 429 / 74.6 | |
| model parameters against the committed typical set: timing entries (ps) / driver entries (%) / other arrays (%) | 0.00 / 0.00 / 0.00 | | | at most 10 / 5 / 5 (project) |
| training on the model, full / half speed (word clocks) | 27,485 / 27,485 | 27,965 / 27,965 | 28,517 / 28,517 | at most 50,000 |

The committed typical parameter set was taken by `make typical-params` on
this tree, so it equals the fresh set at typical. The slicer's aperture and the DQ
path grew by 10 to 30 ps against the schematic receiver, whose preamplifier
outputs carried 5 fF of estimated wiring instead of the drawn 27 to 30 fF.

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
model on schematic leg tables, with the receiver offsets of the extracted
receiver in the committed set. They come from the CI run named under
Results.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| codes calibrated on the model, pull-up / pull-down | 43 / 55 | 82 / 95 | 21 / 34 | |
| model's pull-up / pull-down at VDDQ/2 at those codes (ohm) | 50.38 / 49.78 | 50.23 / 49.59 | 50.54 / 50.01 | 44 to 56 (project) |
| code steps of the model's summed legs that do not lower the impedance, worse side | 0 | 0 | 0 | 0 (project) |

The calibrated impedance holds at the temperature and supplies of its
calibration, each corner's own here, since the logic holds the codes
between calibrations. A calibrate-only start (MODE bit 2) renews the codes
after the temperature or a supply moves.

With `fault_circuit_model` applied to a copy of commit d19c551, the runs
give one such step at every corner, the pull-up's from code 63 to code 64
(40.2 to 55.6 ohm at typical), while calibration on the faulted model still
reaches 49.4 to 50.8 ohm (the same command on the faulted copy at each
corner).

The channel is described in `doc/channel.rst` (3.27 dB at 800 MHz over 15 cm
of coupled microstrip, -19.9 % far-end crosstalk), and the crossed corners in
`doc/corners.rst`.

![channel loss](doc/channel_loss.png)

### Receiver front end, drawn

The receiver front end (`circuits/rxfe.spice`: the preamplifier, both
StrongARM slicers and their SR latches) is drawn by `layout/rxfe.py`, a
klayout.db script that places the kit's PCells and wires them itself. The
preamplifier's input pair is laid out ABBA over BAAB in four 20 um units a
side, and each slicer's input pair is a crossed quad of 4 um units, both
with dummies at the row ends tied to the rail. The two rppd loads lie side
by side in one orientation between two grounded dummies, and the bias diode
sits beside the tail at the tail's length. One slicer and its latch are
drawn once and placed twice, the second mirrored, so that clk_f to the rise
slicer and clk_r to the fall slicer are mirror images (5.53 and 5.49 fF of
wiring). Every port is labelled on metal, and pre_p and pre_n too. The GDS
is built in `build/layout/` by `make layout` and never committed.

`signoff run signoff/rxfe.toml` checks the block alone against the locked
resolve row of `signoff/rxfe.limits.toml`. The lane, lane_half and offset
benches of `signoff/souva.toml` simulate the same extracted netlist
(capacitance only), and every other block stays a schematic with its
estimated wire loads.

DRC finds no error in the kit's KLayout deck, and LVS matches the layout to
the schematic (47 devices and 9 ports, after parallel units are merged and
shorted dummies dropped). The block is 3,636 um2 with 233 fF of wiring. The
resolve time is that of both slicers, 20 mV either side of VREF, with the
data and strobes from 50 ohm sources and VREF behind the ladder's impedance
(`signoff/rxfe.toml`, bench `resolve`), and of the same figure behind the pad,
ODT, idle driver and ladder in the lane bench.

| Resolve, both slicers (ps) | typical | slow | fast | Limit |
|---|---|---|---|---|
| rxfe alone, extracted | 325.4 | 454.0 | 240.0 | at most 625 |
| rxfe alone, schematic (`signoff sim ... --schematic`, by hand on bdc94b1) | 273.6 | 375.9 | 204.1 | |
| behind the pin in the lane bench, extracted | 330.3 | 469.0 | 242.3 | at most 625 (500 project) |
| behind the pin in the blocks bench of 926c838, schematic (CI run) | 284.3 | 389.7 | 210.8 | |

The extracted receiver resolves about 20 % slower than its schematic,
because the slicer and latch nodes carry 5 to 9 fF of wiring each, which
the schematic left out, and each preamplifier output carries 27 to 30 fF
against the 5 fF estimated.

The `rx_offset` bench (`benches/rx_offset.py`) draws 20 mismatch samples at
each corner (the kit's mismatch models, seeds 1 to 20) of the extracted
receiver behind the pad and ODT, with VREF behind the ladder's impedance.
Two decision loops move the pin to each slicer's threshold, first together
in 2 mV steps and then one at a time in 0.4 mV steps, and a second deck
reads the sample's ladder at all 32 codes. The bench then applies the
logic's VREF rule (the middle of the longest run of passing codes, rounded
down) to an eye of 60 mV, the specification's least, centred at 16 places
across one ladder step about VDDQ/4, and prints the worse slicer's distance
from the eye's centre at the chosen code, the worst over those places.

| Offset, 20 samples at each corner | typical | slow | fast | Limit |
|---|---|---|---|---|
| worst offset after VREF training, worse slicer (mV) | 10.57 | 9.74 | 11.54 | at most 20 (project at slow and fast) |
| rise slicer's threshold sigma (mV) | 1.17 | 1.16 | 1.08 | at most 2 (project) |
| fall slicer's threshold sigma (mV) | 1.64 | 1.84 | 1.50 | at most 2 (project) |

Most of the offset left after training is the ladder's step, about 12.5 mV
at the nominal VDDQ, because the rule can only place VREF on a code. The
specification's offset row is judged by signoff at typical alone, as a row
with samples and no corners is, so a row of the project's own holds the same
figure at slow and fast. Twenty samples give each sigma within about 16 %.

`make zq-mismatch` calibrates the driver with the logic's own search
(`rtl/zqcal.sv` in Icarus) on the decisions of the transistor receiver at
20 mismatch samples of the fast corner. `doc/zq_mismatch.rst` holds the
record, which that target writes.

The run on commit e8a4952 (extracted receiver, 89 CPU minutes, 25 minutes
on four jobs) calibrated 19 of the 20 samples, all inside the project's goal
of 44 to 56 ohm. The worst pull-down is 51.71 ohm (sample 3, code 32) and the
worst pull-up 51.83 ohm (sample 16, code 20). Sample 19's decision deck
stopped on a too small time step with Gear's method and with the
trapezoidal rule, so that sample gives no figure, and the goal is not shown
at every sample. An earlier run on the schematic receiver (commit 33ed0fb)
calibrated all 20, at worst 51.83 and 52.78 ohm.

![rxfe layout](doc/rxfe_layout.png)

### Logic

The logic bench (`tb/logic_tb.sv`, `python3 benches/icarus.py logic`) runs
two slices of logic on two model slices at the committed typical parameters.
The training case runs first and prints the codes it found. retrain_vref,
latency_75, gate_parity, divider_states and byte_lines load those codes
through the registers instead of training the lane again, and retrain_vref
and latency_75 then train slice B once more for what they check, as do the
idle cases, idle_training once more after idle. prbs_errors
and the error cases (vref_timeout to check_timeout) load slice A's driver
codes alone and train slice B from its reset codes, so that every code that
training moves differs from the one that an error must leave. Each error case
checks train_error, that ERROR_FLAGS holds that code's bit alone, and that
pu_code, pd_code, vref_code, dly_code and the latency read in their
registers and act at the slice port and in the receive path exactly as at
the start. zq_open and zq_pull_up_open check the driver codes alone, since
training goes on after a search time-out. The checks passed are those of a
run by hand of `python3 benches/icarus.py logic`, with 0 failures in 26
cases.

| Case | What it checks | Checks passed |
|---|---|---|
| training | slice A calibrates alone, then both slices train at full speed to error-free whole words, words both ways, user words after a VREF jump held back for the VREF wait, sampling point near the middle of the eye, trained VREF within one code of the middle of the codes that pass | 15 of 15 |
| burst_lengths | slice B trains at BURST_WORDS 2 and then 15, each followed by error-free user words in bursts of that length, while training bursts keep their own lengths | 8 of 8 |
| retrain_vref | a trained slice B retrains from VREF codes 0, 13, 16 and 31 written by the host, each time to error 0, VREF within one code and a sampling point within 0.15 UI of the training case's, its latency, and whole user words | 24 of 24 |
| zq_open | an open bench resistor ends both searches in their time-outs, error 2 with both search flags, the previous driver codes kept | 6 of 6 |
| zq_pull_up_open | the bench resistor opened at the start of the pull-up search gives error 3 with its flag alone, both previous driver codes kept | 6 of 6 |
| calibrate_only | a training start with MODE bit 2 set calibrates the driver alone, within one code of the training case's, writes the codes found to PU_CODE and PD_CODE, and keeps the receiver's codes | 8 of 8 |
| latency_75 | 75 bits of extra receive latency give whole words | 4 of 4 |
| reset_vref | user words asked for straight after a reset in the middle of the VREF sweep are held back for the VREF wait, and calibration then reaches a clean start's codes | 5 of 5 |
| prbs_errors | seven flipped bits in the final check are counted exactly, and give error 11 with every code kept | 9 of 9 |
| registers | register write, read and override reach the slice ports | 27 of 27 |
| gate_parity | gate openings on odd and even word-clock counts give whole words, and so do idle exits of both slices at each count, the first word within 32 word clocks | 10 of 10 |
| divider_states | two slices whose dividers start apart divide in phase after one reset | 3 of 3 |
| byte_lines | in four user bursts from A to B, every bit that slice B receives on lines 0 to 2 and 4 to 7 after a burst's first byte is the PRBS7 that slice A sent on that line, at one offset for all seven lines | 13 of 13 |
| vref_timeout | host writes that move VREF by more than one code just before the start and twice in the VREF phase, the last back to the start code, give error 1 | 7 of 7 |
| zq_timeout | zqcal held waiting for VREF from the calibration phase's start (a force) gives error 4 at the phase's limit | 7 of 7 |
| eye_first_sweep | every bit that slice B receives inverted from the first delay sweep on gives error 5 | 7 of 7 |
| eye_vref_sweep | the same from the VREF sweep on gives error 6 | 7 of 7 |
| eye_second_sweep | the same from the second delay sweep on gives error 7 | 7 of 7 |
| eye_timeout | bursts held off from the eye scan's start (a force) give error 8 | 7 of 7 |
| lock_missing | every bit received inverted from the lock's start gives error 9 | 7 of 7 |
| lock_timeout | bursts held off from the lock's start (a force) give error 10 | 7 of 7 |
| check_timeout | bursts held off from the check's start (a force) give error 12 | 7 of 7 |
| idle_burst | idle asked of slice B and then of slice A 7 word clocks into a burst: all 8 words arrive, the slice enters idle after the postamble and leaves it for the next burst | 12 of 12 |
| idle_exit_entry | an exit asked for while the entry waits for the burst to end: the burst arrives whole, rx_en never falls, and POWER reads entering during the burst and 0 after it | 11 of 11 |
| idle_training | a training start in idle is refused and moves no code; after idle a user burst arrives, and a retraining during whose eye scan an idle request is refused ends with error 0 at the training case's codes, VREF within one code and the delay within two | 13 of 13 |
| idle_partner | a user request to an idle partner is refused with no gate opening, and a burst request forced onto the idle slice's input sends nothing | 7 of 7 |
| reset | no output of either logic top is unknown from one word clock into reset through a user transfer after it; the run's assertion errors are counted apart (row reset_assertions, 0) | 1 of 1 |

A training burst ends a fixed count of word clocks after it is accepted,
whatever arrives, and zqcal's own time-outs end each search, so the phase
limits of calibration, the eye scan, the lock and the check are reached only
if the logic stops accepting bursts or zqcal stops waiting for VREF. Their
cases hold an internal signal low by a force (zqcal's vref_ready or
rx_burst's allowed).

Training on the committed set taken from the extracted receiver gives pu 43,
pd 55, VREF 7, delay 56 and latency 4 in 27,485 word clocks at full speed.

Every idle case and gate_parity check that tx_en, dqs_en and gate_en are low
on every word clock on which a slice's rx_en is low, and that no code of
either slice (pu, pd, VREF, gate delay, delay and latency) has moved across
idle.

Training bursts have lengths of their own. The eye scan's are ten words, so
that each delay code is judged on a whole PRBS7 period, and the lock's and
the check's are eight, because they restart at the seed and a longer burst
repeats the lock marker. BURST_WORDS (2 to 15, 8 after reset) sets the length
of user bursts only, and the trainer's phase limits follow from the training
bursts.

A reset run in Icarus counts the outputs of the logic top that are unknown
after reset, and the assertion errors of the logic and the model in that run.
The logic synthesises with Yosys (`make synth`, about 6,500 cells).

MODE bit 0 asks for idle, and the power module (`rtl/power.sv`) sequences
it. The slice raises quiet to its partner at once, and waits until neither
its transmit nor its receive side has a transfer under way, so a request
during a burst takes effect after the postamble. The partner registers quiet
and then asks the quiet slice for no burst, and entry waits three word
clocks with no request arriving, so that a burst which the partner accepted
just before is sent whole. In idle rx_en is low, which turns off the
preamplifier tail and dqs_rx, gate_en stays low, so from the first strobe
preamble after power-up the gate is shut and rx_div held in reset, and
gearbox_tx starts no burst, so tx_en stays low and ser8's bit-rate clock
stays gated. Before that preamble the gate's hold latch may keep the state
that it powered up in, since it follows gate_en only while dqs is low and
the idle strobe pads leave dqs at one level. The word clock, VREF, the
registers and every code keep running. Clearing MODE bit 0 raises rx_en and
drops quiet on the next word clock, and the slice takes bursts again once
rx_en has been high for 10 word clocks. An exit asked for during the entry
returns at once, since the receiver never slept.

An idle request while the slice trains (trainer, calibration or eye scan) is
refused, and MODE bit 0 reads 0 again. A training start in idle or during
the entry is refused, and the trainer neither starts nor raises train_done.
A user request to a quiet partner is refused rather than held. The receiver
opens its gate a fixed time after it takes a request, so the partner cannot
hold the request through its own wake, and a request held by the asking
slice would start a burst long after the host stopped waiting. Training
requests to a quiet partner are held, so a partner that enters idle during
the other slice's training ends that training at a phase limit. A burst
request that reaches an idle slice all the same sends nothing. POWER
(register 0x11) holds the state and the refusals.

The lane bench's idle exit (`lane.idle_exit_clocks`) is counted after
training at each speed in `tb/train_tb.sv`. Both slices enter idle, and 64
word clocks later both take the exit request on one edge, on which slice B
also asks for a burst. The count runs in slice B's word clocks from that
edge to the edge on which gearbox_rx delivers the first word equal to the
first one sent, on an even and on an odd word-clock count, and the worse
exit at the worse speed is kept. `lane.idle_codes_changed` counts both
slices' pu and pd and slice B's VREF, delay, gate delay and latency that idle
moved, summed over both exits and both speeds. On the committed typical set
`python3 benches/icarus.py train` gives 23 word clocks and 0 codes at both
speeds. rx_en rises one word clock after the exit edge, the wake takes 10,
slice B takes the burst on the next edge, and gearbox_rx delivers the first
word 11 word clocks after that.

### Registers

Each slice has its own registers on reg_addr, reg_wdata, reg_we and
reg_rdata, in the word-clock domain. A write takes effect on the edge that
samples reg_we, and reg_rdata gives the addressed register combinationally.
Addresses from 0x12 up read 0, and writes to read-only registers are
ignored.

| Address | Name | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0x00 | MODE | 0 | 0 | read/write | idle request, cleared by the logic when it refuses the request |
| | | 1 | 0 | read/write | termination off during the slice's own receive bursts (odt_off) |
| | | 2 | 0 | read/write | a training start calibrates the driver alone (calibrate_only); the calibrated impedance holds at the temperature and supplies of its calibration, and such a start renews the codes after either moves |
| 0x01 | STATUS | 15:0 | | read only | state of the slice, below |
| 0x02 | ERROR_FLAGS | 15:0 | 0 | read only | bit n is set for every error code n raised in the last training |
| 0x03 | CHECK_ERRORS | 15:0 | 0 | read only | bit errors counted in the final check of the last training, held at 65,535 |
| 0x04 | BURST_WORDS | 3:0 | 8 | read/write | words in a user burst, 2 to 15 (a write below 2 gives 2) |
| 0x05 | PU_CODE | 6:0 | 64 | read/write | pull-up code of the driver |
| 0x06 | PD_CODE | 6:0 | 64 | read/write | pull-down code of the driver |
| 0x07 | VREF_CODE | 4:0 | 8 | read/write | VREF ladder code |
| 0x08 | DLY_CODE | 6:0 | 0 | read/write | strobe delay code, units switched in |
| 0x09 | RX_LATENCY | 7:0 | 0 | read/write | receive latency in bits (two's complement), whose bits 3:0 give the rotation within a word |
| 0x0a | GATE_FULL | 3:0 | 2 | read/write | gate word at full speed, the word clocks from a burst's request to gate_en (a write of 0 gives 1) |
| | | 6:4 | 3 | read/write | gate_delay at full speed: the gate opens (11 + gate_delay) ck800 half cycles after gate_en |
| 0x0b | GATE_HALF | 3:0 | 2 | read/write | gate word at half speed (a write of 0 gives 1) |
| | | 6:4 | 2 | read/write | gate_delay at half speed |
| 0x0c | TRAIN_CYCLES | 15:0 | 0 | read only | word clocks of the last training, held at 65,535 |
| 0x0d | EYE_DELAY | 6:0 | 0 | read only | delay code chosen by the first delay sweep |
| 0x0e | EYE_VREF | 4:0 | 0 | read only | lowest VREF code that passed the VREF sweep |
| | | 12:8 | 0 | read only | highest VREF code that passed the VREF sweep |
| 0x0f | EYE_WIDTH | 7:0 | 0 | read only | delay codes that passed the second delay sweep |
| 0x10 | ZQ_STEPS | 7:0 | 0 | read only | steps of the last pull-down search, held at 255 |
| | | 15:8 | 0 | read only | steps of the last pull-up search, held at 255 |
| 0x11 | POWER | 7:0 | 0 | read only | idle state and refusals, below |

| STATUS bits | Contents |
|---|---|
| 0 | train_busy |
| 1 | train_done |
| 2 | VREF settled (vref_ready) |
| 3 | receive burst running (rx_busy) |
| 4 | transmit burst running (tx_busy) |
| 5 | calibration connected (zq_active) |
| 6 | receiver awake: not idle, entering idle or waking |
| 7 | lock marker found in the last burst |
| 11:8 | train_error |
| 14:12 | training phase: 0 idle, 1 VREF wait, 2 calibration, 3 eye scan, 4 lock, 5 check, 6 end |

| POWER bit | Set while or when |
|---|---|
| 0 | the slice is idle |
| 1 | idle is asked for and waits for a transfer to end |
| 2 | the receiver wakes after idle |
| 3 | an idle request came during training and was refused |
| 4 | a training start came in idle or during the entry and was refused |
| 5 | a user request was refused because the partner was quiet |
| 6 | the partner asked for a burst while the slice was idle |
| 7 | the partner is quiet |

Bits 3 to 6 stay set until the next attempt of their kind succeeds: an idle
entry clears bits 3 and 6, a training start bit 4 and an accepted user burst
bit 5.


Both slices of a lane must hold the same BURST_WORDS, because the sender and
the receiver each read their own. A sender at 15 against a receiver at 2
delivers 6 of 30 words, and nothing reports the mismatch.

While training runs, the codes it finds drive the slice port and the receive
path, and PU_CODE, PD_CODE, VREF_CODE, DLY_CODE and RX_LATENCY keep the codes
that training started from. The five registers take the codes found together
when the final check ends without an error, or when a calibration alone
ends. Every error leaves all five codes as they were at the start, in the
registers and at the slice. A search time-out (error 2 or 3) is the one
exception, because training goes on after it. Both driver codes keep their
previous values, and a clean check then commits the receiver's codes alone.
The first delay sweep runs at VREF code 8 (VDDQ/4) whatever VREF_CODE holds.
train_error gives the first error raised, and ERROR_FLAGS every error raised.

| Error | Raised when |
|---|---|
| 1 | VREF has not settled 512 word clocks after the start |
| 2 | the pull-down search has not turned within 256 steps |
| 3 | the pull-up search has not turned within 256 steps |
| 4 | calibration has not ended within 14,336 word clocks |
| 5 | no delay code passes in the first delay sweep |
| 6 | no VREF code passes in the VREF sweep |
| 7 | no delay code passes in the second delay sweep |
| 8 | the eye scan has not ended within 34,240 word clocks |
| 9 | eight lock bursts have not found the lock marker at one bit in two bursts running |
| 10 | the lock has not ended within 640 word clocks |
| 11 | the eight check bursts counted any bit error |
| 12 | the check has not ended within 640 word clocks |

### Logic through the OpenROAD flow

`flow/flow.py` takes `rtl/` through the kit's stock OpenROAD flow in
`FLOW_HOME` on the ihp-sg13g2 platform (`flow/config.mk`,
`flow/constraint.sdc`) to a routed, finished design, and reads its figures
from the flow's own reports. The flow repairs the slow and fast corners in
one run, and a step after its final report writes each corner's worst setup
and hold slack. wclk and rclk are 5 ns clocks, and the rclk to wclk crossing
of the receive FIFO is bounded to one period each way with the clock trees
left out and no hold check. The slice's outputs are held to the window of
Logic interface (below) and rxd to its delay after rclk, and the host's
ports keep a fifth of the period outside the logic. Every delay carries the
5 % derate. The wire RC is the platform's nominal extraction alone, so the
two corners differ only in their Liberty. The flow runs on two threads, and
the figures are those of `flow/flow.py` by hand on this tree. With the
synchronous resets of commit 656a163 the same configuration gave 9,115
cells with 966 tie cells, and setup at slow was +0.063 ns.

| Figure | Value | Limit |
|---|---|---|
| cells after the flow, fill left out | 7,753 | |
| flip-flops / tie cells | 1,048 / 168 | |
| worst setup slack, slow corner, 5 % derate (ns) | +0.344 (fast +0.817) | at least 0 |
| worst hold slack, fast corner, 5 % derate (ns) | +0.116 (slow +0.277) | at least 0 |
| router violations | 0 | 0 |
| flow's own CPU minutes | 26.4 | |

The worst setup path at slow is the eye scan's start register, as before.
The fast corner's setup slack is that of the static control `band` against
the window's end.

Every flip-flop that needs a reset takes it on the kit's reset pin, asserted
asynchronously and released by a synchroniser in each clock domain
(`rtl/reset_sync.sv`). The logic leaves reset two word clocks after rst
falls and takes no register write or training start before then. The eye
scan's pass store, the FIFO's bytes and the VREF monitor's last code are
written before they are read and have no reset, and their 165 flip-flops are
the ones whose reset pins the flow still ties off. The logic bench and
training at both speeds print the same checks, codes and word clocks as the
logic before the change.

### Logic interface

The logic launches every output on the rising edge of wclk through its clock
tree, and the slice takes the ones that it samples half a word later. ser8's
register takes txd and dqs_en when take rises, on the ck800 falling edge
after div4 falls (2.67 to 2.90 ns after wclk in the interface bench), and
tx_en on the falling edge of wclk, as dqs_gate takes gate_en. The window in
which the logic's outputs may change at the slice's pins was found on
transistors by `make -j3 interface-scan` on this tree, which moves every
input of every word together from the kit's buffers and halves the interval
down to 20 ps, and `flow/constraint.sdc` keeps about 0.3 ns inside it.

| Change after the wclk edge that launches it (ns) | typical | slow | fast | constraints |
|---|---|---|---|---|
| earliest | -2.19 | -2.33 | -2.09 | -1.8 |
| latest | 2.39 | 2.33 | 2.44 | 2.0 |

The constraints hold txd, tx_en, dqs_en, gate_en and the slice's static
controls to that window (output delays of 3.0 ns late and 1.8 ns early
against wclk), since no clock of the slice samples the controls, and hold
rxd to its change 0.76 to 1.54 ns after rclk rises at full speed (input
delays of 1.6 and 0.7 ns), which the lane bench prints at the three corners
(`rxd_after_rclk_early_ps`, `rxd_after_rclk_late_ps`). In the routed logic
the four sampled outputs change 0.47 ns (fast) to 1.22 ns (slow) after wclk
with the Liberty and the 5 % derate, 0.78 ns inside the window's end, and
the static controls by 1.46 ns (`band`, slow).

The interface bench (`benches/interface.py`) drives ser8's wclk into the
routed logic's clock tree as `flow/paths.py` reads it from the flow's final
database and parasitics (`benches/logic_paths.spice`: the eleven launching
flip-flops, their output buffers and the thirteen clock buffers on their
paths, each net lumped), sends 48 PRBS7 bits through the flip-flops into
ser8, and raises gate_en of one DQS gate through the routed path and of
another at the lane bench's launch time. A second transfer comes from the
kit's buffers, whose inputs change at the window's end in one word and at
its start in the next, so that every second word stands for the window's
width alone. The figures below are the worst of each corner's four runs at
1.14 and 1.26 V and -40 and 105 C (`signoff sim signoff/souva.toml interface`
on this tree, schematics). The kit's cell netlists carry no layout
parasitics. In a check by hand of the routed paths at typical, with an ideal
wclk edge, txd[2] changed 0.63 ns after it on transistors against 0.72 ns in
the typical Liberty without the derate.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| routed outputs' change at the slice's pins after wclk (ns) | 0.63 to 0.85 | 0.75 to 1.05 | 0.51 to 0.67 | |
| end of the window less the latest change (ps) | 1154 | 945 | 1329 | at least 500 (project) |
| earliest change less the start of the window (ps) | 2425 | 2552 | 2309 | at least 500 (project) |
| wrong bits and strobe slots of 48, routed / at the window's ends | 0 / 0 | 0 / 0 | 0 / 0 | 0 (project) |
| gate's slip against the lane bench's launch, routed / at the window's ends (half cycles) | 0 / 0 | 0 / 0 | 0 / 0 | 0 (project) |

Before ser8 had its register and dqs_gate took gate_en on wclk's falling
edge, the same bench gave 20 or 21 wrong bits of 48 at slow with VDD at
1.14 V and a gate two half cycles late at every slow crossing (Design
failures, Serialiser).

### Rows judged in CI

Every row of `signoff/souva.toml` and its locked limits, as the sign-off
runs of commits 25bf1fc and 05d130a on clean clones printed it, the same
table in both (its own table, worst figure over the corners). signoff calls
a row "on the schematic" when any block of its bench is a schematic, and
rxfe is the extracted one in every bench. The spec check passed 64 of 67
rows, the three rows that missed are those of `signoff/pending`, and the
faults `fault_circuit_model`, `fault_circuit` and `fault_logic` were caught
(3 of 3). The run's last line was:

```
SIGNOFF OPEN souva (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s, every data-path block in transistors, typical corner | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| PRBS7 bits compared at 1.6 Gb/s, typical corner | at least 127 | 132 | bits | typical | 132 | 132 | met on the schematic |
| PRBS7 errors at 1.6 Gb/s, every data-path block in transistors | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| PRBS7 bits compared at 1.6 Gb/s | at least 127 | 131 | bits | fast | 131 | 133 | met on the schematic |
| PRBS7 errors at 0.8 Gb/s, every data-path block in transistors | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| PRBS7 bits compared at 0.8 Gb/s | at least 127 | 134 | bits | typical | 134 | 134 | met on the schematic |
| eye height at the receiver pad, neighbours switching | at least 60 | 135.55 | mV | fast | 135.55 | 138.8 | met on the schematic |
| eye width at the receiver pad, neighbours switching | at least 0.5 | 0.672 | UI | slow | 0.672 | 0.781 | met on the schematic |
| energy of all blocks with their clock buffers, bench aggressors excluded | at most 14 | 4.332 | pJ/bit | typical | 4.332 | 4.332 | met on the schematic |
| model eye height against the transistor lane | at most 20 | 1.45 | % | fast | 0.93 | 1.45 | met on the schematic |
| model eye width against the transistor lane | at most 20 | 8 | % | fast | 0 | 8 | met on the schematic |
| pull-up impedance at VDDQ/2 after calibration | at least 44, at most 56 | 49.39 | ohm | slow | 49.39 | 50.54 | met on the schematic |
| pull-down impedance at VDDQ/2 after calibration | at least 44, at most 56 | 49.78 | ohm | typical | 49.78 | 50.01 | met on the schematic |
| DQS delay code steps that do not add delay, both bands | at most 0 | 0 | steps | typical | 0 | 0 | met on the schematic |
| largest DQS delay step, full-speed band | at most 20 | 19.38 | ps | slow | 7.95 | 19.38 | met on the schematic |
| DQS delay range, full-speed band | at least 700 | 790.5 | ps | fast | 790.5 | 2010.5 | met on the schematic |
| largest DQS delay step, half-speed band | at most 40 | 35.93 | ps | slow | 13.47 | 35.93 | met on the schematic |
| DQS delay range, half-speed band | at least 1400 | 1477.2 | ps | fast | 1477.2 | 3879.2 | met on the schematic |
| both slicers resolve 20 mV either side of VREF, from the strobe edge | at most 625 | 469 | ps | slow | 242.3 | 469 | met on the schematic |
| receiver offset after VREF training, worse slicer | at most 20 | 10.572 | mV | typical sample 13 | 7.0206 | 10.572 | met on the schematic |
| training at 1.6 Gb/s, on the model | at most 50000 | 28517 | word clocks | fast | 27485 | 28517 | met on the schematic |
| training at 0.8 Gb/s, on the model | at most 50000 | 28517 | word clocks | fast | 27485 | 28517 | met on the schematic |
| idle exit to the first correct word, worse speed, on the model | at most 32 | 23 | word clocks | typical | 23 | 23 | met on the schematic |
| trained codes changed by idle entry and exit, on the model | at most 0 | 0 | codes | typical | 0 | 0 | met on the schematic |
| estimated eye width at 1e-12 with 5 ps rms random jitter, on the model | at least 0.3 | 0.546 | UI | slow | 0.546 | 0.585 | met on the schematic (stretch) |
| failed checks of the logic bench closed around the model | at most 0 | 0 | checks | typical | 0 | 0 | met |
| logic bench cases run to the end | at least 6 | 26 | cases | typical | 26 | 26 | met |
| logic outputs unknown after reset in Icarus | at most 0 | 0 | outputs | typical | 0 | 0 | met |
| worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.3436 | ns | typical | 0.3436 | 0.3436 | met |
| worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.116 | ns | typical | 0.116 | 0.116 | met |
| router violations of the routed logic | at most 0 | 0 | violations | typical | 0 | 0 | met |
| largest difference of any timing entry (strobe and gate tables, DQ delay, launch, resolve) between the model's fresh parameters and the committed typical set | at most 10 | 0 | ps | typical | 0 | 0 | met on the schematic |
| largest difference of a driver table entry from the committed typical set, in percent of that entry (1 nA at least) | at most 5 | 0 | % | typical | 0 | 0 | met on the schematic |
| assertion errors of the logic and the model in the reset run in Icarus | at most 0 | 0 | errors | typical | 0 | 0 | met |
| largest difference of the model's other fresh parameters (step responses, receiver levels) from the committed typical set, in percent of each array's largest entry | at most 5 | 0 | % | typical | 0 | 0 | met on the schematic |
| gate opening after the start of the last two strobe periods before the first strobe edge, full speed, at the logic's gate constant | at least 600 | 839 | ps | slow | 839 | 1157.6 | met on the schematic |
| gate opening before the first strobe edge, full speed, at the logic's gate constant | at least 600 | 1039.7 | ps | fast | 1039.7 | 1203.5 | met on the schematic |
| gate opening after the start of the last two strobe periods before the first strobe edge, half speed, at the logic's gate constant | at least 600 | 2032.8 | ps | slow | 2032.8 | 2377.2 | met on the schematic |
| gate opening before the first strobe edge, half speed, at the logic's gate constant | at least 600 | 2321 | ps | fast | 2321 | 2510.6 | met on the schematic |
| strobe rise and fall delays from the pad to the slicer clock apart, worst code, full-speed band | at most 20 | 81.4 | ps | slow | 28.9 | 81.4 | missed on the schematic |
| strobe rise and fall delays from the pad to the slicer clock apart, worst code, half-speed band | at most 20 | 49.9 | ps | slow | 41.6 | 49.9 | missed on the schematic |
| both slicers resolve 20 mV either side of VREF inside the shortest evaluation phase | at most 500 | 469 | ps | slow | 242.3 | 469 | met on the schematic |
| time from the slowest slicer decision to the deser4 edge that captures it | at least 100 | 154.1 | ps | slow | 154.1 | 374.9 | met on the schematic |
| rx_div's reset after the gate closes, less the longest strobe path at code 127, full speed | at least 0 | 1899 | ps | slow | 1899 | 4881.9 | met on the schematic |
| rx_div's reset after the gate closes, less the longest strobe path at code 127, half speed | at least 0 | 6784.2 | ps | slow | 6784.2 | 11354 | met on the schematic |
| trained sampling point from the middle of the eye at the slicer input, either way, worse slicer | at most 20 | 21.8 | ps | fast | 14.7 | 21.8 | missed on the schematic |
| lane's strobe delay from the DQS pads to the slicer clock against the model's table at the trained code, worse edge | at most 5 | 4.91 | ps | slow | 1.13 | 4.91 | met on the schematic |
| model's strobe table at the trained code against the lane-driven path deck at a 5 ps step, worse edge | at most 3 | 2.43 | ps | fast | 1.05 | 2.43 | met on the schematic |
| evaluation window of the slicer on the first strobe edge that samples a data bit after the lane's pause, less the slicer's resolve time (lane.rx_resolve_ps), path deck at the trained code | at least 0 | 203 | ps | slow | 203 | 203 | met on the schematic |
| rising word-clock edges over six word periods of idle, exactly the count that ck800/4 gives | at least 6, at most 6 | 6 | edges | typical | 6 | 6 | met on the schematic |
| dq's peak-to-peak excursion at the slice's pad over the same six word periods of idle | at most 10 | 0.04 | mV | typical | 0.03 | 0.04 | met on the schematic |
| ser8's data bits and strobe slots sent wrong, 48 PRBS7 bits, when the routed logic's clock tree and output cells drive it, each supply end and both temperature ends | at most 0 | 0 | bits | typical temp=-40 vdd=1.14 | 0 | 0 | met on the schematic |
| ck800 half cycles between the gate's opening or closing on the routed logic's gate_en and on a gate_en launched at the lane bench's time, each supply end and both temperature ends | at most 0 | 0 | half cycles | typical temp=-40 vdd=1.14 | 0 | 0 | met on the schematic |
| ser8's data bits and strobe slots sent wrong when its inputs change at the end of the constraints' output window in every second word and at its start in the next, each supply end and both temperature ends | at most 0 | 0 | bits | typical temp=-40 vdd=1.14 | 0 | 0 | met on the schematic |
| ck800 half cycles that the gate slips when gate_en changes at the ends of the constraints' output window, each supply end and both temperature ends | at most 0 | 0 | half cycles | typical temp=-40 vdd=1.14 | 0 | 0 | met on the schematic |
| end of the constraints' output window less the latest change of the routed logic's txd, tx_en, dqs_en and gate_en at the slice's pins, each supply end and both temperature ends | at least 500 | 945.4 | ps | slow temp=105 vdd=1.14 | 945.4 | 1459.9 | met on the schematic |
| earliest change of the routed logic's txd, tx_en, dqs_en and gate_en at the slice's pins less the start of the constraints' output window, each supply end and both temperature ends | at least 500 | 2309.2 | ps | fast temp=-40 vdd=1.26 | 2309.2 | 2784.9 | met on the schematic |
| largest difference between the driver's fresh leg tables, the model's driver, and the committed typical set, in percent of each entry (1 nA at least) | at most 5 | 0 | % | typical | 0 | 0 | met on the schematic |
| code range left beyond the codes nearest 50 ohm, worse side, at crossed supplies and both temperature ends | at least 10 | 11.81 | % | slow temp=-40 vdd=1.14 vddq=0.42 | 11.81 | 45.67 | met on the schematic |
| largest code step next to the code nearest 50 ohm, as a share of 50 ohm, worse side | at most 2 | 1.971 | % | fast temp=-40 vdd=1.26 vddq=0.38 | 1.172 | 1.971 | met on the schematic |
| model's pull-up at VDDQ/2 from the fresh leg tables, at the code that the logic calibrates on the model | at least 44, at most 56 | 50.54 | ohm | fast | 50.23 | 50.54 | met on the schematic |
| model's pull-down at VDDQ/2 from the fresh leg tables, at the code that the logic calibrates on the model | at least 44, at most 56 | 49.59 | ohm | slow | 49.59 | 50.01 | met on the schematic |
| code steps of the model's summed legs that do not lower the impedance at VDDQ/2, worse side | at most 0 | 0 | steps | typical | 0 | 0 | met on the schematic |
| DQS receiver duty-cycle error at 800 MHz, each supply end against the other and both temperature ends | at most 20 | 3.7653 | ps | slow temp=-40 vdd=1.14 vddq=0.42 | 0.17831 | 3.7653 | met on the schematic |
| VREF peak to peak at the preamplifier input over one PRBS7 period of 200 mV at 1.6 Gb/s on the pad, code 8 | at most 2 | 1.3997 | mV | fast | 0.96324 | 1.3997 | met on the schematic |
| receiver offset after VREF training, worse slicer, every mismatch sample, at the extreme corners (a row with samples runs at typical alone unless it names its corners) | at most 20 | 11.537 | mV | fast sample 3 | 5.6551 | 11.537 | met on the schematic |
| rise slicer's input-referred threshold sigma over the mismatch samples, the project's budget | at most 2 | 1.1715 | mV | typical, sigma of 20 samples | 1.0791 | 1.1715 | met on the schematic |
| fall slicer's input-referred threshold sigma over the mismatch samples, the project's budget | at most 2 | 1.835 | mV | slow, sigma of 20 samples | 1.4967 | 1.835 | met on the schematic |

## Open items

Besides the rows in `signoff/pending`, these are known and not mended yet.

| Item | Figure |
|---|---|
| strobe rise against fall | 81.4 ps at slow, full band, code 127, and 49.9 ps in the half band, after three attempts (`doc/failures.rst`), against 20 ps |
| first strobe pulse at slow | at slow, full band and code 127, the first strobe pulse after 100 ns of pause is 589 ps wide at slice B's pads, 35 ps short of the later pulses because the channel has settled low, and the delay line multiplies that to 288 ps at clk_r against 541 ps (path deck, extracted receiver, Design failures, The first strobe pulse). The row `first_pulse_margin` holds the first pulse that samples a data bit at the trained code, 203 ps over the resolve time at slow. Slicer clocks from edges of one polarity would remove the dependence on pulse width. |
| sampling point | one delay code serves both slicers, so the strobe path's rise against fall (17 to 38 ps at the trained codes) puts the fall slicer 21.8 ps early at fast, after three attempts (`doc/failures.rst`), and other stretches of PRBS7 put the rise slicer 20.8 ps late at typical (`make lane`, four runs) |
| training budget | 27,485 word clocks at typical and 28,517 at fast with the eye scan's two bursts a point of ten words, against about 28,200 planned and 50,000 allowed |
| calibration at mismatch | sample 19 of `make zq-mismatch` stops on a too small time step with both integration methods and gives no figure (`doc/zq_mismatch.rst`) |
| strobe table at fast | the strobe table and the lane's strobe at fast are 2.46 and 4.21 ps from their references (3 and 5 allowed) |
| power-up pulse on dq | when tx_en first rises after reset, dq carries a pulse of about 1 ns and 200 mV (idle deck, 6.2 to 7.2 ns), the mux tree's power-up state flushing out; in the lane it falls two words before the data with slice B's gate shut |
| calibration watchdog | the trainer's calibration phase limit (14,336 word clocks) lies behind zqcal's own time-outs and beyond the model's limit on the bench resistor's connection (6,209), so a stall inside a search trips the model's assertion before the watchdog |
| main job | `make lane` on 1e5cc2a took 17.8 minutes on 8 cores against the aim of about 12, its critical path the driver's code search, the full band's 5 ps path deck (323 CPU seconds), a range of the line sweep, training and the lane deck; splitting the path deck by code is the next step |

### CPU minutes

Each bench's CPU minutes are its own count of its CPU time and its
simulators' (`cpu_minutes`, Icarus CPU seconds for the logic bench). Each
bench at typical was run by `signoff sim` on 05d130a, whose benches and
circuits are this tree's, and on a949ee0, before ser8 had its input register
and dqs_gate its word-clock latches, the six runs started together on one
machine, so each ratio compares two runs that met the same load. The plan is
the cost table of the architecture (section Verification).

| Bench (typical) | a949ee0 | 05d130a | ratio | planned |
|---|---|---|---|---|
| lane (CPU minutes) | 38.5 | 40.5 | 1.05 | 140 over three corners, 47 a corner |
| lane_half (CPU minutes) | 35.6 | 37.5 | 1.05 | 50 |
| logic (Icarus CPU seconds) | 573.3 | 575.9 | 1.00 | 900 with its fault, 15 CPU minutes |
| interface (CPU minutes, twelve runs, CI run of 05d130a) | | 27.3 | no such bench on a949ee0 | not in the plan |
| flow (CPU minutes, its own logs, CI run of 05d130a) | | 22.8 | not run side by side | 30 |

ser8's register, take clock and tx_en flip-flop and dqs_gate's two latches
and keeper are in every lane deck that holds ser8 or the gate. Between the
two commits the logic changes in a comment alone, and the model's
serialiser takes the byte on the falling word-clock edge and its gate
opens (11 + gate_delay) half cycles after the word-clock edge.

The figures that follow come from the CI run of 05d130a on a clean clone.
The interface bench took 2.2 to 2.4 CPU minutes a run. The logic bench and
its fault took 570.4 and 572.7 Icarus CPU seconds, 1.27 times the plan,
because retrain_vref trains slice B four times, each of the error cases
trains slice B from its reset codes up to its phase, and idle_training
trains once more after idle. The lane bench took 41.7, 41.6 and 42.6 CPU
minutes at typical, slow and fast, lane_half 39.0 and the flow 22.8. The
whole of `.ci/run` took 256 CPU minutes (`/usr/bin/time`, 15,264 s user and
119 s system) and 36.4 minutes on 8 cores, against about 270 planned. The
run of 25bf1fc, whose benches are the same, took 273 CPU minutes and 37.7
minutes, so these totals are recorded and not compared.

## Running

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make lane` | the lane at the typical corner: characterises the blocks in both bands, trains the logic on the model at both speeds, sends PRBS7 through pads and channel at the trained codes in `SEGMENTS` runs side by side (4 by default), prints the block and lane figures and writes `doc/eye_typical.png` |
| `make lane-half` | the same at 0.8 Gb/s with the half band alone, writing `doc/eye_half_typical.png` |
| `make blocks` | the characterisation, training and block figures alone at `CORNER`, without the lane deck |
| `make bathtub` | the estimated bathtub at 1e-12 on the committed typical parameters, `doc/bathtub_typical.png` |
| `make flow` | the logic through the kit's OpenROAD flow to a routed design, with its slack and violations |
| `make logic-paths` | `benches/logic_paths.spice`, the routed clock tree and output paths that the interface bench drives, from the flow's run in `build/flow` |
| `make -j3 interface-scan` | the window around the word-clock edge in which the logic's outputs may change, on transistors at each corner |
| `make logic` | the logic bench closed around the model at the committed typical parameters |
| `make typical-params` | the committed typical parameter set `tests/cases/model_typical`, from the characterisation at typical |
| `make layout`, `make extract` | the receiver front end's GDS in `build/layout/` from `layout/rxfe.py`, and its extracted netlist in `build/extracted/`, which the benches take when run by hand |
| `make layout-png` | `doc/rxfe_layout.png` from the same script |
| `make zq-mismatch` | calibration on the transistor receiver at 20 mismatch samples of the fast corner, written to `doc/zq_mismatch.rst`, outside CI |
| `make crossed` | every block's shortest deck at the crossed corners (`doc/corners.rst`), outside CI |
| `make channel`, `make steps` | the channel ladder from the line's geometry, its loss plot, and the step responses at `CORNER` |
| `bash .ci/run` | installs what the tests use, then `make test`: synthesis of the logic, the pending list, then the unit tests beside `signoff run` on every configuration in `signoff/` |

They need ngspice, Icarus Verilog, Yosys, KLayout, OpenROAD and its flow in
`FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT` and `signoff`, which the
machine provides. Every bench takes a
simulator slot (a lock file in `$TMPDIR/souva-slots`, `benches/slots.py`)
for each ngspice or Icarus run, one slot a core, and while a lane bench
runs three of the slots are kept for it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
`signoff run signoff/souva.toml` runs the lane bench and the short block
benches at the typical, slow and fast corners, the interface bench at each
supply end and temperature end of every corner, `lane_half` at typical, and
the logic bench and the flow once, and holds each figure to the
specification's limits in `signoff/souva.limits.toml`, and to the project's
own rows in `signoff/souva.toml`. `signoff run signoff/rxfe.toml` judges the drawn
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
| `benches/` | the lane, driver, interface, offset and logic benches, the characterisation scripts, block decks, the channel, packages and the routed logic's paths |
| `layout/` | the receiver front end's layout script |
| `budget/` | the line's geometry, RLGC and S21, and the model's bathtub |
| `flow/` | the logic's OpenROAD configuration, constraints, flow script and the script that reads its routed paths |
| `signoff/` | the sign-off configurations of the slice and of the drawn receiver, their locked limits and the pending list |
| `doc/` | channel, crossed corners, design review, design failures and plots |
| `tests/` | unit tests, their cases, the committed typical model parameters and the planted faults |
