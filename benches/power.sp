* frictiongain supply power, idle, over the control range
.include ../spice/frictiongain.spice

vdd vdd 0 {vdd}
vref vref 0 1.2
vctrl vctrl 0 1.2
vicm icm 0 0.9
rinp icm inp 1k
rinn icm inn 1k
ibias ib 0 1u
xdut vdd 0 inp inn outp outn vctrl vref ib frictiongain
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1

* idle power at both ends and the middle of the control range; the figure is the largest
foreach control 0.9 1.2 1.5
  alter vctrl dc = $control
  set end = mid
  if $control < 1.0
    set end = lo
  end
  if $control > 1.3
    set end = hi
  end
  tran 1u 1.2m 0 2u
  let supply_power = -v(vdd)*i(vdd)*1e6
  meas tran idle_uw avg supply_power from=0.2m to=1.2m
  echo supply_{$end}_uw = $&idle_uw
  set power_{$end} = $&idle_uw
end

compose powers values $power_lo $power_mid $power_hi
let worst = vecmax(powers)
echo supply_uw = $&worst
.endc
.end
