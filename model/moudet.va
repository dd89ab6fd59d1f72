//======================================================================
// moudet.va    detector and replica loops of the moudet macro
//======================================================================

`include "constants.vams"
`include "disciplines.vams"

//----------------------------------------------------------------------
// One detector
//----------------------------------------------------------------------

module moudet_det(rf, vg, vp, out, vdd, vss);
  inout rf, vg, vp, out, vdd, vss;
  electrical rf, vg, vp, out, vdd, vss;
  electrical gate, src, drain, load;

  // coupling and gate bias
  parameter real cc      = 0.6e-12 from (0:inf);
  parameter real cg      = 0.1e-12 from [0:inf);
  parameter real cgb     = 0.2e-12 from [0:inf);
  parameter real rb      = 7e3     from (0:inf);

  // rectifying NMOS
  parameter real ispec   = 1e-6    from (0:inf);
  parameter real vt0     = 0.45;
  parameter real n       = 1.3     from (0.5:inf);
  parameter real theta   = 0.0     from [0:inf);
  parameter real lambda  = 0.0     from [0:inf);
  parameter real rs      = 10e3    from (0:inf);
  parameter real cs      = 2.4e-12 from (0:inf);

  // triode PMOS load and its resistor
  parameter real ispec_p = 1e-6    from (0:inf);
  parameter real vt0_p   = 0.4;
  parameter real n_p     = 1.3     from (0.5:inf);
  parameter real rl      = 7e3     from (0:inf);
  parameter real cd      = 0.1e-12 from [0:inf);

  // output low-pass
  parameter real rfilt   = 10e3    from (0:inf);
  parameter real cf      = 0.5e-12 from (0:inf);

  // temperature laws, about tnom
  parameter real tnom    = 27.0;
  parameter real kvt     = -1e-3;
  parameter real kvt_p   = -1e-3;
  parameter real bex     = 0.5;
  parameter real bex_p   = 0.5;
  parameter real tc1     = 0.0;
  parameter real tc2     = 0.0;

  real ut, ratio, dt, rscale, vt0_t, vt0p_t, is_t, isp_t;
  real vpinch, qf, qr, id, vpinch_p, qfp, qrp, ip;

  // ln(1 + exp(x)), the EKV interpolation
  analog function real softplus;
    input x;
    real x;
    begin
      if (x > 40.0)
        softplus = x;
      else
        softplus = ln(1.0 + exp(x));
    end
  endfunction

  analog begin
    // temperature
    ut     = `P_K * $temperature / `P_Q;
    ratio  = $temperature / (tnom + `P_CELSIUS0);
    dt     = $temperature - (tnom + `P_CELSIUS0);
    rscale = 1.0 + tc1 * dt + tc2 * dt * dt;
    vt0_t  = vt0 + kvt * dt;
    vt0p_t = vt0_p + kvt_p * dt;
    is_t   = ispec * pow(ratio, bex);
    isp_t  = ispec_p * pow(ratio, bex_p);

    // coupling
    I(rf, gate)    <+ cc * ddt(V(rf, gate));
    I(gate, src)   <+ cg * ddt(V(gate, src));
    I(gate, vss)   <+ cgb * ddt(V(gate, vss));
    I(gate, vg)    <+ V(gate, vg) / (rb * rscale);

    // NMOS, bulk at vss
    vpinch = (V(gate, vss) - vt0_t) / n;
    qf     = softplus((vpinch - V(src, vss)) / (2.0 * ut));
    qr     = softplus((vpinch - V(drain, vss)) / (2.0 * ut));
    id     = is_t * (qf * qf - qr * qr) * (1.0 + lambda * V(drain, src)) / (1.0 + theta * ut * (qf + qr));
    I(drain, src)  <+ id;

    // degeneration
    I(src, vss)    <+ V(src, vss) / (rs * rscale);
    I(src, vss)    <+ cs * ddt(V(src, vss));

    // PMOS load, bulk at vdd
    vpinch_p = (V(vdd, vp) - vt0p_t) / n_p;
    qfp      = softplus(vpinch_p / (2.0 * ut));
    qrp      = softplus((vpinch_p - V(vdd, load)) / (2.0 * ut));
    ip       = isp_t * (qfp * qfp - qrp * qrp);
    I(vdd, load)   <+ ip;
    I(load, drain) <+ V(load, drain) / (rl * rscale);
    I(drain, vss)  <+ cd * ddt(V(drain, vss));

    // output low-pass
    I(drain, out)  <+ V(drain, out) / (rfilt * rscale);
    I(out, vss)    <+ cf * ddt(V(out, vss));
  end
endmodule

//----------------------------------------------------------------------
// Replica loops
//----------------------------------------------------------------------

module moudet_loops(out_zero, out_full, vg, vp, vss);
  inout out_zero, out_full, vg, vp, vss;
  electrical out_zero, out_full, vg, vp, vss;

  parameter real vref_zero = 0.85;
  parameter real vref_full = 0.65;
  parameter real k_zero    = 5e6;
  parameter real k_full    = 5e6;
  parameter real vg_start  = 0.6;
  parameter real vp_start  = 0.4;

  // OpenVAF starts a transient's idt from zero whatever its initial
  // condition, so the start value is added outside the integral.
  analog begin
    V(vg, vss) <+ vg_start + idt(k_zero * (V(out_zero, vss) - vref_zero), 0.0);
    V(vp, vss) <+ vp_start + idt(k_full * (V(out_full, vss) - vref_full), 0.0);
  end
endmodule
