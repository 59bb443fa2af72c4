* shaper pulse testbench at the CSA's highest gain
* ---------------------------------------------------------------------------
* pulse_hi.sp    INL and undershoot at the CSA's highest gain
* ---------------------------------------------------------------------------

* CSA's feedback capacitance at its low-MIM corners
.param step_capacitance = 8.7f
.include pulse.inc
.end
