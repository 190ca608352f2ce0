* second integrator: Cs2 samples the first integrator in ph2, Cs2 and Cd2 transfer in ph1

.subckt integrator2 vdd vss y1p y1n vrefp vrefn vcm vcmi ibias
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst2 rst2b
+ sel2h sel2hb sel2l sel2lb outp outn ampp ampn vgp vgn cmc cmref

* sample y1 on ph2d, bottom plate to vcm on ph1d
Xsyp y1p lsp ph2d ph2db vdd vss tgate wn=1 wp=2
Xsyn y1n lsn ph2d ph2db vdd vss tgate wn=1 wp=2
Xscp lsp vcm ph1d ph1db vdd vss tgate wn=1 wp=2
Xscn lsn vcm ph1d ph1db vdd vss tgate wn=1 wp=2

* DAC: vcm in ph2d, a reference in ph1d
Xdcp ldp vcm ph2d ph2db vdd vss tgate wn=1 wp=2
Xdcn ldn vcm ph2d ph2db vdd vss tgate wn=1 wp=2
Xdhp ldp vrefp sel2h sel2hb vdd vss tgate wn=1 wp=2
Xdlp ldp vrefn sel2l sel2lb vdd vss tgate wn=1 wp=2
Xdhn ldn vrefn sel2h sel2hb vdd vss tgate wn=1 wp=2
Xdln ldn vrefp sel2l sel2lb vdd vss tgate wn=1 wp=2

* Cs2 0.5 pF, Cd2 0.25 pF, top plates shared
XCs2p lsp cp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs2n lsn cn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCd2p ldp cp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCd2n ldn cn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* top plate to vcmi in ph2, to the virtual ground in ph1
Xtcp cp vcmi ph2 ph2b vdd vss tgate wn=1 wp=2
Xtcn cn vcmi ph2 ph2b vdd vss tgate wn=1 wp=2
Xtvp cp vgp ph1 ph1b vdd vss tgate wn=1 wp=2
Xtvn cn vgn ph1 ph1b vdd vss tgate wn=1 wp=2

* integrating capacitors, 1 pF each
XCi2p vgp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCi2n vgn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* reset
Xrvp vgp vcmi rst2 rst2b vdd vss tgate wn=1 wp=2
Xrvn vgn vcmi rst2 rst2b vdd vss tgate wn=1 wp=2
Xrout outp outn rst2 rst2b vdd vss tgate wn=8 wp=16     $ the OTA runs open-loop against this short while reset is held

* amplifier; cmfb refreshes in ph2 and senses in ph1
Xota vdd vss vgn vgp ampp ampn cmc cmref ibias ota2
Xcmfb vdd vss outp outn cmc cmref vcm ph2 ph2b ph1 ph1b cmfb

* bottom-plate and wire load estimate
Cblsp lsp vss 15f
Cblsn lsn vss 15f
Cbldp ldp vss 10f
Cbldn ldn vss 10f
Cbcp cp vss 10f
Cbcn cn vss 10f
Cwvp vgp vss 10f
Cwvn vgn vss 10f
Cwop outp vss 15f
Cwon outn vss 15f
.ends integrator2
