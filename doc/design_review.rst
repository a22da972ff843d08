Design review
=============

The plan was read against the specification before any circuit existed, and again after the
first review's fixes. Each finding below was worked as a concrete failing case. The table keeps
the fix and the run that now covers it. A run marked pending is on the list in signoff/pending
and is printed by every CI run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - R1
     - serious
     - The preamp auto-zeroed with the holds connected, so every compare saw its own stored
       difference, the decisions disagreed and the search ended at 00000.
     - Input switches (pin) open during auto-zero, inputs tied to one reference at the hold level.
     - decide at every corner (row decide_wrong). txrun at every corner, with the trim found held
       off both ends of its range (row cal_trim_found).
   * - R2
     - serious
     - Hold B tracked in the cycle its DAC switched, before the DAC gates and the drains had settled.
     - Eight-cycle bit with every sample one cycle after its switch, vbi and vbq buffered at 1 mA,
       a detector on outp - outm.
     - dac_step at ss_cold (row dac_step_settle). txrun's cal_ns at every corner (row cal_time).
   * - R3
     - serious
     - Only I+ against Q+ was searched, and short DAC units left the sign pairs 0.19 dB apart.
     - Units of 45 um2 of gate as separate instances, a code table for each DAC in the model, the
       worst of four sign pairs as the figure.
     - txrun prints the worst sign pair (row tx_balance_typ at tt). make mc prints every sign
       pair of 30 samples. The cal row (iq_after_cal) runs the model with a table for each DAC
       from each sample's transistors: 0.075 dB after the calibration in the worst of 30 samples
       (Calibration over mismatch).
   * - R4
     - serious
     - Truncating search plus noise left 0.006 dB of margin.
     - A half-unit trim cell switched on at done, so the result rounds.
     - trim_step on the model at ss_cold (row trim_step_residual): worst residual 0.060 dB, 0.97
       of half the local step plus the band. The cal row (iq_after_cal).
   * - R5
     - serious
     - The 400 ohm load ignored 0.5 pF a side at the drains.
     - Feed inductors in the bench that resonate the drain capacitance.
     - pa at 2.4 V at every corner (rows psat_2v4 and drain_eff_2v4), on the schematic until the
       core is drawn.
   * - R6
     - serious
     - vg1 lagged a fast supply ramp and overstressed M3.
     - A compensated ladder, a MIM across every segment at equal RC.
     - ramp at every corner with the supply ramping to 3.0 V (rows ramp_vds and ramp_vgd).
   * - R7
     - moderate
     - A synchronous reset left the outputs unknown until the first clock edge.
     - Reset asserted asynchronously and released on clk through two flops.
     - The logic's reset test in Icarus (row logic_reset), with the clock stopped and with a
       reset in mid-calibration followed by a new wake: no unknown output bit (Logic).
   * - R8
     - moderate
     - 0.25 mA keep-alives left 45 mV of knee margin.
     - Keep-alive 0.1 mA, knees budgeted at the trough current.
     - pa prints pdc_stack_mw and the trough Vds of each FET (row drain_eff_2v4).
   * - R9
     - moderate
     - A one-bin DFT over 18.3 LO cycles erred by up to 0.17 LSB.
     - Every code measured over its last 14 whole LO cycles.
     - The tcltest cases of the fundamental on known sines at several phases. dac at every corner
       (rows dac_dnl and dac_monotonic).
   * - R10
     - moderate
     - Extracted runs and faults on long rows took CI to 66 minutes.
     - Faults aimed at short benches, the longest rows first.
     - The signoff wall time in the CI log. Finger by finger, the extracted core took txrun to 33
       minutes a corner and the clean-clone run to 58 minutes; with its parallel fingers merged
       the clean-clone run took 22 minutes on 8 cores (Run time of the extracted core). With the
       model's benches, the cal row's 30 samples, the logic and its flow it took 33 minutes. A
       fault run gets two of the eight cores, and the half-cell fault aimed at the cal row took
       1,484 s of a 52-minute run, so every run aims it at trim_step (95 s for all three faults)
       and a release at the cal row as well. A cal sample took 58 to 60 CPU seconds alone
       (samples 1 and 2 with ``signoff sim ... -j 1``) and 81 to 133 in CI, where eight runs
       share the machine (Calibration over mismatch).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - S1
     - serious
     - Output power, efficiency, the stress rows, monotonicity and DNL must hold extracted, yet a
       configuration of kind models judges schematics, and 6 ohm of drawn metal a side costs about
       3 points of efficiency at ss_cold.
     - lah_core is drawn and listed with its layout, so every bench of signoff/lahstack.toml
       simulates its extracted netlist. signoff/lah_core.toml, of kind analog, holds DRC, LVS and
       drain efficiency on it.
     - Every row of both configurations in CI. The extraction is capacitance only, so the drawn
       metal's resistance is not in the figures (Drawn core).
   * - S2
     - serious
     - The preamp's input switches opened right after I was tracked, so the opening charge always
       landed on I and swapping the holds could not cancel it.
     - pin is high only in the compare cycles 0 and 4 and opens before tracking starts in cycles 1
       and 5, so both samples of a decision see the same switch events.
     - rtl/lah_ctrl.sv, decide and txrun.
   * - S3
     - moderate
     - No cclk edge let the preamp settle before the StrongARM decided, so its gain was about 4
       instead of 20.
     - cclk rises on the falling clk edge of compare cycles 0 and 4, 10 ns after pin, and cmp is
       captured on the next rising edge.
     - rtl/lah_ctrl.sv; decide uses the same timing.
   * - S4
     - serious
     - Two followers on the drains charged one capacitor alike for common mode, so the detector
       rejected none of it, and the balun leaves the drains' common mode free.
     - A resistor-loaded differential pair with a tail source between the dividers and the
       followers.
     - envdet at every corner (row envdet_cm_rejection).

