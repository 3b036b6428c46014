// Stream of the loop model through the post-processor

`timescale 1ns/1ps

module stream_tb #(
    parameter int SEED = 1
);

    logic       rst   = 1'b1;
    logic       rst_n = 1'b0;
    logic       ack   = 1'b0;
    logic       raw_a, raw_b, clk_core, run, valid;
    logic [7:0] data;

    longint     wanted, kept, raw, periods, limit;
    int         raw_file, kept_file;
    bit         pair_open = 1'b0;
    string      folder;

    chep_model #(.SEED(SEED)) model (
        .rst, .raw_a, .raw_b, .clk_core, .run
    );

    chep_post post (
        .clk(clk_core), .rst_n, .run, .raw_a, .raw_b, .ack, .data, .valid
    );

    // Open the outputs and release both resets
    initial begin
        if (!$value$plusargs("bits=%d", wanted) || wanted < 1)
            $fatal(1, "stream_tb: give the number of kept bits as +bits=N");
        if (!$value$plusargs("out=%s", folder))
            $fatal(1, "stream_tb: give the output folder as +out=DIR");
        raw_file = $fopen({folder, "/raw.txt"}, "w");
        kept_file = $fopen({folder, "/kept.txt"}, "w");
        if (raw_file == 0 || kept_file == 0)
            $fatal(1, "stream_tb: cannot write into %s", folder);

        // A word needs 16 periods, and the start and the discard need about 70 more
        limit = (wanted + 7) / 8 * 16 * 2 + 1000;
        kept = 0;
        raw = 0;
        periods = 0;
        #100 rst_n = 1'b1;
        #200 rst = 1'b0;
    end

    // Raw bits in chain order while run is high, stage A on the rise and B on the fall
    always @(posedge clk_core) begin
        pair_open <= run;
        if (run) begin
            $fwrite(raw_file, "%b", raw_a);
            raw++;
        end
    end

    always @(negedge clk_core)
        if (pair_open) begin
            if (raw % 64 == 63)
                $fwrite(raw_file, "%b\n", raw_b);
            else
                $fwrite(raw_file, "%b", raw_b);
            raw++;
        end

    // Acknowledge every word and keep its bits, bit 0 first
    always @(posedge clk_core) begin
        ack <= 1'b0;
        if (valid && !ack) begin
            for (int index = 0; index < 8; index++)
                $fwrite(kept_file, "%b", data[index]);
            $fwrite(kept_file, "\n");
            ack <= 1'b1;
            kept += 8;
            if (kept % 100000 == 0)
                $display("stream_tb: %0d bits kept", kept);
            if (kept >= wanted) begin
                $fclose(raw_file);
                $fclose(kept_file);
                $display("stream_tb: %0d raw bits, %0d kept, %0d periods", raw, kept, periods);
                $finish;
            end
        end
    end

    // Give up after twice the periods that the stream needs
    always @(posedge clk_core)
        if (++periods > limit) begin
            $fclose(raw_file);
            $fclose(kept_file);
            $fatal(1, "stream_tb: only %0d of %0d bits kept after %0d periods", kept, wanted, limit);
        end

endmodule
