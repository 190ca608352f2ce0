* comparator: StrongARM and bit latch on the clock generator's strobe, 1 mV decisions of alternating sign
.include ../circuit/tgate.spice

.param vdd=1.8 vcm=0.9
.param period=488.28125n nwarm=2 ndecide=30
.param vstep=1m vbig=0.5 nbig1=12 nbig2=21

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vcm vcm 0 {vcm}

* 2.048 MHz clock with 1 ns edges through a kit buffer
Vclk clkraw 0 pulse(0 {vdd} {period/10} 1n 1n {period/2-1n} {period})
Xclkbuf clkraw 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2

* clock generator in normal operation, with the bit gate on q and qb
Xclk vdd 0 clk 0 0 0 0 0 q qb
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe rst1 rst1b rst2 rst2b hold holdb
+ sel1h sel1hb sel1l sel1lb sel1m sel1mb sel2h sel2hb sel2l sel2lb bufen bufenb bs clockgen
Xbsload bs 0 0 vddb vddb bsload sky130_fd_sc_hd__inv_1

* gate load of the switches on ph1d and ph1db, which time the strobe
* The first integrator's input switches and the second integrator's bottom-plate
* switches are copied with their channels at vcm.
Xl1p vcm vcm ph1d ph1db vdd 0 tgate wn=4 wp=8
Xl1n vcm vcm ph1d ph1db vdd 0 tgate wn=4 wp=8
Xl2p vcm vcm ph1d ph1db vdd 0 tgate wn=1 wp=2
Xl2n vcm vcm ph1d ph1db vdd 0 tgate wn=1 wp=2

Xcomp vdd 0 inp inn strobe q qb comparator

* input sequence
* The sign alternates every period, so that the latch flips on every decision. Periods
* nbig1 (even, positive) and nbig2 (odd, negative) hold vbig, and each is followed by
* vstep of the other sign. Inputs change a quarter period in, during ph1, as y2 does.
Vstepp sp1 vcm pulse({-vstep/2} {vstep/2} {period/4} 1n 1n {period-1n} {2*period})
Vstepn sn1 vcm pulse({vstep/2} {-vstep/2} {period/4} 1n 1n {period-1n} {2*period})
Vbigp sp sp1 pwl(0 0 {(nbig1+0.25)*period} 0 {(nbig1+0.25)*period+1n} {(vbig-vstep)/2}
+ {(nbig1+1.25)*period} {(vbig-vstep)/2} {(nbig1+1.25)*period+1n} 0
+ {(nbig2+0.25)*period} 0 {(nbig2+0.25)*period+1n} {-(vbig-vstep)/2}
+ {(nbig2+1.25)*period} {-(vbig-vstep)/2} {(nbig2+1.25)*period+1n} 0)
Vbign sn sn1 pwl(0 0 {(nbig1+0.25)*period} 0 {(nbig1+0.25)*period+1n} {-(vbig-vstep)/2}
+ {(nbig1+1.25)*period} {-(vbig-vstep)/2} {(nbig1+1.25)*period+1n} 0
+ {(nbig2+0.25)*period} 0 {(nbig2+0.25)*period+1n} {(vbig-vstep)/2}
+ {(nbig2+1.25)*period} {(vbig-vstep)/2} {(nbig2+1.25)*period+1n} 0)

* second integrator's output on each side
* The resistor is OTA2's output resistance, about 1/gm of its output stage, as its
* nulling resistor is sized. Ci2 returns to the virtual ground and the CMFB's sense and
* refresh capacitors to cmc, both quiet at the strobe, so vcm stands in for them.
XRop sp inp 0 sky130_fd_pr__res_high_po w=1 l=12
XRon sn inn 0 sky130_fd_pr__res_high_po w=1 l=12
XCip inp vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCin inn vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCsp inp vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCsn inn vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCrp inp vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCrn inn vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Gear integration, because the trapezoidal rule rings on the regenerating nodes. reltol
* and trtol are tightened to about 130 time points a strobe, because the default steps
* (about 18) set the latch late and turned half of the 1 mV decisions.
.options method=gear reltol=1e-4 trtol=1

.tran 0.1n {(nwarm+ndecide)*period} 0 {period/50}

.control
set wr_singlescale
set wr_vecnames
save v(strobe) v(q) v(qb) v(inp) v(inn)
run
wrdata decide.txt v(strobe) v(q) v(qb) v(inp) v(inn)
.endc
.end
