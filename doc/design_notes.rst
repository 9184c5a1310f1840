=====================
cuadecap design notes
=====================

1 Design failures
=================

Each failure met while building the macro is listed with its cause and its
fix. Figures name the run that made them and come from the schematic.

1.1 Reference filter spread
---------------------------

The first reference filter used 14 kohm of rhigh with 4 pF. The divider
bench gave a filter time constant of 53 ns at ff_hot and 143 ns at ss_cold,
outside 50 to 120 ns. rhigh has a large negative temperature coefficient and
a wide sheet spread. The filter resistor is now 13 kohm of rppd, which gave
64 to 108 ns over the four corners (``signoff sim signoff/cuadecap.toml
divider`` at each corner).

1.2 Filter measured against ground
----------------------------------

The divider bench first read REF against ground. The die VSS rings through
the package after the rail step, so REF appeared to dip by 4 mV and the
time constant read as 4 ns. Every tap is now measured against the die VSS,
and the rail step has a 10 ns edge.

1.3 Series resistor on the source side
--------------------------------------

With the slice's rppd between the switch and VDD, the switch lost gate drive
to the resistor's drop and needed about 1 pF of gate to reach 15 mA at
ss_hot. The resistor now sits between the bank and the switch drain, so the
switch keeps Vgs = VDDH - VDD and the resistor limits the current at the
strong corners.

1.4 Switch gate estimate
------------------------

Sizing the switch from W L Cox gave too little gate charge. The kit's device
needs about 1.4 fF per um of width with Miller charge, so a 416 um switch
loaded the driver with 0.73 pF. The switch is 330 um (0.47 to 0.62 pF over
the corners and the crossed supplies).

1.5 Gate driver speed at ss_hot
-------------------------------

No gate driver reached 300 ps from IN to GN at ss_hot. A four-stage chain
with a NAND and NOR interlock took 634 ps, an interlock from the predriver
about 400 ps, and a two-stage chain within the 30 fF input limit 306 ps.
The hot thick-oxide PMOS is weak against 0.5 pF. The chosen two-stage driver
gives 363 ps at ss_hot and 250 ps at ss_cold, and the latency row carries
the difference.

1.6 Trailing comments in netlists
---------------------------------

ngspice does not read a trailing ``*`` on a device line as a comment. It
took the words after it as parameters and changed a device width. Device
comments in cells/ use ``;`` or ``$``.

1.7 First comparator
--------------------

The first comparator put an 18 um2 a side StrongARM input pair directly on
the divider taps. Its kickback moved REF by 26 mV on average and FAST_UV by
24 mV, so all four channels fired on a quiet rail and missed a 30 mV droop.
It took 374 ps to decide at ss_cold, where the latch stalls near mid-rail
with Vtn + |Vtp| at about 1.1 V, and drew 178 uW at tt. The comparator was
rebuilt with a preamplifier in front of the latch.
