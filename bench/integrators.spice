* bench side of the two integrators with their clock generator; the deck drives clkraw, rstraw, int1rstraw, int1holdraw, q and qb

* KLU for the sparse solve: the same solution to rounding, about a fifth less time on these netlists
.options klu

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* bench references through the reference buffer's output impedance
.param rref=100
Vrefp vrefps 0 {vrefp}
Vrefn vrefns 0 {vrefn}
Vcm vcms 0 {vcm}
Rrefp vrefps vrefp {rref}
Rrefn vrefns vrefn {rref}
Rcm vcms vcm {rref}

* differential source, 1 kohm in each leg
Rsp sp inp 1k
Rsn sn inn 1k

* clock and controls through kit buffers
Xclkbuf clkraw 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
Xrstbuf rstraw 0 0 vddb vddb rst sky130_fd_sc_hd__buf_2
Xint1rstbuf int1rstraw 0 0 vddb vddb int1_rst sky130_fd_sc_hd__buf_2
Xint1holdbuf int1holdraw 0 0 vddb vddb int1_hold sky130_fd_sc_hd__buf_2

Xbias vdd 0 ib1 ib2 ibuf vcmi bias

Xclk vdd 0 clk rst int1_rst int1_hold 0 0 q qb
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe rst1 rst1b rst2 rst2b hold holdb
+ sel1h sel1hb sel1l sel1lb sel1m sel1mb sel2h sel2hb sel2l sel2lb bufen bufenb bs clockgen

Xint1 vdd 0 inp inn vrefp vrefn vcm vcmi ib1
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst1 rst1b holdb hold
+ sel1h sel1hb sel1l sel1lb sel1m sel1mb y1p y1n y1p y1n vg1p vg1n cmc1 cmref1 integrator1

* next stage and its loads
Xint2 vdd 0 y1p y1n vrefp vrefn vcm vcmi ib2
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst2 rst2b
+ sel2h sel2hb sel2l sel2lb y2p y2n y2p y2n vg2p vg2n cmc2 cmref2 integrator2
Xcomp vdd 0 y2p y2n strobe cq cqb comparator

* test buffer off, with its pad loads
Xbuf vdd 0 y1p y1n tp tn bufen bufenb ibuf buffer
Ctp tp 0 10p
Ctn tn 0 10p
