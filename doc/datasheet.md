# Kahlift datasheet

Kahlift is a regulated 5.0 V gate-drive rail for SKY130. It doubles a 3.0 to 3.6 V supply with
on-chip MIM capacitors and holds its output at 5.00 V within 100 mV for loads up to 300 uA, so that
the 5 V output switches of a driver get their full gate overdrive. The pump is a symmetric
cross-coupled two-branch doubler that feeds the output capacitor in both clock phases. A
res_high_po divider and a PMOS-input comparator compare the rail with a 1.2 V reference, and a
flip-flop on the 1.8 V logic supply masks whole clock cycles while the rail is above its trip
(pulse skip). A production test mode brings the divider tap to a pin, so that a tester can find the
trip with the rail forced.

```
 CLK ─┬─► ctrl (VDD) ──GCLK──► level_up ──► phase_gen (VIN) ──BOTA/BOTB──► pump ──► VOUT
      │    ▲   │ EN_A EN_B MUX_EN ─► level_up ─┘                               │
      │    │   └─► CMP pin                                                    divider
      │  level_down ◄── comparator (VIN) ◄── TAPI ◄────────────────────────────┘
      │                    ▲ VREF, IBIAS          └──► test_mux ──► TAP pin
```

Every device is a sky130_fd_pr g5v0d10v5 transistor, every capacitor cap_mim_m3_1 and every
resistor res_high_po. The control logic is sky130_fd_sc_hd. Four blocks are drawn and extracted:
the sense core (the divider and the comparator), the pump, the output capacitor and the phase
generator. The level shifters, the test mux and the pin pull-downs are characterised as schematics
with estimated wire loads between the blocks.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | pump, drivers, comparator; see decoupling below |
| VDD | supply | 1.62 to 1.98 V | control logic and the shifters' inputs |
| VSS | ground | 0 V | |
| VOUT | output | 5.00 V, up to 300 uA | gate-drive rail; forced by the tester in mode 01 |
| CLK | input | 10 MHz, 0 to VDD | pump clock, 50 % duty |
| VREF | input | 1.2 V | reference; the pin draws no DC current |
| IBIAS | input | 2 uA into the pin | comparator bias |
| RESET_N | input | 0 to VDD | low masks the clock and clears CMP; pulled down inside, so open holds reset |
| TEST1, TEST0 | input | 0 to VDD | test mode, see below; pulled down inside, so open means normal operation |
| TAP | analog output | about 1.2 V | divider tap, connected in mode 01 only |
| CMP | output | 0 to VDD, 1 pF | comparator decision, sampled on the falling CLK edge; reaches the tester through the chip's output cell |

## Modes

| TEST1 TEST0 | Mode | Pump | TAP pin |
|---|---|---|---|
| 00 | normal | both branches, pulse skip | off |
| 01 | trip test | clock masked, VOUT forced through its pad | on |
| 10 | branch A alone | bottom plate B floats | off |
| 11 | branch B alone | bottom plate A floats | off |

While RESET_N is low, the clock is masked and VOUT precharges through an NMOS in the charge
switches' p-well (gate, drain and body on VIN, source on VOUT) to about VIN less 0.4 to 0.7 V at
300 uA, hot to cold. Above VIN the device is off. After release the pump runs every cycle until
the rail reaches its trip.

In the single-branch modes the pump has half its strength, so the rail regulates at light
load. At 300 uA with VIN 3.0 V at ss_cold one branch fails to hold the rail. Entered while the
rail regulates, VOUT falls below the 5.00 V +-100 mV window and stays there. Set before reset
release, VOUT stays near its precharge level. Enter a single-branch mode from mode 00 with the
rail regulating, at light load; the `test_modes` bench walks the modes at 100 uA in this way.

### Open pins

| Pin | Open-circuit state | Result |
|---|---|---|
| TEST1, TEST0 | pulled to VSS by 0.4 to 1.8 uA (a 0.42/20 um NMOS on VDD) | normal operation (mode 00), also while the supplies ramp |
| RESET_N | pulled to VSS the same way | reset held: clock masked, VOUT at its precharge level |
| VREF, IBIAS | no pull | with IBIAS absent the comparator reads above, so the pump stays masked |

