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
Cw_DOUT0 DOUT0 VSSA 0.611f
Cw_DOUT1 DOUT1 VSSA 0.933f
Cw_DOUT2 DOUT2 VSSA 0.266f
Cw_DOUT3 DOUT3 VSSA 0.177f
Cw_DOUT4 DOUT4 VSSA 0.189f
Cw_DOUT5 DOUT5 VSSA 0.285f
Cw_DOUT6 DOUT6 VSSA 0.313f
Cw_DOUT7 DOUT7 VSSA 0.532f
Cw_DOUT8 DOUT8 VSSA 0.208f
Cw_DOUT9 DOUT9 VSSA 0.525f
Cw_DOUT_SW0 DOUT_SW0 VSSA 0.110f
Cw_DOUT_SW1 DOUT_SW1 VSSA 0.196f
Cw_DOUT_SW2 DOUT_SW2 VSSA 0.179f
Cw_DOUT_SW3 DOUT_SW3 VSSA 0.226f
Cw_DOUT_SW4 DOUT_SW4 VSSA 0.466f
Cw_DOUT_SW5 DOUT_SW5 VSSA 0.205f
Cw_DOUT_SW6 DOUT_SW6 VSSA 0.144f
Cw_DOUT_SW7 DOUT_SW7 VSSA 0.256f
Cw_DOUT_SW8 DOUT_SW8 VSSA 0.147f
Cw_DOUT_SW9 DOUT_SW9 VSSA 0.197f
Cw_SLEEP SLEEP VSSA 7.527f
.ends recsar_enc_aon

