# DRC slips in the first sense core drawing

## Symptom

The first full drawing of the sense core failed DRC in two places: the p+ implant of the divider's
resistor array came too close to the implant of its guard ring, and the mcon that ties each ring to
its met1 strap lacked met1 enclosure.

## Cause

The resistor row's psdm was drawn 0.55 um past the poly heads without counting the ring's own
implant, and the ring tie placed its mcon at the strap's edge.

## Fix

`layout/sense.py` now sizes the array's implant against the ring and centres the tie's mcon inside
its met1, and `signoff run signoff/sense.toml --only drc` reports no error in the KLayout deck or in
Magic's rules.
