# vpin after wake: a stiffer pgate did not help

The wake testbench (coarse 25, tail code 2, schematic) brings vpin back within 0.5 mV 16.9, 33.0 and 14.6 ns after the wake edge at tt, slow and fast, with an excursion of 89, 109 and 74 mV. We split the excursion at tt on copies of the deck with the tail held off, so that the tank does not start, and read vpin and pgate as 1 ns averages against their values at the end of the run.

| tt, tail off | vpin excursion (mV) | vpin within 0.5 mV (ns) | pgate excursion (mV) |
|---|---|---|---|
| as designed | 87 | 18.7 | 77 |
| pgate held by an ideal source | 70 | 12.5 | 0 |
| coarse bank's en held high | 29 | 18.7 | 73 |
| both | 8 | 7.3 | 0 |
| as designed, with the tail (for comparison) | 87 | 17.7 | 77 |

Two causes add up, and the larger is outside the bias block. The coarse bank turns on its follower supply (fol) and its bleed return (sink) with en, and the followers' and bleeds' gates, about 780 µm² on vpin, couple that edge into vpin. With pgate ideal vpin still moves by 70 mV, and by 8 mV once the bank's en is also held high, so the bank's edge accounts for about 60 mV. The pinning diode takes it out with a time constant near 2 ns. We did not change the bank. The other cause is pgate, pulled down by about 100 mV at the edge (77 mV in 1 ns averages) and recovering with a time constant near 3 ns. The pinning leg follows pgate, so vpin stays about one to two times pgate's error away from its value until pgate is back within a fraction of a millivolt.

We first tried a stiffer pgate. The switched fold and its diode half were raised to 245 µA and 98 µm, five times the on-state diode current, with wider switches. With the bank's en held high and the tail off at tt, pgate's time constant fell from about 3.1 to 2.2 ns, but its dip grew, to 0.48 V from 0.51 V, which we did not trace further. vpin moved by 30 mV and came back within 0.5 mV after 15.6 ns, against 18.7 ns without the change. It would also have added about 0.24 mW in lock, so it was not kept.
