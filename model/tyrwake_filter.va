// Behavioural pump, ripple canceller and loop filter with its preset taps
`include "disciplines.vams"

module tyrwake_filter(up, dn, s1, s2, s4, cancel_on, pump_en, bias_en,
                      icp0, icp1, icp2, icp3, icp4, icp5, preset0, preset1, vdd, vss, vctrl, c1);
  inout up, dn, s1, s2, s4, cancel_on, pump_en, bias_en;
  inout icp0, icp1, icp2, icp3, icp4, icp5, preset0, preset1, vdd, vss, vctrl, c1;
  electrical up, dn, s1, s2, s4, cancel_on, pump_en, bias_en;
  electrical icp0, icp1, icp2, icp3, icp4, icp5, preset0, preset1, vdd, vss, vctrl, c1;
  electrical hold, held, ready;

  // pump: Icp*R of code 0 and of each trim bit, V
  parameter real icpr_zero = 0;
  parameter real icpr_bit0 = 0.032;
  parameter real icpr_bit1 = 0.064;
  parameter real icpr_bit2 = 0.128;
  parameter real icpr_bit3 = 0.256;
  parameter real icpr_bit4 = 0.512;
  parameter real icpr_bit5 = 1.024;
  // time constant of the pump's start after pump_en rises, s
  parameter real tstart = 0;

  // canceller: long-run share of the net charge that reaches the filter, share of the held
  // charge kept for the next cycle, and the part of each hand-over made in S2
  parameter real gc = 1.0;
  parameter real carry = 0;
  parameter real share2 = 0;
  parameter real tslot = 1e-9;

  // filter, preset taps and the starting voltage of the operating point
  parameter real r = 16e3;
  parameter real cap1 = 7e-12;
  parameter real cap2 = 0.15e-12;
  parameter real rpre = 300;
  parameter real vinit = 0.35;
  parameter real dn_scale = 1;
  parameter real ioffset = 0;

  real half, icpr, ipump, on, tap, engaged;
  integer code, preset, enabled;

  analog begin
    half = 0.5*V(vdd, vss);
    code = (V(icp0, vss) > half) + 2*(V(icp1, vss) > half) + 4*(V(icp2, vss) > half)
         + 8*(V(icp3, vss) > half) + 16*(V(icp4, vss) > half) + 32*(V(icp5, vss) > half);
    icpr = icpr_zero;
    if (code % 2 >= 1) icpr = icpr + icpr_bit0;
    if (code % 4 >= 2) icpr = icpr + icpr_bit1;
    if (code % 8 >= 4) icpr = icpr + icpr_bit2;
    if (code % 16 >= 8) icpr = icpr + icpr_bit3;
    if (code % 32 >= 16) icpr = icpr + icpr_bit4;
    if (code >= 32) icpr = icpr + icpr_bit5;
    // The pump's gain, ready, follows the enable with a first-order lag of tstart. Each source
    // gives out within about 50 mV of its rail, as the pump's own devices do.
    enabled = (V(pump_en, vss) > half) && (V(bias_en, vss) > half);
    I(ready, vss) <+ tstart*ddt(V(ready, vss)) + V(ready, vss) - enabled;
    ipump = V(ready, vss)*(icpr/r*(V(up, vss)*tanh(max(V(vdd, vctrl), 0)/0.05)
                                   - dn_scale*V(dn, vss)*tanh(max(V(vctrl, vss), 0)/0.05))
                           + (($abstime > 0) ? ioffset : 0));

    // Bridge levels: up, dn, s1, s2, s4 and cancel_on swing 0 to 1 V.
    on = (V(cancel_on, vss) > 0.5);

    // bypass
    I(vss, vctrl) <+ (1 - on)*ipump;

    // The hold gathers the pump's charge (fC), is copied to held in S1 and brought down to
    // carry times held in S2, so held carries each cycle's charge through the S2 and S4
    // hand-overs and a share carry of it waits for the next cycle.
    I(hold, vss) <+ 1e-15*ddt(V(hold, vss)) + 1e-21*V(hold, vss) - on*ipump
                    + 5e-5*V(s2, vss)*(V(hold, vss) - carry*V(held, vss));
    I(held, vss) <+ 1e-15*ddt(V(held, vss)) + 1e-21*V(held, vss)
                    + 5e-5*V(s1, vss)*(V(held, vss) - V(hold, vss));
    I(vss, vctrl) <+ on*gc*(1 - carry)*1e-15*V(held, vss)/tslot
                     *(share2*V(s2, vss) + (1 - share2)*V(s4, vss));

    // filter
    I(vctrl, c1) <+ V(vctrl, c1)/r;
    I(c1, vss) <+ cap1*ddt(V(c1, vss));
    I(vctrl, vss) <+ cap2*ddt(V(vctrl, vss));

    // Preset joins vctrl and the C1 node to a tap. A 1 TOhm pull to vinit gives the
    // operating point and moves under 0.1 pA in a run.
    preset = (V(preset0, vss) > half) + 2*(V(preset1, vss) > half);
    engaged = (preset > 0);
    tap = 0.5*V(vdd, vss);
    if (preset == 1) tap = 0.3*V(vdd, vss);
    if (preset == 3) tap = 0.7*V(vdd, vss);
    I(vctrl, vss) <+ engaged*(V(vctrl, vss) - tap)/rpre + 1e-12*(V(vctrl, vss) - vinit);
    I(c1, vss) <+ engaged*(V(c1, vss) - tap)/rpre + 1e-12*(V(c1, vss) - vinit);
  end
endmodule
