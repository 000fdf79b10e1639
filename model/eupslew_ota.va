// ==============================================================================
// eupslew_ota.va  behavioural model of the recycling folded-cascode OTA
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

// The inner nets are terminals, so that a wrapper subcircuit can name them as
// the transistor cell does and a bench can probe or force them in either view.
module eupslew_ota_va(vdd, vss, inp, inn, out, vbn, vcn, vcp, vrep, sleep, sleep_b,
                      g3, g4, n3, n4, x1, x2, y1, tail);
  inout vdd, vss, inp, inn, out, vbn, vcn, vcp, vrep, sleep, sleep_b;
  inout g3, g4, n3, n4, x1, x2, y1, tail;
  electrical vdd, vss, inp, inn, out, vbn, vcn, vcp, vrep, sleep, sleep_b;
  electrical g3, g4, n3, n4, x1, x2, y1, tail;

  // ----------------------------------------------------------------------------
  // Input pair M1A M1B M2A M2B and tail MT
  // ----------------------------------------------------------------------------
  parameter real is_pair        = 1e-6     from [1e-12:0.01];          // specific current of one pair half (A)
  parameter real vt_pair        = 0.3      from [-1:1.5];              // threshold of the pair, against vss (V)
  parameter real n_pair         = 1.3      from [1:3];                 // slope factor of the pair
  parameter real voffset        = 0        from [-0.05:0.05];          // input offset, added to inp (V)
  parameter real dibl_pair      = 0        from [0:0.5];               // threshold lowered per volt of VDS
  parameter real itail          = 14e-6    from [1e-07:0.0001];        // tail current at vtail_rest (A)
  parameter real gtail          = 0        from [0:0.0001];            // output conductance of the tail (S)
  parameter real vtail_rest     = 0.45     from [0:1.4];               // tail level at which itail is given (V)

  // ----------------------------------------------------------------------------
  // Mirror input stacks: M3B M4B under the cascodes M3C M4C at vrep
  // ----------------------------------------------------------------------------
  parameter real is_input       = 1e-6     from [1e-12:0.01];
  parameter real vt_input       = 0.3      from [-1:1.5];
  parameter real n_input        = 1.3      from [1:3];
  parameter real is_stackcas    = 1e-6     from [1e-12:0.01];
  parameter real vt_stackcas    = 0.3      from [-1:1.5];
  parameter real n_stackcas     = 1.3      from [1:3];

  // ----------------------------------------------------------------------------
  // Mirror outputs M3A M4A, cascodes M5 M6, NMOS mirror M9 M10
  // ----------------------------------------------------------------------------
  parameter real is_mirror      = 3e-6     from [1e-12:0.01];
  parameter real vt_mirror      = 0.3      from [-1:1.5];
  parameter real n_mirror       = 1.3      from [1:3];
  parameter real is_cascode     = 1e-6     from [1e-12:0.01];
  parameter real vt_cascode     = 0.3      from [-1:1.5];
  parameter real n_cascode      = 1.3      from [1:3];
  parameter real is_nmirror     = 1e-6     from [1e-12:0.01];
  parameter real vt_nmirror     = 0.3      from [-1:1.5];
  parameter real n_nmirror      = 1.3      from [1:3];
  parameter real ilimit_nmirror = 50e-6    from [1e-09:0.01];          // current at which M9 and M10 leave saturation (A)
  parameter real sharp_nmirror  = 2        from [1:20];                // how sharply that sets in
  parameter real gdrive_source  = 0        from [0:20];                // output conductance per ampere sourced (S/A)
  parameter real gdrive_sink    = 0        from [0:20];                // output conductance per ampere sunk (S/A)

  // ----------------------------------------------------------------------------
  // Output conductance against output level, at rest
  // ----------------------------------------------------------------------------
  parameter real vmid           = 0.6      from [0:1.4];               // middle of the output range (V)
  parameter real vout_low       = 0.25     from [0:1.4];               // low end of the fitted output window (V)
  parameter real vout_high      = 0.85     from [0:1.4];               // and its high end (V)
  parameter real imid           = 0        from [-0.0001:0.0001];      // output current at vmid at rest (A)
  parameter real gout_low       = 0.4e-6   from [0:0.0001];            // output conductance at vout_low (S)
  parameter real gout_high      = 0.4e-6   from [0:0.0001];            // and at vout_high, linear between (S)
  parameter real gfloor         = 5e-6     from [0:0.001];             // conductance below the floor (S)
  parameter real vfloor         = 0.2      from [-0.5:2];              // knee of the floor (V)
  parameter real sfloor         = 0.05     from [0.005:0.5];           // its voltage scale (V)
  parameter real gceiling       = 5e-6     from [0:0.001];             // conductance above the ceiling (S)
  parameter real vceiling       = 0.95     from [-0.5:2];              // knee of the ceiling (V)
  parameter real sceiling       = 0.05     from [0.005:0.5];           // its voltage scale (V)

  // ----------------------------------------------------------------------------
  // Capacitances and supply
  // ----------------------------------------------------------------------------
  parameter real cgate          = 0.4e-12  from [1e-18:1e-11];         // mirror gate node below inversion (F)
  parameter real cgate_on       = 0        from [0:1e-11];             // added as the mirror devices invert (F)
  parameter real vgate_on       = 0.35     from [-1.5:1.5];            // VSG at which half of it is added (V)
  parameter real sgate_on       = 0.05     from [0.02:0.3];            // its voltage scale (V)
  parameter real cstack         = 0.05e-12 from [1e-18:1e-11];         // stack nodes n3 and n4 (F)
  parameter real ccascode       = 0        from [0:1e-11];             // x1 and x2 to vcp, cascode off (F)
  parameter real ccascode_on    = 0        from [0:1e-11];             // added as the cascode inverts (F)
  parameter real vcascode_on    = 0.3      from [-1.5:1.5];            // VSG of the cascode at which half of it is added (V)
  parameter real scascode_on    = 0.05     from [0.02:0.3];            // its voltage scale (V)
  parameter real crep_source    = 0        from [0:1e-11];             // n3 and n4 to vrep, the gate of M3C and M4C (F)
  parameter real crep_drain     = 0        from [0:1e-11];             // g3 and g4 to vrep (F)
  parameter real cgate_fold     = 0        from [0:1e-11];             // g3 to x2 and g4 to x1, M3A and M4A saturated (F)
  parameter real cgate_triode   = 0        from [0:1e-11];             // added as M3A and M4A enter triode (F)
  parameter real vgate_triode   = 0.35     from [-1.5:1.5];            // drain above gate at which half of it is added (V)
  parameter real sgate_triode   = 0.05     from [0.02:0.3];            // its voltage scale (V)
  parameter real cgate_stack    = 0        from [0:1e-11];             // g3 to n3 and g4 to n4, drain of M3B and M4B (F)
  parameter real cfold          = 0.1e-12  from [1e-18:1e-11];         // folding nodes x1 and x2 (F)
  parameter real cnmirror       = 0.1e-12  from [1e-18:1e-11];         // NMOS mirror gate y1 (F)
  parameter real ctail          = 0.05e-12 from [1e-18:1e-11];         // tail node (F)
  parameter real cin            = 20e-15   from [0:1e-11];             // each input to vss (F)
  parameter real cinout         = 2e-15    from [0:1e-11];             // inn to out (F)
  parameter real cout           = 100e-15  from [0:1e-11];             // out to vss (F)
  parameter real iother         = 0        from [-5e-06:5e-05];        // supply current outside the branches (A)

  // ----------------------------------------------------------------------------
  // Power-down switches MS3 MS4 MSY MSO
  // ----------------------------------------------------------------------------
  parameter real gswitch      = 20e-6  from (0:inf);   // conductance of a closed switch (S)
  parameter real sswitch      = 0.02   from (0:inf);   // gate voltage scale of a switch (V)

  real ut, vp, i_m1a, i_m1b, i_m2a, i_m2b, i_mt;
  real i_m3b, i_m4b, i_m3c, i_m4c, i_m3a, i_m4a, i_m5, i_m6, i_m9, i_m10;
  real iload, vlevel, drive, surplus, asleep, awake, pull_up;

  // ln(1 + e^x)^2, the EKV interpolation from weak to strong inversion
  analog function real ekv;
    input x;
    real x, soft;
    begin
      soft = x > 40 ? x : ln(1 + exp(x));
      ekv = soft * soft;
    end
  endfunction

  // One half of the input pair, its threshold lowered by the drain (DIBL)
  analog function real half;
    input gate, source, drain, ut;
    real gate, source, drain, ut, pinch;
    begin
      pinch = (gate - vt_pair + dibl_pair * (drain - source)) / n_pair;
      half  = is_pair * (ekv((pinch - source) / (2 * ut)) - ekv((pinch - drain) / (2 * ut)));
    end
  endfunction

  // A current that bends over towards its limit
  analog function real limited;
    input free, limit, sharp;
    real free, limit, sharp;
    begin
      limited = free / pow(1 + pow(sqrt(free * free + 1e-30) / limit, sharp), 1 / sharp);
    end
  endfunction

  // Integral of the output conductance from vout_low: linear between the
  // window's ends and held at their values outside, so that it stays positive
  analog function real ohmic;
    input v, low, high, glow, ghigh;
    real v, low, high, glow, ghigh, inside;
    begin
      inside = min(max(v, low), high) - low;
      ohmic  = glow * inside + 0.5 * (ghigh - glow) / (high - low) * inside * inside
               + glow * min(v - low, 0) + ghigh * max(v - high, 0);
    end
  endfunction

  // Charge of a node whose capacitance steps up from c by con around von
  analog function real qstep;
    input v, c, con, von, son;
    real v, c, con, von, son, u;
    begin
      u = (v - von) / son;
      qstep = c * v + con * son * (u > 40 ? u : ln(1 + exp(u)));
    end
  endfunction

  analog begin
    ut = $vt;

    // power-down: the NMOS switches follow sleep, the PMOS ones sleep_b
    asleep  = 0.5 * (1 + tanh((V(sleep, vss) - 0.5 * V(vdd, vss)) / sswitch));
    pull_up = 0.5 * (1 + tanh((0.5 * V(vdd, vss) - V(sleep_b, vss)) / sswitch));
    awake   = 1 - asleep;

    // input pair, one line a half, sources on the tail
    i_m1a = half(V(inp, vss) + voffset, V(tail, vss), V(g3, vss), ut);
    i_m1b = half(V(inp, vss) + voffset, V(tail, vss), V(x1, vss), ut);
    i_m2a = half(V(inn, vss), V(tail, vss), V(g4, vss), ut);
    i_m2b = half(V(inn, vss), V(tail, vss), V(x2, vss), ut);
    i_mt  = awake * (itail + gtail * (V(tail, vss) - vtail_rest));

    // mirror input stacks
    vp    = (V(vdd, g3) - vt_input) / n_input;
    i_m3b = is_input * (ekv(vp / (2 * ut)) - ekv((vp - V(vdd, n3)) / (2 * ut)));
    vp    = (V(vdd, g4) - vt_input) / n_input;
    i_m4b = is_input * (ekv(vp / (2 * ut)) - ekv((vp - V(vdd, n4)) / (2 * ut)));
    vp    = (V(vdd, vrep) - vt_stackcas) / n_stackcas;
    i_m3c = is_stackcas * (ekv((vp - V(vdd, n3)) / (2 * ut)) - ekv((vp - V(vdd, g3)) / (2 * ut)));
    i_m4c = is_stackcas * (ekv((vp - V(vdd, n4)) / (2 * ut)) - ekv((vp - V(vdd, g4)) / (2 * ut)));

    // mirror outputs, drains on the folding nodes
    vp    = (V(vdd, g3) - vt_mirror) / n_mirror;
    i_m3a = is_mirror * (ekv(vp / (2 * ut)) - ekv((vp - V(vdd, x2)) / (2 * ut)));
    vp    = (V(vdd, g4) - vt_mirror) / n_mirror;
    i_m4a = is_mirror * (ekv(vp / (2 * ut)) - ekv((vp - V(vdd, x1)) / (2 * ut)));

    // PMOS cascodes at vcp
    vp    = (V(vdd, vcp) - vt_cascode) / n_cascode;
    i_m5  = is_cascode * (ekv((vp - V(vdd, x1)) / (2 * ut)) - ekv((vp - V(vdd, y1)) / (2 * ut)));
    i_m6  = is_cascode * ekv((vp - V(vdd, x2)) / (2 * ut));

    // NMOS output mirror, cascoded at vcn
    vp    = (V(y1, vss) - vt_nmirror) / n_nmirror;
    i_m9  = limited(is_nmirror * (ekv(vp / (2 * ut)) - ekv((vp - V(y1, vss)) / (2 * ut))),
                    ilimit_nmirror, sharp_nmirror);
    i_m10 = i_m9;

    // node currents
    I(vdd, n3)  <+ i_m3b;
    I(n3, g3)   <+ i_m3c;
    I(g3, tail) <+ i_m1a;
    I(vdd, n4)  <+ i_m4b;
    I(n4, g4)   <+ i_m4c;
    I(g4, tail) <+ i_m2a;
    I(vdd, x1)  <+ i_m4a;
    I(x1, tail) <+ i_m1b;
    I(x1, y1)   <+ i_m5;
    I(y1, vss)  <+ i_m9;
    I(vdd, x2)  <+ i_m3a;
    I(x2, tail) <+ i_m2b;
    I(tail, vss) <+ i_mt;

    // output: the two branches, their conductance under drive, the range
    vlevel = V(out, vss);
    iload  = imid - ohmic(vlevel, vout_low, vout_high, gout_low, gout_high)
             + ohmic(vmid, vout_low, vout_high, gout_low, gout_high)
             + gfloor * sfloor * ln(1 + limexp((vfloor - vlevel) / sfloor))
             - gceiling * sceiling * ln(1 + limexp((vlevel - vceiling) / sceiling));
    drive   = i_m6 - i_m10;
    surplus = sqrt(drive * drive + 1e-18);
    iload   = iload - (gdrive_source * 0.5 * (surplus + drive)
                       + gdrive_sink * 0.5 * (surplus - drive)) * (vlevel - vmid);
    I(x2, out)  <+ i_m6;
    I(out, vss) <+ i_m10 - awake * iload;
    I(vdd, vss) <+ awake * iother;

    // power-down switches
    I(vdd, g3)  <+ gswitch * pull_up * V(vdd, g3);
    I(vdd, g4)  <+ gswitch * pull_up * V(vdd, g4);
    I(y1, vss)  <+ gswitch * asleep * V(y1, vss);
    I(out, vss) <+ gswitch * asleep * V(out, vss);

    // charges
    I(vdd, g3)  <+ ddt(qstep(V(vdd, g3), cgate, cgate_on, vgate_on, sgate_on));
    I(vdd, g4)  <+ ddt(qstep(V(vdd, g4), cgate, cgate_on, vgate_on, sgate_on));
    I(n3, vrep) <+ crep_source * ddt(V(n3, vrep));
    I(n4, vrep) <+ crep_source * ddt(V(n4, vrep));
    I(g3, vrep) <+ crep_drain * ddt(V(g3, vrep));
    I(g4, vrep) <+ crep_drain * ddt(V(g4, vrep));
    // The drain coupling of M3A and M4A grows as the boost takes them into
    // triode, where the drain rises towards vdd and the gate falls
    I(g3, x2)   <+ -ddt(qstep(V(x2, g3), cgate_fold, cgate_triode, vgate_triode, sgate_triode));
    I(g4, x1)   <+ -ddt(qstep(V(x1, g4), cgate_fold, cgate_triode, vgate_triode, sgate_triode));
    I(g3, n3)   <+ cgate_stack * ddt(V(g3, n3));
    I(g4, n4)   <+ cgate_stack * ddt(V(g4, n4));
    // The cascodes' gate charge ties the folding nodes to vcp while they
    // conduct; a collapsed folding node turns its cascode off and lets go
    I(x1, vcp)  <+ ddt(qstep(V(x1, vcp), ccascode, ccascode_on, vcascode_on, scascode_on));
    I(x2, vcp)  <+ ddt(qstep(V(x2, vcp), ccascode, ccascode_on, vcascode_on, scascode_on));
    I(vdd, n3)  <+ cstack * ddt(V(vdd, n3));
    I(vdd, n4)  <+ cstack * ddt(V(vdd, n4));
    I(x1, vss)  <+ cfold * ddt(V(x1, vss));
    I(x2, vss)  <+ cfold * ddt(V(x2, vss));
    I(y1, vss)  <+ cnmirror * ddt(V(y1, vss));
    I(tail, vss) <+ ctail * ddt(V(tail, vss));
    I(inp, vss) <+ cin * ddt(V(inp, vss));
    I(inn, vss) <+ cin * ddt(V(inn, vss));
    I(inn, out) <+ cinout * ddt(V(inn, out));
    I(out, vss) <+ cout * ddt(V(out, vss));
  end
endmodule
