* GENERATED FILE, DO NOT EDIT: written by `make logic` (yosys -c logic/synth.tcl, then python3 logic/gates2spice.py) from rtl/recsar_pkg.sv and rtl/recsar_ctrl.sv.
* recsar_ctrl: asynchronous SAR control (gate level, sky130_fd_sc_hd). Needs the kit's
* standard-cell subcircuits (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice).
* recsar_ctrl_aon on VDDAI (always on), recsar_ctrl_loop on VDDSW (gated), both on VSSA.

* recsar_ctrl_aon: 18 cells
.subckt recsar_ctrl_aon CLK EN PD SAMP EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 EOC_SW RAW_SW11 RAW_SW10 RAW_SW9 RAW_SW8 RAW_SW7 RAW_SW6 RAW_SW5 RAW_SW4 RAW_SW3 RAW_SW2 RAW_SW1 RAW_SW0 VDDAI VSSA
X_2_ VSSA VSSA VDDAI VDDAI _0_ nc__2__LO sky130_fd_sc_hd__conb_1
X_3_ EN VSSA VSSA VDDAI VDDAI sleep sky130_fd_sc_hd__inv_1
X_4_ PD VSSA VSSA VDDAI VDDAI _1_ sky130_fd_sc_hd__inv_1
X_5_ EN CLK VSSA VSSA VDDAI VDDAI SAMP sky130_fd_sc_hd__and2_1
X_6_ CLK _0_ _1_ VSSA VSSA VDDAI VDDAI EN sky130_fd_sc_hd__dfrtp_1
Xg_iso_0__u_iso_raw RAW_SW0 sleep VSSA VSSA VDDAI VDDAI RAW0 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_10__u_iso_raw RAW_SW10 sleep VSSA VSSA VDDAI VDDAI RAW10 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_11__u_iso_raw RAW_SW11 sleep VSSA VSSA VDDAI VDDAI RAW11 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_1__u_iso_raw RAW_SW1 sleep VSSA VSSA VDDAI VDDAI RAW1 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_2__u_iso_raw RAW_SW2 sleep VSSA VSSA VDDAI VDDAI RAW2 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_3__u_iso_raw RAW_SW3 sleep VSSA VSSA VDDAI VDDAI RAW3 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_4__u_iso_raw RAW_SW4 sleep VSSA VSSA VDDAI VDDAI RAW4 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_5__u_iso_raw RAW_SW5 sleep VSSA VSSA VDDAI VDDAI RAW5 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_6__u_iso_raw RAW_SW6 sleep VSSA VSSA VDDAI VDDAI RAW6 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_7__u_iso_raw RAW_SW7 sleep VSSA VSSA VDDAI VDDAI RAW7 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_8__u_iso_raw RAW_SW8 sleep VSSA VSSA VDDAI VDDAI RAW8 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_9__u_iso_raw RAW_SW9 sleep VSSA VSSA VDDAI VDDAI RAW9 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xu_iso_eoc EOC_SW sleep VSSA VSSA VDDAI VDDAI EOC sky130_fd_sc_hd__lpflow_inputiso0p_1
.ends recsar_ctrl_aon

