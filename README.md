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
the logic finds on it are the ones the transistor lane runs at. Half speed,
idle with retained codes, the drawn receiver and the OpenROAD flow are not
built yet (see `signoff/pending`).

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

## Results

The figures below come from the schematic (no block is drawn yet), from
`bash .ci/run` on a clean clone of commit e3eb23c on 2026-12-20 (the same
figures as the runs of 693a906, 338b819, cbaff99 and 1f4a0d4), whose
`signoff run signoff/souva.toml` runs each command bench once a corner.

### Lane

At each corner the lane bench characterises the blocks, writes the model's
parameters, trains the logic on the model in Icarus, and then sends 128 bits
of PRBS7 on DQ with PRBS7 neighbours of other seeds, through pads, packages
and the channel, to slice B's receive half at the codes that the logic found.
The neighbours are bench sources behind 50 ohm, the driver's calibrated
impedance, with the 20 to 80 % edges of slice A's own pad, switching at the
victim's pad edges.
Every byte that slice B deserialises is compared with the bits sent. About
130 bits at a corner prove no error rate: they show a working lane.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 bits compared | 132 | 133 | 131 | at least 127 |
| PRBS7 errors | 0 | 0 | 0 | 0 |
| eye height at slice B's pad, middle of the eye width (mV) | 138.2 | 138.4 | 137.0 | at least 60 |
| eye width at slice B's pad (UI) | 0.688 | 0.656 | 0.719 | at least 0.5 |
| model eye height / width against the lane (%) | 0.94 / 4.55 | 0.68 / 4.76 | 1.30 / 2.17 | at most 20 |
| energy, both slices' supplies, data words (pJ/bit) | 4.26 | 3.54 | 5.15 | at most 14 (typical) |
| trained sampling point after the middle of the eye at the slicer input, rise / fall slicer (ps) | 34.4 / 33.2 | 70.7 / 55.2 | 68.0 / 52.5 | |
| word-clock skew between slices after reset (ps) | 0.00 | 0.00 | 0.00 | |

The eye is measured at slice B's DQ pad against the trained VREF over every
bit but the first and last four, and its height is taken at the middle of its
width, where a centred strobe samples. The model's eye is simulated in Icarus
on the same bit patterns. The energy is drawn from the vdd and vddq sources of
slice A and slice B over the data words; the neighbours' sources are left
out.

The plots below come from `benches/lane.py --plot` run by hand at each corner
on commit a90ebb6's benches (schematic), whose figures equal the CI run's.

![typical eye](doc/eye_typical.png)
![slow eye](doc/eye_slow.png)
![fast eye](doc/eye_fast.png)

### Codes found by the logic on the model

Slice A calibrates its driver alone (MODE bit 2), as the lane sends from A to
B; slice B then trains in full: VREF wait, calibration, eye scan, word lock
and the final PRBS check. The word clocks count slice B's training.

| Code | typical | slow | fast |
|---|---|---|---|
| pu_code / pd_code | 43 / 54 | 83 / 95 | 21 / 33 |
| vref_code | 7 | 7 | 7 |
| dly_units (thermometer count) | 65 | 21 | 109 |
| gate word / gate_delay (logic constants) | 2 / 3 | 2 / 3 | 2 / 3 |
| training (word clocks) | 25,205 | 25,661 | 26,237 |

### Blocks

