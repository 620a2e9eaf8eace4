Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the requirements and
the plan. Each finding below gives the failing case, its severity, the fix, and the run that now
covers it with the figure that run printed. Unless a row says otherwise, figures come from the
schematic netlists, simulated with ``signoff sim signoff/kahlift.toml BENCH --corner CORNER`` at the
corner named (tt is 3.3 V, 27 C; ss_cold is 3.0 V, -40 C, low MIM and poly; ff_hot is 3.6 V,
125 C, high MIM and poly; VIN may be set by the row).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - A 2 to 5 ns dead time between BOTA and BOTB leaves both bottom plates low or both high, so a
       cross-coupled switch conducts backwards and the pump loses 60 to 185 uA at ss_cold, 3.0 V.
     - fatal
     - BOTA and BOTB switch together in antiphase. Break-before-make is only between each driver's
       own pull-up and pull-down, so both plates float together for the 1.2 ns gap.
     - ``regulation`` skew_ns is at most 0.054 ns over every row at the three corners. At ss_cold,
       3.0 V, 300 uA the mean is 4.964 V, efficiency at 3.3 V is 67.4 % and ``startup`` is 12.4 us.
   * - 2
     - A precharge NMOS with its body at VSS reaches only 1.2 to 1.7 V, so start-up is slow and
       the first edge at ss_cold, 3.6 V puts 5.54 V on a PMOS gate.
     - serious
     - A junction diode (pd2nw_11v0, 4600 um\ :sup:`2`) from VIN to VOUT precharges VOUT to about
       VIN minus 0.8 V while reset is held. It was later replaced by an n+ to p-well junction
       (case R1 below).
     - ``startup`` precharge_v is 2.52 V at tt and 2.11 V at ss_cold (VIN 3.0 V, 300 uA).
       gate_startup at VIN 3.6 V is 5.04 V at tt and 5.05 V at ss_cold.
   * - 3
     - Moving the N-switch p-well off VIN to stop the drain junction conducting would put
       3 VIN minus VOUT (5.8 V) from gate to drain on N1 and P1.
     - serious
     - The p-well stays at VIN on purpose, each switch in its own p-well inside a deep n-well at VIN.
     - gate_regulation and gate_startup at VIN 3.6 V. The benches' highest gate voltage is the
       load's own, VOUT on its gate (5.08 V at ff_hot). In the ss_cold and ff_hot runs the rail's own
       devices see at most 4.23 V (vgate_rail_max_v, a figure added after the tt runs), and the
       largest TOPB minus TOPA is 3.53 V (top_swing_max_v, ss_cold, 3.6 V). The peak junction current is not printed.
   * - 4
     - With IBIAS absent or late the comparator reports "below" and the pump runs unregulated to
       6.6 to 7.2 V.
     - serious
     - The comparator reports "above" whenever its bias is missing (see the bias-loss case below).
     - ``startup_bias`` at VIN 3.6 V: vout_max_absent_v 2.82 V (the pump stays masked) and
       vout_max_late_v 5.04 V at tt. At ff_hot the figures are 3.01 V and 5.05 V.
   * - 5
     - With the tap on the preamp's output-side device, the output swing kicks the 182 kOhm tap by
       30 to 75 mV and slows the decision to 300 ns.
     - serious
     - TAPI drives the device on the mirror's diode side and VREF the output side.
     - ``regulation`` burst_packets is 12 at most (ss_cold, 3.0 V, 300 uA) against six budgeted.
       The comparator's block bench gives 88 to 135 ns for a 6 mV step at the three corners.
   * - 6
     - An equal-strength inverter after the preamp switches at 1.8 V while the preamp can only
       reach about 2.0 V, so the trip moves 17 to 150 mV with corner.
     - serious
     - The output stage is a 2 uA current-source PMOS and an NMOS at the mirror diode's current
       density, followed by an inverter.
     - ``trip_static`` trip_mv is 4970.9 mV at tt, 4972.4 mV at ss_cold and 4966.9 mV at ff_hot.
       The project row trip_centre holds it to 4940 to 5000 mV at every corner.
   * - 7
     - With a 4.95 V trip the mean sits 35 mV low at ss_cold, 3.0 V, 300 uA.
     - serious
     - Trip raised to VREF x 29/7 = 4.97 V, 22 units above the tap and 7 below.
     - ``regulation`` vout_mean_v spans 4.967 to 4.993 V at tt, 4.964 to 4.994 V at ss_cold and
       4.970 to 4.992 V at ff_hot over the four supply and load ends.
   * - 8
     - A 100 ns loop latency is out of reach, so bursts hold six to eight packets and ripple reaches
       175 to 215 mV with 1.6 nF.
     - serious
     - C_out 2.0 nF, an 8 uA tail, a 150 ns latency budget.
     - ``regulation`` ripple_mv is at most 98 mV at tt, 118 mV at ss_cold and 124 mV at ff_hot,
       each at VIN 3.6 V, 300 uA. Bursts hold up to 12 packets at ss_cold, 3.0 V, 300 uA, more
       than the six budgeted, but the packets are smallest there and the ripple is 61 mV.
   * - 9
     - In mode 01 the TAP pin's 10 pF on the tap's 182 kOhm gives a 2 us time constant, so a search
       that decides 1 to 2 us after each step ends 45 to 90 mV off.
     - serious
     - The search dwells 20 us after MUX_EN and 10 us a step, ten steps.
     - ``trip_search`` search_error_mv is 0.76 mV at tt, 0.53 mV at ss_cold and 0.64 mV at
       ff_hot.
   * - 10
     - CMP driven from the sampling flip-flop's own net slows it to 90 ns and gives runt clock
       pulses.
     - minor
     - CMP has its own buffer (buf_4, then buf_16 after case F1), so the sample net stays fast.
     - The ctrl block bench at ss_cold shows the sample rising in 0.19 ns while CMP takes 34 ns into
       10 pF, with no runt pulse. The whole-rail benches run the same synthesised cells.
   * - 11
     - The longest runs are the no-load regulation and the trip search, not the start-up.
     - minor
     - Budget rows for both.
     - The load step, 150 us of whole-rail transient, took 259 CPU seconds at tt, over the
       3-minute budget. CI prints the time of the whole sign-off run.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - B1
     - With no bias current at VIN 3.6 V and VOUT precharged to 2.8 V, nothing pulls the
       comparator's output-stage node low, so OUT can sit low and the pump climbs towards 7.2 V.
     - serious
     - A leaker sinks about 0.1 uA from the output-stage node without any bias. Its gate comes from
       a diode fed from VIN through a long stack. The 2 uA pull-up still wins when the bias is there.
     - Project rows bias_loss_vout, gate_bias_loss and junction_bias_loss hold ``startup_bias``
       to 5.5 V at VIN 3.6 V at every corner. At tt VOUT stays at 2.82 V with no bias.

