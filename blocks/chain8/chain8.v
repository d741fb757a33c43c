// chain8: eight bits, each in[i] (a 1.8 V input, swinging to VDDL) -> an up-shifter -> etv130_hv__inv_1
// -> etv130_hv__inv_2 -> out[i] (3.3 V): bits 0-3 through etv130_hv__lsup_pass_1, bits 4-7 through
// etv130_hv__lsup_cross_1; every row cell of the library is placed (the flow adds the taps and fillers).
// Structural Verilog, written directly (not produced by a synthesis tool). VPB is tied to VPWR and VNB
// to VGND; VDDL is the 1.8 V supply.
module chain8 (in, out, VPWR, VGND, VDDL);
  input [7:0] in;
  output [7:0] out;
  inout VPWR;
  inout VGND;
  inout VDDL;
  wire [7:0] hi;
  wire [7:0] mid;

  etv130_hv__lsup_pass_1 u_s0 (.A(in[0]), .X(hi[0]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND), .VDDL(VDDL));
  etv130_hv__inv_1 u_a0 (.A(hi[0]), .Y(mid[0]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b0 (.A(mid[0]), .Y(out[0]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__lsup_pass_1 u_s1 (.A(in[1]), .X(hi[1]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND), .VDDL(VDDL));
  etv130_hv__inv_1 u_a1 (.A(hi[1]), .Y(mid[1]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b1 (.A(mid[1]), .Y(out[1]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__lsup_pass_1 u_s2 (.A(in[2]), .X(hi[2]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND), .VDDL(VDDL));
  etv130_hv__inv_1 u_a2 (.A(hi[2]), .Y(mid[2]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b2 (.A(mid[2]), .Y(out[2]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__lsup_pass_1 u_s3 (.A(in[3]), .X(hi[3]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND), .VDDL(VDDL));
  etv130_hv__inv_1 u_a3 (.A(hi[3]), .Y(mid[3]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b3 (.A(mid[3]), .Y(out[3]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__lsup_cross_1 u_s4 (.A(in[4]), .X(hi[4]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND), .VDDL(VDDL));
  etv130_hv__inv_1 u_a4 (.A(hi[4]), .Y(mid[4]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b4 (.A(mid[4]), .Y(out[4]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__lsup_cross_1 u_s5 (.A(in[5]), .X(hi[5]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND), .VDDL(VDDL));
  etv130_hv__inv_1 u_a5 (.A(hi[5]), .Y(mid[5]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b5 (.A(mid[5]), .Y(out[5]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__lsup_cross_1 u_s6 (.A(in[6]), .X(hi[6]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND), .VDDL(VDDL));
  etv130_hv__inv_1 u_a6 (.A(hi[6]), .Y(mid[6]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b6 (.A(mid[6]), .Y(out[6]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__lsup_cross_1 u_s7 (.A(in[7]), .X(hi[7]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND), .VDDL(VDDL));
  etv130_hv__inv_1 u_a7 (.A(hi[7]), .Y(mid[7]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b7 (.A(mid[7]), .Y(out[7]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
endmodule
