.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the architecture review and their cover
.. ---------------------------------------------------------------------------

=====================
Shavix design review
=====================

1. Findings
===========

The Shavix architecture was reviewed before design work by reviewers who had
no part in it, one on ordinary operation (R), one on the budgets (B) and one
on limits, errors and mode changes (L). A second review of the architecture
added the cases S1 and S2. Each finding is listed below with its severity, the change made and
the test or run that covers it. Where the covering bench is not built yet, the
row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - In the hold phase the virtual grounds, the CMFB control node and the
       summer top plates see only capacitors and gates, so the operating
       point of the OTA benches is set by leakage and the output common mode
       rails.
     - serious
     - Bench-only DC paths by hierarchical net names (1 TOhm across each
       integrating capacitor, the refresh bank replaced by its averaged
       resistance carrying the refresh voltage). Gain and margins are read
       well above the corners of those paths.
     - ``ota1`` and ``ota2`` benches print the .op and the clocked-transient
       output common modes and fail when they differ by more than 5 mV.
   * - R2
     - In the noise bench the input reaches the virtual ground only through
       switch overlap, so the input-referred figure is divided by a gain near
       zero.
     - serious
     - A static state with Cs1 between the input and the virtual ground and
       the DAC switches open. The x to v1 gain is checked before noise is
       integrated, and the figure is labelled a static-configuration
       estimate.
     - ``noise`` bench prints the gain and fails beyond 5 % from Cs1/Ci1.
   * - R3
     - The budgets left out the input pair's gate capacitance Cp, which
       raises the noise gain and lowers the feedback factor.
     - serious
     - Cs1 = 3 pF, Ci1 = 6 pF, Cp carried in every budget, gm1 near 4 mS.
       Chopping of OTA1 is the remedy if the noise row stays out of reach.
     - ``ota1`` and ``noise`` benches print Cp; row ``noise_integ1``.
   * - R4
     - DAC gating from the SR latch drives Cs1 on the previous decision when
       the comparator is late.
     - minor
     - dp and dn come from the regenerated StrongARM outputs gated by p2.
       The SR latch holds dout only.
     - ``comparator`` bench, 100 uV input at ss, 3.0 V, 85 C.
   * - R5
     - The loop equation mixed single-ended and differential quantities, so a
       model coded from it reads the 0.6 V test as full scale.
     - minor
     - Equations in differential volts with y vfs as the DAC term.
     - ``agree-model-mean`` and the half-scale test in ``tests/loop.test``
       (mean 0.5 within 0.004 over clocks 33 to 288), and the planted
       doubled and swapped DAC terms that the test must catch.
   * - R6
     - The listening-mode margin was argued from the band alone, but in-band
       kT/C scales with 1/OSR.
     - minor
     - Listening-mode column in the noise budget.
     - Row ``sndr_listen``, model bench at every corner. Its kT/C term is
       4kT/Cs1 over the listening band, with Cs1 at the corner.
   * - R7
     - The CPU budget counted 150 devices where the blocks need about 280.
     - minor
     - Budget restated at 280 devices and 6 CPU minutes a mode of the dc
       bench.
     - CPU time of every bench in the README.
   * - B1
     - As R3, shown with the noise row: at gm = 2 mS and Cp = 2.5 pF the row
       reads 22.7 nV/rtHz.
     - serious
     - As R3.
     - Row ``noise_integ1``.
   * - B2
     - The power table showed OTA1 margin that did not exist for the slew
       rate.
     - serious
     - Slew need derived from the 0.45 V step in 10 ns (45 V/us), OTA1
       budgeted at 3.0 mW.
     - ``ota1`` bench prints the slew rate; rows ``power_audio`` and
       ``power_listen``.
   * - B3
     - The DAC term y vfs/2 is half the differential DAC level, so the
       model's half-scale mean would read 1.0.
     - serious
     - As R5.
     - As R5.
   * - B4
     - The CPU budget left out reruns and the clock generator.
     - serious
     - Start-up stops at clock 64, every transient sets its maximum step,
       faults aim at short benches.
     - CI wall time and bench CPU times in the README.
   * - B5
     - As R6.
     - minor
     - As R6.
     - As R6.
   * - B6
     - kT/C at nominal capacitance; the stretch row needs Cs1 near 3.5 pF.
     - minor
     - Budget at the bcs capacitance with the OTA factor 1.7.
     - Model bench at every corner, which takes Cs1 from the netlist at the
       corner's measured unit capacitance and prints ``kt_c_v2`` and
       ``sndr_db``; the stretch row is printed.
   * - L1
     - A late decision at ss, 3.0 V, 85 C lets the DAC switch on the old bit,
       the summer reset erase the input mid-decision and dp and dn overlap.
     - serious
     - Summer reset on the delayed p2d, break-before-make DAC, default bit to
       the DAC and dout when no decision has arrived at p2d.
     - ``comparator`` bench at ss, 3.0 V, 85 C with 1 mV and 100 uV inputs.
   * - L2
     - As R3.
     - serious
     - As R3.
     - As R3.
   * - L3
     - With the switches frozen the CMFB control node has no DC path, so a
       small current mismatch puts the outputs at a rail.
     - serious
     - As R1, and each bench checks its own operating point.
     - ``ota1`` and ``ota2`` fail when an OTA device leaves saturation or the
       common modes differ.
   * - L4
     - As R5.
     - minor
     - As R5.
     - As R5.
   * - L5
     - As B6.
     - minor
     - As B6.
     - As B6.
   * - L6
     - The timing limits were placed at the wrong process ends.
     - minor
     - Gap and lead at ff, 3.6 V, -20 C; dead time and decision at ss,
       3.0 V, 85 C.
     - ``clkgen`` and ``comparator`` rows at both crossings.
   * - L7
     - A fixed 3.3 V clock leaves PMOS switches partly on at 3.6 V.
     - minor
     - Every bench clocks from 0 to vdd.
     - Bench decks.
   * - L8
     - As R7 and B4.
     - minor
     - As B4.
     - As B4.
   * - S1
     - A signed error passes any mean that is too low: a -60 mV offset gives
       a mean of 0.45 and an error of -0.05 under a maximum of 0.02.
     - serious
     - dc.error is the magnitude of the mean minus 0.5, and the agreement
       figure the magnitude of the difference of the means.
     - ``tests/dcmean.test``, cases ``low`` and ``high``.
   * - S2
     - The 1 TOhm bench resistors would add 18.5 nV/rtHz to the noise row at
       the fast corner.
     - serious
     - Bench-only resistors are noiseless (noisy=0).
     - ``noise`` bench prints their contribution, which must be zero.

