* ---------------------------------------------------------------------------
* package.inc    package network and on-die decap of the benches
* ---------------------------------------------------------------------------

* one package rail, 2 nH and 0.1 ohm
.subckt package_rail BOARD DIE
Lpackage BOARD mid 2n
Rpackage mid   DIE 0.1
.ends package_rail

* on-die decap in 1 pF cap_cmim units
* Many parallel units keep the series resistance of the MIM model at a few
* milliohms, as on a real die.
.subckt die_decap TOP BOTTOM units=1
Xunit TOP BOTTOM cap_cmim w=25.82u l=25.82u m={units}
.ends die_decap

* on-die logic driver
* The macro's inputs come from kit buffers on the die rails, so their edges
* and levels move with the rail as a real driver's do.
.subckt pin_driver IN OUT VDD VSS
Xbuffer OUT IN VDD VSS sg13g2_buf_4
.ends pin_driver

* trim code pins
* Each bit is pulled to the die rail through 1 kohm, so the code follows
* the rail as a tester's or fuse bank's drive would.
.subckt code_pins B0 B1 B2 B3 VDD VSS code=8
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
Rup0   B0 VDD {bit0 > 0.5 ? 1k : 1g}
Rdown0 B0 VSS {bit0 > 0.5 ? 1g : 1k}
Rup1   B1 VDD {bit1 > 0.5 ? 1k : 1g}
Rdown1 B1 VSS {bit1 > 0.5 ? 1g : 1k}
Rup2   B2 VDD {bit2 > 0.5 ? 1k : 1g}
Rdown2 B2 VSS {bit2 > 0.5 ? 1g : 1k}
Rup3   B3 VDD {bit3 > 0.5 ? 1k : 1g}
Rdown3 B3 VSS {bit3 > 0.5 ? 1g : 1k}
.ends code_pins
