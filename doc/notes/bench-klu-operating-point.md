# KLU operating points and their warnings

With `.option klu` the tank, loop and model decks printed "singular matrix" at their first operating-point attempt, and dynamic gmin stepping then converged. The same decks without KLU needed gmin stepping too but printed no warning. A shunt of 1 Tohm on every node (`rshunt`) took the warning away but made gmin stepping fail into source stepping and changed the operating point, so it was not kept.

The bench's log filter accepts exactly that sequence, a singular-matrix warning followed at once by a completed dynamic gmin stepping, and fails on any other singular matrix or failed stepping. Under the planted detector swap an OSDI resistor model printed its own warning without a line end just before, so the singular warning stood at the end of that line and the filter failed the run, which signoff counted as no catch in the CI run of commit 721c54c. The filter no longer needs the warning at the start of its line, and a test covers that log.
