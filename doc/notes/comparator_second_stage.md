# Comparator latency set the ripple at ff_cold

## Symptom

With the sense core extracted, `regulation` at ff_cold, VIN 3.6 V, 300 uA gave 191.6 mV of ripple and bursts of 10 packets, against the architecture's budget of 150 mV.

## Cause

The output stage was a mirror unit (w=1.2 l=8) against a 2 uA pull-up. Its transconductance is about 8 uS, so a few millivolts on PRE moved STAGE with well under 1 uA, and the extracted wiring on STAGE (16 fF) tripled the time it took. Adding 16 fF to STAGE in the schematic took the latency bench from 129 to 364 ns at tt, while 28 fF on PRE, 34 fF on DIODE or 110 fF on TAIL each added less than 15 ns. Four pull-up units instead of one only brought it to 197 ns.

## Fix

The output stage is now a PMOS pair (w=4 l=2, 4 uA from two PBIAS units, in its own n-well on T2) that compares PRE with DIODE, with an NMOS mirror load (w=2 l=4) driving STAGE. DIODE is PRE's level at balance, so the stage needs no matched current density. The leaker and the output inverter are unchanged. Smaller second-stage devices (w=2 l=1 and w=0.5 l=1) were faster, but 300 schematic samples gave a trip sigma of 11.5 mV against 9.5 mV, while the chosen sizes gave 9.4 mV over 100 samples.

The latency bench (`benches/blocks/comparator_latency.sp`, the extracted core in place of the schematic) gives, in ns, rising and falling:

| Corner | 6 mV at VOUT (1.45 mV at the tap), before | after | 25 mV at VOUT, one packet (6 mV at the tap), before | after |
|---|---|---|---|---|
| tt | 433 / 349 | 153 / 167 | 222 / 188 | 83 / 104 |
| ss_cold | 319 / 274 | 138 / 143 | 147 / 163 | 93 / 105 |
| ff_hot | 461 / 399 | 140 / 143 | 316 / 239 | 70 / 106 |
| ff_cold | 405 / 357 | 135 / 114 | 284 / 222 | 83 / 95 |

`regulation` at VIN 3.6 V, 300 uA on the new extraction then gives 127.2 mV at tt, 123.4 mV at ff_hot and 125.0 mV at ff_cold, with bursts of 4 to 6 packets. The comparator draws 13.4 uA from VIN at tt in the latency bench, 1.8 uA more than before.
