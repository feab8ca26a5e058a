ccii latch check, ix swept up and down and stepped, z open and into 20 kohm to 0.75 v
vsup vdd 0 {vdd}
vy y 0 {vy}
ix 0 x dc 0 pwl(0 0 100n 0 101n 5u)
xdut x y z vdd 0 ccii rtc={rtc}
rload z middle 1t
vmiddle middle 0 0.75

.control
* z open is rload at 1 tohm, so one deck serves both loads
set load = open
repeat 2
  * dc sweeps up and down
  * in hspice mode (ngbehavior=hsa) ngspice solves every point of a dc sweep from scratch, so these
  * sweeps cannot stay on a second state. the slow ramp further down does follow one.
  dc ix -50u 50u 1u
  let up_z = v(z)
  let up_x = v(x)
  set upplot = $curplot
  dc ix 50u -50u -1u
  let down_z = v(z)
  let down_x = v(x)
  let rising_z = {$upplot}.up_z
  let rising_x = {$upplot}.up_x
  let count = length(down_z)
  if length(rising_z) <> 101 or count <> 101
    echo Error: a sweep of ix does not hold 101 points
  end
  let gap_z = 0
  let gap_x = 0
  let k = 0
  while k < count
    let gap = abs(rising_z[k] - down_z[count - 1 - k])
    if gap > gap_z
      let gap_z = gap
    end
    let gap = abs(rising_x[k] - down_x[count - 1 - k])
    if gap > gap_x
      let gap_x = gap
    end
    let k = k + 1
  end
  let apart_{$load}_z_mv = 1000 * gap_z
  let apart_{$load}_x_mv = 1000 * gap_x
  print apart_{$load}_z_mv apart_{$load}_x_mv

  * 5 ua step at 100 ns against the operating point at 5 ua
  tran 1n 2u 0 1n
  let settled_z = v(z)
  let settled_x = v(x)
  let final_z = settled_z[length(settled_z) - 1]
  let final_x = settled_x[length(settled_x) - 1]
  set stepplot = $curplot
  alter ix dc = 5u
  op
  let step_{$load}_z_v = {$stepplot}.final_z
  let step_{$load}_x_v = {$stepplot}.final_x
  let dc_{$load}_z_v = v(z)
  let dc_{$load}_x_v = v(x)
  let settle_{$load}_z_mv = 1000 * (step_{$load}_z_v - v(z))
  let settle_{$load}_x_mv = 1000 * (step_{$load}_x_v - v(x))
  alter ix dc = 0
  print step_{$load}_z_v step_{$load}_x_v dc_{$load}_z_v dc_{$load}_x_v settle_{$load}_z_mv settle_{$load}_x_mv

  * slow triangle of ix, -50 to 50 ua over 20 to 520 us and back by 1040 us
  * the two halves also differ by the lag of the ramp, a few mv at z with z open
  alter @ix[pwl] = [ 0 -50u 20u -50u 520u 50u 540u 50u 1040u -50u ]
  tran 1u 1040u
  linearize v(z) v(x)
  let ramp_z = v(z)
  let ramp_x = v(x)
  let gap_z = 0
  let gap_x = 0
  let t = 20
  while t <= 520
    let gap = abs(ramp_z[t] - ramp_z[1060 - t])
    if gap > gap_z
      let gap_z = gap
    end
    let gap = abs(ramp_x[t] - ramp_x[1060 - t])
    if gap > gap_x
      let gap_x = gap
    end
    let t = t + 1
  end
  let ramp_{$load}_z_mv = 1000 * gap_z
  let ramp_{$load}_x_mv = 1000 * gap_x
  print ramp_{$load}_z_mv ramp_{$load}_x_mv
  alter @ix[pwl] = [ 0 0 100n 0 101n 5u ]

  alter rload = 20k
  set load = "20k"
end
.endc
.end
