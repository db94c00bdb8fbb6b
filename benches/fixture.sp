* recsar bench fixture, included by the converter benches: the bench's supplies behind 100 Ohm, the
* 2 MHz clock (high 150 ns = sampling, 2 ns edges, first rising edge at 20 ns), the converter core.
* Inputs and PD are the including deck's: nodes vinp_s, vinn_s (ideal sources, behind 1 kOhm here) and PD.
.include ../cells/recsar.spice
* KLU: a third faster on this circuit. trtol=3 (the default is 7): the comparator's latch regenerates
* within tens of ps after nanoseconds of slow integration; the default took wrong bits (Design failures,
* Benches), and without the pacer below trtol=3 moved codes. With the pacer, which holds the step near
* 0.1 ns while the loop decides (0.17 ns at most while the comparator integrates, at trtol=3), and up to
* 5 ns elsewhere, trtol=3 took the decisions of trtol=1 in a four-conversion cut of the dc deck at every
* corner (and of trtol=1 with reltol / 10 at tt and ff_hot) but one tie at ff_hot (a last decision on
* 0.07 mV, which CLK 3 ps later turns back), the
* sampled input within 0.12 mV and the loop's margins within 0.12 ns, for 31-38% less CPU (Simulation
* settings and cost, Numerical check of trtol = 3).
.options klu trtol=3
Vdda vdda_s 0 {vdd}
Rdda vdda_s VDDA 100
Vref vref_s 0 {vref}
Rref vref_s VREF 100
* CLK: 50% points at 21 ns (rise) and 171 ns (fall), period 500 ns, each later by the deck's clkdel
* (0 but in the numerical check)
Vclk CLK 0 pulse(0 {vdd} {20n+clkdel} 2n 2n 148n 500n)
Rinp vinp_s VINP 1k
Rinn vinn_s VINN 1k
* half of the corner's VDDA, for 50% thresholds in .control
Vhalf half 0 {vdd/2}
Rhalf half 0 1meg
* the raw word as a voltage (bit 11 = first decision), for one measure a conversion; reads only
Bword word 0 V = 2048*u(v(RAW11)-{vdd/2}) + 1024*u(v(RAW10)-{vdd/2}) + 512*u(v(RAW9)-{vdd/2})
+ + 256*u(v(RAW8)-{vdd/2}) + 128*u(v(RAW7)-{vdd/2}) + 64*u(v(RAW6)-{vdd/2}) + 32*u(v(RAW5)-{vdd/2})
+ + 16*u(v(RAW4)-{vdd/2}) + 8*u(v(RAW3)-{vdd/2}) + 4*u(v(RAW2)-{vdd/2}) + 2*u(v(RAW1)-{vdd/2})
+ + u(v(RAW0)-{vdd/2})
Rword word 0 1meg
* the converter core (the macro without its encoder: cells/recsar.spice); VDDSW, the gated supply, out
XDUT VINP VINN CLK PD EOC RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
+ VDDA VREF 0 VDDSW SLEEP AWAKE recsar_core
* Step pacer (bench only: it reads CLK, EOC and the loop's enable and loads none of them). Two 1 pF
* capacitors driven by quadrature sines of 1.6 ns period, switched on by pgate from CLK falling (90%) to
* EOC rising while the loop is enabled: their truncation error holds every step of the decisions near
* 0.1 ns (the comparator integrates nanoseconds before its latch regenerates, and 0.13-0.36 ns steps there
* took a decision against a 2 mV input), while sampling, the idle time after EOC and power-down run on
* the truncation-error control alone, up to the transient's 5 ns (Simulation settings and cost).
Bpgate pgate 0 V = 0.125*(1+tanh((0.9*{vdd}-v(CLK))/0.02))*(1+tanh(({vdd}/2-v(EOC))/0.05))*
+ (1+tanh((v(xdut.xctl.en)-{vdd}/2)/0.05))
Rpgate pgate 0 1meg
Bpace1 pace1 0 V = v(pgate)*sin(2*pi*time/1.6e-9)
Cpace1 pace1 0 1p
Bpace2 pace2 0 V = v(pgate)*cos(2*pi*time/1.6e-9)
Cpace2 pace2 0 1p
