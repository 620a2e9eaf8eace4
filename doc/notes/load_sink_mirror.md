# Bench load sinking more than its row current

## Symptom

In the pump's open-loop bench, a plain 1:1 NMOS mirror with its output on VOUT sank 17 to 25 % more than the reference current it was given, so a row at 300 uA loaded the pump with up to 375 uA.

## Cause

The mirror's output device sits at about 5 V of drain voltage while its diode sits near 1.2 V. Channel-length modulation and impact-ionisation current in the output device raise its current above the reference.

## Fix

The sink in `benches/include/load.spice` is a cascoded 1:1 mirror, so the lower output device sees about the same drain voltage as the diode. The regulation bench measures the load current through `vload` in any case, so the efficiency figure uses the current that really flowed.
