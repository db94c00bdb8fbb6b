* bootsw_tb_body.inc: common body of the bootsw_tb*.sp decks (which set .lib, .temp and vdd).
* Three transients:
*  1 ron:   VIN an ideal ramp 0 -> 1.5 V during one 150 ns track phase, VOUT forced to VIN + 10 mV;
*           Ron = 10 mV / I at VIN = 0, 0.25 ... 1.5 V; ron_ohm is the largest.
*  2 conv:  2 MS/s, SAMP high 150 ns, VIN source behind 1 kOhm, VOUT = 1 pF + 5 fF comparator.
*           k=1: full-scale step 0 -> 1.5 V, k=2: 1.5 -> 0 V; track error at SAMP falling (50%).
*           droop over 350 ns of hold with VIN = VOUT at 1.5 V (k=1) and at 0 V (k=2);
*           droop_mid: the DAC moves the held top plate to 0.75 V (VIN 0 V, k=3; 1.5 V, k=4) and the
*           switch sees |VDS| = 0.75 V (moved within 2 ns of the sampling edge; 339 ns window scaled to 350 ns). idd: VDDAI average, k=0..3.
*  3 pd:    PD high 2 us with SAMP at mid-rail, VIN 1.5 V: VDDAI average over the second us, and G
*           must stay low; then PD falls and the first track (0 -> 1.5 V step, 500 ns after release)
*           gives track_first_mv, to compare with the steady track_err.

VDD vddai 0 {vdd}
.csparam vdd={vdd}
.csparam vhalf={vdd/2}
VSS vssa 0 0
X1 vin vout samp pd vddai vssa recsar_bootsw
CL vout bot 1p
CCMP vout vssa 5f
VBOT bot 0 0
VPD pd 0 0
VSAMP samp 0 0
VSRC src 0 0
RSRC src vin 1k
* Ron run: VIN ideal (RSRC shorted by a 1 mOhm switch), VOUT forced
EOUT nf 0 vin 0 1
VM vout2 nf 0.01
RF vout2 vout 1e9

.control
set num_threads=1
let vd = vdd
* ---------------- 1: Ron -----------------------------------------------------------------
alter RSRC r=1m
alter RF r=1m
alter CL c=1f
alter VSAMP pwl = [ 0 0 95n 0 95.5n $&vd 245n $&vd 245.5n 0 ]
alter VSRC pwl = [ 0 0 100n 0 240n 1.5 ]
save i(vm) v(vin)
tran 0.1n 250n
let ron = 0.01/(abs(i(vm))+1e-15)
meas tran r000 find ron at=100n
meas tran r025 find ron at=123.333n
meas tran r050 find ron at=146.667n
meas tran r075 find ron at=170n
meas tran r100 find ron at=193.333n
meas tran r125 find ron at=216.667n
meas tran r150 find ron at=240n
let ronv = vector(7)
let ronv[0] = r000
let ronv[1] = r025
let ronv[2] = r050
let ronv[3] = r075
let ronv[4] = r100
let ronv[5] = r125
let ronv[6] = r150
let ronmax = vecmax(ronv)
print r000 r025 r050 r075 r100 r125 r150
echo "ron_ohm = $&ronmax"
destroy all
* ---------------- 2: conversion-rate operation ----------------------------------------------
alter RSRC r=1k
alter RF r=1e12
alter CL c=1p
alter VSAMP pwl = [ 0 0 50n 0 50.5n $&vd 200n $&vd 200.5n 0 550n 0 550.5n $&vd 700n $&vd 700.5n 0 1050n 0 1050.5n $&vd 1200n $&vd 1200.5n 0 1550n 0 1550.5n $&vd 1700n $&vd 1700.5n 0 2050n 0 2050.5n $&vd 2200n $&vd 2200.5n 0 ]
alter VSRC pwl = [ 0 0 400n 0 402n 1.5 900n 1.5 902n 0 1950n 0 1952n 1.5 ]
alter VBOT pwl = [ 0 0 1701n 0 1703n 0.75 2045n 0.75 2048n 0 2201n 0 2203n -0.75 2545n -0.75 2548n 0 ]
save v(vout) v(samp) i(vdd) v(x1.g) v(x1.t) v(vin)
tran 0.1n 2600n
meas tran tf1 when v(samp)=$&vhalf fall=2
meas tran tf2 when v(samp)=$&vhalf fall=3
meas tran v1 find v(vout) at=tf1
meas tran v2 find v(vout) at=tf2
let e1 = abs(v1-1.5)*1000
let e2 = abs(v2)*1000
let terr = e1
if e2 > e1
  let terr = e2
end
print e1 e2
echo "track_err_mv = $&terr"
meas tran h1a find v(vout) at=705n
meas tran h1b find v(vout) at=1050n
meas tran h2a find v(vout) at=1205n
meas tran h2b find v(vout) at=1550n
meas tran h3a find v(vout) at=1705n
meas tran h3b find v(vout) at=2044n
meas tran h4a find v(vout) at=2205n
meas tran h4b find v(vout) at=2544n
let d1 = abs(h1b-h1a)*1000
let d2 = abs(h2b-h2a)*1000
let d3 = abs(h3b-h3a)*1000*350/339
let d4 = abs(h4b-h4a)*1000*350/339
let dmax = d1
if d2 > d1
  let dmax = d2
end
let dmid = d3
if d4 > d3
  let dmid = d4
end
print d1 d2 d3 d4
echo "droop_mv = $&dmax"
echo "droop_mid_mv = $&dmid"
let ped1 = (h1a-1.5)*1000
let ped2 = h2a*1000
echo "pedestal_1v5_mv = $&ped1"
echo "pedestal_0v_mv = $&ped2"
meas tran iavg avg i(vdd) from=50n to=2050n
let idd = -iavg*1e6
echo "idd_ua = $&idd"
meas tran gmax max v(x1.g) from=550n to=700n
meas tran tmax max v(x1.t) from=550n to=700n
print gmax tmax
destroy all
* ---------------- 3: power-down, then wake --------------------------------------------------
let vh = vd/2
alter VBOT pwl = [ 0 0 1n 0 ]
alter VPD pwl = [ 0 $&vd 2000n $&vd 2002n 0 ]
alter VSAMP pwl = [ 0 $&vh 2000n $&vh 2000.5n 0 2500n 0 2500.5n $&vd 2650n $&vd 2650.5n 0 ]
alter VSRC pwl = [ 0 1.5 2100n 1.5 2102n 0 2400n 0 2402n 1.5 ]
save v(vout) v(samp) i(vdd) v(x1.g)
tran 0.1n 2800n
meas tran ipd avg i(vdd) from=1000n to=2000n
let ipdu = -ipd*1e6
echo "ipd_ua = $&ipdu"
meas tran gpd max v(x1.g) from=10n to=2000n
echo "g_pd_max_v = $&gpd"
meas tran tfw when v(samp)=$&vhalf fall=1 td=2600n
meas tran vw find v(vout) at=tfw
let ew = abs(vw-1.5)*1000
echo "track_first_mv = $&ew"
.endc
