Standby breakdown and read current
==================================

Khaps holds the data of a microcontroller with its clock stopped, so its standby current at ff,
1.32 V, 85 C is the figure that a retention mode has to cut. This page splits that current by block
and names the devices that leak most, and gives the supply current of the periphery in a far-word
read at ss, 1.08 V, the figure from which the retention mode's header is sized. Every figure here
comes from one run of ``make breakdown`` on commit 4829555, about 5 minutes of wall time with two
processes, except the two checks on copies of its read deck that the section on the read names.
``make breakdown`` is not part of ``make test`` or of CI. Commit 4829555 is the design before the retention mode.
``benches/gen_breakdown.py`` splits the top level into the array, the slices, the row decoder,
the control and the replica periphery, and holds none of the mode's always-on blocks, so on the
design with the mode its sum would leave their share out. It has not been run on that design.

Method
------

``benches/gen_breakdown.py`` writes a whole-macro deck with the sequence, windows and checks of the
``standby_settled`` bench, without mismatch, which reads every block port and every storage node at
the end of each 400 ns stop, after the read of word 0 and after the write of 1111 to it. Each block
then runs alone as an operating point, with every port forced to the macro's voltage by a source
outside the block and its latches started there by ``.nodeset``, and its own vdd source gives its
current. A block's supply current depends only on its port voltages, so the blocks must add up to
the macro's supply current.

The runs go through ``signoff sim benches/breakdown.toml``, so the kit's corner models, the
extracted array and the extracted slice are the ones that the macro benches take. To run one part
by hand, use for example::

    signoff sim benches/breakdown.toml breakdown_standby --corner ff --samples 0 --out build/breakdown/standby_ff

Standby by block
----------------

Settled standby at ff, 1.32 V, 85 C, in uA, on the extracted array and slice. The share is of the
blocks' sum after the read. The last column is the current that a block takes in through its signal
ports, which the other blocks supply.

.. list-table::
   :header-rows: 1

   * - Block
     - After the read
     - After the write
     - Share
     - In through ports, after the read
   * - array with its replica row and column
     - 0.2395
     - 0.2395
     - 28.4 %
     - 0.1425
   * - four column slices (0.0767 each after the read, 0.0759 after the write)
     - 0.3069
     - 0.3038
     - 36.4 %
     - -0.1342
   * - row decoder
     - 0.0959
     - 0.0959
     - 11.4 %
     - 0.0001
   * - control
     - 0.1478
     - 0.1482
     - 17.5 %
     - 0.0010
   * - replica periphery
     - 0.0532
     - 0.0532
     - 6.3 %
     - -0.0101
   * - sum of the blocks
     - 0.8433
     - 0.8405
     -
     -
   * - whole macro, last 100 ns window of each stop
     - 0.8446
     - 0.8411
     -
     -
   * - sum less the macro
     - -0.15 %
     - -0.07 %
     -
     -

The sum agrees with the whole macro within 0.2 % in both states, against the 5 % that
``benches/summarise_breakdown.py`` allows. Every block's operating point converged by direct Newton
iteration, and every latch node ended within 1 uV of the whole macro's value. The macro's figures
are those of ``standby_settled`` without mismatch on the same netlists (0.8446 and 0.8411 uA, the last
two windows 0.34 % and 0.24 % apart). The ``standby`` bench, whose window ends 40 ns after the clock
stops, reads 0.9306 and 0.9023 uA on the same netlists. The nodes that are not latches differ by up
to 0.57 V, all of them midpoints of off stacks in the predecoders, the wordline drivers, the
control's gates and the replica's sense amplifier, which the macro has not yet discharged 400 ns after the clock stops. The blocks'
operating point is therefore the fully settled one and reads slightly low.

The slices pass 0.134 uA through their precharge devices into the bitlines, where the array's access
devices leak it into the cells' low nodes. That current is the array's leakage paid from the slices'
supply. The array and its bitlines together draw 0.382 uA (45 % of the macro), and the periphery's
own leakage is 0.461 uA.

Largest leakers
---------------

