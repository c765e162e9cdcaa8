`include "disciplines.vams"

// dac_out = v- + share (v+ - v-) behind the ladder's Thevenin resistance, every level a ratio of
// vdd - vss. share is the sum of the legs' weights that the code turns on, with bits 7:5 decoded
// into the seven unary legs by the same gates as the retimer's decoder.
module mazethresh_dac(code7, code6, code5, code4, code3, code2, code1, code0, out, vdd, vss);
  input code7, code6, code5, code4, code3, code2, code1, code0;
  output out;
  inout vdd, vss;
  electrical code7, code6, code5, code4, code3, code2, code1, code0, out, vdd, vss;

  // levels as shares of the supply
  parameter real vminus = 0.333333 from (0:1);
  parameter real vplus = 0.584314 from (0:1);

  // leg weights as shares of v+ - v-
  parameter real wb0 = 0.00390625 from [-1:1];
  parameter real wb1 = 0.0078125 from [-1:1];
  parameter real wb2 = 0.015625 from [-1:1];
  parameter real wb3 = 0.03125 from [-1:1];
  parameter real wb4 = 0.0625 from [-1:1];
  parameter real wu1 = 0.125 from [-1:1];
  parameter real wu2 = 0.125 from [-1:1];
  parameter real wu3 = 0.125 from [-1:1];
  parameter real wu4 = 0.125 from [-1:1];
  parameter real wu5 = 0.125 from [-1:1];
  parameter real wu6 = 0.125 from [-1:1];
  parameter real wu7 = 0.125 from [-1:1];

  parameter real rout = 500 from (0:inf);

  // input threshold and its width, as shares of the supply
  parameter real vth = 0.5 from (0:1);
  parameter real vwidth = 0.02 from (0:1);

  real supply, threshold, width;
  real b0, b1, b2, b3, b4, b5, b6, b7;
  real any65, u1, u2, u3, u4, u5, u6, u7;
  real share, target;

  analog begin
    supply = V(vdd, vss);
    threshold = vth * supply;
    // floored so that the width stays finite while the operating-point search starts from zero volts
    width = max(vwidth * supply, 1e-3);

    b0 = 0.5 * (1 + tanh((V(code0, vss) - threshold) / width));
    b1 = 0.5 * (1 + tanh((V(code1, vss) - threshold) / width));
    b2 = 0.5 * (1 + tanh((V(code2, vss) - threshold) / width));
    b3 = 0.5 * (1 + tanh((V(code3, vss) - threshold) / width));
    b4 = 0.5 * (1 + tanh((V(code4, vss) - threshold) / width));
    b5 = 0.5 * (1 + tanh((V(code5, vss) - threshold) / width));
    b6 = 0.5 * (1 + tanh((V(code6, vss) - threshold) / width));
    b7 = 0.5 * (1 + tanh((V(code7, vss) - threshold) / width));

    // thermometer decode of bits 7:5, unary leg k on from 32 k; a or b is a + b - a b
    any65 = b6 + b5 - b6 * b5;
    u1 = b7 + any65 - b7 * any65;
    u2 = b7 + b6 - b7 * b6;
    u3 = b7 + b6 * b5 - b7 * b6 * b5;
    u4 = b7;
    u5 = b7 * any65;
    u6 = b7 * b6;
    u7 = b7 * b6 * b5;

    share = wb0 * b0 + wb1 * b1 + wb2 * b2 + wb3 * b3 + wb4 * b4
          + wu1 * u1 + wu2 * u2 + wu3 * u3 + wu4 * u4 + wu5 * u5 + wu6 * u6 + wu7 * u7;
    target = supply * (vminus + share * (vplus - vminus));

    I(out, vss) <+ (V(out, vss) - target) / rout;
  end
endmodule
