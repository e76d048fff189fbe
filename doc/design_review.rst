Design review of the godtsc plan
================================

The plan was reviewed before design work by reading it against the specification, working concrete
cases through it by hand and on small per-period numpy models. Nothing in that review was simulated
at transistor level. A second reading of the plan found two more cases (S1 and S2), and the first
transistor-level runs found two more (D1 and D2), whose fixes changed the plan. After the whole biquad
ran on transistors, a reader outside the design went through the circuit as built, including the D1 and
D2 changes, by reading, arithmetic, a per-period model and short block simulations, and found C1 to
C4. Every fix below is in the circuit, the benches or the trim code, and the right-hand column names
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The held output lags c·(U1 + V1) by the output buffer's time constant. A fit whose numerator
       is fixed at b·(z² − 1) takes that lag as Q and gain: at 1.2 µs it reads Q 2.95 and +1.9 dB
       where the part has Q 1.99 and −0.1 dB, and trim then leaves fc 1.9% high.
     - serious
     - The fit keeps a free numerator (b2, b1, b0) and takes the output offset from samples before
       the step. Each output buffer has at least 10 µS, and the summing node stays under 0.1 µs.
     - pytest ``test_fit`` on lagged sequences (0.3 µs and 1.2 µs); the trim bench's centre gain
       against the function bench's 1 kHz tone gain at tt.
   * - R2
     - A one-shot code predictor that assumes fc ∝ imaster corrects only 60% of the error, because
       gm grows as I^0.6 at gm/ID ≈ 10. At ss with high capacitance it leaves fc 3.7 to 5.2% low.
       There was no clamp, so a code of 33 wrapped to 1.
     - serious
     - Secant search on ln fc against ln(38 + code) from a slope of 0.6, stopping when two adjacent
       codes bracket 1 kHz, clamped to 0 to 31, at most six runs. An end code more than 1% off is
       reported as it is.
     - pytest ``test_trim`` on plants with f0 = 857 Hz and 1160 Hz and on one that cannot reach
       1 kHz; the trim bench at ss_cold and ff_hot.
   * - R3
     - With a span of 51 to 82 units the DAC cannot reach 1 kHz at the high-capacitance corner,
       where the untrimmed fc is 830 to 886 Hz.
     - serious
     - imaster = (38 + code)/51 · iref, a current span of 1.82 and default code 13.
     - the DAC bench at every corner (rows ``dac_span`` and ``dac_monotonic``); the trim bench at
       ss_cold and ff_hot.
   * - R4
     - Regular-threshold transmission gates are below threshold near vcm at ss, 0 °C and 1.62 V.
       The output switch into 3 pF then has a time constant near 10 µs.
     - serious
     - Low-threshold devices in every transmission gate. Their off-leakage at ff, 70 °C is counted
       in the leak budget.
     - the switch bench (on-conductance over vcm ± 150 mV, off-leakage); the thd and centre_gain
       rows at ss_cold.
   * - R5
     - With the dump node at vcm, about 27 fF on the steering node of the first integrator leaks
       0.0027 of the state a period, which costs 4.5% of Q.
     - serious
     - The dump node is held at U by a diode-connected transconductor whose other input is U, so the
       phase-1 edge moves no charge that depends on U.
     - the charge bench's leak a period; the q row.
   * - R6
     - One-finger dump loads run near the end of their range with a 20 mV tone at the centre.
     - minor
     - Each dump load has as many fingers as the transconductors it absorbs (9 and 6).
     - the thd row.
   * - R7
     - A THD window that opens with the tone reads the start transient (−38 dBc for a linear filter).
     - minor
     - The tone runs 100 periods before the window opens.
     - pytest ``test_spectrum`` on a tone through the reference H(z) and on a known harmonic.
   * - R8
     - The noise estimate left out the summing stage, which the output hold samples, and its band
       was not named.
     - minor
     - The noise row integrates 500 Hz to 2 kHz and includes the summing stage.
     - the noise bench (row ``noise``, a stretch row, estimated from .noise of the blocks).
   * - R9
     - ±150 mV on the states holds inputs up to 90 mV peak, not 100 mV.
     - minor
     - The stated input range is 90 mV.
     - an amplitude sweep on the model (not built yet, listed as pending).
   * - S1
     - Noise on the samples biases an equation-error fit, because the regressors y[n−1] and y[n−2]
       are noisy. About 144 µV rms per sample makes a 1 kHz part read about 1.2 kHz, and production
       trim would then leave fc far low. Transient simulation is noiseless, so no bench sees it.
     - serious
     - The fit is refined by output error with the initial state free, and repeated steps can be
       averaged.
     - pytest ``test_fit`` with 150 µV rms of seeded white noise on the step record; the
       fit_noise bench (row ``fit_noise_fc_error``), first at most 0.25% rms over 200 readings of 16
       averaged steps with white noise, now at most 0.1% with the production reading of T2.
   * - S2
     - With the output switch after the buffer, ``out`` is a bare capacitor while the sample is held.
       A next stage that samples 2 pF in phase 2 shares charge with it and loses 3.5 dB at 1 kHz
       (14 dB if it is reset each period).
     - serious
     - A second unity-feedback buffer after the hold capacitor drives ``out`` for the whole period.
     - the sampled-load bench (row ``sampled_load_loss``), whose 2 pF load is switched in during
       phase 2 and reset in phase 1.

   * - D1
     - The dump load was a diode-connected tsc_gm whose long input stack puts about 0.23 pF of gate
       a finger on U. In phase 2 the steering current lifts the dump node by I/gm, the load's tail
       follows, and U picks up 0.028 of that move, which the hold buffer copies onto V. The cross term
       V2 = U2 + 0.028·V1 acted as an extra damping of about 0.006 a period on each integrator, so the
       biquad read Q 1.83 and −0.92 dB after trim at tt.
     - serious
     - The dump load is a leaf cell of its own, tsc_dump: the tsc_gm tail unit, a short
       low-threshold pair (about 0.58 µS and 1 µm² of gate a finger) and a PMOS mirror, with the same
       finger counts. The coupling falls to 0.0003.
     - the q, centre_gain and centre_gain_mismatch rows; the function bench's 1 kHz gain.
   * - D2
     - Regular-threshold input pairs in tsc_gm leave the tail 33 mV at ss, 0 °C and 1.62 V with both
       inputs 150 mV below a 0.9 V vcm, so the finger carries 28 nA in place of 44 nA.
     - serious
     - The pair is nfet_01v8_lvt, a self-cascode stack whose short top device restores gm/gds to
       about 700.
     - the gm_dc bench at every corner; the thd and q rows at ss_cold.
   * - C1
     - The trim range ended at both corners: ff_hot trimmed to code 0 at +0.25% and ss_cold to code 30,
       while the untrimmed centre spreads with a sigma near 0.8% from mismatch. One fast part in five
       would then trim above +1%.
     - serious
     - The master diode, the vbn copy and the vbn diode of tsc_bias have four times their area, which
       took the sigma at ss_cold to 0.56% but left 0.80% at ff_hot, where one sample of ten still
       trimmed to +1.93% at code 0. The corners' spread at one code (1.42 in fc) is set by the MIM
       corner and the pair's gm at a fixed current, so the DAC's span was widened from 38 fixed units
       of 51 to 34 of 48 (1.91 in current, enough with the drawn core too), at the price of a step of
       about 1.8% in fc at the lowest codes.
     - ``make corner-mismatch`` and ``make corner-mismatch-drawn`` (ten samples at ss_cold and ff_hot,
       schematic and drawn core, table in doc/corner_mismatch.md, all met); the rows
       ``trim_range_low`` and ``trim_range_high`` (range bench at every corner, at least 2.2%, twice
       the 1.06% sigma of the drawn core's samples; 2.51% and 2.61% with the extracted core on the
       linear DAC, 3.72% and 3.28% on the ratio DAC of T1).
   * - C2
     - vcm took 6/49 of the trimmed imaster, so it rose to 1.014 V at code 30 at ss, 0 °C, 1.62 V,
       where the mirror-side input device of tsc_gm runs out of drain voltage above vcm. A transistor
       run there read −32.4 dBc at 90 mV of input.
     - serious for the input range
     - tsc_dac has a common-mode branch of 3 units of iref ahead of the trim, which tsc_bias mirrors
       1:2 into the vcm load, so vcm no longer moves with the code (0.925 V to 0.975 V over every
       corner, supply, temperature and code). The same sweep now reads −64.1 dBc at 20 mV and
       −42.7 dBc at 70 mV, and the input range at −40 dBc is 79 mV.
     - ``make thd-sweep`` (20 to 90 mV at ss_cold and code 31, table in doc/thd_sweep.md); the rows
       ``vcm_window`` and ``vcm_window_high`` (DAC bench over every code at each corner, supply and
       temperature).
   * - C3
     - Each tsc_dump is a unity-feedback follower, and the stability bench covered only the tsc_buf
       loops.
     - serious against the check
     - The stability bench opens each dump loop between its dump-side gate and drain (voltage and
       current injection), in the real steering front end of each integrator with the steering node
       on the dump node and alone. The margins are 65° to 70° at every corner (65.0° at ff_hot at
       worst), and these loops now set the row. Reading the closed loop from u, as the buffers are
       read, comes out about 5° low because u couples straight onto the small dump node.
     - the row ``buffer_stability`` (``phase_margin_deg`` is the least of eleven loops); the crossing
       runs (doc/crossings.md).
   * - C4
     - CI would pass 30 minutes once every whole-biquad run carries the extracted core.
     - minor
     - Simulated finger by finger, the extracted tsc_int1 cost about 1.2 s a period against 0.60 s,
       and CI took 56 minutes and 258 processor-minutes on 8 cores. The whole-biquad benches now take
       the extraction with its parallel fingers merged (about 0.6 s a period), and CI takes 30.7
       minutes and 136 processor-minutes. Long sweeps stay in make targets (corner-mismatch,
       thd-sweep, crossings).
     - README's verification section, from the clean-clone CI runs of commits 812a460 and e79efb0.

