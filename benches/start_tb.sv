// Start sequence of the loop model

`timescale 1ns/1ps

module start_tb;

    localparam real PERIOD = 125.0;
    localparam int  LIMIT  = 40;

    logic rst = 1'b1;
    logic raw_a, raw_b, clk_core, run;

    real  offset, released, closed;
    bit   [2:0] start_a = '0;
    bit   [2:0] start_b = '0;
    bit   [2:0] free_a  = '0;
    bit   [2:0] free_b  = '0;
    bit   started = 1'b0;

    chep_model #(.NOISE(0)) model (
        .rst, .raw_a, .raw_b, .clk_core, .run
    );

    // Hold reset for four periods, then release it at the given time in the period
    initial begin
        if (!$value$plusargs("release=%f", offset))
            $fatal(1, "start_tb: give the release time in the period as +release=NS");
        if (offset < 0.0 || offset >= PERIOD)
            $fatal(1, "start_tb: release time %g ns lies outside the %g ns period", offset, PERIOD);

        #(4 * PERIOD + offset);
        rst = 1'b0;
        released = $realtime;
        $display("start_tb: rst released at %.1f ns, %.1f ns into the period", released, offset);

        #(LIMIT * PERIOD);
        if (!started)
            $fatal(1, "start_tb: both stages have not shown all three decisions %0d periods after the release (A %b, B %b)",
                   LIMIT, start_a, start_b);

        // Give the closed loop its own limit
        if (closed + LIMIT * PERIOD > $realtime)
            #(closed + LIMIT * PERIOD - $realtime);
        $display("start_tb: the closed loop has not shown all three decisions in %0d periods (A %b, B %b)",
                 LIMIT, free_a, free_b);
        $display("free_periods = none");
        $finish;
    end

    // Count a decision of either stage
    task automatic note(input string stage, input int decision, input bit parked, input bit loop, input real instant);
        if (parked)
            return;
        if (decision < -1 || decision > 1)
            $fatal(1, "start_tb: stage %s decided %0d", stage, decision);

        if (stage == "A") start_a[decision + 1] = 1'b1;
        else              start_b[decision + 1] = 1'b1;
        if (!started && &start_a && &start_b) begin
            started = 1'b1;
            $display("periods = %.4f", (instant - released) / PERIOD);
        end

        if (loop) begin
            if (stage == "A") free_a[decision + 1] = 1'b1;
            else              free_b[decision + 1] = 1'b1;
            if (&free_a && &free_b) begin
                $display("free_periods = %.4f", (instant - closed) / PERIOD);
                $finish;
            end
        end
    endtask

    // Read each decision after its stage
    // The sequencer is read at the edge, before its own update, and the decision half a nanosecond
    // later. A stage in reset or parked reports 0 without comparing, so its decisions are not counted.
    always @(negedge model.ph1) begin : stage_a
        bit  parked, loop;
        real instant;
        parked = rst || !model.q[0];
        loop = model.q[3];
        instant = $realtime;
        #0.5 note("A", model.d_a, parked, loop, instant);
    end

    // Restart the free count when the sequence hands over to the loop
    always @(negedge model.ph2) begin : stage_b
        bit  parked, loop, closing;
        real instant;
        parked = rst || !model.q[0];
        loop = model.run;
        closing = !rst && model.q[2] && !model.q[3];
        instant = $realtime;
        #0.5 note("B", model.d_b, parked, loop, instant);
        if (closing) begin
            closed = instant;
            free_a = '0;
            free_b = '0;
        end
    end

endmodule
