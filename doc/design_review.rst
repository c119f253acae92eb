Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. They worked concrete cases through it and reported only faults
that they could show. A second reading of the plan followed with three more cases. The table
keeps each finding with its failing case, its severity, what was changed, and the bench or
figure that now covers it. Where a covering bench is listed, its figure is judged by
``signoff run signoff/dilvox.toml``; rows that are not met yet stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Chopping Chp between two servo outputs makes a switched-capacitor resistor of
       1/(2 fchop Chp), 42 to 104 Mohm. Against a pS servo the DC gain falls to about 1e-4,
       so there is no high-pass while the clock runs. The frozen .ac cannot see it.
     - high
     - The servo is an active integrator, and its low-impedance output drives CHhp.
     - ``servo_hold`` bench: chopped transient with 3 mV of DC input and the servo preset to
       cancel it. The output must stay within 15 uV (input-referred) over 50 cycles.
   * - 2
     - The earlier Gm_x injected current after the OTA's current division, so its high-pass
       term was 14 times the formula. Its noise and offset were not budgeted, and its DC
       current exceeded the output branch.
     - high
     - Gm_x is gone. A small degenerated auxiliary pair inside the OTA (gm1/300) is driven
       from the chopped plates of Chp and closes the DC loop while the clock stands still.
       Its term is in the high-pass formula.
     - ``ac_eeg`` and ``ac_ecg`` in both frozen phases (hp_hz).
   * - 3
     - With CHout open in reset, the integrator inputs had no common-mode path and started
       near a rail. Recovery through the nA output branch took 4 to 15 ms.
     - high
     - Reset keeps CHout running and shorts the integrator inputs and outputs differentially,
       so both common-mode loops keep their levels and Cm is discharged.
     - Every transient bench prints node levels at the start of the run (``levels.inc``).
       ``startup`` holds the output CM and differential output 3 ms after a supply ramp.
   * - 4
     - The reset operating point stored the servo's own offset, and 98% of it was still
       there in the 7 ms window.
     - high
     - Reset shorts the servo's virtual grounds and outputs differentially. Chp is one unit
       and the servo amplifier's offset is held to 0.3 mV.
     - ``offset`` prints the servo output at release and at the end of the window.
   * - 5
     - With clk held and rst low the reset synchroniser is bistable, so a .op can leave the
       switches half on.
     - medium
     - The frozen benches point the .op at the released state with .nodeset
       (``benches/released.inc``), and reach it through ngspice's transient .op
       (doc/failures/nodeset_lost.rst).
     - ``gate_rail_mv`` in every frozen bench, held to 50 mV by rows of the project's own, and
       ``gates.inc``, which stops any frozen run whose synchroniser is not released.
   * - 6
     - ngspice's default gmin (1e-12 S) across every junction swamps a pS servo, and junction
       leakage at 70 C is of the same order as its currents.
     - high
     - gmin is 1e-15 in every deck (the configuration's spice options), the servo's nodes are
       virtual grounds with few junctions, and every MOS has junction areas.
     - ``hp_ecg`` at ff_hot, and ``servo_dc_gain_db`` printed by ``stability``.
   * - 7
     - The servo's noise reaches the output through the high-pass loop as a kT/C-like term.
       A density read near 10 kHz cannot see it.
     - high
     - Chp near Cfb and Cs of 50 pF hold it to about 0.13 uVrms. The estimate adds the
       baseband noise of the unchopped devices.
     - ``noise`` prints the chopped and unchopped parts apart.
   * - 8
     - The input-impedance bench measured while the output was still slewing, so it read
       about 14 Mohm for a true 4.2 Mohm and could not fail.
     - medium
     - No current division, so the output slews at about 2 V/ms. The bench runs in the ECG
       range with the 10 mV step applied at release.
     - ``zin`` prints ``drift_pct``, the output's movement across the window from a settled
       start, held to 2% by a row of the project's own (``zin_settled``).
   * - 9
     - Current division left nA in the OTA's output branch, which cannot carry the chopped
       offset current gm1 Vos.
     - high
     - The whole OTA current reaches Cm, about 200 pF per side in EEG.
     - ``chopped`` (function rows) at every corner, and the offset samples.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Once settled, the servo drives the output to its own input error (Gm offset and
       leakage over gm_s). A bench that releases the servo from reset and stops 7 ms later
       sees about 1.4% of that error, since the EEG servo time constant is 318 ms.
     - high
     - The offset bench starts each sample at the servo's chopped equilibrium: short
       chopped runs measure how fast the servo moves at two presets near its null, and the
       measured run starts where it stands still. The servo's own null does not fit the
       1.5 mV allowed at the output yet: its Gm pair and loads spread it by about 1.9 mV
       (doc/failures/servo_null.rst), so the row is open.
     - ``offset`` (locked row, ten samples at ss_cold, 0 and 70 C), which prints the servo
       output at the window's start and end.
   * - 11
     - The chopped OTA offset current integrated on Cm leaves a triangle of about 10 mV
       peak-to-peak at the output. A converter sampling once a period aliases it or reads it
       as offset, and no row saw it.
     - high
     - The output port requires the converter to average two samples taken half a chopper
       period apart, which cancels the triangle. A ripple-reduction loop is later work.
     - ``offset`` prints ``ripple_pp_mv`` and ``pair_offset_uv``, the offset that such a
       converter reads, held to the offset limit by a row of the project's own.
   * - 12
     - Cs blocks DC, so nothing held the common mode of the servo's virtual grounds. A 0.4 pA
       source-to-sink imbalance drifts 0.5 V in about a minute and the high-pass is lost.
     - high
     - The Gm output has its own common-mode loop, and reset ties the virtual grounds to its
       reference.
     - ``hp_eeg`` and ``hp_ecg`` over mismatch samples at ff_hot (rows of the project's own).

Review of the first build
-------------------------

The first build was reviewed again with its netlists, waveforms and a whole CI run. Each
repair below was shown by a run at tt or ss_cold. The plan was then changed and given to
one reviewer who saw only the specification and the changed plan, who reported findings
13 to 17.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 2 us maximum step and 100 ns bench edges, clk and all four phases crossed
       mid-rail within 0.05 ns of each other, so the break-before-make gap and the switches'
       charge injection were not simulated. In the same runs the reset synchroniser flipped
       with rst low, which cleared the servo preset in servo_hold at ss_cold.
     - high
     - The clock enters through a kit buffer from a 1 ns source edge (``benches/clock.inc``),
       which puts time points inside every edge, and xmu=0.4 damps the trapezoidal ringing on
       the flops' internal nodes (doc/failures/clock_edges.rst).
     - ``released_check.inc`` in every transient bench stops the run when rsti leaves its
       released state after release, so a flipped run gives no figure.
   * - R2
     - The amplifier inverted: +3 mV in gave -285 mV out.
     - high
     - The top level takes outn of the drawn core as the output that falls as vgp rises, and
       CHfb feeds it back to vgp.
     - ``chopped`` prints the in-phase gain, and gain40_db comes from the signed gain, so an
       inverting amplifier fails ``function_tt`` and ``function``.
   * - R3
     - The OTA gates floated on pseudo-resistors of 3e17 ohm, 0.2 V below vcmi and moving
       with gmin.
     - high
     - Biased nfet elements in an isolated p-well tied to vcmi, from a replica
       (doc/failures/gate_bias_leakage.rst). The offset and servo_hold runs start from the
       gate level that these hold.
     - ``gate_cm_frozen`` and ``gate_cm_chopped`` (50 mV), rows of the project's own.
   * - R4
     - The ripple over the mismatch samples at ss_cold reached 63 mV, far more than the
       input pair's area explains.
     - high
     - The gate bias above, and mult=13 on the OTA's m=13 sinks, whose shared mismatch draw
       gave them the spread of one unit (doc/failures/ota_chopped_offset.rst).
     - ``ripple`` (10 mV on every sample of the offset row), a row of the project's own.
   * - R5
     - Three covering tests covered nothing: no bench released the servo from reset
       (finding 4), levels.inc was missing from three benches (finding 3), and the mismatch
       high-pass rows gave no value in six of ten samples (finding 12).
     - medium
     - The offset bench ends with a release run that prints the servo output at release and
       2 ms later. levels.inc is in offset, servo_hold and startup. The aux degeneration no
       longer uses res_xhigh_po, whose model overflowed.
     - ``servo_release`` (the release run's step, 15 uV on every offset sample),
       ``hp_eeg_mismatch`` and ``hp_ecg_mismatch``.
   * - R6
     - The electrode offset that the servo can cancel was not stated.
     - medium
     - Measured with the servo-hold bench at several DC inputs and stated in the README's
       ports and the datasheet.
     - ``servo_hold`` with ``--at electrode_offset=...``, run outside CI.
   * - R7
     - ac_eeg, ac_ecg and offset reached their operating point only through ngspice's
       transient fallback, from the false state of the floating gates
       (doc/failures/cmfb_false_state.rst).
     - medium
     - The gate bias of R3 removes that state. Every explicit .op of the frozen benches
       converges directly.
     - ``gate_cm_frozen``, and every frozen bench's gain.
   * - 13
     - A gate-bias element of 10 Gohm drains the DC differential that the aux pair needs in
       a frozen run, so the frozen servo loop gains a second integrator (pm_servo about 22
       degrees, peaking in ECG).
     - high
     - The element is 2.4 to 2.9 Tohm at 0 and 27 C. At 70 C the zero-bias junction of its
       gate-side diffusion brings it to 0.6 Tohm, below the plan's 1 Tohm, and no element with
       a diffusion on the gate node can do better in this model.
     - ``pm_servo`` and ``hp_ecg`` at every corner, and the gate common-mode rows.
   * - 14
     - The offset run started the Miller integrator at the peak of its chopped-offset
       triangle, which left about 10 uV in the window's mean.
     - high
     - The offset and servo-hold benches start Cm at the triangle's midpoint, and the offset
       bench prints the difference between the window's two halves.
     - ``offset`` over its samples, with ``half_diff_uv``.
   * - 15
     - The Zin bench could not pass its own settling check from an uncorrected 1 V output.
     - medium
     - The bench starts with the outputs at their settled 1 V and the servo at its
       zero-input equilibrium.
     - ``zin`` and ``zin_settled``.
   * - 16
     - With clk held, the divide-by-32's flops hold whatever the .op leaves them, so the
       frozen servo chopper may sit at mid-rail.
     - medium
     - The frozen benches set every state node of dilvox_ctrl with .nodeset, generated by
       ``benches/make_nodesets.py``, and the loop-gain bench runs with the divider's last
       stage set each way and checks it.
     - ``gate_rail_mv`` and the servo phase check in every frozen bench, and the two-state
       ``stability`` run.
   * - 17
     - The high-pass budget counted the MIM spread and the fall of gm_s with temperature
       apart. They cancel at the locked corners and add at the crossings.
     - medium
     - The terms are budgeted as their signed product at each corner and crossing
       (doc/highpass_spread.rst), and the servo's mirror diodes are unit copies.
     - ``hp_eeg`` and ``hp_ecg`` at every corner, their mismatch rows at ff_hot, and the
       crossings run (doc/crossings.rst).

Review of a proposed servo change
---------------------------------

In the ECG range at ss, 1.62 V and 70 C the offset missed its limit
(doc/failures/servo_null.rst). A first repair proposed to chop the whole servo up to its
integrating capacitors, with the Gm's output chopper moved behind the divider onto the
virtual grounds and the integrator amplifier chopped at its gates and drains, and to pay
for the new ECG offset samples by a shorter equilibrium search. One reviewer, with only the
specification, the plan and that proposal, worked cases through it and reported three
findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Eight switches put their charge on the virtual grounds, where gm_s (11.5 pS in ECG)
       must balance it, instead of on the divider's input. From the kit's threshold
       mismatch a sample's residue is about 4 to 6 uV input-referred at one sigma, at any
       temperature, and a DC reading of the null cannot see it.
     - high
     - The proposal was dropped: its bench runs at ss_cold, 70 C, ECG gave 13 to 32 uV in
       five of six samples. The servo keeps its chopper at the divider's input, and the
       null is mended at its cause, the leakage through the 1/100 chain and the
       integrator amplifier's offset.
     - ``offset_ecg`` (ten samples at ss_cold, 0 and 70 C) and ``offset`` in EEG.
   * - 24
     - Twenty ECG samples of 25 ms of chopped simulation each take CI from 114 to about
       132 minutes, beyond the 120 minutes of a landing.
     - high
     - The offset bench runs its first window at preset 0, with rate gain and slope from
       one 1.6 ms run 20 mV of preset away, and runs the window once more at its own null
       when it stands more than 4 uV from it. A sample costs 11.1 ms (EEG) or 12.05 ms
       (ECG) of chopped simulation, plus one window when it runs again. The ECG runs leave
       out the release run, whose row is held in EEG.
     - CI's whole run time; each offset run prints ``null_distance_uv``, the distance from
       the null that its search found.
   * - 25
     - The measured run starts the Miller integrator at another run's triangle, not at
       its own preset's.
     - none
     - No change. The triangle is the sampled phase's deviation from the window's mean, set
       by the chopped OTA offset and not by the servo preset. The first window starts on
       the preset run's triangle, and a second window at its null plus the first window's.
     - ``half_diff_uv`` of the offset bench.

The reviewer also noted that a chopped integrator amplifier leaves its offset on the
servo output as a square wave, which the 50-cycle window does not average to zero. That
applied to the dropped proposal only.


Later finding
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Finding 17's crossings never ran fast transistors at 0 C or slow ones at 70 C,
       where the corner left its window.
     - high
     - Unit-matched servo source, chain and divider; EEG met, ECG open
       (doc/failures/highpass_supply_temperature.rst).
     - ``hp_eeg_supply_temp``, ``hp_ecg_supply_temp``.
   * - 27
     - The offset bench started the virtual grounds at the dump level, tens of mV off the
       DC level that leakage sets, and the ECG figure followed that start.
     - high
     - A held-clock run finds that level first.
     - ``offset_ecg``, ten samples; twenty are open in ``signoff/pending``.
