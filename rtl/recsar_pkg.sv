// recsar_pkg: the converter's weights, held once. The DAC netlist (cells/recsar_dac.spice), the
// dc bench's code computation (benches/codes.py) and the logic bench read these numbers and are
// tested against them (tests/check_weights.py).
//
// Sub-radix-2 bridge-split array, split-capacitor switching. Decision i (i = 0 first) switches
// weight i for i = 0..10; decision 11 switches nothing. CTLP[10-i] / CTLN[10-i] carry weight i,
// RAW[11-i] holds decision i.
//
//   MSB sub-array (on TOP):            112 60 32 17 9 5 units
//   LSB sub-array (on the LSB node):   45 24 13 7 4 units, termination 4 units
//   bridge (TOP to LSB node):          6 units
//   LSB-node parasitic (nominal):      2.307 units (the drawn core's extraction at tt), counted in the design weights
//
// An LSB-side weight of n units acts on TOP as n * 6 / (45+24+13+7+4 + 4 + 6 + 2.307) units.
// Code weights: c_i = w_i * 512 / (sum(w) + w_10/2) LSB, so that all ones gives 1023.5 and all
// zeros gives -0.5. code = round(511.5 + sum_i (2 d_i - 1) c_i + (2 d_11 - 1) c_10 / 2), clamped
// to 0..1023. Step ratios 1.75..1.95, each below 2.
package recsar_pkg;
  localparam int NDEC = 12;   // decisions
  localparam int NW   = 11;   // switched weights
  // Unit counts of each switched weight, in decision order (index 0 = first).
  localparam int UNITS [NW] = '{112, 60, 32, 17, 9, 5, 45, 24, 13, 7, 4};
  localparam int N_MSB      = 6;    // weights 0..5 sit on TOP, 6..10 on the LSB node
  localparam int TERM_UNITS = 4;
  localparam int BRIDGE_UNITS = 6;
  localparam int CPL_MILLIUNITS = 2307; // LSB-node parasitic, thousandths of a unit (the drawn core's, extracted)
  // Input units: of weight 0's A and B halves, INPUT_UNITS/2 each sample the input on their bottom
  // plates (range beyond +-VREF); they are part of weight 0 and do not change any weight.
  localparam int INPUT_UNITS = 16;
  // Code weights c_i in 1/256 LSB (rounded), and c_10/2 in 1/256 LSB.
  localparam int CODE_Q8 [NW] = '{61062, 32712, 17446, 9268, 4907, 2726, 1398, 746, 404, 217, 124};
  localparam int HALF_LAST_Q8 = 62;
endpackage
