# Kahlift

Kahlift is a regulated 5.0 V gate-drive rail for SKY130. It doubles a 3.0 to 3.6 V supply (VIN)
with on-chip MIM capacitors in a symmetric cross-coupled two-branch charge pump, and holds the
output (VOUT) at 5.00 V within 100 mV for loads up to 300 uA. A res_high_po divider and a
PMOS-input comparator compare the rail with a 1.2 V reference, and a flip-flop on the 1.8 V logic
supply masks whole clock cycles while the rail is above the trip (pulse skip). A production test
mode brings the divider tap to a pin so that a tester can search the trip with the rail forced.

```
 CLK ─┬─► ctrl (VDD) ──GCLK──► level_up ──► phase_gen (VIN) ──BOTA/BOTB──► pump ──► VOUT
      │    ▲   │ EN_A EN_B MUX_EN ─► level_up ─┘                               │
      │    │   └─► CMP pin                                                    divider
      │  level_down ◄── comparator (VIN) ◄── TAPI ◄────────────────────────────┘
      │                    ▲ VREF, IBIAS          └──► test_mux ──► TAP pin
```

The bottom plates of the two branches switch together in antiphase, with break-before-make only
inside each driver, so no cross-coupled switch conducts backwards. Each output PMOS has a
two-transistor body selector, and a junction diode precharges VOUT to about VIN minus 0.8 V while
reset is held. The trip is VREF x 29/7 = 4.97 V.

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), simulated in
ngspice with the kit's models, the synthesised control logic as sky130_fd_sc_hd transistors, and
the bench load: a 5 V inverter driving a 2000/0.5 um NMOS plus a cascoded NMOS current sink.
Each figure names its bench; the runs are `signoff sim signoff/kahlift.toml BENCH --corner C`.
The corners are tt (3.3 V, 1.8 V, 27 C), ss_cold (3.0 V, 1.62 V, -40 C, low MIM and poly) and
ff_hot (3.6 V, 1.98 V, 125 C, high MIM and poly).

| Specification row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Load-step error, 10 to 300 uA and back | 100 mV | 25.3 mV | 35.5 mV | 17.0 mV | load_step |
| Mean output, VIN 3.0 to 3.6 V, 10 to 300 uA | 4.90 to 5.10 V | 4.967 to 4.993 V | 4.964 to 4.994 V | 4.970 to 4.992 V | regulation |
| Ripple, same conditions | 200 mV | 98 mV | 118 mV | 124 mV | regulation |
| Efficiency, 300 uA, VIN 3.3 V | 45 % (60 % stretch) | 67.8 % | 67.4 % | 67.5 % | regulation |
| No-load current, VIN 3.3 V | 60 uA | 23.9 uA | | | regulation |
| Start-up to the window, 300 uA | 20 us | 6.0 us | 12.4 us | 3.5 us | startup |
| Trip search against static trip | 20 mV | 0.76 mV | 0.53 mV | 0.64 mV | trip_search |
| Trip sigma, 30 mismatch samples | 12 mV | 8.88 mV | 8.81 mV | 9.03 mV | trip_static |
| Mean output in modes 10 and 11, 100 uA | none | 4.975, 4.979 V | 4.971, 4.971 V | 4.979, 4.980 V | test_modes |
| Highest gate voltage, any bench | 5.5 V | 5.04 V | 5.06 V | 5.08 V | all rail benches |
| Highest junction voltage, any bench | 10.5 V | 5.04 V | 5.06 V | 5.08 V | all rail benches |

The trip sigma is the schematic's. The specification holds it on the extracted core, which is
not drawn yet, so that row stays open. The stretch row for trip yield needs the model, which is
not built yet either. `signoff/pending` lists every open item with its reason.

## Using it

You need `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is
signed off; while items stay open the last line is SIGNOFF OPEN. You also need ngspice 45, Yosys
with read_slang, Icarus Verilog, Python 3 with numpy and pytest, and the sky130A kit under
`$PDK_ROOT`.

Run the main job, the whole rail at typical from start-up through the load step:

    make main

Run the tests, then the whole sign-off:

    make check

`make check` runs pytest on the measurement code and then `signoff run signoff/kahlift.toml`.
A whole sign-off run took 23 minutes on 8 cores in CI.

## Ports

| Port | Direction | Range | Bench source |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | source with 0.5 Ohm |
| VDD | supply | 1.62 to 1.98 V | source with 0.5 Ohm |
| VSS | ground | 0 V | |
| VOUT | output, forced in test | 5.00 V | load; in mode 01 a forcing source with 10 Ohm |
| CLK | input | 10 MHz, 0 to VDD | 1 ns edges through 50 Ohm, 2 pF pin |
| VREF | input | 1.2 V | source through 1 kOhm, 2 pF pin |
| IBIAS | input | 2 uA into the pin | current source with 10 MOhm and 2 pF |
| RESET_N | input | 0 to VDD | 1 ns edges through 50 Ohm |
| TEST1, TEST0 | input | 0 to VDD | static through 1 kOhm |
| TAP | analog output | about 1.2 V | 1 GOhm and 10 pF |
| CMP | output | 0 to VDD | 10 pF |

## Modes

| TEST | Mode | Pump | TAP pin |
|---|---|---|---|
| 00 | normal | both branches, pulse skip | off |
| 01 | trip test | clock masked, VOUT forced through its pad | on |
| 10 | branch A alone | bottom plate B floats | off |
| 11 | branch B alone | bottom plate A floats | off |

RESET_N low masks the clock and clears CMP. CMP is the comparator decision sampled on the falling
clock edge, so in mode 01 the tester watches CMP while it steps the forced VOUT.

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, and the top `kahlift.spice` |
| `rtl/` | the control logic in SystemVerilog |
| `scripts/` | synthesis script and the netlister that writes `build/ctrl/ctrl.spice` |
| `benches/` | the sign-off benches; `benches/blocks/` holds the block benches used while sizing |
| `kahlift/` | measurement code (post scripts, stress check, trip search) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the logic testbench and the planted faults |
| `doc/` | the design review and notes on design failures met on the way |

The built netlist of the control logic is not committed. `make ctrl` writes it from `rtl/ctrl.sv`
with Yosys onto sky130_fd_sc_hd, and `make bench` writes the list of nodes that the stress check
reads.
