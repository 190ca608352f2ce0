* dc: whole modulator at a DC input of 0.25 full scale, from supply ramp and reset
.include ../circuit/modulator.spice
.include harness.spice

.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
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
save v(bs) vdd#branch vrefp#branch vrefn#branch vcm#branch
run
* the supplies' average currents are taken from these points by the post; a .meas line
* would make ngspice run the whole transient a second time in batch mode
wrdata supplies.txt vdd#branch vrefp#branch vrefn#branch vcm#branch
linearize v(bs)
wrdata bits.txt v(bs)
.endc
.end