Cases from the review of the rail as built
------------------------------------------

The landed netlists, benches, post scripts and waveforms were read, and some runs were repeated.
Unless a row says otherwise, the figures come from ``signoff run signoff/kahlift.toml`` with the
sense core extracted and every other block as its schematic. The start-up figures come from
``signoff sim signoff/kahlift.toml startup`` on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - The precharge diode (p+ in an n-well on VOUT) is the emitter of the kit's vertical PNP.
       While reset holds VOUT against 300 uA, most of VIN's current goes into the substrate, and
       the diode model shows none of it.
     - serious
     - An n+ to p-well junction (pw2nd_11v0, 4900 um\ :sup:`2`, ``rs_int=0``) in an isolated
       p-well on VIN inside the charge switches' deep n-well on VIN, so the parasitic NPN collects
       into VIN. The deep n-well's junction to the substrate is in the netlist as a kit diode.
     - ``make precharge_pnp`` models the old diode as 398 kit PNPs: 4.72 mA from VIN at tt,
       93.6 % of it into the substrate (3.89 mA and 92.3 % at ss, -40 C; 6.26 mA and 95.2 % at
       ff, 125 C). With the new junction, ``startup`` at ss_cold, VIN 3.0 V, 300 uA gives
       precharge_v 2.37 V (2.11 V before), reset_vin_ma 0.31 mA and startup_us 11.7 us. The
       first-edge gate stress at VIN 3.6 V is at most 5.08 V (gate_startup).
   * - R2
     - The junction figure read drain and source against the body only, so the output switches'
       wells, the deep n-well and every PMOS n-well were never judged against 10.5 V.
     - minor
     - The stress check adds every PMOS n-well and every kit diode (cathode above anode) to
       ``vjunction_max_v``.
     - ``tests/test_stress.py`` has a PMOS well at 10.9 V and a deep n-well diode at 11 V that
       both read above 10.5 V. The worst junction over the rail benches is now 6.11 V
       (test_modes, ff_hot), against 5.08 V before the wells counted.
   * - R3
     - The synthesis script and the netlister read the cell library from a fixed path.
     - minor
     - Both read PDK_ROOT and stop with a message that names the missing file. The synthesis
       script is now Tcl (``scripts/synth_ctrl.tcl``), because a Yosys script cannot read the
       environment.
     - ``tests/test_kit_path.py`` runs both with PDK_ROOT on the made-up kit nokit, and Yosys with
       PDK_ROOT unset. All three stop with a non-zero status. The netlist built from the Tcl
       script is identical to the old one.
   * - R4
     - ``make main`` and ``make check`` needed numpy and pytest, which only CI installed.
     - minor
     - ``make setup`` installs ``requirements.txt`` and every build target depends on it.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - R5
     - The single-branch modes were entered only from reset, while a tester changes TEST with the
       rail running.
     - minor
     - ``test_modes`` walks 00, 10, 11, 00, 01 (VOUT forced to 5.00 V through 10 Ohm by a tester
       relay in the bench) and 00 in one transient at 100 uA.
     - Settled means in modes 10 and 11 are 4.978 and 4.983 V at tt (4.971 and 4.971 V at
       ss_cold, 4.979 and 4.980 V at ff_hot). The largest excursion is 92 mV at ff_hot, on the
       return from 01 to 00. Gate stress is at most 5.09 V and junction stress 6.11 V.
   * - R6
     - The single-branch bench at ss_cold ran over 9 CPU minutes and set CI's critical path.
     - minor
     - One mode walk in place of two runs, a 100 us load step (150 us before), a 30 us start-up
       (45 us before), and a regulation window that starts at 25 us.
     - CPU seconds at ss_cold, one thread alone, with ``/usr/bin/time``: test_modes 543 to 244 and
       load_step 387 to 220. The start-up at both VIN points took 611 CPU seconds before, and
       140 and 117 s of wall time at 30 us in a ``signoff sim`` run sharing 8 cores. The phase
       bench, 35 s a run at 20 ps steps, takes 10 s at 50 ps.
   * - R7
     - Found while extracting: the first drawing of the sense core routed every shared net to a
       spine beyond the 85 um leaker rows, which put 56 fF on STAGE and 70 fF on PRE. The ripple at
       ff_hot, VIN 3.6 V, 300 uA rose to 244 mV against 200 mV.
     - serious
     - The spine runs between the divider and the groups, and STAGE, PRE and DIODE join
       neighbouring groups with short, spaced wires (16, 28 and 34 fF).
     - ``regulation`` ripple is at most 162 mV at tt, 158 mV at ss_cold and 137 mV at ff_hot.
       The trip sigma of the extracted core is 11.8 mV (30 samples, seeds 1 to 30).
   * - R8
     - Once the core is extracted its estimated loads go, and a leaker stack drawn with shared
       diffusion keeps about 0.004 fF on its inner nodes, so the VIN ramp couples them 4 to 6 V
       above VIN.
     - serious
     - Each stack device has its own diffusion, and each stack node a met1 plate of about 1.7 fF.
     - ``stack_ramp`` in ``signoff/sense.toml`` gives 292, 232 and 208 mV at tt, ss_cold and
       ff_hot against 500 mV, and the planted shared-diffusion layout gives up to 6.4 V. In the
       rail, ``startup`` keeps the stack within 0.30 V of VIN.

