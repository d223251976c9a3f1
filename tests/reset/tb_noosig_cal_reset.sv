// Reset test of noosig_cal: every output bit must be known after reset

`timescale 1ns / 1ps

module tb_noosig_cal_reset;

    logic        clk;
    logic        rst_n;
    logic        rect_sign;
    logic        comp_sign;
    logic [5:0]  rect_code;
    logic        rect_half;
    logic        rect_cal;
    logic [5:0]  comp_code;
    logic        comp_half;
    logic        comp_cal;
    logic        los;
    logic        ready;
    logic        cal_fault;

    noosig_cal dut (.*);

    logic [18:0] outputs;
    logic [18:0] unknown;
    int          seed = 7;

    assign outputs = {rect_code, rect_half, rect_cal, comp_code, comp_half, comp_cal, los, ready, cal_fault};

    function automatic string bit_name(int index);
        if (index >= 13) return $sformatf("rect_code[%0d]", index - 13);
        if (index >= 5 && index <= 10) return $sformatf("comp_code[%0d]", index - 5);
        case (index)
            12: return "rect_half";
            11: return "rect_cal";
            4:  return "comp_half";
            3:  return "comp_cal";
            2:  return "los";
            1:  return "ready";
            default: return "cal_fault";
        endcase
    endfunction

    task automatic sample();
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    // Reset from time zero. The clock starts unknown and the signs stay unknown while it is held.
    initial begin
        rst_n = 1'b0;
        clk = 1'bx;
        rect_sign = 1'bx;
        comp_sign = 1'bx;
        unknown = '0;

        #250;
        repeat (4) begin
            clk = 1'b0;
            #500;
            clk = 1'b1;
            #500;
        end
        sample();

        // random signs, reset still held
        repeat (4) begin
            clk = 1'b0;
            rect_sign = $random(seed);
            comp_sign = $random(seed);
            #500;
            clk = 1'b1;
            #500;
            sample();
        end

        // released, a few cycles of the search
        clk = 1'b0;
        #250;
        rst_n = 1'b1;
        repeat (4) begin
            #250;
            clk = 1'b1;
            #500;
            sample();
            clk = 1'b0;
            rect_sign = $random(seed);
            comp_sign = $random(seed);
            #250;
        end

        foreach (unknown[i])
            if (unknown[i]) $display("unknown after reset: %s", bit_name(i));
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
