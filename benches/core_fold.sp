Core fold at code 15: DC solutions of the core alone, from a kick into VB
* Each temperature is solved with 200 nA kicked into VB, which leaves only the upper point A,
* and the kick is then swept to zero: the loop stays on A below the fold and collapses above
* it. A collapse is the loop current at zero kick below 0.015 of its current at full kick, read
* in a copy of an M2 leg on VP: one leg's ratio is the loop's, whatever the count of legs.
* The fold is bisected on [-40, 125] C to 165/2^11 C; a code that has collapsed at -40 C or
* still holds at 125 C leaves fold_c unprinted. Above 125 C the collapsed loop's leakage at ff
* nears A's current at the fold (doc/notes/core-fold-bench.md).
vsup vdda 0 {vdd}
xdut vdda 0 pbias vb vn vp code0 code1 code2 code3 cts_core

* PBIAS at one bias unit, a test fixture for the follower's tail
ipbias pbias 0 dc 30n
xpbias pbias pbias vdda vdda sg13_lv_pmos w=1u l=4u

* code 15 through 1k, as from a logic output
rc0 code0 vcode 1k
rc1 code1 vcode 1k
rc2 code2 vcode 1k
rc3 code3 vcode 1k
vcode vcode 0 {vdd}

* cts_output's three loop copies on VP; the collapse test reads the first, a device of this deck,
* since the extracted core's devices are renumbered
xload0 0 vp vdda vdda sg13_lv_pmos w=1u l=16u
xload1 0 vp vdda vdda sg13_lv_pmos w=1u l=16u
xload2 0 vp vdda vdda sg13_lv_pmos w=1u l=16u

* the kick, a test fixture
ikick vdda vb dc 0
.control
set num_threads=1
save @n.xload0.nsg13_lv_pmos[ids]
let low = -40
let high = 125
let trial = 0
let bad = 0
while trial < 13
  let temp_c = ( low + high ) / 2
  if trial = 0
    let temp_c = low
  end
  if trial = 1
    let temp_c = high
  end
  option temp=$&temp_c
  dc ikick 200n 0 -20n
  let leg = abs(@n.xload0.nsg13_lv_pmos[ids])
  let ratio = leg[10] / leg[0]
  set ratio_last = "$&ratio"
  destroy all
  let folded = 0
  if $ratio_last < 0.015
    let folded = 1
  end
  if trial = 0
    if folded = 1
      let bad = 1
    end
  end
  if trial = 1
    if folded = 0
      let bad = 1
    end
  end
  if trial > 1
    if folded = 1
      let high = temp_c
    else
      let low = temp_c
    end
  end
  let trial = trial + 1
end
if bad = 0
  let fold_c = high
  print fold_c
else
  echo no fold inside -40 to 125 C
end
.endc
.end
