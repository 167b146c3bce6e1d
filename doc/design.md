# Circuit

## Amplitude loop

The amplitude loop samples v1 where v2 crosses vcm: at v2's rising
crossing (v1's peak, pk) and at its falling crossing (v1's trough, pn),
each through a master and a slave on non-overlapping phases. aref and vcm
are sampled at the peak (pref, pcm). agc_ota sums three equal degenerated
pairs into (pk - pn) - 2 (pref - pcm), twice the amplitude error, so the
centre of v1 does not enter. pref's slave is 3 pF, so a change of aref
reaches the loop through an 11 us lag. R1 is 10% longer than R, which sets
ib1's balance at 3.5 to 9 uA over codes and corners on the extracted core,
inside the V-to-I's range of 1.5 to 12 uA.

## Start and restart

Besides clk_osc, the comparator (zcd) drives run_h and run_hb, which
follow en_h while sampling edges arrive. When no edge has come for about
3 us, they fall for a short pulse, which repeats the start sequence: the
core is clamped, ib1 returns to its preset and the samplers are refreshed.
The amplitude loop leaves its preset about two cycles after the core is
released (arm_h from peak_det). With aref held below vcm the loop stops
the sine, and the timer restarts it once aref has risen. With aref at vcm
the sampler's own offset may leave a sine of a few tens of mV running,
which the loop then grows when aref rises.

## Layout

osc_core is drawn by layout/osc_core.tcl (Magic, from the kit's device
generators). The three conveyors are one interdigitated cell placed three
times, R, R1 and R3 one rppd row with dummies, and C1 and C2 one array of
16 x 14 cap_cmim units in alternating column pairs with a ring of shorted
dummies. Bits 5 and 4 fill the middle rows of columns placed symmetrically
about the centre. Bits 3 to 0 and the fraction of C0 sit at the bottom of
an edge column, next to their switches, so that no bottom-plate line runs
under another bit's plate and their buses stay a few microns long. C0 takes
the rest, and the six places of each array that it leaves are shorted
spares in the bottom row. A bit's bottom plate then carries 8 to 112 fF of
wiring, roughly in proportion to its weight, and couples to another bit's
by at most 15 fF (extracted). The lv switches and their gates sit below
the array. The core is 331 x 309 um.
signoff/osc_core.toml holds it to zero DRC errors, an LVS match and its
own frequency row, and plants one layout fault. layout/rules.py measures
LU.b and the spaces beside wide metal on the GDS, beside the kit's DRC.

![osc_core as drawn](osc_core_layout.png)
