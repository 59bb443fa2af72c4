* sf step testbench
* ---------------------------------------------------------------------------
* step.sp    column line's step response, reset device in saturation
* ---------------------------------------------------------------------------

* design inputs (design/sf.tcl; tests/sf.test fails when they differ, step_post.tcl when the
* step differs from the prediction's)
.param reset_level        = 0.8
.param reset_vsd          = 0.4
.param reset_current      = 0.5u
.param follower_current   = 0.25u
.param pixel_capacitance  = 100f
.param column_capacitance = 200f
.param step               = 0.05
.param t_step             = 100n

* supply and the column periphery's follower bias
vdd     vdd      0    {vdd}
iload   vdd      COL  {follower_current}

* reset level and its step on the reset device's source and well
vrst    VRST     0    pwl(0 {reset_level} {t_step} {reset_level} {t_step+1n} {reset_level+step})

* The reset gate follows VRST at VSG, set by the search below. While it runs, PIX is held at
* VSD = reset_vsd through 1 mOhm, so that every operating point has one root; the search ends
* with the reset device carrying the sink current there, and the hold is opened (1e15 Ohm)
* for the transient. A servo loop on the gate in its place let the operating point settle on
* false roots (VSG of -200 V, PIX at -3 V) at six corners.
vgate   VRST     RST  0.7
vhold   hold     0    {reset_level - reset_vsd}
rhold   hold     PIX  1m

* pixel node: its capacitance and the current sink that holds the reset device in saturation
cpix    PIX      0    {pixel_capacitance}
isink   PIX      0    {reset_current}

* cell and column line
xsf     PIX COL RST VRST vdd 0 sf
ccol    COL      0    {column_capacitance}

.nodeset v(PIX)=0.4 v(COL)=1.4

.control
save v(COL) v(PIX) v(VRST) v(RST) i(vhold)

* VSG search: 40 halvings of 0.2 to 1.5 V on the hold current
set vsg_low = 0.2
set vsg_high = 1.5
repeat 40
  let vsg = ($vsg_low + $vsg_high) / 2
  alter vgate dc = $&vsg
  op
  if i(vhold) > 0
    set vsg_high = "$&vsg"
  else
    set vsg_low = "$&vsg"
  end
  destroy all
end
alter rhold resistance = 1e15

tran 0.5n 2.6u 0 1n
meas tran pixel_v find v(PIX) at=50n
meas tran column_v find v(COL) at=50n
meas tran reset_level_v find v(VRST) at=50n
let reset_vsd_v = reset_level_v - pixel_v
let reset_vsg_v = $vsg_low
print reset_vsd_v reset_vsg_v
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(COL) v(PIX) v(VRST)
.endc
.end
