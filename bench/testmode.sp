* testmode: integrator-step frame with the controls from the bench, step read at the pads
.include ../circuit/modulator.spice
.include harness.spice

.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param period=488.28125n tramp=2u nreset=8 nframe=24 nhold=4
.param vt=0.2

* tester's DC input
Vsp sp 0 {vcm+vt/2}
Vsn sn 0 {vcm-vt/2}

* The modulator converts from nreset to nframe, as it does before a tester enters test mode,
* so that the CMFB has settled when the frame begins.
* frame from period nframe: reset 8 periods, sample in period 8 with the DAC at vcm, then hold
* int1_hold is issued a period early, because its retiming delays it by a period, so that it
* holds the input switches open through reset and again after the sample
Vint1rst int1rstraw 0 pwl(0 0 {nframe*period+period/10+2n} 0 {nframe*period+period/10+3n} {vdd}
+ {(nframe+8)*period+period/10+2n} {vdd} {(nframe+8)*period+period/10+3n} 0)
Vhold holdraw 0 pwl(0 0 {(nframe-1)*period+period/10+2n} 0 {(nframe-1)*period+period/10+3n} {vdd}
+ {(nframe+7)*period+period/10+2n} {vdd} {(nframe+7)*period+period/10+3n} 0
+ {(nframe+8)*period+period/10+2n} 0 {(nframe+8)*period+period/10+3n} {vdd})
Vmid midraw 0 pwl(0 0 {(nframe+8)*period+period/10+2n} 0 {(nframe+8)*period+period/10+3n} {vdd})
Xholdbuf holdraw 0 0 vddb vddb int1_hold sky130_fd_sc_hd__buf_2
Xmidbuf midraw 0 0 vddb vddb dac1_mid sky130_fd_sc_hd__buf_2
Vbufen buf_en 0 {vdd}

* Default integration and tolerances. Gear with KLU and bypass at default tolerances
* reads the pad overshoot near 9% at tt, where tight tolerances give 5.1 to 5.7%.
* Steps of at most about 1 ns. With period/20, one 7.7 ns step at ss_cold spanned ph1's rising
* edge, and the hold latch, closed at the time, came out of it on its other state.
.tran {period} {(nframe+9+nhold)*period} 0 {period/500}

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(xdut.y1p) v(xdut.y1n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vcmi) v(xdut.ph1) v(xdut.ph1d) v(xdut.ph2) v(xdut.ph2d) v(xdut.rst1) v(xdut.hold) v(xdut.xclk.mid)
run
wrdata frame.txt v(tp) v(tn) v(xdut.y1p) v(xdut.y1n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vcmi) v(xdut.ph1) v(xdut.ph1d) v(xdut.ph2) v(xdut.ph2d) v(xdut.rst1) v(xdut.hold) v(xdut.xclk.mid)
.endc
.end
