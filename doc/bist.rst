March C- self-test controller
=============================

``rtl/march_c.sv`` runs the March C- test on the macro. It drives the macro's ports from
registers clocked on the falling edge, reads Q at the rising edge after each read, and reports
when the test is done, whether any bit failed and the address of the first failing word.
Between two of its elements it puts the macro into retention for 1 us and wakes it, so the
reads after the wake show whether the words were kept. It runs from the same 100 MHz clock as
the macro.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - Clock, the macro's CLK.
   * - ``rst_n``
     - input
     - Synchronous reset, active low. Hold it low for two rising edges.
   * - ``start``
     - input
     - Starts a test at a rising edge while the controller is idle. A test in progress ignores it.
   * - ``q[3:0]``
     - input
     - The macro's Q.
   * - ``ce``, ``we``, ``a[5:0]``, ``d[3:0]``
     - output
     - The macro's CE, WE, A and D, launched on the falling edge. CE is low while the controller is idle.
   * - ``ret``
     - output
     - The macro's RET, launched on the falling edge. It is high only in the retention step, and low in reset.
   * - ``done``
     - output
     - High from the last compare until the next start.
   * - ``fail``
     - output
     - High once any read has returned a wrong bit. It is valid with ``done``.
   * - ``fail_addr[5:0]``
     - output
     - The word of the first failing read. It is 0 while ``fail`` is low.

Elements
--------

Every word is written and read with all four bits alike, so w1 writes 1111 and r0 expects 0000.
The test takes 640 accesses, one a cycle, and the retention step between elements 1 and 2
takes 102 cycles more. ``done`` rises 743 cycles after the edge that takes ``start``, because
the last read is compared one cycle after the macro samples it.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Element
     - Operations
     - Addresses
     - Accesses
   * - 0
     - w0
     - 0 up to 63
     - 64
   * - 1
     - r0, w1
     - 0 up to 63
     - 128
   * - step
     - retention for 1 us
     -
     - 0
   * - 2
     - r1, w0
     - 0 up to 63
     - 128
   * - 3
     - r0, w1
     - 63 down to 0
     - 128
   * - 4
     - r1, w0
     - 63 down to 0
     - 128
   * - 5
     - r0
     - 0 up to 63
     - 64

Timing
------

The macro samples its inputs on the rising edge with a setup time of 1.0 ns and a hold time of
0.5 ns, and its Q is valid at most 5.0 ns after that edge. The controller launches each access
on the falling edge before it, so the access is held from 5 ns before to 5 ns after the edge
that samples it. Launched on the rising edge, an access would change inside the macro's hold
time at the fast corner, where a flip-flop's clock-to-output delay is shorter than 0.5 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Time
     - Edge
   * - state steps to the next access
     - 0 ns
     - rising edge k
   * - ``ce``, ``we``, ``a`` and ``d`` change
     - 5 ns
     - falling edge
   * - macro samples the access
     - 10 ns
     - rising edge k + 1
   * - Q of a read valid
     - 15 ns at most
     -
   * - controller compares Q
     - 20 ns
     - rising edge k + 2

Retention step
--------------

The macro's RET may rise only after an idle cycle, at least 10 ns after the edge of the last
access, and a read or write may start only at a rising edge at least t_wake after RET falls,
where t_wake is at most 10 ns. The controller counts the step in cycles of its retention phase,
which starts at the edge after the macro samples the last access of element 1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Time
     - Edge
   * - macro samples the last w1 of element 1
     - 0 ns
     - rising edge k
   * - ``ce`` falls
     - 5 ns
     - falling edge
   * - macro samples the idle cycle
     - 10 ns
     - rising edge k + 1
   * - ``ret`` rises
     - 15 ns
     - falling edge
   * - ``ret`` falls, 100 cycles later
     - 1015 ns
     - falling edge
   * - macro samples an idle cycle
     - 1020 ns
     - rising edge k + 102
   * - ``ce`` rises with the first r1 of element 2
     - 1025 ns
     - falling edge
   * - macro samples that read
     - 1030 ns
     - rising edge k + 103

So ``ret`` rises 15 ns after the last access, stays high for 1000 ns, and the next access comes
15 ns after it falls, 5 ns more than the longest wake time. The clock keeps running through the
step, which the macro ignores. CE and WE are low during the step and A and D hold the first
access of element 2.

