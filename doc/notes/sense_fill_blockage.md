# Fill blockage in Magic's view of the sense core

## Symptom

With fill blockage drawn as plain rectangles over the divider, the input pair and the mirror, `signoff extract signoff/sense.toml sense` failed. Magic found 8 NMOS, 6 PMOS and none of the resistors of those parts, where the schematic has 16, 8 and 2 (parallel ones as one). With the drawn diff, tap and poly left out of the diff and poly blockage, LVS matched. Magic's DRC then gave 52 markers of "Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a)", all at stub vias inside the blocked areas. The extracted wiring capacitance also fell from 562 to 490 fF: DIODE went from 40 to 26 fF, PRE from 31 to 23 fF and TAPI from 27 to 18 fF.

## Cause

Magic's technology reads FILLOBSFOM (22/24) less diff and tap, and FILLOBSPOLY (33/24) less poly, as one obstruction type on its active plane. Painted there, it replaces the poly under the diff blockage and the diffusion under the poly blockage. The metal blockage becomes obstruction types on the metal planes, which Magic treats as metal of no net. These shield the wires above them from the substrate and stand beside the via pads, so the capacitance to them leaves the netlist. Met3 and met4 blockage changed nothing, because the blocked areas have no wire above met2.

## Fix

In `layout/sense.py`, met3 and met4 blockage covers the whole of each matched part. Diff, poly, met1 and met2 blockage keeps 0.8 um from every drawn li and metal shape, and diff and poly blockage also leaves out the drawn diff, tap and poly. That clearance is too narrow for the kit's finest met1 and met2 fill, whose 0.3 um squares keep 0.3 um from both the wire and the blockage. The extraction now gives 560 fF of wiring, with each sensitive net within 0.4 fF of the same layout without blockage. LVS matches and both DRC decks are clean. The widest routing channel, between the mirror's two rows, may still leave room under its tracks for a row of the kit's 4 um diff fill squares.
