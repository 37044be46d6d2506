# Test-logic flow: per-corner slack, hold buffers and a stubborn route

Three failures met while taking the test logic through the stock flow on ihp-sg13g2.

## No per-corner worst slack

Seen: the first run stopped in the final report with STA-0562, `report_worst_slack -corner is not
a known keyword`.

Cause: the OpenROAD build in use names corners scenes; report_worst_slack takes no corner at all
and gives the worst over both.

Fix: logic/flow/corner_slack.tcl runs `report_checks -path_delay max|min -scenes CORNER -format
slack_only` for each corner after extraction, and the measurement takes the least slack of each.

## 71 hold buffers

Seen: repair after clock-tree synthesis found 49 endpoints failing hold at the fast corner and
inserted 71 buffers, more than the logic's own combinational cells.

Cause: `set_clock_uncertainty 0.2` applied to hold as well as setup; with the 0.1 ns hold margin
and the fast corner's short clock-to-output, every register-to-register path missed.

Fix: the uncertainty is set for setup only. Repair then found no hold violation; 22 buffers are
left, from repair_design (fanout 8) and the input and output buffers. Worst hold slack after
extraction is 0.12 ns, at the fast corner.

## One Metal3 spacing error held the router for 160 s

Seen: detailed routing ran into stubborn-tile iterations for one Metal3 spacing violation between
VDD and sclk at the right die edge, 160 s of a 175 s flow, before it cleared.

Cause: the pin placer put sclk on Metal3 at the right edge at the height of a rail, whose via
stack to the TopMetal1 ring runs through Metal3 right beside the pin.

Fix: PLACE_PINS_ARGS excludes the left and right edges, so the pins go on Metal2 at the top and
bottom, where no rail's stack lies. The flow now takes about 80 s and 1.6 CPU-minutes, with no
violation left.