``rst_n`` is registered on the rising edge before it reaches any other register, so the
falling-edge registers see the reset half a period after that register and not half a period
after the port. With ``rst_n`` low, CE, WE, A, D and RET are 0 from the first falling edge after
the first rising edge, and every output is known from the second rising edge. Before that the
macro can sample an unknown CE, which is harmless because the test writes every word before it
reads one.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Register
     - Edge
     - Content
   * - ``reset``
     - rising
     - ``rst_n`` inverted.
   * - ``phase``
     - rising
     - Idle, running, in the retention step, or waiting for the last compare.
   * - ``element``, ``second``, ``address``
     - rising
     - The current element, its first or second operation, and the word.
   * - ``count``
     - rising
     - The cycle of the retention step, 0 to 101.
   * - ``ce``, ``we``, ``a``, ``d``
     - falling
     - The access that the macro samples at the next rising edge.
   * - ``ret``
     - falling
     - High in cycles 1 to 100 of the retention step.
   * - ``issue_read``, ``read_value``, ``issue_last``
     - falling
     - Whether that access is a read, the value it expects, and whether it is the last.
   * - ``pending_read``, ``pending_value``, ``pending_address``, ``pending_last``
     - rising
     - The same for the access that the macro has just sampled, compared at the next edge.
   * - ``done``, ``fail``, ``fail_addr``
     - rising
     - The results.

The compare is written as logic, not as an ``if``, so an unknown Q in simulation makes
``fail`` unknown rather than leaving it low.

Testbench
---------

``tests/bist/march_c_bench.sv`` runs the controller around the macro model ``model/khaps.sv``
at the model's default figures, with T_WAKE_NS of 5.0 ns. A wrapper between them can make
cells stuck, by storing a fixed value in one bit of a word at every write, can delay the
macro's inputs, can delay RET alone, and can let CE fall later than it rises. The bench checks
every access that the macro samples against its own list of the March C- sequence, in order.
It checks ``ret`` at the controller's port where it changes: it must rise once, after the 192
accesses of elements 0 and 1, after an idle edge and at least 10 ns after the last access, and
fall after at least 1000 ns with no access between. No access may come while ``ret`` is high
or less than 10 ns after it falls, and ``ret`` must never be unknown after reset. At the end of
each test it checks ``done``, ``fail``, ``fail_addr`` and the model's count of violations. It
prints ``errors``, the number of failed checks.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Expected result
   * - nothing planted
     - ``fail`` 0, no violation
   * - word 37 bit 2 stuck at 0
     - ``fail_addr`` 37, found by the first r1
   * - word 63 bit 0 stuck at 1
     - ``fail_addr`` 63, found by the first r0
   * - word 5 bit 3 stuck at 0 and word 50 bit 1 stuck at 1
     - ``fail_addr`` 50, which fails before the lower word 5
   * - words 10 bit 0 and 63 bit 3 stuck at 1
     - ``fail_addr`` 10, although word 63 fails last
   * - inputs delayed to 0.2 ns after the rising edge
     - the model counts violations, and ``fail`` is not 0
   * - RET 4 ns late at the macro, so the next access comes 11 ns after the wake
     - ``fail`` 0, no violation
   * - RET 12 ns late at the macro, so the first r1 of element 2 comes 3 ns after the wake
     - the model counts a violation, and ``fail`` is not 0
   * - CE falling one period late, so the macro samples a read at the idle edge and RET rises 5 ns after it
     - the model counts a violation, and ``fail`` is 0, since Q is low in retention and that read is never compared
   * - nothing planted, after the cases above
     - ``fail`` 0, no violation

The delayed case is the hazard that the falling-edge launch removes, since registers clocked
on the rising edge change their outputs inside the macro's hold time. The late RET stands for
a macro whose wake outlasts the controller's wait, which no T_WAKE_NS within its 10 ns limit
can give the model, and the late CE for a retention entry without its idle cycle.

``tests/bist/reset_bench.sv`` is the reset test. It holds ``rst_n`` low for two cycles with
``start`` and ``q`` unknown, releases it, and samples every output after both edges of three
idle cycles. It then starts a test with ``q`` still unknown, which makes ``fail`` unknown,
resets the controller in the middle of the test, and samples again. Last it starts a test,
resets the controller ten cycles after ``ret`` has risen, and samples again. It prints
``unknown_outputs``, the number of outputs, ``ret`` included, that were X or Z at any of those
samples.

Run both in Icarus with::

    python3 tests/bist/run.py

or through the sign-off configuration with::

    signoff sim signoff/khaps.toml bist --out build/sim_bist

``tests/test_march_c.py`` runs the same bench with ``tests/cases/bist/plain_memory.sv`` in
place of the model. That stand-in writes and reads plainly, leaves Q unknown from 0.5 ns after
a read's edge until 5.0 ns after it, and counts input changes inside the hold time. It holds Q
low in retention and counts the breaches of the retention rules with a wake time of 10 ns, the
limit. It checks that the controller compares Q correctly when Q comes at the specification's
access time, where the model at its default figures gives it 2.8 ns after the edge. It runs
under pytest in ``make test``.

The planted fault ``tests/faults/march_c_down_element_numbering.patch`` numbers the down
elements from one, so the first down element runs up and the final read element runs down.
Every read still passes on a good macro, so only the bench's check of the access order finds
it. It is a ``[[fault]]`` of ``signoff/khaps.toml`` on the row ``bist_bench``.

Layout flow
-----------

