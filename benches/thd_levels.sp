* frictiongain distortion against output level at maximum gain
.include ../spice/frictiongain.spice

vdd vdd 0 {vdd}
vref vref 0 1.2
vctrl vctrl 0 1.5
vicm icm 0 0.9
vdiff diff 0 dc 0 ac 1 sin(0 1m 1k)
einp inp_s icm diff 0 0.5
einn inn_s icm diff 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k
ibias ib 0 1u
xdut vdd 0 inp inn outp outn vctrl vref ib frictiongain
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
set wr_vecnames

* small-signal gain sets the first drive
ac lin 1 1k 1k
let gain_max = mag(v(outp) - v(outn))
set gain = $&gain_max
setplot new
set levels = $curplot
compose level_mvpp values 50 100 200 300 400 500 600 700 800
let thd_pct = level_mvpp*0
let index = 0
while index < length(level_mvpp)
  let target = level_mvpp[index]/1000
  set target_v = $&target
  let amplitude = target/2/$gain
  set drive = $&amplitude
  alter @vdiff[sin] = [ 0 $drive 1k ]
  tran 2u 3m 1m 2u
  let vout = v(outp) - v(outn)
  linearize vout

  * correct the drive until the output is within 0.1% of the level
  repeat 5
    let swing = vecmax(vout) - vecmin(vout)
    let amplitude = $drive*$target_v/swing
    set drive = $&amplitude
    if abs(swing - $target_v) < 0.001*$target_v
      break
    end
    alter @vdiff[sin] = [ 0 $drive 1k ]
    tran 2u 3m 1m 2u
    let vout = v(outp) - v(outn)
    linearize vout
  end

  * take harmonics 1 to 10 over exactly two periods
  let last = length(vout) - 2
  let vwin = vout[0,last]
  let twin = time[0,last]
  let harmonics = 0
  foreach k 1 2 3 4 5 6 7 8 9 10
    let part_cos = 2*mean(vwin*cos(2*pi*$k*1k*twin))
    let part_sin = 2*mean(vwin*sin(2*pi*$k*1k*twin))
    let power_k = part_cos^2 + part_sin^2
    if $k = 1
      let fundamental = sqrt(power_k)
    else
      let harmonics = harmonics + power_k
    end
  end
  let thd_here = 100*sqrt(harmonics)/fundamental
  set tranplot = $curplot
  setplot $levels
  let thd_pct[index] = {$tranplot}.thd_here
  let level = level_mvpp[index]
  let thd_now = thd_pct[index]
  set level_v = $&level
  echo thd_{$level_v}_mvpp_pct = $&thd_now
  destroy $tranplot
  let index = index + 1
end
wrdata thd_levels.txt thd_pct
.endc
.end
