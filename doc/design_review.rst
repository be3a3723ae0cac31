Plan review
===========

The plan was reviewed before any circuit was designed. The reviewers had only the
specification and the plan, worked concrete cases through an idealised Python model of the
loop, and reported only faults that they could show. A second reading of the plan and the
specification, with no simulation, added the cases R1 to R3. A review of the first landed
design, which reran its whole-loop decks with more nodes saved and other integration
settings, added RV1 to RV5. A review of the landed model, layout and corners, which reran its
decks in copies with one part changed at a time, added RV6 to RV14, and a reading of the
floorplan and noise target added FP1 to FP4. A review of the settled circuit, which reran its
decks at levels and corners that the rows do not use and ran the model on small inputs and
with clock jitter, added RV15 to RV18. The table gives each fault, the change that answers
it and the run that covers it. Where the run is not built yet, the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The SR latch drove the DAC directly, so every DAC edge moved with the comparator's
       regeneration time. 30 ps of regeneration constant cost 2.8 dB of SQNR at -6 dBFS.
     - serious
     - A retiming latch clocked by an RC-delayed clock (four times longer in slow mode) sets
       the DAC edge 0.1 Ts after the sampling edge.
     - ``comparator`` bench at every corner: DAC edge at 10 uV, 1 mV, 100 mV and 300 mV,
       rows ``dac_edge_mean`` and ``dac_edge_spread``.
   * - DR2
     - Enable released the bank shorts, the input and DAC paths and the clock together while
       the bias was still starting, and the first integrator charged to about 0.6 V.
     - serious
     - The bias block's ready output holds the shorts, the paths and the clock until the
       bias and both CMFB loops have settled.
     - ``wakeup`` at every corner and with mismatch, with the project row ``wake_start_state``
       (both integrators under 20 mV when ready releases the loop). ``make crossings`` runs
       enable at four clock phases and once with a +FS DC input (doc/crossings.md).
   * - DR3
     - The K spread left out the resistor's temperature coefficient. At K = 1.39 the second
       integrator reached 0.64 to 0.78 V.
     - serious
     - F1 = 0.85 and Fq = 0.6 with new element values.
     - ``swing_fast`` and ``swing_slow`` with a 64-cycle pre-roll from reset, at every
       corner. ``make model-curves`` gives the model's peaks over 16,384 cycles at K = 0.75
       and 1.39 (doc/model_curves.md).
   * - DR4
     - Two free-running loops part within tens of cycles, so comparing their x1 peaks failed
       an accurate model about one run in three.
     - serious
     - The agreement bench replays the transistor run's own input and bitstream through the
       model's loop filter.
     - ``agreement`` at every corner (row ``swing_agreement``), which also starts the replay
       from the transistors' own x1 at the window and takes their own x2 in the resonator
       path (design notes). ``tests/test_agreement.py``: a 10% coefficient error reads about
       10%, unequal peaks give one figure in both orders, a missing or garbled record fails.
   * - DR5
     - A 2048-cycle Hann periodogram read 66.4 to 73.4 dB for one loop, depending on tone
       bin and start cycle.
     - serious
     - 4096 cycles after a 256-cycle pre-roll, a coherent tone, and a sine fit with DC whose
       in-band residual is integrated. The fit is weighted by the same Hann window as the
       residual spectrum (see the design notes).
     - ``tests/test_measure.py``: records cut from a 65,536-cycle ideal-loop bitstream read
       within 1 dB of the long record. With thermal noise and the blocks' own errors, the
       ``model`` bench reads the first 4096 cycles 2.74 dB from the whole at the slow corner
       (rows ``model_record_gap_fast`` and ``_slow``, listed in ``signoff/pending``).
   * - DR6
     - OTA2 at 20 MHz added about 8 ns of lag, so the loop delay reached 0.17 Ts at the slow
       corner.
     - minor
     - OTA2 GBW of at least 40 MHz. Both integrators use the same OTA at the same current.
     - ``stability_int2`` and ``ota_ac`` at every corner.
   * - DR7
     - Rs with C2 and the summing-node capacitance puts a pole in OTA2's feedback factor that
       costs 8 to 13 degrees.
     - minor
     - OTA open-loop phase margin of at least 65 degrees.
     - ``stability_int2`` with Rs and the real summing node.
   * - DR8
     - The run-time figures left out slow mode.
     - minor
     - Corrected figures. Planted circuit faults go on fast-mode rows.
     - The time of one whole CI run, in the README.
   * - DR9
     - Changing from slow to fast while running gives every K four times its value and both
       integrators clip for about 120 cycles.
     - minor
     - The fast pin changes only while en is low.
     - Port table of the datasheet, and ``make mode-change`` on the transistors in both
       directions (doc/mode_change.md). With the clock left at 2.56 MHz the loop did not
       recover within 149 cycles; it converted again 28 cycles after the clock changed.
   * - DR10
     - A clock buffer toggling 100 fF in power-down draws about 2 uA.
     - minor
     - The clock is gated by en and ready at the first gate after the pin.
     - ``power_down`` with the clock running at 10.24 MHz at 1.7, 1.8 and 1.9 V and 85 C.
   * - DR11
     - The kit's resistor model puts its substrate capacitance at the ends, hiding the
       distributed delay of long DAC resistors.
     - minor
     - Every resistor in a DAC path is four series devices, each far under 1.5 ns of RC/6.
     - ``comparator`` bench at the slow corner, with the DAC resistors as its load.
   * - R1
     - A slow mode whose ready never rises passes every row, because the slow swing rows have
       only upper limits.
     - serious
     - ready comes from a bias leg that is not cut to a quarter. The slow swing record is
       also fitted for its tone.
     - Project row ``tone_gain_slow`` (0.97 to 1.03) at every corner, and
       ``startup.ready_slow_us``.
   * - R2
     - Both OTAs can start with their outputs at ground during reset, where CMFB cannot pull
       the first stage down, and ready releases the loop with both common modes wrong.
     - serious
     - While ready is low every bank is shorted, each output tied to its own summing node,
       and a start guard on each first-stage output pulls it down while the sensed common
       mode is below about 0.5 V (RV6, RV13).
     - The project rows ``ota_start_*`` start the OTA in its reset connection from the state
       that power-down leaves with the outputs at 0 V, and from vdd, in both modes at every
       corner. ``make crossings`` ran ``wakeup`` from integrator nodes at 0 V and at vdd on an
       earlier design (doc/crossings.md).
   * - R3
     - The transistor SNDR tone at 32.5 kHz puts its third harmonic at 97.5 kHz, outside the
       band, so the row saw almost no distortion.
     - serious
     - The function bench uses bin 5 of 4096 (12.5 kHz), so the third and fifth harmonics lie
       in the band.
     - ``function`` (row ``sndr_transistors``). The ``model`` bench reads bin 80 of 65,536,
       the same tone, and refuses a tone at or above a fifth of the band.
   * - RV1
     - The simulator placed the DAC edge on its own time grid, 0.049 to 0.101 Ts after the
       clock (std 709 ps), so the transistor SNDR read 46.2 dB. The static retiming latch was
       also found in its other state during long time steps, with its clock low.
     - serious
     - The retiming latch stores its decision on the buffer gates, with no feedback, and
       every deck takes Gear with trtol = 1, bypass and KLU from the ``[spice]`` table (the
       noise deck alone keeps the sparse solver, because KLU breaks .noise). The delay
       line's slow-mode load and half its fixed load are MIM, because bypass misplaced the
       edge on gate-oxide loads.
     - Rows ``dac_edge_loop_spread``, ``dac_edge_swing_spread``,
       ``dac_edge_swing_spread_slow``, ``dac_edge_wake_spread`` and
       ``dac_edge_wake_spread_mismatch`` read the edge at the simulator's own time points in
       each whole-loop run. ``tests/test_edges.py`` tests the measurement.
   * - RV2
     - In power-down both latches sat at their balance point, so the operating point was not
       unique. Gear read 133 uA of power-down current and the trapezoidal rule 0.06 uA.
     - serious
     - ready holds the SR latch with q low and holds the retiming latch open, so dp is low
       and dn high while the modulator is off and at the first cycle.
     - ``power_down`` with the settings of every other deck, rows
       ``power_down_current`` and ``latch_state_off`` at 85 C from 1.7 to 1.9 V.
   * - RV3
     - The slow-mode swing miss (x2 at 0.673 V at the fast corner) came from the same
       misplaced edges.
     - serious
     - As RV1.
     - ``swing_slow`` at every corner with the row ``dac_edge_swing_spread_slow``.
   * - RV4
     - Accurate edges cost about twice the time points, and CI already took 60 minutes.
     - minor
     - KLU and bypass, repeated kit devices merged with m and mult (the OTA and bias units,
       and the three slow-mode units of each capacitor bank), one resistor piece where no
       distributed delay matters, and the SNDR record listed first. Other settings gained
       at most a few percent at equal edge accuracy (design notes).
     - The time of one whole CI run, in the README, and the cost table in the design notes.
   * - RV5
     - The datasheet gives neither the largest input that converts nor how the loop recovers
       from overload.
     - minor
     - The datasheet's overload section, from ``make overload`` on the transistors
       (doc/overload.md) and the model's SNDR against input level (``make model-curves``).
     - ``make overload``: DC up to 0.95 of full scale and a sine up to 0 dBFS convert, and
       both integrators are back within 0.64 V 51 to 56 cycles after a 1.5 times full-scale overload.
   * - RV6
     - Half of the in-band noise power (38.1 of 53.2 uV at tt) came from the OTA's start-up
       bleed, which is needed only before the loop runs.
     - serious
     - A start guard that conducts only while the sensed common mode is low replaces the
       bleed. The loads are l = 1.5, the input pair w = 72, the CMFB pair degenerated, and
       R1 and Rdac1 are 128 kOhm with C1 at 4.49 pF (design notes).
     - ``noise`` at every corner (rows ``noise_budget``, 34 uV at tt, and ``noise_corners``,
       38 uV), ``signoff/crossing.toml`` (row ``noise_crossing`` at ff, 85 C, res and cap
       high) and ``make noise-breakdown`` (doc/noise.md). The ``ota_start_*`` rows keep the
       start covered.
   * - RV7
     - The stretch row was set by thermal noise (70.95 dB at tt against 72 dB).
     - minor
     - As RV6. The path ratio was left at 1.87, because the noise alone meets the row.
     - ``model`` at tt (row ``sndr_fast_stretch``) and at every corner, with ``sndr_fast``
       and ``sndr_slow``.
   * - RV9
     - The power deck held two modulators and stopped with "timestep too small" at the fast
       corner, so the datasheet had no maximum power.
     - minor
     - The ``power`` bench runs one deck for each mode, one modulator each (sapct/power.py).
     - ``power`` at every corner, rows ``power_fast_corners`` and ``power_slow_corners``
       beside the locked rows at tt. ``tests/test_power.py``.
   * - RV13
     - In reset the OTAs drove their own CMFB reference through the divider, so vcm and the
       common modes wandered between 0.38 V and 1.74 V until ready.
     - serious
     - The summing nodes are no longer tied to vcm. Each output is tied to its own summing
       node, so the CMFB holds the common mode and nothing loads the midpoint.
     - ``wakeup`` at every corner and with mismatch, rows ``wake_vcm_hold`` (5 mV from 1 us
       after enable) and ``wake_ready_cm`` (20 mV when ready rises), with their mismatch
       rows. ``tests/test_post.py``.
   * - RV10
     - The drawn first integrator covered 0.248 mm2, five times what its devices need,
       because each long resistor was one strip and each row was as tall as its longest strip.
       The drawn C1 extracted 4.7% more than its MIM devices, so K of the input and first DAC
       paths was about 6% low.
     - serious
     - Long resistors are chains of unit strips, each bank is drawn over its own resistor
       arrays, and the OTA's capacitors over its sense strips. The first integrator covers
       74,920 um2 and the second 62,465 um2. The C1 units are sized on the extracted core (FP4).
     - ``signoff/core.toml``: area goals of integrator1 and integrator2 (at most 75,000 and
       65,000 um2), rows ``core_k_input`` and ``bank_ratio``.
   * - FP1
     - With a dummy ring and the MIM spacing, the first floorplan budget left too little area
       for the first integrator's OTA, switches and wiring.
     - serious
     - Budgets of 0.075 mm2 for the first integrator and 0.065 mm2 for the second, met by
       banks over their own resistor arrays with a grounded metal2 shield over the arrays.
       The shield covers the arrays alone, because over the whole bank it put 0.9 pF on each
       bottom plate and cost the second integrator 6 degrees of margin (design notes).
     - Area goals in ``signoff/core.toml`` (74,920 um2 and 62,465 um2 in the CI run), DRC and LVS
       of every leaf cell (``signoff/integrator1.toml``) and of both placed integrators.
   * - FP2
     - Folded resistors extract one device a strip, each with its own nodes, which would have
       slowed the SNDR record beyond CI's limit.
     - serious
     - scripts/reduce_extracted.py merges each chain of series unit strips into the pieces
       that the schematic lists, with the joints' capacitance shared between the piece's ends
       by position, and stops the build on a chain that does not close on a piece. Each unit
       strip is shortened by the heads it adds, so the merged piece has the chain's
       resistance. 64 cycles of the fast swing run take 31.6 s on the new netlists
       against 30.2 s on the old (medians of three runs in turn, design notes).
     - ``tests/test_reduce_extracted.py`` (a chain of known strips and capacitances, the
       chain from the other end, unequal pieces in both orders, chains that do not close,
       missing and garbled schematics), and the CI time of the SNDR record.
   * - RV12
     - The first integrator's slow-mode phase margin at the fast corner was 57.8 degrees on
       Magic's extraction against 55. (The model's overload is answered with the model at
       overload.)
     - serious
     - The OTA of the noise work (Cc 1.8 pF, Rz 4.8 kOhm) and the re-centred C1 leave every
       margin at 62 degrees or more.
     - ``stability_int1`` and ``stability_int2`` at every corner, rows ``pm_*_margin`` at 60
       degrees in both modes, and ``stability_core`` in ``signoff/integrator1.toml`` (row
       ``pm_int1_drawn_margin``, Magic's extraction unreduced).
   * - RV8
     - One 4096-cycle record spreads 1.3 to 2.2 dB (std), in the ideal loop too, so the rows
       asking the model's first 4096 cycles to read within 2 dB of its 65,536-cycle record
       are out of reach.
     - serious
     - The estimator's bias is held instead: the mean of the 16 consecutive 4096-cycle
       segments of the model's record within 1 dB of the whole, in both modes at every corner,
       with the segments' standard deviation printed. ``model_record_gap_slow`` stays in
       ``signoff/pending`` with its three attempts as ``out_of_reach``, and
       ``model_record_gap_fast`` is met by this record's draw.
     - ``model`` at every corner, rows ``model_segment_gap_fast`` and
       ``model_segment_gap_slow``. ``tests/test_measure.py`` (a record with a known segment
       mean and spread, and one too short for 16 segments).
   * - RV11
     - The crossings were recorded on an earlier design.
     - minor
     - ``make crossings`` ran again on commit 935f7b6, whose cells and layout are those of
       this release, with the corrected noise bench, the reset rows and the margin rows.
       Every judged case is within its rows. The full-scale wake-up case is listed unjudged,
       because the wake-up rows are stated at -6 dBFS and a full-scale DC input does not
       convert.
     - doc/crossings.md (55 runs, none failed, no judged figure outside).
   * - RV12 (model)
     - The model's OTAs never clipped, so its figures above full scale differed from the
       transistors'.
     - minor
     - The OTA sweep in its feedback network now drives 2.4 V, past the clip, and gives each
       OTA's clip level (1.73 to 1.77 V at tt). The model clips each integrator's output
       there and holds its charge at the clip. Alpha is still fitted up to 1.6 V, where the
       output is within 0.5% of linear.
     - ``make model-curves`` against ``make overload`` (doc/model_curves.md): at a 0 dBFS sine
       the model reads a tone gain of 0.990 against 0.991, and at 0.95 of full scale DC an
       error of -0.47% against -1.18%. ``tests/test_model.py``, ``tests/test_blocks.py`` and
       ``tests/test_model_curves.py``.
   * - RV14
     - At -3 dBFS the transistor loop showed a third harmonic of -72.5 dBc, which the model lacks.
     - serious
     - A 2048-cycle harmonic record (benches/linearity.sp) reads -83.5 dBc on this circuit and
       -83.5 dBc on the design that was reviewed. A sweep of one OTA change at a time and a
       linear first OTA put the first OTA's share near -85 dBc (design notes). No change was
       needed for the row.
     - ``linearity`` at tt beside the SNDR record, row ``hd3_minus3dbfs`` (at most -80 dBc)
       and ``dac_edge_linearity_spread``. ``make linearity`` (doc/linearity.md) at -6, -3 and
       -1 dBFS. ``tests/test_measure.py`` and ``tests/test_linearity.py``.
   * - FP4
     - Each drawn bank extracts about 4.7% more capacitance than its MIM devices, so K is
       about 6% low.
     - serious
     - Each bank's units are sized on the placed integrators, the fast-mode units smaller
       than the slow-mode ones because the coupling between the fast and the floating
       slow-mode plates adds to the fast unit alone: C1 22.49 and 22.87 um, C2 21.15 and
       21.71 um. The model reads C1 and C2 from the extracted networks.
     - ``signoff/core.toml``: rows ``core_k_input``, ``core_k_dac``, ``core_k12`` and
       ``core_kd2`` (each within 1% of its design value at tt), ``bank_ratio`` and
       ``bank_ratio2``, and the model bench's network runs.
   * - FP3
     - The noise target of 34 uV was asked for the stretch row, whose own formula allows
       38 uV, and the bleed's share alone left 37.1 uV.
     - serious
     - The bleed's noise is cut first, then the OTA and the resistors, to 29.6 uV at tt and
       at most 30.5 uV at the corners (34.95 uV at the crossing).
     - The same rows as RV6, and the model at every corner.
   * - RV15
     - The wake-up figure was the common-mode settling (0.37 to 0.56 us), while ready released
       the loop 1.3 to 2.2 us after enable, so the datasheet's wake-up time was not the time
       after which the modulator converts.
     - serious
     - The wakeup bench prints the time from enable to the first clock edge at or after ready
       from which both common modes stay within 20 mV and the next 256 cycles meet the
       wake-up rows. The ready timer is now an RC after the bias starts (four 176 um strips of
       res_high_po into 1.95 pF), whose spread over the corners is narrower than the bias
       current's. The datasheet's Operation section gives the ready window, and the results
       page the time to convert.
     - ``wakeup`` at every corner and over 5 mismatch samples, rows ``convert_time`` and
       ``convert_time_mismatch`` (at most 1.2 us), beside ``wake_ready_cm``,
       ``ready_after_bias`` and every wake-up row. ``tests/test_post.py`` (known answers for
       the mean and either peak, ready or the common modes last, no converting window, a
       record too short). The wake-up cases of ``make crossings`` (doc/crossings.md).
   * - RV16
     - The datasheet gave no small-signal figure, while a DC input of a few millivolts, which a
       bridge near balance delivers, appears as an in-band idle tone near -80 dBFS whose
       frequency follows the input.
     - serious
     - ``make small-signal`` runs the model at tt in both modes from the model bench's block
       figures: SNDR from -90 to 0 dBFS at four tone bins a level, the dynamic range (73.8 dB
       fast, 72.6 dB slow) and the largest in-band spur of 64 DC inputs from 0 to 16 mV, with
       the inputs that show an idle tone. One 0.5 mV input ran on the transistors (-76.2 dBFS
       at 5.4 kHz against the model's -79.0 dBFS at 6.6 kHz). The datasheet has a small-signal
       section.
     - doc/small_signal.md (model and transistors). ``tests/test_small_signal.py`` (a known
       tone's level and frequency, the larger spur in both orders, the dynamic-range crossing,
       missing and garbled records).
   * - RV17
     - The datasheet gave no clock jitter tolerance for the single-bit NRZ DAC and no source
       conditions.
     - serious
     - The model takes the clock's rms edge jitter, drawn from its own seeded stream, as the
       charge of the level error (old - new) d Fs on both DAC paths. ``make jitter`` gives SNDR
       against jitter in both modes (68 dB up to 57 ps rms in fast mode and 230 ps in slow
       mode, at most 1 dB of loss up to 22 ps and 96 ps) and runs the harmonic bench with the
       reference source raised tenfold. The datasheet has a conditions-of-use table.
     - doc/jitter.md (model and transistors). ``tests/test_jitter.py`` (zero jitter leaves the
       record unchanged, a known jitter on a known bitstream adds its predicted in-band power
       within 1 dB, a bad jitter fails, the thresholds in both orders).
   * - RV18
     - make overload read a tone gain of 1.0094 at -3 dBFS while every other level agreed to
       0.001. At the slow corner alpha was fitted over the start of the clip (0.131 /V against
       0.054 /V at tt). A comment in network1 gave the C1 units' old size.
     - minor
     - The tone gain was the estimator's: a plain fit of one period moves by one decision at
       the record's ends, worth 0.95% at that window's start, and over every one-period
       window of a longer record it spreads 0.989 to 1.011 where a Hann-weighted fit spreads
       0.9997 to 0.9999. make overload, the model on its terms and the swing benches now fit
       the tone gain under a Hann window. Alpha is fitted up to 0.1 V below the clip's onset
       (the drive where the incremental gain falls below 90% of its small-signal value), and
       reads 0.046 /V at the slow corner. The comments give 22.87 um units and the 18 pF
       slow-mode bank.
     - ``tests/test_records.py`` and ``tests/test_post.py`` (ideal-loop records whose window
       start makes a plain fit read 1% and 2% off), ``tests/test_measure.py``,
       ``tests/test_blocks.py`` (a sweep with a known clip onset and alpha, both sides in
       both orders, a clip too low to fit). ``make overload`` (doc/overload.md) and the
       model bench at every corner.
   * - RV19
     - The datasheet gave ready 0.63 to 0.92 us after enable (1.04 us at the slow corner, results
       page) and never said the clock must run when ready rises.
     - minor
     - Operation section and clock condition corrected.
     - Rows ``ready_time`` and ``ready_time_slow``, doc/crossings.md.