Cases from the model, the logic's flow and the tests
----------------------------------------------------

These were found while the model, the logic's bench and the flow were built. The first row changes
the control logic's CMP driver, so it is reviewed like a change of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - F1
     - The stock flow's placer removes the CMP buffer, because Yosys's ``keep`` does not reach the
       OpenROAD database, and the resizer then crashes on the sample net with the pin's 10 pF on it
       (RSZ-2008). The kit characterises buf_4 only up to 0.26 pF.
     - serious
     - The CMP driver is sky130_fd_sc_hd__buf_16, kept by ``set_dont_touch`` on the cell and the
       ``cmp`` net after its supply pins are connected (``flow/ctrl/keep.tcl``). The clock gate is
       not marked, because the tree builder must reconnect its clock pin.
     - ``make -s flow_report``: 0 route violations, setup slack 40.06 and 40.11 ns and hold slack
       0.63 and 0.14 ns at the slow and fast corners with a 5 % derate. The cell still breaks its
       Liberty limits, 10 pF against 5 pF and 19.9 ns of slew against 9.75 ns at the slow corner,
       which stays listed in ``signoff/pending`` (cmp_pin_drive). The tester reads CMP 10 us after
       each step, and ``trip_search`` on transistors reads it right at every corner.
   * - F2
     - A model whose comparator latency comes from VOUT steps that all start 60 mV from the trip
       gives a ripple 26 % above the transistors' at VIN 3.0 V, 300 uA, typical.
     - serious
     - The latency is measured from depths of 15, 30 and 60 mV, and the model reads it against the
       depth that VOUT reached before each crossing (note model_latency_depth).
     - ``signoff sim signoff/kahlift.toml model --corner tt``: model ripple 91.1, 136.2 and
       173.6 mV against 80.4, 116.6 and 162.1 mV on transistors at VIN 3.0, 3.3 and 3.6 V, so
       ripple_error_pct is 16.8 % against 20 %.
   * - F3
     - A reset test that starts the clock from x lets Icarus read x to 0 on CLK as a falling edge,
       which hides a missing asynchronous reset in the RTL run.
     - minor
     - The reset bench probes the registers at 0.5 ns, drives CLK low at 1 ns with ABOVE still x,
       and asserts reset at 2 ns (note logic_reset_clock_step).
     - ``make -s logic``: unknown_outputs 0 on the gates and on the RTL. A copy with a synchronous
       reset gave 775 failures and 2 unknown outputs.

