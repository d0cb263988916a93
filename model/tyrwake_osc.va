// Behavioural ring, band bank and divider: the divided phase is integrated, no ring edges are drawn
`include "disciplines.vams"
`include "constants.vams"

module tyrwake_osc(vctrl, band0, band1, band2, band3, band4, n0, n1, n2, n3, ring_en, bias_en,
                   vdd, vss, fdiv_raw, fosc);
  inout vctrl, band0, band1, band2, band3, band4, n0, n1, n2, n3, ring_en, bias_en, vdd, vss;
  inout fdiv_raw, fosc;
  electrical vctrl, band0, band1, band2, band3, band4, n0, n1, n2, n3, ring_en, bias_en, vdd, vss;
  electrical fdiv_raw, fosc;
  electrical excess;

  // band table: f at vl, vm and vh for each code, Hz; fm <= 0 takes the straight line
  parameter real fl0 = 3.1e+09;
  parameter real fl1 = 3.177e+09;
  parameter real fl2 = 3.257e+09;
  parameter real fl3 = 3.338e+09;
  parameter real fl4 = 3.422e+09;
  parameter real fl5 = 3.507e+09;
  parameter real fl6 = 3.595e+09;
  parameter real fl7 = 3.685e+09;
  parameter real fl8 = 3.777e+09;
  parameter real fl9 = 3.871e+09;
  parameter real fl10 = 3.968e+09;
  parameter real fl11 = 4.067e+09;
  parameter real fl12 = 4.169e+09;
  parameter real fl13 = 4.273e+09;
  parameter real fl14 = 4.38e+09;
  parameter real fl15 = 4.49e+09;
  parameter real fl16 = 4.602e+09;
  parameter real fl17 = 4.717e+09;
  parameter real fl18 = 4.835e+09;
  parameter real fl19 = 4.956e+09;
  parameter real fl20 = 5.08e+09;
  parameter real fl21 = 5.207e+09;
  parameter real fl22 = 5.337e+09;
  parameter real fl23 = 5.47e+09;
  parameter real fl24 = 5.607e+09;
  parameter real fl25 = 5.747e+09;
  parameter real fl26 = 5.891e+09;
  parameter real fl27 = 6.038e+09;
  parameter real fl28 = 6.189e+09;
  parameter real fl29 = 6.344e+09;
  parameter real fl30 = 6.502e+09;
  parameter real fl31 = 6.665e+09;
  parameter real fh0 = 3.24e+09;
  parameter real fh1 = 3.32e+09;
  parameter real fh2 = 3.403e+09;
  parameter real fh3 = 3.489e+09;
  parameter real fh4 = 3.576e+09;
  parameter real fh5 = 3.665e+09;
  parameter real fh6 = 3.757e+09;
  parameter real fh7 = 3.851e+09;
  parameter real fh8 = 3.947e+09;
  parameter real fh9 = 4.046e+09;
  parameter real fh10 = 4.147e+09;
  parameter real fh11 = 4.251e+09;
  parameter real fh12 = 4.357e+09;
  parameter real fh13 = 4.466e+09;
  parameter real fh14 = 4.577e+09;
  parameter real fh15 = 4.692e+09;
  parameter real fh16 = 4.809e+09;
  parameter real fh17 = 4.929e+09;
  parameter real fh18 = 5.053e+09;
  parameter real fh19 = 5.179e+09;
  parameter real fh20 = 5.308e+09;
  parameter real fh21 = 5.441e+09;
  parameter real fh22 = 5.577e+09;
  parameter real fh23 = 5.716e+09;
  parameter real fh24 = 5.859e+09;
  parameter real fh25 = 6.006e+09;
  parameter real fh26 = 6.156e+09;
  parameter real fh27 = 6.31e+09;
  parameter real fh28 = 6.468e+09;
  parameter real fh29 = 6.629e+09;
  parameter real fh30 = 6.795e+09;
  parameter real fh31 = 6.965e+09;
  parameter real fm0 = 0;
  parameter real fm1 = 0;
  parameter real fm2 = 0;
  parameter real fm3 = 0;
  parameter real fm4 = 0;
  parameter real fm5 = 0;
  parameter real fm6 = 0;
  parameter real fm7 = 0;
  parameter real fm8 = 0;
  parameter real fm9 = 0;
  parameter real fm10 = 0;
  parameter real fm11 = 0;
  parameter real fm12 = 0;
  parameter real fm13 = 0;
  parameter real fm14 = 0;
  parameter real fm15 = 0;
  parameter real fm16 = 0;
  parameter real fm17 = 0;
  parameter real fm18 = 0;
  parameter real fm19 = 0;
  parameter real fm20 = 0;
  parameter real fm21 = 0;
  parameter real fm22 = 0;
  parameter real fm23 = 0;
  parameter real fm24 = 0;
  parameter real fm25 = 0;
  parameter real fm26 = 0;
  parameter real fm27 = 0;
  parameter real fm28 = 0;
  parameter real fm29 = 0;
  parameter real fm30 = 0;
  parameter real fm31 = 0;

  // control window, supply and temperature
  parameter real vl = 0.21;
  parameter real vh = 0.49;
  parameter real vddn = 0.7;
  parameter real ks = 0;
  parameter real tc = 0;
  parameter real tcal = 25;

  // divided phase
  parameter real fref = 250e6;
  parameter real phase0 = 0;
  parameter real sharpness = 50;
  parameter real approach = 0.3;

  real half, f_low, f_high, f_mid, x, f, ratio, rate, drive, phase, frac, ahead;
  integer code, nsel, on;

  analog begin
    half = 0.5*V(vdd, vss);
    code = (V(band0, vss) > half) + 2*(V(band1, vss) > half) + 4*(V(band2, vss) > half)
         + 8*(V(band3, vss) > half) + 16*(V(band4, vss) > half);
    nsel = (V(n0, vss) > half) + 2*(V(n1, vss) > half) + 4*(V(n2, vss) > half)
         + 8*(V(n3, vss) > half);
    on = (V(ring_en, vss) > half) && (V(bias_en, vss) > half);
    f_low = fl0;
    f_high = fh0;
    f_mid = fm0;
    case (code)
      0: begin f_low = fl0; f_high = fh0; f_mid = fm0; end
      1: begin f_low = fl1; f_high = fh1; f_mid = fm1; end
      2: begin f_low = fl2; f_high = fh2; f_mid = fm2; end
      3: begin f_low = fl3; f_high = fh3; f_mid = fm3; end
      4: begin f_low = fl4; f_high = fh4; f_mid = fm4; end
      5: begin f_low = fl5; f_high = fh5; f_mid = fm5; end
      6: begin f_low = fl6; f_high = fh6; f_mid = fm6; end
      7: begin f_low = fl7; f_high = fh7; f_mid = fm7; end
      8: begin f_low = fl8; f_high = fh8; f_mid = fm8; end
      9: begin f_low = fl9; f_high = fh9; f_mid = fm9; end
      10: begin f_low = fl10; f_high = fh10; f_mid = fm10; end
      11: begin f_low = fl11; f_high = fh11; f_mid = fm11; end
      12: begin f_low = fl12; f_high = fh12; f_mid = fm12; end
      13: begin f_low = fl13; f_high = fh13; f_mid = fm13; end
      14: begin f_low = fl14; f_high = fh14; f_mid = fm14; end
      15: begin f_low = fl15; f_high = fh15; f_mid = fm15; end
      16: begin f_low = fl16; f_high = fh16; f_mid = fm16; end
      17: begin f_low = fl17; f_high = fh17; f_mid = fm17; end
      18: begin f_low = fl18; f_high = fh18; f_mid = fm18; end
      19: begin f_low = fl19; f_high = fh19; f_mid = fm19; end
      20: begin f_low = fl20; f_high = fh20; f_mid = fm20; end
      21: begin f_low = fl21; f_high = fh21; f_mid = fm21; end
      22: begin f_low = fl22; f_high = fh22; f_mid = fm22; end
      23: begin f_low = fl23; f_high = fh23; f_mid = fm23; end
      24: begin f_low = fl24; f_high = fh24; f_mid = fm24; end
      25: begin f_low = fl25; f_high = fh25; f_mid = fm25; end
      26: begin f_low = fl26; f_high = fh26; f_mid = fm26; end
      27: begin f_low = fl27; f_high = fh27; f_mid = fm27; end
      28: begin f_low = fl28; f_high = fh28; f_mid = fm28; end
      29: begin f_low = fl29; f_high = fh29; f_mid = fm29; end
      30: begin f_low = fl30; f_high = fh30; f_mid = fm30; end
      31: begin f_low = fl31; f_high = fh31; f_mid = fm31; end
    endcase

    // a parabola through the three points where fm is given, else the line through the ends
    x = (V(vctrl, vss) - vl)/(vh - vl);
    if (f_mid > 0)
      f = f_low*(1 - x)*(1 - 2*x) + 4*f_mid*x*(1 - x) + f_high*x*(2*x - 1);
    else
      f = f_low + (f_high - f_low)*x;
    f = f + ks*(V(vdd, vss) - vddn);
    f = f*(1 + tc*($temperature - 273.15 - tcal));
    if (f < 0.1*f_low) f = 0.1*f_low;
    if (!on) f = 0;
    ratio = 16 + nsel;
    rate = f/ratio;

    // Only the excess over a free run at fref is integrated, so the node stays small and the
    // solver's tolerances keep their meaning over long runs. It is zero in the operating point.
    drive = 0;
    if ($abstime > 0) drive = rate - fref;
    I(excess) <+ 1e-9*ddt(V(excess)) + 1e-18*V(excess) - 1e-9*drive;
    phase = fref*$abstime + V(excess) + phase0;

    // The step shrinks towards each rising edge, so the digital bridge places it within 0.2 ps.
    // ngspice rejects a step whose end asks for a bound under 0.9 of it, so approach = 0.3 costs
    // about 40 steps and as many rejections per fdiv cycle. approach >= 1 aims each step 0.2 ps
    // past the edge instead, which places it within about 1 ps while the rate moves little.
    frac = phase - floor(phase);
    ahead = 1e-6;
    if (rate > 1e6) ahead = (1 - frac)/rate;
    if (approach >= 1)
      $bound_step(ahead + 0.2e-12);
    else
      $bound_step(max(0.2e-12, approach*ahead));

    V(fdiv_raw) <+ 0.5 + 0.5*tanh(sharpness*sin(2*`M_PI*phase));
    V(fosc) <+ 1e-9*f;
  end
endmodule
