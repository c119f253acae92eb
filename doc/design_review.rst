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
     - ``zin`` prints ``settle_pct``, held to 2% by a row of the project's own.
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
     - The offset bench starts each sample at the servo's chopped equilibrium: four short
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
