# Layout: via pads on tracks made notches in Metal2 and Metal3

**Failure.** The first GDS had 216 faults of M2.b and 230 of M3.b (Metal2 and Metal3 space or notch at least 0.21 um), in the K array and in the wiring channel.

**Cause.** Every via was drawn with a pad of 0.29 by 0.52 um on both metals, wider than the 0.24 um tracks. On an array track two pads one above the other (the drain via and the gate via of a row) left a 0.1 um notch between them, and on a channel track the upright Metal3 pad stood 0.14 um over the track's edge, 0.17 um from the next track.

**Fix.** A via that lands on a track or a stub of 0.24 um gets no pad on that metal: the wire encloses the 0.19 um cut by 0.025 um across and by at least 0.05 um along it, as V1.c1 and Vn.c1 ask. Pads stay only where a via stands alone, at the ends of a periphery device's stacked vias.
