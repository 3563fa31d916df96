The varactor testbench holds every code static, and there the largest thin-oxide voltage is 0.97 V at 0.59 V of tank amplitude (tt). A separate run in which the banks were driven by an ideal 0.62 V sine at 4.8 GHz and every control line toggled through its buffer with 50 ps edges gave much higher peaks just after each edge:

| corner | gate to bulk | gate to control |
|---|---|---|
| tt, 1.20 V, 25 °C | 1.19 V | 1.23 V |
| fast, 1.26 V, −40 °C | 1.26 V | 1.39 V (eight-LSB cell), 1.65 V (LSB cell) |

The cause is the on-state varactor, which is the largest capacitance on its gate node. A control edge is coupled onto the gate almost in full, and the bias resistor needs 0.2 to 1 ns to pull the gate back to vdd/2, so the step adds to the tank swing. In the fast run the LSB control node also rose to 2.27 V about 1.3 ns after an edge, which is not yet understood and may be numerical.

This is open. The fine code and the proportional units both change every logic or reference cycle, so the peaks repeat millions of times a second. Candidate fixes are a series resistor in each control line, slow enough that the gate follows through its bias resistor, or a gate bias below vdd/2, which trades gate-to-bulk margin for gate-to-control margin in the off state. Either must be checked with the toggling run at the fast corner.

## Lines slowed by an RC

The fine and prop lines now reach their varactors through an RC of about 0.2 ns (see the note on fine-bank switching). The varactor testbench's own toggle run at fast (`varactor_tb.sp`, stand-in core at 0.59 V of tank amplitude, schematic) then gave 0.97 V gate to control and 1.19 V on the gate against substrate, where it gave 1.26 V on the gate before. The ideal-sine run with 0.62 V of swing above was not repeated, so its figures stand as the worst known until the stress bench covers the toggles.
