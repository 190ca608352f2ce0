* Constant-gm bias generator with the vcmi follower
.subckt bias vdd vss ib1 ib2 ibuf vcmi

* beta multiplier core, 2.5 uA a branch
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gm/ID 16, L for mirror match
XMN2A vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ four units, K = 4
XMN2B vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS src vss vss sky130_fd_pr__res_high_po w=0.69 l=46.5   $ sets gm of XMN1
XMP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ gm/ID 12
XMP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
XMS1 vdd vbn sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long, gate on vbn to throttle it once running
XMS2 sa vbn kick vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds kick low once running
XMS4 vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current outputs, 10 uA each
XMO1 ib1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 4x XMP2
XMO2 ib2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMO3 ibuf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* vdd/3 divider, eight units over four
XRD1 vdd rd1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD8 rd7 div vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD9 div rd9 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD10 rd9 rd10 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD11 rd10 rd11 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD12 rd11 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* replica of the follower
* The replica current is sourced into the divider and sunk from it again, so the tap stays at vdd/3.
XMR1 gate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copy of XMP2
XMR2A gate gate div vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gm/ID 20
XMR2B gate gate div vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 div vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy of XMN1
XCG gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ holds the follower gate against kicks

* vcmi follower, five times the replica
XMF1 vdd gate vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gm/ID 20, about 3 kohm at vcmi
XMF2 vdd gate vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF3 vdd gate vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF4 vdd gate vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF5 vdd gate vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF6 vdd gate vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF7 vdd gate vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF8 vdd gate vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF9 vdd gate vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF10 vdd gate vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFS vcmi vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 5x XMN1, 12.5 uA

* vcmi decoupling
* We use 20 pF so that a charge kick from two 2 pF capacitors is divided down to a sixth before the follower has to act.
XCV1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCV2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCV3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCV4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire load estimate, removed once drawn
Cw1 vbp vss 10f
Cw2 vbn vss 10f
Cw3 gate vss 3f
Cw4 div vss 3f
Cw5 ib1 vss 10f
Cw6 ib2 vss 10f
Cw7 ibuf vss 10f

.ends bias
