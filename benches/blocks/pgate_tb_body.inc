* pgate_tb_body.inc: common body of the pgate_tb*.sp decks (which set .lib, .temp, vdd and cda).
* VDDA (ideal) -> 100 ohm -> VDDAI with the on-die decap Cda. VDDSW carries an estimate of the gated
* domain's own capacitance (10 pF) and its average current (25 uA, a resistor).
* PD high 0-2 us (power-down), falls at 2 us (1 ns edge). A 2 mA, 1 ns load pulse at 3.5 us.
* Figures: i_off_ua (VDDA source current averaged over 1-2 us in power-down), t_up_ns (PD falling 50%
* to VDDSW >= 0.99 VDDAI), vddai_sag_mv (VDDAI before release minus its minimum after),
* vddai_rec_ns (release to VDDAI back within 1 mV of its value at 3.45 us for good), t_up_abs_ns
* (release to VDDSW within 1% of VDDAI's settled value, 3.45 us, for good),
* droop_mv (VDDSW drop under the pulse), pdb_ok (PDB is NOT PD at both levels).
VDDA vdda 0 {vdd}
.csparam vdd={vdd}
.csparam vhalf={vdd/2}
RDA vdda vddai 100
CDA vddai 0 {cda}
VSS vssa 0 0
VPD pd 0 pwl 0 {vdd} 2000n {vdd} 2001n 0
X1 pd pdb vddsw vddai vssa recsar_pgate
CPDB pdb 0 5f
* estimate: the gated domain's own capacitance and its average current
CSWL vddsw 0 10p
RSWL vddsw 0 72k
ILD vddsw 0 pwl 0 0 3500n 0 3500.1n 2m 3501.1n 2m 3501.2n 0
EDIF dif 0 vol='v(vddsw) - 0.99*v(vddai)'
.control
set num_threads=1
save v(vddsw) v(vddai) v(pd) v(pdb) i(vdda) v(dif) v(x1.hg)
tran 0.1n 3700n
meas tran ioff avg i(vdda) from=1000n to=2000n
let ioffu = -ioff*1e6
echo "i_off_ua = $&ioffu"
meas tran trel when v(pd)=$&vhalf fall=1
meas tran tok when v(dif)=0 rise=1 td=2000n
let tup = (tok - trel)*1e9
echo "t_up_ns = $&tup"
meas tran va0 find v(vddai) at=1999n
meas tran vamin min v(vddai) from=2000n to=2600n
let sag = (va0 - vamin)*1000
echo "vddai_sag_mv = $&sag"
meas tran vafin find v(vddai) at=3450n
let vlo = vafin - 1e-3
meas tran trec when v(vddai)=$&vlo rise=last from=2000n to=3450n
let rec = (trec - trel)*1e9
echo "vddai_rec_ns = $&rec"
let vswok = 0.99*vafin
meas tran tabs when v(vddsw)=$&vswok cross=last from=2000n to=3450n
let tabsn = (tabs - trel)*1e9
echo "t_up_abs_ns = $&tabsn"
meas tran vsw0 find v(vddsw) at=3499n
meas tran vswmin min v(vddsw) from=3499n to=3600n
let droop = (vsw0 - vswmin)*1000
echo "droop_mv = $&droop"
meas tran vapd find v(vddsw) at=1999n
echo "vddsw_pd_v = $&vapd"
meas tran pdb_pd find v(pdb) at=1999n
meas tran pdb_on find v(pdb) at=3450n
print pdb_pd pdb_on
meas tran ion avg i(vdda) from=3000n to=3450n
let ionu = -ion*1e6
echo "i_on_ua = $&ionu"
.endc
