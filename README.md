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

RESULTS_TABLE

## Running

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lane` | the lane at the typical corner: finds the codes, sends PRBS7 through pads and channel, prints the figures and writes `doc/eye_typical.png` |
| `make test` | unit tests, the pending list, and `signoff run` on every configuration in `signoff/` |

`bash .ci/run` installs the Python packages (numpy, matplotlib, pytest) and
runs `make test`. It needs ngspice, the IHP SG13G2 kit under `PDK_ROOT` and
`signoff`.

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
