// inv6: three bits, each in[i] -> etv130_hv__inv_1 -> etv130_hv__inv_2 -> out[i]; a design without
// level shifters, run through the README's recipe in place of its example (tests/test_4_openroad.py).
// Structural Verilog, written directly (not produced by a synthesis tool).
module inv6 (in, out, VPWR, VGND);
  input [2:0] in;
  output [2:0] out;
  inout VPWR;
  inout VGND;
  wire [2:0] mid;

  etv130_hv__inv_1 u_a0 (.A(in[0]), .Y(mid[0]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b0 (.A(mid[0]), .Y(out[0]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_1 u_a1 (.A(in[1]), .Y(mid[1]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b1 (.A(mid[1]), .Y(out[1]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_1 u_a2 (.A(in[2]), .Y(mid[2]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  etv130_hv__inv_2 u_b2 (.A(mid[2]), .Y(out[2]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
endmodule
