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

* breakpoint-free pulse train
* The waveform of pulse(0 1 start edge edge width period) from its start:
* edges of the same length and a plateau of width between them. A pulse
* source sets four breakpoints a cycle, after each of which the solver
* restarts with short steps; a B source with this function sets none. In
* a copy of the droop deck at ss_cold (step offset 187.5 ps) the 2 GHz
* clock drawn this way took 7494 transient iterations against 10028, and
* the droop and firing times moved by less than 0.1 mV and 10 ps.
.func trapezoid(t, start, period, edge, width) {(t >= start) * max(0, min(1,
+ min((t - start - period*floor((t - start)/period))/edge,
+ (2*edge + width - (t - start - period*floor((t - start)/period)))/edge)))}

* on-die logic driver
* The macro's inputs come from kit buffers on the die rails, so their edges
* and levels move with the rail as a real driver's do.
.subckt pin_driver IN OUT VDD VSS
Xbuffer OUT IN VDD VSS sg13g2_buf_4
.ends pin_driver

* trim code pins
* Each bit is pulled to the die rail through 1 kohm, so the code follows
* the rail as a tester's or fuse bank's drive would. A negative code leaves
* every pin open, for a deck whose trim logic drives them through logic_pins.
.subckt code_pins B0 B1 B2 B3 VDD VSS code=8
.param drive={code < 0 ? 0 : 1}
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
Rup0   B0 VDD {drive * bit0 > 0.5 ? 1k : 1g}
Rdown0 B0 VSS {drive * (1 - bit0) > 0.5 ? 1k : 1g}
Rup1   B1 VDD {drive * bit1 > 0.5 ? 1k : 1g}
Rdown1 B1 VSS {drive * (1 - bit1) > 0.5 ? 1k : 1g}
Rup2   B2 VDD {drive * bit2 > 0.5 ? 1k : 1g}
Rdown2 B2 VSS {drive * (1 - bit2) > 0.5 ? 1k : 1g}
Rup3   B3 VDD {drive * bit3 > 0.5 ? 1k : 1g}
Rdown3 B3 VSS {drive * (1 - bit3) > 0.5 ? 1k : 1g}
.ends code_pins

* trim code pins driven by logic
* L0 to L3 are logic levels of 0 to 1 V from dac_bridge outputs. Each is
* scaled to the die rail and applied through 1 kohm, as code_pins does for
* a fixed code.
.subckt logic_pins B0 B1 B2 B3 L0 L1 L2 L3 VDD VSS
Bdrive0 drive0 VSS V = v(L0) * v(VDD, VSS)
Bdrive1 drive1 VSS V = v(L1) * v(VDD, VSS)
Bdrive2 drive2 VSS V = v(L2) * v(VDD, VSS)
Bdrive3 drive3 VSS V = v(L3) * v(VDD, VSS)
Rpin0   drive0 B0 1k
Rpin1   drive1 B1 1k
Rpin2   drive2 B2 1k
Rpin3   drive3 B3 1k
.ends logic_pins
