Layout rule script
==================

``layout/rules.py`` measures two of the kit's layout rules on a drawn GDS, apart from the
kit's DRC deck. It reports how far every N+ area outside NWell lies from a substrate tie
(LU.b), and how much room each wide metal line leaves to its neighbours. It reads the GDS
with KLayout's Python module, which ``make netlists`` installs in ``build/venv``.

Running it
----------

You run the script on a GDS and, if the file holds more than one top cell, name the cell to
measure::

   build/venv/bin/python layout/rules.py build/layout/colslice.gds --top colslice

It prints its progress on standard error, with the place of each worst case, and then three
figures and a verdict on standard output. ``make test`` and ``make layout`` run it on the drawn
column slice, the drawn array and the test layout of one slice under four array columns. In
the CI run of commit 89a8087 the slice gave ``lu_b_worst_um = 9.568`` and
``wide_space_margin_um = 0.000`` (a 0.220 um space beside a wide Metal1 rail, exactly the
rule), the array and the test layout each ``lu_b_worst_um = 9.080`` and
``wide_space_margin_um = 0.000`` (a 0.220 um space beside the wide source-line strap, exactly
the rule), all with no violation. The test case
``m1_e_pass`` gives:

.. code-block:: text

   lu_b_worst_um = 2.000
   wide_space_margin_um = 0.030
   wide_space_violations = 0
   RULES PASS

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Figure
     - Meaning
     - Passes when
   * - ``lu_b_worst_um``
     - Greatest distance from any point of an N+ area outside NWell to the nearest substrate tie.
     - at most 20 um
   * - ``wide_space_margin_um``
     - Smallest space beside a wide line minus the space that its rule requires, over every rule below.
     - not negative
   * - ``wide_space_violations``
     - Gaps under the required space, each counted once for each rule that it breaks.
     - 0

Figures are printed to 1 nm and judged as printed. The exit code is 0 when every figure
passes and 1 on a violation. The script stops with ``RULES ERROR`` and exit code 2 when it
cannot measure. That happens when the file is missing or unreadable, when the top cell is
missing or ambiguous, when there is no Activ or no N+ area outside NWell, and when none of
Metal1 to Metal5 or TopMetal2 holds a shape. It never prints a pass in those cases.

Substrate ties (LU.b)
---------------------

N+ areas, substrate ties and the well are derived as in the kit's KLayout deck. The P-well
is the layout's extent less NWell, PWell.block and the edge of DigiSub. An N+ area is Activ
outside pSD and nSD.block, within the P-well. A substrate tie is Activ under pSD within the
P-well, so P+ in NWell or under PWell.block is not a tie.

The distance is Euclidean and is taken from every point of the N+ area, inside it as well
as on its edges. The worst point can lie in the middle of a strip with a tie at each end, or
at the centre of a tie ring, where no vertex of the area is far from a tie. The script grows
the ties by a polygonal disc of a trial radius and bisects on the radius until the N+ area
is covered. The figure is within 0.5 nm of the true worst distance. A layout with N+ but no tie prints ``inf`` and fails.

Note that the kit's deck is more lenient. It grows the ties by 20 um in octagonal steps and
flags an N+ polygon only when no part of it touches the result. A long N+ strip with one end
near a tie therefore passes the deck and can fail here.

Wide-line spacing
-----------------

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 22 18

   * - Rule
     - Layers
     - Width above
     - Parallel run above
     - Space
   * - M1.e
     - Metal1
     - 0.30 um
     - 1 um
     - 0.22 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 10 um
     - 10 um
     - 0.60 um
   * - TM2.bR
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um

Width and run follow the kit's deck. The wide part of a layer is what survives shrinking it
by half the width and growing it back, so a line of exactly the limit width is not wide, and
TopMetal2 under IND is left out. The run is the length over which the two facing edges
overlap, and it must exceed the limit by at least 1 nm. The space is measured from the
layer to its own wide part, so a notch in one wide shape counts like a gap between two
shapes.

The check runs without shielding. With shielding on, as the kit's deck has it, the edge of a
wide neighbour hides itself, so the deck misses a gap between two wide lines and sees only a
gap between a wide line and a narrow one. When no wide line has a neighbour over a long
enough run, the margin prints as ``inf``.

Tests
-----

The tests build small layouts under pytest's temporary folder from the shape lists in
``tests/cases/rules/``, run the script on each and check its figures to within 1 nm, its
exit code and its verdict. Each list says what it holds and which figure it must give. You
run them after ``make netlists`` with::

   build/venv/bin/python -m pytest tests/test_rules.py -v

They take the layer numbers from the kit's layer properties file rather than from the
script, so ``PDK_ROOT`` must be set.
