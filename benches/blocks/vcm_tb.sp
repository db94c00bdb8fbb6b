vcm: DAC common-mode start-up
* Figures (VCM against half of the on-die VREFI node, what the divider aims at):
*   vcm_err_pct       largest |VCM / (VREFI/2) - 1| from 1.5 us to the end of the run (4 us), in %:
*                     the judged conversion of the ramp row samples from 1.52 us and ends at 2.02 us
*   vcm_err_2us_pct   the same at 2 us
*   vcm_err_1us_pct   the same at 1 us (the end of the ramp)
*   ltp_err_mv        |LSB node P - VREFI/2| at the judged conversion's sampling instant (1.67 us)
* VDDA and VREF rise linearly from 0 V at 1 ns to their corner values at 1 us (as in the ramp row),
* each behind 100 Ohm with the top level's on-die decap (XCDA, XCDR of cells/recsar.spice). CLK runs
* from the start, scaled with the supply (high 150 ns a period, 2 ns edges), and reaches SAMP through
* the logic's and2_1 on VDDAI, EN high; PD low; every CTL low (the reset pattern). The DAC's top plates
* carry the sampling switches (inputs at vd_13 of the dc row, scaled with the supply, behind 1 kOhm)
* and the comparator's inputs (CLKC low, on VDDAI as the header would give it).
.param vdd=1.8 vref=1.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/recsar_dac.spice
.include ../../cells/recsar_bootsw.spice
.include ../../cells/recsar_comp.spice
.csparam vdd={vdd}
.csparam vref={vref}
* supplies: ramp factor 0..1 from 1 ns to 1 us
Vramp ramp 0 pwl(0 0 1n 0 1000n 1)
Rramp ramp 0 1meg
Bdda vdda_s 0 V = {vdd}*v(ramp)
Rdda vdda_s vddai 100
XCDA 0 vddai 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 m=960
Bref vref_s 0 V = {vref}*v(ramp)
Rref vref_s vrefi 100
XCDR 0 vrefi 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 m=480
* CLK, scaled with the supply; SAMP = CLK AND EN from the logic's and2_1, 1.5 fF of wiring
Vclk0 clk0 0 pulse(0 1 20n 2n 2n 148n 500n)
Rclk0 clk0 0 1meg
Bclk clk 0 V = {vdd}*v(ramp)*v(clk0)
XSA vddai clk 0 0 vddai vddai samp sky130_fd_sc_hd__and2_1
CWS samp 0 1.5f
VPD pd 0 0
* inputs vd_13 (5.5 VREF / 8 differential), scaled with the supply, behind 1 kOhm
Bvinp vinp_s 0 V = ({vref}/2 + 5.5*{vref}/16)*v(ramp)
Bvinn vinn_s 0 V = ({vref}/2 - 5.5*{vref}/16)*v(ramp)
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k
XSWP vinp topp samp pd vddai 0 recsar_bootsw
XSWN vinn topn samp pd vddai 0 recsar_bootsw
XDAC topp topn
+ 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0
+ samp pd vinp vinn vrefi 0 recsar_dac
XCMP topp topn 0 cop con vddai 0 recsar_comp
CCOP cop 0 12f
CCON con 0 12f
Berr err 0 V = 100*abs(v(xdac.vcm)/max(v(vrefi)/2, 1m) - 1)
Rerr err 0 1meg
.control
set num_threads=1
save v(err) v(vrefi) v(xdac.vcm) v(xdac.ltp)
tran 1n 4u
meas tran emax max v(err) from=1.5u to=4u
meas tran e2 find v(err) at=2u
meas tran e1 find v(err) at=1u
meas tran ltv find v(xdac.ltp) at=1.67u
meas tran vrv find v(vrefi) at=1.67u
let ltp_err_mv = abs(ltv - vrv/2)*1000
echo vcm_err_pct = $&emax
echo vcm_err_2us_pct = $&e2
echo vcm_err_1us_pct = $&e1
echo ltp_err_mv = $&ltp_err_mv
* the run's analysis CPU time (ngspice's own timer), for the cost record that .ci/run prints
rusage time
.endc
.end
