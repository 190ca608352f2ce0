// Self-checking testbench for the test-mode controller, for the RTL and the routed netlist
`timescale 1ns / 1ps

module controller_tb;

    localparam real PERIOD = 488.28125;
    localparam real HALF = PERIOD / 2.0;
    localparam real GUARD = 20.0;
    localparam int FRAME = 32;
    localparam int REPORT_LIMIT = 20;

    logic clk = 1'b0;
    logic rst = 1'b0;
    logic tm0 = 1'b0;
    logic tm1 = 1'b0;
    wire  int1_rst;
    wire  int1_hold;
    wire  dac1_mid;
    wire  buf_en;

    controller dut (
        .clk(clk),
        .rst(rst),
        .tm0(tm0),
        .tm1(tm1),
        .int1_rst(int1_rst),
        .int1_hold(int1_hold),
        .dac1_mid(dac1_mid),
        .buf_en(buf_en)
    );

    always #(HALF) clk = ~clk;

    // reference model
    // A pin sample reaches the decoder two edges after it is taken, and it counts only when
    // the sample taken one edge earlier agrees with it.
    typedef enum {IDLE, LEAD, STEP} mode_t;

    mode_t      mode = IDLE;
    int         period_index = 0;
    int         edges_since_release = 0;
    logic [1:0] samples [0:2];
    logic [3:0] expected;

    always @(posedge clk or posedge rst) begin : model
        logic [1:0] code;
        logic       agreed;

        if (rst) begin
            edges_since_release = 0;
            samples[0] = 2'b00;
            samples[1] = 2'b00;
            samples[2] = 2'b00;
            mode = IDLE;
            period_index = 0;
        end else begin
            if (edges_since_release < 1000)
                edges_since_release = edges_since_release + 1;

            // the reset synchronizer lets the controller act from the third edge
            if (edges_since_release >= 3) begin
                code = samples[1];
                agreed = samples[1] == samples[2];

                case (mode)
                    IDLE:
                        if (agreed && code == 2'b01)
                            mode = LEAD;
                    LEAD:
                        if (agreed && code != 2'b01) begin
                            mode = IDLE;
                        end else begin
                            mode = STEP;
                            period_index = 0;
                        end
                    STEP:
                        if (agreed && code != 2'b01)
                            mode = IDLE;
                        else
                            period_index = (period_index + 1) % FRAME;
                endcase

                samples[2] = samples[1];
                samples[1] = samples[0];
                samples[0] = {tm1, tm0};
            end
        end

        // expected {int1_rst, int1_hold, dac1_mid, buf_en}
        if (rst || edges_since_release < 3)
            expected = 4'b1100;
        else if (mode == IDLE)
            expected = {edges_since_release == 3, 3'b000};
        else if (mode == LEAD)
            expected = 4'b0101;
        else if (period_index < 7)
            expected = 4'b1101;
        else if (period_index == 7)
            expected = 4'b1001;
        else
            expected = 4'b0111;
    end

    // checks
    int   failures = 0;
    int   unknown_outputs = 0;
    int   checks = 0;
    int   step_entries = 0;
    logic reset_seen = 1'b0;
    logic expect_idle = 1'b0;

    function automatic logic [3:0] outputs();
        return {int1_rst, int1_hold, dac1_mid, buf_en};
    endfunction

    task automatic check(input string where);
        logic [3:0] seen;

        seen = outputs();
        checks = checks + 1;
        if (reset_seen && $isunknown(seen)) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= REPORT_LIMIT)
                $display("%0t ns %s: unknown output %b", $realtime, where, seen);
        end
        if (seen !== expected) begin
            failures = failures + 1;
            if (failures <= REPORT_LIMIT)
                $display("%0t ns %s: outputs %b, expected %b (rst hold mid buf)", $realtime, where, seen, expected);
        end
        if (expect_idle && seen[0] !== 1'b0) begin
            failures = failures + 1;
            if (failures <= REPORT_LIMIT)
                $display("%0t ns %s: step mode decoded during a skewed change", $realtime, where);
        end
    endtask

    always @(negedge clk)
        if (reset_seen)
            check("mid-period");

    always @(posedge buf_en)
        step_entries = step_entries + 1;

    // stimulus
    // Pins change at least GUARD away from a clock edge, so the reference model and the
    // netlist, with its unit cell delays, sample the same value.
    int seed = 1801;

    task automatic periods(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic set_code(input logic [1:0] code, input int hold_periods);
        @(posedge clk);
        #(100.0);
        {tm1, tm0} = code;
        periods(hold_periods);
    endtask

    // Both pins change skew_ns apart, the leading pin lead_ns before an edge.
    task automatic skewed_change(input logic [1:0] code, input bit tm0_first, input real lead_ns,
                                 input real skew_ns, input int hold_periods);
        @(posedge clk);
        #(PERIOD - lead_ns);
        if (tm0_first) tm0 = code[0]; else tm1 = code[1];
        #(skew_ns);
        if (tm0_first) tm1 = code[1]; else tm0 = code[0];
        periods(hold_periods);
    endtask

    task automatic pulse_reset(input real offset_ns, input real width_ns);
        @(posedge clk);
        #(offset_ns);
        rst = 1'b1;
        reset_seen = 1'b1;
        #(10.0);
        check("reset asserted");
        #(width_ns - 10.0);
        rst = 1'b0;
    endtask

    function automatic real edge_distance(input real offset_ns);
        real phase;

        phase = offset_ns - PERIOD * $floor(offset_ns / PERIOD);
        return (phase < PERIOD - phase) ? phase : PERIOD - phase;
    endfunction

    task automatic random_segment();
        logic [1:0] code;
        real        first;
        real        second;

        code = $random(seed);
        first = GUARD + ($unsigned($random(seed)) % 440);
        second = GUARD + ($unsigned($random(seed)) % 440) + (($unsigned($random(seed)) % 2) ? PERIOD : 0.0);
        @(posedge clk);
        fork
            #(first) tm0 = code[0];
            #(second) tm1 = code[1];
        join
        if ($unsigned($random(seed)) % 16 == 0) begin
            first = GUARD + ($unsigned($random(seed)) % 200);
            second = 15.0 + ($unsigned($random(seed)) % 1200);
            // keep the release away from an edge too
            if (edge_distance(first + second) < GUARD)
                second = second + 2.0 * GUARD;
            pulse_reset(first, second);
        end
        periods(1 + $unsigned($random(seed)) % 48);
    endtask

    initial begin
        // power-up reset, then three periods in reset
        #(5.0);
        rst = 1'b1;
        reset_seen = 1'b1;
        #(10.0);
        check("power-up reset");
        periods(3);
        #(100.0);
        rst = 1'b0;
        periods(10);

        // every code, the step code for three whole frames
        set_code(2'b00, 20);
        set_code(2'b01, 3 * FRAME + 10);
        set_code(2'b00, 10);
        set_code(2'b10, 20);
        set_code(2'b11, 20);
        set_code(2'b00, 10);

        // skewed changes between 00 and 11, across an edge and within a period
        expect_idle = 1'b1;
        skewed_change(2'b11, 1'b1, 40.0, 80.0, 8);
        skewed_change(2'b00, 1'b0, 40.0, 80.0, 8);
        skewed_change(2'b11, 1'b1, 200.0, 400.0, 8);
        skewed_change(2'b00, 1'b0, 200.0, 400.0, 8);
        skewed_change(2'b11, 1'b1, 450.0, 400.0, 8);
        skewed_change(2'b00, 1'b0, 450.0, 400.0, 8);
        skewed_change(2'b11, 1'b1, 30.0, 440.0, 8);
        skewed_change(2'b00, 1'b0, 30.0, 440.0, 8);
        skewed_change(2'b11, 1'b0, 40.0, 80.0, 8);
        skewed_change(2'b00, 1'b1, 40.0, 80.0, 8);
        periods(4);
        expect_idle = 1'b0;

        // code changes in the middle of a frame, each followed by a fresh start
        set_code(2'b01, 15);
        set_code(2'b00, 6);
        set_code(2'b01, 20);
        set_code(2'b10, 6);
        set_code(2'b01, 5);
        set_code(2'b11, 6);
        set_code(2'b01, 40);
        set_code(2'b00, 1);
        set_code(2'b01, 40);

        // resets in the middle of a frame, long and short, with the step code held
        pulse_reset(100.0, 2.0 * PERIOD);
        periods(45);
        pulse_reset(150.0, 50.0);
        periods(12);
        pulse_reset(300.0, 150.0);
        periods(45);
        set_code(2'b00, 10);

        // random codes, skews and resets
        repeat (400)
            random_segment();
        set_code(2'b00, 10);

        $display("controller_tb: checks %0d failures %0d unknown_outputs %0d step_entries %0d",
                 checks, failures, unknown_outputs, step_entries);
        $finish;
    end

endmodule
