Offset bench could not read its range
=====================================

Symptom
  The first whole run with the ECG offset row (clean clone of 3e29dfb, 2026-12-25) voided
  every offset run: ngspice printed ``Error: RHS "v(range)[0]" invalid`` where the bench
  decides whether to run its release from reset, and a run with any ngspice error counts as
  failed. The run was stopped.

Cause
  ``v(range)`` is not a vector in the control section, although the range pin's node is
  named so.

Fix
  The bench takes the range from ``.csparam range_now={range_level}``, which survives
  ``reset``. A short deck checked both branches, and the next whole run (fb378f4) printed
  the release step in every EEG run and left it out in ECG.
