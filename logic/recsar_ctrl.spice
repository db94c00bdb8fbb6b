* GENERATED FILE, DO NOT EDIT: written by `make logic` (yosys -c logic/synth.tcl, then python3 logic/gates2spice.py) from rtl/recsar_pkg.sv and rtl/recsar_ctrl.sv.
* recsar_ctrl: asynchronous SAR control (gate level, sky130_fd_sc_hd). Needs the kit's
* standard-cell subcircuits (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice).
* recsar_ctrl_aon on VDDAI (always on), recsar_ctrl_loop on VDDSW (gated), both on VSSA.

* recsar_ctrl_aon: 20 cells
.subckt recsar_ctrl_aon CLK EN SLEEP PD SAMP EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 AWAKE EOC_SW RAW_SW11 RAW_SW10 RAW_SW9 RAW_SW8 RAW_SW7 RAW_SW6 RAW_SW5 RAW_SW4 RAW_SW3 RAW_SW2 RAW_SW1 RAW_SW0 VDDAI VSSA
X_2_ VSSA VSSA VDDAI VDDAI _0_ nc__2__LO sky130_fd_sc_hd__conb_1
X_3_ PD VSSA VSSA VDDAI VDDAI _1_ sky130_fd_sc_hd__inv_1
X_4_ AWAKE VSSA VSSA VDDAI VDDAI SLEEP sky130_fd_sc_hd__inv_1
X_5_ CLK EN VSSA VSSA VDDAI VDDAI SAMP sky130_fd_sc_hd__and2_1
X_6_ CLK PD VSSA VSSA VDDAI VDDAI clks sky130_fd_sc_hd__or2_1
X_7_ clks _0_ EN VSSA VSSA VDDAI VDDAI AWAKE sky130_fd_sc_hd__dfrtn_1
X_8_ clks _0_ _1_ VSSA VSSA VDDAI VDDAI EN sky130_fd_sc_hd__dfrtp_1
Xg_iso_0__u_iso_raw RAW_SW0 SLEEP VSSA VSSA VDDAI VDDAI RAW0 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_10__u_iso_raw RAW_SW10 SLEEP VSSA VSSA VDDAI VDDAI RAW10 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_11__u_iso_raw RAW_SW11 SLEEP VSSA VSSA VDDAI VDDAI RAW11 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_1__u_iso_raw RAW_SW1 SLEEP VSSA VSSA VDDAI VDDAI RAW1 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_2__u_iso_raw RAW_SW2 SLEEP VSSA VSSA VDDAI VDDAI RAW2 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_3__u_iso_raw RAW_SW3 SLEEP VSSA VSSA VDDAI VDDAI RAW3 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_4__u_iso_raw RAW_SW4 SLEEP VSSA VSSA VDDAI VDDAI RAW4 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_5__u_iso_raw RAW_SW5 SLEEP VSSA VSSA VDDAI VDDAI RAW5 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_6__u_iso_raw RAW_SW6 SLEEP VSSA VSSA VDDAI VDDAI RAW6 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_7__u_iso_raw RAW_SW7 SLEEP VSSA VSSA VDDAI VDDAI RAW7 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_8__u_iso_raw RAW_SW8 SLEEP VSSA VSSA VDDAI VDDAI RAW8 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_9__u_iso_raw RAW_SW9 SLEEP VSSA VSSA VDDAI VDDAI RAW9 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xu_iso_eoc EOC_SW SLEEP VSSA VSSA VDDAI VDDAI EOC sky130_fd_sc_hd__lpflow_inputiso0p_1
* routed wire load of each net (logic/recsar_ctrl.wireloads, from the flow's extraction)
Cw_AWAKE AWAKE VSSA 2.412f
Cw_CLK CLK VSSA 1.654f
Cw_EN EN VSSA 1.122f
Cw_EOC EOC VSSA 1.554f
Cw_EOC_SW EOC_SW VSSA 0.385f
Cw_PD PD VSSA 0.922f
Cw_RAW0 RAW0 VSSA 1.726f
Cw_RAW1 RAW1 VSSA 0.426f
Cw_RAW10 RAW10 VSSA 0.766f
Cw_RAW11 RAW11 VSSA 0.857f
Cw_RAW2 RAW2 VSSA 0.314f
Cw_RAW3 RAW3 VSSA 0.793f
Cw_RAW4 RAW4 VSSA 0.652f
Cw_RAW5 RAW5 VSSA 0.881f
Cw_RAW6 RAW6 VSSA 0.458f
Cw_RAW7 RAW7 VSSA 0.349f
Cw_RAW8 RAW8 VSSA 0.620f
Cw_RAW9 RAW9 VSSA 0.831f
Cw_RAW_SW0 RAW_SW0 VSSA 0.238f
Cw_RAW_SW1 RAW_SW1 VSSA 0.770f
Cw_RAW_SW10 RAW_SW10 VSSA 0.458f
Cw_RAW_SW11 RAW_SW11 VSSA 0.486f
Cw_RAW_SW2 RAW_SW2 VSSA 0.885f
Cw_RAW_SW3 RAW_SW3 VSSA 0.472f
Cw_RAW_SW4 RAW_SW4 VSSA 0.413f
Cw_RAW_SW5 RAW_SW5 VSSA 0.500f
Cw_RAW_SW6 RAW_SW6 VSSA 0.419f
Cw_RAW_SW7 RAW_SW7 VSSA 0.416f
Cw_RAW_SW8 RAW_SW8 VSSA 0.827f
Cw_RAW_SW9 RAW_SW9 VSSA 0.430f
Cw_SAMP SAMP VSSA 0.950f
Cw_SLEEP SLEEP VSSA 19.134f
Cw__0_ _0_ VSSA 0.647f
Cw__1_ _1_ VSSA 0.914f
Cw_clks clks VSSA 0.857f
.ends recsar_ctrl_aon

* recsar_ctrl_loop: 93 cells
.subckt recsar_ctrl_loop CLK EN VALIDB OUTP OUTN RDY TIMEOUT CLKC CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0 EOC D11 VDDSW VSSA
X_17_ VSSA VSSA VDDSW VDDSW e_0 nc__17__LO sky130_fd_sc_hd__conb_1
X_18_ e_1 VSSA VSSA VDDSW VDDSW act_0 sky130_fd_sc_hd__inv_1
X_19_ pseen VSSA VSSA VDDSW VDDSW _12_ sky130_fd_sc_hd__inv_1
X_20_ D11 cn_11 VSSA VSSA VDDSW VDDSW db_11 sky130_fd_sc_hd__nor2_1
X_21_ TIMEOUT OUTP OUTN RDY VSSA VSSA VDDSW VDDSW _13_ sky130_fd_sc_hd__nor4b_1
X_22_ VALIDB db_11 _13_ VSSA VSSA VDDSW VDDSW arm sky130_fd_sc_hd__and3_1
X_23_ e_7 e_6 VSSA VSSA VDDSW VDDSW act_6 sky130_fd_sc_hd__nor2b_1
X_24_ EOC e_11 VSSA VSSA VDDSW VDDSW act_11 sky130_fd_sc_hd__nor2b_1
X_25_ CTLP5 CTLN5 VSSA VSSA VDDSW VDDSW db_5 sky130_fd_sc_hd__nor2_1
X_26_ e_6 e_5 VSSA VSSA VDDSW VDDSW act_5 sky130_fd_sc_hd__nor2b_1
X_27_ CTLP3 CTLN3 VSSA VSSA VDDSW VDDSW db_7 sky130_fd_sc_hd__nor2_1
X_28_ CTLP6 CTLN6 VSSA VSSA VDDSW VDDSW db_4 sky130_fd_sc_hd__nor2_1
X_29_ e_5 e_4 VSSA VSSA VDDSW VDDSW act_4 sky130_fd_sc_hd__nor2b_1
X_30_ CTLP0 CTLN0 VSSA VSSA VDDSW VDDSW db_10 sky130_fd_sc_hd__nor2_1
X_31_ CTLP7 CTLN7 VSSA VSSA VDDSW VDDSW db_3 sky130_fd_sc_hd__nor2_1
X_32_ e_4 e_3 VSSA VSSA VDDSW VDDSW act_3 sky130_fd_sc_hd__nor2b_1
X_33_ e_11 e_10 VSSA VSSA VDDSW VDDSW act_10 sky130_fd_sc_hd__nor2b_1
X_34_ CTLP8 CTLN8 VSSA VSSA VDDSW VDDSW db_2 sky130_fd_sc_hd__nor2_1
X_35_ e_3 e_2 VSSA VSSA VDDSW VDDSW act_2 sky130_fd_sc_hd__nor2b_1
X_36_ e_8 e_7 VSSA VSSA VDDSW VDDSW act_7 sky130_fd_sc_hd__nor2b_1
X_37_ CTLP2 CTLN2 VSSA VSSA VDDSW VDDSW db_8 sky130_fd_sc_hd__nor2_1
X_38_ CTLP9 CTLN9 VSSA VSSA VDDSW VDDSW db_1 sky130_fd_sc_hd__nor2_1
X_39_ act_0 e_2 VSSA VSSA VDDSW VDDSW act_1 sky130_fd_sc_hd__nor2_1
X_40_ CTLP1 CTLN1 VSSA VSSA VDDSW VDDSW db_9 sky130_fd_sc_hd__nor2_1
X_41_ CTLP10 CTLN10 VSSA VSSA VDDSW VDDSW db_0 sky130_fd_sc_hd__nor2_1
X_42_ e_10 e_9 VSSA VSSA VDDSW VDDSW act_9 sky130_fd_sc_hd__nor2b_1
X_43_ CLKC clkcd VSSA VSSA VDDSW VDDSW freeze sky130_fd_sc_hd__or2_1
X_44_ CTLP4 CTLN4 VSSA VSSA VDDSW VDDSW db_6 sky130_fd_sc_hd__nor2_1
X_45_ EOC db_11 db_5 e_6 VSSA VSSA VDDSW VDDSW _14_ sky130_fd_sc_hd__o22ai_1
X_46_ e_11 db_10 db_3 e_4 VSSA VSSA VDDSW VDDSW _15_ sky130_fd_sc_hd__o22ai_1
X_47_ e_3 db_2 db_8 e_9 VSSA VSSA VDDSW VDDSW _16_ sky130_fd_sc_hd__o22ai_1
X_48_ e_10 db_9 db_0 e_1 VSSA VSSA VDDSW VDDSW _0_ sky130_fd_sc_hd__o22ai_1
X_49_ e_5 db_4 db_6 e_7 VSSA VSSA VDDSW VDDSW _1_ sky130_fd_sc_hd__o22ai_1
X_50_ _15_ _16_ _0_ VSSA VSSA VDDSW VDDSW _2_ sky130_fd_sc_hd__nor3_1
X_51_ e_8 db_7 db_1 e_2 VSSA VSSA VDDSW VDDSW _3_ sky130_fd_sc_hd__o22ai_1
X_52_ _14_ _1_ _3_ VSSA VSSA VDDSW VDDSW _4_ sky130_fd_sc_hd__nor3_1
X_53_ _2_ _4_ RDY VSSA VSSA VDDSW VDDSW _5_ sky130_fd_sc_hd__a21oi_1
X_54_ _5_ rstbd VSSA VSSA VDDSW VDDSW clr_b sky130_fd_sc_hd__nor2b_1
X_55_ CLKC _2_ _4_ VSSA VSSA VDDSW VDDSW _6_ sky130_fd_sc_hd__nand3_1
X_56_ VALIDB OUTP VSSA VSSA VDDSW VDDSW _7_ sky130_fd_sc_hd__nor2_1
X_57_ _12_ tseen _7_ OUTN VSSA VSSA VDDSW VDDSW _8_ sky130_fd_sc_hd__a22oi_1
X_58_ _6_ _8_ VSSA VSSA VDDSW VDDSW tkn sky130_fd_sc_hd__nor2_1
X_59_ _12_ _6_ VSSA VSSA VDDSW VDDSW tkp sky130_fd_sc_hd__nor2_1
X_60_ VALIDB OUTN OUTP VSSA VSSA VDDSW VDDSW _9_ sky130_fd_sc_hd__nor3b_1
X_61_ TIMEOUT CLKC VSSA VSSA VDDSW VDDSW _10_ sky130_fd_sc_hd__nand2_1
X_62_ pseen _9_ _10_ VSSA VSSA VDDSW VDDSW tset sky130_fd_sc_hd__nor3_1
X_63_ CLKC _9_ VSSA VSSA VDDSW VDDSW _11_ sky130_fd_sc_hd__nand2_1
X_64_ tseen _11_ VSSA VSSA VDDSW VDDSW pset sky130_fd_sc_hd__nor2_1
X_65_ e_9 e_8 VSSA VSSA VDDSW VDDSW act_8 sky130_fd_sc_hd__nor2b_1
X_66_ CLK EN VSSA VSSA VDDSW VDDSW rstb_n sky130_fd_sc_hd__nor2b_1
Xg_dec_0__u_cn act_0 tkn CTLN10 rstb VSSA VSSA VDDSW VDDSW CTLN10 sky130_fd_sc_hd__a22o_1
Xg_dec_0__u_cp act_0 tkp CTLP10 rstb VSSA VSSA VDDSW VDDSW CTLP10 sky130_fd_sc_hd__a22o_1
Xg_dec_0__u_e db_0 freeze e_1 rstb VSSA VSSA VDDSW VDDSW e_1 sky130_fd_sc_hd__a2bb2o_1
Xg_dec_10__u_cn act_10 tkn CTLN0 rstb VSSA VSSA VDDSW VDDSW CTLN0 sky130_fd_sc_hd__a22o_1
Xg_dec_10__u_cp act_10 tkp CTLP0 rstb VSSA VSSA VDDSW VDDSW CTLP0 sky130_fd_sc_hd__a22o_1
Xg_dec_10__u_e db_10 freeze e_11 rstb VSSA VSSA VDDSW VDDSW e_11 sky130_fd_sc_hd__a2bb2o_1
Xg_dec_11__u_cn act_11 tkn cn_11 rstb VSSA VSSA VDDSW VDDSW cn_11 sky130_fd_sc_hd__a22o_1
Xg_dec_11__u_cp act_11 tkp D11 rstb VSSA VSSA VDDSW VDDSW D11 sky130_fd_sc_hd__a22o_1
Xg_dec_11__u_e db_11 freeze EOC rstb VSSA VSSA VDDSW VDDSW EOC sky130_fd_sc_hd__a2bb2o_1
Xg_dec_1__u_cn act_1 tkn CTLN9 rstb VSSA VSSA VDDSW VDDSW CTLN9 sky130_fd_sc_hd__a22o_1
Xg_dec_1__u_cp act_1 tkp CTLP9 rstb VSSA VSSA VDDSW VDDSW CTLP9 sky130_fd_sc_hd__a22o_1
Xg_dec_1__u_e db_1 freeze e_2 rstb VSSA VSSA VDDSW VDDSW e_2 sky130_fd_sc_hd__a2bb2o_1
Xg_dec_2__u_cn act_2 tkn CTLN8 rstb VSSA VSSA VDDSW VDDSW CTLN8 sky130_fd_sc_hd__a22o_1
Xg_dec_2__u_cp act_2 tkp CTLP8 rstb VSSA VSSA VDDSW VDDSW CTLP8 sky130_fd_sc_hd__a22o_1
Xg_dec_2__u_e db_2 freeze e_3 rstb VSSA VSSA VDDSW VDDSW e_3 sky130_fd_sc_hd__a2bb2o_1
Xg_dec_3__u_cn act_3 tkn CTLN7 rstb VSSA VSSA VDDSW VDDSW CTLN7 sky130_fd_sc_hd__a22o_1
Xg_dec_3__u_cp act_3 tkp CTLP7 rstb VSSA VSSA VDDSW VDDSW CTLP7 sky130_fd_sc_hd__a22o_1
Xg_dec_3__u_e db_3 freeze e_4 rstb VSSA VSSA VDDSW VDDSW e_4 sky130_fd_sc_hd__a2bb2o_1
Xg_dec_4__u_cn act_4 tkn CTLN6 rstb VSSA VSSA VDDSW VDDSW CTLN6 sky130_fd_sc_hd__a22o_1
Xg_dec_4__u_cp act_4 tkp CTLP6 rstb VSSA VSSA VDDSW VDDSW CTLP6 sky130_fd_sc_hd__a22o_1
Xg_dec_4__u_e db_4 freeze e_5 rstb VSSA VSSA VDDSW VDDSW e_5 sky130_fd_sc_hd__a2bb2o_1
Xg_dec_5__u_cn act_5 tkn CTLN5 rstb VSSA VSSA VDDSW VDDSW CTLN5 sky130_fd_sc_hd__a22o_1
Xg_dec_5__u_cp act_5 tkp CTLP5 rstb VSSA VSSA VDDSW VDDSW CTLP5 sky130_fd_sc_hd__a22o_1
Xg_dec_5__u_e db_5 freeze e_6 rstb VSSA VSSA VDDSW VDDSW e_6 sky130_fd_sc_hd__a2bb2o_1
Xg_dec_6__u_cn act_6 tkn CTLN4 rstb VSSA VSSA VDDSW VDDSW CTLN4 sky130_fd_sc_hd__a22o_1
Xg_dec_6__u_cp act_6 tkp CTLP4 rstb VSSA VSSA VDDSW VDDSW CTLP4 sky130_fd_sc_hd__a22o_1
Xg_dec_6__u_e db_6 freeze e_7 rstb VSSA VSSA VDDSW VDDSW e_7 sky130_fd_sc_hd__a2bb2o_1
Xg_dec_7__u_cn act_7 tkn CTLN3 rstb VSSA VSSA VDDSW VDDSW CTLN3 sky130_fd_sc_hd__a22o_1
Xg_dec_7__u_cp act_7 tkp CTLP3 rstb VSSA VSSA VDDSW VDDSW CTLP3 sky130_fd_sc_hd__a22o_1
Xg_dec_7__u_e db_7 freeze e_8 rstb VSSA VSSA VDDSW VDDSW e_8 sky130_fd_sc_hd__a2bb2o_1
Xg_dec_8__u_cn act_8 tkn CTLN2 rstb VSSA VSSA VDDSW VDDSW CTLN2 sky130_fd_sc_hd__a22o_1
Xg_dec_8__u_cp act_8 tkp CTLP2 rstb VSSA VSSA VDDSW VDDSW CTLP2 sky130_fd_sc_hd__a22o_1
Xg_dec_8__u_e db_8 freeze e_9 rstb VSSA VSSA VDDSW VDDSW e_9 sky130_fd_sc_hd__a2bb2o_1
Xg_dec_9__u_cn act_9 tkn CTLN1 rstb VSSA VSSA VDDSW VDDSW CTLN1 sky130_fd_sc_hd__a22o_1
Xg_dec_9__u_cp act_9 tkp CTLP1 rstb VSSA VSSA VDDSW VDDSW CTLP1 sky130_fd_sc_hd__a22o_1
Xg_dec_9__u_e db_9 freeze e_10 rstb VSSA VSSA VDDSW VDDSW e_10 sky130_fd_sc_hd__a2bb2o_1
Xu_clkc e_0 arm clr_b VSSA VSSA VDDSW VDDSW clkc_q sky130_fd_sc_hd__dlrtp_1
Xu_clkcb clkc_q VSSA VSSA VDDSW VDDSW CLKC sky130_fd_sc_hd__buf_4
Xu_clkcd CLKC VSSA VSSA VDDSW VDDSW clkcd sky130_fd_sc_hd__dlymetal6s6s_1
Xu_pseen pset pset pseen CLKC VSSA VSSA VDDSW VDDSW pseen sky130_fd_sc_hd__a22o_1
Xu_rstb rstb_n VSSA VSSA VDDSW VDDSW rstb sky130_fd_sc_hd__buf_4
Xu_rstbd rstb VSSA VSSA VDDSW VDDSW rstbd sky130_fd_sc_hd__dlymetal6s6s_1
Xu_tseen tset tset tseen CLKC VSSA VSSA VDDSW VDDSW tseen sky130_fd_sc_hd__a22o_1
* routed wire load of each net (logic/recsar_ctrl.wireloads, from the flow's extraction)
Cw_CLK CLK VSSA 0.827f
Cw_CLKC CLKC VSSA 5.470f
Cw_CTLN0 CTLN0 VSSA 2.851f
Cw_CTLN1 CTLN1 VSSA 3.040f
Cw_CTLN10 CTLN10 VSSA 1.863f
Cw_CTLN2 CTLN2 VSSA 2.406f
Cw_CTLN3 CTLN3 VSSA 2.091f
Cw_CTLN4 CTLN4 VSSA 1.779f
Cw_CTLN5 CTLN5 VSSA 1.608f
Cw_CTLN6 CTLN6 VSSA 1.708f
Cw_CTLN7 CTLN7 VSSA 4.262f
Cw_CTLN8 CTLN8 VSSA 2.376f
Cw_CTLN9 CTLN9 VSSA 1.402f
Cw_CTLP0 CTLP0 VSSA 2.311f
Cw_CTLP1 CTLP1 VSSA 2.654f
Cw_CTLP10 CTLP10 VSSA 1.459f
Cw_CTLP2 CTLP2 VSSA 1.415f
Cw_CTLP3 CTLP3 VSSA 1.240f
Cw_CTLP4 CTLP4 VSSA 1.500f
Cw_CTLP5 CTLP5 VSSA 1.257f
Cw_CTLP6 CTLP6 VSSA 1.247f
Cw_CTLP7 CTLP7 VSSA 2.481f
Cw_CTLP8 CTLP8 VSSA 1.289f
Cw_CTLP9 CTLP9 VSSA 1.375f
Cw_D11 D11 VSSA 0.713f
Cw_EN EN VSSA 0.374f
Cw_EOC EOC VSSA 1.539f
Cw_OUTN OUTN VSSA 2.508f
Cw_OUTP OUTP VSSA 1.704f
Cw_RDY RDY VSSA 2.592f
Cw_TIMEOUT TIMEOUT VSSA 1.151f
Cw_VALIDB VALIDB VSSA 2.287f
Cw__0_ _0_ VSSA 1.151f
Cw__10_ _10_ VSSA 0.768f
Cw__11_ _11_ VSSA 0.469f
Cw__12_ _12_ VSSA 1.475f
Cw__13_ _13_ VSSA 1.011f
Cw__14_ _14_ VSSA 0.331f
Cw__15_ _15_ VSSA 1.031f
Cw__16_ _16_ VSSA 1.018f
Cw__1_ _1_ VSSA 2.254f
Cw__2_ _2_ VSSA 4.976f
Cw__3_ _3_ VSSA 2.454f
Cw__4_ _4_ VSSA 4.161f
Cw__5_ _5_ VSSA 0.326f
Cw__6_ _6_ VSSA 0.442f
Cw__7_ _7_ VSSA 0.327f
Cw__8_ _8_ VSSA 0.784f
Cw__9_ _9_ VSSA 0.707f
Cw_act_0 act_0 VSSA 2.806f
Cw_act_1 act_1 VSSA 1.295f
Cw_act_10 act_10 VSSA 1.573f
Cw_act_11 act_11 VSSA 0.839f
Cw_act_2 act_2 VSSA 1.645f
Cw_act_3 act_3 VSSA 0.938f
Cw_act_4 act_4 VSSA 1.482f
Cw_act_5 act_5 VSSA 0.979f
Cw_act_6 act_6 VSSA 1.242f
Cw_act_7 act_7 VSSA 0.923f
Cw_act_8 act_8 VSSA 1.284f
Cw_act_9 act_9 VSSA 1.637f
Cw_arm arm VSSA 1.312f
Cw_clkc_q clkc_q VSSA 0.329f
Cw_clkcd clkcd VSSA 0.112f
Cw_clr_b clr_b VSSA 1.245f
Cw_cn_11 cn_11 VSSA 0.546f
Cw_db_0 db_0 VSSA 1.356f
Cw_db_1 db_1 VSSA 0.835f
Cw_db_10 db_10 VSSA 1.843f
Cw_db_11 db_11 VSSA 3.886f
Cw_db_2 db_2 VSSA 1.560f
Cw_db_3 db_3 VSSA 1.060f
Cw_db_4 db_4 VSSA 1.029f
Cw_db_5 db_5 VSSA 1.013f
Cw_db_6 db_6 VSSA 2.193f
Cw_db_7 db_7 VSSA 1.821f
Cw_db_8 db_8 VSSA 1.389f
Cw_db_9 db_9 VSSA 0.958f
Cw_e_0 e_0 VSSA 0.417f
Cw_e_1 e_1 VSSA 1.507f
Cw_e_10 e_10 VSSA 1.939f
Cw_e_11 e_11 VSSA 2.022f
Cw_e_2 e_2 VSSA 2.132f
Cw_e_3 e_3 VSSA 2.432f
Cw_e_4 e_4 VSSA 3.440f
Cw_e_5 e_5 VSSA 1.788f
Cw_e_6 e_6 VSSA 4.072f
Cw_e_7 e_7 VSSA 3.240f
Cw_e_8 e_8 VSSA 3.362f
Cw_e_9 e_9 VSSA 2.143f
Cw_freeze freeze VSSA 15.965f
Cw_pseen pseen VSSA 1.638f
Cw_pset pset VSSA 0.432f
Cw_rstb rstb VSSA 27.747f
Cw_rstb_n rstb_n VSSA 0.448f
Cw_rstbd rstbd VSSA 0.126f
Cw_tkn tkn VSSA 20.574f
Cw_tkp tkp VSSA 21.661f
Cw_tseen tseen VSSA 1.531f
Cw_tset tset VSSA 0.449f
.ends recsar_ctrl_loop

* top: 113 cells in all
.subckt recsar_ctrl CLK PD VALIDB OUTP OUTN RDY TIMEOUT SAMP CLKC CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0 EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 SLEEP AWAKE VDDAI VDDSW VSSA
Xu_aon CLK en SLEEP PD SAMP EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 AWAKE eoc_sw CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 d11_sw VDDAI VSSA recsar_ctrl_aon
Xu_loop CLK en VALIDB OUTP OUTN RDY TIMEOUT CLKC CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0 eoc_sw d11_sw VDDSW VSSA recsar_ctrl_loop
.ends recsar_ctrl
