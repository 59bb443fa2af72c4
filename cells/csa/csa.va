// ---------------------------------------------------------------------------
// csa.va    behavioural model of the csa cell
// ---------------------------------------------------------------------------
//
// Fitted at tt with Cd = 200 fF and CL = 20 fF; the rise does not follow other loads.
//
// parameter      value       from
// cf             10.155 fF   kit MIM at tt (2 fF/um2, 0.15 um grow): 40.5 fF a plate, four
//                            in series, and 0.03 fF of wiring from the extraction
// deficit        0.95 %      va_fit.py, 4 ke- rising edge                        [fit]
// tau_dominant   10.80 ns    va_fit.py, 4 ke- rising edge                        [fit]
// tau_second     2.803 ns    va_fit.py, 4 ke- rising edge                        [fit]
// i_feedback     0.5 nA      the benches' VFB current, mirrored 1:1 by csa_bias into the tail
// v_pair         39.66 mV    va_fit.py, recovery after 4 ke- and 20 ke-          [fit]
// c_tail         8.738 fF    va_fit.py, recovery after 4 ke- and 20 ke-          [fit]
// v_mirror       36.39 mV    va_fit.py, recovery after 4 ke- and 20 ke-          [fit]
// c_mirror       35.93 fF    va_fit.py, recovery after 4 ke- and 20 ke-          [fit]
// v_offset       8.436 mV    va bench: cell_offset_mv                            [run]
// v_in           0.86606 V   va bench: cell_in_v                                 [run]
// i_supply       8.725 uA    va bench: cell_idd_ua                               [run]
//
// [run] `signoff sim signoff/csa.toml va --corner tt` on commit 8412d90, extracted R+C
// [fit] `$PYTHON_EXE benches/csa/va_fit.py --run FOLDER` on the folder of that run

`include "disciplines.vams"
`include "constants.vams"

module csa_va(IN, OUT, INJ, VBL, VBP, VBN, VCN, VCP, VFB, VDD, VSS);
    inout IN, OUT, INJ, VBL, VBP, VBN, VCN, VCP, VFB, VDD, VSS;
    electrical IN, OUT, INJ, VBL, VBP, VBN, VCN, VCP, VFB, VDD, VSS;
    electrical charge, stage1, stage2, tail, mirror;

    // charge integration
    parameter real cf           = 10.155e-15  from (0:inf);
    parameter real deficit      = 0.009466    from [0:1);
    parameter real c_inj        = 4.0e-15     from [0:inf);
    parameter real c_in         = 33e-15      from [0:inf);
    parameter real v_in         = 0.86606     from (-inf:inf);
    parameter real r_in         = 1e3         from (0:inf);

    // poles
    parameter real tau_dominant = 10.80e-9    from (0:inf);
    parameter real tau_second   = 2.803e-9    from (0:inf);

    // constant-current recovery
    parameter real i_feedback   = 0.5e-9      from (0:inf);
    parameter real v_pair       = 0.03966     from (0:inf);
    parameter real c_tail       = 8.738e-15   from (0:inf);
    parameter real v_mirror     = 0.03639     from (0:inf);
    parameter real c_mirror     = 35.93e-15   from (0:inf);
    parameter real v_offset     = 8.436e-3    from (-inf:inf);

    // output and supply
    parameter real r_out        = 1e3         from (0:inf);
    parameter real i_supply     = 8.725e-6    from [0:inf);

    // charge rows in units of i_scale
    parameter real i_scale      = 1e-9        from (0:inf);

    real v_dev, i_pair, i_diode, i_mirror, i_in;

    analog begin
        // input: virtual ground and injection capacitor
        I(IN, VSS)  <+ (V(IN, VSS) - v_in) / r_in + c_in * ddt(V(IN, VSS));
        I(INJ, IN)  <+ c_inj * ddt(V(INJ, IN));
        i_in = (V(IN, VSS) - v_in) / r_in;

        // feedback pair and mirror
        v_dev    = V(OUT, VBL) - v_offset;
        i_pair   = 0.5 * i_feedback * limexp(V(tail) / v_pair);
        i_diode  = 0.5 * i_feedback * limexp((V(tail) - v_dev) / v_pair);
        i_mirror = 0.5 * i_feedback * limexp(V(mirror) / v_mirror);

        // tail node
        I(tail) <+ (c_tail * ddt(V(tail)) - (i_feedback - i_pair - i_diode)) / i_scale;

        // charge on Cf, as volts
        I(charge) <+ (cf * ddt(V(charge)) - i_in - (i_pair - i_mirror)) / i_scale;

        // mirror gate
        I(mirror) <+ (c_mirror * ddt(V(mirror)) - (i_diode - i_mirror)) / i_scale;

        // dominant and second pole
        I(stage1) <+ tau_dominant * ddt(V(stage1)) + V(stage1)
                     + (1 - deficit) * V(charge);
        I(stage2) <+ tau_second * ddt(V(stage2)) + V(stage2) - V(stage1);

        // output and supply
        I(OUT, VSS) <+ (V(OUT, VSS) - V(VBL, VSS) - v_offset - V(stage2)) / r_out;
        I(VDD, VSS) <+ i_supply;
    end
endmodule
