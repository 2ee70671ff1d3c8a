Core fold at code 15: DC solutions of the core alone, from a kick into VB
* Each temperature is solved with 200 nA kicked into VB, which leaves only the upper point A,
* and the kick is then swept to zero: the loop stays on A below the fold and collapses above
* it. At ff the collapsed loop is held up by leakage (VB near 0.1 V, tens of nA), so a current
* threshold would not read it; a collapse is VB at zero kick below 0.35 of VB at full kick.
* The fold is bisected on [-40, 150] C to 190/2^11 C; a code that has collapsed at -40 C or
* still holds at 150 C leaves fold_c unprinted.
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

* readout mirror legs of cts_output on VP
xload0 0 vp vdda vdda sg13_lv_pmos w=1u l=4u
xload1 0 vp vdda vdda sg13_lv_pmos w=1u l=4u
xload2 0 vp vdda vdda sg13_lv_pmos w=1u l=4u
xload3 0 vp vdda vdda sg13_lv_pmos w=1u l=4u
xload4 0 vp vdda vdda sg13_lv_pmos w=1u l=4u

* the kick, a test fixture
ikick vdda vb dc 0
.control
set num_threads=1
let low = -40
let high = 150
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
  let ratio = v(vb)[10] / v(vb)[0]
  set ratio_last = "$&ratio"
  destroy all
  let folded = 0
  if $ratio_last < 0.35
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
  echo no fold inside -40 to 150 C
end
.endc
.end
