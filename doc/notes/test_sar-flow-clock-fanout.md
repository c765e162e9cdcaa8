# test_sar flow: clock root over its fanout limit

## Failure

With CTS_BUF_DISTANCE at 100 um, the stock flow closed timing but its final report
(6_finish.rpt, report_check_types) listed one fanout violation: the clock root
buffer clkbuf_0_clk drove 16 pins against the Liberty limit of 8 (`make flow`,
routed layout).

## Cause

The 58 flip-flops sit in a region of about 106 um by 91 um, close to the buffer
distance, so the tree builder put no buffer on the H-tree above the leaves. Its log
gave two buffers in every clock path, and the root drove all 16 leaf buffers itself.

## Fix

CTS_BUF_DISTANCE is 50 um. The tree then has 21 buffers, three in every
clock path, and the flow's final report lists no slew, capacitance or fanout
violation. The timing sessions of flow/run.py write the same check for each corner
(timing/CORNER/electrical.rpt), which was empty at slow and fast in
`signoff sim signoff/mazethresh.toml flow`. A distance of 20 um also cleared the
violation but built five buffers into every path.

The flow bench prints no fanout figure, so this check is read from its reports and
gates nothing.
