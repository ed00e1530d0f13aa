Second review of the plan
=========================

The cases of a second review of makeram's plan (architecture and specification), found by
reading them, with no simulation, and what the project did about each. Each case below held
for the plan. The findings of the plan's first design review, DR-1 to DR-9, are in
``doc/review.md``. Figures are from ngspice on the schematic (nothing is drawn yet), from
``signoff sim`` runs with the conditions and mismatch draw that ``signoff run`` uses.

Case 1: a one is never written with mismatch at the slow-NMOS, fast-PMOS corner, cold
-------------------------------------------------------------------------------------

The plan checked the write level over mismatch only at ss; with a slow access device and a
fast PMOS in I2 (higher trip) the margin is smaller, and no row held it.

- Done: the project's own rows in ``signoff/makeram.toml`` take wpulse's ``write_margin_mv``
  (Q's level through the access with the loop open, less I2's trip) over 30 samples, with a
  mean row, a sigma row and the goal mean minus 4 sigma of at least 100 mV. The locked rows
  are kept.
- Corner: in this kit the process named sf is fast NMOS and slow PMOS, and fs is slow NMOS
  and fast PMOS (``benches/drive.sp`` at 1.6 V, -40 C; ``doc/design-notes.md``). The rows
  therefore run at sf 1.6 V -40 C, the corner the plan named, and at fs 1.6 V -40 C, the
  condition of the case.
- Result: met. sf: mean 499.7 mV, sigma 15.8, mean - 4 sigma 436.5 mV. fs at 1.6 V, -40 C:
  mean 267.5 mV, sigma 15.9, mean - 4 sigma 203.9 mV. The design already had the margin (the
  lvt access device at L = 0.5 um); it is now measured.

Case 2: an address that meets the latch's setup can still pulse the old row's word line
---------------------------------------------------------------------------------------

Inputs were "taken at the rising edge" with no setup time, while latch and predecoder must
settle before the write strobe reaches the rows; the macro bench changed its inputs 9.7 ns
before each edge, so it could not show the problem.

- Done: a setup time of 1.5 ns and a hold time of 0.3 ns. The macro bench's inputs
  (``tools/pattern.py``) carry junk, the complement of the next value, from 0.3 ns after an
  edge until 1.5 ns before the next, so a latch, predecoder or row gate still settling at the
  strobe writes or reads the wrong word, which the final read of all 16 words sees.
- Result: fixed in the bench. bits_ok = 512 at tt, ss, ff, sf and fs. The settle time of
  latch and predecoder is not printed as a figure of its own yet. Not built yet, and on
  ``signoff/pending``: the controller's SDC (key ``ctrl-flow``) and the datasheet (key
  ``datasheet``), which are to carry the same setup and hold.

Case 3: the model's write pulse has no extracted figure to be compared with
---------------------------------------------------------------------------

The only bench that finds a shortest write pulse, wpulse on a schematic cell, also supplies
the model's parameter, so comparing the two says nothing about the layout.

- Done: the rule is in the pending entry ``model``: the model's command searches the shortest
  WWL pulse on a cell of the extracted column at each corner and uses that figure only as the
  reference, never as a model parameter.
- Result: not built yet (the model and the drawn column are on ``signoff/pending``).
