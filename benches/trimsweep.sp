Trip at every code, by DC solutions of the whole macro held in its settle phase
* The core has two stable points below its trip, A (loop current) and B (none), and a DC solve
* from scratch lands on either. Each temperature is therefore solved with a 200 nA kick into VB,
* which leaves only point A, and the kick is then swept to zero: the loop stays on A below the
* trip and falls to B above it. The trip of a code is the least temperature where VB at zero
* kick is then below 0.35 of VB with the kick. This reads the loop itself and not the comparator,
* whose margins the trip bench prints: at ff the collapsed loop is held up by leakage, and just
* past the fold the comparator can still read it as cool (doc/notes/output-readout-margins.md).
* Code 0 is bisected on [-40, 150] C to
* 190/2^11 C. Each later code is bisected on a 10 C bracket from 3 C below the last code's trip
* to 0.08 C, or on the full range if the bracket's ends do not read cool and hot. Codes 7 and 8
* go four steps further, so that a reversed carry step cannot read 0. A code that reads hot at
* -40 C (a false trip at the cold end of the range) or cool at 150 C has no trip in the range; it
* leaves the span and step figures unprinted, so their rows fail.
* With ends=1 only codes 0 and 15 are solved, each on the full range, for the rows that hold the
* span's ends against 3 sigma at every corner: a sixth of the runs.
* The trip bench checks one code with reset and sample.
.include ../benches/lib/macro.inc
.include ../benches/lib/code.inc
.param code0=0 code1=0 code2=0 code3=0 ends=0
.csparam vsup={vdd}
.csparam ends={ends}
* the kick, a test fixture outside the cells
ikick vdd xdut.vb dc 0
.control
set num_threads=1
* At tt every operating point of codes 14 and 15 needed gmin stepping, so the plain Newton attempt
* before it is skipped: a fifth less time, the same trips, and at ff code 0 now solves at -40 C.
option noopiter
save v(xdut.vb)
let trips = vector(16)
let code = 0
while code < 16
  alter vcs0 dc = ( code % 2 ) * vsup
  alter vcs1 dc = ( floor(code / 2) % 2 ) * vsup
  alter vcs2 dc = ( floor(code / 4) % 2 ) * vsup
  alter vcs3 dc = ( floor(code / 8) % 2 ) * vsup
  * codes 7 and 8 bisect four steps further
  let fine = 0
  if code = 7
    let fine = 4
  end
  if code = 8
    let fine = 4
  end
  * from code 1 on, a 10 C bracket around the last trip; the full range if the bracket fails
  let low = -40
  let high = 150
  let trials = 13 + fine
  let bracket = 0
  if code > 0
    if trips[code - 1] < 998
      let low = trips[code - 1] - 3
      let high = trips[code - 1] + 7
      let trials = 9 + fine
      let bracket = 1
    end
  end
  let trial = 0
  let bad = 0
  * trial 0 checks that the bottom reads cool, trial 1 that the top reads hot, then bisection
  while trial < trials
    let temp_c = ( low + high ) / 2
    if trial = 0
      let temp_c = low
    end
    if trial = 1
      let temp_c = high
    end
    option temp=$&temp_c
    dc ikick 200n 0 -20n
    let vend = v(xdut.vb)[10] / v(xdut.vb)[0]
    set vlast = "$&vend"
    destroy all
    let reads_hot = 0
    if $vlast < 0.35
      let reads_hot = 1
    end
    let missed = 0
    if trial = 0
      if reads_hot = 1
        let missed = 1
      end
    end
    if trial = 1
      if reads_hot = 0
        let missed = 1
      end
    end
    if trial > 1
      if reads_hot = 1
        let high = temp_c
      else
        let low = temp_c
      end
    end
    let trial = trial + 1
    if missed = 1
      if bracket = 1
        let bracket = 0
        let low = -40
        let high = 150
        let trials = 13 + fine
        let trial = 0
      else
        let bad = 1
      end
    end
  end
  let trips[code] = high
  if bad = 1
    let trips[code] = 999
  end
  let code = code + 1
  if ends = 1
    while code < 15
      let trips[code] = 999
      let code = code + 1
    end
  end
end
let steps = vector(15)
let index = 0
while index < 15
  let steps[index] = trips[index + 1] - trips[index]
  let index = index + 1
end
let missing_codes = 0
let index = 0
while index < 16
  if trips[index] > 998
    let missing_codes = missing_codes + 1
  end
  let index = index + 1
end
if ends = 1
  if trips[0] < 998
    if trips[15] < 998
      let code0_c = trips[0]
      let code15_c = trips[15]
      let low_code_c = min(code0_c, code15_c)
      let high_code_c = max(code0_c, code15_c)
      print code0_c code15_c low_code_c high_code_c
    end
  end
  quit
end
print missing_codes
print trips
if missing_codes > 0
  echo every code must cross for the span figures; they are left out
else
  let max_step_c = vecmax(abs(steps))
  let min_step_c = vecmin(steps)
  let low_code_c = vecmin(trips)
  let high_code_c = vecmax(trips)
  let mid_code_c = trips[8]
  let code0_c = trips[0]
  let code15_c = trips[15]
  print max_step_c min_step_c low_code_c high_code_c mid_code_c code0_c code15_c
end
.endc
.end
