* sine16k: whole modulator, -6 dBFS tone in bin 21 of 16384, noiseless transient
.include ../circuit/modulator.spice
.include harness.spice

.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param period=488.28125n tramp=2u nreset=8 nsettle=128 nrecord=16384
.param amplitude=0.4 tonebin=21

* tone starts at phase 0 when the record's first settling period begins
Vsp sp 0 sin({vcm} {amplitude/2} {tonebin/(nrecord*period)} {nreset*period})
Vsn sn 0 sin({vcm} {-amplitude/2} {tonebin/(nrecord*period)} {nreset*period})
Vint1rst int1rstraw rstraw 0
Vhold int1_hold 0 0
Vmid dac1_mid 0 0
Vbufen buf_en 0 0

.include conversion.spice

.tran {period} {(nreset+nsettle+nrecord+1)*period} 0 {period/20}

.control
set wr_singlescale
set wr_vecnames
save v(bs)
run
linearize v(bs)
wrdata bits.txt v(bs)
.endc
.end