Driven high, each pull-down draws at most 1.8 uA, so a 1 kOhm driver loses under 2 mV. The
current from a RESET_N driver held high is counted in the no-load current. The open-pin bench
leaves the three pins behind 1 TOhm with 1.5 pF of pad each and runs the tester's clock from
t = 0, through the supply ramp: no GCLK pulse appeared at any corner, and every open pin stayed
under 0.2 mV after reset release.

### With one supply absent

Levels 1 us before the later supply starts to ramp, at 300 uA, with RESET_N driven low, from the
`sequencing` bench of the CI run on ad7d40d (ss_cold and ff_cold), on the schematic power stage:

| Node | VIN up, VDD absent | VDD up, VIN absent |
|---|---|---|
| VOUT | precharged, 2.31 V (ss_cold, VIN 3.0 V) to 2.96 V (ff_cold, VIN 3.6 V) | 0 V |
| BOTA | at VIN (3.00 V, 3.60 V) | 0 V |
| BOTB | 0 V | 0 V |
| CMP | 0 V | 0 V |
| TAP | 0.28 to 0.36 V behind the tester's 1 GOhm: the test mux's shifter has no defined state without VDD, so the mux can conduct | 0 V |

Either order is safe: after both supplies are up and reset is released, the rail starts in
10.4 us (ss_cold) and 4.2 us (ff_cold) on the drawn power stage (bdb614d), as it does from a common ramp, and after a 2 us reset while
regulating it is back in the window in 2.1 and 0.6 us. No gate saw more than 5.05 V through
either sequence. Hold RESET_N low until both supplies are up, as in the application circuit.

## Electrical characteristics

Conditions are VIN 3.0 to 3.6 V, VDD 1.62 to 1.98 V and loads of 10 to 300 uA, unless a row says
otherwise. Minimum and maximum are taken over the four corners tt (3.3 V, 1.8 V, 27 C), ss_cold
(3.0 V, 1.62 V, -40 C, low MIM and poly), ff_hot (3.6 V, 1.98 V, 125 C, high MIM and poly) and
ff_cold (3.6 V, 1.98 V, -40 C, low MIM and poly) and over every supply and load point that the row
names; typical is tt. "Rail" means the whole rail on transistors in ngspice, with the sense core,
the pump, the output capacitor and the phase generator extracted (capacitance only; the pump's
fingers merged into devices with m and the phase generator's couplings on ground), the control
logic as its routed netlist and the shifters, the test mux and the pull-downs as schematics, from
one `.ci/run` on a clean clone of commit 2fa9ff7 (`signoff run signoff/kahlift.toml`); the bench is
named after the slash. "Model" means the loop model in `kahlift/model.py`, fed by its block
simulations in the same run. Two rail runs of that CI gave no figure, because the flip-flop
check rejected them (listed in `signoff/pending`): regulation at ss_cold, 3.3 V, 300 uA and the
trip search at ff_hot. The rows below leave them out.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Mean output | after settling | 4.961 | 4.966 to 4.992 | 4.992 | V | rail / regulation |
| Ripple, peak to peak | after settling, 20 us window | 46.5 | 46.8 to 124.4 | 133.4 | mV | rail / regulation |
| Ripple, worst over 1300 skip cycles | VIN 3.6 V, 300 uA | | 138.0 | 138.0 | mV | model / model, model_spread |
| Ripple, gate driver switching at 250 kHz | 300 uA | 65.8 | 65.8 to 128.0 | 128.0 | mV | rail / switching |
| Load-step error | 10 uA, step to 300 uA and back | 20.2 | 22.7 | 37.1 | mV | rail / load_step |
| Start-up to within 5.00 V +-100 mV | 300 uA, from reset release | 3.3 | 5.6 | 10.3 | us | rail / startup |
| Start-up, either supply order or a second reset | 300 uA, ss_cold and ff_cold | | | 10.4 | us | rail / sequencing |
| Efficiency | 300 uA, VIN 3.3 V, from VIN and VDD, tt, ff_hot and ff_cold | 63.4 | 64.1 | 64.5 | % | rail / regulation |
| Efficiency, plain trapezoidal rule | 300 uA, VIN 3.3 V, schematic power stage | | 68.4 | | % | rail / regulation, one run (note integration_setting) |
| No-load current | VIN 3.3 V, VIN, VDD and RESET_N together | | 26.2 | | uA | rail / regulation |
| Static trip | nominal devices, mux off | 4966.1 | 4969.6 | 4971.1 | mV | rail / trip_static |
| Trip sigma, untrimmed | 30 mismatch samples (seeds 1 to 30) | | 9.55 | | mV | rail / trip_static |
| Trip sigma, untrimmed | 300 samples, the earlier sense layout alone, one run outside CI | | 9.67 | | mV | sense core / make trip_sigma_300 |
| Comparator offset, systematic | nominal devices, DC sweeps of the extracted core | | -1.84 | | mV | rail / yield |
| Trip yield within nominal +-50 mV | 10^6 draws | | 99.99 | | % | model / yield |
| Trip search against static trip | mode 01, tester sequence below, tt, ss_cold and ff_cold | 0.56 | 0.79 | 0.79 | mV | rail / trip_search |
| Mean output, open TEST pins | 300 uA | 4.963 | 4.975 | 4.979 | V | rail / open_pins |
| VOUT with IBIAS missing or late | VIN 3.6 V | 5.02 | 5.05 | 5.05 | V | rail / startup_bias |

Every rail run integrates with the damped trapezoidal rule, which keeps bare stack nodes from
ringing. It reads the efficiency about 3 points low: with steps seven times tighter the damped
figure at typical rose from 65.1 to 66.3 % while the plain rule's stayed at 68.4 to 68.7 % (on the
schematic power stage), so the row above is a lower bound.

