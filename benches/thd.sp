* frictiongain distortion at both ends of the control range and at mid control
.include ../spice/frictiongain.spice
.param vicm=0.9

vdd vdd 0 {vdd}
vref vref 0 1.2
vctrl vctrl 0 1.5
vicm icm 0 {vicm}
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

* run each point: 1 is maximum gain and 3 is mid control, both at 400 mVpp out, and 2 is
* minimum gain with 200 mVpp in
foreach end 1 3 2
  if $end = 1
    alter vctrl dc = 1.5
  end
  if $end = 3
    alter vctrl dc = 1.2
  end
  if $end = 2
    alter vctrl dc = 0.9
    set drive = 0.1
  else
    * size the input for 400 mVpp at the output from an AC run
    ac lin 1 1k 1k
    let gain_now = mag(v(outp) - v(outn))
    let amplitude = 0.2/gain_now
    set drive = $&amplitude
    alter @vdiff[sin] = [ 0 $drive 1k ]
    * Each run starts from the operating point, so 1 ms settles it: 4 ms gave the same
    * figures to six digits at ss_hot with the first cell extracted.
    tran 2u 3m 1m 2u
    let vout = v(outp) - v(outn)
    linearize vout

    * correct the drive for compression until the output is within 0.1% of 400 mVpp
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
  end
  alter @vdiff[sin] = [ 0 $drive 1k ]
  tran 2u 3m 1m 2u
  let vout = v(outp) - v(outn)
  linearize vout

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
  let thd_pct = 100*sqrt(harmonics)/fundamental
  let out_mvpp = 1000*(vecmax(vwin) - vecmin(vwin))
  if $end = 1
    echo max_gain_out_mvpp = $&out_mvpp
    echo max_gain_pct = $&thd_pct
  end
  if $end = 3
    echo mid_gain_out_mvpp = $&out_mvpp
    echo mid_gain_pct = $&thd_pct
  end
  if $end = 2
    echo min_gain_pct = $&thd_pct
  end
end
.endc
.end
