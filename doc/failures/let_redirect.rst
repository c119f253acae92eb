Divider-state check that never ran
==================================

Symptom
  The loop-gain bench runs every frozen case with the servo divider's last stage set each
  way and should stop when the stage is not in the state that the run sets. Both states gave
  the same margins to the last digit, and each run folder held a stray file named
  ``v(vdd)`` (``signoff sim signoff/dilvox.toml stability``, and the crossings run on
  commit 2d6cf04, 2026-12-24).

Cause
  The check was written ``let last_stage = v(xdut.xctrl.div5) > v(vdd) / 2``. In an ngspice
  control line ``>`` redirects the command's output to a file, so ``let`` assigned nothing
  useful and the ``if`` that followed could not fail. A one-line deck with a node at 1.5 V
  and vdd at 1.8 V prints 0.75 for that form and 1 for the form with ``gt``.

Fix
  The comparison is written with ``gt``. Comparisons inside ``let`` use ``gt``, ``lt``,
  ``ge`` and ``le`` throughout the benches; ``>`` and ``<`` stay only inside ``if``,
  ``while`` and parameter expressions, where they are parsed as comparisons.
