* Test-mode source followers onto the pads
.subckt buffer vdd vss inp inn outp outn en enb ibias

* bias input
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 10 uA, about 0.7 V
XMTN ibias en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP ibias enb nbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* followers
* The outputs sit at y1's common mode less the follower's gate-source voltage, which grows at slow,
* cold corners and shrinks at fast, hot ones, so their level moves with process and temperature.
* The lvt device at minimum L gives the highest level, which keeps the sinks in saturation.
XMFP vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ gm about 5 mS, overlap kept under 30 fF
XMFN vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* sinks, 30x the bias
XMSP outp nbias vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58   $ gm/ID 13, L=0.5 for headroom
XMSN outn nbias vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58

* parking when off
* Pulling the outputs to vdd keeps the follower channels from inverting, so the inputs see little more than overlap capacitance.
XMPP outp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN outn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimate, removed once drawn
Cw1 nbias vss 10f
Cw2 inp vss 3f
Cw3 inn vss 3f
Cw4 outp vss 20f
Cw5 outn vss 20f

.ends buffer
