* testmode: integrator-step frame from the tm pins, step read at the pads, then a reset and a code change mid-frame
.include ../circuit/modulator.spice
.include harness.spice

.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param period=488.28125n tramp=2u nreset=8 nframe=24 nhold=4
.param vt=0.2

* tester's DC input
Vsp sp 0 {vcm+vt/2}
Vsn sn 0 {vcm-vt/2}

* The modulator converts from nreset, as it does before a tester enters test mode, so that the
* CMFB has settled when the frame begins. The tester sets tm0 in the middle of period nframe - 5:
* two synchronizer stages and the agreeing sample take three edges, and the controller's lead
* period with int1_hold high comes before frame period 0.
* After the measured step the rst pin is pulsed in frame period nabort. The controller leaves
* reset two edges after the pin, holds int1_rst a period past int1_hold, and starts the frame
* again eight periods after the pulse (nrestart = nframe + nabort + 8). tm0 then falls in the
* new frame's period 4, so that the return to normal mode lands on the transfer period.
.param nabort=14 nrestart=46
Vtm0 tm0raw 0 pwl(0 0 {(nframe-4.5)*period} 0 {(nframe-4.5)*period+1n} {vdd}
+ {(nrestart+4.5)*period} {vdd} {(nrestart+4.5)*period+1n} 0)
Vtm1 tm1raw 0 0
.param nagain={nframe+nabort} nrepeat=1

* Default integration and tolerances. Gear with KLU and bypass at default tolerances
* reads the pad overshoot near 9% at tt, where tight tolerances give 5.1 to 5.7%.
* Steps of at most about 1 ns. With period/20, one 7.7 ns step at ss_cold spanned ph1's rising
* edge, and the hold latch, closed at the time, came out of it on its other state.
.tran {period} {(nrestart+12)*period} 0 {period/500}

.control
* the controller's d_cosim would make ngspice cut trtol from 7 to 1 for the whole circuit
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(xdut.int1_rst) v(tp) v(tn) v(xdut.y1p) v(xdut.y1n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vcmi) v(xdut.ph1) v(xdut.ph1d) v(xdut.ph2) v(xdut.ph2d) v(xdut.rst1) v(xdut.hold) v(xdut.xclk.mid)
run
wrdata frame.txt v(xdut.int1_rst) v(tp) v(tn) v(xdut.y1p) v(xdut.y1n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vcmi) v(xdut.ph1) v(xdut.ph1d) v(xdut.ph2) v(xdut.ph2d) v(xdut.rst1) v(xdut.hold) v(xdut.xclk.mid)
.endc
.end
