// Test-mode controller for the first integrator's step test.
// The test-mode pins pass a two-stage synchronizer, and a code is taken only when two
// consecutive synchronized samples agree, so skew between the pins never decodes a false code.
// Code 01 runs a repeated 32-period frame that resets the first integrator, samples the
// tester's input and then holds it, and every other code leaves the outputs idle.

module controller (
    input  logic clk,
    input  logic rst,
    input  logic tm0,
    input  logic tm1,
    output logic int1_rst,
    output logic int1_hold,
    output logic dac1_mid,
    output logic buf_en
);

    localparam logic [1:0] STEP_CODE = 2'b01;

    logic       reset_meta;
    logic       reset_sync;
    logic [1:0] pins_meta;
    logic [1:0] pins_sync;
    logic [1:0] pins_previous;
    logic [4:0] period;

    logic       agreed;
    logic       step_code;
    logic       stepping;
    logic       lead;
    logic       enter_step;
    logic       leave_step;
    logic [4:0] period_next;
    logic       rst_next;
    logic       hold_next;
    logic       mid_next;
    logic       buf_next;

    // reset synchronizer
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            reset_meta <= 1'b1;
            reset_sync <= 1'b1;
        end else begin
            reset_meta <= 1'b0;
            reset_sync <= reset_meta;
        end
    end

    // pin synchronizer and agreement sample
    always_ff @(posedge clk or posedge reset_sync) begin
        if (reset_sync) begin
            pins_meta     <= 2'b00;
            pins_sync     <= 2'b00;
            pins_previous <= 2'b00;
        end else begin
            pins_meta     <= {tm1, tm0};
            pins_sync     <= pins_meta;
            pins_previous <= pins_sync;
        end
    end

    // mode and frame position
    // The outputs double as the mode state. Step mode is buf_en, and the lead period is
    // the only step state with hold high, reset low and the DAC not at mid-scale.
    always_comb begin
        agreed     = pins_sync == pins_previous;
        step_code  = pins_sync == STEP_CODE;
        stepping   = buf_en;
        lead       = buf_en && int1_hold && !int1_rst && !dac1_mid;
        enter_step = !stepping && agreed && step_code;
        leave_step = stepping && agreed && !step_code;

        period_next = (lead || !stepping) ? 5'd0 : period + 5'd1;

        if (enter_step) begin
            rst_next  = 1'b0;
            hold_next = 1'b1;
            mid_next  = 1'b0;
            buf_next  = 1'b1;
        end else if (stepping && !leave_step) begin
            rst_next  = period_next <= 5'd7;
            hold_next = period_next != 5'd7;
            mid_next  = period_next >= 5'd8;
            buf_next  = 1'b1;
        end else begin
            // After a reset the hold is released one period ahead of the integrator reset.
            rst_next  = !stepping && int1_rst && int1_hold;
            hold_next = 1'b0;
            mid_next  = 1'b0;
            buf_next  = 1'b0;
        end
    end

    always_ff @(posedge clk or posedge reset_sync) begin
        if (reset_sync) begin
            period    <= 5'd0;
            int1_rst  <= 1'b1;
            int1_hold <= 1'b1;
            dac1_mid  <= 1'b0;
            buf_en    <= 1'b0;
        end else begin
            period    <= period_next;
            int1_rst  <= rst_next;
            int1_hold <= hold_next;
            dac1_mid  <= mid_next;
            buf_en    <= buf_next;
        end
    end

endmodule
