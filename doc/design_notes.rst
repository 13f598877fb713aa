Design failures
===============

Each note gives what failed, why, and what was changed. Figures name the run that gave them.

Macro operating point
---------------------

The first ``macro`` run at tt stopped after about 8 minutes of CPU time. ngspice's gmin and source stepping both failed to find an operating point, and the transient then aborted with "timestep too small" at the clock buffer. A macro with 13 flip-flops, four hold latches and 272 cross-coupled cells has no operating point that the solver can find from the array's initial conditions alone. Every generated bench now ramps VDD from 0 to its corner value in 1 ns and starts the transient with ``uic`` from the cells' initial conditions. The reset cycles then clear the control and the hold latches before anything is judged. With that change the first tt run gave 0 errors.

Five-terminal PMOS in the control
---------------------------------

The NOR2 that makes ``pae`` had its upper PMOS written with five nodes, so ngspice refused the netlist ("too many parameters for subcircuit type sg13_lv_pmos"). The stack now runs from VDD through ``ax`` to ``pae_n`` like the other NOR2 stacks.

Mismatch bench over its CPU budget
----------------------------------

The first ``mc_rw`` deck took about 90 s a run with eight runs in parallel, and 57 s alone at ss, against a 20 s budget, and it runs 200 times in CI. The deck was cut down to the row 15 decoder path (both predecoders, the row 15 driver and the replica path, with the other driver inputs lumped as capacitance), one idle cycle in place of the three reset cycles, and trapezoidal integration, which took 36 s against 49 s for Gear on the same deck. It is still over its budget.

Standby current above the limit
-------------------------------

``signoff sim signoff/khaps.toml standby --corner ff`` gave 1.087 uA against the 1 uA limit. The largest avoidable share was the control's output drivers, whose PMOS are off in standby at L = 0.13 um and leak about 4 nA/um at ff, 85 C. Those PMOS (clock buffer, pch_b, wl_en, pae, sae, wp and the column selects) now use L = 0.25 um at 1.5 times the width, which leaks about a sixth as much per device.
