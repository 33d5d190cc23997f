=========================================
Icarus reports a known concatenation as X
=========================================

In Icarus Verilog 13, ``$isunknown`` applied to a concatenation returned 1
for outputs that were all known, and the reset checks of the controller bench
failed. The bench now reduces the outputs with XOR, which is X exactly when a
bit is X or Z, and compares the result with ``1'bx``.
