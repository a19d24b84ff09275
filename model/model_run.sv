// model_run: drives the model with a tone or a DC input and writes each cycle's code and DAC value.
module model_run;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         x = 0.0;
    logic [14:0] therm;
    logic [10:0] sel;
    logic [3:0]  y;

    jinreq_model u_model (.clk(clk), .rst_n(rst_n), .x(x), .force_en(1'b0), .force_therm('0),
                          .therm(therm), .sel(sel), .y(y));

    initial begin
        int    cycles, reset_cycles, file;
        real   amplitude, frequency, offset;
        string path;

        cycles = 0;
        reset_cycles = 2;
        amplitude = 0.0;
        frequency = 0.0;
        offset = 0.0;
        if (!$value$plusargs("cycles=%d", cycles) || cycles <= 0) $fatal(1, "model_run: +cycles=N needed");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model_run: +out=FILE needed");
        void'($value$plusargs("reset=%d", reset_cycles));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("dc=%f", offset));
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_run: cannot write %s", path);

        // one cycle: latch and lclk on the rising edge, charge transfer on the falling edge
        for (int n = 0; n < cycles; n++) begin
            x = offset + amplitude * $sin(6.283185307179586 * frequency * real'(n));
            rst_n = (n >= reset_cycles);
            #5 clk = 1'b1;
            #1 $fdisplay(file, "%0d %.12g", y, u_model.dac);
            #4 clk = 1'b0;
        end
        $fclose(file);
        $finish;
    end
endmodule
