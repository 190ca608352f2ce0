* noise1: first OTA's noise in its integration phase with every load, referred to its own input
.include ../circuit/modulator.spice
.include frozen.spice

.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param phase2=1 rbig=10g step1=0 step2=0 stepdm=0 stepcm=0 tdm=1u tcm=2u

.noise v(y1p,y1n) vfrefp dec 20 10 100k 1

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
alter @vfrefp[acmag] = 1
run
setplot noise1
write spectrum.raw

* feedback factor from the output to the virtual ground, to refer the output noise to the OTA's input
alter @vfrefp[acmag] = 0
alter @v1ip[acmag] = 0.5
alter @v1in[acmag] = 0.5
alter @v1in[acphase] = 180
ac dec 20 10 100k
let beta = (v(fvg1p) - v(fvg1n)) / (v(x1p) - v(x1n))
wrdata beta.txt beta
.endc
.end
