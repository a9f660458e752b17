* frictiongain common-mode loop margins by Tian probe
.include ../spice/frictiongain.spice

vdd vdd 0 {vdd}
vref vref 0 1.2
vctrl vctrl 0 1.2
vicm icm 0 0.9
rinp icm inp 1k
rinn icm inn 1k
ibias ib 0 1u
xdut vdd 0 inp inn outp outn vctrl vref ib drv1 load1 drv2 load2 frictiongain_loops
cload_p outp 0 2p
cload_n outn 0 2p

* Tian probe in each loop, between cm_out (driver) and cm_ctl (load)
vsense1 node1 drv1 0
vinject1 load1 node1 0 ac 0
iinject1 0 node1 0 ac 0
vsense2 node2 drv2 0
vinject2 load2 node2 0 ac 0
iinject2 0 node2 0 ac 0

.control
set num_threads=1

* each loop at both ends and the middle of the control range; the margin is the worst
foreach control 0.9 1.2 1.5
  alter vctrl dc = $control
  set end = mid
  if $control < 1.0
    set end = lo
  end
  if $control > 1.3
    set end = hi
  end
  foreach cell 1 2
    * voltage injection
    alter vinject$cell ac = 1
    alter iinject$cell ac = 0
    ac dec 40 100 100meg
    let voltage_ratio = -v(drv$cell)/v(load$cell)
    set vplot = $curplot

    * current injection
    alter vinject$cell ac = 0
    alter iinject$cell ac = 1
    ac dec 40 100 100meg
    let current_ratio = i(vsense$cell)/(-i(vinject$cell))

    * combine the two runs
    let loop = ({$vplot}.voltage_ratio*current_ratio - 1)/({$vplot}.voltage_ratio + current_ratio + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac crossover when loop_db=0 fall=1
    meas ac crossing_deg find loop_deg when loop_db=0 fall=1
    let pm = 180 + crossing_deg
    let crossover_khz = crossover/1000
    echo pm_cell{$cell}_{$end}_deg = $&pm
    echo crossover_cell{$cell}_{$end}_khz = $&crossover_khz
    set pm_{$cell}_{$end} = $&pm
    alter iinject$cell ac = 0
  end
end

* worst margin of each loop over the control range
compose margins1 values $pm_1_lo $pm_1_mid $pm_1_hi
compose margins2 values $pm_2_lo $pm_2_mid $pm_2_hi
let worst1 = vecmin(margins1)
let worst2 = vecmin(margins2)
echo pm_cell1_deg = $&worst1
echo pm_cell2_deg = $&worst2
.endc
.end
