// Fitted tank oscillator

`include "disciplines.vams"
`include "constants.vams"

module oscillator(vctrl, band0, band1, band2, tank, phase, vss);
  inout vctrl, band0, band1, band2, tank, phase, vss;
  electrical vctrl, band0, band1, band2, tank, phase, vss;

  // operating frame and band decoding
  parameter real nominal = 3.5e9;
  parameter real phase0 = 0.0;
  parameter real load = 1.45e-12;
  parameter real amplitude = 0.5;
  parameter real threshold = 0.6;
  parameter real width = 0.02;
  parameter real lead = 0.1e-12;

  // control points, shared by every band
  parameter real v0 = 0.4000;
  parameter real v1 = 0.6125;
  parameter real v2 = 0.8250;
  parameter real v3 = 1.0375;
  parameter real v4 = 1.2500;
  parameter real v5 = 1.4625;
  parameter real v6 = 1.6750;
  parameter real v7 = 1.8875;
  parameter real v8 = 2.1000;

  // tank frequency (Hz) and slope (Hz/V) at each point
  parameter real f00 = 3.5e9, f01 = 3.5e9, f02 = 3.5e9, f03 = 3.5e9, f04 = 3.5e9, f05 = 3.5e9, f06 = 3.5e9, f07 = 3.5e9, f08 = 3.5e9;
  parameter real s00 = 1.45e8, s01 = 1.45e8, s02 = 1.45e8, s03 = 1.45e8, s04 = 1.45e8, s05 = 1.45e8, s06 = 1.45e8, s07 = 1.45e8, s08 = 1.45e8;
  parameter real f10 = 3.5e9, f11 = 3.5e9, f12 = 3.5e9, f13 = 3.5e9, f14 = 3.5e9, f15 = 3.5e9, f16 = 3.5e9, f17 = 3.5e9, f18 = 3.5e9;
  parameter real s10 = 1.45e8, s11 = 1.45e8, s12 = 1.45e8, s13 = 1.45e8, s14 = 1.45e8, s15 = 1.45e8, s16 = 1.45e8, s17 = 1.45e8, s18 = 1.45e8;
  parameter real f20 = 3.5e9, f21 = 3.5e9, f22 = 3.5e9, f23 = 3.5e9, f24 = 3.5e9, f25 = 3.5e9, f26 = 3.5e9, f27 = 3.5e9, f28 = 3.5e9;
  parameter real s20 = 1.45e8, s21 = 1.45e8, s22 = 1.45e8, s23 = 1.45e8, s24 = 1.45e8, s25 = 1.45e8, s26 = 1.45e8, s27 = 1.45e8, s28 = 1.45e8;
  parameter real f30 = 3.5e9, f31 = 3.5e9, f32 = 3.5e9, f33 = 3.5e9, f34 = 3.5e9, f35 = 3.5e9, f36 = 3.5e9, f37 = 3.5e9, f38 = 3.5e9;
  parameter real s30 = 1.45e8, s31 = 1.45e8, s32 = 1.45e8, s33 = 1.45e8, s34 = 1.45e8, s35 = 1.45e8, s36 = 1.45e8, s37 = 1.45e8, s38 = 1.45e8;
  parameter real f40 = 3.5e9, f41 = 3.5e9, f42 = 3.5e9, f43 = 3.5e9, f44 = 3.5e9, f45 = 3.5e9, f46 = 3.5e9, f47 = 3.5e9, f48 = 3.5e9;
  parameter real s40 = 1.45e8, s41 = 1.45e8, s42 = 1.45e8, s43 = 1.45e8, s44 = 1.45e8, s45 = 1.45e8, s46 = 1.45e8, s47 = 1.45e8, s48 = 1.45e8;
  parameter real f50 = 3.5e9, f51 = 3.5e9, f52 = 3.5e9, f53 = 3.5e9, f54 = 3.5e9, f55 = 3.5e9, f56 = 3.5e9, f57 = 3.5e9, f58 = 3.5e9;
  parameter real s50 = 1.45e8, s51 = 1.45e8, s52 = 1.45e8, s53 = 1.45e8, s54 = 1.45e8, s55 = 1.45e8, s56 = 1.45e8, s57 = 1.45e8, s58 = 1.45e8;
  parameter real f60 = 3.5e9, f61 = 3.5e9, f62 = 3.5e9, f63 = 3.5e9, f64 = 3.5e9, f65 = 3.5e9, f66 = 3.5e9, f67 = 3.5e9, f68 = 3.5e9;
  parameter real s60 = 1.45e8, s61 = 1.45e8, s62 = 1.45e8, s63 = 1.45e8, s64 = 1.45e8, s65 = 1.45e8, s66 = 1.45e8, s67 = 1.45e8, s68 = 1.45e8;
  parameter real f70 = 3.5e9, f71 = 3.5e9, f72 = 3.5e9, f73 = 3.5e9, f74 = 3.5e9, f75 = 3.5e9, f76 = 3.5e9, f77 = 3.5e9, f78 = 3.5e9;
  parameter real s70 = 1.45e8, s71 = 1.45e8, s72 = 1.45e8, s73 = 1.45e8, s74 = 1.45e8, s75 = 1.45e8, s76 = 1.45e8, s77 = 1.45e8, s78 = 1.45e8;

  real x, bit0, bit1, bit2, frequency, cycles;

  // cubic Hermite through the points, straight beyond the ends
  analog function real curve;
    input x, v0, v1, v2, v3, v4, v5, v6, v7, v8, f0, f1, f2, f3, f4, f5, f6, f7, f8, s0, s1, s2, s3, s4, s5, s6, s7, s8;
    real x, v0, v1, v2, v3, v4, v5, v6, v7, v8, f0, f1, f2, f3, f4, f5, f6, f7, f8, s0, s1, s2, s3, s4, s5, s6, s7, s8;
    real a, b, fa, fb, sa, sb, h, t;
    begin
      a = v0; b = v1; fa = f0; fb = f1; sa = s0; sb = s1;
      if (x > v1) begin a = v1; b = v2; fa = f1; fb = f2; sa = s1; sb = s2; end
      if (x > v2) begin a = v2; b = v3; fa = f2; fb = f3; sa = s2; sb = s3; end
      if (x > v3) begin a = v3; b = v4; fa = f3; fb = f4; sa = s3; sb = s4; end
      if (x > v4) begin a = v4; b = v5; fa = f4; fb = f5; sa = s4; sb = s5; end
      if (x > v5) begin a = v5; b = v6; fa = f5; fb = f6; sa = s5; sb = s6; end
      if (x > v6) begin a = v6; b = v7; fa = f6; fb = f7; sa = s6; sb = s7; end
      if (x > v7) begin a = v7; b = v8; fa = f7; fb = f8; sa = s7; sb = s8; end
      h = b - a;
      t = (x - a) / h;
      if (x < v0)
        curve = f0 + s0 * (x - v0);
      else if (x > v8)
        curve = f8 + s8 * (x - v8);
      else
        curve = (2*t*t*t - 3*t*t + 1) * fa + (t*t*t - 2*t*t + t) * h * sa
              + (3*t*t - 2*t*t*t) * fb + (t*t*t - t*t) * h * sb;
    end
  endfunction

  analog begin
    // varactor load on the control
    I(vctrl, vss) <+ ddt(load * V(vctrl, vss));

    // band weights, smooth in each bit
    bit0 = 0.5 * (1 + tanh((V(band0, vss) - threshold) / width));
    bit1 = 0.5 * (1 + tanh((V(band1, vss) - threshold) / width));
    bit2 = 0.5 * (1 + tanh((V(band2, vss) - threshold) / width));

    x = V(vctrl, vss);
    frequency = 0;
    frequency = frequency + (1 - bit0) * (1 - bit1) * (1 - bit2)
      * curve(x, v0, v1, v2, v3, v4, v5, v6, v7, v8,
        f00, f01, f02, f03, f04, f05, f06, f07, f08,
        s00, s01, s02, s03, s04, s05, s06, s07, s08);
    frequency = frequency + bit0 * (1 - bit1) * (1 - bit2)
      * curve(x, v0, v1, v2, v3, v4, v5, v6, v7, v8,
        f10, f11, f12, f13, f14, f15, f16, f17, f18,
        s10, s11, s12, s13, s14, s15, s16, s17, s18);
    frequency = frequency + (1 - bit0) * bit1 * (1 - bit2)
      * curve(x, v0, v1, v2, v3, v4, v5, v6, v7, v8,
        f20, f21, f22, f23, f24, f25, f26, f27, f28,
        s20, s21, s22, s23, s24, s25, s26, s27, s28);
    frequency = frequency + bit0 * bit1 * (1 - bit2)
      * curve(x, v0, v1, v2, v3, v4, v5, v6, v7, v8,
        f30, f31, f32, f33, f34, f35, f36, f37, f38,
        s30, s31, s32, s33, s34, s35, s36, s37, s38);
    frequency = frequency + (1 - bit0) * (1 - bit1) * bit2
      * curve(x, v0, v1, v2, v3, v4, v5, v6, v7, v8,
        f40, f41, f42, f43, f44, f45, f46, f47, f48,
        s40, s41, s42, s43, s44, s45, s46, s47, s48);
    frequency = frequency + bit0 * (1 - bit1) * bit2
      * curve(x, v0, v1, v2, v3, v4, v5, v6, v7, v8,
        f50, f51, f52, f53, f54, f55, f56, f57, f58,
        s50, s51, s52, s53, s54, s55, s56, s57, s58);
    frequency = frequency + (1 - bit0) * bit1 * bit2
      * curve(x, v0, v1, v2, v3, v4, v5, v6, v7, v8,
        f60, f61, f62, f63, f64, f65, f66, f67, f68,
        s60, s61, s62, s63, s64, s65, s66, s67, s68);
    frequency = frequency + bit0 * bit1 * bit2
      * curve(x, v0, v1, v2, v3, v4, v5, v6, v7, v8,
        f70, f71, f72, f73, f74, f75, f76, f77, f78,
        s70, s71, s72, s73, s74, s75, s76, s77, s78);

    // phase in cycles against the nominal frame, so the node stays small
    V(phase, vss) <+ idt(frequency - nominal, phase0);
    cycles = nominal * $abstime + V(phase, vss);
    V(tank, vss) <+ amplitude * sin(2 * `M_PI * cycles);

    // Land a time point just after each zero crossing, so the bridge behind the tank switches
    // within the lead of the true edge instead of anywhere inside a time step. The falling
    // crossings need their points too, or the bridge never sees the tank low.
    $bound_step((floor(2 * cycles) + 1 - 2 * cycles) / (2 * frequency) + lead);
  end

endmodule
