* startup: bias generator with its loads after a supply ramp, against a copy running on a steady supply
.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param tramp=2u tafter=60u

* ramped copy
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Xbias vdd 0 ib1 ib2 ibuf vcmi bias
Vm1 ib1 ib1m 0
Xota1 vdd 0 vcmi vcmi o1p o1n c1 c1 ib1m ota1
Xota2 vdd 0 vcmi vcmi o2p o2n c2 c2 ib2 ota2
Xbuf vdd 0 vcm vcm tp tn 0 vdd ibuf buffer
Vcm vcm 0 {vcm}
Ctp tp 0 10p
Ctn tn 0 10p

* running copy, solved at the same corner on a steady supply
Vddr vddr 0 {vdd}
Xbiasr vddr 0 ib1r ib2r ibufr vcmir bias
Vm1r ib1r ib1rm 0
Xota1r vddr 0 vcmir vcmir o1pr o1nr c1r c1r ib1rm ota1
Xota2r vddr 0 vcmir vcmir o2pr o2nr c2r c2r ib2r ota2
Xbufr vddr 0 vcm vcm tpr tnr 0 vddr ibufr buffer
Ctpr tpr 0 10p
Ctnr tnr 0 10p

.tran 10n {tramp+tafter} 0 50n

.control
set wr_singlescale
set wr_vecnames
save vm1#branch vm1r#branch v(vcmi) v(vcmir)
run
wrdata startup.txt vm1#branch vm1r#branch v(vcmi) v(vcmir)
.endc
.end
