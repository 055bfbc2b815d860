Design review of the plan
=========================

The plan was reviewed twice before design work, by reviewers who had only the specification and
the plan, and who worked concrete cases through it by hand, and once more after the first circuit
and its CI run. The table below is our record of what
they found, what we changed, and the test or run that now covers each case. Where a part is not
built yet, the case says so and stands in ``signoff/pending``. In the first two reviews "the CI
run" is the ``.ci/run`` of commit 004899c in a fresh clone; in the review of the first circuit it
is the ``.ci/run`` of commit 9c672e0, whose results are in the README.

Status words: *fixed* (the design changed and a test or run covers it), *handled* (the plan
already had the fix and a test or run covers it), *not built yet* (the part does not exist, and
the rule is written into its pending entry), *open* (the fix is not done or does not hold yet).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-1
     - Q lags I, so V = I + jQ reads a 45 degree load as 315 degrees at every corner.
     - serious
     - The readout forms V = I - jQ, stated in the readout and the datasheet.
     - ``tests/test_readout.py`` drives the readout from sampled waveforms (a sine through square
       LOs with Q lagging T/4) and gets 45 degrees for 45. The detect bench at tt reads the four
       loads within 1.67 degrees and 0.010 in the CI run. Fixed.
   * - DR-2
     - The off S_ANT's capacitance turns the CAL reference at XA to about 0.51 at -24 degrees,
       which a readout that multiplies by 0.5 turns into a 25 degree error.
     - serious
     - S_ANT is sized for 0.22 dB of loss at tt. The readout uses the complex Gamma_cal at XA and
       de-embeds S_ANT's two-port, both from the refnet AC bench at tt.
     - ``python -m decal.refnet_ac`` at the five corners gives |Gamma_cal| from 0.457 to 0.517 at
       -16.7 to -17.4 degrees, and S_ANT from 0.21 to 0.25 dB. ``tests/test_readout.py`` runs the
       readout at capacitance scales 0.92 and 1.08. In the CI run the detect bench reads within
       1.67 degrees and 0.010 at tt and 5.02 degrees and 0.040 at ff_hot, but gives no figure at
       ss_cold and ss_hot (the DTC stops) or at ff_cold (its window cut fails). The refnet
       schematic also lacks the isolated-well junctions of its switches, which move Gamma_cal
       (RV-8 of the review of the first circuit). Open.
   * - DR-3
     - Refnet switches sit on a node at 0 V DC, so the open ones conduct and the closed S_ANT
       pinches off on the RF crests.
     - serious
     - Every refnet gate and body is fed through rppd, every switch is a stack of two devices,
       and detection runs at -6 dBm.
     - ``python -m decal.blocks refnet_large`` at ss_cold and ff_hot, in the CAL, antenna and off
       states at 0 dBm and |Gamma| 0.7: fundamental admittance at XA within 0.41% of the AC value
       (limit 1%). Fixed.
   * - DR-4
     - The mixer channels sit at the TIA trip point, so a gate at VDD has no overdrive at
       ss_cold and the mixer rectifies.
     - serious
     - The LO is AC coupled onto the gates, which are biased from a replica at the TIA trip point
       plus Vthn, never above VDD.
     - ``python -m decal.blocks mixer_conduction`` at ss_cold, tt and ff_cold: each switch
       conducts 49.3 to 50.4% of the period, 16 to 21 mV of 2.4 GHz at the gm output, peak
       gate-source voltage 1.03 V at ff_cold. Fixed in the block run. Detect at ss_cold gives no
       figure in the CI run, because the DTC stops there.
   * - DR-5
     - Self-biased inverters are near weak inversion at ss_cold, so gm falls and the third
       harmonic grows.
     - serious
     - gm and TIAs sized at ss_cold from gm/ID tables built at that corner, detection at -6 dBm.
     - ``python -m decal.blocks gm_harmonic`` at ss_cold: 0.032% third harmonic at the |Gamma| 0.7
       swing (limit 1%). In the CI run the stab bench gives 92.5 to 111.5 degrees of margin and
       the startup bench 281 to 424 ns over the five corners. Fixed.
   * - DR-6
     - Power-down current misses the ungated logic clock and counts the bench clock buffer.
     - serious
     - CLK_SYS is gated by the kit's clock-gating cell, the pdown bench runs the synthesised
       logic on the kit's standard-cell SPICE, and bench drivers have their own supply.
     - The pdown bench at ff_hot enters off from detection. In the CI run it measures 3.54 uA
       with CLK held and 4.22 uA with CLK running, 0.68 uA apart (limit 10 uA, agreement 1 uA).
       Fixed.
   * - DR-7
     - With 7 bits the DTC step at the slow corners is over 2 degrees, and top codes pass 180
       degrees, where the XOR sense inverts.
     - serious
     - 8 bits, at most 1.3 degrees per step at the slow corners, the MSB trial code below 180
       degrees, phase unwrapped along the sweep.
     - The dtc bench at tt with four mismatch samples, and at the other corners by
       ``signoff sim``; ``tests/test_iqphase.py`` has a phase that crosses 180 degrees. In the CI
       run the largest step at tt is 3.40 degrees without mismatch (backwards, at the MSB
       transition) and up to 3.42 with it, and 2.57 and 2.54 degrees at ff_cold and ff_hot, where
       the range margins are 15.9 and 15.8 degrees. At ss_cold and ss_hot the chain stops passing
       the clock after three recorded attempts (design notes, DTC). Open. The model's mismatch
       study at the slow corners is not built yet.
   * - DR-8
     - One RC pole in the phase detector leaves 1.2 degrees 94 ns after a half-range code jump,
       which can flip a decision near 90 degrees.
     - moderate
     - Two RC poles of a few ns, and iqcal entering each code from the one the search tests
       before it, with one half-range jump, on the logic's schedule.
     - The iqcal bench enters each preset code from its search predecessor and adds a jump from
       128 codes away. In the CI run the nominal runs at tt and ff_hot flip once, with 0.44 and
       0.34 degrees of IQ phase error. In its eight mismatch samples at tt the IQ phase error is
       at most 1.17 degrees, but three samples show no flip within the five codes (design notes,
       comparator decision against the mixer gates), and an earlier run with code 127 saw the
       jump 0.5 degrees short of settled (design notes, half-range jump). Open. The model's pd
       dynamics are not built yet.
   * - DR-9
     - The magnitude budget summed to about 0.16, over the 0.1 row.
     - moderate
     - 8-bit DTC, TIA tau at most 6.5 ns, and a per-corner vector budget from a phasor model.
     - ``python -m decal.phasor`` prints the per-corner vector budget. Its worst case is 10.4
       degrees and 0.084, at ff_hot, with estimated S_ANT and TIA values. Fixed.
   * - DR-10
     - The first plan's CI targets added up to about 310 CPU minutes.
     - moderate
     - One binary-weighted switch per bit, eight-code characterisation in the model bench,
       faults on short benches, a 300 CPU-minute budget.
     - CI prints each run's ngspice CPU, user and system time, and the total. The CI run used 473
       CPU minutes (437 for the rows, 36 for the faults) and 82 minutes of wall time on eight
       cores. Five runs exceed 15 CPU minutes, the whole-circuit run at 41 the longest, after
       its XSPICE trtol cut was undone (design notes, cost of the co-simulated logic). Open.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R2-1
     - With CLK_SYS gated from EN alone, a falling EN stops the logic in its done state with the
       blocks on (about 4 mW), and a later EN never restarts the search.
     - serious
     - The enables, STROBE and DONE are gated with the raw EN, and the clock gate stays open
       until the logic is back in idle.
     - The Icarus test of the search drops EN from DONE and in mid-search, checks that the
       enables fall within 1 ns and that the next EN calibrates again (41 checks pass). The pdown
       bench enters off from detection, and its run checks that DONE was high before EN fell and
       that en_dtc is low after. Fixed.
   * - R2-2
     - The plan's mixer gate bias (trip point plus Vthn plus 0.35 V) is above VDD at ss_cold.
     - serious
     - The gates are biased at the trip point plus Vthn, below VDD, and the coupled LO swing
       gives the overdrive.
     - Covered by the mixer conduction run of DR-4. Fixed.
   * - R2-3
     - The model agreement row can pass with the model 10 degrees off, because the transistor
       run centres its five codes on the model's own code.
     - moderate
     - The transistor run of the model bench centres on the transistors' own code nearest 90
       degrees and fails unless the decisions change exactly once.
     - Not built yet; the rule is in the pending entry of model_agreement.
   * - R2-4
     - The detection power row leaves out the logic's supply current, because d_cosim draws none.
     - moderate
     - The detect bench runs the synthesised logic on the kit's standard-cell SPICE in the DONE
       state with CLK_SYS running, and adds its power.
     - In the CI run the detect bench at tt runs the logic's netlist for 19.1 uW and adds it to
       the 3.783 mW of the analog blocks, 3.802 mW in all (limit 4 mW). Fixed.

