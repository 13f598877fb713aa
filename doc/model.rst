Real-number model
=================

``model/khaps.sv`` is a SystemVerilog model of the macro for logic benches. It has the macro's
ports, including the retention port RET, samples them on the rising clock edge, and works from
eight real-number block figures that ``benches/model.py`` measures in ngspice at each corner.
Every figure below is from the model, from reduced decks with the extracted slice, or from the
whole transistor macro with the extracted slice, and says which. Icarus (``iverilog -g2012``)
compiles it. It uses delays and real arithmetic, so it is not synthesised.

Ports and state
---------------

.. list-table::
   :header-rows: 1

   * - Name
     - Kind
     - Function
   * - CLK, CE, WE
     - input logic
     - as on the macro
   * - A
     - input logic [5:0]
     - word address
   * - D
     - input logic [3:0]
     - write data
   * - RET
     - input logic
     - retention, active high, a level
   * - Q
     - output logic [3:0]
     - read data, unknown until the first read, held through write and idle cycles, low from RET's rise until the first read after the wake
   * - mem
     - logic [3:0] mem [0:63]
     - the words, unknown at the start
   * - violations
     - integer
     - setup and hold violations and breaches of the retention rules counted since the start

Parameters
----------

Each parameter's default is the typical figure (tt, 1.2 V, 27 C) of the run listed under
Figures, except T_WAKE_NS, whose default of 5.0 ns is a typical value within its 10 ns limit
and not a measured figure. A bench that takes the model at another corner overrides all eight.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Where it comes from
   * - CLOCK_TO_WORDLINE_NS
     - CLK to the far end of row 15's wordline, at half VDD
     - timing deck, read of word 63
   * - CLOCK_TO_SENSE_NS
     - CLK to sae
     - timing deck, read of word 63
   * - SPLIT_RATE_MV_PER_NS
     - data-line development of the far cell through the mux, 48 mV over the time from the far wordline's rise until dl and dlb are 48 mV apart
     - timing deck, read of word 63
   * - OFFSET_MV
     - systematic input offset of the sense amplifier, Q high when dl minus dlb exceeds it
     - ``benches/offset.sp`` on the extracted slice, without mismatch
   * - SENSE_TO_Q_NS
     - sae to Q into 20 fF, the slower of Q rising and Q falling
     - timing deck, reads of words 63 and 62
   * - WRITE_NS
     - far cell's flip after its wordline's rise, with the write pulse held on
     - write deck
   * - WRITE_PULSE_NS
     - time from the far wordline's rise until wp falls in a write
     - timing deck, write of word 63
   * - T_WAKE_NS
     - wake time, from RET's fall to the first rising edge that may start a read or a write, more than 0 and at most 10 ns
     - wake deck, whose supply capacitance is fitted to the ``wake`` bench's t_wake, taken from a start 1 ns before RET falls, before vddp has collapsed, so the model's wake is shorter than one after a long retention

The timing deck and the write deck are the ``mc_rw`` circuit (``benches/gen_mc_rw.py``): the
control, the decoder path of row 15, the replica, the cells of row 15 and column 15 and the far
cell's extracted slice, with the other columns lumped. The timing deck runs an idle cycle, an
unjudged read of word 62, a read of word 63, a write of 1111 to word 63 and a read of word 62.
The write deck runs an idle cycle and the write of word 63 with the control's replica input
tied high, so the cycle never ends and the far cell can take as long as it needs. Every deck
includes the corner's models and cells from signoff, and every crossing is checked after the
run, because a failed ``meas`` keeps its old value.

Read and write
--------------

Each rising edge captures CE, WE, A and D. An input that changed less than 1.0 ns before the
edge, or changes less than 0.5 ns after it, adds one to ``violations`` and is captured unknown.
An unknown CE or WE makes the cycle a possible read and a possible write, so Q and the word both
become unknown. An unknown address in a write makes every word unknown.

A read develops the split on the data lines from the far wordline's rise and resolves it at
sense enable::

    split_mv = SPLIT_RATE_MV_PER_NS * (CLOCK_TO_SENSE_NS - CLOCK_TO_WORDLINE_NS)
    bit      = split_mv - OFFSET_MV > 0     (+split_mv for a stored 1, -split_mv for a 0)
    access   = CLOCK_TO_SENSE_NS + SENSE_TO_Q_NS