The transistors' ripple comes from 20 us windows. A burst that starts just after a sampling edge
runs one clock pulse longer, and other windows of the ff_cold corner reached 155 to 163 mV in
earlier runs on the schematic power stage. The model's worst over many skip cycles stays at
138.0 mV because the model never runs that longer burst, so for design margin take the
transistors' 163 mV.

The comparator noise is an estimate from ngspice's `.noise` at the trip, because ngspice has no
periodic noise analysis and its devices are silent in transient. It is the PRE node's output noise
from 1 kHz to 10 GHz, referred to VOUT by the preamp's static gain. The divider's poly resistors
make 44 % of it. The trip yield extends a Gaussian fitted to 60 samples of the extracted core, so
its tail is an extrapolation.

The model's ripple at 300 uA, typical, misses the specification's 20 % against the transistors:
32.2 % at VIN 3.3 V (model bench in the same run). The rail locks into three-pulse bursts there,
while the model slips into a four-pulse burst every fifth skip cycle, so for the ripple take the
transistors' figures above.

## Absolute maximum ratings

The ratings are the edges of the range that was simulated, not a characterised breakdown. No
bench drove VIN above 3.6 V, VDD above 1.98 V or the temperature beyond -40 to 125 C.

| Quantity | Rating | Worst seen in any bench |
|---|---|---|
| VIN | 3.6 V | |
| VDD | 1.98 V | |
| Gate to any terminal, every g5v0d10v5 device | 5.5 V | 5.09 V (test_modes, ff_hot) |
| Junction, including wells and deep n-well to substrate | 10.5 V | 5.94 V (test_modes, ff_hot) |
| Output capacitor (cap_mim_m3_1, VOUT to VSS) | 5.0 V, the kit's model range | 5.092 V (test_modes, ff_hot) |
| VOUT forced in mode 01 | 4.87 to 5.07 V as searched | |

## Supply current and decoupling

The pump draws VIN current in spikes at each bottom-plate edge. With the bench's 0.5 Ohm source,
the highest VIN current is 38.7 mA at VIN 3.6 V and 17.6 mA at 3.0 V (typical, 300 uA, the
rail runs of the model bench), and VIN dips by 19 mV. Each passed clock pulse draws 244 pC from VIN at 3.6 V and
4.86 V output (pump bench of the model), about 122 pC at each plate edge. To hold the dip at each
edge below 50 mV you need at least 2.5 nF of decoupling on VIN close to the pump, or a supply whose
impedance stays below 0.5 Ohm up to about 1 GHz. VDD carries at most 2.3 mA in spikes at the clock
edges.

## Area

