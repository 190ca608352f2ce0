* bench side of the whole modulator

* KLU for the sparse solve: the same solution to rounding, about a fifth less time on these netlists
.options klu

* supply ramp, bench cells on their own supply so that power counts the IP alone
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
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

* 2.048 MHz clock with 1 ns edges; each edge rises a tenth of a period after a multiple of the period
Vclk clkraw 0 pulse(0 {vdd} {period/10} 1n 1n {period/2-1n} {period})
Xclkbuf clkraw 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2

* reset released just after a rising clock edge, as from a register, and asserted again
* for nrepeat periods from period nagain where a deck asks for it
.param nagain=1e6 nrepeat=1
Vrst rstraw 0 pwl(0 {vdd} {nreset*period+period/10+2n} {vdd} {nreset*period+period/10+3n} 0
+ {nagain*period+period/10+2n} 0 {nagain*period+period/10+3n} {vdd}
+ {(nagain+nrepeat)*period+period/10+2n} {vdd} {(nagain+nrepeat)*period+period/10+3n} 0)
Xrstbuf rstraw 0 0 vddb vddb rst sky130_fd_sc_hd__buf_2
* test-mode pins from the tester, which the deck drives on tm0raw and tm1raw
Xtm0buf tm0raw 0 0 vddb vddb tm0 sky130_fd_sc_hd__buf_2
Xtm1buf tm1raw 0 0 vddb vddb tm1 sky130_fd_sc_hd__buf_2

* bitstream into the decimator, whose input is about a kit inverter's gate
Xbsload bs 0 0 vddb vddb bsload sky130_fd_sc_hd__inv_1

Xdut vdd 0 inp inn vrefp vrefn vcm clk rst tm0 tm1 bs tp tn modulator

* pad loads
Ctp tp 0 10p
Ctn tn 0 10p
