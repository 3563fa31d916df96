# Repeated time points in decks with XSPICE logic

The first behavioural loop run failed in `read_wrdata` with "time is not strictly increasing". ngspice writes a time point twice at the breakpoints of the event-driven d_cosim and dac_bridge models, once before and once after the event. The reader now takes `repeated="last"`, which keeps the later row of a repeated time and still rejects time that goes backwards; decks without XSPICE kept the strict default.

The fit deck at fast then failed in the same way once the varactor lines were slowed by their RC (see the note on fine-bank switching). At a control edge at 46.5 ns ngspice cut its step to about 1e-17 s and recovered, and three rows printed the same time to the nine digits of wrdata. The tank decks now read with `repeated="last"` as well.