Each device's leakage is its channel current when it is off with more than half of VDD across it,
plus its gate and junction currents. The lower devices of an off stack carry the same channel
current with little across them, so they add only their gate and junctions. The listing reads the
schematic array and slice (``--schematic``), whose devices keep their names. The devices of each
block add up to within 3.3 % of its supply and port currents on the extracted netlists. Devices of
the same name in identical cells are grouped. The shares are of the blocks' sum, 0.8433 uA after the
read, and the counts give the devices that are off in that state.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Size W/L (um)
     - Off of all
     - Leakage (nA)
     - Share
   * - array
     - bitcell pull-downs xpd0 and xpd1, NMOS
     - 0.3/0.13
     - 256 of 512
     - 148.4
     - 17.6 %
   * - array
     - bitcell access devices xpg0 and xpg1, NMOS, fed from the bitlines
     - 0.15/0.13
     - 256 of 512
     - 135.6
     - 16.1 %
   * - array
     - bitcell pull-ups xpu0 and xpu1, PMOS
     - 0.15/0.26
     - 256 of 512
     - 78.0
     - 9.2 %
   * - array
     - replica column cells
     - as the bitcell
     - 48 of 96
     - 22.6
     - 2.7 %
   * - slices
     - senseamp xm_out_p, Q driver PMOS, off while Q holds 0
     - 2/0.13
     - 4 of 4
     - 30.1
     - 3.6 %
   * - row decoder
     - wldriver xmp_wl, wordline driver PMOS
     - 2/0.25
     - 23 of 23
     - 27.3
     - 3.2 %
   * - slices
     - senseamp xm_write_set and writedrv xnw1, NMOS
     - 2/0.13
     - 8 of 8
     - 34.6
     - 4.1 %
   * - slices
     - senseamp xm_hold_p, hold latch PMOS
     - 1/0.13
     - 4 of 4
     - 17.0
     - 2.0 %
   * - slices
     - senseamp xm_switch, bias reference switch PMOS
     - 1/0.13
     - 4 of 4
     - 17.0
     - 2.0 %
   * - slices
     - senseamp xm_fire, latch tail NMOS
     - 2/0.13
     - 4 of 4
     - 16.2
     - 1.9 %
   * - slices
     - writedrv xpi, senseamp xm_set_p and xm_clear_p, PMOS
     - 0.6/0.13
     - 12 of 12
     - 34.2
     - 4.1 %
   * - row decoder
     - wldriver xmn_pa, NMOS
     - 0.6/0.13
     - 23 of 23
     - 12.0
     - 1.4 %
   * - replica periphery
     - its sense amplifier copy, of which xm_out_p, xm_hold_p and xm_switch are PMOS (7.5, 4.3 and 4.3 nA)
     - as the slice's
     - 
     - 34.9
     - 4.1 %
   * - control
     - the 11 registers (dff), of which PMOS xmp_q 8.0, xmp_slave_in 7.7 and xmp_master 6.6 nA
     - 0.8/0.18, 0.4/0.18, 0.6/0.18
     - 
     - 61.3
     - 7.3 %
   * - control
     - its own gates, of which PMOS xdlp5 (2/0.13) 7.5, xdtp and xsgp1 (1.2/0.13) 4.9 each, xc0p1 and xc0p2 (1/0.13) 4.3 each, xsbp (8/0.25) 4.1 nA
     - 
     - 
     - 84.5
     - 10.0 %

By cell, the four slices' sense amplifiers leak 139.5 nA and their write drivers 35.2 nA, the
predecoders 49.7 nA and the 23 wordline drivers 46.2 nA. The PMOS devices of the periphery (slices,
row decoder, control and replica periphery) leak 268.7 nA, 32 % of the macro, of which 255.3 nA in
the devices that are off. These are the devices that a longer L can cut, and the largest are the
slices' Q drivers, the wordline drivers, the sense amplifiers' hold latch and reference switch PMOS,
and the set, clear and data inverters' PMOS. The Q driver's share follows the data. After a read of
0000 its PMOS is off, and with Q at 1 the 1.5 um NMOS beside it leaks instead. The replica's sense
amplifier copy drives nothing from its hold latch and Q driver, and those six devices leak 12.9 nA
of its 34.9 nA.

