* sine: whole modulator, -6 dBFS tone in bin 5 of 4096, noiseless transient
.include ../circuit/modulator.spice
.include harness.spice

.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param period=488.28125n tramp=2u nreset=8 nsettle=128 nrecord=4096
.param amplitude=0.4 tonebin=5

* tone starts at phase 0 when the record's first settling period begins
Vsp sp 0 sin({vcm} {amplitude/2} {tonebin/(nrecord*period)} {nreset*period})
Vsn sn 0 sin({vcm} {-amplitude/2} {tonebin/(nrecord*period)} {nreset*period})
Vtm0 tm0raw 0 0
Vtm1 tm1raw 0 0

.include conversion.spice

.tran {period} {(nreset+nsettle+nrecord+1)*period} 0 {period/20}

.control
* the controller's d_cosim would make ngspice cut trtol from 7 to 1 for the whole circuit
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(bs)
run
linearize v(bs)
wrdata bits.txt v(bs)
.endc
.end
