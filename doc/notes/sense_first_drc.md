# DRC slips in the first sense core drawing

## Symptom

The first full drawing of the sense core failed DRC in two places: the p+ implant (psdm) of the divider's resistor array stood too close to the implant of its guard ring, and the mcon that ties a guard ring to its met1 lacked met1 enclosure.

## Cause

Both were spacings in `layout/sense.py` that were set without the neighbouring shape in view, the ring's implant in the first case and the met1 around the tie in the second.

## Fix

The script now keeps the array's implant clear of the ring's and encloses the tie's mcon in met1. `signoff run signoff/sense.toml` reports no DRC error in the KLayout deck or in Magic's rules.
