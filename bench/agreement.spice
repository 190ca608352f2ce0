* whole modulator at a DC input of 0.25 full scale from supply ramp and reset, for the agreement bench
* The corner's models and cells come before this file, from the command bench's own deck.
.include ../circuit/modulator.spice
.include harness.spice

.param period=488.28125n tramp=2u nreset=8 nrecord=512
.param udiff=0.2

Vsp sp 0 {vcm+udiff/2}
Vsn sn 0 {vcm-udiff/2}
Vtm0 tm0raw 0 0
Vtm1 tm1raw 0 0

.include conversion.spice

.tran {period} {(nreset+nrecord+1)*period} 0 {period/20}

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
