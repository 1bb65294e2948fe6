# Souva

Souva is one DQ bit and its DQS strobe of an LPDDR-style memory interface on
IHP SG13G2 (1.2 V core, 0.4 V VDDQ). It carries 1.6 Gb/s on one lane from a
byte at 200 MHz to the pad and back to a byte. The driver is a
double-terminated low-swing voltage-mode stage whose pull-up and pull-down
are segmented NMOS legs from VDDQ, with no series resistor, so width alone
sets the output impedance. The receiver is a PMOS-input preamplifier against
a ladder VREF with two StrongARM slicers, one on each strobe edge, each
followed by a 1:4 deserialiser. The strobe is gated inside its preamble and
delayed by a thermometer-coded switched-capacitor line.

Every block is a hand-written ngspice subcircuit on the kit's sg13_lv_nmos,
sg13_lv_pmos, rppd, rhigh and cap_cmim. The training logic, the real-number
model and the half-speed and idle modes are not built yet (see
`signoff/pending`).

## Block diagram

```
 txd[7:0] -> ser8 (8:4, 4:2, DDR 2:1 on both ck800 edges) -> predrv -> drv -> pad -> package
   -> channel: 15 cm, DQ between two switching neighbours, DQS_t and DQS_c on their own lines
   -> package -> pad -> odt + rxfe (preamp vs vref, slicer on DQS rise, slicer on DQS fall)
   -> deser4 x2 -> rxd[7:0], rclk
 DQS: ser8 DQS mux -> predrv -> drv (true and complement) -> ... -> dqs_rx -> dqs_gate -> dly
   -> clkbuf -> slicer clocks clk_r, clk_f, and rx_div (divide by 4, reset while the gate is shut)
```

## Results

The lane figures come from the schematic, from `signoff sim signoff/souva.toml
lane --corner C` run on 2026-12-19, one corner a run. The typical and fast
runs were made before the strobe sweep timed its first edge and before the
bench counted bytes from the gate's opening (see `doc/failures.rst`). Their
waveforms give the same figures under the present counting. The slow run was
made after both changes. Each run finds its
codes from block runs at the corner, then sends PRBS7 on DQ in two runs of
104 bits with switching neighbours, and compares every byte that slice B
deserialises with the bits sent. 208 bits at a corner prove no error rate:
they show a working lane.

| Figure | typical | fast | slow | Limit |
|---|---|---|---|---|
| PRBS7 bits compared | 208 | 208 | 208 | at least 127 |
| PRBS7 errors | 0 | 0 | 0 | 0 |
| last data byte received | yes | yes | yes | |
| eye height at slice B's pad (mV) | 146.5 | 146.3 | 142.9 | at least 60 |
| eye width at slice B's pad (UI) | 0.781 | 0.875 | 0.688 | at least 0.5 |
| energy, both slices' supplies, data words (pJ/bit) | 3.97 | 4.69 | 3.26 | at most 14 (typical) |
| pull-up / pull-down at VDDQ/2 (ohm) | 49.95 / 50.00 | 50.03 / 50.36 | 49.95 / 49.89 | 44 to 56 |
| word-clock skew between slices after reset (ps) | 0.00 | 0.00 | 0.00 | |
| gate opening to the nearer end of the preamble (ps) | 1192 | 1111 | 1194 | 600 (design budget) |

The eye is measured at slice B's DQ pad against VREF over every bit but the
first and last four of each run. The energy is drawn from the vdd and vddq
sources of slice A and slice B over the data words, the neighbours' own
supplies left out. The eye of the typical run is in `doc/eye_typical.png`.

![typical eye](doc/eye_typical.png)

### Codes

Until the training logic exists, `benches/lane.py` finds the codes at each
corner from block runs. The driver legs come from per-leg DC currents at the
pad held at VDDQ/2 (`benches/codes.py`). VREF is the tap nearest the middle of
the ones and zeros levels that a short run of the lane leaves at slice B's
pad. gate_delay and the gate's word clock put the opening nearest the middle
of the last two strobe periods before the first strobe edge. The delay code
puts both slicer clocks nearest the middle of the data bits, from a sweep of
dly and clkbuf at nine codes and the strobe and data edges of the short run,
with the preamplifier's delay taken as 80 ps.

