# model: the step-halving check is open

The model decks step four points a reference cycle. To show that the step moves no printed figure, we ran the tt chained run again at eight points a cycle (model runs of 62d79c3 on the records of the tt model bench at f4b8a04), to compare with the same run at four points (cold lock 59.19 µs, relocks 1.76 µs and none, jitter 0.331 ps, bandwidth 15.17 MHz). The run at eight points had used 11.7 CPU-minutes when its 15-minute limit stopped it, against 2.4 at four points, and it left no record. The check is therefore not done. A shorter chained run (a record of 20 µs and one wake) at both steps would fit in a few minutes.
