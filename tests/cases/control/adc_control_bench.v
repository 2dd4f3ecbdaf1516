// Icarus bench of the control: drives CLK, RESET and CMP for one scenario and prints what the outputs do.
`timescale 1ns / 1ps
`default_nettype none

module adc_control_bench;
    localparam real PERIOD = 100.0;
    localparam integer RESET_CLOCK = 248;

    reg        CLK = 1'b0;
    reg        RESET = 1'b0;
    reg        CMP = 1'b0;
    wire       RAMP_RST;
    wire [7:0] CODE;
    wire       VALID;
    wire       DONE;

    adc_control control (
        .CLK(CLK), .RESET(RESET), .CMP(CMP), .RAMP_RST(RAMP_RST), .CODE(CODE), .VALID(VALID), .DONE(DONE)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // records
    integer clocks = 0;
    always @(posedge CLK) clocks = clocks + 1;
    always @(RAMP_RST) $display("ramp_rst value=%b clock=%0d time=%0.3f", RAMP_RST, clocks, $realtime);
    always @(CODE) $display("code value=%b clock=%0d", CODE, clocks);
    always @(VALID) $display("valid value=%b clock=%0d time=%0.3f", VALID, clocks, $realtime);
    always @(negedge CLK)
        if (DONE !== 1'b0) $display("done value=%b clock=%0d code=%b valid=%b", DONE, clocks, CODE, VALID);
    always @(negedge RESET) $display("release clock=%0d time=%0.3f", clocks, $realtime);
    always @(posedge RESET) $display("reset clock=%0d time=%0.3f", clocks, $realtime);

    // A crossing at the given ns after the edge that starts ramp clock 0. The comparator stays high until 20 ns
    // after the ramp's reset begins, or for 120 ns after a crossing later than that, so that an edge samples it.
    task crossing(input real at);
        real fall;
        begin
            fall = RESET_CLOCK * PERIOD + 20.0;
            if (at + 120.0 > fall) fall = at + 120.0;
            #(at) CMP = 1'b1;
            #(fall - at) CMP = 1'b0;
        end
    endtask

    task ramp_start;
        @(negedge RAMP_RST);
    endtask

    // Pulses of 30 ns centred on each of the 8 edges after RAMP_RST rises, the last of them the edge that starts
    // the next ramp.
    reg reset_glitches = 1'b0;
    integer glitch;
    always @(posedge RAMP_RST)
        if (reset_glitches) begin
            #(PERIOD - 15.0);
            for (glitch = 0; glitch < 8; glitch = glitch + 1) begin
                CMP = 1'b1;
                #(30.0) CMP = 1'b0;
                if (glitch < 7) #(PERIOD - 30.0);
            end
        end

    // X on CMP from 30 ns after RAMP_RST rises until the next ramp starts
    reg unknown_in_reset = 1'b0;
    always @(posedge RAMP_RST)
        if (unknown_in_reset) begin
            #(30.0) CMP = 1'bx;
            @(negedge RAMP_RST) CMP = 1'b0;
        end

    reg [8*24-1:0] scenario;
    integer conversions, k, offset, reset_at, reset_in, edge_index;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) begin
            $display("error: no +scenario");
            $finish;
        end
        if (!$value$plusargs("conversions=%d", conversions)) conversions = 3;
        if (!$value$plusargs("clock=%d", k)) k = 0;
        if (!$value$plusargs("offset=%d", offset)) offset = 50;
        if (!$value$plusargs("edge=%d", edge_index)) edge_index = 0;
        if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = 120;
        if (!$value$plusargs("reset_in=%d", reset_in)) reset_in = 3;
        if (scenario == "unknown") CMP = 1'bx;

        // RESET from 1 ns, before the first edge, released 30 ns before the fourth edge
        #(1.0) RESET = 1'b1;
        #(3.2 * PERIOD - 1.0);
        if (scenario != "held") RESET = 1'b0;

        case (scenario)
            "crossing": forever begin
                ramp_start;
                crossing(k * PERIOD + offset);
            end
            "high": CMP = 1'b1;
            "none": ;
            "held": ;
            // a 30 ns pulse centred on edge edge_index after the ramp starts, which ends ramp clock edge_index - 1
            "edge_pulse": forever begin
                ramp_start;
                #(edge_index * PERIOD - 15.0) CMP = 1'b1;
                #(30.0) CMP = 1'b0;
            end
            // a 30 ns pulse in the middle of ramp clock k, which no edge samples
            "inside_pulse": forever begin
                ramp_start;
                #(k * PERIOD + 35.0) CMP = 1'b1;
                #(30.0) CMP = 1'b0;
            end
            "reset_glitches": reset_glitches = 1'b1;
            "glitches_crossing": begin
                reset_glitches = 1'b1;
                forever begin
                    ramp_start;
                    crossing(k * PERIOD + offset);
                end
            end
            // high in clock k, low two clocks later and high again twenty clocks after that
            "bounce": forever begin
                ramp_start;
                #(k * PERIOD + offset) CMP = 1'b1;
                #(2 * PERIOD) CMP = 1'b0;
                #(20 * PERIOD) CMP = 1'b1;
                @(posedge RAMP_RST);
                #(20.0) CMP = 1'b0;
            end
            // RESET for 30 ns from 40 ns into ramp clock reset_at of conversion reset_in, each conversion
            // crossing in clock k
            "reset_mid": begin
                repeat (reset_in - 1) begin
                    ramp_start;
                    crossing(k * PERIOD + offset);
                end
                ramp_start;
                #(k * PERIOD + offset) CMP = 1'b1;
                #((reset_at - k) * PERIOD - offset + 40.0) RESET = 1'b1;
                #(30.0) RESET = 1'b0;
                #(20.0) CMP = 1'b0;
                forever begin
                    ramp_start;
                    crossing(k * PERIOD + offset);
                end
            end
            // X on CMP from time 0 until the ramp of the last conversion, which crosses in clock k
            "unknown": begin
                repeat (conversions - 1) ramp_start;
                @(posedge RAMP_RST);
                #(20.0) CMP = 1'b0;
                ramp_start;
                crossing(k * PERIOD + offset);
            end
            "unknown_in_reset": begin
                unknown_in_reset = 1'b1;
                forever begin
                    ramp_start;
                    crossing(k * PERIOD + offset);
                end
            end
            default: begin
                $display("error: unknown scenario %0s", scenario);
                $finish;
            end
        endcase
    end

    // The bench stops 2 clocks after the last asked-for conversion publishes: 2 synchroniser clocks and 8 reset
    // clocks after the release, 256 clocks a conversion, publishing 251 clocks into the last.
    integer published;
    initial begin
        if (!$value$plusargs("conversions=%d", published)) published = 3;
        #((3.2 + 10 + 256 * (published - 1) + 251 + 2) * PERIOD);
        $display("finished clock=%0d", clocks);
        $finish;
    end
endmodule

`default_nettype wire
