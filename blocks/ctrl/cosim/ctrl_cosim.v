// ctrl_cosim -- scalar-port wrapper of amtrell_ctrl for the ngspice d_cosim
// co-simulation with the transistor-level LA (blocks/ctrl/cosim/).
//
// Parameters match the LA: coarse 2 bits (zero code 2), middle 5 bits (zero
// code 16), fine 3 bits (zero code 4).  MAX_CSTEPS = 2^CB - 2 = 2 is the most
// a monotonic search from the zero code can need (2 -> 0); a search that
// steps the coarse bank more often is wrong and fails.  SETTLE and TW are set
// by the cosim driver (verilator -G) from the bit period.
//
// Start-up, two-state: d_cosim does not evaluate the model at the operating
// point (all outputs read 0 there), and Verilator sees no negedge of rst_n at
// time zero, so amtrell_ctrl's asynchronous reset acts only at the first
// clock edge; until then its registers hold Verilator's zeros.  Silicon's
// asynchronous reset is level-sensitive, so:
//  * every output is presented as its XOR with its reset value (suffix _x):
//    the all-zero state at the operating point IS the reset state (codes
//    2/16/4, loop_en 1), which the LA's operating point (and its slow offset
//    loop) must see; the bench undoes the XOR in its bridges;
//  * until the first rising clock edge, and only while rst_n is low, the
//    outputs are the reset values (what a level-sensitive reset gives).
//    From the first edge on they are the RTL's own; with rst_n high before
//    that edge they are the RTL's (arbitrary) start-up state.
//
// d_cosim numbers the ports in declaration order (scalars only, so no bus
// order question).  blocks/ctrl/cosim/cosim.tcl holds the same order and the
// reset values (`ctrl_in`, `ctrl_out`); keep the three together.
`timescale 1ns/1ps
module ctrl_cosim #(
    parameter integer SETTLE = 2,
    parameter integer TW     = 16
) (
    input  wire clk,
    input  wire rst_n,
    input  wire start,
    input  wire din,
    input  wire ws3, input wire ws2, input wire ws1, input wire ws0,
    output wire c1_x, output wire c0_x,
    output wire m4_x, output wire m3_x, output wire m2_x, output wire m1_x, output wire m0_x,
    output wire f2_x, output wire f1_x, output wire f0_x,
    output wire loop_en_x,
    output wire done_x,
    output wire fail_x
);
    localparam [1:0] C_RST = 2'd2;
    localparam [4:0] M_RST = 5'd16;
    localparam [2:0] F_RST = 3'd4;
    wire [1:0] coarse;
    wire [4:0] middle;
    wire [2:0] fine;
    wire       loop_en, done, fail;
    amtrell_ctrl #(.CB(2), .MB(5), .FB(3), .WSW(4), .SETTLE(SETTLE),
                   .MAX_CSTEPS(2), .TW(TW)) u (
        .clk(clk), .rst_n(rst_n), .start(start), .din(din),
        .win_sel({ws3, ws2, ws1, ws0}),
        .coarse(coarse), .middle(middle), .fine(fine),
        .loop_en(loop_en), .done(done), .fail(fail));
    reg edge_seen;
    initial edge_seen = 1'b0;
    always @(posedge clk) edge_seen <= 1'b1;
    wire pre = !edge_seen && !rst_n;   // before the first edge, reset asserted
    assign {c1_x, c0_x}                   = pre ? 2'b00 : coarse ^ C_RST;
    assign {m4_x, m3_x, m2_x, m1_x, m0_x} = pre ? 5'b00000 : middle ^ M_RST;
    assign {f2_x, f1_x, f0_x}             = pre ? 3'b000 : fine ^ F_RST;
    assign loop_en_x                      = pre ? 1'b0 : ~loop_en;
    assign done_x                         = pre ? 1'b0 : done;
    assign fail_x                         = pre ? 1'b0 : fail;
endmodule
