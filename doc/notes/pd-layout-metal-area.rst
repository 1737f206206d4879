pd layout: minimum metal areas
==============================

The first drawn pd failed M1.d (minimum Metal1 area, 0.09 µm²) at four places, one in each flag latch. Each was the flag-node pad of the weak 0.25 µm long PMOS. The longer gate moves the PCell's contacts outward, so the Metal1 that joins the contact to its via1 slot was only 0.43 µm by 0.21 µm, just under the limit, while every 0.13 µm device had margin. The pad could not grow toward the poly contact without breaking the Metal1 spacing. Every via1 pad on a source or drain now takes its end cap vertically, on the side away from the gate contact, and the four latches pass.

A later track plan failed M2.d (minimum Metal2 area, 0.144 µm²) once. A PMOS gate whose net had been given the top track got a Metal2 stub 0.62 µm long, because the track lies only 0.33 µm below the gate via. Whether this happens depends on the track plan, so every stub shorter than 0.66 µm is now lengthened into its own device row, where its slot is free.

The layout is written by ``make build/gds/pd.gds``.
