* shaper pulse testbench
* ---------------------------------------------------------------------------
* pulse.sp    peak, gain, INL and undershoot at the CSA's typical gain
* ---------------------------------------------------------------------------

* CSA's feedback capacitance at tt
.param step_capacitance = 10.3f
.include pulse.inc
.end
