`include "constants.vams"
`include "disciplines.vams"

// Every small-signal and noise parameter is fitted at two bias points, the IBX current of biquad 1
// (suffix _1) and of biquad 2 (suffix _2). The model reads its own IBX current and interpolates
// between them, because the bias mirror gives the second biquad's conveyors 1.7 times the X current.
module ccii_va(y, x, z, ibx, vdd, vss);
  inout y, x, z, ibx, vdd, vss;
  electrical y, x, z, ibx, vdd, vss;
  branch (x, vss) port;                    // X port, V(X) follows V(Y)
  branch (x, vss) xcap;
  branch (x, vss) xnoise;

  // BIAS PIN
  parameter real ibx_1 = 7.7e-6 from (0:inf);
  parameter real ibx_2 = 13.3e-6 from (0:inf);
  parameter real vbx = 0.57;               // V(VDD, IBX) at zero current
  parameter real rbx = 11.5e3 from (0:inf);

  // X PORT
  parameter real vos_1 = 0, vos_2 = 0;     // V(X) - V(Y) at mid-rail
  parameter real beta_1 = 0, beta_2 = 0;   // extra X swing per volt of Y
  parameter real rx_1 = 140, rx_2 = 110;
  parameter real lx_1 = 650e-9, lx_2 = 500e-9;
  parameter real kx_1 = 0, kx_2 = 0;       // in H s, the s^2 term from the loop's second pole
  parameter real cx_1 = 40e-15, cx_2 = 40e-15;

  // CURRENT COPY
  parameter real alpha_1 = 2.25, alpha_2 = 2.25;
  parameter real fp1_1 = 2e9 from (0:inf), fp1_2 = 2e9 from (0:inf);
  parameter real fp2_1 = 2e9 from (0:inf), fp2_2 = 2e9 from (0:inf);
  parameter real fz_1 = 1e12 from (0:inf), fz_2 = 1e12 from (0:inf);

  // Y AND Z PORTS
  parameter real cy_1 = 10e-15, cy_2 = 10e-15;
  parameter real gz_1 = 10e-6, gz_2 = 20e-6;  // Z current per volt of V(Z) - V(X)
  parameter real cz_1 = 40e-15, cz_2 = 40e-15;
  parameter real iz0_1 = 0, iz0_2 = 0;        // idle current into Z

  // LARGE SIGNAL
  parameter real ix0_1 = 80e-6 from (0:inf), ix0_2 = 137e-6 from (0:inf);  // X sink idle current
  parameter real a2_1 = 0, a2_2 = 0;       // copy error, second and third order in ix/ix0
  parameter real a3_1 = 0, a3_2 = 0;
  parameter real knee_1 = 0.1 from (0:inf), knee_2 = 0.1 from (0:inf);  // width of the cut-off, in ix0
  parameter real rcut_1 = 10e3 from [0:inf), rcut_2 = 10e3 from [0:inf);  // X rise per ampere past cut-off
  parameter real l2_1 = 0, l2_2 = 0;       // X tracking error, second and third order in ix/ix0, in H
  parameter real l3_1 = 0, l3_2 = 0;

  // NOISE, in A/rtHz and V/rtHz with their 1/f corners
  parameter real inx_1 = 0 from [0:inf), inx_2 = 0 from [0:inf);
  parameter real fcx_1 = 0 from [0:inf), fcx_2 = 0 from [0:inf);
  parameter real eny_1 = 0 from [0:inf), eny_2 = 0 from [0:inf);
  parameter real fcy_1 = 0 from [0:inf), fcy_2 = 0 from [0:inf);

  analog function real mix;
    input first, second, share;
    real first, second, share;
    mix = first + share*(second - first);
  endfunction

  // smooth max(p, 0), width w
  analog function real positive;
    input p, w;
    real p, w;
    positive = 0.5*(p + sqrt(p*p + w*w));
  endfunction

  real ib, share, vos, beta, rx, lx, kx, cx, alpha, w1, w2, wz, cy, gz, cz, iz0, ix0, a2, a3, rcut;
  real knee, l2, l3, inx, fcx, eny, fcy, ix, shaped, width, copy;

  analog begin
    // BIAS POINT
    // The parameters follow the IBX current through a 1 Hz low-pass. The fitted noise already holds the
    // bias mirror's noise, and an unfiltered reading would add it a second time.
    I(vdd, ibx) <+ (V(vdd, ibx) - vbx)/rbx;
    ib = laplace_nd((V(vdd, ibx) - vbx)/rbx, {1.0}, {1.0, 1/`M_TWO_PI});
    // Held within half a step beyond the two bias points, so that an early Newton iterate with the
    // pin far from its diode voltage cannot push ix0 or R_x through zero.
    share = min(max((ib - ibx_1)/(ibx_2 - ibx_1), -0.5), 1.5);

    vos = mix(vos_1, vos_2, share);
    beta = mix(beta_1, beta_2, share);
    rx = mix(rx_1, rx_2, share);
    lx = mix(lx_1, lx_2, share);
    kx = mix(kx_1, kx_2, share);
    cx = mix(cx_1, cx_2, share);
    alpha = mix(alpha_1, alpha_2, share);
    w1 = `M_TWO_PI*mix(fp1_1, fp1_2, share);
    w2 = `M_TWO_PI*mix(fp2_1, fp2_2, share);
    wz = `M_TWO_PI*mix(fz_1, fz_2, share);
    cy = mix(cy_1, cy_2, share);
    gz = mix(gz_1, gz_2, share);
    cz = mix(cz_1, cz_2, share);
    iz0 = mix(iz0_1, iz0_2, share);
    ix0 = mix(ix0_1, ix0_2, share);
    a2 = mix(a2_1, a2_2, share);
    a3 = mix(a3_1, a3_2, share);
    knee = mix(knee_1, knee_2, share);
    rcut = mix(rcut_1, rcut_2, share);
    l2 = mix(l2_1, l2_2, share);
    l3 = mix(l3_1, l3_2, share);
    inx = mix(inx_1, inx_2, share);
    fcx = mix(fcx_1, fcx_2, share);
    eny = mix(eny_1, eny_2, share);
    fcy = mix(fcy_1, fcy_2, share);

    // X PORT
    // The loop's gain falls as 1/f, so its tracking error, and with it the distortion of the X current,
    // grows with frequency like an inductance. Past ix0 the X output device is off, and X rises at rcut
    // per ampere instead of following Y. Every bias-dependent factor stays inside ddt(), because a product
    // of one with ddt() stops the transient.
    ix = I(port);
    width = knee*ix0;
    V(port) <+ V(y, vss) + vos + beta*(V(y, vss) - 0.5*V(vdd, vss))
               + rx*ix + ddt(lx*ix + (l2 + l3*ix/ix0)*ix*ix/ix0) + ddt(kx*ddt(ix))
               + rcut*(positive(ix - ix0, width) - positive(-ix0, width));
    V(port) <+ white_noise(eny*eny, "eny") + flicker_noise(eny*eny*fcy, 1.0, "eny_1f");
    I(xnoise) <+ white_noise(inx*inx, "inx") + flicker_noise(inx*inx*fcx, 1.0, "inx_1f");
    I(xcap) <+ ddt(cx*V(xcap));

    // Z PORT
    // The output device carries ix0 - ix and cannot go below zero, so Z takes at most alpha*ix0.
    shaped = ix*(1 + a2*ix/ix0 + a3*(ix/ix0)*(ix/ix0));
    copy = (positive(ix0, width) - positive(ix0 - shaped, width))/(0.5 + 0.5*ix0/sqrt(ix0*ix0 + width*width));
    I(z, vss) <+ iz0 + laplace_nd(alpha*copy, {1.0, 1/wz}, {1.0, 1/w1 + 1/w2, 1/(w1*w2)});
    I(z, vss) <+ gz*V(z, x) + ddt(cz*V(z, vss));

    // Y PORT
    I(y, vss) <+ ddt(cy*V(y, vss));
  end
endmodule