The plan's H(z) derivation for the stated switch phases, the chosen finger counts (992 Hz, Q 1.99,
−0.04 dB), power-up, offsets, the DAC's MSB step, junction leakage at 70 °C and the MIM area were
checked in the same reading and found sound.

Review of the fourth-order ladder
---------------------------------

The ladder is a second filter on the same cells, so it was reviewed in the same way once it ran on
transistors. A reader outside its design went through the specification, the plan, tsc_ladder4, its
notes, its per-period model and its bench, by reading, arithmetic on the ideal per-period model and
the stored transistor records, with no new circuit simulation. The figures below are from that model
unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The pole polynomial is matched at one scale of k only. The termination damping grows as k
       and each loop's extra damping as k², so the shape follows τ and the untrimmed gm. At
       s = 1.52 (ff_hot, 2.5 µs) the Butterworth pair has merged into one peak of +8.6 dB, and the
       ladder oscillates from s = 1.90, that is from a phase 1 of 12.5 master cycles at ff_hot, 14.9
       at tt and 17.8 at ss_cold, while tsc_phase_gen accepts up to 31. Gain and selectivity were
       judged at 2 µs only.
     - serious
     - Not fixed in the circuit. The cure is to let U2 and U4 integrate the freshly held V1 and V3
       (an LDI loop), which changes the integrators' timing. The usable phase-1 width at code 13 is
       stated as 6 to 10 master cycles in the datasheet and the README, and the shape of the
       response is now judged at 6, 8 and 10 cycles at every corner.
     - the row ``ladder_shape``; the datasheet's ladder section.
   * - L2
     - The ladder rows pass a one-finger slip. With the shunt tank's feedback at 6 fingers (loop
       product 36 for 30) the centre moves +5.6%, the gain +0.95 dB and the selectivity stays at
       37.6 dB, all inside the rows, and the tuning row is blind to finger counts. No fault
       exercised the ladder.
     - serious
     - The bench compares each fitted response with the ideal ladder centred on the same
       frequency, from half to twice the centre, and a row holds the largest deviation within
       ±0.75 dB (a leak of 0.002 a period with a buffer gain of 0.995 gives −0.6 dB). The slip is
       planted as a fault.
     - the row ``ladder_shape``; the fault ``ladder_shunt_fingers``.
   * - L3
     - The largest state gain grows with the scale of k: 1.72 at s = 1, 2.27 at ff_hot and 2 µs,
       4.19 at ff_hot and 2.5 µs. The input that keeps the states within ±150 mV is 87, 66 and 36 mV.
     - minor
     - The datasheet gives the ladder's input range with the width and corner it holds at.
     - the datasheet's ladder section (from the per-period model, not a transistor run).
   * - L4
     - The d_cosim tuning row compares against the ideal ladder at the measured τ, so a phase
       generator that made 1.75 and 2.75 µs would still pass.
     - minor
     - A row holds the phase 1 that tsc_phase_gen gives the ladder within 1 ns of the width in
       master cycles times 250 ns.
     - the row ``ladder_cosim_width``.