Review of the first circuit and the revised plan
-------------------------------------------------

The third review worked through the first circuit and its CI run. "Scratch decks" are the
DTC designer's static-code decks; ``signoff sim`` runs are at tt without samples unless named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - RV-1
     - The DTC stops passing the clock from code 64 at ss_cold and ss_hot, so dtc, iqcal, detect
       and function give no figure there.
     - serious
     - About 16 loaded nodes a path with alternating polarity and no series resistor, each adding
       about 21 ps at ss_hot.
     - The fourth DTC attempt (design notes, DTC; branch dtc-stage-chain) passes the clock at every
       sampled code at all five corners in static-code scratch decks, but reaches only 61.4 degrees
       at ff_cold and draws 4.0 mW at tt, so CI still runs the third attempt, which stops at the
       slow corners. Open.
   * - RV-2
     - Bit 7 has 30 units against 31.75 for bits 0 to 6, so the MSB transition steps back 3.25
       degrees at nominal tt.
     - serious
     - Exact binary weights with one profile along the chain for every bit.
     - Built into the fourth attempt (bits 7 to 4 in whole units on a fixed pattern of node pairs);
       its sampled MSB step is below 1.5 degrees at every corner in scratch decks, not in a full
       sweep. The third attempt, in CI, keeps the backward step. Open.
   * - RV-3
     - The dtc bench reads each code two periods after it changes, before the bank has settled.
     - moderate
     - Each code is held until two successive windows agree; off plates held near a reference.
     - The dtc bench now reads the last two periods of every code and fails when they differ by
       more than 0.1 degree (``tests/test_dtc_post.py`` plants an unsettled code). At tt the third
       attempt's code 128 moves 5.11 degrees between them, so the bench gives no figure (CI run of
       e88daef, with trapezoidal integration). The fourth attempt holds its plates, but a 16-node chain needs five to six
       periods a code. Open.
   * - RV-4
     - The iq_flip window is centred on the gates' code, so a comparator that crosses more than two
       codes away shows no flip.
     - serious
     - Centre the window on the comparator's crossing, move it at most twice, fail unless the
       decisions change once, print the offset from the gates' code.
     - ``decal.iqcal.centre_window`` with unit tests whose crossing lies outside the first window
       and whose window may not move more than twice; the bench prints windows and
       offset_from_gates_codes. With the decision runs on trapezoidal integration at 12 ps, the
       nominal run at tt settled one code below the gates' code with one flip, and all eight
       samples flip once, six of them within one code of the gates' code (``signoff sim`` iqcal at
       tt with 8 samples, build/signoff/iqcal-mc-trap). Part of the earlier offsets was the
       integrator's own (design notes, Integrator error in the phase detector's output). Fixed.
   * - RV-5
     - Rows with samples were judged at tt alone.
     - serious
     - A nominal row at every corner for each, in the lock.
     - signoff run judges the *_corners rows at five corners. Handled; the rows' own results are in
       the README.
   * - RV-6
     - The whole-circuit bench refused to run off tt and raised its own priority.
     - serious
     - Remove both.
     - benches/function.py has neither; the function row runs at all five corners in CI. Its
       operating point at ss_cold failed with EN low until the TIA, gm and mixer-replica stages
       got enable-gated pull-downs; the run at ss_cold now reaches code 255, because the DTC
       passes no clock there (``signoff sim`` function at ss_cold, build/signoff/function-trap).
       Fixed. Each run costs more than the 15 CPU minutes a run (see RV-19).
   * - RV-7
     - CPU was read from wall time, and detect spent a 400 ns lead-in without the LO.
     - moderate
     - Report ngspice's user and system CPU, start detect from the operating point.
     - Each run records its ngspice CPU from the kernel, and CI prints a table of every run, the
       total and the wall time it means on eight and two cores. The detect bench starts from the
       enabled operating point with its LO at once. Fixed.
   * - RV-8
     - The refnet schematic has no isolated-well junctions, which move Gamma_cal by about 20
       degrees.
     - serious
     - Junctions as capacitance with a resistor-fed deep n-well; data regenerated with a test that
       reruns the script.
     - ``tests/test_refnet_data.py`` reruns ``decal.refnet_ac`` and compares with the committed
       data. Gamma_cal at tt is now 0.475 at -21.6 degrees, S_ANT 0.34 to 0.38 dB. Detect at tt
       reads within 1.77 degrees and 0.014 (``signoff sim`` detect at tt). Fixed at tt; the slow
       corners give no detect figure (RV-1).
   * - RV-9
     - The TIA outputs were unloaded.
     - moderate
     - 0.5 pF on every output in every bench, stated in the datasheet; TIA settles into it within
       40 ns at ss_hot.
     - Every bench loads VIP, VIN, VQP and VQN with 0.5 pF. C_f is 0.15 pF; a receive-path deck
       with an ideal LO settles in 29.8 ns at ss_hot, and detect at tt in 22.4 ns. Fixed;
       tia_settle at the slow corners waits for RV-1.
   * - RV-10
     - The settling measure took its final value from the state's own last 15 ns and under-
       reported.
     - moderate
     - States long enough that the final-value window starts after 40 ns, and a drift check.
     - States are 40 ns plus the 15 ns window; the final value is extrapolated from the tail's
       thirds and a drifting tail fails. Unit tests step single poles that settle in 39 and 41 ns.
       Fixed.
   * - RV-11
     - The start-up check could not fail.
     - serious
     - Both rails must end at the operating point.
     - The startup bench computes the enabled operating point and fails when a node ends more than
       1% of VDD from it. A hand run at tt on a copy with the gm's bias resistor opened failed with
       a node 1111 mV away (design notes, start-up check). Fixed.
   * - RV-12
     - The detection measurement had no test.
     - moderate
     - Tests on synthetic waveforms with known answers.
     - ``tests/test_detection.py`` builds TIA waveforms from the true Gamma through the readout's
       equations and checks the detected Gamma, a known phase and magnitude error, swapped zero and
       CAL, single-pole settling and the power window. Fixed.
   * - RV-13
     - The phase window cut fails at ff_cold on sparse timepoints.
     - moderate
     - Interpolate onto whole periods.
     - ``decal.iqphase.phase_before``, with a unit test on timepoints 23 ps apart, in the iqcal and
       dtc benches. Fixed.
   * - RV-14
     - Detection power was 3.78 mW against 4, with 5% margin.
     - moderate
     - At most 3.6 mW on the schematic.
     - In the CI run of e88daef detect at tt reads 3.887 mW with the logic (limit 4 mW), with the
       heavier pd taps. The receive path is at 0.89 mW; the third DTC attempt draws 3.07 mW in its bench.
       Open.
   * - RV-15
     - The review table claimed runs that gave no figure.
     - moderate
     - A status only from a run that gave its figure.
     - Each status here names the run behind it. Handled.
   * - RV-16
     - The kit's rppd mismatch has a one-sigma mean.
     - note
     - Figures that compare samples with the nominal run allow for it.
     - Noted; no row compares samples with the nominal run. Handled.
   * - RV-17
     - A short EN pulse corrupts the search or gives a false DONE.
     - serious
     - EN low clears DONE and the search asynchronously, released synchronously.
     - The Icarus test drops EN for 20 ns inside a bit and for 40 ns and 2 ns after DONE, and
       checks each restart and that CODE moves only after a strobe (57 checks pass in make test).
       Fixed. The logic bench around the model is not built yet.
   * - RV-18
     - Mismatch is never simulated at the worst rppd corner.
     - serious
     - Size the mismatch terms for a 3 sigma sum under 0.09; a make target runs detect at ss_hot
       and ff_cold with the samples' seeds.
     - ``make mismatch-corners`` ran (build/signoff/mismatch-corners): at ff_cold the four samples
       read 2.93 to 3.26 degrees and 0.0259 to 0.0296 of magnitude error, below the nominal run's
       3.589 and 0.0310; at ss_hot detect gives no figure (RV-1). A block Monte-Carlo of gm, TIA and mixer with the phasor model gives 0.088 at
       the worst rppd corner (design notes, gm I/Q mismatch), an estimate. Open.
   * - RV-19
     - The CPU budget did not add up.
     - moderate
     - Function at 15 minutes, drawn cells in the table, faults inside the 300.
     - CI prints every run's CPU and the total. In the CI run of e88daef the rows used 595.5 CPU
       minutes before the faults and 643.1 with them, and 21 runs exceeded 15 minutes, the
       whole-circuit runs at 37 to 40 each (README). The dtc sweep on trapezoidal integration
       costs half of what it did. Open.
   * - RV-20
     - Off plates pulled to VDD overstress the switches.
     - moderate
     - Hold off plates near mid-rail through a large resistor and print peak device voltages.
     - The fourth attempt holds every plate on a decoupled 0.26 to 0.29 V rail through 26 kohm; its
       plates stayed within -0.05 to 0.54 V at ss_hot in a scratch deck. The dtc bench does not
       print peak device voltages yet. Open.
   * - RV-21
     - iq_flip could not fail once the window moved until it saw a flip.
     - moderate
     - Count changes over every code visited.
     - ``decal.iqcal.visited_flips`` counts every code visited; a unit test with decisions 1, 1, 0,
       1, 0, 0 counts three. Fixed.

