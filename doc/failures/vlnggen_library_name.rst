================================
vlnggen names no library for .sv
================================

vlnggen takes the name of its library from the first source whose name ends
in ``.v``. With SystemVerilog sources only, it wrote a hidden file named
``.so`` and still returned success. The ``cosim`` target builds in a fresh
folder, checks that this file exists and renames it to
``build/cosim/step_ctrl_cosim.so``. The same script returns success when
Verilator fails, so the target relies on that check and not on the exit code.
