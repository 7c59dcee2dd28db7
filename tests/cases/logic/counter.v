// Two-bit counter in the form of a Yosys netlist

(* top =  1  *)
(* src = "counter.sv:3.8" *)
module counter(clk, rst_n, step, count, low, spare);
  (* hdlname = "clk" *)
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input step;
  wire step;
  output [1:0] count;
  wire [1:0] count;
  output low;
  wire low;
  output spare;
  wire spare;
  wire _0_;
  wire _1_;
  wire clk_n;
  (* src = "counter.sv:9.3" *)
  wire \next[0] ;
  sg13g2_inv_1 _2_ (
    .A(clk),
    .Y(clk_n)
  );
  sg13g2_xor2_1 _3_ (
    .A(count[0]),
    .B(step),
    .X(\next[0] )
  );
  sg13g2_a21o_1 _4_ (
    .A1(count[0]),
    .A2(step),
    .B1(count[1]),
    .X(_0_)
  );
  (* src = "counter.sv:12.5" *)
  sg13g2_dfrbpq_1 \count[0]$_DFF_NN0_  (
    .CLK(clk_n),
    .D(\next[0] ),
    .Q(count[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 \count[1]$_DFF_NN0_  (
    .CLK(clk_n),
    .D(_0_),
    .Q(_1_),
    .RESET_B(rst_n)
  );
  sg13g2_tiehi _5_ (
    .L_HI(spare)
  );
  sg13g2_nand2_1 _6_ (
    .A(1'h1),
    .B(count[0]),
    .Y()
  );
  // the upper bit leaves through an assign, the flag is tied low
  assign count[1] = _1_;
  assign low = 1'h0;
endmodule
