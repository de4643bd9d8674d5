Design review
=============

The plan was reviewed before design work started, by reviewers who had only the specification
and the plan, and a second set of cases was found later by reading the plan against the
specification. Every finding below was accepted and the plan carries its fix. No requirement
was eased. The last column names the bench or test that covers the finding, or says that it
has not run yet and which part will run it.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A ref-clocked counter of fb edges sees only the beat of two 125 MHz clocks, so every
       band trial reads low and every cold start ends in cal_fail.
     - Blocks cold start
     - Counter clocked by fb, window opened and closed by ref through a two-flop synchroniser,
       count read after it freezes.
     - Not run yet. The logic bench (dpc_band_search in the model) will run cold starts at
       both ends and the middle of the range at every corner.
   * - DR-2
     - Keeping the highest code above target leaves the lock point up to 0.23 V from
       mid-window, and the loop-gain spread then exceeds what the bandwidth rows allow.
     - Bandwidth at band-edge channels
     - Count code k+1 as well and keep the nearer code, lock point within 0.12 V of
       mid-window.
     - Not run yet. The model will print bandwidth, phase margin and lock-point vctrl for
       every channel at every corner.
   * - DR-3
     - A static CMOS synchroniser and gating latch at 3.84 GHz has no resolution time at the
       slow corner and passes a 38 % high phase.
     - Runt at slow
     - Both synchroniser stages and the gating latch are CML latches on the /2 output, and
       gating comes ahead of the CML-to-CMOS converter.
     - gate bench (enable swept across the clock phase) at typ, slow and fast in CI. The
       slow-cold and fast-hot-low-supply crossings have not run yet.
   * - DR-4
     - Without a reset the gate stages may start high while the oscillator starts, so the
       first narrow edges pass.
     - Breaks the no-runt rule
     - Asynchronous power-up clear (por) of the whole gate with the output held low, and the
       oscillator parked until bias has settled.
     - gate bench, supply ramp from 0 with por.
   * - DR-5
     - An out-of-bank channel within a few counts of the end band passes, the loop rails and
       the gate opens on an unlocked clock.
     - Breaks calibration failure
     - Immediate rejection of bad integer parts and N above 30.72, end-band test at half a
       span less the count error, closed-loop frequency check before release.
     - Not run yet. The logic bench will run words just outside the bank at both ends, an
       invalid integer and a word above 30.72.
   * - DR-6
     - A sink-trim loop that runs alongside LMS toggles between two codes forever and adds a
       spur near -32 dBc.
     - frac_spur, jitter
     - Trim runs once between lock and LMS and freezes at its first sign reversal.
     - Not run yet. The model will check the trim code over 65536 cycles.
   * - DR-7
     - Near an integer the loop tracks the residue ramp and hides the gain error, so LMS
       crawls and the held error shows as a spur.
     - Spurs on near-integer channels
     - LMS runs on the word 1/64 further from the integer, and the gain is then held.
     - Not run yet. The logic bench and the model will run a channel 1/1024 off integer.
   * - DR-8
     - A DTC code that changes while an edge is inside the DTC moves that edge by 27 to
       53 ps once per residue wrap.
     - frac_spur margin
     - Local code register in the DTC loaded on the falling edge of its output, fb held
       high for at least 3 ns (see R2-1).
     - dtc bench, case dr8 (code stepped 0 to 127 about 50 ps after the input edge), held
       by the project row dtc_code_change (within 2 ps) at typ, slow and fast in CI.
   * - DR-9
     - bbpd_q changes 0.1 to 0.8 ns after fb and is captured by fb, a hold race that loses
       the wrap edge's decision.
     - LMS accuracy
     - BBPD decision retimed on the falling edge of ref inside the block, captured one fb
       cycle late and paired with the residue delayed alike.
     - bbpd bench, project row bbpd_retime (the decision changes at least 4 ns after the
       reference rises) at every corner in CI. The pairing in dpc_lms has not run yet; the
       logic bench will check it.
   * - DR-10
     - An 80 ns whole-deck step shows only the proportional slope, and the plan's CPU total
       overran the CI aim.
     - Weak model check, CI time
     - One whole-deck bench a corner over 25 reference cycles, settling cut to 1.6 us,
       whole-deck runs first.
     - loop_tran and loop_settle print their time points and CPU minutes, and the
       throughput note keeps them with the CI wall time. 25 whole-deck cycles would take
       about 65 minutes a corner, so loop_tran runs 12.
   * - DR-11
     - At 2.7 ps steps the trapezoidal rule runs the tank about 1300 ppm slow, so a vctrl
       preset from the oscillator bench drifts 49 ps over ten cycles.
     - lock_sign, model_agreement
     - vctrl preset from a three-cycle open-loop run of the same deck with the pump in
       tri-state.
     - loop_tran prints the frequency error it cancelled (preset_freq_error_ppm, -347 ppm
       at typ and -91 ppm at fast).
   * - DR-12
     - Twelve fb cycles without a toggle edge detect reference loss after 8 to 14 missing
       periods.
     - Breaks the eight-period rule
     - Threshold of six fb cycles.
     - Not run yet. The logic bench will stop the reference at every phase of the toggle.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The logic launches a new DTC code on the rising edge of fb, and with fb high for only
       1 ns the DTC register can load before the code has settled at the slow corner, taking
       the old code, the new one or a mixture.
     - frac_spur
     - fb stays high for at least 3 ns. The flow must constrain the code outputs to settle
       before the earliest fall of the delayed fb, setup included.
     - mmd bench, project row fb_high (at least 3 ns) at every corner in CI. The output
       constraint has not run yet; the flow script will carry it.
   * - R2-2
     - An asynchronous reset of a running gate cuts the output high phase to about 50 ps.
     - Breaks the no-runt rule
     - rst clears only the synchroniser, so a running gate closes through its gating latch,
       and parking waits until it has closed. Only por, at power-up, forces the output low
       directly.
     - gate bench, reset asserted across the clock phase. The wait before parking belongs to
       dpc_sequencer, not built yet.
   * - R2-3
     - Wake reconnects the pump 0.51 us after unpark, but a parked pump bias may need far
       longer to settle, so the loop closes with the wrong pump current.
     - wake
     - The pump bias must settle within 0.5 us of unpark at every corner.
     - cp bench, project row bias_settle (at most 0.5 us) at every corner in CI. The model's
       wake run will include the measured turn-on once the model exists.
   * - R2-4
     - Four bits of 1 % sink trim cover only about 12 ps, so a sampler offset of tens of ps
       against the PFD leaves nearly every decision of one sign and LMS stalls unnoticed.
     - frac_spur
     - Sampler input delays matched to the PFD, its offset measured at every corner and
       fitted into the model, and calibration fails when trim ends without a sign reversal.
     - bbpd bench, project row bbpd_offset (within 5 ps) at every corner in CI. The model
       fit and the calibration check belong to the model and dpc_lms, not built yet.
   * - R2-5
     - Parking stops fb and freezes the watchdog count, so a wake that starts just after a
       toggle edge can count six cycles and raise ref_lost on a healthy reference.
     - Spurious relock during wake
     - The watchdog is held cleared while parked and counts afresh once fb runs.
     - Not run yet. The logic bench will wake after eight consecutive standby lengths one
       reference period apart.
