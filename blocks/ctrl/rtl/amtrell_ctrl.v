// amtrell_ctrl -- threshold adaptation controller of the Amtrell limiting amplifier.
//
// Nested linear search of the requirements:
//   1. sweep the middle bank 0..MMAX, keep the code where |ones - zeros| is smallest.
//      Tie: a later code replaces the best only if ones > zeros there.  When the
//      whole range sits on one side of the signal (the count saturates, every code
//      ties) this lands on the end the threshold must move to, so overflow and
//      underflow are detected; an exact balance keeps the first code;
//   2. best code at the top end (overflow) -> coarse + 1, at the bottom end
//      (underflow) -> coarse - 1, then sweep the middle bank again;
//   3. otherwise hold the middle code and sweep the fine bank the same way; done.
//
// POLARITY: every bank is offset-binary, shift = (code - 2^(B-1)) * step, the mid
// code is zero shift, and a LARGER code moves the threshold UP, so FEWER ones are
// counted.  Overflow therefore means "the threshold must go higher".
//
// Fail (fail=1, codes hold their last values): coarse at its end of range when it
// must step further (never wraps), more than MAX_CSTEPS coarse steps, or the
// cycle watchdog (2^TW - 1 clocks since start) expiring.
//
// Window: 2^win_sel bits are counted per code, after SETTLE clocks for the
// analog path to settle on the new code.  win_sel is sampled at start.
// start: a search begins on a rising edge of start while idle, done or failed.
// start held high through reset -> a search begins when rst_n is released.
// rst_n: asynchronous assert, active low; while low all banks sit at their zero
// (mid) code, loop_en=1, done=0, fail=0.
// loop_en: 1 only while coarse is at its zero code (registered, one clock late).
//
// Ports are scalars or small buses for ngspice d_cosim; the bit order it uses
// (MSB first, ports in declaration order) is tabulated in blocks/ctrl/doc/ctrl.md.
// Do not reorder the ports without updating that table.
`timescale 1ns/1ps
module amtrell_ctrl #(
    parameter integer CB         = 4,   // coarse bank bits (20 mV step)
    parameter integer MB         = 5,   // middle bank bits (1 mV step)
    parameter integer FB         = 3,   // fine bank bits (0.2 mV step)
    parameter integer WSW        = 4,   // width of win_sel; window <= 2^(2^WSW - 1)
    parameter integer SETTLE     = 4,   // clocks waited after each code change
    parameter integer MAX_CSTEPS = 16,  // bound on coarse steps per search
    parameter integer TW         = 24   // watchdog width: fail after 2^TW-1 clocks
) (
    input  wire          clk,
    input  wire          rst_n,
    input  wire          start,
    input  wire          din,       // sliced data bit, one per clock
    input  wire [WSW-1:0] win_sel,  // window = 2^win_sel bits per code
    output reg  [CB-1:0] coarse,
    output reg  [MB-1:0] middle,
    output reg  [FB-1:0] fine,
    output reg           loop_en,
    output reg           done,
    output reg           fail
);
    localparam integer CW = (1 << WSW);   // count width: holds 2^(2^WSW - 1)
    localparam integer BW = (MB > FB) ? MB : FB;
    localparam [CB-1:0] CMID = {1'b1, {(CB-1){1'b0}}};
    localparam [MB-1:0] MMID = {1'b1, {(MB-1){1'b0}}};
    localparam [FB-1:0] FMID = {1'b1, {(FB-1){1'b0}}};
    localparam [CB-1:0] CMAX = {CB{1'b1}};
    localparam [MB-1:0] MMAX = {MB{1'b1}};
    localparam [FB-1:0] FMAX = {FB{1'b1}};
    localparam [CB-1:0] ONE_C = {{(CB-1){1'b0}}, 1'b1};
    localparam [1:0] S_IDLE = 2'd0, S_SETTLE = 2'd1, S_COUNT = 2'd2, S_END = 2'd3;

    reg  [1:0]    st;
    reg           fine_ph;   // 0: middle sweep, 1: fine sweep
    reg  [CW-1:0] cnt;       // settle / bit counter
    reg  [CW-1:0] ones;
    reg  [CW-1:0] nwin;      // window length latched at start
    reg  [BW-1:0] best;
    reg  [CW-1:0] bestm;     // |ones - zeros| of best
    reg  [CB:0]   csteps;
    reg  [TW-1:0] wdog;
    reg           start_q;

    // Code under test and the metric of the count just finished (last bit is din).
    wire [BW-1:0] code   = fine_ph ? {{(BW-FB){1'b0}}, fine} : {{(BW-MB){1'b0}}, middle};
    wire          last   = (cnt == nwin - 1'b1);
    wire [CW-1:0] ones_f = ones + {{(CW-1){1'b0}}, din};
    wire [CW-1:0] zeros_f = nwin - ones_f;
    wire [CW-1:0] metric = (ones_f > zeros_f) ? ones_f - zeros_f : zeros_f - ones_f;
    wire          take   = (code == {BW{1'b0}}) || (metric < bestm)
                         || (metric == bestm && ones_f > zeros_f);   // tie rule, header
    wire [BW-1:0] nbest  = take ? code : best;
    wire          sweep_end = fine_ph ? (fine == FMAX) : (middle == MMAX);
    wire          ovf    = (nbest[MB-1:0] == MMAX);
    wire          unf    = (nbest[MB-1:0] == {MB{1'b0}});
    wire          cstop  = ovf ? (coarse == CMAX) : (coarse == {CB{1'b0}});
    wire          steps_out = (csteps >= MAX_CSTEPS[CB:0]);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= CMID; middle <= MMID; fine <= FMID;
            done <= 1'b0; fail <= 1'b0; loop_en <= 1'b1;
            st <= S_IDLE; fine_ph <= 1'b0; cnt <= {CW{1'b0}}; ones <= {CW{1'b0}};
            nwin <= {CW{1'b0}}; best <= {BW{1'b0}}; bestm <= {CW{1'b0}};
            csteps <= {(CB+1){1'b0}}; wdog <= {TW{1'b0}}; start_q <= 1'b0;
        end else begin
            start_q <= start;
            loop_en <= (coarse == CMID);
            if (st != S_IDLE && st != S_END) wdog <= wdog + 1'b1;
            case (st)
            S_IDLE, S_END: if (start && !start_q) begin
                coarse <= CMID; middle <= {MB{1'b0}}; fine <= FMID;
                done <= 1'b0; fail <= 1'b0; fine_ph <= 1'b0;
                nwin <= {{(CW-1){1'b0}}, 1'b1} << win_sel;
                csteps <= {(CB+1){1'b0}}; wdog <= {TW{1'b0}};
                cnt <= {CW{1'b0}}; st <= S_SETTLE;
            end
            S_SETTLE: begin
                ones <= {CW{1'b0}};
                if (cnt >= SETTLE[CW-1:0]) begin cnt <= {CW{1'b0}}; st <= S_COUNT; end
                else cnt <= cnt + 1'b1;
            end
            S_COUNT: if (!last) begin
                ones <= ones_f; cnt <= cnt + 1'b1;
            end else begin
                best <= nbest; bestm <= take ? metric : bestm;
                cnt <= {CW{1'b0}}; st <= S_SETTLE;
                if (!sweep_end) begin                    // next code of the sweep
                    if (fine_ph) fine <= fine + 1'b1; else middle <= middle + 1'b1;
                end else if (fine_ph) begin              // fine sweep over: done
                    fine <= nbest[FB-1:0]; done <= 1'b1; st <= S_END;
                end else if (ovf || unf) begin           // middle bank out of range
                    if (cstop || steps_out) begin
                        fail <= 1'b1; st <= S_END;
                    end else begin
                        // overflow: threshold must go higher -> coarse up (see POLARITY)
                        coarse <= ovf ? coarse + ONE_C : coarse - ONE_C;
                        csteps <= csteps + 1'b1; middle <= {MB{1'b0}};
                    end
                end else begin                           // middle settled: fine sweep
                    middle <= nbest[MB-1:0]; fine_ph <= 1'b1; fine <= {FB{1'b0}};
                end
            end
            default: st <= S_IDLE;
            endcase
            // Watchdog: a search that has not ended in 2^TW-1 clocks fails.
            if (&wdog && st != S_IDLE && st != S_END) begin fail <= 1'b1; st <= S_END; end
        end
    end
endmodule