* recsar_enc_core: 303 cells
.subckt recsar_enc_core CLK AWAKE EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDDSW VSSA
X_271_ raw_q_11 VSSA VSSA VDDSW VDDSW _248_ sky130_fd_sc_hd__inv_1
X_272_ raw_q_7 VSSA VSSA VDDSW VDDSW _247_ sky130_fd_sc_hd__inv_1
X_273_ raw_q_10 VSSA VSSA VDDSW VDDSW _246_ sky130_fd_sc_hd__inv_1
X_274_ raw_q_5 VSSA VSSA VDDSW VDDSW _245_ sky130_fd_sc_hd__inv_1
X_275_ raw_q_6 VSSA VSSA VDDSW VDDSW _244_ sky130_fd_sc_hd__inv_1
X_276_ raw_q_4 VSSA VSSA VDDSW VDDSW _243_ sky130_fd_sc_hd__inv_1
X_277_ raw_q_2 VSSA VSSA VDDSW VDDSW _242_ sky130_fd_sc_hd__inv_1
X_278_ raw_q_3 VSSA VSSA VDDSW VDDSW _241_ sky130_fd_sc_hd__inv_1
X_279_ raw_q_0 VSSA VSSA VDDSW VDDSW _240_ sky130_fd_sc_hd__inv_1
X_280_ raw_q_8 raw_q_9 VSSA VSSA VDDSW VDDSW _239_ sky130_fd_sc_hd__nor2_1
X_281_ raw_q_11 raw_q_10 VSSA VSSA VDDSW VDDSW _238_ sky130_fd_sc_hd__nor2_1
X_282_ raw_q_11 raw_q_10 VSSA VSSA VDDSW VDDSW _237_ sky130_fd_sc_hd__xnor2_1
X_283_ raw_q_11 _239_ VSSA VSSA VDDSW VDDSW _236_ sky130_fd_sc_hd__nor2_1
X_284_ raw_q_7 _238_ _236_ VSSA VSSA VDDSW VDDSW _235_ sky130_fd_sc_hd__a21oi_1
X_285_ raw_q_8 raw_q_9 _237_ _235_ VSSA VSSA VDDSW VDDSW _234_ sky130_fd_sc_hd__o31ai_1
X_286_ raw_q_5 raw_q_6 VSSA VSSA VDDSW VDDSW _233_ sky130_fd_sc_hd__nor2_1
X_287_ raw_q_11 _247_ VSSA VSSA VDDSW VDDSW _232_ sky130_fd_sc_hd__nor2_1
X_288_ raw_q_11 raw_q_7 VSSA VSSA VDDSW VDDSW _231_ sky130_fd_sc_hd__xor2_1
X_289_ _233_ _231_ VSSA VSSA VDDSW VDDSW _230_ sky130_fd_sc_hd__nor2_1
X_290_ raw_q_7 raw_q_8 VSSA VSSA VDDSW VDDSW _229_ sky130_fd_sc_hd__nor2b_1
X_291_ raw_q_11 raw_q_8 VSSA VSSA VDDSW VDDSW _228_ sky130_fd_sc_hd__xnor2_1
X_292_ raw_q_7 _228_ _229_ VSSA VSSA VDDSW VDDSW _227_ sky130_fd_sc_hd__a21oi_1
X_293_ _230_ _227_ VSSA VSSA VDDSW VDDSW _226_ sky130_fd_sc_hd__nand2_1
X_294_ raw_q_8 raw_q_9 _232_ VSSA VSSA VDDSW VDDSW _225_ sky130_fd_sc_hd__nor3_1
X_295_ raw_q_8 _232_ raw_q_9 VSSA VSSA VDDSW VDDSW _224_ sky130_fd_sc_hd__o21a_1
X_296_ raw_q_8 raw_q_9 VSSA VSSA VDDSW VDDSW _223_ sky130_fd_sc_hd__and2_1
X_297_ _239_ _223_ VSSA VSSA VDDSW VDDSW _222_ sky130_fd_sc_hd__nor2_1
X_298_ _225_ _224_ VSSA VSSA VDDSW VDDSW _221_ sky130_fd_sc_hd__nor2_1
X_299_ raw_q_10 _225_ VSSA VSSA VDDSW VDDSW _220_ sky130_fd_sc_hd__xnor2_1
X_300_ _226_ _221_ _220_ VSSA VSSA VDDSW VDDSW _219_ sky130_fd_sc_hd__nor3_1
X_301_ raw_q_5 raw_q_6 VSSA VSSA VDDSW VDDSW _218_ sky130_fd_sc_hd__xor2_1
X_302_ _247_ _239_ _223_ VSSA VSSA VDDSW VDDSW _217_ sky130_fd_sc_hd__o21bai_1
X_303_ _218_ _217_ VSSA VSSA VDDSW VDDSW _216_ sky130_fd_sc_hd__nand2b_1
X_304_ _233_ _231_ VSSA VSSA VDDSW VDDSW _215_ sky130_fd_sc_hd__xor2_1
X_305_ _216_ _215_ VSSA VSSA VDDSW VDDSW _214_ sky130_fd_sc_hd__nor2b_1
X_306_ _230_ _227_ VSSA VSSA VDDSW VDDSW _213_ sky130_fd_sc_hd__xnor2_1
X_307_ _213_ VSSA VSSA VDDSW VDDSW _212_ sky130_fd_sc_hd__inv_1
X_308_ _214_ _212_ VSSA VSSA VDDSW VDDSW _211_ sky130_fd_sc_hd__nand2_1
X_309_ raw_q_11 raw_q_6 VSSA VSSA VDDSW VDDSW _210_ sky130_fd_sc_hd__xor2_1
X_310_ raw_q_5 _210_ VSSA VSSA VDDSW VDDSW _209_ sky130_fd_sc_hd__nor2_1
X_311_ _248_ raw_q_6 _209_ VSSA VSSA VDDSW VDDSW _208_ sky130_fd_sc_hd__a21oi_1
X_312_ raw_q_7 _222_ VSSA VSSA VDDSW VDDSW _207_ sky130_fd_sc_hd__xnor2_1
X_313_ _208_ _207_ VSSA VSSA VDDSW VDDSW _206_ sky130_fd_sc_hd__nor2_1
X_314_ _208_ _207_ VSSA VSSA VDDSW VDDSW _205_ sky130_fd_sc_hd__xor2_1
X_315_ raw_q_4 _205_ _206_ VSSA VSSA VDDSW VDDSW _204_ sky130_fd_sc_hd__a21oi_1
X_316_ _218_ _217_ VSSA VSSA VDDSW VDDSW _203_ sky130_fd_sc_hd__xor2_1
X_317_ _204_ _203_ VSSA VSSA VDDSW VDDSW _202_ sky130_fd_sc_hd__nor2_1
X_318_ _216_ _215_ VSSA VSSA VDDSW VDDSW _201_ sky130_fd_sc_hd__xnor2_1
X_319_ _202_ _201_ VSSA VSSA VDDSW VDDSW _200_ sky130_fd_sc_hd__nand2_1
X_320_ _214_ _212_ VSSA VSSA VDDSW VDDSW _199_ sky130_fd_sc_hd__xnor2_1
X_321_ raw_q_5 _210_ VSSA VSSA VDDSW VDDSW _198_ sky130_fd_sc_hd__xnor2_1
X_322_ raw_q_4 _242_ VSSA VSSA VDDSW VDDSW _197_ sky130_fd_sc_hd__nand2_1
X_323_ raw_q_4 _242_ raw_q_7 VSSA VSSA VDDSW VDDSW _196_ sky130_fd_sc_hd__o21ai_1
X_324_ _197_ _196_ VSSA VSSA VDDSW VDDSW _195_ sky130_fd_sc_hd__nand2_1
X_325_ _198_ _195_ VSSA VSSA VDDSW VDDSW _194_ sky130_fd_sc_hd__nor2_1
X_326_ _198_ _195_ VSSA VSSA VDDSW VDDSW _193_ sky130_fd_sc_hd__xor2_1
X_327_ raw_q_3 _193_ _194_ VSSA VSSA VDDSW VDDSW _192_ sky130_fd_sc_hd__a21oi_1
X_328_ _243_ _205_ VSSA VSSA VDDSW VDDSW _191_ sky130_fd_sc_hd__xnor2_1
X_329_ _192_ _191_ VSSA VSSA VDDSW VDDSW _190_ sky130_fd_sc_hd__nand2b_1
X_330_ _204_ _203_ VSSA VSSA VDDSW VDDSW _189_ sky130_fd_sc_hd__xor2_1
X_331_ _190_ _189_ VSSA VSSA VDDSW VDDSW _188_ sky130_fd_sc_hd__nor2b_1
X_332_ _202_ _201_ VSSA VSSA VDDSW VDDSW _187_ sky130_fd_sc_hd__xnor2_1
X_333_ _187_ VSSA VSSA VDDSW VDDSW _186_ sky130_fd_sc_hd__inv_1
X_334_ _188_ _186_ VSSA VSSA VDDSW VDDSW _185_ sky130_fd_sc_hd__nand2_1
X_335_ _245_ _210_ VSSA VSSA VDDSW VDDSW _184_ sky130_fd_sc_hd__nand2_1
X_336_ _248_ _244_ _184_ VSSA VSSA VDDSW VDDSW _183_ sky130_fd_sc_hd__o21ai_1
X_337_ raw_q_4 raw_q_2 VSSA VSSA VDDSW VDDSW _182_ sky130_fd_sc_hd__xnor2_1
X_338_ raw_q_4 raw_q_2 VSSA VSSA VDDSW VDDSW _181_ sky130_fd_sc_hd__xor2_1
X_339_ raw_q_7 _182_ VSSA VSSA VDDSW VDDSW _180_ sky130_fd_sc_hd__xnor2_1
X_340_ _183_ _180_ VSSA VSSA VDDSW VDDSW _179_ sky130_fd_sc_hd__nand2_1
X_341_ _241_ _193_ VSSA VSSA VDDSW VDDSW _178_ sky130_fd_sc_hd__xnor2_1
X_342_ _183_ _180_ _178_ VSSA VSSA VDDSW VDDSW _177_ sky130_fd_sc_hd__nand3_1
X_343_ _192_ _191_ VSSA VSSA VDDSW VDDSW _176_ sky130_fd_sc_hd__xnor2_1
X_344_ _177_ _176_ VSSA VSSA VDDSW VDDSW _175_ sky130_fd_sc_hd__nor2b_1
X_345_ _190_ _189_ VSSA VSSA VDDSW VDDSW _174_ sky130_fd_sc_hd__xnor2_1
X_346_ raw_q_8 raw_q_10 VSSA VSSA VDDSW VDDSW _173_ sky130_fd_sc_hd__xnor2_1
X_347_ raw_q_7 raw_q_8 _246_ VSSA VSSA VDDSW VDDSW _172_ sky130_fd_sc_hd__maj3_1
X_348_ _198_ _172_ VSSA VSSA VDDSW VDDSW _171_ sky130_fd_sc_hd__xnor2_1
X_349_ raw_q_3 raw_q_1 VSSA VSSA VDDSW VDDSW _170_ sky130_fd_sc_hd__nor2b_1
X_350_ raw_q_3 raw_q_1 VSSA VSSA VDDSW VDDSW _169_ sky130_fd_sc_hd__xnor2_1
X_351_ _198_ _172_ _169_ VSSA VSSA VDDSW VDDSW _168_ sky130_fd_sc_hd__maj3_1
X_352_ _183_ _180_ VSSA VSSA VDDSW VDDSW _167_ sky130_fd_sc_hd__xor2_1
X_353_ _168_ _167_ VSSA VSSA VDDSW VDDSW _166_ sky130_fd_sc_hd__xnor2_1
X_354_ _170_ _168_ _167_ VSSA VSSA VDDSW VDDSW _165_ sky130_fd_sc_hd__maj3_1
X_355_ _179_ _178_ VSSA VSSA VDDSW VDDSW _164_ sky130_fd_sc_hd__xnor2_1
X_356_ _165_ _164_ VSSA VSSA VDDSW VDDSW _163_ sky130_fd_sc_hd__nand2_1
X_357_ _177_ _176_ VSSA VSSA VDDSW VDDSW _162_ sky130_fd_sc_hd__xnor2_1
X_358_ _165_ _164_ _162_ VSSA VSSA VDDSW VDDSW _161_ sky130_fd_sc_hd__nand3_1
X_359_ raw_q_9 raw_q_6 VSSA VSSA VDDSW VDDSW _160_ sky130_fd_sc_hd__nor2_1
X_360_ _247_ _173_ VSSA VSSA VDDSW VDDSW _159_ sky130_fd_sc_hd__xnor2_1
X_361_ raw_q_9 raw_q_6 _159_ VSSA VSSA VDDSW VDDSW _158_ sky130_fd_sc_hd__o21ai_1
X_362_ _160_ _159_ VSSA VSSA VDDSW VDDSW _157_ sky130_fd_sc_hd__xor2_1
X_363_ _240_ _157_ _158_ VSSA VSSA VDDSW VDDSW _156_ sky130_fd_sc_hd__o21ai_1
X_364_ _171_ _169_ VSSA VSSA VDDSW VDDSW _155_ sky130_fd_sc_hd__xnor2_1
X_365_ _156_ _155_ VSSA VSSA VDDSW VDDSW _154_ sky130_fd_sc_hd__nand2_1
X_366_ _170_ _166_ VSSA VSSA VDDSW VDDSW _153_ sky130_fd_sc_hd__xor2_1
X_367_ _154_ _153_ VSSA VSSA VDDSW VDDSW _152_ sky130_fd_sc_hd__nor2_1
X_368_ _165_ _164_ VSSA VSSA VDDSW VDDSW _151_ sky130_fd_sc_hd__xnor2_1
X_369_ _154_ _153_ _151_ VSSA VSSA VDDSW VDDSW _150_ sky130_fd_sc_hd__nor3_1
X_370_ raw_q_9 raw_q_6 VSSA VSSA VDDSW VDDSW _149_ sky130_fd_sc_hd__nand2_1
X_371_ raw_q_9 raw_q_6 VSSA VSSA VDDSW VDDSW _148_ sky130_fd_sc_hd__xnor2_1
X_372_ raw_q_7 raw_q_8 VSSA VSSA VDDSW VDDSW _147_ sky130_fd_sc_hd__nand2_1
X_373_ _148_ _147_ VSSA VSSA VDDSW VDDSW _146_ sky130_fd_sc_hd__xor2_1
X_374_ _181_ _148_ _147_ VSSA VSSA VDDSW VDDSW _145_ sky130_fd_sc_hd__maj3_1
X_375_ raw_q_0 _157_ VSSA VSSA VDDSW VDDSW _144_ sky130_fd_sc_hd__xnor2_1
X_376_ raw_q_4 raw_q_2 VSSA VSSA VDDSW VDDSW _143_ sky130_fd_sc_hd__nor2_1
X_377_ _145_ _144_ VSSA VSSA VDDSW VDDSW _142_ sky130_fd_sc_hd__xor2_1
X_378_ _145_ _144_ _143_ VSSA VSSA VDDSW VDDSW _141_ sky130_fd_sc_hd__maj3_1
X_379_ _156_ _155_ VSSA VSSA VDDSW VDDSW _140_ sky130_fd_sc_hd__xnor2_1
X_380_ _140_ _141_ VSSA VSSA VDDSW VDDSW _139_ sky130_fd_sc_hd__nand2b_1
X_381_ _154_ _153_ VSSA VSSA VDDSW VDDSW _138_ sky130_fd_sc_hd__xor2_1
X_382_ _139_ _138_ VSSA VSSA VDDSW VDDSW _137_ sky130_fd_sc_hd__nand2b_1
X_383_ raw_q_7 raw_q_8 VSSA VSSA VDDSW VDDSW _136_ sky130_fd_sc_hd__xnor2_1
X_384_ raw_q_11 raw_q_10 _136_ VSSA VSSA VDDSW VDDSW _135_ sky130_fd_sc_hd__o21ai_1
X_385_ _238_ _136_ VSSA VSSA VDDSW VDDSW _134_ sky130_fd_sc_hd__xnor2_1
X_386_ raw_q_3 _134_ VSSA VSSA VDDSW VDDSW _133_ sky130_fd_sc_hd__nand2_1
X_387_ _135_ _133_ VSSA VSSA VDDSW VDDSW _132_ sky130_fd_sc_hd__nand2_1
X_388_ _182_ _146_ VSSA VSSA VDDSW VDDSW _131_ sky130_fd_sc_hd__xnor2_1
X_389_ _132_ _131_ VSSA VSSA VDDSW VDDSW _130_ sky130_fd_sc_hd__nand2_1
X_390_ _143_ _142_ VSSA VSSA VDDSW VDDSW _129_ sky130_fd_sc_hd__xnor2_1
X_391_ _130_ _129_ VSSA VSSA VDDSW VDDSW _128_ sky130_fd_sc_hd__nor2_1
X_392_ _141_ _140_ VSSA VSSA VDDSW VDDSW _127_ sky130_fd_sc_hd__xnor2_1
X_393_ _128_ _127_ VSSA VSSA VDDSW VDDSW _126_ sky130_fd_sc_hd__and2_1
X_394_ _128_ _127_ VSSA VSSA VDDSW VDDSW _125_ sky130_fd_sc_hd__xnor2_1
X_395_ _247_ raw_q_8 raw_q_3 VSSA VSSA VDDSW VDDSW _124_ sky130_fd_sc_hd__maj3_1
X_396_ _245_ _148_ VSSA VSSA VDDSW VDDSW _123_ sky130_fd_sc_hd__xnor2_1
X_397_ _237_ _124_ _123_ VSSA VSSA VDDSW VDDSW _122_ sky130_fd_sc_hd__maj3_1
X_398_ _241_ _134_ VSSA VSSA VDDSW VDDSW _121_ sky130_fd_sc_hd__xnor2_1
X_399_ raw_q_5 _160_ _149_ VSSA VSSA VDDSW VDDSW _120_ sky130_fd_sc_hd__o21ai_1
X_400_ _122_ _121_ _120_ VSSA VSSA VDDSW VDDSW _119_ sky130_fd_sc_hd__maj3_1
X_401_ _132_ _131_ VSSA VSSA VDDSW VDDSW _118_ sky130_fd_sc_hd__xnor2_1
X_402_ _118_ _119_ VSSA VSSA VDDSW VDDSW _117_ sky130_fd_sc_hd__nand2b_1
X_403_ _129_ _117_ VSSA VSSA VDDSW VDDSW _116_ sky130_fd_sc_hd__or2_1
X_404_ raw_q_0 raw_q_5 VSSA VSSA VDDSW VDDSW _115_ sky130_fd_sc_hd__nor2b_1
X_405_ raw_q_5 raw_q_0 VSSA VSSA VDDSW VDDSW _114_ sky130_fd_sc_hd__xor2_1
X_406_ _248_ raw_q_8 raw_q_3 VSSA VSSA VDDSW VDDSW _113_ sky130_fd_sc_hd__maj3_1
X_407_ _114_ _113_ VSSA VSSA VDDSW VDDSW _112_ sky130_fd_sc_hd__nand2_1
X_408_ raw_q_7 raw_q_8 raw_q_3 VSSA VSSA VDDSW VDDSW _111_ sky130_fd_sc_hd__xnor3_1
X_409_ raw_q_9 _246_ VSSA VSSA VDDSW VDDSW _110_ sky130_fd_sc_hd__nor2_1
X_410_ raw_q_9 raw_q_10 VSSA VSSA VDDSW VDDSW _109_ sky130_fd_sc_hd__xnor2_1
X_411_ _115_ _109_ VSSA VSSA VDDSW VDDSW _108_ sky130_fd_sc_hd__xor2_1
X_412_ _111_ _108_ VSSA VSSA VDDSW VDDSW _107_ sky130_fd_sc_hd__xnor2_1
X_413_ _114_ _113_ _107_ VSSA VSSA VDDSW VDDSW _106_ sky130_fd_sc_hd__nand3_1
X_414_ _112_ _107_ VSSA VSSA VDDSW VDDSW _105_ sky130_fd_sc_hd__xnor2_1
X_415_ raw_q_1 _105_ VSSA VSSA VDDSW VDDSW _104_ sky130_fd_sc_hd__nand2_1
X_416_ _241_ _136_ _229_ VSSA VSSA VDDSW VDDSW _103_ sky130_fd_sc_hd__a21oi_1
X_417_ _115_ _111_ _109_ VSSA VSSA VDDSW VDDSW _102_ sky130_fd_sc_hd__maj3_1
X_418_ _181_ _110_ VSSA VSSA VDDSW VDDSW _101_ sky130_fd_sc_hd__nor2_1
X_419_ _181_ _110_ VSSA VSSA VDDSW VDDSW _100_ sky130_fd_sc_hd__xnor2_1
X_420_ _102_ _100_ VSSA VSSA VDDSW VDDSW _99_ sky130_fd_sc_hd__xnor2_1
X_421_ _103_ _99_ VSSA VSSA VDDSW VDDSW _98_ sky130_fd_sc_hd__xnor2_1
X_422_ _106_ _104_ _98_ VSSA VSSA VDDSW VDDSW _97_ sky130_fd_sc_hd__a21oi_1
X_423_ _247_ raw_q_6 _243_ VSSA VSSA VDDSW VDDSW _96_ sky130_fd_sc_hd__maj3_1
X_424_ raw_q_7 raw_q_9 VSSA VSSA VDDSW VDDSW _95_ sky130_fd_sc_hd__nand2_1
X_425_ raw_q_3 raw_q_10 VSSA VSSA VDDSW VDDSW _94_ sky130_fd_sc_hd__nor2b_1
X_426_ raw_q_10 raw_q_3 VSSA VSSA VDDSW VDDSW _93_ sky130_fd_sc_hd__xnor2_1
X_427_ raw_q_7 raw_q_9 _93_ VSSA VSSA VDDSW VDDSW _92_ sky130_fd_sc_hd__a21oi_1
X_428_ raw_q_7 raw_q_6 raw_q_4 VSSA VSSA VDDSW VDDSW _91_ sky130_fd_sc_hd__xnor3_1
X_429_ _91_ VSSA VSSA VDDSW VDDSW _90_ sky130_fd_sc_hd__inv_1
X_430_ raw_q_11 raw_q_9 VSSA VSSA VDDSW VDDSW _89_ sky130_fd_sc_hd__nand2_1
X_431_ raw_q_11 raw_q_9 VSSA VSSA VDDSW VDDSW _88_ sky130_fd_sc_hd__xor2_1
X_432_ raw_q_11 raw_q_8 raw_q_9 VSSA VSSA VDDSW VDDSW _87_ sky130_fd_sc_hd__xnor3_1
X_433_ raw_q_9 _228_ VSSA VSSA VDDSW VDDSW _86_ sky130_fd_sc_hd__xnor2_1
X_434_ _94_ _91_ _87_ VSSA VSSA VDDSW VDDSW _85_ sky130_fd_sc_hd__xnor3_1
X_435_ _92_ _85_ VSSA VSSA VDDSW VDDSW _84_ sky130_fd_sc_hd__nor2_1
X_436_ _92_ _85_ VSSA VSSA VDDSW VDDSW _83_ sky130_fd_sc_hd__nand2_1
X_437_ _244_ raw_q_2 raw_q_1 VSSA VSSA VDDSW VDDSW _82_ sky130_fd_sc_hd__maj3_1
X_438_ raw_q_7 raw_q_9 VSSA VSSA VDDSW VDDSW _81_ sky130_fd_sc_hd__or2_1
X_439_ raw_q_6 raw_q_2 raw_q_1 VSSA VSSA VDDSW VDDSW _80_ sky130_fd_sc_hd__xor3_1
X_440_ _95_ _81_ _80_ VSSA VSSA VDDSW VDDSW _79_ sky130_fd_sc_hd__a21oi_1
X_441_ _95_ _93_ VSSA VSSA VDDSW VDDSW _78_ sky130_fd_sc_hd__xnor2_1
X_442_ _79_ _78_ _82_ VSSA VSSA VDDSW VDDSW _77_ sky130_fd_sc_hd__o21ai_1
X_443_ _79_ _78_ VSSA VSSA VDDSW VDDSW _76_ sky130_fd_sc_hd__nand2_1
X_444_ _83_ _77_ _76_ _84_ VSSA VSSA VDDSW VDDSW _75_ sky130_fd_sc_hd__a31oi_1
X_445_ _83_ _77_ _76_ _84_ _96_ VSSA VSSA VDDSW VDDSW _74_ sky130_fd_sc_hd__a311oi_1
X_446_ raw_q_11 _239_ _223_ VSSA VSSA VDDSW VDDSW _73_ sky130_fd_sc_hd__o21bai_1
X_447_ raw_q_5 _73_ VSSA VSSA VDDSW VDDSW _72_ sky130_fd_sc_hd__nand2_1
X_448_ raw_q_5 _73_ VSSA VSSA VDDSW VDDSW _71_ sky130_fd_sc_hd__xnor2_1
X_449_ _94_ _90_ _86_ VSSA VSSA VDDSW VDDSW _70_ sky130_fd_sc_hd__maj3_1
X_450_ _71_ _70_ VSSA VSSA VDDSW VDDSW _69_ sky130_fd_sc_hd__nand2_1
X_451_ raw_q_3 _228_ VSSA VSSA VDDSW VDDSW _68_ sky130_fd_sc_hd__xnor2_1
X_452_ raw_q_5 raw_q_2 _68_ VSSA VSSA VDDSW VDDSW _67_ sky130_fd_sc_hd__maj3_1
X_453_ _114_ _113_ VSSA VSSA VDDSW VDDSW _66_ sky130_fd_sc_hd__xor2_1
X_454_ _66_ _67_ VSSA VSSA VDDSW VDDSW _65_ sky130_fd_sc_hd__nand2b_1
X_455_ _71_ _70_ VSSA VSSA VDDSW VDDSW _64_ sky130_fd_sc_hd__nor2_1
X_456_ _71_ _70_ _96_ VSSA VSSA VDDSW VDDSW _63_ sky130_fd_sc_hd__o21ai_1
X_457_ _74_ _69_ _63_ _75_ _65_ VSSA VSSA VDDSW VDDSW _62_ sky130_fd_sc_hd__o221ai_1
X_458_ raw_q_5 _242_ _68_ VSSA VSSA VDDSW VDDSW _61_ sky130_fd_sc_hd__xnor3_1
X_459_ _72_ _61_ VSSA VSSA VDDSW VDDSW _60_ sky130_fd_sc_hd__nor2_1
X_460_ _67_ _66_ VSSA VSSA VDDSW VDDSW _59_ sky130_fd_sc_hd__nor2b_1
X_461_ _60_ _59_ VSSA VSSA VDDSW VDDSW _58_ sky130_fd_sc_hd__nor2_1
X_462_ _74_ _64_ VSSA VSSA VDDSW VDDSW _57_ sky130_fd_sc_hd__nand2_1
X_463_ _72_ _61_ VSSA VSSA VDDSW VDDSW _56_ sky130_fd_sc_hd__nand2_1
X_464_ _59_ _56_ _65_ VSSA VSSA VDDSW VDDSW _55_ sky130_fd_sc_hd__o21ai_1
X_465_ raw_q_1 _105_ VSSA VSSA VDDSW VDDSW _54_ sky130_fd_sc_hd__xnor2_1
X_466_ _62_ _58_ _57_ _55_ _54_ VSSA VSSA VDDSW VDDSW _53_ sky130_fd_sc_hd__a221oi_1
X_467_ _103_ _102_ _100_ VSSA VSSA VDDSW VDDSW _52_ sky130_fd_sc_hd__maj3_1
X_468_ raw_q_4 raw_q_2 raw_q_7 VSSA VSSA VDDSW VDDSW _51_ sky130_fd_sc_hd__a21oi_1
X_469_ _243_ _242_ _247_ VSSA VSSA VDDSW VDDSW _50_ sky130_fd_sc_hd__o21ai_1
X_470_ raw_q_7 raw_q_4 raw_q_2 VSSA VSSA VDDSW VDDSW _49_ sky130_fd_sc_hd__nand3_1
X_471_ _101_ _50_ _49_ VSSA VSSA VDDSW VDDSW _48_ sky130_fd_sc_hd__nand3_1
X_472_ _50_ _49_ _101_ VSSA VSSA VDDSW VDDSW _47_ sky130_fd_sc_hd__a21o_1
X_473_ _48_ _47_ VSSA VSSA VDDSW VDDSW _46_ sky130_fd_sc_hd__nand2_1
X_474_ _106_ _98_ _52_ _46_ VSSA VSSA VDDSW VDDSW _45_ sky130_fd_sc_hd__a22oi_1
X_475_ _97_ _53_ _45_ VSSA VSSA VDDSW VDDSW _44_ sky130_fd_sc_hd__o21ai_1
X_476_ raw_q_5 raw_q_6 raw_q_4 VSSA VSSA VDDSW VDDSW _43_ sky130_fd_sc_hd__xnor3_1
X_477_ _88_ _43_ VSSA VSSA VDDSW VDDSW _42_ sky130_fd_sc_hd__nor2_1
X_478_ _88_ _43_ VSSA VSSA VDDSW VDDSW _41_ sky130_fd_sc_hd__xor2_1
X_479_ _50_ _41_ VSSA VSSA VDDSW VDDSW _40_ sky130_fd_sc_hd__xnor2_1
X_480_ _242_ raw_q_0 VSSA VSSA VDDSW VDDSW _39_ sky130_fd_sc_hd__nor2_1
X_481_ raw_q_2 raw_q_0 VSSA VSSA VDDSW VDDSW _38_ sky130_fd_sc_hd__xnor2_1
X_482_ _40_ _38_ VSSA VSSA VDDSW VDDSW _37_ sky130_fd_sc_hd__xnor2_1
X_483_ _52_ _46_ _37_ _48_ VSSA VSSA VDDSW VDDSW _36_ sky130_fd_sc_hd__o22a_1
X_484_ _111_ _89_ VSSA VSSA VDDSW VDDSW _35_ sky130_fd_sc_hd__nand2_1
X_485_ _111_ _89_ VSSA VSSA VDDSW VDDSW _34_ sky130_fd_sc_hd__nor2_1
X_486_ raw_q_1 _34_ _35_ VSSA VSSA VDDSW VDDSW _33_ sky130_fd_sc_hd__o21a_1
X_487_ _237_ _124_ _123_ VSSA VSSA VDDSW VDDSW _32_ sky130_fd_sc_hd__xnor3_1
X_488_ _33_ _32_ VSSA VSSA VDDSW VDDSW _31_ sky130_fd_sc_hd__xor2_1
X_489_ _181_ _33_ _32_ VSSA VSSA VDDSW VDDSW _30_ sky130_fd_sc_hd__maj3_1
X_490_ _122_ _121_ _120_ VSSA VSSA VDDSW VDDSW _29_ sky130_fd_sc_hd__xor3_1
X_491_ _30_ _29_ VSSA VSSA VDDSW VDDSW _28_ sky130_fd_sc_hd__nor2b_1
X_492_ _29_ _30_ VSSA VSSA VDDSW VDDSW _27_ sky130_fd_sc_hd__nand2b_1
X_493_ _197_ _30_ _29_ VSSA VSSA VDDSW VDDSW _26_ sky130_fd_sc_hd__xnor3_1
X_494_ raw_q_1 _111_ _89_ VSSA VSSA VDDSW VDDSW _25_ sky130_fd_sc_hd__xnor3_1
X_495_ raw_q_4 _218_ _233_ VSSA VSSA VDDSW VDDSW _24_ sky130_fd_sc_hd__a21oi_1
X_496_ _42_ _25_ VSSA VSSA VDDSW VDDSW _23_ sky130_fd_sc_hd__xnor2_1
X_497_ _24_ _23_ VSSA VSSA VDDSW VDDSW _22_ sky130_fd_sc_hd__nor2_1
X_498_ _42_ _25_ _22_ VSSA VSSA VDDSW VDDSW _21_ sky130_fd_sc_hd__a21oi_1
X_499_ _182_ _31_ VSSA VSSA VDDSW VDDSW _20_ sky130_fd_sc_hd__xnor2_1
X_500_ _21_ _20_ _26_ VSSA VSSA VDDSW VDDSW _19_ sky130_fd_sc_hd__a21oi_1
X_501_ _51_ _41_ _38_ VSSA VSSA VDDSW VDDSW _18_ sky130_fd_sc_hd__maj3_1
X_502_ _24_ _23_ VSSA VSSA VDDSW VDDSW _17_ sky130_fd_sc_hd__xor2_1
X_503_ _18_ _17_ VSSA VSSA VDDSW VDDSW _16_ sky130_fd_sc_hd__xnor2_1
X_504_ _39_ _18_ _17_ VSSA VSSA VDDSW VDDSW _15_ sky130_fd_sc_hd__maj3_1
X_505_ _48_ _37_ VSSA VSSA VDDSW VDDSW _14_ sky130_fd_sc_hd__nand2_1
X_506_ _39_ _16_ VSSA VSSA VDDSW VDDSW _13_ sky130_fd_sc_hd__xnor2_1
X_507_ _21_ _20_ VSSA VSSA VDDSW VDDSW _12_ sky130_fd_sc_hd__nor2_1
X_508_ _19_ _15_ _14_ _13_ VSSA VSSA VDDSW VDDSW _11_ sky130_fd_sc_hd__o211ai_1
X_509_ _44_ _36_ _11_ VSSA VSSA VDDSW VDDSW _10_ sky130_fd_sc_hd__a21oi_1
X_510_ raw_q_4 _242_ _27_ _28_ VSSA VSSA VDDSW VDDSW _9_ sky130_fd_sc_hd__a31oi_1
X_511_ _119_ _118_ VSSA VSSA VDDSW VDDSW _8_ sky130_fd_sc_hd__xor2_1
X_512_ _15_ _12_ _19_ VSSA VSSA VDDSW VDDSW _7_ sky130_fd_sc_hd__o21ai_1
X_513_ _9_ _8_ _7_ VSSA VSSA VDDSW VDDSW _6_ sky130_fd_sc_hd__o21ai_1
X_514_ _130_ _129_ VSSA VSSA VDDSW VDDSW _5_ sky130_fd_sc_hd__xnor2_1
X_515_ _9_ _8_ _5_ _117_ VSSA VSSA VDDSW VDDSW _4_ sky130_fd_sc_hd__a22oi_1
X_516_ _10_ _6_ _4_ VSSA VSSA VDDSW VDDSW _3_ sky130_fd_sc_hd__o21ai_1
X_517_ _116_ _3_ _125_ VSSA VSSA VDDSW VDDSW _2_ sky130_fd_sc_hd__a21oi_1
X_518_ _126_ _2_ VSSA VSSA VDDSW VDDSW _1_ sky130_fd_sc_hd__nor2_1
X_519_ _139_ _138_ VSSA VSSA VDDSW VDDSW _0_ sky130_fd_sc_hd__xnor2_1
X_520_ _126_ _2_ _0_ VSSA VSSA VDDSW VDDSW _270_ sky130_fd_sc_hd__o21ai_1
X_521_ _152_ _151_ VSSA VSSA VDDSW VDDSW _269_ sky130_fd_sc_hd__xor2_1
X_522_ _137_ _270_ _269_ VSSA VSSA VDDSW VDDSW _268_ sky130_fd_sc_hd__a21oi_1
X_523_ _150_ _268_ VSSA VSSA VDDSW VDDSW _267_ sky130_fd_sc_hd__nor2_1
X_524_ _163_ _162_ VSSA VSSA VDDSW VDDSW _266_ sky130_fd_sc_hd__xnor2_1
X_525_ _150_ _268_ _266_ VSSA VSSA VDDSW VDDSW _265_ sky130_fd_sc_hd__o21ai_1
X_526_ _175_ _174_ VSSA VSSA VDDSW VDDSW _264_ sky130_fd_sc_hd__xnor2_1
X_527_ _161_ _265_ _264_ VSSA VSSA VDDSW VDDSW _263_ sky130_fd_sc_hd__a21oi_1
X_528_ _175_ _174_ _263_ VSSA VSSA VDDSW VDDSW _262_ sky130_fd_sc_hd__a21oi_1
X_529_ _188_ _186_ VSSA VSSA VDDSW VDDSW _261_ sky130_fd_sc_hd__xnor2_1
X_530_ _262_ _261_ _185_ VSSA VSSA VDDSW VDDSW _260_ sky130_fd_sc_hd__o21a_1
X_531_ _200_ _199_ VSSA VSSA VDDSW VDDSW _259_ sky130_fd_sc_hd__xor2_1
X_532_ _200_ _199_ _260_ VSSA VSSA VDDSW VDDSW _258_ sky130_fd_sc_hd__maj3_1
X_533_ _226_ _211_ VSSA VSSA VDDSW VDDSW _257_ sky130_fd_sc_hd__nand2_1
X_534_ _221_ _257_ VSSA VSSA VDDSW VDDSW _256_ sky130_fd_sc_hd__xor2_1
X_535_ _221_ _211_ _258_ _256_ VSSA VSSA VDDSW VDDSW _255_ sky130_fd_sc_hd__o22ai_1
X_536_ _226_ _221_ _220_ VSSA VSSA VDDSW VDDSW _254_ sky130_fd_sc_hd__o21a_1
X_537_ _219_ _254_ VSSA VSSA VDDSW VDDSW _253_ sky130_fd_sc_hd__nor2_1
X_538_ _255_ _253_ _219_ VSSA VSSA VDDSW VDDSW _252_ sky130_fd_sc_hd__a21o_1
X_539_ _234_ _252_ VSSA VSSA VDDSW VDDSW code_9 sky130_fd_sc_hd__xnor2_1
X_540_ _262_ _261_ VSSA VSSA VDDSW VDDSW code_5 sky130_fd_sc_hd__xor2_1
X_541_ _125_ _116_ _3_ VSSA VSSA VDDSW VDDSW _251_ sky130_fd_sc_hd__and3_1
X_542_ _2_ _251_ VSSA VSSA VDDSW VDDSW code_0 sky130_fd_sc_hd__nor2_1
X_543_ _255_ _253_ VSSA VSSA VDDSW VDDSW code_8 sky130_fd_sc_hd__xor2_1
X_544_ _161_ _265_ _264_ VSSA VSSA VDDSW VDDSW _250_ sky130_fd_sc_hd__and3_1
X_545_ _263_ _250_ VSSA VSSA VDDSW VDDSW code_4 sky130_fd_sc_hd__nor2_1
X_546_ _137_ _270_ _269_ VSSA VSSA VDDSW VDDSW _249_ sky130_fd_sc_hd__and3_1
X_547_ _268_ _249_ VSSA VSSA VDDSW VDDSW code_2 sky130_fd_sc_hd__nor2_1
X_548_ _267_ _266_ VSSA VSSA VDDSW VDDSW code_3 sky130_fd_sc_hd__xnor2_1
X_549_ _260_ _259_ VSSA VSSA VDDSW VDDSW code_6 sky130_fd_sc_hd__xnor2_1
X_550_ _1_ _0_ VSSA VSSA VDDSW VDDSW code_1 sky130_fd_sc_hd__xnor2_1
X_551_ _258_ _256_ VSSA VSSA VDDSW VDDSW code_7 sky130_fd_sc_hd__xor2_1
X_552_ EOC RAW2 AWAKE VSSA VSSA VDDSW VDDSW raw_q_2 sky130_fd_sc_hd__dfrtp_1
X_553_ EOC RAW1 AWAKE VSSA VSSA VDDSW VDDSW raw_q_1 sky130_fd_sc_hd__dfrtp_1
X_554_ EOC RAW0 AWAKE VSSA VSSA VDDSW VDDSW raw_q_0 sky130_fd_sc_hd__dfrtp_1
X_555_ CLK code_5 AWAKE VSSA VSSA VDDSW VDDSW DOUT5 sky130_fd_sc_hd__dfrtp_1
X_556_ CLK code_4 AWAKE VSSA VSSA VDDSW VDDSW DOUT4 sky130_fd_sc_hd__dfrtp_1
X_557_ CLK code_3 AWAKE VSSA VSSA VDDSW VDDSW DOUT3 sky130_fd_sc_hd__dfrtp_1
X_558_ CLK code_2 AWAKE VSSA VSSA VDDSW VDDSW DOUT2 sky130_fd_sc_hd__dfrtp_1
X_559_ CLK code_1 AWAKE VSSA VSSA VDDSW VDDSW DOUT1 sky130_fd_sc_hd__dfrtp_1
X_560_ CLK code_0 AWAKE VSSA VSSA VDDSW VDDSW DOUT0 sky130_fd_sc_hd__dfrtp_1
X_561_ CLK code_8 AWAKE VSSA VSSA VDDSW VDDSW DOUT8 sky130_fd_sc_hd__dfrtp_1
X_562_ CLK code_7 AWAKE VSSA VSSA VDDSW VDDSW DOUT7 sky130_fd_sc_hd__dfrtp_1
X_563_ CLK code_6 AWAKE VSSA VSSA VDDSW VDDSW DOUT6 sky130_fd_sc_hd__dfrtp_1
X_564_ EOC RAW10 AWAKE VSSA VSSA VDDSW VDDSW raw_q_10 sky130_fd_sc_hd__dfrtp_1
X_565_ EOC RAW9 AWAKE VSSA VSSA VDDSW VDDSW raw_q_9 sky130_fd_sc_hd__dfrtp_1
X_566_ EOC RAW8 AWAKE VSSA VSSA VDDSW VDDSW raw_q_8 sky130_fd_sc_hd__dfrtp_1
X_567_ EOC RAW7 AWAKE VSSA VSSA VDDSW VDDSW raw_q_7 sky130_fd_sc_hd__dfrtp_1
X_568_ EOC RAW6 AWAKE VSSA VSSA VDDSW VDDSW raw_q_6 sky130_fd_sc_hd__dfrtp_1
X_569_ EOC RAW5 AWAKE VSSA VSSA VDDSW VDDSW raw_q_5 sky130_fd_sc_hd__dfrtp_1
X_570_ EOC RAW4 AWAKE VSSA VSSA VDDSW VDDSW raw_q_4 sky130_fd_sc_hd__dfrtp_1
X_571_ EOC RAW11 AWAKE VSSA VSSA VDDSW VDDSW raw_q_11 sky130_fd_sc_hd__dfrtp_1
X_572_ EOC RAW3 AWAKE VSSA VSSA VDDSW VDDSW raw_q_3 sky130_fd_sc_hd__dfrtp_1
X_573_ CLK code_9 AWAKE VSSA VSSA VDDSW VDDSW DOUT9 sky130_fd_sc_hd__dfrtp_1
* routed wire load of each net (logic/recsar_enc.wireloads, from the flow's extraction)
Cw_AWAKE AWAKE VSSA 24.976f
Cw_CLK CLK VSSA 9.502f
Cw_DOUT0 DOUT0 VSSA 0.110f
Cw_DOUT1 DOUT1 VSSA 0.196f
Cw_DOUT2 DOUT2 VSSA 0.179f
Cw_DOUT3 DOUT3 VSSA 0.226f
Cw_DOUT4 DOUT4 VSSA 0.466f
Cw_DOUT5 DOUT5 VSSA 0.205f
Cw_DOUT6 DOUT6 VSSA 0.144f
Cw_DOUT7 DOUT7 VSSA 0.256f
Cw_DOUT8 DOUT8 VSSA 0.147f
Cw_DOUT9 DOUT9 VSSA 0.197f
Cw_EOC EOC VSSA 7.347f
Cw_RAW0 RAW0 VSSA 0.957f
Cw_RAW1 RAW1 VSSA 0.619f
Cw_RAW10 RAW10 VSSA 0.837f
Cw_RAW11 RAW11 VSSA 0.409f
Cw_RAW2 RAW2 VSSA 0.937f
Cw_RAW3 RAW3 VSSA 0.551f
Cw_RAW4 RAW4 VSSA 0.700f
Cw_RAW5 RAW5 VSSA 0.783f
Cw_RAW6 RAW6 VSSA 1.409f
Cw_RAW7 RAW7 VSSA 0.616f
Cw_RAW8 RAW8 VSSA 2.005f
Cw_RAW9 RAW9 VSSA 0.796f
Cw__0_ _0_ VSSA 0.357f
Cw__100_ _100_ VSSA 0.966f
Cw__101_ _101_ VSSA 0.871f
Cw__102_ _102_ VSSA 4.601f
Cw__103_ _103_ VSSA 5.949f
Cw__104_ _104_ VSSA 0.493f
Cw__105_ _105_ VSSA 1.363f
Cw__106_ _106_ VSSA 1.509f
Cw__107_ _107_ VSSA 1.127f
Cw__108_ _108_ VSSA 0.185f
Cw__109_ _109_ VSSA 0.869f
Cw__10_ _10_ VSSA 4.593f
Cw__110_ _110_ VSSA 1.065f
Cw__111_ _111_ VSSA 3.906f
Cw__112_ _112_ VSSA 0.427f
Cw__113_ _113_ VSSA 3.437f
Cw__114_ _114_ VSSA 2.037f
Cw__115_ _115_ VSSA 1.244f
Cw__116_ _116_ VSSA 1.798f
Cw__117_ _117_ VSSA 1.125f
Cw__118_ _118_ VSSA 0.476f
Cw__119_ _119_ VSSA 1.228f
Cw__11_ _11_ VSSA 0.478f
Cw__120_ _120_ VSSA 1.980f
Cw__121_ _121_ VSSA 4.653f
Cw__122_ _122_ VSSA 2.712f
Cw__123_ _123_ VSSA 1.483f
Cw__124_ _124_ VSSA 0.827f
Cw__125_ _125_ VSSA 0.700f
Cw__126_ _126_ VSSA 0.816f
Cw__127_ _127_ VSSA 1.435f
Cw__128_ _128_ VSSA 0.989f
Cw__129_ _129_ VSSA 1.234f
Cw__12_ _12_ VSSA 0.290f
Cw__130_ _130_ VSSA 2.190f
Cw__131_ _131_ VSSA 1.433f
Cw__132_ _132_ VSSA 3.411f
Cw__133_ _133_ VSSA 0.529f
Cw__134_ _134_ VSSA 0.861f
Cw__135_ _135_ VSSA 0.534f
Cw__136_ _136_ VSSA 2.517f
Cw__137_ _137_ VSSA 0.726f
Cw__138_ _138_ VSSA 0.758f
Cw__139_ _139_ VSSA 0.618f
Cw__13_ _13_ VSSA 0.271f
Cw__140_ _140_ VSSA 0.609f
Cw__141_ _141_ VSSA 1.515f
Cw__142_ _142_ VSSA 0.595f
Cw__143_ _143_ VSSA 3.242f
Cw__144_ _144_ VSSA 1.221f
Cw__145_ _145_ VSSA 2.790f
Cw__146_ _146_ VSSA 0.370f
Cw__147_ _147_ VSSA 1.009f
Cw__148_ _148_ VSSA 1.499f
Cw__149_ _149_ VSSA 0.459f
Cw__14_ _14_ VSSA 0.703f
Cw__150_ _150_ VSSA 0.780f
Cw__151_ _151_ VSSA 1.344f
Cw__152_ _152_ VSSA 0.394f
Cw__153_ _153_ VSSA 0.944f
Cw__154_ _154_ VSSA 1.411f
Cw__155_ _155_ VSSA 0.972f
Cw__156_ _156_ VSSA 1.509f
Cw__157_ _157_ VSSA 0.800f
Cw__158_ _158_ VSSA 1.403f
Cw__159_ _159_ VSSA 1.487f
Cw__15_ _15_ VSSA 1.213f
Cw__160_ _160_ VSSA 0.996f
Cw__161_ _161_ VSSA 0.714f
Cw__162_ _162_ VSSA 1.183f
Cw__163_ _163_ VSSA 0.306f
Cw__164_ _164_ VSSA 1.694f
Cw__165_ _165_ VSSA 1.620f
Cw__166_ _166_ VSSA 0.332f
Cw__167_ _167_ VSSA 1.055f
Cw__168_ _168_ VSSA 0.972f
Cw__169_ _169_ VSSA 0.858f
Cw__16_ _16_ VSSA 0.359f
Cw__170_ _170_ VSSA 2.481f
Cw__171_ _171_ VSSA 0.280f
Cw__172_ _172_ VSSA 1.628f
Cw__173_ _173_ VSSA 0.640f
Cw__174_ _174_ VSSA 1.844f
Cw__175_ _175_ VSSA 1.026f
Cw__176_ _176_ VSSA 0.845f
Cw__177_ _177_ VSSA 1.162f
Cw__178_ _178_ VSSA 1.181f
Cw__179_ _179_ VSSA 0.304f
Cw__17_ _17_ VSSA 0.850f
Cw__180_ _180_ VSSA 2.118f
Cw__181_ _181_ VSSA 3.189f
Cw__182_ _182_ VSSA 5.720f
Cw__183_ _183_ VSSA 5.798f
Cw__184_ _184_ VSSA 0.439f
Cw__185_ _185_ VSSA 0.814f
Cw__186_ _186_ VSSA 1.027f
Cw__187_ _187_ VSSA 0.733f
Cw__188_ _188_ VSSA 0.678f
Cw__189_ _189_ VSSA 1.067f
Cw__18_ _18_ VSSA 1.250f
Cw__190_ _190_ VSSA 1.497f
Cw__191_ _191_ VSSA 2.787f
Cw__192_ _192_ VSSA 1.278f
Cw__193_ _193_ VSSA 0.646f
Cw__194_ _194_ VSSA 0.510f
Cw__195_ _195_ VSSA 5.677f
Cw__196_ _196_ VSSA 0.102f
Cw__197_ _197_ VSSA 0.995f
Cw__198_ _198_ VSSA 3.605f
Cw__199_ _199_ VSSA 1.171f
Cw__19_ _19_ VSSA 1.537f
Cw__1_ _1_ VSSA 0.544f
Cw__200_ _200_ VSSA 1.483f
Cw__201_ _201_ VSSA 0.713f
Cw__202_ _202_ VSSA 1.253f
Cw__203_ _203_ VSSA 1.415f
Cw__204_ _204_ VSSA 2.895f
Cw__205_ _205_ VSSA 1.072f
Cw__206_ _206_ VSSA 0.602f
Cw__207_ _207_ VSSA 1.776f
Cw__208_ _208_ VSSA 1.368f
Cw__209_ _209_ VSSA 0.429f
Cw__20_ _20_ VSSA 1.619f
Cw__210_ _210_ VSSA 2.725f
Cw__211_ _211_ VSSA 1.516f
Cw__212_ _212_ VSSA 0.613f
Cw__213_ _213_ VSSA 0.194f
Cw__214_ _214_ VSSA 0.707f
Cw__215_ _215_ VSSA 0.783f
Cw__216_ _216_ VSSA 0.678f
Cw__217_ _217_ VSSA 4.009f
Cw__218_ _218_ VSSA 2.317f
Cw__219_ _219_ VSSA 1.937f
Cw__21_ _21_ VSSA 3.732f
Cw__220_ _220_ VSSA 1.871f
Cw__221_ _221_ VSSA 4.527f
Cw__222_ _222_ VSSA 0.851f
Cw__223_ _223_ VSSA 1.614f
Cw__224_ _224_ VSSA 1.085f
Cw__225_ _225_ VSSA 0.868f
Cw__226_ _226_ VSSA 2.317f
Cw__227_ _227_ VSSA 2.690f
Cw__228_ _228_ VSSA 5.744f
Cw__229_ _229_ VSSA 2.893f
Cw__22_ _22_ VSSA 0.403f
Cw__230_ _230_ VSSA 0.821f
Cw__231_ _231_ VSSA 0.654f
Cw__232_ _232_ VSSA 0.468f
Cw__233_ _233_ VSSA 3.895f
Cw__234_ _234_ VSSA 3.903f
Cw__235_ _235_ VSSA 0.147f
Cw__236_ _236_ VSSA 1.314f
Cw__237_ _237_ VSSA 4.248f
Cw__238_ _238_ VSSA 1.264f
Cw__239_ _239_ VSSA 3.292f
Cw__23_ _23_ VSSA 0.946f
Cw__240_ _240_ VSSA 0.405f
Cw__241_ _241_ VSSA 2.578f
Cw__242_ _242_ VSSA 7.410f
Cw__243_ _243_ VSSA 3.020f
Cw__244_ _244_ VSSA 5.406f
Cw__245_ _245_ VSSA 1.646f
Cw__246_ _246_ VSSA 3.138f
Cw__247_ _247_ VSSA 9.452f
Cw__248_ _248_ VSSA 2.444f
Cw__249_ _249_ VSSA 0.352f
Cw__24_ _24_ VSSA 11.857f
Cw__250_ _250_ VSSA 0.178f
Cw__251_ _251_ VSSA 0.212f
Cw__252_ _252_ VSSA 1.678f
Cw__253_ _253_ VSSA 0.999f
Cw__254_ _254_ VSSA 0.767f
Cw__255_ _255_ VSSA 1.133f
Cw__256_ _256_ VSSA 0.666f
Cw__257_ _257_ VSSA 0.596f
Cw__258_ _258_ VSSA 0.826f
Cw__259_ _259_ VSSA 0.551f
Cw__25_ _25_ VSSA 1.748f
Cw__260_ _260_ VSSA 1.641f
Cw__261_ _261_ VSSA 0.642f
Cw__262_ _262_ VSSA 0.694f
Cw__263_ _263_ VSSA 1.200f
Cw__264_ _264_ VSSA 0.977f
Cw__265_ _265_ VSSA 1.706f
Cw__266_ _266_ VSSA 1.091f
Cw__267_ _267_ VSSA 0.429f
Cw__268_ _268_ VSSA 1.932f
Cw__269_ _269_ VSSA 1.123f
Cw__26_ _26_ VSSA 0.353f
Cw__270_ _270_ VSSA 1.746f
Cw__27_ _27_ VSSA 0.360f
Cw__28_ _28_ VSSA 0.866f
Cw__29_ _29_ VSSA 2.196f
Cw__2_ _2_ VSSA 1.701f
Cw__30_ _30_ VSSA 3.234f
Cw__31_ _31_ VSSA 0.789f
Cw__32_ _32_ VSSA 2.122f
Cw__33_ _33_ VSSA 4.743f
Cw__34_ _34_ VSSA 0.546f
Cw__35_ _35_ VSSA 0.944f
Cw__36_ _36_ VSSA 1.174f
Cw__37_ _37_ VSSA 0.956f
Cw__38_ _38_ VSSA 0.734f
Cw__39_ _39_ VSSA 2.596f
Cw__3_ _3_ VSSA 1.903f
Cw__40_ _40_ VSSA 0.688f
Cw__41_ _41_ VSSA 3.185f
Cw__42_ _42_ VSSA 1.097f
Cw__43_ _43_ VSSA 0.951f
Cw__44_ _44_ VSSA 2.721f
Cw__45_ _45_ VSSA 1.062f
Cw__46_ _46_ VSSA 1.343f
Cw__47_ _47_ VSSA 0.270f
Cw__48_ _48_ VSSA 1.890f
Cw__49_ _49_ VSSA 0.366f
Cw__4_ _4_ VSSA 0.622f
Cw__50_ _50_ VSSA 7.404f
Cw__51_ _51_ VSSA 0.593f
Cw__52_ _52_ VSSA 2.021f
Cw__53_ _53_ VSSA 1.807f
Cw__54_ _54_ VSSA 0.901f
Cw__55_ _55_ VSSA 0.272f
Cw__56_ _56_ VSSA 1.038f
Cw__57_ _57_ VSSA 0.987f
Cw__58_ _58_ VSSA 0.229f
Cw__59_ _59_ VSSA 1.904f
Cw__5_ _5_ VSSA 1.245f
Cw__60_ _60_ VSSA 0.277f
Cw__61_ _61_ VSSA 0.644f
Cw__62_ _62_ VSSA 1.343f
Cw__63_ _63_ VSSA 0.703f
Cw__64_ _64_ VSSA 0.347f
Cw__65_ _65_ VSSA 1.503f
Cw__66_ _66_ VSSA 1.599f
Cw__67_ _67_ VSSA 1.840f
Cw__68_ _68_ VSSA 2.577f
Cw__69_ _69_ VSSA 0.377f
Cw__6_ _6_ VSSA 0.713f
Cw__70_ _70_ VSSA 2.231f
Cw__71_ _71_ VSSA 2.253f
Cw__72_ _72_ VSSA 0.679f
Cw__73_ _73_ VSSA 2.617f
Cw__74_ _74_ VSSA 1.906f
Cw__75_ _75_ VSSA 1.251f
Cw__76_ _76_ VSSA 0.456f
Cw__77_ _77_ VSSA 0.759f
Cw__78_ _78_ VSSA 0.749f
Cw__79_ _79_ VSSA 1.195f
Cw__7_ _7_ VSSA 4.116f
Cw__80_ _80_ VSSA 0.778f
Cw__81_ _81_ VSSA 0.435f
Cw__82_ _82_ VSSA 1.721f
Cw__83_ _83_ VSSA 1.030f
Cw__84_ _84_ VSSA 1.006f
Cw__85_ _85_ VSSA 1.008f
Cw__86_ _86_ VSSA 1.645f
Cw__87_ _87_ VSSA 0.752f
Cw__88_ _88_ VSSA 1.382f
Cw__89_ _89_ VSSA 1.109f
Cw__8_ _8_ VSSA 0.991f
Cw__90_ _90_ VSSA 0.723f
Cw__91_ _91_ VSSA 1.041f
Cw__92_ _92_ VSSA 1.090f
Cw__93_ _93_ VSSA 0.831f
Cw__94_ _94_ VSSA 1.196f
Cw__95_ _95_ VSSA 0.933f
Cw__96_ _96_ VSSA 4.137f
Cw__97_ _97_ VSSA 0.329f
Cw__98_ _98_ VSSA 1.602f
Cw__99_ _99_ VSSA 0.872f
Cw__9_ _9_ VSSA 2.587f
Cw_code_0 code_0 VSSA 0.955f
Cw_code_1 code_1 VSSA 0.391f
Cw_code_2 code_2 VSSA 1.109f
Cw_code_3 code_3 VSSA 0.402f
Cw_code_4 code_4 VSSA 0.801f
Cw_code_5 code_5 VSSA 0.491f
Cw_code_6 code_6 VSSA 1.151f
Cw_code_7 code_7 VSSA 0.781f
Cw_code_8 code_8 VSSA 1.500f
Cw_code_9 code_9 VSSA 0.586f
Cw_raw_q_0 raw_q_0 VSSA 12.769f
Cw_raw_q_1 raw_q_1 VSSA 15.070f
Cw_raw_q_10 raw_q_10 VSSA 18.391f
Cw_raw_q_11 raw_q_11 VSSA 23.520f
Cw_raw_q_2 raw_q_2 VSSA 15.596f
Cw_raw_q_3 raw_q_3 VSSA 19.537f
Cw_raw_q_4 raw_q_4 VSSA 23.233f
Cw_raw_q_5 raw_q_5 VSSA 24.919f
Cw_raw_q_6 raw_q_6 VSSA 24.584f
Cw_raw_q_7 raw_q_7 VSSA 28.968f
Cw_raw_q_8 raw_q_8 VSSA 23.274f
Cw_raw_q_9 raw_q_9 VSSA 30.596f
.ends recsar_enc_core

* top: 313 cells in all
.subckt recsar_enc CLK SLEEP AWAKE EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDDAI VDDSW VSSA
Xu_aon SLEEP DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 dout_sw_9 dout_sw_8 dout_sw_7 dout_sw_6 dout_sw_5 dout_sw_4 dout_sw_3 dout_sw_2 dout_sw_1 dout_sw_0 VDDAI VSSA recsar_enc_aon
Xu_core CLK AWAKE EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 dout_sw_9 dout_sw_8 dout_sw_7 dout_sw_6 dout_sw_5 dout_sw_4 dout_sw_3 dout_sw_2 dout_sw_1 dout_sw_0 VDDSW VSSA recsar_enc_core
.ends recsar_enc
