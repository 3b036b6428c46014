// CHEP loop, real-number model

`timescale 1ns/1ps

module chep_model #(
    parameter string PARAMS = "",
    parameter int    SEED   = 1,
    parameter bit    NOISE  = 1
) (
    input  logic rst,
    output logic raw_a,
    output logic raw_b,
    output logic clk_core,
    output logic run
);

    localparam int NAMES = 12;

    // Map of both stages, from the parameter file
    real vref;
    real slope_lo, offset_lo, slope_mid, offset_mid, slope_hi, offset_hi;
    real break_lo, break_hi;
    real threshold_noise_v, state_noise_v, clip_v;
    bit  loaded = 1'b0;

    // Phases, sequencer and range guard
    logic       ph1, ph2;
    logic [3:0] q     = '0;
    logic       qb1   = 1'b0;
    logic       qb2   = 1'b0;
    logic       guard = 1'b0;
    logic       reset;

    // Stage states, decisions and bits
    real  x_a = 0.0;
    real  x_b = 0.0;
    int   d_a = 0;
    int   d_b = 0;
    logic bit_a = 1'b1;
    logic bit_b = 1'b1;

    // State forced onto stage B's output
    bit  forced = 1'b0;
    real forced_x;

    int  noise_seed = SEED;

    initial run = 1'b0;

    // Name of each parameter, by index
    function automatic string name_of(input int index);
        case (index)
            0:       return "vref";
            1:       return "slope_lo";
            2:       return "offset_lo";
            3:       return "slope_mid";
            4:       return "offset_mid";
            5:       return "slope_hi";
            6:       return "offset_hi";
            7:       return "break_lo";
            8:       return "break_hi";
            9:       return "threshold_noise_v";
            10:      return "state_noise_v";
            default: return "clip_v";
        endcase
    endfunction

    // Icarus compares strings reliably with == only, not in a case statement
    function automatic int index_of(input string name);
        for (int index = 0; index < NAMES; index++)
            if (name == name_of(index))
                return index;
        return -1;
    endfunction

    // Read the parameter file
    initial begin : load
        string path, line, name, rest;
        real   values [NAMES];
        bit    [NAMES-1:0] seen;
        real   value;
        int    handle, number, fields, index;

        path = PARAMS;
        void'($value$plusargs("params=%s", path));
        if (path == "")
            $fatal(1, "chep_model: no parameter file, set PARAMS or +params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "chep_model: cannot open %s", path);

        seen = '0;
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name[0] == "#")
                continue;
            index = index_of(name);
            if (fields != 2 || index < 0)
                $fatal(1, "chep_model: %s line %0d is not a known 'name value' pair: %s", path, number, line);
            if (seen[index])
                $fatal(1, "chep_model: %s line %0d sets %s a second time", path, number, name);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(handle);

        for (index = 0; index < NAMES; index++)
            if (!seen[index])
                $fatal(1, "chep_model: %s has no %s", path, name_of(index));

        vref              = values[0];
        slope_lo          = values[1];
        offset_lo         = values[2];
        slope_mid         = values[3];
        offset_mid        = values[4];
        slope_hi          = values[5];
        offset_hi         = values[6];
        break_lo          = values[7];
        break_hi          = values[8];
        threshold_noise_v = values[9];
        state_noise_v     = values[10];
        clip_v            = values[11];

        if (vref <= 0.0 || clip_v <= 0.0 || break_lo >= break_hi || threshold_noise_v < 0.0 || state_noise_v < 0.0)
            $fatal(1, "chep_model: %s holds an impossible map (vref %g, breaks %g and %g, clip %g, noise %g and %g)",
                   path, vref, break_lo, break_hi, clip_v, threshold_noise_v, state_noise_v);
        loaded = 1'b1;
    end

    // Draw a normal sample of a given rms
    // $dist_normal returns an integer, so it is drawn in millionths of the rms. It is the fastest
    // seeded normal source in Icarus, several times faster than a generator written here.
    function automatic real gaussian(input real sigma);
        if (!NOISE || sigma == 0.0)
            return 0.0;
        return sigma * 1.0e-6 * $dist_normal(noise_seed, 0, 1000000);
    endfunction

    // Limit a residue to the output swing
    function automatic real clip(input real x);
        if (x > clip_v)
            return clip_v;
        if (x < -clip_v)
            return -clip_v;
        return x;
    endfunction

    // Compare with both breakpoints
    function automatic int decide(input real x);
        if (x > break_hi)
            return 1;
        if (x < break_lo)
            return -1;
        return 0;
    endfunction

    // Take the branch that the decision selects
    function automatic real residue(input int d, input real x);
        case (d)
            -1:      return slope_lo * x + offset_lo;
            0:       return slope_mid * x + offset_mid;
            default: return slope_hi * x + offset_hi;
        endcase
    endfunction

    // Decide and amplify one sample, or stay parked until the sequence starts
    task automatic sample(input real x, output int d, output real x_next);
        if (!q[0]) begin
            d = 0;
            x_next = 0.0;
        end else begin
            d = decide(x + gaussian(threshold_noise_v));
            x_next = clip(residue(d, x) + gaussian(state_noise_v));
        end
    endtask

    // Stage A's noiseless map, for the model check
    function automatic real map_a(input real x);
        if (!loaded)
            $fatal(1, "chep_model: map_a called before the parameter file was read");
        return clip(residue(decide(x), x));
    endfunction

    // Put a state on stage B's output for stage A's next sample
    task automatic force_state(input real x);
        forced_x = x;
        forced = 1'b1;
    endtask

    // Clock: ph1 high from 0 to 57 ns, ph2 from 62.5 to 119.5 ns
    initial begin
        ph1 = 1'b1;
        ph2 = 1'b0;
        forever begin
            #57  ph1 = 1'b0;
            #5.5 ph2 = 1'b1;
            #57  ph2 = 1'b0;
            #5.5 ph1 = 1'b1;
        end
    end

    assign #1 clk_core = ph1;

    // Reset from the pin or the range guard
    assign reset = rst | guard;

    // Start sequence
    always @(negedge ph2 or posedge reset)
        if (reset) q <= '0;
        else       q <= {q[2:0], 1'b1};

    always @(negedge ph1 or posedge reset)
        if (reset) {qb1, qb2, run} <= 3'b000;
        else       {qb1, qb2, run} <= {q[1], q[2], q[3]};

    // Range guard on two equal outer decisions in a row
    always @(posedge ph1 or posedge ph2 or posedge rst)
        if (rst) guard <= 1'b0;
        else     guard <= q[1] & ((d_a == 1 && d_b == 1) || (d_a == -1 && d_b == -1));

    // Stage A samples B in ph1 and decides when ph1 falls
    always @(negedge ph1) begin : stage_a
        real source, x;

        source = forced ? forced_x : x_b;
        forced = 1'b0;
        x = q[3] ? source : !q[0] ? 0.0 : !q[1] ? vref / 2 : !q[2] ? -vref / 2 : 0.0;
        sample(x, d_a, x_a);
        bit_a <= #2 rst || d_a != 0;
    end

    // Stage B samples A in ph2 and decides when ph2 falls
    always @(negedge ph2) begin : stage_b
        real x;

        x = run ? x_a : !qb1 ? 0.0 : !qb2 ? vref / 2 : -vref / 2;
        sample(x, d_b, x_b);
        bit_b <= #2 rst || d_b != 0;
    end

    // Comparators precharged while rst is high
    assign raw_a = rst | bit_a;
    assign raw_b = rst | bit_b;

endmodule
