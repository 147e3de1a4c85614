// Self-checking Icarus bench for amtrell_ctrl: one case per compile.
// CASE_VH (a define) names the include written by ctrl_ref.py --vh: the transfer
// curve tables (uV), the pattern statistics, the reference prediction (REF_*)
// and the case's expected results (EXP_*).
// Behavioural LA model: a DC-balanced 1010 pattern at offset + ones/zeros level,
// Gaussian noise per bit ($dist_normal, fixed seed, uV), sliced against
// threshold = coarse + middle + fine curve entries (superposition, as the
// reference assumes).  Prints "CASE PASS" or "CASE FAIL <reason>".
`timescale 1ns/1ps
module tb_ctrl;
`include `CASE_VH
    reg clk = 1'b0, rst_n = 1'b0, start = 1'b0, din = 1'b0, one = 1'b0;
    wire [CB-1:0] coarse; wire [MB-1:0] middle; wire [FB-1:0] fine;
    wire loop_en, done, fail;
    integer seed, v, th, errors, cyc, prev_c;

    amtrell_ctrl #(.CB(CB), .MB(MB), .FB(FB), .MAX_CSTEPS(MAX_CSTEPS), .TW(TW)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .din(din), .win_sel(WIN_SEL[3:0]),
        .coarse(coarse), .middle(middle), .fine(fine),
        .loop_en(loop_en), .done(done), .fail(fail));

    always #1 clk = ~clk;

    // Slicer model: new bit on each falling edge, sampled by the DUT on the rising edge.
    always @(negedge clk) begin
        one = ~one;
        th  = thr_coarse[coarse] + thr_middle[middle] + thr_fine[fine];
        v   = OFF_UV + (one ? ONES_UV + $dist_normal(seed, 0, SIG1_UV)
                            : ZEROS_UV + $dist_normal(seed, 0, SIG0_UV));
        din = (v > th);
    end

    task err(input [8*64-1:0] msg);
        begin errors = errors + 1; $display("CASE FAIL %0s", msg); end
    endtask

    task check_reset_values;
        if (coarse !== CN/2 || middle !== MN/2 || fine !== FN/2 || loop_en !== 1'b1
            || done !== 1'b0 || fail !== 1'b0) err("outputs not at reset values while rst_n=0");
    endtask

    // Monitors: coarse moves by exactly one code and never wraps; loop_en follows
    // (coarse == zero code) one clock late.
    always @(posedge clk) if (rst_n) begin
        if (coarse != prev_c && coarse != prev_c + 1 && coarse != prev_c - 1 && cyc > 2)
            err("coarse jumped or wrapped");
        if (coarse == prev_c && loop_en !== (coarse == CN/2)) err("loop_en wrong");
        prev_c = coarse;
    end else prev_c = CN/2;

    integer thr_end;
    initial begin
        seed = SEED; errors = 0; cyc = 0; prev_c = CN/2;
        repeat (5) @(posedge clk);
        #0.5 check_reset_values;
        rst_n = 1'b1; start = 1'b1;   // start held high: search begins on reset release
        if (RESET_AT > 0) begin       // reset mid-search, then a clean restart
            repeat (RESET_AT) @(posedge clk);
            if (done || fail) err("reset_at is after the end of the search");
            $display("reset at coarse=%0d middle=%0d fine=%0d loop_en=%0d", coarse, middle, fine, loop_en);
            #0.5 rst_n = 1'b0;
            repeat (10) begin #0.2 check_reset_values; @(posedge clk); end
            #0.5 rst_n = 1'b1;
        end
        while (!(done || fail) && cyc < (1 << 22)) begin @(posedge clk); cyc = cyc + 1; end
        repeat (3) @(posedge clk);
        thr_end = thr_coarse[coarse] + thr_middle[middle] + thr_fine[fine];
        $display("codes coarse=%0d middle=%0d fine=%0d done=%0d fail=%0d loop_en=%0d thr=%0.3f mV cycles=%0d",
                 coarse, middle, fine, done, fail, loop_en, thr_end / 1000.0, cyc);
        $display("ref   coarse=%0d middle=%0d fine=%0d done=%0d fail=%0d thr=%0.3f mV (compared: %0d)",
                 REF_C, REF_M, REF_F, REF_DONE, REF_FAIL, REF_THR_UV / 1000.0, REF_CHECK);
        if (!(done || fail)) err("search did not end");
        if (coarse != EXP_COARSE || middle != EXP_MIDDLE || fine != EXP_FINE
            || done != EXP_DONE || fail != EXP_FAIL) err("final codes/flags differ from the case's expect.*");
        if (REF_CHECK) begin
            if (done != REF_DONE || fail != REF_FAIL) err("flags differ from the reference");
            if (done && (thr_end - REF_THR_UV > TOL_UV || REF_THR_UV - thr_end > TOL_UV))
                err("landing threshold more than one fine step from the reference");
            if (fail && (coarse != REF_C || middle != REF_M || fine != REF_F))
                err("codes at fail differ from the reference");
        end
        if (errors == 0) $display("CASE PASS");
        $finish(0);
    end
endmodule