Review of the first cut
-----------------------

The figures of the failing cases are those of the review of the first cut. The runs in the last
column are those of the clean-clone signoff run.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - F1
     - serious
     - txrun and dac ran over 50 CPU-minutes a corner. The kit's well diode models put about
       4 pohm in series with each tub, and ngspice lowers trtol to 1 in any deck with an XSPICE
       device.
     - Copies of the two well diode models without rs in lah_stack, ``set xtrtol=20`` in the
       configuration, 100 ohm after each bridge.
     - txrun and dac at every corner inside CI. Run alone with signoff sim on the schematic they
       took 6.8 to 7.4 and 8.1 to 8.8 CPU-minutes a corner; on the extracted core with its fingers
       merged, txrun at ss_cold took 7.0 minutes and dac at tt 8.6 (two benches at once).
   * - F2
     - serious
     - DAC units of 45 um2 mismatch by about 0.76 % a unit, so the worst sign pair with a perfect
       I+/Q+ trim reaches 0.092 dB.
     - Units of 101 um2 (135 x 0.75 um) with gate switches 2.25 times as wide, and the
       calibration budget rewritten from measured terms (Calibration budget).
     - make mc SEEDS=30 with lah_core extracted: worst untrimmed sign pair 0.035 dB, 0.046 dB
       with a perfect trim (Mismatch at the slow, cold corner); budget 0.195 dB worst case with
       every term simulated (Calibration budget). Row dac_sign_pair with 10 samples at
       ss_cold in CI. The cal row (iq_after_cal), 30 samples at ss_cold in CI: at most 0.075 dB
       after the calibration (Calibration over mismatch).
   * - F3
     - moderate
     - The dac windows started 4.4 ns after each code change, so 0.07 LSB of the DNL figure was
       settling.
     - 32 ns a code, so each 14-cycle window starts 16.4 ns after its change.
     - dac at every corner (rows dac_dnl and dac_monotonic).
   * - F4
     - moderate
     - envdet and decide drive the drains with 0.76 V at every corner, while code 12 swings up to
       0.91 V at ff_hot.
     - Both benches first run the whole transmitter at I+ code 12 for 80 ns at their own corner
       and sample, and drive the drains with the amplitude it gives (0.80 V at ss_cold, 0.90 V at
       tt, 0.94 V at ff_hot).
     - envdet and decide at every corner (rows envdet_cm_rejection, decide_wrong).
   * - F5
     - moderate
     - decide runs without mismatch, and the comparator offset over the preamp gain nears the
       0.5 mV presets in the worst of 30 samples.
     - decide with fixed-seed samples at ss_cold. A bisection on the hold difference prints each
       sample's flip point and its comparator offset over the preamp gain (comparator_uv).
     - Row decide_wrong_mismatch, 10 samples at ss_cold. At the slow, hot crossing the first
       comparator decided 3 samples of 10 wrong; with its input pair at 8 x 1 um and its latch
       pair at 4 x 0.6 um the same 10 samples decide right there, worst 304 uV (Comparator
       offset at the slow, hot crossing). The cal row takes each sample's band from the same
       bisection, four halvings at 20 ps, and its model decides with it.

