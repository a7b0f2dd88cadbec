// Reset test of rubec_trim, counting output bits that are x or z once reset has acted

`timescale 1ns / 1ps

module rubec_trim_reset_tb;

    localparam real PERIOD = 1000.0;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic win = 1'bx;
    logic clr = 1'bx;
    logic cmp = 1'bx;

    logic [5:0] code;
    logic int_rst, int_hold, cmp_clk, busy, done;

    rubec_trim dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .win      (win),
        .clr      (clr),
        .cmp      (cmp),
        .code     (code),
        .int_rst  (int_rst),
        .int_hold (int_hold),
        .cmp_clk  (cmp_clk),
        .busy     (busy),
        .done     (done)
    );

    integer seed = 3;
    bit counting = 1'b0;
    bit seen [0:10];
    string phase = "power-up";

    function automatic string bit_name(input int index);
        case (index)
            6:       return "int_rst";
            7:       return "cmp_clk";
            8:       return "busy";
            9:       return "done";
            10:      return "int_hold";
            default: return $sformatf("code[%0d]", index);
        endcase
    endfunction

    // each output bit is reported once, when it is first seen unknown
    task automatic sample;
        logic [10:0] outputs = {int_hold, done, busy, cmp_clk, int_rst, code};
        if (counting)
            for (int i = 0; i < 11; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen[i]) begin
                    seen[i] = 1'b1;
                    $display("UNKNOWN %s is %b at %0.3f ns, %s", bit_name(i), outputs[i], $realtime, phase);
                end
    endtask

    always @(code or int_rst or int_hold or cmp_clk or busy or done) sample();

    always begin
        #10;
        sample();
    end

    function automatic logic draw_level;
        case ($dist_uniform(seed, 0, 2))
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    task automatic toggle_inputs(input real length, input bit with_clock);
        real stop = $realtime + length;
        while ($realtime < stop) begin
            #($dist_uniform(seed, 30, 300));
            if (with_clock) clk = draw_level();
            start = draw_level();
            win = draw_level();
            clr = draw_level();
            cmp = draw_level();
        end
    endtask

    task automatic clock_cycles(input int count);
        repeat (count) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    int unknown_bits = 0;

    initial begin
        // reset with every input unknown
        // Counting starts 1 ps after rst_n falls, once the asynchronous reset has acted.
        #100;
        phase = "rst_n asserted with every input x";
        rst_n = 1'b0;
        #0.001;
        counting = 1'b1;
        sample();
        #5000;

        phase = "rst_n held, inputs moving between x, 0 and 1";
        toggle_inputs(20 * PERIOD, 1'b1);

        phase = "rst_n held, inputs moving, clock running";
        fork
            clock_cycles(10);
            toggle_inputs(10 * PERIOD, 1'b0);
        join

        // released into hold with the clock, start, win and clr known and cmp unknown
        phase = "after rst_n rose, cmp x";
        clk = 1'b0;
        start = 1'b0;
        win = 1'b0;
        clr = 1'b0;
        cmp = 1'bx;
        #(PERIOD / 4);
        rst_n = 1'b1;
        clock_cycles(8);
        win = 1'b1;
        clock_cycles(3);
        win = 1'b0;
        clock_cycles(3);
        clr = 1'b1;
        clock_cycles(3);
        win = 1'b1;
        clock_cycles(3);
        win = 1'b0;
        clock_cycles(3);

        // An unknown cmp during a trim makes the code unknown, which is not counted. The
        // reset that follows must clear it.
        counting = 1'b0;
        phase = "trim with cmp x, not counted";
        start = 1'b1;
        clock_cycles(12);
        #(PERIOD / 4);
        phase = "rst_n asserted during a trim with every input x";
        clk = 1'bx;
        start = 1'bx;
        win = 1'bx;
        clr = 1'bx;
        cmp = 1'bx;
        rst_n = 1'b0;
        #0.001;
        counting = 1'b1;
        sample();
        #2000;

        phase = "rst_n held again, inputs moving between x, 0 and 1";
        toggle_inputs(20 * PERIOD, 1'b1);

        for (int i = 0; i < 11; i++) if (seen[i]) unknown_bits++;
        $display("reset_x = %0d", unknown_bits);
        $finish;
    end

endmodule
