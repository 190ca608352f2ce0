* ota1: folded-cascode first stage, class-AB common-source second stage, Miller compensation

.subckt ota1 vdd vss inp inn outp outn cmc cmref ibias

* bias from ibias (10 uA)
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=10 nf=1 ad=3.19 as=3.19 pd=22.6 ps=22.6   $ gm/ID 7, the sinks' length so that the mirror holds its ratio
XMB1 vbp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=10 nf=1 ad=3.19 as=3.19 pd=22.6 ps=22.6
XMB2 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 m=2 mult=2 ad=2.03 as=2.03 pd=14.6 ps=14.6   $ two 5 uA pfet units, the unit of the tail and of cmref's tail

* cascode gate biases
XMB3 vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
XMB4 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ strong inversion, leaves the sinks 0.3 V
XMB5 vbp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=10 nf=1 ad=1.59 as=1.59 pd=11.6 ps=11.6
XMB6 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ same length as the cascodes, so that their gate tracks them over the corners

* fixed top source bias, 2 uA a unit
XMB13 vbpf ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=10 nf=1 ad=3.19 as=3.19 pd=22.6 ps=22.6
XMB14 vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 nf=1 m=5 mult=5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* class-AB gate biases, replicas of the output and floating devices at 5 uA
XMB7 vfp ibias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=10 nf=1 ad=1.59 as=1.59 pd=11.6 ps=11.6
XMB8 vfp vfp qp qp sky130_fd_pr__pfet_01v8_lvt w=7.7 l=0.5 nf=1 ad=2.23 as=2.23 pd=16 ps=16
XMB9 qp qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.3 l=0.5 nf=1 ad=2.7 as=2.7 pd=19.2 ps=19.2
XMB10 vfn vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
XMB11 vfn vfn qn vss sky130_fd_pr__nfet_01v8_lvt w=0.83 l=0.5 nf=1 ad=0.241 as=0.241 pd=2.24 ps=2.24
XMB12 qn qn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* common-mode control, 1 uA a unit at balance
XMC vbpc cmc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 nf=1 m=7 mult=7 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ strong inversion, so that cmc sits well above its threshold at every corner
XMPD vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 m=7 mult=7 ad=0.725 as=0.725 pd=5.58 ps=5.58

* input pair and tail
XM0 tail vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 m=14 mult=14 ad=2.03 as=2.03 pd=14.6 ps=14.6   $ 70 uA, L=1 so that its current tracks the unit
XM1 foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=11.4 l=1.5 nf=1 m=7 mult=7 ad=3.31 as=3.31 pd=23.4 ps=23.4   $ 80 um2 a side for flicker, lvt for tail headroom at ss_cold
XM2 foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=11.4 l=1.5 nf=1 m=7 mult=7 ad=3.31 as=3.31 pd=23.4 ps=23.4

* folded cascode, outp side
XM3 foldp ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=10 nf=1 m=7 mult=7 ad=3.19 as=3.19 pd=22.6 ps=22.6   $ 70 uA, low gm/ID and 770 um2 for flicker
XM5 gnp vbn2 foldp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMFN gpp vfn gnp vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.5 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMFP gnp vfp gpp gpp sky130_fd_pr__pfet_01v8_lvt w=27 l=0.5 nf=3 ad=2.61 as=2.61 pd=18.6 ps=18.6
XM7 gpp vbp2 topp topp sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 nf=12 ad=2.61 as=2.61 pd=18.6 ps=18.6   $ wide and short, so that the top sources keep their headroom at ff_hot
XM9A topp vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 nf=1 m=14 mult=14 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 28 uA fixed, long for flicker
XM9B topp vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 m=7 mult=7 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ 7 uA set by cmc; L=1 so that with cmc at its top it can still carry the whole sink current

* folded cascode, outn side
XM4 foldn ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=10 nf=1 m=7 mult=7 ad=3.19 as=3.19 pd=22.6 ps=22.6
XM6 gnn vbn2 foldn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMFN2 gpn vfn gnn vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.5 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMFP2 gnn vfp gpn gpn sky130_fd_pr__pfet_01v8_lvt w=27 l=0.5 nf=3 ad=2.61 as=2.61 pd=18.6 ps=18.6
XM8 gpn vbp2 topn topn sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 nf=12 ad=2.61 as=2.61 pd=18.6 ps=18.6
XM10A topn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 nf=1 m=14 mult=14 ad=5.8 as=5.8 pd=40.6 ps=40.6
XM10B topn vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 m=7 mult=7 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output stage
XMOP1 outp gpp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ about 22 uA idle, gm/ID 10 to leave the top stack 0.45 V
XMON1 outp gnp vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=0.5 nf=2 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMOP2 outn gpn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON2 outn gnn vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=0.5 nf=2 ad=1.28 as=1.28 pd=9.38 ps=9.38

* Miller compensation
XRZ1 outp zp vss sky130_fd_pr__res_high_po w=1 l=3   $ 1.4 kohm, about 1/gm of the output stage
XCC1 zp gnp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF
XRZ2 outn zn vss sky130_fd_pr__res_high_po w=1 l=3
XCC2 zn gnn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* cmref: one seventh of the outp half in its own common-mode loop, so that cmref is the cmc at
* which the cmc device carries the fold difference of the running OTA. The current-setting
* devices are single units of the main ones; the n pair device sinks its half to vss.
XRT rtail vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 m=2 mult=2 ad=2.03 as=2.03 pd=14.6 ps=14.6
XRIP rfold inp rtail rtail sky130_fd_pr__pfet_01v8_lvt w=11.4 l=1.5 nf=1 ad=3.31 as=3.31 pd=23.4 ps=23.4
XRIN vss inn rtail rtail sky130_fd_pr__pfet_01v8_lvt w=11.4 l=1.5 nf=1 ad=3.31 as=3.31 pd=23.4 ps=23.4
XRS rfold ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=10 nf=1 ad=3.19 as=3.19 pd=22.6 ps=22.6
XR5 rgn vbn2 rfold vss sky130_fd_pr__nfet_01v8_lvt w=1.43 l=0.5 nf=1 ad=0.415 as=0.415 pd=3.44 ps=3.44
XRFN rgp vfn rgn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRFP rgn vfp rgp rgp sky130_fd_pr__pfet_01v8_lvt w=3.86 l=0.5 nf=1 ad=1.12 as=1.12 pd=8.3 ps=8.3
XR7 rgp vbp2 rtop rtop sky130_fd_pr__pfet_01v8_lvt w=15.4 l=0.35 nf=1 ad=4.47 as=4.47 pd=31.4 ps=31.4
XR9A rtop vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 nf=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XR9B rtop rvbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRPD rvbpc rvbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRC rvbpc cmref vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XROP cmref rgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.57 l=0.5 nf=1 ad=1.33 as=1.33 pd=9.72 ps=9.72
XRON cmref rgn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XRRZ cmref rz vss sky130_fd_pr__res_high_po w=1 l=21
XRCC rz rgn sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9
XRCL cmref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ a seventh of the integrator's load

.ends ota1
