* Clock generator: phases, comparator strobe, DAC selects and control retiming

* Static transmission-gate latch, transparent while g is high. It runs on the phase lines
* and gives both polarities, where a kit latch takes 18 devices and still needs an inverter.
.subckt clockgen_latch d g gb q qb vdd vss
XMin d g x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMip d gb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMan qb x vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ inv_1 strength for the switch gates
XMap qb x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMbp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfn q gb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfp q g x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The stored state sits on 30 fF, so a clock kick cannot move it, and neither can a
* simulator step of hundreds of ps, which on a bare node of a few fF once landed the
* latch on its other stable state as phi1 closed.
XCx x vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw x vss 1f
.ends clockgen_latch

.subckt clockgen vdd vss clk rst int1_rst int1_hold dac1_mid buf_en q qb ph1 ph1b ph1d ph1db
+ ph2 ph2b ph2d ph2db strobe rst1 rst1b rst2 rst2b hold holdb sel1h sel1hb sel1l sel1lb
+ sel1m sel1mb sel2h sel2hb sel2l sel2lb bufen bufenb bs

* non-overlap core
* Each phase waits for the other's delayed phase through an RC of res_high_po and
* mim. One resistor and one capacitor replace the twenty-odd delay cells that 8 ns
* at ff_hot would take, and switch about 80 fF instead of a loaded inverter's pF.
* The gap still doubles from ff_hot to ss_cold (9.4 to 18.7 ns), which is what
* sets the integration window there.
Xclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
Xn1 clkb gap2 vss vss vdd vdd n1 sky130_fd_sc_hd__nor2_1
Xn2 clk gap1 vss vss vdd vdd n2 sky130_fd_sc_hd__nor2_1

* phase 1 drivers
Xa1 n1 vss vss vdd vdd a1 sky130_fd_sc_hd__inv_1
Xph1b n1 vss vss vdd vdd ph1b sky130_fd_sc_hd__inv_2   $ 0.25 pF line, 0.9 ns at tt from the delay table
Xph1 a1 vss vss vdd vdd ph1 sky130_fd_sc_hd__inv_2

* phase 1 delay
XRd1 a1 d1 vss sky130_fd_pr__res_high_po w=0.35 l=40   $ bottom-plate lag of 1.5 to 3.7 ns over the corners
XCd1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xe1 d1 vss vss vdd vdd e1 sky130_fd_sc_hd__inv_1
Xph1db e1 vss vss vdd vdd ph1db sky130_fd_sc_hd__inv_2
Xg1 e1 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_1
Xph1d g1 vss vss vdd vdd ph1d sky130_fd_sc_hd__inv_2

* phase 1 gap
XRg1 ph1d gap1 vss sky130_fd_pr__res_high_po w=0.35 l=85   $ gap above 8 ns at ff_hot, window above 215 ns at ss_cold
XCg1 gap1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* phase 2 drivers
Xa2 n2 vss vss vdd vdd a2 sky130_fd_sc_hd__inv_1
Xph2b n2 vss vss vdd vdd ph2b sky130_fd_sc_hd__inv_2
Xph2 a2 vss vss vdd vdd ph2 sky130_fd_sc_hd__inv_2

* phase 2 delay
XRd2 a2 d2 vss sky130_fd_pr__res_high_po w=0.35 l=40
XCd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xe2 d2 vss vss vdd vdd e2 sky130_fd_sc_hd__inv_1
Xph2db e2 vss vss vdd vdd ph2db sky130_fd_sc_hd__inv_2
Xg2 e2 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_1
Xph2d g2 vss vss vdd vdd ph2d sky130_fd_sc_hd__inv_2

* phase 2 gap
XRg2 ph2d gap2 vss sky130_fd_pr__res_high_po w=0.35 l=85
XCg2 gap2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* comparator strobe
* A pulse from ph1d falling until an RC copy of ph1db has risen (1.1, 1.4 and 1.9 ns at
* ff_hot, tt and ss_cold, longest where the comparator is slowest), and only while clk is
* low, so never in the other gap. The bit latch holds the decision from then on, and the StrongARM is
* back in precharge, with no regenerated state, before the gap's end and every later edge.
XRs ph1db s1 vss sky130_fd_pr__res_high_po w=0.35 l=40   $ the bottom-plate lag's RC
XCs s1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xsbn s1 vss vss vdd vdd sbn sky130_fd_sc_hd__inv_1
Xstrobe clk ph1d sbn vss vss vdd vdd strobe sky130_fd_sc_hd__nor3b_1

