* first integrator: Cs1 samples the input in ph1 and transfers it with the DAC in ph2

.subckt integrator1 vdd vss inp inn vrefp vrefn vcm vcmi ibias
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst1 rst1b holdb hold
+ sel1h sel1hb sel1l sel1lb sel1m sel1mb outp outn ampp ampn vgp vgn cmc cmref

* input sampling, bottom plate on ph1d, held open by hold
Xsip inp sip ph1d ph1db vdd vss tgate wn=4 wp=8      $ with the 1 kohm source, tau under 15 ns at ss_cold
Xsin inn sin ph1d ph1db vdd vss tgate wn=4 wp=8
Xhip sip lp holdb hold vdd vss tgate wn=4 wp=8
Xhin sin ln holdb hold vdd vss tgate wn=4 wp=8

* DAC, bottom plate on ph2d; the n side takes the opposite reference
Xdhp lp vrefp sel1h sel1hb vdd vss tgate wn=4 wp=8
Xdlp lp vrefn sel1l sel1lb vdd vss tgate wn=4 wp=8
Xdmp lp vcm sel1m sel1mb vdd vss tgate wn=4 wp=8
Xdhn ln vrefn sel1h sel1hb vdd vss tgate wn=4 wp=8
Xdln ln vrefp sel1l sel1lb vdd vss tgate wn=4 wp=8
Xdmn ln vcm sel1m sel1mb vdd vss tgate wn=4 wp=8

* sampling capacitors, 2 pF each
XCs1p lp cp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCs1n ln cn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* top plate to vcmi in ph1, to the virtual ground in ph2
Xtcp cp vcmi ph1 ph1b vdd vss tgate wn=2 wp=4
Xtcn cn vcmi ph1 ph1b vdd vss tgate wn=2 wp=4
Xtvp cp vgp ph2 ph2b vdd vss tgate wn=4 wp=8          $ in series with Cs1 during the transfer
Xtvn cn vgn ph2 ph2b vdd vss tgate wn=4 wp=8

* integrating capacitors, 4 pF each
XCi1p vgp outp sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCi1n vgn outn sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* reset: virtual grounds to vcmi, outputs shorted, cmfb holds vcm
Xrvp vgp vcmi rst1 rst1b vdd vss tgate wn=4 wp=8       $ holds the virtual ground against the transfers that go on in reset
Xrvn vgn vcmi rst1 rst1b vdd vss tgate wn=4 wp=8
Xrout outp outn rst1 rst1b vdd vss tgate wn=20 wp=40     $ the OTA runs open-loop against this short while reset is held

* amplifier; the p path enters the inverting input
Xota vdd vss vgn vgp ampp ampn cmc cmref ibias ota1
Xcmfb vdd vss outp outn cmc cmref vcm ph1 ph1b ph2 ph2b cmfb

* bottom-plate and wire load estimate, removed once drawn
Cblp lp vss 60f
Cbln ln vss 60f
Cbtp cp vss 20f
Cbtn cn vss 20f
Cwvp vgp vss 15f
Cwvn vgn vss 15f
Cwop outp vss 20f
Cwon outn vss 20f
.ends integrator1