| Block | Content | Size | Area |
|---|---|---|---|
| sense | divider, comparator, bias and leaker | 151.4 x 122.0 um | 18,479 um^2 |
| pump | switches, body selectors, precharge device and 2 x 25 pF of flying plates (10 plates of 50 um) | 316.3 x 130.4 um | 41,251 um^2 |
| cout | 2.0 nF output capacitor (100 plates of 100 um) | 1016.1 x 1016.1 um | 1,032,378 um^2 |
| phase_gen | clock buffer, non-overlap core and the two plate drivers | 45.1 x 152.4 um | 6,875 um^2 |
| Sum of the drawn blocks | | | 1,098,983 um^2 |

The level shifters, the test mux, the pull-downs and the control logic are not drawn yet. The
control logic through the stock flow holds 37 cells (16 of them taps) in a 60 x 60 um block with
a cell area of 287 um^2.

![Drawn power stage: phase generator, pump and output capacitor](img/power_stage_layout.png)

![Drawn sense core](img/sense_layout.png)

## Production test: the trip search

The tester finds the trip with the rail forced and the pump masked. It reads CMP high (above VDD/2)
as "VOUT is above the trip".

1. Hold RESET_N low and set TEST1 TEST0 to 01. MUX_EN rises at once and the clock stays masked.
2. Force VOUT through the pad with a source of at most 10 Ohm, at 4.97 V (the middle of the
   search range 4.87 to 5.07 V).
3. Release RESET_N 1 us after the mode is set, and wait 20 us. The tap's 180 kOhm and the TAP
   pin's 10 pF need this to settle to within 1 mV.
4. Read CMP. If it is high, the trip lies below the forced level, so the level becomes the upper
   bound; otherwise it becomes the lower bound. Force the middle of the new bounds.
5. Wait 10 us and repeat from step 4, ten steps in all.
6. The trip is the middle of the last bounds, to 0.2 mV (0.2 V over 2^10).

`kahlift/trip_search.py` runs this sequence on the whole rail. It ends within 0.79 mV of the
static trip at every corner (table above).

## Application circuit

Connect VIN to the 3.0 to 3.6 V supply with the decoupling above, VDD to the logic supply, and
VSS to the common ground. Drive CLK with the 10 MHz logic clock, VREF with the 1.2 V reference and
IBIAS with a 2 uA sink into the pin. Tie TEST1 and TEST0 low in the application and leave TAP
unconnected. Hold RESET_N low until both supplies and the bias are up, then release it. VOUT feeds
the gate drivers of the 5 V output switches. The characterisation load is a 5 V inverter driving a
2000/0.5 um NMOS gate, plus a current sink of 10 to 300 uA. The 2.0 nF output capacitor is on chip,
so VOUT needs no external capacitor. If IBIAS is missing, the comparator reads "above" and the pump
stays masked, so VOUT stays near its precharge level and never runs away.

## Plots

The plots are generated by `make plots`, which runs the benches `model`, `yield`, `startup`,
`load_step` and `regulation` at typical with `signoff sim` and draws from their waveforms and
figures. Each PNG names its run in its Description text. They were last drawn on 9a4ac64, before
the power stage was drawn, so they show the rail with the pump, the output capacitor and the phase
generator as schematics.

![Start-up](img/startup.png)

![Load step](img/load_step.png)

![Ripple and efficiency against load](img/ripple_efficiency.png)

The ripple and efficiency curves between the measured points come from the model, swept over the
load at each supply. The model's ripple is steppy, because a burst holds a whole number of pulses.

![Trip histogram](img/trip_histogram.png)

## Control logic

The logic synchronises ABOVE on the falling CLK edge, gates CLK with the kit's integrated clock
gate while the sample is low, decodes the test mode and drives CMP from the sample through
sky130_fd_sc_hd__buf_8. CMP carries 1 pF (the route and the chip's output cell), and the tester
reads it behind that output cell. A self-checking bench closes the loop around a behavioural rail
in SystemVerilog and checks every mode, every change of mode with the rail running and reset in
every phase of the clock, with no failure, and the reset test leaves no output unknown on the RTL
or on the routed gates. Through the stock OpenROAD flow with a 5 % derate it routes with no
violation, with 40.63 ns of setup and 0.585 ns of hold slack at the slow corner and 40.42 ns and
0.106 ns at the fast corner. The routed block (138 transistors) is the netlist that the rail
simulates.
