* ota1: folded-cascode first stage, class-AB common-source second stage, Miller compensation

.subckt ota1 vdd vss inp inn outp outn cmc cmref ibias

* bias from ibias (10 uA)
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=10 nf=1 ad=3.19 as=3.19 pd=22.6 ps=22.6   $ gm/ID 7, the sinks' length so that the mirror holds its ratio
XMB1 vbp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=10 nf=1 ad=3.19 as=3.19 pd=22.6 ps=22.6
XMB2 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.6 ps=28.6   $ pfet unit, 10 uA at gm/ID 12

* cascode gate biases
XMB3 vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
XMB4 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ strong inversion, leaves the sinks 0.3 V
XMB5 vbp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=10 nf=1 ad=1.6 as=1.6 pd=11.6 ps=11.6
XMB6 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* class-AB gate biases, replicas of the output and floating devices at 5 uA
XMB7 vfp ibias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=10 nf=1 ad=1.6 as=1.6 pd=11.6 ps=11.6
XMB8 vfp vfp qp qp sky130_fd_pr__pfet_01v8_lvt w=7.7 l=0.5 nf=1 ad=2.23 as=2.23 pd=16 ps=16
XMB9 qp qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.3 l=0.5 nf=1 ad=2.7 as=2.7 pd=19.2 ps=19.2
XMB10 vfn vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
XMB11 vfn vfn qn vss sky130_fd_pr__nfet_01v8_lvt w=0.83 l=0.5 nf=1 ad=0.241 as=0.241 pd=2.24 ps=2.24
XMB12 qn qn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* common-mode control and its replica
XMC vbpc cmc vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98   $ gm/ID 6, keeps the CM loop below the DM loop
XMPD vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=14.8 l=1 nf=2 ad=4.29 as=4.29 pd=30.8 ps=30.8
XMR0 cmref vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.65 l=1 nf=1 ad=1.93 as=1.93 pd=13.9 ps=13.9   $ about half the cmc current at balance, trimmed in a DC solve of the balance to within 8 mV of the balanced cmc at the three corners
XMR1 cmref cmref vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=4 nf=1 ad=0.247 as=0.247 pd=2.28 ps=2.28   $ half of XMC

* input pair and tail
XM0 tail vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=98 l=1 nf=7 ad=28.4 as=28.4 pd=200 ps=200   $ 70 uA, L=1 so that its current tracks the unit
XM1 foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123 ps=123   $ gm/ID 11, lvt for tail headroom at ss_cold
XM2 foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123 ps=123

* folded cascode, outp side
XM3 foldp ibias vss vss sky130_fd_pr__nfet_01v8 w=77 l=10 nf=7 ad=22.3 as=22.3 pd=166 ps=166   $ 70 uA, low gm/ID and 770 um2 for flicker, the largest source at L=2
XM5 gnp vbn2 foldp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XMFN gpp vfn gnp vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.5 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMFP gnp vfp gpp gpp sky130_fd_pr__pfet_01v8_lvt w=27 l=0.5 nf=3 ad=7.83 as=7.83 pd=55.7 ps=55.7
XM7 gpp vbp2 topp topp sky130_fd_pr__pfet_01v8_lvt w=54 l=0.5 nf=6 ad=15.7 as=15.7 pd=111 ps=111
XM9 topp vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=4 ad=15.1 as=15.1 pd=106 ps=106   $ 35 uA set by cmc, wide for a low VDSAT under the lvt output gate

* folded cascode, outn side
XM4 foldn ibias vss vss sky130_fd_pr__nfet_01v8 w=77 l=10 nf=7 ad=22.3 as=22.3 pd=166 ps=166
XM6 gnn vbn2 foldn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XMFN2 gpn vfn gnn vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.5 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMFP2 gnn vfp gpn gpn sky130_fd_pr__pfet_01v8_lvt w=27 l=0.5 nf=3 ad=7.83 as=7.83 pd=55.7 ps=55.7
XM8 gpn vbp2 topn topn sky130_fd_pr__pfet_01v8_lvt w=54 l=0.5 nf=6 ad=15.7 as=15.7 pd=111 ps=111
XM10 topn vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=4 ad=15.1 as=15.1 pd=106 ps=106

* output stage
XMOP1 outp gpp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3   $ about 22 uA idle, gm/ID 10 to leave the top stack 0.45 V
XMON1 outp gnp vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=0.5 nf=2 ad=2.55 as=2.55 pd=18.8 ps=18.8
XMOP2 outn gpn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
XMON2 outn gnn vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=0.5 nf=2 ad=2.55 as=2.55 pd=18.8 ps=18.8

* Miller compensation
XRZ1 outp zp vss sky130_fd_pr__res_high_po w=1 l=3   $ 1.4 kohm, about 1/gm of the output stage
XCC1 zp gnp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF
XRZ2 outn zn vss sky130_fd_pr__res_high_po w=1 l=3
XCC2 zn gnn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends ota1
