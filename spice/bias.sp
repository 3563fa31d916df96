.subckt bias iref en amp_en ib_vco ib_div ib_c2c ib_buf ib_amp vpin vdd vss

* ENABLE
xen enb en vdd vss sg13g2_inv_1 $ drives only the leg switches

* ALWAYS-ON CORE
* Standby draw at tt: iref 20, fold 5, pinning keep-alive 4, replica keep-alive 4 (uA).
xmref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=4 $ 20 uA at about 0.25 V overdrive, 1 um fingers like the folds
xmfold pgate iref vss vss sg13_lv_nmos w=1u l=1u ng=1 $ a quarter of the reference, 5 uA
xmpd pgate pgate vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ PMOS diode, 2.5 uA/um
xmpkeep vpin pgate vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1 $ 4 uA keep-alive into two pinning fingers
xmvkeep ib_vco pgate vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1 $ 4 uA keeps the oscillator replica biased in standby

* PGATE BOOST
* The legs' drains fall from vdd when en rises and pull pgate down through their
* gates. While en is high a switched fold and a matching diode half carry nine
* times the standby current, so pgate recovers with a time constant near 3 ns.
xmfoldon dfold iref vss vss sg13_lv_nmos w=9u l=1u ng=9 $ 45 uA, 50 uA with the standby fold
xsfoldon pgate en dfold vss sg13_lv_nmos w=3u l=0.13u ng=2 $ drain switch, sized with the fold because its drop sets the on current
xmpdon dpdon pgate vdd vdd sg13_lv_pmos w=18u l=1u ng=9 $ diode half at the same 2.5 uA/um
xspdon pgate enb dpdon vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drain switch

* PINNING MIRROR
* vpin is an oscillator control line of about 130 MHz/V. While en is high the
* diode runs at 148 uA with 74 fingers at the density of the bank's copies, so a
* start-up kick relaxes within a few nanoseconds against the bank's 3 pF of gates.
* At tt it carries about 70 nV/rtHz at 10 kHz, 10 nV/rtHz at 1 MHz and 3 nV/rtHz at
* 100 MHz, mostly the mirror's flicker, which is about -120 dBc/Hz at 1 MHz through
* that gain. Supply ripple reaches it 39 dB down, so 1 mV of ripple moves the
* oscillator by about 1.5 kHz.
xmpin vpin vpin vss vss sg13_lv_nmos w=4u l=2u ng=2 $ keep-alive half, 1 uA/um like the bank's copies
xmpinon pinon vpin vss vss sg13_lv_nmos w=144u l=2u ng=72 $ switched half, same density at 144 uA
xspinon vpin en pinon vss sg13_lv_nmos w=20u l=0.13u ng=10 $ drain switch, under 10 mV at 144 uA
xmppin dpin pgate vdd vdd sg13_lv_pmos w=57.6u l=1u ng=24 $ 144 uA
xsppin vpin enb dpin vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ switch, under 10 mV at 144 uA
xcpin vpin vss cap_cmim w=20u l=20u $ about 0.6 pF, shunts the tank's 2f coupling through the follower gates

* SWITCHED LEGS
* Only the drains are switched, so pgate stays biased and the legs come back
* within one mirror settling time.
xmpvco dvco pgate vdd vdd sg13_lv_pmos w=32u l=1u ng=16 $ 80 uA, with the keep-alive 84 uA into the replica
xsvco ib_vco enb dvco vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ switch, under 10 mV at 80 uA
xmpdiv ddiv pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 25 uA
xsdiv ib_div enb ddiv vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch, under 10 mV at 25 uA
xmpc2c dc2c pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 25 uA
xsc2c ib_c2c enb dc2c vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xsdiv
xmpbuf dbuf pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 25 uA
xsbuf ib_buf enb dbuf vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xsdiv
xmpamp damp pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 10 uA into the amplitude detector
xsamp ib_amp ampb damp vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xsdiv

* AMPLITUDE DETECTOR LEG ENABLE
* The detector runs only while the tail is trimmed, so its leg follows amp_en
* and not en. A kit inverter with this light a load rings above vdd at the
* fast corner, so the inverter is built here and its output slowed by a cap.
xmampn ampb amp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one switch gate
xmampp ampb amp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives one switch gate
xcampb ampb vss cap_cmim w=4u l=4u $ about 24 fF, edges near 0.3 ns

.ends bias
