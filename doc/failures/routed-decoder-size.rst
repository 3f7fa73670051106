Routed decoder over the power deck's size
=========================================

The power bench first took the routed decoder as the flow wrote it. The stock flow
buffers every port, and it chose clkdlybuf4s15_1 cells of 8 transistors each, so the
36 output buffers alone added 288 transistors. The decoder came to 148 kit cells with
1,303 transistors and the power deck to 3,393, over the 3,200 that the plan allows it,
with 2.48 GB of peak memory against 2.6 GB.

Every decoder output already drives a buf_2 of its own in soard's top level, so a second
buffer at the block's output port does no work. flow/config.mk now passes `-inputs` to
the flow's port buffering (BUFFER_PORTS_ARGS). The routed block then holds 112 kit cells
with 1,014 transistors and the power deck 3,104. The slow and fast hold slacks moved from
0.283 and 0.286 ns to 0.305 and 0.180 ns and the setup slacks rose, with no routing,
antenna or unrouted violation (`make -C rtl routed` on commit 31feb99). The power bench at
tt then gave 2.484 mW with 0.141 mW in the decoder (`signoff sim signoff/soard.toml power
--corner tt` on commit 31feb99, extracted array).
