Layout: PCell contact positions
===============================

The first slicer layout placed each MOS PCell as if its origin were the centre of the diffusion. With the gate contacts on one side only (topc or botc), the PCell's origin sits 0.095 µm from that centre, away from the gate contacts. The input devices' gate strap was drawn 0.095 µm too low and came within 0.18 µm of the drain stripes, and DRC reported four M1.b errors there. The layout scripts now place a device by its diffusion edge (slicer) or its gate contact (dfemux) and allow for the offset.

Devices narrower than 0.3 µm have contact heads wider than the channel, and their gate contact sits 0.23 µm to 0.3 µm from the diffusion, depending on l. In the first dfemux a via on such a stripe was centred on the stripe, which gave M1.b errors against the gate contact and M1.d (area) errors because the stripe's Metal1 is only 0.16 µm high. A via on a stripe is now moved 0.1 µm away from the gate contact and carries a Metal1 pad of 0.3 µm by 0.315 µm. Metal1 links between stacked devices are as high as the via pad on them (0.21 µm), because a link 5 nm narrower than the pad on each side left 0.02 µm notches beside the pad.