* recsar_ctrl_loop: 98 cells
.subckt recsar_ctrl_loop CLK EN VALIDB OUTP RDY TIMEOUT CLKC CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0 EOC D11 VDDSW VSSA
X_10_ dly_4 ptr_4 _2_ VSSA VSSA VDDSW VDDSW g_dec_4__ckt sky130_fd_sc_hd__and3_1
X_11_ TIMEOUT VALIDB CLKC VSSA VSSA VDDSW VDDSW _3_ sky130_fd_sc_hd__nor3b_1
X_12_ ptr_4 _3_ VSSA VSSA VDDSW VDDSW g_dec_4__ckp sky130_fd_sc_hd__and2_1
X_13_ n_5 t_5 VSSA VSSA VDDSW VDDSW CTLN5 sky130_fd_sc_hd__nand2b_1
X_14_ n_3 t_3 VSSA VSSA VDDSW VDDSW CTLN7 sky130_fd_sc_hd__nand2b_1
X_15_ n_4 t_4 VSSA VSSA VDDSW VDDSW CTLN6 sky130_fd_sc_hd__nand2b_1
X_16_ n_8 t_8 VSSA VSSA VDDSW VDDSW CTLN2 sky130_fd_sc_hd__nand2b_1
X_17_ ptr_5 _3_ VSSA VSSA VDDSW VDDSW g_dec_5__ckp sky130_fd_sc_hd__and2_1
X_18_ dly_4 ptr_9 _2_ VSSA VSSA VDDSW VDDSW g_dec_9__ckt sky130_fd_sc_hd__and3_1
X_19_ dly_4 ptr_3 _2_ VSSA VSSA VDDSW VDDSW g_dec_3__ckt sky130_fd_sc_hd__and3_1
X_20_ ptr_3 _3_ VSSA VSSA VDDSW VDDSW g_dec_3__ckp sky130_fd_sc_hd__and2_1
X_21_ dly_4 ptr_8 _2_ VSSA VSSA VDDSW VDDSW g_dec_8__ckt sky130_fd_sc_hd__and3_1
X_22_ n_2 t_2 VSSA VSSA VDDSW VDDSW CTLN8 sky130_fd_sc_hd__nand2b_1
X_23_ ptr_8 _3_ VSSA VSSA VDDSW VDDSW g_dec_8__ckp sky130_fd_sc_hd__and2_1
X_24_ n_10 t_10 VSSA VSSA VDDSW VDDSW CTLN0 sky130_fd_sc_hd__nand2b_1
X_25_ dly_4 ptr_2 _2_ VSSA VSSA VDDSW VDDSW g_dec_2__ckt sky130_fd_sc_hd__and3_1
X_26_ n_7 t_7 VSSA VSSA VDDSW VDDSW CTLN3 sky130_fd_sc_hd__nand2b_1
X_27_ ptr_2 _3_ VSSA VSSA VDDSW VDDSW g_dec_2__ckp sky130_fd_sc_hd__and2_1
X_28_ n_1 t_1 VSSA VSSA VDDSW VDDSW CTLN9 sky130_fd_sc_hd__nand2b_1
X_29_ ptr_6 _3_ VSSA VSSA VDDSW VDDSW g_dec_6__ckp sky130_fd_sc_hd__and2_1
X_30_ _2_ last RDY VSSA VSSA VDDSW VDDSW arm sky130_fd_sc_hd__nor3b_1
X_31_ ptr_11 _3_ VSSA VSSA VDDSW VDDSW g_dec_11__ckp sky130_fd_sc_hd__and2_1
X_32_ dly_4 ptr_1 _2_ VSSA VSSA VDDSW VDDSW g_dec_1__ckt sky130_fd_sc_hd__and3_1
X_33_ ptr_1 _3_ VSSA VSSA VDDSW VDDSW g_dec_1__ckp sky130_fd_sc_hd__and2_1
X_34_ n_0 t_0 VSSA VSSA VDDSW VDDSW CTLN10 sky130_fd_sc_hd__nand2b_1
X_35_ ptr_9 _3_ VSSA VSSA VDDSW VDDSW g_dec_9__ckp sky130_fd_sc_hd__and2_1
X_36_ CLK EN VSSA VSSA VDDSW VDDSW rstb sky130_fd_sc_hd__nor2b_1
X_37_ dly_4 _2_ rstb VSSA VSSA VDDSW VDDSW clr_b sky130_fd_sc_hd__a21boi_1
X_38_ n_9 t_9 VSSA VSSA VDDSW VDDSW CTLN1 sky130_fd_sc_hd__nand2b_1
X_39_ dly_4 ptr_0 _2_ VSSA VSSA VDDSW VDDSW g_dec_0__ckt sky130_fd_sc_hd__and3_1
X_40_ ptr_0 _3_ VSSA VSSA VDDSW VDDSW g_dec_0__ckp sky130_fd_sc_hd__and2_1
X_41_ ptr_10 _3_ VSSA VSSA VDDSW VDDSW g_dec_10__ckp sky130_fd_sc_hd__and2_1
X_42_ dly_4 ptr_6 _2_ VSSA VSSA VDDSW VDDSW g_dec_6__ckt sky130_fd_sc_hd__and3_1
X_43_ dly_4 ptr_7 _2_ VSSA VSSA VDDSW VDDSW g_dec_7__ckt sky130_fd_sc_hd__and3_1
X_44_ CLKC _2_ VSSA VSSA VDDSW VDDSW dec_arm sky130_fd_sc_hd__and2_1
X_45_ dly_4 ptr_5 _2_ VSSA VSSA VDDSW VDDSW g_dec_5__ckt sky130_fd_sc_hd__and3_1
X_46_ ptr_7 _3_ VSSA VSSA VDDSW VDDSW g_dec_7__ckp sky130_fd_sc_hd__and2_1
X_47_ dly_4 ptr_11 _2_ VSSA VSSA VDDSW VDDSW g_dec_11__ckt sky130_fd_sc_hd__and3_1
X_48_ dly_4 ptr_10 _2_ VSSA VSSA VDDSW VDDSW g_dec_10__ckt sky130_fd_sc_hd__and3_1
X_49_ n_6 t_6 VSSA VSSA VDDSW VDDSW CTLN4 sky130_fd_sc_hd__nand2b_1
X_50_ g_dec_6__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_6 sky130_fd_sc_hd__dfrtp_1
X_51_ quiet ptr_3 rstb VSSA VSSA VDDSW VDDSW ptr_4 sky130_fd_sc_hd__dfrtp_1
X_52_ g_dec_10__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP0 sky130_fd_sc_hd__dfrtp_1
X_53_ g_dec_1__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP9 sky130_fd_sc_hd__dfrtp_1
X_54_ g_dec_7__ckt CTLP3 rstb VSSA VSSA VDDSW VDDSW t_7 sky130_fd_sc_hd__dfstp_1
X_55_ g_dec_8__ckt CTLP2 rstb VSSA VSSA VDDSW VDDSW t_8 sky130_fd_sc_hd__dfstp_1
X_56_ quiet ptr_2 rstb VSSA VSSA VDDSW VDDSW ptr_3 sky130_fd_sc_hd__dfrtp_1
X_57_ g_dec_7__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_7 sky130_fd_sc_hd__dfrtp_1
X_58_ quiet ptr_1 rstb VSSA VSSA VDDSW VDDSW ptr_2 sky130_fd_sc_hd__dfrtp_1
X_59_ quiet ptr_0 rstb VSSA VSSA VDDSW VDDSW ptr_1 sky130_fd_sc_hd__dfrtp_1
X_5_ VSSA VSSA VDDSW VDDSW _0_ nc__5__LO sky130_fd_sc_hd__conb_1
X_60_ quiet _1_ rstb VSSA VSSA VDDSW VDDSW ptr_0 sky130_fd_sc_hd__dfstp_1
X_61_ g_dec_0__ckt CTLP10 rstb VSSA VSSA VDDSW VDDSW t_0 sky130_fd_sc_hd__dfstp_1
X_62_ g_dec_9__ckt CTLP1 rstb VSSA VSSA VDDSW VDDSW t_9 sky130_fd_sc_hd__dfstp_1
X_63_ g_dec_5__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP5 sky130_fd_sc_hd__dfrtp_1
X_64_ g_dec_10__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_10 sky130_fd_sc_hd__dfrtp_1
X_65_ g_dec_0__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_0 sky130_fd_sc_hd__dfrtp_1
X_66_ quiet ptr_10 rstb VSSA VSSA VDDSW VDDSW ptr_11 sky130_fd_sc_hd__dfrtp_1
X_67_ g_dec_8__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP2 sky130_fd_sc_hd__dfrtp_1
X_68_ g_dec_4__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP6 sky130_fd_sc_hd__dfrtp_1
X_69_ g_dec_6__ckt CTLP4 rstb VSSA VSSA VDDSW VDDSW t_6 sky130_fd_sc_hd__dfstp_1
X_6_ VSSA VSSA VDDSW VDDSW nc__6__HI _1_ sky130_fd_sc_hd__conb_1
X_70_ g_dec_2__ckt CTLP8 rstb VSSA VSSA VDDSW VDDSW t_2 sky130_fd_sc_hd__dfstp_1
X_71_ g_dec_0__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP10 sky130_fd_sc_hd__dfrtp_1
X_72_ g_dec_10__ckt CTLP0 rstb VSSA VSSA VDDSW VDDSW t_10 sky130_fd_sc_hd__dfstp_1
X_73_ g_dec_5__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_5 sky130_fd_sc_hd__dfrtp_1
X_74_ g_dec_11__ckt _0_ rstb VSSA VSSA VDDSW VDDSW last sky130_fd_sc_hd__dfrtp_1
X_75_ g_dec_7__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP3 sky130_fd_sc_hd__dfrtp_1
X_76_ g_dec_6__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP4 sky130_fd_sc_hd__dfrtp_1
X_77_ quiet ptr_11 rstb VSSA VSSA VDDSW VDDSW EOC sky130_fd_sc_hd__dfrtp_1
X_78_ g_dec_2__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_2 sky130_fd_sc_hd__dfrtp_1
X_79_ g_dec_8__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_8 sky130_fd_sc_hd__dfrtp_1
X_7_ OUTP VSSA VSSA VDDSW VDDSW _4_ sky130_fd_sc_hd__inv_1
X_80_ g_dec_9__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP1 sky130_fd_sc_hd__dfrtp_1
X_81_ g_dec_5__ckt CTLP5 rstb VSSA VSSA VDDSW VDDSW t_5 sky130_fd_sc_hd__dfstp_1
X_82_ quiet ptr_9 rstb VSSA VSSA VDDSW VDDSW ptr_10 sky130_fd_sc_hd__dfrtp_1
X_83_ g_dec_2__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP8 sky130_fd_sc_hd__dfrtp_1
X_84_ g_dec_9__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_9 sky130_fd_sc_hd__dfrtp_1
X_85_ quiet ptr_8 rstb VSSA VSSA VDDSW VDDSW ptr_9 sky130_fd_sc_hd__dfrtp_1
X_86_ quiet ptr_7 rstb VSSA VSSA VDDSW VDDSW ptr_8 sky130_fd_sc_hd__dfrtp_1
X_87_ g_dec_1__ckt CTLP9 rstb VSSA VSSA VDDSW VDDSW t_1 sky130_fd_sc_hd__dfstp_1
X_88_ quiet ptr_6 rstb VSSA VSSA VDDSW VDDSW ptr_7 sky130_fd_sc_hd__dfrtp_1
X_89_ g_dec_3__ckt CTLP7 rstb VSSA VSSA VDDSW VDDSW t_3 sky130_fd_sc_hd__dfstp_1
X_8_ TIMEOUT VALIDB VSSA VSSA VDDSW VDDSW _2_ sky130_fd_sc_hd__nand2b_1
X_90_ g_dec_11__ckp OUTP rstb VSSA VSSA VDDSW VDDSW D11 sky130_fd_sc_hd__dfrtp_1
X_91_ g_dec_3__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_3 sky130_fd_sc_hd__dfrtp_1
X_92_ quiet ptr_5 rstb VSSA VSSA VDDSW VDDSW ptr_6 sky130_fd_sc_hd__dfrtp_1
X_93_ g_dec_4__ckt CTLP6 rstb VSSA VSSA VDDSW VDDSW t_4 sky130_fd_sc_hd__dfstp_1
X_94_ g_dec_3__ckp OUTP rstb VSSA VSSA VDDSW VDDSW CTLP7 sky130_fd_sc_hd__dfrtp_1
X_95_ g_dec_4__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_4 sky130_fd_sc_hd__dfrtp_1
X_96_ quiet ptr_4 rstb VSSA VSSA VDDSW VDDSW ptr_5 sky130_fd_sc_hd__dfrtp_1
X_97_ g_dec_1__ckp _4_ rstb VSSA VSSA VDDSW VDDSW n_1 sky130_fd_sc_hd__dfrtp_1
X_9_ _2_ VSSA VSSA VDDSW VDDSW quiet sky130_fd_sc_hd__inv_1
Xg_dly_0__u_dly dec_arm VSSA VSSA VDDSW VDDSW dly_1 sky130_fd_sc_hd__dlymetal6s6s_1
Xg_dly_1__u_dly dly_1 VSSA VSSA VDDSW VDDSW dly_2 sky130_fd_sc_hd__dlymetal6s6s_1
Xg_dly_2__u_dly dly_2 VSSA VSSA VDDSW VDDSW dly_3 sky130_fd_sc_hd__dlymetal6s6s_1
Xg_dly_3__u_dly dly_3 VSSA VSSA VDDSW VDDSW dly_4 sky130_fd_sc_hd__dlymetal6s6s_1
Xu_clkc _0_ arm clr_b VSSA VSSA VDDSW VDDSW CLKC sky130_fd_sc_hd__dlrtp_1
.ends recsar_ctrl_loop

* top: 116 cells in all
.subckt recsar_ctrl CLK PD VALIDB OUTP RDY TIMEOUT SAMP CLKC CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0 EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 VDDAI VDDSW VSSA
Xu_aon CLK en PD SAMP EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 eoc_sw CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 d11_sw VDDAI VSSA recsar_ctrl_aon
Xu_loop CLK en VALIDB OUTP RDY TIMEOUT CLKC CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0 CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0 eoc_sw d11_sw VDDSW VSSA recsar_ctrl_loop
.ends recsar_ctrl
