* shaper pulse testbench, measurements
* ---------------------------------------------------------------------------
* pulse.inc    peaks of 0.5 to 20 ke-, undershoot and working point
* ---------------------------------------------------------------------------

.include bench.inc
.options klu

* Mismatch samples are judged on the working point alone (rows idd_samples and
* baseline_spread), so a sample's run ends after it.
vsample sample   0    {MC_MM_SWITCH}

.control
save OUT csa i(vdds) i(vddb) xbias.VBN xbias.VBP xbias.r2 xbias.VRN xbias.su
save VGN VTN VSP VCN VCP xshaper.sum xshaper.ts

* working point: baseline and supply current
op
* measure: working point
let baseline_v = v(OUT)
let idd_ua = -(i(vdds) + i(vddb)/64)*1e6
* end measure
print baseline_v idd_ua
if @vsample[dc] > 0.5
  echo mismatch sample: working point only
else

  * the working point as the start of every later one
  foreach node vbn vbp r2 vrn su
    let ns_v = v(xbias.$node)
    alterparam ns_$node = $&ns_v
  end
  foreach node vgn vtn vsp vcn vcp out
    let ns_v = v($node)
    alterparam ns_$node = $&ns_v
  end
  foreach node sum ts
    let ns_v = v(xshaper.$node)
    alterparam ns_$node = $&ns_v
  end
  reset

  * The pwl above is that of 4 ke-. Each charge scales its step and the ramp's length:
  * entries 5 (top of the step) and 6 (end of the ramp). It is kept in the plot const, which
  * every later plot reads.
  setplot const
  let pwl4000 = @vcsa[pwl]

  * Peaks: each charge runs to 200 ns after its step, 2 ns maximum step. The ramp starts at
  * the end of the rise, so it lowers every peak as it does in the CSA.
  foreach q 4000 500 1000 2000 8000 12000 16000 20000
    let pwlq = pwl4000
    let pwlq[5] = pwl4000[3] + (pwl4000[5] - pwl4000[3])*$q/4000
    let pwlq[6] = pwl4000[4] + (pwl4000[6] - pwl4000[4])*$q/4000
    alter @vcsa[pwl] = [ $&pwlq ]
    tran 0.5n 220n 0 2n
* measure: peak
    meas tran base_v_q$q find v(OUT) at=19n
    meas tran low_v_q$q min v(OUT) from=20n to=220n
    let peak_mv_q$q = (base_v_q$q - low_v_q$q)*1e3
* end measure
    print peak_mv_q$q
    if $q = 4000
* measure: gain and peak time (the shaper inverts: its pulse falls)
      meas tran low_at_s min_at v(OUT) from=20n to=220n
      meas tran csa_base_v find v(csa) at=19n
      meas tran csa_top_v max v(csa) from=20n to=220n
      let step_v = csa_top_v - csa_base_v
      let peak_gain = (base_v_q4000 - low_v_q4000)/step_v
      let peak_ns = (low_at_s - 20e-9)*1e9
* end measure
      print peak_gain peak_ns
    end
  end

  * 20 ke- over the whole discharge ramp (12.8 us), at a 50 ns maximum step; its peak is
  * that of the 2 ns run above. At tt the undershoot came out 0.5% (of its value) below
  * that of a 2 ns step, and 10% above it at 100 ns.
  set peak_20ke_mv = "$&peak_mv_q20000"
  tran 0.5n 13.0u 0 50n
* measure: undershoot (above the baseline, from the peak to the end of the ramp)
  meas tran ramp_base_v find v(OUT) at=19n
  meas tran ramp_low_at_s min_at v(OUT) from=20n to=220n
  meas tran ramp_high_v max v(OUT) from=$&ramp_low_at_s to=12.86u
  let undershoot_pct = (ramp_high_v - ramp_base_v)/$peak_20ke_mv*1e5
* end measure
  print undershoot_pct
* measure: offset (OUT's shift 1.5 us after the step, in electrons)
  meas tran ramp_shift_v find v(OUT) at=1.52u
  let offset_e = (ramp_shift_v - ramp_base_v)/$peak_20ke_mv*1e3*20000
* end measure
  print offset_e
end
.endc
