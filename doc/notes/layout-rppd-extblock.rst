Layout: rppd without EXTBlock
=============================

The first slicer GDS failed LVS with the tail resistor XRB missing from the layout, so tailp and tailn were left as two unmatched nets. Magic writes an rppd without the EXTBlock layer (111/0), and the PDK's decks recognise an rppd only where PolyRes, pSD, SalBlock and EXTBlock overlap.

The first version of ``layout/gds_marks.py`` grew the resistor's GatPoly by 0.18 µm. In Magic's GDS the rppd body is drawn on PolyRes alone and GatPoly covers only the two contact heads, so the mark covered the heads and left the body bare, and LVS still found no resistor. The script now merges the body with the heads and grows the whole resistor, which gives one EXTBlock rectangle over it. With that mark XRB is extracted as an rppd of w = 1 µm and l = 0.9 µm and the slicer matches its schematic.
