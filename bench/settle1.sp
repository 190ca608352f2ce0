* settle1: first integrator settling from a 0.5 V differential step in a stretched ph2
.include ../circuit/tgate.spice
.include ../circuit/integrator1.spice
.include ../circuit/integrator2.spice
.include integrators.spice

.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param period=488.28125n nreset=10 nstretch=4 settle_band=0.25m
.param a1=0.5 u=-0.2

* u = -0.2 V against a DAC at +0.8 V gives a1 (u - v) = -0.5 V
Vsp sp 0 {vcm+u/2}
Vsn sn 0 {vcm-u/2}
Vq q 0 {vdd}
Vqb qb 0 0

* clock edges a tenth of a period after each multiple; the gate drops nstretch pulses
* after the sampling period, so that ph2 lasts nstretch + 0.5 periods
Vclkp clkp 0 pulse(0 {vdd} {period/10} 1n 1n {period/2-1n} {period})
Ven clken 0 pwl(0 {vdd} {(nreset+1)*period} {vdd} {(nreset+1)*period+1n} 0
+ {(nreset+1+nstretch)*period} 0 {(nreset+1+nstretch)*period+1n} {vdd})
Xclkand clkp clken 0 0 vddb vddb clkraw sky130_fd_sc_hd__and2_1
* Reset as the controller gives it: the rst pin and int1_hold fall one period before
* int1_rst, because the clock generator's two latches delay hold by a period, so that
* the input is sampled in period nreset and transferred in the ph2 that follows.
Vrstpin rstraw 0 pwl(0 {vdd} {(nreset-1)*period+period/10+2n} {vdd} {(nreset-1)*period+period/10+3n} 0)
Vhold int1holdraw 0 pwl(0 {vdd} {(nreset-1)*period+period/10+2n} {vdd} {(nreset-1)*period+period/10+3n} 0)
Vrst int1rstraw 0 pwl(0 {vdd} {nreset*period+period/10+2n} {vdd} {nreset*period+period/10+3n} 0)

.tran 1n {(nreset+1+nstretch)*period} 0 5n

.control
set wr_singlescale
set wr_vecnames
save v(y1p) v(y1n) v(ph1) v(ph2d) v(ph2)
run
wrdata settle.txt v(y1p) v(y1n) v(ph1) v(ph2d) v(ph2)
.endc
.end
