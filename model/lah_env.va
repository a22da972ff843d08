// Baseband envelope model of the Lahstack transmitter at 915 MHz.
`include "constants.vams"
`include "disciplines.vams"

module lah_env(dip0, dip1, dip2, dip3, dim0, dim1, dim2, dim3,
               dqp0, dqp1, dqp2, dqp3, dqm0, dqm1, dqm2, dqm3,
               t0, t1, t2, t3, t4, half, ha, hb, yi, yq, env, dec);
  input dip0, dip1, dip2, dip3, dim0, dim1, dim2, dim3, dqp0, dqp1, dqp2, dqp3, dqm0, dqm1, dqm2, dqm3;
  input t0, t1, t2, t3, t4, half, ha, hb;
  output yi, yq, env, dec;
  electrical dip0, dip1, dip2, dip3, dim0, dim1, dim2, dim3, dqp0, dqp1, dqp2, dqp3, dqm0, dqm1, dqm2, dqm3;
  electrical t0, t1, t2, t3, t4, half, ha, hb, yi, yq, env, dec;

  // LOGIC INPUTS
  parameter real vth = 0.9;                 // logic threshold of every digital input (V)
  parameter real vhigh = 1.8;               // level of dec for a decision that A is above B (V)

  // CODE TABLES
  // RF current of each DAC at each code, in A at 915 MHz, taken from transistor runs
  parameter real aip0 = 0;
  parameter real aip1 = 0.0005;
  parameter real aip2 = 0.001;
  parameter real aip3 = 0.0015;
  parameter real aip4 = 0.002;
  parameter real aip5 = 0.0025;
  parameter real aip6 = 0.003;
  parameter real aip7 = 0.0035;
  parameter real aip8 = 0.004;
  parameter real aip9 = 0.0045;
  parameter real aip10 = 0.005;
  parameter real aip11 = 0.0055;
  parameter real aip12 = 0.006;
  parameter real aip13 = 0.0065;
  parameter real aip14 = 0.007;
  parameter real aip15 = 0.0075;
  parameter real aim0 = 0;
  parameter real aim1 = 0.0005;
  parameter real aim2 = 0.001;
  parameter real aim3 = 0.0015;
  parameter real aim4 = 0.002;
  parameter real aim5 = 0.0025;
  parameter real aim6 = 0.003;
  parameter real aim7 = 0.0035;
  parameter real aim8 = 0.004;
  parameter real aim9 = 0.0045;
  parameter real aim10 = 0.005;
  parameter real aim11 = 0.0055;
  parameter real aim12 = 0.006;
  parameter real aim13 = 0.0065;
  parameter real aim14 = 0.007;
  parameter real aim15 = 0.0075;
  parameter real aqp0 = 0;
  parameter real aqp1 = 0.0005;
  parameter real aqp2 = 0.001;
  parameter real aqp3 = 0.0015;
  parameter real aqp4 = 0.002;
  parameter real aqp5 = 0.0025;
  parameter real aqp6 = 0.003;
  parameter real aqp7 = 0.0035;
  parameter real aqp8 = 0.004;
  parameter real aqp9 = 0.0045;
  parameter real aqp10 = 0.005;
  parameter real aqp11 = 0.0055;
  parameter real aqp12 = 0.006;
  parameter real aqp13 = 0.0065;
  parameter real aqp14 = 0.007;
  parameter real aqp15 = 0.0075;
  parameter real aqm0 = 0;
  parameter real aqm1 = 0.0005;
  parameter real aqm2 = 0.001;
  parameter real aqm3 = 0.0015;
  parameter real aqm4 = 0.002;
  parameter real aqm5 = 0.0025;
  parameter real aqm6 = 0.003;
  parameter real aqm7 = 0.0035;
  parameter real aqm8 = 0.004;
  parameter real aqm9 = 0.0045;
  parameter real aqm10 = 0.005;
  parameter real aqm11 = 0.0055;
  parameter real aqm12 = 0.006;
  parameter real aqm13 = 0.0065;
  parameter real aqm14 = 0.007;
  parameter real aqm15 = 0.0075;

  // CODE PHASES
  // phase of each DAC's RF current at each code against its own axis (rad), the axes set by I+ at code 12
  parameter real pip0 = 0;
  parameter real pip1 = 0;
  parameter real pip2 = 0;
  parameter real pip3 = 0;
  parameter real pip4 = 0;
  parameter real pip5 = 0;
  parameter real pip6 = 0;
  parameter real pip7 = 0;
  parameter real pip8 = 0;
  parameter real pip9 = 0;
  parameter real pip10 = 0;
  parameter real pip11 = 0;
  parameter real pip12 = 0;
  parameter real pip13 = 0;
  parameter real pip14 = 0;
  parameter real pip15 = 0;
  parameter real pim0 = 0;
  parameter real pim1 = 0;
  parameter real pim2 = 0;
  parameter real pim3 = 0;
  parameter real pim4 = 0;
  parameter real pim5 = 0;
  parameter real pim6 = 0;
  parameter real pim7 = 0;
  parameter real pim8 = 0;
  parameter real pim9 = 0;
  parameter real pim10 = 0;
  parameter real pim11 = 0;
  parameter real pim12 = 0;
  parameter real pim13 = 0;
  parameter real pim14 = 0;
  parameter real pim15 = 0;
  parameter real pqp0 = 0;
  parameter real pqp1 = 0;
  parameter real pqp2 = 0;
  parameter real pqp3 = 0;
  parameter real pqp4 = 0;
  parameter real pqp5 = 0;
  parameter real pqp6 = 0;
  parameter real pqp7 = 0;
  parameter real pqp8 = 0;
  parameter real pqp9 = 0;
  parameter real pqp10 = 0;
  parameter real pqp11 = 0;
  parameter real pqp12 = 0;
  parameter real pqp13 = 0;
  parameter real pqp14 = 0;
  parameter real pqp15 = 0;
  parameter real pqm0 = 0;
  parameter real pqm1 = 0;
  parameter real pqm2 = 0;
  parameter real pqm3 = 0;
  parameter real pqm4 = 0;
  parameter real pqm5 = 0;
  parameter real pqm6 = 0;
  parameter real pqm7 = 0;
  parameter real pqm8 = 0;
  parameter real pqm9 = 0;
  parameter real pqm10 = 0;
  parameter real pqm11 = 0;
  parameter real pqm12 = 0;
  parameter real pqm13 = 0;
  parameter real pqm14 = 0;
  parameter real pqm15 = 0;

  // Q TRIM
  // gain of the Q reference at each trim code, and the step the half cell adds
  parameter real gt0 = 0.83234;
  parameter real gt1 = 0.84423;
  parameter real gt2 = 0.85612;
  parameter real gt3 = 0.86801;
  parameter real gt4 = 0.87990;
  parameter real gt5 = 0.89180;
  parameter real gt6 = 0.90369;
  parameter real gt7 = 0.91558;
  parameter real gt8 = 0.92747;
  parameter real gt9 = 0.93936;
  parameter real gt10 = 0.95125;
  parameter real gt11 = 0.96314;
  parameter real gt12 = 0.97503;
  parameter real gt13 = 0.98692;
  parameter real gt14 = 0.99881;
  parameter real gt15 = 1.01070;
  parameter real gt16 = 1.02259;
  parameter real gt17 = 1.03448;
  parameter real gt18 = 1.04637;
  parameter real gt19 = 1.05826;
  parameter real gt20 = 1.07015;
  parameter real gt21 = 1.08205;
  parameter real gt22 = 1.09394;
  parameter real gt23 = 1.10583;
  parameter real gt24 = 1.11772;
  parameter real gt25 = 1.12961;
  parameter real gt26 = 1.14150;
  parameter real gt27 = 1.15339;
  parameter real gt28 = 1.16528;
  parameter real gt29 = 1.17717;
  parameter real gt30 = 1.18906;
  parameter real gt31 = 1.20095;
  parameter real gth = 0.00595;

  // STACK AND LOAD
  parameter real gain = 100.0;              // transimpedance into 50 ohm at small signal (V/A)
  parameter real asat = 1.2;                // saturated output amplitude (V)
  parameter real p = 2.0 from (0:inf);      // sharpness of the knee
  parameter real pm1 = 0.0;                 // AM-PM, linear term (rad/V of small-signal output)
  parameter real pm2 = 0.0;                 // AM-PM, quadratic term (rad/V^2)
  parameter real pmx = 0.0;                 // turn of each axis at the full share of the other axis (rad)

  // DETECTOR
  parameter real band = 0.0;                // offset of the detector chain referred to the drive, dB in favour of hold A
  parameter real width = 1e-4;              // transition of the decision (dB)

  real mip, mim, mqp, mqm, tip, tim, tqp, tqm, gq;
  real xir, xii, xqr, xqi, wi, wq, ci, cq, r, compression, u, phase, a, b;
  integer cip, cim, cqp, cqm, trim;

  analog function integer code4;
    input v0, v1, v2, v3, vt;
    real v0, v1, v2, v3, vt;
    code4 = (v0 > vt) + 2 * (v1 > vt) + 4 * (v2 > vt) + 8 * (v3 > vt);
  endfunction

  analog function real entry16;
    input code, e0, e1, e2, e3, e4, e5, e6, e7, e8, e9, e10, e11, e12, e13, e14, e15;
    integer code;
    real e0, e1, e2, e3, e4, e5, e6, e7, e8, e9, e10, e11, e12, e13, e14, e15;
    case (code)
      0: entry16 = e0;
      1: entry16 = e1;
      2: entry16 = e2;
      3: entry16 = e3;
      4: entry16 = e4;
      5: entry16 = e5;
      6: entry16 = e6;
      7: entry16 = e7;
      8: entry16 = e8;
      9: entry16 = e9;
      10: entry16 = e10;
      11: entry16 = e11;
      12: entry16 = e12;
      13: entry16 = e13;
      14: entry16 = e14;
      15: entry16 = e15;
      default: entry16 = 0.0;
    endcase
  endfunction

  analog function real entry32;
    input code, e0, e1, e2, e3, e4, e5, e6, e7, e8, e9, e10, e11, e12, e13, e14, e15, e16, e17, e18, e19, e20, e21, e22, e23, e24, e25, e26, e27, e28, e29, e30, e31;
    integer code;
    real e0, e1, e2, e3, e4, e5, e6, e7, e8, e9, e10, e11, e12, e13, e14, e15, e16, e17, e18, e19, e20, e21, e22, e23, e24, e25, e26, e27, e28, e29, e30, e31;
    case (code)
      0: entry32 = e0;
      1: entry32 = e1;
      2: entry32 = e2;
      3: entry32 = e3;
      4: entry32 = e4;
      5: entry32 = e5;
      6: entry32 = e6;
      7: entry32 = e7;
      8: entry32 = e8;
      9: entry32 = e9;
      10: entry32 = e10;
      11: entry32 = e11;
      12: entry32 = e12;
      13: entry32 = e13;
      14: entry32 = e14;
      15: entry32 = e15;
      16: entry32 = e16;
      17: entry32 = e17;
      18: entry32 = e18;
      19: entry32 = e19;
      20: entry32 = e20;
      21: entry32 = e21;
      22: entry32 = e22;
      23: entry32 = e23;
      24: entry32 = e24;
      25: entry32 = e25;
      26: entry32 = e26;
      27: entry32 = e27;
      28: entry32 = e28;
      29: entry32 = e29;
      30: entry32 = e30;
      31: entry32 = e31;
      default: entry32 = 0.0;
    endcase
  endfunction

  analog begin

    // CODES
    cip = code4(V(dip0), V(dip1), V(dip2), V(dip3), vth);
    cim = code4(V(dim0), V(dim1), V(dim2), V(dim3), vth);
    cqp = code4(V(dqp0), V(dqp1), V(dqp2), V(dqp3), vth);
    cqm = code4(V(dqm0), V(dqm1), V(dqm2), V(dqm3), vth);
    trim = (V(t0) > vth) + 2 * (V(t1) > vth) + 4 * (V(t2) > vth) + 8 * (V(t3) > vth) + 16 * (V(t4) > vth);

    // BASEBAND INPUT
    // x = aIp(cI+) e^(j pIp) - aIm(cI-) e^(j pIm) + j g(trim) (aQp(cQ+) e^(j pQp) - aQm(cQ-) e^(j pQm))
    mip = entry16(cip, aip0, aip1, aip2, aip3, aip4, aip5, aip6, aip7, aip8, aip9, aip10, aip11, aip12, aip13, aip14, aip15);
    mim = entry16(cim, aim0, aim1, aim2, aim3, aim4, aim5, aim6, aim7, aim8, aim9, aim10, aim11, aim12, aim13, aim14, aim15);
    mqp = entry16(cqp, aqp0, aqp1, aqp2, aqp3, aqp4, aqp5, aqp6, aqp7, aqp8, aqp9, aqp10, aqp11, aqp12, aqp13, aqp14, aqp15);
    mqm = entry16(cqm, aqm0, aqm1, aqm2, aqm3, aqm4, aqm5, aqm6, aqm7, aqm8, aqm9, aqm10, aqm11, aqm12, aqm13, aqm14, aqm15);
    tip = entry16(cip, pip0, pip1, pip2, pip3, pip4, pip5, pip6, pip7, pip8, pip9, pip10, pip11, pip12, pip13, pip14, pip15);
    tim = entry16(cim, pim0, pim1, pim2, pim3, pim4, pim5, pim6, pim7, pim8, pim9, pim10, pim11, pim12, pim13, pim14, pim15);
    tqp = entry16(cqp, pqp0, pqp1, pqp2, pqp3, pqp4, pqp5, pqp6, pqp7, pqp8, pqp9, pqp10, pqp11, pqp12, pqp13, pqp14, pqp15);
    tqm = entry16(cqm, pqm0, pqm1, pqm2, pqm3, pqm4, pqm5, pqm6, pqm7, pqm8, pqm9, pqm10, pqm11, pqm12, pqm13, pqm14, pqm15);
    gq = entry32(trim, gt0, gt1, gt2, gt3, gt4, gt5, gt6, gt7, gt8, gt9, gt10, gt11, gt12, gt13, gt14, gt15, gt16, gt17, gt18, gt19, gt20, gt21, gt22, gt23, gt24, gt25, gt26, gt27, gt28, gt29, gt30, gt31)
       + gth * (V(half) > vth);
    xir = mip * cos(tip) - mim * cos(tim);
    xii = mip * sin(tip) - mim * sin(tim);
    xqr = -gq * (mqp * sin(tqp) - mqm * sin(tqm));
    xqi = gq * (mqp * cos(tqp) - mqm * cos(tqm));

    // CROSS-AXIS TURN
    // x = xI exp(j pmx wQ) + xQ exp(j pmx wI), wI and wQ each axis's share of |xI|^2 + |xQ|^2
    wi = 0.5;
    if (xir * xir + xii * xii + xqr * xqr + xqi * xqi > 0.0)
      wi = (xir * xir + xii * xii) / (xir * xir + xii * xii + xqr * xqr + xqi * xqi);
    wq = 1.0 - wi;
    ci = xir * cos(pmx * wq) - xii * sin(pmx * wq) + xqr * cos(pmx * wi) - xqi * sin(pmx * wi);
    cq = xir * sin(pmx * wq) + xii * cos(pmx * wq) + xqr * sin(pmx * wi) + xqi * cos(pmx * wi);

    // COMPRESSION AND AM-PM
    // y = G(|x|) exp(j Phi(|x|)) x/|x| with G(r) = g r / (1 + (g r/Asat)^(2p))^(1/2p)
    // and Phi(r) = pm1 u + pm2 u^2, u = g r
    r = sqrt(ci * ci + cq * cq);
    compression = pow(1.0 + pow(gain * r / asat, 2.0 * p), -1.0 / (2.0 * p));
    u = gain * r;
    phase = pm1 * u + pm2 * u * u;
    V(yi) <+ gain * compression * (ci * cos(phase) - cq * sin(phase));
    V(yq) <+ gain * compression * (ci * sin(phase) + cq * cos(phase));
    V(env) <+ gain * compression * r;

    // DETECTOR DECISION
    // hold A against hold B in dB, with the chain's offset; the deck clocks it
    a = max(V(ha), 1e-6);
    b = max(V(hb), 1e-6);
    V(dec) <+ 0.5 * vhigh * (1.0 + tanh((20.0 * log(a / b) + band) / width));
  end

endmodule