``flow/run.py`` takes the controller through the stock OpenROAD flow for sg13g2_stdcell under
``$FLOW_HOME``, from synthesis to the final layout, in ``build/flow``. It then reads the final
layout with its extracted parasitics at the slow corner (1.08 V, 125 C) and the fast corner
(1.32 V, -40 C), and prints three figures.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``route_violations``
     - The detailed router's violations after its last pass, plus the antenna violations of the final layout.
   * - ``setup_slack_ns``
     - The worst setup slack of the two corners.
   * - ``hold_slack_ns``
     - The worst hold slack of the two corners.

The script stops with an error when a step of the flow fails, when a report that it reads is
missing or cannot be parsed, or when ``check_setup`` finds an unclocked register or an
unconstrained path. The flow's own ``make lvs`` fails as installed, so the script does not run
it, and it does not run the kit's KLayout DRC either.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Content
   * - ``flow/config.mk``
     - The design, both corners for timing repair (``CORNERS = slow fast``), a hold margin of 0.1 ns, a clock tree within Liberty's fanout of 8, fill cells without decap cells, and one thread a tool.
   * - ``flow/march_c.sdc``
     - The constraints below.
   * - ``flow/tracks.tcl``, ``flow/fastroute.tcl``
     - Routing tracks on the cells' 0.48 um by 0.42 um grid on Metal1 to Metal5, and a routing-layer adjustment of 0.3.
   * - ``flow/report.tcl``
     - The timing and antenna report on the final layout.

The clock is 100 MHz, and every delay is derated by 5 %, early and late. The macro's CLK is
taken at the controller's ``clk`` port, ahead of the clock tree.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Ports
     - Constraint
     - Reason
   * - ``ce``, ``we``, ``a``, ``d``, ``ret``
     - output delay 1.0 ns late, -0.5 ns early
     - the macro's setup and hold times, given to ``ret`` as well, since the same falling-edge registers launch it
   * - ``q``
     - input delay 5.0 ns late, 0 ns early
     - Q valid 5.0 ns after the edge, and taken to change at the edge itself
   * - ``rst_n``, ``start``
     - input delay 5.0 ns late, 0 ns early
     - half the period for the system
   * - ``done``, ``fail``, ``fail_addr``
     - output delay 5.0 ns late, 0 ns early
     - half the period for the system

Inputs are driven by ``sg13g2_buf_4`` and every output carries 10 fF.

Run it alone with::

    python3 flow/run.py

or through the sign-off configuration with::

    signoff sim signoff/khaps.toml flow --out build/sim_flow

``make bist`` runs the bench, the reset test and the flow, and prints all five figures.

Results
-------

The figures below come from ``python3 tests/bist/run.py`` and ``python3 flow/run.py`` on
commit 78c76db, the two commands of ``make bist``. CPU time is user plus system time of every
process that the command started.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Value
     - Run
   * - ``errors``
     - 0
     - bench around the model, ten cases
   * - ``unknown_outputs``
     - 0
     - reset test
   * - ``route_violations``
     - 0
     - 0 from the detailed router, 0 antenna violations
   * - ``setup_slack_ns``
     - 2.716 ns
     - slow corner (3.624 ns at the fast corner)
   * - ``hold_slack_ns``
     - 0.139 ns
     - fast corner (0.314 ns at the slow corner)

The bench and the reset test took 0.7 CPU-seconds. On one thread a tool, the flow took 127
CPU-seconds (122 s of wall time for the stock flow). The worst setup path runs from the ``q``
port, with its input delay of 5.0 ns, through two delay cells that the flow added for hold
into a ``fail_addr`` register. The worst hold path is ``rst_n`` from the port, whose early
input delay of 0 ns the flow repaired with a delay cell.

After synthesis the controller has 292 cells, 51 of them flip-flops, in 4833 um2. The final
layout has 5597 um2 of cells in a core of 11583 um2 (48 %), on a die of 144.9 um by 144.9 um
that includes the flow's 17.5 um margin for the supply rings. Before the retention step
(commit b26c7f6) it had 218 cells, 42 of them flip-flops, in 3741 um2, with a setup slack of
2.449 ns and a hold slack of 0.151 ns.

On the layout of commit b26c7f6 the flow's ``make drc`` target, the kit's minimal KLayout
deck, found 15 violations, one for each density and coverage rule of a whole chip (Activ,
GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). It found no width, spacing or enclosure
violation. Those rules apply to a whole chip, where fill is added, so the script neither runs
that deck nor counts them.

The planted fault applies to commit 78c76db with ``patch -p1``. On a copy of that commit
with the patch applied, ``python3 tests/bist/run.py`` printed ``errors`` 1920, while
``unknown_outputs`` stayed 0. Every result that the faulty controller reported was still right,
including a pass on the model as built. On a copy of commit b26c7f6, before the retention step,
``signoff sim signoff/khaps.toml bist`` printed ``errors`` 1344 and missed ``bist_bench``.
