* test-mode controller: the RTL through d_cosim, with kit buffers onto the clock generator
* The flip-flops are the routed netlist's in silicon; in simulation the RTL stands in for them, so
* its logic costs no transistor steps. make builds build/cosim/controller_cosim.so with Verilator.
* Icarus would serve one analysis only: its engine cannot start again for the stability decks'
* operating point and AC sweeps after their clocked run.

.subckt controller vdd vss clk rst tm0 tm1 int1_rst int1_hold dac1_mid buf_en

* pins into logic
* One threshold: between two the bridge passes an unknown, and Verilog takes 0 to x and then
* x to 1 as two rising edges, so the frame counted two clocks on an edge that fine steps resolved.
aread [clk rst tm0 tm1] [dclk drst dtm0 dtm1] controller_read
.model controller_read adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* RTL
alogic [dclk drst dtm0 dtm1] [drst1 dhold dmid dbuf] null controller_rtl
.model controller_rtl d_cosim simulation="$ROOT/build/cosim/controller_cosim.so"

* about a flip-flop's clock-to-output delay, then the kit's buffers
adrive [drst1 dhold dmid dbuf] [int1_rstd int1_holdd dac1_midd buf_end] controller_drive
.model controller_drive dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
Xrstbuf int1_rstd vss vss vdd vdd int1_rst sky130_fd_sc_hd__buf_2
Xholdbuf int1_holdd vss vss vdd vdd int1_hold sky130_fd_sc_hd__buf_2
Xmidbuf dac1_midd vss vss vdd vdd dac1_mid sky130_fd_sc_hd__buf_2
Xbufenbuf buf_end vss vss vdd vdd buf_en sky130_fd_sc_hd__buf_2
.ends controller
