* frictiongain distortion against gain at 400 mVpp differential output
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

* hold 400 mVpp at the output as an AGC loop would, from 1.1 V to 1.5 V of control
setplot new
set points = $curplot
compose vctrl_v values 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5
let gain_db = vctrl_v*0
let thd_pct = vctrl_v*0
let index = 0
while index < length(vctrl_v)
  let vnow = vctrl_v[index]
  alter vctrl dc = $&vnow

  * size the drive from the small-signal gain
  ac lin 1 1k 1k
  let gain_now = mag(v(outp) - v(outn))
  let gain_now_db = db(gain_now)
  let amplitude = 0.2/gain_now
  set drive = $&amplitude
  set acplot = $curplot
  setplot $points
  let gain_db[index] = {$acplot}.gain_now_db
  destroy $acplot
  alter @vdiff[sin] = [ 0 $drive 1k ]
  tran 2u 3m 1m 2u
  let vout = v(outp) - v(outn)
  linearize vout

  * correct the drive until the output is within 0.1% of 400 mVpp
  repeat 5
    let swing = vecmax(vout) - vecmin(vout)
    let amplitude = $drive*0.4/swing
    set drive = $&amplitude
    if abs(swing - 0.4) < 0.0004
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
  setplot $points
  let thd_pct[index] = {$tranplot}.thd_here
  let thd_now = thd_pct[index]
  let gain_here = gain_db[index]
  echo vctrl $&vnow gain $&gain_here dB thd $&thd_now %
  destroy $tranplot
  let index = index + 1
end
wrdata thd_gain.txt gain_db thd_pct
let thd_worst_pct = vecmax(thd_pct)
echo thd_worst_pct = $&thd_worst_pct
.endc
.end
