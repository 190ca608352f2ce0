* offset1: first integrator at zero input with the DAC alternating, drift over 16 periods
.include ../circuit/tgate.spice
.include ../circuit/integrator1.spice
.include ../circuit/integrator2.spice
.include integrators.spice

.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param period=488.28125n nreset=3 ndrift=16

* Gear with device bypass and ten times the default charge tolerance, as in the conversion
* benches. Mismatch sample 1 at tt (extracted core) read an offset of -1.081 mV against -1.045 mV
* with the trapezoidal rule, in 0.65 of the time, which counts at 30 samples a run.
.options method=gear bypass=1 chgtol=1e-13

Vsp sp 0 {vcm}
Vsn sn 0 {vcm}

* the bit toggles every period, in the middle of ph1 so that it is steady through ph2
Vq q 0 pulse(0 {vdd} {0.35*period} 1n 1n {period-1n} {2*period})
Vqb qb 0 pulse({vdd} 0 {0.35*period} 1n 1n {period-1n} {2*period})

Vclk clkraw 0 pulse(0 {vdd} {period/10} 1n 1n {period/2-1n} {period})
* Reset as the controller gives it: the rst pin and int1_hold fall one period before
* int1_rst, because the clock generator's two latches delay hold by a period, so that
* the input is sampled in period nreset and transferred in the ph2 that follows.
Vrstpin rstraw 0 pwl(0 {vdd} {(nreset-1)*period+period/10+2n} {vdd} {(nreset-1)*period+period/10+3n} 0)
Vhold int1holdraw 0 pwl(0 {vdd} {(nreset-1)*period+period/10+2n} {vdd} {(nreset-1)*period+period/10+3n} 0)
Vrst int1rstraw 0 pwl(0 {vdd} {nreset*period+period/10+2n} {vdd} {nreset*period+period/10+3n} 0)

.tran {period} {(nreset+ndrift+2)*period} 0 {period/20}

.control
set wr_singlescale
set wr_vecnames
save v(y1p) v(y1n)
run
linearize v(y1p) v(y1n)
wrdata drift.txt v(y1p) v(y1n)
.endc
.end
