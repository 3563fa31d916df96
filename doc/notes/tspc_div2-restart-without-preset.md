# tspc_div2: the dividers restart from one state whatever the preset register holds

The logic drives `div_preset_state` (register 0x11, reset value 2) so that the first div32 edge after a release would come that many oscillator cycles early and cancel the release path's restart delay, landing within half an oscillator cycle of the reference edge a whole divided cycle after the release. `pll_top` has no pin for it. Its only divider control is div_rst, and every `tspc_div2` stage resets to out low, so the first rising d2 edge after the release ripples through every stage at once and div32 rises a few cycles after the release.

The restart bench (`python3 bench/pll_bench.py restart`, schematic, run by hand on the circuits of 48baf26) measures it on `pll_top` at the corner's preset codes. The tank starts from a small imbalance, and div_rst is released through a kit `sg13g2_buf_2` four times, half an oscillator cycle further into the d2 period each time, with 2 ns of reset between releases. Each first div32 edge is placed on the tank's interpolated cycle count.

| corner | first div32 edge after the release (oscillator cycles), four phases | against the aimed edge (cycles) | CPU-minutes |
|---|---|---|---|
| tt | 4.06, 4.19, 4.43, 4.69 | −27.9 to −27.3 | 1.48 |
| slow | 6.65, 5.28, 5.44, 5.65 | −26.7 to −25.4 | 1.47 |
| fast | 4.16, 4.50, 4.77, 3.15 | −28.9 to −27.2 | 1.43 |

The row `divider_restart` holds the error within half a cycle at every corner and is listed in `signoff/pending`. The OpenVAF model and the logic bench stand the divided phase at the preset state with a fixed 0.5 ns restart estimate while div_preset is high, so their first edge lands near the aimed reference edge, a whole divided cycle after the release, where the transistors' comes about 0.9 ns after the release, 25 to 29 cycles early. Every release after a search, a wake or a RETURN therefore starts that far from where the model and the logic bench put it.

A preset carried into the chain would need a preset level on each TSPC stage from the logic (held either way with the clock stopped in standby), and the d2 phase at the release still spreads the first edge over two oscillator cycles unless cml_div2 is held too. The other mend has the model and the logic bench restart the dividers as this bench measures at each corner, and withdraws register 0x11. Neither is built yet.
