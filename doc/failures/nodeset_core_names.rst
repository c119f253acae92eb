Nodesets named the schematic core's inner nets
==============================================

Symptom
  After the servo changed, ``make nodesets`` wrote 98 nodesets inside ``xdut.xcore`` and
  every bench stopped at once with ``.nodeset syntax error`` (offset runs at ss_cold, ECG,
  2026-12-25).

Cause
  ``benches/make_nodesets.py`` solves its points on the schematic core, while the benches
  simulate the extracted core, whose inner nets have other names. The committed file had
  been written without them, but the script did not leave them out.

Fix
  The script now drops every net under ``xdut.xcore``, and ``benches/released.inc`` was
  written again by it.