* bit, cleared by rst
* Only qb is used, so q carries its wiring alone.
Xbit qb rst vss vss vdd vdd bit sky130_fd_sc_hd__nor2_1
Xbitb bit vss vss vdd vdd bitb sky130_fd_sc_hd__inv_1
Xbs bitb vss vss vdd vdd bs sky130_fd_sc_hd__inv_1

* first DAC selects
Xsel1hb ph2d bit midb vss vss vdd vdd sel1hb sky130_fd_sc_hd__nand3_1
Xsel1h sel1hb vss vss vdd vdd sel1h sky130_fd_sc_hd__inv_1   $ 0.1 pF line, 0.75 ns at tt from the delay table
Xsel1lb ph2d bitb midb vss vss vdd vdd sel1lb sky130_fd_sc_hd__nand3_1
Xsel1l sel1lb vss vss vdd vdd sel1l sky130_fd_sc_hd__inv_1
Xsel1mb ph2d mid vss vss vdd vdd sel1mb sky130_fd_sc_hd__nand2_1
Xsel1m sel1mb vss vss vdd vdd sel1m sky130_fd_sc_hd__inv_1

* second DAC selects
Xsel2hb ph1d bit vss vss vdd vdd sel2hb sky130_fd_sc_hd__nand2_1
Xsel2h sel2hb vss vss vdd vdd sel2h sky130_fd_sc_hd__inv_1
Xsel2lb ph1d bitb vss vss vdd vdd sel2lb sky130_fd_sc_hd__nand2_1
Xsel2l sel2lb vss vss vdd vdd sel2l sky130_fd_sc_hd__inv_1

* control retiming
* int1_hold passes a phi1 latch before the phi2 latch. The controls change just
* after clk rises, at the closing edge of phi2, and a lone phi2 latch would race it.
* The rst pin resets the first integrator as well, and reset also forces mid in the
* phi1 latch and hold in the phi2 latch, so Cs1 moves no charge while the integrator
* is held. Forcing hold from rst1 instead would move it while phi1 is high.
Xrst1n int1_rst rst vss vss vdd vdd rst1n sky130_fd_sc_hd__nor2_1
Xrst1 rst1n ph1 ph1b rst1b rst1 vdd vss clockgen_latch
Xmidn dac1_mid int1_rst rst vss vss vdd vdd midn sky130_fd_sc_hd__nor3_1
Xmid midn ph1 ph1b midb mid vdd vss clockgen_latch
Xhold1 int1_hold ph1 ph1b hold1 hold1b vdd vss clockgen_latch
Xholdn hold1 rst vss vss vdd vdd holdn sky130_fd_sc_hd__nor2_1
Xhold holdn ph2 ph2b holdb hold vdd vss clockgen_latch
Xrst2 rst ph2 ph2b rst2 rst2b vdd vss clockgen_latch

* buffer enable
Xbufenb buf_en vss vss vdd vdd bufenb sky130_fd_sc_hd__inv_1
Xbufen bufenb vss vss vdd vdd bufen sky130_fd_sc_hd__inv_1

* wire load estimate, removed once drawn
Cw1 n1 vss 2f
Cw2 n2 vss 2f
Cw3 a1 vss 2f
Cw4 a2 vss 2f
Cw5 e1 vss 2f
Cw6 e2 vss 2f
Cw7 g1 vss 1f
Cw8 g2 vss 1f
Cw9 clkb vss 2f
Cw10 strobe vss 5f
Cw11 bit vss 4f
Cw12 bitb vss 4f
Cw13 q vss 5f
Cw14 qb vss 5f
Cw15 mid vss 2f
Cw16 midb vss 2f
Cw17 hold1 vss 1f
Cw20 rst1n vss 1f
Cw21 midn vss 1f
Cw22 holdn vss 1f
Cw18 bs vss 5f
Cw19 sbn vss 1f

.ends clockgen