Review of the landed circuit and of the DTC
-------------------------------------------

The circuit of commit a3038d5 was reviewed by reading its netlists, benches and measurement code,
with one start-up run at tt, and the DTC's topology was studied apart in static-code decks at
the five corners. The CI records of the last three landings were read for the cost of the
verification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - RV-23
     - Each capture is the mean of the TIA outputs over whole LO periods, which cancels the
       2.4 GHz ripple. An ADC that takes one sample at an arbitrary LO phase sees the ripple.
     - moderate
     - The datasheet states the ripple and the capture rule (samples spread evenly over whole LO
       periods, or an aperture of several LO periods), and the detect bench prints the worst
       error of captures taken as single samples.
     - In the ``make sim`` run at tt (build/signoff/decal.sim.detect) the ripple at the end of
       the CAL state is 1.44 mV peak to peak on I and 1.54 mV on Q, 0.9% of the CAL span.
       Single samples at one LO phase read the four loads within 1.257 degrees and 0.0132, at
       any phases within 2.173 and 0.0211, against 1.100 and 0.0128 for 20-period means. Unit
       tests check these figures on waveforms with a known ripple. Fixed.
   * - RV-25
     - CI took 81 to 115 minutes of its 120 and about 640 CPU minutes of ngspice, with detect at
       every corner for rows that the whole-circuit run also measures, 40 runs sharing eight
       cores, and a dtc sweep of all 256 codes.
     - serious
     - The every-corner detection rows read the whole-circuit run, signoff gets one job a core,
       the search ends sooner, and the dtc bench measures the low steps and the carries.
     - In the CI run of 5ec3272 the spec check took 4140 s and 473.9 CPU minutes of ngspice
       before the planted faults (4939 s and 595.5 in the run of e88daef): detect 82.4 over five
       runs at tt, dtc 18.8 over nine, function 180.3 over five, iqcal 160.5 over thirteen. The
       power-down run, late in the order and rerun by the clock-gate fault after the spec check,
       keeps the wall time near 100 minutes (README). Open.
   * - RV-30
     - DONE within 700 ns needs a slow pd time constant of at most 6.3 ns at ss_hot; the landed
       ladder's is larger.
     - moderate
     - Bits get the clocks that their own code step needs: three for bits 7 to 4 and two for
       bits 3 to 0, after one clock of settling, so DONE rises 21 clocks after the blocks
       power up. The ladder was not redrawn.
     - The Icarus test checks each STROBE against its bit's schedule and DONE 0.71 to 0.76 us
       after EN. ``benches/blocks/pd_settle.sp`` at ss_hot leaves 0.080 degree after bit 6's
       72.5 degree step (2.5 clocks) and 0.041 after bit 3's 9.06 degree step (1.5 clocks),
       with 0.021 degree of ripple at ff_cold (design notes, Bit lengths of the search). The
       whole-circuit run at tt raised DONE 0.720 us after EN. Within 800 ns, open for 700 ns.
   * - RV-31
     - The documents read early DTC steps as settled, and omitted recalibration after VDD moves.
     - moderate
     - Say both in words.
     - The dtc bench in the CI run of e5f0036 gives the early figures; no bench reads settled
       steps. Open.