| Code | typical | fast | slow |
|---|---|---|---|
| pu_code / pd_code | 51 / 56 | 19 / 34 | 108 / 96 |
| vref_code | 8 | 7 | 8 |
| dly_units (thermometer count) | 30 | 32 | 6 |
| gate word / gate_delay | 3 / 7 | 3 / 7 | 3 / 7 |

### Blocks

These figures come from the block decks in `benches/blocks/`, run with
`benches/ngspice.py` at the corner named, on the schematic.

| Block | MOSFETs | Figure at typical | Deck |
|---|---|---|---|
| ser8 | 136 | 0 bit errors in 80, DQ to DQS skew 6.5 ps, mux setup 340 ps (205 ps slow) | ser8_stream.cir |
| predrv | 74 | leg gate edge 55 ps (72.6 ps slow), sides never both on | predrv_edges.cir |
| drv | 16 | 50 ohm at every corner with 15 % code spare, step 1.57 % at fast | drv_impedance.cir |
| pad | 2 | 198.8 fF at 0.1 V | pad_cap.cir |
| odt | 1 | 50.0 ohm, switch 13.3 % | odt_dc.cir |
| vref | 72 | 12.5 mV step, settles to 1 mV in 80 ns | vref_ladder.cir |
| rxfe | 44 | resolves 20 mV in 280 ps (388 ps slow), preamplifier gain 3.3 | rxfe_resolve.cir, rxfe_preamp.cir |
| deser4 | 64 | 0 errors in 16 bytes, setup 59 ps (84 ps slow) | deser4_bytes.cir, deser4_setup.cir |
| rx_div | 35 | first rclk 160 ps after the fourth clk_f edge | rx_div_reset.cir |
| dqs_rx | 12 | duty-cycle error 1.2 ps | dqs_rx_dcd.cir |
| dqs_gate | 100 | opening 2.17 ns + 0.625 ns a code after the word-clock edge | dqs_gate_delay.cir |
| dly | 340 | monotonic, 10.6 ps largest step, 1209 ps range (full band) | dly_delay.cir, `benches/dly_sweep.py` |
| clkbuf | 22 | clk_r to clk_f skew 0.83 ps | clkbuf_skew.cir |

The channel loses 3.00 dB at 800 MHz over its 15 cm (`budget/link.py`,
checked against the ngspice ladder by `tests/test_channel.py`).

![channel loss](doc/channel_loss.png)

## Open items

Besides the rows in `signoff/pending`, these block budgets of the design are
not met yet. Each figure is from the block deck named, on the schematic.

| Item | Budget | Figure |
|---|---|---|
| deser4 setup at slow | at least 100 ps | 84 ps of setup needed, from a 625 ps window (deser4_setup.cir) |
| rxfe offset sigma | at most 2 mV | 2.3 mV, 16 mismatch seeds at typical (rxfe_threshold.cir) |
| dly half-band range at fast | at least 1.4 ns | 1353 ps, codes 0 and 127 (dly_delay.cir) |
| dly rise and fall delay | within 20 ps | 97 ps apart at code 127, slow corner (the lane's strobe sweep) |
| dqs_gate steps | 625 ps | alternate by 39 ps |
| rx_rst hold after the gate closes | longer than the strobe in flight | 2.3 to 2.9 ns, against up to 4.3 ns of dly and clkbuf at slow |
| predrv size | about 60 MOSFETs | 74 |

The lane still received every compared bit at all three corners in the runs
above, because its transfer closes the gate a word after the last strobe edge.

## Running

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make lane` | the lane at the typical corner: finds the codes, sends PRBS7 through pads and channel, prints the figures and writes `doc/eye_typical.png` (about 20 minutes on two cores) |
| `bash .ci/run` | installs what the tests use, then `make test`: the unit tests, the pending list, and `signoff run` on every configuration in `signoff/` (about 25 minutes on 8 cores) |

Both need ngspice, the IHP SG13G2 kit under `PDK_ROOT` and `signoff`, which
the machine provides.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
`signoff run signoff/souva.toml` runs the benches at the typical, slow and
fast corners and holds each figure to the specification's limits in
`signoff/souva.limits.toml`. Only its last line `SIGNOFF PASS` is signed off.
While any row or part stands in `signoff/pending`, the run ends `SIGNOFF OPEN`.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and `slice.spice` above them |
| `benches/` | the lane bench, block decks, the channel and packages |
| `budget/` | the link budget and the channel's S21 |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `tests/` | unit tests and their cases |
