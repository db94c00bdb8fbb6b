* GENERATED FILE, DO NOT EDIT: written by `make logic` (TOP=recsar_enc yosys -c logic/synth.tcl, then python3 logic/gates2spice.py) from rtl/recsar_pkg.sv and rtl/recsar_enc.sv.
* recsar_enc: output encoder (gate level, sky130_fd_sc_hd). Needs the kit's
* standard-cell subcircuits (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice).
* recsar_enc_aon on VDDAI (always on), recsar_enc_core on VDDSW (gated), both on VSSA.

* recsar_enc_aon: 10 cells
.subckt recsar_enc_aon SLEEP DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DOUT_SW9 DOUT_SW8 DOUT_SW7 DOUT_SW6 DOUT_SW5 DOUT_SW4 DOUT_SW3 DOUT_SW2 DOUT_SW1 DOUT_SW0 VDDAI VSSA
Xg_iso_0__u_iso_dout DOUT_SW0 SLEEP VSSA VSSA VDDAI VDDAI DOUT0 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_1__u_iso_dout DOUT_SW1 SLEEP VSSA VSSA VDDAI VDDAI DOUT1 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_2__u_iso_dout DOUT_SW2 SLEEP VSSA VSSA VDDAI VDDAI DOUT2 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_3__u_iso_dout DOUT_SW3 SLEEP VSSA VSSA VDDAI VDDAI DOUT3 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_4__u_iso_dout DOUT_SW4 SLEEP VSSA VSSA VDDAI VDDAI DOUT4 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_5__u_iso_dout DOUT_SW5 SLEEP VSSA VSSA VDDAI VDDAI DOUT5 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_6__u_iso_dout DOUT_SW6 SLEEP VSSA VSSA VDDAI VDDAI DOUT6 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_7__u_iso_dout DOUT_SW7 SLEEP VSSA VSSA VDDAI VDDAI DOUT7 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_8__u_iso_dout DOUT_SW8 SLEEP VSSA VSSA VDDAI VDDAI DOUT8 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xg_iso_9__u_iso_dout DOUT_SW9 SLEEP VSSA VSSA VDDAI VDDAI DOUT9 sky130_fd_sc_hd__lpflow_inputiso0p_1
* routed wire load of each net (logic/recsar_enc.wireloads, from the flow's extraction)
Cw_DOUT0 DOUT0 VSSA 0.627f
Cw_DOUT1 DOUT1 VSSA 0.718f
Cw_DOUT2 DOUT2 VSSA 0.263f
Cw_DOUT3 DOUT3 VSSA 0.246f
Cw_DOUT4 DOUT4 VSSA 0.192f
Cw_DOUT5 DOUT5 VSSA 0.193f
Cw_DOUT6 DOUT6 VSSA 0.931f
Cw_DOUT7 DOUT7 VSSA 0.989f
Cw_DOUT8 DOUT8 VSSA 0.786f
Cw_DOUT9 DOUT9 VSSA 0.249f
Cw_DOUT_SW0 DOUT_SW0 VSSA 0.137f
Cw_DOUT_SW1 DOUT_SW1 VSSA 0.172f
Cw_DOUT_SW2 DOUT_SW2 VSSA 0.150f
Cw_DOUT_SW3 DOUT_SW3 VSSA 0.115f
Cw_DOUT_SW4 DOUT_SW4 VSSA 0.137f
Cw_DOUT_SW5 DOUT_SW5 VSSA 0.220f
Cw_DOUT_SW6 DOUT_SW6 VSSA 0.243f
Cw_DOUT_SW7 DOUT_SW7 VSSA 0.268f
Cw_DOUT_SW8 DOUT_SW8 VSSA 0.374f
Cw_DOUT_SW9 DOUT_SW9 VSSA 0.314f
Cw_SLEEP SLEEP VSSA 8.031f
.ends recsar_enc_aon

* recsar_enc_core: 298 cells
.subckt recsar_enc_core CLK AWAKE EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDDSW VSSA
X_266_ raw_q_2 VSSA VSSA VDDSW VDDSW _243_ sky130_fd_sc_hd__inv_1
X_267_ raw_q_3 VSSA VSSA VDDSW VDDSW _242_ sky130_fd_sc_hd__inv_1
X_268_ raw_q_10 VSSA VSSA VDDSW VDDSW _241_ sky130_fd_sc_hd__inv_1
X_269_ raw_q_1 VSSA VSSA VDDSW VDDSW _240_ sky130_fd_sc_hd__inv_1
X_270_ raw_q_6 raw_q_11 VSSA VSSA VDDSW VDDSW _239_ sky130_fd_sc_hd__nand2_1
X_271_ raw_q_6 raw_q_11 VSSA VSSA VDDSW VDDSW _238_ sky130_fd_sc_hd__nor2_1
X_272_ raw_q_6 raw_q_11 VSSA VSSA VDDSW VDDSW _237_ sky130_fd_sc_hd__xor2_1
X_273_ raw_q_5 _238_ _239_ VSSA VSSA VDDSW VDDSW _236_ sky130_fd_sc_hd__o21ai_1
X_274_ raw_q_7 raw_q_4 VSSA VSSA VDDSW VDDSW _235_ sky130_fd_sc_hd__nand2b_1
X_275_ raw_q_4 raw_q_7 VSSA VSSA VDDSW VDDSW _234_ sky130_fd_sc_hd__xor2_1
X_276_ _243_ _234_ VSSA VSSA VDDSW VDDSW _233_ sky130_fd_sc_hd__xnor2_1
X_277_ _236_ _233_ VSSA VSSA VDDSW VDDSW _232_ sky130_fd_sc_hd__nand2_1
X_278_ raw_q_4 raw_q_7 VSSA VSSA VDDSW VDDSW _231_ sky130_fd_sc_hd__nor2_1
X_279_ raw_q_2 _234_ _231_ VSSA VSSA VDDSW VDDSW _230_ sky130_fd_sc_hd__a21oi_1
X_280_ raw_q_5 _237_ VSSA VSSA VDDSW VDDSW _229_ sky130_fd_sc_hd__xnor2_1
X_281_ _230_ _229_ VSSA VSSA VDDSW VDDSW _228_ sky130_fd_sc_hd__xor2_1
X_282_ raw_q_3 _228_ VSSA VSSA VDDSW VDDSW _227_ sky130_fd_sc_hd__xnor2_1
X_283_ _232_ _227_ VSSA VSSA VDDSW VDDSW _226_ sky130_fd_sc_hd__nor2_1
X_284_ _242_ _230_ _229_ VSSA VSSA VDDSW VDDSW _225_ sky130_fd_sc_hd__maj3_1
X_285_ raw_q_11 raw_q_5 VSSA VSSA VDDSW VDDSW _224_ sky130_fd_sc_hd__nand2_1
X_286_ raw_q_11 raw_q_5 VSSA VSSA VDDSW VDDSW _223_ sky130_fd_sc_hd__nor2_1
X_287_ raw_q_6 _224_ _223_ VSSA VSSA VDDSW VDDSW _222_ sky130_fd_sc_hd__a21oi_1
X_288_ raw_q_7 raw_q_9 VSSA VSSA VDDSW VDDSW _221_ sky130_fd_sc_hd__xor2_1
X_289_ raw_q_8 _221_ VSSA VSSA VDDSW VDDSW _220_ sky130_fd_sc_hd__xnor2_1
X_290_ _222_ _220_ VSSA VSSA VDDSW VDDSW _219_ sky130_fd_sc_hd__nor2_1
X_291_ _222_ _220_ VSSA VSSA VDDSW VDDSW _218_ sky130_fd_sc_hd__xor2_1
X_292_ raw_q_4 _218_ VSSA VSSA VDDSW VDDSW _217_ sky130_fd_sc_hd__xnor2_1
X_293_ _225_ _217_ VSSA VSSA VDDSW VDDSW _216_ sky130_fd_sc_hd__nor2_1
X_294_ _225_ _217_ VSSA VSSA VDDSW VDDSW _215_ sky130_fd_sc_hd__xor2_1
X_295_ _226_ _215_ VSSA VSSA VDDSW VDDSW _214_ sky130_fd_sc_hd__nand2_1
X_296_ raw_q_4 _218_ _219_ VSSA VSSA VDDSW VDDSW _213_ sky130_fd_sc_hd__a21oi_1
X_297_ raw_q_6 raw_q_5 VSSA VSSA VDDSW VDDSW _212_ sky130_fd_sc_hd__nand2_1
X_298_ raw_q_6 raw_q_5 VSSA VSSA VDDSW VDDSW _211_ sky130_fd_sc_hd__or2_1
X_299_ _212_ _211_ VSSA VSSA VDDSW VDDSW _210_ sky130_fd_sc_hd__nand2_1
X_300_ raw_q_7 raw_q_8 raw_q_9 VSSA VSSA VDDSW VDDSW _209_ sky130_fd_sc_hd__maj3_1
X_301_ _210_ _209_ VSSA VSSA VDDSW VDDSW _208_ sky130_fd_sc_hd__nand2_1
X_302_ _210_ _209_ VSSA VSSA VDDSW VDDSW _207_ sky130_fd_sc_hd__xor2_1
X_303_ _213_ _207_ VSSA VSSA VDDSW VDDSW _206_ sky130_fd_sc_hd__nand2b_1
X_304_ _213_ _207_ VSSA VSSA VDDSW VDDSW _205_ sky130_fd_sc_hd__xnor2_1
X_305_ _216_ _205_ VSSA VSSA VDDSW VDDSW _204_ sky130_fd_sc_hd__nand2_1
X_306_ _216_ _205_ VSSA VSSA VDDSW VDDSW _203_ sky130_fd_sc_hd__xnor2_1
X_307_ raw_q_8 raw_q_10 VSSA VSSA VDDSW VDDSW _202_ sky130_fd_sc_hd__nand2b_1
X_308_ _229_ _202_ VSSA VSSA VDDSW VDDSW _201_ sky130_fd_sc_hd__xnor2_1
X_309_ _242_ raw_q_1 VSSA VSSA VDDSW VDDSW _200_ sky130_fd_sc_hd__nand2_1
X_310_ raw_q_3 raw_q_1 VSSA VSSA VDDSW VDDSW _199_ sky130_fd_sc_hd__xnor2_1
X_311_ _229_ _202_ _199_ VSSA VSSA VDDSW VDDSW _198_ sky130_fd_sc_hd__maj3_1
X_312_ _198_ VSSA VSSA VDDSW VDDSW _197_ sky130_fd_sc_hd__inv_1
X_313_ _236_ _233_ VSSA VSSA VDDSW VDDSW _196_ sky130_fd_sc_hd__xnor2_1
X_314_ _198_ _196_ VSSA VSSA VDDSW VDDSW _195_ sky130_fd_sc_hd__xor2_1
X_315_ _200_ _197_ _196_ VSSA VSSA VDDSW VDDSW _194_ sky130_fd_sc_hd__maj3_1
X_316_ _232_ _227_ VSSA VSSA VDDSW VDDSW _193_ sky130_fd_sc_hd__xor2_1
X_317_ _194_ _193_ VSSA VSSA VDDSW VDDSW _192_ sky130_fd_sc_hd__nand2b_1
X_318_ _226_ _215_ VSSA VSSA VDDSW VDDSW _191_ sky130_fd_sc_hd__xnor2_1
X_319_ raw_q_8 raw_q_10 VSSA VSSA VDDSW VDDSW _190_ sky130_fd_sc_hd__xnor2_1
X_320_ _190_ VSSA VSSA VDDSW VDDSW _189_ sky130_fd_sc_hd__inv_1
X_321_ raw_q_6 raw_q_7 raw_q_9 VSSA VSSA VDDSW VDDSW _188_ sky130_fd_sc_hd__maj3_1
X_322_ _190_ _188_ VSSA VSSA VDDSW VDDSW _187_ sky130_fd_sc_hd__xnor2_1
X_323_ raw_q_0 _189_ _188_ VSSA VSSA VDDSW VDDSW _186_ sky130_fd_sc_hd__maj3_1
X_324_ _201_ _199_ VSSA VSSA VDDSW VDDSW _185_ sky130_fd_sc_hd__xnor2_1
X_325_ _186_ _185_ VSSA VSSA VDDSW VDDSW _184_ sky130_fd_sc_hd__nand2_1
X_326_ _200_ _195_ VSSA VSSA VDDSW VDDSW _183_ sky130_fd_sc_hd__xnor2_1
X_327_ _184_ _183_ VSSA VSSA VDDSW VDDSW _182_ sky130_fd_sc_hd__nor2_1
X_328_ _194_ _193_ VSSA VSSA VDDSW VDDSW _181_ sky130_fd_sc_hd__xnor2_1
X_329_ _182_ _181_ VSSA VSSA VDDSW VDDSW _180_ sky130_fd_sc_hd__nand2_1
X_330_ raw_q_11 raw_q_8 VSSA VSSA VDDSW VDDSW _179_ sky130_fd_sc_hd__nand2_1
X_331_ _179_ VSSA VSSA VDDSW VDDSW _178_ sky130_fd_sc_hd__inv_1
X_332_ raw_q_6 _221_ VSSA VSSA VDDSW VDDSW _177_ sky130_fd_sc_hd__xnor2_1
X_333_ raw_q_2 raw_q_3 VSSA VSSA VDDSW VDDSW _176_ sky130_fd_sc_hd__nor2_1
X_334_ raw_q_2 raw_q_3 VSSA VSSA VDDSW VDDSW _175_ sky130_fd_sc_hd__xor2_1
X_335_ _179_ _177_ VSSA VSSA VDDSW VDDSW _174_ sky130_fd_sc_hd__xnor2_1
X_336_ _178_ _177_ _175_ VSSA VSSA VDDSW VDDSW _173_ sky130_fd_sc_hd__maj3_1
X_337_ raw_q_0 _187_ VSSA VSSA VDDSW VDDSW _172_ sky130_fd_sc_hd__xnor2_1
X_338_ _173_ _172_ VSSA VSSA VDDSW VDDSW _171_ sky130_fd_sc_hd__nor2_1
X_339_ raw_q_2 _242_ VSSA VSSA VDDSW VDDSW _170_ sky130_fd_sc_hd__nor2_1
X_340_ _173_ _172_ VSSA VSSA VDDSW VDDSW _169_ sky130_fd_sc_hd__xor2_1
X_341_ _170_ _169_ _171_ VSSA VSSA VDDSW VDDSW _168_ sky130_fd_sc_hd__a21oi_1
X_342_ _186_ _185_ VSSA VSSA VDDSW VDDSW _167_ sky130_fd_sc_hd__xnor2_1
X_343_ _168_ _167_ VSSA VSSA VDDSW VDDSW _166_ sky130_fd_sc_hd__nor2_1
X_344_ _166_ VSSA VSSA VDDSW VDDSW _165_ sky130_fd_sc_hd__inv_1
X_345_ _184_ _183_ VSSA VSSA VDDSW VDDSW _164_ sky130_fd_sc_hd__xnor2_1
X_346_ raw_q_11 raw_q_8 VSSA VSSA VDDSW VDDSW _163_ sky130_fd_sc_hd__or2_1
X_347_ _179_ _163_ VSSA VSSA VDDSW VDDSW _162_ sky130_fd_sc_hd__nand2_1
X_348_ _235_ _162_ VSSA VSSA VDDSW VDDSW _161_ sky130_fd_sc_hd__xor2_1
X_349_ raw_q_5 _235_ _162_ VSSA VSSA VDDSW VDDSW _160_ sky130_fd_sc_hd__maj3_1
X_350_ _175_ _174_ VSSA VSSA VDDSW VDDSW _159_ sky130_fd_sc_hd__xnor2_1
X_351_ _170_ _169_ VSSA VSSA VDDSW VDDSW _158_ sky130_fd_sc_hd__xor2_1
X_352_ _160_ _159_ _158_ VSSA VSSA VDDSW VDDSW _157_ sky130_fd_sc_hd__nand3_1
X_353_ _168_ _167_ VSSA VSSA VDDSW VDDSW _156_ sky130_fd_sc_hd__xor2_1
X_354_ _156_ VSSA VSSA VDDSW VDDSW _155_ sky130_fd_sc_hd__inv_1
X_355_ raw_q_6 _241_ VSSA VSSA VDDSW VDDSW _154_ sky130_fd_sc_hd__nor2_1
X_356_ raw_q_6 _241_ _234_ VSSA VSSA VDDSW VDDSW _153_ sky130_fd_sc_hd__o21ai_1
X_357_ raw_q_5 _161_ VSSA VSSA VDDSW VDDSW _152_ sky130_fd_sc_hd__xnor2_1
X_358_ _153_ _152_ VSSA VSSA VDDSW VDDSW _151_ sky130_fd_sc_hd__nor2_1
X_359_ _160_ _159_ VSSA VSSA VDDSW VDDSW _150_ sky130_fd_sc_hd__xnor2_1
X_360_ _153_ _152_ _150_ VSSA VSSA VDDSW VDDSW _149_ sky130_fd_sc_hd__nor3_1
X_361_ raw_q_9 _240_ VSSA VSSA VDDSW VDDSW _148_ sky130_fd_sc_hd__nand2_1
X_362_ raw_q_9 raw_q_1 VSSA VSSA VDDSW VDDSW _147_ sky130_fd_sc_hd__nand2b_1
X_363_ raw_q_9 raw_q_1 VSSA VSSA VDDSW VDDSW _146_ sky130_fd_sc_hd__xor2_1
X_364_ raw_q_7 raw_q_8 VSSA VSSA VDDSW VDDSW _145_ sky130_fd_sc_hd__xnor2_1
X_365_ raw_q_5 raw_q_7 raw_q_8 VSSA VSSA VDDSW VDDSW _144_ sky130_fd_sc_hd__maj3_1
X_366_ _148_ _147_ _144_ VSSA VSSA VDDSW VDDSW _143_ sky130_fd_sc_hd__a21oi_1
X_367_ raw_q_7 _190_ VSSA VSSA VDDSW VDDSW _142_ sky130_fd_sc_hd__xor2_1
X_368_ raw_q_6 raw_q_2 VSSA VSSA VDDSW VDDSW _141_ sky130_fd_sc_hd__xnor2_1
X_369_ _242_ _141_ VSSA VSSA VDDSW VDDSW _140_ sky130_fd_sc_hd__xnor2_1
X_370_ _148_ _142_ _140_ VSSA VSSA VDDSW VDDSW _139_ sky130_fd_sc_hd__xor3_1
X_371_ _148_ _142_ _140_ VSSA VSSA VDDSW VDDSW _138_ sky130_fd_sc_hd__maj3_1
X_372_ raw_q_11 raw_q_5 VSSA VSSA VDDSW VDDSW _137_ sky130_fd_sc_hd__xnor2_1
X_373_ raw_q_7 raw_q_8 _241_ VSSA VSSA VDDSW VDDSW _136_ sky130_fd_sc_hd__maj3_1
X_374_ raw_q_4 raw_q_1 VSSA VSSA VDDSW VDDSW _135_ sky130_fd_sc_hd__nor2_1
X_375_ raw_q_4 raw_q_1 VSSA VSSA VDDSW VDDSW _134_ sky130_fd_sc_hd__xor2_1
X_376_ _137_ _136_ _134_ VSSA VSSA VDDSW VDDSW _133_ sky130_fd_sc_hd__xor3_1
X_377_ _138_ _133_ VSSA VSSA VDDSW VDDSW _132_ sky130_fd_sc_hd__xnor2_1
X_378_ _243_ raw_q_3 VSSA VSSA VDDSW VDDSW _131_ sky130_fd_sc_hd__nor2_1
X_379_ raw_q_6 _131_ VSSA VSSA VDDSW VDDSW _130_ sky130_fd_sc_hd__nor2_1
X_380_ _170_ _130_ VSSA VSSA VDDSW VDDSW _129_ sky130_fd_sc_hd__nor2_1
X_381_ _132_ _129_ VSSA VSSA VDDSW VDDSW _128_ sky130_fd_sc_hd__xnor2_1
X_382_ _143_ _139_ _128_ VSSA VSSA VDDSW VDDSW _127_ sky130_fd_sc_hd__nand3_1
X_383_ _143_ _139_ _128_ VSSA VSSA VDDSW VDDSW _126_ sky130_fd_sc_hd__a21o_1
X_384_ _127_ _126_ VSSA VSSA VDDSW VDDSW _125_ sky130_fd_sc_hd__nand2_1
X_385_ raw_q_9 raw_q_10 VSSA VSSA VDDSW VDDSW _124_ sky130_fd_sc_hd__nand2_1
X_386_ raw_q_5 raw_q_7 raw_q_8 VSSA VSSA VDDSW VDDSW _123_ sky130_fd_sc_hd__xnor3_1
X_387_ _124_ _123_ VSSA VSSA VDDSW VDDSW _122_ sky130_fd_sc_hd__xnor2_1
X_388_ raw_q_4 raw_q_3 raw_q_0 VSSA VSSA VDDSW VDDSW _121_ sky130_fd_sc_hd__xnor3_1
X_389_ _124_ _123_ _121_ VSSA VSSA VDDSW VDDSW _120_ sky130_fd_sc_hd__maj3_1
X_390_ _146_ _144_ VSSA VSSA VDDSW VDDSW _119_ sky130_fd_sc_hd__xnor2_1
X_391_ _120_ _119_ VSSA VSSA VDDSW VDDSW _118_ sky130_fd_sc_hd__nand2_1
X_392_ raw_q_4 _242_ raw_q_0 VSSA VSSA VDDSW VDDSW _117_ sky130_fd_sc_hd__maj3_1
X_393_ _120_ _119_ VSSA VSSA VDDSW VDDSW _116_ sky130_fd_sc_hd__xnor2_1
X_394_ _116_ _117_ VSSA VSSA VDDSW VDDSW _115_ sky130_fd_sc_hd__nand2b_1
X_395_ _118_ _115_ VSSA VSSA VDDSW VDDSW _114_ sky130_fd_sc_hd__nand2_1
X_396_ _143_ _139_ VSSA VSSA VDDSW VDDSW _113_ sky130_fd_sc_hd__xnor2_1
X_397_ _118_ _115_ _113_ VSSA VSSA VDDSW VDDSW _112_ sky130_fd_sc_hd__a21oi_1
X_398_ _118_ _115_ _113_ raw_q_0 VSSA VSSA VDDSW VDDSW _111_ sky130_fd_sc_hd__a31oi_1
X_399_ _112_ _111_ VSSA VSSA VDDSW VDDSW _110_ sky130_fd_sc_hd__nor2_1
X_400_ raw_q_9 raw_q_10 VSSA VSSA VDDSW VDDSW _109_ sky130_fd_sc_hd__xnor2_1
X_401_ _109_ VSSA VSSA VDDSW VDDSW _108_ sky130_fd_sc_hd__inv_1
X_402_ raw_q_11 raw_q_7 VSSA VSSA VDDSW VDDSW _107_ sky130_fd_sc_hd__nor2b_1
X_403_ raw_q_7 _179_ _163_ VSSA VSSA VDDSW VDDSW _106_ sky130_fd_sc_hd__a21boi_1
X_404_ _240_ _141_ VSSA VSSA VDDSW VDDSW _105_ sky130_fd_sc_hd__xnor2_1
X_405_ _108_ _106_ _105_ VSSA VSSA VDDSW VDDSW _104_ sky130_fd_sc_hd__maj3_1
X_406_ _122_ _121_ VSSA VSSA VDDSW VDDSW _103_ sky130_fd_sc_hd__xor2_1
X_407_ raw_q_6 _243_ raw_q_1 VSSA VSSA VDDSW VDDSW _102_ sky130_fd_sc_hd__maj3_1
X_408_ _104_ _103_ _102_ VSSA VSSA VDDSW VDDSW _101_ sky130_fd_sc_hd__maj3_1
X_409_ _117_ _116_ VSSA VSSA VDDSW VDDSW _100_ sky130_fd_sc_hd__xor2_1
X_410_ _101_ _100_ VSSA VSSA VDDSW VDDSW _99_ sky130_fd_sc_hd__nor2_1
X_411_ raw_q_7 raw_q_10 VSSA VSSA VDDSW VDDSW _98_ sky130_fd_sc_hd__nor2_1
X_412_ raw_q_6 raw_q_9 VSSA VSSA VDDSW VDDSW _97_ sky130_fd_sc_hd__nor2_1
X_413_ _97_ VSSA VSSA VDDSW VDDSW _96_ sky130_fd_sc_hd__inv_1
X_414_ raw_q_6 raw_q_9 VSSA VSSA VDDSW VDDSW _95_ sky130_fd_sc_hd__xor2_1
X_415_ _98_ _95_ VSSA VSSA VDDSW VDDSW _94_ sky130_fd_sc_hd__xnor2_1
X_416_ _175_ _98_ _95_ VSSA VSSA VDDSW VDDSW _93_ sky130_fd_sc_hd__maj3_1
X_417_ _93_ VSSA VSSA VDDSW VDDSW _92_ sky130_fd_sc_hd__inv_1
X_418_ raw_q_11 raw_q_7 VSSA VSSA VDDSW VDDSW _91_ sky130_fd_sc_hd__xor2_1
X_419_ raw_q_8 _107_ VSSA VSSA VDDSW VDDSW _90_ sky130_fd_sc_hd__nor2_1
X_420_ raw_q_8 _91_ VSSA VSSA VDDSW VDDSW _89_ sky130_fd_sc_hd__xor2_1
X_421_ raw_q_5 raw_q_0 VSSA VSSA VDDSW VDDSW _88_ sky130_fd_sc_hd__nor2_1
X_422_ raw_q_5 raw_q_0 VSSA VSSA VDDSW VDDSW _87_ sky130_fd_sc_hd__xnor2_1
X_423_ _87_ VSSA VSSA VDDSW VDDSW _86_ sky130_fd_sc_hd__inv_1
X_424_ _97_ _89_ _86_ VSSA VSSA VDDSW VDDSW _85_ sky130_fd_sc_hd__xnor3_1
X_425_ _93_ _85_ VSSA VSSA VDDSW VDDSW _84_ sky130_fd_sc_hd__xnor2_1
X_426_ _131_ _92_ _85_ VSSA VSSA VDDSW VDDSW _83_ sky130_fd_sc_hd__maj3_1
X_427_ _96_ _89_ _86_ VSSA VSSA VDDSW VDDSW _82_ sky130_fd_sc_hd__maj3_1
X_428_ _108_ _106_ _105_ VSSA VSSA VDDSW VDDSW _81_ sky130_fd_sc_hd__xnor3_1
X_429_ _88_ _82_ _81_ VSSA VSSA VDDSW VDDSW _80_ sky130_fd_sc_hd__xor3_1
X_430_ _83_ _80_ VSSA VSSA VDDSW VDDSW _79_ sky130_fd_sc_hd__nor2_1
X_431_ raw_q_11 raw_q_3 VSSA VSSA VDDSW VDDSW _78_ sky130_fd_sc_hd__or2_1
X_432_ raw_q_7 raw_q_10 VSSA VSSA VDDSW VDDSW _77_ sky130_fd_sc_hd__xor2_1
X_433_ raw_q_4 _78_ _77_ VSSA VSSA VDDSW VDDSW _76_ sky130_fd_sc_hd__maj3_1
X_434_ _175_ _94_ VSSA VSSA VDDSW VDDSW _75_ sky130_fd_sc_hd__xnor2_1
X_435_ raw_q_7 raw_q_8 VSSA VSSA VDDSW VDDSW _74_ sky130_fd_sc_hd__nand2b_1
X_436_ raw_q_11 raw_q_3 VSSA VSSA VDDSW VDDSW _73_ sky130_fd_sc_hd__xor2_1
X_437_ _74_ _73_ VSSA VSSA VDDSW VDDSW _72_ sky130_fd_sc_hd__nand2_1
X_438_ raw_q_4 _78_ _77_ VSSA VSSA VDDSW VDDSW _71_ sky130_fd_sc_hd__xor3_1
X_439_ _72_ _71_ VSSA VSSA VDDSW VDDSW _70_ sky130_fd_sc_hd__nor2_1
X_440_ _72_ _71_ VSSA VSSA VDDSW VDDSW _69_ sky130_fd_sc_hd__nand2_1
X_441_ raw_q_5 _243_ VSSA VSSA VDDSW VDDSW _68_ sky130_fd_sc_hd__nor2_1
X_442_ _74_ _73_ VSSA VSSA VDDSW VDDSW _67_ sky130_fd_sc_hd__xnor2_1
X_443_ raw_q_1 _145_ _68_ _67_ VSSA VSSA VDDSW VDDSW _66_ sky130_fd_sc_hd__o22ai_1
X_444_ raw_q_1 _145_ VSSA VSSA VDDSW VDDSW _65_ sky130_fd_sc_hd__and2_1
X_445_ raw_q_5 _243_ _67_ _65_ VSSA VSSA VDDSW VDDSW _64_ sky130_fd_sc_hd__o2bb2ai_1
X_446_ _69_ _66_ _64_ _70_ VSSA VSSA VDDSW VDDSW _63_ sky130_fd_sc_hd__a31oi_1
X_447_ _76_ _75_ _63_ VSSA VSSA VDDSW VDDSW _62_ sky130_fd_sc_hd__maj3_1
X_448_ _131_ _84_ VSSA VSSA VDDSW VDDSW _61_ sky130_fd_sc_hd__xnor2_1
X_449_ _88_ _82_ _81_ VSSA VSSA VDDSW VDDSW _60_ sky130_fd_sc_hd__maj3_1
X_450_ _104_ _103_ _102_ VSSA VSSA VDDSW VDDSW _59_ sky130_fd_sc_hd__xnor3_1
X_451_ _83_ _80_ _60_ _59_ VSSA VSSA VDDSW VDDSW _58_ sky130_fd_sc_hd__a22oi_1
X_452_ _79_ _62_ _61_ _58_ VSSA VSSA VDDSW VDDSW _57_ sky130_fd_sc_hd__o31ai_1
X_453_ _60_ _59_ VSSA VSSA VDDSW VDDSW _56_ sky130_fd_sc_hd__nor2_1
X_454_ _101_ _100_ _56_ VSSA VSSA VDDSW VDDSW _55_ sky130_fd_sc_hd__a21oi_1
X_455_ _57_ _55_ _99_ VSSA VSSA VDDSW VDDSW _54_ sky130_fd_sc_hd__a21oi_1
X_456_ _114_ _113_ VSSA VSSA VDDSW VDDSW _53_ sky130_fd_sc_hd__xor2_1
X_457_ raw_q_0 _53_ VSSA VSSA VDDSW VDDSW _52_ sky130_fd_sc_hd__xnor2_1
X_458_ _125_ _110_ _54_ _52_ VSSA VSSA VDDSW VDDSW _51_ sky130_fd_sc_hd__o22ai_1
X_459_ _138_ _133_ _129_ VSSA VSSA VDDSW VDDSW _50_ sky130_fd_sc_hd__maj3_1
X_460_ _137_ _136_ _134_ VSSA VSSA VDDSW VDDSW _49_ sky130_fd_sc_hd__maj3_1
X_461_ raw_q_6 raw_q_10 VSSA VSSA VDDSW VDDSW _48_ sky130_fd_sc_hd__xor2_1
X_462_ _224_ _48_ VSSA VSSA VDDSW VDDSW _47_ sky130_fd_sc_hd__xnor2_1
X_463_ _175_ _47_ VSSA VSSA VDDSW VDDSW _46_ sky130_fd_sc_hd__xnor2_1
X_464_ _49_ _46_ VSSA VSSA VDDSW VDDSW _45_ sky130_fd_sc_hd__xnor2_1
X_465_ _135_ _45_ VSSA VSSA VDDSW VDDSW _44_ sky130_fd_sc_hd__xnor2_1
X_466_ _50_ _44_ VSSA VSSA VDDSW VDDSW _43_ sky130_fd_sc_hd__nand2_1
X_467_ _50_ _44_ VSSA VSSA VDDSW VDDSW _42_ sky130_fd_sc_hd__xnor2_1
X_468_ _125_ _110_ _42_ _127_ VSSA VSSA VDDSW VDDSW _41_ sky130_fd_sc_hd__a22oi_1
X_469_ _135_ _49_ _46_ VSSA VSSA VDDSW VDDSW _40_ sky130_fd_sc_hd__maj3_1
X_470_ _224_ _175_ _48_ VSSA VSSA VDDSW VDDSW _39_ sky130_fd_sc_hd__maj3_1
X_471_ _234_ _154_ VSSA VSSA VDDSW VDDSW _38_ sky130_fd_sc_hd__xnor2_1
X_472_ _39_ _38_ VSSA VSSA VDDSW VDDSW _37_ sky130_fd_sc_hd__xnor2_1
X_473_ _176_ _37_ VSSA VSSA VDDSW VDDSW _36_ sky130_fd_sc_hd__xnor2_1
X_474_ _40_ _36_ VSSA VSSA VDDSW VDDSW _35_ sky130_fd_sc_hd__nand2_1
X_475_ _40_ _36_ VSSA VSSA VDDSW VDDSW _34_ sky130_fd_sc_hd__xnor2_1
X_476_ _127_ _42_ _34_ _43_ VSSA VSSA VDDSW VDDSW _33_ sky130_fd_sc_hd__o22ai_1
X_477_ _51_ _41_ _33_ VSSA VSSA VDDSW VDDSW _32_ sky130_fd_sc_hd__a21oi_1
X_478_ _151_ _150_ VSSA VSSA VDDSW VDDSW _31_ sky130_fd_sc_hd__xor2_1
X_479_ _176_ _39_ _38_ VSSA VSSA VDDSW VDDSW _30_ sky130_fd_sc_hd__maj3_1
X_480_ _153_ _152_ VSSA VSSA VDDSW VDDSW _29_ sky130_fd_sc_hd__xor2_1
X_481_ _30_ _29_ VSSA VSSA VDDSW VDDSW _28_ sky130_fd_sc_hd__nand2_1
X_482_ _30_ _29_ VSSA VSSA VDDSW VDDSW _27_ sky130_fd_sc_hd__xnor2_1
X_483_ _43_ _34_ _31_ _28_ _27_ _35_ VSSA VSSA VDDSW VDDSW _26_ sky130_fd_sc_hd__a222oi_1
X_484_ _26_ VSSA VSSA VDDSW VDDSW _25_ sky130_fd_sc_hd__inv_1
X_485_ _35_ _27_ VSSA VSSA VDDSW VDDSW _24_ sky130_fd_sc_hd__or2_1
X_486_ _31_ _28_ _25_ _32_ _24_ VSSA VSSA VDDSW VDDSW _23_ sky130_fd_sc_hd__o221ai_1
X_487_ _24_ _31_ VSSA VSSA VDDSW VDDSW _22_ sky130_fd_sc_hd__nand2b_1
X_488_ _160_ _159_ _149_ VSSA VSSA VDDSW VDDSW _21_ sky130_fd_sc_hd__a21o_1
X_489_ _158_ _21_ VSSA VSSA VDDSW VDDSW _20_ sky130_fd_sc_hd__xor2_1
X_490_ _23_ _22_ _20_ _149_ _158_ VSSA VSSA VDDSW VDDSW _19_ sky130_fd_sc_hd__a32oi_1
X_491_ _157_ _156_ VSSA VSSA VDDSW VDDSW _18_ sky130_fd_sc_hd__xnor2_1
X_492_ _157_ _155_ _19_ VSSA VSSA VDDSW VDDSW _17_ sky130_fd_sc_hd__maj3_1
X_493_ _166_ _164_ VSSA VSSA VDDSW VDDSW _16_ sky130_fd_sc_hd__xnor2_1
X_494_ _165_ _164_ _17_ VSSA VSSA VDDSW VDDSW _15_ sky130_fd_sc_hd__maj3_1
X_495_ _182_ _181_ VSSA VSSA VDDSW VDDSW _14_ sky130_fd_sc_hd__nor2_1
X_496_ _182_ _181_ VSSA VSSA VDDSW VDDSW _13_ sky130_fd_sc_hd__xor2_1
X_497_ _15_ _14_ _180_ VSSA VSSA VDDSW VDDSW _12_ sky130_fd_sc_hd__o21a_1
X_498_ _192_ _191_ VSSA VSSA VDDSW VDDSW _11_ sky130_fd_sc_hd__xnor2_1
X_499_ _192_ _191_ _12_ VSSA VSSA VDDSW VDDSW _10_ sky130_fd_sc_hd__maj3_1
X_500_ _214_ _203_ VSSA VSSA VDDSW VDDSW _9_ sky130_fd_sc_hd__xor2_1
X_501_ _214_ _203_ _10_ VSSA VSSA VDDSW VDDSW _8_ sky130_fd_sc_hd__maj3_1
X_502_ _91_ _211_ VSSA VSSA VDDSW VDDSW _7_ sky130_fd_sc_hd__nand2b_1
X_503_ _211_ _91_ VSSA VSSA VDDSW VDDSW _6_ sky130_fd_sc_hd__xnor2_1
X_504_ _208_ _6_ VSSA VSSA VDDSW VDDSW _5_ sky130_fd_sc_hd__xor2_1
X_505_ _206_ _5_ VSSA VSSA VDDSW VDDSW _4_ sky130_fd_sc_hd__nor2_1
X_506_ _4_ VSSA VSSA VDDSW VDDSW _3_ sky130_fd_sc_hd__inv_1
X_507_ _206_ _5_ VSSA VSSA VDDSW VDDSW _2_ sky130_fd_sc_hd__xnor2_1
X_508_ _204_ _2_ VSSA VSSA VDDSW VDDSW _1_ sky130_fd_sc_hd__xor2_1
X_509_ _8_ _1_ VSSA VSSA VDDSW VDDSW code_5 sky130_fd_sc_hd__xnor2_1
X_510_ _204_ _8_ _2_ VSSA VSSA VDDSW VDDSW _0_ sky130_fd_sc_hd__maj3_1
X_511_ _210_ _209_ _6_ _4_ VSSA VSSA VDDSW VDDSW _265_ sky130_fd_sc_hd__a31oi_1
X_512_ _107_ _7_ VSSA VSSA VDDSW VDDSW _264_ sky130_fd_sc_hd__nor2b_1
X_513_ raw_q_8 _264_ VSSA VSSA VDDSW VDDSW _263_ sky130_fd_sc_hd__xnor2_1
X_514_ _265_ _263_ VSSA VSSA VDDSW VDDSW _262_ sky130_fd_sc_hd__xnor2_1
X_515_ _0_ _262_ VSSA VSSA VDDSW VDDSW code_6 sky130_fd_sc_hd__xor2_1
X_516_ _10_ _9_ VSSA VSSA VDDSW VDDSW code_4 sky130_fd_sc_hd__xnor2_1
X_517_ _15_ _13_ VSSA VSSA VDDSW VDDSW code_2 sky130_fd_sc_hd__xnor2_1
X_518_ _17_ _16_ VSSA VSSA VDDSW VDDSW code_1 sky130_fd_sc_hd__xnor2_1
X_519_ _12_ _11_ VSSA VSSA VDDSW VDDSW code_3 sky130_fd_sc_hd__xor2_1
X_520_ raw_q_8 raw_q_9 raw_q_10 raw_q_11 VSSA VSSA VDDSW VDDSW _261_ sky130_fd_sc_hd__o31ai_1
X_521_ _109_ _90_ VSSA VSSA VDDSW VDDSW _260_ sky130_fd_sc_hd__nand2_1
X_522_ _241_ _90_ _260_ VSSA VSSA VDDSW VDDSW _259_ sky130_fd_sc_hd__o21ai_1
X_523_ raw_q_9 _90_ VSSA VSSA VDDSW VDDSW _258_ sky130_fd_sc_hd__xnor2_1
X_524_ raw_q_8 _7_ VSSA VSSA VDDSW VDDSW _257_ sky130_fd_sc_hd__nor2_1
X_525_ _208_ _263_ _6_ VSSA VSSA VDDSW VDDSW _256_ sky130_fd_sc_hd__nor3b_1
X_526_ _257_ _256_ VSSA VSSA VDDSW VDDSW _255_ sky130_fd_sc_hd__nor2_1
X_527_ raw_q_8 _7_ _258_ VSSA VSSA VDDSW VDDSW _254_ sky130_fd_sc_hd__nor3_1
X_528_ _258_ _256_ VSSA VSSA VDDSW VDDSW _253_ sky130_fd_sc_hd__nor2b_1
X_529_ _258_ _255_ VSSA VSSA VDDSW VDDSW _252_ sky130_fd_sc_hd__xor2_1
X_530_ _3_ _263_ _262_ _0_ VSSA VSSA VDDSW VDDSW _251_ sky130_fd_sc_hd__o22ai_1
X_531_ _259_ _254_ VSSA VSSA VDDSW VDDSW _250_ sky130_fd_sc_hd__nor2_1
X_532_ _259_ _254_ VSSA VSSA VDDSW VDDSW _249_ sky130_fd_sc_hd__nand2_1
X_533_ _250_ _253_ VSSA VSSA VDDSW VDDSW _248_ sky130_fd_sc_hd__nor2b_1
X_534_ _250_ _249_ VSSA VSSA VDDSW VDDSW _247_ sky130_fd_sc_hd__nor2b_1
X_535_ _252_ _251_ _253_ VSSA VSSA VDDSW VDDSW _246_ sky130_fd_sc_hd__a21oi_1
X_536_ _259_ _252_ _251_ _248_ VSSA VSSA VDDSW VDDSW _245_ sky130_fd_sc_hd__a31oi_1
X_537_ raw_q_7 raw_q_9 raw_q_10 _163_ VSSA VSSA VDDSW VDDSW _244_ sky130_fd_sc_hd__nor4_1
X_538_ _261_ _249_ _245_ _244_ VSSA VSSA VDDSW VDDSW code_9 sky130_fd_sc_hd__a31oi_1
X_539_ _247_ _246_ VSSA VSSA VDDSW VDDSW code_8 sky130_fd_sc_hd__xnor2_1
X_540_ _252_ _251_ VSSA VSSA VDDSW VDDSW code_7 sky130_fd_sc_hd__xor2_1
X_541_ _19_ _18_ VSSA VSSA VDDSW VDDSW code_0 sky130_fd_sc_hd__xnor2_1
X_542_ EOC RAW3 AWAKE VSSA VSSA VDDSW VDDSW raw_q_3 sky130_fd_sc_hd__dfrtp_1
X_543_ EOC RAW2 AWAKE VSSA VSSA VDDSW VDDSW raw_q_2 sky130_fd_sc_hd__dfrtp_1
X_544_ EOC RAW1 AWAKE VSSA VSSA VDDSW VDDSW raw_q_1 sky130_fd_sc_hd__dfrtp_1
X_545_ EOC RAW0 AWAKE VSSA VSSA VDDSW VDDSW raw_q_0 sky130_fd_sc_hd__dfrtp_1
X_546_ CLK code_5 AWAKE VSSA VSSA VDDSW VDDSW DOUT5 sky130_fd_sc_hd__dfrtp_1
X_547_ CLK code_4 AWAKE VSSA VSSA VDDSW VDDSW DOUT4 sky130_fd_sc_hd__dfrtp_1
X_548_ CLK code_3 AWAKE VSSA VSSA VDDSW VDDSW DOUT3 sky130_fd_sc_hd__dfrtp_1
X_549_ CLK code_2 AWAKE VSSA VSSA VDDSW VDDSW DOUT2 sky130_fd_sc_hd__dfrtp_1
X_550_ CLK code_1 AWAKE VSSA VSSA VDDSW VDDSW DOUT1 sky130_fd_sc_hd__dfrtp_1
X_551_ CLK code_0 AWAKE VSSA VSSA VDDSW VDDSW DOUT0 sky130_fd_sc_hd__dfrtp_1
X_552_ CLK code_8 AWAKE VSSA VSSA VDDSW VDDSW DOUT8 sky130_fd_sc_hd__dfrtp_1
X_553_ CLK code_7 AWAKE VSSA VSSA VDDSW VDDSW DOUT7 sky130_fd_sc_hd__dfrtp_1
X_554_ CLK code_6 AWAKE VSSA VSSA VDDSW VDDSW DOUT6 sky130_fd_sc_hd__dfrtp_1
X_555_ EOC RAW10 AWAKE VSSA VSSA VDDSW VDDSW raw_q_10 sky130_fd_sc_hd__dfrtp_1
X_556_ EOC RAW9 AWAKE VSSA VSSA VDDSW VDDSW raw_q_9 sky130_fd_sc_hd__dfrtp_1
X_557_ EOC RAW8 AWAKE VSSA VSSA VDDSW VDDSW raw_q_8 sky130_fd_sc_hd__dfrtp_1
X_558_ EOC RAW7 AWAKE VSSA VSSA VDDSW VDDSW raw_q_7 sky130_fd_sc_hd__dfrtp_1
X_559_ EOC RAW6 AWAKE VSSA VSSA VDDSW VDDSW raw_q_6 sky130_fd_sc_hd__dfrtp_1
X_560_ EOC RAW5 AWAKE VSSA VSSA VDDSW VDDSW raw_q_5 sky130_fd_sc_hd__dfrtp_1
X_561_ EOC RAW11 AWAKE VSSA VSSA VDDSW VDDSW raw_q_11 sky130_fd_sc_hd__dfrtp_1
X_562_ EOC RAW4 AWAKE VSSA VSSA VDDSW VDDSW raw_q_4 sky130_fd_sc_hd__dfrtp_1
X_563_ CLK code_9 AWAKE VSSA VSSA VDDSW VDDSW DOUT9 sky130_fd_sc_hd__dfrtp_1
* routed wire load of each net (logic/recsar_enc.wireloads, from the flow's extraction)
Cw_AWAKE AWAKE VSSA 22.497f
Cw_CLK CLK VSSA 9.199f
Cw_DOUT0 DOUT0 VSSA 0.137f
Cw_DOUT1 DOUT1 VSSA 0.172f
Cw_DOUT2 DOUT2 VSSA 0.150f
Cw_DOUT3 DOUT3 VSSA 0.115f
Cw_DOUT4 DOUT4 VSSA 0.137f
Cw_DOUT5 DOUT5 VSSA 0.220f
Cw_DOUT6 DOUT6 VSSA 0.243f
Cw_DOUT7 DOUT7 VSSA 0.268f
Cw_DOUT8 DOUT8 VSSA 0.374f
Cw_DOUT9 DOUT9 VSSA 0.314f
Cw_EOC EOC VSSA 9.781f
Cw_RAW0 RAW0 VSSA 0.630f
Cw_RAW1 RAW1 VSSA 0.501f
Cw_RAW10 RAW10 VSSA 0.695f
Cw_RAW11 RAW11 VSSA 1.746f
Cw_RAW2 RAW2 VSSA 1.070f
Cw_RAW3 RAW3 VSSA 0.548f
Cw_RAW4 RAW4 VSSA 0.811f
Cw_RAW5 RAW5 VSSA 0.357f
Cw_RAW6 RAW6 VSSA 0.950f
Cw_RAW7 RAW7 VSSA 1.071f
Cw_RAW8 RAW8 VSSA 1.109f
Cw_RAW9 RAW9 VSSA 0.697f
Cw__0_ _0_ VSSA 1.192f
Cw__100_ _100_ VSSA 3.550f
Cw__101_ _101_ VSSA 0.917f
Cw__102_ _102_ VSSA 1.621f
Cw__103_ _103_ VSSA 2.840f
Cw__104_ _104_ VSSA 4.294f
Cw__105_ _105_ VSSA 3.917f
Cw__106_ _106_ VSSA 4.003f
Cw__107_ _107_ VSSA 2.061f
Cw__108_ _108_ VSSA 3.504f
Cw__109_ _109_ VSSA 1.637f
Cw__10_ _10_ VSSA 1.081f
Cw__110_ _110_ VSSA 1.925f
Cw__111_ _111_ VSSA 0.338f
Cw__112_ _112_ VSSA 0.166f
Cw__113_ _113_ VSSA 3.077f
Cw__114_ _114_ VSSA 0.427f
Cw__115_ _115_ VSSA 2.530f
Cw__116_ _116_ VSSA 1.588f
Cw__117_ _117_ VSSA 0.816f
Cw__118_ _118_ VSSA 1.616f
Cw__119_ _119_ VSSA 0.740f
Cw__11_ _11_ VSSA 0.177f
Cw__120_ _120_ VSSA 1.976f
Cw__121_ _121_ VSSA 0.978f
Cw__122_ _122_ VSSA 0.512f
Cw__123_ _123_ VSSA 1.272f
Cw__124_ _124_ VSSA 1.362f
Cw__125_ _125_ VSSA 0.669f
Cw__126_ _126_ VSSA 0.467f
Cw__127_ _127_ VSSA 2.203f
Cw__128_ _128_ VSSA 2.583f
Cw__129_ _129_ VSSA 1.546f
Cw__12_ _12_ VSSA 1.032f
Cw__130_ _130_ VSSA 2.528f
Cw__131_ _131_ VSSA 5.819f
Cw__132_ _132_ VSSA 0.353f
Cw__133_ _133_ VSSA 0.837f
Cw__134_ _134_ VSSA 1.056f
Cw__135_ _135_ VSSA 1.379f
Cw__136_ _136_ VSSA 2.410f
Cw__137_ _137_ VSSA 1.572f
Cw__138_ _138_ VSSA 2.271f
Cw__139_ _139_ VSSA 1.856f
Cw__13_ _13_ VSSA 0.487f
Cw__140_ _140_ VSSA 1.986f
Cw__141_ _141_ VSSA 1.283f
Cw__142_ _142_ VSSA 1.395f
Cw__143_ _143_ VSSA 1.736f
Cw__144_ _144_ VSSA 2.488f
Cw__145_ _145_ VSSA 1.793f
Cw__146_ _146_ VSSA 0.461f
Cw__147_ _147_ VSSA 0.403f
Cw__148_ _148_ VSSA 2.231f
Cw__149_ _149_ VSSA 1.663f
Cw__14_ _14_ VSSA 0.412f
Cw__150_ _150_ VSSA 1.224f
Cw__151_ _151_ VSSA 0.340f
Cw__152_ _152_ VSSA 2.162f
Cw__153_ _153_ VSSA 3.494f
Cw__154_ _154_ VSSA 0.195f
Cw__155_ _155_ VSSA 0.265f
Cw__156_ _156_ VSSA 1.206f
Cw__157_ _157_ VSSA 1.808f
Cw__158_ _158_ VSSA 2.154f
Cw__159_ _159_ VSSA 6.407f
Cw__15_ _15_ VSSA 1.921f
Cw__160_ _160_ VSSA 2.840f
Cw__161_ _161_ VSSA 1.031f
Cw__162_ _162_ VSSA 6.065f
Cw__163_ _163_ VSSA 2.342f
Cw__164_ _164_ VSSA 0.696f
Cw__165_ _165_ VSSA 0.218f
Cw__166_ _166_ VSSA 0.941f
Cw__167_ _167_ VSSA 0.606f
Cw__168_ _168_ VSSA 2.053f
Cw__169_ _169_ VSSA 0.567f
Cw__16_ _16_ VSSA 0.564f
Cw__170_ _170_ VSSA 5.219f
Cw__171_ _171_ VSSA 1.013f
Cw__172_ _172_ VSSA 2.916f
Cw__173_ _173_ VSSA 3.276f
Cw__174_ _174_ VSSA 0.247f
Cw__175_ _175_ VSSA 8.255f
Cw__176_ _176_ VSSA 1.416f
Cw__177_ _177_ VSSA 0.526f
Cw__178_ _178_ VSSA 0.319f
Cw__179_ _179_ VSSA 3.774f
Cw__17_ _17_ VSSA 1.643f
Cw__180_ _180_ VSSA 0.370f
Cw__181_ _181_ VSSA 1.265f
Cw__182_ _182_ VSSA 1.384f
Cw__183_ _183_ VSSA 0.603f
Cw__184_ _184_ VSSA 1.676f
Cw__185_ _185_ VSSA 0.698f
Cw__186_ _186_ VSSA 5.463f
Cw__187_ _187_ VSSA 0.246f
Cw__188_ _188_ VSSA 1.142f
Cw__189_ _189_ VSSA 0.510f
Cw__18_ _18_ VSSA 0.686f
Cw__190_ _190_ VSSA 1.461f
Cw__191_ _191_ VSSA 0.617f
Cw__192_ _192_ VSSA 0.586f
Cw__193_ _193_ VSSA 0.627f
Cw__194_ _194_ VSSA 0.918f
Cw__195_ _195_ VSSA 0.484f
Cw__196_ _196_ VSSA 1.199f
Cw__197_ _197_ VSSA 0.348f
Cw__198_ _198_ VSSA 0.695f
Cw__199_ _199_ VSSA 0.580f
Cw__19_ _19_ VSSA 2.340f
Cw__1_ _1_ VSSA 0.151f
Cw__200_ _200_ VSSA 2.949f
Cw__201_ _201_ VSSA 0.939f
Cw__202_ _202_ VSSA 0.993f
Cw__203_ _203_ VSSA 0.699f
Cw__204_ _204_ VSSA 0.699f
Cw__205_ _205_ VSSA 0.903f
Cw__206_ _206_ VSSA 0.800f
Cw__207_ _207_ VSSA 0.501f
Cw__208_ _208_ VSSA 0.746f
Cw__209_ _209_ VSSA 2.046f
Cw__20_ _20_ VSSA 0.662f
Cw__210_ _210_ VSSA 3.128f
Cw__211_ _211_ VSSA 1.565f
Cw__212_ _212_ VSSA 0.365f
Cw__213_ _213_ VSSA 1.264f
Cw__214_ _214_ VSSA 1.034f
Cw__215_ _215_ VSSA 0.896f
Cw__216_ _216_ VSSA 1.926f
Cw__217_ _217_ VSSA 0.627f
Cw__218_ _218_ VSSA 0.832f
Cw__219_ _219_ VSSA 0.142f
Cw__21_ _21_ VSSA 0.391f
Cw__220_ _220_ VSSA 0.574f
Cw__221_ _221_ VSSA 1.258f
Cw__222_ _222_ VSSA 3.247f
Cw__223_ _223_ VSSA 0.143f
Cw__224_ _224_ VSSA 3.264f
Cw__225_ _225_ VSSA 1.460f
Cw__226_ _226_ VSSA 0.943f
Cw__227_ _227_ VSSA 1.214f
Cw__228_ _228_ VSSA 0.191f
Cw__229_ _229_ VSSA 2.274f
Cw__22_ _22_ VSSA 0.847f
Cw__230_ _230_ VSSA 2.883f
Cw__231_ _231_ VSSA 0.212f
Cw__232_ _232_ VSSA 1.043f
Cw__233_ _233_ VSSA 3.219f
Cw__234_ _234_ VSSA 2.467f
Cw__235_ _235_ VSSA 0.718f
Cw__236_ _236_ VSSA 2.917f
Cw__237_ _237_ VSSA 0.479f
Cw__238_ _238_ VSSA 0.276f
Cw__239_ _239_ VSSA 0.760f
Cw__23_ _23_ VSSA 1.915f
Cw__240_ _240_ VSSA 1.832f
Cw__241_ _241_ VSSA 7.045f
Cw__242_ _242_ VSSA 10.267f
Cw__243_ _243_ VSSA 7.301f
Cw__244_ _244_ VSSA 2.439f
Cw__245_ _245_ VSSA 1.288f
Cw__246_ _246_ VSSA 0.503f
Cw__247_ _247_ VSSA 0.324f
Cw__248_ _248_ VSSA 0.484f
Cw__249_ _249_ VSSA 1.300f
Cw__24_ _24_ VSSA 1.747f
Cw__250_ _250_ VSSA 1.412f
Cw__251_ _251_ VSSA 2.466f
Cw__252_ _252_ VSSA 3.426f
Cw__253_ _253_ VSSA 1.690f
Cw__254_ _254_ VSSA 2.086f
Cw__255_ _255_ VSSA 0.350f
Cw__256_ _256_ VSSA 0.879f
Cw__257_ _257_ VSSA 0.609f
Cw__258_ _258_ VSSA 3.424f
Cw__259_ _259_ VSSA 5.034f
Cw__25_ _25_ VSSA 0.582f
Cw__260_ _260_ VSSA 0.497f
Cw__261_ _261_ VSSA 1.655f
Cw__262_ _262_ VSSA 0.903f
Cw__263_ _263_ VSSA 2.699f
Cw__264_ _264_ VSSA 0.281f
Cw__265_ _265_ VSSA 0.440f
Cw__26_ _26_ VSSA 0.421f
Cw__27_ _27_ VSSA 0.918f
Cw__28_ _28_ VSSA 1.712f
Cw__29_ _29_ VSSA 1.877f
Cw__2_ _2_ VSSA 0.877f
Cw__30_ _30_ VSSA 2.545f
Cw__31_ _31_ VSSA 1.690f
Cw__32_ _32_ VSSA 6.418f
Cw__33_ _33_ VSSA 0.424f
Cw__34_ _34_ VSSA 7.282f
Cw__35_ _35_ VSSA 1.166f
Cw__36_ _36_ VSSA 1.309f
Cw__37_ _37_ VSSA 1.043f
Cw__38_ _38_ VSSA 1.341f
Cw__39_ _39_ VSSA 1.653f
Cw__3_ _3_ VSSA 0.348f
Cw__40_ _40_ VSSA 0.512f
Cw__41_ _41_ VSSA 1.031f
Cw__42_ _42_ VSSA 2.492f
Cw__43_ _43_ VSSA 4.849f
Cw__44_ _44_ VSSA 1.690f
Cw__45_ _45_ VSSA 0.707f
Cw__46_ _46_ VSSA 3.817f
Cw__47_ _47_ VSSA 1.168f
Cw__48_ _48_ VSSA 1.313f
Cw__49_ _49_ VSSA 0.985f
Cw__4_ _4_ VSSA 1.292f
Cw__50_ _50_ VSSA 1.452f
Cw__51_ _51_ VSSA 0.933f
Cw__52_ _52_ VSSA 0.223f
Cw__53_ _53_ VSSA 0.543f
Cw__54_ _54_ VSSA 5.787f
Cw__55_ _55_ VSSA 0.157f
Cw__56_ _56_ VSSA 0.930f
Cw__57_ _57_ VSSA 0.829f
Cw__58_ _58_ VSSA 0.834f
Cw__59_ _59_ VSSA 3.174f
Cw__5_ _5_ VSSA 1.735f
Cw__60_ _60_ VSSA 1.887f
Cw__61_ _61_ VSSA 0.436f
Cw__62_ _62_ VSSA 2.088f
Cw__63_ _63_ VSSA 0.868f
Cw__64_ _64_ VSSA 0.353f
Cw__65_ _65_ VSSA 0.735f
Cw__66_ _66_ VSSA 0.624f
Cw__67_ _67_ VSSA 1.250f
Cw__68_ _68_ VSSA 0.859f
Cw__69_ _69_ VSSA 0.839f
Cw__6_ _6_ VSSA 2.250f
Cw__70_ _70_ VSSA 0.302f
Cw__71_ _71_ VSSA 0.917f
Cw__72_ _72_ VSSA 0.695f
Cw__73_ _73_ VSSA 1.344f
Cw__74_ _74_ VSSA 1.073f
Cw__75_ _75_ VSSA 1.691f
Cw__76_ _76_ VSSA 0.577f
Cw__77_ _77_ VSSA 1.399f
Cw__78_ _78_ VSSA 2.346f
Cw__79_ _79_ VSSA 0.911f
Cw__7_ _7_ VSSA 0.818f
Cw__80_ _80_ VSSA 0.691f
Cw__81_ _81_ VSSA 2.596f
Cw__82_ _82_ VSSA 1.941f
Cw__83_ _83_ VSSA 1.101f
Cw__84_ _84_ VSSA 1.536f
Cw__85_ _85_ VSSA 1.500f
Cw__86_ _86_ VSSA 1.323f
Cw__87_ _87_ VSSA 0.233f
Cw__88_ _88_ VSSA 2.024f
Cw__89_ _89_ VSSA 5.164f
Cw__8_ _8_ VSSA 1.059f
Cw__90_ _90_ VSSA 1.447f
Cw__91_ _91_ VSSA 4.317f
Cw__92_ _92_ VSSA 0.664f
Cw__93_ _93_ VSSA 4.514f
Cw__94_ _94_ VSSA 0.493f
Cw__95_ _95_ VSSA 1.021f
Cw__96_ _96_ VSSA 0.284f
Cw__97_ _97_ VSSA 1.498f
Cw__98_ _98_ VSSA 0.928f
Cw__99_ _99_ VSSA 0.394f
Cw__9_ _9_ VSSA 0.407f
Cw_code_0 code_0 VSSA 0.767f
Cw_code_1 code_1 VSSA 1.376f
Cw_code_2 code_2 VSSA 0.622f
Cw_code_3 code_3 VSSA 0.279f
Cw_code_4 code_4 VSSA 0.450f
Cw_code_5 code_5 VSSA 0.479f
Cw_code_6 code_6 VSSA 0.393f
Cw_code_7 code_7 VSSA 0.358f
Cw_code_8 code_8 VSSA 0.512f
Cw_code_9 code_9 VSSA 3.594f
Cw_raw_q_0 raw_q_0 VSSA 16.025f
Cw_raw_q_1 raw_q_1 VSSA 19.262f
Cw_raw_q_10 raw_q_10 VSSA 22.003f
Cw_raw_q_11 raw_q_11 VSSA 14.413f
Cw_raw_q_2 raw_q_2 VSSA 11.311f
Cw_raw_q_3 raw_q_3 VSSA 15.079f
Cw_raw_q_4 raw_q_4 VSSA 20.861f
Cw_raw_q_5 raw_q_5 VSSA 25.955f
Cw_raw_q_6 raw_q_6 VSSA 26.716f
Cw_raw_q_7 raw_q_7 VSSA 27.408f
Cw_raw_q_8 raw_q_8 VSSA 27.533f
Cw_raw_q_9 raw_q_9 VSSA 25.859f
.ends recsar_enc_core

* top: 308 cells in all
.subckt recsar_enc CLK SLEEP AWAKE EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDDAI VDDSW VSSA
Xu_aon SLEEP DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 dout_sw_9 dout_sw_8 dout_sw_7 dout_sw_6 dout_sw_5 dout_sw_4 dout_sw_3 dout_sw_2 dout_sw_1 dout_sw_0 VDDAI VSSA recsar_enc_aon
Xu_core CLK AWAKE EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 dout_sw_9 dout_sw_8 dout_sw_7 dout_sw_6 dout_sw_5 dout_sw_4 dout_sw_3 dout_sw_2 dout_sw_1 dout_sw_0 VDDSW VSSA recsar_enc_core
.ends recsar_enc
