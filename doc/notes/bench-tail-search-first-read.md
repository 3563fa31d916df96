# Tail search read the detector before it had settled

The first tail search decks read the amplitude detector 20 ns after the start-up kick and 20 ns after each code change. At slow the read at 20 ns still said low at tail code 5, so the search went on to code 6, while the same deck with its first read at 40 ns stopped at code 5 (loop and model bench decks at slow, schematic). The detector starts with its trough hold node at rest and its comparators near a rail, and follows a 0.1 V step of the swing in 14 to 24 ns on its own (amplitude detector testbench), so a read right after the swing settles can be stale.

The search now reads first 40 ns after the kick and then every 25 ns. The logic itself waits 64 logic cycles, about 0.85 µs, after each step, so the bench's waits are the shorter of the two and are checked by the detector's own response time.