Cases from the review of the specification as built
---------------------------------------------------

The built rail, its drawn sense core, the model, the logic and its flow were read again, and the
rail was run at a fourth corner, ff_cold (ff, -40 C, 3.6 V, 1.98 V, low MIM and poly), which the
locked limits now hold. Rows R1 to R11 follow the order of the repairs. Unless a row says otherwise
its figures come from ``signoff sim signoff/kahlift.toml BENCH --corner CORNER`` with the sense
core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Fast switches with the smallest output capacitor give the largest ripple: 191.6 mV at
       ff_cold, 3.6 V, 300 uA, with bursts of 10 packets. ABOVE rose about 180 ns after the tap
       crossed VREF, because the output stage moved its 16 fF node with well under 1 uA.
     - serious
     - The comparator's output stage became a PMOS second stage that compares PRE with DIODE on a
       4 uA tail and drives an NMOS mirror (note comparator_second_stage). A project bench,
       ``switching``, runs the load's gate driver at 250 kHz beside 300 uA at 3.0 and 3.6 V.
     - Latency for a 6 mV step at VOUT (1.45 mV at the tap), rise and fall, 433 and 349 ns
       before, 153 and 167 ns after at tt; 135 and 114 ns at ff_cold. For the budget's case, one
       packet (25 mV at VOUT, 6 mV at the tap), 222 and 188 ns before, 83 and 104 ns after at tt. Ripple at 3.6 V, 300 uA: 127.2 mV at tt,
       123.4 mV at ff_hot and 125.0 mV at ff_cold (6 packets). Trip sigma over 30 samples
       10.42 mV (was 11.80), 9.67 mV over 300 samples (``make trip_sigma_300``). In the CI run on
       354e5c8 the ripple row's worst is 131.4 mV (ff_cold, 3.6 V, 300 uA) over all four
       corners, and ``switching`` gives 163.3 mV there, under 200 mV but past the plan's 150 mV.
   * - R2
     - The precharge junction's card (pw2nd_11v0) steps its sidewall charge in forward bias under
       ngspice 45, so start-up stopped with "Timestep too small" at crossings outside the locked
       corners, and the pump's open-loop bench stopped at ss, -40 C with passives high.
     - serious
     - Precharge through 20 g5v0d10v5 NMOS of 20/0.5 um in the switches' isolated p-well, with
       gate, drain and body on VIN and source on VOUT (note ngspice_sidewall_charge).
     - The pump's open-loop bench reaches its end at all 11 crossings, ss, -40 C with passives
       high included (579 uA of capability at 3.0 V). At ss_cold, 3.0 V, 300 uA the precharge
       level is 2.32 V, VIN carries 0.313 mA while reset is held, and ``startup`` gives 11.9 us.
       The first-edge gate stress at ff_hot, 3.6 V is 5.08 V. The drop at -40 C, 0.64 to 0.68 V,
       is past the plan's 0.6 V and stays listed (crossing_precharge_drop).
   * - R3
     - With TEST1 and TEST0 open the decoder's inputs float, so at sf, -40 C, 3.0 V, 300 uA
       EN_A sat at 0.4 to 0.5 V and VOUT settled at 2.4 V. An open RESET_N is as undefined.
     - serious
     - A 0.42/20 um NMOS with its gate on VDD pulls each of TEST1, TEST0 and RESET_N to VSS
       (``spice/pulldown.spice``), 0.4 to 1.8 uA with the pin high. The current of a RESET_N
       driver held high is counted in the supply current.
     - ``open_pins`` at tt with the pins behind 1 TOhm: normal mode reached (0 decoder errors),
       VOUT 4.981 V at 300 uA, test pins at 0.2 mV, and with RESET_N open too no GCLK pulse and
       VOUT held at 2.71 V. In the CI run on 354e5c8 every corner reaches normal mode with no
       GCLK pulse while RESET_N is open, and the mean output is at least 4.961 V (ss_cold).
   * - R4
     - A note said that a coarse step across a CLK edge raced the sampling flip-flop and passed
       every other pulse, which a race cannot do by itself.
     - serious
     - None in the circuit. Runs with default and bounded clock edges show the race is the
       integrator's, and that an early sample is never read by the clock gate (note
       flop_race_in_transient). The pending row is removed.
     - ``load_step`` at ff_hot on the routed logic: default edges 1 of 37 sample edges at a rising
       CLK edge (428 ps step), bounded edges none (8 ps steps). Both pass 76 pulses, none with the
       sample high, and give error_max_mv 16.58 and 16.53.
   * - R5
     - The rail simulated Yosys's netlist of the logic while the flow re-synthesised it and added
       buffers, a clock tree and hold repair, so the routed paths were never simulated.
     - serious
     - ``make ctrl`` netlists the flow's routed block (``6_final_pg.v``) to the kit's transistors
       for the rail and the gate-level logic benches (note ctrl_routed_netlist). The flow keeps
       dlygate4sd3_1 out, whose PMOS bin ngspice rejects at ss.
     - ``make -s flow_report``: 0 violations, setup slack 41.0 and 40.4 ns and hold slack 0.48 and
       0.13 ns at slow and fast. ``make logic``: 0 failures and 0 unknown outputs on the routed
       gates. ``ctrl_tran`` at ss_cold: CLK to GCLK 1.01 ns, CLK fall to sample 1.32 ns.
   * - R6
     - The comparator offset and the 60-sample core sigma come from DC sweeps of the extracted
       core but were labelled as the model's, and no planted fault moved a figure that the model
       computes.
     - medium
     - Every figure is labelled by its source. A project row, model_mean_output, holds the
       model's mean output at tt, 3.3 V, 300 uA, and the fault divider_miscount_model plants the
       divider miscount against it.
     - ``model_mean`` at tt: 4.980 V. With the fault, 4.812 V, outside 4.90 to 5.10 V.
   * - R7
     - The model's measurement code had no known-answer tests.
     - medium
     - Known-answer tests for the noise integration, resistor share, transfer gain, pad drop,
       output capacitance, efficiency, yield statistics and the trip search's bounds.
     - pytest (``tests/test_model_measures.py``). 18 breakages planted by hand on a copy (factors
       of two, signs, swapped bounds) were each caught.
   * - R8
     - The trip yield was printed from a Gaussian fitted to 60 samples, with an unsourced process
       term.
     - minor
     - The yield bench prints the closed form, its value at the upper 95 % bound of sigma and the
       draws' mean. The process term comes from one kit sigma of each g5v0d10v5 threshold (note
       process_monte_carlo), and the combined sigma is named combined_sigma_mv.
     - ``yield`` at tt on the old comparator: 10.39 mV (bound 12.27 mV), closed form 99.9999 %,
       99.9954 % at the bound.
   * - R9
     - The crossings were run and judged by a 479-line runner of the project's own.
     - medium
     - ``signoff/crossings.toml``, a configuration of kind models with the crossings as corners
       and the block rows, run by ``make crossings`` outside CI.
     - ``doc/crossings.md``, generated by that run.
   * - R10
     - The sense core's rings reached their rails at one corner, its mirror row faced two ways,
       OUT ran beside PBIAS (2.41 fF), and no port had a pin shape.
     - medium
     - Rings contacted along their length, one orientation, OUT and PBIAS routed apart, every
       port at the edge with a pin shape. The leaker fold, the fill blockage and hand-placed wires
       are not done and stay listed (sense_layout_rework).
     - ``signoff run signoff/sense.toml``: SIGNOFF PASS, 20221 um^2. OUT to PBIAS 0.94 fF, OUT to
       TAIL 0.07 fF. Trip sigma of the core alone 10.44 mV over 30 samples.
   * - R11
     - The plan put the tester's 10 pF on CMP, twice the load up to which the kit characterises
       its strongest buffer.
     - minor
     - CMP carries 1 pF (route and output-cell input) and is driven by buf_8.
     - ``make -s flow_report``: CMP slew 3.30 ns against 16.21 ns and 1.00 pF against 5.00 pF at
       the slow corner. The pending row cmp_pin_drive is removed.

