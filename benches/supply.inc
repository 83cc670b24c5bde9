* package supply: the board's source reaches the die's vdd through one bond wire, while
* vss is the exposed pad, taken as a low-inductance ground
lbond vdd_pin vdd_bond 1n
rbond vdd_bond vdd 0.2
