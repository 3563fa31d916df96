# Band top fell below 4.92 GHz at slow with the mended bank

The mended coarse bank (wider followers and bleeds on every floating node) holds more capacitance in its off cells, so the whole band moved down. The tuning bench with the old fixed capacitor read 4.361 to 5.033 GHz at tt, 4.192 to 4.874 GHz at slow and 4.555 to 5.188 GHz at fast (schematic), so bank_high failed at slow by 46 MHz while bank_low kept 125 MHz of margin at fast.

The fixed tank capacitor `xcfix` in `vco_core` was cut from 15.5 µm to 14.7 µm a side, about 36 fF or 3.4% of the tank at the band top, which moves the band up by about 1.7%. The tuning bench then read 4.424 to 5.129 GHz at tt, 4.254 to 4.972 GHz at slow and 4.619 to 5.281 GHz at fast (bench tuning run by hand at each corner, schematic), so both ends hold with about 50 to 60 MHz of margin at their worst corners.