A bit whose split is no larger than the offset is unknown. Q takes the four bits at the access
time. A write stores D at CLOCK_TO_WORDLINE_NS plus WRITE_NS after the edge if WRITE_PULSE_NS
is longer than WRITE_NS, and otherwise leaves the word as it was. The model takes every word's
figures from the far cell, which is the slowest to read and to write.

The access time is composed from the blocks and not copied from a macro run. The bench then
runs the same far-word read on the model and on the whole transistor macro and prints the
difference as ``access_error_pct``.

Retention
---------

While RET is high no cycle starts. The model ignores CLK, running or not, and every other
input, checks no setup or hold time, keeps every word and holds Q low. Q stays low after the
wake until the first read. An unknown RET counts as high, with Q unknown.

Two rules guard the mode, and the model adds one to ``violations`` for each breach.

.. list-table::
   :header-rows: 1

   * - Rule
     - Breach
     - What the model does
   * - RET rises after an idle edge (CE low at the rising edge), at least 10 ns after the edge of the last access
     - RET rises with the last edge an access, or less than 10 ns after it
     - A write still under way loses its word, which becomes unknown. A read under way leaves Q low.
   * - a read or write starts at a rising edge at least T_WAKE_NS after RET falls
     - CE is high or unknown at an earlier edge
     - The access spoils what it touches. A read gives an unknown Q and a write leaves its word unknown.

An edge before the first is taken as idle, so RET may rise before any cycle. The model stops
at the start with ``$fatal`` when a block figure is out of range, T_WAKE_NS included.
``tests/test_model.py`` checks the data kept, Q and each rule on
``tests/cases/model/retention_bench.sv``, with T_WAKE_NS of 5.0, 9.9 and 10 ns and with values
out of range.

The model bench
---------------

``benches/model.py`` is the command bench ``model`` of ``signoff/khaps.toml``. At each corner it
runs these steps in turn and prints every figure as ``name = value``:

.. list-table::
   :header-rows: 1

   * - Step
     - Circuit
     - Prints
   * - timing deck
     - reduced macro, extracted slice
     - clock_to_wordline_ns, clock_to_sense_ns, split_rate_mv_per_ns, sense_to_q_rise_ns, sense_to_q_fall_ns, sense_to_q_ns, write_pulse_ns, write_pulse_width_ns (wp's rise to its fall)
   * - write deck
     - reduced macro, extracted slice
     - write_ns
   * - offset deck
     - one extracted slice
     - offset_mv
   * - wake deck
     - reduced macro, extracted slice, with the retention control, switches and isolation, started 1 ns before RET falls with VDD ramping up over that nanosecond, vddp at 0 V, vssa at its 450 mV ceiling, the cells' low nodes at 0 V and the always-on control's high nodes set but not the main header's drive up_b, 0.55 pF on vddp for the periphery that it leaves out
     - t_wake_ns, RET's fall to ret_hold's fall plus the 1 ns input setup
   * - ``model/read_bench.sv``
     - model
     - model_access_ns, and split_at_sense_mv, the model's split at sense enable from the equation above
   * - ``model/march_bench.sv``
     - model with the controller of ``rtl/march_c.sv``
     - march_fails, march_violations, march_retention_ns
   * - far-word read
     - whole macro, extracted slices
     - macro_access_ns, access_error_signed_pct, access_error_pct

The read bench drives the model with the timing of the transistor benches (inputs valid from
1.0 ns before to 0.5 ns after each edge) through an idle cycle, a read of word 62 holding 1010
and the judged read of word 63 holding 0101, so all four bits of Q toggle. The transistor read
is the same sequence on ``spice/khaps.sp``, written by ``gen_macro.deck`` with those two words
set by initial condition and measured by ``benches/measure_macro.py``, whose access time is the
slowest of the four outputs. The March bench runs the controller once from reset, counts every
read whose Q differs from the value that the controller expects at the next rising edge, and
fails the bench unless the controller reaches done after 320 reads with its fail flag set
exactly when a read failed. It times RET at the model's port and prints the time it was high
as ``march_retention_ns`` only when RET rose once and fell again with exactly the 192
accesses of up(w0) and up(r0, w1) behind it, and 0 otherwise. The bench fails when that time
is under 1000 ns. The bench exits non-zero when a simulation, a crossing or a measurement
fails. When March C- fails on the model the bench stops after printing march_fails and leaves out the
whole-macro read, which has nothing left to show, so a planted fault that moves a block figure
costs the block decks and the model runs alone.

The read bench ties RET low. Both benches take T_WAKE_NS from the wake deck. Its 0.55 pF on
vddp stands for the supply capacitance of the three slices and the row decoder that the reduced
macro leaves out. It was set by hand runs of the deck at ss, 1.08 V, -40 C on commit f1fef7d,
where 0.5 pF gave 5.73 ns and 1.0 pF 7.49 ns against 5.87 ns from the whole macro's ``wake`` bench,
and 0.6 pF gave 4.61 ns at ff, 1.32 V, 85 C against the bench's 4.52 ns. The figures
below are from commit 9cca314, before RET, except the retention figures at the end of the section.

Run it at typical with::

    make model

which calls ``signoff sim signoff/khaps.toml model --corner tt``. For every corner, run::

    signoff sim signoff/khaps.toml model --corner tt,ss,ff,sf,fs -j 3 --out build/sim_model

with the project's ``build/venv/bin`` first on PATH, since ``benches/measure_macro.py`` needs its
packages. Each run leaves its decks and logs in ``build/sim_model/spec/model/CORNER/``.

Figures
-------

The CI run of commit 95b7392, with the retention mode, printed these figures at every corner of
``signoff/khaps.toml``. t_wake_ns comes from the wake deck at the corner, and march_retention_ns
is the time for which March C- held RET high between two of its elements.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - clock_to_wordline_ns
     - 0.947
     - 1.401
     - 0.720
     - 1.168
     - 0.832
   * - clock_to_sense_ns
     - 1.923
     - 2.840
     - 1.467
     - 2.391
     - 1.679
   * - split_rate_mv_per_ns
     - 273.1
     - 159.7
     - 400.3
     - 193.6
     - 342.0
   * - offset_mv
     - -0.693
     - -0.693
     - -1.162
     - -0.693
     - -1.162
   * - sense_to_q_ns
     - 0.355
     - 0.577
     - 0.251
     - 0.464
     - 0.301
   * - write_ns
     - 0.176
     - 0.289
     - 0.131
     - 0.250
     - 0.143
   * - write_pulse_ns
     - 1.568
     - 2.374
     - 1.170
     - 1.972
     - 1.361
   * - t_wake_ns
     - 4.944
     - 5.964
     - 4.575
     - 5.216
     - 4.825
   * - split_at_sense_mv
     - 266.7
     - 229.8
     - 298.9
     - 237.0
     - 289.7
   * - model_access_ns
     - 2.278
     - 3.417
     - 1.718
     - 2.855
     - 1.980
   * - macro_access_ns
     - 2.329
     - 3.484
     - 1.759
     - 2.913
     - 2.023
   * - access_error_pct
     - 2.18
     - 1.91
     - 2.32
     - 1.98
     - 2.12
   * - march_fails
     - 0
     - 0
     - 0
     - 0
     - 0
   * - march_violations
     - 0
     - 0
     - 0
     - 0
     - 0
   * - march_retention_ns
     - 1000
     - 1000
     - 1000
     - 1000
     - 1000

The model is between 1.9 and 2.3 % fast at every corner, against the 10 % limit of the
model_agreement row. Each corner's bench printed 164.5 to 177.3 s of CPU.

The figures below come from the command above on commit 9cca314, before RET, at every corner of
``signoff/khaps.toml``. Block figures are from the reduced decks and the offset deck with the
extracted slice, model_access_ns from the model, and macro_access_ns from the whole macro with
the extracted slices.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - clock_to_wordline_ns
     - 0.887
     - 1.310
     - 0.676
     - 1.097
     - 0.777
   * - clock_to_sense_ns
     - 2.440
     - 3.316
     - 2.015
     - 2.809
     - 2.268
   * - split_rate_mv_per_ns
     - 317.8
     - 192.1
     - 458.6
     - 229.8
     - 394.0
   * - offset_mv
     - -0.693
     - -0.693
     - -1.162
     - -0.693
     - -1.162
   * - sense_to_q_ns (rise, fall)
     - 0.356 (0.309, 0.356)
     - 0.598 (0.514, 0.598)
     - 0.242 (0.211, 0.242)
     - 0.475 (0.410, 0.475)
     - 0.291 (0.255, 0.291)
   * - write_ns
     - 0.185
     - 0.310
     - 0.134
     - 0.269
     - 0.149
   * - write_pulse_ns
     - 1.957
     - 2.688
     - 1.607
     - 2.244
     - 1.826
   * - split_at_sense_mv, model
     - 493.5
     - 385.5
     - 614.3
     - 393.6
     - 587.4
   * - model_access_ns
     - 2.796
     - 3.914
     - 2.257
     - 3.284
     - 2.559
   * - macro_access_ns
     - 2.803
     - 3.922
     - 2.267
     - 3.303
     - 2.565
   * - access_error_pct
     - 0.26
     - 0.21
     - 0.44
     - 0.58
     - 0.24
   * - march_fails
     - 0
     - 0
     - 0
     - 0
     - 0
   * - march_violations
     - 0
     - 0
     - 0
     - 0
     - 0

The model is between 0.2 and 0.6 % fast at every corner, against the 10 % limit of the
model_agreement row.

Each run took 100 to 112 s of CPU time (user plus system of ngspice, the measurement script and
Icarus, read by the bench from the kernel's child accounting), three corners at a time on eight
shared cores: 29 to 36 s for the timing deck, 9 to 12 s for the write deck, 2 s for the
offset deck and 59 to 67 s for the far-word read on the whole macro.

On commit 78c76db, which adds RET, the read bench and the March bench were compiled in Icarus
as ``icarus()`` in ``benches/model.py`` compiles them, with the block figures of the table
above passed by ``-P`` at each corner and T_WAKE_NS passed as 5.0, 9.9 and 10.0 ns. For
example, the March bench at ss with T_WAKE_NS of 9.9 ns::

    iverilog -g2012 -Wno-timescale -o march_bench.vvp -s march_bench \
        -Pmarch_bench.CLOCK_TO_WORDLINE_NS=1.310 -Pmarch_bench.CLOCK_TO_SENSE_NS=3.316 \
        -Pmarch_bench.SPLIT_RATE_MV_PER_NS=192.1 -Pmarch_bench.OFFSET_MV=-0.693 \
        -Pmarch_bench.SENSE_TO_Q_NS=0.598 -Pmarch_bench.WRITE_NS=0.310 \
        -Pmarch_bench.WRITE_PULSE_NS=2.688 -Pmarch_bench.T_WAKE_NS=9.9 \
        model/khaps.sv rtl/march_c.sv model/march_bench.sv
    vvp -n march_bench.vvp

All 15 March runs gave these figures, and every read bench gave the model_access_ns of the
table above with 0 errors and 0 violations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Every corner, T_WAKE_NS 5.0, 9.9 and 10.0 ns
   * - march_fails
     - 0
   * - march_violations
     - 0
   * - march_reads
     - 320
   * - march_retention_ns
     - 1000.000

With T_WAKE_NS of 10.5 ns the model stopped both benches at every corner with "a block figure
is out of range" and vvp exited 1. The controller's next access comes 15 ns after RET falls,
so no wake time within the limit breaks it (``doc/bist.rst``).

Step settings
-------------

The timing and write decks use the ``mc_rw`` settings (trapezoidal, trtol=4, 1 ns step
ceiling). The two decks that the tt run above wrote were run again with Gear integration and
a 10 ps step ceiling, and every block figure agreed within 0.2 %:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench settings
     - Gear, 10 ps
   * - clock_to_wordline_ns
     - 0.8870
     - 0.8865
   * - clock_to_sense_ns
     - 2.4399
     - 2.4390
   * - split_rate_mv_per_ns
     - 317.80
     - 317.57
   * - sense_to_q_fall_ns
     - 0.3563
     - 0.3567
   * - sense_to_q_rise_ns
     - 0.3085
     - 0.3091
   * - write_pulse_ns
     - 1.9573
     - 1.9535
   * - write_ns
     - 0.1853
     - 0.1857

The reference runs took 58 and 24 s of CPU time. The far-word read on the whole macro uses the
``macro`` deck's settings from ``benches/gen_macro.py``.

Planted fault
-------------

``tests/faults/write_pulse_driver_long_l.patch`` draws the PMOS that drives wp high with
L = 2.5 um in place of 0.25 um. ``signoff/khaps.toml`` holds it as a fault that must fail the
march_on_model row. With the patch applied to a copy of commit 9cca314 and the same command run
in that copy, the far cell's write took longer than the pulse and March C- failed at every
corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - write_ns
     - 3.192
     - 3.578
     - 2.809
     - 3.159
     - 3.269
   * - write_pulse_ns
     - 2.429
     - 3.392
     - 1.926
     - 2.781
     - 2.241
   * - march_fails
     - 320
     - 320
     - 320
     - 320
     - 320

No write on the model then takes, so every word stays unknown from the start and all 320 reads
fail.
The read figures moved by under 0.1 %, and access_error_pct stayed under 0.6 %.

Without the patch the same command gave 0 failures at every corner, as listed above.
