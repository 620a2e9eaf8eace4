# Sense core wiring slows the loop

## Symptom

With the first drawing of the sense core extracted into the rail, `regulation` at ff_hot, VIN 3.6 V, 300 uA gave 244 mV of ripple against the specification's 200 mV. At tt, VIN 3.3 V, 300 uA the ripple rose from 95 mV on the schematic to 165 mV, and bursts grew from 6 to 12 packets.

## Cause

Every net that joined two transistor groups ran on met2 to a met3 spine placed beyond the 85 um leaker rows, so the comparator's slow nodes carried long tracks at minimum pitch. The extraction gave 56 fF on STAGE, 70 fF on PRE, 87 fF on DIODE and 62 fF on TAPI. STAGE is charged by the 2 uA pull-up and PRE by a few microamps of preamp current, so the loop latency grew and each burst held more packets.

## Fix

The spine now runs between the divider and the groups, the groups are ordered so that STAGE, PRE and DIODE join neighbours with short wires, these nets get a free track on each side, and diode-connected devices tie gate to drain locally. The extraction gives 16 fF on STAGE, 28 fF on PRE, 34 fF on DIODE and 25 fF on TAPI. The same regulation point at ff_hot now gives 137 mV of ripple and bursts of 6 packets. TAIL keeps about 110 fF, most of it the input pair's own n-well.
