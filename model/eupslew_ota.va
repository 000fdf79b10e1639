// ==============================================================================
// eupslew_ota.va  behavioural model of the recycling folded-cascode OTA
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module eupslew_ota_va(vdd, vss, inp, inn, out, vbn, vcn, vcp, vrep);
  inout vdd, vss, inp, inn, out, vbn, vcn, vcp, vrep;
  electrical vdd, vss, inp, inn, out, vbn, vcn, vcp, vrep;
  electrical lag;

  // ----------------------------------------------------------------------------
  // Transconductance curve
  // ----------------------------------------------------------------------------
  parameter real gm            = 400e-6 from (0:inf);   // small-signal transconductance (S)
  parameter real isource       = 50e-6  from (0:inf);   // current limit, output sourcing (A)
  parameter real isink         = 45e-6  from (0:inf);   // current limit, output sinking (A)
  parameter real vboost_source = 0.08   from (0:inf);   // input at which the mirror boost doubles the drive, sourcing (V)
  parameter real vboost_sink   = 0.08   from (0:inf);   // same, sinking (V)
  parameter real boost_power   = 2      from [1:inf);   // power of the boost against the input
  parameter real sharpness     = 2      from [1:inf);   // how sharply the drive meets its limits
  parameter real gtail         = 0      from [0:inf);   // slope that remains beyond the limits (S)
  parameter real voffset       = 0;                     // input offset (V)
  parameter real gdrive        = 0;                     // output conductance per ampere of drive (S/A)
  parameter real smoothing     = 1e-9   from (0:inf);   // rounds the magnitude of the drive at zero (A)
  parameter real rounding_input   = 1e-9  from (0:inf); // rounds the powers of the input at zero (V)
  parameter real rounding_current = 1e-15 from (0:inf); // rounds the powers of the drive at zero (A)

  // ----------------------------------------------------------------------------
  // Output conductance against output level
  // ----------------------------------------------------------------------------
  parameter real vmid          = 0.6;                   // middle of the output range (V)
  parameter real imid          = 0;                     // output current at vmid with no input (A)
  parameter real gout          = 0.4e-6 from [0:inf);   // output conductance in the middle (S)
  parameter real gout_slope    = 0;                     // change of the output conductance per volt (S/V)
  parameter real gfloor        = 5e-6   from [0:inf);   // conductance below the floor, NMOS side out of saturation (S)
  parameter real vfloor        = 0.2;                   // knee of the floor (V)
  parameter real sfloor        = 0.05   from (0:inf);   // its voltage scale (V)
  parameter real gceiling      = 5e-6   from [0:inf);   // conductance above the ceiling, PMOS side out of saturation (S)
  parameter real vceiling      = 0.95;                  // knee of the ceiling (V)
  parameter real sceiling      = 0.05   from (0:inf);   // its voltage scale (V)

  // ----------------------------------------------------------------------------
  // Capacitances, non-dominant pole and zero, supply
  // ----------------------------------------------------------------------------
  parameter real cin           = 20e-15 from [0:inf);   // each input to vss (F)
  parameter real cinout        = 2e-15  from [0:inf);   // inn to out (F)
  parameter real cout          = 100e-15 from [0:inf);  // out to vss (F)
  parameter real fpole         = 50e6   from (0:inf);   // non-dominant pole (Hz)
  parameter real fzero         = 1e12   from (0:inf);   // left-half-plane zero (Hz)
  parameter real iquiescent    = 30e-6  from [0:inf);   // supply current at rest (A)
  parameter real vslow         = 1      from (0:inf);   // swing of the mirror node at which it is half as fast (V)
  parameter real clag          = 1e-12  from (0:inf);   // capacitance of the mirror node (F)

  real rate, lagged;
  real vid, drive, ilimited, ioutput, iload, vlevel, ismooth, magnitude;

  // ----------------------------------------------------------------------------
  // Drive current against differential input, with the mirror boost
  // ----------------------------------------------------------------------------
  analog function real drive_curve;
    input x;
    real x, limit, vboost, boosted, saturation;
    begin
      limit      = x >= 0 ? isource : isink;
      vboost     = x >= 0 ? vboost_source : vboost_sink;
      boosted    = gm * x * (1 + pow(sqrt(x * x + rounding_input * rounding_input) / vboost,
                                     boost_power));
      saturation = pow(sqrt(boosted * boosted + rounding_current * rounding_current) / limit,
                       sharpness);
      drive_curve = boosted / pow(1 + saturation, 1 / sharpness) + gtail * x;
    end
  endfunction

  analog begin
    vid   = V(inp, vss) - V(inn, vss) - voffset;
    drive = drive_curve(vid);

    // The input reaches the drive curve through the mirror gate node. It
    // follows with the non-dominant pole near rest and slows as it swings
    // into the boost, so the boosted mirror builds late and releases late.
    rate     = 2 * `M_PI * fpole / (1 + (V(lag) / vslow) * (V(lag) / vslow));
    I(lag)   <+ clag * ddt(V(lag));
    I(lag)   <+ -clag * rate * (vid - V(lag));
    lagged   = drive_curve(V(lag));
    ilimited = lagged + (fpole / fzero) * (drive - lagged);

    // output conductance, with the floor and the ceiling of the range
    vlevel    = V(out, vss);
    magnitude = sqrt(ilimited * ilimited + smoothing * smoothing);
    iload     = imid - (gout + 0.5 * gout_slope * (vlevel - vmid)) * (vlevel - vmid)
                + gfloor * sfloor * ln(1 + limexp((vfloor - vlevel) / sfloor))
                - gceiling * sceiling * ln(1 + limexp((vlevel - vceiling) / sceiling));
    ioutput   = ilimited - gdrive * magnitude * (vlevel - vmid) + iload;

    // sourced from vdd, sunk to vss
    ismooth = sqrt(ioutput * ioutput + smoothing * smoothing);
    I(vdd, out) <+ 0.5 * (ismooth + ioutput);
    I(out, vss) <+ 0.5 * (ismooth - ioutput);
    I(vdd, vss) <+ iquiescent;

    // capacitances
    I(inp, vss) <+ cin * ddt(V(inp, vss));
    I(inn, vss) <+ cin * ddt(V(inn, vss));
    I(inn, out) <+ cinout * ddt(V(inn, out));
    I(out, vss) <+ cout * ddt(V(out, vss));
  end
endmodule