The ideal H(z) of the rounded finger counts, the ladder's sensitivity to mismatch (centre sigma
0.6%, gain sigma 0.1 dB at s = 1 over 2000 draws), its sensitivity to leak and buffer gain, its
stability at 1.5 and 2.5 µs at every corner (pole radius at most 0.976), the fourth-order fit on 80
samples, and the centre and selectivity measures were checked in the same reading and found sound.

Review of the macro as specified
--------------------------------

Once every row of the specification stood, two stretch rows aside, a reader outside the design went
through the specification, the plan, the README, the datasheet, the cells, the trim and fit code, the
model, the phase generator and the failure notes, by reading, by the records of the clean-clone CI
run of commit 8a78a84 and by small numpy models, with no new transistor run. Its findings T1 to T5
changed the plan, and a reading of those changes against the built design, the kit's model text and
a per-period model of the ladder found P1 to P5.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The linear DAC's step is 1/(34 + code) of the current, worst at code 0, where the fast corner
       trims. At ff_hot codes 0, 1 and 2 read 974.9, 993.99 and 1012.38 Hz, steps of 1.96% and
       1.85% in fc, so half a step takes 0.98% of the 1% and about 3% of fast parts trim outside it.
     - serious
     - tsc_dac is a ratio DAC, imaster = iref·(78 + code)/(78 + 31 − code), whose relative step is
       2.22% of the current at every code, about 1.3% to 1.45% in fc.
     - the DAC bench's largest current step (row ``dac_step``); the trim bench's fc step between
       the two codes that bracket 1 kHz (rows ``trim_bracket_step`` and
       ``trim_bracket_step_mismatch``); ``make corner-mismatch-drawn``.
   * - T2
     - The fit_noise row drew white noise, where the circuit's noise is partly shaped by H(z) like
       the step response. Drawn that way, 16 averaged 10 mV steps read fc with 0.50% rms.
     - serious
     - fit_noise draws every source of the noise bench at its own injection point and level through
       the per-period model, and the production reading (godtsc/trim.py) averages 640 alternating
       10 mV steps, 1.84 s a code.
     - the row ``fit_noise_fc_error`` (at most 0.1% rms); pytest ``test_reading``; the datasheet's
       trim procedure.
   * - T3
     - tsc_phase_gen accepts phase-1 widths at which the ladder oscillates (from 12.5 master cycles
       at ff_hot), and the ladder's shape row, judged against an ideal ladder of the same scale,
       cannot see it.
     - serious
     - Not covered yet: the width clamp at 16 cycles and the ladder in LDI timing are later work.
       The ladder stays specified for 6 to 10 master cycles.
     - not covered yet.
   * - T4
     - The kit's combined models scale the corner shift of the threshold by the instance width (1.55
       for a 0.42 µm nfet_01v8 finger, 1.04 for eight written as one 3.36 µm instance). The cells and
       the merged extraction wrote total width, so the end corners read closer together than the
       drawn fingers: the finger-by-finger extraction read the range margins at 1.92% and 2.08%
       where the merged one read 2.51% and 2.61%.
     - serious
     - Every multi-finger kit device is written finger-true, one instance of the finger's width with
       m = N and mult = N and one finger's junctions, in the cells and in the merged extraction.
     - ``make fingers`` (one device as separate fingers, one wide instance and the finger-true form,
       doc/notes/finger-true-netlists.md); pytest ``test_merge_fingers``; the rows
       ``trim_range_low`` and ``trim_range_high``.
   * - T5
     - Drawing the rest of the macro finger by finger would take a whole-biquad period from about
       0.6 s to about 3.3 s of processor time.
     - serious for the next step
     - tsc_int1, tsc_int2, tsc_sum, tsc_sh and tsc_dac are drawn. Each has a configuration of its
       own that judges its finger-by-finger extraction, and the whole-biquad benches take every one
       merged into the finger-true form (tools/merge_fingers.py), which keeps the schematic's device
       count. t_p at tt went from 0.389 s with tsc_int1 alone drawn to 0.433 s with all five.
     - README's verification section (t_p before and after, CI's wall and processor time);
       ``make extracted``.
   * - P1
     - A ratio DAC with A = B = 78 shifts the range up and leaves ff_hot at code 0 only 1.8 to 1.9%
       under 1 kHz.
     - serious
     - The plan took A = 77 and B = 79. On the finger-true cells the range bench then read ss_cold
       only 1.93% over 1 kHz at code 31, under the 2.2% row, while ff_hot kept 5.15% under it at
       code 0, because the finger-true corners moved the fast end down by about 1.4% in fc. The DAC
       has A = B = 78 (doc/notes/ratio-dac-centre.md), which reads 3.72% at ff_hot and 3.28% at
       ss_cold.
     - the rows ``trim_range_low`` and ``trim_range_high``; ``dac_span``.
   * - P2
     - The ladder's LDI phases were split by integrator index, which keeps a two-delay loop between
       int1 and int3.
     - serious
     - Not covered yet: the ladder in LDI timing is later work.
     - not covered yet.
   * - P3
     - The names p1b and p2b already mean the complements of p1 and p2, so the delayed phases need
       names of their own.
     - serious
     - Not covered yet: the delayed phases (p3, p3b, p4, p4b) come with the LDI ladder.
     - not covered yet.
   * - P4
     - A larger trim step compresses the pairs: a 40 mV step reads fc about 1% low against 10 mV.
     - serious
     - The step is the largest whose fc is within 0.05% of a 5 mV step's at ss_cold and code 31,
       from one transistor run: 10 mV (20 mV reads 0.066% low).
     - ``make trim-step`` (doc/trim_step.md).
   * - P5
     - The CI budget was set against the 120-minute limit, not the 30-minute aim.
     - serious against the check
     - The function bench's three tones run in one transient, and CI's wall and processor time are
       written in the README against the 30-minute aim.
     - README's verification section.
   * - M1
     - The datasheet offered the phase-1 width as the biquad's tuning (other widths fail Q and gain)
       and high-impedance vcm as a source's common mode.
     - serious
     - Biquad specified at 2 µs; vcm drives gates only.
     - Documents only; no bench.

The minor findings were taken up too. The datasheet's output offsets are the step fit's settled
offset, not the mean of the first samples after the start. The supply current is also given at the
trimmed code at every corner and at code 31 at 70 °C and 1.98 V (rows ``supply_current_trimmed``
and ``supply_current_highest_code``). The model's 1.0 to 1.3% fc offset against the transistors is
not found yet (doc/notes/model-fc-agreement.md), so its trim yield does not stand for the transistors'.
