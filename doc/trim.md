# Trim logic


rtl/trim.sv sets the capacitor code in the vddl domain from the bench
clock. It counts clk cycles over 256 rising edges of osc (clk_osc), which
is 2560 cycles at 1 MHz with a resolution of 0.04%, so a higher count
means a lower frequency and calls for less code. osc is asynchronous and
passes a two-flop synchroniser before its edge is detected. rst_n clears
every register at once and is released on clk through two flops of its
own.

| port | direction | function |
|---|---|---|
| clk | in | bench clock, 10 MHz |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge, synchronous to clk, begins a search from idle or after done |
| osc | in | clk_osc from the comparator |
| target[15:0] | in | clk cycles over 256 osc periods at the aimed frequency (2560 for 1 MHz) |
| code[5:0] | out | capacitor code, 32 in reset and during the first count |
| done | out | asserted at the end of a search, cleared by start or reset |
| err | out | asserted with done when the search failed or the target lies out of reach |

After start the logic waits 60 us, the start-up limit of the IP, then
searches from bit 5 down to bit 0: a bit stays set when the count is at
most target. It then counts the neighbours of the result (and the result
itself where the search never counted it), and keeps whichever of the
three counts lies nearest to target, because a plain binary search can
leave the frequency a whole step from the target. Every code
change is followed by a 50 us wait, about twice the slowest amplitude
recovery after a switch from code 32 to 31 on transistors, made 36 us after
enable once the envelope has settled (14.5, 11.5 and 23.7 us at tt_3v3_27,
ss_3v0_m20 and ff_3v6_85, `signoff sim` of the powerup bench of revision
c0e066a at each corner). A search takes 7 or 8
counts, about 2.6 ms at 1 MHz. The code holds the frequency within 1% only at the
temperature and supply at which it was found, so start is given again after
either has moved.

Every wait and every count is bounded in clk cycles, and no counter
wraps. An osc period is accepted between 4 and 64 clk cycles (2.5 MHz down
to 156 kHz). The bench's curves run from 0.48 MHz (ss scaled by -25%, code
63) to 2.05 MHz (tt scaled by +25%, code 0).

| condition | done | err | code |
|---|---|---|---|
| search completed | 1 | 0 | the nearest of the result and its neighbours |
| count at code 0 above target (target above the highest frequency) | 1 | 1 | 0 |
| count at code 63 below target (target below the lowest frequency) | 1 | 1 | 63 |
| no osc edge for 64 clk cycles, while waiting for the first edge or counting | 1 | 1 | 32 |
| two osc edges less than 4 clk cycles apart (chatter) | 1 | 1 | 32 |
| rst_n low, at any time | 0 | 0 | 32 |

## Bench

`make logic` runs benches/logic.py, which compiles rtl/trim.sv with
Icarus (iverilog -g2012) around the real-number model
(model/ishquadosc_model.sv) and runs benches/logic_bench.sv once for each
case of tests/cases/logic.txt. The model's curve in each case passes
through the extracted core's span figures at codes 0 and 63 (1/f linear
in code), as measured at each corner by the signoff run of a56c58f, and is
also scaled by -25% and +25% in frequency. The bench itself computes the
nearest code among all 64 from the same curve and checks done, err and
the code. A neighbour of the nearest code is accepted only where its
frequency error exceeds the nearest's by at most 0.1% of the target. The
bench also checks that the outputs hold for 20 us after done. The cases of
failure are en low (no osc edge), a 40 ns glitch 150 ns after every osc
edge (chatter), targets of 1400 and 4000 cycles beyond both ends of the tt
curve, and a reset 1.5 ms into a search, checked at once and followed by a
fresh start. benches/logic_reset.sv then resets the logic
between two clock edges, with osc and target unknown, and counts the output
bits that are X or Z (by ===) in reset, at release and four cycles later.
The command prints `failures` (failed checks over all cases) and
`x_outputs`, and exits non-zero when Icarus fails or a case prints no
result.

The ff curve scaled by +25% runs at 1.065 MHz at code 63, so 1 MHz lies
beyond the code's reach there. Its case expects done, err and code 63,
which is also the nearest code, as for any target out of reach. Every
other corner case ends with err low on the nearest code.

## Flow

`make flow` runs flow/run.sh: the stock OpenROAD flow scripts
(make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk) on
platform ihp-sg13g2 in build/flow, through synthesis (Yosys with
read_slang), place, clock tree, route and the kit's KLayout DRC. The flow
repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners of the kit, with a 5% early and late derate, a 0.1 ns hold margin,
clock tree clusters of 8 for Liberty's fanout limit, and 10 MHz on clk.
osc is the only input left untimed, because the synchroniser takes it.
flow/report.py reads the worst setup and hold slack over both corners from
the flow's final metrics, and the routing and DRC violations from its
reports. The kit deck's global density and coverage rules (Activ, GatPoly,
Metal1 to TopMetal2) apply to the whole chip after its fill, so the 14
items that they give on the unfilled block are printed and not counted.

| figure | value |
|---|---|
| slack_ns (worst of setup and hold, slow and fast) | 0.104 (hold, fast); setup 73.8 at slow |
| violations (routing and DRC) | 0 |
| run time | 196 s on 2 cores |

These figures come from the sign-off run of 33f91fb, the first with the
50 us wait after a code change. The cell count, hold buffers and die
recorded for revision 08254fb (1392 cells with 114 flip-flops, 102 hold
buffers, a die of 262.5 um square) were not read again. In the sign-off
run of f6e85ea the logic bench gave failures 0 and x_outputs 0 over 14
cases. Before the model landed, a run limited to the logic rows and to the
planted fault tests/faults/trim_neighbours.patch used a stand-in of the
model with the same interface, kept outside the repository. The fault was
caught there with 7 failed checks (the six cases on the tt and ss curves
and the reset case), and `make logic` on the model of revision 4d4030e
gave the same.
