====================================
Co-simulation pins land in bit order
====================================

The d_cosim shim that vlnggen compiles assigns the first pin of an instance to
the leftmost bit of the module's input vector, and reads the outputs from the
leftmost bit as well. With descending vectors (``in[4:0]`` with ``in[0]`` as
clk) the instance ``[clk_d rst_d start_d below_d above_d]`` would have driven
the controller's clock from above. ``step_ctrl_cosim`` therefore declares
ascending vectors (``in[0:4]``, ``out[0:11]``), so that bit 0 is the first pin
of each list. The co-simulation smoke test reads back two different counts and
both flag values, and fails when any two pins are exchanged.
