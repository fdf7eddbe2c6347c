// ============================================================================
// bist.sv        PRBS-7 test-mode generator and error checker
// ============================================================================

`timescale 1ns / 1ps

module bist #(
    parameter int L = 2    // bits from the bit on FLIP back to the bit on DATA
) (
    input  logic bitclk,
    input  logic rst_n,
    input  logic test,
    input  logic data,
    output logic flip,
    output logic pass,
    output logic done
);

    localparam logic [6:0] SEED  = 7'b1011001;
    localparam int         WAIT  = 8;
    localparam int         CHECK = 127;

    logic [6:0]   prbs;
    logic [L-1:0] history;
    logic [7:0]   count;
    logic [6:0]   errors;
    logic         polarity;

    // ------------------------------------------------------------------------
    // Compare window
    // ------------------------------------------------------------------------
    logic sent, first, last, compare, mismatch;

    assign sent     = history[L-1];
    assign first    = count == 8'(WAIT);
    assign last     = count == 8'(WAIT + CHECK - 1);
    assign compare  = count > 8'(WAIT) && count <= 8'(WAIT + CHECK - 1);
    assign mismatch = data ^ sent ^ polarity;

    // ------------------------------------------------------------------------
    // Generator, FLIP, history and error counter
    // ------------------------------------------------------------------------
    // FLIP is launched on the rising edge, just after the comparator has
    // sampled, so each FLIP value has a whole bit to reach the latch
    // whatever BITCLK's duty cycle. TEST low before DONE restarts the run.
    // Once DONE is set the result holds until RST_N, whatever TEST does.
    always_ff @(posedge bitclk or negedge rst_n) begin
        if (!rst_n) begin
            prbs     <= SEED;
            history  <= '0;
            flip     <= 1'b0;
            count    <= '0;
            errors   <= '0;
            polarity <= 1'b0;
            pass     <= 1'b0;
            done     <= 1'b0;
        end else if (!test) begin
            prbs <= SEED;
            flip <= 1'b0;
            if (!done) begin
                count  <= '0;
                errors <= '0;
            end
        end else begin
            prbs       <= {prbs[5:0], prbs[6] ^ prbs[5]};
            flip       <= prbs[6];
            history[0] <= prbs[6];
            for (int i = 1; i < L; i++)
                history[i] <= history[i-1];

            if (!done) begin
                count <= count + 8'd1;
                if (first)
                    polarity <= data ^ sent;
                if (compare && mismatch)
                    errors <= errors + 7'd1;
                if (last) begin
                    done <= 1'b1;
                    pass <= errors == 7'd0 && !mismatch;
                end
            end
        end
    end

endmodule
