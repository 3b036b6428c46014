// CHEP post-processor

module chep_post (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       raw_a,
    input  logic       raw_b,
    input  logic       ack,
    output logic [7:0] data,
    output logic       valid
);

    logic       bit_a, bit_b;
    logic [1:0] pair, pair_late;
    logic       run_meta, run_sync, run_last;
    logic [7:0] sum, sum_next, lane;
    logic [3:0] count;
    logic [2:0] skipped;

    // Capture raw_b on the falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) bit_b <= 1'b0;
        else        bit_b <= raw_b;

    // Capture raw_a and delay each pair to meet its run samples
    // A pair counts only if run was high at its own rising edge and at the next one, because run
    // can fall between the two captures. Its bits therefore wait two cycles for the synchronised run.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bit_a     <= 1'b0;
            pair      <= 2'b00;
            pair_late <= 2'b00;
        end else begin
            bit_a     <= raw_a;
            pair      <= {bit_a, bit_b};
            pair_late <= pair;
        end

    // Synchronise run
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {run_meta, run_sync, run_last} <= 3'b000;
        else        {run_meta, run_sync, run_last} <= {run, run_meta, run_sync};

    // Fold the pair into the spaced accumulator
    // Bit k of a block goes to accumulator bit k mod 8, so A of pair j lands on bit 2j mod 8
    assign lane     = 8'h01 << {count[1:0], 1'b0};
    assign sum_next = sum ^ (pair_late[1] ? lane : 8'h00) ^ (pair_late[0] ? lane << 1 : 8'h00);

    // Count blocks, drop the first four and publish the rest
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sum     <= 8'h00;
            count   <= 4'd0;
            skipped <= 3'd0;
            data    <= 8'h00;
            valid   <= 1'b0;
        end else if (!(run_sync && run_last)) begin
            sum     <= 8'h00;
            count   <= 4'd0;
            skipped <= 3'd0;
            valid   <= 1'b0;
        end else begin
            count <= count + 4'd1;
            sum   <= (count == 4'd15) ? 8'h00 : sum_next;

            if (count == 4'd15 && !skipped[2])
                skipped <= skipped + 3'd1;

            if (count == 4'd15 && skipped[2]) begin
                data  <= sum_next;
                valid <= 1'b1;
            end else if (ack) begin
                valid <= 1'b0;
            end
        end

endmodule
