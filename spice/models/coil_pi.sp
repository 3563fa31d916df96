.subckt coil_pi p n ct

* WINDINGS
* Ideal elements stand for the coil because the kit has no inductor model.
* 1.013 nH and Q of 11.0 differential at 4.8 GHz, from an AC run of this model.
lp p wp 0.3333n $ half of 1 nH after the coupling
rp wp ct 1.32 $ sets Q with the substrate branches
ln wn n 0.3333n $ as lp
rn ct wn 1.32 $ as rp
kpn lp ln 0.5 $ half-coil coupling, so the differential inductance is 2 x 0.333 nH x 1.5

* SUBSTRATE
* The substrate branches return to the global ground (node 0).
cox_p p sub_p 20f $ oxide under the winding
rsub_p sub_p 0 400 $ substrate spreading
cox_n n sub_n 20f $ as cox_p
rsub_n sub_n 0 400 $ as rsub_p
cww p n 5f $ inter-winding capacitance

.ends coil_pi
