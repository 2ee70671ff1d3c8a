# Layout: overlapping tie cells made contact bars

**Failure.** The first GDS of the guarded core had 34 errors in the kit's KLayout deck (CntB.a, CntB.a1, CntB.b2, CntB.h1 and M1.c1), all where the K array's tie rows met the tie columns at its sides. LVS matched.

**Cause.** The tie ring was drawn as ptap1 cells that overlapped at each joint, so the contact column of one cell merged with the contact row of the other. The deck reads a merged contact as a contact bar, which then has the wrong width and length, stands too close to the next contact and lacks its Metal1 enclosure.

**Fix.** layout/cts_core.py now stops each tie row at the columns' inner edge, so the diffusion joins by abutment, and draws a Metal1 bridge from the row's strip to the column's. Every contact stays one of the PCell's own. DRC is clean on the default netlist and on five variants typed out by scripts/gen_core.py.
