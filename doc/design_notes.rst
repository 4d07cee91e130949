Design notes
============

Failures met during the design, each with its cause and fix.

Co-simulated logic after a reset
--------------------------------

The static bench first ran its eight inputs as eight transients in one ngspice run, with a
``reset`` between them. The second transient saw no inputs or outputs of the Icarus logic
(d_cosim warned of 0 co-simulator ports), because the Verilog simulation cannot be started
twice in one process. Each static input is now its own ngspice run, written and started by
the command bench.
