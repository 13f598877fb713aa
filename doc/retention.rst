Retention mode
==============

Khaps holds its data on a fraction of its standby current when you raise RET. The cells' source
line vssa rises behind a footer to the level that a diode clamp sets, which cuts the array's
leakage, and the periphery (the four column slices, the row decoder, the replica periphery and
the control) loses its supply vddp behind a header. An always-on part of the macro, on VDD,
isolates every input, clamps every wordline and every Q output low, and brings the periphery back
in two steps when RET falls. With RET tied low the macro behaves as it did without the mode.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - RET
     - input
     - Retention, active high, a level. While it is high no cycle starts, CLK and every other input are ignored, the data of every cell is kept, and Q is low.

RET may rise only after an idle cycle (CE low at the rising edge), at least 10 ns after the
rising edge of the last access. A read may start at the first rising edge that comes at least
t_wake after RET falls. t_wake is at most 10 ns at every corner. Q is low from RET's rise until
the first read after the wake.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Block
     - File
     - Content
   * - retention
     - ``spice/retention.sp``
     - ret_hold and its wake delay, the footer's and the two header steps' gate drives, the vddp sense that closes the main header, and the precharge line's buffer. Always on.
   * - switches
     - ``spice/switches.sp``
     - The footer from vssa to VSS, the diode clamp on vssa, the small header stack and the main header between VDD and vddp.
   * - isolation
     - ``spice/isolation.sp``, ``spice/isogate.sp``
     - A NOR with ret_hold as the clock's first stage, an isolation gate on CE, WE, A5 to A0 and D3 to D0 that holds its output low while ret_hold is high, and a minimum NMOS on each Q that holds it low. Always on.
   * - wordline clamps
     - ``spice/rowdec.sp``
     - One minimum NMOS on each of the 17 wordlines, its gate on ret_hold.
   * - hold latch reset
     - ``spice/senseamp.sp``
     - ``xm_ret`` pulls the hold latch's node hold low while ret_hold is high, so the Q driver holds Q low. The slice carries ret_hold across on Metal3.
   * - control
     - ``spice/control.sp``
     - ret_hold clears the cycle flip-flop, which keeps precharge on and the wordline enable low, and blocks the read command, so sae cannot fire while the bitlines come back.

Sequence
--------

When RET rises, ret_hold rises with it, a few gate delays later. The isolation gates hold every
input into the periphery low, the clamps hold the wordlines and Q low, the hold latches and the
control are reset, and the footer and both header steps turn off. vddp then decays with the
periphery's leakage and vssa rises with the array's, which takes microseconds at ff and about a
millisecond at ss, -40 C. The precharge buffer is on the always-on supply, so the precharge turns
off as vddp falls and the bitlines float rather than leak into the collapsed supply.

When RET falls, the footer turns on and pulls vssa to VSS within about 0.3 ns. The small header
stack charges vddp under the inrush limit, and a NAND of vddp and RET's complement closes the
main header once vddp is near VDD. As vddp comes up, the control powers up cleared, the precharge
buffer turns the precharge on and the bitlines are restored. A delay of four always-on stages
after the main header's gate drive then lets ret_hold fall, and the inputs reach the periphery
again. The first rising edge after that starts a cycle, and t_wake is the time from RET's fall to
ret_hold's fall plus the 1 ns input setup.

The clock's isolation is a NOR, so the periphery sees its clock high while ret_hold is high.
ret_hold can then fall with CLK high or low without making a rising edge inside the periphery.

A macro that powers up with RET low goes through the same wake, so the control and the hold
latches start cleared.
