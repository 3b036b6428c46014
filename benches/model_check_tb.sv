// Stage A map of the loop model on a list of inputs

`timescale 1ns/1ps

module model_check_tb;

    logic  raw_a, raw_b, clk_core, run;
    string inputs, outputs, line;
    int    source, target, number;
    real   x;

    chep_model #(.NOISE(0)) model (
        .rst(1'b1), .raw_a, .raw_b, .clk_core, .run
    );

    // Map every input once the parameter file is read
    initial begin
        if (!$value$plusargs("inputs=%s", inputs) || !$value$plusargs("outputs=%s", outputs))
            $fatal(1, "model_check_tb: give +inputs=FILE and +outputs=FILE");
        source = $fopen(inputs, "r");
        target = $fopen(outputs, "w");
        if (source == 0 || target == 0)
            $fatal(1, "model_check_tb: cannot open %s or %s", inputs, outputs);

        #1;
        number = 0;
        while ($fgets(line, source)) begin
            number++;
            if ($sscanf(line, "%f", x) != 1)
                $fatal(1, "model_check_tb: %s line %0d holds no number", inputs, number);
            $fwrite(target, "%.12e\n", model.map_a(x));
        end
        $fclose(source);
        $fclose(target);
        $display("model_check_tb: %0d inputs mapped", number);
        $finish;
    end

endmodule
