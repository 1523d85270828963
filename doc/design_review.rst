Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who worked from the
specification and the plan alone. Their findings R1 to R8 came from hand calculation, and R9 to
R11 from a second reading of the plan. R12 to R18 came from a review of the first landing, and R19
to R28 from a review of the second (the drawn array, the model, the controller's flow and the
datasheet), each hunting one kind of fault in scratch decks, model runs and extractions. The last
row is a figure of this design within 20 % of its limit. Unless a row names another, its figures
come from run C of the README's results. Each row gives the failing case as found, its severity,
what this design does about it, and the test or run that covers it. Where the covering part is not
built yet, the row says so and the part stands in the open items of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in this design
     - covered by
   * - R1
     - A bank of eight 1.0/0.5 um followers has a flicker coefficient of about 7.2e-11 V2/Hz at
       its source, so the independent column and replica banks alone give 20 uV rms, or 0.17 C,
       against the 0.15 C resolution limit.
     - serious
     - Column followers are 2.0/1.0 um and replica followers 4.0/2.0 um (the same W/L with four
       times the area). Unit sink mirrors are 4/20 um.
     - The frontend bench prints the COL, REP and COL-REP noise densities at 1, 10 and 100 Hz from
       .noise, labelled estimates. The model bench sizes the model's 1/f generators from .noise of
       the front end and of the OTA at each corner and prints each source's share: 0.0989 to
       0.1135 C rms in all (row resolution), the front end 0.055 to 0.069 C and the OTA 0.019 to
       0.029 C. The replica's followers are 4/4 um now (R19 and failure note 'Replica level too
       high for the count error's margin'). The planted fault with the OTA's input pair at a
       hundredth of its area reads 0.161 to 0.210 C and fails the row.
   * - R2
     - With 160 counted cycles a count is 1.875 mV. Switched-capacitor loading (up to 1.8 counts),
       quantization (1 count) and one uncompensated switch's injection (2.4 counts) together pass
       the +-4 count limit at fast_cold and slow_hot.
     - serious
     - Bottom-plate switching with complementary switches. The chain bench predicts each phase's
       count from the DC levels, as the specification states, and prints beside it the prediction
       from the levels seen during the run; `make chain_checks` reads the modulator offset from a
       slot with the input plate on REP in both phases.
     - chain bench, count_error_typ and count_error at every corner. The first whole run at
       typ counted 6 short in phase 1, a modulator offset of about -10 mV (failure note
       'Modulator offset of about -10 mV in the chain'). The counts lie within -0.62 to +1.59 of
       the prediction, the larger in phase 2 at slow_hot, where the switched input capacitor's
       load is the larger; the offset slot reads +0.38 to +2.57 mV at the locked corners
       (run F), an inexact reading with the new OTA's 3.6 pF on the virtual ground, and it
       stays open (modulator_offset). The real-number model carries the load from each line's source
       resistance and the OTA's offset from block simulations, and counts within one of the
       transistors (row model_agreement).
   * - R3
     - A trim at 0 and 65 C multiplies an independent error by 1.68 at -20 and 85 C and turns
       +-0.3 C of curvature into 0.37 C, so the plan's linear sum reached 1.79 C.
     - serious
     - Every share is stated after the trim at -20 and 85 C and the random shares add by
       root-sum-square, for 1.35 C in all.
     - scripts/budget.py and its tests (the 1.675 lever and the 0.37 C curvature share); the trim
       bench applies the same trim to simulated codes.
   * - R4
     - In phi1 and during int_reset the OTA sees a feedback factor of 0.8 to 1 instead of 0.5, so
       an OTA with 60 degrees in phi2 has 25 to 40 degrees there.
     - serious
     - The OTA is sized against the reset case.
     - ota bench: loop gain in phi2, phi1 and reset at every corner, the least margin is the
       figure: 75.1 deg (fast_cold, reset). The planted fault with the OTA's pmos cascodes at
       5 um reads 36.3 to 50.9 deg and fails the row.
   * - R5
     - Trim from single conversions carries 0.13 C rms of noise into each trim point, 0.52 C at
       3 sigma at -20 C.
     - moderate
     - The trim averages 16 conversions at each trim point.
     - The DC trim bench has no noise. `make trim_noise` trims the model from single and from
       16-averaged conversions over 200 seeds at -20, 30 and 85 C (run G of the datasheet).
   * - R6
     - With gap_cycles = 0 int_reset never asserts, and each phase starts from the last one's
       residue.
     - moderate
     - The controller holds int_reset for max(gap_cycles, 1) cycles at the start of each phase.
     - logic bench, case 2: gap_cycles = 0 with the model's integrator started at its rail. The
       testbench checks that int_reset is high in the one-cycle gap at the start of each phase.
       The real-number model's test starts the integrator at either rail with gap_cycles = 0 and
       counts as from the reset level.
   * - R7
     - slot_cycles = 4095 gives 20,475 counts a phase, which overflows 14 bits.
     - moderate
     - ones1 and ones2 are 15 bits and code is 16 bits.
     - logic bench, case 3: slot_cycles = 4095 with the bit held at 1 gives ones1 = ones2 =
       20475 and code 0.
   * - R8
     - 480 cycles are 234.4 us, which leaves no time for the bias to start, and a power average
       over a whole conversion would need 32,640 transistor cycles.
     - moderate
     - The chain bench starts from the operating point. The power bench runs short transients in
       the I, 4I and gap states and weights them by 3200 and 64 cycles.
     - chain bench (prints its time points and CPU seconds), power bench. The conversion took
       79,280 to 98,420 time points a corner, under the plan's 120,000, and 696 to 858 CPU
       seconds, under its 15 CPU minutes on this machine; the same time points took 1,665 to
       1,911 CPU seconds in run A on a slower machine of the same kind (failure note 'Run time
       of the chain'), so chain_cpu stays in the open items.
   * - R9
     - The ratio bench averaged unit currents over the DEM states. Each unit is on in one state of
       phase 1 and in four of phase 2, so the ratio of mean currents is 4 by identity. Units of
       1, 1, 1, 1 and 1.3 read 0 % while the converter, which averages levels that follow the
       logarithm of current, sees +0.54 %.
     - serious
     - The figure is exp(mean ln I_phase2 - mean ln I_phase1)/4 - 1, the ratio that the averaged
       delta-V sees.
     - scripts/ratio.py and its tests, with the unequal unit as a known answer.
   * - R10
     - The plan did not say which clock edge changes run. Changed on the rising edge, the first
       phi2 of a phase integrates the last phase's sample and bit, which is not counted, and the
       last counted bit is never integrated. Quantization rises from 0.41 to at least 0.8 code rms.
     - serious
     - The controller changes run, int_reset and unit_on on the falling clock edge and counts on
       the rising edge. The comparator is strobed two gate delays after every falling edge, and
       phi2 runs only in the high half of a cycle that began with run high. So the first counted
       bit of a slot is the one strobed at the edge where run rose, it is integrated in that
       cycle's phi2, and the last phi2 of a slot integrates the last counted bit. Outside a slot
       phi1 stays on and phi2 off, so the integrator holds and a bit strobed in a gap is neither
       integrated nor counted.
     - chain bench (its count error would show a stale or lost bit). The real-number model
       follows the same order, and its test matches both phase counts of the ideal quantizer
       exactly with a different input in each slot. Row model_agreement holds the model to the
       transistors' counts: -1 to 0 at the four corners, the typ run through every gap and
       both phases.
   * - R11
     - The start-up row timed the first crossing of half the nominal current, with one ramp. A
       bias kicked past half current by a fast ramp that then decays to the zero-current state
       passes, and a slow ramp never starts it.
     - serious
     - The startup bench times the last upward crossing and fails unless the current then stays
       within 10 % of its operating-point value. It runs a 1 us and a 5 ms ramp and reports the
       worse.
     - startup bench at every corner, scripts/startup.py and its tests.
   * - R12
     - The strobe was taken from clkb and phi2e from clk, and level_up's clkb rises before clk
       falls, so the strobe rose 0.35 to 0.6 ns before phi2e fell and the bit changed before the
       late phi2 fell. The StrongARM's kick reached Cin and Cfb while they were still on the
       virtual ground.
     - serious
     - The strobe is the clkb edge gated by the late phi2 through an inverter and two delay
       stages, so it rises only after phi2 (late) has fallen. One delay line of ten stages sets
       both non-overlap gaps (four stages now, failure note 'Run time of the chain'), and phi1e
       also waits for the late phi2. Every right-plate pmos half
       is 0.55 um, where its channel charge at vcm equals the 0.3 um nmos half's (1.03 fC at typ;
       the balance lies at 0.51 to 0.61 um over the corners).
     - timing bench at every corner, rows strobe_after_phi2 and bit_before_phi1e of the project's
       own configuration (at least 1 ns): strobe 1.31 to 2.96 ns after phi2, bit 3.51 to 8.44 ns
       before phi1e. `make chain_checks` reads the modulator offset from the integrator's charge
       to well under 0.2 mV: -0.04 to +0.71 mV with the earlier OTA (run O), once the chain
       integrates with gear (failure note 'Trapezoidal ringing in the chain'); +0.38 to +2.57 mV
       with the OTA of R21 (run F), see the open item modulator_offset.
   * - R13
     - The crossings that the specification asks for (slow and cold, fast and hot at low supply,
       passives against transistors) were neither run nor listed. The OTA's zero moves about twice
       as high with ss transistors and bcs passives.
     - serious
     - `make crossings` runs each block's shortest bench at slow_cold, fast_hot_low (ff, 3.0 V,
       85 C, bcs), slow_cold_bcs and fast_cold_wcs, and doc/crossings.rst tables the figures.
     - make crossings, outside CI (run E of doc/crossings.rst), now with sf_cold_high (R25).
   * - R14
     - The ota bench fed the OTA from a behavioural PTAT current, about 10 % off the bias block's
       iota at slow_cold and fast_cold, and its reset copy had both phases open, while the phase
       generator holds phi1 and phi1e on through every gap.
     - moderate
     - Each loop-gain copy has its own bias block, whose iota sinks the OTA's bias current and
       whose divider gives vcm. The reset copy closes int_reset with phi1 and phi1e. The margins
       moved by at most 2 degrees, almost all from the bias current, and the least was 70.4
       degrees (fast_cold, reset). With the OTA of R21 it is 75.1 degrees (fast_cold, reset).
     - ota bench at every corner.
   * - R15
     - The start-up row timed supply ramps only, and a ramp's coupling starts the core even with
       the start-up's kick removed, so the row could not fail. From the dead state at full supply
       (ng = 0, np = vdda, slow_cold) the core without its kick was still dead after 200 us.
     - moderate
     - The startup bench adds a start from the dead state at full supply, held through the
       operating point and released at t = 0, and the row takes the worst of the two ramps and
       this start. The design leaves the dead state in 10.9 to 17.3 us. With the kick removed the
       core stays dead through the 500 us window at every corner (at slow_hot np sags by 0.1 V
       through leakage in that time), so no path but the kick starts it within the limit.
     - startup bench at every corner, scripts/startup.py and its
       tests, and the planted fault that ties the start-up pull-up's gate to vdda. That fault
       passes both ramps and misses the row from the dead state at every corner.
   * - R16
     - The chain's conversion took 1,373 to 3,440 CPU seconds at a corner and CI 37 to 69
       minutes, against 15 CPU minutes and 30 minutes. Steps were capped at 5 ns and the run was
       cut into segments of twelve periods.
     - serious
     - At typ the conversion now runs through both phases and every gap (R23). At the other
       corners the two phases run side by side from their own operating points, since the
       integrator is reset at each phase's start, and only the slots run: a later slot starts from
       its DEM state's operating point for the front end and from the last slot's end for the
       integrator and the clocked circuit, and `make chain_checks` shows outside CI that COL less
       REP is within 0.03 mV of the next state's DC level where that run starts. The transients
       take each pixel bank as one pixel of eightfold devices. They integrate with gear, since the
       trapezoidal rule decided wrongly (failure note 'Trapezoidal ringing in the chain'), and a
       stopped run is still cut at the last quarter period before a falling edge and gone on with.
       The trim bench takes only the operating points it needs, and the power and timing benches
       run shorter (failure note 'Run time of the chain').
     - CI's wall time in the README: 20.4 minutes in run C, 45.1 in run A on a slower machine
       of the same kind, with the conversion at typ run through every gap since R23. The rows
       chain_cpu and ci_time stay in the open items.
   * - R17
     - The datasheet and the crossings were parts of the specification not built and not listed
       in the open items.
     - moderate
     - doc/datasheet.rst. The crossings are run by `make crossings` and recorded in
       doc/crossings.rst.
     - The datasheet, with each row's figure and run and the budget's shares beside their
       measured figures.
   * - R18
     - The loop crossed over at 2.4 to 3.0 MHz in phi2, so the virtual ground was still 0.9 mV
       off vcm when phi2 ended, 2.3 to 2.9 % of the step by sign at typ.
     - moderate
     - Every OTA branch ran at three times iota's density and the output zero sat at 16 MHz, so
       the loop crossed over at 4.6 to 6.4 MHz in phi2 and kept 64.7 deg or more in reset
       (failure note 'Virtual ground not settled at the end of phi2'). The OTA of R21 replaced
       that one, with no output zero.
     - timing bench at every corner, row phi2_settling of the project's own configuration (within
       +-0.5 %): -0.020 to 0.051 %. With the OTA of R21 the loop crosses over between 3.5 and
       6 MHz in every state. The real-number model carries the residual of each sign from a
       transient of the integrator alone at the same corner, with the edges and lines of R20.
   * - R19
     - The model bench took 200 seeds, a 5 % standard error on an rms, and read 0.143 C at
       slow_hot against the 0.15 C limit, so the seed set alone could decide the row. The
       sensitivity was the difference of two whole codes 20 K apart. The OTA's share (0.059 to
       0.083 C) was twice its allowance, because its input pair had been halved for the reset
       case's phase margin.
     - serious
     - The model bench takes 1,000 seeds a corner and fits the sensitivity by least squares over
       the noise-free codes at -10, -5, 0, +5 and +10 K about the corner. scripts/budget.py splits
       a 0.12 C target into quantization 0.064, kT/C 0.056, OTA 0.030 and front end 0.0657 C. The
       OTA's input pair is 2,500 um2 a device behind input cascodes, with the phase margin
       recovered (R21 below). A project row holds the resolution within 0.12 C at every corner;
       resolution_goal stays a stretch row at 0.10 C.
     - Model bench at every corner, rows resolution and resolution_margin:
       0.0989 to 0.1135 C, worst slow_hot (run C). At slow_hot the shares are front end 0.0694,
       quantization 0.0647, kT/C 0.0539 and OTA 0.0289 C; the front end is 0.004 C and
       the quantization 0.001 C over its allowance there, and the total is within the
       target.
       tests/test_resolution_bench.py (the fit, the seed count) and tests/test_budget.py (the
       split). The planted fault with the input pair at a hundredth of its area fails the row.
   * - R20
     - The model's settling deck typed in the phase generator's edges at typ and a 1.0 V line
       through 500 kohm and 3 pF, while the front end sits near 1.46 V.
     - moderate
     - The settling deck of scripts/model_params.py takes the edges from a transient of the phase
       generator through its level shifters at the run's corner, and each line's level, source
       resistance and capacitance from the front end at that corner. The model bench prints the
       settled fractions it uses.
     - Model bench and timing bench at every corner, tests/test_model_params.py. The model's
       residual at the end of phi2 is 0.017 and 0.017 % (rise and fall, fast_cold) to 0.107
       and 0.105 % (slow_hot), and the timing bench's on the whole top -0.014 and -0.020 %
       (fast_cold) to 0.051 and 0.051 % (slow_hot). The datasheet sets them side by side. The
       model's code moves by one count at slow_cold and none elsewhere between its OTA as
       simulated and an ideal one.
   * - R21
     - At slow_hot the OTA's gain fell from 84.3 dB at vcm to 60.8 dB at +150 mV, because the
       fold nodes sat one source-gate drop below vdda and the output cascode left saturation,
       while the datasheet gave 96 dB or more.
     - moderate
     - A new OTA: the 2,500 um2 pair behind input cascodes, long folding sources, branch sinks
       that keep the mirror short, the pmos cascodes biased from an rppd leg with headroom, and a
       1 pF and 20 kohm lead network on the inverting input in place of the output zero (failure
       notes 'OTA reset margin with a large input pair', 'OTA lead resistor on the inverting
       input' and the other OTA notes of this change). The ota bench prints the gain at vcm and
       with the output held 150 mV either side.
     - ota bench at every corner, project rows ota_gain_vcm, ota_gain_high and ota_gain_low (80 dB
       or more): 101.6 to 107.2 dB at vcm, 102.4 to 107.5 dB at +150 mV and 100.2 to 106.7 dB at
       -150 mV (run C). Row ota_phase_margin: 75.1 to 79.4 deg, least 75.1 at fast_cold in reset
       (run C); make crossings: 75.1 to 79.4 deg at its eight corners (run E of
       doc/crossings.rst). The datasheet quotes these gains.
   * - R22
     - The front-end and ratio benches drove the unit steering from behavioural sources, hung a
       pmos diode on iota for the OTA and loaded COL less REP with an ideal 9.77 Mohm resistor for
       the switched input; the start-up bench repeated the resistor.
     - moderate
     - bench/unit_steering.sp drives the steering through five level_up cells from the logic
       supply, and the OTA's input leg (ota_input_leg, a subcircuit of spice/ota.sp that the OTA
       itself instantiates) sinks iota. The front end at DC carries no resistor: the switched
       input's load is the modulator's, which the chain and the model carry (failure note 'Front
       end at DC slowed by the level shifters and the OTA').
     - The decks of the frontend, ratio, trim and startup benches, and rows curvature (-0.033 to
       +0.060 C), trim_error (-0.31 to +0.41 C), ratio_error (-0.008 to +0.018 %) and bias_startup
       (10.9 to 17.3 us) at their corners (run C). Without the resistor the front end's delta-V at
       27 C is 36.38 mV.
   * - R23
     - The chain started each later slot's front end from its DEM state's operating point, so
       count_error and model_agreement never saw a DEM transition, the change of phase or the
       integrator held across a gap.
     - moderate
     - At typ the conversion runs as one transient through both phases and every gap, in pieces
       of a slot and its gap; each piece goes on from the node voltages where the last one ended,
       and where ngspice gives up it goes on from the last quarter period before a falling edge
       that it passed, never from an operating point inside the conversion. The other corners
       run each phase's slots side by side, for CI's time. The stops at node vref had no cause
       in the circuit; the reference switches, whose pmos halves never conducted at 0 and 0.3 V,
       are single nmos devices (failure note 'Transients stopped at node vref').
     - Chain bench at typ (through_gaps = 1), rows count_error_typ, count_error and
       model_agreement: at typ ones 86 and 68, code 18, count_error -0.62 and +0.78 and
       model_error 0 and 0 in 98,420 time points and 790 CPU seconds, with two stops, none at the
       change of phase (run C). tests/test_chain_bench.py covers the pieces' bounds and the replay
       of the controller.
   * - R24
     - The README and the datasheet gave 1,911 codes at 27 C and 6.37 codes/K, the unloaded
       ideal.
     - minor
     - Both quote the benches' transfer function with its runs, and the ideal as the ideal.
     - README and datasheet, 'Conversion': front end delta-V 36.38 mV at 27 C and 123.1 uV/K at
       DC; the model's code 1,796 at 27 C with the switched input's load, and 6.12 to 6.20 codes/K
       at the corners (run C), against the ideal 1,912 (27 C as 300.15 K) and 6.37.
   * - R25
     - At sf, -20 C and vdda 3.6 V the clock's level_up switched in 4.9 ns at vddd 1.08 V, 55 ns
       at 1.00 V and not at 0.95 V: its pull-downs fought hv cascodes gated from vddd.
     - moderate
     - The shifter's cascodes are 6/0.45 um and its pull-downs 3 um wide, so it switches down to
       vddd 0.85 V (failure notes 'Level shifter hung below 1.08 V' and 'Level shifter with a
       weakened latch').
     - bench/level_up.sp; project row level_up_delay at vddd 0.95 V (at most 3 ns): 0.79 to 1.59
       ns at the locked corners (run C); make crossings adds sf_cold_high (sf, -20 C, vdda 3.6 V,
       vddd 1.08 V) and runs the bench at every crossing: 0.79 to 1.59 ns, 1.07 ns at sf_cold_high
       (run E).
   * - R26
     - Reordering the array's units keeps LVS matched and the ratio row unchanged: no check sees
       placement.
     - minor
     - None beyond the record: DEM averages every static error of a unit, so the ratio row is
       insensitive to placement by design, and the mirrored order cancels a linear gradient
       within each unit.
     - doc/layout.rst, 'Placement and the checks'.
   * - R27
     - Magic's full DRC found ten N+ areas in the array's centre rows 20.07 um from the nearest
       substrate tie (rule LU.b, 20 um).
     - moderate
     - A substrate tap strip on the array's centre line, with the upper rows moved up a pitch so
       the halves stay mirrored about it (failure note 'Centre rows of the bias array out of a
       substrate tie's reach').
     - make layout_drc, part of make test: Magic's full DRC on the array reports 0 LU.b areas,
       and fails on any error of a rule that layout/bias_array_drc.tcl does not exempt (run C).
       The array's own sign-off: SIGNOFF PASS (run C).
   * - R28
     - ngspice lowercases d_cosim's sim_args, so from a checkout under a folder named with a
       capital letter the co-simulator got no ports and both phases' runs slept until the
       bench's 240-minute limit.
     - serious
     - The chain bench names the compiled controller by its path from the run folder, which
       lowercasing keeps, and refuses a path with capitals; ngspice_run stops a run at once when
       its log says the co-simulator did not start.
     - tests/test_cosimulation.py runs a one-gate co-simulation from a folder named with
       capitals, and checks that a co-simulator that does not start fails the run at once. A
       clone under /tmp/CapitalCheckout/MiyoPixtherm of commit 0058dc6 ran the chain at typ to
       the end (ones 77 and 59, code 18, as from a lower-case folder).
   * - margin
     - A figure within 20 % of its limit: the resolution reads 0.1135 C at slow_hot, 24 %
       under the specification's 0.15 C but 5.4 % under the project's 0.12 C row.
     - minor
     - Not won in this design. Twenty per cent under 0.12 C is 0.096 C, below the 0.10 C goal.
       Quantization alone is 0.0647 C at slow_hot with 16,000 decisions of a first-order
       converter, and with it the noise may take only 0.069 C, less than the front end's share
       alone. Doubling Cin, Cfb and Cint would take kT/C to about 0.038 C and the total to about
       0.107 C, 11 % under the row. The item stays open (resolution_thin_margin).
     - Model bench, row resolution_margin (run C); signoff/pending.
