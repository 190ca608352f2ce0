* cellsense modulator, normal and test-mode paths
.include tgate.spice
.include integrator1.spice
.include integrator2.spice
.include controller.spice

.subckt modulator vdd vss inp inn vrefp vrefn vcm clk rst tm0 tm1 bs tp tn

Xbias vdd vss ib1 ib2 ibuf vcmi bias

Xctl vdd vss clk rst tm0 tm1 int1_rst int1_hold dac1_mid buf_en controller

Xclk vdd vss clk rst int1_rst int1_hold dac1_mid buf_en q qb
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe rst1 rst1b rst2 rst2b hold holdb
+ sel1h sel1hb sel1l sel1lb sel1m sel1mb sel2h sel2hb sel2l sel2lb bufen bufenb bs clockgen

Xint1 vdd vss inp inn vrefp vrefn vcm vcmi ib1
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst1 rst1b holdb hold
+ sel1h sel1hb sel1l sel1lb sel1m sel1mb y1p y1n y1p y1n vg1p vg1n cmc1 cmref1 integrator1

Xint2 vdd vss y1p y1n vrefp vrefn vcm vcmi ib2
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst2 rst2b
+ sel2h sel2hb sel2l sel2lb y2p y2n y2p y2n vg2p vg2n cmc2 cmref2 integrator2

Xcomp vdd vss y2p y2n strobe q qb comparator

Xbuf vdd vss y1p y1n tp tn bufen bufenb ibuf buffer
.ends modulator