Review of the as-built transmitter
----------------------------------

The landed design was read again with the core extracted with the resistance of its wiring and
the whole transmitter solved at DC on that netlist. The return of the DAC array through metal1
and metal2 alone was the largest effect that no row saw.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - G1
     - serious
     - The DAC array returned its current through metal1 and metal2 to a 3 um pin at one corner
       of the ring. At ss_cold with I+ and Q+ at 15 and the LO at rest the core's vss wiring
       sat up to 45 mV above its pin, I+ alone lost 36 % of its current against the
       capacitance-only netlist, and I+ with Q+ lost 18.6 % beyond the sum of each alone.
     - Every row band of the array and the bottom bar rise through via2, m3, via3 and via4 into
       an m4 and an m5 sheet over the whole DAC cell, the switch columns' vss buses and tracks
       are doubled on m3, the active units' source strips are 0.6 um wide, and the vss pin is
       an m4 and m5 bar as wide as the DAC cell, labelled on the axis (Drawn core, Current
       return).
     - Row vss_return on rc_return at every corner: 0.088, 0.075 and 0.074 ohm at ss_cold, tt
       and ff_hot in the clean-clone run of commit dc58d84. On the old core a first form of the
       bench, taking the highest vss node, read 6.98 ohm at ss_cold. pa on the resistive core
       at ss_cold by make pex-rc: 9.95 dBm against 10.29 dBm on the capacitance-only core,
       0.34 dB, where the old core lost 5.8 dB (Drawn core, Current return). Fault strap_vias,
       caught by vss_return in the same run (5.12 ohm at every corner).
   * - G2
     - moderate
     - The trim spanned about +-1.45 dB at the output, because the output follows about 0.92
       of the reference.
     - The Q base is 25 units plus the feed and the I side 39 units plus the feed, so the 31
       trim units step the reference by 3.9 dB.
     - Row trim_span_output on model_agree at every corner: 3.57, 3.42 and 3.32 dB at ss_cold,
       tt and ff_hot in the run of dc58d84 (Trim span at the output).
   * - G3
     - moderate
     - lah_trim copied its base and reference mirrors with m, and copies made with m share one
       mismatch draw.
     - mult equal to m on every transistor copied with m, and mf equal to m on every MIM
       (Mismatch of copies made with m).
     - The cal row's mismatch before calibration and make mc.
   * - G4
     - moderate
     - stress_full and pa ran at trim 16 with the half cell off, while the calibration can leave
       Q at trim 31 with the half cell on.
     - pa_trim31, the pa deck at trim 31 with the half cell on.
     - Rows vds_full_trim31, vgd_full_trim31, psat_2v4_trim31, drain_eff_2v4_trim31,
       supply_power_trim31 and pad_peak_trim31 at every corner. In the run of dc58d84 the peak
       Vds at trim 31 reads 1.74 V at ss_cold, against 1.64 V at trim 16.
   * - G5
     - moderate
     - outp and outm peak above 4.4 V at 3.0 V, and the board modelled each pad as 0.15 pF.
     - lah_board carries a pad clamp of the kit's 5.5 V diodes on each output, a string of five
       p+ to n-well diodes to vdd and an n+ to p-well diode to vss, and the datasheet states
       the pad peak (Output pads above the supply).
     - Rows pad_peak_3v0, pad_peak_trim31 and pad_clamp_off. Every pa and stress bench runs
       with the clamp. In the run of dc58d84 the pads peak at 5.16 V and the clamp conducts at
       most 1.55 uA over pa's last 50 LO cycles.
   * - G6
     - moderate
     - Output power and efficiency read higher on the extracted core than on the schematic,
       untraced.
     - Traced to the wiring capacitance on the DAC outputs and the stack nodes (Extracted core
       above its schematic). The schematic now carries the drawn junction areas.
     - pa at tt on both netlists, in that note.

Later findings
--------------

Cases found in runs made after the reviews.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - L1
     - moderate
     - A 0 to 15 code step at ss_cold and vdd_lo 1.98 V put 2.13 V on M4 (code_step, 9f34bba).
     - 0.8 ns gate resistors on every DAC line, vb followers at L 0.25 um.
     - code_step rows, every corner.
   * - L2
     - moderate
     - A wake 0.2 us after a 5 us vdd_lo ramp at ss_cold ended on trim 21, 0.77 dB (design of 92e3757).
     - The datasheet asks for wake at least 20 us after vdd_lo reaches 1.62 V.
     - A statement of use.
