// Control of the single-slope column. Each conversion is 256 clocks: 248 ramp clocks with RAMP_RST low, then 8
// reset clocks with it high. The code is the ramp clock in which CMP, seen through two flip-flops, first reads
// high, or 255 if it never does. The first conversion after RESET is published with VALID low, because the
// reference's switched-capacitor resistors need about 80 clocks to settle after the clock starts.
`timescale 1ns / 1ps
`default_nettype none

module adc_control (
    input  wire       CLK,
    input  wire       RESET,
    input  wire       CMP,
    output reg        RAMP_RST,
    output reg  [7:0] CODE,
    output reg        VALID,
    output reg        DONE
);
    localparam [7:0] FIRST_RESET_CLOCK = 8'd248;
    localparam [7:0] LAST_CLOCK = 8'd255;
    localparam [7:0] SYNCHRONISER_DEPTH = 8'd2;
    // The synchroniser holds CMP of ramp clock k while the phase reads k + 2.
    localparam [7:0] FIRST_JUDGED = 8'd0 + SYNCHRONISER_DEPTH;
    localparam [7:0] LAST_JUDGED = 8'd247 + SYNCHRONISER_DEPTH;
    localparam [7:0] PUBLISH = LAST_JUDGED + 8'd1;
    localparam [7:0] NO_DECISION = 8'd255;

    // RESET takes effect at once and is released on a clock edge.
    reg  [1:0] reset_synchroniser;
    wire       held = reset_synchroniser[1];
    always @(posedge CLK or posedge RESET)
        if (RESET)
            reset_synchroniser <= 2'b11;
        else
            reset_synchroniser <= {reset_synchroniser[0], 1'b0};

    reg  [1:0] comparator_synchroniser;
    wire       decision = comparator_synchroniser[1];
    always @(posedge CLK or posedge held)
        if (held)
            comparator_synchroniser <= 2'b00;
        else
            comparator_synchroniser <= {comparator_synchroniser[0], CMP};

    reg  [7:0] phase;
    reg        ramped;
    reg        settled;
    reg        decided;
    reg  [7:0] result;
    wire [7:0] next_phase = phase + 8'd1;
    wire       judged = phase >= FIRST_JUDGED && phase <= LAST_JUDGED;

    always @(posedge CLK or posedge held)
        if (held) begin
            phase    <= FIRST_RESET_CLOCK;
            RAMP_RST <= 1'b1;
            ramped   <= 1'b0;
            settled  <= 1'b0;
            decided  <= 1'b0;
            result   <= 8'd0;
            CODE     <= 8'd0;
            VALID    <= 1'b0;
            DONE     <= 1'b0;
        end else begin
            phase    <= next_phase;
            RAMP_RST <= next_phase >= FIRST_RESET_CLOCK;
            DONE     <= 1'b0;
            if (phase == LAST_CLOCK)
                ramped <= 1'b1;

            // An X on CMP takes the else path here in simulation and never reaches CODE.
            if (judged && !decided && decision) begin
                decided <= 1'b1;
                result  <= phase - SYNCHRONISER_DEPTH;
            end

            // The reset clocks that follow RESET have no ramp before them and publish nothing.
            if (phase == PUBLISH) begin
                decided <= 1'b0;
                if (ramped) begin
                    CODE    <= decided ? result : NO_DECISION;
                    VALID   <= settled;
                    DONE    <= 1'b1;
                    settled <= 1'b1;
                end
            end
        end
endmodule

`default_nettype wire
