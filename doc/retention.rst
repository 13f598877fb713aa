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

Source line
-----------

The footer is a 20 um NMOS at L = 0.13 um from vssa to VSS, sized so that vssa rises at most 20 mV
while the far row's 16 cells and the four replica cells pull their bitlines at ss, 1.08 V. It
is off in retention and its gate is driven from RET on the always-on supply. The clamp is two
0.3 um NMOS in series with both gates on vssa. A diode only sinks, so the array's own leakage lifts
vssa until the clamp and the off footer carry it. Both leak in proportion to the array over process
and temperature, so vssa settles between 266 and 362 mV at every corner and both temperatures
without mismatch (``signoff sim signoff/khaps.toml retention_vssa`` on commit d7a904d's
netlists). Run by hand with 20 mismatch samples at ff, 85 C, a single minimum diode gave 224 to
315 mV, and half of the whole macro's ten samples fell under the floor, while the pair gives 301
to 340 mV, since its two devices average their threshold spread. The floor is 250 mV at ff,
1.32 V, 85 C, where the array's leakage is cut most, and the ceiling is 450 mV, where the hold margin of
every cell under mismatch is still at least 50 mV. A longer NMOS would not make a weaker clamp,
because a thin NMOS at L = 0.5 um leaks about nine times as much as at 0.13 um near its threshold.

Header
------

The periphery draws 0.458 mA averaged over the 2 ns around the far wordline's rise at ss,
1.08 V, with a peak of 1.7 mA (``doc/breakdown.rst``), and 0.29 mA of it is the preamplifiers'
bias, which no decoupling can carry. A header must therefore pass that current with little
drop, leak little when off in retention, and draw little gate current when on in normal mode,
where it counts against the 1 uA leakage row. The table gives each choice's figures per um of
width, from one device or stack of 100 um measured by operating points on a deck of its own:
the resistance with 50 mV across at ss, 1.08 V, -40 C, the off current with vddp at 50 mV at ff,
1.32 V, 85 C, and the on gate current at 0.41 nA per um2 of gate at ff, 85 C.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Header
     - Resistance times width (ohm um)
     - Off current (nA per um)
     - Gate current on (nA per um)
   * - one PMOS, L = 0.13 um
     - 2643
     - 3.26
     - 0.05
   * - one PMOS, L = 0.25 um
     - 4402
     - 0.52
     - 0.10
   * - one PMOS, L = 0.5 um
     - 7661
     - 0.26
     - 0.21
   * - two PMOS in series, L = 0.13 um
     - 5282
     - 0.91
     - 0.11
   * - two PMOS in series, L = 0.25 um
     - 8798
     - 0.25
     - 0.21
   * - two PMOS in series, L = 0.5 um
     - 15317
     - 0.14
     - 0.41

