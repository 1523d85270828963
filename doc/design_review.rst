Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who worked from the
specification and the plan alone. Their findings R1 to R8 came from hand calculation, and R9 to
R11 from a second reading of the plan. Each row gives the failing case as found, its severity,
what this design does about it, and the test or run that covers it. Where the covering part is
not built yet, the row says so and the part stands in the open items of the sign-off.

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
       the front end and of the OTA at each corner and prints each source's share: 0.120 to
       0.143 C rms in all (row resolution, run R of the README's results), the front end 0.058
       to 0.072 C and the OTA 0.059 to 0.083 C. The planted fault with the OTA's input pair at a
       tenth of its area reads 0.213 to 0.286 C and fails the row.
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
       'Modulator offset of about -10 mV in the chain'). In run R of the README's results the
       counts lie within -0.18 to +1.95 of the prediction, the larger in phase 2, where the
       switched input capacitor's load is the larger; the offset reads -0.04 to +0.71 mV at the
       locked corners (run O). The real-number model carries the load from each line's source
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
       figure.
   * - R5
     - Trim from single conversions carries 0.13 C rms of noise into each trim point, 0.52 C at
       3 sigma at -20 C.
     - moderate
     - The trim averages 16 conversions at each trim point.
     - The DC trim bench has no noise. `make trim_noise` trims the model from single and from
       16-averaged conversions over 200 seeds at -20, 30 and 85 C (run S of the datasheet).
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
     - chain bench (prints its time points and CPU seconds), power bench. In run R of the
       README's results the conversion took 75,807 to 80,441 time points a corner, under the
       plan's 120,000, and 1,793 to 2,295 CPU seconds, over its 15 CPU minutes (failure note
       'Run time of the chain'); that target stands in the open items.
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
       transistors' counts: -1 to +1 at the four corners (run R).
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
       own configuration (at least 1 ns): strobe 1.31 to 2.94 ns after phi2, bit 3.55 to 8.43 ns
       before phi1e (run R of the README's results). `make chain_checks` reads the modulator
       offset from the integrator's charge to well under 0.2 mV: -0.04 to +0.71 mV (run O), once
       the chain integrates with gear (failure note 'Trapezoidal ringing in the chain').
   * - R13
     - The crossings that the specification asks for (slow and cold, fast and hot at low supply,
       passives against transistors) were neither run nor listed. The OTA's zero moves about twice
       as high with ss transistors and bcs passives.
     - serious
     - `make crossings` runs each block's shortest bench at slow_cold, fast_hot_low (ff, 3.0 V,
       85 C, bcs), slow_cold_bcs and fast_cold_wcs, and doc/crossings.rst tables the figures.
     - make crossings, outside CI (run Y of doc/crossings.rst).
   * - R14
     - The ota bench fed the OTA from a behavioural PTAT current, about 10 % off the bias block's
       iota at slow_cold and fast_cold, and its reset copy had both phases open, while the phase
       generator holds phi1 and phi1e on through every gap.
     - moderate
     - Each loop-gain copy has its own bias block, whose iota sinks the OTA's bias current and
       whose divider gives vcm. The reset copy closes int_reset with phi1 and phi1e. The margins
       moved by at most 2 degrees, almost all from the bias current, and the least was 70.4
       degrees (fast_cold, reset). With the OTA of R18 it is 64.7 degrees (fast_cold, reset).
     - ota bench at every corner (run R of the README's results).
   * - R15
     - The start-up row timed supply ramps only, and a ramp's coupling starts the core even with
       the start-up's kick removed, so the row could not fail. From the dead state at full supply
       (ng = 0, np = vdda, slow_cold) the core without its kick was still dead after 200 us.
     - moderate
     - The startup bench adds a start from the dead state at full supply, held through the
       operating point and released at t = 0, and the row takes the worst of the two ramps and
       this start. The design leaves the dead state in 10.8 to 17.1 us (run R). With the kick removed the
       core stays dead through the 500 us window at every corner (at slow_hot np sags by 0.1 V
       through leakage in that time), so no path but the kick starts it within the limit.
     - startup bench at every corner (run R of the README's results), scripts/startup.py and its
       tests, and the planted fault that ties the start-up pull-up's gate to vdda. That fault
       passes both ramps and misses the row from the dead state at every corner.
   * - R16
     - The chain's conversion took 1,373 to 3,440 CPU seconds at a corner and CI 37 to 69
       minutes, against 15 CPU minutes and 30 minutes. Steps were capped at 5 ns and the run was
       cut into segments of twelve periods.
     - serious
     - The two phases run side by side from their own operating points, since the integrator is
       reset at each phase's start. Only the slots run: a later slot starts from its DEM state's
       operating point for the front end and from the last slot's end for the integrator and the
       clocked circuit, and `make chain_checks` shows outside CI that COL less REP is within
       0.03 mV of the next state's DC level where that run starts. The transients take each
       pixel bank as one pixel of eightfold devices. They integrate with gear, since the
       trapezoidal rule decided wrongly (failure note 'Trapezoidal ringing in the chain'), and a
       stopped run is still cut at the last quarter period before a falling edge and gone on
       with. The trim bench takes only the operating points it needs, and the power and timing
       benches run shorter (failure note 'Run time of the chain').
     - CI's wall time in the README: 28.9 minutes in run U, 27.9 in run T, 31.2 in run R. The row chain_cpu
       stays in the open items until the conversion takes at most 15 CPU minutes at every corner.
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
     - Every OTA branch runs at three times iota's density and the output zero sits at 16 MHz, so
       the loop crosses over at 4.6 to 6.4 MHz in phi2 and keeps 64.7 deg or more in reset
       (failure note 'Virtual ground not settled at the end of phi2').
     - timing bench at every corner, row phi2_settling of the project's own configuration (within
       +-0.5 %): -0.002 to 0.104 % (run R of the README's results). The real-number model carries
       the residual of each sign from a transient of the integrator alone at the same corner,
       read as the timing bench reads it (0.002 to 0.03 % at typ).
