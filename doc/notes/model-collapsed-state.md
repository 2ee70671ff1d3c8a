# Model read the collapsed loop as point A

The model first took point A as the highest falling zero of the net current I2 - I1 with a rising
zero (point B) below it. Two cases broke this.

- Hot, leakage holds the collapsed loop a little above 0 V (about 0.03 V at tt), a falling zero of
  its own, so above the fold the model found a "point A" and no fold at all.
- Cold, point B merges with the collapsed state and the loop starts by itself, so the true point A
  has no rising zero below it, and the model found no point A at 10 C.

Fix: a falling zero is point A when the loop current there is more than twice the collapsed
current at the top of the curves (110 C), the rule the transistor benches use to read the fold.
The folds of codes 0, 8 and 15 then equal the trim sweep's to 0.1 C at every corner.
