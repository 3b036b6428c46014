// CHEP post-processor testbench

`timescale 1ns/1ps

// Icarus cannot pass a string parameter on to an instance, so the file name is a macro
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/model_nominal.params"
`endif

module logic_tb;

    parameter int SEED = 11;
    parameter int ROUNDS = 4;
    parameter int FOLLOW_WORDS = 1400;
    parameter int HIGH_WORDS = 1400;
    parameter int LATE_WORDS = 400;

    localparam real PERIOD = 125.0;
    localparam int DISCARD_PERIODS = 64;
    localparam int DISCARD_WORDS = 4;
    localparam int REPORT_LIMIT = 20;

    // The model's A input takes this state at its next sample, which is beyond the guard trip of
    // about 0.62 Vref, so that two equal outer decisions follow and the range guard fires
    localparam real GUARD_STATE = 0.9;

    typedef enum logic [1:0] {ACK_HOLD, ACK_FOLLOW, ACK_HIGH, ACK_LATE} ack_mode_t;
    typedef enum logic [1:0] {DROP, HOLD, PUBLISH} action_t;

    logic       rst, rst_n;
    logic       clk, raw_a, raw_b, run;
    logic       ack, ack_late;
    logic [7:0] data;
    logic       valid;
    ack_mode_t  ack_mode;

    chep_model #(.PARAMS(`MODEL_PARAMS), .SEED(SEED), .NOISE(1'b1)) model (
        .rst(rst), .raw_a(raw_a), .raw_b(raw_b), .clk_core(clk), .run(run)
    );

    chep_post dut (
        .clk(clk), .rst_n(rst_n), .run(run), .raw_a(raw_a), .raw_b(raw_b), .ack(ack),
        .data(data), .valid(valid)
    );

    assign ack = (ack_mode == ACK_FOLLOW) ? valid :
                 (ack_mode == ACK_HIGH)   ? 1'b1  :
                 (ack_mode == ACK_LATE)   ? ack_late : 1'b0;

    int failures = 0;
    int unknown_outputs = 0;
    int checked_bits = 0;
    int words_compared = 0;
    int words_consumed = 0;
    int words_overwritten = 0;
    int pending_drops = 0;
    int midword_falls = 0;
    int guard_events = 0;
    int model_resets = 0;
    int core_resets = 0;
    int random_state = SEED;
    bit checking = 1'b0;
    bit finished = 1'b0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("logic_tb: FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    function automatic int draw(input int low, input int high);
        return low + ($unsigned($random(random_state)) % (high - low + 1));
    endfunction

    // Record every transition of run
    real run_edge_time[$];
    bit  run_edge_level[$];

    always @(run)
        if (run !== 1'bx) begin
            run_edge_time.push_back($realtime);
            run_edge_level.push_back(run);
        end

    // Accept a word only if run rose at least 64 periods before its first bit and stayed high
    function automatic bit fresh_bits(input real first_time, input real last_time);
        for (int i = run_edge_time.size() - 1; i >= 0; i--)
            if (run_edge_time[i] <= last_time)
                return run_edge_level[i] && run_edge_time[i] <= first_time - DISCARD_PERIODS * PERIOD;
        return 1'b0;
    endfunction

    // Look for unknown outputs once the post-processor has been reset
    always @(clk)
        if (checking && ($isunknown(data) || $isunknown(valid))) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_LIMIT)
                $display("logic_tb: unknown output at %0.3f us: valid %b data %b",
                         $realtime / 1000.0, valid, data);
        end

    // Capture raw_b as the post-processor does
    logic bit_b;
    real  time_b;

    always @(negedge clk) begin
        bit_b  = raw_b;
        time_b = $realtime;
    end

    // Note every reset of the post-processor, however short
    bit core_reset_seen = 1'b0;

    always @(negedge rst_n) core_reset_seen = 1'b1;

    // Reference words and output register
    // Each pair (A on a rising edge, B on the next falling edge) is kept only if run is sampled
    // high on the rising edges before and after it. Its effect on the outputs is due on the third
    // rising edge after its A bit, after two synchroniser stages.
    action_t    action   [0:3];
    logic [7:0] word     [0:3];
    real        word_from[0:3];
    real        word_to  [0:3];

    int         edge_count = 0;
    bit         run_before = 1'b0;
    logic       bit_a_before = 1'b0;
    real        time_a_before = 0.0;
    bit         episode = 1'b0;
    int         bit_index = 0;
    int         word_index = 0;
    logic [7:0] sum = 8'h00;
    real        first_time = 0.0;

    bit         valid_ref = 1'b0;
    logic [7:0] data_ref = 8'h00;
    real        ref_from = 0.0, ref_to = 0.0;
    bit         ref_compared = 1'b0, ref_failed = 1'b0;

    initial for (int i = 0; i < 4; i++) action[i] = DROP;

    task automatic take_bit(input logic value, input real taken);
        if (bit_index == 0) first_time = taken;
        sum[bit_index % 8] = sum[bit_index % 8] ^ value;
        bit_index++;
    endtask

    always @(posedge clk) begin : reference
        bit     run_now, kept;
        int     due, slot;
        logic   valid_seen, ack_seen, bit_a_now;
        logic [7:0] data_seen;

        valid_seen = valid;
        data_seen  = data;
        ack_seen   = ack;
        bit_a_now  = raw_a;
        edge_count++;

        // Apply an asynchronous reset of the post-processor
        if (core_reset_seen || !rst_n) begin
            valid_ref  = 1'b0;
            run_before = 1'b0;
            for (int i = 0; i < 4; i++) action[i] = DROP;
            core_reset_seen = !rst_n;
        end

        // Compare the outputs that the last edge left
        if (checking && !$isunknown(valid_seen) && valid_seen !== valid_ref)
            fail($sformatf("valid is %b, expected %b", valid_seen, valid_ref));
        if (valid_ref) begin
            if (!ref_compared) begin
                ref_compared = 1'b1;
                words_compared++;
                checked_bits += 8;
            end
            if (data_seen !== data_ref && !ref_failed) begin
                ref_failed = 1'b1;
                fail($sformatf("data is %h, expected %h", data_seen, data_ref));
            end
            if (ack_seen === 1'b1) begin
                words_consumed++;
                valid_ref = 1'b0;
            end
        end

        // Close the pair of the last rising edge
        run_now = rst_n && run === 1'b1;
        kept = run_before && run_now;
        slot = (edge_count + 2) % 4;
        if (!kept) begin
            if (episode && bit_index != 0 && run !== 1'b1) midword_falls++;
            episode = 1'b0;
            action[slot] = DROP;
        end else begin
            if (!episode) begin
                episode    = 1'b1;
                bit_index  = 0;
                word_index = 0;
                sum        = 8'h00;
            end
            take_bit(bit_a_before, time_a_before);
            take_bit(bit_b, time_b);
            action[slot] = HOLD;
            if (bit_index == 32) begin
                if (word_index >= DISCARD_WORDS) begin
                    action[slot]    = PUBLISH;
                    word[slot]      = sum;
                    word_from[slot] = first_time;
                    word_to[slot]   = time_b;
                end
                word_index++;
                bit_index = 0;
                sum       = 8'h00;
            end
        end
        run_before    = run_now;
        bit_a_before  = bit_a_now;
        time_a_before = $realtime;

        // Apply the action due on this edge
        due = edge_count % 4;
        case (action[due])
            DROP: begin
                if (valid_ref) pending_drops++;
                valid_ref = 1'b0;
            end
            PUBLISH: begin
                if (valid_ref) words_overwritten++;
                valid_ref    = 1'b1;
                data_ref     = word[due];
                ref_from     = word_from[due];
                ref_to       = word_to[due];
                ref_compared = 1'b0;
                ref_failed   = 1'b0;
                if (!fresh_bits(ref_from, ref_to))
                    fail($sformatf("word %h holds a bit from %0.3f to %0.3f us within %0d periods of a rise of run or while it was low",
                                   data_ref, ref_from / 1000.0, ref_to / 1000.0, DISCARD_PERIODS));
            end
            default: ;
        endcase
        action[due] = DROP;
    end

    // Acknowledge late, up to four words after valid rises
    int ack_wait = -1;

    always @(posedge clk) begin
        if (ack_mode != ACK_LATE) begin
            ack_late <= 1'b0;
            ack_wait = -1;
        end else if (ack_late) begin
            ack_late <= 1'b0;
        end else if (ack_wait > 0) begin
            ack_wait--;
        end else if (ack_wait == 0) begin
            ack_late <= 1'b1;
            ack_wait = -1;
        end else if (valid === 1'b1) begin
            ack_wait = draw(0, 64);
        end
    end

    // Wait for a number of compared words, with a limit in periods
    task automatic wait_words(input int count);
        int target;
        int limit;
        target = words_consumed + count;
        limit  = edge_count + 100 * count + 2000;
        while (words_consumed < target) begin
            @(posedge clk);
            if (edge_count > limit) begin
                fail($sformatf("only %0d of %0d words consumed", words_consumed - target + count, count));
                stop();
            end
        end
    endtask

    // Wait for run or valid to reach a level, with a limit in periods
    task automatic wait_level(input bit on_valid, input logic level, input int periods, input string what);
        int limit;
        limit = edge_count + periods;
        while ((on_valid ? valid : run) !== level) begin
            @(posedge clk);
            if (edge_count > limit) begin
                fail($sformatf("%s did not happen within %0d periods", what, periods));
                stop();
            end
        end
    endtask

    // Wait until the reference block has reached a bit
    task automatic wait_bit(input int target);
        int limit;
        limit = edge_count + 64;
        while (!(episode && bit_index == target)) begin
            @(posedge clk);
            if (edge_count > limit) begin
                fail($sformatf("bit %0d of a block was not reached", target));
                stop();
            end
        end
    endtask

    // Report and stop
    task automatic stop();
        if (finished) return;
        finished = 1'b1;
        $display("logic_tb: %0d words compared, %0d consumed, %0d overwritten, %0d dropped with ack pending",
                 words_compared, words_consumed, words_overwritten, pending_drops);
        $display("logic_tb: %0d guard events, %0d model resets, %0d post-processor resets, run fell mid-word %0d times",
                 guard_events, model_resets, core_resets, midword_falls);
        if (words_overwritten == 0) fail("no word was overwritten");
        if (pending_drops == 0) fail("run never fell while a word waited for ack");
        if (guard_events < ROUNDS) fail("a guard event did not happen");
        if (midword_falls < 2 * ROUNDS) fail("run did not fall mid-word in every case");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checked_bits = %0d", checked_bits);
        $finish;
    endtask

    // Stimulus
    initial begin
        ack_mode = ACK_HOLD;
        rst = 1'b1;
        rst_n = 1'b1;

        // Reset both, then hold the model in reset for ten words
        #1 rst_n = 1'b0;
        #1 checking = 1'b1;
        repeat (4) @(posedge clk);
        #20 rst_n = 1'b1;
        $display("logic_tb: post-processor released, model held in reset for ten words");
        repeat (160) @(posedge clk);
        #20 rst = 1'b0;

        for (int round = 1; round <= ROUNDS; round++) begin
            $display("logic_tb: round %0d of %0d at %0.1f us, %0d bits checked so far",
                     round, ROUNDS, $realtime / 1000.0, checked_bits);

            // Acknowledge in the cycle that valid rises
            ack_mode = ACK_FOLLOW;
            wait_words(FOLLOW_WORDS);

            // Hold ack high
            ack_mode = ACK_HIGH;
            wait_words(HIGH_WORDS);

            // Acknowledge late, so that words are overwritten
            ack_mode = ACK_LATE;
            wait_words(LATE_WORDS);

            // Force a state beyond the range mid-word
            ack_mode = ACK_FOLLOW;
            wait_bit(2 * draw(2, 12));
            #10 model.force_state(GUARD_STATE);
            wait_level(0, 1'b0, 8, "guard event");
            guard_events++;
            wait_level(0, 1'b1, 40, "restart after the guard event");

            // Reset the model while a word waits for ack
            ack_mode = ACK_HOLD;
            wait_level(1, 1'b1, 5 * 16 + 40, "first word after the guard event");
            wait_bit(2 * draw(4, 14));
            #20 rst = 1'b1;
            model_resets++;
            wait_level(1, 1'b0, 6, "drop of the pending word");
            #20 rst = 1'b0;
            ack_mode = ACK_FOLLOW;
            wait_level(0, 1'b1, 40, "restart after the model reset");

            // Reset the post-processor mid-stream
            repeat (draw(5 * 16, 7 * 16)) @(posedge clk);
            #20 rst_n = 1'b0;
            core_resets++;
            repeat (2) @(posedge clk);
            #20 rst_n = 1'b1;
        end

        stop();
    end

endmodule
