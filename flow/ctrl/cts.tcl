# Kahlift ctrl clock tree

# Leave CLK without a tree
# The tree builder gives the clock gate and the flip-flop a tree each, two
# buffers deep, although CLK has only these two sinks.
set_cts_config -skip_nets clk
