* bias: gate voltage for the dco header, pulled to vdd when disabled
.subckt bias vdd vss enable bypass vstarve

* reference branch
Ndio dio dio vdd vdd pmos_rvt l=40n nfin=4 m=8 $ 1/88 of the header, long for flicker
Nen dio enable ref vss nmos_rvt l=40n nfin=4 m=8 $ enable switch, small drop at 130 uA
Rref ref vss {1.5k*rfac} $ about 130 uA, puts vstarve near 0.25 V

* filter
* The header turns any noise on vstarve into frequency noise, so the pole sits near 7 kHz, far
* below the loop bandwidth. A large rf keeps its own noise current small, and the large cf
* keeps the band-step kick through the header's drain overlap small. The price is a slow start:
* vstarve needs about 0.25 ms after enable rises to come within 20 fs of the final period.
Rf dio vstarve {30k*rfac}
Cf vstarve vss {800p*cfac}

* disable
Npu vstarve enable vdd vdd pmos_rvt l=40n nfin=4 m=8 $ header off within 0.4 us

* wire load
Cw1 dio vss {cwire*cfac}
Cw2 ref vss {cwire*cfac}
.ends bias