2. Review of the changes made in design
=======================================

Four changes to the architecture were made during design: the comparator
evaluates from the fall of p1e, the summer's bottom plates are reset by
shorting each pair, the clock generator's delays are weak inverters into MIM
capacitors, and an undecided comparator is tipped to +1 at p2d. A reviewer
who had no part in the design worked these through at ss, 3.0 V, 85 C and at
ff, 3.6 V, -20 C from the netlists and the recorded crossing runs, without
new simulations. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - T1
     - With the real summer a +100 uV input is decided as -1, while the
       comparator rows pass on a capacitor stand-in, so the band of inputs
       the real quantizer decides wrongly is not measured at any corner.
     - minor
     - None yet. Either decision at such an input leaves an error near the
       full DAC level, and the half-scale mean over 256 clocks moves by at
       most 0.006. A quantizer bench with the real summer is listed.
     - Not built yet (``quantizer_bench`` in ``signoff/pending``).
   * - T2
     - No bench reaches the default bit: every comparator clock decides 9 to
       20 ns before p2d, so the +1 tip and the agreement of dp and dout in
       that case are not shown.
     - minor
     - None yet. A clock with both inputs below the pair's threshold would
       reach it.
     - Not built yet (``default_bit_bench`` in ``signoff/pending``).
   * - T3
     - dout now changes a lead time before p1 ends, and after a default bit
       about 3 ns after p2d, so "valid from the end of p1" is no longer true.
     - minor
     - dout is read on the rising edge of clk, as the dc bench's mean does,
       and the port table says so.
     - ``tests/dcmean.test``, case ``window``; README port table.

