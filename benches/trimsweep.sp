Trip at every code, by DC temperature sweeps of the whole macro held in its settle phase
* Every sweep starts on point A at 0 C and follows it up, to 130 C for the first code and to 30 C above
* the trip before it for each later code, which trips higher. A sweep that starts between the two
* stable points can land on point B (no loop current) and never cross.
* The trip of a code is where VCMP, the comparator output, rises through half the supply.
* The trip bench checks one code with reset and sample.
.include ../benches/lib/macro.inc
.include ../benches/lib/code.inc
.param code0=0 code1=0 code2=0 code3=0
.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.nodeset v(xdut.vb)=0.5 v(xdut.vn)=0.2 v(xdut.xcore.x)=0.2 v(xdut.xcore.s)=0.02
.control
set num_threads=1
save v(xdut.vcmp)
let trips = vector(16)
let code = 0
let start = 0
let stop = 130
while code < 16
  alter vcs0 dc = ( code % 2 ) * vsup
  alter vcs1 dc = ( floor(code / 2) % 2 ) * vsup
  alter vcs2 dc = ( floor(code / 4) % 2 ) * vsup
  alter vcs3 dc = ( floor(code / 8) % 2 ) * vsup
  dc temp $&start $&stop 0.25
  let crossing = 999
  meas dc crossing when v(xdut.vcmp)=vhalf rise=1
  let trips[code] = crossing
  * next window, set before the plot that holds crossing is destroyed
  if crossing < 999
    let stop = floor(crossing) + 30
  end
  if stop > 130
    let stop = 130
  end
  destroy dc1
  let code = code + 1
end
let steps = vector(15)
let index = 0
while index < 15
  let steps[index] = trips[index + 1] - trips[index]
  let index = index + 1
end
let max_step_c = vecmax(abs(steps))
let min_step_c = vecmin(steps)
let low_code_c = vecmin(trips)
let high_code_c = vecmax(trips)
let mid_code_c = trips[8]
let code0_c = trips[0]
let code15_c = trips[15]
print max_step_c min_step_c low_code_c high_code_c mid_code_c code0_c code15_c
print trips
.endc
.end