From the blocks bench (`benches/blocks.py`) at each corner, schematic. The
delay-line rows come from all 128 codes of both bands, measured from slice
B's DQS pads after the channel to the slicer clock.

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| pull-up / pull-down at VDDQ/2, codes from the model (ohm) | 50.38 / 50.37 | 49.81 / 49.59 | 50.54 / 50.80 | 44 to 56 |
| DQS delay steps that add no delay | 0 | 0 | 0 | 0 |
| full band: largest step / range (ps) | 11.7 / 1274 | 19.3 / 2010 | 7.7 / 789 | at most 20 / at least 700 |
| half band: largest step / range (ps) | 21.6 / 2381 | 35.7 / 3855 | 13.4 / 1464 | at most 40 / at least 1400 |
| strobe rise against fall, worst code, full / half band (ps) | 31.4 / 44.5 | 84.9 / 55.5 | 34.3 / 46.3 | 20 (project), not met |
| slicer resolve, 20 mV either side of VREF (ps) | 287 | 393 | 213 | at most 625 (500 project) |
| gate opening after the preamble window's start / before the first strobe edge, full speed (ps) | 1027 / 1105 | 834 / 1208 | 1157 / 1041 | at least 600 (project) |
| the same at half speed (ps) | 2236 / 2396 | 2027 / 2515 | 2376 / 2322 | at least 600 (project) |
| rx_rst release after the longest strobe path, full / half speed (ps) | 3740 / 9586 | 1927 / 6808 | 4905 / 11372 | at least 0 (project) |
| slowest slicer decision to the deser4 edge (ps) | 338 | 232 | 402 | at least 100 (project) |
| DQ pin (fF) / DQ path, pad to slicer input (ps) | 443 / 78 | 448 / 98 | 442 / 64 | |
| model parameters against the committed typical set (%) | 2.55 | | | at most 5 (project) |
| training on the model, full / half speed (word clocks) | 25,205 / 25,205 | 25,661 / 25,661 | 26,237 / 26,237 | at most 50,000 |

The driver bench (`benches/driver.py`) runs the leg sweep and code search at
every corner with each supply at both ends and both temperature ends. The
least code range left beyond the 50 ohm codes is 11.8 % (ss, -40 C, VDD
1.14 V, VDDQ 0.42 V) against the project's 10 %, and the largest code step at
the fast corner is under 2 % of 50 ohm. The channel is described in
`doc/channel.rst` (3.27 dB at 800 MHz over 15 cm of coupled microstrip,
-19.9 % far-end crosstalk), and the crossed corners in `doc/corners.rst`.

![channel loss](doc/channel_loss.png)

### Logic

The logic bench (`tb/logic_tb.sv`, `python3 benches/icarus.py logic`) runs
two slices of logic on two model slices at the committed typical parameters.
The training case runs first and prints the codes it found; latency_75,
prbs_errors, gate_parity and divider_states load those codes through the
registers instead of training the lane again, and latency_75 and prbs_errors
then train slice B once more for what they check.

| Case | What it checks |
|---|---|
| training | slice A calibrates alone, then both slices train at full speed to error-free whole words, words both ways, sampling point near the middle of the eye |
| zq_open | an open bench resistor ends calibration in its time-out and error code, the previous codes kept |
| calibrate_only | a training start with MODE bit 2 set calibrates the driver alone, within one code of the training case's, and keeps the receiver's codes |
| latency_75 | 75 bits of extra receive latency give whole words |
| reset_vref | a reset in the middle of the VREF sweep, then calibration, reaches a clean start's codes |
| prbs_errors | seven flipped bits are counted exactly |
| registers | register write, read and override reach the slice ports |
| gate_parity | gate openings on odd and even word-clock counts give whole words |
| divider_states | two slices whose dividers start apart divide in phase after one reset |

A reset run in Icarus counts the outputs of the logic top that are unknown
after reset. The logic synthesises with Yosys (`make synth`, about 5,250
cells).

## Open items

Besides the rows in `signoff/pending`, these are known and not mended yet.

| Item | Figure |
|---|---|
| strobe rise against fall | up to 85 ps at slow, full band, code 127, against 20 ps after three attempts (`doc/failures.rst`) |
| trained sampling point | the transistors sample 34 ps (typical) to 71 ps (slow) after the middle of the eye at the slicer input, while the model centres it; the delay table's clock load (30 fF) and the switched-off units' plate levels at start-up differ from the lane, and the lane's 25 ps time step lengthens the delay line: the typical sweep deck reads 2.5, 11 and 44 ps longer at 10, 20 and 50 ps steps than at 5 ps |
| receiver offset sigma | 1.78, 2.05 and 1.83 mV at typical, slow and fast from 64 seeds by hand, against the 2 mV plan at slow |
| training budget | 25,205 word clocks at typical with the eye scan's two bursts a point, against about 28,200 planned and 50,000 allowed |
| CI cost | 168 CPU minutes and 26 minutes on 8 cores for the whole of `.ci/run` (e3eb23c), against 150 CPU minutes and 30 minutes, not met; the runs of cbaff99 and 1f4a0d4, with the same benches, took 144 and 162 (table below) |

