# The kit's 1.8 V cells as drivers: what each output sinks held at 0.3 V

Written by `make drivers` (etv/drivers.py, whose docstring says how): every cell of sky130_fd_sc_hd with an output, powered from VDDL, each output held at 0.3 V in every input state, one operating point per cell and condition. Per cell its weakest pull-down state: the current it sinks (uA), the output, the inputs (1: VDDL, 0: 0 V, in the Liberty's pin order), the input whose flip alone turns it into a pull-up ('-': none) and what it sources then, held at the same level (uA). Ordered by what it sinks, then (a tie) by what it sources. The specification's weakest 1.8 V driver ([input_drive.vddl]) must be the first row of every condition (tests/test_1_drivers.py).

## tt_025C_3v30: tt, 25 C, VDDL 1.80 V

411 cells; 66 sequential (their states: those the operating point chose).

| cell | output | inputs | state | toggled | sinks (uA) | sources (uA) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__o311ai_0 | Y | A1 A2 A3 B1 C1 | 00111 | A3 | 37.461 | 25.266 |
| sky130_fd_sc_hd__a41oi_1 | Y | A1 A2 A3 A4 B1 | 11110 | A1 | 46.302 | 60.946 |
| sky130_fd_sc_hd__o2111ai_1 | Y | A1 A2 B1 C1 D1 | 01111 | A2 | 46.302 | 60.946 |
| sky130_fd_sc_hd__nand4_1 | Y | A B C D | 1111 | A | 46.302 | 126.994 |
| sky130_fd_sc_hd__nand4b_1 | Y | A_N B C D | 0111 | A_N | 46.302 | 126.994 |
| sky130_fd_sc_hd__nand4bb_1 | Y | A_N B_N C D | 0011 | A_N | 46.302 | 126.994 |
| sky130_fd_sc_hd__a2111oi_0 | Y | A1 A2 B1 C1 D1 | 11000 | A1 | 55.238 | 18.655 |
| sky130_fd_sc_hd__a21boi_0 | Y | A1 A2 B1_N | 111 | A1 | 55.238 | 38.871 |
| sky130_fd_sc_hd__einvn_0 | Z | A TE_B | 10 | A | 55.238 | 38.871 |
| sky130_fd_sc_hd__o21ai_0 | Y | A1 A2 B1 | 011 | A2 | 55.238 | 38.871 |
| sky130_fd_sc_hd__a311oi_1 | Y | A1 A2 A3 B1 C1 | 11100 | A1 | 61.174 | 39.638 |
| sky130_fd_sc_hd__o311ai_1 | Y | A1 A2 A3 B1 C1 | 00111 | A3 | 61.174 | 39.638 |
| sky130_fd_sc_hd__a31oi_1 | Y | A1 A2 A3 B1 | 1110 | A1 | 61.174 | 60.946 |
| sky130_fd_sc_hd__a32oi_1 | Y | A1 A2 A3 B1 B2 | 11101 | A1 | 61.174 | 60.946 |
| sky130_fd_sc_hd__o211ai_1 | Y | A1 A2 B1 C1 | 0111 | A2 | 61.174 | 60.946 |
| sky130_fd_sc_hd__o221ai_1 | Y | A1 A2 B1 B2 C1 | 01011 | A2 | 61.174 | 60.946 |
| sky130_fd_sc_hd__nand3_1 | Y | A B C | 111 | A | 61.174 | 126.994 |
| sky130_fd_sc_hd__nand3b_1 | Y | A_N B C | 011 | A_N | 61.174 | 126.994 |
| sky130_fd_sc_hd__clkinvlp_2 | Y | A | 1 | A | 71.454 | 153.975 |
| sky130_fd_sc_hd__fahcin_1 | COUT | A B CIN | 001 | - | 88.254 | - |
| sky130_fd_sc_hd__fahcon_1 | COUT_N | A B CI | 111 | - | 88.254 | - |
| sky130_fd_sc_hd__a222oi_1 | Y | A1 A2 B1 B2 C1 C2 | 010111 | C1 | 88.254 | 39.638 |
| sky130_fd_sc_hd__a2111oi_1 | Y | A1 A2 B1 C1 D1 | 11000 | A1 | 90.115 | 29.269 |
| sky130_fd_sc_hd__o41ai_1 | Y | A1 A2 A3 A4 B1 | 00011 | A4 | 90.115 | 29.269 |
| sky130_fd_sc_hd__a211oi_1 | Y | A1 A2 B1 C1 | 1100 | A1 | 90.115 | 39.638 |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 A2 B1 B2 C1 | 01110 | B1 | 90.115 | 39.638 |
| sky130_fd_sc_hd__o31ai_1 | Y | A1 A2 A3 B1 | 0011 | A3 | 90.115 | 39.638 |
| sky130_fd_sc_hd__o32ai_1 | Y | A1 A2 A3 B1 B2 | 00101 | A3 | 90.115 | 39.638 |
| sky130_fd_sc_hd__a21boi_1 | Y | A1 A2 B1_N | 111 | A1 | 90.115 | 60.946 |
| sky130_fd_sc_hd__a21oi_1 | Y | A1 A2 B1 | 110 | A1 | 90.115 | 60.946 |
| sky130_fd_sc_hd__a22oi_1 | Y | A1 A2 B1 B2 | 0111 | B1 | 90.115 | 60.946 |
| sky130_fd_sc_hd__a2bb2oi_1 | Y | A1_N A2_N B1 B2 | 0111 | B1 | 90.115 | 60.946 |
| sky130_fd_sc_hd__ebufn_1 | Z | A TE_B | 00 | A | 90.115 | 60.946 |
| sky130_fd_sc_hd__einvn_1 | Z | A TE_B | 10 | A | 90.115 | 60.946 |
| sky130_fd_sc_hd__einvp_1 | Z | A TE | 11 | A | 90.115 | 60.946 |
| sky130_fd_sc_hd__mux2i_1 | Y | A0 A1 S | 011 | A1 | 90.115 | 60.946 |
| sky130_fd_sc_hd__o21ai_1 | Y | A1 A2 B1 | 011 | A2 | 90.115 | 60.946 |
| sky130_fd_sc_hd__o21bai_1 | Y | A1 A2 B1_N | 010 | A2 | 90.115 | 60.946 |
| sky130_fd_sc_hd__o22ai_1 | Y | A1 A2 B1 B2 | 0101 | A2 | 90.115 | 60.946 |
| sky130_fd_sc_hd__o2bb2ai_1 | Y | A1_N A2_N B1 B2 | 0001 | B2 | 90.115 | 60.946 |
| sky130_fd_sc_hd__xnor2_1 | Y | A B | 10 | A | 90.115 | 60.946 |
| sky130_fd_sc_hd__xor2_1 | X | A B | 11 | A | 90.115 | 60.946 |
| sky130_fd_sc_hd__nand2_1 | Y | A B | 11 | A | 90.115 | 126.994 |
| sky130_fd_sc_hd__nand2b_1 | Y | A_N B | 01 | A_N | 90.115 | 126.994 |
| sky130_fd_sc_hd__a41oi_2 | Y | A1 A2 A3 A4 B1 | 11110 | A1 | 92.604 | 121.892 |
| sky130_fd_sc_hd__o2111ai_2 | Y | A1 A2 B1 C1 D1 | 01111 | A2 | 92.604 | 121.892 |
| sky130_fd_sc_hd__nand4_2 | Y | A B C D | 1111 | A | 92.604 | 253.987 |
| sky130_fd_sc_hd__nand4b_2 | Y | A_N B C D | 0111 | A_N | 92.604 | 253.987 |
| sky130_fd_sc_hd__nand4bb_2 | Y | A_N B_N C D | 0011 | A_N | 92.604 | 253.987 |
| sky130_fd_sc_hd__and2_0 | X | A B | 00 | - | 104.994 | - |
| sky130_fd_sc_hd__or2_0 | X | A B | 00 | A | 104.994 | 81.321 |
| sky130_fd_sc_hd__clkdlybuf4s15_1 | X | A | 0 | A | 104.994 | 126.994 |
| sky130_fd_sc_hd__clkdlybuf4s18_1 | X | A | 0 | A | 104.994 | 126.994 |
| sky130_fd_sc_hd__clkdlybuf4s25_1 | X | A | 0 | A | 104.994 | 126.994 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | X | A | 0 | A | 104.994 | 126.994 |
| sky130_fd_sc_hd__clkinv_1 | Y | A | 1 | A | 104.994 | 214.324 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | Y | A | 1 | A | 104.994 | 214.324 |
| sky130_fd_sc_hd__a311oi_2 | Y | A1 A2 A3 B1 C1 | 11100 | A1 | 122.348 | 79.277 |
| sky130_fd_sc_hd__o311ai_2 | Y | A1 A2 A3 B1 C1 | 00111 | A3 | 122.348 | 79.277 |
| sky130_fd_sc_hd__a31oi_2 | Y | A1 A2 A3 B1 | 1110 | A1 | 122.348 | 121.892 |
| sky130_fd_sc_hd__a32oi_2 | Y | A1 A2 A3 B1 B2 | 11101 | A1 | 122.348 | 121.892 |
| sky130_fd_sc_hd__o211ai_2 | Y | A1 A2 B1 C1 | 0111 | A2 | 122.348 | 121.892 |
| sky130_fd_sc_hd__o221ai_2 | Y | A1 A2 B1 B2 C1 | 01011 | A2 | 122.348 | 121.892 |
| sky130_fd_sc_hd__nand3_2 | Y | A B C | 111 | A | 122.348 | 253.987 |
| sky130_fd_sc_hd__nand3b_2 | Y | A_N B C | 011 | A_N | 122.348 | 253.987 |
| sky130_fd_sc_hd__sdfrbp_1 | Q_N | CLK D RESET_B SCD SCE | 10100 | - | 129.052 | - |
| sky130_fd_sc_hd__buf_1 | X | A | 0 | A | 129.052 | 100.846 |
| sky130_fd_sc_hd__clkbuf_1 | X | A | 0 | A | 129.052 | 100.846 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | X | A | 0 | A | 129.052 | 100.846 |
| sky130_fd_sc_hd__clkinvlp_4 | Y | A | 1 | A | 142.909 | 307.949 |
| sky130_fd_sc_hd__a22o_1 | X | A1 A2 B1 B2 | 0000 | - | 170.739 | - |
| sky130_fd_sc_hd__a2bb2o_1 | X | A1_N A2_N B1 B2 | 1100 | - | 170.739 | - |
| sky130_fd_sc_hd__a32o_1 | X | A1 A2 A3 B1 B2 | 00000 | - | 170.739 | - |
| sky130_fd_sc_hd__and2_1 | X | A B | 00 | - | 170.739 | - |
| sky130_fd_sc_hd__and2b_1 | X | A_N B | 10 | - | 170.739 | - |
| sky130_fd_sc_hd__and3_1 | X | A B C | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__and3b_1 | X | A_N B C | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__and4_1 | X | A B C D | 0000 | - | 170.739 | - |
| sky130_fd_sc_hd__and4b_1 | X | A_N B C D | 0000 | - | 170.739 | - |
| sky130_fd_sc_hd__and4bb_1 | X | A_N B_N C D | 0000 | - | 170.739 | - |
| sky130_fd_sc_hd__dfbbn_1 | Q_N | CLK_N D RESET_B SET_B | 0010 | - | 170.739 | - |
| sky130_fd_sc_hd__dfbbp_1 | Q_N | CLK D RESET_B SET_B | 0010 | - | 170.739 | - |
| sky130_fd_sc_hd__dfrbp_1 | Q | CLK D RESET_B | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__dfrtn_1 | Q | CLK_N D RESET_B | 100 | - | 170.739 | - |
| sky130_fd_sc_hd__dfrtp_1 | Q | CLK D RESET_B | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__dfsbp_1 | Q_N | CLK D SET_B | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__dfstp_1 | Q | CLK D SET_B | 011 | - | 170.739 | - |
| sky130_fd_sc_hd__dfxbp_1 | Q | CLK D | 11 | - | 170.739 | - |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK D | 11 | - | 170.739 | - |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK GATE | 00 | - | 170.739 | - |
| sky130_fd_sc_hd__dlrbn_1 | Q | D GATE_N RESET_B | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__dlrbp_1 | Q | D GATE RESET_B | 010 | - | 170.739 | - |
| sky130_fd_sc_hd__dlrtn_1 | Q | D GATE_N RESET_B | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__dlrtp_1 | Q | D GATE RESET_B | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__dlxbn_1 | Q | D GATE_N | 00 | - | 170.739 | - |
| sky130_fd_sc_hd__dlxbp_1 | Q | D GATE | 00 | - | 170.739 | - |
| sky130_fd_sc_hd__dlxtn_1 | Q | D GATE_N | 00 | - | 170.739 | - |
| sky130_fd_sc_hd__dlxtp_1 | Q | D GATE | 01 | - | 170.739 | - |
| sky130_fd_sc_hd__edfxbp_1 | Q | CLK D DE | 011 | - | 170.739 | - |
| sky130_fd_sc_hd__edfxtp_1 | Q | CLK D DE | 011 | - | 170.739 | - |
| sky130_fd_sc_hd__fa_1 | COUT | A B CIN | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__fah_1 | COUT | A B CI | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__ha_1 | COUT | A B | 00 | - | 170.739 | - |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | X | A SLEEP_B | 00 | - | 170.739 | - |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X | A SLEEP | 01 | - | 170.739 | - |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | Q | D SLEEP_B | 00 | - | 170.739 | - |
| sky130_fd_sc_hd__maj3_1 | X | A B C | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__o2111a_1 | X | A1 A2 B1 C1 D1 | 00000 | - | 170.739 | - |
| sky130_fd_sc_hd__o211a_1 | X | A1 A2 B1 C1 | 0000 | - | 170.739 | - |
| sky130_fd_sc_hd__o21a_1 | X | A1 A2 B1 | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__o21ba_1 | X | A1 A2 B1_N | 001 | - | 170.739 | - |
| sky130_fd_sc_hd__o221a_1 | X | A1 A2 B1 B2 C1 | 00000 | - | 170.739 | - |
| sky130_fd_sc_hd__o22a_1 | X | A1 A2 B1 B2 | 0000 | - | 170.739 | - |
| sky130_fd_sc_hd__o2bb2a_1 | X | A1_N A2_N B1 B2 | 1100 | - | 170.739 | - |
| sky130_fd_sc_hd__o311a_1 | X | A1 A2 A3 B1 C1 | 00000 | - | 170.739 | - |
| sky130_fd_sc_hd__o31a_1 | X | A1 A2 A3 B1 | 0000 | - | 170.739 | - |
| sky130_fd_sc_hd__o32a_1 | X | A1 A2 A3 B1 B2 | 00000 | - | 170.739 | - |
| sky130_fd_sc_hd__o41a_1 | X | A1 A2 A3 A4 B1 | 00000 | - | 170.739 | - |
| sky130_fd_sc_hd__sdfrtn_1 | Q | CLK_N D RESET_B SCD SCE | 00000 | - | 170.739 | - |
| sky130_fd_sc_hd__sdfrtp_1 | Q | CLK D RESET_B SCD SCE | 00000 | - | 170.739 | - |
| sky130_fd_sc_hd__sdfsbp_1 | Q_N | CLK D SCD SCE SET_B | 01010 | - | 170.739 | - |
| sky130_fd_sc_hd__sdfstp_1 | Q | CLK D SCD SCE SET_B | 00001 | - | 170.739 | - |
| sky130_fd_sc_hd__sdfxbp_1 | Q | CLK D SCD SCE | 0110 | - | 170.739 | - |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK D SCD SCE | 0110 | - | 170.739 | - |
| sky130_fd_sc_hd__sdlclkp_1 | GCLK | CLK GATE SCE | 000 | - | 170.739 | - |
| sky130_fd_sc_hd__sedfxbp_1 | Q | CLK D DE SCD SCE | 01100 | - | 170.739 | - |
| sky130_fd_sc_hd__sedfxtp_1 | Q | CLK D DE SCD SCE | 01100 | - | 170.739 | - |
| sky130_fd_sc_hd__nor4_1 | Y | A B C D | 0001 | D | 170.739 | 29.269 |
| sky130_fd_sc_hd__nor4b_1 | Y | A B C D_N | 0000 | D_N | 170.739 | 29.269 |
| sky130_fd_sc_hd__nor4bb_1 | Y | A B C_N D_N | 0001 | C_N | 170.739 | 29.269 |
| sky130_fd_sc_hd__nor3_1 | Y | A B C | 001 | C | 170.739 | 39.638 |
| sky130_fd_sc_hd__nor3b_1 | Y | A B C_N | 000 | C_N | 170.739 | 39.638 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | X | A SLEEP | 00 | A | 170.739 | 60.946 |
| sky130_fd_sc_hd__nor2_1 | Y | A B | 01 | B | 170.739 | 60.946 |
| sky130_fd_sc_hd__nor2b_1 | Y | A B_N | 00 | B_N | 170.739 | 60.946 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | X | A | 0 | A | 170.739 | 100.846 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | X | A | 0 | A | 170.739 | 100.846 |
| sky130_fd_sc_hd__a2111o_1 | X | A1 A2 B1 C1 D1 | 00000 | B1 | 170.739 | 126.994 |
| sky130_fd_sc_hd__a211o_1 | X | A1 A2 B1 C1 | 0000 | B1 | 170.739 | 126.994 |
| sky130_fd_sc_hd__a21bo_1 | X | A1 A2 B1_N | 001 | B1_N | 170.739 | 126.994 |
| sky130_fd_sc_hd__a21o_1 | X | A1 A2 B1 | 000 | B1 | 170.739 | 126.994 |
| sky130_fd_sc_hd__a221o_1 | X | A1 A2 B1 B2 C1 | 00000 | C1 | 170.739 | 126.994 |
| sky130_fd_sc_hd__a311o_1 | X | A1 A2 A3 B1 C1 | 00000 | B1 | 170.739 | 126.994 |
| sky130_fd_sc_hd__a31o_1 | X | A1 A2 A3 B1 | 0000 | B1 | 170.739 | 126.994 |
| sky130_fd_sc_hd__a41o_1 | X | A1 A2 A3 A4 B1 | 00000 | B1 | 170.739 | 126.994 |
| sky130_fd_sc_hd__dlygate4sd1_1 | X | A | 0 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__dlygate4sd2_1 | X | A | 0 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__dlygate4sd3_1 | X | A | 0 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__dlymetal6s2s_1 | X | A | 0 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__dlymetal6s4s_1 | X | A | 0 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__dlymetal6s6s_1 | X | A | 0 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__inv_1 | Y | A | 1 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | X | A SLEEP_B | 01 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | X | A SLEEP | 00 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__mux2_1 | X | A0 A1 S | 000 | A0 | 170.739 | 126.994 |
| sky130_fd_sc_hd__mux4_1 | X | A0 A1 A2 A3 S0 S1 | 000000 | A0 | 170.739 | 126.994 |
| sky130_fd_sc_hd__or2_1 | X | A B | 00 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__or2b_1 | X | A B_N | 01 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__or3_1 | X | A B C | 000 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__or3b_1 | X | A B C_N | 001 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__or4_1 | X | A B C D | 0000 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__or4b_1 | X | A B C D_N | 0001 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__or4bb_1 | X | A B C_N D_N | 0011 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__xnor3_1 | X | A B C | 001 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__xor3_1 | X | A B C | 000 | A | 170.739 | 126.994 |
| sky130_fd_sc_hd__a2111oi_2 | Y | A1 A2 B1 C1 D1 | 11000 | A1 | 180.230 | 58.537 |
| sky130_fd_sc_hd__o41ai_2 | Y | A1 A2 A3 A4 B1 | 00011 | A4 | 180.230 | 58.537 |
| sky130_fd_sc_hd__a211oi_2 | Y | A1 A2 B1 C1 | 1100 | A1 | 180.230 | 79.277 |
| sky130_fd_sc_hd__a221oi_2 | Y | A1 A2 B1 B2 C1 | 01110 | B1 | 180.230 | 79.277 |
| sky130_fd_sc_hd__o31ai_2 | Y | A1 A2 A3 B1 | 0011 | A3 | 180.230 | 79.277 |
| sky130_fd_sc_hd__o32ai_2 | Y | A1 A2 A3 B1 B2 | 00101 | A3 | 180.230 | 79.277 |
| sky130_fd_sc_hd__ebufn_2 | Z | A TE_B | 00 | A | 180.230 | 117.653 |
| sky130_fd_sc_hd__einvn_2 | Z | A TE_B | 10 | A | 180.230 | 117.653 |
| sky130_fd_sc_hd__einvp_2 | Z | A TE | 11 | A | 180.230 | 117.653 |
| sky130_fd_sc_hd__a21boi_2 | Y | A1 A2 B1_N | 111 | A1 | 180.230 | 121.892 |
| sky130_fd_sc_hd__a21oi_2 | Y | A1 A2 B1 | 110 | A1 | 180.230 | 121.892 |
| sky130_fd_sc_hd__a22oi_2 | Y | A1 A2 B1 B2 | 0111 | B1 | 180.230 | 121.892 |
| sky130_fd_sc_hd__a2bb2oi_2 | Y | A1_N A2_N B1 B2 | 0111 | B1 | 180.230 | 121.892 |
| sky130_fd_sc_hd__mux2i_2 | Y | A0 A1 S | 011 | A1 | 180.230 | 121.892 |
| sky130_fd_sc_hd__o21ai_2 | Y | A1 A2 B1 | 011 | A2 | 180.230 | 121.892 |
| sky130_fd_sc_hd__o21bai_2 | Y | A1 A2 B1_N | 010 | A2 | 180.230 | 121.892 |
| sky130_fd_sc_hd__o22ai_2 | Y | A1 A2 B1 B2 | 0101 | A2 | 180.230 | 121.892 |
| sky130_fd_sc_hd__o2bb2ai_2 | Y | A1_N A2_N B1 B2 | 0001 | B2 | 180.230 | 121.892 |
| sky130_fd_sc_hd__xnor2_2 | Y | A B | 10 | A | 180.230 | 121.892 |
| sky130_fd_sc_hd__xor2_2 | X | A B | 11 | A | 180.230 | 121.892 |
| sky130_fd_sc_hd__nand2_2 | Y | A B | 11 | A | 180.230 | 253.987 |
| sky130_fd_sc_hd__nand2b_2 | Y | A_N B | 01 | A_N | 180.230 | 253.987 |
| sky130_fd_sc_hd__a41oi_4 | Y | A1 A2 A3 A4 B1 | 11110 | A1 | 185.208 | 243.784 |
| sky130_fd_sc_hd__o2111ai_4 | Y | A1 A2 B1 C1 D1 | 01111 | A2 | 185.208 | 243.784 |
| sky130_fd_sc_hd__nand4_4 | Y | A B C D | 1111 | A | 185.208 | 507.975 |
| sky130_fd_sc_hd__nand4b_4 | Y | A_N B C D | 0111 | A_N | 185.208 | 507.975 |
| sky130_fd_sc_hd__nand4bb_4 | Y | A_N B_N C D | 0011 | A_N | 185.208 | 507.975 |
| sky130_fd_sc_hd__clkbuf_2 | X | A | 0 | A | 209.988 | 253.987 |
| sky130_fd_sc_hd__clkdlybuf4s15_2 | X | A | 0 | A | 209.988 | 253.987 |
| sky130_fd_sc_hd__clkdlybuf4s18_2 | X | A | 0 | A | 209.988 | 253.987 |
| sky130_fd_sc_hd__clkdlybuf4s25_2 | X | A | 0 | A | 209.988 | 253.987 |
| sky130_fd_sc_hd__clkdlybuf4s50_2 | X | A | 0 | A | 209.988 | 253.987 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | X | A | 0 | A | 209.988 | 253.987 |
| sky130_fd_sc_hd__clkinv_2 | Y | A | 1 | A | 209.988 | 380.981 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | Y | A | 1 | A | 209.988 | 380.981 |
| sky130_fd_sc_hd__a311oi_4 | Y | A1 A2 A3 B1 C1 | 11100 | A1 | 244.695 | 158.554 |
| sky130_fd_sc_hd__o311ai_4 | Y | A1 A2 A3 B1 C1 | 00111 | A3 | 244.695 | 158.554 |
| sky130_fd_sc_hd__a31oi_4 | Y | A1 A2 A3 B1 | 1110 | A1 | 244.695 | 243.784 |
| sky130_fd_sc_hd__a32oi_4 | Y | A1 A2 A3 B1 B2 | 11101 | A1 | 244.695 | 243.784 |
| sky130_fd_sc_hd__o211ai_4 | Y | A1 A2 B1 C1 | 0111 | A2 | 244.695 | 243.784 |
| sky130_fd_sc_hd__o221ai_4 | Y | A1 A2 B1 B2 C1 | 01011 | A2 | 244.695 | 243.784 |
| sky130_fd_sc_hd__nand3_4 | Y | A B C | 111 | A | 244.695 | 507.975 |
| sky130_fd_sc_hd__nand3b_4 | Y | A_N B C | 011 | A_N | 244.695 | 507.975 |
| sky130_fd_sc_hd__a22o_2 | X | A1 A2 B1 B2 | 0000 | - | 341.478 | - |
| sky130_fd_sc_hd__a2bb2o_2 | X | A1_N A2_N B1 B2 | 1100 | - | 341.478 | - |
| sky130_fd_sc_hd__a32o_2 | X | A1 A2 A3 B1 B2 | 00000 | - | 341.478 | - |
| sky130_fd_sc_hd__and2_2 | X | A B | 00 | - | 341.478 | - |
| sky130_fd_sc_hd__and2b_2 | X | A_N B | 10 | - | 341.478 | - |
| sky130_fd_sc_hd__and3_2 | X | A B C | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__and3b_2 | X | A_N B C | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__and4_2 | X | A B C D | 0000 | - | 341.478 | - |
| sky130_fd_sc_hd__and4b_2 | X | A_N B C D | 0000 | - | 341.478 | - |
| sky130_fd_sc_hd__and4bb_2 | X | A_N B_N C D | 0000 | - | 341.478 | - |
| sky130_fd_sc_hd__dfbbn_2 | Q_N | CLK_N D RESET_B SET_B | 0010 | - | 341.478 | - |
| sky130_fd_sc_hd__dfrbp_2 | Q | CLK D RESET_B | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__dfrtp_2 | Q | CLK D RESET_B | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__dfsbp_2 | Q_N | CLK D SET_B | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__dfstp_2 | Q | CLK D SET_B | 011 | - | 341.478 | - |
| sky130_fd_sc_hd__dfxbp_2 | Q | CLK D | 11 | - | 341.478 | - |
| sky130_fd_sc_hd__dfxtp_2 | Q | CLK D | 11 | - | 341.478 | - |
| sky130_fd_sc_hd__dlclkp_2 | GCLK | CLK GATE | 00 | - | 341.478 | - |
| sky130_fd_sc_hd__dlrbn_2 | Q | D GATE_N RESET_B | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__dlrbp_2 | Q | D GATE RESET_B | 010 | - | 341.478 | - |
| sky130_fd_sc_hd__dlrtn_2 | Q | D GATE_N RESET_B | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__dlrtp_2 | Q | D GATE RESET_B | 010 | - | 341.478 | - |
| sky130_fd_sc_hd__dlxbn_2 | Q | D GATE_N | 00 | - | 341.478 | - |
| sky130_fd_sc_hd__dlxtn_2 | Q | D GATE_N | 00 | - | 341.478 | - |
| sky130_fd_sc_hd__fa_2 | COUT | A B CIN | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__ha_2 | COUT | A B | 00 | - | 341.478 | - |
| sky130_fd_sc_hd__maj3_2 | X | A B C | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__o2111a_2 | X | A1 A2 B1 C1 D1 | 00000 | - | 341.478 | - |
| sky130_fd_sc_hd__o211a_2 | X | A1 A2 B1 C1 | 0000 | - | 341.478 | - |
| sky130_fd_sc_hd__o21a_2 | X | A1 A2 B1 | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__o21ba_2 | X | A1 A2 B1_N | 001 | - | 341.478 | - |
| sky130_fd_sc_hd__o221a_2 | X | A1 A2 B1 B2 C1 | 00000 | - | 341.478 | - |
| sky130_fd_sc_hd__o22a_2 | X | A1 A2 B1 B2 | 0000 | - | 341.478 | - |
| sky130_fd_sc_hd__o2bb2a_2 | X | A1_N A2_N B1 B2 | 1100 | - | 341.478 | - |
| sky130_fd_sc_hd__o311a_2 | X | A1 A2 A3 B1 C1 | 00000 | - | 341.478 | - |
| sky130_fd_sc_hd__o31a_2 | X | A1 A2 A3 B1 | 0000 | - | 341.478 | - |
| sky130_fd_sc_hd__o32a_2 | X | A1 A2 A3 B1 B2 | 00000 | - | 341.478 | - |
| sky130_fd_sc_hd__o41a_2 | X | A1 A2 A3 A4 B1 | 00000 | - | 341.478 | - |
| sky130_fd_sc_hd__sdfrbp_2 | Q | CLK D RESET_B SCD SCE | 00000 | - | 341.478 | - |
| sky130_fd_sc_hd__sdfrtp_2 | Q | CLK D RESET_B SCD SCE | 00000 | - | 341.478 | - |
| sky130_fd_sc_hd__sdfsbp_2 | Q_N | CLK D SCD SCE SET_B | 01010 | - | 341.478 | - |
| sky130_fd_sc_hd__sdfstp_2 | Q | CLK D SCD SCE SET_B | 00001 | - | 341.478 | - |
| sky130_fd_sc_hd__sdfxbp_2 | Q | CLK D SCD SCE | 0110 | - | 341.478 | - |
| sky130_fd_sc_hd__sdfxtp_2 | Q | CLK D SCD SCE | 0110 | - | 341.478 | - |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK | CLK GATE SCE | 000 | - | 341.478 | - |
| sky130_fd_sc_hd__sedfxbp_2 | Q | CLK D DE SCD SCE | 01100 | - | 341.478 | - |
| sky130_fd_sc_hd__sedfxtp_2 | Q | CLK D DE SCD SCE | 01100 | - | 341.478 | - |
| sky130_fd_sc_hd__nor4_2 | Y | A B C D | 0001 | D | 341.478 | 58.537 |
| sky130_fd_sc_hd__nor4b_2 | Y | A B C D_N | 0000 | D_N | 341.478 | 58.537 |
| sky130_fd_sc_hd__nor4bb_2 | Y | A B C_N D_N | 0001 | C_N | 341.478 | 58.537 |
| sky130_fd_sc_hd__nor3_2 | Y | A B C | 001 | C | 341.478 | 79.277 |
| sky130_fd_sc_hd__nor3b_2 | Y | A B C_N | 000 | C_N | 341.478 | 79.277 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | X | A SLEEP | 00 | A | 341.478 | 121.892 |
| sky130_fd_sc_hd__nor2_2 | Y | A B | 01 | B | 341.478 | 121.892 |
| sky130_fd_sc_hd__nor2b_2 | Y | A B_N | 00 | B_N | 341.478 | 121.892 |
| sky130_fd_sc_hd__a2111o_2 | X | A1 A2 B1 C1 D1 | 00000 | B1 | 341.478 | 253.987 |
| sky130_fd_sc_hd__a211o_2 | X | A1 A2 B1 C1 | 0000 | B1 | 341.478 | 253.987 |
| sky130_fd_sc_hd__a21bo_2 | X | A1 A2 B1_N | 001 | B1_N | 341.478 | 253.987 |
| sky130_fd_sc_hd__a21o_2 | X | A1 A2 B1 | 000 | B1 | 341.478 | 253.987 |
| sky130_fd_sc_hd__a221o_2 | X | A1 A2 B1 B2 C1 | 00000 | C1 | 341.478 | 253.987 |
| sky130_fd_sc_hd__a311o_2 | X | A1 A2 A3 B1 C1 | 00000 | B1 | 341.478 | 253.987 |
| sky130_fd_sc_hd__a31o_2 | X | A1 A2 A3 B1 | 0000 | B1 | 341.478 | 253.987 |
| sky130_fd_sc_hd__a41o_2 | X | A1 A2 A3 A4 B1 | 00000 | B1 | 341.478 | 253.987 |
| sky130_fd_sc_hd__buf_2 | X | A | 0 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__inv_2 | Y | A | 1 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | X | A | 0 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | X | A | 0 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__mux2_2 | X | A0 A1 S | 000 | A0 | 341.478 | 253.987 |
| sky130_fd_sc_hd__mux4_2 | X | A0 A1 A2 A3 S0 S1 | 000000 | A0 | 341.478 | 253.987 |
| sky130_fd_sc_hd__or2_2 | X | A B | 00 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__or2b_2 | X | A B_N | 01 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__or3_2 | X | A B C | 000 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__or3b_2 | X | A B C_N | 001 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__or4_2 | X | A B C D | 0000 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__or4b_2 | X | A B C D_N | 0001 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__or4bb_2 | X | A B C_N D_N | 0011 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__xnor3_2 | X | A B C | 001 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__xor3_2 | X | A B C | 000 | A | 341.478 | 253.987 |
| sky130_fd_sc_hd__a2111oi_4 | Y | A1 A2 B1 C1 D1 | 11000 | A1 | 360.460 | 117.075 |
| sky130_fd_sc_hd__o41ai_4 | Y | A1 A2 A3 A4 B1 | 00011 | A4 | 360.460 | 117.075 |
| sky130_fd_sc_hd__a211oi_4 | Y | A1 A2 B1 C1 | 1100 | A1 | 360.460 | 158.554 |
| sky130_fd_sc_hd__a221oi_4 | Y | A1 A2 B1 B2 C1 | 01110 | B1 | 360.460 | 158.554 |
| sky130_fd_sc_hd__o31ai_4 | Y | A1 A2 A3 B1 | 0011 | A3 | 360.460 | 158.554 |
| sky130_fd_sc_hd__o32ai_4 | Y | A1 A2 A3 B1 B2 | 00101 | A3 | 360.460 | 158.554 |
| sky130_fd_sc_hd__ebufn_4 | Z | A TE_B | 00 | A | 360.460 | 235.307 |
| sky130_fd_sc_hd__einvn_4 | Z | A TE_B | 10 | A | 360.460 | 235.307 |
| sky130_fd_sc_hd__einvp_4 | Z | A TE | 11 | A | 360.460 | 235.307 |
| sky130_fd_sc_hd__a21boi_4 | Y | A1 A2 B1_N | 111 | A1 | 360.460 | 243.784 |
| sky130_fd_sc_hd__a21oi_4 | Y | A1 A2 B1 | 110 | A1 | 360.460 | 243.784 |
| sky130_fd_sc_hd__a22oi_4 | Y | A1 A2 B1 B2 | 0111 | B1 | 360.460 | 243.784 |
| sky130_fd_sc_hd__a2bb2oi_4 | Y | A1_N A2_N B1 B2 | 0111 | B1 | 360.460 | 243.784 |
| sky130_fd_sc_hd__mux2i_4 | Y | A0 A1 S | 011 | A1 | 360.460 | 243.784 |
| sky130_fd_sc_hd__o21ai_4 | Y | A1 A2 B1 | 011 | A2 | 360.460 | 243.784 |
| sky130_fd_sc_hd__o21bai_4 | Y | A1 A2 B1_N | 010 | A2 | 360.460 | 243.784 |
| sky130_fd_sc_hd__o22ai_4 | Y | A1 A2 B1 B2 | 0101 | A2 | 360.460 | 243.784 |
| sky130_fd_sc_hd__o2bb2ai_4 | Y | A1_N A2_N B1 B2 | 0001 | B2 | 360.460 | 243.784 |
| sky130_fd_sc_hd__xnor2_4 | Y | A B | 10 | A | 360.460 | 243.784 |
| sky130_fd_sc_hd__xor2_4 | X | A B | 11 | A | 360.460 | 243.784 |
| sky130_fd_sc_hd__nand2_4 | Y | A B | 11 | A | 360.460 | 507.975 |
| sky130_fd_sc_hd__nand2b_4 | Y | A_N B | 01 | A_N | 360.460 | 507.975 |
| sky130_fd_sc_hd__clkbuf_4 | X | A | 0 | A | 419.976 | 507.975 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | X | A | 0 | A | 419.976 | 507.975 |
| sky130_fd_sc_hd__clkinv_4 | Y | A | 1 | A | 419.976 | 761.962 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | Y | A | 1 | A | 419.976 | 761.962 |
| sky130_fd_sc_hd__a22o_4 | X | A1 A2 B1 B2 | 0000 | - | 682.957 | - |
| sky130_fd_sc_hd__a2bb2o_4 | X | A1_N A2_N B1 B2 | 1100 | - | 682.957 | - |
| sky130_fd_sc_hd__a32o_4 | X | A1 A2 A3 B1 B2 | 00000 | - | 682.957 | - |
| sky130_fd_sc_hd__and2_4 | X | A B | 00 | - | 682.957 | - |
| sky130_fd_sc_hd__and2b_4 | X | A_N B | 10 | - | 682.957 | - |
| sky130_fd_sc_hd__and3_4 | X | A B C | 000 | - | 682.957 | - |
| sky130_fd_sc_hd__and3b_4 | X | A_N B C | 000 | - | 682.957 | - |
| sky130_fd_sc_hd__and4_4 | X | A B C D | 0000 | - | 682.957 | - |
| sky130_fd_sc_hd__and4b_4 | X | A_N B C D | 0000 | - | 682.957 | - |
| sky130_fd_sc_hd__and4bb_4 | X | A_N B_N C D | 0000 | - | 682.957 | - |
| sky130_fd_sc_hd__dfrtp_4 | Q | CLK D RESET_B | 000 | - | 682.957 | - |
| sky130_fd_sc_hd__dfxtp_4 | Q | CLK D | 11 | - | 682.957 | - |
| sky130_fd_sc_hd__dlclkp_4 | GCLK | CLK GATE | 00 | - | 682.957 | - |
| sky130_fd_sc_hd__dlrtn_4 | Q | D GATE_N RESET_B | 000 | - | 682.957 | - |
| sky130_fd_sc_hd__dlrtp_4 | Q | D GATE RESET_B | 010 | - | 682.957 | - |
| sky130_fd_sc_hd__dlxtn_4 | Q | D GATE_N | 00 | - | 682.957 | - |
| sky130_fd_sc_hd__fa_4 | COUT | A B CIN | 000 | - | 682.957 | - |
| sky130_fd_sc_hd__ha_4 | COUT | A B | 00 | - | 682.957 | - |
| sky130_fd_sc_hd__maj3_4 | X | A B C | 000 | - | 682.957 | - |
| sky130_fd_sc_hd__o2111a_4 | X | A1 A2 B1 C1 D1 | 00000 | - | 682.957 | - |
| sky130_fd_sc_hd__o211a_4 | X | A1 A2 B1 C1 | 0000 | - | 682.957 | - |
| sky130_fd_sc_hd__o21a_4 | X | A1 A2 B1 | 000 | - | 682.957 | - |
| sky130_fd_sc_hd__o21ba_4 | X | A1 A2 B1_N | 001 | - | 682.957 | - |
| sky130_fd_sc_hd__o221a_4 | X | A1 A2 B1 B2 C1 | 00000 | - | 682.957 | - |
| sky130_fd_sc_hd__o22a_4 | X | A1 A2 B1 B2 | 0000 | - | 682.957 | - |
| sky130_fd_sc_hd__o2bb2a_4 | X | A1_N A2_N B1 B2 | 1100 | - | 682.957 | - |
| sky130_fd_sc_hd__o311a_4 | X | A1 A2 A3 B1 C1 | 00000 | - | 682.957 | - |
| sky130_fd_sc_hd__o31a_4 | X | A1 A2 A3 B1 | 0000 | - | 682.957 | - |
| sky130_fd_sc_hd__o32a_4 | X | A1 A2 A3 B1 B2 | 00000 | - | 682.957 | - |
| sky130_fd_sc_hd__o41a_4 | X | A1 A2 A3 A4 B1 | 00000 | - | 682.957 | - |
| sky130_fd_sc_hd__sdfrtp_4 | Q | CLK D RESET_B SCD SCE | 00000 | - | 682.957 | - |
| sky130_fd_sc_hd__sdfstp_4 | Q | CLK D SCD SCE SET_B | 00001 | - | 682.957 | - |
| sky130_fd_sc_hd__sdfxtp_4 | Q | CLK D SCD SCE | 0110 | - | 682.957 | - |
| sky130_fd_sc_hd__sdlclkp_4 | GCLK | CLK GATE SCE | 000 | - | 682.957 | - |
| sky130_fd_sc_hd__sedfxtp_4 | Q | CLK D DE SCD SCE | 01100 | - | 682.957 | - |
| sky130_fd_sc_hd__nor4_4 | Y | A B C D | 0001 | D | 682.957 | 117.075 |
| sky130_fd_sc_hd__nor4b_4 | Y | A B C D_N | 0000 | D_N | 682.957 | 117.075 |
| sky130_fd_sc_hd__nor4bb_4 | Y | A B C_N D_N | 0001 | C_N | 682.957 | 117.075 |
| sky130_fd_sc_hd__nor3_4 | Y | A B C | 001 | C | 682.957 | 158.554 |
| sky130_fd_sc_hd__nor3b_4 | Y | A B C_N | 000 | C_N | 682.957 | 158.554 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X | A SLEEP | 00 | A | 682.957 | 243.784 |
| sky130_fd_sc_hd__nor2_4 | Y | A B | 01 | B | 682.957 | 243.784 |
| sky130_fd_sc_hd__nor2b_4 | Y | A B_N | 00 | B_N | 682.957 | 243.784 |
| sky130_fd_sc_hd__a2111o_4 | X | A1 A2 B1 C1 D1 | 00000 | B1 | 682.957 | 507.975 |
| sky130_fd_sc_hd__a211o_4 | X | A1 A2 B1 C1 | 0000 | B1 | 682.957 | 507.975 |
| sky130_fd_sc_hd__a21bo_4 | X | A1 A2 B1_N | 001 | B1_N | 682.957 | 507.975 |
| sky130_fd_sc_hd__a21o_4 | X | A1 A2 B1 | 000 | B1 | 682.957 | 507.975 |
| sky130_fd_sc_hd__a221o_4 | X | A1 A2 B1 B2 C1 | 00000 | C1 | 682.957 | 507.975 |
| sky130_fd_sc_hd__a311o_4 | X | A1 A2 A3 B1 C1 | 00000 | B1 | 682.957 | 507.975 |
| sky130_fd_sc_hd__a31o_4 | X | A1 A2 A3 B1 | 0000 | B1 | 682.957 | 507.975 |
| sky130_fd_sc_hd__a41o_4 | X | A1 A2 A3 A4 B1 | 00000 | B1 | 682.957 | 507.975 |
| sky130_fd_sc_hd__buf_4 | X | A | 0 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__inv_4 | Y | A | 1 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | X | A | 0 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | X | A | 0 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__mux2_4 | X | A0 A1 S | 000 | A0 | 682.957 | 507.975 |
| sky130_fd_sc_hd__mux4_4 | X | A0 A1 A2 A3 S0 S1 | 000000 | A0 | 682.957 | 507.975 |
| sky130_fd_sc_hd__or2_4 | X | A B | 00 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__or2b_4 | X | A B_N | 01 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__or3_4 | X | A B C | 000 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__or3b_4 | X | A B C_N | 001 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__or4_4 | X | A B C D | 0000 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__or4b_4 | X | A B C D_N | 0001 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__or4bb_4 | X | A B C_N D_N | 0011 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__xnor3_4 | X | A B C | 001 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__xor3_4 | X | A B C | 000 | A | 682.957 | 507.975 |
| sky130_fd_sc_hd__ebufn_8 | Z | A TE_B | 00 | A | 720.920 | 470.614 |
| sky130_fd_sc_hd__einvn_8 | Z | A TE_B | 10 | A | 720.920 | 470.614 |
| sky130_fd_sc_hd__einvp_8 | Z | A TE | 11 | A | 720.920 | 470.614 |
| sky130_fd_sc_hd__nand2_8 | Y | A B | 11 | A | 720.920 | 1015.950 |
| sky130_fd_sc_hd__clkbuf_8 | X | A | 0 | A | 839.952 | 1015.950 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X | A | 0 | A | 839.952 | 1015.950 |
| sky130_fd_sc_hd__clkinv_8 | Y | A | 1 | A | 839.952 | 1523.920 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | Y | A | 1 | A | 839.952 | 1523.920 |
| sky130_fd_sc_hd__dfstp_4 | Q | CLK D SET_B | 011 | - | 853.696 | - |
| sky130_fd_sc_hd__buf_6 | X | A | 0 | A | 1024.435 | 761.962 |
| sky130_fd_sc_hd__inv_6 | Y | A | 1 | A | 1024.435 | 761.962 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | X | A SLEEP | 00 | A | 1365.914 | 487.568 |
| sky130_fd_sc_hd__nor2_8 | Y | A B | 01 | B | 1365.914 | 487.568 |
| sky130_fd_sc_hd__buf_8 | X | A | 0 | A | 1365.914 | 1015.950 |
| sky130_fd_sc_hd__bufbuf_8 | X | A | 0 | A | 1365.914 | 1015.950 |
| sky130_fd_sc_hd__bufinv_8 | Y | A | 1 | A | 1365.914 | 1015.950 |
| sky130_fd_sc_hd__inv_8 | Y | A | 1 | A | 1365.914 | 1015.950 |
| sky130_fd_sc_hd__mux2_8 | X | A0 A1 S | 000 | A0 | 1365.914 | 1015.950 |
| sky130_fd_sc_hd__probe_p_8 | X | A | 0 | A | 1365.914 | 1015.950 |
| sky130_fd_sc_hd__probec_p_8 | X | A | 0 | A | 1365.914 | 1015.950 |
| sky130_fd_sc_hd__clkbuf_16 | X | A | 0 | A | 1679.903 | 2031.900 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_16 | X | A | 0 | A | 1679.903 | 2031.900 |
| sky130_fd_sc_hd__clkinv_16 | Y | A | 1 | A | 1679.903 | 3047.850 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | Y | A | 1 | A | 1679.903 | 3047.850 |
| sky130_fd_sc_hd__buf_12 | X | A | 0 | A | 2048.871 | 1523.920 |
| sky130_fd_sc_hd__inv_12 | Y | A | 1 | A | 2048.871 | 1523.920 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | X | A SLEEP | 00 | A | 2731.828 | 975.136 |
| sky130_fd_sc_hd__buf_16 | X | A | 0 | A | 2731.828 | 2031.900 |
| sky130_fd_sc_hd__bufbuf_16 | X | A | 0 | A | 2731.828 | 2031.900 |
| sky130_fd_sc_hd__bufinv_16 | Y | A | 1 | A | 2731.828 | 2031.900 |
| sky130_fd_sc_hd__inv_16 | Y | A | 1 | A | 2731.828 | 2031.900 |
| sky130_fd_sc_hd__conb_1 | LO | - | - | - | 58749.100 | - |
| sky130_fd_sc_hd__macro_sparecell | LO | - | - | - | 58749.100 | - |

## ss_100C_3v00: ss, 100 C, VDDL 1.60 V

410 cells; 66 sequential (their states: those the operating point chose).

| cell | output | inputs | state | toggled | sinks (uA) | sources (uA) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__o311ai_0 | Y | A1 A2 A3 B1 C1 | 00111 | A3 | 20.783 | 14.808 |
| sky130_fd_sc_hd__a41oi_1 | Y | A1 A2 A3 A4 B1 | 11110 | A1 | 27.028 | 37.137 |
| sky130_fd_sc_hd__o2111ai_1 | Y | A1 A2 B1 C1 D1 | 01111 | A2 | 27.028 | 37.137 |
| sky130_fd_sc_hd__nand4_1 | Y | A B C D | 1111 | A | 27.028 | 80.996 |
| sky130_fd_sc_hd__nand4b_1 | Y | A_N B C D | 0111 | A_N | 27.028 | 80.996 |
| sky130_fd_sc_hd__nand4bb_1 | Y | A_N B_N C D | 0011 | A_N | 27.028 | 80.996 |
| sky130_fd_sc_hd__a2111oi_0 | Y | A1 A2 B1 C1 D1 | 11000 | A1 | 30.749 | 10.888 |
| sky130_fd_sc_hd__a21boi_0 | Y | A1 A2 B1_N | 111 | A1 | 30.749 | 22.980 |
| sky130_fd_sc_hd__einvn_0 | Z | A TE_B | 10 | A | 30.749 | 22.980 |
| sky130_fd_sc_hd__o21ai_0 | Y | A1 A2 B1 | 011 | A2 | 30.749 | 22.980 |
| sky130_fd_sc_hd__a311oi_1 | Y | A1 A2 A3 B1 C1 | 11100 | A1 | 35.782 | 23.853 |
| sky130_fd_sc_hd__o311ai_1 | Y | A1 A2 A3 B1 C1 | 00111 | A3 | 35.782 | 23.853 |
| sky130_fd_sc_hd__a31oi_1 | Y | A1 A2 A3 B1 | 1110 | A1 | 35.782 | 37.137 |
| sky130_fd_sc_hd__a32oi_1 | Y | A1 A2 A3 B1 B2 | 11101 | A1 | 35.782 | 37.137 |
| sky130_fd_sc_hd__o211ai_1 | Y | A1 A2 B1 C1 | 0111 | A2 | 35.782 | 37.137 |
| sky130_fd_sc_hd__o221ai_1 | Y | A1 A2 B1 B2 C1 | 01011 | A2 | 35.782 | 37.137 |
| sky130_fd_sc_hd__nand3_1 | Y | A B C | 111 | A | 35.782 | 80.996 |
| sky130_fd_sc_hd__nand3b_1 | Y | A_N B C | 011 | A_N | 35.782 | 80.996 |
| sky130_fd_sc_hd__clkinvlp_2 | Y | A | 1 | A | 42.870 | 89.409 |
| sky130_fd_sc_hd__fahcin_1 | COUT | A B CIN | 001 | - | 51.798 | - |
| sky130_fd_sc_hd__fahcon_1 | COUT_N | A B CI | 111 | - | 51.798 | - |
| sky130_fd_sc_hd__a222oi_1 | Y | A1 A2 B1 B2 C1 C2 | 010111 | C1 | 51.798 | 23.853 |
| sky130_fd_sc_hd__a2111oi_1 | Y | A1 A2 B1 C1 D1 | 11000 | A1 | 52.921 | 17.516 |
| sky130_fd_sc_hd__o41ai_1 | Y | A1 A2 A3 A4 B1 | 00011 | A4 | 52.921 | 17.516 |
| sky130_fd_sc_hd__a211oi_1 | Y | A1 A2 B1 C1 | 1100 | A1 | 52.921 | 23.853 |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 A2 B1 B2 C1 | 01110 | B1 | 52.921 | 23.853 |
| sky130_fd_sc_hd__o31ai_1 | Y | A1 A2 A3 B1 | 0011 | A3 | 52.921 | 23.853 |
| sky130_fd_sc_hd__o32ai_1 | Y | A1 A2 A3 B1 B2 | 00101 | A3 | 52.921 | 23.853 |
| sky130_fd_sc_hd__a21boi_1 | Y | A1 A2 B1_N | 111 | A1 | 52.921 | 37.137 |
| sky130_fd_sc_hd__a21oi_1 | Y | A1 A2 B1 | 110 | A1 | 52.921 | 37.137 |
| sky130_fd_sc_hd__a22oi_1 | Y | A1 A2 B1 B2 | 0111 | B1 | 52.921 | 37.137 |
| sky130_fd_sc_hd__a2bb2oi_1 | Y | A1_N A2_N B1 B2 | 0111 | B1 | 52.921 | 37.137 |
| sky130_fd_sc_hd__ebufn_1 | Z | A TE_B | 00 | A | 52.921 | 37.137 |
| sky130_fd_sc_hd__einvn_1 | Z | A TE_B | 10 | A | 52.921 | 37.137 |
| sky130_fd_sc_hd__einvp_1 | Z | A TE | 11 | A | 52.921 | 37.137 |
| sky130_fd_sc_hd__mux2i_1 | Y | A0 A1 S | 011 | A1 | 52.921 | 37.137 |
| sky130_fd_sc_hd__o21ai_1 | Y | A1 A2 B1 | 011 | A2 | 52.921 | 37.137 |
| sky130_fd_sc_hd__o21bai_1 | Y | A1 A2 B1_N | 010 | A2 | 52.921 | 37.137 |
| sky130_fd_sc_hd__o22ai_1 | Y | A1 A2 B1 B2 | 0101 | A2 | 52.921 | 37.137 |
| sky130_fd_sc_hd__o2bb2ai_1 | Y | A1_N A2_N B1 B2 | 0001 | B2 | 52.921 | 37.137 |
| sky130_fd_sc_hd__xnor2_1 | Y | A B | 10 | A | 52.921 | 37.137 |
| sky130_fd_sc_hd__xor2_1 | X | A B | 11 | A | 52.921 | 37.137 |
| sky130_fd_sc_hd__nand2_1 | Y | A B | 11 | A | 52.921 | 80.996 |
| sky130_fd_sc_hd__nand2b_1 | Y | A_N B | 01 | A_N | 52.921 | 80.996 |
| sky130_fd_sc_hd__a41oi_2 | Y | A1 A2 A3 A4 B1 | 11110 | A1 | 54.057 | 74.274 |
| sky130_fd_sc_hd__o2111ai_2 | Y | A1 A2 B1 C1 D1 | 01111 | A2 | 54.057 | 74.274 |
| sky130_fd_sc_hd__nand4_2 | Y | A B C D | 1111 | A | 54.057 | 161.991 |
| sky130_fd_sc_hd__nand4b_2 | Y | A_N B C D | 0111 | A_N | 54.057 | 161.991 |
| sky130_fd_sc_hd__nand4bb_2 | Y | A_N B_N C D | 0011 | A_N | 54.057 | 161.991 |
| sky130_fd_sc_hd__and2_0 | X | A B | 00 | - | 59.004 | - |
| sky130_fd_sc_hd__or2_0 | X | A B | 00 | A | 59.004 | 49.394 |
| sky130_fd_sc_hd__clkdlybuf4s15_1 | X | A | 0 | A | 59.004 | 80.996 |
| sky130_fd_sc_hd__clkdlybuf4s18_1 | X | A | 0 | A | 59.004 | 80.996 |
| sky130_fd_sc_hd__clkdlybuf4s25_1 | X | A | 0 | A | 59.004 | 80.996 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | X | A | 0 | A | 59.004 | 80.996 |
| sky130_fd_sc_hd__clkinv_1 | Y | A | 1 | A | 59.004 | 134.800 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | Y | A | 1 | A | 59.004 | 134.800 |
| sky130_fd_sc_hd__a311oi_2 | Y | A1 A2 A3 B1 C1 | 11100 | A1 | 71.563 | 47.706 |
| sky130_fd_sc_hd__o311ai_2 | Y | A1 A2 A3 B1 C1 | 00111 | A3 | 71.563 | 47.706 |
| sky130_fd_sc_hd__a31oi_2 | Y | A1 A2 A3 B1 | 1110 | A1 | 71.563 | 74.274 |
| sky130_fd_sc_hd__a32oi_2 | Y | A1 A2 A3 B1 B2 | 11101 | A1 | 71.563 | 74.274 |
| sky130_fd_sc_hd__o211ai_2 | Y | A1 A2 B1 C1 | 0111 | A2 | 71.563 | 74.274 |
| sky130_fd_sc_hd__o221ai_2 | Y | A1 A2 B1 B2 C1 | 01011 | A2 | 71.563 | 74.274 |
| sky130_fd_sc_hd__nand3_2 | Y | A B C | 111 | A | 71.563 | 161.991 |
| sky130_fd_sc_hd__nand3b_2 | Y | A_N B C | 011 | A_N | 71.563 | 161.991 |
| sky130_fd_sc_hd__sedfxbp_1 | Q_N | CLK D DE SCD SCE | 10011 | - | 76.327 | - |
| sky130_fd_sc_hd__sdfrbp_1 | Q_N | CLK D RESET_B SCD SCE | 00100 | - | 77.170 | - |
| sky130_fd_sc_hd__buf_1 | X | A | 0 | A | 77.170 | 63.044 |
| sky130_fd_sc_hd__clkbuf_1 | X | A | 0 | A | 77.170 | 63.044 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | X | A | 0 | A | 77.170 | 63.044 |
| sky130_fd_sc_hd__clkinvlp_4 | Y | A | 1 | A | 85.739 | 178.818 |
| sky130_fd_sc_hd__a22o_1 | X | A1 A2 B1 B2 | 0000 | - | 101.503 | - |
| sky130_fd_sc_hd__a2bb2o_1 | X | A1_N A2_N B1 B2 | 1100 | - | 101.503 | - |
| sky130_fd_sc_hd__a32o_1 | X | A1 A2 A3 B1 B2 | 00000 | - | 101.503 | - |
| sky130_fd_sc_hd__and2_1 | X | A B | 00 | - | 101.503 | - |
| sky130_fd_sc_hd__and2b_1 | X | A_N B | 10 | - | 101.503 | - |
| sky130_fd_sc_hd__and3_1 | X | A B C | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__and3b_1 | X | A_N B C | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__and4_1 | X | A B C D | 0000 | - | 101.503 | - |
| sky130_fd_sc_hd__and4b_1 | X | A_N B C D | 0000 | - | 101.503 | - |
| sky130_fd_sc_hd__and4bb_1 | X | A_N B_N C D | 0000 | - | 101.503 | - |
| sky130_fd_sc_hd__dfbbn_1 | Q_N | CLK_N D RESET_B SET_B | 0010 | - | 101.503 | - |
| sky130_fd_sc_hd__dfbbp_1 | Q_N | CLK D RESET_B SET_B | 0010 | - | 101.503 | - |
| sky130_fd_sc_hd__dfrbp_1 | Q | CLK D RESET_B | 010 | - | 101.503 | - |
| sky130_fd_sc_hd__dfrtn_1 | Q | CLK_N D RESET_B | 010 | - | 101.503 | - |
| sky130_fd_sc_hd__dfrtp_1 | Q | CLK D RESET_B | 010 | - | 101.503 | - |
| sky130_fd_sc_hd__dfsbp_1 | Q_N | CLK D SET_B | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__dfstp_1 | Q | CLK D SET_B | 101 | - | 101.503 | - |
| sky130_fd_sc_hd__dfxbp_1 | Q | CLK D | 00 | - | 101.503 | - |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK D | 00 | - | 101.503 | - |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK GATE | 01 | - | 101.503 | - |
| sky130_fd_sc_hd__dlrbn_1 | Q | D GATE_N RESET_B | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__dlrbp_1 | Q | D GATE RESET_B | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__dlrtn_1 | Q | D GATE_N RESET_B | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__dlrtp_1 | Q | D GATE RESET_B | 010 | - | 101.503 | - |
| sky130_fd_sc_hd__dlxbn_1 | Q_N | D GATE_N | 11 | - | 101.503 | - |
| sky130_fd_sc_hd__dlxbp_1 | Q_N | D GATE | 10 | - | 101.503 | - |
| sky130_fd_sc_hd__dlxtn_1 | Q | D GATE_N | 00 | - | 101.503 | - |
| sky130_fd_sc_hd__dlxtp_1 | Q | D GATE | 01 | - | 101.503 | - |
| sky130_fd_sc_hd__edfxbp_1 | Q | CLK D DE | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__edfxtp_1 | Q | CLK D DE | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__fa_1 | COUT | A B CIN | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__fah_1 | COUT | A B CI | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__ha_1 | COUT | A B | 00 | - | 101.503 | - |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | X | A SLEEP_B | 00 | - | 101.503 | - |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | X | A SLEEP | 01 | - | 101.503 | - |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | Q | D SLEEP_B | 01 | - | 101.503 | - |
| sky130_fd_sc_hd__maj3_1 | X | A B C | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__o2111a_1 | X | A1 A2 B1 C1 D1 | 00000 | - | 101.503 | - |
| sky130_fd_sc_hd__o211a_1 | X | A1 A2 B1 C1 | 0000 | - | 101.503 | - |
| sky130_fd_sc_hd__o21a_1 | X | A1 A2 B1 | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__o21ba_1 | X | A1 A2 B1_N | 001 | - | 101.503 | - |
| sky130_fd_sc_hd__o221a_1 | X | A1 A2 B1 B2 C1 | 00000 | - | 101.503 | - |
| sky130_fd_sc_hd__o22a_1 | X | A1 A2 B1 B2 | 0000 | - | 101.503 | - |
| sky130_fd_sc_hd__o2bb2a_1 | X | A1_N A2_N B1 B2 | 1100 | - | 101.503 | - |
| sky130_fd_sc_hd__o311a_1 | X | A1 A2 A3 B1 C1 | 00000 | - | 101.503 | - |
| sky130_fd_sc_hd__o31a_1 | X | A1 A2 A3 B1 | 0000 | - | 101.503 | - |
| sky130_fd_sc_hd__o32a_1 | X | A1 A2 A3 B1 B2 | 00000 | - | 101.503 | - |
| sky130_fd_sc_hd__o41a_1 | X | A1 A2 A3 A4 B1 | 00000 | - | 101.503 | - |
| sky130_fd_sc_hd__sdfrtn_1 | Q | CLK_N D RESET_B SCD SCE | 00010 | - | 101.503 | - |
| sky130_fd_sc_hd__sdfrtp_1 | Q | CLK D RESET_B SCD SCE | 10000 | - | 101.503 | - |
| sky130_fd_sc_hd__sdfsbp_1 | Q_N | CLK D SCD SCE SET_B | 00000 | - | 101.503 | - |
| sky130_fd_sc_hd__sdfstp_1 | Q | CLK D SCD SCE SET_B | 00101 | - | 101.503 | - |
| sky130_fd_sc_hd__sdfxbp_1 | Q | CLK D SCD SCE | 0000 | - | 101.503 | - |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK D SCD SCE | 0000 | - | 101.503 | - |
| sky130_fd_sc_hd__sdlclkp_1 | GCLK | CLK GATE SCE | 000 | - | 101.503 | - |
| sky130_fd_sc_hd__sedfxtp_1 | Q | CLK D DE SCD SCE | 11110 | - | 101.503 | - |
| sky130_fd_sc_hd__nor4_1 | Y | A B C D | 0001 | D | 101.503 | 17.516 |
| sky130_fd_sc_hd__nor4b_1 | Y | A B C D_N | 0000 | D_N | 101.503 | 17.516 |
| sky130_fd_sc_hd__nor4bb_1 | Y | A B C_N D_N | 0001 | C_N | 101.503 | 17.516 |
| sky130_fd_sc_hd__nor3_1 | Y | A B C | 001 | C | 101.503 | 23.853 |
| sky130_fd_sc_hd__nor3b_1 | Y | A B C_N | 000 | C_N | 101.503 | 23.853 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | X | A SLEEP | 00 | A | 101.503 | 37.137 |
| sky130_fd_sc_hd__nor2_1 | Y | A B | 01 | B | 101.503 | 37.137 |
| sky130_fd_sc_hd__nor2b_1 | Y | A B_N | 00 | B_N | 101.503 | 37.137 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | X | A | 0 | A | 101.503 | 63.044 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | X | A | 0 | A | 101.503 | 63.044 |
| sky130_fd_sc_hd__a2111o_1 | X | A1 A2 B1 C1 D1 | 00000 | B1 | 101.503 | 80.995 |
| sky130_fd_sc_hd__a211o_1 | X | A1 A2 B1 C1 | 0000 | B1 | 101.503 | 80.995 |
| sky130_fd_sc_hd__a21bo_1 | X | A1 A2 B1_N | 001 | B1_N | 101.503 | 80.995 |
| sky130_fd_sc_hd__a21o_1 | X | A1 A2 B1 | 000 | B1 | 101.503 | 80.995 |
| sky130_fd_sc_hd__a221o_1 | X | A1 A2 B1 B2 C1 | 00000 | C1 | 101.503 | 80.995 |
| sky130_fd_sc_hd__a311o_1 | X | A1 A2 A3 B1 C1 | 00000 | B1 | 101.503 | 80.995 |
| sky130_fd_sc_hd__a31o_1 | X | A1 A2 A3 B1 | 0000 | B1 | 101.503 | 80.995 |
| sky130_fd_sc_hd__a41o_1 | X | A1 A2 A3 A4 B1 | 00000 | B1 | 101.503 | 80.995 |
| sky130_fd_sc_hd__dlygate4sd1_1 | X | A | 0 | A | 101.503 | 80.995 |
| sky130_fd_sc_hd__dlygate4sd2_1 | X | A | 0 | A | 101.503 | 80.995 |
| sky130_fd_sc_hd__dlymetal6s2s_1 | X | A | 0 | A | 101.503 | 80.995 |
| sky130_fd_sc_hd__dlymetal6s4s_1 | X | A | 0 | A | 101.503 | 80.995 |
| sky130_fd_sc_hd__dlymetal6s6s_1 | X | A | 0 | A | 101.503 | 80.995 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | X | A SLEEP | 00 | A | 101.503 | 80.995 |
| sky130_fd_sc_hd__mux2_1 | X | A0 A1 S | 000 | A0 | 101.503 | 80.995 |
| sky130_fd_sc_hd__mux4_1 | X | A0 A1 A2 A3 S0 S1 | 000000 | A0 | 101.503 | 80.995 |
| sky130_fd_sc_hd__xnor3_1 | X | A B C | 001 | A | 101.503 | 80.995 |
| sky130_fd_sc_hd__xor3_1 | X | A B C | 000 | A | 101.503 | 80.995 |
| sky130_fd_sc_hd__inv_1 | Y | A | 1 | A | 101.503 | 80.996 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | X | A SLEEP_B | 01 | A | 101.503 | 80.996 |
| sky130_fd_sc_hd__or2_1 | X | A B | 00 | A | 101.503 | 80.996 |
| sky130_fd_sc_hd__or2b_1 | X | A B_N | 01 | A | 101.503 | 80.996 |
| sky130_fd_sc_hd__or3_1 | X | A B C | 000 | A | 101.503 | 80.996 |
| sky130_fd_sc_hd__or3b_1 | X | A B C_N | 001 | A | 101.503 | 80.996 |
| sky130_fd_sc_hd__or4_1 | X | A B C D | 0000 | A | 101.503 | 80.996 |
| sky130_fd_sc_hd__or4b_1 | X | A B C D_N | 0001 | A | 101.503 | 80.996 |
| sky130_fd_sc_hd__or4bb_1 | X | A B C_N D_N | 0011 | A | 101.503 | 80.996 |
| sky130_fd_sc_hd__a2111oi_2 | Y | A1 A2 B1 C1 D1 | 11000 | A1 | 105.841 | 35.032 |
| sky130_fd_sc_hd__o41ai_2 | Y | A1 A2 A3 A4 B1 | 00011 | A4 | 105.841 | 35.032 |
| sky130_fd_sc_hd__a211oi_2 | Y | A1 A2 B1 C1 | 1100 | A1 | 105.841 | 47.706 |
| sky130_fd_sc_hd__a221oi_2 | Y | A1 A2 B1 B2 C1 | 01110 | B1 | 105.841 | 47.706 |
| sky130_fd_sc_hd__o31ai_2 | Y | A1 A2 A3 B1 | 0011 | A3 | 105.841 | 47.706 |
| sky130_fd_sc_hd__o32ai_2 | Y | A1 A2 A3 B1 B2 | 00101 | A3 | 105.841 | 47.706 |
| sky130_fd_sc_hd__ebufn_2 | Z | A TE_B | 00 | A | 105.841 | 71.579 |
| sky130_fd_sc_hd__einvn_2 | Z | A TE_B | 10 | A | 105.841 | 71.579 |
| sky130_fd_sc_hd__einvp_2 | Z | A TE | 11 | A | 105.841 | 71.579 |
| sky130_fd_sc_hd__a21boi_2 | Y | A1 A2 B1_N | 111 | A1 | 105.841 | 74.274 |
| sky130_fd_sc_hd__a21oi_2 | Y | A1 A2 B1 | 110 | A1 | 105.841 | 74.274 |
| sky130_fd_sc_hd__a22oi_2 | Y | A1 A2 B1 B2 | 0111 | B1 | 105.841 | 74.274 |
| sky130_fd_sc_hd__a2bb2oi_2 | Y | A1_N A2_N B1 B2 | 0111 | B1 | 105.841 | 74.274 |
| sky130_fd_sc_hd__mux2i_2 | Y | A0 A1 S | 011 | A1 | 105.841 | 74.274 |
| sky130_fd_sc_hd__o21ai_2 | Y | A1 A2 B1 | 011 | A2 | 105.841 | 74.274 |
| sky130_fd_sc_hd__o21bai_2 | Y | A1 A2 B1_N | 010 | A2 | 105.841 | 74.274 |
| sky130_fd_sc_hd__o22ai_2 | Y | A1 A2 B1 B2 | 0101 | A2 | 105.841 | 74.274 |
| sky130_fd_sc_hd__o2bb2ai_2 | Y | A1_N A2_N B1 B2 | 0001 | B2 | 105.841 | 74.274 |
| sky130_fd_sc_hd__xnor2_2 | Y | A B | 10 | A | 105.841 | 74.274 |
| sky130_fd_sc_hd__xor2_2 | X | A B | 11 | A | 105.841 | 74.274 |
| sky130_fd_sc_hd__nand2_2 | Y | A B | 11 | A | 105.841 | 161.991 |
| sky130_fd_sc_hd__nand2b_2 | Y | A_N B | 01 | A_N | 105.841 | 161.991 |
| sky130_fd_sc_hd__a41oi_4 | Y | A1 A2 A3 A4 B1 | 11110 | A1 | 108.113 | 148.549 |
| sky130_fd_sc_hd__o2111ai_4 | Y | A1 A2 B1 C1 D1 | 01111 | A2 | 108.113 | 148.549 |
| sky130_fd_sc_hd__nand4_4 | Y | A B C D | 1111 | A | 108.113 | 323.982 |
| sky130_fd_sc_hd__nand4b_4 | Y | A_N B C D | 0111 | A_N | 108.113 | 323.982 |
| sky130_fd_sc_hd__nand4bb_4 | Y | A_N B_N C D | 0011 | A_N | 108.113 | 323.982 |
| sky130_fd_sc_hd__clkbuf_2 | X | A | 0 | A | 118.008 | 161.991 |
| sky130_fd_sc_hd__clkdlybuf4s15_2 | X | A | 0 | A | 118.008 | 161.991 |
| sky130_fd_sc_hd__clkdlybuf4s18_2 | X | A | 0 | A | 118.008 | 161.991 |
| sky130_fd_sc_hd__clkdlybuf4s25_2 | X | A | 0 | A | 118.008 | 161.991 |
| sky130_fd_sc_hd__clkdlybuf4s50_2 | X | A | 0 | A | 118.008 | 161.991 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | X | A | 0 | A | 118.008 | 161.991 |
| sky130_fd_sc_hd__clkinv_2 | Y | A | 1 | A | 118.008 | 242.986 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | Y | A | 1 | A | 118.008 | 242.986 |
| sky130_fd_sc_hd__a311oi_4 | Y | A1 A2 A3 B1 C1 | 11100 | A1 | 143.127 | 95.412 |
| sky130_fd_sc_hd__o311ai_4 | Y | A1 A2 A3 B1 C1 | 00111 | A3 | 143.127 | 95.412 |
| sky130_fd_sc_hd__a31oi_4 | Y | A1 A2 A3 B1 | 1110 | A1 | 143.127 | 148.549 |
| sky130_fd_sc_hd__a32oi_4 | Y | A1 A2 A3 B1 B2 | 11101 | A1 | 143.127 | 148.549 |
| sky130_fd_sc_hd__o211ai_4 | Y | A1 A2 B1 C1 | 0111 | A2 | 143.127 | 148.549 |
| sky130_fd_sc_hd__o221ai_4 | Y | A1 A2 B1 B2 C1 | 01011 | A2 | 143.127 | 148.549 |
| sky130_fd_sc_hd__nand3_4 | Y | A B C | 111 | A | 143.127 | 323.982 |
| sky130_fd_sc_hd__nand3b_4 | Y | A_N B C | 011 | A_N | 143.127 | 323.982 |
| sky130_fd_sc_hd__sedfxbp_2 | Q_N | CLK D DE SCD SCE | 10011 | - | 152.654 | - |
| sky130_fd_sc_hd__a22o_2 | X | A1 A2 B1 B2 | 0000 | - | 203.006 | - |
| sky130_fd_sc_hd__a2bb2o_2 | X | A1_N A2_N B1 B2 | 1100 | - | 203.006 | - |
| sky130_fd_sc_hd__a32o_2 | X | A1 A2 A3 B1 B2 | 00000 | - | 203.006 | - |
| sky130_fd_sc_hd__and2_2 | X | A B | 00 | - | 203.006 | - |
| sky130_fd_sc_hd__and2b_2 | X | A_N B | 10 | - | 203.006 | - |
| sky130_fd_sc_hd__and3_2 | X | A B C | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__and3b_2 | X | A_N B C | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__and4_2 | X | A B C D | 0000 | - | 203.006 | - |
| sky130_fd_sc_hd__and4b_2 | X | A_N B C D | 0000 | - | 203.006 | - |
| sky130_fd_sc_hd__and4bb_2 | X | A_N B_N C D | 0000 | - | 203.006 | - |
| sky130_fd_sc_hd__dfbbn_2 | Q_N | CLK_N D RESET_B SET_B | 0010 | - | 203.006 | - |
| sky130_fd_sc_hd__dfrbp_2 | Q | CLK D RESET_B | 010 | - | 203.006 | - |
| sky130_fd_sc_hd__dfrtp_2 | Q | CLK D RESET_B | 010 | - | 203.006 | - |
| sky130_fd_sc_hd__dfsbp_2 | Q_N | CLK D SET_B | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__dfstp_2 | Q | CLK D SET_B | 101 | - | 203.006 | - |
| sky130_fd_sc_hd__dfxbp_2 | Q | CLK D | 00 | - | 203.006 | - |
| sky130_fd_sc_hd__dfxtp_2 | Q | CLK D | 00 | - | 203.006 | - |
| sky130_fd_sc_hd__dlclkp_2 | GCLK | CLK GATE | 01 | - | 203.006 | - |
| sky130_fd_sc_hd__dlrbn_2 | Q | D GATE_N RESET_B | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__dlrbp_2 | Q | D GATE RESET_B | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__dlrtn_2 | Q | D GATE_N RESET_B | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__dlrtp_2 | Q | D GATE RESET_B | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | D GATE_N | 11 | - | 203.006 | - |
| sky130_fd_sc_hd__dlxtn_2 | Q | D GATE_N | 00 | - | 203.006 | - |
| sky130_fd_sc_hd__fa_2 | COUT | A B CIN | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__ha_2 | COUT | A B | 00 | - | 203.006 | - |
| sky130_fd_sc_hd__maj3_2 | X | A B C | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__o2111a_2 | X | A1 A2 B1 C1 D1 | 00000 | - | 203.006 | - |
| sky130_fd_sc_hd__o211a_2 | X | A1 A2 B1 C1 | 0000 | - | 203.006 | - |
| sky130_fd_sc_hd__o21a_2 | X | A1 A2 B1 | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__o21ba_2 | X | A1 A2 B1_N | 001 | - | 203.006 | - |
| sky130_fd_sc_hd__o221a_2 | X | A1 A2 B1 B2 C1 | 00000 | - | 203.006 | - |
| sky130_fd_sc_hd__o22a_2 | X | A1 A2 B1 B2 | 0000 | - | 203.006 | - |
| sky130_fd_sc_hd__o2bb2a_2 | X | A1_N A2_N B1 B2 | 1100 | - | 203.006 | - |
| sky130_fd_sc_hd__o311a_2 | X | A1 A2 A3 B1 C1 | 00000 | - | 203.006 | - |
| sky130_fd_sc_hd__o31a_2 | X | A1 A2 A3 B1 | 0000 | - | 203.006 | - |
| sky130_fd_sc_hd__o32a_2 | X | A1 A2 A3 B1 B2 | 00000 | - | 203.006 | - |
| sky130_fd_sc_hd__o41a_2 | X | A1 A2 A3 A4 B1 | 00000 | - | 203.006 | - |
| sky130_fd_sc_hd__sdfrbp_2 | Q | CLK D RESET_B SCD SCE | 10000 | - | 203.006 | - |
| sky130_fd_sc_hd__sdfrtp_2 | Q | CLK D RESET_B SCD SCE | 10000 | - | 203.006 | - |
| sky130_fd_sc_hd__sdfsbp_2 | Q_N | CLK D SCD SCE SET_B | 00000 | - | 203.006 | - |
| sky130_fd_sc_hd__sdfstp_2 | Q | CLK D SCD SCE SET_B | 00101 | - | 203.006 | - |
| sky130_fd_sc_hd__sdfxbp_2 | Q | CLK D SCD SCE | 0000 | - | 203.006 | - |
| sky130_fd_sc_hd__sdfxtp_2 | Q | CLK D SCD SCE | 0000 | - | 203.006 | - |
| sky130_fd_sc_hd__sdlclkp_2 | GCLK | CLK GATE SCE | 000 | - | 203.006 | - |
| sky130_fd_sc_hd__sedfxtp_2 | Q | CLK D DE SCD SCE | 11110 | - | 203.006 | - |
| sky130_fd_sc_hd__nor4_2 | Y | A B C D | 0001 | D | 203.006 | 35.032 |
| sky130_fd_sc_hd__nor4b_2 | Y | A B C D_N | 0000 | D_N | 203.006 | 35.032 |
| sky130_fd_sc_hd__nor4bb_2 | Y | A B C_N D_N | 0001 | C_N | 203.006 | 35.032 |
| sky130_fd_sc_hd__nor3_2 | Y | A B C | 001 | C | 203.006 | 47.706 |
| sky130_fd_sc_hd__nor3b_2 | Y | A B C_N | 000 | C_N | 203.006 | 47.706 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | X | A SLEEP | 00 | A | 203.006 | 74.274 |
| sky130_fd_sc_hd__nor2_2 | Y | A B | 01 | B | 203.006 | 74.274 |
| sky130_fd_sc_hd__nor2b_2 | Y | A B_N | 00 | B_N | 203.006 | 74.274 |
| sky130_fd_sc_hd__a2111o_2 | X | A1 A2 B1 C1 D1 | 00000 | B1 | 203.006 | 161.991 |
| sky130_fd_sc_hd__a211o_2 | X | A1 A2 B1 C1 | 0000 | B1 | 203.006 | 161.991 |
| sky130_fd_sc_hd__a21bo_2 | X | A1 A2 B1_N | 001 | B1_N | 203.006 | 161.991 |
| sky130_fd_sc_hd__a21o_2 | X | A1 A2 B1 | 000 | B1 | 203.006 | 161.991 |
| sky130_fd_sc_hd__a221o_2 | X | A1 A2 B1 B2 C1 | 00000 | C1 | 203.006 | 161.991 |
| sky130_fd_sc_hd__a311o_2 | X | A1 A2 A3 B1 C1 | 00000 | B1 | 203.006 | 161.991 |
| sky130_fd_sc_hd__a31o_2 | X | A1 A2 A3 B1 | 0000 | B1 | 203.006 | 161.991 |
| sky130_fd_sc_hd__a41o_2 | X | A1 A2 A3 A4 B1 | 00000 | B1 | 203.006 | 161.991 |
| sky130_fd_sc_hd__buf_2 | X | A | 0 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__inv_2 | Y | A | 1 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | X | A | 0 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | X | A | 0 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__mux2_2 | X | A0 A1 S | 000 | A0 | 203.006 | 161.991 |
| sky130_fd_sc_hd__mux4_2 | X | A0 A1 A2 A3 S0 S1 | 000000 | A0 | 203.006 | 161.991 |
| sky130_fd_sc_hd__or2_2 | X | A B | 00 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__or2b_2 | X | A B_N | 01 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__or3_2 | X | A B C | 000 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__or3b_2 | X | A B C_N | 001 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__or4_2 | X | A B C D | 0000 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__or4b_2 | X | A B C D_N | 0001 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__or4bb_2 | X | A B C_N D_N | 0011 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__xnor3_2 | X | A B C | 001 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__xor3_2 | X | A B C | 000 | A | 203.006 | 161.991 |
| sky130_fd_sc_hd__a2111oi_4 | Y | A1 A2 B1 C1 D1 | 11000 | A1 | 211.683 | 70.064 |
| sky130_fd_sc_hd__o41ai_4 | Y | A1 A2 A3 A4 B1 | 00011 | A4 | 211.683 | 70.064 |
| sky130_fd_sc_hd__a211oi_4 | Y | A1 A2 B1 C1 | 1100 | A1 | 211.683 | 95.412 |
| sky130_fd_sc_hd__a221oi_4 | Y | A1 A2 B1 B2 C1 | 01110 | B1 | 211.683 | 95.412 |
| sky130_fd_sc_hd__o31ai_4 | Y | A1 A2 A3 B1 | 0011 | A3 | 211.683 | 95.412 |
| sky130_fd_sc_hd__o32ai_4 | Y | A1 A2 A3 B1 B2 | 00101 | A3 | 211.683 | 95.412 |
| sky130_fd_sc_hd__ebufn_4 | Z | A TE_B | 00 | A | 211.683 | 143.158 |
| sky130_fd_sc_hd__einvp_4 | Z | A TE | 11 | A | 211.683 | 143.158 |
| sky130_fd_sc_hd__einvn_4 | Z | A TE_B | 10 | A | 211.683 | 143.159 |
| sky130_fd_sc_hd__a21boi_4 | Y | A1 A2 B1_N | 111 | A1 | 211.683 | 148.549 |
| sky130_fd_sc_hd__a21oi_4 | Y | A1 A2 B1 | 110 | A1 | 211.683 | 148.549 |
| sky130_fd_sc_hd__a22oi_4 | Y | A1 A2 B1 B2 | 0111 | B1 | 211.683 | 148.549 |
| sky130_fd_sc_hd__a2bb2oi_4 | Y | A1_N A2_N B1 B2 | 0111 | B1 | 211.683 | 148.549 |
| sky130_fd_sc_hd__mux2i_4 | Y | A0 A1 S | 011 | A1 | 211.683 | 148.549 |
| sky130_fd_sc_hd__o21ai_4 | Y | A1 A2 B1 | 011 | A2 | 211.683 | 148.549 |
| sky130_fd_sc_hd__o21bai_4 | Y | A1 A2 B1_N | 010 | A2 | 211.683 | 148.549 |
| sky130_fd_sc_hd__o22ai_4 | Y | A1 A2 B1 B2 | 0101 | A2 | 211.683 | 148.549 |
| sky130_fd_sc_hd__o2bb2ai_4 | Y | A1_N A2_N B1 B2 | 0001 | B2 | 211.683 | 148.549 |
| sky130_fd_sc_hd__xnor2_4 | Y | A B | 10 | A | 211.683 | 148.549 |
| sky130_fd_sc_hd__xor2_4 | X | A B | 11 | A | 211.683 | 148.549 |
| sky130_fd_sc_hd__nand2_4 | Y | A B | 11 | A | 211.683 | 323.982 |
| sky130_fd_sc_hd__nand2b_4 | Y | A_N B | 01 | A_N | 211.683 | 323.982 |
| sky130_fd_sc_hd__clkbuf_4 | X | A | 0 | A | 236.016 | 323.982 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | X | A | 0 | A | 236.016 | 323.982 |
| sky130_fd_sc_hd__clkinv_4 | Y | A | 1 | A | 236.016 | 485.973 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | Y | A | 1 | A | 236.016 | 485.973 |
| sky130_fd_sc_hd__a22o_4 | X | A1 A2 B1 B2 | 0000 | - | 406.012 | - |
| sky130_fd_sc_hd__a2bb2o_4 | X | A1_N A2_N B1 B2 | 1100 | - | 406.012 | - |
| sky130_fd_sc_hd__a32o_4 | X | A1 A2 A3 B1 B2 | 00000 | - | 406.012 | - |
| sky130_fd_sc_hd__and2_4 | X | A B | 00 | - | 406.012 | - |
| sky130_fd_sc_hd__and2b_4 | X | A_N B | 10 | - | 406.012 | - |
| sky130_fd_sc_hd__and3_4 | X | A B C | 000 | - | 406.012 | - |
| sky130_fd_sc_hd__and3b_4 | X | A_N B C | 000 | - | 406.012 | - |
| sky130_fd_sc_hd__and4_4 | X | A B C D | 0000 | - | 406.012 | - |
| sky130_fd_sc_hd__and4b_4 | X | A_N B C D | 0000 | - | 406.012 | - |
| sky130_fd_sc_hd__and4bb_4 | X | A_N B_N C D | 0000 | - | 406.012 | - |
| sky130_fd_sc_hd__dfrtp_4 | Q | CLK D RESET_B | 010 | - | 406.012 | - |
| sky130_fd_sc_hd__dfxtp_4 | Q | CLK D | 00 | - | 406.012 | - |
| sky130_fd_sc_hd__dlclkp_4 | GCLK | CLK GATE | 00 | - | 406.012 | - |
| sky130_fd_sc_hd__dlrtn_4 | Q | D GATE_N RESET_B | 000 | - | 406.012 | - |
| sky130_fd_sc_hd__dlrtp_4 | Q | D GATE RESET_B | 000 | - | 406.012 | - |
| sky130_fd_sc_hd__dlxtn_4 | Q | D GATE_N | 00 | - | 406.012 | - |
| sky130_fd_sc_hd__fa_4 | COUT | A B CIN | 000 | - | 406.012 | - |
| sky130_fd_sc_hd__ha_4 | COUT | A B | 00 | - | 406.012 | - |
| sky130_fd_sc_hd__maj3_4 | X | A B C | 000 | - | 406.012 | - |
| sky130_fd_sc_hd__o2111a_4 | X | A1 A2 B1 C1 D1 | 00000 | - | 406.012 | - |
| sky130_fd_sc_hd__o211a_4 | X | A1 A2 B1 C1 | 0000 | - | 406.012 | - |
| sky130_fd_sc_hd__o21a_4 | X | A1 A2 B1 | 000 | - | 406.012 | - |
| sky130_fd_sc_hd__o21ba_4 | X | A1 A2 B1_N | 001 | - | 406.012 | - |
| sky130_fd_sc_hd__o221a_4 | X | A1 A2 B1 B2 C1 | 00000 | - | 406.012 | - |
| sky130_fd_sc_hd__o22a_4 | X | A1 A2 B1 B2 | 0000 | - | 406.012 | - |
| sky130_fd_sc_hd__o2bb2a_4 | X | A1_N A2_N B1 B2 | 1100 | - | 406.012 | - |
| sky130_fd_sc_hd__o311a_4 | X | A1 A2 A3 B1 C1 | 00000 | - | 406.012 | - |
| sky130_fd_sc_hd__o31a_4 | X | A1 A2 A3 B1 | 0000 | - | 406.012 | - |
| sky130_fd_sc_hd__o32a_4 | X | A1 A2 A3 B1 B2 | 00000 | - | 406.012 | - |
| sky130_fd_sc_hd__o41a_4 | X | A1 A2 A3 A4 B1 | 00000 | - | 406.012 | - |
| sky130_fd_sc_hd__sdfrtp_4 | Q | CLK D RESET_B SCD SCE | 10000 | - | 406.012 | - |
| sky130_fd_sc_hd__sdfstp_4 | Q | CLK D SCD SCE SET_B | 00101 | - | 406.012 | - |
| sky130_fd_sc_hd__sdfxtp_4 | Q | CLK D SCD SCE | 0000 | - | 406.012 | - |
| sky130_fd_sc_hd__sdlclkp_4 | GCLK | CLK GATE SCE | 000 | - | 406.012 | - |
| sky130_fd_sc_hd__sedfxtp_4 | Q | CLK D DE SCD SCE | 11110 | - | 406.012 | - |
| sky130_fd_sc_hd__nor4_4 | Y | A B C D | 0001 | D | 406.012 | 70.064 |
| sky130_fd_sc_hd__nor4b_4 | Y | A B C D_N | 0000 | D_N | 406.012 | 70.064 |
| sky130_fd_sc_hd__nor4bb_4 | Y | A B C_N D_N | 0001 | C_N | 406.012 | 70.064 |
| sky130_fd_sc_hd__nor3_4 | Y | A B C | 001 | C | 406.012 | 95.412 |
| sky130_fd_sc_hd__nor3b_4 | Y | A B C_N | 000 | C_N | 406.012 | 95.412 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X | A SLEEP | 00 | A | 406.012 | 148.549 |
| sky130_fd_sc_hd__nor2_4 | Y | A B | 01 | B | 406.012 | 148.549 |
| sky130_fd_sc_hd__nor2b_4 | Y | A B_N | 00 | B_N | 406.012 | 148.549 |
| sky130_fd_sc_hd__a2111o_4 | X | A1 A2 B1 C1 D1 | 00000 | B1 | 406.012 | 323.982 |
| sky130_fd_sc_hd__a211o_4 | X | A1 A2 B1 C1 | 0000 | B1 | 406.012 | 323.982 |
| sky130_fd_sc_hd__a21bo_4 | X | A1 A2 B1_N | 001 | B1_N | 406.012 | 323.982 |
| sky130_fd_sc_hd__a21o_4 | X | A1 A2 B1 | 000 | B1 | 406.012 | 323.982 |
| sky130_fd_sc_hd__a221o_4 | X | A1 A2 B1 B2 C1 | 00000 | C1 | 406.012 | 323.982 |
| sky130_fd_sc_hd__a311o_4 | X | A1 A2 A3 B1 C1 | 00000 | B1 | 406.012 | 323.982 |
| sky130_fd_sc_hd__a31o_4 | X | A1 A2 A3 B1 | 0000 | B1 | 406.012 | 323.982 |
| sky130_fd_sc_hd__a41o_4 | X | A1 A2 A3 A4 B1 | 00000 | B1 | 406.012 | 323.982 |
| sky130_fd_sc_hd__buf_4 | X | A | 0 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__inv_4 | Y | A | 1 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | X | A | 0 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | X | A | 0 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__mux2_4 | X | A0 A1 S | 000 | A0 | 406.012 | 323.982 |
| sky130_fd_sc_hd__mux4_4 | X | A0 A1 A2 A3 S0 S1 | 000000 | A0 | 406.012 | 323.982 |
| sky130_fd_sc_hd__or2_4 | X | A B | 00 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__or2b_4 | X | A B_N | 01 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__or3_4 | X | A B C | 000 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__or3b_4 | X | A B C_N | 001 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__or4_4 | X | A B C D | 0000 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__or4b_4 | X | A B C D_N | 0001 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__or4bb_4 | X | A B C_N D_N | 0011 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__xnor3_4 | X | A B C | 001 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__xor3_4 | X | A B C | 000 | A | 406.012 | 323.982 |
| sky130_fd_sc_hd__ebufn_8 | Z | A TE_B | 00 | A | 423.365 | 286.317 |
| sky130_fd_sc_hd__einvn_8 | Z | A TE_B | 10 | A | 423.365 | 286.317 |
| sky130_fd_sc_hd__einvp_8 | Z | A TE | 11 | A | 423.365 | 286.317 |
| sky130_fd_sc_hd__nand2_8 | Y | A B | 11 | A | 423.365 | 647.964 |
| sky130_fd_sc_hd__clkbuf_8 | X | A | 0 | A | 472.031 | 647.964 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X | A | 0 | A | 472.031 | 647.964 |
| sky130_fd_sc_hd__clkinv_8 | Y | A | 1 | A | 472.031 | 971.945 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | Y | A | 1 | A | 472.031 | 971.945 |
| sky130_fd_sc_hd__dfstp_4 | Q | CLK D SET_B | 101 | - | 507.516 | - |
| sky130_fd_sc_hd__buf_6 | X | A | 0 | A | 609.019 | 485.973 |
| sky130_fd_sc_hd__inv_6 | Y | A | 1 | A | 609.019 | 485.973 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | X | A SLEEP | 00 | A | 812.025 | 297.097 |
| sky130_fd_sc_hd__nor2_8 | Y | A B | 01 | B | 812.025 | 297.097 |
| sky130_fd_sc_hd__buf_8 | X | A | 0 | A | 812.025 | 647.964 |
| sky130_fd_sc_hd__bufbuf_8 | X | A | 0 | A | 812.025 | 647.964 |
| sky130_fd_sc_hd__bufinv_8 | Y | A | 1 | A | 812.025 | 647.964 |
| sky130_fd_sc_hd__inv_8 | Y | A | 1 | A | 812.025 | 647.964 |
| sky130_fd_sc_hd__mux2_8 | X | A0 A1 S | 000 | A0 | 812.025 | 647.964 |
| sky130_fd_sc_hd__probe_p_8 | X | A | 0 | A | 812.025 | 647.964 |
| sky130_fd_sc_hd__probec_p_8 | X | A | 0 | A | 812.025 | 647.964 |
| sky130_fd_sc_hd__clkbuf_16 | X | A | 0 | A | 944.063 | 1295.930 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_16 | X | A | 0 | A | 944.063 | 1295.930 |
| sky130_fd_sc_hd__clkinv_16 | Y | A | 1 | A | 944.063 | 1943.890 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | Y | A | 1 | A | 944.063 | 1943.890 |
| sky130_fd_sc_hd__buf_12 | X | A | 0 | A | 1218.037 | 971.945 |
| sky130_fd_sc_hd__inv_12 | Y | A | 1 | A | 1218.037 | 971.945 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | X | A SLEEP | 00 | A | 1624.050 | 594.195 |
| sky130_fd_sc_hd__buf_16 | X | A | 0 | A | 1624.050 | 1295.930 |
| sky130_fd_sc_hd__bufbuf_16 | X | A | 0 | A | 1624.050 | 1295.930 |
| sky130_fd_sc_hd__bufinv_16 | Y | A | 1 | A | 1624.050 | 1295.930 |
| sky130_fd_sc_hd__inv_16 | Y | A | 1 | A | 1624.050 | 1295.930 |
| sky130_fd_sc_hd__conb_1 | LO | - | - | - | 51984.280 | - |
| sky130_fd_sc_hd__macro_sparecell | LO | - | - | - | 51984.280 | - |

## Left out

Cells of the Liberty with an output that the survey cannot drive as the Liberty states them, or whose outputs no input state pulls down (listed in UNMET.md).

| cell | why |
|---|---|
| sky130_fd_sc_hd__dlygate4sd3_1 | ss_100C_3v00: the kit's model x0.x6:phighvt_model.46 of m.x0.x6.msky130_fd_pr__pfet_01v8_hvt fails ngspice's BSIM4v5.5.0 parameter check at ss, 100 C |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | its .subckt has ports A SLEEP KAPWR VGND VNB VPB VPWR, not its Liberty pins A SLEEP X and supplies |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_025C_3v30: no input state pulls an output down at 0.3 V; ss_100C_3v00: no input state pulls an output down at 0.3 V |
| sky130_fd_sc_hd__sdfbbn_1 | its .subckt has ports CLK_N D RESET_B SCD SCE SET_B VGND VNB VPB VPWR, not its Liberty pins CLK_N D RESET_B SCD SCE SET_B Q Q_N and supplies |
| sky130_fd_sc_hd__sdfbbn_2 | its .subckt has ports CLK_N D RESET_B SCD SCE SET_B VGND VNB VPB VPWR, not its Liberty pins CLK_N D RESET_B SCD SCE SET_B Q Q_N and supplies |
| sky130_fd_sc_hd__sdfbbp_1 | its .subckt has ports CLK D RESET_B SCD SCE SET_B VGND VNB VPB VPWR Q, not its Liberty pins CLK D RESET_B SCD SCE SET_B Q Q_N and supplies |
