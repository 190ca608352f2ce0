// The controller for d_cosim in ngspice, built by vlnggen. Verilator does not keep port order,
// so the pins and the controls each travel as one vector, the first element of the XSPICE
// port list in the top bit.
module controller_cosim (
    input  logic [3:0] pins,
    output logic [3:0] controls
);
    controller core (
        .clk(pins[3]), .rst(pins[2]), .tm0(pins[1]), .tm1(pins[0]),
        .int1_rst(controls[3]), .int1_hold(controls[2]), .dac1_mid(controls[1]), .buf_en(controls[0])
    );
endmodule