The same review found the edge order, the sampling instants, the pair-shorting
reset, the clock generator margins, the default-bit filter, start-up, the
speed pin and overload sound at both crossings.

3. Review of the first landing
==============================

The first transistor-level modulator was read as netlists and waveforms at
tt, profiled in short runs and checked with one clocked experiment, and the
revised architecture then went to one more reviewer with no part in it (V).
The findings and what was done about each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - N1
     - The noise bench referred OTA1's noise to the modulator input through
       the hold-phase gain (Cs1 + Ci1 + Cp)/Cs1, about 3.6, and read
       86 nV/rtHz at tt, while a slow voltage at OTA1's input reaches the
       modulator input with unity gain in the clocked integrator.
     - serious
     - The noise bench is a command bench that cuts OTA1's input gate nets in
       the netlist in force and takes .noise in the integration phase,
       referred to a differential source at the cut. OTA1's current sources
       were lengthened and its pair widened (design notes 1.19 to 1.26).
     - ``noise_integ1`` at tt, slow and fast; ``referral`` at tt.
   * - N2
     - A 288-clock transient took 19 CPU minutes at tt and 42 at the slow
       corner (3,000 Newton iterations a clock on 264 transistors), and CI
       took 73 minutes on eight cores.
     - serious
     - 218 transistors in place of 264 (one refresh bank, NMOS resets,
       merged switches, unused phase lines removed, with 8 more in the
       clock generator), KLU in every transient, trapezoidal integration.
       The target of 250,000 device evaluations a clock is not reached: the
       robust setting takes 1,650 to 2,100 iterations a clock.
     - CPU times of every bench and CI's wall time in the README;
       ``ci_time`` in ``signoff/pending`` while over.
   * - N3
     - The transient stopped with "timestep too small" at 0.537 of a clock
       period, in 3 of 18 mismatch runs.
     - serious
     - Traced to a NaN returned after a failed Newton iteration, from which
       ngspice's retries do not recover. The clock generator's delays were
       rebuilt with edges near 1 ns and the benches run trapezoidal at
       trtol = 2 with a 3.9 ns step limit. The first failing device
       evaluation is not found, and a sample that still stops stays open
       (design notes 1.27 to 1.29).
     - ``dc_tracking`` at every corner, 18 samples; ``startup`` and
       ``referral``.
   * - N4
     - OTA1's slew rate at the slow corner, 40.3 V/us, was below the 45 V/us
       of the budget, and not listed.
     - minor
     - The ota1 bench prints the slew rate at every corner and mode. In the
       CI run it reads 44.4 V/us at the slow corner in the audio mode, still
       short of 45 V/us; the step of 0.45 V a side slews in about 10 ns of
       the 36 ns left of p2 at ss, 3.0 V, 85 C. At the specification's
       corners the largest DAC step is within 1.1 mV of its final value
       40 ns into p2, but at ss, 3.0 V, 85 C (slow_hot) integ1 settles
       with a 6.9 ns time constant (design note 1.49), and sndr_audio is
       unmet there (case C1). The model bench takes five DAC steps of integ1
       at the corner and carries their shortfall into the loop as a gain and
       a cubic term, and prints the in-band share as ``settling_v2``.
     - ``ota1`` bench, ``slew_vus`` and ``step_error_pct``; model bench,
       ``settling_v2`` at every corner. In the CI run on 20f6835 it read
       3.0e-11 V^2 at the slow corner in the audio mode (sndr_audio
       94.1 dB there) and under 1e-11 V^2 elsewhere; model bench at the
       crossings, runs/crossing_model_*.txt.
   * - V1
     - ``signoff extract`` writes integ1 flat, so benches that build their
       own integ1 from the network and ota1 stay schematic and device
       probes fail.
     - serious
     - The noise, referral and ota1 benches read $SIGNOFF_NETLIST, flatten
       integ1 and cut the gate nets (vgp, vgn, cmctl) at the devices whose
       gates they are, with Cp from an AC test at the cut. The ota1 bench
       finds its devices by their terminal nets, and each figure line says
       whether integ1 was the schematic or the extraction.
     - ``tests/cutgates.test``, ``tests/ota1.test``; the ota1, noise and
       referral benches on the extracted integ1 in CI.
   * - V2
     - The CPU budget did not close, with the referral runs, the model's
       decks and the extracted integ1 uncounted.
     - serious
     - Every transient is counted in the README's CPU table. The project's
       own extraction (``layout/extract.tcl``) flattens integ1 and merges
       parallel fingers, so the extracted integ1 holds 55 transistors (the
       schematic's 54 and one merged pair dummy) in place of 435 fingers.
       The model bench runs short block decks (3.5 to 4.1 minutes a run)
       and the agreement bench gives the model only the ratios, the gains
       and the quantizer's offset and hysteresis, so its cost is its dc
       deck. Both are in the CPU table; CI still runs over its aim.
     - README CPU table; ``transient_cost`` and ``ci_time``.
   * - V3
     - Widening the pair to halve its 1/f noise power doubles Cp, lowers the
       slew rate at the slow corner to about 32 V/us and needs more current
       than the 5 mW row allows.
     - serious
     - The current sources were lengthened first and the pair was sized
       last, within the slew rate and the power rows. The fast corner stays
       over its limit after three recorded attempts.
     - ``ota1`` slew rate at slow, ``power_audio``, ``noise_integ1``.
   * - V4
     - integ1 and its leaves hold ideal capacitors, which LVS refuses.
     - serious
     - integ1, ota1, sccmfb, tgate, nswitch and nswitch8 hold no ideal
       capacitor. The estimates of the shared leaves moved to integ2, the
       summer and the comparator bench, and integ1's own come from the
       extraction.
     - LVS of integ1 in ``signoff/integ1.toml``.
   * - V5
     - The 60 mV referral evidence bounds the gain only to about 25 %.
     - minor
     - A referral bench compares 0.3 V at the cut with 0.3 V at the input
       over clocks 33 to 288 and judges the gain within 5 % of one.
     - ``referral`` at tt.
   * - V6
     - The model would take OTA noise at its baseband density and reuse the
       20 kHz average in the 4 kHz band.
     - minor
     - The noise bench prints the white density, the p2 noise bandwidth and
       the 20 Hz to 4 kHz figure. The model bench runs the noise bench at
       its corner and builds the OTA's sampled noise from the in-band
       average plus the white density folded from the p2 noise bandwidth,
       taking the 4 kHz figure in the listening mode.
     - Model bench at every corner, ``ota_noise_v2`` and
       ``ota_folded_nv``. In the CI run on 20f6835 the folded density read
       22 to 30 nV/rtHz in the audio mode and 49 to 70 nV/rtHz in the
       listening mode, and ``ota_noise_v2`` at most 2.0e-11 V^2.

4. Review of the changes in this landing
========================================

The clock generator, the single refresh bank, the NMOS switches, the new
ota1 and the noise, referral and harness benches went to one more reviewer
with no part in them (W). The reviewer ran short decks on copies of the
project and worked the cases below. The clock generator with its real
loads, the phase order, the switch resistances at the slow corner, the
refresh bank, the cut netlist and the referral window were found sound.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - W1
     - Every transistor noise source is a drain current, and in the clocked
       integrator a drain current does not act like the cut source. At the
       slow corner 10 mV at the cut moved v1 by b1 times 10 mV a clock, while
       the drain current that the static bench counts as 10 mV moved it as
       7.3 mV at the input would, a ratio of 1.38. The noise row may
       therefore read 16 to 17 nV/rtHz at the fast corner on the input the
       specification names, against the 21.6 printed.
     - serious
     - None in that landing, where the row stayed judged at the cut. Since
       then a clocked referral of a current at the pair's drains decides
       the referral, and the row is read at the virtual grounds (case C3).
     - ``referral_current`` row; ``noise_integ1`` at every corner.
   * - W2
     - The solver retry in the harness could not rescue a sample, because
       signoff voids a run whose log carries "Timestep too small" anywhere.
     - serious
     - The retry was removed, so a stopped sample fails openly.
     - ``dc_tracking`` and ``startup`` with mismatch.
   * - W3
     - integ2's pair short gave the bottom plates' common mode no return,
       and its channel charge drove ota2's virtual-ground common mode 0.23
       to 0.37 V above vcm after 100 clocks, which cut the worst saturation
       margin at the slow corner from 504 to 205 mV.
     - minor
     - Each bottom plate is taken to vcm by its own NMOS in p2 (design note
       1.30).
     - 100-clock run at tt printing the common mode (design note 1.30).
   * - W4
     - The summer's pair shorts left the comparator's input common mode 0.25
       to 0.39 V below vcm at the decision. No row failed: the slack at ss,
       3.0 V, 85 C fell from 12.0 to 11.7 ns with the inputs 0.3 V low.
     - minor
     - As W3, each summer bottom plate is taken to vcm on p2d.
     - 100-clock run at tt printing the common mode (design note 1.30).
   * - W5
     - The clock generator draws about 0.94 mW at tt against the 0.3 mW of
       the plan's power table, mostly its 4.2 pF of chain capacitors, which
       leaves 0.3 mW to the 5 mW row.
     - minor
     - None. The power row is met with that margin, and the gap chains
       cannot shrink while the gap at ff, 3.6 V, -20 C is 2.4 ns against 2.
     - ``power_audio``; clkgen ``power_uw``.

5. Review of the drawn and modelled modulator
=============================================

The landing with integ1 drawn, the loop model and the datasheet was read as
netlists, layout and extraction, with short runs at ss, 3.0 V, 85 C and at
the slow corner, a behavioural loop fed with the measured errors, and a
profile of the transient (C). The revised architecture went to one more
reviewer with no part in it (P). The cases that the model and its benches
answer are covered below; the sizing of integ1 for slow_hot, its new drawing
and the decimator are not built yet, and their cases name the pending row
that holds them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - C1
     - At ss, 3.0 V, 85 C the bottom plate of Cs1 moves from the last DAC
       level to x through the 200 ohm source, the input tgate and the 4 um
       top-plate switch in a 38 ns window, and samples x = +0.6 V with an
       error of 12.8 mV after y = +1 and 51.9 mV after y = -1. The model
       sampled ideally and no bench started p1 from a DAC level.
     - serious
     - slow_hot is a corner of every row but the 288-clock DC rows. The
       model bench's sampling deck runs integ1 from the real clock
       generator and the comparator-gated DAC, steps x over +-vfs after
       each DAC level, and the model adds the fitted error of each clock.
       The switches are not resized yet, so sndr_audio misses at slow_hot.
     - Sampling deck in the ``model`` bench at every corner;
       ``sndr_audio`` at slow_hot, in ``signoff/pending``.
   * - C2
     - A full DAC step falls 5.9 mV short at ss, 3.0 V, 85 C, mostly from
       switch resistance, and the step bench used bench phases with a 3 ns
       gap against the clock generator's 5.3 ns, from v1 near 0.
     - serious
     - The model's step deck runs on the same harness as the sampling deck
       and steps v1 from both ends of the swing (+-0.9 V) and back, twelve
       sizes of both signs; the transfer is fitted as an offset, a DAC level
       term, a gain, a bend and a cubic term against the charge actually
       sampled. integ1_step stays the drawn block's own row, on integ1
       alone, and holds at slow_hot too.
     - Step deck in the ``model`` bench; ``integ1_step`` in
       ``signoff/integ1.toml`` at four corners.
   * - C3
     - The noise row divided by the gain from the cut at the gates, which
       overstates a drain current by about 1 + Cp/(Cs1 + Ci1 + Cw).
     - serious
     - The referral bench applies +-20 uA across the input pair's drains in
       two 288-clock transients and compares the input equivalent with the
       static shift of the virtual grounds for the same current. The gain
       reads 1.02, so the noise row and the model's OTA noise are read at
       the virtual grounds, with the p2 noise bandwidth of a drain current
       at the Cs1 top plates (design note 1.54).
     - ``referral_current`` row; ``noise_integ1`` at every corner and at
       the six crossings (runs/crossing_noise_*.txt).
   * - C4
     - The in-band noise of the single-bit loop moves by 1 to 2 dB with the
       start, and single-run differences made contributions negative.
     - serious
     - The model's SNDR is the power mean of eight runs with seeds 1 to 8
       and start phases over half a period (design note 1.55), printed
       with the lowest run and the spread. Each contribution is the mean
       difference, run for run, against a base dithered at the comparator
       input, with its standard error (design note 1.56). An effect within
       its error of zero can still read slightly below zero.
     - ``model`` bench figures ``sndr_min_db``, ``spread_db`` and
       ``*_error_v2``; ``tests/sndr.test``, ``tests/model.test``.
   * - C5
     - A half-scale DC mean is 0.5 for almost any coefficients, so the
       agree row cannot see a wrong model.
     - serious
     - The agree bench also replays the model one clock at a time from the
       transistors' v1 and v2 at the fall of p1e and the bit they decided,
       with every loop parameter in force, and holds its next v1 to theirs.
     - ``agree_step`` row, with the limit derived in the README; tests of
       the model's own trajectory, a one-clock slip and a doubled b1.
   * - C6
     - The DAC charge drawn from refp depends on x, and the datasheet named
       no reference impedance.
     - minor
     - Not built yet.
     - ``reference_impedance`` in ``signoff/pending``.
   * - C7
     - The folding NMOS of the listening mode keeps 57 mV of margin at the
       slow corner from a fixed bias, and v1 reaches 0.54 V a side.
     - serious
     - Not built yet.
     - ``fold_bias_tracking`` in ``signoff/pending``.
   * - C8
     - The routing of integ1 is not mirrored (vgp to foldn 25.5 fF against
       vgn to foldp 5.1 fF).
     - minor
     - Not built yet.
     - ``integ1_mirrored_routing`` in ``signoff/pending``.
   * - C9
     - A 288-clock run cost 12 to 14 CPU minutes at trtol = 2, and CI about
       350 CPU minutes.
     - serious
     - The clock generator was redrawn with sharp internal edges, its early
       and main phases rising together and 46 transistors in place of 70
       (design notes 1.59 to 1.63). ngspice's default trtol still stopped
       most corners at every step limit tried, and trtol = 2 with 7.8125 ns
       stopped the fast corner (design note 1.64), so the harness keeps
       trtol = 2 and 3.90625 ns, where a run costs less than before but
       more than the 4 CPU minutes planned.
     - README CPU table; ``transient_cost`` and ``ci_time`` in
       ``signoff/pending``.
   * - C10
     - One cubic over +-vfs missed Cs1's steep sampled error, and
       sndr_audio read a false 79.0 dB at slow.
     - serious
     - Fitted over each run's inputs: 87.8 dB (model, CI on 974d573).
       Interpolated linearly outside CI, that table reads 85.2 dB.
     - ``model-sampling-steep``
   * - P1
     - A reference source resistance R puts an x^2 term on the DAC level,
       -87.5 dBc at 20 ohms and slow_hot, with no model term.
     - serious
     - Not built yet.
     - ``reference_impedance`` in ``signoff/pending``.
   * - P2
     - An open-loop replay of the transistors' bitstream integrates every
       residual, so a trajectory check either fails on harmless offsets or
       hides a coefficient error.
     - serious
     - The residual is taken one step at a time from the transistors' own
       state (case C5).
     - ``agree_step``; ``tests/model.test`` (own trajectory reads zero, a
       one-clock slip and a doubled b1 fail).
   * - P3
     - Four corners on every row need about 260 CPU minutes even at 4
       minutes a run.
     - serious
     - dc_tracking and agree stay at the specification's three corners;
       their slow_hot runs are recorded outside CI by ``make slow-hot``.
       Every item of CI is in the README's CPU table.
     - README CPU table; ``ci_time``; runs/slow_hot_*.txt.
   * - P4
     - The decimator's standard cells run at 1.2 V while the top has only
       the 3.3 V supply.
     - serious
     - Not built yet.
     - ``shavix:spec:decimator_*`` in ``signoff/pending``.
   * - P5
     - A decimator word marked valid can carry the modulator's settling
       after a restart.
     - serious
     - Not built yet.
     - ``shavix:spec:decimator_*`` in ``signoff/pending``.
