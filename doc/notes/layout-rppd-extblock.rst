Layout: rppd without EXTBlock
=============================

Magic writes an rppd without the EXTBlock layer (111/0), and the PDK's decks recognise an rppd only where PolyRes, pSD, SalBlock and EXTBlock overlap, so ``layout/gds_marks.py`` adds the layer. Its first version grew the resistor's GatPoly by 0.18 µm, and the first slicer GDS marked with it failed LVS with no rppd in the layout against one in the schematic.

In Magic's GDS the rppd body is drawn on PolyRes alone, and GatPoly covers only the two contact heads. The mark therefore covered the heads and left the body bare. The script now merges the body with the heads and grows the whole resistor, which gives one EXTBlock rectangle over it. With that mark XRB is extracted as an rppd of w = 1 µm and l = 0.9 µm and the slicer matches its schematic.