Cases from the review of the repairs
------------------------------------

The landed repairs were reviewed again, with CI on a clean clone of commit 46492f6 (about 22,000
CPU seconds in all). Unless a row says otherwise, its runs are ``signoff sim signoff/kahlift.toml
BENCH --corner CORNER`` on the commits of this section, with the sense core extracted and the other
blocks as schematics. The CI figures are those of the closing CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - C1
     - CI used about 22,000 CPU seconds, about three hours on a 2-core host, past CI's 120
       minutes, and every drawn block will add parasitics to each of its 61 rail transients.
     - serious
     - Regulation, switching, load-step and test-mode runs start settled (note ci_cpu_budget) and
       keep only their windows; the bias-absent run became the first 30 us of the late-bias run;
       the static trips take a coarse and a fine sweep; every rail run uses KLU; the bench load's
       20 switch fingers are one kit device with m=20. No row is dropped and no locked point is
       skipped.
     - CI on a clean clone of ad7d40d: 1740 s on 8 cores and 11,827 CPU seconds, both
       configurations SIGNOFF PASS (note ci_cpu_budget gives each bench before and after); on
       43da2c3, 1673 s and 11,182 CPU seconds. The first attempt (341924f) took 1844 s and
       12,559 CPU seconds.
   * - C2
     - The ripple row's 20 us window at ff_cold, 3.6 V, 300 uA may hold no burst that runs one
       pulse longer; other windows reached 155 to 163 mV.
     - medium
     - The model runs at least 1000 skip cycles with each crossing's phase drawn over the clock
       period (note model_ripple_spread); the project row model_ripple_worst holds its worst under
       200 mV at tt and ff_cold.
     - CI on ad7d40d: worst 137.5 mV at tt (model bench) and 137.8 mV at ff_cold
       (``model_spread``), over 1316 and 1309 skip cycles. The model never runs a four-pulse
       burst, so the row bounds the model and not the transistors; listed as
       model_ripple_long_burst.
   * - C3
     - One sampling edge in 37 could change the flip-flop's output at a rising CLK edge, through
       the integrator, and a figure could come from such a run.
     - medium
     - Every rail bench's post script, the model's rail runs and the trip search reject a run
       whose sample changes anywhere but from 2 ns before to 25 ns after a falling edge, or in
       reset. The shared tester clock carries points along each rising edge and 2 ns before it,
       which stopped the races that the rule found (note flop_race_in_transient).
     - Known-answer tests in ``tests/test_post.py``. Before the clock points, the rule rejected
       regulation at tt (3.0 and 3.3 V, 300 uA), test_modes at ff_hot and the model bench's rail
       run at 3.3 V; with them none of those runs raced, and no run of the CI on ad7d40d was
       rejected.
   * - C4
     - An open pin rode up with VDD during the supply ramp, and the bench could not see it.
     - minor
     - The open pins carry 1.5 pF of pad, the tester's clock runs from t = 0 and GCLK pulses are
       counted from t = 0.
     - CI on ad7d40d, ``open_pins`` at the four corners: 0 GCLK pulses with RESET_N open, every
       open pin at most 0.16 mV after release. The pull-down needed no change.
   * - C5
     - The trip search's static sweep needed gmin stepping at 794 of 1500 points at ff_cold.
     - minor
     - The node is TAIL, and the cause is the simulator: in HSPICE compatibility ngspice starts
       each sweep point cold (note static_trip_sweeps). A coarse and a fine sweep find the same
       trip.
     - ``trip_search`` at ff_cold: 4966.10 mV before and after, 108 gmin steppings instead of
       794, 523 CPU seconds instead of 778.
   * - C6
     - The documents gave the latency "for a 6 mV step at the tap", which is 6 mV at VOUT; the
       crossings table held the old comparator; the reset driver's test could not see its term.
     - minor
     - Steps labelled at VOUT and at the tap; ``make crossings`` rerun with the rail's start-up
       and regulation rows added; a known-answer test with 100 uA from the reset driver.
     - ``make crossings`` on f94beee (``doc/crossings.md``): every block row met at every
       crossing, start-up met in all 22 runs (at most 10.30 us, gate at most 5.05 V), and 42 of
       44 regulation runs met; the two at sf_cold, 300 uA were rejected by the flip-flop rule
       and are listed (note crossing_sf_cold_sample). The precharge level's row is gone.
   * - C7
     - Stacking cap_mim_m3_2 over cap_mim_m3_1 would halve the output capacitor's area, but the
       specification names cap_mim_m3_1.
     - serious (plan)
     - Not stacked.
     - none
   * - C8
     - The kit's ``mf`` on a MIM enters only its mismatch term, so merged plates would simulate a
       fiftieth of the capacitance.
     - serious (plan)
     - Every plate stays its own device. Only the bench load's switch is merged, as one kit
       MOSFET with m=20.
     - 110.4486 mA at Vgs 5 V, Vds 0.1 V, tt, for m=20 and for 20 separate fingers alike (a DC
       run of the device alone).
   * - C9
     - A settled start turns the easy start from 0 V into a full-supply operating point, which
       can fail silently and leave latches unset.
     - serious (plan)
     - A settled run starts with reset held and VOUT 40 mV under the trip; its post script
       rejects it unless the log shows a clean operating point and every ``.ic`` node began within
       5 mV of its setting. Start-up, bias, open-pin and sequencing runs ramp their supplies.
     - Known-answer tests in ``tests/test_post.py``; every settled run of the CI on ad7d40d
       passed the check.
   * - C10
     - The output capacitor sits past the 5.0 V to which the kit states its MIM model valid, and
       nothing reported it.
     - medium
     - Every rail run prints each group of MIM plates' highest voltage against 5.0 V, and
       vcap_max_v.
     - CI on ad7d40d: the output capacitor reaches 5.093 V (test_modes, ff_hot), 93 mV past
       5.0 V.
   * - C11
     - With VDD 10 us behind VIN, a phase-generator stack node rang to -2.72 V under the plain
       trapezoidal rule, a 6.47 V gate stress, because only the test-mode bench damped it.
     - serious
     - One integration setting (``benches/include/integration.spice``: xmu=0.3 and KLU) for every
       rail bench and the trip search, and a ``sequencing`` bench: VDD 3 us after VIN with a
       second reset while regulating, and VIN 3 us after VDD. The damped rule reads the
       efficiency about 3 points low (note integration_setting), which stays listed.
     - CI on ad7d40d, ``sequencing``: start-up 10.30 us at ss_cold and 4.30 us at ff_cold (2.10
       and 0.60 us after the second reset), highest gate voltage 4.99 V and 5.05 V.
       ``regulation`` at tt, 3.3 V, 300 uA: efficiency 65.08 % damped against 68.36 % plain.
   * - C12
     - ``make main`` ran for 394 s and printed nothing for its last 313 s, then gave no picture.
     - minor
     - It says what it runs and about how long, and ends with a plot of VOUT and both bottom
       plates through the load step under ``build/main``.
     - ``make main`` on this commit.
   * - C13
     - The datasheet said the single-branch modes regulate, but at ss_cold, VIN 3.0 V, 300 uA one
       branch cannot hold the rail.
     - minor
     - The datasheet's Modes section limits them to light load, entered from mode 00.
     - None; documents only.
   * - C14
     - The pump's outer VSS ring lay 0.125 um inside the thick-oxide marker, short of the kit's
       0.18 um (hvdifftap.22, reported as pump:drc:pump/diff/tap.22), which the deck that drc runs
       does not check.
     - minor
     - The ring stands 0.2 um inside the block's edge, where the marker ends; a pytest test
       checks the rule on the four drawn blocks.
     - The test finds the three edges on the earlier layout and none now; ``signoff run
       signoff/pump.toml --only drawn`` passes drc and lvs; ``pump_load`` at ss_cold gives
       5.0725 V (5.072 V before).