Periphery current in a read
---------------------------

``benches/breakdown_read.sp`` holds a copy of the top level with the array on its own supply port,
and both supplies are sources at the deck's top level. It runs an idle cycle and an unjudged read of
word 0, then reads word 63 (row 15, column 3), which starts at 1111 in the checkerboard so that all
four Q rise, and the deck stops with an error if they do not. The periphery is everything but the
array: the slices, the row decoder, the replica periphery and the control. Its average is taken over
the 2 ns centred on wl15's rise through half VDD at its driver, and its peak over the whole cycle of
the far-word read. The currents are in mA at ss, 1.08 V.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Periphery, average over 2 ns
     - Periphery, peak
     - Peak after the clock edge
     - Array, average over 2 ns
     - Array, peak
     - wl15 rise after the clock edge
   * - -40 C
     - 0.458
     - 1.708
     - 3.14 ns
     - 0.0030
     - 0.0256
     - 1.34 ns
   * - 85 C
     - 0.458
     - 1.621
     - 3.19 ns
     - 0.0028
     - 0.0244
     - 1.39 ns

The deck takes a 50 ps step ceiling. A copy of the -40 C deck with a 20 ps ceiling, run by hand,
gave 0.457 mA and 1.701 mA. A copy of the -40 C deck that also saved the control lines and the
current of each slice's foot device shows where the current goes. The four preamplifiers' bias
averages 0.153 mA over the window, a third of the periphery's average, and holds near 0.29 mA from
1.5 to 2.7 ns after the clock edge. The rest of the average comes with the edges of pae, pch_b,
wl_en and the wordline in the first 1.5 ns. The peak comes as sae has fired and Q rises, while wl_en
falls. A second burst of about 1.2 mA follows 4.3 ns after the edge, when precharge restores the
bitlines.

Header size
-----------

The plan's header is two sg13_lv_pmos in series between VDD and the periphery's supply. At ss,
1.08 V, -40 C one device carries 18.7 uA per um of width with 50 mV across it at L = 0.13 um and
about a quarter of that at L = 0.5 um, the plan's device figures. With 50 mV across the pair, each
device has 25 mV across it and must be twice as wide as one device alone. The widths below are those
of each of the two devices.

.. list-table::
   :header-rows: 1

   * - Sized on
     - Current
     - Each device at L = 0.13 um
     - Each device at L = 0.5 um
   * - the average over the 2 ns around the wordline's rise
     - 0.458 mA
     - 49 um
     - 196 um
   * - the peak
     - 1.708 mA
     - 183 um
     - 731 um

The preamplifiers' bias, 0.29 mA for about 1.2 ns, is a steady current that no decoupling on the
gated supply can carry, so the header carries at least that. The rest of the average and the peak
are switching charge, which the gated supply's own capacitance can partly carry. At ff, 1.32 V, 85 C
a single device leaks 3.25 nA per um at L = 0.13 um and 0.25 nA per um at L = 0.5 um with full VDD
across it, so one device of 196 um at L = 0.5 um leaks 49 nA and one of 731 um leaks 183 nA before
the stack's cut, which this run does not measure. The plan sizes the header on the access time at
ss, 1.08 V, which may grow by at most 0.1 ns, and these widths are where that search starts.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``benches/gen_breakdown.py``
     - Writes ``benches/breakdown_standby.sp`` and ``benches/breakdown_read.sp``, and with
       ``--blocks LOG`` the block decks in ``build/breakdown/decks/`` from the whole-macro run.
   * - ``benches/breakdown.toml``
     - The configuration of these benches. It includes ``signoff/khaps.toml`` and changes nothing in it.
   * - ``benches/summarise_breakdown.py``
     - Reads the runs, checks the sum against the whole macro, lists the leakers and prints the
       read currents and the header widths. It fails when the sum is more than 5 % off.
   * - ``tests/test_breakdown.py``
     - Tests of both scripts.
