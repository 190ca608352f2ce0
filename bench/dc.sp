* dc: whole modulator at a DC input of 0.25 full scale, from supply ramp and reset
.include ../circuit/modulator.spice
.include harness.spice

.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param period=488.28125n tramp=2u nreset=8 nrecord=512
.param udiff=0.2

Vsp sp 0 {vcm+udiff/2}
Vsn sn 0 {vcm-udiff/2}
Vint1rst int1rstraw rstraw 0
Vhold int1_hold 0 0
Vmid dac1_mid 0 0
Vbufen buf_en 0 0

* Integration and speed for the long whole-circuit records: Gear integration, because the
* trapezoidal rule rings on the comparator's regenerating nodes and resolved inputs of 30 to
* 50 mV the wrong way (about one decision in 25 at tt); KLU for the sparse solve; device bypass
* for the blocks that sit still between edges. The charge tolerance is ten times the default,
* so that the quiet stretches of a period take longer steps. A looser one, such as 3e-13,
* lets the bit latch flip between strobes at ss_cold.
.options klu method=gear bypass=1 chgtol=1e-13

* step guards
* Each source copies a comparator node onto a capacitor of its own and loads nothing. The
* truncation check watches that charge, so the strobe and the regeneration are taken in short
* steps. Without them the looser charge tolerance lets the strobe and the whole decision fall
* into one or two steps, and about one period in eight is decided against y2.
Eguard_strobe guard_strobe 0 xdut.strobe 0 1
Cguard_strobe guard_strobe 0 1p
Eguard_latch guard_latch 0 xdut.xcomp.outp xdut.xcomp.outn 1
Cguard_latch guard_latch 0 1p

.tran {period} {(nreset+nrecord+1)*period} 0 {period/20}
.meas tran supply_a avg i(vdd) from={(nreset+1)*period} to={(nreset+nrecord+1)*period}
.meas tran refp_a avg i(vrefp) from={(nreset+1)*period} to={(nreset+nrecord+1)*period}
.meas tran refn_a avg i(vrefn) from={(nreset+1)*period} to={(nreset+nrecord+1)*period}
.meas tran cm_a avg i(vcm) from={(nreset+1)*period} to={(nreset+nrecord+1)*period}

.control
set wr_singlescale
set wr_vecnames
save v(bs) vdd#branch vrefp#branch vrefn#branch vcm#branch
run
linearize v(bs)
wrdata bits.txt v(bs)
.endc
.end
