* frictiongain start-up from a dead supply
.include ../spice/frictiongain.spice

* Ramp the supply, VREF, IBIAS and the input common mode together over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 pwl(0 0 10u 1.2)
vctrl vctrl 0 pwl(0 0 10u 1.2)
vicm icm 0 pwl(0 0 10u 0.9)
rinp icm inp 1k
rinn icm inn 1k
ibias ib 0 pwl(0 0 10u 1u)
xdut vdd 0 inp inn outp outn vctrl vref ib frictiongain
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
* Start every node at zero instead of an operating point. The run goes past the
* 1 ms limit so that a common mode still moving near it is seen.
tran 0.1u 1.2m 0 0.5u uic
let cm1 = (v(xdut.xcore.o1p) + v(xdut.xcore.o1n))/2
let cm2 = (v(outp) + v(outn))/2
let reference = v(xdut.xcore.vcm)

* Take steady values over the last 100 us
meas tran cm1_final avg cm1 from=1.1m to=1.2m
meas tran cm1_top max cm1 from=1.1m to=1.2m
meas tran cm1_bottom min cm1 from=1.1m to=1.2m
meas tran cm2_final avg cm2 from=1.1m to=1.2m
meas tran cm2_top max cm2 from=1.1m to=1.2m
meas tran cm2_bottom min cm2 from=1.1m to=1.2m
meas tran vcm_final avg reference from=1.1m to=1.2m

* A common mode that still moves by 2 mV at the end has no final value, so neither
* the settle time nor the errors are printed and the run fails.
let drift_mv = 1000*max(cm1_top - cm1_bottom, cm2_top - cm2_bottom)
echo drift_mv = $&drift_mv
if drift_mv > 2
  echo startup: a common mode still moves in the last 100 us
else
  let away1 = abs(cm1 - cm1_final)
  let away2 = abs(cm2 - cm2_final)
  let away = (away1 + away2 + abs(away1 - away2))/2
  meas tran settled when away=0.02 fall=last
  let settle_us = settled*1e6
  echo settle_us = $&settle_us

  * Print each cell's steady error against vcm, then the larger magnitude
  let cm_error_cell1_mv = 1000*(cm1_final - vcm_final)
  let cm_error_cell2_mv = 1000*(cm2_final - vcm_final)
  echo cm_error_cell1_mv = $&cm_error_cell1_mv
  echo cm_error_cell2_mv = $&cm_error_cell2_mv
  let cm_error_mv = max(abs(cm_error_cell1_mv), abs(cm_error_cell2_mv))
  echo cm_error_mv = $&cm_error_mv
end
.endc
.end
