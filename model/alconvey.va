// Small-signal model of the Alconvey CCII- conveyor; I_X and I_Z are positive out of the pin.

`include "disciplines.vams"

module alconvey_ccii(y, x, z, vss);
  inout y, x, z, vss;
  electrical y, x, z, vss;
  electrical follower;
  // states of the Z copy's response: copy and its time derivative, 1 V a 1 A
  electrical zc, zd;

  // voltage follower
  parameter real gain = 0.996 from (0:inf);
  parameter real offset = 3.4e-3;

  // X impedance: pair gm, output stage gm, and the conductance and capacitance at A and B
  parameter real gm = 11e-3 from (0:inf);
  parameter real gmo = 4.9e-3 from (0:inf);
  parameter real gab = 9e-6 from [0:inf);
  parameter real cab = 6.1e-12 from [0:inf);

  // current copy to Z: beta*(1 + s*tz)/(1 + s*tp1 + s^2*tp2) of the output-stage current, the
  // drain-regulated mirrors' response; a zero time constant tz and the pair's coefficients
  parameter real beta = 1.0;
  parameter real tz = 0.0;
  parameter real tp1 = 0.0 from [0:inf);
  parameter real tp2 = 0.0 from [0:inf);
  parameter real iz_offset = -0.4e-6;
  parameter real gz = 4e-6 from [0:inf);
  parameter real vz0 = 0.9;

  // X node: the capacitance that the output stage charges, and the share of its charging current
  // that the copy still carries once the X-charge replica has taken its own
  parameter real cx = 3.8e-12 from [0:inf);
  parameter real cxz = 1.8e-12;

  // pin capacitances
  parameter real cy = 0.2e-12 from [0:inf);
  parameter real cz = 1.2e-12 from [0:inf);

  real rx, lx, tin, ioutput, istage;

  analog begin
    rx = 2.0*gab/(gm*gmo);
    lx = 2.0*cab/(gm*gmo);
    // the follower's error current, which charges A and B, returns to the X pin through its diode
    // path and never passes the output stage: I_in = s*C_AB/g_mo of the output current (the
    // balance servo nulls the resistive share at DC)
    tin = cab/gmo;

    // V_X = G0*V_Y + V_os - I_o*Z_X, with the output-stage current I_o = I_X + s*cx*V_X,
    // so I(x, follower) is -I_o
    V(follower, vss) <+ gain*V(y, vss) + offset;
    V(x, follower) <+ rx*I(x, follower) + lx*ddt(I(x, follower));
    I(x, vss) <+ cx*ddt(V(x, vss));

    // copied current (1 - s*tin)*I_o - s*(cx - cxz)*V_X, through the mirrors' response into V(zc)
    ioutput = -I(x, follower);
    istage = ioutput - tin*ddt(ioutput) - (cx - cxz)*ddt(V(x, vss));
    I(zd) <+ V(zd) - ddt(V(zc));
    I(zc) <+ V(zc) + tp1*V(zd) + tp2*ddt(V(zd)) - istage;

    // I_Z = -beta*(1 + s*tz)*V(zc) + I_os - g_z*(V_Z - vz0), and I(z, vss) is -I_Z
    I(z, vss) <+ beta*(V(zc) + tz*V(zd)) - iz_offset + gz*(V(z, vss) - vz0);
    I(z, vss) <+ cz*ddt(V(z, vss));
    I(y, vss) <+ cy*ddt(V(y, vss));
  end
endmodule
