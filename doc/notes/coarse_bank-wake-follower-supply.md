# Coarse bank: vpin kicked by the follower supply at wake

The coarse bank turns on its follower supply (`fol`) and its bleed return (`sink`) with `en`. We measured what each moves on vpin with a copy of the wake testbench in which the oscillator's tail stays off, so the tank does not start and only the bias and the bank move (coarse 25, tt, schematic, 60 ns). vpin is read against its value at the end of the run.

| change to the bank | vpin peak | vpin within 0.5 mV | standby draw of the bank |
|---|---|---|---|
| none | 97.7 mV | 19.5 ns | 14.2 µA |
| `fol` held up in standby (xmfol's gate on vdd) | 21.9 mV | 19.2 ns | 207 µA |
| rail divider on in standby | 99.3 mV | 19.4 ns | 263 µA |
| `sink` on in standby | 98.2 mV | 19.4 ns | 14.2 µA |

At wake `fol` rises from 0 to 0.59 V in about 2 ns, and the on cells' nodes rise from 0 to 78 mV and the off cells' to 131 mV. The followers' drains carry about 1 mm of gate width on vpin, and their drain overlap and channel charge bring about 76 mV of the 98 mV. The nodes, the rail (1.194 to 1.089 V) and `sink` bring the rest.

Holding `fol` up in standby is not kept. The on cells' followers then run into their pull-downs all through standby, 207 µA against the 14 µA of the present bank. Without that path the nodes would float up towards `fol` over the standby time and fall back at wake, which moves vpin the other way by an amount that depends on how long the IP slept.

With `fol` held, vpin still needs 19 ns. It then follows pgate, which the bias's legs pull down by about 100 mV at wake and which recovers over about 15 ns (design note "vpin after wake: a stiffer pgate did not help"). A bank-side fix alone cannot bring vpin back in a few nanoseconds, so both the `fol` edge and pgate's recovery must be mended together. The cheapest bank-side step we see is a dummy strip of follower-width overlap on vpin whose drain falls at wake as `fol` rises, from a copy of xmfol gated by the inverted enable. It was not built.

The wake testbench itself (coarse 25, tail code 2, schematic) reads vpin back within 0.5 mV 40.2 ns after the wake edge at slow, with an excursion of 107 mV, on the present design. The 33.0 ns at slow in earlier tables came from an older design of the bias and core. The bank with the fast switch close (design note "Coarse bank restore after a cell turns off") read 16.8, 39.1 and 15.3 ns and 88, 105 and 76 mV at tt, slow and fast, so the switch drive does not set the wake.
