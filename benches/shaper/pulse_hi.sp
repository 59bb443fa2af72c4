* shaper pulse testbench at the CSA's highest gain
* ---------------------------------------------------------------------------
* pulse_hi.sp    INL and undershoot of 590 mV at 20 ke-
* ---------------------------------------------------------------------------

* CSA's feedback capacitance at its low-MIM corners
.param step_capacitance = 8.7f
.include pulse.inc
.end
