# level_up duty cycle at ss cold

## Symptom

The first level_up drove the pull-down on the OUTB side from the block's IN pin and the other pull-down from an internal inverter. The level_shift bench then gave these figures.

| Corner | Rise delay | Fall delay | Duty-cycle error |
|---|---|---|---|
| tt | 0.41 ns | 1.47 ns | 1.06 ns |
| ss_cold | 0.54 ns | 1.87 ns | 1.33 ns |
| ff_hot | 0.30 ns | 1.30 ns | 1.00 ns |

The error was inside the 2 ns target but took most of it, and it reaches the phase generator as a shifted CKH edge.

## Cause

A rising IN pulled the latch down directly, while a falling IN had to pass the VDD inverter, whose PMOS has only about 0.5 V of overdrive at ss cold, and then wait for the weak latch PMOS to pull the other side up. The two edges therefore crossed different numbers of slow stages.

## Fix

Both pull-downs are now driven through one VDD inverter each (IN to `inb`, then `inb` to `int`), so both edges cross one inverter, one pull-down and one latch PMOS. The latch PMOS was also shortened from L 1 um to 0.5 um, which halved the remaining error while keeping the pull-down ten times wider. The duty-cycle error is now 0.26 ns at ss_cold and 0.28 ns at ff_hot. As a side effect, IN now loads the driving hd cell with one small inverter instead of a 10 um NMOS.
