# Settling run at fast counted too few recrossings

The loop bench at the fast corner (schematic blocks with the iref-fed oscillator) crossed zero after 126 reference cycles from its 30 ps start and then held a limit cycle of ±0.2 ps, with the detector deciding down five times for every up. The bench still stopped, because it counted only 2 sign changes of the error in the 32 judged cycles against the 3 it asks for.

The error is the divider offset minus the detector's flip point, and the flip point is estimated from the same run, midway between the latest edge decided early and the earliest decided late. After the crossing those two overlap by 0.18 ps (−2.88 ps decided down, −3.06 ps decided up), so the estimate is only good to about a tenth of a picosecond, the size of the whole limit cycle. The up decisions then sit within a few femtoseconds of the estimate on either side, and their sign against it is noise. The five-to-one pattern itself is the low-gear integral still carrying the half an LSB that it gathered on the way down, which it drains at 1/256 LSB a decision.

The settling run now counts the detector's own reversals in the 32 judged cycles, since the decision is the sign of the error as the loop sees it. A detector that sticks after the crossing still shows no reversal and fails. The sign changes against the estimated threshold are still printed as `error_sign_changes`. Read again from the same run, the 32 judged cycles hold 11 reversals and 0.34 ps of wander.
