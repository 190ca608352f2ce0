* cmfb: switched-capacitor common-mode feedback shared by both integrators

.subckt cmfb vdd vss outp outn cmc cmref vcm ph1 ph1b ph2 ph2b

* sense capacitors
XCS1 outp cmc sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 100 fF, with its refresh capacitor 0.2 pF on each output
XCS2 outn cmc sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* refresh capacitors
XCR1 rtp rbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ equal to the sense capacitor, so that a start-up error halves every period
XCR2 rtn rbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* charge to vcm and cmref in ph1
XN1 rtp ph1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 rtp ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 rbp ph1 cmref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 rbp ph1b cmref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 rtn ph1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3 rtn ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 rbn ph1 cmref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP4 rbn ph1b cmref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* place beside the sense capacitors in ph2
XN5 rtp ph2 outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP5 rtp ph2b outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 rbp ph2 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP6 rbp ph2b cmc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN7 rtn ph2 outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP7 rtn ph2b outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 rbn ph2 cmc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP8 rbn ph2b cmc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cmfb