### CPU minutes of CI

From the run of `bash .ci/run` named above, each command bench's own count of
its CPU time and its simulators' (`cpu_minutes`), and Icarus's time for the
logic bench; the whole run's count is from `/usr/bin/time`.

| Bench | typical | slow | fast |
|---|---|---|---|
| blocks | 26.5 | 25.7 | 25.6 |
| lane | 23.6 | 23.8 | 23.6 |
| logic (no corner), and again under fault_logic | 4.9 | | |
| whole of `.ci/run` | 168 in all, 26 minutes | | |

That is over the 150 CPU minutes that CI is allowed, and within its 30
minutes on 8 cores. The two runs before it ran the same benches: cbaff99
took 144 CPU minutes and 23 minutes (blocks 22.0, 21.5 and 22.2, lane 19.2,
20.5 and 20.5, logic 3.8), and 1f4a0d4 162 and 24 (blocks 25.3, 24.3 and
25.2, lane 22.1, 23.3 and 23.0, logic 4.2). Every bench moved alike between
the three runs, so the difference is this machine's speed, which moves
between runs; earlier runs took 151, 151 and 157 to 192 (`doc/failures.rst`,
CI over its budget). Each ngspice run logs its own CPU seconds as the last
line of its log. In the run of e3eb23c the strobe table's path and sweep
decks took 17.1 of the blocks bench's 26.5 CPU minutes at typical, and the
lane's strobe table 6.4 and its 128-bit transistor deck 11.0 of the lane's
23.6.

## Running

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make lane` | the lane at the typical corner: characterises the blocks, trains the logic on the model, sends PRBS7 through pads and channel at the trained codes, prints the figures and writes `doc/eye_typical.png` |
| `make blocks` | every block at `CORNER`, the model's parameters, training at both speeds and the transistor driver at the codes found |
| `make logic` | the logic bench closed around the model at the committed typical parameters |
| `make typical-params` | the committed typical parameter set `tests/cases/model_typical`, from the blocks bench |
| `make crossed` | every block's shortest deck at the crossed corners (`doc/corners.rst`), outside CI |
| `make channel`, `make steps` | the channel ladder from the line's geometry, its loss plot, and the step responses at `CORNER` |
| `bash .ci/run` | installs what the tests use, then `make test`: synthesis of the logic, the pending list, then the unit tests beside `signoff run` on every configuration in `signoff/` |

They need ngspice, Icarus Verilog, Yosys, the IHP SG13G2 kit under
`PDK_ROOT` and `signoff`, which the machine provides. Every bench takes a
simulator slot (a lock file in `$TMPDIR/souva-slots`, `benches/slots.py`)
for each ngspice or Icarus run, one slot a core, and while a lane bench
runs three of the slots are kept for it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
`signoff run signoff/souva.toml` runs the benches at the typical, slow and
fast corners and holds each figure to the specification's limits in
`signoff/souva.limits.toml`, and to the project's own rows in
`signoff/souva.toml`. Only its last line `SIGNOFF PASS` is signed off. While
any row or part stands in `signoff/pending`, the run ends `SIGNOFF OPEN`.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and `slice.spice` above them |
| `rtl/` | the training logic, one module a file |
| `model/` | the real-number model and its parameter files |
| `tb/` | the logic bench and the training bench, on the model |
| `benches/` | the blocks, lane, driver and logic benches, the characterisation scripts, block decks, the channel and packages |
| `budget/` | the line's geometry, RLGC and S21 |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | channel, crossed corners, design review, design failures and plots |
| `tests/` | unit tests, their cases, the committed typical model parameters and the planted faults |
