* ota2: ota1's first and second stages at under a third of its currents and Miller capacitance

.subckt ota2 vdd vss inp inn outp outn cmc cmref ibias

* bias from ibias (10 uA), side branches at 2.5 to 5 uA
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ gm/ID 7, L=2 for mirror accuracy
XMB1 vbp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMB2 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 nf=1 m=4 mult=4 ad=1.01 as=1.01 pd=7.58 ps=7.58   $ four 2.5 uA pfet units, the unit of the tail and of cmref's tail

* cascode gate biases
XMB3 vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 nf=1 ad=1.01 as=1.01 pd=7.58 ps=7.58
XMB4 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ strong inversion, leaves the sinks 0.3 V
XMB5 vbp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=2 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMB6 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=1 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08

* class-AB gate biases, replicas of the output and floating devices at 2.5 uA
XMB7 vfp ibias vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=2 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMB8 vfp vfp qp qp sky130_fd_pr__pfet_01v8_lvt w=3.85 l=0.5 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XMB9 qp qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.65 l=0.5 nf=1 ad=1.35 as=1.35 pd=9.88 ps=9.88
XMB10 vfn vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 nf=1 ad=1.01 as=1.01 pd=7.58 ps=7.58
XMB11 vfn vfn qn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB12 qn qn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08

* common-mode control, 2.5 uA a unit at balance
XMC vbpc cmc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 nf=1 m=2 mult=2 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ gm/ID 6, keeps the CM loop below the DM loop
XMPD vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=1 nf=1 m=2 mult=2 ad=1.28 as=1.28 pd=9.38 ps=9.38

* input pair and tail
XM0 tail vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 nf=1 m=8 mult=8 ad=1.01 as=1.01 pd=7.58 ps=7.58   $ 20 uA
XM1 foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ gm/ID 11, lvt for tail headroom at ss_cold
XM2 foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* folded cascode, outp side
XM3 foldp ibias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 nf=1 m=2 mult=2 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 20 uA, low gm/ID for noise
XM5 gnp vbn2 foldp vss sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.5 nf=1 ad=0.966 as=0.966 pd=7.24 ps=7.24
XMFN gpp vfn gnp vss sky130_fd_pr__nfet_01v8_lvt w=0.97 l=0.5 nf=1 ad=0.281 as=0.281 pd=2.52 ps=2.52
XMFP gnp vfp gpp gpp sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6
XM7 gpp vbp2 topp topp sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=2 ad=5.22 as=5.22 pd=37.2 ps=37.2
XM9 topp vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=1 nf=1 m=4 mult=4 ad=1.28 as=1.28 pd=9.38 ps=9.38   $ 10 uA set by cmc, low VDSAT under the lvt output gate

* folded cascode, outn side
XM4 foldn ibias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 nf=1 m=2 mult=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
XM6 gnn vbn2 foldn vss sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.5 nf=1 ad=0.966 as=0.966 pd=7.24 ps=7.24
XMFN2 gpn vfn gnn vss sky130_fd_pr__nfet_01v8_lvt w=0.97 l=0.5 nf=1 ad=0.281 as=0.281 pd=2.52 ps=2.52
XMFP2 gnn vfp gpn gpn sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6
XM8 gpn vbp2 topn topn sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=2 ad=5.22 as=5.22 pd=37.2 ps=37.2
XM10 topn vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=1 nf=1 m=4 mult=4 ad=1.28 as=1.28 pd=9.38 ps=9.38

* output stage
XMOP1 outp gpp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.7 l=0.5 nf=2 ad=3.1 as=3.1 pd=22.6 ps=22.6   $ 7 uA idle, gm/ID 10 to leave the top stack 0.45 V
XMON1 outp gnp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.93 l=0.5 nf=1 ad=0.85 as=0.85 pd=6.44 ps=6.44
XMOP2 outn gpn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.7 l=0.5 nf=2 ad=3.1 as=3.1 pd=22.6 ps=22.6
XMON2 outn gnn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.93 l=0.5 nf=1 ad=0.85 as=0.85 pd=6.44 ps=6.44

* Miller compensation
XRZ1 outp zp vss sky130_fd_pr__res_high_po w=1 l=12   $ 4.3 kohm, about 1/gm of the output stage
XCC1 zp gnp sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2   $ 0.67 pF
XRZ2 outn zn vss sky130_fd_pr__res_high_po w=1 l=12
XCC2 zn gnn sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2

* cmref: half of the outp half in its own common-mode loop, so that cmref is the cmc at
* which the cmc device carries the fold difference of the running OTA. The current-setting
* devices are units of the main ones; the n pair device sinks its half to vss.
XRT rtail vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 nf=1 m=4 mult=4 ad=1.01 as=1.01 pd=7.58 ps=7.58
XRIP rfold inp rtail rtail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRIN vss inn rtail rtail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRS rfold ibias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XR5 rgn vbn2 rfold vss sky130_fd_pr__nfet_01v8_lvt w=1.67 l=0.5 nf=1 ad=0.484 as=0.484 pd=3.92 ps=3.92
XRFN rgp vfn rgn vss sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.5 nf=1 ad=0.142 as=0.142 pd=1.56 ps=1.56
XRFP rgn vfp rgp rgp sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58
XR7 rgp vbp2 rtop rtop sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6
XR9 rtop rvbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=1 nf=1 m=2 mult=2 ad=1.28 as=1.28 pd=9.38 ps=9.38
XRPD rvbpc rvbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=1 nf=1 ad=1.28 as=1.28 pd=9.38 ps=9.38
XRC rvbpc cmref vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XROP cmref rgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.35 l=0.5 nf=1 ad=1.55 as=1.55 pd=11.3 ps=11.3
XRON cmref rgn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.47 l=0.5 nf=1 ad=0.426 as=0.426 pd=3.52 ps=3.52
XRRZ cmref rz vss sky130_fd_pr__res_high_po w=1 l=24
XRCC rz rgn sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
XRCL cmref vss sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9

* wire load estimate, removed once drawn
CW1 tail vss 5f
CW2 foldp vss 5f
CW3 foldn vss 5f
CW4 gnp vss 4f
CW5 gnn vss 4f
CW6 gpp vss 4f
CW7 gpn vss 4f
CW8 outp vss 8f
CW9 outn vss 8f
CW10 vbpc vss 3f

.ends ota2