For a given resistance, the off current of every choice at L = 0.25 um or longer is within
about 15 % (resistance times off current 1980 to 2290 nA ohm), while the gate current grows with
the gate area, four times over for a stack. The main header is therefore one PMOS at
L = 0.25 um. Its width sets the trade between the access time and the retention current. With
the rest of the mode in place, the macro bench at ss, 1.08 V, 85 C (extracted array and slice,
run by hand on commit f1fef7d and on a copy of it with only the header's width changed) gave
3.42 ns with a 2000 um header (about 2 ohm, a trial that would leak about 1 uA in retention)
and 3.53 ns with the 120 um header (about 37 ohm), against 3.34 ns before the mode (CI run of
89a8087). The 120 um
header leaks about 62 nA off and draws about 12 nA of gate current on. The small stack, two
10 um PMOS at L = 0.5 um, charges vddp first and sets the inrush.

The other 0.08 ns of the access time's growth comes with the rest of the mode: vssa rises up to
18 mV through the footer while the far row's cells pull, which slows the cells and the replica
alike, and the clock's first stage is now a NOR.

Normal standby
--------------

The mode's own devices draw current in normal mode too: the on header's and footer's gate
current, the isolation gates, the clamps and the always-on logic. In the macro's ``standby``
bench at ff, 1.32 V, 85 C (the supply averaged over the 20 ns window after a read, the locked
leakage row) they took the figure from 0.931 uA (CI run of 89a8087) to 1.004 uA, over the 1 uA
limit. The largest leakers that ``doc/breakdown.rst`` names were then trimmed by lengthening PMOS
devices where the access time does not depend on them, never an NMOS:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Block
     - Devices
     - Change
   * - control
     - the reset chain's delay stages
     - L from 0.13 to 0.25 um
   * - registers (``spice/dff.sp``)
     - master, slave input and output PMOS
     - L from 0.18 to 0.25 um, widths up to keep the drive
   * - row decoder
     - the replica lines' six load copies of a driver
     - their input gates only, the outputs that only leaked left out
   * - always-on control and isolation
     - ret_hold's and the main header drive's pull-ups, the isolation NOR's hold-gated PMOS
     - L of 0.35 and 0.5 um
   * - column slice
     - Q driver, reference switch, data complement and hold latch PMOS
     - L from 0.13 to 0.15 to 0.25 um, redrawn

With the trims the same bench gives 0.926 uA after a read and 0.897 uA after a write (``signoff
sim signoff/khaps.toml standby --corner ff`` on commit 8352d41), back under the figure before the
mode. The column-select pull-ups were lengthened too, and put back when the address bench showed
that the write needs them (``doc/design_notes.rst``). With them back, the CI run of commit 95b7392 gives 0.934 uA after a read
and 0.906 uA after a write. The 0.8 uA target for settled standby under mismatch is not reached. About 0.37 uA of the
macro's settled standby is the array's own leakage, 0.13 uA of it through the access devices into
the precharged bitlines, which no periphery trim can cut.

Targets
-------

Four targets of the mode are missed, each after the attempts below. The project's rows are met.

The retention current at ff, 1.32 V, 85 C, target 0.2 uA. The first design, with the precharge
buffer on vddp and a header of two 100 um PMOS at L = 0.5 um in series, drew 0.228 uA. The
precharge buffer on the always-on supply, which lets the bitlines float, took it to 0.208 uA with
the same header, but that header cost 0.54 ns of access. With the main header of one 120 um PMOS
and the always-on gates trimmed it was 0.227 uA without mismatch, and with the clamp of two
devices it was 0.221 to 0.231 uA over the ``retention_leak`` row's ten samples. Each figure is from
the ``retention`` bench at ff, run by hand on the working copy of that change. With the precharge
buffer made a NAND with RET's complement (``doc/design_notes.rst``, "Precharge buffer fed from the
collapsed supply"), the CI runs of commits 171abdb and 95b7392 give 0.215 to 0.221 uA over the ten samples and
0.223 uA with CLK running. From operating points of the array alone and of one header device, the
array draws about 0.12 uA of it and the header about 0.06 uA.

The access time at ss, 1.08 V, 85 C with the footer and header in the path, target 3.45 ns. The
first header of two 100 um PMOS at L = 0.5 um in series gave 0.54 ns more than without the mode,
one 120 um PMOS at L = 0.25 um gave 3.53 ns, and a 2000 um trial header gave 3.42 ns at about ten
times the retention current (section "Header"). The CI run of commit 95b7392 gives 3.56 ns, after the
sense wait's capacitor grew for the split at the high-gain crossing (``doc/design_notes.rst``,
"Split under its limit at the high-gain crossing").

Settled standby with mismatch in normal mode at ff, 1.32 V, 85 C, target 0.8 uA. The trims of
section "Normal standby" brought it back to its figure before the mode, 0.893 to 0.924 uA over the
``leakage_settled`` row's ten samples in the CI run of commit 95b7392, against 0.889 to 0.923 uA
in that of 89a8087, and not under the target.

The split at ff, 1.32 V, -40 C with high-resistance rppd, target 55 mV, stays at 49.2 mV after the
three attempts in ``doc/design_notes.rst``, "Split at the high-gain crossing", and a larger sense
wait capacitor, which brought it back over the 48 mV limit from 47.6 mV (``runs/crossings.md``,
commit 95b7392).
