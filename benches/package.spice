.subckt package die ball vss
Lpkg die ball 1n
* ball and via capacitance, the die side gets the pad block
Cpkg ball vss 0.5p
.ends package
