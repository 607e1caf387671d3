`timescale 1ns / 1ps

module rt_startup (
    input  logic       clk,
    input  logic       en,
    input  logic       lead,
    input  logic       near,
    output logic [4:0] dac,
    output logic       hold,
    output logic       kick,
    output logic       lock
);

    localparam int WaitCompares   = 20;
    localparam int SettleCompares = 3;
    localparam int DecideCompares = 2;
    localparam int LoopCompares   = 8;
    localparam int NearCompares   = 16;
    localparam int MissCompares   = 4;

    typedef enum logic [1:0] {
        WAIT,
        SEARCH,
        SETTLE,
        TRACK
    } state_t;

    // en is asynchronous: reset asserts at once and releases through two flops.
    // The copy through always_comb runs once at time zero, so a simulation that
    // powers up with en already low still sees the edge that clears the flops.
    logic       enable;
    logic [1:0] enable_sync;
    always_comb enable = en;
    always_ff @(posedge clk or negedge enable)
        if (!enable) enable_sync <= '0;
        else     enable_sync <= {enable_sync[0], 1'b1};
    wire reset_n = enable_sync[1];

    state_t     state;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic       lead_seen;
    logic [4:0] near_run;
    logic [2:0] miss_run;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= WAIT;
            count     <= '0;
            bit_index <= 3'd4;
            lead_seen <= 1'b0;
            dac       <= 5'b10000;
            hold      <= 1'b1;
            kick      <= 1'b0;
            lock      <= 1'b0;
            near_run  <= '0;
            miss_run  <= '0;
        end else begin
            kick <= 1'b0;
            case (state)
                WAIT: begin
                    if (count == WaitCompares - 1) begin
                        state <= SEARCH;
                        count <= '0;
                        kick  <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // a trial bit stays set when lead says the line is still slow on both deciding compares
                SEARCH: begin
                    if (count == SettleCompares) begin
                        lead_seen <= lead;
                        count     <= count + 1'b1;
                    end else if (count == SettleCompares + DecideCompares - 1) begin
                        dac[bit_index] <= lead_seen & lead;
                        count          <= '0;
                        if (bit_index == 3'd0) begin
                            state <= SETTLE;
                            hold  <= 1'b0;
                        end else begin
                            dac[bit_index - 1'b1] <= 1'b1;
                            bit_index             <= bit_index - 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == LoopCompares - 1) begin
                        state <= TRACK;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                TRACK: begin
                    if (near) begin
                        miss_run <= '0;
                        if (near_run == NearCompares - 1) lock <= 1'b1;
                        else near_run <= near_run + 1'b1;
                    end else begin
                        near_run <= '0;
                        if (miss_run == MissCompares - 1) lock <= 1'b0;
                        else miss_run <= miss_run + 1'b1;
                    end
                end

                default: state <= WAIT;
            endcase
        end
    end

endmodule
