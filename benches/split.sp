* frictiongain gate lines and true overdrive of each triode device
.include ../spice/frictiongain.spice
.param dvg=0 control=0.9

vdd vdd 0 {vdd}
vref vref 0 1.2
vctrl vctrl 0 {control}
vicm icm 0 0.9
rinp icm inp 1k
rinn icm inn 1k
ibias ib 0 1u
xdut vdd 0 inp inn outp outn vctrl vref ib frictiongain
cload_p outp 0 2p
cload_n outn 0 2p

* Copies of each triode device at the real device's gate and source, 1 mV across
* Each copy has the geometry of one device of its element as drawn, because the kit's
* threshold and mobility change between length bins: the first cell's R2 is eight 0.84/3
* in series, the second cell's R2 24 of 0.84/3.3 with a partner chain of 3.36/3.3.
* Overdrive is taken as gds over its slope against the gate, from a 10 mV step.
.subckt ntest g s b sense w=1 l=1
ed d s sense 0 0.001
vm d dm 0
xm dm g s b sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
.subckt ptest g s b sense w=1 l=1
ed d s sense 0 -0.001
vm dm d 0
xm dm g s b sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
vsense sense 0 1
eg_r1 g_r1 0 vol='v(xdut.xcore.vg1n) + dvg'
eg_r1x g_r1x 0 vol='v(xdut.xcore.vg1nx) + dvg'
eg_r2a g_r2a 0 vol='v(xdut.xcore.vg2a) + dvg'
eg_r2ax g_r2ax 0 vol='v(xdut.xcore.vg2ax) + dvg'
eg_r2b g_r2b 0 vol='v(xdut.xcore.vg2b) + dvg'
eg_r2bx g_r2bx 0 vol='v(xdut.xcore.vg2bx) + dvg'
eg_r1p g_r1p 0 vol='v(xdut.xcore.vg1p) - dvg'
es_r1 s_r1 0 xdut.xcore.r1cm 0 1
es_r2a s_r2a 0 xdut.xcore.xcell1.r2m 0 1
es_r2b s_r2b 0 xdut.xcore.xcell2.r2m[12] 0 1
es_r1p s_r1p 0 xdut.xcore.xcell2.r1m 0 1
es_vcm b_vcm 0 xdut.xcore.vcm 0 1
xt_r1 g_r1 s_r1 0 sense ntest w=1 l=10
xt_r1x g_r1x s_r1 0 sense ntest w=1 l=10
xt_r2a g_r2a s_r2a b_vcm sense ntest w=0.84 l=3
xt_r2ax g_r2ax s_r2a b_vcm sense ntest w=0.84 l=3
xt_r2b g_r2b s_r2b b_vcm sense ntest w=0.84 l=3.3
xt_r2bx g_r2bx s_r2b b_vcm sense ntest w=3.36 l=3.3
xt_r1p g_r1p s_r1p s_r1p sense ptest w=1.25 l=3.5

.control
set num_threads=1
foreach control 0.9 1.5
  alterparam control = $control
  set end = lo
  if $control > 1.2
    set end = hi
  end

  * lines and device currents at the operating point
  alterparam dvg = 0
  reset
  op
  foreach line vg1n vg1nx vg2a vg2ax vg2b vg2bx vg1p
    let level = v(xdut.xcore.$line)
    echo line_{$line}_{$end}_v = $&level
  end
  let headroom = v(vdd) - v(xdut.xcore.vg1n)
  let headroom_a = v(vdd) - v(xdut.xcore.vg2a)
  let headroom_b = v(vdd) - v(xdut.xcore.vg2b)
  let worst = headroom
  if headroom_a < worst
    let worst = headroom_a
  end
  if headroom_b < worst
    let worst = headroom_b
  end
  let headroom_mv = 1000*worst
  echo line_headroom_{$end}_mv = $&headroom_mv
  set base = $curplot

  * the same with every gate 10 mV further on
  alterparam dvg = 0.01
  reset
  op
  foreach device r1 r1x r2a r2ax r2b r2bx r1p
    let current0 = {$base}.i(v.xt_{$device}.vm)
    let current1 = i(v.xt_{$device}.vm)
    let overdrive = 0.01*current0/(current1 - current0)
    echo ov_{$device}_{$end}_v = $&overdrive
  end
end
.endc
.end
