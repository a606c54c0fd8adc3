`timescale 1ns / 1ps

module palm_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       range_5m,
    input  logic [4:0] gm_code_in,
    input  logic [4:0] q_code_in,
    output logic       reg_en,
    output logic       int_rst,
    output logic       int_rst_n,
    output logic       bank_en,
    output logic       ready,
    output logic [4:0] gm_code,
    output logic [4:0] q_code
);

    localparam int RELEASE_CYCLE  = 24;
    localparam int READY_CYCLE_10M = 56;
    localparam int READY_CYCLE_5M  = 88;

    // code and range capture
    logic [4:0] gm_meta, gm_sample, gm_previous;
    logic [4:0] q_meta, q_sample, q_previous;
    logic       range_meta, range_sample, range_previous;
    logic       gm_stable, q_stable, range_stable;
    logic [1:0] filled;
    logic       settled;

    assign gm_stable    = gm_sample == gm_previous;
    assign q_stable     = q_sample == q_previous;
    assign range_stable = range_sample == range_previous;

    // codes are cleared by rst_n only, so they are tracked while disabled and valid at cycle 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gm_meta        <= '0;
            gm_sample      <= '0;
            gm_previous    <= '0;
            gm_code        <= '0;
            q_meta         <= '0;
            q_sample       <= '0;
            q_previous     <= '0;
            q_code         <= '0;
            range_meta     <= 1'b0;
            range_sample   <= 1'b0;
            range_previous <= 1'b0;
            bank_en        <= 1'b0;
            filled         <= '0;
            settled        <= 1'b0;
        end else begin
            gm_meta        <= gm_code_in;
            gm_sample      <= gm_meta;
            gm_previous    <= gm_sample;
            q_meta         <= q_code_in;
            q_sample       <= q_meta;
            q_previous     <= q_sample;
            range_meta     <= range_5m;
            range_sample   <= range_meta;
            range_previous <= range_sample;

            if (gm_stable)
                gm_code <= gm_sample;
            if (q_stable)
                q_code <= q_sample;
            if (range_stable)
                bank_en <= range_sample;

            // The reset values agree with each other, so agreement only counts
            // once the sample stage holds a word taken from the pins.
            filled <= {filled[0], 1'b1};
            if (filled[1] && gm_stable && q_stable && range_stable)
                settled <= 1'b1;
        end
    end

    // wake-up sequencer
    logic       sequence_rst_n;
    logic       en_meta;
    logic       released;
    logic [6:0] count;
    logic [6:0] ready_cycle;

    assign sequence_rst_n = rst_n & en;
    assign ready_cycle    = bank_en ? 7'(READY_CYCLE_5M) : 7'(READY_CYCLE_10M);

    // The first synchroniser stage loads settled instead of a constant one.
    // When rst_n and en are released together, this holds cycle 0 back until
    // the first code word has been accepted.
    always_ff @(posedge clk or negedge sequence_rst_n) begin
        if (!sequence_rst_n) begin
            en_meta  <= 1'b0;
            reg_en   <= 1'b0;
            count    <= '0;
            released <= 1'b0;
            ready    <= 1'b0;
        end else begin
            en_meta <= settled;
            reg_en  <= en_meta;

            if (reg_en && !ready)
                count <= count + 7'd1;
            if (reg_en && count >= 7'(RELEASE_CYCLE - 1))
                released <= 1'b1;
            if (reg_en && count >= ready_cycle - 7'd1)
                ready <= 1'b1;
        end
    end

    assign int_rst   = ~released;
    assign int_rst_n = released;

endmodule
