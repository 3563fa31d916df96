# Repeated time points in decks with XSPICE logic

The first behavioural loop run failed in `read_wrdata` with "time is not strictly increasing". ngspice writes a time point twice at the breakpoints of the event-driven d_cosim and dac_bridge models, once before and once after the event. The reader now takes `repeated="last"`, which keeps the later row of a repeated time and still rejects time that goes backwards; decks without XSPICE keep the strict default.
