* loop: whole modulator on the sine bench's tone, then a reset from the rst pin alone
.include ../circuit/modulator.spice
.include harness.spice

.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param period=488.28125n tramp=2u nreset=8 nfirst=200 nrepeat=8 nsecond=40
.param nagain={nreset+nfirst}
.param amplitude=0.4 tonebin=5 nrecord=4096

* tone of the sine bench, from phase 0 when the reset ends
Vsp sp 0 sin({vcm} {amplitude/2} {tonebin/(nrecord*period)} {nreset*period})
Vsn sn 0 sin({vcm} {-amplitude/2} {tonebin/(nrecord*period)} {nreset*period})

* int1_rst stays low, so only the rst pin can clear the first integrator
Vtm0 tm0raw 0 0
Vtm1 tm1raw 0 0

.include conversion.spice

.tran {period} {(nagain+nrepeat+nsecond)*period} 0 {period/20}

.control
* the controller's d_cosim would make ngspice cut trtol from 7 to 1 for the whole circuit
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(bs) v(inp) v(inn) v(xdut.ph1) v(xdut.ph2) v(xdut.ph1d) v(xdut.ph2d) v(xdut.rst1) v(xdut.rst2)
+ v(xdut.sel1h) v(xdut.sel1l) v(xdut.sel1m) v(xdut.sel2h) v(xdut.sel2l)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
run
wrdata loop.txt v(bs) v(inp) v(inn) v(xdut.ph1) v(xdut.ph2) v(xdut.ph1d) v(xdut.ph2d) v(xdut.rst1) v(xdut.rst2)
+ v(xdut.sel1h) v(xdut.sel1l) v(xdut.sel1m) v(xdut.sel2h) v(xdut.sel2l)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
