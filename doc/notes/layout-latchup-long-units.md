# Layout: long K units broke LU.b

**Failure.** With the K units lengthened to 20 um (three in series, 61 um a string), a trial run of layout/cts_core.py on a netlist typed out by scripts/gen_core.py drew 200 N+ areas more than 20 um from a substrate tie (up to 31.3 um), measured by scripts/layout_rules.py. The kit's KLayout deck passed it. The committed sizes (31.4 um strings) were clean, at 16.3 um.

**Cause.** The array's only ties were the strips between its columns, so the middle of a string lay half a string's length from a tie.

**Fix.** When half a string and half the column gap exceed 18 um, the script keeps whole rows of the array for tie strips, mirrored about the middle so that the common centroid holds and no more than 36 um apart, and adds a tie row above and below the dummy ring. The same trial then measured 16.8 um at worst.
